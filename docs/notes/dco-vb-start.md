# dco: the coarse bank's VB starts high and settles in ~150 ns; the benches' first windows waited 26 ns

**Seen.** With the gate-driven coarse bank drawn (analog/dco.sp dco_coarse: the switch
nodes held at VB, a follower MVF sunk by MVK from VBN, 1 pF of decoupling), the benches
that start the DCO from `uic` (benches/dco.sp, benches/dco_hop.sp) waited 104 cycles
(~26 ns) before their first window or setting. VB is then still ~80 mV above its point.

**Run** (by hand, 2026-12-22, branch wip-draw at 3d002b7, deck build/runs/vbstart/vb_C.sp,
not kept: benches/dco.sp's start with the extracted cell build/extracted/dco_merged.spice
and spice.corner_header's corner, code 32 fine 16, proportional cell parked, trap 5 ps,
`uic`, 150 ns), volts:

| | typ | slow | fast |
|---|---|---|---|
| VBN at 2 ns | 0.495 | 0.545 | 0.450 |
| VB at 10 ns | 0.225 | 0.217 | 0.237 |
| VB at 26 ns (the old first window) | 0.179 | 0.175 | 0.196 |
| VB at 50 ns | 0.134 | 0.132 | 0.158 |
| VB at 100 ns | 0.103 | 0.094 | 0.138 |
| VB at 150 ns (600 cycles) | 0.0989 | 0.0852 | 0.1352 |

**Cause.** From 0 V the follower lifts VB at once (its gate, VM, comes up in ~2 ns on the
divider and CVM) while MVK still has no current; MVK then turns on with VBN (within a
few ns) and discharges CVB's 1 pF with only the difference of its current and the
follower's, a time constant of ~30 to 35 ns. VB sets the off units' junction bias and
the switches' Vgs, so a window in the first ~100 ns sees a drifting frequency, and a
hop fit there a drifting kick (-55 ps/V of VB at slow, docs/notes/dco-coarse-hop-kick.md).

**Fix.** benches/dco.py (`START_CYCLES`, every deck's first window) and benches/hops.py
(`START_CYCLES`, the first setting) wait 600 cycles (~150 ns) from `uic`, as the hop
runs of the note on the bank did. Left at 150 ns: under 1 mV at typ and fast, ~2 mV
at slow (its end ~83 mV), ~0.1 ps on a kick. The dco bench's decks grow by ~125 ns each
(~18 % of a sweep deck). Not changed: benches/pn.py's kicks start after 260 cycles
(~65 ns), with VB ~25 mV high and falling; the noise figures of the gate-driven bank
have not been run. The loop deck reaches gear 0 ~27 reference cycles (~216 ns) after
its `uic` start; the DCO probe (benches/loop_probe.sp) solves an operating point.
An `.ic` on VB would not act under `uic` (a kit cap_cmim's inner node holds it,
docs/notes/dco-start-uic.md).
