# Gain stage: an envelope through the calibration is stored while the boost relaxes

**Seen:** `make crossings` on the OTA with the wider CMFB range: with a +-20 mV envelope through the
calibration (cal_envelope, ending at 160 us, 20 us into RUN), none of the ten samples at tt gives a
residual: OUT finds no edge on the +-1 mV ramps at 215 to 320 us. The nominal run fails the same
way at tt, ss_1v62_0c and ff_1v98_70c, and with the OTA of before the CMFB change (nominal tt).
At a0a9f70^ (the pseudo-resistors without the boost) the nominal tt run gives -0.135 mV against
cal's -0.032 mV, a shift of -0.103 mV; at a0a9f70 (the boost) no edge.

**Cause:** while the input is shorted each pseudo-resistor replica gets 300 times its current, and
in RUN its gate relaxes back over about 0.1 ms, so the stage's high-pass is fast for the first
0.1 ms of RUN. The envelope connected at release (-20 mV there) is then partly taken as the zero.
The nominal tt deck run by hand (ramps moved to 5.9 to 6.05 ms): the stage holds 6.5 mV
input-referred 0.2 ms after the start, 2.0 mV at 2 ms, 0.27 mV at 5 ms, decaying with about 1.5 ms,
and the residual at 6 ms is -0.20 mV against -0.04 mV without the envelope.

**Open:** the row stays in signoff/pending (envelope_cal). A fix has to end the boost before the
input's short opens, or hold the replicas' gates at their RUN value at release; the search then
needs the boost's state settled before its first decision (doc/failures/gain-stored-state-decay.md).
