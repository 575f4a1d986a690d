Design review
=============

One row for each finding of the design reviews: the plan (R1 to R15), the first circuit (R16 to R18),
the core and model work before it started (R19 to R23), the later work (R24 to R38, the slicer in
the field; R25 to R29 and R35 belong to the gain pins and the envelope detector, not built yet) and
a run of mismatch samples on the chain (R39). Severity is **high** where a row of the
specification fails or the function is lost, **medium** where a figure loses its margin or a check
could pass a faulty design, and **low** where only cost or run time is at stake. Runs: **CI** is
``.ci/run`` on a clean clone (``signoff run`` on signoff/slicer.toml and signoff/core.toml), with the
comparator, replica bias and trim DAC extracted and the other blocks as schematics; **make X** is a
target outside CI whose table is committed in doc/. Corners: ss is ss_1v62_0c, ff is ff_1v98_70c.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - R1
     - A current-steering trim DAC sinks its full scale from the comparator's first stage, which the
       replica never sees: both trips sit about 25 mV from VREF, OUT sticks and the search runs to 0
       or 63.
     - high
     - The DAC is common-mode neutral: pfet sources put half the full scale into each of TP and TN,
       and the comparator's first stage has its own common-mode loop.
     - trim bench dac_cm0_na to dac_cm63_na: -1.5 to -2.0 nA at the corners, -5.2 to +4.3 nA in the
       ten samples; calibrated code 31 at each corner, 26 to 39 in the samples (CI).
   * - R2
     - Bandwidth measured from the pins hides the detector's pole (300 kOhm into Cin + Cdet, 133 kHz);
       from the source a 3.5 MHz GBW gives 73 to 82 kHz at the three corners.
     - high
     - Row measured from the Thevenin source; OTA GBW about 20 MHz in RUN (Cc 0.18 pF).
     - ac bench f3db_khz 120.0, 108.2, 132.8 kHz (tt, ss, ff); ota_loop RUN phase margin 73.3,
       75.7, 72.6 deg (CI). Planted fault miller_cap_decade (Cc ten times too large) fails the
       bandwidth row (CI, faults group).
   * - R3
     - The chain's sign was fixed nowhere. A wrong pairing still calibrates and passes ac, noise and
       trim, and shows only as 0 of 16 chips.
     - high
     - Signs fixed in the architecture, section 1, and followed in every block.
     - cal bench fails when OUT does not rise on the up step (OUT rose 1.8 to 2.3 us after it in every
       run); ac phase at 1 kHz -0.38, -0.45, -0.11 deg (CI).
   * - R4
     - At ss_1v62_0c mid-rail is 0.81 V while pfet_01v8 has about 1.05 V of threshold: a PMOS input
       pair leaves its tail in triode and mid-rail NMOS switches reach megohms.
     - high
     - nfet_01v8_lvt OTA input pair, lvt devices in the comparator's mid-rail stages, transmission
       gates for the input switches; a headroom line for each mid-rail device at ss_1v62_0c.
     - Every row met at ss_1v62_0c (CI) and at ss 1.62 V 70 C (make crossings, doc/crossings.md).
   * - R5
     - In START the OTA in unity feedback drives 3 pF: 6 to 15 deg of phase margin, with the right
       half-plane zero at the crossover.
     - high
     - HOLD adds 6 pF per side of compensation in START; the reset opens while HOLD is on and HOLD
       falls 2 cycles later; Rz above 1/gm2 at every corner.
     - ota_loop START phase margin 90.5, 100.5, 76.8 deg (CI).
   * - R6
     - If HOLD cut the first stage's current, the offset stored at reset would not be the RUN offset
       (0.35 to 0.4 mV sigma left unstored).
     - medium
     - HOLD adds compensation only; the first stage's currents are the same in START and RUN.
     - trim bench cover_mv 1.38 to 2.02 mV over the ten samples (CI).
   * - R7
     - At 70 C the reset switch's junction on XP/XN leaks 0.1 pA against a pseudo-resistor carrying
       0.3 fA: the calibrated state drifts by about 0.65 mV sigma over 60 ms to 1 s.
     - high
     - No biased junction on XP/XN: reset switch and pseudo-resistors in wells tied to their own
       side's output.
     - drift bench (see R22).
   * - R8
     - The trim step follows IBIAS while the comparator's gm goes as 1/T, and the injection is
       tanh-like: 0.085 mV becomes about 0.13 mV at ff_1v98_70c.
     - high
     - First stage degenerated (Rd = 2/gm), so the step follows gm/(1 + x) and the poly resistor's
       corner moves it the other way.
     - trim bench step_mv 0.070, 0.070, 0.071 mV; 0.065 to 0.078 mV in the ten samples (CI); 0.065 to
       0.077 mV at the five crossings (make crossings).
   * - R9
     - 0.5 uA of trim full scale saturates a starved input inverter: about +-16 usable codes.
     - medium
     - Full scale 136 nA (68 nA a side, 0.34 of the degenerated pair's node current).
     - trim bench range +-2.14 to +-2.17 mV, cover 1.38 mV at the worst of ten samples (CI).
   * - R10
     - One shunt switch between INP and INN isolates only by Ron/(Ron + 600 kOhm): a +-20 mV envelope
       during calibration moves the residual by 0.3 mV or more.
     - high
     - Series transmission gates open and INP, INN and both outer plates joined at one node.
     - cal_envelope against cal, ten samples at tt (make crossings, doc/crossings.md): unmet, no
       sample gives a residual; the pseudo-resistors' calibration boost stores part of the envelope
       (signoff/pending, envelope_cal).
   * - R11
     - After calibration the comparator rests at its trip: later stages draw 3 to 5 uA of crowbar
       current, and OUT toggles about 1e5 times a second on noise.
     - high
     - Every comparator stage starved from the replica's controls; a starved Schmitt trigger before
       OUT; S2 and SCH swing to the rails (R16).
     - idle bench 6.29 uA, the worst of three inputs (CI). With no carrier OUT still toggles on noise,
       at most 3.8e5 edges a second at tt (model bench toggle_rate_hz, CI): the Schmitt trigger's
       hysteresis is about 2 uV referred to the input against 42 uV rms of noise, so it stops the
       crowbar current but not the toggling. The rate stands in the datasheet as the false wake-up
       rate that the stage after the slicer must reject.
   * - R12
     - The idle bench as first planned never reached the calibrated RUN state (the clock stopped
       leaves the logic in START).
     - medium
     - The idle bench calibrates through DONE with the logic gating its own clock.
     - idle bench reaches DONE and measures with the clock gated (CI).
   * - R13
     - The logic at odd times: EN raised again after DONE is never sampled; an RST_N release near a
       clock edge splits the flops; decoded controls glitch at START to RELEASE.
     - high
     - EN low clears DONE, stops the clock and holds START; RST_N and EN released through a 2-flop
       synchroniser; controls from flops that reset to 1, 1, 1.
     - Logic bench (cocotb against the model, row logic_bench): en_after_done, en_pulse_in_search,
       release_near_edge (RST_N and EN released 1 ns before and 1 ns after an edge), and a monitor that
       fails on any unknown output from reset on; rtl/tb_cal_fsm.sv (make rtl-test, also run by the
       logic bench): 69 searches, 82001 checks, 0 failures. Planted fault trial_on_csync1 fails the
       logic bench (CI, faults group).
   * - R14
     - The 2-flop synchroniser eats 2 us of each 8-cycle settle window, and the first trial has only
       0.5 LSB of overdrive.
     - medium
     - SETTLE 10 with the synchroniser counted inside (118 us in all); the DAC's zero written as
       between codes 31 and 32.
     - cal bench time_us 119.5 us at every corner and sample (CI). Logic bench: settle_window (an
       answer 7.99 us after the trial code gives the right code, one 8.01 us after it the code a
       comparator one window late gives) and done_edge (DONE on the 118th gated edge) (CI).
   * - R15
     - Trim steps through the AC-coupled chain need a transient per code (8 to 40 min of CI);
       multi-megohm CMFB sense resistors carry a pole that threatens pm_cm.
     - low
     - Trim steps from the comparator's and the DAC's currents in one slow transient; bypass
       capacitors across the 4 MOhm sense resistors.
     - CI wall time in each closing note; pm_cm at ss 72.3 deg (CI).
   * - R16
     - At ff_1v98_70c with mismatch, 5 of 10 samples never see OUT rise: S2 tops out 0.4 V below VDD,
       the Schmitt rests at 0.53 V and the chain draws 40 to 49 uA at idle.
     - high
     - Stage 2 redesigned as a symmetric mirror-output stage, so that S2 and SCH reach both rails;
       the Schmitt and the output inverter at longer L.
     - cmp_switch, ten samples at each corner, hyst_mv 0.031 to 0.076 mV (CI, core); make
       mismatch-corners: all 40 samples calibrate and slice 16 of 16 chips (doc/mismatch-corners.md).
   * - R17
     - EN tied to VDD through an RC with a 1 ms supply ramp: the search runs at 1.2 to 1.5 V and the
       residual moves by up to 0.33 mV once VDD settles.
     - medium
     - The README and the datasheet require EN to rise after VDD is within 1.62 to 1.98 V and
       settled. The residual's shift with supply and temperature after calibration is measured and
       carried by the model.
     - cal_shift bench, ten samples at tt (make cal-shift, doc/cal_shift.md): after VDD moves to 1.62
       and 1.98 V and at 0 and 70 C with the code held, the residual stays within -0.188 to +0.100 mV;
       the largest move is -0.144 mV, the shift at most 0.080 mV per 100 mV and 0.009 mV per 10 C.
       The EN requirement stands in the README and the datasheet. The 1 ms RC ramp of the finding
       itself is not rerun.
   * - R18
     - The comparator's first-stage common-mode loop had no stability bench.
     - medium
     - Loop gain broken at the sense gates, with the real loads.
     - cmp_cm_loop phase margin 78.9, 79.9, 77.7 deg (CI, core).
   * - R19
     - In kind analog a listed cell with no layout fails every row that holds it: the four core rows
       could never pass.
     - high
     - core.toml lists only the drawn cells; its benches include the undrawn leaves as schematics.
     - ``signoff run signoff/core.toml`` measures and meets all four rows (CI).
   * - R20
     - Both searches leave the residual within one step of zero, so model_agreement on the residual
       alone would pass any model, even one with half the gain.
     - medium
     - offset_error_mv is the worst difference of three input-referred thresholds: at the
       calibrated code and with the code forced to 0 and to 63 through TRIM_OVR.
     - model bench, row model_agreement: 0.027, 0.033, 0.017 mV (tt, ss, ff), each the worst of the
       three thresholds, with the model evaluated at the transistors' calibrated code (CI). Planted
       fault trim_bits_swapped (bits 4 and 5 of the trim word crossed at the level above; cal and
       pattern still pass) gives 1.08 mV and fails the row (CI, faults group).
   * - R21
     - cmp_switch judged on OUT alone passes the R16 defect at nominal ff_1v98_70c; a good hysteresis
       reads to signoff as a missing unit prefix.
     - medium
     - hyst_mv printed only when S2, SCH and OUT cross 10 % and 90 % of VDD on both ramps and the
       current at both ends is within 1.2 uA; ``as_printed = ["hyst_mv"]``.
     - cmp_switch prints no hyst_mv for the landed R16 comparator and prints it in all 30 sample runs
       of the new one (CI, core).
   * - R22
     - A 20 ms hold shows only a part of a drift with a 60 ms to 1 s time constant, and ngspice's
       default gmin relaxes the stored state by itself.
     - medium
     - The drift bench holds 1 s with gmin 1e-15; a run that does not converge fails.
     - make drift: every run converged; drift at 1 s at most 0.0056 mV in the ten samples
       (doc/drift.md).
   * - R23
     - Removing the wire estimates when the cells are drawn leaves the nets between drawn cells with
       no load (TP/TN is a 60 fF node where 10 fF matters to R18's loop).
     - medium
     - Estimates stay at the level above for NCTL, PCTL, TP and TN, sized from the floorplan; only
       estimates inside a drawn cell go.
     - tests/test_floorplan.py (make test); replica_margin and comparator_cm_margin met on the
       extracted cells (CI).
   * - R24
     - The specification's 16 chips as an OOK envelope of 0 and 2 mV slice 8 of 16 at tt: every off
       chip sits on the decision level at the calibrated zero, and with no carrier OUT toggles on
       noise.
     - high
     - THR[3:0]: after the search the logic adds THR trim codes to the calibrated code and holds the
       sum at 63 (THR_SAT); THR = 14 puts the level near 1 mV. THR = 0 is the specification's slicer.
     - pattern bench: THR 0 to 14 in RUN, then the OOK packet, rows pattern_ook (three corners),
       pattern_ook_mismatch (ten samples at tt) and pattern_ook_shift; quiet bench, row quiet_ook
       (CI, ``make signoff`` on the schematic OTA: 16 of 16 chips at every corner and
       in every sample; 0 edges in 1 ms at the OOK setting).
   * - R25
     - Six trim bits cannot hold a 0.1 mV step and the range at 5 V/V.
     - high
     - Taken by the gain pins' work (a seventh, half-weight bit and a reference that follows the
       gain); not built here (signoff/pending, gain_pins).
     - none yet
   * - R26
     - A real detector's 300 kOhm res_high_po load is about 337 kOhm at res high and 0 C, about
       95 kHz of bandwidth at ss.
     - high
     - Taken by the envelope detector's work; not built here (signoff/pending, envelope_detector).
     - none yet
   * - R27
     - A detector with an nfet and a pfet on one source node gives the chain a static 0.2 V input.
     - high
     - Taken by the envelope detector's work; not built here.
     - none yet
   * - R28
     - With CAL_THRU = 1 a carrier present during calibration is stored as zero.
     - high
     - Taken by the envelope detector's work; not built here.
     - none yet
   * - R29
     - The detector's IQ stated per load instead of per device misses the conversion budget.
     - low
     - Taken by the envelope detector's work; not built here.
     - none yet
   * - R30
     - ``signoff run signoff/slicer.toml`` from a plain shell failed model_agreement and logic_bench
       (no scipy, no cocotb_tools) unless the project's venv was on PATH.
     - low
     - Every command bench and post script names build/venv/bin/python3; the README names
       ```make signoff```.
     - ``signoff sim signoff/slicer.toml logic`` and ``model`` at tt from ``env -i`` with only
       /usr/local/bin:/usr/bin:/bin on PATH after ``make all``: failures 0, offset_error_mv 0.027.
   * - R31
     - A -50 mV common-mode step in RUN turned the OTA's start-up kickers on (gates at VREF): their
       mismatch current put OUT wrong for 48 us in sample 10 at ff.
     - high
     - The kickers' gates moved to VBN and their width to 8 um: 14 pA each at the operating point
       (tt), 1.8 nA after the step (ss), and still 0.90 uA against the fixed loads' 0.4 uA with XP/XN
       at 0 V, so start-up keeps its escape.
     - cal bench: common-mode steps of +-50 mV at +-1 mV in RUN, row cm_step with ten samples at
       each corner (CI, ``make signoff``, extracted core: margin 0.744 to 0.951 mV); startup row (CI).
   * - R32
     - A +-200 mV burst rewrote the charge on Cf and left the chain deaf for about 7 s.
     - high
     - Weak-inversion pseudo-resistors across Cf with a defined bias: per side a pfet and an nfet,
       gates from replicas on the same output fed by pA currents divided down from VBP, about
       1e10 Ohm near zero bias and exponential for large errors.
     - overload bench: the burst, then the +-1 mV pattern at once, row overload_recovery (CI,
       ``make signoff``, extracted core: 2.24 to 3.98 ms).
   * - R33
     - A high-pass for recovery moves an OOK packet's baseline toward its mean, while a slow one
       leaves the chain deaf.
     - medium
     - tau between 0.5 and 4.4 ms, stated in the netlist beside the pseudo-resistors.
     - tau bench, row recovery_tau with ten samples at each corner (CI; ``signoff sim
       signoff/slicer.toml tau --samples 10``, extracted core: 0.92 to 2.23 ms); pattern_ook_shift
       (CI, ``make signoff``, extracted core: -0.280 to -0.056 mV).
   * - R34
     - A reset of Cf with the input connected stores the envelope present at release as zero; an
       overload bench with a quiet gap after the burst would pass it.
     - medium
     - No reset in RUN; the overload bench runs the pattern straight after the burst and counts every
       chip from the recovery time.
     - overload bench (CI).
   * - R35
     - Noisy decisions at 5 V/V put 5.9 % of calibrations beyond +-0.3 mV.
     - high
     - Taken by the gain pins' work (repeated decisions for the late bits); not built here.
     - none yet
   * - R36
     - The new benches cost about 65 core-minutes of CI if each ran its own calibration.
     - low
     - The cal deck carries the common-mode steps and the pattern deck the THR change and the OOK
       packet, so they share the calibration; the overload run is 6 ms, twice the slowest recovery.
     - CI wall time, given in each closing note.
   * - R37
     - THR's adder would be rebuilt for a seven-bit code.
     - low
     - cal_fsm's CODE_BITS and THR_SHIFT parameters size the adder; a seven-bit build compiles.
     - cocotb cases thr_added_after_done, thr_saturates, thr_change_in_run, thr_en_around_change,
       thr_reset_near_change and more (logic bench, CI); planted fault
       thr_carry_lost fails logic_bench (CI, faults group).
   * - R38
     - A quiet row at the OOK setting alone cannot fail.
     - medium
     - quiet also counts OUT's edges at THR = 0 and 1 and compares them with the model's count.
     - quiet bench, rows quiet_model_thr0 and quiet_model_thr1 (CI; both are unmet at every corner and
       stand in signoff/pending).
   * - R39
     - Mismatch beyond the CMFB's range: the OTA latches high at ss, or START stores a state that RUN
       leaves.
     - high
     - Fixed loads 0.4 uA; CMFB-controlled loads span 0 to 1.2 uA.
     - make relaxed; rows start_cm and residual_relaxed (CI).
