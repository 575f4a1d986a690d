# cmp_cm_loop bench: operating-point check rejected a true solution at ss

**Seen:** the first cmp_cm_loop deck accepted its operating point only with the first stage's
output common mode within 20 mV of VREF. At ss_1v62_0c it was 32 mV above VREF, the deck printed
op_ok = 0, wrote no loop gain, and margin.py failed the row.

**Cause:** the common mode is a true DC solution there. The CM loop's low-frequency gain is only
about 40 to 110, and it carries the DAC's common-mode current (-8 to -14 nA) and the systematic
difference between the replica and the two halves of stage 1, so the CM error is tens of mV. The
check tested the circuit's accuracy, not whether ngspice had found a DC solution.

**Fix:** the check is now that TP and TN are within 0.3 V of VREF (the first stage is linear) and
that a 20 us transient started from the operating point moves TP, TN, REPO, NCTL and the DAC's DREF
by less than 1 mV in all. A tt run with the transient started from zero (uic) in place of the
operating point printed op_drift_mv = 3118 and op_ok = 0 and wrote no file.
