# Comparator layout: stage-1 tails at 1.7 times their current

**Seen:** cmp_switch at tt on the first extracted comparator and replica (trim_dac as a schematic):
rest_ua 1.126 uA against 0.826 uA on the schematic, 0.07 uA short of the 1.2 uA gate on hyst_mv.

**Cause:** the stage-1 tails are drawn as two W=1 L=2 fingers each, so that they can be ABBA with
dummies, but they mirror the replica's PCTL diode, which was still one W=2 L=2 device. In the kit's
models two W=1 fingers do not carry the current of one W=2 device at the same gate voltage. At the
gate voltage that gives 200 nA in the whole device, the fingers carry 1.74 times that at tt, 1.69
at ss and 1.79 at ff. Two pfet_01v8_lvt W=1 L=1 fingers against one W=2 device carry 1.56, 1.42 and
1.71 times. The nfets change less: two nfet_01v8 W=0.5 L=2 against W=1 carry 1.04, 0.98 and 1.12,
two nfet_01v8_lvt W=0.5 L=4 against W=1 carry 0.92, 0.82 and 1.02 (ngspice, single devices at tt,
ss and ff, 27 C).

**Fix:** every pfet unit on PCTL is drawn as the same two W=1 L=2 fingers. That covers the replica's
PCTL diode XPPC, its XPRT and amplifier tail, and the comparator's CM-loop tail, stage-2 tail and
Schmitt header. Every mirror on PCTL then has a single device geometry. The replica's copies of stage
1 repeat the comparator's fingers (XNRT as four nfet W=0.5 L=2). The same bench then gave rest_ua
0.833 uA at tt (0.826 on the schematic).

The Schmitt's footer (nfet W=2 L=2 on NCTL) stays one device. At ss it runs 11 % above the replica's
tail unit of four W=0.5 fingers, and at ff 15 % below, and only while the Schmitt switches. The
schematic still describes whole devices where the layout has fingers.
