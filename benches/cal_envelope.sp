cal_envelope: calibration with a +-20 mV envelope present at the input (design review R10)
* As the cal bench (supply ramp, logic in d_cosim, the 6-bit search with the input shorted by the
* IP's own switches), but the detector's source carries a +-20 mV differential envelope (a 12.5 kHz
* sine, the Manchester pattern's fundamental at 25 kb/s) through the whole calibration, ending at a
* zero crossing at 160 us; DONE comes at about 139.5 us.  Then the residual offset is measured as the
* cal bench measures it (slow ramps from -1 mV to +1 mV and back, 20 us later than in cal).  The
* input-short network must hold the envelope's effect on the residual to 0.1 mV: compare residual_mv
* here with the cal bench's at the same corner (information; no row of the specification).
* Figures: time_us, residual_mv, code, hyst_mv.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param clock_pulses=0
.include chain_fixture.inc
.include chain_static.inc
vramp r 0 pwl(0 0 170u 0 171u -1m 215u -1m 265u 1m 270u 1m 320u -1m)
bpat vpat 0 v = (time < 160e-6 ? 0.02 * sin(2 * pi * 12.5e3 * time) : 0) + v(r)
.control
set num_threads=1
save v(out) v(done) v(vpat) v(half) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)
tran 20n 320u 0 0.2u
let h = v(half)[0]
meas tran t_done when v(done)=$&h rise=1
meas tran t_up when v(out)=$&h rise=1 from=215u to=265u
meas tran t_dn when v(out)=$&h fall=1 from=270u to=320u
meas tran vin_up find v(vpat) at=t_up
meas tran vin_dn find v(vpat) at=t_dn
meas tran b5 find v(t5) at=165u
meas tran b4 find v(t4) at=165u
meas tran b3 find v(t3) at=165u
meas tran b2 find v(t2) at=165u
meas tran b1 find v(t1) at=165u
meas tran b0 find v(t0) at=165u
let time_us = (t_done - 20.01e-6) * 1e6
let residual_mv = (vin_up + vin_dn) / 2 * 1e3
let hyst_mv = (vin_up - vin_dn) * 1e3
let code = 32*(b5 gt h) + 16*(b4 gt h) + 8*(b3 gt h) + 4*(b2 gt h) + 2*(b1 gt h) + (b0 gt h)
echo "time_us = $&time_us"
echo "residual_mv = $&residual_mv"
echo "code = $&code"
echo "hyst_mv = $&hyst_mv"
.endc
.end
