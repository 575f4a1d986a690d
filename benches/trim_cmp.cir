trim, part 1: the comparator's trip at each trim code (.dc)
* Deck template of the trim bench (benches/trim.py fills @HEADER@ and @NETLIST@: the corner's models,
* temperature, supply and seed, and the leaf cells).  The comparator with its trim DAC, replica bias
* and bias, as slicer_analog instantiates them, its inputs at VREF +- vd/2 and OUT on the logic's pin.
* For each code (ideal logic levels on the trim pins, as the logic's pins give) a .dc sweep of vd
* finds the trip, the vd where the first stage's outputs TP and TN cross: code 0 over +-80 mV in
* 0.5 mV steps, each later code over -1 to +4 mV about the last trip in 0.25 mV steps (the first
* stage is linear there, gain ~60, so the crossing interpolates exactly; a crossing outside the
* window fails the measure and the run).  The later stages add their offset divided by A1 ~ 60.
* (A servo around the first stage with one .dc over the code was tried first: under mismatch its
* operating points fell back on a transient and did not finish; docs/failures/trim-bench-dc.md.)
* Prints "fig trip_K = volts" (K = 0..63), cm_K = volts (first-stage output CM minus VREF at the trip) and
* cmp_ua (the four blocks' supply current at code 32).
.include @HEADER@
.include @NETLIST@
vddc vddc 0 {vdd}
vref vref 0 {vdd/2}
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
vfull full 0 {vdd}
.control
set num_threads=1
op
let tmpv = v(full)
set vddx = "$&tmpv"
setplot const
let vddv = $vddx
let trips = vector(64)
let k = 0
while k < 64
  let x0 = (k - 2 * floor(k / 2)) * vddv
  let x1 = (floor(k / 2) - 2 * floor(k / 4)) * vddv
  let x2 = (floor(k / 4) - 2 * floor(k / 8)) * vddv
  let x3 = (floor(k / 8) - 2 * floor(k / 16)) * vddv
  let x4 = (floor(k / 16) - 2 * floor(k / 32)) * vddv
  let x5 = floor(k / 32) * vddv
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
  echo "fig trip_$&k = $&trip"
  echo "fig cm_$&k = $&cmt"
  if k eq 32
    alter vd dc = $&trip
    op
    let cmp_ua = -i(vddc) * 1e6
    echo "fig cmp_ua = $&cmp_ua"
    alter vd dc = 0
  end
  let k = k + 1
end
.endc
.end
