# Loop bench at slow: the step met the model in another gear

**Seen.** The clean-clone CI run of commit fcc1af3 (2026-12-20, `signoff run` from
`.ci/run`), bench `loop` at slow: the run reached gear 2 at cycle 113, the harness raised
the 15 ps step 8 cycles later (cycle 122, the slow and fast corners' step then followed
gear 2's entry to keep the run short, review L6), the run ended at 194 with
`step_error_pct` = 133.9 (row `model_agreement`: at most 20). The lock had not risen
before the step, and the step's run of 71 equal decisions kept it down after.

**Cause.** The model ran from the same start with its step at the same cycle, but its
own gear 1 lasted to G1_MAX, so it entered gear 2 only at cycle 160: it answered the
step with gear 1's 400 kHz proportional step, the run with gear 2's 100 kHz one (a
recovery of ~18 cycles against ~71). Aligning each one's step on its own gear-2 entry
(the same margin after it) still left 59.7 % (a replot of the same waveform,
`python3 benches/loop.py --corner slow --replot`): 9 cycles after a gear shift, each
loop still carries its own frequency error from the shift, which the small gear-2
integral (KI2 6) takes tens of cycles to remove, and the two errors differ.

**Fix.** The step follows the lock at every corner, as at typ (the lock needs a good
32-cycle window in gear 2, so both loops are in settled tracking), and the model's step
comes as many cycles after the model's own lock as the run's after the run's lock; the
comparison takes each response from its own step. The typical run of 17:33 replotted
so: 10.2 % (6.3 % with both steps on the same cycle, which only held there because the
model locked first). The slow run's cap becomes 292 cycles (the model's latest lock
from the bench's starts, 181 cycles after gear 0), about a hundred more than before:
longer than review L6's 45 minutes (`loop_bench_time` in signoff/pending).

**Afterwards.** In the clean-clone CI run of 41abf2d, with the step after the lock, slow
gave 8.8 % (lock at 145, 226 cycles, 86.4 minutes) and typ 10.2 %; the run at fast was
stopped by its 100-minute time-out before its step, so `model_agreement` has no fast
value there (signoff/pending, `loop_bench_time`).
