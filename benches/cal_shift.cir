cal_shift: the residual offset after calibration when the supply or the temperature moves
* Deck template of benches/cal_shift.py, which fills the placeholders (design review R17).
.include @HEADER@
@TEMP@
.include @NETLIST@
.include @ROOT@/analog/gain_stage.sp
.include @ROOT@/analog/slicer_analog.sp
.param clock_pulses=0
.include @ROOT@/benches/chain_drive.inc
.model fsm d_cosim simulation="ivlng" sim_args=["@ROOT@/build/cal_fsm_cosim.vvp"]

@SET@

* supply moves after DONE: vmove is added to the ramped supply
vmove vmove 0 pwl(0 0 255u 0 275u {moving*(v_lo-vdd)} 415u {moving*(v_lo-vdd)} 435u {moving*(v_hi-vdd)})
vcmove vcmove 0 0

* test mode: the held code on TRIM_IN when hold = 1
vovr ovr 0 {hold*vdd}
vti5 ti5 0 {k5*vdd}
vti4 ti4 0 {k4*vdd}
vti3 ti3 0 {k3*vdd}
vti2 ti2 0 {k2*vdd}
vti1 ti1 0 {k1*vdd}
vti0 ti0 0 {k0*vdd}

* THR low: the decision level at the calibrated zero
vthr3 thr3 0 0
vthr2 thr2 0 0
vthr1 thr1 0 0
vthr0 thr0 0 0

* slow ramps of +-1 mV about zero at 146, 305 and 465 us: up over 50 us, down over 50 us
vpat vpat 0 pwl(0 0 145u 0 146u -1m 151u -1m 201u 1m 251u -1m
+ 310u -1m 360u 1m 410u -1m 470u -1m 520u 1m 570u -1m)

.options method=gear
.control
set num_threads=1
save v(out) v(done) v(vpat) v(half) v(vdd) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)
tran 20n @TSTOP@ 0 0.2u
let h = v(half)[0]
meas tran t_done when v(done)=$&h rise=1
meas tran b5 find v(t5) at=145u
meas tran b4 find v(t4) at=145u
meas tran b3 find v(t3) at=145u
meas tran b2 find v(t2) at=145u
meas tran b1 find v(t1) at=145u
meas tran b0 find v(t0) at=145u
let code = 32*(b5 gt h) + 16*(b4 gt h) + 8*(b3 gt h) + 4*(b2 gt h) + 2*(b1 gt h) + (b0 gt h)
echo "fig code = $&code"
meas tran t_up0 when v(out)=$&h rise=1 from=151u to=201u
meas tran t_dn0 when v(out)=$&h fall=1 from=201u to=251u
meas tran u0 find v(vpat) at=t_up0
meas tran d0 find v(vpat) at=t_dn0
let r0 = (u0 + d0) / 2 * 1e3
echo "fig residual_mv = $&r0"
let supply = @SUPPLY@
if supply > 0
  meas tran vdd_lo avg v(vdd) from=305u to=410u
  meas tran t_up1 when v(out)=$&h rise=1 from=310u to=360u
  meas tran t_dn1 when v(out)=$&h fall=1 from=360u to=410u
  meas tran u1 find v(vpat) at=t_up1
  meas tran d1 find v(vpat) at=t_dn1
  meas tran vdd_hi avg v(vdd) from=465u to=570u
  meas tran t_up2 when v(out)=$&h rise=1 from=470u to=520u
  meas tran t_dn2 when v(out)=$&h fall=1 from=520u to=570u
  meas tran u2 find v(vpat) at=t_up2
  meas tran d2 find v(vpat) at=t_dn2
  let r1 = (u1 + d1) / 2 * 1e3
  let r2 = (u2 + d2) / 2 * 1e3
  echo "fig vdd_lo = $&vdd_lo"
  echo "fig residual_lo_mv = $&r1"
  echo "fig vdd_hi = $&vdd_hi"
  echo "fig residual_hi_mv = $&r2"
end
.endc
.end
