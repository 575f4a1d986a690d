# OTA loop benches: operating point not converged (pseudo-transient fallback)

**Seen:** in benches/ota_loop.sp at tt the START operating point ended in "gmin stepping failed,
source stepping failed, Transient op started": the result was not a DC solution (30 nA through the
130 kOhm nulling resistor, INP 7 mV off the detector's 0.9 V, output common mode 0.875 V instead of
0.887 V), and the .ac runs linearised around it. The same deck converged in other corners, and small
changes anywhere (a switch's drain area, a 0 V source's orientation) moved the failure about.

**Cause (probable, not proven):** the homotopy from all nodes at 0 V follows the branch of the 0 V
latch (see ota-startup-lockup.md; without the kickers Newton lands on the latch at once); with the
kickers that branch ends in a fold, where gmin and source stepping fail, and ngspice silently falls back on a pseudo-transient that stops before the slow nodes (Rz with
6 pF, the 4 MOhm sense resistors, the detector's 300 kOhm) settle.

**Fix:** the loop benches give starting guesses that hold at every corner (outputs and inputs at
VDD/2, D1/D2 at VDD - 0.45 V; .nodeset); they let ngspice's pseudo-transient fallback run 200 us
instead of 10 us (`optran 1 1 1 1u 200u 0`: the slowest loop, the START CMFB, crosses at 50 kHz), so
that a fallback settles; and they check the operating point before writing a loop gain: no DC
current through either nulling resistor (|V(ZP) - V(D1)| + |V(ZN) - V(D2)| <= 10 uV) and XP/XN at
their outputs within 1 mV (the reset switch and the pseudo-resistor are their only DC paths). If
the check fails the deck prints op_ok_start/op_ok_run = 0 and writes no loop-gain file, so
benches/margin.py fails the row instead of reporting a margin of a wrong circuit.
Checked: with the guesses removed (and the default 10 us fallback), the tt ota_loop deck reports
op_ok_start = 0 and leaves loop_start.txt unwritten. Under signoff (ngbehavior=hsa) cm_loop at
ss_1v62_0c still falls back in START; the 200 us fallback then passes the check, and its margins
agree with a Newton operating point of the same circuit run by hand (87.47/72.43 deg both ways).
