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

**Fix:** the search sees the state that RUN keeps. While the input is shorted each replica gets
6 nA more (300 times its 20 pA), so tau falls to about 5 us and the stage reaches its DC state
within RELEASE. In RUN the boost is steered to VDD and the replicas' gates relax to 20 pA within
about 0.1 ms. Drift at tt (samples 1 to 3, signoff sim): at 20 ms 0.0008, -0.0002 and -0.062 mV, at
1 s -0.004, -0.001 and -0.143 mV; residual after 1 s -0.057, -0.047 and +0.160 mV.

**Left:** sample 3 still moves by -0.08 mV between 20 ms and 1 s. The common mode of XP/XN has no
OTA feedback, and it settles through the pseudo-resistors with R (Cin + Cf), about 30 ms in RUN
and 0.1 ms with the boost: sample 3's deck run by hand with its nodes saved (ngspice without
signoff's start-up file, and drifting less) saw XP/XN 2.2 to 2.6 mV above their outputs 1 ms after
DONE, falling to 0.09 mV at 100 ms. Through the OTA's common-mode to differential conversion (the
kickers of design review R31) that becomes a differential drift. The fix belongs with R31.
