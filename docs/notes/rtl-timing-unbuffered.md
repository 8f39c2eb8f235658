# Logic timing: slack read on an unbuffered netlist

**Failure.** The first quick timing of 0118e5e (Yosys with tb/synth.sh's script and the
slow Liberty, then OpenSTA, 2026-12-21) read -15.99 ns worst at clk_fb = 6.8 ns and
-8.22 ns on pclk: a recovery check on the loop core's reset (-15.99 ns), a net of 410
loads driven by one gate in 18.0 ns (-15.65 ns), and psel into the register block.

**Cause.** Yosys and ABC map to the Liberty without buffering: the loop core's reset
drives about 2,000 flops, upd_q about 300 muxes after the lanes, a gear or load enable
hundreds, each from a cell of drive 1. The slack read is then that of the fanout,
which the flow buffers anyway, and it hides the logic's own paths.

**Fix.** The quick timing buffers every net to the Liberty's fanout limit of 8 first:
OpenROAD's `repair_design -buffer_gain 4` (deprecated, but it buffers without a
placement), no wire load, then its OpenSTA. Recovery and removal checks are left to
the flow. Read so, 0118e5e gave -8.20 ns on the half-cycle path and -6.00 ns on the worst
whole-cycle path, near the records of earlier runs at 6.25 ns (kept as records only):
-8.29 ns on the half-cycle path in a flow run, -6.38 ns worst whole-cycle in a quick
timing.
