trim: trim steps by .dc per code, gain by .ac, untrimmed offset by one chain transient
* Architecture section 6, bench trim (design review, finding R15: no transient per code).
* Two instances on one supply:
*  - the comparator with its trim DAC, replica bias and bias (as in slicer_analog), its inputs driven
*    at VREF +- vd/2, OUT loaded by the logic's pin.  For each code 0..63 a .dc sweep of vd finds
*    the trip: the vd where the first stage's outputs TP and TN cross (the later stages add their
*    offset divided by the first stage's gain of ~60, and the Schmitt's hysteresis is printed apart).
*  - the whole chain (slicer_analog) from the detector's Thevenin source: an .ac in RUN gives the gain
*    at 1 kHz from the source, and one transient through START and RELEASE with the input shorted by
*    the IP's own switches gives the stage's output offset vd0 that the search must cancel.
* In a mismatch sample the two instances draw apart: the comparator's offset comes from the first,
* the gain stage's from the second, as two blocks of one chip would.
* Figures: step_mv (the largest of the 63 steps, referred to the input), cover_mv (how far the trim
* range reaches beyond the untrimmed offset, the nearer end, referred to the input); information:
* step_min_mv, step_mid_mv (codes 31 to 32), gain, untrimmed_mv, range_lo_mv, range_hi_mv, hyst_mv
* (the Schmitt's, at the comparator input, code 32), cm0_mv cm31_mv cm32_mv cm63_mv (first-stage
* output CM against VREF at the trip, codes 0, 31, 32, 63: finding R1), cmp_ua (comparator, replica,
* DAC and bias, at the trip of code 32).
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../analog/bias.sp
.include ../analog/ota.sp
.include ../analog/cap_network.sp
.include ../analog/comparator.sp
.include ../analog/replica_bias.sp
.include ../analog/trim_dac.sp
.include ../analog/gain_stage.sp
.include ../analog/slicer_analog.sp

vdd vdd 0 {vdd}
vref vref 0 {vdd/2}
vhalf half 0 {vdd/2}

* ---- the comparator with its DAC, replica and bias (the instance list of slicer_analog, its
* inputs from ideal sources at the bench)
vddc vddc 0 {vdd}
iibc vddc ibc 200n
xbc vddc 0 ibc vbnc vbpc bias
xrc vddc 0 vref vbnc nctlc pctlc repoc repoc replica_bias
xcc vddc 0 cinp cinn cout tp tn nctlc pctlc vref comparator
xdc vddc 0 vbnc t0 t1 t2 t3 t4 t5 tp tn trim_dac
ccout cout 0 5f
vd d 0 0
ecp cinp vref d 0 0.5
ecn cinn vref d 0 -0.5
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 0

* ---- the whole chain from the detector's source (architecture section 6), trim at code 32
iib vdd ibias 200n
vcm dcm 0 {vdd/2}
vsig sig 0 dc 0 ac 1
esp sp dcm sig 0 0.5
esn sn dcm sig 0 -0.5
rdp sp inp 300k
rdn sn inn 300k
cdp inp 0 1p
cdn inn 0 1p
* controls: .op and .ac use the dc values (RUN); the transient runs START (0 to 48 us), then
* RELEASE (reset off at 48 us, hold off at 50 us), input still shorted, to 80 us
vsh csh 0 dc 0 pwl(0 {vdd} 80u {vdd})
vrs crs 0 dc 0 pwl(0 {vdd} 48u {vdd} 48.005u 0)
vho cho 0 dc 0 pwl(0 {vdd} 50u {vdd} 50.005u 0)
vk5 k5 0 {vdd}
xchain vdd 0 inp inn vref ibias out csh crs cho k5 0 0 0 0 0 slicer_analog
cout out 0 5f

.control
set num_threads=1
op
let tmpv = v(half) * 2
set vddx = "$&tmpv"
let tmph = v(half)
set vhx = "$&tmph"
setplot const
let vddv = $vddx
let vh = $vhx
* ---- trips per code
let trips = vector(64)
let cms = vector(64)
let k = 0
while k < 64
  let b0 = k - 2 * floor(k / 2)
  let b1 = floor(k / 2) - 2 * floor(k / 4)
  let b2 = floor(k / 4) - 2 * floor(k / 8)
  let b3 = floor(k / 8) - 2 * floor(k / 16)
  let b4 = floor(k / 16) - 2 * floor(k / 32)
  let b5 = floor(k / 32)
  let x0 = b0 * vddv
  let x1 = b1 * vddv
  let x2 = b2 * vddv
  let x3 = b3 * vddv
  let x4 = b4 * vddv
  let x5 = b5 * vddv
  alter vt0 dc = $&x0
  alter vt1 dc = $&x1
  alter vt2 dc = $&x2
  alter vt3 dc = $&x3
  alter vt4 dc = $&x4
  alter vt5 dc = $&x5
  if k eq 0
    dc vd -0.08 0.08 0.0005
  else
    let w0 = trips[k - 1] - 0.001
    let w1 = trips[k - 1] + 0.004
    dc vd $&w0 $&w1 0.00025
  end
  meas dc trip when v(tp)=v(tn)
  let vcm = (v(tp) + v(tn)) / 2 - v(vref)
  meas dc cmt find vcm at=trip
  let trips[k] = trip
  let cms[k] = cmt
  if k eq 32
    set t32x = "$&trip"
    dc vd -0.08 0.08 0.0005
    meas dc trip_out_up when v(cout)=$&vh rise=1
    set tupx = "$&trip_out_up"
    dc vd 0.08 -0.08 -0.0005
    meas dc trip_out_dn when v(cout)=$&vh fall=1
    set tdnx = "$&trip_out_dn"
    alter vd dc = $t32x
    op
    let cmp_ua = -i(vddc) * 1e6
    alter vd dc = 0
    set cmpx = "$&cmp_ua"
  end
  let k = k + 1
end
* ---- gain at 1 kHz from the source, RUN
ac lin 1 1k 1k
let gv = v(xchain.outp) - v(xchain.outn)
let gain = real(gv[0])
let gain_im = imag(gv[0])
* ---- the chain's output offset with the input shorted, after RELEASE
tran 20n 80u 0 0.2u
let dvo = v(xchain.outp) - v(xchain.outn)
meas tran vd0 avg dvo from=70u to=80u
* ---- figures
let s = vector(63)
let j = 0
while j < 63
  let s[j] = trips[j + 1] - trips[j]
  let j = j + 1
end
let step_mv = vecmax(s) / gain * 1e3
let step_min_mv = vecmin(s) / gain * 1e3
let step_mid_mv = s[31] / gain * 1e3
let tmid = (trips[31] + trips[32]) / 2
let untrimmed_mv = (vd0 - tmid) / gain * 1e3
let range_lo_mv = (trips[0] - tmid) / gain * 1e3
let range_hi_mv = (trips[63] - tmid) / gain * 1e3
let lo = (vd0 - trips[0]) / gain * 1e3
let hi = (trips[63] - vd0) / gain * 1e3
let cover_mv = lo
if hi lt lo
  let cover_mv = hi
end
let hyst_mv = ($tupx - $tdnx) * 1e3
let cmp_ua = $cmpx
let cm0_mv = cms[0] * 1e3
let cm31_mv = cms[31] * 1e3
let cm32_mv = cms[32] * 1e3
let cm63_mv = cms[63] * 1e3
let vd0_mv = vd0 * 1e3
echo "gain = $&gain"
echo "gain_im = $&gain_im"
echo "vd0_mv = $&vd0_mv"
echo "step_mv = $&step_mv"
echo "step_min_mv = $&step_min_mv"
echo "step_mid_mv = $&step_mid_mv"
echo "untrimmed_mv = $&untrimmed_mv"
echo "range_lo_mv = $&range_lo_mv"
echo "range_hi_mv = $&range_hi_mv"
echo "cover_mv = $&cover_mv"
echo "hyst_mv = $&hyst_mv"
echo "cm0_mv = $&cm0_mv"
echo "cm31_mv = $&cm31_mv"
echo "cm32_mv = $&cm32_mv"
echo "cm63_mv = $&cm63_mv"
echo "cmp_ua = $&cmp_ua"
.endc
.end
