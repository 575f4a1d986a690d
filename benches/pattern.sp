pattern: the Manchester envelope pattern at a 2 mV step, sliced after calibration, then as OOK
* Architecture section 6, bench pattern: as the cal bench (supply ramp, logic in d_cosim, the search
* with the input shorted), then 8 Manchester bits at 25 kb/s whose envelope levels sit at +-1 mV. Then
* THR steps from 0 to 14 in RUN (the clock runs on), and the same 16 chips follow as an OOK envelope
* of 0 and 2 mV (design review R24). benches/pattern_src.inc, made by benches/manchester.py, holds
* the envelope and THR. The deck writes V(OUT) and the stage's differential output; the post script
* benches/chips.py counts the chips over whose middle half OUT holds the right level (chips_right and
* ook_chips_right of 16) and prints the OOK packet's baseline shift at its end (ook_shift_mv).
* Figures: done_us, code and ook_code (the trim word before and after the THR step), ook_done_low (DONE
* falls after the step: a new search), ook_thr_sat.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param clock_pulses=0
.include chain_fixture.inc
.include chain_static.inc
.include pattern_src.inc
.options method=gear
.control
set num_threads=1
save v(out) v(done) v(vpat) v(half) v(thr_sat) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0) v(xdut.outp) v(xdut.outn)
tran 20n 820u 0 0.2u
let h = v(half)[0]
meas tran t_done when v(done)=0.8 rise=1
let done_us = t_done * 1e6
echo "done_us = $&done_us"

* trim word before and after the THR step
meas tran b5 find v(t5) at=484u
meas tran b4 find v(t4) at=484u
meas tran b3 find v(t3) at=484u
meas tran b2 find v(t2) at=484u
meas tran b1 find v(t1) at=484u
meas tran b0 find v(t0) at=484u
meas tran c5 find v(t5) at=499u
meas tran c4 find v(t4) at=499u
meas tran c3 find v(t3) at=499u
meas tran c2 find v(t2) at=499u
meas tran c1 find v(t1) at=499u
meas tran c0 find v(t0) at=499u
let code = 32*(b5 gt h) + 16*(b4 gt h) + 8*(b3 gt h) + 4*(b2 gt h) + 2*(b1 gt h) + (b0 gt h)
let ook_code = 32*(c5 gt h) + 16*(c4 gt h) + 8*(c3 gt h) + 4*(c2 gt h) + 2*(c1 gt h) + (c0 gt h)
echo "code = $&code"
echo "ook_code = $&ook_code"

* RUN held and no saturation through the OOK packet
meas tran done_min min v(done) from=160u to=820u
meas tran sat_max max v(thr_sat) from=160u to=820u
let ook_done_low = done_min lt h
let ook_thr_sat = sat_max gt h
echo "ook_done_low = $&ook_done_low"
echo "ook_thr_sat = $&ook_thr_sat"

let stage = v(xdut.outp) - v(xdut.outn)
wrdata pattern_out.txt v(out)
wrdata pattern_in.txt v(vpat)
wrdata pattern_stage.txt stage
.endc
.end
