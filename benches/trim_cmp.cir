trim, part 1: the comparator's first-stage current and the DAC's current at each code (.dc)
* Deck template of the trim bench (benches/trim.py fills @HEADER@ and @NETLIST@: the corner's models,
* temperature, supply and seed, and the leaf cells).  The comparator and the trim DAC, with the
* replica bias and bias that feed them as in slicer_analog, each with its injection nodes TP and TN
* held at VREF by the bench's sources, which read the currents:
*   d1(vd)   = I(out of the comparator's TP) - I(out of its TN), the comparator's inputs at
*              VREF +- vd/2, vd swept over +-70 mV in 0.5 mV steps (linear interpolation between
*              points is within 0.1 % of a step: d1 is the degenerated pair's smooth curve);
*   d2(code) = I(out of the DAC's TP) - I(out of its TN), the code swept 0 to 63 (ideal logic levels
*              on the trim pins, as the logic's pins give).
* In slicer_analog the two share TP and TN, and the comparator trips where V(TP) = V(TN): there
* d1(vd) + d2(code) = 0 (the common-mode part is the first stage's CM loop's, finding R1), so
* benches/trim.py finds each code's trip by inverting d1.  With TP and TN held exactly equal the
* comparator's second stage sits at its own balance and the Schmitt in its window; so TP and TN are
* held 20 mV apart one way in a first pass and the other way in a second, and d1 and d2 are the
* means of the two passes: the output conductance's part (tens of nS times 40 mV) cancels to first
* order.  Checked at tt against the two joined (one .dc sweep per code, scratch run): the largest
* step 0.0753 against 0.0748 mV, within 1 %.  Holding the CM at VREF instead of the ~11 mV higher CM
* of the CM loop moves both currents of a side alike, which cancels in d1 and d2.
* The sweeps are one slow transient (quasi-static: TP and TN do not move, and the inputs' gate
* charge at 0.4 mV/us is under 1 pA against a 2 nA unit): pass 1 (TP 20 mV above TN) from 0 to 395 us,
* vd held at -70 mV to 5 us, then ramped to +70 mV at 395 us, while the code steps 0..63 every 6 us
* from 5 us; pass 2 (TN above TP) from 395 us, vd held to 400 us, then ramped back to -70 mV at
* 790 us, the code again 0..63 from 400 us. Each code holds 6 us: the DAC's cascode sources (TPS,
* TNS) settle on the current of their side, 2 nA at the ends of the range.  (.dc sweeps were tried first: under signoff's start-up file,
* ngbehavior=hsa, every point needed gmin stepping and a run took many minutes;
* doc/failures/trim-bench-dc.md.)
* Writes trim_cmp.txt (wrdata: time vd, time d1, time d2, time c2, c2 the DAC's net common-mode
* current out of TP and TN, which its pfet sources make zero by design, finding R1) and prints
* "fig dac_ua" (the DAC block's mean supply current).
.include @HEADER@
.include @NETLIST@
vddc vddc 0 {vdd}
vddd vddd 0 {vdd}
vref vref 0 {vdd/2}
iibc vddc ibc 200n
xbc vddc 0 ibc vbnc vbpc bias
xrc vddc 0 vref vbnc nctlc pctlc repoc repoc replica_bias
xcc vddc 0 cinp cinn cout tpc tnc nctlc pctlc vref tpc tnc comparator
ccout cout 0 5f
vfp tpc vref pwl(0 0.02 395u 0.02 395.01u -0.02)
vfn tnc vref pwl(0 -0.02 395u -0.02 395.01u 0.02)
vd d 0 pwl(0 -0.07 5u -0.07 395u 0.07 400u 0.07 790u -0.07)
ecp cinp vref d 0 0.5
ecn cinn vref d 0 -0.5
* the DAC on its own supply source (its current apart), VBN from the same bias
xdc vddd 0 vbnc t0 t1 t2 t3 t4 t5 tpd tnd trim_dac
vdp tpd vref pwl(0 0.02 395u 0.02 395.01u -0.02)
vdn tnd vref pwl(0 -0.02 395u -0.02 395.01u 0.02)
* the code: 0 to 63, one every 6 us from 5 us (pass 1) and from 400 us (pass 2); the bits are ideal
* logic levels (as the logic's pins give) with 10 ns edges
bcode code 0 v = min(63, floor(max(time - (time < 397.5e-6 ? 5e-6 : 400e-6), 0) / 6e-6))
bt0 t0 0 v = {vdd} * (floor(v(code) + 0.25) - 2 * floor((v(code) + 0.25) / 2))
bt1 t1 0 v = {vdd} * (floor((v(code) + 0.25) / 2) - 2 * floor((v(code) + 0.25) / 4))
bt2 t2 0 v = {vdd} * (floor((v(code) + 0.25) / 4) - 2 * floor((v(code) + 0.25) / 8))
bt3 t3 0 v = {vdd} * (floor((v(code) + 0.25) / 8) - 2 * floor((v(code) + 0.25) / 16))
bt4 t4 0 v = {vdd} * (floor((v(code) + 0.25) / 16) - 2 * floor((v(code) + 0.25) / 32))
bt5 t5 0 v = {vdd} * (floor((v(code) + 0.25) / 32) - 2 * floor((v(code) + 0.25) / 64))
.control
set num_threads=1
tran 20n 790u 0 50n
let d1 = i(vfp) - i(vfn)
let d2 = i(vdp) - i(vdn)
let c2 = i(vdp) + i(vdn)
let vdv = v(d)
wrdata trim_cmp.txt vdv d1 d2 c2
meas tran idac avg i(vddd) from=5u to=790u
let dac_ua = -idac * 1e6
echo "fig dac_ua = $&dac_ua"
.endc
.end
