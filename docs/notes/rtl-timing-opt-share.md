# Logic timing: synthesis put the hop's decision back before the sums

**Seen.** Quick timing (issue 20 part A, attempt 2; Yosys with the ORFS adders, slow
Liberty, no wires, OpenROAD's `repair_design`, clk_fb 6.8 ns; scripts in the worktree's
build/qt, not committed), 2026-12-23: with gear_window's mean written as one sum per
outcome of the hop (none, up, down) and a variable shift by the window's length, the
worst path went from -2.64 to -4.55 ns: from seq's gear and the hop decision through
one shared adder and shifter into `win_mean`.

**Cause.** Yosys's `opt_share` (in `opt -full`, which ORFS's synthesis runs) merges
adders and shifters of the same kind that share an input and feed one mux into one
cell behind that mux: the hop's outcome (and with it the integrator's whole decision)
then selects the operand before the sum instead of the sum after it.

**Fix.** The window's length is a register (one-hot, `k_oh`, from seq's gear and
regs' copy after the edge); the shifts are constant shifts picked by it (AND-OR); the
hop's outcomes are selected as AND-OR of the three sums, not a mux, so no cell is
shared. Worst path -4.55 -> -1.27 ns in the same check (then -0.39 ns at 5c11c11).
Keep: a select between outcomes is written as AND-OR wherever the outcomes are sums.
