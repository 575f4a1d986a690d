cmp_switch: comparator switching on a slow differential ramp, hysteresis at its input
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
* bias is not drawn: this deck includes its schematic itself (signoff supplies the listed cells)
.include ../analog/bias.sp
.include ../analog/comparator.sp
.include ../analog/replica_bias.sp
.include ../analog/trim_dac.sp

* ramp: centre, half span, time of each ramp and of each hold (the first pass; the later ones set theirs)
.param vcentre = 0
.param vspan = 50m
.param tramp = 10m
.param thold = 200u

* SUPPLIES AND BIAS
* the comparator on its own source, so that i(vddc) is its current alone
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
vref vref 0 {vdd/2}
iib vdd ibias 200n
xb vdd 0 ibias vbn vbp bias
xr vdd 0 vref vbn nctl pctl repo repo replica_bias
xd vdd 0 vbn 0 0 0 0 0 t5 tp tn trim_dac
vt5 t5 0 {vdd}
* wire-load estimates of the level above (slicer_analog, from the core's floorplan): NCTL, PCTL and
* the TP/TN runs from the DAC
cwn nctl 0 4f
cwp pctl 0 5f
cwtp tp 0 12f
cwtn tn 0 13f

* INPUT RAMP
* First pass: -50 mV to +50 mV and back about VREF, the trim range (+-2.35 mV at the chain input
* times 19.7) with margin. Source impedance 34 kOhm a side: the gain stage's closed-loop output
* impedance in RUN (scratch .ac of gain_stage with the detector, differential test current into
* OUTP and OUTN) is flat from 100 Hz to 10 kHz at 25, 27 and 34 kOhm a side at ss_1v62_0c, tt and
* ff_1v98_70c; the largest is taken, since it lets the comparator's kickback move its input most.
vd d 0 pwl(0 {vcentre-vspan} {thold} {vcentre-vspan} {thold+tramp} {vcentre+vspan}
+ {2*thold+tramp} {vcentre+vspan} {2*thold+2*tramp} {vcentre-vspan} {3*thold+2*tramp} {vcentre-vspan})
esp sp vref d 0 0.5
esn sn vref d 0 -0.5
rsp sp inp 34k
rsn sn inn 34k
cwip inp 0 10f
cwin inn 0 10f

xc vddc 0 inp inn out tp tn nctl pctl vref tp tn comparator
cout out 0 5f

* the ramp's times as nodes, so that the .control section reads them
vtramp ptramp 0 {tramp}
vthold pthold 0 {thold}

.control
set num_threads=1
save v(d) v(out) v(xc.s2) v(xc.sch) i(vddc) v(vddc) v(ptramp) v(pthold)
op
let tstop = 3 * v(pthold) + 2 * v(ptramp)
tran 1u $&tstop 0 10u
let tr = v(ptramp)[0]
let th = v(pthold)[0]
let vdv = v(vddc)[0]
let lo = 0.1 * vdv
let hi = 0.9 * vdv
let h = 0.5 * vdv
let t_up_end = 2 * th + tr
let t_dn_start = th + tr

* SWING ON EACH RAMP
meas tran s2_min_up min v(xc.s2) from=0 to=$&t_up_end
meas tran s2_max_up max v(xc.s2) from=0 to=$&t_up_end
meas tran sch_min_up min v(xc.sch) from=0 to=$&t_up_end
meas tran sch_max_up max v(xc.sch) from=0 to=$&t_up_end
meas tran out_min_up min v(out) from=0 to=$&t_up_end
meas tran out_max_up max v(out) from=0 to=$&t_up_end
meas tran s2_min_dn min v(xc.s2) from=$&t_dn_start
meas tran s2_max_dn max v(xc.s2) from=$&t_dn_start
meas tran sch_min_dn min v(xc.sch) from=$&t_dn_start
meas tran sch_max_dn max v(xc.sch) from=$&t_dn_start
meas tran out_min_dn min v(out) from=$&t_dn_start
meas tran out_max_dn max v(out) from=$&t_dn_start
let swing_up = (s2_min_up lt lo) * (s2_max_up gt hi) * (sch_min_up lt lo) * (sch_max_up gt hi) * (out_min_up lt lo) * (out_max_up gt hi)
let swing_dn = (s2_min_dn lt lo) * (s2_max_dn gt hi) * (sch_min_dn lt lo) * (sch_max_dn gt hi) * (out_min_dn lt lo) * (out_max_dn gt hi)
let s2_low_v = s2_min_up
if s2_min_dn lt s2_low_v
  let s2_low_v = s2_min_dn
end
let s2_high_v = s2_max_up
if s2_max_dn gt s2_high_v
  let s2_high_v = s2_max_dn
end
let sch_low_v = sch_min_up
if sch_min_dn lt sch_low_v
  let sch_low_v = sch_min_dn
end
let sch_high_v = sch_max_up
if sch_max_dn gt sch_high_v
  let sch_high_v = sch_max_dn
end
echo "s2_low_v = $&s2_low_v"
echo "s2_high_v = $&s2_high_v"
echo "sch_low_v = $&sch_low_v"
echo "sch_high_v = $&sch_high_v"
echo "swing_up_ok = $&swing_up"
echo "swing_dn_ok = $&swing_dn"

* CURRENT AT THE RAMP ENDS
let t_top_a = 1.5 * th + tr
let t_top_b = 2 * th + tr
let t_bot_a = 2.5 * th + 2 * tr
let t_bot_b = 3 * th + 2 * tr
meas tran i_top avg i(vddc) from=$&t_top_a to=$&t_top_b
meas tran i_bot avg i(vddc) from=$&t_bot_a to=$&t_bot_b
let top_ua = -i_top * 1e6
let bottom_ua = -i_bot * 1e6
let rest_ua = top_ua
if bottom_ua gt rest_ua
  let rest_ua = bottom_ua
end
echo "top_ua = $&top_ua"
echo "bottom_ua = $&bottom_ua"
echo "rest_ua = $&rest_ua"
let gate = swing_up * swing_dn * (rest_ua le 1.2)
set gate_ok = $&gate

* COARSE TRIPS
meas tran t_up when v(out)=$&h rise=1 from=$&th to=$&t_up_end
meas tran t_dn when v(out)=$&h fall=1 from=$&t_dn_start
meas tran vd_up find v(d) at=t_up
meas tran vd_dn find v(d) at=t_dn
let coarse_up_mv = vd_up * 1e3
let coarse_dn_mv = vd_dn * 1e3
let centre = (vd_up + vd_dn) / 2
echo "coarse_up_mv = $&coarse_up_mv"
echo "coarse_dn_mv = $&coarse_dn_mv"

* FINE TRIPS
* Second pass: +-1 mV about the coarse trips' mean at 0.02 mV/ms. The comparator's gain makes its
* lag on a ramp fall only slowly with the rate (on the first pass's 10 mV/ms it is most of the
* figure), so the hysteresis is taken here, where it no longer moves with the rate.
alterparam vcentre = $&centre
alterparam vspan = 1m
alterparam tramp = 100m
reset
op
let tstop = 3 * v(pthold) + 2 * v(ptramp)
tran 1u $&tstop 0 50u
let tr = v(ptramp)[0]
let th = v(pthold)[0]
let h = 0.5 * v(vddc)[0]
let t_up_end = 2 * th + tr
let t_dn_start = th + tr
meas tran t_fine_up when v(out)=$&h rise=1 from=$&th to=$&t_up_end
meas tran t_fine_dn when v(out)=$&h fall=1 from=$&t_dn_start
meas tran vd_fine_up find v(d) at=t_fine_up
meas tran vd_fine_dn find v(d) at=t_fine_dn
let trip_up_mv = vd_fine_up * 1e3
let trip_dn_mv = vd_fine_dn * 1e3
let trip_mv = (trip_up_mv + trip_dn_mv) / 2
echo "trip_up_mv = $&trip_up_mv"
echo "trip_dn_mv = $&trip_dn_mv"
echo "trip_mv = $&trip_mv"

* hyst_mv only when S2, SCH and OUT swung to within 10 % of both rails on both full ramps and the
* current at both ends was within budget, so that a comparator failing either leaves the row
* without a figure
if $gate_ok > 0
  let hyst_mv = trip_up_mv - trip_dn_mv
  echo "hyst_mv = $&hyst_mv"
else
  echo "switching_check: S2, SCH or OUT short of 10 % of a rail on a ramp, or rest_ua above 1.2 uA: no hyst_mv"
end

* RESOLUTION TIME
* Third pass, information: steps of 100 ns from 1 LSB below the fine trips' mean to 1 LSB above and
* back (1 LSB = 0.07 mV at the chain input times 19.7 = 1.38 mV); resolve_us is OUT's later delay.
let centre = (vd_fine_up + vd_fine_dn) / 2
alterparam vcentre = $&centre
alterparam vspan = 1.38m
alterparam tramp = 100n
alterparam thold = 20u
reset
op
let tstop = 3 * v(pthold) + 2 * v(ptramp)
tran 2n $&tstop 0 0.2u
let tr = v(ptramp)[0]
let th = v(pthold)[0]
let h = 0.5 * v(vddc)[0]
let t_step_up = th + 0.5 * tr
let t_step_dn = 2 * th + 1.5 * tr
meas tran t_out_up when v(out)=$&h rise=1 from=$&th
meas tran t_out_dn when v(out)=$&h fall=1 from=$&t_step_dn
let resolve_up_us = (t_out_up - t_step_up) * 1e6
let resolve_dn_us = (t_out_dn - t_step_dn) * 1e6
let resolve_us = resolve_up_us
if resolve_dn_us gt resolve_us
  let resolve_us = resolve_dn_us
end
echo "resolve_up_us = $&resolve_up_us"
echo "resolve_dn_us = $&resolve_dn_us"
echo "resolve_us = $&resolve_us"
.endc
.end
