# Gain stage: bandwidth from the source 101 kHz at ss (series switch resistance)

**Seen:** the scratch closed-loop .ac gave a -3 dB frequency from the detector's source of 101 to
105 kHz at ss_1v62_0c (limit 100 kHz), while the OTA's GBW there was 13 to 18 MHz.

**Cause:** the series input switches (INP -> AP, INN -> AN) were a single nfet_01v8_lvt W=1. At ss
their source sits at 0.81 V with the body at VSS: VT 0.80 V against VGS 0.81 V, 23 kOhm on
(finding R4), 8 % more resistance in front of Cin and the detector's pole.

**Fix:** transmission gates, nfet_01v8_lvt W=4 L=0.15 with pfet_01v8_lvt W=4 L=0.35 (n-well VDD; these
nodes are not XP/XN): 2.3 kOhm at ss. -3 dB from the source 108 kHz ss, 120 kHz tt, 133 kHz ff.
