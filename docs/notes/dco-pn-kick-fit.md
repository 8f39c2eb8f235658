# dco_pn: the kick fit took in the start-up and missed the ISF by 9 %

**Seen.** tests/test_pn.py's ngspice case (an ideal LC tank, 2 nH across, 1.6 pF a node,
a smooth cubic negative resistance; 24 kicks of 10 fC into one node after 160 cycles,
one every 14 cycles) gave the node's ISF 0.5 cos x off by up to 0.044 (9 %), with a
fit residual of 10 fs, while the crossings themselves scatter by 0.03 fs about a
quadratic between the kicks. Leaving out 4, 8 or 12 crossings after each kick did not
help (12 made it worse: 0.087).

**Cause.** `kick_phase_shifts` fitted one smooth trend (a cubic spline, knots every 48
cycles) plus a step a kick to every crossing of the record, start-up included. The
oscillator grows from the start kick for ~70 cycles; that phase history is not smooth
on the spline's scale, so the spline bent, and the steps next to it took the misfit.
A phase tail of ~1 % of each step, dying out in ~3 cycles (amplitude to phase as the
swing relaxes), was a second, smaller error, and left-out crossings after each kick
were the only defence against it.

**Fix.** The fit starts 24 crossings before the first kick, and each kick gets a tail
c_k exp(-(i - i_k - 1) / tau) beside its step, one tau for the run chosen from 1 to 12
cycles by the least residual; the step is the lasting shift, as the ISF is defined.
Two crossings are left out after a kick. The same case now has a residual of 0.12 fs
and the ISF within 0.01 of 0.5 cos x; on the DCO (typ, code 33, 6 fC kicks) the
residual is 0.34 fs against steps of up to 150 fs, and 1, 2 or 4 left-out crossings
give the same shifts to 0.01 mrad. With the tail fitted, a kick needs 8 cycles, not 14.
