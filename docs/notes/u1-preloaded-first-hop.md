# A preloaded start hopped first by HOP_STEP's design step (U1)

**Failure.** The fourth design review (U1): PRELOAD = 1 with LEARN_SKIP = 1, the start the
datasheet documents and the transistor loop bench uses. The load emptied the learned
table and set the last correction to 0, so the lock rose with nothing learned and the
first hop after it moved the integrator by HOP_STEP = 12 units, where the extracted DCO's
steps near its lock code are 7.1 to 7.5 units at fast and 10.3 to 11.1 at slow (bench
loop's probe in the clean-clone CI run of 9f14f11). In the model fitted to a clean-clone
run, dj_pp's forced hops from that start gave 137 to 163 ps at fast.

**Cause.** LEARN_SKIP skipped the learning hops whether the table held the lock code's
pairs or not, and nothing brought a measured step in with the codes.

**Fix (built on branch wip-u1, first part, kept in main's history by a merge with main's
files; not yet in a transistor loop or a clean-clone
CI run).**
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

**Shown (on the model only).** `benches/model.py --refit` on the measured slow figures
of a `signoff sim ... model --corner slow` run (2026-12-23): the preloaded start's hops
across the two preloaded pairs 3.90 to 4.02 ps, the pairs two codes away 7.49 and
9.22 ps (the cold start's 7.46 and 7.28): dj_pp 9.221 ps at slow, over its 6 ps, from
the hop across the pair two codes away, as before. cocotb 70 tests, 0 failures;
pytest 179 passed, 4 xfailed (the hand-driven cases preload both pairs as HOP_STEP's
own, tb/test_hop.py's stale preload now settles in gear 1).

**Not done.**
- HOP_STEP's default from the extracted DCO. 9.5 units (the typical corner's lock pairs)
  broke the model's grid at slow with noise, R3's listed starts at typ and slow, and four
  cocotb cases (tried on the branch, 2026-12-23, and set back): gear 0's centring hops
  move by HOP_STEP alone, and model/design.py's CORNER_STEPS (the model tests' steps)
  are older than the extracted DCO. Next: CORNER_STEPS from the extracted DCO's probes,
  then the default.
- A relock's case in cocotb, and the loop bench and bench model at every corner.
