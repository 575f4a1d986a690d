* The chain's sources, bridges and logic; the including file gives the logic's model (fsm).
* Supply ramp 0 to {vdd} in 20 us, in series with vmove from the including deck (chain_static.inc
* holds it at 0); VREF = VDD/2 and the 200 nA reference follow it. VREF is a bench reference (gates
* only) and draws nothing from VDD; IBIAS is drawn from VDD, so I(vdd) includes it.
vdd vdd vmove pwl(0 0 20u {vdd})
evref vref 0 vdd 0 0.5
iib vdd ibias pwl(0 0 20u 200n)

* The envelope detector (Thevenin): common mode at VDD/2 plus vcmove from the including deck (a
* common-mode step; chain_static.inc holds it at 0), the differential envelope v(vpat) split about
* it, each side through the detector's 300 kOhm with its 1 pF at the pin ("Design of a Low-Power
* Baseband Analog Circuit for a Wake-Up Receiver", section 2.2, Table 1).
ecm dcm vcmove vdd 0 0.5
esp sp dcm vpat 0 0.5
esn sn dcm vpat 0 -0.5
rdp sp inp 300k
rdn sn inn 300k
cdp inp 0 1p
cdn inn 0 1p

xdut vdd 0 inp inn vref ibias out cal_short cal_reset ota_hold t5 t4 t3 t2 t1 t0 slicer_analog

* Logic inputs: 1 MHz clock with 10 ns edges through 1 kOhm into an estimated 5 fF pin, for
* clock_pulses cycles (the including deck sets it; 0: without end); RST_N and EN
* rise at the ramp's end (20 us). The test mode's nodes (ovr, ti5 to ti0) and THR's (thr3 to thr0)
* come from the including deck: chain_static.inc ties them low.
vclk clk_s 0 pulse(0 {vdd} 0.5u 10n 10n 490n 1u {clock_pulses})
rclk clk_s clk 1k
cclk clk 0 5f
vrst rst_n 0 pwl(0 0 20u 0 20.01u {vdd})
ven en 0 pwl(0 0 20u 0 20.01u {vdd})
cout out 0 5f
aadc [clk rst_n en out ovr ti5 ti4 ti3 ti2 ti1 ti0 thr3 thr2 thr1 thr0]
+ [dclk drst den dcmp dovr dti5 dti4 dti3 dti2 dti1 dti0 dthr3 dthr2 dthr1 dthr0] adcbr
.model adcbr adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd})
* The compiled logic: rtl/cal_fsm_cosim.sv (make builds it). Vectors map MSB first: see its header.
afsm [dclk drst den dcmp dovr dti5 dti4 dti3 dti2 dti1 dti0 dthr3 dthr2 dthr1 dthr0]
+ [dsh drs dho dt5 dt4 dt3 dt2 dt1 dt0 ddone dsat] null fsm
* The logic's output drivers: 5 ns edges at the supply's final level; each control enters its block
* through that block's own kit inverter.
adac [dsh drs dho dt5 dt4 dt3 dt2 dt1 dt0 ddone dsat]
+ [cal_short cal_reset ota_hold t5 t4 t3 t2 t1 t0 done thr_sat] dacbr
.model dacbr dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=5n t_fall=5n)
cdone done 0 5f
csat thr_sat 0 5f
* The corner's half supply as a node, so that the .control measures can read it.
vhalf half 0 {vdd/2}
rhalf half 0 1meg
