#!/usr/bin/env python3
"""fabric bench outside signoff: benches/fabric.sp with another cell as the spine copy.

Signoff runs benches/fabric.sp itself (the [[bench]] entry `fabric`, row fabric_duty).
This script is for a recorded attempt only: it runs the same deck with the spine
copy's instance (XC2CS) made of another cell file from analog/ (a candidate variant of
c2c in a file of its own, not a cell of the sign-off configuration; c2c_sb, the attempt
of docs/notes/fabric-c2c-replica-mismatch.md, was one until c2c took its form), N
mismatch samples with the kit's
mismatch sections (MOS, resistors, capacitors) and seeds 1..N, as many runs at once as
--jobs, and prints each sample's figures and their mean and standard deviation.

    python3 benches/fabric.py --corner slow --samples 30 --jobs 2 [--spine-cell NAME]

With the default --spine-cell c2c it repeats what signoff runs, which checks the
script against signoff's own samples. Exits non-zero when a simulation fails or a
figure is missing.
"""
import argparse
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECK = Path(__file__).with_suffix(".sp")
PLAIN_HEADER = spice.corner_header
FIGURES = ["duty_pct", "duty_c2c_pct", "duty_ck2g_pct", "duty_div_pct", "duty_half1_pct",
           "duty_half2_pct", "tr_spine_ps", "tf_spine_ps", "f_spine_ghz", "c_in_c2c_spine_ff",
           "power_div_mw", "power_c2c_spine_mw", "power_c2c_ck2g_mw", "power_gate_mw"]


def mismatch_header(corner, seed=1):
    """The corner's header with each section's mismatch variant (signoff's samples draw
    from the same sections: MOS low and high voltage, resistors, capacitors, HBT)."""
    text = PLAIN_HEADER(corner, seed)
    c = spice.CORNERS[corner]
    p = c["process"]
    for lib, sec in (("cornerMOSlv.lib", f"mos_{p}"), ("cornerMOShv.lib", f"mos_{p}"),
                     ("cornerRES.lib", f"res_{c['res']}"), ("cornerCAP.lib", f"cap_{c['cap']}"),
                     ("cornerHBT.lib", f"hbt_{c['hbt']}")):
        text = text.replace(f"{lib} {sec}\n", f"{lib} {sec}_mismatch\n")
    return text


def deck_text(spine_cell):
    text = DECK.read_text()
    old = "XC2CS VDD_C2CS 0 DIVP_S DIVN_S CKS c2c drive=1"
    if old not in text:
        raise SystemExit("fabric.py: the spine copy's instance line is not in benches/fabric.sp")
    return text.replace(old, old.replace(" c2c ", f" {spine_cell} "))


def one_sample(text, corner, cells, seed, root):
    out = spice.run(text, root / f"sample_{seed}", corner, cells, seed=seed, name="fabric")
    fig = spice.figures(out)
    missing = [k for k in FIGURES if k not in fig]
    if missing:
        raise RuntimeError(f"sample {seed}: figures missing {missing}")
    return fig


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="slow")
    ap.add_argument("--samples", type=int, default=30)
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--spine-cell", default="c2c")
    ap.add_argument("--dir", default=None)
    a = ap.parse_args()
    spice.corner_header = mismatch_header
    cells = ["div2_ms", "c2c", "spine_gate"] + ([a.spine_cell] if a.spine_cell != "c2c" else [])
    root = Path(a.dir or ROOT / "build" / "runs" / f"fabric_{a.spine_cell}_{a.corner}")
    text = deck_text(a.spine_cell)
    seeds = range(1, a.samples + 1)
    try:
        with ThreadPoolExecutor(max_workers=a.jobs) as pool:
            figs = list(pool.map(lambda s: one_sample(text, a.corner, cells, s, root), seeds))
    except RuntimeError as err:
        print(err, file=sys.stderr)
        return 1
    for s, fig in zip(seeds, figs):
        print(f"# sample {s}: " + " ".join(f"{k}={fig[k]:.4g}" for k in FIGURES[:4]))
    for k in FIGURES:
        vals = [f[k] for f in figs]
        sd = statistics.stdev(vals) if len(vals) > 1 else 0.0
        print(f"{k}_mean = {statistics.mean(vals):.4f}")
        print(f"{k}_sigma = {sd:.4f}")
    print(f"# spine copy: {a.spine_cell}; {a.samples} samples at {a.corner}; run folder {root}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
