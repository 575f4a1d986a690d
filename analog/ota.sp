* Ports added: CMSP and CMSN, the CMFB's sense inputs, so that a loop bench's break at the outputs
* opens the CM loop too (gain_stage ties them to OUTP and OUTN).
.subckt ota VDD VSS XP XN OUTP OUTN VREF VBN VBP HOLD CMSP CMSN
* ---- first stage
* input pair, nfet_01v8_lvt L=2: gm/ID 25 /V: id/W 0.0297 uA/um -> W=33.6 at 1 uA (gm/gds 104;
* ss 26.4 /V, ff 22.8 /V at the same density). L=2 for gm/gds, area 67 um2 for flicker and offset.
* headroom ss: VCM 0.80 V, VGS 0.48 V (VT 0.56 V with VSB 0.32 V), VDS 0.69 V against VDSsat 0.04 V
XM1 D1 XP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=33.6 L=2 nf=1 ad=9.744 as=9.744 pd=67.78 ps=67.78
XM2 D2 XN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=33.6 L=2 nf=1 ad=9.744 as=9.744 pd=67.78 ps=67.78
* start-up kickers, nfet_01v8_lvt W=8 L=1, gate at VBN, not VREF: at the op their VGS lies 0.20 V
* (ss) to 0.47 V (ff) below the pair's, so a common-mode step at XP/XN cannot turn them on (design review R31).
* At the op 0.35 nA each (ss), 1.8 nA after XP/XN fall 46 mV, 14 pA (tt), 1 pA (ff).
* With XP/XN at 0 V they take the tail at VGS = VBN - 0.10 V: 0.90 uA each (0.87 W=4, 0.63 W=1)
* against the fixed loads' 0.8 uA, in START and RUN alike.
* headroom ss: VDS 0.69 V against VDSsat 0.04 V (same drain and source as the pair)
XMK1 D1 VBN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMK2 D2 VBN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* tail: 10 bias units, nfet_01v8 W=2 L=2 at 0.1 uA/um: gm/ID 21.7 /V, gm/gds 167, VGS 0.556 V
* (ss 0.596 V): 2.0 uA, ratio 10 from the bias diode.
* headroom ss: VDS 0.32 V (TAIL = VCM - VGS(pair)) against VDSsat 0.05 V: 0.27 V margin
XMT1 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT2 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT3 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT4 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT5 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT6 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT7 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT8 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT9 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT10 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* fixed loads: 4 bias units per side, pfet_01v8 W=2 L=2 at 0.1 uA/um: gm/ID 15.7 /V, gm/gds 1125,
* |VGS| 1.029 V (ss 1.087 V): 0.8 uA, less than the 1.0 uA the pair pulls and the 0.9 uA of a
* kicker with the pair off, so that the kickers can always pull D1/D2 down (start-up). gds 5 nS
* each: the load barely loads D1.
* headroom ss: |VDS| = VSG(M5) = 0.61 V against VDSsat 0.08 V
XML1A D1 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML1B D1 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML1C D1 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML1D D1 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML2A D2 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML2B D2 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML2C D2 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML2D D2 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* CMFB-controlled loads: one CMFB mirror unit each (pfet_01v8_lvt W=1.54 L=1, gm/ID 15 /V: id/W
* 0.13 uA/um -> 0.2 uA; gm/gds 69, |VGS| 0.444 V; ss 0.585 V, ff 0.276 V), 1:1 with XMC3.
* A unit, not a wider device: the lvt models are binned in W, and a 2:1 pair of unequal widths
* mirrored 1.5:1 (doc/failures/ota-cmfb-mirror.md).
* headroom ss: |VDS| 0.61 V against VDSsat 0.07 V
XM3 D1 CMC VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.54 L=1 nf=1 ad=0.4466 as=0.4466 pd=3.66 ps=3.66
XM4 D2 CMC VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.54 L=1 nf=1 ad=0.4466 as=0.4466 pd=3.66 ps=3.66
* ---- second stage
* pfet_01v8_lvt L=1, gm/ID 15 /V: id/W 0.13 uA/um -> W=6.16 at 0.8 uA (gm/gds 69; ss 15.9 /V,
* ff 13.9 /V); gm2 = 12.6 uA/V (tt op). lvt for headroom: D1 = VDD - 0.61 V = 1.01 V at ss
* leaves the pair 0.69 V (pfet_01v8 would need |VGS| 1.09 V there and leave it 0.16 V).
* headroom ss: |VDS| 0.82 V (OUT at 0.80 V) against VDSsat 0.07 V
XM5 OUTP D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=6.16 L=1 nf=1 ad=1.7864 as=1.7864 pd=12.9 ps=12.9
XM6 OUTN D2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=6.16 L=1 nf=1 ad=1.7864 as=1.7864 pd=12.9 ps=12.9
* sinks: 4 bias units per side (0.8 uA), nfet_01v8 W=2 L=2 at 0.1 uA/um, gm/gds 167
* headroom ss: VDS 0.80 V against VDSsat 0.05 V
XMS1A OUTP VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS1B OUTP VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS1C OUTP VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS1D OUTP VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS2A OUTN VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS2B OUTN VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS2C OUTN VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS2D OUTN VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ---- Miller compensation: Cc from the output (c1, the bottom plate, on the driven output) to ZP,
* Rz from ZP to the first-stage output. Cc 0.18 pF: kit density 2 fF/um2 on (W + 0.15 um)^2
* (0.180 pF tt, 0.205 pF ss caps high, 0.157 pF ff caps low).
XCC1 ZP OUTP sky130_fd_pr__cap_mim_m3_1 W=9.34 L=9.34
XCC2 ZN OUTN sky130_fd_pr__cap_mim_m3_1 W=9.34 L=9.34
* Rz 130 kOhm: res_high_po W=0.35 (Weff 0.326 um, 325 Ohm/sq, head 0.72 kOhm), L=129.5 um:
* 129.8 kOhm tt, 141 kOhm ss (res high), 117 kOhm ff (res low) against 1/gm2 of 79, 75, 85 kOhm
XRZ1 ZP D1 VSS sky130_fd_pr__res_high_po W=0.35 L=129.5
XRZ2 ZN D2 VSS sky130_fd_pr__res_high_po W=0.35 L=129.5
* ---- HOLD compensation: 6 pF per side (5.99 pF tt, 6.71 ss, 5.32 ff), switched to the output
* by an nfet_01v8_lvt W=2 L=0.15 (no complement needed; HP/HN only ever sit at the output's level).
* headroom ss: gate at VDD, source at OUT = 0.80 V: VGS 0.82 V against VT 0.78 V (body effect at
* VSB 0.80 V): 6.9 kOhm on (op), in series with Rz 141 kOhm (W=1 measured 19 kOhm).
* In RUN HP/HN float (off switch, junction leakage to VSS); only the first HOLD of a START charges
* them to the output's level.
XSH1 OUTP HOLD HP VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSH2 OUTN HOLD HN VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCH1 ZP HP sky130_fd_pr__cap_mim_m3_1 W=54.6 L=54.6
XCH2 ZN HN sky130_fd_pr__cap_mim_m3_1 W=54.6 L=54.6
* ---- CMFB sense: res_high_po W=0.35 L=4013.3 um = 4.0 MOhm (3.99 tt, 4.34 ss, 3.61 ff); bypass
* 150 fF each (MIM 8.51 x 8.51 um, the Cin unit), bottom plate on the output side
XRS1 CMSP VCMS VSS sky130_fd_pr__res_high_po W=0.35 L=4013.3
XRS2 CMSN VCMS VSS sky130_fd_pr__res_high_po W=0.35 L=4013.3
XCB1 VCMS CMSP sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51
XCB2 VCMS CMSN sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51
* ---- CMFB amplifier: nfet_01v8_lvt pair L=1, gm/ID 25 /V: id/W 0.0381 uA/um -> W=5.25 at 0.2 uA
* (gm/gds 73; ss 26.8 /V, ff 22.4 /V)
* headroom ss: VCMS and VREF at 0.80/0.81 V, VGS 0.49 V, VDS 0.72 V against VDSsat 0.04 V
XMC1 CMC VCMS CTAIL VSS sky130_fd_pr__nfet_01v8_lvt W=5.25 L=1 nf=1 ad=1.5225 as=1.5225 pd=11.08 ps=11.08
XMC2 CMR VREF CTAIL VSS sky130_fd_pr__nfet_01v8_lvt W=5.25 L=1 nf=1 ad=1.5225 as=1.5225 pd=11.08 ps=11.08
* CMFB tail: 2 bias units (0.4 uA), nfet_01v8 W=2 L=2
* headroom ss: VDS 0.32 V against VDSsat 0.05 V
XMCT1 CTAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCT2 CTAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* diode loads: the CMFB mirror unit (pfet_01v8_lvt W=1.54 L=1, 0.2 uA at gm/ID 15 /V); XMC3's gate
* drives XM3/XM4; XMC4 keeps XMC2's drain at the same voltage as XMC1's (balanced pair). L=1, not 2:
* the gates of XMC3 + XM3 + XM4 make the CMFB's internal pole (doc/failures/ota-cmfb-pole.md).
* headroom ss: |VDS| = |VGS| 0.57 to 0.59 V, which leaves XMC1/XMC2 0.72 V
XMC3 CMC CMC VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.54 L=1 nf=1 ad=0.4466 as=0.4466 pd=3.66 ps=3.66
XMC4 CMR CMR VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.54 L=1 nf=1 ad=0.4466 as=0.4466 pd=3.66 ps=3.66
.ends ota
