# The loop bench's step comes after the lock by construction (L1, L6)

**Failure.** With the bench's old registers the power-on re-phase ended near edge 19,
gear 0 began at 28, gear 1 at 60, gear 2 at 108, and two 32-cycle lock windows put the
earliest lock at 172, after the 15 ps step at cycle 170: `locked` needed the lock before
the step, so the bench printed 0 whatever the circuit did (design review L1). The three
loop runs of a clean-clone CI then hit their 75-minute time-out (L6).

**Cause.** The step cycle was a fixed number chosen by hand, not derived from the
registers, and the run's length was fixed by seconds of budget rather than by what the
comparison needs.

**Fix.**
- The bench's own harness (in the d_cosim wrapper tb/loop_cosim.v, not in the product's
  logic) raises `step_en` STEP_MARGIN reference cycles after the lock flag rose (8; 2 was tried on 2026-12-21
  and gave 26.1 % at slow: docs/notes/loop-bench-time.md; at every corner since
  docs/notes/loop-slow-step-gear.md), on a falling reference edge, and the deck's B source then passes the copy of
  the reference that is 15 ps later. `done` rises AFTER_STEP reference cycles (72 at first, 66 since) after
  the step and ngspice's `stop when v(done) > 0.5` ends the transient there. So the step
  follows the lock and the run ends when the comparison has its cycles, whatever the
  lock's cycle.
- The cap on the run (the transient's stop time) is computed from the registers: the
  start-up (22 cycles: reset synchronisers, power-on re-phase, load, SETTLE_CYCLES = 2,
  the re-phase), the latest lock of the model over the bench's own starts (this corner's
  probe, preload error +-1 MHz, residue +-0.5 ns), the margin and AFTER_STEP.
- The start-up before gear 0 went from about 28 cycles to about 19: SETTLE_CYCLES 2
  (the LC tank settles in a few ns), and gear 0 starts on `rph_done` without waiting for
  the re-phase handshake to end.
- tb/test_bench_schedule.py runs the logic in the bench's wrapper with the register
  defaults and the bench's timing (reset at 20 ns, chain restart a reference period after
  the releasing edge, detector decision 150 ps after clk_fb), closed around the model's
  DCO and detector: the lock comes before the step, holds through it, and `done` comes
  AFTER_STEP reference cycles after the step (run: `make cocotb`).
- `stop when` in batch mode was checked on a small deck (ngspice 45, 2026-12-20): the
  transient stops at the condition, and `write` and the commands after it run.
