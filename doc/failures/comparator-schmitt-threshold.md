# Comparator: starved Schmitt switching only near its input's top

**Seen:** in the first comparator's scratch .dc sweep OUT rose only at +10 mV of input, where the
second stage's output S2 had reached 1.59 V; S2 crossed mid-rail at +1 mV.

**Cause:** the Schmitt's feedback devices (XN3F, XP3F) had their drains on VDD and VSS, outside the
starving header and footer. Held by an unstarved source follower, the inner node NM1 stayed near
VDD - VT until S2 rose above it by a threshold: the upper switching point sat near the top of S2's
swing, far beyond what a small overdrive gives.

**Fix:** the feedback devices' drains moved onto the starved nodes (XN3F to SHT, XP3F to SHB), so
the whole Schmitt current passes the header and footer. After the fix OUT switched at +0.95 mV
rising and +0.85 mV falling (scratch .dc, tt, code 32): a hysteresis of 0.1 mV at the comparator
input, 0.005 mV referred to the chain input.
