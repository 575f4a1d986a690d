overload: recovery after a +-200 mV Manchester burst, then the +-1 mV pattern at once
* Design review R32 and R34. As the pattern bench until DONE (supply ramp, logic in d_cosim, the
* search with the input shorted); the bench clock stops after its 150th cycle. From 160 us the
* pattern's 16 chips come at +-burst, and at the burst's end (480 us), with no quiet gap, the +-1 mV
* pattern follows, repeated for run_ms (benches/overload_src.inc, made by benches/overload.py). The
* post script benches/overload.py judges every chip after the burst as the pattern bench does and
* prints recovery_ms, from the burst's end to the first chip from which every chip of the run is
* right with at least 16 of them. A run that does not end on 16 right chips has no figure and fails.
* run_ms 9 (112 chips) is twice the slowest recovery measured (3.66 ms at tt, 2.76 ms ss_1v62_0c,
* 2.16 ms ff_1v98_70c, from 6 ms runs) with 16 chips after it; a design that recovers later fails.
* chips_right counts the last 16 chips (information).
* The step limit of 0.95 us keeps the chip windows' samples within the chip checker's 1 us. Time
* marks that would allow a longer step between the windows cost more than they save: every
* breakpoint restarts the step small.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param clock_pulses=150
.param burst=200m
.param run_ms=9
.include chain_fixture.inc
.include chain_static.inc
.include overload_src.inc
.options method=gear
vrun runlen 0 {run_ms}
rrun runlen 0 1meg
.tran 20n {480u + run_ms * 1m} 0 0.95u
.control
set num_threads=1
save v(out) v(done) v(runlen) v(half) v(xdut.outp) v(xdut.outn) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)
run
let h = v(half)[0]
meas tran b5 find v(t5) at=148u
meas tran b4 find v(t4) at=148u
meas tran b3 find v(t3) at=148u
meas tran b2 find v(t2) at=148u
meas tran b1 find v(t1) at=148u
meas tran b0 find v(t0) at=148u
let code = 32*(b5 gt h) + 16*(b4 gt h) + 8*(b3 gt h) + 4*(b2 gt h) + 2*(b1 gt h) + (b0 gt h)
echo "code = $&code"
let r = v(runlen)[0]
echo "run_ms = $&r" > overload_run.txt
let vd = v(xdut.outp) - v(xdut.outn)
echo "run_ms = $&r"
wrdata overload_out.txt v(out)
wrdata overload_vd.txt vd
.endc
.end
