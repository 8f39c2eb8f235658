# A false lock with no band in reach (R12, R1)

**Seen.** A development run of tb/figures_clkgen.py's environment (the fitted typ DCO
moved 1 GHz fast, every register at its default, cold start with the band search) for
40 us: the band search parked at C 0 with its no-band status set (15.4 us after en),
and then the lock flag and spine_en rose and fell over and over, about 1.5 us on and
0.65 us off, to the end of the 40 us (gear 2 at 15.79 us, lock 16.01, lock and gear 3
at 17.50, gear 0 again at 17.57, and so on); clock-valid stayed low. The spine gate
opened with the DCO at about 4.6 GHz (C 0 of that DCO), 15 % above 4.0 GHz, what R12
forbids.

**Cause.** Two faults, either enough for it.

- rtl/lock_detect.sv, LOCK_RULE = 3 (phase and count): while the monitor's count was
  not whole (cnt_full low for 256 reference cycles after each re-phase) the count did
  not judge at all (`count_ok = !count_bad`, and count_bad needs cnt_full), so the phase
  criteria alone raised the lock. With the DCO 10 to 15 % fast the phase wraps once in 7
  to 9 cycles; the wrapped detector then gives runs of 3 to 5 and an UP density near
  one half, which a 32-cycle lock window takes for a locked loop. When the count became
  whole it was out of its window: the lock fell, `lost` re-phased, cnt_full fell again,
  and the cycle began anew.
- rtl/seq.sv went on from the band search to the re-phase and gears 0, 1, 2 whatever
  band_search's no_band said, so a loop that could not reach 4.0 GHz ran and was judged
  for lock.

**Fix.**

- The count judges the lock from the first slice after the re-phase (rtl/monitor.sv,
  rtl/lock_detect.sv). At each slice's end (32 reference cycles) the monitor takes the
  window so far, its missing slices counted at their aim (4 x MON_SLICE clk_fb edges
  each, the count at 4.0 GHz), against the window's own limits MON_CNT_MIN..MAX:
  part_ok. The slices telescope, so the sum so far carries only the +-1 of its two ends,
  as the whole window does: one slice fails a DCO more than 6 % off (1 GHz fast: 36
  against 32 here), four slices more than 1.6 %, and once the window is whole part_ok
  is freq_ok's check. The lock now needs, with LOCK_RULE bit 1: freq_ok when cnt_full,
  else part_in (a slice since the re-phase) and part_ok. Only the whole window still
  drops the lock with `lost` and a re-phase, as before; the slice check only holds the
  flag low. The first slice ends within 37 cycles of the re-phase (a ref/4 edge to open
  it, 32 cycles); a lock needs gear 0's four levels, gear 1 and a good 32-cycle lock
  window, at least about 80 cycles (the model's starts: 189 median), so a good start
  locks on the same cycle as before. Cost: two flops, a
  3 x 8 bit product and an adder; the window's comparators are shared (the monitor
  1002 -> 1133 cells; seq 442 -> 450; clkgen with this and the gear window's fix of
  docs/notes/loop-learned-hop.md 9633 -> 10228 cells, 2003 -> 2029 flops, no latch).
- No band in reach parks the loop (rtl/seq.sv): after the search, SLOAD loads the end
  code the search parked at and goes to a new state NOBAND (SEQ_STATE 14) instead of
  the re-phase: gear 3, proportional cell parked, no re-phase, lock low, spine gate
  closed. It stays there until the loop core's next reset, i.e. en low then high (or the
  watchdog): there is no register command that starts a search, and none was added; a
  new search needs a new en. Status, all existing: STATUS.NO_BAND (band_search keeps
  no_band until the next search), the sticky FLAGS.NO_BAND, STATUS.SEQ_STATE = 14.
  A manual band (MAN_BAND) or a preload skips the search and never sets NO_BAND; the
  count rule above then keeps a far DCO from locking.
- The model (model/loop.py) has only the phase criteria of the lock rule and no
  monitor or band search, so nothing in it changed; its docstring says so.

**Test.** tb/test_clkgen.py (ClkgenEnv, its DCO 1 GHz fast: code 0 counts 286 of 256):

- test_no_band_no_lock: cold start with the band search; it parks at C 0 with no_band
  and seq in NOBAND 15.37 us after en; to 40 us after en (5648 clk_fb edges) lock,
  spine_en and clock-valid never rise, seq stays in NOBAND, parked at C 0, no re-phase;
  STATUS reads NO_BAND and SEQ_STATE 14, FLAGS reads NO_BAND and no UNLOCK over APB.
- test_far_dco_count_blocks_lock: the same DCO from a manual band at C 0 (no search, so
  the loop runs, re-phasing each time the whole count drops it): over 40 us the phase
  criteria hold at 538 clk_fb edges, every one with a slice in and the count so far off,
  and lock, spine_en and clock-valid never rise. Before this fix the lock rose there.

The development run's own script, run again on the new logic (its fitted DCO 1 GHz
fast, 40 us): C 0, no_band 1, and lock, spine_en, clock-valid and the gear (3) never
changed. With the old lock rule put back alone (seq's NOBAND kept),
test_far_dco_count_blocks_lock fails: lock and spine_en rise 2.14 us after en.

tb/test_band_search.py's test_no_band_slow and test_no_band_fast (the search alone)
stay as they were. The transistor loop bench's schedule (tb/test_bench_schedule.py)
locks 181 clk_fb edges after gear 0 before and after the change (the model 189).
