# Bench rtl: the planted fault's run gave no value

**Seen.** Clean-clone CI run of commit fcc1af3 (2026-12-20): signoff's fault check
`monitor_freq_flag_stuck` failed with "no item of spec:logic_tests went from pass to
fail": on the patched copy the bench `rtl` exited 1 and signoff took its run as giving
no value, although the regression had printed `failures = 2` (the self-test cases that
catch the stuck monitor).

**Cause.** tb/run_cocotb.py exited non-zero whenever a test failed, which `make cocotb`
wants; signoff reads a non-zero exit of a command bench as a run that could not
measure, so the row's figure, the count of failures, was never judged.

**Fix.** The bench runs it with `--figure`: once its tests ran it exits 0 and the count
is the figure; a failed build or a run with no test still exits non-zero. `make cocotb`
keeps the old exit. The clean-clone run of 41abf2d: faults 1 of 1 passed.
