trim, part 2: the chain's gain and its offset after the reset (.ac, one transient)
* Deck template of the trim bench (benches/trim.py fills @HEADER@, @NETLIST@ and @ROOT@).  The whole
* chain (slicer_analog) from the detector's Thevenin source (300 kOhm with 1 pF at each pin:
* "Design of a Low-Power Baseband Analog Circuit for a Wake-Up Receiver", section 2.2, Table 1), trim
* at code 32.  The .ac in RUN gives the gain at 1 kHz from the source; one transient from a supply
* ramp (every node at 0 V) through START (to 68 us) and RELEASE (reset off at 68 us, hold off at
* 70 us), with the input shorted by the IP's own switches, gives vd0 = V(OUTP) - V(OUTN) averaged
* over 90 to 100 us: what the search must cancel.  Prints "fig gain", "fig gain_im", "fig vd0" lines.
.include @HEADER@
.include @NETLIST@
.include @ROOT@/analog/gain_stage.sp
.include @ROOT@/analog/slicer_analog.sp
vdd vdd 0 dc {vdd} pwl(0 0 20u {vdd})
vref vref 0 dc {vdd/2} pwl(0 0 20u {vdd/2})
iib vdd ibias dc 200n pwl(0 0 20u 200n)
vcm dcm 0 dc {vdd/2} pwl(0 0 20u {vdd/2})
vsig sig 0 dc 0 pwl(0 0 130u 0 130.1u 1m)
esp sp dcm sig 0 0.5
esn sn dcm sig 0 -0.5
rdp sp inp 300k
rdn sn inn 300k
cdp inp 0 1p
cdn inn 0 1p
* controls: START (1, following the supply), RELEASE, then RUN at 100 us
vsh csh 0 dc 0 pwl(0 0 20u {vdd} 100u {vdd} 100.005u 0)
vrs crs 0 dc 0 pwl(0 0 20u {vdd} 68u {vdd} 68.005u 0)
vho cho 0 dc 0 pwl(0 0 20u {vdd} 70u {vdd} 70.005u 0)
vk5 k5 0 dc {vdd} pwl(0 0 20u {vdd})
xchain vdd 0 inp inn vref ibias out csh crs cho k5 0 0 0 0 0 slicer_analog
cout out 0 5f
.control
set num_threads=1
tran 20n 160u 0 0.2u uic
let dvo = v(xchain.outp) - v(xchain.outn)
meas tran vd0 avg dvo from=90u to=100u
meas tran va avg dvo from=120u to=130u
meas tran vb avg dvo from=150u to=160u
let gain = (vb - va) / 1e-3
echo "fig vd0 = $&vd0"
echo "fig gain = $&gain"
.endc
.end
