# Model: real poles fitted past the chain's resonance

**Seen:** the first pole fit (two real poles, every .ac point from 10 Hz down to 5 % of the gain)
failed at tt with a worst log-magnitude error of 0.22. Three poles fitted from 100 Hz down to 10 % of
the gain passed at tt (0.040) and ss_1v62_0c (0.028), but failed at ff_1v98_70c (0.056, limit 0.05),
and the bench gave no figure there.

**Cause:** the chain has a high-pass of a few Hz (the pseudo-resistors: +12 deg of phase at 10 Hz)
and a resonant pair near 3 MHz (at tt the phase falls from -126 to -190 deg between 1.6 and 4 MHz).
Real poles follow neither, and the nearer the fit range comes to the pair, the worse the fit.

**Fix:** the fit starts at 100 Hz (the model treats slower noise as drift of the threshold) and
stops where |H| first falls below 20 % of its value there, about 600 kHz. Three real poles then fit
with a worst error of 0.0097, 0.0069 and 0.0136 at tt, ss_1v62_0c and ff_1v98_70c; the fitted
-3 dB frequency is within 0.5 % of the .ac's. The noise shaped by these poles, integrated to 10 MHz,
is within 6 % of the noise shaped by the .ac itself at the three corners (42.5 against 44.4 uV at tt).
