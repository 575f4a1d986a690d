* Shared fixture of the chain benches (cal, pattern, idle): the whole analog chain as transistors with
* the calibration logic in d_cosim (Icarus), fed as architecture section 6 says. The including deck
* gives the source vpat (the differential envelope, volts) and its analyses.
.include ../analog/bias.sp
.include ../analog/ota.sp
.include ../analog/cap_network.sp
.include ../analog/comparator.sp
.include ../analog/replica_bias.sp
.include ../analog/trim_dac.sp
.include ../analog/gain_stage.sp
.include ../analog/slicer_analog.sp
.include chain_bench.inc
* The compiled logic: rtl/cal_fsm_cosim.sv (make builds it).
.model fsm d_cosim simulation="ivlng" sim_args=["$ROOT/build/cal_fsm_cosim.vvp"]
