# flow: seven pclk -> clk_fb crossings outside the synchronisers (the window's length)

**Seen.** Bench flow by hand on 04b6e79 (attempt 3 of review U3, 2026-12-23, the first
run of the two-outcome logic whose routing finished): `unsynchronised_crossings = 7`,
all from `u_regs.u_table.hold[320..322]` (the pclk side's copy of the
SHIFT_WIN_LOG2 word) to gear_window's `cfg_win_log2[*]` and `k_oh[*]` (clk_fb).
Main's logic gives 0.

**Cause.** Attempt 2 (commit f53be6e) made the window's length a register taken an
edge ahead, from regs' `cfg_shift_win_log2_n` / `cfg_shift_win1_log2_n`, which are bits
of sync_bus's `dst_data_n`: `(req_s && !ack) ? hold : dst_data`, the word after the
edge. So a path runs from the pclk register `hold` through a mux into those clk_fb
registers. It carries the same word that `dst_data` takes on the same edge, held by
the same handshake (hold is loaded two or more clk_fb edges before `req_s` rises and
does not change until `ack` returns), so it is quasi-static like the word itself; but
bench flow's list of allowed kinds (`CROSSING_KINDS`) admits only sync_bus's own
`dst_data` flops, and the figure is printed, not judged by a row.

**Not fixed here** (attempt 3 ran out of time): the clean form is for the window's
length registers to take their value from `dst_data` itself, the table's clk_fb copy,
with the edge-ahead select only on seq's gear (a table write then reaches the window's
length one edge later, which the model's and cocotb's cases must be shown to allow);
the bench's list is not widened to pass it.
