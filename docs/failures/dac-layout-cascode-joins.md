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
one of the reference channel, five tracks above TP's. The next extraction gave 22.0 fF on TP and
21.0 fF on TN, 0.7 fF between them. VCAS's track now lies beside TN's, and 1.8 fF from TP and
3.0 fF from TN go to VCAS, a static node.
