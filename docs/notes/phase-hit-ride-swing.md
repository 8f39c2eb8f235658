# phase_hit: the ride swung a small hit tens of ps past its twin (U2)

**Failure.** The fourth design review (U2): on the model fitted to the slow corner, a
+10 ps reference phase hit swung the phase 47 ps peak-to-peak with the lock held, against
2.1 ps for its no-hit twin; +8 ps, which did not ride, gave 12.3 ps. Row `phase_hit`
judges only that the lock holds, so it passed.

**Cause.** Two parts, both seen on the model (model/loop.py with a slow-like DCO: fine
unit 0.969 MHz, kp_acq 368 kHz, kp_trk 101.5 kHz, 10.8 units a coarse step; the bench's
156 hit cases, 5 to 300 ps either way, with and without 1.5 ps rms detector noise;
scripts in a scratch folder outside the project, 2026-12-23):
- The ride started at gear 0's level 0, 8 units of digital proportional (about 16 ps a
  cycle). A run of RUN_RIDE = 48 comes after tracking has taken back most of a 10 ps hit,
  so the ride's first steps overshoot by one or two of those cycles: 15 to 30 ps past the
  twin's range for every hit size from 8 to 300 ps.
- With the ride from a gentle level, a 10 to 15 ps hit still swung 7 to 9 ps past the
  twin before it rode: tracking's own integral, wound up over a run of 36 to 45 cycles,
  carried the phase past zero and into a second run of 48 the other way.

**Fix (rtl/seq.sv, rtl/lock_detect.sv, model/loop.py, model/registers.toml).**
- The ride starts at gear 0's last level (KP0 >> G0_STEPS, 1 unit, about 2 ps a cycle).
- While the ride's run goes on, its gain grows with the run's length: at a ride's run of
  160 (about 300 ps of hit taken back at one unit) and every 16 cycles after, the level
  steps down, to level 0. A hit beyond 300 ps then crosses at a higher level and swings
  more; the row's hits end at 300 ps.
- The ride's G0_MAX timeout waits while its run is RUN_RIDE or longer (a hit not yet
  crossed); a ride's run of 255 drops the lock (a hit beyond about 1.4 ns), where it was
  RUN_MAX = 96 at level 0's gain.
- RUN_RIDE 48 -> 34, so that a 10 to 15 ps hit rides on its first run, before the wound-up
  integral carries it over (the ride sets the integrator back to tracking's mean). The
  longest run of the no-hit twins after the lock is 23 to 26 over the three corners'
  DCOs, 32 in the model's grid of starts.

| on the model, worst over the 156 cases | slow | typ | fast |
|---|---|---|---|
| as it was (level 0, RUN_RIDE 48) | 30.28 ps | | |
| last level, RUN_RIDE 48 | 8.91 ps | | |
| last level, RUN_RIDE 40 | 6.26 ps | 6.01 ps | 6.88 ps |
| last level, RUN_RIDE 34 (built) | 4.29 ps | 4.08 ps | 4.92 ps |
| the same, the gain doubled from a ride's run of 96 | 10.77 ps | 12.67 ps | 13.34 ps |

(typ and fast: the same DCO with 0.981 / 1.031 MHz fine units, 356 / 335 kHz kp_acq.)
Every case held and settled; no twin rode. The model bench measures the row on each
corner's fitted model: `phase_hit_overshoot_ps`, own row `phase_hit_overshoot` (at most
6 ps, the budget of dj_pp), with a `#` line a hit size in its log.

**Also seen.** A 1 MHz DCO step in tracking is now held by one ride (1 unit of
proportional with acquisition's analog half), where level 0 took several; the
logic-against-model cocotb case no longer asks for more than one ride
(tb/test_ride.py).

**On the fitted slow model.** Bench `model` at slow on this change
(`signoff sim signoff/shrewdclock.toml model --corner slow`, the venv's Python on PATH as
`make model` sets it, 2026-12-23, 8.7 minutes): `phase_hit_overshoot_ps` 4.434 (every
hit size 1.50 to 4.43 ps), `phase_hit_held` 1, `dj_pp_ps` 7.463 (as before),
`lock_time_us` 17.751, `relock_us` 1.992 (1.800 in the clean-clone CI run of 980171f;
the stretch row's limit is 2 us). A 5 ps hit now rides too (its run reached 36).

**State.** Built in model and RTL alike (cocotb `test_ride` edge by edge against the
model, pytest `tests/test_model_ride.py`, `tests/test_model_phase_hit.py`); the row's
figures at the three corners come from the clean-clone CI run.

**Reverted, then back (2026-12-23).** The clean-clone CI run of 9f14f11 (this change
with T3's refbuf and T4's loop bench) measured `phase_hit_overshoot_ps` 4.199 / 4.434 /
4.506 ps at typ / slow / fast with `phase_hit` held, but the logic's OpenROAD flow,
17,180 cells against 17,153 before, failed global routing with congestion (GRT-0232) in
bench `flow` and in the loop bench's own flow for the power row, and main reverted
0a9a714 and 0b4d707 (4da1531, 60f18d9). The change comes back with the flow's fix: global
routing's timing repair on the worst endpoint alone, without the last gasp
(docs/notes/flow-grt-incremental-ride.md).

**On main again.** In the clean-clone CI run of db7c617 (2026-12-23, SIGNOFF OPEN) row
`phase_hit_overshoot` gave 4.517 / 4.554 / 4.795 ps at typ / slow / fast (at most 6) and
`phase_hit` held at every corner; the logic's flow routed (the note above).

**Open again (issue 28).** In the clean-clone CI run of 8dda492 (2026-12-24) the row gave
4.255 / 4.758 / 6.217 ps, after c2c's new load moved the fitted DCO slightly; the worst
case is not smooth in the fitted DCO (docs/notes/phase-hit-overshoot-sensitivity.md).
