# A pending row with nothing under it fails the sign-off

**Failure.** The project's CI of af91e8b (2026-12-20) ended SIGNOFF FAIL on one item:
`pending/model_agreement: nothing fails under the pending row
shrewdclock:spec:model_agreement: remove the row`. Every other failure was on the
pending list.

**Cause.** The row had been added after the clean-clone CI of 41abf2d, where the loop
bench at fast was stopped by its time-out and `model_agreement` had no fast value. No run
had judged the list with the row in it. In the next CI the fast run finished and met the
row's 20 %, so nothing failed under the row, and signoff fails such a row.

**Fix.** The row is removed (commit 9914979). The fast figure was measured by hand
first (19.4 % with the step 2 cycles after the lock), and the clean-clone CI of 6c18b72
measured all three corners (10.2, 8.8 and 11.1 %). A pending row is added or removed
only from a run's own result.
