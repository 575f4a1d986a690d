startup: every loop settled after a supply ramp from zero
* Architecture section 6, bench startup; architecture section 4: every loop settled within 40 us of
* the ramp.  The whole analog chain (slicer_analog) with every node at 0 V (uic), the supply ramping
* 0 to {vdd} in 20 us with the 200 nA reference and VREF following it, the controls in START as the
* logic's reset holds them (1, 1, 1: they follow the supply), the trim at code 32, the input at the
* detector's common mode through its source impedance.
* A node is settled from the last time it leaves a band of 2 mV about its value at 150 us.  Nodes:
* the bias lines VBN and VBP; the replica loop (NCTL, PCTL, REPO); the trim DAC's reference DREF;
* the OTA's outputs in unity feedback (OUTP, OUTN: the OTA and its CM loop); the comparator's first
* stage CM (its local CM loop).  settle_us is the latest, counted from the ramp's end (20 us);
* each node's time is printed as information.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../analog/bias.sp
.include ../analog/ota.sp
.include ../analog/cap_network.sp
.include ../analog/comparator.sp
.include ../analog/replica_bias.sp
.include ../analog/trim_dac.sp
.include ../analog/gain_stage.sp
.include ../analog/slicer_analog.sp

vdd vdd 0 pwl(0 0 20u {vdd})
evref vref 0 vdd 0 0.5
iib vdd ibias pwl(0 0 20u 200n)
ecm dcm 0 vdd 0 0.5
rdp dcm inp 300k
rdn dcm inn 300k
cdp inp 0 1p
cdn inn 0 1p
* controls as the logic's reset drives them: 1 (the supply) for CAL_SHORT, CAL_RESET, OTA_HOLD and
* the trim's MSB, through 1 kOhm each (the driver's output resistance)
rsh vdd csh 1k
rrs vdd crs 1k
rho vdd cho 1k
rk5 vdd k5 1k
xdut vdd 0 inp inn vref ibias out csh crs cho k5 0 0 0 0 0 slicer_analog
cout out 0 5f

.control
set num_threads=1
save v(xdut.vbn) v(xdut.vbp) v(xdut.nctl) v(xdut.pctl) v(xdut.repo) v(xdut.xdac.dref) v(xdut.outp) v(xdut.outn) v(xdut.tp) v(xdut.tn)
tran 20n 150u 0 0.2u uic
let tband = 2e-3
let tlast = 0
let e = abs(v(xdut.vbn) - v(xdut.vbn)[length(v(xdut.vbn)) - 1])
meas tran ts when e=$&tband cross=last
let ts_us = (ts - 20e-6) * 1e6
echo "settle_vbn_us = $&ts_us"
if ts gt tlast
  let tlast = ts
end
let e = abs(v(xdut.vbp) - v(xdut.vbp)[length(v(xdut.vbp)) - 1])
meas tran ts when e=$&tband cross=last
let ts_us = (ts - 20e-6) * 1e6
echo "settle_vbp_us = $&ts_us"
if ts gt tlast
  let tlast = ts
end
let e = abs(v(xdut.nctl) - v(xdut.nctl)[length(v(xdut.nctl)) - 1])
meas tran ts when e=$&tband cross=last
let ts_us = (ts - 20e-6) * 1e6
echo "settle_nctl_us = $&ts_us"
if ts gt tlast
  let tlast = ts
end
let e = abs(v(xdut.pctl) - v(xdut.pctl)[length(v(xdut.pctl)) - 1])
meas tran ts when e=$&tband cross=last
let ts_us = (ts - 20e-6) * 1e6
echo "settle_pctl_us = $&ts_us"
if ts gt tlast
  let tlast = ts
end
let e = abs(v(xdut.repo) - v(xdut.repo)[length(v(xdut.repo)) - 1])
meas tran ts when e=$&tband cross=last
let ts_us = (ts - 20e-6) * 1e6
echo "settle_repo_us = $&ts_us"
if ts gt tlast
  let tlast = ts
end
let e = abs(v(xdut.xdac.dref) - v(xdut.xdac.dref)[length(v(xdut.xdac.dref)) - 1])
meas tran ts when e=$&tband cross=last
let ts_us = (ts - 20e-6) * 1e6
echo "settle_dref_us = $&ts_us"
if ts gt tlast
  let tlast = ts
end
let e = abs(v(xdut.outp) - v(xdut.outp)[length(v(xdut.outp)) - 1])
meas tran ts when e=$&tband cross=last
let ts_us = (ts - 20e-6) * 1e6
echo "settle_outp_us = $&ts_us"
if ts gt tlast
  let tlast = ts
end
let e = abs(v(xdut.outn) - v(xdut.outn)[length(v(xdut.outn)) - 1])
meas tran ts when e=$&tband cross=last
let ts_us = (ts - 20e-6) * 1e6
echo "settle_outn_us = $&ts_us"
if ts gt tlast
  let tlast = ts
end
let vcm = (v(xdut.tp) + v(xdut.tn)) / 2
let e = abs(vcm - vcm[length(vcm) - 1])
meas tran ts when e=$&tband cross=last
let ts_us = (ts - 20e-6) * 1e6
echo "settle_cmp_cm_us = $&ts_us"
if ts gt tlast
  let tlast = ts
end
let settle_us = (tlast - 20e-6) * 1e6
echo "settle_us = $&settle_us"
.endc
.end
