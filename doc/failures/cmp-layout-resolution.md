# Comparator layout: resolution time 70 % longer than on the schematic

**Seen:** cmp_switch at tt, extracted comparator and replica with trim_dac as a schematic:
resolve_us 4.20 us against 2.47 us on the schematic. The figure is information only (a 1 LSB step);
hyst_mv and the swings were met.

**Cause:** wiring on the slow nodes. Extraction gave S2 18.7 fF, SCH 11.3 fF, TP 20.9 fF and TN 20.7
fF. S2 ran 40 um along stage 2, from the load copy XN2D at the left of the channel to the mirror
output XP2U at its right end, then 22 um up a met4 line to the Schmitt. The same extracted loads
lumped onto the schematic gave 3.48 us for S2 and SCH alone and 2.80 us for TP and TN alone.

**Fix:** the stage-2 pfet mirror sits at the left end of its channel over the loads, with the
Schmitt's S2 inputs just above it. S2's tracks are on the facing sides of the two channels, a PCTL
track lies between TP and TN in both channels, and each device has one gate contact, on its channel's
side. Extraction then gave S2 13.6 fF, SCH 11.2 fF, TP 16.5 fF and TN 17.3 fF, and resolve_us at tt
came to 3.55 us. The schematic with these loads lumped on gives 3.59 us, so what is left is the
wiring itself.
