# Trim DAC layout: reference rows pushed out of their mirror

**Seen:** in the first drawing of the 25:16:8+8 reference chain the bottom row's first unit stood
4.0 um and the rest 9.4 um further right than the row's start and pitch (5.36 um) put them, so the
row was no longer mirrored about its middle. With the kick's pfet stack at the top row's end and
the VBN unit and the kick's nfets at the bottom row's end, no start of the bottom row kept its pitch:
each drawing stopped with "no place found for td_nref clear of the other row's stubs".

**Cause:** the channel moves a bottom-row device right until its stubs are 0.6 um clear of the top
row's stubs of other nets wherever the two overlap in height. The top row's VDD and PDG stubs run
down to the lowest tracks, so a pfet unit fits under the top row only at some offsets. Every stub of
the VBN unit reaches past those tracks, and under the pfet stack it found no place within the 10 um
that the channel tries.

**Fix:** the bottom row's start is searched, 0.02 um at a time outwards from half a pitch, for the
first at which none of its units moves (1.88 um from the top row's); the VBN unit and the kick's
nfets end the top row and the pfet stack ends the bottom row, where its devices may move. Both rows
are then evenly pitched and mirrored, and their middles lie 0.8 um apart.
