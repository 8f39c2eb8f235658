# flow: ABC mapped the logic with a delay target of 0

**Failure.** Synthesis of the first run (2026-12-21, build/flowtest, the flow/ committed in 400b45a)
called `abc ... -D 0`: results/.../clock_period.txt held 0.

**Cause.** With ABC_CLOCK_PERIOD_IN_PS unset, the platform takes the first `-period`
argument of the SDC with sed; flow/clkgen.sdc gives it as a variable
(`-period $clk_fb_period`), and awk turned that word into 0. The sizing steps
of the platform's ABC script (buffer, upsize, dnsize) then aim at a delay of zero.

**Fix.** flow/config.mk states ABC_CLOCK_PERIOD_IN_PS = 3400: half of clk_fb's period,
the design's tightest window (UPD taken on the falling edge, used on the rising one).

**Effect.** None on this netlist: with -D 3400 synthesis gave the same 13,535 cells and
2.17e5 um² as with -D 0 (bench flow in signoff sim, commit 611ac04). The target is
stated so that a change of the SDC cannot silently move it.
