"""clock_path bench: the loop's clock path driven by the DCO, at one corner.

Runs benches/clock_path.sp: the extracted DCO on a fixed code (the corner's parameter
dco_code, fine 16 units, tracking), div2_ms, both copies of c2c, the divider chain with
RPH low and spine_gate open into the 500 fF spine, wired as the loop deck wires them.
Over the run's last N_WIN DCO periods (100 periods of the spine) it prints
`name = number`:

    f_dco_ghz          the DCO's frequency (OUTP - OUTN rising through zero)
    clkfb_ratio        f_dco / f_clkfb over whole clk_fb periods (32 when the chain divides)
    spine_edges        full-swing rising edges of the spine in the window: a rise through
                       VDD/2 after the spine was below 10 % of VDD, reaching 90 % of VDD
                       before the next fall (N_WIN / 2 = 100 when the fabric gets its clock)
    spine_ratio        f_dco / f_spine over whole spine periods (2), printed only when the
                       spine has two full-swing edges in the window
    spine_duty_pct     the spine's high time at VDD/2 over its period, same condition
    spine_low_v / spine_high_v   the spine's lowest and highest level in the window
    cks_duty_pct, ck2g_duty_pct  the two c2c outputs' duty at VDD/2
    power_mw           the supply's mean power over the window (every block of the deck)

Start: the loop deck's, from node voltages (uic), then T_SETTLE_NS before the window.

Inside signoff (`signoff sim signoff/crossings.toml clock_path --corner ss_cold`) it
reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST and works in $SIGNOFF_DIR; it exits non-zero
when the simulation fails or a waveform is missing.
"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spice  # noqa: E402

DECK = Path(__file__).with_suffix(".sp")
STEP_PS = 5                   # trap, the project's frequency rule: 50 steps a 4 GHz DCO period
N_WIN = 200                   # DCO periods measured: 100 spine periods, 6.25 of clk_fb
T_SETTLE_NS = 180             # the coarse bank's VB within 1 mV at 150 ns (loop deck's start)
FINE_UNITS = 16


def controls(code):
    """One DC source a control line: C5..C0 from the code, F0..F15 on, tracking."""
    if not 0 <= code <= 63:
        raise SystemExit(f"clock_path.py: dco_code {code} is not a 6-bit coarse code")
    lines = ["* clock_path: the DCO's control lines (benches/clock_path.py)"]
    lines += [f"Vc{k} c{k} 0 {{{(code >> k) & 1}*vdd}}" for k in range(6)]
    lines += [f"Vf{k} f{k} 0 {{{1 if k < FINE_UNITS else 0}*vdd}}" for k in range(32)]
    lines += ["Vup up 0 0", "Vacq acq 0 0", "Vtrk trk 0 {vdd}"]
    return "\n".join(lines) + "\n"


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", "build/runs/clock_path"))
    corner = os.environ.get("SIGNOFF_CORNER", "typ")
    code = os.environ.get("SIGNOFF_DCO_CODE")
    if code is None:
        raise SystemExit("clock_path.py: the corner gives no dco_code (params of its [[corner]])")
    code = int(float(code))
    vdd = spice.corner_vdd(corner if corner in spice.CORNERS else None)
    t_stop = T_SETTLE_NS * 1e-9 + (N_WIN + 40) / 3.3e9   # the window fits down to 3.3 GHz
    files = {
        "cells.sp": spice.header_and_cells(corner, ["bias_cgm", "dco", "div2_ms", "c2c", "spine_gate",
                                                    "tspc_div2", "retime", "bbpd"]),
        "controls.sp": controls(code),
        "run.ctl": "\n".join([f'set tstep="{STEP_PS}p"', f'set tstop="{t_stop:.6e}"',
                              f'set tmax="{STEP_PS}p"']) + "\n",
    }
    spice.run_bench(DECK, work, files, "clock_path")
    w = measure.read_raw(work / "wave.raw")
    t = w["time"]
    need = ["vd", "v(spine)", "v(cks)", "v(ck2g)", "v(clkfb)", "i(vdd)"]
    missing = [n for n in need if n not in w]
    if missing:
        raise SystemExit(f"clock_path.py: wave.raw lacks {missing}")

    dco = measure.crossings(t, w["vd"], 0.0)
    dco = dco[dco > T_SETTLE_NS * 1e-9]
    if len(dco) < N_WIN + 1:
        raise SystemExit(f"clock_path.py: only {len(dco)} DCO periods after the settling time")
    t0, t1 = dco[-N_WIN - 1], dco[-1]
    f_dco = N_WIN / (t1 - t0)
    print(f"dco_code = {code}")
    print(f"f_dco_ghz = {f_dco * 1e-9:.6f}")

    fb = measure.crossings(t, w["v(clkfb)"], vdd / 2)
    fb = fb[fb > T_SETTLE_NS * 1e-9]
    if len(fb) < 2:
        raise SystemExit("clock_path.py: clk_fb has fewer than two rising edges after the settling time")
    f_fb = (len(fb) - 1) / (fb[-1] - fb[0])
    print(f"clkfb_ratio = {f_dco / f_fb:.5f}")

    sp = w["v(spine)"]
    sel = (t >= t0) & (t <= t1)
    edges = measure.full_swing_rises(t, sp, vdd / 2, 0.1 * vdd, 0.9 * vdd, t0, t1)
    print(f"spine_edges = {len(edges)}")
    print(f"spine_low_v = {sp[sel].min():.4f}")
    print(f"spine_high_v = {sp[sel].max():.4f}")
    if len(edges) >= 2:
        print(f"spine_ratio = {f_dco * (edges[-1] - edges[0]) / (len(edges) - 1):.5f}")
        print(f"spine_duty_pct = {100 * measure.duty_cycle(t[sel], sp[sel], vdd / 2):.3f}")
    for name, node in (("cks", "v(cks)"), ("ck2g", "v(ck2g)")):
        try:
            print(f"{name}_duty_pct = {100 * measure.duty_cycle(t[sel], w[node][sel], vdd / 2):.3f}")
        except ValueError as err:
            print(f"clock_path.py: {name} has no duty cycle in the window ({err})")
    p = measure.mean_power(t, -w["i(vdd)"], vdd, t0, t1)
    print(f"power_mw = {p * 1e3:.4f}")


if __name__ == "__main__":
    main()
