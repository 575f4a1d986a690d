# gwaro-slicer

The baseband slicer of an always-on wake-up receiver on a SKY130 ECG patch chip, at transistor level
on the sky130A kit. It amplifies the envelope detector's differential output 20 times with a
capacitive-feedback stage, slices it with a fully differential inverter-based comparator whose
threshold a replica-bias loop holds at VREF, and cancels its own offset at every power-up with a
6-bit successive-approximation search on a current trim DAC; then its logic stops its own clock.
Within 12 uA, 1.62 to 1.98 V, 0 to 70 C. The limits are those of the project's specification and
stand in the locked file signoff/slicer.limits.toml (an exact copy, never edited).

```
 detector (bench)         cal_short            cal_reset, ota_hold
 Vs+ --300k-----INP*-[input short]--Cin 3p--XP--+--[Cf 150f | pseudo-R | reset]--+-- OUTN --+
 Vs- --300k-----INN*-[  switches ]--Cin 3p--XN--+--[Cf 150f | pseudo-R | reset]--+-- OUTP --+
                                                  [ OTA: 2-stage Miller, Rz,     ]          |
                                       VREF ----> [ resistive-sense CMFB, HOLD    ]          v
 IBIAS --[ bias ]--> OTA, CMFB, replica amp, DAC            [ comparator ]--[ Schmitt ]--> OUT
                                                 VREF -->  [ replica-bias ]  ^ trim currents
                                                            [ trim DAC ]<-----+-- trim[5:0]
 CLK, RST_N, EN --> [ cal_fsm ] --> cal_short, cal_reset, ota_hold, trim[5:0], DONE
                         ^------------- OUT (2-flop synchroniser)

 * 1 pF from INP and from INN to VSS: the detector's own capacitance
```

## Results

The comparator, the replica bias and the trim DAC are drawn by layout/core.py (DRC clean in KLayout
and Magic, LVS clean in netgen, in the core configuration). Every figure below is from their
**extracted** netlists (capacitance only) with the other blocks (bias, OTA, capacitor network) as
**schematics**, from the run named: **CI** is `.ci/run` on a clean clone with an empty HOME, which
runs `signoff run signoff/slicer.toml` and `signoff run signoff/core.toml`
(build/signoff/NAME/report.json). Rows 8 and 9 come from the Python model, and the logic's rows from
its RTL (cocotb and Icarus) and the stock flow. ss is ss_1v62_0c (ss, 1.62 V, 0 C, res and cap high), ff is
ff_1v98_70c (ff, 1.98 V, 70 C, res and cap low).

| # | Row (specification) | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|---|
| 1 | Residual offset after calibration, input-referred | +-0.3 mV | -0.059 mV | -0.057 mV | -0.062 mV | cal |
| 1 | the same, ten fixed-seed mismatch samples at tt | +-0.3 mV | -0.088 to -0.019 mV | | | cal |
| 2 | Pattern at a 2 mV step, after calibration (extracted core) | 16 of 16 chips | 16 | 16 | 16 | pattern |
| 3 | Upper -3 dB frequency, from the detector's source | >= 100 kHz | 121.7 kHz | 109.1 kHz | 136.9 kHz | ac |
| 4 | Integrated input-referred noise, 100 Hz to 100 kHz (.noise) | <= 150 uV | 18.3 uV | 17.1 uV | 20.7 uV | noise |
| 5 | Supply current, clock stopped (tt, 1.8 V) | <= 12 uA | 6.72 uA | | | idle |
| 10 | Stretch: supply current | <= 8 uA | 6.72 uA (met) | | | idle |
| 6 | Calibration from EN, after a supply ramp | <= 150 us | 119.5 us | 119.5 us | 119.5 us | cal |
| 7 | Phase margin, OTA (worse of START and RUN) | >= 55 deg | 71.6 | 74.1 | 73.5 | ota_loop |
| 7 | Phase margin, OTA common-mode loop | >= 55 deg | 83.9 | 89.1 | 77.9 | cm_loop |
| 7 | Phase margin, replica-bias loop | >= 55 deg | 73.5 | 74.0 | 72.2 | replica_loop |
| | Self-biased loops settled after the supply ramp | <= 40 us | 12.6 us | 15.9 us | 17.5 us | startup |
| | Trim step, largest of 63, input-referred | <= 0.1 mV | 0.072 mV | 0.072 mV | 0.075 mV | trim |
| | Trim range beyond the untrimmed offset, ten samples at tt | >= 0 mV | 1.43 to 2.18 mV | | | trim |
| | Comparator hysteresis at its input, ten samples at each corner (core) | <= 10 mV | 0.031 to 0.046 mV | 0.034 to 0.043 mV | 0.032 to 0.076 mV | cmp_switch |
| | Phase margin, comparator's first-stage CM loop (core) | >= 55 deg | 78.9 | 79.9 | 77.7 | cmp_cm_loop |
| 8 | Model against the transistors, worst of three input-referred thresholds (model) | <= 0.1 mV | 0.030 mV | 0.035 mV | 0.032 mV | model |
| 9 | Stretch: bit error rate at a 1 mV step (model) | <= 1e-3 | 9.0e-20 (met) | | | model |
| | Logic: failures in the cocotb bench against the model and the Icarus reset test | 0 | 0 | | | logic |
| | Logic: worst setup or hold slack, slow and fast, 5 % derate (stock flow) | >= 0 ns | 0.157 ns | | | flow |
| | Logic: routing, antenna and DRC violations (stock flow) | 0 | 0 | | | flow |

Information from the same runs: stage gain at 1 kHz 19.53 (tt), 19.64 (ss), 19.08 (ff), its phase
there +3.4 to +8.6 deg (positive: the chain's sign, design review R3, with the lead of the high-pass
near 100 Hz); -3 dB frequency from the pins 1.06 MHz (tt); noise with the detector's 300 kOhm made
noisy 36.7 uV (tt); OTA current 4.42 uA (tt); replica output within 1.1 mV of VREF at every corner;
calibrated code 31 at each corner (mismatch samples: 24 to 40); trim range about +-2.2 mV at each
corner, the step in the mismatch samples 0.067 to 0.080 mV; the comparator at both ends of
cmp_switch's ramp 0.69 to 0.96 uA in the 30 samples, and it resolves 1 LSB in 2.1 to 3.0 us there;
hysteresis seen on the cal bench's slow ramps 0.28 to 0.38 mV (chain lag on the ramp included); OUT
rises 1.8 to 2.5 us after the cal bench's 2 mV up step. The noise figure is the small-signal noise of
the RUN state from .noise; ngspice's devices are silent in transient, so the noise of the clocked
calibration is not simulated. With no carrier present OUT toggles on noise, about 4.9e4 times a
second at tt in the model (the comparator's hysteresis is about 2 uV referred to the input against
17 uV rms of noise). The OTA, CM and replica loop benches carry the comparator itself as the stage's
load.

Outside CI, with their tables committed: `make mismatch-corners` (cal and pattern with the ten
samples at the fast and slow corners, doc/mismatch-corners.md), `make crossings` (each block's
shortest bench at five crossings of the specification's ranges, and the envelope case of design
review R10 with ten samples, doc/crossings.md), `make drift` (the calibrated state held 1 s with
gmin 1e-15, design review R7, doc/drift.md) and `make relaxed` (the calibrated state against the
state that RUN relaxes to, thirty samples at ss_1v62_0c and tt, design review R39, doc/relaxed.md).
On the extracted core all 40 samples of mismatch-corners calibrate (residual -0.106 to -0.006 mV)
and slice 16 of 16 chips; every row of the 55 crossing runs is met; all 60 relaxed samples hold
their residual within 0.074 mV of zero once RUN has relaxed; the drift over the 1 s hold is at most
0.006 mV. The envelope case fails: with a +-20 mV envelope through the calibration no sample gives
a residual on the ramps just after it, since the stage stores part of the envelope while the
pseudo-resistors' calibration boost relaxes, about 6.5 mV input-referred, decaying with about 1.5 ms
(signoff/pending, envelope_cal). `make cal-shift` (doc/cal_shift.md) measures the residual after
calibration when VDD moves to 1.62 and 1.98 V and at 0 and 70 C with the code held: in the ten
samples it stays within -0.154 to -0.026 mV.

## Using the IP

EN must rise only after VDD is within 1.62 to 1.98 V and settled: the search stores the offset at the
supply it runs at, so a calibration during a slow supply ramp (EN tied to VDD through an RC) leaves
a residual that moves once VDD settles (design review R17). With THR[3:0] = 0 the IP decides the sign
of its input against the calibrated zero, as the specification asks.

An envelope detector gives a unipolar envelope (0 with the carrier off, V with it on). THR[3:0] then
sets the decision level between the two: after the search the logic adds THR trim codes (about
0.07 mV each at the input) to the calibrated code and holds the sum at code 63, with THR_SAT high
when it does. THR = 14 puts the level near 1 mV, the OOK setting for a 2 mV on-level. THR is sampled
on CLK and applied, without a new search, once two successive samples agree, so CLK must run for a
THR change to be seen. With no carrier and THR = 0 OUT toggles on the chain's own noise; at the OOK
setting it stays quiet.

A strong burst (a transmitter nearby) rails the stage. Weak-inversion pseudo-resistors across each Cf
give the feedback's DC path about 1e10 Ohm near zero bias (tau 0.92 to 2.23 ms over corners and
ten samples each, row recovery_tau in .ci/run, extracted core) and conduct exponentially for large errors, so after a +-200 mV burst the 2 mV pattern
slices again within a few ms. The same tau is a high-pass near 100 Hz: an OOK packet's baseline moves
toward its mean, by a small part of the on-level over the specification's 16 chips.

## Documents

- doc/datasheet.md: the datasheet (pins, operating conditions, results with the netlist and run of
  each figure, the offset before and after calibration, the model, curves and design notes), made
  by `make datasheet` from a sign-off run, the runs of `make cal-shift` and the model.
- doc/design_review.rst: the design review's table, one row a finding (R1 to R39) with its failing
  case, severity, fix and the test or run that covers it.
- doc/failures/: one short note for each design failure met, with its cause and fix.
- doc/mismatch-corners.md, doc/crossings.md, doc/drift.md, doc/cal_shift.md, doc/relaxed.md: the
  tables of the runs outside CI.
- flow/README.md: the stock OpenROAD flow on the logic, and how its clock gate is mapped.

![OUT against the input envelope at tt](doc/pattern_tt.png)

doc/pattern_tt.png: the pattern bench at tt (extracted core), plotted by benches/plot_pattern.py
from `signoff sim signoff/slicer.toml pattern --corner tt` (make demo writes the same plot to
build/demo): calibration to 140 us, then the 16 chips, each window shaded green where OUT holds the
right level.

![The drawn core](doc/layout_core.png)

doc/layout_core.png: the core's floorplan (layout/floorplan.py, made by `make layout-png`), the
comparator at the lower left, the replica bias above it and the trim DAC to the right, with the runs
between them whose lengths size the wire estimates of analog/slicer_analog.sp. Each cell alone:
doc/layout_comparator.png, doc/layout_replica_bias.png, doc/layout_trim_dac.png.

| Cell | Size | Matched groups |
|---|---|---|
| comparator | 77.9 x 85.0 um | stage-1 inputs and tails ABBA with dummies; the two 560 um degeneration resistors as 10 legs each, interleaved, with dummy legs; stage-2 pair ABBA and its loads interdigitated; CM sense pair between its reference devices |
| replica_bias | 1708 um2 | its copy of stage 1 in the comparator's fingers and orientation |
| trim_dac | 189.8 x 147.0 um | the 63 units and their 63-unit diode in one common-centroid array, each bit symmetric about the centre, in a ring of dummies; output cascodes between dummies |

Rows still open, with their figures and reasons, are listed in signoff/pending, which CI prints.

## Commands

On a fresh machine (Debian with the kit in $PDK_ROOT, ngspice 45, Icarus 13, Magic, netgen, KLayout
and `signoff`):

    make demo     # calibrate and slice the Manchester pattern at tt, print the chips, write
                  # build/demo/pattern.png (OUT against the input)
    make test     # the project's tests: pytest, the Icarus test of the logic, then
                  # `signoff run` on each configuration in signoff/ (what .ci/run calls)

Both make their own set-up: the Python packages that the project imports (requirements.txt) go into
a venv in build/venv on first use, and `make all` draws the core into build/layout (GDS, never
committed). `.ci/run` adds the apt packages (after `apt-get update`), builds everything from source
with `make all`, prints signoff/pending and runs `make test`. Also: `make layout` (the core's GDS
and its floorplan), `make layout-png` (the layout PNGs in doc/), `make rtl-test` (the Icarus test of
the logic alone), `make regenerate` (the generated netlist and pattern source), `make sizing` (the
gm/ID and delay tables, a few minutes), and the runs outside CI `make mismatch-corners`,
`make crossings`, `make drift`, `make cal-shift` and `make relaxed` (each some minutes on JOBS=4
cores; each writes its table in doc/). `make logic-test` runs the cocotb bench alone, `make flow` the stock OpenROAD
flow into build/flow, `make model-params` refits model/params/tt.json (which the logic's bench
reads) and `make datasheet` remakes doc/datasheet.md and its PNGs after `make signoff` and
`make cal-shift`.

The project needs **`signoff`**, its sign-off command (`signoff help`): it runs the benches at the
three corners and ten fixed-seed mismatch samples, checks the drawn cells (DRC, LVS, extraction)
and judges every row. Only its last line **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that
everything that failed stands in signoff/pending. Run it as `make signoff` (every configuration in
signoff/, after `make all`). `signoff run signoff/slicer.toml` from a plain shell also works once
`make all` has made build/venv, since each command bench and post script names
build/venv/bin/python3 itself (design review R30).

## Layout of the repository

    analog/   leaf blocks (bias, ota, cap_network, comparator, replica_bias, trim_dac; trim_dac.sp is
              typed out by gen_trim_dac.py) and the levels above (gain_stage, slicer_analog)
    layout/   core.py draws the comparator, replica_bias and trim_dac (gdstk, devices from Magic's
              sky130 generators through kit.py); floorplan.py places them for the wire estimates
    benches/  plain ngspice decks, one a bench, and the measurements and tables written in Python
              (chips.py, margin.py, trim.py, model.py, cal_shift.py, logic.py, flow.py, plot_pattern.py
              and the table scripts); crossings/ holds the configurations of make crossings
    rtl/      cal_fsm.sv, its d_cosim wrapper and its Icarus test (tests/logic holds the cocotb bench)
    sizing/   gm/ID and delay-table generators, the tables, and their reader
    signoff/  slicer.toml (whole chain, kind models), core.toml (the drawn core, kind analog), the
              locked limits copies, pending
    tests/    unit tests of the project's own code; tests/cases holds inputs written here,
              tests/faults the planted faults
    model/    the Python model (parameters, chain fit, comparator, search, bit errors, spread,
              crossings), its plots and the datasheet's generator; params/tt.json is generated
    flow/     the stock OpenROAD flow on rtl/cal_fsm.sv (config, constraints, run.sh)
    doc/      datasheet.md, design_review.rst, design_notes.md (the datasheet's design notes),
              failures/, the tables of the runs outside CI, the PNGs

Ports added to the architecture's list, each explained in its block: the OTA's CMSP/CMSN (the CMFB
sense resistors' far ends, so that the loop benches open the CM loop), the comparator's VREF (its
first stage's CM loop) and CMSP/CMSN (the gates of that loop's sense pair, tied to TP and TN at the
level above, so that cmp_cm_loop opens the loop), and the replica bias's REPO/AIN (the loop's break
point at a gate).
