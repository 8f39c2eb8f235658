"""dco_pn bench: the DCO's phase noise at 1 MHz from .noise and the impulse sensitivity function.

A signoff command bench (cell dco), also run by hand:

    python3 benches/dco_pn.py --corner slow      (works in build/runs/dco_pn_slow)

Inside signoff it reads $SIGNOFF_HEADER / $SIGNOFF_NETLIST (through spice.header_and_cells)
and works in $SIGNOFF_DIR; by hand it writes the corner's header itself and works in
--dir, else build/runs/dco_pn_<corner>. It exits non-zero when a simulation fails.

The method is benches/pn.py's (Hajimiri and Lee's ISF theory): a short code search at
50 steps a cycle for the coarse code nearest 4.0 GHz at fine 16, then three ngspice
processes at a time, each from 600 DCO cycles of start-up (uic):
  kicks_tank  24 kicks of 10 fC into OUTP, then 24 into OUTN (trap, 200 steps a cycle)
  kicks_cm    16 kicks into each of LT and LS
  bias_cycle  one cycle with every node saved, 32 bias points, then
  noise       .noise at each bias point with the dco cell's nodes held (Sparse solver;
              the stand-in's VBN and VBP started from the bias cycle by .nodeset)
Printed (name = number): pn_1mhz_dbc (the row: every source of the deck, the bench's
bias_cgm stand-in on VBN/VBP included), pn_1mhz_cell_dbc (the cell and its coils
without the stand-in), each source group's part
pn_1mhz_<source>_dbc, its 1/f^3 corner, f0_ghz, q_max_fc, isf_rms, the swing, code,
and the constants of L(df) = a2/df^2 + a3/df^3 (the loop model's input) as pn_a2_hz
and pn_a3_hz2 (L in 1/Hz, df in Hz); each group's a2, a3 and share at 1 MHz as comments.
The result also goes to pn_result.json in the run folder (benches/pn.py writes it).
"""
import argparse
import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pn  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "typ"))
    ap.add_argument("--dir", default=None)
    ap.add_argument("--code", type=int, default=None, help="coarse code (default: searched)")
    a = ap.parse_args()
    workdir = Path(a.dir or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "runs" / f"dco_pn_{a.corner}")
    t0 = time.time()
    try:
        r = pn.dco_noise(workdir, a.corner, cells=["dco"], code=a.code)
    except Exception as err:  # a failed simulation fails the bench
        print(f"dco_pn: {err}", file=sys.stderr)
        return 1
    print(f"code = {r['code']}")
    print(f"f0_ghz = {r['f0_hz'] / 1e9:.5f}")
    print(f"coil_l_scale = {r['coil_l_scale']:.4f}")
    print(f"vdiff_peak_mv = {r['vdiff_peak'] * 1e3:.1f}")
    print(f"q_max_fc = {r['q_max'] * 1e15:.1f}")
    print(f"isf_rms = {r['isf_rms']:.4f}")
    print(f"isf_dc = {r['isf_dc']:.4f}")
    for node, coef in r["isf"].items():
        print(f"# isf {node}: rms {pn.rms(pn.fourier_eval(coef, pn.phase_grid(256))):.4f}, "
              f"dc {coef[0]:+.4f}, 1st harmonic {np.hypot(coef[1], coef[2]):.4f}")
    print(f"# kick fit residual: tank {r['kick_resid_s']['tank'] * 1e15:.2f} fs, "
          f"lt/ls {r['kick_resid_s']['cm'] * 1e15:.2f} fs")
    print(f"# bias cycle: f {r['f0_bias_hz'] / 1e9:.5f} GHz, swing {r['vdiff_peak_bias'] * 1e3:.1f} mV, "
          f"{r['n_hold_nodes']} nodes held")
    print(f"# swing before the first kick {r['vdiff_peak'] * 1e3:.1f} mV, at the end of the tank kicks "
          f"{r['vdiff_peak_end'] * 1e3:.1f} mV")
    srcs = sorted(((k, g) for k, g in r["sources"].items() if g["a2"] + g["a3"] > 0),
                  key=lambda kv: -(kv[1]["a2"] + kv[1]["a3"] / 1e6))
    for name, g in srcs:
        print(f"pn_1mhz_{name}_dbc = {g['pn_1mhz_dbc']:.2f}")
    for name, g in srcs:
        print(f"# {name}: {g['devices']} devices, a2 {g['a2']:.4e}, a3 {g['a3']:.4e}, "
              f"1/f^3 corner {g['corner_hz'] / 1e3:.1f} kHz, share at 1 MHz "
              f"{100 * (g['a2'] + g['a3'] / 1e6) / (r['a2'] + r['a3'] / 1e6):.1f} %")
    cell = [g for k, g in r["sources"].items() if not k.startswith(("bias_standin", "bench_"))]
    a2c, a3c = sum(g["a2"] for g in cell), sum(g["a3"] for g in cell)
    print(f"# without the bench's bias_cgm stand-in (the dco cell and its coils alone):")
    print(f"pn_1mhz_cell_dbc = {pn.l_dbc(a2c, a3c, 1e6):.2f}")
    print(f"pn_a2_hz = {r['a2']:.6e}")
    print(f"pn_a3_hz2 = {r['a3']:.6e}")
    print(f"pn_corner_khz = {pn.corner_1f3_hz(r['a2'], r['a3']) / 1e3:.1f}")
    for df in (1e4, 1e5, 1e6, 1e7, 6.25e7):
        print(f"# L({df:g} Hz) = {pn.l_dbc(r['a2'], r['a3'], df):.1f} dBc/Hz")
    print(f"pn_1mhz_dbc = {r['pn_1mhz_dbc']:.2f}")
    print(f"# .noise operating points: {r['noise_ops']}, {r['noise_ops_gmin']} of them with gmin stepping")
    print("# times: " + ", ".join(f"{k} {v:.0f}" for k, v in r["times_s"].items()))
    print(f"bench_wall_min = {(time.time() - t0) / 60:.1f}")
    print(f"# run folder: {workdir}")
    plot(r, a.corner, workdir)
    return 0


def plot(r, corner, workdir):
    """Phase noise by source into the run folder (pn_<corner>.png), when matplotlib is there."""
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        print("# matplotlib not installed: no phase-noise plot written")
        return
    df = np.logspace(4, np.log10(6.25e7), 200)
    fig, ax = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    for name, g in sorted(((k, g) for k, g in r["sources"].items() if g["a2"] + g["a3"] > 0),
                          key=lambda kv: -(kv[1]["a2"] + kv[1]["a3"] / 1e6))[:6]:
        ax.semilogx(df, pn.l_dbc(g["a2"], g["a3"], df), lw=0.9, label=name)
    ax.semilogx(df, pn.l_dbc(r["a2"], r["a3"], df), "k", lw=1.6, label="total")
    ax.axhline(-106, color="k", ls="--", lw=0.6)
    ax.set_xlabel("offset [Hz]")
    ax.set_ylabel("L [dBc/Hz]")
    ax.set_title(f"DCO phase noise, {corner}, {r['f0_hz'] / 1e9:.3f} GHz (ISF and .noise)")
    ax.legend(fontsize=7)
    ax.grid(True, which="both", lw=0.3)
    fig.tight_layout()
    out = Path(workdir) / f"pn_{corner}.png"
    fig.savefig(out)
    print(f"# plot: {out}")


if __name__ == "__main__":
    sys.exit(main())
