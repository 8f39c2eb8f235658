# layout: the DCO cell `dco`

The project's one drawn layout: the DCO of analog/dco.sp (dco_core, dco_coarse with its
63 unit cells, dco_cunit and dco_cunitd, and its VB generator, dco_fine, dco_prop and XCFIX) in IHP SG13G2,
drawn by a Magic script with the kit's device generators. The two coils stay pi models outside the cell
(analog/coil_pi.sp); OUTP/OUTN and LT/LS are their terminals.

| file | what it is |
|---|---|
| dco.tcl | the Magic script: places the kit's generators (sg13_lv_nmos, sg13_lv_pmos, cap_cmim, rppd) for every device and paints all wiring with box/paint; writes build/layout/dco.mag and dco_magic.gds |
| extblock.py | adds the rppd EXTBlock (111/0) that Magic's GDS lacks; writes build/layout/dco.gds |
| merge.py | merges the extracted netlist's parallel devices (each finger and unit cell) back to m = N: build/extracted/dco_merged.spice, the dco that signoff/shrewdclock.toml's benches simulate (generated; this is its generator). On the third attempt's bank (branch wip-draw3, `make layout`, 2026-12-22): 205 NMOS, 109 PMOS, 171 rppd and 142 cap_cmim extracted, 69, 20, 34 and 35 merged (the schematic's 69 NMOS, 20 PMOS, 33 rppd with RFB drawn as two 50 um pieces, 35 cap_cmim; the first attempt's bank: 60, 14, 20, 26) |
| wiring.py | command bench `wiring` of signoff/dco.toml: tank wiring capacitance from the extracted netlist |
| plot.py | writes docs/plots/dco_layout.png (generated; this is its generator) |

## How to run

    make layout                          # build/layout/dco.gds, build/extracted/dco_merged.spice (about 5 s)
    signoff run signoff/dco.toml         # DRC (kit's KLayout deck), LVS (netgen), pex, the row
    signoff extract signoff/dco.toml dco # build/extracted/dco.spice, capacitance only
    python3 layout/plot.py               # docs/plots/dco_layout.png

## What it draws

x = 0 is the tank's mirror axis: the OUTP half at x < 0, the OUTN half at x > 0. The tank
nodes are two vertical buses (TopMetal1 3 um, doubled by TopMetal2 3 um with a TopVia2
every 10 um) at x = -4 and +4 um over the whole height; each bank's tank capacitor sits
under its bus. From the bottom: the coarse bank's VB generator (below), the coarse bank
(63 unit cells in 5 um rows: bits 1 to 5 each an A half of 2^(k-1) rows of dco_cunit
and a B half of 2^(k-1) rows of dco_cunitd, bit 0 one dco_cunit row; each half's switch
nodes and G lines joined so that the half is the schematic's one instance with m = its
rows), the fine bank (16 rows, even units left, odd right), the proportional cell's tap
rows (A halves left, B right) with its gear logic, RFB and decoupling caps at the right,
XCFIX, and the core at the top, next to the coil terminals (ports OUTP, OUTN at the
buses' top end). Ports are labelled on metal in the top cell, in the order of
`.subckt dco`; VBN and VBP on metal of their own beside the foot, unconnected, as
neither the core nor the coarse bank uses them.

The coarse unit cell (`dco_cunit`, sizes in `cu(...)` at the head of the dco_cunit
section; the proc `CUNIT` draws both cells): the 4 um switch on the axis (both gate
contacts; the bottom one is the row's G), CA/CB under the buses, RA/RB (100 um) outward
from |x| = 12.5 um to the VB columns (Metal3 at x = +-113.9). The gate driver sits just
outside the buses, above the switch-node strap: the NMOS (0.5/0.39 um) at x = -9 with
its source on a ptap column (VSS, x = -7.6), the PMOS (2.4/0.39 um, drawn 0.6 um lower
than a 1.2 um one so that its gate contact stays where it was; its drain without the
generator's Metal2 stripe, which reached the switch-node strap) at x = +9 with its
source on an NTAP column in an NWell over all 63 rows (x = 10.6, a Metal3 VDD column
over it). The two drains drop on Metal3 to the row's G line (Metal4 at y = -1.2 um,
~18 um across both tank buses alike) to the switch's gate; the two gates go on Metal2 at
y = +2.3 um to the half's columns at x = +-7.3 (Metal3, joined by Metal4 across). In an
A half those columns are the code line; in a B half (`dco_cunitd`) they are CKD, the
drivers' input, and each row's RIN (rppd 0.5 x 8 um, horizontal on the PMOS gate's
Metal2 line from x = 13.4 um) leads out to the bit's code column at x = 23.0 um (Metal3,
up from the A half's first row, where the A half's Metal4 across reaches it). A half's
G lines are joined by Metal3 on the axis, its switch nodes at x = +-6.6.

The VB generator (sizes in `vbg(...)`), below the bank: RG, eight 125 um rppd (200 um until the extracted carry was centred) across the
axis in rows of 1.2 um under the VB line (Metal4, joining the VB columns), their left
ends on a Metal2 column at x = -62.74 um (VSS: up to the bank's ptap columns, down to
the generator's VSS line), their right ends on one at x = +62.74 um up to the VB line.
Under the VSS (Metal1) and VDD (Metal3) lines, left of the axis from x = -14 um: the
eight MG2 (PMOS diodes 8/1 um, in one NWell with an NTAP column at each side, to VDD)
over the eight MG1 (NMOS diodes 0.4/1 um, a ptap strip under them); each row's drains
and gates on a Metal2 line over its gates (MG2: VB, on Metal4 to the VB riser at
x = 8.5 um; MG1: VDD), the sources on one Metal3 column a device pair to the NG line
(Metal3) under MG1. CVB, four 13 um cap_cmim in a row right of the axis, their top
plates on one TopMetal1 strap down to the VB riser. The first attempt's divider,
follower and sink (RD1/RD2, CVM, MVF, MVK) are gone.

The core is drawn by one proc, `CORE`, from the sizes and options at its head
(`core(mf)`, `mt`, `cx`, `mn`, `mp`, `cc`, `rg`): as analog/dco.sp stands, the
self-biased cross-coupled core with the foot MF from LT to VSS (`mt {}`, `cx 0`, `cc 0`).
The other forms drawn DRC- and LVS-clean on 2026-12-21, against copies of the netlist
with that core in build/: a tail mirror MT from VBN under the pairs (review L7's
attempt 3), CX from LT to VSS alone, and review L7's draft (tail, CX, PMOS gates
AC-coupled through CC1/CC2 and biased through RG1/RG2).

## Aims and what the extraction gives

Aims, stated at the head of dco.tcl: each tank node at most 180 fF of wiring (the row
`tank_wiring` of signoff/dco.toml), at most 40 fF between OUTP and OUTN, and the bus at
most 1 Ohm end to end per side (R is not extracted: TopMetal1 18 and TopMetal2
11 mOhm/sq over ~410 um give ~2.5 and ~1.5 Ohm, ~0.93 Ohm together). The first aims,
set before any extraction (60 fF a node, 5 fF between), were not met: see below.

Extracted by `signoff run signoff/dco.toml` (SIGNOFF PASS: DRC, LVS against
analog/dco.sp, pex, the row), the third attempt's coarse bank with its diode VB
generator, branch wip-draw3 at b6c3aa3, 2026-12-22, bench `wiring`; beside it the first
attempt's gate-driven bank (branch wip-draw at 3d002b7, drivers at the rows' ends, the
same day) and the code-line-biased bank (the core of analog/dco.sp as it stood at 05:55
UTC, 2026-12-21):

| figure | third attempt's bank | gate-driven bank (first attempt) | code-line-biased bank |
|---|---|---|---|
| wiring on OUTP / OUTN (to every other net) | 157.98 / 160.21 fF | 157.08 / 159.13 fF | 156.3 / 159.2 fF |
| of which between OUTP and OUTN | 34.60 fF | 34.60 fF | 34.9 fF |
| of which to VSS and VDD (both nodes) | 133.27 fF | 133.70 fF | 140.5 fF |
| OUTP/OUTN asymmetry | 1.40 % | 1.29 % | 1.8 % |
| all wiring of the cell (pex, dco.wiring_fF) | 3439 fF | 3531 fF | 2756 fF |
| cell (dco.area_um2) | 229.9 x 440.45 um = 101,259 um2 | 232.4 x 436.95 um = 101,547 um2 | 221.6 x 410.4 um = 90,940 um2 |

The third attempt's drawing keeps the tank buses, the unit rows and the G lines of the
first (drivers beside the buses since 82054c4); the halves, the B rows' RIN and the code
columns at x = 23 um sit outside the buses, and the VB generator below the bank grew by
~3 um (RG's eight rows). Row tank_wiring: 160.21 fF, at most 180.

The paragraph below compares the first attempt's drawing (3d002b7) with the
code-line-biased bank.

Against the code-line-biased bank extracted the same day (`make layout` on 198dc6e in
a scratch copy, build/before, not kept), OUTP's wiring by net: to VDD 25.72 -> 23.60 fF
and to VSS 42.96 -> 42.29 fF (the VDD spine on the axis is gone), to the bits' G lines
0 -> 3.66 fF (Metal4 across both buses alike; OUTN the same 3.66 fF), to the switch
nodes 30.55 -> 30.95 fF (the 4 um switch), to OUTN 34.53 -> 34.60 fF. The cell grew
by the driver columns at the rows' ends (|x| 109 to 116 um) and the VB generator below
the bank (~27 um).

Of the 35 fF between OUTP and OUTN, ~21 fF was there before TopMetal2 was added (most of
it the fringe between the drain stripes and the gate fingers of the crossed pairs); the
TopMetal2 buses add ~14 fF between the nodes and ~12 fF a node to ground, the price of
halving the bus resistance to the coarse bank.

## Open

- The core's device list may still change (review L7): a change means new values in
  `core(...)` and a rerun; a device that none of the forms above has needs a few lines in
  `CORE`.
- Resistance is not extracted (parasitics "c"), so the bus resistance above is an
  estimate, and no bench sees it.
- The A-side tap resistors' and the logic's VSS are joined to the cell's VSS by Metal1;
  the substrate ties beside the decoupling caps are also joined by Metal1.
