# cmp_switch bench: lag read as hysteresis, and an empty current window

**Seen:** the first cmp_switch bench found the trips on one ramp from -50 to +50 mV and back. At tt
the hysteresis it printed fell with the ramp time: 0.295, 0.113, 0.063, 0.046 and 0.036 mV for
ramps of 2.5, 10, 40, 160 and 640 ms (scratch runs of the deck with tramp changed).

**Cause:** near its trip the comparator integrates the overdrive through two high-gain stages, so its
lag on a ramp falls only slowly with the rate. At 10 mV/ms most of the figure was lag.

**Fix:** the full ramp at 10 mV/ms gives the swing checks, the current at the ramp ends and coarse
trips. A second pass ramps +-1 mV about the coarse trips' mean at 0.02 mV/ms, and hyst_mv and trip_mv
come from it. At tt that pass gives 0.0403, 0.0387 and 0.0379 mV with ramps of 25, 100 and 400 ms,
so 100 ms was kept.

**Then:** the current average over the last 20 us of a 50 us hold failed with "out of interval" in two
of the ten samples at tt (the time step was up to 20 us there), and the run gave no figure.
**Fix:** holds of 200 us, a 10 us largest step on the full ramp, and the average over the last 100 us
of each hold.
