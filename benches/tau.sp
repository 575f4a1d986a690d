tau: high-pass corner of the chain in RUN from the detector's source (design review R32, R33)
* As the ac bench: the whole analog chain (slicer_analog) in RUN, trim at code 32, the detector's
* differential source through 300 kOhm and 1 pF a side, H(f) = (V(OUTP) - V(OUTN)) / source, here
* from 1 Hz to 10 kHz. The pseudo-resistors across Cf make the stage a high-pass: f_hp_hz is where
* |H| rises through 0.707 of its largest value in the sweep (gain_max), and tau_ms = 1 / (2 pi f_hp)
* is the time constant with which the stage returns to its stored state.
* gmin 1e-15, not ngspice's 1e-12: each junction on XP/XN would otherwise add 1e-12 S across Cf,
* about 1 % of the pseudo-resistors' 1e-10 S apiece. The pseudo-resistors and their replicas carry pA,
* and with the default settings the operating point failed in some samples and fell back on a 10 us
* pseudo-transient that left the replicas' gates unsettled (tau 0.02 ms). Hence rshunt 1e14 Ohm from
* every node to ground (1e-4 of a pseudo-resistor's conductance) and the optran line below: a
* fallback then runs 200 ms, past the replicas' settling (samples at ss and tt gave the same tau by
* either path, 1.38 and 1.47 ms).
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../analog/bias.sp
.include ../analog/ota.sp
.include ../analog/cap_network.sp
.include ../analog/comparator.sp
.include ../analog/replica_bias.sp
.include ../analog/trim_dac.sp
.include ../analog/gain_stage.sp
.include ../analog/slicer_analog.sp
.options gmin=1e-15 rshunt=1e14

vdd vdd 0 {vdd}
vref vref 0 {vdd/2}
iib vdd ibias 200n
vcm dcm 0 {vdd/2}
vsig sig 0 dc 0 ac 1
esp sp dcm sig 0 0.5
esn sn dcm sig 0 -0.5
rdp sp inp 300k
rdn sn inn 300k
cdp inp 0 1p
cdn inn 0 1p
vk5 k5 0 {vdd}
xdut vdd 0 inp inn vref ibias out 0 0 0 k5 0 0 0 0 0 slicer_analog
* The stage's operating point near its RUN state: a pseudo-transient op ramps the supply with the
* chain already in RUN and can settle in the OTA's all-low state (ff), which the chip never meets,
* since every power-up passes START.
.nodeset v(xdut.outp)={vdd/2} v(xdut.outn)={vdd/2} v(xdut.xgain.xp)={vdd/2} v(xdut.xgain.xn)={vdd/2}
.nodeset v(xdut.xgain.xota.d1)={vdd-0.45} v(xdut.xgain.xota.d2)={vdd-0.45}
* here also the replicas' gates: one ss sample otherwise settled with the replicas off (tau 0.02 ms)
.nodeset v(xdut.xgain.xcap.gpp)={vdd/2-0.3} v(xdut.xgain.xcap.gpn)={vdd/2-0.3}
.nodeset v(xdut.xgain.xcap.gnp)={vdd/2+0.3} v(xdut.xgain.xcap.gnn)={vdd/2+0.3}
cout out 0 5f

.control
set num_threads=1
optran 1 1 1 100u 200m 0
ac dec 50 1 10k
let mh = mag(v(xdut.outp) - v(xdut.outn))
meas ac gain_max max mh
let g3 = gain_max / sqrt(2)
meas ac fhp when mh=$&g3 rise=1
let f_hp_hz = fhp
let tau_ms = 1e3 / (2 * pi * fhp)
echo "gain_max = $&gain_max"
echo "f_hp_hz = $&f_hp_hz"
echo "tau_ms = $&tau_ms"
.endc
.end
