# The integral a cycle later: the model's grid slips at +-32 MHz

**Seen.** `.venv/bin/python -m pytest tests -q -x` (2026-12-23) with dsm working on
the integrator register (F's integral part and the DCO's C a cycle after the
integrator, the proportional in one cycle; commits f53be6e and 5c11c11):
`tests/test_model_grid.py::test_every_start_locks[0.0-fast]` failed. On the grid
(model/design.py, noise-free): at typ and slow the start -32 MHz, residue -1 ns never
locks (1024 and 991 cycle slips); at fast that start and +32 MHz, +1 ns too. Main's
model locks every start at every corner.

**Cause.** Gear 0 pulls in with its largest integral gain; one cycle more of loop
delay on the integral (and on the coarse hops) takes enough phase margin that the
largest starts wrap the phase before the loop catches them. With C to the DCO left
undelayed (C a cycle before F's compensation) 35, 13 and 50 starts failed.

**First fix, not kept** (b158cf5). dsm summed each outcome's integral step from
registers (int_q +- KI + acc +- KP0 2^10), with a hop's step and the clamp a cycle
later together with the DCO's C. The grid then locked every start, but seven other
model cases failed (`pytest tests`, 2026-12-23): the R3 starts at slow, the learning
hops before the lock at fast and three unlearned hops after the lock at fast (a hop a
cycle late in the DCO moved them).

**Fix.** dsm has a sum for each outcome of UPD and of the hop (none, up, down), from
registers: int_q +- KI (- S_up | + S_dn) + acc +- KP0 2^10; the hop decision and upd_q
only select the thermometer, the shift its own sum of win_mean, last. C goes to the DCO
on the integrator's edge again. F is the integrator after the hop, before its clamp to
0..32.0 (the units' clip takes its place: the two part only with C at 0 or 63, or a step
larger than the integrator). The model follows in one line (model/loop.py: F from the
integrator before the clamp). `pytest tests`: 163 passed, 4 xfailed; cocotb 70 tests,
0 failures.
