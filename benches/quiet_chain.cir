quiet: OUT's edges on the chain's own noise with no carrier, in one window at THR = 0, 1 or the OOK setting
* Deck template of the quiet bench (benches/quiet.py fills @HEADER@, @NETLIST@, @ROOT@, the timeline
* and the files of one window). The whole chain with the logic in d_cosim, as the cal bench
* (benches/chain_drive.inc). After DONE the envelope ramps slowly across the threshold and back at
* THR = 0, then at THR = 1; then THR takes the window's setting and the chain's input-referred noise
* (@NOISEFILE@, written by the bench from the corner's .noise) is added at the detector's source.
* ngspice's devices are silent in transient: this source is the only noise. Writes @DATAFILE@
* (wrdata: vpat, out, done).
.include @HEADER@
.include @NETLIST@
.include @ROOT@/analog/gain_stage.sp
.include @ROOT@/analog/slicer_analog.sp
.param clock_pulses=0
.include @ROOT@/benches/chain_drive.inc
.model fsm d_cosim simulation="ivlng" sim_args=["@ROOT@/build/cal_fsm_cosim.vvp"]

* TIMELINE (benches/quiet.py fills it in)
.param tfirst=@TFIRST@
.param thold=@THOLD@
.param tramp=@TRAMP@
.param vspan=@VSPAN@
.param twin={2*thold+2*tramp}
.param tnoise=@TNOISE@
.param throok=@THROOK@

* ENVELOPE: two ramp windows, then the noise from tnoise
vlevel vpat nz pwl(0 0 {tfirst-2u} 0 {tfirst} {-vspan}
+ {tfirst+thold} {-vspan} {tfirst+thold+tramp} {vspan} {tfirst+2*thold+tramp} {vspan} {tfirst+twin} {-vspan}
+ {tfirst+twin+thold} {-vspan} {tfirst+twin+thold+tramp} {vspan} {tfirst+twin+2*thold+tramp} {vspan}
+ {tfirst+2*twin} {-vspan} {tnoise-2u} {-vspan} {tnoise} 0)
anoise %vd([nz 0]) noise
.model noise filesource(file="@NOISEFILE@" amploffset=[0] amplscale=[1] timeoffset=0 timescale=1
+ timerelative=false amplstep=false)

* THRESHOLD PINS
* 0, 1 in the second ramp window, then the window's setting
@THR@

* SUPPLY HELD AFTER ITS RAMP, TEST MODE OFF
vmove vmove 0 0
vcmove vcmove 0 0
vovr ovr 0 0
vti5 ti5 0 0
vti4 ti4 0 0
vti3 ti3 0 0
vti2 ti2 0 0
vti1 ti1 0 0
vti0 ti0 0 0

.options method=gear
.control
set num_threads=1
save v(vpat) v(out) v(done)
tran 20n @TSTOP@ 0 @DT@
wrdata @DATAFILE@ v(vpat) v(out) v(done)
.endc
.end
