model, part 1: the chain's response and input-referred noise in RUN (.ac, .noise)
* Deck template of the model bench (benches/model.py fills @HEADER@, @NETLIST@ and @ROOT@). The chain
* in RUN from the detector's Thevenin source, trim at code 32, comparator as its load, as the ac and
* noise benches; the detector's resistors are noiseless (their noise is the detector's). Writes
* model_ac.txt (wrdata: real and imaginary parts of (V(OUTP) - V(OUTN)) / source) and
* model_noise.txt (wrdata: the input-referred density in V/rtHz). `.options sparse`: KLU breaks .noise.
.include @HEADER@
.include @NETLIST@
.include @ROOT@/analog/gain_stage.sp
.include @ROOT@/analog/slicer_analog.sp
.options sparse

vdd vdd 0 {vdd}
vref vref 0 {vdd/2}
iib vdd ibias 200n
vcm dcm 0 {vdd/2}
vsig sig 0 dc 0 ac 1
esp sp dcm sig 0 0.5
esn sn dcm sig 0 -0.5
rdp sp inp 300k noisy=0
rdn sn inn 300k noisy=0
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
ac dec 20 10 100meg
let hre = real(v(xdut.outp) - v(xdut.outn))
let him = imag(v(xdut.outp) - v(xdut.outn))
wrdata model_ac.txt hre him
noise v(xdut.outp, xdut.outn) vsig dec 10 10 10meg
setplot noise1
wrdata model_noise.txt inoise_spectrum
.endc
.end
