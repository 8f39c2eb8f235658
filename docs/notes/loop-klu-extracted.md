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

**Tried.** `.options klu` in the probe's and the loop's decks: the same transient took
64 s with the extracted DCO and 65 s with the schematic's (13,150 and 13,042 points), and
the loop ran at typ and fast; but at slow the loop deck stopped at 1.02 ns ("Timestep too
small", once "trouble with node xchain.xrt.b", the retiming latch's stacked PMOS node),
in the clean-clone CI run of f669988 and by hand (5 ns decks in /work/scratch/ls: KLU
with rshunt 1e12, 1e9, 1e8, gmin 1e-11, Gear, or a 2.5 ps step all stop there; Sparse
runs). **Not adopted yet**: the benches simulate the schematic (signoff/pending
`dco_layout`) and the loop's decks stay on Sparse. Next: find what KLU meets at slow in
the first nanosecond (the start from `uic`), or give the probe deck alone KLU.
