# Gain stage: the calibrated residual moves after DONE

**Seen:** with the defined pseudo-resistors (tau 1.0 to 1.8 ms), `make drift` at tt moved the stage's
output by up to 0.24 mV (input-referred, sample 3) between 1 ms and 20 ms after DONE, and the
residual after the 1 s hold spread over -0.155 to 0.022 mV across the ten samples, against -0.050 to
0.011 mV before. The nominal runs moved by 0.0001 mV.

**Cause:** the search ends 70 us after the reset opens, well inside tau. It trims the comparator
against the state stored on Cf at release (the reset's charge injection, the OTA's offset with HOLD,
each multiplied by 1 + Cin/Cf), while in RUN the pseudo-resistors take the stage within a few tau to
its DC state, a unity-gain follower of the OTA's offset. The mismatch part of that difference is
what the samples show.

**Fix:** see the netlist: the search must see the state that RUN keeps.
