# OTA loop bench: phase -64 deg at 10 Hz in RUN

**Seen:** with the defined pseudo-resistors across Cf, benches/margin.py refused the RUN loop gain
at tt: phase -64.2 deg at the lowest frequency, read as a negative loop gain.

**Cause:** below a few hundred Hz the feedback from OUTN to XP is no longer the capacitive divider
Cf/(Cf + Cin) but goes to 1 through R: a pole near 5 Hz (R with Cf + Cin) and a zero near 110 Hz
(R with Cf). T's phase dips there while |T| stays far above 1, which is no stability concern.

**Fix:** the RUN sweeps of benches/ota_loop.sp start at 1 kHz, where the feedback's phase is within
6 deg of the capacitive one; START keeps 10 Hz (the reset switch sets its feedback). t0_run is |T|
at 1 kHz. PM in RUN 72.6 deg at tt, 75.0 deg at ss_1v62_0c.
