noise: integrated input-referred noise of the chain in RUN, 100 Hz to 100 kHz (.noise)
* Architecture section 6, bench noise.  The whole analog chain (slicer_analog) in RUN, trim at code
* 32, from the detector's Thevenin source.  The detector's 300 kOhm are noiseless in the first run
* (their noise is the detector's): vn_in_uv; the second run makes them noisy: vn_with_source_uv
* (information).  Output V(OUTP, OUTN), input the differential source.  ngspice has no periodic
* noise analysis and its devices are silent in transient: this is the small-signal noise of the RUN
* state, an estimate for a circuit that was clocked before it settled (the clock is stopped in RUN).
* `.options sparse`: KLU breaks .noise.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../analog/bias.sp
.include ../analog/ota.sp
.include ../analog/cap_network.sp
.include ../analog/comparator.sp
.include ../analog/replica_bias.sp
.include ../analog/trim_dac.sp
.include ../analog/gain_stage.sp
.include ../analog/slicer_analog.sp
.options sparse
.param rnoisy=0

vdd vdd 0 {vdd}
vref vref 0 {vdd/2}
iib vdd ibias 200n
vcm dcm 0 {vdd/2}
vsig sig 0 dc 0 ac 1
esp sp dcm sig 0 0.5
esn sn dcm sig 0 -0.5
rdp sp inp 300k noisy={rnoisy}
rdn sn inn 300k noisy={rnoisy}
cdp inp 0 1p
cdn inn 0 1p
vk5 k5 0 {vdd}
xdut vdd 0 inp inn vref ibias out 0 0 0 k5 0 0 0 0 0 slicer_analog
* The stage's operating point near its RUN state: a pseudo-transient op ramps the supply with the
* chain already in RUN and can settle in the OTA's all-low state (ff), which the chip never meets,
* since every power-up passes START.
.nodeset v(xdut.outp)={vdd/2} v(xdut.outn)={vdd/2} v(xdut.xgain.xp)={vdd/2} v(xdut.xgain.xn)={vdd/2}
.nodeset v(xdut.xgain.xota.d1)={vdd-0.45} v(xdut.xgain.xota.d2)={vdd-0.45}
cout out 0 5f

.control
set num_threads=1
noise v(xdut.outp, xdut.outn) vsig dec 20 100 100k
setplot noise2
let vn_in_uv = inoise_total * 1e6
let vn_out_uv = onoise_total * 1e6
echo "vn_in_uv = $&vn_in_uv"
echo "vn_out_uv = $&vn_out_uv"
alterparam rnoisy=1
reset
noise v(xdut.outp, xdut.outn) vsig dec 20 100 100k
setplot noise4
let vn_with_source_uv = inoise_total * 1e6
echo "vn_with_source_uv = $&vn_with_source_uv"
.endc
.end
