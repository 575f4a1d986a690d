# Comparator: tens of nA of leakage at rest at ff 70 C

**Seen:** with the new second stage, an operating point of the cmp_switch deck at ff_1v98_70c with
the input at +50 mV and at -50 mV gave 12.6 and 16.4 nA through the Schmitt core and 23.5 nA through
the output inverter's pfet, whose gates sat within 9 mV of their source.

**Cause:** an off pfet_01v8_lvt at L=0.5 leaks 13 nA/um at ff 70 C (gm/ID tables, |VDS| = 0.9 V), and
the Schmitt's header and footer cannot stop a leak that runs between two of the core's own devices
into the footer. The output inverter had the x1 cell's L=0.15, whose pfet leaks 28 nA/um there at
full |VDS|.

**Fix:** the Schmitt core at L=1 (1.2 nA/um) and the output inverter at L=0.5. The comparator's
current at the ramp ends at ff_1v98_70c fell from 0.879 to 0.868 uA (top) and from 0.787 to
0.750 uA (bottom).
