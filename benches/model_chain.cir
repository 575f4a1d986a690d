model, part 3: calibration with the logic, then the chain's thresholds at three codes
* Deck template of the model bench (benches/model.py fills @HEADER@, @NETLIST@, @ROOT@ and the
* timeline). The whole chain with the logic in d_cosim, as the cal bench (benches/chain_drive.inc),
* the cells from the corner's netlist. After DONE the envelope ramps from -4 mV to +4 mV and back
* three times: at the calibrated code, then with TRIM_OVR high and TRIM_IN at 0, then at 63. Each
* window holds -4 mV for thold while the code settles, ramps up over tramp, holds +4 mV and ramps
* down. Writes model_chain.txt (wrdata: vpat, out, done, t5 .. t0, the stage's differential output
* vd); benches/model.py takes each threshold from vd at OUT's rising and falling edges in its window.
.include @HEADER@
.include @NETLIST@
.include @ROOT@/analog/gain_stage.sp
.include @ROOT@/analog/slicer_analog.sp
* The clock stops after DONE (the 140th rise): the logic's trim word needs no clock, and the run
* goes faster without its edges.
.param clock_pulses=145
.include @ROOT@/benches/chain_drive.inc
.model fsm d_cosim simulation="ivlng" sim_args=["@ROOT@/build/cal_fsm_cosim.vvp"]

* TIMELINE (benches/model.py fills it in)
* Ramps of 0.02 mV/us: at tt, 0.04 mV/us moved the three thresholds by at most 0.0022 mV (scratch runs).
.param tfirst=@TFIRST@
.param thold=@THOLD@
.param tramp=@TRAMP@
.param vspan=@VSPAN@
.param twin={2*thold+2*tramp}
.param tovr={tfirst+twin}
.param tall={tfirst+2*twin}

* ENVELOPE
vpat vpat 0 pwl(0 0 {tfirst-2u} 0 {tfirst} {-vspan}
+ {tfirst+thold} {-vspan} {tfirst+thold+tramp} {vspan} {tfirst+2*thold+tramp} {vspan} {tfirst+twin} {-vspan}
+ {tovr+thold} {-vspan} {tovr+thold+tramp} {vspan} {tovr+2*thold+tramp} {vspan} {tovr+twin} {-vspan}
+ {tall+thold} {-vspan} {tall+thold+tramp} {vspan} {tall+2*thold+tramp} {vspan} {tall+twin} {-vspan})

* SUPPLY HELD AFTER ITS RAMP
vmove vmove 0 0
vcmove vcmove 0 0

* TEST MODE
* TRIM_OVR from the second window; TRIM_IN 0 there, 63 in the third
vovr ovr 0 pwl(0 0 {tovr-10n} 0 {tovr} {vdd})
vti5 ti5 0 pwl(0 0 {tall-10n} 0 {tall} {vdd})
vti4 ti4 0 pwl(0 0 {tall-10n} 0 {tall} {vdd})
vti3 ti3 0 pwl(0 0 {tall-10n} 0 {tall} {vdd})
vti2 ti2 0 pwl(0 0 {tall-10n} 0 {tall} {vdd})
vti1 ti1 0 pwl(0 0 {tall-10n} 0 {tall} {vdd})
vti0 ti0 0 pwl(0 0 {tall-10n} 0 {tall} {vdd})

* THR low: the decision level at the calibrated zero
vthr3 thr3 0 0
vthr2 thr2 0 0
vthr1 thr1 0 0
vthr0 thr0 0 0

.options method=gear
.control
set num_threads=1
save v(vpat) v(out) v(done) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0) v(xdut.outp) v(xdut.outn)
tran 20n @TSTOP@ 0 0.2u
let vd = v(xdut.outp) - v(xdut.outn)
wrdata model_chain.txt v(vpat) v(out) v(done) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0) vd
.endc
.end
