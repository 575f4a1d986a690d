cal: calibration from a supply ramp with the logic in the loop, then the residual offset
* Architecture section 6, bench cal. The supply ramps 0 to {vdd} in 20 us; RST_N and EN rise at its
* end; the logic (d_cosim) runs the 6-bit search with the input shorted by the IP's own switches.
* After DONE the detector's envelope goes to -1 mV, steps up to +1 mV (OUT must rise: the chain's sign,
* finding R3; the measure t_upstep fails the run if it does not), back to -1 mV, then ramps slowly up
* to +1 mV and down again. The residual offset is the mean of the input at OUT's rising and falling
* edges on the ramps (referred to the detector's source); their difference is the hysteresis plus the
* chain's lag on the ramp, printed as information.
* Then the common-mode steps in RUN (design review R31): with the input held at -1 mV and then at
* +1 mV, the detector's common mode steps by -50 mV and back and by +50 mV and back, with 1 us edges,
* each held 50 us. The deck writes the stage's output, the input, the step and OUT (cm_step.txt); the
* post script benches/cm_step.py refers the stage output to the threshold seen on the ramps.
* The OTA's output common mode against VREF is read over the last microsecond of START, ending 0.5 us
* before cal_reset falls (the edge itself kicks the outputs for a few us), and just after DONE (RUN);
* cm_gap_mv is the first less the second.
* Figures: time_us (EN to DONE), residual_mv, code, hyst_mv (info), upstep_us (info), cm_start_mv,
* cm_done_mv, cm_gap_mv; from the post script cm_margin_mv and cm_out_edges.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param clock_pulses=0
.include chain_fixture.inc

* chain_static.inc with its vcmove line replaced by the common-mode steps, in the same order
vmove vmove 0 0
vcmove vcmove 0 pwl(0 0 303u 0 304u -50m 353u -50m 354u 0 363u 0 364u 50m 413u 50m 414u 0
+ 433u 0 434u -50m 483u -50m 484u 0 493u 0 494u 50m 543u 50m 544u 0)
vovr ovr 0 0
vti5 ti5 0 0
vti4 ti4 0 0
vti3 ti3 0 0
vti2 ti2 0 0
vti1 ti1 0 0
vti0 ti0 0 0

vpat vpat 0 pwl(0 0 150u 0 151u -1m 165u -1m 166u 1m 180u 1m 181u -1m 195u -1m 245u 1m 250u 1m 300u -1m
+ 423u -1m 424u 1m)
.options method=gear
.control
set num_threads=1
save v(out) v(done) v(cal_reset) v(vref) v(vpat) v(half) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0) v(vcmove) v(xdut.outp) v(xdut.outn)
tran 20n 553u 0 0.2u
let h = v(half)[0]
meas tran t_done when v(done)=$&h rise=1
let cm = (v(xdut.outp) + v(xdut.outn)) / 2 - v(vref)
meas tran t_release when v(cal_reset)=$&h fall=1
let t_start_a = t_release - 1.5e-6
let t_start_b = t_release - 0.5e-6
meas tran cm_start avg cm from=$&t_start_a to=$&t_start_b
meas tran cm_done avg cm from=142u to=148u
meas tran t_upstep when v(out)=$&h rise=1 from=166u to=180u
meas tran t_up when v(out)=$&h rise=1 from=195u to=245u
meas tran t_dn when v(out)=$&h fall=1 from=250u to=300u
meas tran vin_up find v(vpat) at=t_up
meas tran vin_dn find v(vpat) at=t_dn
meas tran b5 find v(t5) at=148u
meas tran b4 find v(t4) at=148u
meas tran b3 find v(t3) at=148u
meas tran b2 find v(t2) at=148u
meas tran b1 find v(t1) at=148u
meas tran b0 find v(t0) at=148u
let time_us = (t_done - 20.01e-6) * 1e6
let residual_mv = (vin_up + vin_dn) / 2 * 1e3
let hyst_mv = (vin_up - vin_dn) * 1e3
let upstep_us = (t_upstep - 166e-6) * 1e6
let code = 32*(b5 gt h) + 16*(b4 gt h) + 8*(b3 gt h) + 4*(b2 gt h) + 2*(b1 gt h) + (b0 gt h)
echo "time_us = $&time_us"
echo "residual_mv = $&residual_mv"
echo "code = $&code"
echo "hyst_mv = $&hyst_mv"
echo "upstep_us = $&upstep_us"
let cm_start_mv = cm_start * 1e3
let cm_done_mv = cm_done * 1e3
let cm_gap_mv = cm_start_mv - cm_done_mv
echo "cm_start_mv = $&cm_start_mv"
echo "cm_done_mv = $&cm_done_mv"
echo "cm_gap_mv = $&cm_gap_mv"
let vd = v(xdut.outp) - v(xdut.outn)
set wr_singlescale
wrdata cm_step.txt vd v(vpat) v(vcmove) v(out)
.endc
.end
