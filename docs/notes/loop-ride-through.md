# Phase hits ride through: a long run in tracking no longer drops the lock (T7)

**Failure.** Design review T7: a reference phase step of +25 ps in tracking made a run
of 97 to 98 equal decisions in the model, over RUN_MAX (96): the lock fell, the spine
gate closed and the loop re-phased. On the model with each corner's measured DCO steps
(model/design.py CORNER_STEPS; `design.phase_hit` with RUN_RIDE set above RUN_MAX, which
is the logic before this change; 2026-12-22), of the 14 hits of +-10 to +-500 ps only
the +-10 ps ones held at every corner (2 to 4 of 14), runs 96 to 112.

**What was tried on the model** (model/loop.py's Logic, the hits of `design.phase_hit`,
noise-free, 2026-12-22):

| attempt | the ride | result |
|---|---|---|
| 1 | gear 1 (the brief's plan: 400 kHz analog step, KI1) with the lock held, back to gear 2 on gear 1's rule | gear 1 rings on a hit: its integral (61 kHz a cycle) against its proportional (+-178 kHz) slides only within about 3 cycles of a crossing, so a hit of 50 ps or more overshoots by as much again; 19 to 21 rides a hit and the phase swung to 0.5 to 1.6 ns (held, but no clock to keep) |
| 2 | gear 0's last level (1 unit digital proportional) with the integrator held | no overshoot, but 2.3 ps a cycle: hits from 300 ps made a run of RUN_MAX inside the ride (lock fell); 2 rides a hit (the run had moved the integrator by 48 x KI2 = 0.28 units, which the ride kept) |
| 3 | gear 0's levels from level 0 (8, 4, 2, 1 units), integrator held, the integrator put back to where the run began | one ride for large hits, but 17 rides at 10 ps: the run that rides is often the overshoot of an earlier shorter run, which had already moved the integrator |
| 4 | as 3, the integrator put to tracking's mean (first order over 128 cycles) | one ride a hit, every hit of +-10 to +-1200 ps held at every corner |
| 5 | as 4 on the grid of starts: fast, 1.5 ps jitter, -32 MHz, -1 ns rode 3 times after a lock raised before the loop had settled (120 ps after the lock) | only a proven lock rides (a good window since the lock rose); an unproven one falls at RUN_MAX as before |
| 6 | as 5 with a DCO frequency step of 0.3 to 2 MHz after the lock | each ride put the integrator back to the lagging mean: rides every 100 cycles for thousands of cycles; a ride that follows another with no good window between keeps the integrator (tracking's integral has moved it) |

**Design (built).** rtl/lock_detect.sv, rtl/seq.sv, rtl/loop_filter.sv and model/loop.py
alike; the cocotb case tb/test_ride.py's `test_phase_hit_against_model` holds the logic
and the model equal at every clk_fb edge through a +-300 ps hit and a 1 MHz DCO step.
- In gear 2, a run of RUN_RIDE (new register, 48, index 21 at 0x154) on a proven lock
  pulses `ride`; seq enters RIDE (state 15): gear 0's levels from level 0 on gear 0's
  shift rule, the integral step 0, no centring, the lock flag held, the run and density
  monitor blanked (ld_hold), the spine gate open; back to gear 2 after the last level.
- On the edge into RIDE the integrator takes tracking's mean, A / 2^7 with
  A += I - A / 2^7 in gear 2 (else A = I 2^7): a phase hit moved no frequency.
  A repeated ride (no good window since the last) keeps the integrator instead.
- The lock still drops on the monitor's count (in the ride too: lock_detect judges the
  count in RIDE, and the monitor's FREQ flag counts there), on a lost reference (seq's
  LOST from RIDE), and on a run of RUN_MAX inside the ride: the proportional can't end
  it, which is a hit beyond 1.2 to 1.5 ns at slow and 1.5 to 2 ns at typ and fast, or a
  frequency error beyond what 8 units hold. A lock with no good window since its rise
  does not ride and falls at RUN_MAX as before (so the loop bench's 15 ps step, 8 cycles
  after the lock, sees no ride).
- RUN_RIDE = 48: above the no-hit runs (the grid's longest after lock 32, with jitter
  17 to 20; a learned hop's settling 22 to 28), below a 10 ps hit's run (51 in the
  review's model, 36 to 63 here with and without jitter) and far below a few hundred ps (200 and more).

**Result** (`python3 model/design.py`, 2026-12-22, on the commit that adds this note;
tests/test_model_ride.py holds it): hits of +-10, 25, 50, 100, 200, 300 and 500 ps, each
at a seeded random moment 50 to 400 cycles after the lock, noise-free and with 1.5 ps
detector jitter, at typ, slow and fast: the lock held in every run, one ride a hit,
no slip; the longest settling (back in gear 2 with the phase within 10 ps) 130 / 135 /
131 cycles noise-free at typ / slow / fast (1.04 / 1.08 / 1.05 us) and 128 / 140 / 131
with jitter, the longest after the smallest hits (+-10 ps, which ride late at the end of
their first run). A DCO step of 1 MHz either way is now followed with the lock
held through 4 to 6 rides at the three corners (before: the lock fell at a run of 100 to 104); 8 MHz is lost.
The grid of starts is unchanged (the same lock cycles, slips, peak-to-peak and runs at
every corner, noise-free and with jitter, as the model before this change) and the R3
starts' listed misses are the same.

**cocotb** (tb/test_ride.py, 2026-12-22): +-25 and +-300 ps reference steps in the
closed loop (tb/models.py's ClkgenEnv): one ride each, lock and spine_en high at every
edge, no re-phase, no FLAGS.UNLOCK; a 1 % DCO step either way: a ride starts, the count
drops lock and spine gate 1.47 to 1.48 us later (the row: 4 us); the reference stopped
inside a ride: ref_lost 0.54 us later, seq parks in LOST. tb/test_loop.py's
`test_lock_and_loss` now shows the ride at RUN_RIDE and the loss at RUN_MAX inside it.

**Cost.** lock_detect: ride, ride_keep, ride_arm, ride_rep (4 flops); seq: ld_ride
(1); loop_filter: tracking's mean (23); regs: RUN_RIDE (its APB register and its clk_fb
copy). `tb/synth.sh` (clkgen, typical Liberty, 2026-12-22): 10,728 cells and 2,083 flops
against 10,213 and 2,030 before (bd006df), no latch.
