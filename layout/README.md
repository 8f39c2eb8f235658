# layout: the DCO cell `dco`

The project's one drawn layout: the DCO of analog/dco.sp (dco_core, dco_coarse with its
63 dco_cunit cells and its VB generator, dco_fine, dco_prop and XCFIX) in IHP SG13G2,
drawn by a Magic script with the kit's device generators. The two coils stay pi models outside the cell
(analog/coil_pi.sp); OUTP/OUTN and LT/LS are their terminals.

| file | what it is |
|---|---|
| dco.tcl | the Magic script: places the kit's generators (sg13_lv_nmos, sg13_lv_pmos, cap_cmim, rppd) for every device and paints all wiring with box/paint; writes build/layout/dco.mag and dco_magic.gds |
| extblock.py | adds the rppd EXTBlock (111/0) that Magic's GDS lacks; writes build/layout/dco.gds |
| merge.py | merges the extracted netlist's parallel devices (each finger and unit cell) back to m = N: build/extracted/dco_merged.spice, the dco that signoff/shrewdclock.toml's benches simulate (generated; this is its generator). On the gate-driven bank: 199 NMOS, 101 PMOS, 134 rppd and 143 cap_cmim extracted, 60, 14, 20 and 26 merged (the schematic's 60 NMOS, 14 PMOS, 19 rppd with RFB drawn as two 50 um pieces, 26 cap_cmim) |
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
(63 unit cells as 63 instances of dco_cunit in 5 um rows, bit k = 2^k rows; each bit's
switch nodes and its G lines joined so that the bit is the schematic's one unit with
m = 2^k), the fine bank (16 rows, even units left, odd
right), the proportional cell's tap rows (A halves left, B right) with its gear logic,
RFB and decoupling caps at the right, XCFIX, and the core at the top, next to the coil
terminals (ports OUTP, OUTN at the buses' top end). Ports are labelled on metal in the
top cell, in the order of `.subckt dco`; VBN on the gate of the VB generator's sink MVK,
VBP on metal of its own, unconnected, as the schematic's core does not use it.

The coarse unit cell (`dco_cunit`, sizes in `cu(...)` at the head of the dco_cunit
section): the 4 um switch on the axis (both gate contacts; the bottom one is the row's
G), CA/CB under the buses, RA/RB (100 um) from |x| = 12.5 um outward to the VB columns
(Metal3 at x = +-113.9). The gate driver sits just outside the buses, above the
switch-node strap, split over the two halves: the NMOS (0.5/0.39 um) at x = -9 with its
source on a ptap column (x = -7.6, VSS), the PMOS (1.2/0.39 um) at x = +9 with its
source on an NTAP column (x = 10.6) in an NWell over all 63 rows, a Metal3 VDD column
over it. The two drains drop on Metal3 across the strap to the row's G line, Metal4 at
y = -1.2 um from x = -9.6 to +8.8 (it crosses both tank buses alike), to the switch's
gate; the two gates go on Metal2 at y = +2.3 um to the bit's code columns (Metal3 at
x = +-7.3), joined by Metal4 across at the bit's first row edge. A bit's G lines are
joined by Metal3 on the axis, its switch nodes at x = +-6.6. The axis no longer carries
the VDD spine that held the old switches' gates. A first drawing put the drivers at the
rows' ends (|x| 111 um): the G lines then loaded each driver with 10 to 18 fF of wiring
where the switch's gate is ~5 fF (docs/notes/dco-gate-line-load.md); now 4.0 to 4.5 fF.

The VB generator (sizes in `vbg(...)`), below the bank: RD2 (100 um, left) and RD1
(93 um, right) in one row with VM joined across the axis on Metal2, RD2's outer end
down on Metal1 to the VSS line, RD1's on Metal2 to the VDD riser (Metal3, x = 115.5, up
to the core's VDD line); CVM (6 um) on the axis, its top
plate from VM by a TopMetal1 strap; MVF (0.67/0.26 um) and MVK (2/1 um) right of it, VB
between them rising on Metal4 to a Metal4 line under the bank that joins both VB
columns; CVB, four 13 um cap_cmim in a row below with their top plates on one
TopMetal1 strap; VSS on a Metal1 line across to the caps' ties, joined to the axis'
ptap columns; VDD on a Metal3 line from MVF's drain to the bank's VDD column and the
riser.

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
analog/dco.sp, pex, the row), the gate-driven coarse bank with its VB generator, branch
wip-draw at 82054c4, 2026-12-22, bench `wiring`; beside it the first drawing of the
same bank (drivers at the rows' ends, 3d002b7, same day, also SIGNOFF PASS) and the
code-line-biased bank (the core of analog/dco.sp as it stood at 05:55 UTC, 2026-12-21):

| figure | gate-driven bank | first drawing | code-line-biased bank |
|---|---|---|---|
| wiring on OUTP / OUTN (to every other net) | 157.96 / 160.29 fF | 157.08 / 159.13 fF | 156.3 / 159.2 fF |
| of which between OUTP and OUTN | 34.60 fF | 34.60 fF | 34.9 fF |
| of which to VSS and VDD (both nodes) | 133.62 fF | 133.70 fF | 140.5 fF |
| OUTP/OUTN asymmetry | 1.46 % | 1.29 % | 1.8 % |
| all wiring of the cell (pex, dco.wiring_fF) | 3160 fF | 3531 fF | 2756 fF |
| cell (dco.area_um2) | 229.9 x 436.95 um = 100,455 um2 | 232.4 x 436.95 um = 101,547 um2 | 221.6 x 410.4 um = 90,940 um2 |
| G wiring a unit (bit 0 .. bit 5) | 4.14, 4.48, 4.20, 4.06, 3.99, 3.95 fF | 14.4, 17.9, 13.7, 11.6, 10.6, 10.1 fF | (no G) |

Against the code-line-biased bank extracted the same day (`make layout` on 198dc6e in
a scratch copy, build/before, not kept), OUTP's wiring by net: to VDD 25.72 -> 23.60 fF
and to VSS 42.96 -> 42.19 fF (the VDD spine on the axis is gone), to the bits' G lines
0 -> 3.68 fF (Metal4 across both buses alike; OUTN the same), to the code lines 0.55 ->
1.75 fF, to the switch nodes 30.55 -> 31.34 fF (the 4 um switch), to OUTN 34.53 ->
34.60 fF. The cell grew by the VB columns at the rows' ends (|x| 113.9 um) and the VB
generator below the bank (~27 um).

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
