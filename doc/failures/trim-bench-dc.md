# Trim bench: trips per code with the chain in the same deck, and under mismatch

**Seen:** the first trim bench was one deck holding both the comparator (a .dc sweep per code) and
the whole chain (.ac and one transient). At tt it took 2 min 40 s alone and over 8 min with eight
runs side by side: every sweep point solved the chain as well, and each sweep's first point needed
gmin stepping. A second form, a bench servo closed around the comparator's first stage with one
.dc over the code, ran in 40 s at tt, but in mismatch samples its operating points fell back on
ngspice's pseudo-transient and one did not finish in 16 min; in five of ten samples the chain's RUN
operating point (for the .ac gain) landed in a wrong state (gain -0.1 to -0.0006 V/V), which
benches/trim.py rejected.

**Cause:** the chain's operating point in RUN rests on the pseudo-resistors alone and is fragile
(doc/failures/ota-op-convergence.md); a high-gain servo around the comparator makes each point's
Newton solve hard where the bits switch.

**Fix:** the bench is a command bench (benches/trim.py) running two decks in parallel on the
corner's header: benches/trim_cmp.cir holds only the comparator, DAC, replica and bias (open-loop
.dc per code in a narrow window about the last trip), benches/trim_chain.cir only the chain, whose
gain comes from a 1 mV step in RUN in the same transient that gives the offset (no RUN operating
point is needed). The ac bench still measures the gain by .ac at each corner.

**Then:** with the comparator and the DAC apart and TP/TN held, .dc sweeps of vd and of the code
needed gmin stepping at every point under signoff's start-up file (`ngbehavior=hsa`), at tt and in
the samples alike; by hand without it the same deck ran in 4 s. The cause was not found (neither
the DAC, the B-sources nor the 20 mV split between TP and TN is it).
**Fix:** the sweeps are one slow transient (benches/trim_cmp.cir: vd ramped up and back down, the
code stepped every 2 us in each pass), which ngspice's time stepping carries through: 8 s a run
under hsa, and at tt the same steps and range as the .dc form (0.0760 against 0.0755 mV largest,
+-2.353 mV range).
