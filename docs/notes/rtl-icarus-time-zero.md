# Icarus: an always @(*) fed only by initialised registers never runs at time 0

**Failure.** The d_cosim wrapper's small APB master (tb/loop_cosim.v) computed its
first write address in an `always @(*)` block whose inputs were all registers with
initial values. In Icarus the block did not run at time 0, so the address stayed X
and `regs` refused the first write (PSLVERR): the preload never reached the logic.

**Cause.** Icarus runs an `always @(*)` only on a change of one of its inputs; values
set by initialisers at time 0 do not count as a change.

**Fix.** The address and data come from continuous assignments (or an `always_comb`,
which runs once at time 0 by its definition). tb/test_bench_schedule.py now also checks
that PRELOAD reached the clk_fb copy of the registers.
