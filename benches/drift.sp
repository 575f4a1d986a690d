drift: the calibrated state held 1 s at zero input with gmin at 1e-15 (design review R7 and R22)
* As the cal bench until DONE (supply ramp, logic in d_cosim, the search with the input shorted);
* the bench clock then stops after its 150th cycle and the input stays at zero for 1 s. The leakage
* of the reset switch's and pseudo-resistors' junctions on XP/XN against the pseudo-resistors' fA
* moves the stored state over 60 ms to seconds; ngspice's default gmin (1e-12 S across each
* junction) would swamp it, hence gmin 1e-15 below. A run that does not converge here fails: it is
* never rerun at the default gmin.
* drift at time t is the shift of V(OUTP) - V(OUTN) from its mean over 0.9 to 1 ms, divided by the
* gain that the up step at the end measures (input-referred). At 1 s the residual offset is then
* measured as the cal bench measures it (-1 mV, an up step to +1 mV, slow ramps up and down).
* Figures: drift_20ms_mv, drift_mv (at 1 s), drift_change_mv (over 0.8 to 1 s), residual_mv
* (after the hold), gain, time_us, code.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param clock_pulses=150
.include chain_fixture.inc
.include chain_static.inc
.options gmin=1e-15
vpat vpat 0 pwl(0 0 1 0 1.000001 -1m 1.000015 -1m 1.000016 1m 1.00003 1m 1.000031 -1m 1.000045 -1m 1.000095 1m 1.0001 1m 1.00015 -1m)
* time marks: breakpoints every 0.1 us through the final measurement, which the 50 us step limit of
* the hold would otherwise step across (measurement aid only)
vtick tick 0 pulse(0 1 0.99999 10n 10n 90n 200n 820)
rtick tick 0 1meg
.control
set num_threads=1
save v(out) v(done) v(vpat) v(half) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0) v(xdut.outp) v(xdut.outn)
tran 20n 1.00015 0 50u
let h = v(half)[0]
let vd = v(xdut.outp) - v(xdut.outn)
meas tran t_done when v(done)=$&h rise=1
meas tran vd_ref avg vd from=0.9m to=1m
meas tran vd_20m avg vd from=19.9m to=20m
meas tran vd_08 avg vd from=0.799 to=0.8
meas tran vd_1 avg vd from=0.999 to=1
meas tran vd_lo avg vd from=1.00001 to=1.000015
meas tran vd_hi avg vd from=1.000025 to=1.00003
meas tran t_upstep when v(out)=$&h rise=1 from=1.000016 to=1.00003
* a measured time keeps 7 digits (1 us here): the input at each edge is read directly
meas tran vin_up find v(vpat) when v(out)=$&h rise=1 from=1.000045 to=1.000095
meas tran vin_dn find v(vpat) when v(out)=$&h fall=1 from=1.0001 to=1.00015
meas tran b5 find v(t5) at=148u
meas tran b4 find v(t4) at=148u
meas tran b3 find v(t3) at=148u
meas tran b2 find v(t2) at=148u
meas tran b1 find v(t1) at=148u
meas tran b0 find v(t0) at=148u
let gain = (vd_hi - vd_lo) / 2e-3
let drift_20ms_mv = (vd_20m - vd_ref) / gain * 1e3
let drift_mv = (vd_1 - vd_ref) / gain * 1e3
let drift_change_mv = (vd_1 - vd_08) / gain * 1e3
let residual_mv = (vin_up + vin_dn) / 2 * 1e3
let time_us = (t_done - 20.01e-6) * 1e6
let code = 32*(b5 gt h) + 16*(b4 gt h) + 8*(b3 gt h) + 4*(b2 gt h) + 2*(b1 gt h) + (b0 gt h)
echo "gain = $&gain"
echo "drift_20ms_mv = $&drift_20ms_mv"
echo "drift_mv = $&drift_mv"
echo "drift_change_mv = $&drift_change_mv"
echo "residual_mv = $&residual_mv"
echo "time_us = $&time_us"
echo "code = $&code"
.endc
.end
