# Review table

Each finding of the plan's design review (R1 to R12), each case of the second review
(cases 1 to 4), each finding of the review of the first transistor loop (L1 to L7) and
each finding of the review of the drawn DCO and the loop at three corners (T1 to T8),
the test or run that shows it fixed, and its state:
**open** (nothing shows it yet), **shown** (the named run shows it, with the figure),
or the issue that will show it. A finding marked open has a row in `signoff/pending`.

| finding | what it asks | test or run | state |
|---|---|---|---|
| R1 band search leaves more error than the loop pulls in | gear 0 (+-4 fine units, 1/2 unit a cycle) pulls in +-32 MHz and +-1 ns without a slip; lock needs the frequency count | model on wrapped phase and cocotb from starts 30 MHz off, every corner | shown on the model and the logic: bench `model`'s cocotb of the whole logic against each corner's fitted loop, cold starts with the band search from DCO curves shifted -30 to +30 MHz and residues to +-1 ns: every start locks and holds its lock flag, worst `lock_time_us` 15.34 typ, 15.47 slow, 15.22 fast with the extracted DCO (clean-clone CI run of 0b2dfd9, 2026-12-21; the count that gates the lock starts with gear 1 and takes ref/4 on clk_fb's falling edge, docs/notes/lock-partial-count-slow.md); the grid of 85 starts a corner without slip (`tests/test_model_grid.py`; one typ start over the grid's own 5 ps bound after lock, `grid_typ_pp`) |
| R2 phase acquisition after the search is too slow | re-phase input on the TSPC chain, released on a retimed reference edge, clk_fb within 1 ns | own row `rephase_residue` (`divider.rephase_ns`, worst over four reference phases, every corner); cocotb `test_chain_held_in_reset` | shown on the schematic: 0.271 ns at slow (`signoff sim ... divider --corner slow`, 2026-12-20); typ and fast in the signoff run; model from the worst residue: next issue |
| R3 coarse hops in tracking | fine centring, hop drops to gear 1 with the learned step, run monitor blanked, lock held, counted | model with a temperature ramp across the carry, +-30 % step error, every corner | shown on the model for hops in tracking: learned step per code pair, an unlearned pair settled through gear 0's levels, a temperature ramp across the carry with the step -30 %, 0, +30 % and each corner's own, lock held, no run over RUN_MAX, hops counted (`tests/test_model_hop.py`; cocotb `test_hop` on the logic, equal to the model cycle for cycle); temperature coefficient measured by bench `model` on the extracted DCO (-22.6 ppm/C typ, -43.4 slow; run of 0b2dfd9); open: with HOP_STEP 11.25 units from the extracted DCO (U1) the four slow starts that broke now lock; one start at typ with the step 30 % below the corner's breaks, and at fast the centre start's first centring hop by HOP_STEP locks at C = 33 (strict expected misses in tests/test_model_hop.py and tests/test_model_learn.py), hops in acquisition (`R3` in signoff/pending) |
| R4 DCO range short at both corners | range from the tank's composition, a step beyond each limit at slow and fast | `dco` bench at all three corners, end codes at 200 steps a cycle | shown on the drawn cell's extraction (XCFIX 7.6 um, build/extracted/dco_merged.spice, which every bench that holds the DCO simulates): 3.564 to 4.317 GHz at slow, 3.829 to 4.474 at fast, 3.693 to 4.401 at typ, many coarse steps beyond each limit (bench dco in the clean-clone CI run of 0b2dfd9, 2026-12-21; docs/notes/dco-extracted-shift.md); on the schematic with XCFIX 10.8 um before it, 3.521 to 4.336 at slow (run of 106bb35) |
| R5 divider range narrower than the DCO's | every divider stage and the retiming work from 3.3 to 4.9 GHz at every corner; watchdog | own rows `divider_range_low`, `divider_range_high` (the whole chain from an ideal DCO sine, every corner) | divider: shown on the schematic (1 and 1 at slow, same run as R2); watchdog: shown by cocotb `test_clkgen.test_watchdog_resets_core` (clk_fb stopped in tracking: the loop core reset within WD_CYCLES reference cycles, relock from START; bench `rtl`) |
| R6 transistor loop can't lock within 500 cycles | preload from the model's state, re-phase, short lock window, pilot sets the cap | `loop` bench (row `lock_typ`), pilot in docs/notes/loop-pilot.md | shown with the extracted DCO: preload from the probe with the real loads, re-phase, gear 0, 1, 2 and the lock at cycle 174 of 249 at typ (193 at slow, 182 at fast; clean-clone CI run of commit 0b2dfd9, 2026-12-21; on the schematic, cycle 142 in the run of 106bb35); the run takes longer than 50 minutes (`loop_bench_time`) |
| R7 model fitted at the wrong code | steps measured at the code that brackets 4.0 GHz at each corner, long-window differences in one transient | `dco` bench `fine_unit_mhz`, `kp_acq_khz`, `kp_trk_khz`; the `loop` bench's own probe (`kfine_mhz`, `kp_acq_khz`, `kp_trk_khz`, `code_4ghz`) feeds the model comparison | shown for the measurement (docs/blocks/dco.md, every corner); the fitted model: next issue |
| R8 static phase error under-budgeted | REF path carries a copy of the feedback clock path; logic takes clk_fb from its own buffer; terms printed | `bbpd` bench at all corners with mismatch (row `static_phase_error`) | met on the schematic in own runs (2026-12-23, not yet in a clean-clone CI run): with refbuf's CKR pulled down by a 2-stack like CK's (docs/notes/refbuf-matched-delay.md) row `static_phase_error` gives -9.50 .. +1.84 ps at typ, -6.76 .. +9.02 at slow, -10.35 .. -2.24 at fast (30 samples each, `signoff sim -j 2 signoff/shrewdclock.toml bbpd --corner C --samples 30`); with the former input inverter, balanced against the old stand-in, the clean-clone CI run of 980171f gave +6.08 .. +22.06 ps at slow (review T3, docs/notes/bbpd-bench-stage2-stand-in.md) |
| R9 logic races the detector for UPD | UPD captured in one flop on the falling edge; integral latency exactly one cycle | cocotb `test_integral_latency` (60 random UPD changes around the falling edge); own row `detector_resolution` (`bbpd.t_resolve_ps` at most 500 ps) | shown: the cocotb case passes (`make cocotb`); resolution 142.7 ps typ, 220.5 ps slow (bbpd bench runs, docs/blocks/bbpd.md); the flow's SDC (flow/clkgen.sdc) gives UPD 0.5 ns after clk_fb's rise, captured on its fall, and that half-cycle path misses setup at slow (-6.339 ns in the clean-clone CI run of db7c617, 2026-12-23; `shrewdclock:spec:logic_setup_slack`, docs/notes/flow-setup-slow-upd.md; U3) |
| R10 retiming window with a 2 GHz clock | retime on a clock whose period covers the spread, 25 to 75 % | own row `retime_margin` (`divider.retime_margin_pct`, every corner) | shown on the schematic: 30.0 % at slow, 4.9 GHz (same run as R2); the retiming latch closes on stage 2's falling edge (docs/blocks/retime.md) |
| R11 model and transistors not compared like for like | model noise-free from the same preload, 15 ps step in tracking, run threshold 64 above the step's run | `loop` bench: the fitted model from the same preload, residue and gear schedule (`step_error_pct`), `step_run` | shown at typ and fast, open at slow: the fitted model noise-free from the same preload and the residue against the loop's balance, the 15 ps step 8 cycles after each one's own lock, 64 cycles compared: `step_error_pct` 9.8 typ, 34.2 slow, 5.4 fast with the extracted DCO (clean-clone CI run of commit 0b2dfd9, 2026-12-21; 6.6, 3.5, 14.2 on the schematic in the run of 106bb35). At slow the two responses have the same shape, the model 8 cycles ahead, and the model alone with its step moved over 62 cycles gives 4.0 to 44.2 % against the same run: the comparison does not yet put the model in the run's locked state (docs/notes/loop-step-error-extracted-slow.md; `model_agreement` in signoff/pending); docs/notes/loop-model-start-offset.md, loop-slow-step-gear.md, loop-bench-time.md |
| R12 spine carries trial frequencies | glitch-free gate opened at lock, override, clock-valid flag | cocotb of the gate enable through cold start, loss of lock, relock; fabric bench through the gate | cocotb half shown: `test_clkgen.test_spine_and_clock_valid` (spine gate and clock-valid follow the lock through cold start with the band search, loss of lock by a 1 % step and relock; bench `rtl`); fabric bench through the gate: built and met on the schematic: bench `fabric` (div2_ms, both c2c copies, spine_gate enabled into 500 fF, 30 mismatch samples at slow) gives 49.93 % +- 3 x 0.52 % with c2c's gain pairs (signoff sim of 05841d6, 2026-12-24; the specification asks it extracted: `fabric_row` in signoff/pending; docs/blocks/fabric.md) |
| case 1 lost reference stops clk_fb through re-phase | re-phase only after fresh ref/4 edges; release RPH by a timeout on ck2g | cocotb with the reference stopped during re-phase | shown: cocotb `test_rph_timeout` and `test_loop.test_lost_reference_during_rephase_is_flagged` (RPH released by its time-out on ck2g, flagged 1.84 us after the last edge; bench `rtl`) |
| case 2 coarse hop after lock breaks 6 ps | step per code pair, forced hops in dj_pp at every corner | model `dj_pp` with forced hops | built, row unmet: bench `model` forces hops up and down across the lock code's neighbouring pairs and the pairs two codes away at every corner, each with its measured kick; with the pairs learned before the lock (T2) and the third coarse bank drawn (T1), `dj_pp` is 6.358 ps at typ, 7.463 at slow and 8.508 at fast (clean-clone CI run of 980171f, 2026-12-23; slow and fast the same in the run of 0ecd37b, whose typ run ended at the bench's limit): the learned pairs' hops give 3.9 to 4.0 ps, the pair two codes away, unlearned, 7.3 to 7.5 ps; 71.06 / 9.50 / 10.47 ps with the code-line-biased bank (run of 2711231); three attempts (`shrewdclock:spec:dj_pp` in signoff/pending) |
| case 3 relock enters gear 1 with up to 1 ns | gear 0 after every re-phase; relock worst over residues to 1 ns | tests/test_model_relock.py (model: from residues of 0.5 to 1 ns, gear 1 alone still leaves 340 to 530 ps after 500 cycles; gear 0 first brings the error inside +-20 ps); `seq` runs gear 0 after each re-phase (cocotb `test_lock_and_loss`), the `loop` bench too | shown on the model and the logic: gear 0 after every re-phase; bench `model`'s cocotb relock after a 2 us dropout, worst over residues to +-1 ns: 1.976 us typ, 1.912 fast, 2.040 slow with the extracted DCO (clean-clone CI run of 0b2dfd9; 1.904, 1.776, 2.032 on the schematic), over the stretch row's 2 us (`relock_row` in signoff/pending) |
| case 4 duty bench leaves out the spine gate | fabric bench through spine_gate into 500 fF; gate sized as the spine driver | fabric bench at slow with mismatch | fixed on the schematic: bench `fabric` runs through spine_gate into 500 fF with mismatch at slow: 49.93 % +- 3 x 0.52 % with c2c's self-biased gain pairs (signoff sim of 05841d6, 2026-12-24; the replica-biased c2c gave 50.91 % +- 3 x 7.05 %, docs/notes/fabric-c2c-replica-mismatch.md); the extracted path is not drawn (`fabric_row` in signoff/pending) |
| L1 loop bench can't show a lock | the step follows the lock by construction; run length from the step | the wrapper's harness (tb/loop_cosim.v: step 8 reference cycles after the lock, `done` 66 after the step (72 before 2026-12-21), ngspice `stop when`); cap from the registers and the model's latest lock (benches/loop.py); cocotb `test_bench_schedule.test_step_follows_lock` (the logic in the bench's wrapper closed around the model: lock before the step, held through it) | shown on the schematic: the typical transistor loop locked at cycle 142, the step came at 151 by the harness, the run ended 66 cycles later, `locked` = 1 (clean-clone CI run of commit 6c18b72, 2026-12-21; slow locked at 145, fast at 158, each held through its step); cocotb `test_bench_schedule` passes |
| L2 lock hangs on an exact preload | gear 0 with its integral; the DCO with its real loads in probe and loop; schedule designed on a grid of starts | analog/dco_loaded.sp in both decks; `python3 model/design.py` and pytest `tests/test_model_grid.py` (85 starts a corner, -32 to +32 MHz, -1 to +1 ns, each corner's steps, noise-free and 1.5 ps jitter: every start locks, no slip, within 600 cycles) | shown: every start of the model's grid locks (`tests/test_model_grid.py`; with the extracted DCO's steps one typ start spans 6.14 ps after its lock, over the grid's own 5 ps bound, `grid_typ_pp`), and the transistor loop with the extracted DCO from its own probe's preload (12.34 units) locked at cycle 174 (clean-clone CI run of commit 0b2dfd9, 2026-12-21; on the schematic 13.38 units and cycle 142, run of 6c18b72) |
| L3 two register sets, unstable under noise | one source of register defaults chosen on the model; KI2 < KI1; shift on alternation with the mean carried across | model/registers.toml (generated rtl/reg_defaults_pkg.sv; read by the model, the loop bench, cocotb); gear_window, seq levels, loop_filter mean (docs/notes/loop-gear-shift.md); cocotb `test_lock_and_loss` (gear lengths equal the model's) | shown on the model and the logic: one source of defaults (model/registers.toml, generated rtl/reg_defaults_pkg.sv), KI2 6 < KI1 64; the grid noise-free and with 1.5 ps jitter locks every start, longest run after lock inside RUN_MAX (`tests/test_model_grid.py`); cocotb `test_bench_schedule` (lock at edge 181, model 189) |
| L4 static phase error judged on a bench that can't see the systematic term | refbuf (REF path copying clk_fb's output stage and load) in the loop and in the detector and retiming bench with mismatch; the loop prints the locked mean phase error | bench `bbpd` (row `static_phase_error`), `loop.mean_locked_ps` | shown for what it asks (refbuf in the loop and in the bench, the loop's locked figures printed); the row is met on the schematic in own runs with refbuf's 2-stack (2026-12-23): -9.50 .. +1.84, -6.76 .. +9.02 and -10.35 .. -2.24 ps at typ, slow and fast, and the loop at slow locked with `src_skew_locked_ps` +0.63 ps against the bench's nominal +1.612 (docs/notes/refbuf-matched-delay.md); the clean-clone CI run of 980171f, with the former refbuf, gave +6.08 .. +22.06 ps at slow (T3) |
| L5 quoted analog power from an unlocked run | power only from a locked window with the spine running | benches/loop.py prints `power_analog_mw` only when `locked` = 1, over the lock to the end of the run (spine gate open from the lock); 5.07 mW taken out of the README and notes | shown: `power_analog_mw` 7.220 at typ over the locked window with the spine running, extracted DCO (clean-clone CI run of commit 0b2dfd9, 2026-12-21; 7.234 on the schematic, run of 6c18b72); the row `power` adds the logic's power from OpenSTA on the routed netlist (the loop bench runs the flow itself beside the transistor run) with the activity of a cocotb gate-level run in the locked state: `power_mw` 22.094 mW at typ, 7.220 analog and 14.874 logic, in the clean-clone CI run of 6c8c549 (2026-12-21; row `power` met; docs/notes/power-logic.md) |
| L6 the transistor loop doesn't fit CI | 60 minutes at typ, 45 at slow and fast; the loop's rows first; cycle counts from the registers | the locked file lists the loop's rows first; start-up before gear 0 cut from ~28 to ~25 cycles; the step 8 cycles after the lock at every corner, the run's end 66 cycles after the step (was 72; docs/notes/loop-bench-time.md, attempt 3); `signoff run -j 6` in `make check`, so the three loop runs keep whole cores; each bench's time in the README | open: in the clean-clone CI run of db7c617 (2026-12-23, 81 minutes in all) 57.3 min at typ, 45.9 at slow and 75.0 at fast (375 cycles: since U1 the fast start learns its lock code's lower pair before the lock, docs/notes/u1-preloaded-first-hop.md); before that, in the clean-clone CI run of 980171f (2026-12-23, the flow and the model bench started beside the loops, 87 minutes in all) the loop bench took 60.4 min at typ, 58.7 at slow and 61.5 at fast against 60 and 45; 56.8 / 56.0 / 58.2 in the run of 0ecd37b with the flow after them; 43 / 43 / 46 on the schematic with nothing else running (run of 8386450); the third coarse bank costs the deck ~23 % more a time point; three attempts in docs/notes/loop-bench-time.md; each bench's time in the README (`loop_bench_time` in signoff/pending) |
| L7 the oscillator is not the one specified | sub-threshold current-reuse devices, bias_cgm sets the core current | the dco bench prints each core pair's Vgs - Vth and gm/Id at its oscillating DC point, the core current and the swing at every corner (`benches/dco.py` `core_points`, table in docs/blocks/dco.md); three attempts at the specified core in docs/notes/dco-l7-subthreshold.md | open: the current-reuse PMOS sit +0.252 V (typ), +0.236 (slow), +0.291 (fast) above threshold and the core current goes 1.78 to 2.73 mA with the corner (bench dco on the extracted DCO, clean-clone CI run of 0b2dfd9, 2026-12-21; the schematic gave the same within 1 mV, run of 106bb35); AC-coupled gates below threshold do not start, and a tail from VBN falls into triode at slow (1.14 V): the stack does not fit (`L7` in signoff/pending) |
| T1 a coarse hop across a binary carry kicks the DCO's phase by tens of ps | coarse units that switch in and out fast and alike (at most 1 ps a hop at every corner), the coarse and the fine change of a hop landing together; the dco bench hops and prints the kick; the model adds the kick to each hop | bench `dco` with hops of the extracted DCO (31 <-> 32, a one-bit pair, a hop with the fine bank's jump), own row `hop_kick`; bench `model`'s forced hops with the kicks | fixed in the circuit (issue 13, third recorded attempt): the coarse unit has its own gate driver, bits 1 to 5 in two halves a quarter RF period apart (their RF-phase parts cancel), the switch nodes at a VB from two diodes on VDD whose sink was set on the extracted cell (analog/dco.sp dco_coarse, drawn by layout/dco.tcl, SIGNOFF PASS of signoff/dco.toml); bench `dco` hops the extracted cell: hop_kick 0.78 / 0.63 / 0.62 ps at typ / slow / fast (the same in the clean-clone CI run of 0ecd37b, 2026-12-22), against 23.51 / 14.93 / 35.80 ps for the code-line-biased unit; the fine change lands ~100 to 160 ps before the coarse, carried by the model in each hop's measured kick (benches/hops.py kick_for_hop); the bank costs the loop deck ~23 % more a time point (docs/notes/dco-coarse-hop-kick.md, docs/notes/dco-hop-kick-third-drawn.md) |
| T2 a hop across a pair not yet learned settles through gear 0 at level 0 | the lock code's neighbouring pairs learned before the lock; no hop after lock settles at gear 0's level 0; dj_pp's forced hops include a pair two codes away | model and RTL alike with cocotb cases (learning hops in the cold start, an unlearned hop after lock); bench `model`'s `dj_pp` | fixed in the logic (issue 13): before the lock flag seq hops up across the lock code's upper pair and back and down across its lower pair and back, each settled and learned (both within 0.063 unit on the model at every corner, lock 308 to 388 cycles later; LEARN_SKIP skips it, the loop bench sets it); an unlearned hop after the lock settles from gear 0's last level with HOP_STEP plus the last correction learned (rtl/seq.sv, model/loop.py; tb/test_learn.py, tests/test_model_learn.py; docs/notes/loop-learn-before-lock.md). The row is still missed: in the clean-clone CI run of 2711231 (2026-12-22) the learned neighbouring pairs give 5.0 to 7.1 ps, the pair two codes away, not learned, 7.2 to 10.5 ps, and at typ the major carry's kick (T1) 71.06 ps; the relock stretch row grew at fast (3.224 us: learning hops again, docs/notes/relock-learning-hops.md) (`shrewdclock:spec:dj_pp` in signoff/pending) |
| T3 the detector and retiming bench misses about 6 ps of the loop's systematic skew | the retiming latch clocked through the real TSPC stages from a ck2g-like edge; the bench's nominal sample within 1 ps of the loop's locked source skew | bench `bbpd` with the real stages; `make skew_agreement` (benches/skew_agreement.py) against `loop.src_skew_locked_ps` at each corner | fixed (issue 14): the retiming latch clocked through the real divider chain; refbuf's CKR pulled down by a 2-stack like CK's (docs/notes/refbuf-matched-delay.md); in the clean-clone CI run of 7b2e01f (2026-12-23, green) `static_phase_error` met at every corner (-10.35 .. +9.02 ps) and benches/skew_agreement.py in `make check` held bbpd's nominal offset within 0.42 / 0.98 / 0.23 ps of the loop's locked source skew at typ / slow / fast (1 ps allowed; slow's margin 0.02 ps) |
| T4 the model-agreement figure measures where the step lands | the model's step response from the logic's own state at the step; the figure's spread over step placements printed | bench `loop`'s `step_error_pct` and `step_error_spread_pct` | fixed (issue 14): the harness logs the logic's registers at every edge and the model's step response starts from them (docs/notes/loop-step-from-logic-state.md); in the clean-clone CI run of 7b2e01f (2026-12-23, green) `step_error_pct` 8.3 / 4.2 / 3.8 % at typ / slow / fast (met) and `step_error_spread_pct` 20.1 / 11.5 / 8.3 % (at typ the spread reaches the limit, so the comparison says little there) |
| T5 the jitter row carries the optimistic figure | the worse of the linearised model and the time-domain check; the datasheet says which shares are computed | bench `model`'s `jitter_rms_ps` | fixed (issue 14): `jitter_rms_ps` is the worse of `jitter_lin_ps` and `jitter_td_ps`: 0.9027 ps at typ, the time-domain check's (linearised 0.5612; clean-clone CI run of 980171f, 2026-12-23); the datasheet's jitter table says how each share is obtained, measured or computed |
| T6 the results tables' status words need their legend | the table stays signoff's; README and datasheet say what "on the schematic" means there and which rows come from the model | README and datasheet beside the table | fixed (issue 14): a paragraph under each results table reads the status column and names the rows that come from the model |
| T7 a small reference phase hit in tracking drops the lock | a long run in tracking shifts back to gear 1 with the lock and the spine held; the lock drops only on the count or a run gear 1 can't end | model and RTL alike with cocotb cases; bench `model` with reference phase steps at every corner, own row `phase_hit` | fixed in the logic (issue 13): a run of RUN_RIDE (48) on a proven lock in tracking rides through gear 0's levels with the integrator at tracking's mean, the lock flag and the spine held; the lock drops on the count, a lost reference or a run of RUN_MAX inside the ride (rtl/lock_detect.sv, rtl/seq.sv, model/loop.py; tb/test_ride.py, tests/test_model_ride.py; docs/notes/loop-ride-through.md). Not gear 1 as the review proposed: gear 1 rang on a hit of 50 ps or more (19 to 21 rides, the phase to 0.5 to 1.6 ns; attempt 1 of that note). Bench `model`'s 156 hits a corner (5 to 300 ps either way, with and without 1.5 ps jitter) held with no drop: row `phase_hit` met at every corner in the clean-clone CI run of 2711231 (2026-12-22), longest settling 144, 145 and 160 cycles at typ, slow and fast |
| T8 the loop bench runs without its logic when the checkout's path has a capital letter | a path for d_cosim that case folding can't break; the bench fails at once on the port-count warning | a test of the bench's deck and log check (tests/test_loop_cosim_path.py: a 2-cycle run from a run folder with capital letters has its logic; the deck with the absolute path planted back in stops within a second with the error); tb's smoke run fails on the same warnings | fixed (issue 13): d_cosim names the compiled logic by a bare lower-case name copied into the run folder, and benches/loop.py stops the run at once on XSPICE's port-count warning or Icarus's missing file, and fails a run in which the logic never drove RPH (docs/notes/loop-cosim-case-folding.md) |
| U1 a preloaded start hops first with the design step | the default step from the extracted DCO; no hop at a step the logic has not measured | bench `model`'s `dj_pp` forced hops also from the preloaded start (PRELOAD = 1, LEARN_SKIP = 1), every corner; cocotb cases of a preloaded start that hops and a relock with LEARN_SKIP set | in part (issue 20 part B), on main and in the clean-clone CI run of db7c617 (2026-12-23): PRE_CORR_DN / PRE_CORR_UP preload the lock code's two measured steps, LEARN_SKIP retired (a relock learns only the pairs the table lacks, none after a preload), gear 0's centring hops by the table's step for a pair it holds, HOP_STEP 11.25 units from the extracted DCO, CORNER_STEPS from its probes; `dj_pp`'s forced hops also from the preloaded start; cocotb `test_learn.test_preloaded_start_then_hops`, `test_relock_keeps_preloaded_steps` and the model's cases pass. Open: a pair two codes away still hops by an estimated step and settles from gear 0: `dj_pp` 8.293 / 9.221 / 8.766 ps at typ / slow / fast, relock 3.408 us at fast (docs/notes/u1-preloaded-first-hop.md; `U1` in signoff/pending) |
| U2 the ride turns a small hit into a large swing | the ride's first level from the run's length | bench `model`'s `phase_hit_overshoot_ps` at every corner, own row `phase_hit_overshoot` (at most 6 ps) | open again: the clean-clone CI run of 421a22b gave 4.255 / 4.758 / 6.217 ps at typ / slow / fast (at most 6); the worst case moves 4.2 to 6.2 ps at fast and up to 25.3 ps at typ with the fitted DCO's centre 1 to 3 kHz off (docs/notes/phase-hit-overshoot-sensitivity.md; `shrewdclock:spec:phase_hit_overshoot` in signoff/pending); earlier: built (issue 20 part C): the ride starts at gear 0's last level and doubles its gain only while a long run goes on, RUN_RIDE 34 (rtl/seq.sv, rtl/lock_detect.sv, model/loop.py; cocotb `test_ride`, tests/test_model_phase_hit.py; docs/notes/phase-hit-ride-swing.md); the logic flow's global-route repair bounded to the worst endpoint so that it routes (flow/pre_grt.tcl; docs/notes/flow-grt-incremental-ride.md); own row `phase_hit_overshoot` 4.517 / 4.554 / 4.795 ps at typ / slow / fast and `phase_hit` held, in the clean-clone CI run of db7c617 (2026-12-23, SIGNOFF OPEN) |
| U3 registering the integral path alone does not close setup | both outcomes of UPD from rising-edge registers, UPD only a select; the write-only registers clock-gated | bench `flow`'s `setup_slack_ns` at the kit's slow and fast Liberty; the power row | open (issue 20 part A): three attempts, none on main (docs/notes/flow-setup-rtl-restructure.md). Attempt 3 (commit 81314ed, in main's history by merge db7c617): attempt 2's two-outcome RTL and clock gating merged with main, the learn's sums from registers, dsm's thermometers from each sum's whole part, one register for KI + KP0 2^10, and the flow's core 845.8 x 846.7 um, on which detailed routing finishes clean; routed setup -0.406 / +2.033 ns at slow / fast, hold +0.311 / +0.102 ns, 24,931 cells, 11.06 mW of routed logic with its SPEF (bench flow and benches/logic_power.py by hand, 2026-12-23); 39 endpoints on the lanes' sums miss at slow; DRC and the full sign-off run not run; 7 pclk -> clk_fb crossings into the window's length (docs/notes/flow-crossing-window-length.md); main's RTL gives -6.339 ns at slow (clean-clone CI run of db7c617; `shrewdclock:spec:logic_setup_slack` in signoff/pending) |
| U4 the coarse bank's VB sits on the kick's balance only along the corner diagonal | VB that follows the balance over the whole range | each block's shortest bench at the crossings of the specification's ranges, bench dco's hops among them | open: of the crossings only ss, -40 C, 1.14 V is configured (signoff/crossings.toml, `make crossings`, outside CI), with one bench, `clock_path`, met since issue 28; the dco bench's hops not run there; `hop_kick` met at the three corners only (0.78 / 0.63 / 0.62 ps at typ / slow / fast, clean-clone CI runs of 980171f and db7c617); the review's held-out run at ss, -40 C, 1.14 V gave -1.44 ps (issue 21 part A; `U4` in signoff/pending) |
| U5 the model bench's typ run outlasts its limit | find the node that trips the direct solve; one operating point per bias point; the bench's typ time in the clean-clone run with its margin | bench `model` at typ in the clean-clone CI run; the count of .noise operating points with gmin stepping in its log | fixed (issue 19): the bias stand-in's VBN and VBP (a current into a lone diode each, started at 0 V) tripped every direct solve into gmin stepping; benches/pn.py starts them from the bias cycle (`.nodeset`), waits 600 cycles, runs on three processes beside the bench's other decks: 640 operating points with no gmin stepping; bench `model` at typ took 25.4 minutes against its 45 (margin 19.6) in the clean-clone CI run of 980171f (2026-12-23, 87 minutes in all, SIGNOFF OPEN), and printed every typ figure (docs/notes/model-typ-pn-timeout.md); ngspice's .noise still solves each analysis's operating point itself, in a few iterations |
| U6 three of the four planted faults are missing | a fault in a circuit caught by a short bench's row, one that moves a row of the model, one in the DCO's layout caught by signoff/dco.toml | [[fault]] entries caught in the clean-clone run | open: not built; the one fault built (`monitor_freq_flag_stuck`, the logic) was caught in the clean-clone CI runs of 980171f and db7c617 (issue 21 part B; `fault_circuit_bench`, `fault_circuit_model`, `fault_layout` in signoff/pending) |
| issue 28 no spine clock at ss, -40 C, 1.14 V | fabric clocked at every crossing | bench `clock_path` (signoff/crossings.toml) | fixed: c2c's self-biased gain pairs; 100 full-swing spine edges, 50.0 % duty (docs/notes/c2c-cold-gain.md) |
| issue 29 three false claims: en low, the spine gate, REFIN's edge | documents say what holds | issue 29's runs | corrected: en low leaves the divider running; EN must settle before CK rises; REFIN a 30 ps ramp from 50 Ohm |
