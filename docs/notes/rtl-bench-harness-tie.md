# The bench-schedule case parted from the model on a sub-ps tie

**Seen.** cocotb `test_bench_schedule.test_step_follows_lock` (2026-12-23, with dsm's
lanes of review U3): the logic locked 149 cycles after gear 0, the model from the same
start 189 (the case allows 16). Edge by edge the codes were equal up to clk_fb edge 45
of gear 0, whose phase error was -0.2 ps; from edge 46 on the phase differed.

**Cause.** The harness steps the simulator in whole ps and chose the reference edge
before clk_fb's edge by the rounded time: clk_fb's exact edge 0.2 ps before a reference
edge rounds onto it, so the harness took that reference edge, saw +0 ps and decided UP,
where the model's detector (and the wrapped phase) decides DN. The logic and the model
were equal at every edge; the harness's detector was not the model's.

**Fix.** The harness picks the reference edge before clk_fb's exact time (`r <=
fb_exact`). The case then gives 189 against 189.
