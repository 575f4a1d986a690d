## Design notes

These notes give the reasoning behind the sizes. Figures quoted at tt come from the operating
points of the block benches on the schematic; headroom is checked at ss_1v62_0c (1.62 V, 0 C,
mid-rail 0.81 V), where it is tightest. Sizes come from the gm/ID and delay tables in sizing/tables
(ngspice sweeps of the kit's devices at W = 2 um).

### Bias

IBIAS takes the 200 nA reference into the nfet diode XMN1, whose gate is VBN through a 100 kOhm
res_high_po filter (a pole near 3.4 MHz against what the pin picks up). XMN2 copies it 1:1 into the
pfet diode XMP1, whose gate is VBP. Every consumer repeats the same W = 2, L = 2 unit, so a unit
carries 200 nA at every corner and no mirror ratio exceeds 10. L = 2 gives gm/gds of 167 (nfet) and
1100 (pfet), so a 0.2 V drain difference moves a unit by 2.6 % and 0.3 %. Nothing here is
self-biased, so there is no zero-current state and no start-up circuit. At ss_1v62_0c the pfet
diode needs 1.09 V, which leaves XMN2 0.53 V against 0.09 V of saturation. The two 0.47 pF
decoupling capacitors settle in about 0.15 us, far inside START.

### OTA

The OTA is a two-stage Miller amplifier with an nfet_01v8_lvt input pair (mid-rail headroom at
ss_1v62_0c, design review R4) and pfet_01v8_lvt second stage. The sign is V(OUTP) - V(OUTN) =
+A (V(XP) - V(XN)). The current is 4.0 uA of its 4.5 uA budget: a 2.0 uA tail, 0.8 uA per side in the
second stage and 0.4 uA in the CMFB, all from 200 nA bias units.

- RUN compensation: Cc = 0.18 pF and gm1 = 24.6 uA/V give GBW = gm1/(2 pi Cc) = 21.8 MHz; measured in
  place 20.5 MHz (tt), 18.8 MHz (ss, caps high), 21.5 MHz (ff), above the 12.5 MHz that the bandwidth
  budget asks for (design review R2). Rz = 130 kOhm against 1/gm2 of 75 to 85 kOhm keeps the zero in
  the left half-plane at every corner.
- START compensation: HOLD adds 6 pF per side in parallel with Cc. HOLD adds capacitance rather than
  cutting current, so the input pair's offset is the same in START, where the reset stores it, and in
  RUN (design review R6); cutting current would leave 0.35 to 0.4 mV sigma unstored. The START
  crossover falls from about 20 MHz to 0.52 to 0.71 MHz, and Rz in series with Ch puts a zero near
  0.5 MHz that cancels the START second pole: START phase margin 91, 101 and 78 degrees.
- Start-up: with both outputs and inputs at 0 V the reset switches hold the pair off, a latch. The
  kickers XMK1 and XMK2 take the tail when the inputs fall well below VREF and pull D1 and D2 down,
  which turns the second stage on (doc/failures/ota-startup-lockup.md). Their gates are on VBN, 0.20
  to 0.47 V below the pair's common mode, so that they stay off at the operating point and a
  common-mode step at XP/XN moves no current through them (design review R31,
  doc/failures/ota-kicker-cm-step.md).
- CMFB: 4 MOhm res_high_po sense resistors, each bypassed by 150 fF, so their spread capacitance
  cannot make a pole (design review R15). VCMS drives XMC1 against VREF and XMC3 mirrors the result
  into 0.2 uA of the 1.0 uA load of each side. Output common mode 0.887 V (tt), 0.801 V (ss),
  0.972 V (ff), within 18 mV of VREF.

### Capacitor network

Cin is 3 pF per side (20 MIM units of 8.51 x 8.51 um) and Cf is one unit shrunk to 8.43 x 8.43 um. The
2 to 3 fF of the pseudo-resistors' and reset switch's capacitance across Cf bring it back to about
150 fF, so the gain is 19.6 to 19.8 with the OTA's finite loop gain. Cin/Cf is a ratio of like units,
which holds to 0.03 % over the corners. The bottom plate of each MIM goes on the driven node.

The feedback's DC path has a defined resistance near zero bias (design review R32, R33). Across each
Cf sit a pfet_01v8 and an nfet_01v8 unit (W = 0.42, L = 2), their sources and bulks on the output.
Each gate comes from a replica of 15 such units in parallel, diode-connected with its source on the
same output and fed 20 pA, so each unit's forward current is 1.33 pA and its conductance at zero
bias I_F/U_T. The two together are about 1e10 Ohm, and the stage returns to its stored state with
tau = R Cf. The tau bench measured 1.42 ms at tt, 1.80 ms at ss and 1.00 ms at ff, and 0.75 to
2.15 ms over ten samples at each corner, inside the window of 0.5 to 4.4 ms. Away from zero bias one
of the two conducts exponentially, whichever way XP leaves the output, so a large overload error
goes much faster than tau. After a +-200 mV burst the +-1 mV pattern slices right again 1.9 to
2.1 ms after the burst's end (overload bench). The high-pass corner 1/(2 pi tau) lies near 110 Hz,
and a run of two equal chips (160 us) droops by at most 20 %.

The 20 pA come from the VBP unit in decades: a stack of 15 VBP units gives 15 nA, and three mirrors
of 10 units to 1 in the same W = 2, L = 2 unit bring it down.

While the input is shorted (START, RELEASE, SEARCH) each replica gets 6 nA more, so tau falls to
about 5 us and the stage reaches its DC state before the search's first decision. The search then
trims the state that RUN keeps, not the charge stored on Cf at release, which the pseudo-resistors
would remove within a few ms (doc/failures/gain-stored-state-decay.md). In RUN the boost current is
steered to VDD. The bias chain and the steered boost draw about 37 nA (idle bench, 6.33 uA at tt). A single unit
in each resistor, rather than a stack in series fed from a decade higher, is what lets ngspice find
the closed stage's operating point (doc/failures/gain-pseudo-resistor-stack.md).

There is no biased junction on XP or XN (design review R7). The pfets sit in n-wells and the nfets
in isolated p-wells (deep n-well at VDD) on their own side's output, so every junction on XP sits at
0 V at the stored state. The gate-to-bulk capacitance of the 16 units ties each replica's gate to
the output, so the gate follows the output's swing. The reset switches are pfet_01v8_lvt, since the
gate at VSS gives only 0.81 V of drive at ss.

The input short (design review R10) opens series transmission gates and joins INP, INN and both
outer plates at one node, CMX. The envelope's current then flows through the detector's
resistances while the outer plates sit at the detector's own common mode, so a +-20 mV envelope
does not move them and nothing steps at release. The series gates are 2.3 kOhm at ss, 0.8 % of the
detector's 300 kOhm (doc/failures/gain-series-switch-ss.md).

### Comparator and replica bias

Stage 1 is a pair of degenerated complementary inverters, one a side (V(TP) - V(TN) = +A1 (V(INP) -
V(INN))). Every stage is current-starved from PCTL and NCTL, which the replica bias sets. The replica
is one side of stage 1 at the same sizes with its input at VREF; its loop amplifier drives NCTL until
the replica's output equals VREF. The nfet tail unit then carries what the pfet unit carries at the
point where the stage trips at VREF, so every stage's trip and stage 1's output common mode sit at
VREF at every corner. The degeneration (about 560 kOhm, 2/gm) halves stage 1's transconductance, so
the trim range keeps the pair linear and the trim step follows gm/(1 + x), which the poly resistor's
corner moves the other way (design review R8, R9).

The replica loop has two stages, Miller-compensated by 0.5 pF from NCTL to REPO: unity gain near
290 kHz, second pole near 2.2 MHz and a right-half-plane zero at 1.4 MHz, for about 71 degrees by
hand (72 to 74 measured). It has no zero-current state: REPO low drives NCTL low, which lets PCTL pull
REPO up. The trim DAC is common-mode neutral, so the replica carries no DAC current (design review
R1). Its current is 0.5 uA, 0.1 uA over its budget inside the 7.4 uA total.

Stage 2 is a symmetric mirror-output stage: each side's diode load is copied to S2, one side as the
pull-down and the other through a pfet mirror as the pull-up, so S2 reaches both rails at the starved
current (design review R16). Stage 3 is a starved Schmitt trigger, whose header and footer carry
current only while it switches, so nothing crowbars at rest (design review R11).

### Trim DAC

Sixty-three nfet units (W = 4, L = 12, about 2.2 nA each in weak inversion, 1.3 % sigma) mirror a
63-unit diode fed with 136 nA, and each bit steers its units into TP or TN through output cascodes,
which keep the bit nodes' 50 to 370 fF of array wiring off TP and TN. Pfet units return half the
full scale to each of TP and TN, so the DAC is common-mode neutral. The zero lies between codes 31
and 32, and the step is about 0.07 mV referred to the input. A kick transistor charges the diode's
12 pF of gates at power-up, which would otherwise slew for 35 us. The units and their diode are
drawn in one common-centroid array with dummies.

### Calibration logic

One clock, 1 MHz. Counted from the synchronised release of RST_N and EN: START 48 cycles (every loop
settles), RELEASE 8 (the reset opens at its start and HOLD falls 2 cycles later, design review R5),
SEARCH 6 bits of SETTLE 10 with the comparator's 2-flop synchroniser counted inside (design review
R14), and a tail of 2. DONE therefore rises on the 120th CLK edge after the pins rise (119.5 us from
EN). With the input shorted, OUT = 1 means the threshold lies below zero input and a higher code
raises it, so a trial bit is kept if the synchronised OUT is still 1 at the end of its window. The
result is the largest code whose answer is 1, and the residual lies within one step below zero.

RST_N low or EN low asserts the internal reset at once; its release passes a 2-flop synchroniser on
the free CLK, so a release near an edge cannot split the flops (design review R13). EN low clears
DONE, returns the controls to START (1, 1, 1) and stops the clock; EN raised again starts a full
calibration. The controls come straight from flops, so they do not glitch between phases. After DONE
a latch-and-AND clock gate stops the logic's clock.
