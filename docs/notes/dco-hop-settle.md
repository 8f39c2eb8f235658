# dco hops: lines fitted from 2 ns after a hop missed the slow corner's settling

**Seen.** The hop bench's first form (benches/hops.py, its after-line from 2 ns after
the hop, the settling the design review's T1 gives) read the carry 31 <-> 32 at slow as
-7.64 / -13.98 ps against the review's -8.7 / -15.2, and the after-line's residual was
222 fs rms where every other fit left 3 to 40 fs. The same hops fitted from later
(one transient each, runs by hand of 2026-12-22 on the extracted DCO with the corner's
header, `build/runs/explore/C/plan`; ps):

| after-line from | 2 ns | 3 ns | 4 ns | 5 ns | 7 ns |
|---|---|---|---|---|---|
| slow 31 -> 32 | -7.64 | -8.28 | -8.54 | -8.67 | -8.77 |
| slow 32 -> 31 | -13.98 | -14.58 | -14.83 | -14.93 | -15.04 |
| typ 31 -> 32 | +23.21 | +23.30 | +23.32 | | |
| fast 31 -> 32 | +35.56 | +35.68 | +35.71 | | |

**Cause.** At slow the coarse units' switch nodes (rppd from the code lines) settle
slower than 2 ns after a carry; while they still move, the after-line's slope and place
take part of the settling for the new frequency.

**Fix.** The after-line starts 5 ns after the hop (each setting is held 5 ns plus its
24 fitted cycles; the hop transient costs about 1 minute a corner and runs beside the
steps). From 5 to 7 ns the slow carry moves 0.1 ps, the other hops less; the residuals
are 1 to 17 fs at every corner (bench dco of 0411fbf). A DCO redesigned to switch fast
may settle sooner, but the bench keeps 5 ns, so the row is measured by one method.
