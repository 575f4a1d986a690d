* ota DRAFT v2
.subckt ota VDD VSS XP XN OUTP OUTN VREF VBN VBP HOLD CMSP CMSN
XM1 D1 XP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=33.6 L=2 nf=1 ad=9.744 as=9.744 pd=67.78 ps=67.78
XM2 D2 XN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=33.6 L=2 nf=1 ad=9.744 as=9.744 pd=67.78 ps=67.78
XMK1 D1 VREF TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK2 D2 VREF TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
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
XML1A D1 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML1B D1 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML1C D1 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML1D D1 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML2A D2 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML2B D2 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML2C D2 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML2D D2 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM3 D1 CMC VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.54 L=1 nf=1 ad=0.4466 as=0.4466 pd=3.66 ps=3.66
XM4 D2 CMC VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.54 L=1 nf=1 ad=0.4466 as=0.4466 pd=3.66 ps=3.66
XM5 OUTP D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=6.16 L=1 nf=1 ad=1.7864 as=1.7864 pd=12.9 ps=12.9
XM6 OUTN D2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=6.16 L=1 nf=1 ad=1.7864 as=1.7864 pd=12.9 ps=12.9
XMS1A OUTP VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS1B OUTP VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS1C OUTP VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS1D OUTP VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS2A OUTN VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS2B OUTN VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS2C OUTN VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS2D OUTN VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCC1 ZP OUTP sky130_fd_pr__cap_mim_m3_1 W=9.34 L=9.34
XCC2 ZN OUTN sky130_fd_pr__cap_mim_m3_1 W=9.34 L=9.34
XRZ1 ZP D1 VSS sky130_fd_pr__res_high_po W=0.35 L=129.5
XRZ2 ZN D2 VSS sky130_fd_pr__res_high_po W=0.35 L=129.5
XSH1 OUTP HOLD HP VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSH2 OUTN HOLD HN VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCH1 ZP HP sky130_fd_pr__cap_mim_m3_1 W=54.6 L=54.6
XCH2 ZN HN sky130_fd_pr__cap_mim_m3_1 W=54.6 L=54.6
XRS1 CMSP VCMS VSS sky130_fd_pr__res_high_po W=0.35 L=4013.3
XRS2 CMSN VCMS VSS sky130_fd_pr__res_high_po W=0.35 L=4013.3
XCB1 VCMS CMSP sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51
XCB2 VCMS CMSN sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51
XMC1 CMC VCMS CTAIL VSS sky130_fd_pr__nfet_01v8_lvt W=5.25 L=1 nf=1 ad=1.5225 as=1.5225 pd=11.08 ps=11.08
XMC2 CMR VREF CTAIL VSS sky130_fd_pr__nfet_01v8_lvt W=5.25 L=1 nf=1 ad=1.5225 as=1.5225 pd=11.08 ps=11.08
XMCT1 CTAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCT2 CTAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC3 CMC CMC VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.54 L=1 nf=1 ad=0.4466 as=0.4466 pd=3.66 ps=3.66
XMC4 CMR CMR VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.54 L=1 nf=1 ad=0.4466 as=0.4466 pd=3.66 ps=3.66
.ends ota
