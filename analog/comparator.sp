* comparator: the fully differential inverter-based comparator of gwaro-slicer (hand-written).
*
* Three stages, every one current-starved from the replica-bias controls NCTL (nfet tails) and
* PCTL (pfet tails), so that no stage draws crowbar current while the comparator rests at its trip
* after calibration (design review, finding R11):
*   stage 1  two complementary inverters (nfet_01v8_lvt under pfet_01v8_lvt), one per input, each
*            with its own nfet and pfet tail, the two nfet sources joined by Rdn and the two pfet
*            sources by Rdp (source degeneration, see below).  INP's inverter drives TN, INN's
*            drives TP, so V(TP) - V(TN) = +A1 (V(INP) - V(INN)).  TP and TN are the trim DAC's
*            injection nodes (ports).
*            A local common-mode loop holds their CM at VREF against tail mismatch.
*   stage 2  a pfet_01v8_lvt pair on a PCTL tail with an nfet mirror load (differential to single
*            ended): V(S2) rises with V(TP) - V(TN).
*   stage 3  a starved Schmitt trigger on S2, then one kit inverter to OUT.
* So OUT = 1 when V(INP) - V(INN) is above the trip (architecture, section 1).
*
* Why stage 1 is degenerated (design review, findings R8 and R9): the trim range at this node is
* about +-44 mV (+-2.2 mV at the chain input times 20).  An undegenerated pair at gm/ID 18 per device
* would need a trim current per side of gm/ID * 44 mV = 0.8 of the node's current: the stage saturates
* (R9).  With Rd = 2/gm (x = gm Rd / 2 = 1) the differential transconductance halves, G = (gmn + gmp)/2
* = 3.5 uA/V at tt, so the trim needs 0.38 of the node current per side (<= 0.5), and the pair stays
* linear over the range (the end steps no longer grow as tanh, R8).  The step then follows
* G = gm/(1+x): a gm that falls 14 % at 70 C moves G by only 7 %, and res_high_po at its low corner
* (ff, res low) moves it back the other way (dG/G = 0.5 dgm/gm - 0.5 dR/R).
*
* Currents (tt): stage 1 2 x 200 nA (PCTL units); its CM loop 200 nA; stage 2 200 nA; Schmitt 2-unit
* stacks, below 100 nA at its trip, zero at rest; output inverter leakage.  About 0.9 uA of the 1.2 uA
* budget.
*
* Sizes from the gm/ID tables (sizing/tables, W = 2, |VDS| = 0.9 V):
*   nfet_01v8_lvt L=4 at 0.2 uA/um: gm/ID 18.1 (tt), 17.4 (ss 0 C), 19 (ff 70 C); VGS 0.50/0.54/0.44 V
*   pfet_01v8_lvt L=1 at 0.1 uA/um: gm/ID 16.4 (tt), 16.6 (ss 0 C); |VGS| 0.41 (tt), 0.57 V (ss 0 C)
*   tails: the W=2 L=2 units of the bias block, 200 nA each (nfet gm/ID 21.7, pfet 15.7 at tt)
* Headroom at ss 1.62 V 0 C (VREF = 0.81 V, inputs at VREF):
*   stage 1 nfet: VGS 0.54 V + body effect (VSB ~0.25 V) ~0.05 V -> source at 0.22 V: nfet tail VDS
*            0.22 V > VDSsat ~0.09 V.  pfet (well on its own source, no body effect): |VGS| 0.57 V
*            -> source at 1.38 V: pfet tail |VDS| 0.24 V > 0.12 V.
*   stage 2 and the CM loop: pfet_01v8_lvt at 0.05 to 0.1 uA/um, |VGS| <= 0.57 V with gates at
*            ~VREF: tail |VDS| >= 0.24 V; nfet mirror VGS ~0.6 V, output swing 0.1 to 1.3 V.
*   Schmitt: lvt devices, input swinging between stage 2's tail nodes (0.2 to 1.4 V).
* Ports: VDD VSS INP INN OUT TP TN NCTL PCTL (architecture, section 3) and VREF, added: the first
* stage's CM loop compares its outputs' CM with VREF (gates only).
.subckt comparator VDD VSS INP INN OUT TP TN NCTL PCTL VREF
* ---- stage 1: degenerated complementary inverters, one a side (matched pairs as separate instances)
* pfet tails: the bias block's pfet unit W=2 L=2 on PCTL, 200 nA each
XP1TA SPA PCTL VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP1TB SPB PCTL VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pfet inputs: pfet_01v8_lvt W=2 L=1 at 0.1 uA/um, gm/ID 16.4 (tt) -> gm 3.3 uA/V; lvt for the
* 0.81 V mid-rail at ss 0 C (finding R4); each in its own well tied to its source
XP1A TN INP SPA SPA sky130_fd_pr__pfet_01v8_lvt W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP1B TP INN SPB SPB sky130_fd_pr__pfet_01v8_lvt W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* nfet inputs: nfet_01v8_lvt W=1 L=4 at 0.2 uA/um, gm/ID 18.1 (tt) -> gm 3.6 uA/V, gm/gds 158
XN1A TN INP SNA VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN1B TP INN SNB VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* nfet tails: the bias block's nfet unit W=2 L=2 on NCTL (the replica's loop sets NCTL so that
* a full unit carries what the pfet unit does, with the stage's output at VREF): half a unit here,
* W=1 L=2, 100 nA; the CM loop's correction sink (below) gives the other 100 nA
XN1TA SNA NCTL VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN1TB SNB NCTL VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* degeneration: Rd = 2/gm ~ 560 kOhm each (x = 1, see above); res_high_po w=0.35 at about
* 1 kOhm/um (0.1 MOhm per 100 um, kit model at tt); no DC current flows in them at balance
XRDN SNA SNB VSS sky130_fd_pr__res_high_po w=0.35 l=560
XRDP SPA SPB VSS sky130_fd_pr__res_high_po w=0.35 l=560
* ---- stage 1 common-mode feedback.  Stage 1's outputs are high-impedance nodes where pfet and nfet
* tails meet: a tail mismatch of a few nA (or the DAC's source/sink mismatch) would rail their CM.
* The replica loop sets the nfet tails to the right value at each corner (coarse); this local loop
* removes what mismatch leaves (fine).  Each nfet side is half a tail unit on NCTL (W=1 L=2, 100 nA)
* plus a correction sink (nominally 100 nA) mirrored from the right branch of a pfet pair that
* compares the outputs' CM with VREF.  CM up -> the TP/TN devices conduct less -> the VREF branch
* more -> more correction sink -> CM down.  CM conductance ~ 2 x gm(2 devices) = 3.6 uA/V: a 12 nA
* imbalance moves the CM by 3 mV.  The loop's pole at TP/TN (~60 fF) puts its unity gain near
* 5 MHz, the mirror pole (~2 uA/V into ~10 fF) at 35 MHz.
XPCT CMT PCTL VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* sense pair: pfet_01v8_lvt W=1 L=1 at 0.05 uA/um, gm/ID 18 (tt); wells on the tail node
XPCA VSS TP CMT CMT sky130_fd_pr__pfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPCB VSS TN CMT CMT sky130_fd_pr__pfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPCR1 DCM VREF CMT CMT sky130_fd_pr__pfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPCR2 DCM VREF CMT CMT sky130_fd_pr__pfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* correction mirror: nfet_01v8 W=1 L=2 diode at 100 nA (0.1 uA/um, gm/ID 21); one copy a side
XNCD DCM DCM VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNCA SNA DCM VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNCB SNB DCM VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- stage 2: differential to single-ended, pfet_01v8_lvt pair (W=1 L=1, 100 nA a side at
* 0.1 uA/um, gm/ID 16) on a PCTL tail, nfet mirror load (W=1 L=2, gm/ID 21).  TP on the diode side:
* V(S2) rises with V(TP) - V(TN).  Gain gm/(gds_p + gds_n) ~ 40; its systematic output level (the
* mirror's VGS, ~0.55 V, against the Schmitt's ~0.9 V) is 0.35 V, which refers to the input as
* 0.35 V / (A1 A2) ~ 10 uV at the comparator, 0.5 uV at the chain input.
XP2T SP2 PCTL VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2A D2 TP SP2 SP2 sky130_fd_pr__pfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP2B S2 TN SP2 SP2 sky130_fd_pr__pfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2A D2 D2 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2B S2 D2 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- stage 3: starved Schmitt trigger on S2 (inverting), header and footer two tail units in
* series each (about half a unit's current, below 100 nA at the trip, none at rest)
XP3H1 SH1 PCTL VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP3H2 SHT PCTL SH1 VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN3F1 SF1 NCTL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN3F2 SHB NCTL SF1 VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Schmitt core: minimum-width lvt devices at L=0.5 (its switching point near mid-rail at ss 0 C;
* delay-table scale currents of 100 nA into a few fF give edges of tens of ns, far inside SETTLE)
XP3A PM1 S2 SHT VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP3B SCH S2 PM1 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP3F PM1 SCH SHB VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN3A NM1 S2 SHB VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN3B SCH S2 NM1 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN3F NM1 SCH SHT VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- output inverter (x1 of the delay tables: 0.08 ns into 10 fF at tt); its input SCH is
* rail to rail, so it draws no current at rest
XP4 OUT SCH VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN4 OUT SCH VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends comparator
