# Trim DAC layout: TP and TN after the resize

**Seen:** the first clean extraction of the resized trim_dac (the pex netlist of `signoff run
signoff/core.toml --only drc,lvs,pex`, capacitance only) gave 33.4 fF of wiring on TP and 33.7 fF on
TN, against 30.2 and 32.0 fF before the resize. Of these, 8.0 fF ran from TP to PDG and 2.8 fF from
TN to B0.

**Cause:** the 8 + 8 returns make TP's and TN's tracks in the reference channel about 48 um long, and
TP's track there lay beside PDG's. In the steering channel TN's track lay beside B0's, which runs from
the middle of the switches to the lines at the right.

**Fix:** the reference channel's tracks are ordered so that TP and TN have no neighbour along the
middle of the rows (VBN's and VSS's tracks are short, at the rows' right ends), and in the steering
channel TP and TN take the two lowest tracks (their switches stand on either side of the middle, so
the tracks do not overlap) with VSS between TN and the bit tracks. The next extraction gave 29.4 fF
on TP and 29.1 fF on TN, 1.7 fF between them. A VSS track run on between TP and TN in the reference
channel took their coupling to 0.4 fF but added 1.3 and 1.8 fF to them, and was taken out again.
