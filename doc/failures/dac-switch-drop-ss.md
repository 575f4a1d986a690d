# Trim DAC: mid-scale step 14 % low at ss_1v62_0c

**Seen:** at ss_1v62_0c the trim bench's mid-scale step was 0.065 mV against 0.075 mV at the end
codes, and the dac_unit bench gave dnl_mid_lsb = -0.10 with nominal devices (-0.01 at tt).

**Cause:** every bit had the same steering switch (W=0.42 L=0.15). At 1.62 V and 0 C it barely
conducts with its source near VREF, so bit 5's 32 units dropped 50 mV across it (B5 at 0.757 V
against 0.806 V for bit 0) and ran at a lower drain voltage than the other bits' units.

**Fix:** from bit 3 the switch width doubles with each bit (0.84, 1.68 and 3.36 um), so bits 2 to 5
carry the same current density. dnl_mid_lsb at ss_1v62_0c became +0.005; with the final DAC the
trim bench gives a mid-scale step of 0.0709 mV there (largest step 0.0717 mV). The wider switches
put 4.6 um more switch drain on each of TP and TN.
