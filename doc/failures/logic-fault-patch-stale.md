# logic: the planted fault trial_on_csync1 no longer applied

**Seen:** after the THR adder went into rtl/cal_fsm.sv, `git apply --check
tests/faults/trial_on_csync1.patch` failed with "patch failed: rtl/cal_fsm.sv:117". The fault's
entry would have failed at sign-off for a reason that has nothing to do with the logic bench.

**Cause:** the patch's context held the old `if (bitp == 3'd0) begin`, which the parameterised
search now writes as `if (bitp == '0) begin`, and its hunk sat eight lines higher.

**Fix:** the patch was made again from the current file, with the same one-line change and the same
header. Each patch in tests/faults is checked with `git apply --check` after an edit of the file it
patches.
