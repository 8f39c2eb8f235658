# dco layout: 2^k coarse unit cells do not match one unit with m = 2^k

**Failure.** The first LVS of the coarse and fine banks alone (`signoff extract` on a copy
of analog/dco.sp without core and proportional cell) reported 126 cap_cmim, 126 rppd and
95 sg13_lv_nmos in the layout against 12, 12 and 38 in the schematic (parallel ones as
one), and 176 nets against 62.

**Cause.** dco_cunit writes a bit as one unit whose devices carry m = 2^k: one switch
node pair SA/SB for the whole bit. The layout draws 2^k separate unit cells, each with
its own SA and SB, so netgen sees 2^k distinct nets and cannot merge the devices.

**Fix.** The unit cell carries a via to a Metal3 line at x = -6.6 (SA) and +6.6 (SB), and
the top level runs that line through the rows of each bit, so the bit's switch nodes are
one node as in the schematic (electrically they were equal by symmetry already). The
lines add ~0.2 fF a unit to the switch nodes. With them the banks matched.
