# OTA: nulling resistor below 1/gm2 at ff, START margin 56 deg

**Seen:** after the second stage went from 1.0 to 0.8 uA per side (supply current 4.55 uA at
ff_1v98_70c, over the 4.5 uA budget), benches/ota_loop.sp gave a START PM of 56 deg at ff.

**Cause:** Rz = 100 kOhm nominal is 85 kOhm at res low, while 1/gm2 at 0.8 uA and 70 C is 90 kOhm:
the zero moved to the right half plane, and with HOLD's 6 pF in series with the same Rz it sits
near the START crossover.

**Fix:** Rz = 130 kOhm nominal (117 kOhm at ff against 1/gm2 = 85 kOhm; 141 against 75 at ss;
130 against 79 at tt). Rz x gm2 = 1.4 to 1.9 also puts the HOLD zero near the START second pole;
START PM 91 deg tt, 101 ss, 78 ff.
