# The loop bench doesn't fit review L6's minutes

**Seen.** Review L6 asks the loop bench for 60 minutes at typ and 45 at slow and fast on
a loaded machine. The recorded attempts:

| attempt | what changed | typ | slow | fast |
|---|---|---|---|---|
| 1 | cap 250 cycles, step at a fixed cycle (issue 2's bench) | time-out at 75 min, no figure | time-out | time-out |
| 2 | step from the lock, start-up cut to ~25 cycles, cycle counts from the registers (clean-clone CI of 41abf2d) | 88.8 min, 223 cycles | 86.4 min, 226 | stopped at its 100-minute time-out |
| 3 | step 2 cycles after the lock (was 8), the run ends 66 cycles after the step (was 72), `signoff run -j 6`: by hand, three loop runs at once on the 8 cores (short tests and a contention check beside them for some minutes), 2026-12-21 00:01; then the clean-clone CI of 9914979 | by hand 70.1 min, 211 cycles (`build/runs/loop_typ_s50`); CI 73.0 min, 211 cycles, 11.8 % | CI 70.6 min, 214 cycles, but `step_error_pct` 26.1 % (row `model_agreement`: at most 20) | by hand 78.0 min, 227 cycles, 19.4 % (`build/runs/loop_fast_s1`); the CI run was stopped once slow had failed |
| 3b | the step 8 cycles after the lock again, the rest as in 3 (clean-clone CI of 6c18b72, 98 minutes in all, SIGNOFF OPEN) | 84.4 min, 217 cycles, 10.2 % | 82.3 min, 220 cycles, 8.8 % | 96.0 min, 233 cycles, 11.1 %, 4 minutes inside its time-out of 100 (raised to 110 after it) |

The same attempt at 40 steps a DCO cycle instead of 50 (`--steps 40`, typ, same hour)
took 73.0 minutes for 244 cycles: 16 % fewer time points a cycle (1,359 against 1,627)
but 8 % more time a point (12.2 against 11.3 ms), and its probe still ran at 50 steps, so
its DCO ran ~3 MHz below the probe's and the lock came at 175. 50 steps stay.

**Cause.** The cost is the deck, not the schedule around it: 11 to 12 ms a time point
(78 % of it device evaluation of ~210 PSP transistors, 3.6 Newton iterations a point,
`rusage` of the CI run of 41abf2d) and 1,627 points a reference cycle at 50 steps a DCO
cycle, so 18 s a reference cycle on a machine with three runs, 20.6 s in CI. The lock
itself comes 117 to 134 cycles after gear 0 (gear 0 about 50, gear 1 about 33, the
32-cycle lock window), and the step's response needs at least 64 cycles; with the 25
cycles of start-up that is at least 210 cycles, 63 minutes at 18 s. The gear schedule
was searched on the model for a faster lock (SHIFT_WIN_LOG2 2 or 3, SHIFT_WIN1_LOG2 3 or
4, G0_STEPS 1 to 3, KP0 4 or 8, each over 81 starts at the three corners' measured steps,
residue -0.5 to +0.5 ns, preload +-1 MHz, a one-off script): the median lock moves by at
most 13 cycles and every faster set has a worst start two to five times later than the
register defaults' 189 cycles, so the defaults stay.

**Fix (this attempt).** The run ends 66 cycles after the step (64 for the comparison, one
for the last edge's clk_fb, one for the stop), and `make check` runs `signoff run -j 6`,
so that the three loop runs keep whole cores while the other benches share three (they
took ~190 core-minutes in the CI of 41abf2d and finish inside the loop's time): in the
CI of 9914979 a reference cycle cost 18.4 s at typ against 20.6 s in the CI of 41abf2d.
The step 2 cycles after the lock instead of 8 was tried too and taken back: each
response's mean over the 32 cycles before its step then reaches back before the lock,
and slow's comparison went from 8.8 to 26.1 % (typ 10.2 to 11.8 %, fast 19.4 %). The
model alone, its step moved from 0 to 16 cycles after its lock, differs from itself by
3 to 7 % of the step (the bang-bang limit cycle's state at the step), so part of each
figure is that state, not the model. With the step 8 cycles after the lock and 64 cycles
compared (a part of the 72 compared before), the comparison can only equal or undercut
the CI of 41abf2d at typ and slow, and the fast run of the project's CI of af91e8b,
where `model_agreement` passed at every corner.

**What the comparison gave up.** It now covers 64 cycles after the step, not 72. 64 is
the architecture's least (R11: "at least 64"), but it is a narrower window than before,
so the figure can only stay the same or drop. In the CI of 6c18b72, typ and slow gave the
same figures with 64 cycles as the CI of 41abf2d gave with 72 (10.2 and 8.8 %). No CI has
compared fast over 72 cycles with the step 8 cycles after the lock. The project's CI of
af91e8b did, and the row passed there, but that run's figure is not on record here.

**Still open.** 60 and 45 minutes are not reached; a faster lock needs a gear schedule
whose worst start is as good as the present one's, or a cheaper deck (fewer devices to
evaluate, issue 7's DCO). `loop_bench_time` stays in signoff/pending with the figures of
the clean-clone run.
