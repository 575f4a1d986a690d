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
* comparator's second stage sits at its own balance and the Schmitt in its window, where Newton
* struggles at every point under mismatch; so each sweep runs twice, with TP and TN 20 mV apart one
* way and then the other, and d1 and d2 are the means of the two: the output conductance's part
* (tens of nS times 40 mV) cancels to first order.  Checked at tt against the two joined (one
* sweep per code, scratch run): the largest step 0.0753 against 0.0748 mV, within 1 %.  Holding the CM at VREF instead of the ~11 mV
* higher CM that the CM loop gives moves both currents of a side alike, which cancels in d1 and d2.  (One open-loop .dc sweep per code with the two joined was tried first: it took
* minutes a run; docs/failures/trim-bench-dc.md.)
* Writes d1.txt (vd, d1) and d2.txt (code, d2, code, c2: the DAC's net common-mode current out of
* TP and TN, which its pfet sources make zero by design, finding R1); prints "fig dac_ua" (the DAC
* block's supply current at code 32).  The plots are op-free: dc1 and dc2 the first pair of sweeps,
* dc3 and dc4 the second.
.include @HEADER@
.include @NETLIST@
vddc vddc 0 {vdd}
vddd vddd 0 {vdd}
vref vref 0 {vdd/2}
iibc vddc ibc 200n
xbc vddc 0 ibc vbnc vbpc bias
xrc vddc 0 vref vbnc nctlc pctlc repoc repoc replica_bias
xcc vddc 0 cinp cinn cout tpc tnc nctlc pctlc vref comparator
ccout cout 0 5f
vfp tpc vref 0.02
vfn tnc vref -0.02
vd d 0 0
ecp cinp vref d 0 0.5
ecn cinn vref d 0 -0.5
* the DAC on its own supply source (its current apart), VBN from the same bias
xdc vddd 0 vbnc t0 t1 t2 t3 t4 t5 tpd tnd trim_dac
vdp tpd vref 0.02
vdn tnd vref -0.02
vcode code 0 0
bt0 t0 0 v = {vdd} * (floor(v(code) + 0.25) - 2 * floor((v(code) + 0.25) / 2))
bt1 t1 0 v = {vdd} * (floor((v(code) + 0.25) / 2) - 2 * floor((v(code) + 0.25) / 4))
bt2 t2 0 v = {vdd} * (floor((v(code) + 0.25) / 4) - 2 * floor((v(code) + 0.25) / 8))
bt3 t3 0 v = {vdd} * (floor((v(code) + 0.25) / 8) - 2 * floor((v(code) + 0.25) / 16))
bt4 t4 0 v = {vdd} * (floor((v(code) + 0.25) / 16) - 2 * floor((v(code) + 0.25) / 32))
bt5 t5 0 v = {vdd} * (floor((v(code) + 0.25) / 32) - 2 * floor((v(code) + 0.25) / 64))
.control
set num_threads=1
dc vd -0.07 0.07 0.0005
let d1a = i(vfp) - i(vfn)
dc vcode 0 63 1
let d2a = i(vdp) - i(vdn)
let c2a = i(vdp) + i(vdn)
let dac_ua = -i(vddd)[32] * 1e6
echo "fig dac_ua = $&dac_ua"
alter vfp dc = -0.02
alter vfn dc = 0.02
alter vdp dc = -0.02
alter vdn dc = 0.02
dc vd -0.07 0.07 0.0005
let d1 = (i(vfp) - i(vfn) + dc1.d1a) / 2
wrdata d1.txt d1
dc vcode 0 63 1
let d2 = (i(vdp) - i(vdn) + dc2.d2a) / 2
let c2 = (i(vdp) + i(vdn) + dc2.c2a) / 2
wrdata d2.txt d2 c2
.endc
.end
