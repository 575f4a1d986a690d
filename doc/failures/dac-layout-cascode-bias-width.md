# Trim DAC layout: the cascodes' bias diodes at the reference's end

**Seen:** with XNC1 and XNC2 drawn at the right end of the reference's top row, beside the kick's
nfets, the cell grew from 189.8 to 200.5 um wide, and the extracted bit nets B0 to B5 carried 982 fF
of wiring in all (B5 394 fF) against 913 fF (B5 369 fF) before the cascodes. DREF rose by 16 fF.

**Cause:** the reference's top row then reached 10.7 um past the array, and the met2 lines to the
right of the blocks moved out with it. Every bit track over the array's rows and in the steering
channel runs to its line, so each became 10.7 um longer.

**Fix:** XNC1 and XNC2 stand at the right end of the steering channel's inverter row, under which the
switch row already reaches further right. The cell is 189.8 um wide again and the bit nets carry
924 fF (B5 370 fF). VCAS now runs 20 um along the bottom of the steering channel and crosses the TNS
switches' stubs, which gives it 0.5 fF to T0B..T5B and 0.8 fF to the bit nets, against 14.8 fF of
wiring and the cascodes' gates.
