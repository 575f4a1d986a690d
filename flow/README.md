# cal_fsm through the stock OpenROAD flow

The calibration logic (rtl/cal_fsm.sv) goes through the stock OpenROAD-flow-scripts at $FLOW_HOME on
sky130hd with its own configuration (config.mk, constraint.sdc) and one per-corner slack report
(corner_slack.tcl, the final report's POST_FINAL_REPORT_TCL hook). flow/run.sh runs synthesis (Yosys
with the slang front end) to GDS and then the flow's KLayout DRC, in a work folder that it empties
first: its argument, else $SIGNOFF_DIR/flow, else build/flow. Nothing is written into $FLOW_HOME or
the sources.

    make flow                                                       # into build/flow
    signoff sim signoff/slicer.toml flow --corner tt --out OUT      # the bench, benches/flow.py

The bench prints `worst_slack_ns` (the worst setup or hold slack over both corners, after routing,
with OpenRCX parasitics and the derate) and `violations` (detailed-route DRC errors, antenna
violations after repair and KLayout DRC markers). It fails, printing no figure, when the flow fails
or a report, a metric or a corner is missing or unreadable. The corner report and the flow's own
worst slack in its metrics must agree.

## Corners and settings

| Setting | Value |
|---|---|
| Clock | clk, 1000 ns; uncertainty 5 ns setup, 0.05 ns hold |
| Derate | 0.95 early, 1.05 late, on cells and nets, in the SDC (every stage and the final report read it) |
| slow | sky130_fd_sc_hd__ss_100C_1v60 |
| fast | sky130_fd_sc_hd__ff_n40C_1v95 |
| Synthesis | the platform's typical Liberty |
| Floorplan | CORE_UTILIZATION 30, PLACE_DENSITY 0.60 |
| Repair | HOLD_SLACK_MARGIN 0.1 ns, TNS_END_PERCENT 100 |
| Seed | OR_SEED 1 |

The slow corner is pessimistic for 1.62 V and 70 C. The fast Liberty stops at 1.95 V, 30 mV short of
the supply's top, which the 5 % early derate and the hold margin are taken to cover. This was not
checked at 1.98 V, since the kit has no such library.

The routed result was the same (identical DEF) with NUM_CORES 2 and 8.

## Ports

| Port | Constraint | Reason |
|---|---|---|
| trim_ovr, trim_in[5:0] | input delay 300 ns max, 0 min | test-mode pins, 30 % of the period |
| cal_short, cal_reset, ota_hold, trim[5:0], done | output delay 300 ns max, 0 min; 20 fF | switches and the trim DAC beside the block |
| rst_n, en, cmp | max delay 100 ns, no hold check | asynchronous, synchronised inside |
| all inputs | driven by sky130_fd_sc_hd__buf_2 | |

OpenSTA's check_setup reports the three asynchronous inputs as lacking an input delay, and csync1's
D pin as unconstrained for hold. Both are deliberate.

## Clock gate

Yosys maps the RTL's latch (transparent while clk is low) to $_DLATCH_N_. The platform's latch map
makes that one sky130_fd_sc_hd__dlxtn_1 with GATE_N on clk, and the AND becomes a
sky130_fd_sc_hd__and2_1 (instance _143_) whose output is gclk. The flow doesn't use
sky130_fd_sc_hd__dlclkp, which it only places for clock gates that it inserts itself.

OpenSTA infers a clock-gating check on the AND (path group "gated clock"). The enable at B must be
stable before clk rises at A (setup) and may change only after clk falls at A (hold). The latch's D
is timed against the latch's own edges, and gclk is propagated through the AND to the FSM's
registers. The flow's worst slack therefore includes both the gate and the latch. The tree builder
puts the latch on a later branch (clk_regs, behind two delay buffers) than the AND's clock pin, and
the gate's hold check has the small margin:

| Check (final, RCX, worse corner) | Slack, ns |
|---|---|
| gating hold at _143_/B | 0.34 (fast) |
| gating setup at _143_/B | 493.33 (slow) |
| latch D hold | 0.27 |
| latch D setup | 493.73 |

If the tree clocked the latch earlier than the AND, a new enable could reach B while clk is still
high at A and shorten a gclk pulse. The gating hold check would then show a negative slack, and so
would the bench's worst slack.

## Results

From `signoff sim signoff/slicer.toml flow --corner tt --out /work/runs/flow/sim1` (routed layout,
OpenRCX parasitics), about 110 s of wall time on 2 cores:

| Figure | Value |
|---|---|
| worst_slack_ns | 0.1552 (fast hold, rsync1 to rsync2) |
| slow setup / hold | 99.39 / 0.63 ns (setup: the 100 ns bound on cmp) |
| fast setup / hold | 99.81 / 0.16 ns |
| violations | 0 (route DRC 0, antenna 0, KLayout 0) |
| Cells | 233, 24 of them hold buffers; utilisation 44 % of a 4723 um2 core |

The gate figures above come from an OpenSTA session by hand on the same routed database and SPEF,
with both Liberty corners. Its four per-corner slacks matched the flow's.

## DRC coverage

The stock flow's only layout DRC on sky130hd is KLayout with the platform's deck (`make drc`). That
deck runs the back-end and off-grid rules, while its front-end rules are switched off
(`FEOL = false`). run.sh uses a run-time copy of the deck set to one thread. The stock flow has no
Magic DRC, so the violation count contains none.
