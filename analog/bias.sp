.subckt bias VDD VSS IBIAS VBN VBP
* reference diode: nfet_01v8 W=2 L=2, 200 nA = 0.1 uA/um, gm/ID 21.7 /V (tt), the unit that
* every VBN consumer repeats (interface of the architecture)
XMN1 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* VBN is the diode's node seen through a filter: res_high_po w=0.35 l=100 (about 100 kOhm at 325
* Ohm/sq) with XC1 (0.47 pF) is a pole near 3.4 MHz that keeps what the IBIAS pin picks up on its
* way from the bench out of every VBN consumer.  Only gates hang on VBN, so no DC current flows in
* it and VBN equals the diode's VGS.
XRF IBIAS VBN VSS sky130_fd_pr__res_high_po w=0.35 l=100
* 1:1 mirror of the reference into the pfet diode: same unit as XMN1, so ID = 200 nA; VDS 0.53 V
* at ss 1.62 V 0 C (see headroom)
XMN2 VBP VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pfet diode: pfet_01v8 W=2 L=2 at 200 nA = 0.1 uA/um, gm/ID 15.7 /V, |VGS| 1.03 V (tt), 1.09 V
* (ss 0 C); the unit that every VBP consumer repeats
XMP1 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* decoupling of VBN to VSS and VBP to VDD (the rails the consumer sources sit on): 15 x 15 um
* cap_mim_m3_1 = 0.47 pF each.  With the diode's 1/gm = 1/(21.7 * 200 nA) = 230 kOhm (nfet, plus the
* 100 kOhm filter) and
* 320 kOhm (pfet) a kick from a consumer's drain is filtered above about 1.5 MHz and 1.1 MHz;
* settling tau = C/gm about 0.15 us, far inside START.
XC1 VBN VSS sky130_fd_pr__cap_mim_m3_1 W=15 L=15
XC2 VBP VDD sky130_fd_pr__cap_mim_m3_1 W=15 L=15
.ends bias
