# dco: sub-threshold current-reuse devices do not fit the stack at 1.14 V (review L7)

**Finding (review L7).** The current-reuse devices (the PMOS cross-coupled pair) carry
~1.1 mA each above threshold, and the core is self-biased, so its current follows process
and supply. The review asks for the PMOS pair below threshold at its DC point (conducting
near the swing's peaks) and for bias_cgm to set the core's current at every corner.

**Three attempts** (one DCO transient at the 4 GHz code, fine 16, 500 cycles at 50 steps a
cycle, by a scratch driver of benches/dco.py's deck on 2026-12-21; the core devices as in
analog/dco.sp, MN 40 um and MP 80 um, L = 0.26 um; PSP's Vth of the PMOS at that bias
0.38 V at typ, 0.37 V at slow):

| attempt | core | corner | f (GHz) | swing a side (mV) | current (mA) | PMOS DC Vsg (V) |
|---|---|---|---|---|---|---|
| 1 | PMOS gates AC-coupled (0.6 pF cap_cmim), their DC from a sub-threshold replica (PMOS diode 20 um fed 10 uA from a VBN mirror, Vsg ~0.3 V); tail mirror from VBN at X, 1.6 mA (160 um / 1 um), EN foot below it | typ | no oscillation | - | - | ~0.3 |
| 2 | PMOS gates AC-coupled, DC from their own drain through rppd (31 kOhm); tail 1.6 mA | typ | 4.127 | 419 | 1.51 | 0.573 |
| 2a | as 2 with the PMOS 160 um and 0.9 pF coupling | typ | 3.803 | 420 | 1.66 | 0.491 |
| 2b | as 2 with the tail 1.0 mA | typ | 4.153 | 330 | 1.12 | 0.535 |
| 3 | PMOS DC cross-coupled as before, tail 1.6 mA from VBN | typ | 4.038 | 439 | 1.56 | 0.546 |
| 3 | same | slow | 3.985 | 337 | 1.21 | 0.533 |
| kept | self-biased core (EN foot at X) | slow | (dco bench) | 457 | 1.80 | ~0.53 |

**Why none holds.**
- Attempt 1 does not start: with the PMOS gates held below threshold the quiescent current
  is tens of uA; the outputs fall until the tail is in triode, and the pairs' gm there is
  below the tank's loss. A class-C pair starts in class A because its common source moves
  (Mazzanti and Andreani's class-C oscillator has a tail current source under the pair);
  the PMOS pair's sources sit at VDD, so nothing moves.
- Attempts 2 and 3 oscillate, but the PMOS pair's DC point stays 0.1 to 0.2 V above
  threshold: a cross-coupled PMOS conducts most when its own drain is at the swing's top,
  where its Vsd is near zero (triode), so its current pulses cannot carry the stack's
  current from a DC point below threshold. Doubling the PMOS (2a) moves Vsg only from 0.57
  to 0.49 V and costs 8 % of frequency (the top of the range, row dco_high).
- The tail (attempt 3) sets the current at typ but not at slow: PMOS |Vsg| 0.53 V + NMOS
  Vgs 0.44 V + the tail's ~0.16 V fill the 1.14 V supply, the tail falls into triode
  (1.21 mA against 1.6) and the swing drops from 457 to 337 mV a side (about 2.6 dB of
  phase noise). A PMOS carrying ~0.8 mA in weak inversion would need W/L near 7e4 (the
  specific current is ~0.14 uA a square), millimetres of gate on the tank.
- A class-C PMOS pair with a moving common source needs a current source on its sources:
  at bias_cgm's PMOS density (Vsg 0.70 V, ~0.3 V of Vdsat) the stack then leaves under
  0.1 V of swing at slow.

**Outcome.** The core stays self-biased (docs/notes/dco-headroom.md); the dco bench now
prints each pair device's Vgs - Vth and gm/Id at its oscillating DC point, the core
current and the swing at every corner (docs/blocks/dco.md), and L7 stays on
signoff/pending with these figures. What would meet it: a supply above ~1.5 V for the core
alone, or a centre-tapped tank coil that carries the DC (the architecture's coil has none).
