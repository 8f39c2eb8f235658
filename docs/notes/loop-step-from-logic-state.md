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

**Fix (built).**
- tb/loop_cosim.v (STATE_LOG = 1, set by the bench) writes the loop core's registers
  after every clk_fb rising edge into loop_state.txt in the run folder: seq's state,
  level and count, the coarse code, the integrator, the delta-sigma accumulator, the fine
  units, the decision taken (UPD), the lock flag, the lock detector's window, UP count,
  spoil flag, good count, run and last decision, the ride's arm and repeat flags, and
  tracking's mean integrator.
- model/loop.py: `logic_from_state` builds the model's logic from those registers, and
  `simulate(start=...)` goes on from them cycle for cycle.
- benches/loop.py, `model_response`: the model starts at the run's step cycle ks from
  the logged registers of that cycle's clk_fb edge and from the run's phase error there,
  `e_0 = e_ks - theta`. theta (`decision_point_ps`) is the error at which the run's own
  detector turned over the 32 cycles before the step, read from the logged decisions:
  refbuf's delay from the reference pin plus the detector's offset, which the model has
  not. A first cut took the run's 32-cycle mean instead; on the model itself with a
  1 MHz DCO offset that left 4.5 % against a run that should give 0, since a bang-bang
  model decides against its own frame. The model's DCO is the probe's with its f0 set
  from the run's own codes and decisions over the 32 cycles before the step
  (`model_f0_shift_khz`). Started from the logic's integrator, a DCO 1 MHz off would
  ramp the phase 2 ps a cycle, which gear 2's integral takes ~170 cycles to remove. The
  figure's definition stays: 8-cycle means from the run's 32-cycle pre-step mean, the
  largest difference over 64 cycles, as a share of the 15 ps step.
- `step_error_spread_pct`: the same step from the same state, with the delta-sigma
  accumulator at each of 32 points of its range (acc + j 2^10/32). Each response is
  compared with the run's, and the spread is the largest figure less the smallest.
  Placements in time (the step j cycles later from the same state) were tried first.
  Past the lock window's end the lock is proven, and the 15 ps step's run of ~50 equal
  decisions then rides through at RUN_RIDE = 48. That put 115 to 136 % into the "spread"
  at typ on the model: another response, not a placement.

**Schedule: tried, and put back.** The issue proposed a step soon after gear 2 at slow
and fast, to shorten those runs. The harness got the mode: STEP_ON_LOCK = 0 steps 8
cycles after gear 2's entry and ends the run 66 cycles after the step, but not before the
lock flag is up, so that row `lock_corners` ("lock flag up by the run's end and never
dropped after it rose") could still be met. The slow run below used it and did not lock:
the step's response at slow rings, with runs of 43 DOWN and then more than 55 UP
decisions. Each run spoils a lock window (RUN_LOCK = 24), so the run reached its cap (270
cycles) with `locked = 0`. The model started from the same logged state locks 182 to 246
cycles after such a step (8 accumulator placements; build/t4/lock_after.py, a by-hand
script in this attempt's worktree, not committed, as are the other build/t4 scripts
named here). That is
later than the lock-led schedule's end, so that schedule is shorter. From that state with
no step, the model locks 22 cycles later, and a step 8 cycles after that lock holds the
lock (longest run 73, under RUN_MAX = 96). The bench therefore steps 8 cycles after the
lock at every corner again, as before (benches/loop.py `step_on_lock`; the cap stays the
lock-led bound). The gear-2 mode remains in the harness, tested
(tests/test_loop_state_log.py), and unused.

**Tests.**
- tests/test_loop_state_log.py builds the wrapper with STATE_LOG = 1 and runs it in
  ngspice on tb/cosim_smoke.sp's ideal clocks. It checks one log line per clk_fb edge,
  at that edge's time, and the gear-2 mode's step 8 cycles after gear 2. With a short
  AFTER_STEP, `done` waits for the lock. The model's logic, started from the first
  gear-2 edge's registers and fed the logic's decisions, matches the logic at every later
  edge (46 edges): code, integrator, accumulator, fine units, state, lock window, run,
  tracking mean and lock flag.
- tests/test_model_start_state.py: on a synthetic run (the model's own loop, its
  registers logged as the harness logs them, DCO offsets 0, +0.6 and -1 MHz), the model
  from the state reproduces the run (figure under 0.5 %) and finds the offset within
  10 kHz.
- `make cocotb`: 70 tests, 0 failures (tb/test_bench_schedule.py holds the wrapper's
  lock-led harness).

**The slow transistor run** (`signoff sim signoff/shrewdclock.toml loop --corner slow`,
commit 6edcf66, started 04:35 UTC on 2026-12-23, 3157 s = 52.6 minutes wall, 270
reference cycles to the cap, 441,494 time points; another worker's loop run shared the
machine). The step followed gear 2's entry. Its printout and the by-hand replot of the
same folder (`python3 benches/loop.py --corner slow --replot --dir RUN`, commit b33c575)
agree:

| figure | value |
|---|---|
| code_4ghz, kfine_mhz, kp_acq_khz, kp_trk_khz | 48, 0.9726, 423.52, 105.21 |
| gear0_cycle, gear2_cycle, step_cycle | 27, 161, 170 |
| lock_cycle, locked | -1, 0 (no lock by the cap: the schedule above) |
| model_f0_shift_khz | +75.6 |
| decision_point_ps | 113.77 (the run's 32-cycle pre-step mean: 114.02) |
| step_error_pct | 10.1 (row limit 20) |
| step_error_spread_pct | 9.7 (the 32 placements: 5.3 to 15.0 %) |

The plot of that run (its lock_slow.png, remade by the replot) shows the model on the
run's response from the step to the end.

**What is left between the two** (build/t4/replay.py on the same folder: the model's DCO
driven open-loop by the logic's logged codes and the run's own decisions from the run's
error at the step). Through the first 44 cycles both loops take the same decisions and
the same codes, and the model's integrator equals the logic's. Yet the run's phase
climbs about 0.04 ps a cycle faster: 0.6 ps by cycle 16, 1.65 ps by cycle 44. So in a
long run of DOWN decisions the transistor DCO sits ~19 kHz lower than the model's DCO
under the same codes, once the offset is set from the alternating cycles before the
step. That is a proportional step ~37 kHz larger than the probe's 105 kHz in a held
state, or an asymmetry of the detector's UP line within the cycle (the proportional
cell's settling, or the detector's output between decisions). The run turns to UP
at cycle 44 and the model at 48; those four are the only decisions of the 64 that
differ. The errors differ by at most 1.93 ps and the 8-cycle means by at most 1.5 ps
(10.1 %; build/t4/diff.py). At
slow the row is met with this start, so item 6 of issue 14 (a new term in the model) was
not taken up. This is the term to measure first if typ or fast miss.

**On the model alone** (each corner's extracted-DCO figures from docs/blocks/dco.md's
table: fine unit 0.9823 / 0.9670 / 1.0266 MHz, kp_acq 356.5 / 365.8 / 335.2 kHz, kp_trk
100.3 / 99.8 / 97.1 kHz, mids 0. The bench's 15 starts: preload error +-1 MHz, residue
+-0.5 ns. The step 8 cycles after the lock at typ and after gear 2 at slow and fast. The
"run" is the model itself. By hand: build/t4/spread_study.py in this attempt's worktree,
2026-12-23.)

| corner | spread, noise-free run | spread, run with 1 ps detector jitter | figure against the jittered run |
|---|---|---|---|
| typ | 9.8 to 13.1 % | 3.9 to 13.1 % | 0.0 to 8.9 % |
| slow | 8.1 to 12.9 % | 5.9 to 12.9 % | 0.0 to 9.1 % |
| fast | 10.2 to 13.7 % | 5.6 to 13.7 % | 0.0 to 12.5 % |

The spread is 4 to 14 % at every corner, 9.7 % in the slow transistor run. That is below
the 20 % limit but not far below it: the 15 ps step's recovery crosses whole fine units
(~2 ps a cycle each), and where the accumulator stands decides when. A figure within
about 10 % of the limit therefore says little either way.

**State.** `T4` is off signoff/pending: the bench starts the model from the logic's
state and prints the spread. `model_agreement` stays on it. At slow it was met with the
new start (10.1 %) only in the gear-2 schedule that is no longer the bench's; typ and
fast have not been run with the new start, and no corner has been run with the final
schedule.
