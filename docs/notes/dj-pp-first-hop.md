# dj_pp: the first hop across a pair after lock breaks 6 ps

**Seen.** Bench `model` (`signoff sim signoff/shrewdclock.toml model --corner C`,
2026-12-20). Without hops the fitted loop's peak-to-peak phase error after lock is
4.617 ps at typ and 4.541 ps at slow (`dj_pp_nohop_ps`, within the row's 6 ps). With
the forced hops of the second review's case 2 (the loop locked at a pair's lower code,
the DCO drifting until the fine bank overflows, a hop up, the drift reversed, a hop
back down across the same pair) `dj_pp_hop_ps` is far over it:

| attempt | logic | typ | slow |
|---|---|---|---|
| 1 | hop by the fixed HOP_STEP (12.0 units), settling in gear 1 (commit 9247f56, typ run of 17:33) | 421.2 ps, lock lost in 6 of 8 pairs, longest run 121 | not run |
| 2 | learned step per code pair; an unlearned pair settles through gear 0's levels, then gear 1 (commit 5e15a4b and the gear-window fix of b9a17d9; typ from the refit of that run's measured.json, `benches/model.py --refit`) | 64.9 ps, lock held in every pair | 78.9 ps (run of 18:22), lock held, longest run 26 |

**Cause.** At the first hop across a pair the integrator moves by HOP_STEP, not by the
pair's true step: at typ the measured steps are 11.27 to 11.94 MHz against HOP_STEP's
13.2 MHz (-15 %), at slow 12.95 to 13.84 MHz against 13.0 MHz. A frequency error df
after the hop moves the phase by df / f x T_ref a reference cycle: 8 ps a cycle at
4 MHz, 2 ps at 1 MHz. No settling can keep such an error inside 6 ps peak-to-peak once it
has happened: gear 1 (400 kHz proportional, 1/16 unit a cycle) needs tens of cycles and
lets the phase run (attempt 1: runs of 120, lock lost); gear 0's levels (attempt 2)
hold the lock and the run monitor but their own 4-unit proportional step swings the
phase by +-40 ps while they halve, even when the step is nearly right (slow: 6 % off,
still 57 to 79 ps). The second hop across the same pair uses the learned step (within
0.125 unit in the model) and settles in gear 1 alone: 1 to 3 ps (docs/notes/loop-learned-hop.md).

**Next attempt.** The row needs the step of a pair known before the first hop after
lock, to about a quarter of a fine unit. The lock code's two neighbouring pairs can be
learned during the cold start, before the lock flag: a hop up and back, a hop down
and back, each settled as now, about 420 reference cycles (3.4 us), which the lock-time
row's 25 us holds (15.3 us now). A pair further away is crossed only after a drift of
more than one coarse step (about 100 C at typ's -20 ppm/C). A model check of the idea
(2026-12-20, a one-off script, not kept: model/loop.py's Logic with its table filled at
the start with the two neighbouring pairs' true steps rounded to the table's 1/8 unit,
then benches/model.py's `hop_run` on the typ run's measured figures): the forced hops
across each of the 8 measured pairs give 4.59 to 5.10 ps, lock held, longest run 23 to
27, against 64.9 ps without. A learned step can be off by more than the rounding (up to
0.225 unit in tb/test_hop.py), so the margin is thin.

**Model study of the calibration (2026-12-21, a one-off script, not kept).** Each pair's
step learned the way the logic learns it, by one earlier up-and-back hop across the pair
(`hop_run` once with model/loop.py's Logic, its learned table then carried into a second
`hop_run` from the same start), on the measured figures of the clean-clone CI run of
41abf2d (`spec/model/CORNER/measured.json`): the learned steps lie within 0.10 unit of
the measured ones, and the forced hops of case 2 give 4.59 to 5.10 ps at typ, 4.54 to
4.96 at slow and 4.88 to 4.95 at fast, lock held, longest run 22 to 28 (the first hop
across each pair in the same runs: 56.6 to 78.9 ps). So one up-and-back hop across each
of the lock code's two neighbouring pairs before the lock flag would bring the row inside
its 6 ps with about 0.9 ps to spare. Not built yet (it changes the cold start in the
model and the logic alike, with its cocotb cases): the row stays on `signoff/pending`
with its best figure.
