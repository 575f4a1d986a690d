# Trim DAC layout: top bit track against the DREF track

**Seen:** the same first DRC failed met3 spacing in 66 places (KLayout m3.2, 264 in Magic) along the
array's rows and on the lines to their right.

**Cause:** the highest bit track over a row was placed exactly 0.3 um (pad edge to track edge) below
the DREF track on the units' gate strips, and via centres are rounded to 0.01 um, which took some
gaps to 0.295 um. The DREF line's via pads met the bit tracks that cross it at the same distance.

**Fix:** the bit tracks keep 0.7 um between their top slot and the DREF track's centre (0.68 um
between slots with the W=4 unit; the drawing stops with an error if a unit leaves less than
0.65 um). DRC then passed.
