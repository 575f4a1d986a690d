# OTA: common-mode phase margin 34 to 49 deg in RUN

**Seen:** benches/cm_loop.sp, RUN: PM 41 deg tt, 49 deg ss, 34 deg ff (crossover 2.2 to 2.4 MHz),
against 55 deg (pm_cm row).

**Cause:** the CMFB mirror was pfet_01v8_lvt W=3.18 L=2 units with a 2:1 ratio into the first-stage
loads: the diode node (XMC3's gate) carried five L=2 gates, a pole near 3 MHz, and the 2:1 ratio with
0.6 uA of fixed load put the CM crossover above 2 MHz, next to the second stage's common-mode pole.

**Fix:** the mirror units are L=1 (W=1.54, gm/ID 15 /V, a quarter of the gate area), the ratio is 1:1
(0.2 uA of the 1.0 uA load per side under CMFB control, 0.8 uA fixed in VBP units), which halves the
CM gain-bandwidth. RUN CM PM 69 deg tt, 72 deg ss, 66 deg ff (crossover 1.2 to 1.4 MHz); the output
common mode moved from -5 mV to -9 to -18 mV off VREF (the lower CMFB loop gain).
