# The loop bench's DCO probe: start from the operating point, not from uic

**Failure.** With the DCO's real loads in the probe (analog/dco_loaded.sp) and a start
from stated voltages with `uic`, the probe at typ (`python3 benches/loop.py --corner
typ --cycles 25`, 2026-12-20) gave a fine unit of 1.057 MHz and proportional steps of
277 and 70 kHz, against 1.101 MHz, 416 and 104 kHz in the same cell's earlier probe.

**Cause.** From `uic` every node the `.ic` line does not name starts at 0 V; the
supply current then crept from 3.4 to 4.0 mA over about 150 ns (bias and coupling
networks settling), and the frequency drifted by about -0.2 MHz in each 28 ns window,
which the window-to-window differences took for steps (a frequency track in 7 ns bins
of the probe's raw file showed the drift).

**Fix.** The probe starts from the operating point with the tank and the divider held
unbalanced by `.ic` (no `uic`): nothing starts on a balance and the bias networks start
settled. The same transient then gave 1.1009 MHz, 416 kHz and 105 kHz, with the
frequency flat to 0.01 MHz within each window and the supply current within 1 %
(`ngspice -b dco_steps.sp` in a copy of the probe's folder, 2026-12-20). The loop deck
itself keeps `uic` (no operating point exists while the logic holds the chain); its
bias has settled long before gear 0 (about 23 reference cycles, 180 ns).
