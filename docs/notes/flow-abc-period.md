# flow: ABC mapped the logic with a delay target of 0

**Failure.** Synthesis of the first run (2026-12-21, build/flowtest, flow/ of 400b45a)
called `abc ... -D 0`: results/.../clock_period.txt held 0.

**Cause.** With ABC_CLOCK_PERIOD_IN_PS unset, the platform takes the first `-period`
argument of the SDC with sed; flow/clkgen.sdc gives it as a variable
(`-period $clk_fb_period`), and awk turned that word into 0. ABC then sized every path
for the least delay it could reach, the ones with slack to spare too.

**Fix.** flow/config.mk states ABC_CLOCK_PERIOD_IN_PS = 3400: half of clk_fb's period,
the design's tightest window (UPD taken on the falling edge, used on the rising one).
