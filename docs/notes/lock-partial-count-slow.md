# lock: a cold start at slow drops its lock flag 0.54 us after raising it

**Failure.** In the clean-clone CI run of f669988 (2026-12-21), bench `model` at slow
(the logic in cocotb against the loop model fitted to the extracted DCO: kfine 0.969 MHz,
kp_acq 368 kHz, kp_trk 102 kHz, code 42) failed one of the 25 lock-time cases: the DCO
curve shifted +30 MHz, re-phase residue 0 ns. The lock flag rose 14.66 us after en and
fell at 15.20 us, within the 256 cycles it must hold, and rose again at 15.46 us; so the
bench exited non-zero and signoff could not judge its rows at slow. The other 24 cases
locked in 14.25 to 15.44 us and held; ref_loss_flag, freq_step_flag and relock ran. The
same case passed on the schematic's steps. It reproduces from the run's measured.json in
52 s (`python3 benches/model.py --refit RUN/measured.json`).

**What the signals show** (the case's own timeline, with the monitor's flags watched, by
hand): re-phase 13.36 to 13.38 us, gear 0 at 13.40, gear 1 at 14.01, gear 2 at 14.40;
part_ok rose at 14.17, fell at 15.19 and rose at 15.45; cnt_full and freq_ok rose at
15.45 (the first whole window since the re-phase). The lock fell on the partial count
(lock_detect: before cnt_full the count lets the lock stand only with part_ok), at the
seventh slice, and the whole window 0.26 us later was inside MON_CNT_MIN .. MAX.

**Cause (reading of the logic, not yet shown by a test).** The partial check counts the
window so far with its missing slices at their aim, inside the same 255 .. 257 as the
whole window. Each end of a slice is a ref4 edge taken into clk_fb through sync2, and at
lock clk_fb's rising edge sits on the reference's, so each end moves by one clk_fb cycle
with the detector's dither (rtl/refdiv4_sync.sv). A sum whose true count is 1 off (a
phase slip of one clk_fb cycle while gear 0 pulls in from +30 MHz, or the dither at its
start) goes 2 off at a slice whose end lands late, and the lock falls; the next slice
brings it back.

**Tried by hand (not kept).** ref4 taken on clk_fb's falling edge before sync2, the
refit of the same measured.json at slow (build/runs/refit_slow/neg, 2026-12-21): all 45
cases pass, but 10 of the 25 lock-time cases now lose their lock at the first whole
window (15.5 us after en), re-phase and lock again, worst 19.45 us (within the 25 us row,
but a lock lost and taken again on a cold start): the first window's count after the
re-phase carries the acquisition's own phase movement. Reverted; the count that gates
the lock must start after the acquisition.

**Fix (built).** Both halves together:
- rtl/refdiv4_sync.sv takes ref4 on clk_fb's falling edge first, then through sync2: at
  lock the falling edge is half a clk_fb cycle from the reference's edge, so every ref4
  edge is taken on the same clk_fb cycle whatever the detector's dither. cocotb
  `test_refdiv4_sync.test_locked_edge_exact` (clk_fb on the reference's edge, +-20 ps of
  seeded random dither) sees 4 clk_fb cycles between every two ref4_rise over 406
  periods; with the rising-edge first flop the same case sees 3, 4 and 5.
- rtl/seq.sv pulses mon_restart on the first cycle of gear 1 after gear 0, so the
  monitor's window leaves out gear 0's pull-in. A restart at gear 2's start (tried first)
  made the count gate the lock: the first slice after it (up to 37 cycles) outlasts the
  phase criteria's first window (32), and the lock came 1 to 5 cycles later than the
  model's (tb/test_hop.py and test_loop.py compare them edge by edge; four cases
  failed). At gear 1's start, gear 1's 16 cycles at least and gear 2's first window of
  32 outlast the first slice, so the phase criteria alone set the lock's timing again.

The refit of the same measured.json at slow (build/runs/refit_slow/b, 2026-12-21): all
45 cases pass, the 25 cold starts lock in 14.26 to 15.47 us and hold (the case above at
14.46 us), relock 2.040 us; at typ and fast from the same run's measured.json, 45 of 45
each (lock 15.34 and 15.22 us worst). The cocotb regression: 57 tests, 0 failures.
