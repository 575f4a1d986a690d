model, part 2: the comparator's hysteresis and its delay at 1 LSB of overdrive
* Deck template of the model bench (benches/model.py fills @HEADER@ and @NETLIST@). The comparator
* with its replica bias, bias and trim DAC (code 32) as in slicer_analog, with the level above's wire
* estimates, driven about VREF through 34 kOhm a side (the gain stage's output impedance in RUN, as
* in the cmp_switch bench), 5 fF on OUT. Three transients (alterparam, reset):
*   coarse: vd from -50 to +50 mV and back at 20 mV/ms; the mean of OUT's edges centres the next two;
*   fine: +-0.5 mV about it at 0.05 mV/ms; hyst_mv = vd at OUT's rise less vd at its fall (below
*   0.1 mV/ms the lag no longer moves the figure: doc/failures/cmp-switch-bench.md);
*   ac: the first stage's -3 dB frequency (V(TP) - V(TN)) at the fine trips' mean;
*   delay: 100 ns steps from 1 LSB (1.38 mV here, 0.07 mV at the chain's input) below the fine trips'
*   mean to 1 LSB above it and back; delay_up_us and delay_dn_us from each step's middle to OUT at
*   VDD/2.
* Prints "fig" lines: trip_mv, hyst_mv, cmp_pole_khz, delay_up_us, delay_dn_us (mV at the
* comparator's input).
.include @HEADER@
.include @NETLIST@
.param vcentre=0
.param vspan=50m
.param tramp=5m
.param thold=100u

* BIAS AND TRIM
vdd vdd 0 {vdd}
vref vref 0 {vdd/2}
iib vdd ibias 200n
xb vdd 0 ibias vbn vbp bias
xr vdd 0 vref vbn nctl pctl repo repo replica_bias
xd vdd 0 vbn 0 0 0 0 0 vdd tp tn trim_dac
cwn nctl 0 4f
cwp pctl 0 5f
cwtp tp 0 12f
cwtn tn 0 13f

* INPUT
vd d 0 ac 1 pwl(0 {vcentre-vspan} {thold} {vcentre-vspan} {thold+tramp} {vcentre+vspan}
+ {2*thold+tramp} {vcentre+vspan} {2*thold+2*tramp} {vcentre-vspan} {3*thold+2*tramp} {vcentre-vspan})
esp sp vref d 0 0.5
esn sn vref d 0 -0.5
rsp sp inp 34k
rsn sn inn 34k
cwip inp 0 10f
cwin inn 0 10f
xc vdd 0 inp inn out tp tn nctl pctl vref tp tn comparator
cout out 0 5f

* The stop times below follow the three passes' holds and ramps (3 thold + 2 tramp).
.control
set num_threads=1
save v(d) v(out) v(vdd) v(tp) v(tn)

* COARSE
tran 1u 10.3m 0 10u
let h = 0.5 * v(vdd)[0]
meas tran t_cu when v(out)=$&h rise=1
meas tran t_cd when v(out)=$&h fall=1
meas tran vd_cu find v(d) at=t_cu
meas tran vd_cd find v(d) at=t_cd
let centre = (vd_cu + vd_cd) / 2

* FINE
alterparam vcentre = $&centre
alterparam vspan = 0.5m
alterparam tramp = 20m
reset
tran 2u 40.3m 0 10u
let h = 0.5 * v(vdd)[0]
meas tran t_fu when v(out)=$&h rise=1
meas tran t_fd when v(out)=$&h fall=1
meas tran vd_fu find v(d) at=t_fu
meas tran vd_fd find v(d) at=t_fd
let trip_mv = (vd_fu + vd_fd) / 2 * 1e3
let hyst_mv = (vd_fu - vd_fd) * 1e3
echo "fig trip_mv = $&trip_mv"
echo "fig hyst_mv = $&hyst_mv"

* FIRST STAGE AT THE TRIP POINT
* The input held at the fine trips' mean puts S2 inside the Schmitt's window. Only the first stage
* is linear over the noise's swing (the second has 75 dB to S2 at tt), so its pole is the one that
* filters noise-driven edges.
let centre = (vd_fu + vd_fd) / 2
set fine_centre = $&centre
alterparam vcentre = $fine_centre
alterparam vspan = 0
reset
ac dec 20 100 100meg
let g1 = vdb(tp, tn)
meas ac g1_low find g1 at=100
let g1_3db = g1_low - 3
meas ac f1_3db when g1=g1_3db fall=1
let cmp_pole_khz = f1_3db / 1e3
echo "fig cmp_pole_khz = $&cmp_pole_khz"

* DELAY
alterparam vcentre = $fine_centre
alterparam vspan = 1.38m
alterparam tramp = 100n
alterparam thold = 20u
reset
tran 2n 60.2u 0 0.1u
let h = 0.5 * v(vdd)[0]
meas tran t_du when v(out)=$&h rise=1 from=20u
meas tran t_dd when v(out)=$&h fall=1 from=40.1u
let delay_up_us = (t_du - 20.05e-6) * 1e6
let delay_dn_us = (t_dd - 40.15e-6) * 1e6
echo "fig delay_up_us = $&delay_up_us"
echo "fig delay_dn_us = $&delay_dn_us"
.endc
.end
