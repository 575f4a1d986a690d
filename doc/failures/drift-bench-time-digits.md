# Drift bench: residual read in steps of 0.04 mV after a 1 s hold

**Seen:** the first drift bench gave the residual after its 1 s hold as exact multiples of 0.04 mV
(+0.16 and -0.16 mV at tt, so 0.000 mV), although the time marks forced steps of 0.1 us over the
final ramps (0.004 mV of input).

**Cause:** ngspice's `meas ... when` keeps its result to 7 significant digits: at t = 1 s that is
1 us, which the 0.04 mV/us ramp turns into 0.04 mV. The input read at that time by `find ... at=`
inherits the step. A scratch deck with a ramp at 1 s showed it alone.

**Fix:** the bench reads the input at each edge with `find v(vpat) when v(out)=...`, whose value
(about 1e-4 V) keeps its digits.
