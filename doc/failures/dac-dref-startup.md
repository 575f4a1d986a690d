# Trim DAC: DREF too slow after the unit grew to W=4 L=12

**Seen:** with the unit at W=4 L=12 (three times the gate area of W=4 L=4) the startup bench missed
its row (schematic, `signoff sim signoff/slicer.toml startup --corner C`): settle_us 52.3, 57.9 and
47.1 us at tt, ss_1v62_0c and ff_1v98_70c, with settle_dref_us 47.5, 52.9 and 42.0 us and the
comparator's first-stage CM following DREF (settle_cmp_cm_us 52.3, 57.9, 47.1 us).

**Cause:** DREF carries 126 unit gates, about 12 pF (from its slew rate in the startup bench at tt).
The reference mirror charges it with the nfet diode's 133 nA alone, so DREF slews at about 10 mV/us
for 35 us once the mirror comes alive late in the supply ramp.

**Fix:** a start-up kick in the DAC. XKK (nfet from VDD) pulls DREF up while its gate KG is high;
KG is pulled up by a stack of three pfet units on PDG (3.6 nA) and pulled down by XKS, whose gate is
DREF and which can sink about five times that current at DREF's final value, so the kick ends just
below the final value and KG rests at 6 mV with XKK off (1e-20 A at tt). The startup bench then gives
settle_dref_us 8.7, 9.5 and -1.7 us and settle_us 22.3, 18.0 and 25.6 us, the same as before the
unit grew. A stack of six pfet units was tried first: it kicked late at ff_1v98_70c (settle_dref_us
15.2 us).
