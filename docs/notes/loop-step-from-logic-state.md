# Loop bench: the model's step response starts from the logic's own state (T4)

Attempt 2 of `model_agreement` with the extracted DCO (attempt 1:
docs/notes/loop-step-error-extracted-slow.md).

**Failure.** `step_error_pct` moved with where the 15 ps step landed in the locked
delta-sigma pattern: the model started from the preload and took its step as many cycles
after its own lock as the run's came after the run's, so the two loops met the step with
different integrator and accumulator states. The fitted model alone, its step moved over
62 cycles, spanned 4.0 to 44.2 % against one slow run (design review T4); the clean-clone
CI run of 980171f gave 7.7 / 2.6 / 21.9 % at typ / slow / fast.

**Cause.** Not a term of the circuit: the comparison's start. The model's own
acquisition left it with another integrator fraction and accumulator at its step, and at
the lock's fractions the delta-sigma's pattern repeats only every few tens of cycles.

**What was built.**
- tb/loop_cosim.v (STATE_LOG = 1, set by the bench) writes the loop core's registers
  after every clk_fb rising edge into loop_state.txt in the run folder: seq's state,
  level and count, the coarse code, the integrator, the delta-sigma accumulator, the fine
  units, the decision taken (UPD), the lock flag, the lock detector's window, UP count,
  spoil flag, good count, run and last decision, the ride's arm and repeat flags and
  tracking's mean integrator.
- model/loop.py: `logic_from_state` builds the model's logic from those registers and
  `simulate(start=...)` goes on from them cycle for cycle.
- benches/loop.py: `model_response` starts the model at the run's step cycle ks from
  the logged registers of that cycle's clk_fb edge and from the run's phase error there,
  `e_0 = e_ks - theta`, where theta (`decision_point_ps`) is the error at which the run's
  own detector turned over the 32 cycles before the step (from the logged decisions:
  refbuf's delay from the reference pin plus the detector's offset, which the model has
  not; a first cut took the run's 32-cycle mean instead, and on the model itself with a
  1 MHz DCO offset that left 4.5 % against a run that should give 0, because a bang-bang
  model decides against its frame). The model's DCO is the probe's with its f0 set from
  the run's own codes and decisions over the 32 cycles before the step
  (`model_f0_shift_khz`): started from the logic's integrator, a DCO 1 MHz off would ramp
  the phase 2 ps a cycle, which gear 2's integral takes ~170 cycles to remove. The
  figure's definition is unchanged: 8-cycle means from the run's 32-cycle pre-step mean,
  the largest difference over 64 cycles, as a share of the 15 ps step.
- `step_error_spread_pct`: the same step from the same state, the delta-sigma
  accumulator at each of 32 points of its range (acc + j 2^10/32), each response against
  the run's; the largest figure less the smallest. Placements in time (the step j cycles
  later from the same state) were tried first: past the lock window's end the lock is
  proven, and the 15 ps step's run of ~50 equal decisions then rides through at
  RUN_RIDE = 48, which put 115 to 136 % into the "spread" at typ: another response, not a
  placement.
- Schedule: at slow and fast the step follows gear 2's entry by STEP_MARGIN = 8 cycles
  (STEP_ON_LOCK = 0), and the harness ends the run AFTER_STEP = 66 cycles after the
  step but not before the lock flag is up, so that `locked` (row `lock_corners`: "lock
  flag up by the run's end and never dropped after it rose") is judged as before: the
  flag rose, held to the end, and the step's response is in. At typ the step still
  follows the lock (row `lock_typ`: held through the step). The run's cap stays the
  lock-led bound at every corner. `pp_locked_ps`, `mean_locked_ps` and
  `src_skew_locked_ps` are taken from the lock to the step, or, where the lock rose in
  the step's response, from 32 cycles after the step (at the earliest the lock) to the
  end.

**Tests.** tests/test_loop_state_log.py builds the wrapper as the bench does at slow and
fast and runs it in ngspice on tb/cosim_smoke.sp's ideal clocks: one log line a clk_fb
edge at its time; the step 8 cycles after gear 2; with a short AFTER_STEP `done` waits
for the lock; and the model's logic from the first gear-2 edge's registers, fed the
logic's decisions, matches the logic's code, integrator, accumulator, fine units, state,
lock window, run, tracking mean and lock flag at every later edge (46 edges).
tests/test_model_start_state.py: on a synthetic run (the model's own loop, its registers
logged as the harness logs them, DCO offsets 0, +0.6 and -1 MHz) the model from the state
reproduces the run (figure under 0.5 %) and finds the offset within 10 kHz.

**On the model alone** (each corner's extracted-DCO figures from docs/blocks/dco.md, the
bench's 15 starts, preload error +-1 MHz and residue +-0.5 ns, the bench's schedule at
each corner; the "run" is the model itself; by hand, build/t4/spread_study.py in the
worktree of this attempt, 2026-12-23): `step_error_spread_pct` 9.8 to 13.1 % at typ, 8.1
to 12.9 % at slow, 10.2 to 13.7 % at fast; with 1.5 ps... (see below)

**The slow transistor run.** (below)
