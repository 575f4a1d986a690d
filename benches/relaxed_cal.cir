relaxed_cal: calibration from a supply ramp, the OTA's output common mode at the end of START
* Deck template of benches/relaxed.py (the first of its two decks; relaxed_run.cir is the second and
* holds the same devices in the same order, so that a sample draws the same mismatch in both).
* As the cal bench until DONE. The OTA's output common mode against VREF is read over the last
* microsecond of START, ending 0.5 us before cal_reset falls (the edge itself kicks the outputs), and
* just after DONE; the residual on slow ramps of +-1 mV after DONE.
.include @HEADER@
.include @NETLIST@
.include @ROOT@/analog/gain_stage.sp
.include @ROOT@/analog/slicer_analog.sp
.param clock_pulses=0
.include @ROOT@/benches/chain_drive.inc
.include @ROOT@/benches/chain_static.inc
* the compiled logic, linked into the run's folder by benches/relaxed.py
.model fsm d_cosim simulation="ivlng" sim_args=["cal_fsm_cosim.vvp"]

* slow ramps of +-1 mV about zero after DONE: up over 50 us, down over 50 us
vpat vpat 0 pwl(0 0 145u 0 146u -1m 151u -1m 201u 1m 251u -1m)

.options method=gear
.control
set num_threads=1
save v(out) v(done) v(cal_reset) v(vpat) v(half) v(vref) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)
+ v(xdut.outp) v(xdut.outn)
tran 20n 255u 0 0.2u
let h = v(half)[0]
let cm = (v(xdut.outp) + v(xdut.outn)) / 2 - v(vref)
meas tran t_done when v(done)=$&h rise=1
meas tran t_release when v(cal_reset)=$&h fall=1
let t_start_a = t_release - 1.5e-6
let t_start_b = t_release - 0.5e-6
meas tran cm_start avg cm from=$&t_start_a to=$&t_start_b
meas tran cm_done avg cm from=140u to=145u
meas tran b5 find v(t5) at=145u
meas tran b4 find v(t4) at=145u
meas tran b3 find v(t3) at=145u
meas tran b2 find v(t2) at=145u
meas tran b1 find v(t1) at=145u
meas tran b0 find v(t0) at=145u
meas tran t_up when v(out)=$&h rise=1 from=151u to=201u
meas tran t_dn when v(out)=$&h fall=1 from=201u to=251u
meas tran vin_up find v(vpat) at=t_up
meas tran vin_dn find v(vpat) at=t_dn
let code = 32*(b5 gt h) + 16*(b4 gt h) + 8*(b3 gt h) + 4*(b2 gt h) + 2*(b1 gt h) + (b0 gt h)
let residual_mv = (vin_up + vin_dn) / 2 * 1e3
let cm_start_mv = cm_start * 1e3
let cm_done_mv = cm_done * 1e3
let release_us = t_release * 1e6
let done_us = t_done * 1e6
echo "fig code = $&code"
echo "fig residual_mv = $&residual_mv"
echo "fig cm_start_mv = $&cm_start_mv"
echo "fig cm_done_mv = $&cm_done_mv"
echo "fig release_us = $&release_us"
echo "fig done_us = $&done_us"
.endc
.end
