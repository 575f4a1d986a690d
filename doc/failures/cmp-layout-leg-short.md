# Comparator layout: every resistor leg shorted at both ends

**Seen:** the first LVS of the drawn comparator (`signoff run signoff/core.toml --only drc,lvs,pex`)
found one res_high_po where the schematic has two and two nets fewer, with SNA, SNB, SPA and SPB on
one net. The extracted netlist had all 22 legs of the array between the same two nets. DRC failed
li.3 and li.6 at four places on the array's centre line.

**Cause:** the dummy legs at the two ends of the array are shorted to the guard ring by a met1 bar
and a contact on the ring's side strip. The ring's strips were told apart by their smallest x, which
the bottom strip shares with the left strip, so the bottom strip was taken. Each bar then ran from
the dummy leg to the middle of the array, across every leg's end pad, and its contact landed on
bare li1 between two legs.

**Fix:** a side strip is taken among the upright li1 boxes and an end strip among the flat ones.
The next run matched (40 devices, 12 ports) and the li1 errors were gone.
