replica_loop: loop gain of the replica-bias threshold loop
* Architecture section 6, bench replica_loop.  The replica bias with its load (the comparator's
* tails and the trim DAC at code 32, as in slicer_analog; comparator inputs at VREF) and the bias
* block.  The loop is broken at the loop amplifier's sense gate AIN: a 0 V source carrying the
* injection sits between the replica's output REPO and AIN.  The gate draws no current, so voltage
* injection alone gives the return ratio T = -v(REPO)/v(AIN), a large positive number at low
* frequency.  The deck writes T (replica.txt: f re f im); benches/margin.py prints pm_deg.
* Information: repo_err_mv (REPO - VREF at the operating point), nctl_v, pctl_v, rep_ua (the
* replica block's supply current), t0 (|T| at 1 mHz).
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../analog/bias.sp
.include ../analog/comparator.sp
.include ../analog/replica_bias.sp
.include ../analog/trim_dac.sp

vdd vdd 0 {vdd}
vddr vddr 0 {vdd}
vref vref 0 {vdd/2}
iib vdd ibias 200n
xb vdd 0 ibias vbn vbp bias
xr vddr 0 vref vbn nctl pctl repo ain replica_bias
vinj ain repo dc 0 ac 1
* the loads of NCTL and PCTL: the comparator and the DAC, as in slicer_analog
xc vdd 0 vref vref out tp tn nctl pctl vref tp tn comparator
xd vdd 0 vbn 0 0 0 0 0 t5 tp tn trim_dac
vt5 t5 0 {vdd}
cout out 0 5f
* wire-load estimates of slicer_analog on NCTL and PCTL (the core's floorplan)
cwn nctl 0 4f
cwp pctl 0 5f

.control
set num_threads=1
op
let repo_err_mv = (v(repo) - v(vref)) * 1e3
let nctl_v = v(nctl)
let pctl_v = v(pctl)
let rep_ua = -i(vddr) * 1e6
echo "repo_err_mv = $&repo_err_mv"
echo "nctl_v = $&nctl_v"
echo "pctl_v = $&pctl_v"
echo "rep_ua = $&rep_ua"
ac dec 40 1m 1g
let t = -v(repo) / v(ain)
let tre = real(t)
let tim = imag(t)
wrdata replica.txt tre tim
let t0 = mag(t[0])
echo "t0 = $&t0"
.endc
.end
