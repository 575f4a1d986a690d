ac: gain and upper -3 dB frequency of the chain in RUN, from the detector's Thevenin source
* Architecture section 6, bench ac (design review, findings R2 and R3).  The whole analog chain
* (slicer_analog) in RUN (CAL_SHORT, CAL_RESET, OTA_HOLD at 0), trim at code 32, comparator as the
* stage's load.  The detector's differential source drives each side through 300 kOhm with 1 pF at
* the pin ("Design of a Low-Power Baseband Analog Circuit for a Wake-Up Receiver", section 2.2,
* Table 1); rdet moves it for the datasheet's curve (--at rdet=150k).  H(f) = (V(OUTP) - V(OUTN)) /
* source; the -3 dB frequency is where |H| falls to 0.707 of its value at 1 kHz.  f3db_pin_khz is
* the same from the pins (V(INP) - V(INN)), as information.
* phase_deg is H's phase at 1 kHz: 0 deg when the chain's sign is right (architecture section 1).
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../analog/bias.sp
.include ../analog/ota.sp
.include ../analog/cap_network.sp
.include ../analog/comparator.sp
.include ../analog/replica_bias.sp
.include ../analog/trim_dac.sp
.include ../analog/gain_stage.sp
.include ../analog/slicer_analog.sp

.param rdet=300k
vdd vdd 0 {vdd}
vref vref 0 {vdd/2}
iib vdd ibias 200n
vcm dcm 0 {vdd/2}
vsig sig 0 dc 0 ac 1
esp sp dcm sig 0 0.5
esn sn dcm sig 0 -0.5
rdp sp inp {rdet}
rdn sn inn {rdet}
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
ac dec 50 1k 100meg
let h = v(xdut.outp) - v(xdut.outn)
let hp = h / (v(inp) - v(inn))
let mh = mag(h)
let mhp = mag(hp)
let gain = mh[0]
let ph = cph(h)
let phase_deg = ph[0] * 180 / pi
let g3 = gain / sqrt(2)
let gp3 = mhp[0] / sqrt(2)
meas ac f3 when mh=$&g3 fall=1
meas ac f3p when mhp=$&gp3 fall=1
let f3db_khz = f3 / 1e3
let f3db_pin_khz = f3p / 1e3
let gain_pin = mhp[0]
echo "gain = $&gain"
echo "gain_pin = $&gain_pin"
echo "phase_deg = $&phase_deg"
echo "f3db_khz = $&f3db_khz"
echo "f3db_pin_khz = $&f3db_pin_khz"
.endc
.end
