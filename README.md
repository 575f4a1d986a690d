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
@CIDATE@ (build/signoff/slicer/report.json). ss is ss_1v62_0c (ss, 1.62 V, 0 C, res and cap high),
ff is ff_1v98_70c (ff, 1.98 V, 70 C, res and cap low).

@RESULTS@

Rows still open, with their figures and reasons, are listed in signoff/pending, which CI prints.

## Commands

On a fresh machine (Debian with the kit in $PDK_ROOT, ngspice 45, Icarus 13 and `signoff`):

    make demo     # calibrate and slice the Manchester pattern at tt, print the chips, write
                  # build/demo/pattern.png (OUT against the input)
    make test     # the project's tests: pytest, the Icarus test of the logic, then
                  # `signoff run` on each configuration in signoff/ (what .ci/run calls)

`.ci/run` installs what they need (apt packages, a Python venv from requirements.txt), builds
everything from source with `make`, and runs `make test`.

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
