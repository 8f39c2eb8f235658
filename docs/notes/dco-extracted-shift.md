# dco: the extracted cell ran 8 % low at the top of its range

**Failure.** The first extraction of the drawn DCO (layout/dco.tcl, capacitance only,
`signoff extract signoff/dco.toml dco`), in the dco bench at slow (`signoff sim
signoff/shrewdclock.toml dco --corner slow`, 2026-12-21), ran 3.372 GHz at code 0 and
3.991 GHz at code 63, fine 32, against 3.517 and 4.329 GHz on the schematic: the top
fell 7.8 %, under dco_high's 4.08 GHz, and no code bracketed 4.0 GHz at slow.

**Cause.** The drawn tank carries capacitance that the schematic has not: ~156 fF of
wiring on each tank node (35 fF of it between OUTP and OUTN; the buses run 100 to 400 um
along the coarse bank), the drain and source junctions that extraction gives each
device (ad/as/pd/ps, none in the schematic), and the core's fingers, which Magic
extracts with rfmode=1 (more gate capacitance). At the top code that is ~0.116 pF
differential on ~0.66 pF; at code 0 ~0.087 pF.

**Fix.** The fixed tank capacitor XCFIX, the one part of the tank that is there only to
place the range, went from 10.8 um to 7.6 um square (~0.09 pF less, differential),
chosen on the extracted cell from the two ends of the range: at slow the top must stay a
few steps above 4.08 GHz, at fast code 0 a few steps below 3.92 GHz. Extracted, codes 0
and 63 (fine 0 and 32, 50 steps a cycle, build/runs/ext/ends_<corner>): slow 3.541 to
4.275 GHz, fast 3.779 to 4.400 GHz. The schematic alone now runs ~4 % above the
extracted cell, and the benches simulate the extracted one (signoff/shrewdclock.toml).
The loop is designed from the extracted cell's measured steps (model/design.py's
CORNER_STEPS).
