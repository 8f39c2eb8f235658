# dco: acquisition step short of 400 kHz with three devices a half

**Failure.** First full bench at typ (`build/runs/dco_typ`, first pass, acquisition
halves of m=3): kp_trk_khz = 96.1 (target 100) but kp_acq_khz = 261.4 (target 400);
the acquisition step was 2.7x the tracking step instead of 4x.

**Cause.** All proportional varactors share one capacitive tap a side. Each added
device loads the tap and lowers its ratio CS/(CS+CP+Cv), so the three acquisition
devices gave ~0.57 of the tracking device's step each, not 1.

**Fix.** Acquisition halves of m=6 (expected ~8.8/2 of the tracking step, ~400 kHz).
The slow and fast runs and the second typ run of the steps are with m=6; see
docs/blocks/dco.md for the figures.

**Second failure, and the fix kept.** With m=6 the slow run (`build/runs/dco_slow`)
gave kp_acq_khz = 213.6, kp_trk_khz = 106.0, park_shift_khz = -28.1 and
park_trk_shift_khz = -44.7: the shared tap saturates (its series combination tends to
CS as the varactor capacitance grows), and because the parked A devices (high C) and
B devices (low C) then sat on different taps with different loading, parking moved
the mean. Fix: one varactor a tap, four taps; the acquisition taps have a larger
ratio (CP 1.9 um square against 3 um) for 3x the tracking step; the A and B taps of
each part are identical, so parking is the mean by construction.
The fast run with a 1.9 um acquisition shunt (`build/runs/dco_fast`) gave 345.0 kHz
and 103.5 kHz with parking shifts of -1.6 and -0.4 kHz; with 1.7 um the final typ run
(`build/runs/dco_typ`) gave kp_acq_khz = 382.0, kp_trk_khz = 101.7,
park_shift_khz = -3.6, park_trk_shift_khz = -4.2. The slow corner was not rerun with
the final cell.

**Third failure: the extracted cell steps 356.5 kHz.** Bench `dco` on the extracted
cell (clean-clone CI of 0a298cd) gave kp_acq_khz 356.5, 365.8 and 335.2 at typ, slow and
fast, and the loop's probes 361, 368 and 343 kHz (clean-clone CI of 0118e5e): the drawn
taps carry more capacitance than the schematic's, which lowers k. **Fix found, not
applied yet:** the acquisition taps' series CS 1.6u -> 1.7u square. Measured by changing
the two CS in the extracted netlist (build/extracted/dco_merged.spice) and running the
bench's proportional steps alone at the 4 GHz code (branch wip-cunit, 2026-12-22):
393.9 kHz at typ (code 32), 404.6 kHz at slow (code 41) and 370.5 kHz at fast (code 19),
tracking 100.4, 100.0 and 98.1 kHz; 1.75u gave 413.7 kHz at typ. The step still spreads
~+-5 % over the corners. analog/dco.sp and the drawn cell keep 1.6u: the change goes in
with the next redraw of layout/dco.tcl, which the loop then reruns on.
