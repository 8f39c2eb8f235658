# dco layout: the third coarse bank's 2.4 um driver PMOS shorted G to the switch node; the VB diodes failed DRC

**Seen** (`make layout` and `signoff run signoff/dco.toml`, branch wip-draw3,
2026-12-22, while drawing the third attempt's bank, layout/dco.tcl):
1. LVS: in every row the unit's G (switch gate, driver drains) was one net with a switch
   node (SB), once the driver PMOS grew from 1.2 to 2.4 um.
2. DRC on the VB generator's diodes (eight MG2 PMOS 8/1 um, eight MG1 NMOS 0.4/1 um):
   NW.b and NBL.b (0.6 um between the devices' own NWells, notched by an NWell drawn
   over them that ended 5 nm inside them), LU.a (PMOS more than 20 um from an NWell tie),
   M1.b, M2.b and V1.b at the diodes' gates.

**Cause.**
1. The kit's generator puts a Metal2 stripe over each source/drain contact (`viadrn`);
   at W = 2.4 um the PMOS, drawn lower so that its gate contact stays at the row's gate
   line, reaches down over the unit's switch-node strap (Metal2, y = 0), and its drain
   stripe touched it.
2. The NWell over the diodes was sized from W, not from the generator's cell (whose
   NWell reaches ~0.4 um past the channel); one NTAP column at the row's end was ~22 um
   from the farthest PMOS; at W = 0.4 um a via stack on MG1's contacts and the
   generator's gate via and stripes on the same Metal1 and Metal2 come closer than
   0.18 to 0.21 um.

**Fix** (layout/dco.tcl). 1: the driver PMOS without the generator's drain stripe
(`viadrn 0`), one via stack on the drain instead. 2: the NWell from the generator cell's
bounding box, an NTAP column at each side of the eight PMOS; the diodes without the
generator's source and drain stripes (`viasrc 0 viadrn 0`), MG1's contacts taken down on
Metal1 below the device before a via, and Metal2 over the gap between each diode's drain
riser and its gate pad (one net). `signoff run signoff/dco.toml`: SIGNOFF PASS.
