# OTA: a 2:1 PMOS mirror of unequal widths mirrored 1.5:1

**Seen:** at the tt operating point the CMFB diode XMC3 (pfet_01v8_lvt W=1.54 L=1) carried 0.251 uA and
the load XM3 (W=3.08 L=1, meant as 2x) 0.373 uA at the same VGS and nearly the same VDS; the CMFB pair
sat 0.1 uA off balance and the output common mode 22 mV above VREF.

**Cause:** the kit's MOSFET models are binned in W and L; two widths fall in different bins, so a
ratio of widths is not a ratio of currents.

**Fix:** mirrors are made of repeated identical units (the bias units of the architecture, and the
CMFB's own pfet_01v8_lvt W=1.54 L=1 unit), each a separate instance.
