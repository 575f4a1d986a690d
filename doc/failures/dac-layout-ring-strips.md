# Trim DAC layout: body strips 0.05 um apart between rows

**Seen:** the first DRC of the drawn trim_dac (`signoff run signoff/core.toml --only drc,lvs,pex`)
failed met1 spacing at every unit of the array, 170 places in KLayout (m1.2) and 340 in Magic
(met1.2), each at the top end of a unit's body strip.

**Cause:** the units share their guard rings (each ring drawn over its neighbour's), but the
generator's met1 strip on a ring's left side stops 0.11 um inside the ring's outer edge. Two units
one above the other leave 0.05 um between their strips, which are both VSS.

**Fix:** one met1 strip is drawn up each column of units over the array's whole height, over the
generator's strips. DRC then passed in both tools.
