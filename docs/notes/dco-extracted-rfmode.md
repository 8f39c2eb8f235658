# dco: the extracted core in RF mode made the loop's probe ~4x slower a time point

**Failure.** The dco cell's extraction as signoff writes it (`signoff extract
signoff/dco.toml dco`) gives the core pairs' fingers `rfmode=1`, the kit's RF network
(more gate capacitance, less gate resistance); the schematic gives rfmode=1 only to the
fine and proportional varactors. With that netlist (parallel devices merged, m = N), the
loop bench's DCO probe at fast (`benches/loop.py --corner fast --cycles 10`, 2026-12-21,
build/runs/ext/loopt_ext) took 4 min 48 s for its first search transient against 56 s on
the schematic (18,181 time points against 13,051: ~3.7 times the CPU a point), and a
DCO-alone transient at typ took 100 s against 66 s (35 s with no rfmode anywhere). The
loop deck carries the same DCO, and its fast run already took 96 of its 110 minutes.

**Cause.** The RF network adds nodes and fast time constants at the core's gates, the
devices that switch hardest; the time step follows them.

**Fix.** The benches simulate the project's own extraction (`extracted` in
signoff/shrewdclock.toml, which signoff matches against the schematic): Magic's devices
merged by layout/merge.py, with rfmode as the schematic has it. The core is drawn with
the kit's standard generators (sg13g2::sg13_lv_nmos_draw / sg13_lv_pmos_draw, no RF
layout), so a MOS between two nets keeps rfmode 0; a MOS whose drain and source are one
net (a varactor) keeps rfmode=1. Every wiring and junction capacitance of the extraction
is kept. The difference from signoff's netlist is listed on signoff/pending
(`dco_rfmode`): with the RF core the frequency sits ~1 % lower (3.973 against 4.025 GHz
at code 33, typ, with every rfmode removed), within the range's margins.
