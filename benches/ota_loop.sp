gwaro-slicer ota_loop: differential loop gain of the gain-stage OTA by double injection, START and RUN
* The loop is broken at the OTA's output pins (outp_o, outn_o); the nets beyond the break (outp,
* outn) carry the cap network, the comparator (with its replica, DAC and bias) and the far ends of the OTA's CMFB
* sense resistors (ports CMSP/CMSN, which gain_stage ties to OUTP/OUTN), so that the break opens
* the differential loop and the CMFB loop at the same point.
* Middlebrook's double injection, differential: a voltage run (vinjp +1, vinjn -1 across the break)
* gives Tv = -vy/vx, a current run (+1 into outp, -1 out of outn) gives Ti = -iy/ix, and
* T = (Tv*Ti - 1)/(Tv + Ti + 2), exact whatever the impedances either side of the break.
* T is the return ratio: a large positive real number at low frequency; PM = 180 + arg(T) at
* |T| = 1 (benches/margin.py reads loop_start.txt and loop_run.txt).
* START: CAL_SHORT = CAL_RESET = OTA_HOLD = 1 (OTA in unity feedback through the reset switch,
* driving Cin 3 pF, HOLD compensation in). RUN: all 0, the detector present at INP/INN.
* Figures (information; the row is pm_deg from margin.py): ota_ua (OTA supply current, RUN .op),
* vout_cm_run_v and vout_cm_err_mv (output common mode and its error to VREF), gbw_run_mhz
* (|A| x f at 300 kHz of the OTA in place, RUN, A = v(out)/v(x) of the OTA itself), fc_start_khz
* and fc_run_mhz (where |T| falls through 1), t0_run (|T| at 1 kHz in RUN); op_ok_start and
* op_ok_run (1: the operating point is a DC solution; 0: the loop-gain file is not written).
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../analog/bias.sp
.include ../analog/ota.sp
.include ../analog/cap_network.sp
.include ../analog/comparator.sp
.include ../analog/replica_bias.sp
.include ../analog/trim_dac.sp

* supply, reference and bias; vota measures the OTA's own supply current
vdd vdd 0 {vdd}
vota vdd vdd_ota 0
vref vref 0 {vdd/2}
iib vdd ibias 200n
xbias vdd 0 ibias vbn vbp bias

* the gain stage as its two blocks, so that the loop can be broken at the OTA's outputs; the CMFB
* sense ports (CMSP, CMSN) go to the nets beyond the break, as gain_stage ties them to the outputs
xota vdd_ota 0 xp xn outp_o outn_o vref vbn vbp ota_hold outp outn ota
xcap vdd 0 inp inn xp xn outp outn cal_short cal_reset vbp cap_network
* wire-load estimate of gain_stage (same values as analog/gain_stage.sp): XP/XN runs
cw_xp xp 0 5f
cw_xn xn 0 5f

* injection at the break: voltage sources (+ on the load side) and current sources into the load side
vinjp outp outp_o dc 0 ac 1
vinjn outn_o outn dc 0 ac 1
iinjp 0 outp dc 0 ac 0
iinjn outn 0 dc 0 ac 0

* load of the stage outputs: the comparator itself, with the replica bias, trim DAC (code 32) and
* bias block that feed it as in slicer_analog (on its own supply source, so the OTA's current stays
* apart); plus slicer_analog's own wire-load estimate of the output runs (10 fF each)
vddk vddk 0 {vdd}
iibk vddk ibk 200n
xbk vddk 0 ibk vbnk vbpk bias
xrk vddk 0 vref vbnk nctlk pctlk repok repok replica_bias
xcmp vddk 0 outp outn cout tpk tnk nctlk pctlk vref tpk tnk comparator
xdk vddk 0 vbnk 0 0 0 0 0 vddk tpk tnk trim_dac
ccout cout 0 5f
cw_outp outp 0 10f
cw_outn outn 0 10f

* the envelope detector (Thevenin, source at zero): VDD/2 common mode through 300 kOhm, 1 pF at the
* pin ("Design of a Low-Power Baseband Analog Circuit for a Wake-Up Receiver", section 2.2, Table 1)
vdcm dcm 0 {vdd/2}
rdp dcm inp 300k
rdn dcm inn 300k
cdp inp 0 1p
cdn inn 0 1p

* starting guesses for the operating point (outputs and inputs at the CMFB target, the first-stage
* outputs one PMOS VSG below VDD): without them Newton may fall back on a pseudo-transient op; the
* .control section checks that the op is a true DC solution before it writes the loop gain
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(outp_o)={vdd/2} v(outn_o)={vdd/2} v(xp)={vdd/2} v(xn)={vdd/2}
.nodeset v(xota.d1)={vdd-0.45} v(xota.d2)={vdd-0.45}

* controls: START (1 = {vdd}); the .control section sets RUN (0)
vcs cal_short 0 {vdd}
vcr cal_reset 0 {vdd}
vho ota_hold 0 {vdd}

.control
set num_threads=1
* should Newton, gmin and source stepping fail, ngspice falls back on a pseudo-transient op;
* 200 us (instead of 10 us) lets it settle (START loop about 0.5 MHz, CMFB 50 kHz), and the check
* below still has the last word
optran 1 1 1 1u 200u 0
* ---- START
op
* the op must be a true DC solution: no DC current through the nulling resistors, and XP/XN at
* their outputs (joined to them only by the reset switch and the pseudo-resistor, both of which
* carry no DC current); an unsettled pseudo-transient fallback breaks one of these. Otherwise the
* loop-gain file is not written and margin.py fails the row.
let op_dz = abs(v(xota.zp)-v(xota.d1)) + abs(v(xota.zn)-v(xota.d2)) + 0.01*(abs(v(xp)-v(outn)) + abs(v(xn)-v(outp)))
set op_ok_start = 1
if op_dz > 1e-5
  set op_ok_start = 0
  echo "op_check: START operating point is not a DC solution"
end
echo "op_ok_start = $op_ok_start"
let ota_ua_start = i(vota)*1e6
let vcm_start = (v(outp)+v(outn))/2
echo "ota_ua_start = $&ota_ua_start"
echo "vout_cm_start_v = $&vcm_start"
ac dec 25 10 1g
let tv = -(v(outp_o)-v(outn_o))/(v(outp)-v(outn))
alter @vinjp[acmag] = 0
alter @vinjn[acmag] = 0
alter @iinjp[acmag] = 1
alter @iinjn[acmag] = 1
ac dec 25 10 1g
let ti = (i(vinjp)+i(vinjn))/(2-i(vinjp)-i(vinjn))
let tvs = ac1.tv
let tloop = (tvs*ti - 1)/(tvs + ti + 2)
let tmag = mag(tloop)
meas ac fc_start_hz when tmag=1 fall=1
let fc_start_khz = fc_start_hz/1e3
echo "fc_start_khz = $&fc_start_khz"
let tre = real(tloop)
let tim = imag(tloop)
if $op_ok_start > 0
  wrdata loop_start.txt tre tim
end
* ---- RUN
alter vcs dc = 0
alter vcr dc = 0
alter vho dc = 0
op
* the op must be a true DC solution: no DC current through the nulling resistors, and XP/XN at
* their outputs (joined to them only by the reset switch and the pseudo-resistor, both of which
* carry no DC current); an unsettled pseudo-transient fallback breaks one of these. Otherwise the
* loop-gain file is not written and margin.py fails the row.
let op_dz = abs(v(xota.zp)-v(xota.d1)) + abs(v(xota.zn)-v(xota.d2)) + 0.01*(abs(v(xp)-v(outn)) + abs(v(xn)-v(outp)))
set op_ok_run = 1
if op_dz > 1e-5
  set op_ok_run = 0
  echo "op_check: RUN operating point is not a DC solution"
end
echo "op_ok_run = $op_ok_run"
let ota_ua = i(vota)*1e6
let vcm_run = (v(outp)+v(outn))/2
let vcm_err = (vcm_run - v(vref))*1e3
echo "ota_ua = $&ota_ua"
echo "vout_cm_run_v = $&vcm_run"
echo "vout_cm_err_mv = $&vcm_err"
alter @vinjp[acmag] = 1
alter @vinjn[acmag] = 1
alter @iinjp[acmag] = 0
alter @iinjn[acmag] = 0
* RUN from 1 kHz: below it the pseudo-resistors across Cf make the feedback resistive (a pole near
* 5 Hz, a zero near 110 Hz), which turns T by up to -65 deg at 10 Hz while |T| stays far above 1
ac dec 25 1k 1g
let tv = -(v(outp_o)-v(outn_o))/(v(outp)-v(outn))
let aolm = mag((v(outp_o)-v(outn_o))/(v(xp)-v(xn)))
meas ac aol_300khz find aolm at=300k
let gbw_run_mhz = aol_300khz*0.3
echo "gbw_run_mhz = $&gbw_run_mhz"
alter @vinjp[acmag] = 0
alter @vinjn[acmag] = 0
alter @iinjp[acmag] = 1
alter @iinjn[acmag] = 1
ac dec 25 1k 1g
let ti = (i(vinjp)+i(vinjn))/(2-i(vinjp)-i(vinjn))
let tvr = ac3.tv
let tloop = (tvr*ti - 1)/(tvr + ti + 2)
let tmag = mag(tloop)
let t0_run = tmag[0]
echo "t0_run = $&t0_run"
meas ac fc_run_hz when tmag=1 fall=1
let fc_run_mhz = fc_run_hz/1e6
echo "fc_run_mhz = $&fc_run_mhz"
let tre = real(tloop)
let tim = imag(tloop)
if $op_ok_run > 0
  wrdata loop_run.txt tre tim
end
.endc
.end
