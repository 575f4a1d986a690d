# Model: a toggle rate above the comparator's speed

**Seen:** Rice's rate on the chain's noise gave OUT 3.9 million edges a second at tt with no carrier.

**Cause:** above about 200 kHz the chain's gain falls faster than its output noise, so its
input-referred density rises; shaped by the chain's poles the spectrum keeps power up to a few MHz,
and the noise crosses zero 2.7 million times a second. The comparator takes 2.6 us to resolve 1 LSB and cannot follow.

**Fix:** the toggle rate is the smaller of Rice's bound and one edge per comparator delay (about
380,000 a second at tt). The Rice term is still printed (toggle_rice_hz). Both are bounds: the
comparator's own filtering of the noise is not modelled.
