pattern: the Manchester envelope pattern at a 2 mV step, sliced after calibration
* Architecture section 6, bench pattern: as the cal bench (supply ramp, logic in d_cosim, the search
* with the input shorted), then 8 Manchester bits at 25 kb/s whose envelope levels sit at +-1 mV
* (benches/pattern_src.inc, made by benches/manchester.py). The deck writes V(OUT); the post script
* benches/chips.py counts the chips over whose middle half OUT holds the right level: chips_right of 16.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param clock_pulses=0
.include chain_fixture.inc
.include chain_static.inc
.include pattern_src.inc
.options method=gear
.control
set num_threads=1
save v(out) v(done) v(vpat)
tran 20n 490u 0 0.2u
meas tran t_done when v(done)=0.8 rise=1
let done_us = t_done * 1e6
echo "done_us = $&done_us"
wrdata pattern_out.txt v(out)
wrdata pattern_in.txt v(vpat)
.endc
.end
