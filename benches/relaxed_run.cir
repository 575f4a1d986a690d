relaxed_run: the chain at its RUN operating point with the calibrated code held, then the residual
* Deck template of benches/relaxed.py (the second of its two decks: the same devices in the same
* order as relaxed_cal.cir). The controls sit at RUN and the trim word at the code that the first
* deck's search found, so the operating point is the state that RUN relaxes to once the stored
* charge on Cin and Cf has leaked away through the pseudo-resistors (tens of ms for the common mode
* of XP/XN). From that point the residual is measured on the first deck's slow ramps.
* gmin 1e-15, rshunt 1e14 Ohm and a 200 ms optran fallback, as the tau bench: the pseudo-resistors
* carry pA near zero bias. op_dx_mv, the larger distance of XP and XN from their outputs at the
* operating point, shows that it settled (the pseudo-resistors carry only rshunt's fA there).
.include @HEADER@
.include @NETLIST@
.include @ROOT@/analog/gain_stage.sp
.include @ROOT@/analog/slicer_analog.sp
.options gmin=1e-15 rshunt=1e14
@SET@

vdd vdd 0 {vdd}
evref vref 0 vdd 0 0.5
iib vdd ibias 200n
ecm dcm 0 vdd 0 0.5
esp sp dcm vpat 0 0.5
esn sn dcm vpat 0 -0.5
rdp sp inp 300k
rdn sn inn 300k
cdp inp 0 1p
cdn inn 0 1p
vk5 k5 0 {k5*vdd}
vk4 k4 0 {k4*vdd}
vk3 k3 0 {k3*vdd}
vk2 k2 0 {k2*vdd}
vk1 k1 0 {k1*vdd}
vk0 k0 0 {k0*vdd}
vrun run 0 0
xdut vdd 0 inp inn vref ibias out run run run k5 k4 k3 k2 k1 k0 slicer_analog
cout out 0 5f
vhalf half 0 {vdd/2}
rhalf half 0 1meg
* near the RUN state, the pseudo-resistors' replica gates too (as the tau bench)
.nodeset v(xdut.outp)={vdd/2} v(xdut.outn)={vdd/2} v(xdut.xgain.xp)={vdd/2} v(xdut.xgain.xn)={vdd/2}
.nodeset v(xdut.xgain.xota.d1)={vdd-0.45} v(xdut.xgain.xota.d2)={vdd-0.45}
.nodeset v(xdut.xgain.xcap.gpp)={vdd/2-0.3} v(xdut.xgain.xcap.gpn)={vdd/2-0.3}
.nodeset v(xdut.xgain.xcap.gnp)={vdd/2+0.3} v(xdut.xgain.xcap.gnn)={vdd/2+0.3}

* the first deck's slow ramps of +-1 mV, from the operating point
vpat vpat 0 pwl(0 0 5u 0 6u -1m 11u -1m 61u 1m 111u -1m)

.options method=gear
.control
set num_threads=1
optran 1 1 1 100u 200m 0
save v(out) v(vpat) v(half) v(vref) v(xdut.outp) v(xdut.outn) v(xdut.xgain.xp) v(xdut.xgain.xn)
tran 20n 115u 0 0.2u
let h = v(half)[0]
let cm = (v(xdut.outp) + v(xdut.outn)) / 2 - v(vref)
let vd = v(xdut.outp) - v(xdut.outn)
let cm_run_mv = cm[0] * 1e3
let vd_run_mv = vd[0] * 1e3
let dxp = abs(v(xdut.xgain.xp) - v(xdut.outn))
let dxn = abs(v(xdut.xgain.xn) - v(xdut.outp))
let op_dx_mv = (dxp[0] + dxn[0] + abs(dxp[0] - dxn[0])) / 2 * 1e3
meas tran t_up when v(out)=$&h rise=1 from=11u to=61u
meas tran t_dn when v(out)=$&h fall=1 from=61u to=111u
meas tran vin_up find v(vpat) at=t_up
meas tran vin_dn find v(vpat) at=t_dn
let residual_mv = (vin_up + vin_dn) / 2 * 1e3
echo "fig cm_run_mv = $&cm_run_mv"
echo "fig vd_run_mv = $&vd_run_mv"
echo "fig op_dx_mv = $&op_dx_mv"
echo "fig residual_mv = $&residual_mv"
.endc
.end
