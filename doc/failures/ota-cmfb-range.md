# OTA: the common-mode feedback runs out of range in mismatch samples

**Seen:** `make relaxed` on the landed OTA (30 samples at ss_1v62_0c and at tt, the drawn core
extracted): 7 of 60 samples fail. At tt sample 19 moved from -0.062 mV just after DONE to +0.367 mV
at the RUN operating point, its output common mode 88 mV above VREF at the end of START against 18
mV in RUN, and sample 3 from -0.020 to +0.215 mV (82 against 24 mV). In samples 18 and 25 the RUN
operating point has both outputs at 0 V, and no OUT edge comes on the ramps. At ss_1v62_0c sample 19
moved from -0.056 to +0.321 mV (77 against 25 mV), sample 3 from -0.069 to +0.152 mV (75 against 30
mV), and sample 18 has its outputs at 0 V in RUN.

A START operating point of the whole chain with the gates of the fixed loads moved away from VBP (a
deck run by hand, nominal devices, not kept) latched at 10 to 20 mV of shift: the outputs at 0 V for
-10 mV at tt and ss, and near VDD for +20 mV at every corner; +10 mV at ss put the output common
mode 46 mV above VREF.

**Cause:** each side of the first stage pulls 1.0 uA from the tail. 0.8 uA of its load came from
fixed VBP units and only 0.2 uA (at most 0.4 uA) from the CMFB-controlled unit. VBP and the tail
come from different reference devices (bias XMN2 and XMP1 against XMN1), so the fixed load and the
half-tail differ from sample to sample: by about 80 nA sigma in the START operating points of 30
samples at each corner (hand-run deck), with the CMFB mirror's W=1.54 L=1 units copying at 14 %
sigma on top. Beyond about two sigma the CMFB sat at an end: START then settled slowly and stored a
state that RUN leaves over tens of ms as the common mode of XP/XN follows the outputs through the
pseudo-resistors, or the stage had a second DC state with its outputs at a rail. Where the fixed
load exceeded the kickers' 0.9 uA, the all-low state was a DC solution in RUN as well.

**Fix:** the fixed load is 0.4 uA (two units) and three CMFB-controlled units carry 0.6 uA, from 0
to 1.2 uA over the CMFB's range. To reach that range with the same CM loop gain the CMFB pair runs
at 0.4 uA a side with split tails and 400 kOhm of degeneration between them, its diodes mirror 2:3,
and 0.3 pF across the resistor adds lead against the mirror's pole. The mirror units are
pfet_01v8_lvt W=0.42 L=4, whose copy error is 7.2 % sigma against 14.3 % for W=1.54 L=1 (`signoff
sim signoff/slicer.toml mirror_unit --corner tt --samples 40`). The OTA takes 4.4 uA. The same
hand-run deck now holds the output common mode within 191 mV of VREF from -40 to +60 mV of load-gate
shift at every corner. `make relaxed`: all 60 samples pass, the residual at the RUN operating point
-0.067 to +0.021 mV (ss) and -0.074 to +0.015 mV (tt), and the output common mode at the end of
START within 0.04 mV of its RUN value.

**Tried first:** a 1:2 and a 1:3 mirror of the W=1.54 L=1 unit without degeneration raised the CM
loop gain and took the RUN CM phase margin to 52 to 62 and 39 to 53 degrees (cm_loop, three
corners). Degenerated pairs into W=0.42 L=4 units kept the loop gain but not the margin: 52 to 64
degrees with 1:3 from one 0.2 uA diode unit, 59 to 68 degrees with 2:3 from two. The lead capacitor
took the latter to 77.9 to 89.1 degrees (pm_cm in the full sign-off run).

**Bench:** the first version of the relaxed bench read the start common mode where cal_reset falls.
The edge itself kicks the outputs (15.8 mV there at ff_1v98_70c against 7.9 mV a microsecond
before), and start_cm failed at 10.9 mV in ff sample 6 of the sign-off run. The cal and relaxed
decks now average the last microsecond of START, ending 0.5 us before the edge.
