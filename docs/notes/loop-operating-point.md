# Loop deck: no operating point, and a hang

**Failure.** The first loop deck with the transistor divider chain never left time 0:
ngspice's operating point failed (gmin and source stepping), then its transient
operating point ran for over 15 minutes without a time step.

**Cause.** With the logic's reset putting RPH low and ck2g standing still at DC, the
TSPC stages' dynamic nodes and the two static flops have no unique DC solution, and
the logic's outputs are undefined at DC (d_cosim holds X until its first event, and
dac_bridge turned X into vdd/2 on every control line).

**Fix.** Two changes, each a design choice rather than a simulator trick: the logic's
re-phase block now resets with RPH high (rtl/rephase.sv: with ck2g running the chain
sits in its held state from reset, and the first release after reset is a re-phase on a
reference edge); and the deck starts the transient from node voltages (`uic` with
`.ic`: an unbalanced tank, an unbalanced divider, the bias near its point) instead of
an operating point. The bridges turn X into 0. With these the first 30 ns ran in 23 s.
