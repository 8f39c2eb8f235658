# The DCO with its real loads: one fragment for the probe and the loop (L2)

**Failure.** The loop bench's DCO probe loaded the oscillator with 10 fF where div2_ms
sits; the loop then ran about 11 MHz below the preloaded 4.0 GHz
(docs/notes/loop-preload-load.md). Two decks, two loads.

**Fix.** analog/dco_loaded.sp is the one deck fragment of the DCO with its real loads:
bias_cgm, dco_tank (the dco cell and its two coils), div2_ms on both DCO phases with its
tails from bias_cgm, and both CML-to-CMOS buffers (the half-drive ck2g copy and the
spine copy). benches/loop.py instantiates it in the probe's decks and in the loop deck
alike, so the code, fine unit, proportional steps and the preload are measured on the
oscillator the loop runs. The spine gate, the 500 fF spine, the chain, the detector and
the logic stay in the loop deck (before the lock the gate is closed, as in the probe).

The probe also starts from stated voltages now (`.ic` on the tank, the divider and the
bias, `uic`), with 10 ns for the bias and the tank to settle before its first window,
and finds the code from a five-code grid and a straight line in 1/f^2, then five codes
around the guess (the probe took 12 minutes with the loads; this cut it).
