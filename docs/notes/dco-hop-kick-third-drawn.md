# dco: the third coarse bank, drawn, kicked 1.72 ps at the carry (typ), over row hop_kick's 1 ps, until VB was set again

**Seen.** Bench dco on the extracted DCO with the third attempt's bank drawn
(`signoff sim signoff/shrewdclock.toml dco --corner typ`, branch wip-draw3, 2026-12-22):
hop_kick_ps 1.72 at typ (carry 31 -> 32 -1.22 ps, 32 -> 31 -1.72, with the fine jump
-0.86 / -1.56; one-bit pair +0.22 / -0.30, with the fine jump +0.12 / -0.33), against at
most 0.83 ps for the same bank on the schematic (docs/notes/dco-coarse-hop-kick.md,
"Third attempt" and "Drawn (the third attempt)"). Slow and fast not run.

**Cause.** A skew between the units going in and those going out that the drawn wiring
adds: at slow and fast too (535c3e0's tree, bench dco, 2026-12-22: hop_kick 1.96 and
1.40 ps) every carry kick was negative, up and down alike, with the four carry hops'
mean at -1.34 / -1.54 / -1.29 ps at typ / slow / fast, while the one-bit hops kept their
schematic size. The first attempt's drawing showed the same shift (docs/notes/
dco-coarse-hop-kick.md, "Drawn: the first attempt"). Candidates not separated: the gate
lines' and the switch nodes' wiring, the B halves' input node (CKD, ~3.6 fF of wiring a
unit beside ~12 fF of gate).

**Fix.** The sink RG set again on the extracted cell, 200u -> 125u, VB about 40 mV
lower, from hops of the extracted netlist with that one device edited (RG 160u, 130u,
125u; the drivers' PMOS at 2.8u and 3.2u did worse at typ or fast): at most 0.86 / 0.65 /
0.62 ps at typ / slow / fast over two RF phases (docs/notes/dco-coarse-hop-kick.md, "The
sink set again on the extracted cell"). RG 125u is drawn; bench dco judges the redrawn
cell.
