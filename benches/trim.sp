trim: trim steps by .dc per code, gain by .ac, untrimmed offset by one chain transient
* Architecture section 6, bench trim (design review, finding R15: no transient per code).
* Two instances on one supply:
*  - the comparator with its trim DAC, replica bias and bias (as in slicer_analog), its inputs driven
*    at VREF +- vd/2, OUT loaded by the logic's pin.  For each code 0..63 a .dc sweep of vd finds the
*    code's trip: the vd where its outputs TP and TN
*    cross (the later stages add their offset divided by the first stage's gain of ~60; the chain's
*    hysteresis is the cal bench's hyst_mv).
*  - the whole chain (slicer_analog) from the detector's Thevenin source: an .ac in RUN gives the gain
*    at 1 kHz from the source, and one transient from a supply ramp through START and RELEASE with
*    the input shorted by the IP's own switches gives the stage's output offset vd0 that the search
*    must cancel.  The chain's own supply is off during the .dc sweeps (its nodes then sit near 0 V
*    and cost the sweeps nothing); it is on for the .ac and ramps up in the transient.
* In a mismatch sample the two instances draw apart: the comparator's offset comes from the first,
* the gain stage's from the second, as two blocks of one chip would.
* Figures: step_mv (the largest of the 63 steps, referred to the input), cover_mv (how far the trim
* range reaches beyond the untrimmed offset, the nearer end, referred to the input); information:
* step_min_mv, step_mid_mv (codes 31 to 32), gain, untrimmed_mv, range_lo_mv, range_hi_mv, cm0_mv cm31_mv cm32_mv cm63_mv (first-stage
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

vref vref 0 {vdd/2}
vhalf half 0 {vdd/2}

* ---- the comparator with its DAC, replica and bias (the instance list of slicer_analog, its
* inputs from ideal sources at the bench); its supply ramps in the transient
vddc vddc 0 dc {vdd} pwl(0 0 20u {vdd})
iibc vddc ibc dc 200n pwl(0 0 20u 200n)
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

* ---- the whole chain from the detector's source (architecture section 6), trim at code 32.
* Supply: 0 V in the .dc sweeps, {vdd} for the .ac (alter), a ramp 0 to {vdd} in 20 us in the
* transient (uic: every node starts at 0 V)
vdd vdd 0 dc 0 pwl(0 0 20u {vdd})
iib vdd ibias dc 200n pwl(0 0 20u 200n)
vcm dcm 0 {vdd/2}
vsig sig 0 dc 0 ac 1
esp sp dcm sig 0 0.5
esn sn dcm sig 0 -0.5
rdp sp inp 300k
rdn sn inn 300k
cdp inp 0 1p
cdn inn 0 1p
* controls: RUN (0) for the .ac; in the transient START (1, following the supply) to 68 us, then
* RELEASE (reset off at 68 us, hold off at 70 us), input still shorted, to 100 us
vsh csh 0 dc 0 pwl(0 0 20u {vdd} 100u {vdd})
vrs crs 0 dc 0 pwl(0 0 20u {vdd} 68u {vdd} 68.005u 0)
vho cho 0 dc 0 pwl(0 0 20u {vdd} 70u {vdd} 70.005u 0)
vk5 k5 0 dc {vdd} pwl(0 0 20u {vdd})
xchain vdd 0 inp inn vref ibias out csh crs cho k5 0 0 0 0 0 slicer_analog
cout out 0 5f
* starting guesses for the RUN operating point of the .ac (the gain stage's, as its loop benches
* give them: docs/failures/ota-op-convergence.md)
.nodeset v(xchain.outp)={vdd/2} v(xchain.outn)={vdd/2} v(xchain.xgain.xp)={vdd/2} v(xchain.xgain.xn)={vdd/2}
.nodeset v(xchain.xgain.xota.d1)={vdd-0.45} v(xchain.xgain.xota.d2)={vdd-0.45}

.control
set num_threads=1
optran 1 1 1 1u 200u 0
op
let tmpv = v(half) * 2
set vddx = "$&tmpv"
setplot const
let vddv = $vddx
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
    alter vd dc = $&trip
    op
    let cmp_ua = -i(vddc) * 1e6
    set cmpx = "$&cmp_ua"
    alter vd dc = 0
  end
  let k = k + 1
end
let s = vector(63)
let j = 0
while j < 63
  let s[j] = trips[j + 1] - trips[j]
  let j = j + 1
end
let smax = vecmax(s)
let smin = vecmin(s)
let smid = s[31]
let tmid = (trips[31] + trips[32]) / 2
let tlo = trips[0]
let thi = trips[63]
let cm0_mv = cms[0] * 1e3
let cm31_mv = cms[31] * 1e3
let cm32_mv = cms[32] * 1e3
let cm63_mv = cms[63] * 1e3
echo "cm0_mv = $&cm0_mv"
echo "cm31_mv = $&cm31_mv"
echo "cm32_mv = $&cm32_mv"
echo "cm63_mv = $&cm63_mv"
echo "cmp_ua = $cmpx"
set smaxx = "$&smax"
set sminx = "$&smin"
set smidx = "$&smid"
set tmidx = "$&tmid"
set tlox = "$&tlo"
set thix = "$&thi"
* ---- gain at 1 kHz from the source, RUN, the chain's supply on
alter vdd dc = $vddx
ac lin 3 1k 3k
let gv = v(xchain.outp) - v(xchain.outn)
let gre = real(gv)
let gim = imag(gv)
meas ac gain find gre at=1k
meas ac gain_im find gim at=1k
set gainx = "$&gain"
* ---- the chain's output offset with the input shorted, after RELEASE, from a supply ramp
tran 20n 100u 0 0.2u uic
let dvo = v(xchain.outp) - v(xchain.outn)
meas tran vd0 avg dvo from=90u to=100u
* ---- figures
let gain = $gainx
let step_mv = $smaxx / gain * 1e3
let step_min_mv = $sminx / gain * 1e3
let step_mid_mv = $smidx / gain * 1e3
let untrimmed_mv = (vd0 - $tmidx) / gain * 1e3
let range_lo_mv = ($tlox - $tmidx) / gain * 1e3
let range_hi_mv = ($thix - $tmidx) / gain * 1e3
let lo = (vd0 - $tlox) / gain * 1e3
let hi = ($thix - vd0) / gain * 1e3
let cover_mv = lo
if hi lt lo
  let cover_mv = hi
end
let vd0_mv = vd0 * 1e3
echo "vd0_mv = $&vd0_mv"
echo "step_mv = $&step_mv"
echo "step_min_mv = $&step_min_mv"
echo "step_mid_mv = $&step_mid_mv"
echo "untrimmed_mv = $&untrimmed_mv"
echo "range_lo_mv = $&range_lo_mv"
echo "range_hi_mv = $&range_hi_mv"
echo "cover_mv = $&cover_mv"
.endc
.end
