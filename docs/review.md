# gwaro-slicer: review table

One row for each finding of the design review held on the plan ("gwaro-slicer: design review of the
plan", findings R1 to R15): what in the circuit handles it, the test or bench run that shows it, and
the result. Figures are from the schematic (no block is drawn yet) and name their run:
**CI run** is `signoff run signoff/slicer.toml` as `.ci/run` makes it (results in
build/signoff/slicer/report.json); **sim** is `signoff sim signoff/slicer.toml BENCH --corner C`.
A finding whose part is not built says so.

| # | Handled by | Shown by | Result |
|---|---|---|---|
| R1 | The trim DAC is common-mode neutral: pfet sources put FS/2 into each of TP and TN (analog/trim_dac.sp); the comparator's first stage has its own CM loop on top of the replica (analog/comparator.sp) | trim bench: dac_cm0_na, dac_cm31_na, dac_cm32_na, dac_cm63_na (the DAC's net CM current at codes 0, 31, 32, 63); cal bench calibrates to mid codes | DAC net CM current -11.4 nA (tt), -8.0 (ss), -13.9 (ff), the same at codes 0, 31, 32, 63 within 0.1 nA (tt), taken up by the first stage's CM loop; calibrated codes 31 (corners) and 24 to 35 (samples): CI run |
| R2 | OTA GBW about 20 MHz in RUN (Cc 0.18 pF, gm1 24.6 uA/V); bandwidth measured from the detector's Thevenin source | ac bench f3db_khz (row bandwidth) and f3db_pin_khz; ota_loop RUN phase with the detector present | f3db_khz 120.1 / 108.3 / 132.9 kHz (tt/ss/ff), from the pins 1.0 / 0.87 / 1.06 MHz; RUN PM 73.9 / 76.3 / 73.2 deg: CI run |
| R3 | Signs fixed in the architecture, section 1, and followed in every block's header | cal bench fails if OUT does not rise on the up step (measure t_upstep, upstep_us); ac bench phase_deg | every cal run saw OUT rise on the up step (upstep_us); phase at 1 kHz -0.38 / -0.45 / -0.11 deg: CI run |
| R4 | nfet_01v8_lvt OTA input pair; pfet_01v8_lvt and nfet_01v8_lvt in the comparator's mid-rail stages; transmission gates for the input switches; headroom lines for ss_1v62_0c in every block | sizing tables at ss 0 C (sizing/tables); every bench at ss_1v62_0c (CI run) | every bench met at ss_1v62_0c: CI run |
| R5 | HOLD adds 6 pF per side of compensation in START; reset opens while HOLD is on, HOLD falls 2 cycles later (rtl/cal_fsm.sv); Rz 117 to 141 kOhm against 1/gm2 75 to 85 kOhm | ota_loop bench, START phase, every corner (row pm_ota) | START PM 90.6 / 100.7 / 76.9 deg (tt/ss/ff): CI run |
| R6 | HOLD adds compensation only: the first stage's currents are the same in START and RUN (analog/ota.sp) | trim bench cover_mv over ten seeds (row trim_cover) | cover_mv 1.81 to 2.39 mV over ten seeds: CI run |
| R7 | Reset switch and pseudo-resistors are PMOS with their wells on their own side's output (analog/cap_network.sp) | cal bench drift_mv: not built (the RUN .op with gmin 1e-15 is not in the bench yet) | not shown yet: pending item `drift` |
| R8 | First stage degenerated (Rd = 2/gm): the step follows gm/(1+x), and the poly resistor's corner moves it the other way (analog/comparator.sp) | trim bench step_mv, the largest of 63 steps, every corner (row trim_step) | step_mv 0.076 / 0.075 / 0.077 mV (tt/ss/ff, all <= 0.09); mismatch samples up to 0.094 mV (unit mismatch): CI run |
| R9 | Full scale 133 nA, 67 nA a side = 0.33 of the 200 nA node current (degenerated pair) | trim bench range_lo_mv, range_hi_mv and cover_mv (row trim_cover) | range +-2.35 mV (tt), +-2.33 (ss), +-2.39 (ff); cover 1.81 mV worst of ten seeds: CI run |
| R10 | Input-short network: series transmission gates open, INP, INN and both outer plates joined at one node (analog/cap_network.sp) | cal_envelope bench: the cal bench with a +-20 mV, 12.5 kHz envelope present through the calibration; its residual_mv against the cal bench's at the same corner | residual -0.020 / -0.029 / -0.012 mV with the envelope against -0.015 / -0.027 / +0.034 mV without (tt/ss/ff): shifts 0.005, 0.003 and 0.046 mV, within 0.1 mV (sim runs of both benches, nominal devices; not run with mismatch samples) |
| R11 | Every comparator stage starved from NCTL/PCTL; starved Schmitt before OUT | idle bench at the calibrated zero and +-0.1 mV (row supply_current, worst of three) | idd_ua 6.36 uA, the worst of the three inputs (tt): CI run |
| R12 | The idle bench calibrates through DONE with the logic gating its own clock (d_cosim) | idle bench done_us and idd_ua | idle bench reaches DONE and measures with the clock gated: 6.36 uA: CI run |
| R13 | EN low holds reset, clears DONE, stops the clock; RST_N and EN released through a 2-flop synchroniser; controls from flops that reset to 1, 1, 1 (rtl/cal_fsm.sv) | rtl/tb_cal_fsm.sv (make rtl-test): release 1 ns either side of a clock edge, EN pulse in SEARCH, EN after DONE; the cocotb cases are not built | make rtl-test: 69 searches, 82001 checks, 0 failures; cocotb cases not built (pending: logic) |
| R14 | SETTLE 10 with the synchroniser counted inside; the DAC's zero between codes 31 and 32 | cal bench time_us (row cal_time); rtl/tb_cal_fsm.sv settle-window case (cmp 7.99 us late kept, 8.01 us lost) | time_us 119.5 us at every corner (CI run); the settle-window case passes (make rtl-test) |
| R15 | Trim steps by .dc on comparator and DAC, untrimmed offset from one chain transient a seed; 4 MOhm CMFB sense resistors with 150 fF bypass caps | CI wall time (closing note of issue 2); cm_loop at ss_1v62_0c (row pm_cm) | CI wall time 118 s on 8 cores for the whole of .ci/run (the signoff run about 1.5 min); pm_cm at ss_1v62_0c 72.7 deg: CI run |
