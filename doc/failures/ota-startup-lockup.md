# OTA: latch at 0 V in START (start-up lockup)

**Seen:** the first operating point of benches/ota_loop.sp (START, tt) put both outputs, XP and XN
at 0 V, D1/D2 at VDD, and the OTA's current at 0.39 uA (the CMFB alone).

**Cause:** in START the reset switches join XP to OUTN and XN to OUTP. With the outputs at 0 V the
NMOS input pair is off, the PMOS loads pull D1/D2 to VDD, the PMOS second stage is off and its
sinks hold the outputs at 0 V: a second, stable state. The CMFB cannot leave it: with VCMS at 0 V it
turns its own loads off, but nothing pulls D1/D2 down. A supply ramp starts from exactly that state.

**Fix:** two small kickers, nfet_01v8_lvt W=1 L=1 with their gates at VREF, share the pair's tail and
drains (XMK1, XMK2). When the inputs fall below VREF they take the whole tail, so D1/D2 are pulled
down by 1 uA each; the fixed loads were made 0.8 uA (4 VBP units), less than that, and the
CMFB-controlled part is off in that state, so D1/D2 fall and the second stage turns on. At the
operating point each kicker takes 2.3 % of the tail (gm1 about 2 % lower). The operating point then
comes out at the right state at all three corners, in START and RUN. The startup bench (supply ramp)
is the check that covers the transient; it was not run here.

**Later:** the kickers' gates moved to VBN and their width to 8 um, since at VREF a common-mode step
turned them on in RUN (doc/failures/ota-kicker-cm-step.md).
