# Gear shifts: on alternation, with the integrator's mean carried across (L2, L3)

**Failure.** The first transistor run with the gear-0 integral on (design review L3)
entered tracking about 300 kHz off, more than the 52 kHz half-step of the tracking cell
holds; a run reached 64 and the loop re-phased before lock rose. The bench ran another
register set than the logic's tests (KI1 = 32 < KI2 = 48), and gear 0 had no integral,
so the lock hung on an exact preload (L2).

**What was tried on the model** (model/loop.py, `python3 model/design.py`, runs of
2026-12-20; each a grid of starts, frequency error -32 to +32 MHz, re-phase residue -1
to +1 ns, the dco bench's steps at each corner):

| attempt | what | result |
|---|---|---|
| 1 | shift once a window of 2^N decisions alternates (longest run <= SHIFT_RUN), integrator takes the window's mean; KP0 8 units, KI0 1 unit | gear 0's limit cycle at KP0 = 8 is ++++---- (runs of 4, +-40 ps): it never "alternates", and a shift then hands gear 1 a 30 to 40 ps phase error that its 0.4 ps a cycle can't take in; losses of lock after the shift |
| 2 | gear 0 in levels: each alternating window halves KP0 and KI0 (8, 4, 2, 1 units), the integrator taking the window's mean each time, then gear 1 | all 85 starts lock, no slip; gear 1's 8-cycle mean left up to 300 kHz at tracking's entry (its limit cycle, driven by the delta-sigma's 2.2 ps kicks, is longer than 8 cycles) |
| 3 | gear 1's window 16 cycles, its UP count within W/2 +- W/4 as well as the run | error at tracking's entry within about 60 kHz; lock 100 to 165 cycles after gear 0 from the bench's starts |
| 4 | KI1 64, KI2 6, RUN_MAX 96, CENTRE_MARGIN 7 (below) | the registers of model/registers.toml |

**Why these values.**
- KI2 = 6 (2^-10 units a cycle, 6.4 kHz): the delta-sigma's carry kicks (one fine
  unit for a cycle: 2.2 ps) are undone by the 100 kHz tracking step in about 20 cycles,
  so runs of 15 to 25 are the locked loop's normal pattern. KI2 = 8 left 5.66 ps
  peak-to-peak after lock at fast (the 6 ps row, too little margin); 6 leaves 4.90.
  Larger KI2 (12 to 32) shortens the 15 ps step's run but breaks 6 ps at every corner.
- RUN_MAX = 96: with KI2 = 6 the 15 ps reference step in tracking makes a run of 66 in
  the model (a slow first run, then an overshoot); the plan's 64 would drop the lock on
  the very step the bench applies. 96 sits above it; a 1 % frequency step (80 ps a
  cycle) still runs to 96 within 0.8 us (row: 4 us).
- KI1 = 64: gear 1 ends sooner (median lock 141 against 165 cycles from the bench's
  starts) with the same grid passing.
- CENTRE_MARGIN = 7: gear 0 hops the coarse code when the integrator leaves 7..25
  units (fine centring before tracking). 8 left a 16-unit window, no wider than the
  slow corner's coarse step plus its spread; with 7 the grid's starts with a coarse step
  30 % off the hop step broke the limits at 2 (typ), 4 (slow) and 0 (fast) starts,
  against more than 10 with 8. Those starts wait for the learned hop step (R3; pending).

**Result** (`python3 model/design.py`, 2026-12-20, 85 starts a corner, noise-free and
with 1.5 ps rms detector jitter): every start locks with no cycle slip, within 529
cycles of gear 0 at worst (median 189 to 205); noise-free peak-to-peak phase error after
lock at most 4.90 ps (fast), longest run after lock at most 25; with jitter, at most
6.35 ps (random, not the deterministic row) and runs of at most 22. The pytest
`tests/test_model_grid.py` runs the same grid in CI and holds every start to 600 cycles,
no slip, 5 ps noise-free and a run below RUN_MAX / 2.

**In the logic.** rtl/gear_window.sv (the windows), rtl/seq.sv (levels, shift rule,
timeouts G0_MAX / G1_MAX), rtl/loop_filter.sv (the mean at a shift, the halved gains,
the centring margin). tb/test_loop.py checks that the logic's gear lengths equal the
model's for alternating decisions; tb/test_bench_schedule.py closes the logic around
the model's DCO and detector and compares the lock cycle with the model's.
