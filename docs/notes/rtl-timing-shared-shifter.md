# Logic timing: a shifter shared between gear_window's candidates

**Failure.** gear_window's mean written as one sum for each hop outcome (none, up,
down), each shifted by the window length with `>>>` and `<<<` by cfg_win_log2:
quick timing (docs/blocks/logic.md, Timing, 2026-12-21) gave -7.28 ns worst and
-5.99 ns on the half-cycle path, against -2.58 and +1.33 ns the commit before.

**Cause.** The three variable shifts fed a selection whose conditions exclude each
other (the lane's hop up, hop down, none), so Yosys's resource sharing (`share`, part
of `synth`) made one shifter with a mux in front of it: the hop decision, and with it
upd_q, came back before the shift, the adder and the clip.

**Fix** (7f4b8f6). The shifts are functions of `case` branches with constant shifts
(`shl_win`, `shr_win`), which leave no shifter cell to share: -2.23 ns worst, +1.47 ns
on the half-cycle path.

**Keep.** Candidates computed beside a late decision must not share a shifter,
multiplier or divider; when a path is unexpectedly long, read it for a mux in front
of an arithmetic cell.
