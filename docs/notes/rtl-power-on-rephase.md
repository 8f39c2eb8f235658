# The power-on re-phase must not depend on clk_fb's registers

**Failure.** With the register block wired in, the power-on re-phase took its hold
length from the RPH_HOLD register, which lives in the clk_fb side of `regs`. At power-on
clk_fb does not run (the chain is held by RPH itself), so the register never arrived
and the chain was never released.

**Cause.** A circular wait: RPH holds the chain until a value clocked by the chain's own
output arrives.

**Fix.** The power-on re-phase holds for the package default (reg_defaults_pkg's
RPH_HOLD_RST); every later re-phase uses the register. The cocotb case
`test_chain_held_in_reset` shows the release.
