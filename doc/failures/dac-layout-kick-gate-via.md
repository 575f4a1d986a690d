# Trim DAC layout: XKS's gate via over its middle strip

**Seen:** the first DRC of the resized trim_dac (`signoff run signoff/core.toml --only drc,lvs,pex`)
failed met1 spacing in the middle of XKS, once in KLayout (m1.2) and in 4 places in Magic (met1.2).

**Cause:** XKS (W=12 L=3) is drawn as four fingers of W=3, so that it stands no taller than the pfet
units beside it, and its gate strips are joined by one met1 bar. The via for the gate's stub sat at
the middle of the bar, which lies over the end of the middle source strip, and its met1 pad came
0.115 um from that strip.

**Fix:** the gate's via goes on one finger's own strip, between two source/drain strips. DRC then
passed in both tools.
