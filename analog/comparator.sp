* Ports added to the architecture's list: VREF, the target of the first stage's CM loop (gates only);
* CMSP and CMSN, the gates of that loop's sense pair, which the level above ties to TP and TN and the
* cmp_cm_loop bench opens.
.subckt comparator VDD VSS INP INN OUT TP TN NCTL PCTL VREF CMSP CMSN

* STAGE 1
* Degenerated complementary inverters, one a side: INP's drives TN, INN's drives TP, so V(TP) - V(TN)
* = +A1 (V(INP) - V(INN)). The replica bias copies one side exactly: change neither alone.
* Drawn as parallel fingers (ABBA with dummies), and written here finger by finger: in the kit's
* models two W=1 fingers carry 1.7 times the current of one W=2 device at the same gate voltage.
* Every pfet unit on PCTL is two W=1 L=2 fingers, here and in the replica.
* pfet tails: a pfet unit on PCTL, 200 nA each
XP1TA_1 SPA PCTL VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP1TA_2 SPA PCTL VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP1TB_1 SPB PCTL VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP1TB_2 SPB PCTL VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pfet inputs: two pfet_01v8_lvt W=1 L=1 fingers a side at 0.1 uA/um, gm/ID 16.4 (tt, W=2 table);
* lvt for the 0.81 V mid-rail at ss 0 C (finding R4); each well on its own source
XP1A_1 TN INP SPA SPA sky130_fd_pr__pfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP1A_2 TN INP SPA SPA sky130_fd_pr__pfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP1B_1 TP INN SPB SPB sky130_fd_pr__pfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP1B_2 TP INN SPB SPB sky130_fd_pr__pfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* nfet inputs: two nfet_01v8_lvt W=0.5 L=4 fingers a side at 0.2 uA/um, gm/ID 18.1 (tt, W=2 table)
XN1A_1 TN INP SNA VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XN1A_2 TN INP SNA VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XN1B_1 TP INN SNB VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XN1B_2 TP INN SNB VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* nfet tails: two W=0.5 L=2 fingers on NCTL, 100 nA, half the replica's tail; the CM loop's
* correction sink gives the other half
XN1TA_1 SNA NCTL VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XN1TA_2 SNA NCTL VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XN1TB_1 SNB NCTL VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XN1TB_2 SNB NCTL VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* degeneration Rd = 2/gm, about 560 kOhm: halves G so that the trim range keeps the pair linear
* (findings R8 and R9); ten 56 um legs in series each, as drawn (interleaved, each leg with its heads)
XRDN_1 SNA RN1 VSS sky130_fd_pr__res_high_po w=0.35 l=56
XRDN_2 RN1 RN2 VSS sky130_fd_pr__res_high_po w=0.35 l=56
XRDN_3 RN2 RN3 VSS sky130_fd_pr__res_high_po w=0.35 l=56
XRDN_4 RN3 RN4 VSS sky130_fd_pr__res_high_po w=0.35 l=56
XRDN_5 RN4 RN5 VSS sky130_fd_pr__res_high_po w=0.35 l=56
XRDN_6 RN5 RN6 VSS sky130_fd_pr__res_high_po w=0.35 l=56
XRDN_7 RN6 RN7 VSS sky130_fd_pr__res_high_po w=0.35 l=56
XRDN_8 RN7 RN8 VSS sky130_fd_pr__res_high_po w=0.35 l=56
XRDN_9 RN8 RN9 VSS sky130_fd_pr__res_high_po w=0.35 l=56
XRDN_10 RN9 SNB VSS sky130_fd_pr__res_high_po w=0.35 l=56
XRDP_1 SPA RP1 VSS sky130_fd_pr__res_high_po w=0.35 l=56
XRDP_2 RP1 RP2 VSS sky130_fd_pr__res_high_po w=0.35 l=56
XRDP_3 RP2 RP3 VSS sky130_fd_pr__res_high_po w=0.35 l=56
XRDP_4 RP3 RP4 VSS sky130_fd_pr__res_high_po w=0.35 l=56
XRDP_5 RP4 RP5 VSS sky130_fd_pr__res_high_po w=0.35 l=56
XRDP_6 RP5 RP6 VSS sky130_fd_pr__res_high_po w=0.35 l=56
XRDP_7 RP6 RP7 VSS sky130_fd_pr__res_high_po w=0.35 l=56
XRDP_8 RP7 RP8 VSS sky130_fd_pr__res_high_po w=0.35 l=56
XRDP_9 RP8 RP9 VSS sky130_fd_pr__res_high_po w=0.35 l=56
XRDP_10 RP9 SPB VSS sky130_fd_pr__res_high_po w=0.35 l=56

* STAGE 1 CM LOOP
* TP and TN meet pfet and nfet tails, so a few nA of tail or DAC mismatch would rail their CM: a pfet
* pair compares their CM (sense gates CMSP, CMSN) with VREF and mirrors the difference into the
* correction sinks
XPCT_1 CMT PCTL VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPCT_2 CMT PCTL VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* sense pair: pfet_01v8_lvt W=1 L=1 at 0.05 uA/um, gm/ID 18 (tt); wells on the tail node
XPCA VSS CMSP CMT CMT sky130_fd_pr__pfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPCB VSS CMSN CMT CMT sky130_fd_pr__pfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPCR1 DCM VREF CMT CMT sky130_fd_pr__pfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPCR2 DCM VREF CMT CMT sky130_fd_pr__pfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* correction mirror: nfet_01v8 W=1 L=2 diode at 100 nA (0.1 uA/um, gm/ID 21); one copy a side
XNCD DCM DCM VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNCA SNA DCM VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNCB SNB DCM VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* STAGE 2
* Symmetric mirror-output stage: each side's diode load is copied to S2, side A as the pull-down and
* side B through a pfet mirror as the pull-up, so S2 reaches both rails at the starved current.
* tail: two pfet units on PCTL in series, about 100 nA
XP2T1_1 SP2M PCTL VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP2T1_2 SP2M PCTL VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP2T2_1 SP2 PCTL SP2M VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP2T2_2 SP2 PCTL SP2M VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pair: two pfet_01v8_lvt W=0.5 L=1 fingers a side at 0.05 uA/um, gm/ID 16.8 (tt); |VGS| 0.53 V
* at ss 0 C leaves the tail stack 0.28 V
XP2A_1 DA TP SP2 SP2 sky130_fd_pr__pfet_01v8_lvt W=0.5 L=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XP2A_2 DA TP SP2 SP2 sky130_fd_pr__pfet_01v8_lvt W=0.5 L=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XP2B_1 DB TN SP2 SP2 sky130_fd_pr__pfet_01v8_lvt W=0.5 L=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XP2B_2 DB TN SP2 SP2 sky130_fd_pr__pfet_01v8_lvt W=0.5 L=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* diode loads and their copies: nfet_01v8 W=1 L=2 at 0.05 uA/um, gm/ID 22.7, gm/gds 155 (tt)
XN2A DA DA VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2B DB DB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2D S2 DA VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2M DM DB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pfet mirror: pfet_01v8 W=1 L=2 at 0.05 uA/um, |VGS| 1.05 V at ss 0 C (0.57 V left for XN2M)
XP2M DM DM VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP2U S2 DM VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* STAGE 3
* starved Schmitt trigger on S2 (inverting): header and footer two tail units in series each, about
* 100 nA while it switches and none at rest
XP3H1_1 SH1 PCTL VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP3H1_2 SH1 PCTL VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP3H2_1 SHT PCTL SH1 VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP3H2_2 SHT PCTL SH1 VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN3F1 SF1 NCTL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN3F2 SHB NCTL SF1 VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Schmitt core: lvt for the 1.62 V supply at ss 0 C; L=1, since an off pfet_01v8_lvt at L=0.5 leaks
* 13 nA/um at ff 70 C (1.2 nA/um at L=1) and the header cannot stop a leak between its own nodes
XP3A PM1 S2 SHT VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP3B SCH S2 PM1 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP3F PM1 SCH SHB VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN3A NM1 S2 SHB VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN3B SCH S2 NM1 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN3F NM1 SCH SHT VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* OUTPUT INVERTER
* L=0.5 where the x1 inverter has 0.15: its off pfet leaked 23 nA at ff 70 C; OUT edges 36 ns at ss 0 C
XP4 OUT SCH VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN4 OUT SCH VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends comparator
