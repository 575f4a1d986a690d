current_design cal_fsm

# CLOCK
create_clock -name clk -period 1000 [get_ports clk]
# Setup uncertainty: the jitter of the chip's low-power 1 MHz oscillator, a few ns.
set_clock_uncertainty -setup 5.0 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT ELECTRICAL
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
# Outputs drive the analog switches and the trim DAC over a short run of wire.
set_load 0.02 [all_outputs]

# SYNCHRONOUS PORTS
# Test-mode pins and the controls to the analog macro: 30 % of the period either way.
set synchronous_inputs [get_ports {trim_ovr trim_in[*]}]
set_input_delay -max 300 -clock clk $synchronous_inputs
set_input_delay -min 0 -clock clk $synchronous_inputs
set_output_delay -max 300 -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]

# ASYNCHRONOUS INPUTS
# rst_n and en reach the reset synchroniser, cmp the comparator synchroniser, thr the two agreeing
# samples on the free clock: bounded wire, no hold.
set asynchronous_inputs [get_ports {rst_n en cmp thr[*]}]
set_max_delay 100 -ignore_clock_latency -from $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs
