# Comparator: S2 short of the top rail, Schmitt at rest mid-way

**Seen:** the cmp_switch bench on the landed comparator at ff_1v98_70c with nominal devices: S2 rose
to 1.494 V of 1.98 V (90 % is 1.782 V) and SCH fell only to 0.445 V on both ramps, and the comparator
drew 1.059 uA at the top of the ramp, so the bench printed no hyst_mv. At tt the same circuit
passed (S2 up to 1.731 V of 1.8 V). The cal and pattern benches with the ten samples at
ff_1v98_70c had failed in five samples (design review R16).

**Cause:** S2 was the drain of the stage-2 pfet pair, fed from the pair's common source, so it could
not rise above V(TN) + |VGS| of the pair (about 0.4 V below VDD at ff, where VREF is 0.99 V and the
lvt pfet's |VGS| is small). The Schmitt's lvt pfet inputs stayed on at that level and held SCH
between the rails; the Schmitt's upper threshold sat near S2's top level, so OUT's rising edge came
late and mismatch pushed it past the chip checker's window.

**Fix:** stage 2 is a symmetric mirror-output stage. The pair's two diode loads are copied to S2, one
as the pull-down and the other through a pfet mirror as the pull-up, so S2 is driven by two current
sources that each reach their rail when the other side is off. The Schmitt then sees a rail at rest
and its thresholds lie well inside the swing. The same bench on the new circuit gives hyst_mv at all
three corners and in all 30 samples (doc/mismatch-corners.md has cal and pattern with the samples).
