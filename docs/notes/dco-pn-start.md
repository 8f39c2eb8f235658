# dco_pn: with a mirror-biased core the kicks met an oscillator still starting

**Seen.** `benches/dco_pn.py --corner slow` on a draft of the core with its tail
mirrored from VBN (2026-12-21, build/runs/pn_preview_v3_slow) printed pn_1mhz_dbc =
-101.88 from kicks that began after 160 cycles, where the differential swing was
310.6 mV; at the end of the same run it was 679.9 mV, and the bias cycle (163 cycles)
had 421.4 mV. The kick fit's residual was 23 fs (0.1 to 0.3 fs on the self-biased
core), so the ISF and q_max were those of a growing oscillation.

**Cause.** The bench's start is benches/dco.py's: every node from 0 V (`uic`) and one
kick, 200 uA for 50 ps into OUTP at t = 0. With the tail mirrored from VBN, the core has
no gain until the bias stand-in's 20 uA has charged VBN and the mirror's gate (~30 ns at
slow); the kick rang down in the unbiased tank, and the oscillation began only at
cycle ~130, from the solver's residue, and needed ~60 cycles more to reach its swing.
The self-biased core has gain from the first nanosecond, which hid this.

**Fix.** The start kick repeats every 16 cycles up to cycle 160, so one of them lands
once the core has gain; the first ISF kick and the bias cycle wait 260 cycles. Each kick
run now fails when its swing before the first kick and at its end differ by more than
5 % (0.4 dB in L through q_max), and the bench fails when the bias cycle's swing
differs from the kick run's by more than that: a run that is not settled stops with
the reason instead of giving a figure. The same draft core then gave 673.1 mV before
the first kick and 681.1 mV at the end (the PMOS gates' RC still settling, 1.2 %), the
bias cycle 673.4 mV, a fit residual of 0.13 fs and pn_1mhz_dbc = -112.21 at slow
(build/runs/pn_preview_v3b_slow; the bench's bias_cgm stand-in -116.4 of it).
