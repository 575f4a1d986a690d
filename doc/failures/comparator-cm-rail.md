# Comparator: first-stage outputs railed by a few nA of current mismatch

**Seen:** the first comparator (scratch .dc at tt, comparator + DAC + replica + bias, code 32) had
its first-stage outputs TP/TN at 0.39 V instead of near VREF (0.9 V), the second stage's outputs at
the rail and a first-stage differential gain of 8 instead of about 60.

**Cause:** TP and TN are high-impedance nodes where a pfet tail and an nfet tail meet; their common
mode is set only by the balance of the two tails' currents. The DAC's units sat at a higher VDS than
their reference diode and sank about 12 nA more than its pfet sources returned; with a CM output
resistance of tens of MOhm that pulled the CM 0.5 V down. Any tail mismatch of a few nA does the
same. The replica loop sets the tails right only on average.

**Fix:** a local CM loop on the first stage (analog/comparator.sp): half of each nfet tail is a
correction sink mirrored from a pfet pair that compares (TP + TN)/2 with VREF; CM conductance about
3.6 uA/V, so 12 nA moves the CM by 3 mV. The comparator gained a VREF port. The second stage became a
mirror-load pair (differential to single ended), whose output needs no CM control. After the fix:
TP/TN at 0.89/0.94 V, gain about 60, the DAC's -11 nA of CM current absorbed (trim bench dac_cm*_na).
