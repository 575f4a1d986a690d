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
* against the fixed loads' 0.4 uA, in START and RUN alike.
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
* fixed loads: 2 bias units per side, pfet_01v8 W=2 L=2 at 0.1 uA/um: gm/ID 15.7 /V, gm/gds 1125,
* |VGS| 1.029 V (ss 1.087 V): 0.4 uA of the 1.0 uA that the pair pulls, so that the kickers' 0.9 uA
* always pulls D1/D2 down (start-up) and the CMFB carries the rest. The fixed share is kept small:
* it follows VBP, whose reference devices (bias XMN2, XMP1) are not the tail's (XMN1), and the CMFB
* must absorb the difference in every sample (doc/failures/ota-cmfb-range.md).
* headroom ss: |VDS| = VSG(M5) = 0.61 V against VDSsat 0.08 V
XML1A D1 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML1B D1 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML2A D2 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML2B D2 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* CMFB-controlled loads: 3 CMFB mirror units per side, 0.6 uA at balance, 0 to 1.2 uA over the CMFB's
* range, so the loads span 0.4 to 1.6 uA against the 1.0 uA that they must match.
* Mirror unit pfet_01v8_lvt W=0.42 L=4, 0.2 uA: gm/ID 6.7 /V, |VGS| 0.74 V (ss 0.85 V, ff 0.60 V),
* gm/gds 278. Long and narrow for matching: the kit's lvt pfet mismatch falls with L, hardly with W.
* A copy's error is 7.2 % sigma against 14.3 % for the W=1.54 L=1 unit of about the same gate area
* (benches/mirror_unit.sp, 40 samples at tt). Eight such gates on CMC at gm/ID 6.7 put the CMFB's
* internal pole about three times lower than three W=1.54 L=1 gates did; XCD answers it.
* headroom ss: |VDS| 0.61 V against VDSsat 0.27 V (0.38 V at the range's top)
XM3A D1 CMC VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM3B D1 CMC VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM3C D1 CMC VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM4A D2 CMC VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM4B D2 CMC VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM4C D2 CMC VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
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
* ---- CMFB amplifier: nfet_01v8_lvt pair L=1, gm/ID 24 /V: id/W 0.0762 uA/um -> W=5.25 at 0.4 uA
* (gm/gds 73; ss 25.4 /V, ff 21.5 /V), gm 9.5 uA/V
* headroom ss: VCMS and VREF at 0.80/0.81 V, VGS 0.47 V, VDS 0.43 V (CMC at VDD - 0.85 V) against
* VDSsat 0.04 V
XMC1 CMC VCMS CS1 VSS sky130_fd_pr__nfet_01v8_lvt W=5.25 L=1 nf=1 ad=1.5225 as=1.5225 pd=11.08 ps=11.08
XMC2 CMR VREF CS2 VSS sky130_fd_pr__nfet_01v8_lvt W=5.25 L=1 nf=1 ad=1.5225 as=1.5225 pd=11.08 ps=11.08
* degeneration: each source its own tail, XRD between them. gm R / 2 = 1.9 cuts the pair's
* transconductance 2.9 times, which the 1.5:1 mirror brings back to 2.5 uA/V of load current per
* volt of output common mode on each side, the CM loop gain of a plain pair into a 1:1 mirror, while
* the range reaches 1.2 uA. res_high_po W=0.35 L=400.5: 400 kOhm (434 ss, 361 ff).
XRD CS1 CS2 VSS sky130_fd_pr__res_high_po W=0.35 L=400.5
* lead: XCD bypasses XRD above 1/(2 pi XRD XCD) = 1.3 MHz, up to 3.9 MHz, just below the CM
* crossover (1.5 to 1.7 MHz), against the CMFB mirror's pole. XCD 0.30 pF (12.1 um square).
XCD CS1 CS2 sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1
* CMFB tails: 2 bias units each side (0.4 uA), nfet_01v8 W=2 L=2
* headroom ss: VDS 0.34 V against VDSsat 0.05 V
XMCT1A CS1 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCT1B CS1 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCT2A CS2 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCT2B CS2 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* diode loads: 2 CMFB mirror units each (0.4 uA at balance); XMC3's gate drives XM3/XM4 (2:3);
* XMC4 keeps XMC2's drain at the same voltage as XMC1's (balanced pair).
* headroom ss: |VDS| = |VGS| 0.85 V, which leaves XMC1/XMC2 0.43 V
XMC3A CMC CMC VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMC3B CMC CMC VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMC4A CMR CMR VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMC4B CMR CMR VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends ota
