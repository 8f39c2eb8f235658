# Logic timing: the learned step's write, a whole cycle from the window's mean

**Seen.** Attempt 3 of the logic's setup (review U3). Bench flow by hand on 04b6e79
(2026-12-23): after global routing the flow's own repair ended at -1.328 ns, worst
endpoint `u_lf.es_up[4]`; routed, the registers `u_lf.es_up` / `es_dn` miss by
-0.66 / -0.69 ns at slow (OpenSTA on the routed design and its SPEF, slow Liberty).
In the quick check (ORFS synthesis, `repair_design` without placement, slow Liberty,
ideal clocks) one change elsewhere in loop_filter (the register kk_q, 4 flops) moved
the same endpoints from -0.19 to -1.03 ns: ABC maps this path differently on each
run, and it is the longest in the module.

**Cause.** A learn (the settling's end after a hop in tracking) writes the new step
into `up_ls` / `dn_ls` and the hop steps `es_up` / `es_dn` on the edge after the
window's mean is published: from `win_mean` and `hop_step_q` through c_diff (four
addends), the clip's compares on c_diff, the step's sum (four addends after c_diff's
low bits), max(0, .), then the table's, the lanes' and the centring's selects.

**Fix.** The pending hop's parts are registers taken on the edge after each hop, on
a clock gated by the hop flag (rtl/clk_gate.sv; `lb_q` = +-pend_sum - HOP_STEP + 2^6,
`pb_q` = +-pend_sum + 2^6 and the two thresholds of the clip): a learn comes a
settling window after the hop that set `pend_v`, and a load drops `pend_v`, so they
hold the hop's values at every learn. Each sum of the learn is then the mean and one
register (c_diff), or the mean, one register and c_diff's seven low bits (the step),
and the clip compares the mean with a register. Quick check: `es_dn` -0.19 -> +0.62 ns
(commit 81314ed); cocotb 70 tests, 0 failures; the power bench's netlist of 04b6e79
matched this RTL at all 664 clk_fb edges of its run.
