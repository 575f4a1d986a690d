.subckt cap_network VDD VSS INP INN XP XN OUTP OUTN CAL_SHORT CAL_RESET VBP
* ---- Cin: 20 units per side, top plate (c0) on XP/XN, bottom plate (c1) on AP/AN
XCIP1 XP AP sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51
XCIP2 XP AP sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51
XCIP3 XP AP sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51
XCIP4 XP AP sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51
XCIP5 XP AP sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51
XCIP6 XP AP sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51
XCIP7 XP AP sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51
XCIP8 XP AP sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51
XCIP9 XP AP sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51
XCIP10 XP AP sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51
XCIP11 XP AP sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51
XCIP12 XP AP sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51
XCIP13 XP AP sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51
XCIP14 XP AP sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51
XCIP15 XP AP sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51
XCIP16 XP AP sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51
XCIP17 XP AP sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51
XCIP18 XP AP sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51
XCIP19 XP AP sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51
XCIP20 XP AP sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51
XCIN1 XN AN sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51
XCIN2 XN AN sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51
XCIN3 XN AN sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51
XCIN4 XN AN sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51
XCIN5 XN AN sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51
XCIN6 XN AN sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51
XCIN7 XN AN sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51
XCIN8 XN AN sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51
XCIN9 XN AN sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51
XCIN10 XN AN sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51
XCIN11 XN AN sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51
XCIN12 XN AN sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51
XCIN13 XN AN sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51
XCIN14 XN AN sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51
XCIN15 XN AN sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51
XCIN16 XN AN sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51
XCIN17 XN AN sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51
XCIN18 XN AN sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51
XCIN19 XN AN sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51
XCIN20 XN AN sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51
* ---- Cf: one unit shrunk for the 2 to 3 fF of switch parasitics across it, top plate on XP/XN
XCFP XP OUTN sky130_fd_pr__cap_mim_m3_1 W=8.43 L=8.43
XCFN XN OUTP sky130_fd_pr__cap_mim_m3_1 W=8.43 L=8.43
* ---- pseudo-resistors across Cf (design review R32, R33): per side a pfet_01v8 and an nfet_01v8
* unit W=0.42 L=2 from the output to XP/XN, each gate from a replica of 15 such units in parallel,
* diode-connected with its source and bulk on the same output and fed 20 pA. At VDS = 0 a channel
* in weak inversion conducts I_F/U_T, and the unit's I_F is the replica's 20 pA / 15 = 1.33 pA:
* 2 x 1.33 pA / 25.9 mV = 1.0e-10 S, R = 1.0e10 Ohm and tau = R Cf = 1.5 ms at tt.
* tau window: 0.5 to 4.4 ms at every corner and in every mismatch sample. Below 0.5 ms the high-pass
* droops a 160 us run of two equal chips by more than 27 %; above 4.4 ms a 1.4 V overload takes
* longer than 20 ms to come back within 14 mV of the stored state.
* Away from zero bias the path is exponential both ways: XP above the output turns the pfet on (VSG
* grows), XP below turns the nfet on, so a large overload error goes in well under tau.
* Same unit for replica and resistor (the kit's models are binned in W and L). L=2 keeps the
* replica (VDS 0.13 to 0.61 V) and the resistor (VDS 0) apart by little DIBL. A stack of units in
* series would need a tenth of the bias chain, but ngspice then finds no operating point of the
* closed stage at its default gmin.
* Bulks on the output: the pfets in an n-well on OUTN/OUTP, the nfets in an isolated p-well on
* OUTN/OUTP (deep n-well at VDD). No junction on XP/XN is biased at the stored state, and the gate
* to bulk capacitance (16 units x 0.84 um2 in depletion) ties the gates GPP/GNP to the output, so
* they follow its swing without a capacitor of their own.
* headroom ss: replica VGS 0.30 V (nfet), VSG 0.61 V (pfet) at 1.3 pA a unit; its 20 pA source
* keeps 0.51 V (VDD - OUTN - VGS), its sink 0.20 V (OUTN - VSG), against 0.1 V (4 U_T) (op).
* P SIDE: OUTN to XP
XPRP XP GPP OUTN OUTN sky130_fd_pr__pfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPQP1 GPP GPP OUTN OUTN sky130_fd_pr__pfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPQP2 GPP GPP OUTN OUTN sky130_fd_pr__pfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPQP3 GPP GPP OUTN OUTN sky130_fd_pr__pfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPQP4 GPP GPP OUTN OUTN sky130_fd_pr__pfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPQP5 GPP GPP OUTN OUTN sky130_fd_pr__pfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPQP6 GPP GPP OUTN OUTN sky130_fd_pr__pfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPQP7 GPP GPP OUTN OUTN sky130_fd_pr__pfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPQP8 GPP GPP OUTN OUTN sky130_fd_pr__pfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPQP9 GPP GPP OUTN OUTN sky130_fd_pr__pfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPQP10 GPP GPP OUTN OUTN sky130_fd_pr__pfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPQP11 GPP GPP OUTN OUTN sky130_fd_pr__pfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPQP12 GPP GPP OUTN OUTN sky130_fd_pr__pfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPQP13 GPP GPP OUTN OUTN sky130_fd_pr__pfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPQP14 GPP GPP OUTN OUTN sky130_fd_pr__pfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPQP15 GPP GPP OUTN OUTN sky130_fd_pr__pfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNRP XP GNP OUTN OUTN sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNQP1 GNP GNP OUTN OUTN sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNQP2 GNP GNP OUTN OUTN sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNQP3 GNP GNP OUTN OUTN sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNQP4 GNP GNP OUTN OUTN sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNQP5 GNP GNP OUTN OUTN sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNQP6 GNP GNP OUTN OUTN sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNQP7 GNP GNP OUTN OUTN sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNQP8 GNP GNP OUTN OUTN sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNQP9 GNP GNP OUTN OUTN sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNQP10 GNP GNP OUTN OUTN sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNQP11 GNP GNP OUTN OUTN sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNQP12 GNP GNP OUTN OUTN sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNQP13 GNP GNP OUTN OUTN sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNQP14 GNP GNP OUTN OUTN sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNQP15 GNP GNP OUTN OUTN sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* N SIDE: OUTP to XN
XPRN XN GPN OUTP OUTP sky130_fd_pr__pfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPQN1 GPN GPN OUTP OUTP sky130_fd_pr__pfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPQN2 GPN GPN OUTP OUTP sky130_fd_pr__pfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPQN3 GPN GPN OUTP OUTP sky130_fd_pr__pfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPQN4 GPN GPN OUTP OUTP sky130_fd_pr__pfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPQN5 GPN GPN OUTP OUTP sky130_fd_pr__pfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPQN6 GPN GPN OUTP OUTP sky130_fd_pr__pfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPQN7 GPN GPN OUTP OUTP sky130_fd_pr__pfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPQN8 GPN GPN OUTP OUTP sky130_fd_pr__pfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPQN9 GPN GPN OUTP OUTP sky130_fd_pr__pfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPQN10 GPN GPN OUTP OUTP sky130_fd_pr__pfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPQN11 GPN GPN OUTP OUTP sky130_fd_pr__pfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPQN12 GPN GPN OUTP OUTP sky130_fd_pr__pfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPQN13 GPN GPN OUTP OUTP sky130_fd_pr__pfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPQN14 GPN GPN OUTP OUTP sky130_fd_pr__pfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPQN15 GPN GPN OUTP OUTP sky130_fd_pr__pfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNRN XN GNN OUTP OUTP sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNQN1 GNN GNN OUTP OUTP sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNQN2 GNN GNN OUTP OUTP sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNQN3 GNN GNN OUTP OUTP sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNQN4 GNN GNN OUTP OUTP sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNQN5 GNN GNN OUTP OUTP sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNQN6 GNN GNN OUTP OUTP sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNQN7 GNN GNN OUTP OUTP sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNQN8 GNN GNN OUTP OUTP sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNQN9 GNN GNN OUTP OUTP sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNQN10 GNN GNN OUTP OUTP sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNQN11 GNN GNN OUTP OUTP sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNQN12 GNN GNN OUTP OUTP sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNQN13 GNN GNN OUTP OUTP sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNQN14 GNN GNN OUTP OUTP sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNQN15 GNN GNN OUTP OUTP sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* isolated p-wells of the nfets to the deep n-well (VDD): estimate 15 fF a side (about 40 um2 at
* 0.3 fF/um2 with its edge); replaced by extraction once the stage is drawn
Cdw_outn OUTN VDD 15f
Cdw_outp OUTP VDD 15f
* ---- pseudo-resistor bias: the VBP unit's 200 nA down to 20 pA a replica in decades. VBP is a port
* of this block for it. A stack of 10 VBP units (pfet_01v8 W=2 L=2, the equivalent of L=20) gives
* 20 nA, then nfet and pfet mirrors of 10 units to 1, in the same unit (weak inversion at 2 nA a
* unit and below). 22.3 nA from VDD in all.
* headroom ss: the stack's VSD 1.1 V, every mirror output's VDS at least 0.2 V against 0.1 V (op).
XMBS1 BS1 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBS2 BS2 VBP BS1 VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBS3 BS3 VBP BS2 VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBS4 BS4 VBP BS3 VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBS5 BS5 VBP BS4 VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBS6 BS6 VBP BS5 VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBS7 BS7 VBP BS6 VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBS8 BS8 VBP BS7 VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBS9 BS9 VBP BS8 VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBS10 BS10 VBP BS9 VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBS11 BS11 VBP BS10 VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBS12 BS12 VBP BS11 VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBS13 BS13 VBP BS12 VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBS14 BS14 VBP BS13 VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBS15 BD1 VBP BS14 VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 15 nA into an nfet diode of 10 units; 1.5 nA out
XMBD11 BD1 BD1 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBD12 BD1 BD1 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBD13 BD1 BD1 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBD14 BD1 BD1 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBD15 BD1 BD1 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBD16 BD1 BD1 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBD17 BD1 BD1 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBD18 BD1 BD1 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBD19 BD1 BD1 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBD110 BD1 BD1 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBM1 BD2 BD1 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2 nA into a pfet diode of 10 units; 200 pA out
XMBD21 BD2 BD2 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBD22 BD2 BD2 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBD23 BD2 BD2 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBD24 BD2 BD2 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBD25 BD2 BD2 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBD26 BD2 BD2 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBD27 BD2 BD2 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBD28 BD2 BD2 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBD29 BD2 BD2 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBD210 BD2 BD2 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBM2 BD3 BD2 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 200 pA into an nfet diode of 10 units; 20 pA out of each pfet replica and into BD4
XMBD31 BD3 BD3 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBD32 BD3 BD3 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBD33 BD3 BD3 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBD34 BD3 BD3 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBD35 BD3 BD3 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBD36 BD3 BD3 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBD37 BD3 BD3 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBD38 BD3 BD3 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBD39 BD3 BD3 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBD310 BD3 BD3 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBPP GPP BD3 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBPN GPN BD3 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBM3 BD4 BD3 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 20 pA into a pfet diode of one unit; 20 pA into each nfet replica
XMBD41 BD4 BD4 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBNP GNP BD4 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBNN GNN BD4 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ---- search at the state that RUN keeps (doc/failures/gain-stored-state-decay.md): while the input
* is shorted (CAL_SHORT = 1: START, RELEASE, SEARCH) each replica gets 6 nA more, 300 times its own
* 20 pA, so tau falls to about 5 us and the stage reaches its DC state within the RELEASE cycles,
* before the search's first decision. In RUN the boost branches are off, the replicas' gates relax
* to their own current within about 0.1 ms, and the state the search trimmed stays. Only while
* the input is shorted: a boost with the input connected would store the envelope as zero (R34).
* At ss the pfet replicas' sinks run out of headroom (gate near VSS) and the nfets carry the boost.
* boost sinks for the pfet replicas: 4 BD1 units (1.5 nA each) steered by a pair of nfet switches
* to the replica or, in RUN, to VDD. Steered rather than cut: a cut branch leaves a node held only
* by leakage, on which ngspice finds no operating point. 18 nA in RUN for the three branches.
XMBKP1 KSP BD1 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBKP2 KSP BD1 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBKP3 KSP BD1 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBKP4 KSP BD1 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSKP GPP CAL_SHORT KSP VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSKPR VDD SHB KSP VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBKN1 KSN BD1 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBKN2 KSN BD1 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBKN3 KSN BD1 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBKN4 KSN BD1 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSKN GPN CAL_SHORT KSN VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSKNR VDD SHB KSN VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* boost sources for the nfet replicas: 4 BD1 units, steered as above, into a pfet diode copied 1:1;
* in RUN XSKR holds the diode's gate at VDD, so the copies are off
XMBKB1 KSB BD1 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBKB2 KSB BD1 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBKB3 KSB BD1 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBKB4 KSB BD1 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSKB BB CAL_SHORT KSB VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSKBR VDD SHB KSB VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSKR BB CAL_SHORT VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBKD BB BB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBKGP GNP BB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBKGN GNN BB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ---- reset switches: pfet_01v8_lvt W=3 L=0.5, n-well on the same side's output, gate RSTB (0 while
* CAL_RESET = 1). lvt because the gate at VSS gives only |VGS| = 0.81 V at ss: the table's
* pfet_01v8 ss L=0.5 carries 5.4 nA/um there (off), pfet_01v8_lvt ss L=0.5 5.3 uA/um. L=0.5 for its
* off-leakage at ff (gate at VDD, |VGS| -0.99 V). The switch is in the START loop in series with
* Cin: 13 kOhm x 3.4 pF puts a pole at 3.6 MHz, above the 0.83 MHz START crossover (ss).
* headroom ss: |VGS| 0.80 V against |VT| 0.55 V (VSB = 0: well at the source), 13 kOhm on (op).
XMRSP XP RSTB OUTN OUTN sky130_fd_pr__pfet_01v8_lvt W=3 L=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMRSN XN RSTB OUTP OUTP sky130_fd_pr__pfet_01v8_lvt W=3 L=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* ---- control inverters (the block's own): delay table x1 (Wn 0.42, Wp 0.84, L 0.15): 0.084/0.074 ns
* (rise/fall) into 10 fF at tt, 0.127/0.108 ns at ss; each drives two or four switch gates (< 10 fF)
XIRN RSTB CAL_RESET VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIRP RSTB CAL_RESET VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XISN SHB CAL_SHORT VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XISP SHB CAL_SHORT VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* ---- series switches INP -> AP, INN -> AN: transmission gates (finding R4), closed in RUN.
* nfet_01v8_lvt W=4 L=0.15 (gate SHB) and pfet_01v8_lvt W=4 L=0.35 (gate CAL_SHORT, n-well VDD).
* An nfet_01v8_lvt alone (W=1) measured 23 kOhm at ss, 8 % of the detector's 300 kOhm: it cost the
* bandwidth from the source (doc/failures/gain-series-switch-ss.md).
* headroom ss: n side VGS 0.81 V against VT 0.77 V (VSB 0.81 V): 3.1 kOhm; p side |VGS| 0.81 V
* against |VT| 0.64 V: 9.3 kOhm; together 2.3 kOhm (op), 0.8 % of 300 kOhm.
XSSPN INP SHB AP VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSSPP INP CAL_SHORT AP VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSSNN INN SHB AN VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSSNP INN CAL_SHORT AN VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ---- shunt switches to CMX, closed in START/RELEASE/SEARCH (gate CAL_SHORT), nfet_01v8_lvt.
* INP/INN -> CMX carry the envelope's current through 600 kOhm: W=1 (23 kOhm at ss) is enough.
* AP/AN -> CMX carry no DC current; W=2 (8 kOhm at ss) sets the START loop's path to the outer
* plates (2 x 8 kOhm with Cin 3.4 pF: 2.9 MHz, above the START crossover).
* headroom ss: VGS 0.81 V against VT 0.78 to 0.80 V (VSB 0.81 V): the resistances above (op)
XSIP INP CAL_SHORT CMX VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSIN INN CAL_SHORT CMX VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSAP AP CAL_SHORT CMX VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSAN AN CAL_SHORT CMX VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends cap_network
