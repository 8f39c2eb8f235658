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

**Cause (not yet proven).** The repair's buffers piled into a few tiles around the
gear window's mean; the run of 980171f, 27 cells fewer, repaired to -6.553 ns and routed.
The design is not short of routing as a whole.

**Fix.** On main the ride change is reverted (docs/notes/phase-hit-ride-swing.md), so
the RTL is that of 980171f's run again. Next: keep the flow's timing repair from
chasing a setup row that the RTL cannot meet (a bound on repair_timing's iterations or
its slack target in flow/config.mk), or more room at PLACE_DENSITY 0.55; then the
ride again, with bench `flow` run on it before the clean-clone CI.
