cmp_cm_loop: loop gain of the comparator's first-stage common-mode loop by double injection
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
* bias is not drawn: this deck includes its schematic itself (signoff supplies the listed cells)
.include ../analog/bias.sp
.include ../analog/comparator.sp
.include ../analog/replica_bias.sp
.include ../analog/trim_dac.sp

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
vref vref 0 {vdd/2}
iib vdd ibias 200n
xb vdd 0 ibias vbn vbp bias
xr vdd 0 vref vbn nctl pctl repo repo replica_bias
xd vdd 0 vbn 0 0 0 0 0 t5 tp tn trim_dac
vt5 t5 0 {vdd}
* wire-load estimates of the level above, as in cmp_switch
cwn nctl 0 4f
cwp pctl 0 5f
cwtp tp 0 12f
cwtn tn 0 13f

* INPUTS
* at VREF through the gain stage's output impedance in RUN (34 kOhm a side, as in cmp_switch)
rsp vref inp 34k
rsn vref inn 34k
cwip inp 0 10f
cwin inn 0 10f

* BREAK AT THE SENSE GATES
* The loop runs from TP and TN through the CM sense pair (gates CMSP, CMSN) and the correction mirror
* back into stage 1. Both sides are injected with the same sign, since the sense pair's drains go to
* VSS and only the common mode comes back. A voltage run gives Tv = -vy/vx, a current run (+1 into
* each gate side) Ti = -iy/ix, and T = (Tv Ti - 1)/(Tv + Ti + 2) is exact whatever the impedances
* either side of the break.
vinjp cmsp tp dc 0 ac 1
vinjn cmsn tn dc 0 ac 1
iinjp 0 cmsp dc 0 ac 0
iinjn 0 cmsn dc 0 ac 0
xc vddc 0 inp inn out tp tn nctl pctl vref cmsp cmsn comparator
cout out 0 5f

.control
set num_threads=1
save v(tp) v(tn) v(cmsp) v(cmsn) v(repo) v(vref) v(nctl) v(xd.dref) i(vddc) i(vinjp) i(vinjn)
op

* OPERATING POINT
* The op must be a DC solution at the comparator's balance: TP and TN within 0.3 V of VREF (the first
* stage in its linear range), and nothing moving in a 20 us transient started from it (the replica
* loop, the DAC's reference and TP/TN within 1 mV). A pseudo-transient fallback that stopped short
* fails the second test; then no loop-gain file is written and margin.py fails the row.
let repo_err_mv = (v(repo) - v(vref)) * 1e3
let cm_err_mv = ((v(tp) + v(tn)) / 2 - v(vref)) * 1e3
let tp_v = v(tp)
let tn_v = v(tn)
let tpn_mv = (v(tp) - v(tn)) * 1e3
let cmp_ua = -i(vddc) * 1e6
echo "repo_err_mv = $&repo_err_mv"
echo "cm_err_mv = $&cm_err_mv"
echo "tp_v = $&tp_v"
echo "tn_v = $&tn_v"
echo "tpn_mv = $&tpn_mv"
echo "cmp_ua = $&cmp_ua"
set op_ok = 1
if abs(v(tp) - v(vref)) gt 0.3
  set op_ok = 0
end
if abs(v(tn) - v(vref)) gt 0.3
  set op_ok = 0
end
tran 0.1u 20u
let last = length(v(tp)) - 1
let drift = abs(v(tp)[last] - v(tp)[0])
let drift = drift + abs(v(tn)[last] - v(tn)[0])
let drift = drift + abs(v(repo)[last] - v(repo)[0])
let drift = drift + abs(v(nctl)[last] - v(nctl)[0])
let drift = drift + abs(v(xd.dref)[last] - v(xd.dref)[0])
let op_drift_mv = drift * 1e3
echo "op_drift_mv = $&op_drift_mv"
if op_drift_mv gt 1
  set op_ok = 0
end
echo "op_ok = $op_ok"

* LOOP GAIN
ac dec 40 1 1g
let tv = -(v(tp) + v(tn)) / (v(cmsp) + v(cmsn))
alter @vinjp[acmag] = 0
alter @vinjn[acmag] = 0
alter @iinjp[acmag] = 1
alter @iinjn[acmag] = 1
ac dec 40 1 1g
let ti = (i(vinjp) + i(vinjn)) / (2 - i(vinjp) - i(vinjn))
let tvs = ac1.tv
let tloop = (tvs * ti - 1) / (tvs + ti + 2)
let tre = real(tloop)
let tim = imag(tloop)
if $op_ok > 0
  wrdata cmp_cm.txt tre tim
else
  echo "op_check: the operating point is not the comparator's balance: no loop gain written"
end
.endc
.end
