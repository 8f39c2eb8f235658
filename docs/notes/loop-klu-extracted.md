# loop: Sparse took four times the CPU a point with the extracted DCO in the probe; KLU there, Sparse in the loop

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
runs).

**Why KLU stops (runs in /work/scratch/klu_h, 2026-12-21).** Not the circuit: with the
schematic DCO KLU runs the slow deck to 60 ns, and one 4 aF wiring capacitor (LS to VBP)
added to the schematic, or the same element at 1e-30 F, makes it stop at 1.01 ns; with
every wiring capacitor removed the extraction runs. An added matrix entry, not its value,
decides it: KLU's pivot order. ngspice-45 chooses KLU's pivots once, at the first
transient point, and after that only refactors; from `uic` that point has the supply and
en at 0 V with every device off. At slow that order gives a bad factor by 1.0 ns: the bias
node xdl.vbn goes NaN (`set ngdebug`), the kit resistors warn of out-of-range voltages
under KLU only, and the step shrinks to nothing. KLU and Sparse agree to 18 uV at the last
good point; the logic's bridges are not involved (fixed sources in its place: the same
stop); the smallest deck that stops is the DCO with its loads, the divider chain, the
reference buffer and the detector. reltol 1e-4, itl4 100, a 1 ps step, rfmode 0 on the
varactors and cshunt 1e-17 (fails at 1 ps steps) did not cure it. Stating the supply and
en at vdd in the `.ic` vector did (KLU to 60 ns at every corner, clk_fb's edges within
0.07 ps of Sparse's), but it changes the bench's start and rests on a few short runs, not
a guarantee for a 2.35 us run.

**Cost, measured on the loop deck itself** (typ, 60 ns, the three side by side on a quiet
machine, /work/scratch/ab3, 2026-12-21): Sparse with the schematic DCO 81.9 s, Sparse
with the extracted DCO 90.0 s, KLU with the extracted DCO 83.2 s (12,275 to 12,364
points; device load 66 to 70 s of each). The four-fold cost is the probe deck's, where
the DCO is most of the matrix; in the whole loop it is 10 %.

**Fix (built).** The probe's deck (operating-point start, where KLU's first pivots see
the devices biased) runs on KLU; it ran at every corner in the clean-clone CI run of
f669988 (the loop bench's and the model bench's probes). The loop deck stays on Sparse,
10 % dearer than the schematic's, with no KLU pivot risk over its 2.35 us.
