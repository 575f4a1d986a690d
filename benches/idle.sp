idle: supply current after calibration, the logic's clock stopped by the logic itself
* Architecture section 6, bench idle (finding R12: the chain reaches RUN only through DONE). After
* DONE the input sits at the calibrated zero, then at +0.1 mV and -0.1 mV (finding R11: the comparator
* resting at its trip). Each average of I(VDD), which includes the 200 nA reference, is over the last
* 15 us of a 25 us step. idd_ua is the worst of the three.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param clock_pulses=0
.include chain_fixture.inc
.include chain_static.inc
vpat vpat 0 pwl(0 0 175u 0 176u 0.1m 200u 0.1m 201u -0.1m 230u -0.1m)
.options method=gear
.control
set num_threads=1
save v(done) i(vdd)
tran 20n 230u 0 0.2u
meas tran t_done when v(done)=0.8 rise=1
meas tran i_zero avg i(vdd) from=160u to=175u
meas tran i_pos avg i(vdd) from=185u to=200u
meas tran i_neg avg i(vdd) from=215u to=230u
let idd_zero_ua = -i_zero * 1e6
let idd_pos_ua = -i_pos * 1e6
let idd_neg_ua = -i_neg * 1e6
let idd_ua = idd_zero_ua
if idd_pos_ua gt idd_ua
  let idd_ua = idd_pos_ua
end
if idd_neg_ua gt idd_ua
  let idd_ua = idd_neg_ua
end
let done_us = t_done * 1e6
echo "done_us = $&done_us"
echo "idd_zero_ua = $&idd_zero_ua"
echo "idd_pos_ua = $&idd_pos_ua"
echo "idd_neg_ua = $&idd_neg_ua"
echo "idd_ua = $&idd_ua"
.endc
.end
