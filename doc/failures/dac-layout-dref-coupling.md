# Trim DAC layout: bit tracks beside DREF

**Seen:** on the first DRC- and LVS-clean extraction of the resized trim_dac, the trim bench
(`signoff sim signoff/core.toml trim --corner tt,ss_1v62_0c,ff_1v98_70c -j 1`) gave a largest step
of 0.0730, 0.0729 and 0.0737 mV against 0.0718, 0.0717 and 0.0727 mV on the schematic, each the
step from code 0 to 1, and dac_cm0_na lay 0.28 nA from the other codes' value (0.05 nA on the
schematic). The bit nets had 334 fF of wiring capacitance to DREF, 212 fF of it from B5.

**Cause:** the bench holds TP and TN 40 mV apart and swaps them at 145 us, and the code jumps from 63
to 0 at 147.5 us. Each bit net moves with its switch's drain, the charge couples into DREF, and DREF
recovers through the 63-unit diode's gm on its 13 pF in several microseconds, so code 0 of the second
pass, read 4.3 us after the jump, was still settling. B5's track lay in the top slot of every row,
0.4 um from the DREF track along the whole row (about 0.17 fF/um).

**Fix:** each row's bits take the slots nearest the middle between its units' gate strips. A row
holds three bits at most, so the slots beside the DREF track and the bottom gate strip stay empty.
The bits' wiring to DREF fell to 240 fF (B5 112 fF), and the largest step to 0.0726, 0.0725 and
0.0734 mV (0.9 to 1.1 % over the schematic). The rest, about 3.5 fF for each sink, lies in the units
themselves and under the tracks that cross their gates, and was left.
