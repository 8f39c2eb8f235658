# Flow: global routing's incremental pass failed with the ride's 27 more cells

**Failure.** The clean-clone CI run of 9f14f11 (2026-12-23: review U2's ride change in
the RTL, 17,180 cells against 17,153 in the run of 980171f) ended SIGNOFF FAIL: bench
`flow` exited with `[ERROR GRT-0232] Routing congestion too high` in ORFS's global
routing step (5_1_grt), and the loop bench's own flow for the power row
(benches/logic_power.py) stopped the same way, so `power_mw` was not printed. No other
row failed that is not on signoff/pending.

**What the log shows** (build/signoff/shrewdclock/spec/flow/typ/make_grt.log of that
run, read in full): the first global route passed with 20.75 % of the routing resources
used and no overflow on any layer. The error came after it, in the incremental global
route of the timing repair: repair_timing at the slow corner chased a worst setup of
-7.78 ns on `u_gw.win_mean[11]` (the unmet row `logic_setup_slack`) through some 1,200
iterations of buffering and resizing, and the incremental route that followed reported
the congestion.

**Where the congestion was.** The congestion report of that run, written at the error
(reports/ihp-sg13g2/clkgen/base/congestion.rpt), lists 8 tiles, one column
at x 576.0 to 583.2 um, y 417.6 to 475.2 um, each with 19 vertical tracks used of 18:
an overflow of one track in each. The repair had added only 42 cells (17,138 to 17,180,
+0.2 % area) and moved the worst setup from -8.174 to -7.777 ns (global-route
parasitics); after some 160 iterations it only cycled, each pass ending where the last
began (-7.777 to -7.786 ns). The design is not short of
routing as a whole; the incremental route, which gives up on any overflow, met one
column that the repair's moves kept rerouting.

**Attempts** (each on a copy of that run's folder, from its post-CTS database 4_cts.odb
of the ride's RTL: `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk WORK_HOME=.
NUM_CORES=3 grt` with the setting on the command line, 2026-12-23, by-hand run
folders a1 to a5; slack after the stage by OpenSTA with placement parasitics,
one Liberty corner at a time):

| setting at global routing | GRT | setup repair | hold repair at the stage | setup slow / fast | hold slow / fast | minutes |
|---|---|---|---|---|---|---|
| as in config.mk (TNS_END_PERCENT 100, last gasp) | fail, GRT-0232 | 1,193 iterations | not reached | | | 6.8 (in the CI run) |
| SKIP_INCREMENTAL_REPAIR = 1 | pass, 20.75 % | none | none | -7.206 / -1.024 ns | 0.314 / 0.103 ns | 1.2 |
| TNS_END_PERCENT 0, SKIP_LAST_GASP 1 | pass, 20.75 % | worst endpoint, 12 s | 8 endpoints, 4 buffers (0.105 ns) | -6.934 / -0.923 ns | 0.314 / 0.103 ns | 1.4 |
| the same from flow/pre_grt.tcl (NUM_CORES 2) | pass | the same | the same | | | 2.0 |
| SKIP_LAST_GASP 1 alone (NUM_CORES 2) | fail, GRT-0232 | the same cycle as without it, 1,193 iterations | not reached | | | 3.4 |
| TNS_END_PERCENT 0 alone (NUM_CORES 2) | pass, 20.75 % | worst endpoint, then the last gasp (179 resized, TNS -1,338 to -1,180 ns), 100 s | 8 endpoints, 8 buffers (0.105 ns) | -6.933 / -0.925 ns | 0.314 / 0.103 ns | 3.4 |

The post-CTS database itself: -7.206 / -1.024 ns setup, 0.314 / 0.103 ns hold (post_cts.tcl
repaired hold to 0.103 ns with HOLD_SLACK_MARGIN 0.1). MAX_REPAIR_TIMING_ITER is listed in
this ORFS's variables.yaml but its repair_timing_helper (scripts/util.tcl) does not pass
it, so an iteration bound is not a setting here.

The cycle is the repair's pass over every violating endpoint, not the last gasp:
without the last gasp it failed the same way, and TNS_END_PERCENT 0 alone routes. The
last gasp after the worst endpoint only lowers the total negative slack (not a row) at
1.5 minutes more; the worst slacks are the same, so the fix skips it too.

**Cause.** The stage's full setup repair chases an endpoint that the RTL cannot meet
(the unmet row logic_setup_slack, -7.2 ns at slow after the clock tree): it cycles for
minutes, and an incremental route inside it met the one-track overflow above. With the worst endpoint alone and no last gasp it takes the same first
moves (42 buffers, 14 resized, 66 pins swapped: the state the full repair reached by its
130th iteration) and stops.

**Fix.** flow/pre_grt.tcl, sourced by ORFS before global routing (PRE_GLOBAL_ROUTE_TCL
in flow/config.mk; benches/flow.py copies it into the run folder), sets
TNS_END_PERCENT 0 and SKIP_LAST_GASP 1 for that stage alone. Kept: global routing's
repair_design and its hold repair (HOLD_SLACK_MARGIN 0.1), and post_cts.tcl's full
repair (every endpoint, last gasp) after the clock tree. Skipping the stage's repair
(SKIP_INCREMENTAL_REPAIR) also routed, but repairs no hold with global-route parasitics
and left setup 0.27 ns worse. No limit or gate changed; logic_setup_slack stays unmet and
on signoff/pending.

**The ride's RTL through the whole bench with the fix** (`PATH=$PWD/.venv/bin:$PATH
signoff sim signoff/shrewdclock.toml flow` on branch wip-u2b at bb953f1 (run as 361497c, the same tree before its parents' commit messages were reworded), 2026-12-23,
41.4 minutes, nothing else of this branch running beside it; exit 1 on the unmet row
logic_setup_slack alone). The clock tree's stage and global routing's repair gave the
same figures as the by-hand attempt above (post-CTS -6.749 ns after its repair, global
routing's repair on the worst endpoint, 4 hold buffers). Routed:

| figure | this run (ride, fix) | clean-clone CI run of 980171f (no ride) |
|---|---|---|
| setup slow / fast | -7.068 / -0.983 ns | -6.553 / -0.739 ns |
| hold slow / fast | 0.310 / 0.102 ns | 0.257 / 0.077 ns |
| DRC (main deck and extra rules) | 0 | 0 |
| cells | 17,183 | 17,153 |
| slew, capacitance violations; unsynchronised crossings | 0; 0 | 0; 0 |
| minutes: synth, floorplan, place, cts, grt, route, finish, DRC | 0.47, 0.16, 0.69, 1.22, 1.38, 11.98, 0.61, 24.72 | 0.79, 0.26, 1.72, 5.30, 4.97, 14.73, 0.83, 30.91 |

The worst setup is still UPD's half-cycle path (upd_q to u_dsm.f[18], 58 cells at
slow). New at slow: an APB path, pwdata[0] to the output pslverr, -0.779 ns (pclk; in
the run of 980171f the worst pclk path was pwdata[1] to prdata[30] at +0.077 ns). It is
not the bound repair's doing: that path is already -0.92 ns after post_cts.tcl's full
repair (placement parasitics), where the run of 980171f had +0.03 ns.

The logic's power by hand on this routed netlist (`python3 benches/logic_power.py
--netlist .../6_final.v --spef .../6_final.spef --sdc .../6_final.sdc`, typical Liberty,
the by-hand DCO of `typ_dco()`, 128-cycle window, 9 s): 15.357 mW (sequential 10.922,
clock 3.607, combinational 0.828), all 55,552 pins annotated; the same by hand on the
routed netlist of the run of 980171f (its RTL, main at dcad3f8): 15.262 mW. The loop
bench's own figure (its probe's DCO and preload) was 15.756 mW in that run; with the
ride it is not yet measured.

**In the clean-clone CI run of db7c617** (2026-12-23, main with the ride and U1's
registers, SIGNOFF OPEN): bench `flow` routed in 57.1 minutes with 16,992 cells, DRC 0,
hold 0.305 / 0.099 ns and setup -6.339 / -0.663 ns at slow / fast, no unsynchronised
crossing; the loop bench's power row at typ gave 23.192 mW (15.974 of logic, 7.218
analog) against its 24.
