# dco: the first drawing's G lines loaded the coarse gate drivers ~3 times the switch's gate

**Seen.** The gate-driven coarse bank as first drawn (layout/dco.tcl on branch wip-draw,
3d002b7) kicks the carry harder on the extracted cell than on the schematic: bench
`dco` at typ, 31 -> 32 / 32 -> 31, -4.42 / -1.27 ps (hop_kick_ps 4.49) where the
schematic runs of docs/notes/dco-coarse-hop-kick.md gave -0.96 / +1.00 (figures and
runs in that note's "Drawn: the first attempt").

**Cause.** The first drawing split each unit's inverter over the row's two ends (the NMOS
beyond the left VB column at x = -111 um, the PMOS beyond the right one), so the row's
G line (Metal4) ran ~222 um across the row to the switch's gate on the axis. The
extraction (build/extracted/dco_merged.spice, capacitance only) gives each bit's G node
14.4, 35.8, 54.9, 93.1, 169.4 and 323.4 fF of wiring (bit 0 to 5): 10 to 18 fF a unit,
against the switch's gate of ~5 fF a unit that the schematic's drivers were sized for,
so the gate edges are slower than the 75 / 135 ps of the design and the balance between
units going in and out moves. Of each bit's wiring, 15 to 17 fF (bits 1 to 5) couples
G to its own code line: the code line's Metal4 crossing at the bit's first row edge runs
parallel to the next row's G line, 1.3 um apart, over the whole row, a feed-through from
the inverter's input to its output at every edge. G couples 3.66 fF to each tank node,
the same on both sides.

**Fix** (82054c4). The drivers sit just outside the buses (|x| = 9 um, the resistors
moved out by 5.5 um to start at |x| = 12.5), their drains drop on Metal3 across the
switch-node strap to a G line of ~18 um, and the code columns run beside the drivers
(x = +-7.3) with a 14.6 um Metal4 crossing a bit. Extracted G wiring: 4.14, 8.97,
16.81, 32.49, 63.86 and 126.50 fF (bit 0 to 5), 4.0 to 4.5 fF a unit, of which ~0.5 fF
a unit to the code line; 3.68 fF to each tank node as before. SIGNOFF PASS of
signoff/dco.toml (tank_wiring 160.29 fF). Bench `dco`: hop_kick_ps 3.29 at typ and 4.86
at slow, against 4.49 and 8.37 for the first drawing (docs/notes/dco-coarse-hop-kick.md,
"Drawn: the first attempt"). The drivers' P/N ratio has not been balanced again on the extracted cell;
the sizes are parameters (`cu(...)` in layout/dco.tcl).
