# dco_pn: the kicks miss a slow part of the ISF's DC term (flicker low by ~1 dB)

**Seen.** A frequency-pushing check beside the bench (build/runs/pn_push_v3_slow,
draft core with its tail mirrored from VBN, slow, code 39, 50 steps a cycle): a DC
current of +-10 uA into LT and into OUTP, in windows of 120 settling and 100 measured
cycles, ordered + - - + so that the oscillator's own drift cancels, moves the frequency
by df = Gamma_dc dI / (2 pi q_max) with Gamma_dc(LT) = +0.1375 and Gamma_dc(OUTP) =
+0.0708. The bench's kicks on the same cell (build/runs/pn_preview_v3b_slow) gave
+0.1175 and +0.0620: 15 % lower. Right after each current step the frequency jumps by
the kicks' value (LT: 0.695 MHz for 20 uA, Gamma_dc = 0.113); over the next ~200 cycles
it creeps on by another ~15 %.

**Cause.** The ISF is the lasting phase shift of a kick. Part of it comes slowly: the
injected charge also moves slow states (the PMOS gates' RC bias, ~20 ns; the tail's
node), whose relaxation over ~100 cycles adds phase. The bench kicks every 8 cycles
with alternating signs and fits a smooth trend with a tail of at most 12 cycles, so
that slow part falls into the trend. It matters only for the ISF's DC term, that is
for noise below ~1/(2 pi 25 ns) ~ 6 MHz that enters through Gamma_dc: flicker. The
white part (Gamma_rms) changes by under 1 %.

**Not fixed.** With the draft core at slow, a 15 % higher Gamma_dc raises the flicker
terms (a3) by ~32 %, about +0.5 dB on L(1 MHz) (flicker ~40 % of it) and up to
+1.2 dB well inside the 1/f^3 region. A fix is a pushing step in the bench: each
injection node's Gamma_dc from DC current steps held long against the slow settling
(several hundred cycles), replacing the kicks' c0. At 50 steps a cycle that costs
~8 minutes more a corner, which the 15-minute budget did not leave this round.
