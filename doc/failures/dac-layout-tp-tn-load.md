# Trim DAC layout: 48 fF of wiring on TP

**Seen:** the first extraction of the DRC- and LVS-clean trim_dac (`signoff extract signoff/core.toml
trim_dac`, capacitance only) gave 48 fF on TP and 45 fF on TN, 15 fF of it between the two, where
the schematic had carried an estimate of 10 fF to VSS on each.

**Cause:** TP and TN ran on neighbouring met3 tracks along the whole of both channels, the 4 + 4
return sources were spread along the reference rows (so TP and TN spanned those rows too), and the
two channels were joined by the met2 lines at the right of the array, about 40 um beyond either
channel's end.

**Fix:** the return sources stand side by side in the middle of each reference row (the rows stay
mirrored, so they keep the centroid of the diode and its feeders), TP and TN have the VSS track
between them in the steering channel, and the two channels are joined at their left ends. The next
extraction gave 30.2 fF on TP and 32.0 fF on TN, 2.0 fF between them.
