# logic: every clock cycle counted twice in d_cosim

**Seen:** I ran the calibration logic in ngspice's d_cosim (Icarus, ivlng) with the chain fixture's
bridge, d_cosim and dac_bridge lines, a 1 MHz clock, and RST_N and EN rising at 20 us. DONE rose
59.5 us after EN, not 119.5 us. cal_reset fell at 44.5 us, not 69.5 us. The plain Icarus bench passes,
because its clock has no x.

**Cause:** the fixture's adc_bridge (in_low 0.3 VDD, in_high 0.7 VDD) reports x while a node is
between its thresholds. So every CLK rise reaches Icarus as 0 -> x -> 1. Verilog counts both 0 -> x
and x -> 1 as posedge, so each flop fired twice per cycle. The same x gave 1-flop reset
synchronisation (both synchroniser flops were loaded on one rise). It also gave two edges per cycle on
the gated clock.

**Fix (in the co-simulation wrapper):** the wrapper reads each input as 1 only when the bridge says 1,
and reads x or z as 0. The input then switches once, at 0.7 VDD both ways, as a kit input buffer
would. RST_N and EN in the band read as reset (safe). A comparator OUT that is mid-rail at a sample
reads as 0. Once rebuilt: DONE at 119.50 us after EN, cal_reset at 69.5 us, code 63 with OUT high and
0 with OUT low. After EN low and high again, a second search gave 18 at 119.5 us.

**Other fix (in the fixture, not made):** `.model adcbr adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd})`
has no x band. A run with the old wrapper and this line also gave DONE at 119.50 us.
