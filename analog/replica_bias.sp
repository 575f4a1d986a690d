* replica_bias: the replica-bias threshold loop of gwaro-slicer (hand-written).
*
* PCTL: the gate of a pfet unit (W=2 L=2) carrying 200 nA, copied 1:1 from VBN; every pfet tail of
* the comparator repeats this unit.
* NCTL: set by negative feedback.  The replica is one side of the comparator's first stage at the
* same sizes (pfet tail on PCTL, pfet_01v8_lvt over nfet_01v8_lvt, nfet tail on NCTL) with its
* input at VREF.  The loop amplifier compares the replica's output REPO with VREF and drives NCTL
* until they are equal: the nfet tail unit then carries exactly what the pfet tail unit does, at the
* operating point where the stage's trip is VREF.  Every comparator stage repeats these units, so
* its trip, and the output CM of stage 1 that stage 2 expects, sit at VREF at every corner.  The
* trim DAC is common-mode neutral (it sources into TP and TN what it sinks in all), so the replica
* carries no DAC current (design review, finding R1).
*
* Loop (two stages, Miller-compensated):
*   amplifier: pfet_01v8_lvt pair (REPO on the diode side: non-inverting), nfet mirror load;
*              gm_a = 0.9 uA/V at 50 nA a side (gm/ID 18, pfet_01v8_lvt L=1 at 0.05 uA/um)
*   replica:   NCTL -> REPO is inverting, gm_r = gm of the nfet tail unit = 21.7 x 200 nA = 4.3 uA/V,
*              into a cascoded node of about 1 GOhm
*   Cc = 0.5 pF (MIM 15.5 x 15.5 um) from NCTL to REPO: unity-gain frequency gm_a/(2 pi Cc) = 290 kHz;
*   second pole gm_r Cc / (C_NCTL C_REPO + Cc (C_NCTL + C_REPO)) with C_NCTL ~ 0.25 pF (the tail
*   gates) and C_REPO ~ 20 fF: about 2.2 MHz; right-half-plane zero gm_r/Cc = 1.4 MHz.  Hand PM
*   about 90 - 7 - 12 = 71 deg (the replica_loop bench measures it).
* Start-up: no state without current: REPO low drives NCTL low, which lets PCTL pull REPO up; REPO
* high drives NCTL up.  Both loop inputs and the tails are biased from VBN, which follows IBIAS.
* Current: PCTL branch 200 nA + replica 200 nA + amplifier ~100 nA = 0.5 uA (budget 0.4 uA: 0.1 uA
* over, inside the 7.4 uA total; the amplifier tail is the place to trim it later).
* Headroom at ss 1.62 V 0 C: replica as stage 1 of the comparator (see comparator.sp); amplifier
* pfet pair at |VGS| ~0.56 V with inputs at 0.81 V: tail node 1.37 V, tail stack |VDS| 0.25 V; the
* nfet mirror (VGS ~0.6 V at 50 nA) sets NCTL's quiescent level near the nfet tail's VGS (0.55 to
* 0.6 V), so the amplifier's own systematic offset is small.
* Ports: VDD VSS VREF VBN NCTL PCTL (architecture, section 3) and two added: REPO, the replica's
* output, and AIN, the loop amplifier's sense gate, joined at the level above (slicer_analog).  They
* let the replica_loop bench break the loop at a gate, where voltage injection alone is exact.
.subckt replica_bias VDD VSS VREF VBN NCTL PCTL REPO AIN
* ---- PCTL: 1:1 copy of the 200 nA reference (nfet unit on VBN into a pfet unit diode of two W=1 fingers)
XNPC PCTL VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPPC_1 PCTL PCTL VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPPC_2 PCTL PCTL VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- replica of one side of the comparator's stage 1 in its fingers (XNRT: a whole nfet tail, four W=0.5)
XPRT_1 RSP PCTL VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPRT_2 RSP PCTL VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPRA_1 REPO VREF RSP RSP sky130_fd_pr__pfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPRA_2 REPO VREF RSP RSP sky130_fd_pr__pfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNRA_1 REPO VREF RSN VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNRA_2 REPO VREF RSN VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNRT_1 RSN NCTL VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNRT_2 RSN NCTL VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNRT_3 RSN NCTL VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNRT_4 RSN NCTL VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* ---- loop amplifier
* tail: two pfet units on PCTL in series (about 100 nA, half a unit's current at twice its length)
XPAT1_1 AT1 PCTL VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPAT1_2 AT1 PCTL VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPAT2_1 ATL PCTL AT1 VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPAT2_2 ATL PCTL AT1 VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* input pair: pfet_01v8_lvt W=1 L=1 at 0.05 uA/um, gm/ID 18 (tt); well on the tail node
XPA1 AD AIN ATL ATL sky130_fd_pr__pfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPA2 NCTL VREF ATL ATL sky130_fd_pr__pfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* mirror load: nfet_01v8 W=1 L=2 at 0.05 uA/um, gm/ID 21 (tt), VGS ~0.56 V: near the NCTL level
* the tails need, so the amplifier's systematic offset is small
XNA1 AD AD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNA2 NCTL AD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Miller compensation across the replica stage (NCTL to REPO): 0.5 pF
XCC REPO NCTL sky130_fd_pr__cap_mim_m3_1 W=15.5 L=15.5
.ends replica_bias
