# A preloaded start hopped first by HOP_STEP's design step (U1)

**Failure.** The fourth design review (U1): PRELOAD = 1 with LEARN_SKIP = 1, the start the
datasheet documents and the transistor loop bench uses. The load emptied the learned
table and set the last correction to 0, so the lock rose with nothing learned and the
first hop after it moved the integrator by HOP_STEP = 12 units, where the extracted DCO's
steps near its lock code are 7.1 to 7.5 units at fast and 10.3 to 11.1 at slow (bench
loop's probe in the clean-clone CI run of 9f14f11). In the model fitted to a clean-clone
run, dj_pp's forced hops from that start gave 137 to 163 ps at fast.

**Cause.** LEARN_SKIP skipped the learning hops whether the table held the lock code's
pairs or not, and nothing brought a measured step in with the codes. Once the preload
brought them (first part, below), the preloaded start's first hops were still by
HOP_STEP: gear 0's centring hops moved by HOP_STEP alone whatever the table held. On the
model (model/design.py `preloaded_hop`, the extracted DCO's pairs) the centre start's
residue of 0.3 ns drives gear 0's integrator past the centring margin at cycle 9, and
that hop across the preloaded pair (32, 33) moved by 12 units against the DCO's 9.71 at
typ (2.29 units off) and 7.45 at fast (4.55 off).

**Fix, first part (branch wip-u1, brought onto wip-u1b by cherry-picking 88d987d and
b0aa228).**
- Two registers, PRE_CORR_DN and PRE_CORR_UP (0x1A8, 0x1AC: bit 7 valid, bits 6:0 the
  correction against HOP_STEP in 1/8 fine unit), enter the learned table at a preload's
  load as the pairs (PRE_C - 1, PRE_C) and (PRE_C, PRE_C + 1); the last correction
  starts as the upper one's (rtl/regs.sv, rtl/clkgen.sv, rtl/loop_filter.sv;
  model/loop.py `pre_corr`, `corr_of`).
- LEARN_SKIP is retired (its address 0x19C reserved): every start and every re-phase
  learns the lock code's pairs the table lacks (can_up, can_dn already leave out the
  pairs it holds), so a preload with both steps makes no learning hop and its lock
  rises on the first good window, two edges later for seq's lock_set.
- Bench loop preloads its probe's measured steps of the code's two pairs
  (`preload_regs`), and its cap's model start does the same; tb/loop_cosim.v writes the
  two registers after PRE_FRAC (six APB writes).
- Bench model runs dj_pp's four forced-hop cases from that preloaded start too
  (`dj_pp_hop_pre_CASE_ps`), and the row takes the worst of the eight.

**Fix, second part (branch wip-u1b, 2026-12-23).**
- Gear 0's centring hops move by the pair's step from the table when the table holds the
  pair (a preload's measured step, or one learned), by HOP_STEP alone only for a pair it
  lacks (rtl/loop_filter.sv `step_up`/`step_dn`, model/loop.py `Logic.edge`). A preloaded
  start's every hop, the first included, is then by a step measured on this DCO.
- HOP_STEP's default is 11.25 units (11520): the extracted DCO's largest lock-code step,
  slow's pair (48, 49) at 11.11 units, rounded up to 1/4 unit. 9.5 units (the typical
  corner's pairs) broke the model's grid at slow, now with CORNER_STEPS from the
  extracted DCO too: the start +32 MHz, -1 ns hopped to and fro in gear 0 (centring hops
  by 9.5 units against the DCO's 11.1 to 11.3), 965 slips, lock at cycle 1543
  (`python3 model/design.py --corner slow` with HOP_STEP 9728, 2026-12-23). With 11.25
  the grid locks every start at every corner, no slip (worst lock 779 / 762 / 827 cycles
  at slow / fast / typ).
- model/design.py's CORNER_STEPS (the model tests' steps) are bench loop's probe of the
  extracted DCO in the clean-clone CI run of 7b2e01f (fine unit, both proportional steps,
  the four pairs around the lock code: typ 8.96 / 9.40 / 9.71 / 9.77 units, slow 11.26 /
  10.33 / 11.11 / 11.22, fast 7.62 / 7.07 / 7.45 / 7.49), the grid's DCO with those four
  pairs around C = 32 (`pair_steps`); they were the dco bench's of 2026-12-21.
- Cases. Model (tests/test_model_learn.py): `test_preloaded_start_hops_by_measured_steps`
  (every corner, a drift across the pair above and below: no learning hop, every hop by
  its pair's preloaded step within 1/16 unit of the DCO's, one hop after the lock,
  settled in gear 1, phase within 12 ps) and `test_relock_from_the_kept_table` (every
  corner: a run of UP decisions rides and drops the lock, the re-phase, the relock from
  the kept codes and table: no learning hop, the table unchanged, every hop by a measured
  step, relock 112 / 176 / 152 cycles at typ / slow / fast). cocotb (tb/test_learn.py):
  `test_preloaded_start_then_hops` (both directions; hops by 9.75 and 9.375 units against
  the DCO's 9.709 and 9.400) and `test_relock_keeps_preloaded_steps` (lock lost 144
  edges into the run, relock 159 edges after gear 0, no learning hop, table kept), the
  logic and the model's Logic equal at every edge.
- How LEARN_SKIP's relock maps: LEARN_SKIP = 1 stood for a relock that learns nothing.
  In this design a relock learns only the lock code's pairs the table lacks; after a
  preload with both steps (or a cold start's learning) the table holds them, so the
  relock makes no learning hop, which is what the relock cases check.

**Shown (model and cocotb only; not in a transistor loop or a clean-clone CI run).**
cocotb 73 tests, 0 failures (`make cocotb`); pytest 182 passed, 5 strict expected misses
(`make pytest`), both on commit d4a9a6d, 2026-12-23. Refits of bench model on the
clean-clone CI run of 7b2e01f's measured figures (`python3 benches/model.py --refit
/work/ci19/build/signoff/shrewdclock/spec/model/C/measured.json --dir ...`, 72 s each,
2026-12-23), d4a9a6d against the first part alone (7078f8f):

| figure | slow, first part | slow, d4a9a6d | fast, first part | fast, d4a9a6d |
|---|---|---|---|---|
| dj_pp, cold start's forced hops (worst of 4), ps | 7.463 | 7.489 | 8.508 | 8.766 |
| dj_pp, preloaded start's forced hops (worst of 4), ps | 9.221 | 9.221 | 8.718 | 8.718 |
| the preloaded pairs' hops (up1, down1), ps | 4.10 to 4.14 | 4.10 to 4.14 | 4.42 to 4.44 | 4.42 to 4.44 |
| relock (worst of 8 residues), us | 1.800 | 1.864 | 3.152 | 3.280 |
| relock, the other 7 residues, us | 1.35 to 1.74 | 1.29 to 1.80 | 1.48 to 2.85 | 1.36 to 1.93 |
| lock_time, us | 17.751 | 17.879 | 18.071 | 18.901 |
| phase_hit held / longest settling, cycles | 1 / 144 | 1 / 135 | 1 / 151 | 1 / 192 |

Bench model's own run at slow on the branch (`signoff sim signoff/shrewdclock.toml model --corner slow` on 7be16ef, the extracted DCO, 8 minutes, 2026-12-23) measured the same figures as the refit: dj_pp 9.221 ps (preloaded start's down2; cold start's worst 7.489), the preloaded pairs' hops 4.10 to 4.14 ps, lock_time 17.879 us, relock 1.864 us (met, at most 2), phase_hit held with the longest settling 135 cycles; rows lock_time, ref_loss_flag (0.544 us), freq_step_flag (1.504 us), relock and phase_hit met, dj_pp missed. The same at fast (on bef8554, 10 minutes) measured the refit's figures too: dj_pp 8.766 ps (cold start's down2; preloaded start's worst 8.718), lock_time 18.901 us, relock 3.280 us (missed, at most 2), phase_hit held (settling 192 cycles), ref_loss_flag 0.544 us, freq_step_flag 1.52 us.

The first part's refit reproduces the CI run's own figures (dj_pp 7.463 / 8.508, relock
1.800 / 3.152 us). What is left of dj_pp in both starts is the hop across a pair two
codes from the lock code, which the table lacks: it moves by HOP_STEP with the last
correction (at slow 10.375 units against the DCO's 11.260 for (46, 47)) and settles
from gear 0's last level (HOP0): 9.22 ps from the preloaded start at slow, 6.22 from the
cold start by the same step. That hop's step is an estimate, not a
measurement: item 5 stands met only for the lock code's two pairs and gear 0's centring
hops across pairs the table holds.

**Not done.**
- A hop across a pair the table lacks (gear 0's centring in a cold start before the
  learning, and a pair two or more codes away) still moves by HOP_STEP, with the last
  correction in tracking, and settles from gear 0 (a settling that bounds the error only
  to the figures above, not to dj_pp's 6 ps). Next: bring the probe's two outer pairs
  (it measures four) with the preload, two more registers beside PRE_CORR_DN/UP and two
  more table entries at the load (the table holds four), so the forced hops two codes
  away settle in gear 1 like the lock code's pairs (about 4 ps); the cold start's
  learning would have to learn them too for the row.
- relock is not mended: 3.280 us at fast on the refit (3.152 with the first part alone);
  the residue +1 ns case hops to C = 23 and then across the unlearned (22, 23), settling
  from gear 0; the seven other residues relock sooner than with the first part.
- Fast corner cases kept as strict expected misses (tests/test_model_learn.py
  `FAST_MISS`): with the extracted step of 7.47 units the centre start's first centring
  hop (table empty) moves by HOP_STEP's 11.25 units and the loop locks at C = 33, not the
  cases' C = 32 (12 units did the same). R3's listed start: typ +32 MHz, -1 ns, the step
  30 % below the corner's (tests/test_model_hop.py); the four slow ones listed before pass.
- The loop bench and bench model at every corner in a clean-clone CI run.

**In the transistor loop (on main, merged with U2's ride).** Bench loop at the three
corners (`signoff sim signoff/shrewdclock.toml loop --corner C` on 04ba5f0, 2026-12-23,
the three beside bench flow and bench model, by hand) locked at every corner with
model_agreement 4.7 / 5.4 / 3.9 % at typ / slow / fast. At fast it took 375 reference
cycles and 73.4 minutes (257 cycles in the clean-clone CI run of 7b2e01f), where typ took
287 (54.5 minutes, with its power flow) and slow 223 (43.1). The cause: the probe's code
at fast is 24, but gear 0's centring hops the loop to 23 (the preload's integrator, 13.9
units, is near the fine range's edge there, as before U1), and the lock code 23's lower
pair (22, 23) is not among the preloaded ones, so the logic learns it before the lock
(a learning hop down, settled from gear 0, and the hop back): lock at cycle 300 against
the run of 7b2e01f's 145 or so, where LEARN_SKIP skipped that learning. Each start now
learns what it lacks, as item 5 asks; the bench's time grows with it (row
loop_bench_time, already on signoff/pending). Preloading the probe's four pairs (the next
step above) also removes this learning hop.
