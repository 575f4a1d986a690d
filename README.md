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
 Vs+ --300k||1p--INP--[input short]--Cin 3p--XP--+--[Cf 150f | pseudo-R | reset]--+-- OUTN --+
 Vs- --300k||1p--INN--[  switches ]--Cin 3p--XN--+--[Cf 150f | pseudo-R | reset]--+-- OUTP --+
                                                  [ OTA: 2-stage Miller, Rz,     ]          |
                                       VREF ----> [ resistive-sense CMFB, HOLD    ]          v
 IBIAS --[ bias ]--> OTA, CMFB, replica amp, DAC            [ comparator ]--[ Schmitt ]--> OUT
                                                 VREF -->  [ replica-bias ]  ^ trim currents
                                                            [ trim DAC ]<-----+-- trim[5:0]
 CLK, RST_N, EN --> [ cal_fsm ] --> cal_short, cal_reset, ota_hold, trim[5:0], DONE
                         ^------------- OUT (2-flop synchroniser)
```

## Results

Every figure below is from the **schematic** (no block is drawn yet; nothing is extracted), from
the run named in its column: **CI** is `signoff run signoff/slicer.toml` as `.ci/run` ran it on
2026-12-24 (clean clone, empty HOME, CI wall time 118 s on 8 cores) (build/signoff/slicer/report.json). ss is ss_1v62_0c (ss, 1.62 V, 0 C, res and cap high),
ff is ff_1v98_70c (ff, 1.98 V, 70 C, res and cap low).

| # | Row (specification) | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|---|
| 1 | Residual offset after calibration, input-referred | +-0.3 mV | -0.015 mV | -0.027 mV | +0.034 mV | cal |
| 1 | the same, ten fixed-seed mismatch samples at tt | +-0.3 mV | -0.089 to +0.007 mV | | | cal |
| 2 | Pattern at a 2 mV step, after calibration | 16 of 16 chips | 16 | 16 | 16 | pattern |
| 3 | Upper -3 dB frequency, from the detector's source | >= 100 kHz | 120.1 kHz | 108.3 kHz | 132.9 kHz | ac |
| 4 | Integrated input-referred noise, 100 Hz to 100 kHz (.noise) | <= 150 uV | 20.4 uV | 19.0 uV | 23.2 uV | noise |
| 5 | Supply current, clock stopped (tt, 1.8 V) | <= 12 uA | 6.36 uA | | | idle |
| 10 | Stretch: supply current | <= 8 uA | 6.36 uA (met) | | | idle |
| 6 | Calibration from EN, after a supply ramp | <= 150 us | 119.5 us | 119.5 us | 119.5 us | cal |
| 7 | Phase margin, OTA (worse of START and RUN) | >= 55 deg | 73.9 | 76.3 | 73.2 | ota_loop |
| 7 | Phase margin, OTA common-mode loop | >= 55 deg | 69.7 | 72.7 | 66.5 | cm_loop |
| 7 | Phase margin, replica-bias loop | >= 55 deg | 75.6 | 76.1 | 74.5 | replica_loop |
| | Self-biased loops settled after the supply ramp | <= 40 us | 22.3 us | 18.0 us | 25.6 us | startup |
| | Trim step, largest of 63, input-referred | <= 0.1 mV | 0.076 mV | 0.075 mV | 0.077 mV | trim |
| | Trim range beyond the untrimmed offset, ten samples at tt | >= 0 mV | 1.81 to 2.39 mV | | | trim |
| 8 | Model residual offset against the transistors | <= 0.1 mV | no bench yet (model not built) | | | model |
| 9 | Stretch: bit error rate at 1 mV (model) | <= 1e-3 | no bench yet | | | model |
| | Logic: cocotb bench, slack, routing | 0 failures, >= 0 ns, 0 | no bench yet (the Icarus test passes) | | | logic, flow |

Information from the same runs: stage gain 19.71 (tt), 19.75 (ss), 19.61 (ff) with its phase at
1 kHz -0.4 deg (the chain's sign, design review R3); -3 dB frequency from the pins 1.0 MHz (tt); noise
with the detector's 300 kOhm made noisy 37.8 uV (tt); OTA current 4.03 uA and GBW in RUN 20.5 MHz
(tt, 18.7 MHz ss); replica output within 1.1 mV of VREF at every corner; calibrated code 31 at each
corner (mismatch samples: 24 to 35); trim range about +-2.35 mV at each corner, the step in the mismatch
samples 0.074 to 0.094 mV (unit mismatch, about 3 % a unit); hysteresis seen on the cal bench's slow
ramps 0.23 to 0.33 mV (chain lag on the ramp included). The noise figure is the small-signal noise of
the RUN state from .noise; ngspice's devices are silent in transient, so the noise of the clocked
calibration is not simulated. With no carrier present OUT toggles on noise: the toggle rate is not
estimated yet (datasheet, pending). A +-20 mV envelope present through the calibration moves the
residual by 0.005, 0.003 and 0.046 mV (tt, ss, ff; bench cal_envelope against cal, design review R10;
`signoff sim` runs: `signoff run` runs no bench that no row reads).
The OTA, CM and replica loop benches carry the comparator itself as the stage's load.

![OUT against the input envelope at tt](docs/pattern_tt.png)

docs/pattern_tt.png: the pattern bench at tt (schematic), made by `make demo` (benches/plot_pattern.py
from `signoff sim signoff/slicer.toml pattern --corner tt`): calibration to 140 us, then the 16 chips,
each window shaded green where OUT holds the right level.

Rows still open, with their figures and reasons, are listed in signoff/pending, which CI prints.

## Commands

On a fresh machine (Debian with the kit in $PDK_ROOT, ngspice 45, Icarus 13 and `signoff`):

    make demo     # calibrate and slice the Manchester pattern at tt, print the chips, write
                  # build/demo/pattern.png (OUT against the input)
    make test     # the project's tests: pytest, the Icarus test of the logic, then
                  # `signoff run` on each configuration in signoff/ (what .ci/run calls)

Both make their own set-up: the Python packages that the project imports (requirements.txt) go into
a venv in build/venv on first use. `.ci/run` adds the apt packages (after `apt-get update`), builds
everything from source with `make all`, prints signoff/pending and runs `make test`. Also:
`make rtl-test` (the Icarus test of the logic alone), `make regenerate` (the generated netlist and
pattern source), `make sizing` (the gm/ID and delay tables, a few minutes).

The project needs **`signoff`**, its sign-off command (`signoff help`): it runs the benches at the
three corners and ten fixed-seed mismatch samples and judges every row. Only its last line
**SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that failed stands in
signoff/pending.

## Layout of the repository

    analog/   leaf blocks (bias, ota, cap_network, comparator, replica_bias, trim_dac; trim_dac.sp is
              typed out by gen_trim_dac.py) and the levels above (gain_stage, slicer_analog)
    benches/  plain ngspice decks, one a bench, and the measurements written in Python
              (chips.py, margin.py, trim.py, plot_pattern.py)
    rtl/      cal_fsm.sv, its d_cosim wrapper and its Icarus test
    sizing/   gm/ID and delay-table generators, the tables, and their reader
    signoff/  slicer.toml (benches, cells), the locked limits copy, pending
    tests/    unit tests of the project's own code; tests/cases holds inputs written here
    docs/     review.md (findings R1 to R15), failures/ (one note per design failure met)

Ports added to the architecture's list, each explained in its block: the OTA's CMSP/CMSN (the CMFB
sense resistors' far ends, so that the loop benches open the CM loop), the comparator's VREF (its
first stage's CM loop), and the replica bias's REPO/AIN (the loop's break point at a gate).
