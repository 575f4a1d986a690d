# Trim DAC layout: TP and TN after the cascodes

**Seen:** the first DRC- and LVS-clean extraction with the output cascodes (`signoff extract
signoff/core.toml trim_dac`, capacitance only) gave 22.9 fF of wiring on TP and 20.9 fF on TN, 2.2 fF
of each to VCAS. With that fixed, 2.0 fF still ran between TP and TN, more than the 1.7 fF before the
cascodes, when the steering switches' drains were on TP and TN too.

**Cause:** the met4 joins of TP, VCAS and TN from the steering channel down to the reference channel
stood at the cascodes' drains and gate, 1.2 um apart, side by side over about 20 um. In the reference
channel TP's and TN's tracks lay two tracks (1.8 um) apart along the 34 um where both returns' stubs
overlap, with nothing between them there (the VSS track between them runs only at the rows' right
end).

**Fix:** the steering channel is placed over XPCS, the reference's middle unit. TP and TN run down in
the gaps on either side of XPCS and VCAS runs down over it, 2.7 um from each. TN's track is the top
one of the reference channel, six tracks above TP's. With the cascodes' bias diodes in the steering
channel (dac-layout-cascode-bias-width.md) the extraction gave 21.6 fF on TP and 19.9 fF on TN,
0.9 fF between them, and 1.4 and 1.7 fF from them to VCAS. Swapping TP's and TN's places in the
reference's bottom row evened TP and TN (21.5 and 21.1 fF) but took their coupling to 1.6 fF, and
was not kept.
