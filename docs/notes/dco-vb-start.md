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

## The third attempt's generator (VB from VDD, no VBN)

**Seen.** With the third attempt's bank drawn (analog/dco.sp dco_coarse: VB = VDD -
Vgs(MG1) - |Vgs(MG2)| on an rppd sink RG, 1 pF of decoupling; VBN no longer reaches
the dco), VB from `uic` no longer starts high because of a sink that waits for VBN: the
two diodes conduct at once and charge CVB and the 63 units' switch nodes past VB's point
(the diodes shut off above it), and RG alone brings VB down.

**Run** (by hand, 2026-12-22, branch wip-draw3 at b6c3aa3, `make layout` then
build/runs/vbstart3/mk.py typ, not kept: benches/dco.sp's deck with the extracted cell
build/extracted/dco_merged.spice and spice.corner_header's corner, code 32 fine 16,
proportional cell parked, trap 5 ps, `uic`, 160 ns; VB is the extracted node
xcrs_vb), typ only (slow and fast not run), mV:

| t (ns) | 2 | 5 | 10 | 20 | 30 | 50 | 75 | 100 | 125 | 150 |
|---|---|---|---|---|---|---|---|---|---|---|
| VB | 282.3 | 284.7 | 273.8 | 256.0 | 242.8 | 226.0 | 215.8 | 211.4 | 209.4 | 208.6 |

against its DC point, 207.9 mV at typ (operating point, the lead's DC search): ~30 ns
time constant, 0.7 mV high at 150 ns (~0.02 ps on a carry's kick at -34 ps/V).

**Kept.** The benches' waits stay at 600 cycles (~150 ns) from `uic` (benches/dco.py and
benches/hops.py START_CYCLES), which hold for this generator at typ; every deck's
bias-start statement now says that VBN reaches no device of the dco and how VB starts
(benches/dco.sp, dco_hop.sp, loop.sp, loop_probe.sp, pn.py). benches/pn.py's kicks
start after ~65 ns, VB then ~12 mV high at typ (not changed, not rerun). The loop deck
reaches gear 0 ~27 reference cycles (~216 ns) after its start, VB settled by then.
