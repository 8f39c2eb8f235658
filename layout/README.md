# layout: the DCO cell `dco`

The project's one drawn layout: the DCO of analog/dco.sp (dco_core, dco_coarse with its
63 dco_cunit cells, dco_fine, dco_prop and XCFIX) in IHP SG13G2, drawn by a Magic script
with the kit's device generators. The two coils stay pi models outside the cell
(analog/coil_pi.sp); OUTP/OUTN and LT/LS are their terminals.

| file | what it is |
|---|---|
| dco.tcl | the Magic script: places the kit's generators (sg13_lv_nmos, sg13_lv_pmos, cap_cmim, rppd) for every device and paints all wiring with box/paint; writes build/layout/dco.mag and dco_magic.gds |
| extblock.py | adds the rppd EXTBlock (111/0) that Magic's GDS lacks; writes build/layout/dco.gds |
| merge.py | merges the extracted netlist's parallel devices (each finger and unit cell) back to m = N: build/extracted/dco_merged.spice, the dco that signoff/shrewdclock.toml's benches simulate (generated; this is its generator) |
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
under its bus. From the bottom: the coarse bank (63 unit cells as 63 instances of
dco_cunit in 5 um rows, bit k = 2^k rows; each bit's switch nodes joined so that the bit
is the schematic's one unit with m = 2^k), the fine bank (16 rows, even units left, odd
right), the proportional cell's tap rows (A halves left, B right) with its gear logic,
RFB and decoupling caps at the right, XCFIX, and the core at the top, next to the coil
terminals (ports OUTP, OUTN at the buses' top end). Ports are labelled on metal in the
top cell, in the order of `.subckt dco`; VBN and VBP are labelled on metal of their own,
unconnected, as the schematic's core does not use them.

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

Extracted by `signoff run signoff/dco.toml` (SIGNOFF PASS, the core of analog/dco.sp as it
stood at 05:55 UTC, 2026-12-21),
bench `wiring`:

| figure | value |
|---|---|
| wiring on OUTP / OUTN (to every other net) | 156.3 / 159.2 fF |
| of which between OUTP and OUTN | 34.9 fF |
| of which to VSS and VDD (both nodes) | 140.5 fF |
| OUTP/OUTN asymmetry | 1.8 % |
| all wiring of the cell (pex, dco.wiring_fF) | 2756 fF |
| cell (dco.area_um2) | 221.6 x 410.4 um = 90,940 um2 |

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
