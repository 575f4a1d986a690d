# OTA: the start-up kickers turn a common-mode step into an offset (design review R31)

**Seen:** the cal bench's common-mode steps in RUN (the detector's common mode -50 mV and +50 mV and
back, at -1 mV and +1 mV of input), ten samples at ff_1v98_70c, schematic OTA and extracted core:
cm_margin_mv from -0.150 to 0.869 mV, five samples under 0.5 mV. In sample 10 the -50 mV step at
+1 mV of input put the stage's output across the threshold (-0.150 mV, two OUT edges); sample 8 kept
only 0.041 mV.

**Cause:** in RUN XP/XN have no DC path, so they follow the step through Cin. The pair's tail
follows them, while the kickers' gates stayed at VREF. Each kicker's VGS rose by the step, and its
current rose from 34 to 105 nA (tt) and from 51 to 137 nA (ff) at the operating point, taken from
its own side of the pair. The two kickers' mismatch current became a differential error of up to
1 mV at the OTA's input.

**Fix:** the kickers' gates are on VBN, 0.20 V (ss) to 0.47 V (ff) below the pair's common mode,
and they are W=8 instead of W=1. At the operating point each takes 0.35 nA (ss), 14 pA (tt) and
1 pA (ff), and 1.8 nA at ss after XP/XN fall by 46 mV. With XP/XN at 0 V they still take the tail at
VGS = VBN - 0.1 V: 0.90 uA each against the fixed loads' 0.8 uA, so the all-low state is no DC
solution in START or in RUN, whatever path XP/XN have to the outputs. At W=1 with the gates on VBN a
kicker took only 0.63 uA there, and the RUN operating point of the OTA latched at 0 V.

**Checked:** the same bench, ten samples at each corner with the new kickers: cm_margin_mv 0.908 to
0.995 mV at tt, 0.897 to 0.972 mV at ss_1v62_0c and 0.909 to 0.984 mV at ff_1v98_70c, no OUT edge
in any step window; ff sample 10 keeps 0.962 mV. With a 10 GOhm resistor added across each Cf by hand
(a DC path of tau about 1.5 ms), ff sample 10 keeps 0.864 mV. The RUN operating point started from
the all-low state returns to the normal one at every corner. Start-up settles in 22.3, 20.1 and
25.7 us (tt, ss, ff).
