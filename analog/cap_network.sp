.subckt cap_network VDD VSS INP INN XP XN OUTP OUTN CAL_SHORT CAL_RESET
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
* ---- pseudo-resistors: pfet_01v8 (not lvt) W=0.42 L=0.5, gate and drain on XP, source and n-well
* on OUTN. For V(XP) < V(OUTN) the channel conducts (VSG > 0); for V(XP) > V(OUTN) the p+/n-well
* junction does. Off-leakage sets the resistance at rest: the table's pfet_01v8 ff L=0.5 is
* 1.1e-12 A/um at |VGS| 0.255 V (gm/ID 26.6 /V), about 1e-15 A/um at 0 V: tens of GOhm even at 70 C;
* pfet_01v8_lvt ff L=0.5 leaks 13 nA/um at VGS = 0 (a few MOhm: useless here). L=0.5, not longer,
* for the gate capacitance across Cf (0.42 x 0.5 um).
* headroom ss: no bias across it at the stored state (VDS = 0); 7e15 Ohm at the op (0 C).
XMPRP XP XP OUTN OUTN sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPRN XN XN OUTP OUTP sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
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
