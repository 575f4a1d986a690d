# Trim DAC: bit nets across the array loading the comparator's first stage

**Seen:** with the three core cells extracted, the pattern bench sliced 6, 6 and 9 of 16 chips at
tt, ss_1v62_0c and ff_1v98_70c (16 on the schematics). cmp_switch's resolve_us rose from 2.4 us
(schematic) to 12.5 us at tt, and the cal bench's up step took 5.6 us against 1.9 us.

**Cause:** the bit nets B0 to B5 join units spread over the whole common-centroid array, and their
extracted wiring is 50, 71, 75, 132, 216 and 369 fF (913 fF in all, 240 fF of it to DREF). The
steering switches had their gates at VDD, so the one that was on sat in triode and put its bit net
on TP or TN, the first stage's high-impedance outputs (about 20 fF of their own). At 1 LSB of
overdrive the first stage integrates onto that node, so its time grew with the load. A scratch run of
the schematics with those capacitances on the bit nets gave 8.8 us alone.

**Fix:** output cascodes (analog/gen_trim_dac.py): the switches steer into TPS and TNS, and one nfet a
side (W=4 L=1) with its gate on a static VCAS (two nfet diodes on a pfet unit) passes that to TP or
TN. The bit nets sit behind the cascodes' sources; the units' drains now sit near a VGS above VSS,
close to their diode's, so the DAC's common-mode current fell from -8.7 to -1.9 nA. Schematic runs
with the extracted bit-net capacitances added: resolve_us 0.96, 0.96 and 0.89 us, pattern 16 of 16
at the three corners. A first fix drove the switch gates to a VCAS node instead of VDD (the on switch
itself as the cascode); each code change then drew the gates' charge from VCAS, which the bit nets
followed, and the trim bench's steps came out 0.40 mV at ss. The cascodes' sources settle on the
current of their side, 2 nA at the ends of the code range, so the trim bench holds each code 6 us
(it held 2 us).
