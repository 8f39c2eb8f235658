# Phase hits: a settling judged against the run's own tail reads the noise's wander

**Seen.** The first cut of the model bench's phase-hit runs (row `phase_hit`, third
review T7) called a run settled from the cycle after which its phase error stays inside
the range of its own last 512 cycles, widened by 1 ps. On the slow corner's measured
figures (`signoff sim signoff/shrewdclock.toml model --corner slow`, working tree of
2026-12-22 before commit e1ecc66) it printed `phase_hit_settle_cycles_max = 2990`, and a
+5 ps hit with 1.5 ps of detector jitter read 2758 cycles on a by-hand check, while the
same hit without jitter settled in 13 to 31 cycles.

**Cause.** With detector noise the tracking loop's phase error wanders: over the 3000
cycles after the step its range grows to about +-3.3 ps, against +-2 ps over the last 512.
A chance excursion late in the run then reads as the hit's settling. It measures the
noise, not the hit.

**Second cut, and its failure.** Each hit ran with a twin: the same start, the same
seeded noise and the same moment, with no step; settled once the phase error stays
inside the range the twin spans over the same cycles, widened by 1 ps and a quarter of
that range either side. The longest settling became 284 cycles at slow (signoff sim of
e1ecc66, 2026-12-22) and the +-5 ps hits 40 to 51 cycles. But tried by hand on helper
L's ride-through logic (wip-logic 7da4338, its model/loop.py and registers under this
bench's runs) at typ, a -20 ps hit with no noise read 1353 cycles: long after the ride
the phase error reached -2.10 ps once, where its twin spanned -0.16 to +2.04 ps. The
hit had moved the integrator by a few hundredths of a unit, and with it the
delta-sigma's limit-cycle pattern, whose peak-to-peak changes with that state (up to
`dj_pp_nohop_ps`, 4.17 ps at typ). The two runs' patterns differ whatever the hit did.

**Fix.** The settling judges the phase error's mean over 32 cycles (a lock window)
against the same mean of the twin, with the same band: the mean leaves out the limit
cycle (a one-cycle 10 ps spike moves it by 0.31 ps) but not a shift of the phase
(`benches/model.py` `settle_cycles`; tests/test_model_phase_hit.py). On the measured
figures of the signoff sim runs of e1ecc66 (the model part by hand, below), the longest
settling with today's logic is 253 cycles at typ, 292 at slow and 337 at fast, and with
helper L's logic 163, 157 and 153 cycles (1.3 us), every hit of 10 ps or less within 132.
