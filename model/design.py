"""The gear schedule on the model over a grid of starts (design review L2, L3).

    python3 model/design.py [--corner typ|slow|fast|all] [--jitter-ps 1.5]

Runs model/loop.py with the register defaults (model/registers.toml) from every start of
the grid: frequency error -32 to +32 MHz (beyond the fine bank's +-16 units the model
hops the coarse code as the logic does), re-phase residue -1 to +1 ns, with each
corner's measured steps (CORNER_STEPS) and, for the hops, a coarse step 30 % off the
design value either way (R3). For each start: the cycle from gear 0's first edge from
which the lock flag holds, cycle slips, hops, and after the lock the peak-to-peak phase
error and the longest run of equal decisions. Prints a line a start set and the worst
of each; exits non-zero when a start does not lock within LOCK_CYCLES_MAX, slips, or
breaks the limits below. tests/test_model_grid.py runs the same grid.
"""
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop  # noqa: E402
import registers  # noqa: E402

# Each corner's DCO steps at the code that brackets 4.0 GHz (R7), from the dco bench
# (`python3 benches/dco.py --corner C`, 2026-12-20, 60-device cell; docs/blocks/dco.md):
# fine unit (15 to 16), both proportional steps, the coarse step near the lock band.
CORNER_STEPS = {
    "typ": dict(kfine_hz=1.0982e6, kp_acq_hz=410.1e3, kp_trk_hz=103.2e3, coarse_step_hz=13.0e6),
    "slow": dict(kfine_hz=1.0576e6, kp_acq_hz=421.0e3, kp_trk_hz=101.9e3, coarse_step_hz=13.5e6),
    "fast": dict(kfine_hz=1.1873e6, kp_acq_hz=386.6e3, kp_trk_hz=101.9e3, coarse_step_hz=12.5e6),
}
FREQ_ERRORS_HZ = np.arange(-32e6, 32.1e6, 4e6)
RESIDUES_S = np.array([-1000, -500, 0, 500, 1000]) * 1e-12
STEP_ERRORS = (0.0,)                 # the corner's coarse step (the hop step's design value is 12 units)
R3_STEP_ERRORS = (-0.3, 0.3)         # R3: the coarse step 30 % off either way, reported, not yet held
                                     # (the learned hop step is not built: signoff/pending R3)
LOCK_CYCLES_MAX = 600                # every start locks within this many cycles of gear 0 (4.8 us)
DJ_PP_MAX_S = 5.0e-12                # noise-free peak-to-peak after lock: the 6 ps row, with margin
N_CYCLES = 800


def start(corner, df_hz, e0_s, step_error=0.0, regs=None, jitter_s=0.0, seed=1):
    """One start: the DCO df_hz off 4.0 GHz at the integrator's mid (16 units), re-phase
    residue e0_s; returns the run's figures."""
    regs = regs or registers.defaults()
    st = CORNER_STEPS[corner]
    dco = loop.Dco(f0_hz=4.0e9 - 16 * st["kfine_hz"] + df_hz, code0=32, kfine_hz=st["kfine_hz"],
                   kp_acq_hz=st["kp_acq_hz"], kp_trk_hz=st["kp_trk_hz"],
                   coarse_step_hz=st["coarse_step_hz"] * (1 + step_error))
    out = loop.simulate(dco, regs, N_CYCLES, e0_s=e0_s, int0_lsb=16 * loop.ONE, jitter_s=jitter_s, seed=seed)
    k = loop.lock_cycle(out)
    after = slice(k, None) if k >= 0 else slice(len(out["e_s"]), None)
    e = out["e_s"][after]
    return dict(lock=k, slips=out["slips"], hops=out["hops"],
                pp_s=float(e.max() - e.min()) if len(e) else np.nan,
                run=loop.longest_run(out["d"][after]) if len(e) else 0)


def grid(corner, jitter_s=0.0, regs=None, step_errors=STEP_ERRORS):
    """Every start of the grid at one corner: a list of (df, e0, step error, figures)."""
    rows = []
    for err in step_errors:
        for df in FREQ_ERRORS_HZ:
            for e0 in RESIDUES_S:
                rows.append((df, e0, err, start(corner, df, e0, err, regs, jitter_s)))
    return rows


def faults(rows, jitter_s=0.0, regs=None):
    """What breaks the design's limits in a grid's rows."""
    regs = regs or registers.defaults()
    bad = []
    for df, e0, err, r in rows:
        where = f"df {df / 1e6:+.0f} MHz, residue {e0 * 1e12:+.0f} ps, step error {err:+.0%}"
        if r["lock"] < 0 or r["lock"] > LOCK_CYCLES_MAX:
            bad.append(f"{where}: no lock within {LOCK_CYCLES_MAX} cycles ({r['lock']})")
        if r["slips"]:
            bad.append(f"{where}: {r['slips']} cycle slips")
        if jitter_s == 0.0 and r["pp_s"] > DJ_PP_MAX_S:
            bad.append(f"{where}: {r['pp_s'] * 1e12:.2f} ps peak-to-peak after lock")
        if r["run"] >= regs["RUN_MAX"] // 2:
            bad.append(f"{where}: run of {r['run']} after lock (RUN_MAX {regs['RUN_MAX']})")
    return bad


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="all")
    ap.add_argument("--jitter-ps", type=float, default=None, help="detector jitter, rms (default: 0 and 1.5)")
    a = ap.parse_args()
    corners = list(CORNER_STEPS) if a.corner == "all" else [a.corner]
    jitters = [0.0, 1.5e-12] if a.jitter_ps is None else [a.jitter_ps * 1e-12]
    bad_all = []
    for c in corners:
        for j in jitters:
            rows = grid(c, j)
            r = [x[3] for x in rows]
            locks = [x["lock"] for x in r if x["lock"] >= 0]
            print(f"{c:4s} jitter {j * 1e12:.1f} ps: {len(rows)} starts, locked {len(locks)}, "
                  f"lock cycles median {int(np.median(locks)) if locks else -1} worst {max(locks) if locks else -1}, "
                  f"slips {sum(x['slips'] for x in r)}, hops up to {max(x['hops'] for x in r)}, "
                  f"pp after lock worst {np.nanmax([x['pp_s'] for x in r]) * 1e12:.2f} ps, "
                  f"longest run after lock {max(x['run'] for x in r)}")
            bad_all += [f"{c}, jitter {j * 1e12:.1f} ps: {b}" for b in faults(rows, j)]
        r3 = faults(grid(c, 0.0, step_errors=R3_STEP_ERRORS))
        print(f"{c:4s} R3 (coarse step 30 % off the hop step, noise-free): {len(r3)} starts break a limit "
              f"(not held yet: the learned hop step is not built)")
    for b in bad_all:
        print("FAULT", b)
    return 1 if bad_all else 0


if __name__ == "__main__":
    sys.exit(main())
