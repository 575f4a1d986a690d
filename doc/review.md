# gwaro-slicer: review table

One row for each finding of the design reviews ("gwaro-slicer: design review of the plan": the plan,
R1 to R15; the first circuit, R16 to R18; the core and model work before it started, R19 to R23):
what in the circuit handles it, the test or bench run that shows it, and the result. The comparator,
the replica bias and the trim DAC are drawn (layout/core.py) and every figure below comes from their
extracted netlists (capacitance only) with the other blocks as schematics, unless a row says
otherwise. **CI run** is `.ci/run` on a clean clone, that is `signoff run signoff/slicer.toml` and
`signoff run signoff/core.toml` (results in build/signoff/NAME/report.json); **sim** is
`signoff sim CONFIG BENCH --corner C`; **make X** is a target outside CI whose table is committed in
doc/. R17 (offset after the supply or temperature moves) and R20 (the model's agreement on three
thresholds) belong to the model and datasheet work and are not built yet.

| # | Handled by | Shown by | Result |
|---|---|---|---|
| R1 | The trim DAC is common-mode neutral: pfet sources put FS/2 into each of TP and TN; its units sit behind output cascodes, near a VGS above VSS like their diode (analog/gen_trim_dac.py); the comparator's first stage has its own CM loop (analog/comparator.sp) | trim bench: dac_cm0_na, dac_cm31_na, dac_cm32_na, dac_cm63_na; cal bench calibrates to mid codes | DAC net CM current at code 32 -1.92 nA (tt), -1.80 (ss), -2.01 (ff), -1.5 to -2.0 nA at codes 0, 31, 32, 63; -5.2 to +4.3 nA in the ten samples; calibrated code 31 at the corners, 26 to 39 in the samples: CI run |
| R2 | OTA GBW about 20 MHz in RUN (Cc 0.18 pF, gm1 24.6 uA/V); bandwidth measured from the detector's Thevenin source | ac bench f3db_khz (row bandwidth) and f3db_pin_khz; ota_loop RUN phase with the detector present | f3db_khz 120.0 / 108.2 / 132.8 kHz (tt/ss/ff), from the pins 1.00 / 0.87 / 1.06 MHz; RUN PM 73.3 / 75.7 / 72.6 deg: CI run |
| R3 | Signs fixed in the architecture, section 1, and followed in every block | cal bench fails if OUT does not rise on the up step (measure t_upstep, upstep_us); ac bench phase_deg | OUT rose on the up step in every cal run, 1.8 to 2.3 us after it; phase at 1 kHz -0.38 / -0.45 / -0.11 deg: CI run |
| R4 | nfet_01v8_lvt OTA input pair; pfet_01v8_lvt and nfet_01v8_lvt in the comparator's mid-rail stages; transmission gates for the input switches | sizing tables at ss 0 C (sizing/tables); every bench at ss_1v62_0c; make crossings at ss 1.62 V 70 C | every row met at ss_1v62_0c (CI run) and at ss_1v62_70c (make crossings, doc/crossings.md) |
| R5 | HOLD adds 6 pF per side of compensation in START; reset opens while HOLD is on, HOLD falls 2 cycles later (rtl/cal_fsm.sv); Rz 117 to 141 kOhm against 1/gm2 75 to 85 kOhm | ota_loop bench, START phase, every corner (row pm_ota) | START PM 90.5 / 100.5 / 76.8 deg (tt/ss/ff): CI run |
| R6 | HOLD adds compensation only: the first stage's currents are the same in START and RUN (analog/ota.sp) | trim bench cover_mv over ten seeds (row trim_cover) | cover_mv 1.38 to 2.02 mV over ten seeds: CI run |
| R7 | Reset switch and pseudo-resistors are PMOS with their wells on their own side's output (analog/cap_network.sp) | drift bench (benches/drift.sp): calibrates, stops the clock, holds the state at zero input for 1 s with gmin 1e-15, then measures the residual as cal does | see R22 |
| R8 | First stage degenerated (Rd = 2/gm): the step follows gm/(1+x), and the poly resistor's corner moves it the other way (analog/comparator.sp) | trim bench step_mv, the largest of 63 steps, every corner (row trim_step of both configurations) | step_mv 0.070 / 0.070 / 0.071 mV (tt/ss/ff), 0.065 to 0.078 mV in the ten samples (unit matching 1.3 %, target 0.09 mV); at the five crossings 0.065 to 0.077 mV (make crossings): CI run |
| R9 | Full scale 136 nA, 68 nA a side = 0.34 of the 200 nA node current (degenerated pair) | trim bench range_lo_mv, range_hi_mv and cover_mv (row trim_cover) | range +-2.14 mV (tt), +-2.14 (ss), +-2.17 (ff); cover 1.38 mV the worst of ten seeds: CI run |
| R10 | Input-short network: series transmission gates open, INP, INN and both outer plates joined at one node (analog/cap_network.sp) | cal_envelope bench against cal, with the ten samples at tt (make crossings) | a +-20 mV envelope through the calibration moves the residual by at most 0.005 mV in each of the ten samples at tt (doc/crossings.md: make crossings), against 0.1 mV |
| R11 | Every comparator stage starved from NCTL/PCTL; starved Schmitt before OUT; S2 and SCH at the rails away from the trip (R16) | idle bench at the calibrated zero and +-0.1 mV (row supply_current, worst of three); cmp_switch rest_ua | idd_ua 6.29 uA, the worst of the three inputs (tt); the comparator at both ramp ends 0.69 to 0.96 uA in the 30 samples (budget 1.2 uA): CI run |
| R12 | The idle bench calibrates through DONE with the logic gating its own clock (d_cosim) | idle bench done_us and idd_ua | the idle bench reaches DONE and measures with the clock gated: 6.29 uA: CI run |
| R13 | EN low holds reset, clears DONE, stops the clock; RST_N and EN released through a 2-flop synchroniser; controls from flops that reset to 1, 1, 1 (rtl/cal_fsm.sv) | rtl/tb_cal_fsm.sv (make rtl-test): release 1 ns either side of a clock edge, EN pulse in SEARCH, EN after DONE; the cocotb cases are not built | make rtl-test: 69 searches, 82001 checks, 0 failures; cocotb cases not built (pending: logic) |
| R14 | SETTLE 10 with the synchroniser counted inside; the DAC's zero between codes 31 and 32 | cal bench time_us (row cal_time); rtl/tb_cal_fsm.sv settle-window case | time_us 119.5 us at every corner and sample (CI run); the settle-window case passes (make rtl-test) |
| R15 | Trim steps from the comparator's and the DAC's currents in one slow transient, untrimmed offset from one chain transient a seed; 4 MOhm CMFB sense resistors with 150 fF bypass caps | CI wall time (closing note); cm_loop at ss_1v62_0c (row pm_cm) | CI wall time in the closing note of this work; pm_cm at ss_1v62_0c 72.3 deg: CI run |
| R16 | Stage 2 is a symmetric mirror-output stage (each side's diode load copied to S2, side A as the pull-down, side B through a pfet mirror as the pull-up), so S2 reaches both rails at the starved current; the Schmitt and the output inverter at longer L, which stops their leakage at ff 70 C (analog/comparator.sp) | cmp_switch (row comparator_switching, ten samples at each of three corners); make mismatch-corners (cal and pattern, ten samples at ss_1v62_0c, ff_1v98_70c, ff 1.62 V 70 C, ff 1.98 V 0 C) | comparator_switching met in all 30 runs: hyst_mv 0.031 to 0.076 mV (limit 10 mV at the comparator's input), S2 and SCH within 10 % of both rails on both ramps everywhere: CI run. make mismatch-corners (doc/mismatch-corners.md): all 40 samples calibrate (residual -0.075 to +0.002 mV, codes 25 to 39) and slice 16 of 16 chips; make crossings: comparator_switching met with its ten samples at the five crossings, hyst_mv at most 0.088 mV. The landed circuit at nominal ff_1v98_70c prints no hyst_mv (S2 tops out at 1.494 V, SCH bottoms at 0.445 V: sim on the schematic of the landed comparator) |
| R18 | Loop gain of the comparator's first-stage CM loop, broken at the CM sense pair's gates (ports CMSP, CMSN, tied to TP and TN at the level above) by double injection, with the real loads (benches/cmp_cm_loop.sp) | cmp_cm_loop (row comparator_cm_margin) | PM 78.9 / 79.9 / 77.7 deg (tt/ss/ff), crossover near 1 MHz: CI run |
| R19 | signoff/core.toml lists only the drawn cells; its decks include bias as a schematic themselves, and benches/trim.py includes the schematics of the leaves that signoff's netlist lacks (bias, ota, cap_network) and says so | `signoff run signoff/core.toml` measuring all four rows | DRC (KLayout and Magic) and LVS clean on the three cells; comparator_switching, comparator_cm_margin, replica_margin (72.2 to 74.0 deg) and trim_step (0.070 to 0.071 mV) measured and met on the extracted cells at every corner: CI run |
| R21 | cmp_switch prints hyst_mv only when S2, SCH and OUT cross below 10 % and above 90 % of VDD on both ramps and the comparator's current at both ramp ends is within 1.2 uA; hysteresis from a fine second ramp about the trips, so that lag does not pass for it; `as_printed = ["hyst_mv"]` | cmp_switch on the landed comparator at nominal ff_1v98_70c, and on the new one | the landed comparator prints no hyst_mv there (sim); the new one prints it in all 30 sample runs: CI run |
| R22 | The drift bench holds the calibrated state 1 s at zero input with `.options gmin=1e-15` in its deck; a run that does not converge there fails and is not rerun at the default | make drift (doc/drift.md): tt and ff_1v98_70c with nominal devices, and the ten samples at tt | every run converged at gmin 1e-15; drift at 1 s 0.0001 mV (tt) and -0.0002 mV (ff_1v98_70c), -0.0066 to +0.0131 mV in the ten samples, at 20 ms at most 0.0003 mV, over the last 0.2 s at most 0.0024 mV; residual after the hold -0.050 to +0.011 mV (make drift, doc/drift.md) |
| R23 | The nets between drawn cells keep estimates at the level above (analog/slicer_analog.sp): NCTL 4 fF, PCTL 5 fF, TP 12 fF and TN 13 fF from the runs of the core's floorplan (layout/floorplan.py, 0.1 fF/um of met3); the core benches carry the same; trim_dac's own Cw_tp/Cw_tn went, since extraction covers them | tests/test_floorplan.py compares the netlists' values with the floorplan of the built layout; replica_margin and comparator_cm_margin on the extracted cells | the test passes (make test); replica_margin and comparator_cm_margin met: CI run |
