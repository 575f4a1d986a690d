# Model bench: the next window's code read as this window's

**Seen:** the first model bench run at tt stopped with "trim bit 4 is not held at a rail from 151.0 to
570.0 us", after a calibration that had settled on code 31.

**Cause:** the check of the trim word ran to the window's last instant, where TRIM_OVR already rises
for the next window (the override's edge starts 10 ns before it).

**Fix:** each window's code and edges are read until 1 us before its end, while the input rests at
-4 mV.
