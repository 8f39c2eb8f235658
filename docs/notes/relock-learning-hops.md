# relock: a relock across an unlearned pair makes the learning hops again

**Seen.** Bench `model` in the clean-clone CI run of 2711231 (2026-12-22): the stretch row
relock (a 2 us reference dropout, then the lock again from the kept codes, cocotb against
the corner's fitted model) gave 3.224 us at fast, 2.112 at slow and 2.056 at typ, against
1.912 / 2.040 / 1.976 us before the learning hops (run of 0b2dfd9). At fast the residues
-1.00, -0.75 and +0.25 to +0.75 ns relock at C 21 while the cold start locked at 20: their
gear sequence after the return reads gear 0, 1, 2, then 0, 1, 2, 1, 2 (the bench's `#
relock_us` lines): the learning hops up and back and down and back before the lock flag,
since the pair (21, 22) is not in the table the cold start filled. The residues that
relock at C 20 take 1.48 to 2.00 us as before.

**Cause.** seq learns the lock code's two neighbouring pairs before every lock flag, not
only the first (docs/notes/loop-learn-before-lock.md); a relock from a kept code one step
from the cold start's finds one pair unlearned and hops across it twice, about 1 us.

**Not fixed yet.** The stretch row was missed before (2.04 us at slow). Two ways, each
with its cost: learn only at the cold start (a later hop across the unlearned pair then
settles from gear 0's last level, 7 to 10 ps in bench model's forced hops, `up2`), or
raise the lock flag first and learn with the lock held (the learning hops' own swing,
5 to 7 ps, then counts in dj_pp). The choice belongs with dj_pp's next attempt; the row
stays on `signoff/pending` (`relock_row`).
