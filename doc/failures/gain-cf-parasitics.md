# Gain stage: gain 19.25 at the first cut

**Seen:** the first closed-loop check gave 19.25 at 1 kHz (tt), 19.09 at ff_1v98_70c: close to the
19 floor.

**Cause:** two losses of about 2 % each. The OTA's DC gain was 1100 (loop gain 46 in RUN): the
second stage was loaded by 2 MOhm sense resistors and the pair's L=1 gds. And the pseudo-resistor's
and reset switch's junction and gate capacitance (2 to 3 fF) sits across Cf, because their wells are
the outputs (finding R7).

**Fix:** 4 MOhm sense resistors and an L=2 input pair (OTA DC gain 1400 to 1800, RUN loop gain 61 to
69), and Cf shrunk from 8.51 to 8.43 um (147 fF, 150 fF with the parasitics). Gain 19.71 tt, 19.76
ss, 19.61 ff.
