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

**Fix.** dsm sums each outcome's integral step from registers: t = int_q +- KI +
acc +- KP0 2^10 (one sum a lane), so F has the integrator's step on the next edge as
before; only a hop's step and the integrator's clamp reach F a cycle later, together
with the DCO's C (loop_filter's C registered once more), so C and F move on the same
edge and the DCO's frequency across a hop is the same as before. The grid then locks
every start at every corner (noise-free). The model follows (model/loop.py: F from
I_{k-1} + Ki u_k before the hop and the clamp; the DCO's C from C_{k-1}).
