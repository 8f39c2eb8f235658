# Clock-gated configuration words kept X in simulation

**Seen.** cocotb regression (`python3 tb/run_cocotb.py`, 2026-12-23), with regs'
configuration words on a pclk gated by the write (rtl/clk_gate.sv):
`test_bench_schedule.test_step_follows_lock` failed, the loop stayed in gears 0 and 3
for its 400 reference cycles. The clk_fb copy of the table held X in every register
the wrapper (tb/loop_cosim.v) had not written.

**Cause.** The wrapper's PRESETn starts low at time 0 with no edge, so an
`always_ff @(posedge gclk or negedge rst_p_n)` runs its reset branch only on a clock
edge, and the gate passed none until the first write. In silicon the reset is a level
and the words reset; the simulator's view of it needs an edge.

**Fix.** Each gate is open while its bank's reset is low (`en = write || !rst_n`):
the bank then takes its reset values on the clock edges of the reset, in simulation
as in silicon (a few edges in reset cost nothing). 70 tests, 0 failures.
