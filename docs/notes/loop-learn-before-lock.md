# Learning the neighbouring pairs before the lock; no unlearned hop from level 0 (T2)

**Failure.** Design review T2: a hop across a pair not learned yet settled through seq's
HOP0 from gear 0's level 0, whose 8-unit digital proportional moves the phase 16 ps a
cycle: 57 to 79 ps peak-to-peak with the second review's forced hops, against the 6 ps
of `dj_pp` (docs/notes/dj-pp-first-hop.md). Only the second hop across a pair used its
learned step. And a temperature drift can cross a second pair after the lock.

**Design (built).** model/loop.py and rtl/ alike (tb/test_learn.py holds the logic and
the model equal at every clk_fb edge through the learning and a far ramp).
1. *Learning hops before the lock* (rtl/seq.sv, rtl/lock_detect.sv, rtl/loop_filter.sv),
   as docs/notes/dj-pp-first-hop.md proposed. In gear 2, while the lock is not allowed
   (seq's lrn below 4), each window that would raise the lock pulses lock_detect's
   `ready` instead, and seq takes the next step: a hop up across (c0, c0 + 1) and back
   down, then a hop down across (c0 - 1, c0) and back up (force_up / force_dn: a
   loop_filter hop in tracking on the next edge). Each settles and is learned as any hop
   in tracking (HOP0 when its pair is not learned, then HOP; learned at the shift back
   to gear 2). A pair already in the table is not hopped (a relock from kept codes learns
   only what is missing), nor one whose hop would leave the integrator less than
   LEARN_MARGIN (2 units) inside the fine range (loop_filter's can_up, can_dn): that pair
   is at least 32 - S - 2 units of drift away (about 18 MHz, 100 C at slow). When no step
   is left seq pulses `lock_set` and the lock rises on the next edge.
2. *An unlearned hop after the lock* settles from gear 0's last level (KP0 >> G0_STEPS,
   1 unit; HOP0 entered at level G0_STEPS), then gear 1, and is learned. Before the lock
   (the learning hops) HOP0 starts at the level before the last (2 units).
3. *An unlearned pair's step* is HOP_STEP with the last correction learned (any pair's:
   the corner's offset from the design value), not HOP_STEP alone; 0 until one is learned.
   Gear 0's centring hops (acquisition, G0) move by HOP_STEP alone, learned or not: with
   the learned steps a relock after the learning hopped to and fro more (the model from
   C 32 at fast with the table filled: 4 to 6 hops against 2 to 4, and later in 4 of 5
   residues), and the fast corner's relock figure below went from 1.91 to 2.18 us.
4. LEARN_SKIP (new register, index 39 at 0x19C, bit 0, reset 0): 1 skips the learning
   hops, the lock rising on its first good window as before. tb/loop_cosim.v writes it
   (its parameter LEARN_SKIP, default 1, a fifth APB write after the preloads: the burst
   ends on reference edge 12 instead of 10) and benches/loop.py sets it, in the logic and
   in its model (REGS), since the transistor run can't afford ~420 reference cycles.
   The fifth write costs the bench two reference cycles at its start: `make -C tb smoke`
   (tb/cosim_smoke.sp in ngspice with d_cosim, 2026-12-22) gives the re-phase at 172.0 ns,
   gear 0 at 209.0 ns and the lock at 1081.0 ns, against 156.0, 193.0 and 1065.0 ns
   before (bd006df's wrapper); the loop after that start is the same.

**What was tried on the model** (`python3 model/design.py`, runs by hand, 2026-12-22):

| attempt | result |
|---|---|
| learning hops settling from level 0 ("as now"), margin 2 units | at slow (S 12.25 units) the hop down lands 2 units under the top and level 0's 1-unit integral swings it over: a hop back inside the settling, the pair not learned (3 hops, 1 pair) |
| all unlearned hops from the last level, also before the lock | the R3 starts with the coarse step 30 % off: 9 broken at slow (4 before), locks up to 1154 cycles (the 3.6-unit error closes at 1/8 unit a cycle) |
| before the lock from level 1 or 2, after it from the last | every start's learning completes; R3 starts broken: typ 0, slow 4, fast 0 (1, 4, 1 before) |
| after the lock from level 0 / 1 / 2 / 3 with HOP_STEP (far ramp below, pair -0.9 / 0 / +0.9 MHz off) | worst 41 / 25 / 38 / 105 ps: the last level is good for small errors only (fast's corner step is 3.56 units under HOP_STEP) |
| after the lock from the last level with the last correction learned | 4.1 to 8.8 ps at every corner |

**Results** (`python3 model/design.py`, 2026-12-22, each corner's measured DCO steps,
noise-free unless said; tests/test_model_learn.py, tests/test_model_grid.py and
tests/test_model_hop.py hold them):
- Learning from the grid's centre start (C 32, 16 units, 0.3 ns): hops up and back
  across (32, 33), down and back across (31, 32) at every corner; learned within +0.043
  / +0.004 / -0.063 units (typ / slow / fast); the lock at cycle 545 / 521 / 497 of gear
  0 against 181 / 133 / 189 with LEARN_SKIP (308 to 388 cycles more, 2.5 to 3.1 us).
- Grid of 85 starts a corner: all lock, no slip; worst lock 827 / 773 / 804 cycles
  noise-free and 987 / 793 / 968 with 1.5 ps jitter (the cap design.LOCK_CYCLES_MAX
  raised from 600 to 1100 for the learning); peak-to-peak after the lock worst 4.03 /
  3.95 / 4.03 ps noise-free (6.14 / 4.46 / 3.63 before: typ's +32 MHz, +0.5 ns start,
  the listed miss `grid_typ_pp`, now passes: 4.03 ps); with jitter the fast corner's
  -32 MHz, -1 ns start runs 47 after the lock (20 before; the grid's bound 48): a lock
  right after a learning hop's settling, no hop or ride after it.
- R3 starts (the coarse step 30 % off): typ and fast now pass (their strict expected
  misses passed and were removed); slow's four remain (item 8: partly mended).
- R3 ramps: every hop after the lock now uses a learned step (the first one included),
  within 0.063 unit, the phase within 2 ps in the 400 cycles after (the first hop 28 to
  47 ps before).
- Far ramp (design.far_ramp: after the lock the DCO drifts across (32, 33), learned, and
  on across (33, 34), not learned, its step the corner's -0.9, 0 or +0.9 MHz): HOP0
  entered at level 3, the phase within 6.7 / 4.5 / 8.8 ps (typ), 4.2 / 2.9 / 5.7 (slow),
  4.5 / 5.5 / 4.1 (fast) in the 400 cycles after, the lock held, the far pair learned
  within 0.19 unit after it.
- Case 2's forced hops, by hand (benches/model.py's `hop_run` at codes 30, 32, 34 on the
  corner steps' Dco, noise-free, no detector flips, no hop kicks, with its drift trigger
  counting the hops after the learning and LOCK_MAX 1100; not the bench): dj 4.14 /
  4.09 / 4.34 ps at typ / slow / fast, lock held, against 55.0 / 68.2 / 65.7 ps with the
  logic before issue 13 (loop.HOP0_FROM "zero", loop.UNKNOWN_FROM_LAST False) and 9.85 /
  6.53 / 66.8 ps with LEARN_SKIP (the unlearned first hop from the last level).
- The model bench's cocotb figures, by hand (tb/figures_clkgen.py on the whole logic
  through build/figs.py, not kept; each corner's measured steps as the Dco, f0 2 MHz
  low; not the model bench's fit; 2026-12-22), bd006df -> this change, typ / slow / fast:
  lock_time 15.25 / 15.38 / 15.35 -> 18.74 / 17.93 / 18.45 us (row: 25 us);
  freq_step_flag 1.48 -> 1.51 us; ref_loss_flag 0.544 us unchanged; relock 2.040 /
  2.104 / 1.912 -> 2.128 / 2.120 / 1.992 us (with the centring hops on the learned
  steps: 2.064 / 2.056 / 2.184). The relock stretch row (2 us) is not mended (item 8):
  the figure moves by +-0.2 us with the state the dropout leaves, and the learning
  neither adds nor removes a step of the relock (the kept code's pairs are known).

**For the model bench (benches/model.py, not changed here).** Its `run_loop` reverses
the forced drift on `Logic.hops`, which now counts the 2 to 4 learning hops before the
lock too (as the logic's HOPS counter does); `Logic.learn_log` lists them. Its LOCK_MAX
(600) is close to the learning's lock (the no-hop starts lock at 279 to 585 cycles on
the corner steps' Dco).

**Item 8.** R3's six broken acquisition starts: four remain (slow, the coarse step 30 %
above HOP_STEP: tests/test_model_hop.py's strict expected misses), typ's and fast's pass.
The relock stretch row: not mended (above).

**Cost.** seq: lrn, c0, force_up, force_dn, lock_set (12 flops); lock_detect: ready (1);
loop_filter: last_corr (7); regs: LEARN_SKIP. `tb/synth.sh` (clkgen, typical Liberty,
2026-12-22): 10,993 cells and 2,108 flops, against 10,728 and 2,083 after the
ride-through (docs/notes/loop-ride-through.md) and 10,213 and 2,030 before issue 13
(bd006df); no latch.
