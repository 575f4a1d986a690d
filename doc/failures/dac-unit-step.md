# Trim DAC: first step 14 % above target

**Seen:** the first trim run (scratch .dc per code, comparator and DAC joined, tt) gave steps of
0.080 to 0.083 mV (taking the gain as 20), against the architecture's 0.07 mV at mid-scale.

**Cause:** the units carried 2.58 nA instead of the 2.38 nA of the hand design: they sit with their
drains at about 0.9 V through their switches while their reference diode sits at its VGS of 0.36 V
(the units are short enough for drain voltage to matter), and the first stage's G came out a little
lower than the hand figure.

**Fix:** the reference chain was rescaled (pfet diode of 12 units, 8 copies into the nfet diode, 4
and 4 copies of common-mode return): unit 2.1 nA, full scale 133 nA. The trim bench then gives
0.075 to 0.077 mV at the three corners (CI run). The remaining CM current the VDS difference leaves
(-8 to -14 nA) is taken by the comparator's CM loop (comparator-cm-rail.md).
