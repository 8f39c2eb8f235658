# Logic timing: +1.0 ns of margin without wires not reached

**Failure.** After the changes of 5f0d1ee to 9a4f765 (docs/blocks/logic.md, Timing,
quick timing 2026-12-21, slow, no wires, fanout buffered) the worst setup slack at
clk_fb = 6.8 ns is -0.76 ns, 128 endpoints below 0 and 254 below +1.0 ns; the aim was
at least +1.0 ns everywhere before wires and the clock tree. The half-cycle path
(+1.47 ns), clk_ref (+5.65 ns) and pclk (+4.88 ns) meet it.

**Cause.** What is left are whole-cycle chains of one wide sum each after the
decisions were moved to the end:
- F and the unit count, -0.76 ns: loop_filter's integrator and gains, dsm's sum for
  each outcome (three to five addends, 18 bits), the decision's and the clamp's
  selects, the thermometer and the lane select. ABC maps the final adders of these
  sums as ripple chains (about 3.5 ns at slow for 18 bits).
- The learned step's write when a hop's settling ends (up_step, dn_step, t_step),
  -0.45 ns: win_mean (now the shift and clip of gear_window's registers) through the
  measured step, its rounding and clip, and the bypass into the look-ahead steps.
- gear_window's clip to 32.0 units, -0.33 ns: the window's 26-bit sum and a compare
  after it.

**Next.** Thermometers of F computed for each candidate before the selects (about
1,200 cells); the learned step's sums rearranged so that win_mean meets one adder
(one attempt, with c_diff and the rounding as single sums, read 0.15 ns worse in one
run, inside ABC's run-to-run spread, and was not kept); the clip's compare as a sum
of its own beside the window's sum. The flow's sizing and timing repair after
placement act on these paths too; its figure, with wires, is the flow's (issue 8).
