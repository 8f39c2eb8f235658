# Logic timing: a shared partial sum split each lane's sums into two carry chains

**Seen.** Quick timing of attempt 2 (issue 20 part A; method as in
[rtl-timing-opt-share](rtl-timing-opt-share.md)), 2026-12-23: loop_filter's lanes wrote
each candidate as `int_q + ki` followed by its own term (`- step_up`, `+ step_dn`, the
threshold tests `+ ~hi` and `- lo`); the hop decision into gear_window's mean ran two
carry chains in series: -1.48 ns.

**Cause.** `opt_merge` keeps one cell for the identical `int_q + ki` of all five sums;
with its output used five times, `alumacc` can no longer fold each sum into one
carry-save tree and one final adder.

**Fix.** Each sum is written with its addends in an order that shares no partial sum
(`ki - step_up + int_q`, `lo + ki + int_q - (INT_MAX + 1)`, ...), and the threshold
tests are the sign of one sum each (`sum > hi` is `sum + lo - INT_MAX - 1 >= 0`):
-1.48 -> -1.14 ns; with KI, the centring flag and the window length as registers
(taken from seq's and regs' values after the edge) -0.81 ns.
