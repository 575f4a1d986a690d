# tau bench: the RUN operating point fails in some mismatch samples

**Seen:** with the OTA's wider common-mode range the mismatch draws of every later device changed,
and the full sign-off run gave recovery_tau 0.0226 ms in ss_1v62_0c sample 6 (the other 29 samples
0.84 to 2.23 ms). Its log shows Newton's iteration, gmin stepping and source stepping failing, then
ngspice's 10 us pseudo-transient fallback. gmin 1e-14 instead of 1e-15 rescued that sample, but
`signoff sim signoff/slicer.toml tau --corner tt,ss_1v62_0c,ff_1v98_70c --samples 30` then failed
in ss sample 24 and tt sample 3, and rshunt 1e14 alone still failed ss sample 14.

**Cause:** the pseudo-resistors and their replicas carry 1 to 20 pA, and Newton's iteration on the
closed stage (XP/XN tied to the outputs only through about 1e10 Ohm) converges or not by chance of
the sample, even from exact nodesets. The 10 us fallback ends long before the replicas' gates settle
(20 pA into about 0.1 pF), so the high-pass it measures is that of replicas still far off.

**Fix:** benches/tau.sp keeps gmin 1e-15, adds rshunt 1e14 Ohm (1e-4 of a pseudo-resistor's
conductance) and `optran 1 1 1 100u 200m 0`: gmin and source stepping as before, and a fallback that
runs 200 ms. The 90 runs above then all give 0.84 to 2.60 ms; one (ss sample 14) still took the
fallback and gave 1.384 ms, where Newton with vntol 1e-8 gave 1.383 ms. relaxed_run.cir has the same
settings.
