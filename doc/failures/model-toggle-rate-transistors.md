# Model: the toggle rate ten times the transistors' count

**Seen:** the first quiet run at tt (the chain's noise injected at the detector's source, THR = 0)
gave 32 OUT edges in 1 ms on transistors, against 379 from the model, which took the smaller of
Rice's rate and one edge per comparator delay.

**Cause:** the comparator filters the noise before it decides, and the model left that out. Its first
stage (V(TP) - V(TN), 36 dB) has its -3 dB point at 103 kHz at the trip point (tt); the second stage
has another 39 dB to S2 and rails for excursions of a tenth of the noise, so it acts as a limiter.
With the whole linear comparator as a filter the model gave 9 edges, with the first stage alone 58.

**Fix:** the model bench's comparator deck measures the first stage's pole at the trip point
(cmp_pole_khz), and the toggle rate takes the chain's spectrum through that pole. The comparator's
delay becomes a dead time after each edge, f / (1 + f d), with the same limit 1 / d. On the same run
the model then gives 51 and 46 edges at THR = 0 and 1 against 32 and 44 (ratios 0.63 and 0.96).
