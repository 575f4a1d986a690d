* cap_network: DRAFT v1
.subckt cap_network VDD VSS INP INN XP XN OUTP OUTN CAL_SHORT CAL_RESET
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
XCFP XP OUTN sky130_fd_pr__cap_mim_m3_1 W=8.43 L=8.43
XCFN XN OUTP sky130_fd_pr__cap_mim_m3_1 W=8.43 L=8.43
XMPRP XP XP OUTN OUTN sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPRN XN XN OUTP OUTP sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRSP XP RSTB OUTN OUTN sky130_fd_pr__pfet_01v8_lvt W=3 L=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMRSN XN RSTB OUTP OUTP sky130_fd_pr__pfet_01v8_lvt W=3 L=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XIRN RSTB CAL_RESET VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIRP RSTB CAL_RESET VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XISN SHB CAL_SHORT VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XISP SHB CAL_SHORT VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSSPN INP SHB AP VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSSPP INP CAL_SHORT AP VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSSNN INN SHB AN VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSSNP INN CAL_SHORT AN VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSIP INP CAL_SHORT CMX VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSIN INN CAL_SHORT CMX VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSAP AP CAL_SHORT CMX VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSAN AN CAL_SHORT CMX VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends cap_network
