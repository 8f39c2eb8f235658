# dco: the drawn coarse unit's G lines load the gate drivers ~3 times the switch's gate

**Seen.** The gate-driven coarse bank as first drawn (layout/dco.tcl on branch wip-draw,
3d002b7) kicks the carry harder on the extracted cell than on the schematic: bench
`dco` at typ, 31 -> 32 / 32 -> 31, -4.42 / -1.27 ps (hop_kick_ps 4.49) where the
schematic runs of docs/notes/dco-coarse-hop-kick.md gave -0.96 / +1.00 (figures and
runs in that note's "Drawn").

**Cause.** The drawing splits each unit's inverter over the row's two ends (the NMOS
beyond the left VB column at x = -111 um, the PMOS beyond the right one), so the row's
G line (Metal4) runs ~222 um across the row to the switch's gate on the axis. The
extraction (build/extracted/dco_merged.spice, capacitance only) gives each bit's G node
14.4, 35.8, 54.9, 93.1, 169.4 and 323.4 fF of wiring (bit 0 to 5): 10 to 18 fF a unit,
against the switch's gate of ~5 fF a unit that the schematic's drivers were sized for,
so the gate edges are slower than the 75 / 135 ps of the design and the balance between
units going in and out moves. Of each bit's wiring, 15 to 17 fF (bits 1 to 5) couples
G to its own code line: the code line's Metal4 crossing at the bit's first row edge runs
parallel to the next row's G line, 1.3 um apart, over the whole row, a feed-through from
the inverter's input to its output at every edge. G couples 3.66 fF to each tank node,
the same on both sides.

**Fix (not done on this branch).** Drivers beside the buses (|x| ~9 um, the resistors
moved out by ~5 um), so that G runs ~18 um, and the code crossings away from the G
lines; then the P/N ratio balanced again on the extracted cell. The drawn cell keeps
the sizes as parameters (`cu(...)` in layout/dco.tcl), so new driver sizes are a change
of those lines.
