* Ports added: REPO, the replica's output, and AIN, the loop amplifier's sense gate, joined at the
* level above, so that the replica_loop bench can break the loop at a gate.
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
