# Loop bench: the cap cut the step's response when the transistor run locked late

**Seen.** Clean-clone CI run of 421a22b (2026-12-24, the c2c of issue 28), bench `loop`
at typ: gear 0 at cycle 28, gear 2 at 186, the lock flag at 220, the 15 ps step at 229
(STEP_MARGIN 8 after the lock, as designed), and the run's cap at 280 cycles, so only 48
cycles of the step's response were in the run against the comparison's 64: `locked =
0`, no `step_error_pct`, no `power_mw` (rows `lock_typ`, `power` and
`model_agreement` at typ unmeasured). The lock itself held through the step (the step's
run of 51 decisions rode through at RUN_RIDE = 34, as designed: the run's own
lock_typ.png, in its run folder, shows the ride's gear 0 from cycle ~265). Slow and fast locked at 188 and 180 with caps
of 272 and 472 and ended at their `done`.

**Cause.** The cap is computed, not measured: the start-up, the model's latest lock over
the bench's own starts (preload error +-1 MHz, re-phase residue +-0.5 ns), the margin to
the step and the cycles after it. At typ the model's latest lock was 175 cycles after
gear 0, its latest gear 2 entry 141; the transistor run entered gear 2 158 cycles after
gear 0 and locked 34 cycles later, as the model does after its gear 2 entry. So the
transistor loop spent 17 cycles more in gears 0 and 1 than the model's latest start.
Why the transistor acquisition is that much slower than the fitted model at typ was not
run down here; the model's step response against the same run's is row
`model_agreement`, which this does not touch. The cap left no room for any lock later
than the model's.

**Fix.** benches/loop.py adds LOCK_SLACK, one lock window (LOCK_WIN, 32 cycles), to the
cap. The run still ends at the harness's `done`, AFTER_STEP cycles after its step, so a
run that locks on the model's schedule takes no longer; one that locks up to a window
later keeps its 64 cycles of response. No row, limit or register changes.

**Run.** Clean-clone CI run of 8dda492 (2026-12-24): caps 312 / 304 / 504 cycles at typ /
slow / fast; the typ run locked at cycle 220 again, stepped at 229 and ended at its
`done` at 295 cycles (`locked = 1`, `step_error_pct` 3.5, `power_mw` 23.522), in 66.3
minutes against the bench's 110.
