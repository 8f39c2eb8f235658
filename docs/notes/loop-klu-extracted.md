# loop: Sparse took four times the CPU a point with the extracted DCO; KLU

**Failure.** With the drawn DCO's extraction (build/extracted/dco_merged.spice: the
schematic's device count, plus 1,118 wiring capacitors), the loop bench's DCO probe deck
(analog/dco_loaded.sp: bias, DCO and coils, div2_ms, both c2c) at fast took 4 min 0 s for
its 64 ns search transient against 57 s on the schematic, at the same count of time
points (13,148 against 13,051), both run side by side on the same machine
(/work/scratch/ab2, 2026-12-21). The loop deck carries the same DCO; its fast run already
took 96 of its 110 minutes on the schematic.

**Cause.** ngspice's default solver (Sparse) on the larger, less regular matrix that the
wiring capacitors make: the cost is in the solve, not in more time points.

**Fix.** `.options klu` in the probe's and the loop's decks (benches/loop.py; the model
bench uses the same probe deck): the same transient took 64 s with the extracted DCO and
65 s with the schematic's (13,150 and 13,042 points). The dco bench already used KLU.
`.noise` decks (benches/pn.py, benches/noise_sources.py) stay on Sparse: KLU breaks
`.noise`.
