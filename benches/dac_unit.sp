dac_unit: the trim DAC's unit currents against the mean unit
* Each bit's mean unit (its current over 2^k) is compared with the mean of all 63 (full scale over
* 63), with TP and TN held at VREF by the sources that read the currents.  unit_bK_pct is bit K's
* deviation; sigma_pct is the unit's sigma(I)/I estimated from the six bits (between-group sum of
* squares, 5 degrees of freedom); dnl_mid_lsb is the step from code 31 to 32 less one unit.
.include ../analog/bias.sp
.include ../analog/trim_dac.sp

vdd vdd 0 {vdd}
vref vref 0 {vdd/2}
iib vdd ibias 200n
xb vdd 0 ibias vbn vbp bias
xd vdd 0 vbn t0 t1 t2 t3 t4 t5 tp tn trim_dac
vtp tp vref 0
vtn tn vref 0

* CODES
* code 0 to 30 us, then 1, 2, 4, 8, 16, 32 and 63 for 10 us each
vt0 t0 0 pwl(0 0 30u 0 30.01u {vdd} 40u {vdd} 40.01u 0 100u 0 100.01u {vdd})
vt1 t1 0 pwl(0 0 40u 0 40.01u {vdd} 50u {vdd} 50.01u 0 100u 0 100.01u {vdd})
vt2 t2 0 pwl(0 0 50u 0 50.01u {vdd} 60u {vdd} 60.01u 0 100u 0 100.01u {vdd})
vt3 t3 0 pwl(0 0 60u 0 60.01u {vdd} 70u {vdd} 70.01u 0 100u 0 100.01u {vdd})
vt4 t4 0 pwl(0 0 70u 0 70.01u {vdd} 80u {vdd} 80.01u 0 100u 0 100.01u {vdd})
vt5 t5 0 pwl(0 0 80u 0 80.01u {vdd} 90u {vdd} 90.01u 0 100u 0 100.01u {vdd})

.control
set num_threads=1
save i(vtp)
tran 20n 110u 0 0.1u

* CURRENT SUNK FROM TP AT EACH CODE
meas tran s0 avg i(vtp) from=27u to=30u
meas tran s1 avg i(vtp) from=37u to=40u
meas tran s2 avg i(vtp) from=47u to=50u
meas tran s4 avg i(vtp) from=57u to=60u
meas tran s8 avg i(vtp) from=67u to=70u
meas tran s16 avg i(vtp) from=77u to=80u
meas tran s32 avg i(vtp) from=87u to=90u
meas tran s63 avg i(vtp) from=107u to=110u

* UNITS AGAINST THE MEAN
let unit = (s63 - s0) / 63
let u0 = (s1 - s0) / unit - 1
let u1 = (s2 - s0) / (2 * unit) - 1
let u2 = (s4 - s0) / (4 * unit) - 1
let u3 = (s8 - s0) / (8 * unit) - 1
let u4 = (s16 - s0) / (16 * unit) - 1
let u5 = (s32 - s0) / (32 * unit) - 1
let squares = u0^2 + 2 * u1^2 + 4 * u2^2 + 8 * u3^2 + 16 * u4^2 + 32 * u5^2
let sigma_pct = 100 * sqrt(squares / 5)
let dnl_mid_lsb = ((s32 - s0) - (s63 - s32)) / unit - 1
let unit_na = -unit * 1e9
let unit_b0_pct = 100 * u0
let unit_b1_pct = 100 * u1
let unit_b2_pct = 100 * u2
let unit_b3_pct = 100 * u3
let unit_b4_pct = 100 * u4
let unit_b5_pct = 100 * u5
echo "unit_na = $&unit_na"
echo "sigma_pct = $&sigma_pct"
echo "dnl_mid_lsb = $&dnl_mid_lsb"
echo "unit_b0_pct = $&unit_b0_pct"
echo "unit_b1_pct = $&unit_b1_pct"
echo "unit_b2_pct = $&unit_b2_pct"
echo "unit_b3_pct = $&unit_b3_pct"
echo "unit_b4_pct = $&unit_b4_pct"
echo "unit_b5_pct = $&unit_b5_pct"
.endc
.end
