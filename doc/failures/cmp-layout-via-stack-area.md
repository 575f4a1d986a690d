# Comparator layout: met3 pads of the via stacks below minimum area

**Seen:** the same first DRC failed met3 minimum area (KLayout m3.6 in 5 places, Magic met3.6 in 15)
at the via stacks from met1 to met4 on the resistors' ends and on their guard ring.

**Cause:** a stack through met3 with no track there leaves on met3 only the via pads, 0.33 um
square (0.11 um2 against 0.24 um2). The trim DAC's stacks never had this, since they stop on met3
tracks.

**Fix:** the kit's via grows each pad between the two ends of a stack to its layer's minimum area.
Pads on the stack's own ends are unchanged, so the trim DAC (as last drawn) and the replica come out
shape for shape as before. The ring contact is also placed at the strip's centre on the 0.005 um grid
(the strip's centre lies 0.005 um off the 0.01 um grid that via positions are rounded to).
