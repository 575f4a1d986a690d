* bias: reference mirror of gwaro-slicer (hand-written).
*
* IBIAS takes the 200 nA reference from the bench into the NMOS diode XMN1, whose gate is VBN.
* The mirror XMN2 copies it (1:1) out of the PMOS diode XMP1, whose gate is VBP.  Every consumer
* mirrors from VBN or VBP with repeats of the same W=2 L=2 unit (ratio <= 10 per mirror), so a
* consumer unit carries 200 nA at every corner.  Current: 0.2 uA reference (into IBIAS, from the
* bench) + 0.2 uA through XMP1/XMN2 = 0.4 uA of the 0.8 uA budget; no intermediate branch is
* needed, since every consumer ratio fits within 10 from 200 nA.
* Nothing here is self-biased: VBN and VBP follow the supply as soon as IBIAS flows, so there is no
* zero-current state to escape (no start-up circuit).  Start-up is bounded by charging the two
* decoupling caps and the consumers' gates.
*
* Sizes from the gm/ID tables (sizing/tables, W = 2 um, |VDS| = 0.9 V), at 200 nA = 0.1 uA/um:
*   nfet_01v8 L=2:  gm/ID 21.7 /V, VGS 0.556 V (tt); 23.3 /V, 0.596 V (ss 0 C); 19.5 /V, 0.504 V (ff 70 C)
*   pfet_01v8 L=2:  gm/ID 15.7 /V, |VGS| 1.029 V (tt); 16.9 /V, 1.087 V (ss 0 C); 14.2 /V, 0.944 V (ff 70 C)
* L = 2 um for gm/gds = 167 (nfet) and 1100 (pfet): a 0.2 V drain difference moves a consumer
* unit by about 2.6 % (nfet), 0.3 % (pfet); W = 2 um for area 4 um2 (mismatch of the unit).
*
* Headroom, ss 1.62 V 0 C (worst: the pfet diode is largest there):
*   XMN1 diode: VDS = VGS = 0.60 V > VDSsat ~ 2/(gm/ID) = 0.09 V. The bench source into IBIAS
*               keeps 1.62 - 0.60 = 1.02 V of compliance.
*   XMN2:       VDS = VDD - |VGS(XMP1)| = 1.62 - 1.09 = 0.53 V > 0.09 V: 0.44 V margin.
*   XMP1 diode: |VDS| = |VGS| = 1.09 V > VDSsat ~ 2/(gm/ID) = 0.12 V.
*   Consumers:  an nfet unit needs VDS >= 0.09 V above VSS; a pfet unit needs |VDS| >= 0.12 V
*               below VDD (their own headroom lines).
*
* Ports (order fixed by the architecture, Blocks table): VDD VSS IBIAS VBN VBP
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
