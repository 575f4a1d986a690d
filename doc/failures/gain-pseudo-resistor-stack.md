# Gain stage: no operating point with stacked pseudo-resistors

**Seen:** the first cut of the defined pseudo-resistors put 15 units in series across each Cf, their
gates from a replica of 10 units in parallel fed 200 pA, so that the bias chain ended a decade
higher. Alone, with an ideal source and output, the pair gave 1.0e-10 S and tau 1.44 to 1.49 ms
over the corners. In the whole chain (tau deck at tt) ngspice found no operating point at its
default gmin: gmin and source stepping failed, the pseudo-transient fallback stopped with XP 0.31 V
below OUTN, and the .ac gave a gain of 0.77 at 1 kHz. Stacks of 10 and 12 failed the same way, one
of 5 did not.

**Cause:** ngspice's convergence on the closed stage, where the OTA's gain multiplies an exponential
element of 1e-10 S with 14 floating nodes inside it. Not a property of the circuit: at gmin 1e-15
the same deck converged on the expected solution.

**Fix:** one unit per resistor, its replica 15 units at 20 pA (one more decade in the bias chain,
0.2 nA more). With it a tt mismatch sample (tau deck) and ota_loop at ff_1v98_70c still fell back on
the pseudo-transient after ngspice's 100 Newton steps; itl1 500 in the [spice] options of
signoff/slicer.toml lets them converge (tau 1.56 ms in that sample, op_ok_run 1).
