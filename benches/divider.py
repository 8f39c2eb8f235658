"""Divider bench: the TSPC chain, its re-phase and the retiming latch (divchain).

Drives analog/divchain.sp from ck2g -- the ck2g copy of c2c behind div2_ms, fed
by an ideal differential DCO sine (front "real", used when both cells exist),
or an ideal rail-to-rail ck2g (front "ideal") -- and a re-phase sequence:
held from the start, released on a reference rising edge, held again at a time
unrelated to any clock, released again. Prints `name = number`:

    div32_ok_3g3, div32_ok_4g9   the chain divides by 32 at DCO 3.3 / 4.9 GHz (1/0)
    rephase_ns                   clk_fb's first rising edge after release minus the
                                 reference edge it lands on (one reference period
                                 after the releasing edge, by design); worst of the
                                 release phases at DCO 4.0 GHz. R2: within +-1 ns
    rephase_delay_ns             the same edge minus the releasing reference edge
    retime_margin_pct            where stage 4's edges land in the retiming clock's
                                 period before its sampling edge (the falling edge of
                                 stage 2's Q, on which the retiming latch opens), worst
                                 (farthest from 50 %) of all runs. R10: 25..75 %
    retime_after_close_min_ps    the other side: shortest time from the latch's
                                 closing edge (stage 2 rising) to a stage-4 edge; the
                                 edge must land while the latch is closed (> 0)
    tspc_power_mw, retime_power_mw, sync_power_mw   supply power at DCO 4.0 GHz

Start (every run): the operating point (with rshunt, below), then RPH held from
t = 0. The synchroniser passes the hold in ck2g's first low phases and forces the
stages to Q = 0, 0, 1, 1 with clk_fb high, so whatever state the operating point gave
the TSPC loops and latches is overwritten long before the first release (10.2 ns or
later); the bench checks that clk_fb sat high for the 3 ns before that release and
that ck2g ran through them, and fails the run otherwise (`start_held`). With the real
front, div2_ms is a balance (two cross-coupled latches driven symmetrically: a
noiseless run can stay at its balanced point,
docs/notes/clkpath-div-symmetric-start.md), so its operating point is solved with its
outputs held apart (.ic, released at t = 0). No uic: with it the bias line starts at
0 V, div2_ms has no tail current and loses the stated imbalance, and ck2g started only
after the first release (docs/notes/divider-uic-start.md). The bias line VBN is held
through the operating point at its own design point at this corner, measured first
alone (bias_start_v: the stand-in's 20 uA in its 2u/1u diode), and released with the
outputs: left to the solver, or started from a .nodeset, the operating point can fail
with "trouble with node vbn" (docs/notes/bench-bias-start.md).

Run by hand: python3 benches/divider.py --corner typ [--front ideal]. Inside
signoff it reads $SIGNOFF_HEADER / $SIGNOFF_NETLIST (benches/spice.py) and works
in $SIGNOFF_DIR; it exits non-zero when a simulation fails. The deck is
benches/divider.sp; each run has its own folder under the bench's, where this script
writes the files the deck includes and reads the vectors back.
"""
import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

trapezoid = getattr(np, "trapezoid", None) or np.trapz

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
T_REF_NS = 8.0                 # 125 MHz reference period
T_LOGIC_NS = 0.2               # RPH falls this long after the reference edge (logic flop)
REF0_NS = 2.0                  # first reference rising edge
STEPS_PER_DCO_CYCLE = 50       # trap; max step = DCO period / 50

# Re-phase sequence, in reference cycles: release on edge 1, hold again half-way
# through cycle 7 (plus 0.37 ns: unrelated to any clock), release on edge 9, end
# 3 cycles later (two clk_fb periods at 3.3 GHz).
REL1_EDGE, HOLD_AT_CYCLES, REL2_EDGE, END_CYCLES = 1, 6.5, 9, 12.0

DECK = Path(__file__).with_suffix(".sp")   # the bench deck, benches/divider.sp


def crossings(t, v, level, rising=True):
    """Times where v crosses level (linear interpolation), rising or falling."""
    a, b = v[:-1], v[1:]
    idx = np.nonzero((a < level) & (b >= level) if rising else (a > level) & (b <= level))[0]
    return t[idx] + (level - a[idx]) * (t[idx + 1] - t[idx]) / (b[idx] - a[idx])


def rph_pwl(rel1, rel2, hold_at, tstop):
    """PWL of the logic's RPH: high from 0, falls at rel1, rises at hold_at, falls at rel2."""
    e = 0.05
    pts = [(0, 1), (rel1, 1), (rel1 + e, 0), (hold_at, 0), (hold_at + e, 1),
           (rel2, 1), (rel2 + e, 0), (tstop, 0)]
    return " ".join(f"{t:.4f}n {{{'vdd' if lv else '0'}}}" for t, lv in pts)


BIAS_START_DECK = """* divider bench: the bias stand-in's design point (benches/divider.py, bias_start_v)
* bias_cgm's VBN branch as the real front's stand-in: 20 uA into the diode NMOS alone
VDD vdd 0 {vdd}
IB vdd vbn 20u
XMB vbn vbn 0 0 sg13_lv_nmos w=2u l=1u
.control
op
print v(vbn)
quit
.endc
.end
"""


def bias_start_v(workdir, corner):
    """VBN of the bias stand-in at this corner (its own design point: 0.50 V at typ,
    0.46 .. 0.55 V over corners as analog/bias_cgm.sp gives), from one .op of the
    stand-in alone in WORKDIR: the start the divider deck states for its bias line."""
    out = spice.run(BIAS_START_DECK, workdir, corner, cells=[], name="bias_start")
    m = re.search(r"^v\(vbn\)\s*=\s*([-+0-9.eE]+)\s*$", out, re.M | re.I)
    if not m:
        raise RuntimeError(f"bias start: no v(vbn) in {Path(workdir) / 'bias_start.log'}")
    vbn = float(m.group(1))
    if not 0.3 < vbn < 0.8:
        raise RuntimeError(f"bias start: v(vbn) = {vbn:.4f} V, off the bias's design point")
    return vbn


def make_case(name, fdco_ghz, phase, front, vbn_v=0.5):
    """One run: DCO frequency, the reference's phase against ck2g (share of a ck2g
    period), and the front end. Its files are those the bench deck (benches/divider.sp)
    includes, by name: the parameters (with VBN_V, the bias line's start), RPH's PWL source
    and the transient's settings."""
    tck = 2.0 / fdco_ghz
    shift = phase * tck
    rel1 = REF0_NS + shift + REL1_EDGE * T_REF_NS + T_LOGIC_NS
    rel2 = REF0_NS + shift + REL2_EDGE * T_REF_NS + T_LOGIC_NS
    hold_at = REF0_NS + shift + HOLD_AT_CYCLES * T_REF_NS + 0.37
    tstop = REF0_NS + END_CYCLES * T_REF_NS + tck
    tstep = 1000.0 / fdco_ghz / STEPS_PER_DCO_CYCLE
    tstep = float(f"{min(5.0, tstep):.2f}")
    title = f"* divider bench: {name}: DCO {fdco_ghz} GHz, reference shifted {phase:.2f} ck2g period, front {front}"
    files = {
        "divider_params.sp": "\n".join([
            title,
            f".param fdco_ghz={fdco_ghz} tref_ns={T_REF_NS} tlogic_ns={T_LOGIC_NS} ref0_ns={REF0_NS} shift_ns={shift:.4f}",
            f".param front_real={int(front == 'real')} vbn_start_v={vbn_v:.6f}", ""]),
        "divider_rph.sp": "\n".join([
            title,
            f"*   the logic's RPH: held from the start, dropped {T_LOGIC_NS} ns after reference edges",
            f"*   {REL1_EDGE} and {REL2_EDGE}, raised again at {hold_at:.2f} ns (unrelated to any clock)",
            f"VRPH rph 0 pwl({rph_pwl(rel1, rel2, hold_at, tstop)})", ""]),
        "divider_run.ctl": "\n".join([
            title, f'set tstep="{tstep}p"', f'set tstop="{tstop:.2f}n"', f'set tmax="{tstep}p"', ""]),
    }
    return dict(name=name, fdco=fdco_ghz, phase=phase, files=files,
                ref_rel=[rel1 - T_LOGIC_NS, rel2 - T_LOGIC_NS], hold_at=hold_at, tstop=tstop)


def simulate_case(case, work, corner, cells):
    """Run the bench deck for CASE in its own folder under WORK (the header and CELLS
    beside its own files); its vectors go to wave.txt there."""
    files = {"cells.sp": spice.header_and_cells(corner, cells), **case["files"]}
    return spice.run_bench(DECK, Path(work) / case["name"], files, case["name"])


def analyse(case, path):
    """Figures of one run from its written vectors (times in ns)."""
    d = np.loadtxt(path, skiprows=1)
    t = d[:, 0] * 1e9
    ref, rph, ck2g, rphsb, q1, q2, q4, fb, imt, ims, imr, vdd = (d[:, k] for k in range(1, 13))
    vdd0 = float(np.median(vdd))
    half = vdd0 / 2
    tck = 2.0 / case["fdco"]
    t_fb_period = 32.0 / case["fdco"]
    fb_up = crossings(t, fb, half)
    fb_dn = crossings(t, fb, half, rising=False)
    ck_up = crossings(t, ck2g, half)
    out = {}

    # --- re-phase: first clk_fb rising edge after each release, against the reference
    rephase, delay, rel_margin = [], [], []
    rphs_dn = crossings(t, rphsb, half)   # the synchronised release: rphsb rising
    for t_ref in case["ref_rel"]:
        after = fb_up[fb_up > t_ref + T_LOGIC_NS]
        if not len(after):
            raise RuntimeError(f"{case['name']}: no clk_fb edge after the release at {t_ref:.2f} ns")
        dl = after[0] - t_ref
        delay.append(dl)
        rephase.append(dl - round(dl / T_REF_NS) * T_REF_NS)
        # where the synchronised release fell in ck2g's cycle: time from rphsb rising
        # (the synchroniser's output is active low) to the next rising ck2g edge
        # (positive: released in the low phase)
        s = rphs_dn[rphs_dn > t_ref][0]
        rel_margin.append(ck_up[ck_up > s][0] - s)
    out["rephase"], out["delay"], out["release_to_rise"] = rephase, delay, rel_margin

    # --- the defined start: held from t = 0, clk_fb must sit high for the 3 ns before
    # the first release (the hold has overwritten the operating point's state)
    # and ck2g ran through those 3 ns (a held clk_fb with no clock is no start state)
    t_rel = case["ref_rel"][0] + T_LOGIC_NS
    pre = (t > t_rel - 3.0) & (t < t_rel)
    n_ck = np.count_nonzero((ck_up > t_rel - 3.0) & (ck_up < t_rel))
    out["start_held"] = int(fb[pre].min() > 0.9 * vdd0 and n_ck >= int(3.0 / tck))
    if not out["start_held"]:
        raise RuntimeError(f"{case['name']}: not in its start state before the first release "
                           f"(clk_fb min {fb[pre].min():.3f} V, {n_ck} ck2g edges in 3 ns)")

    # --- division: clk_fb periods while running (after each release's first edge)
    windows = [(delay[0] + case["ref_rel"][0], case["hold_at"]),
               (delay[1] + case["ref_rel"][1], case["tstop"])]
    ok, periods = True, []
    for a, b in windows:
        e = fb_up[(fb_up >= a - 1e-3) & (fb_up < b)]
        p = np.diff(e)
        periods += list(p)
        for k in range(len(e) - 1):
            n = np.count_nonzero((ck_up > e[k] - tck / 2) & (ck_up <= e[k + 1] - tck / 2))
            ok &= (n == 16)
        ok &= bool(np.all(np.abs(p / t_fb_period - 1) < 0.01))
        seg = (t > a) & (t < b)
        ok &= bool(fb[seg].min() < 0.1 * vdd0 and fb[seg].max() > 0.9 * vdd0)
    ok &= len(periods) >= 3
    out["div32_ok"] = int(ok)
    out["periods"] = periods

    # --- held: clk_fb must settle high within 3 ns of the hold (sync wait, forcing,
    # a few held-clock samples) and stay there until the release
    held = (t > case["hold_at"] + 3.0) & (t < case["ref_rel"][1] + T_LOGIC_NS)
    out["hold_clean"] = int(fb[held].min() > 0.9 * vdd0)
    # shortest clk_fb pulse around the hold's start (the logic's clock)
    edges = np.sort(np.concatenate([fb_up, fb_dn]))
    near = edges[(edges > case["hold_at"] - 2 * t_fb_period) & (edges < case["hold_at"] + 3)]
    out["hold_min_pulse_ns"] = float(np.min(np.diff(near)))

    # --- retiming window: each stage-4 edge while running, against the next edge on
    # which the retiming latch opens (stage 2 falling), as a share of that clock's
    # period; and its distance from the latch's closing edge (stage 2 rising) before it
    ckr_open = crossings(t, q2, half, rising=False)
    ckr_close = crossings(t, q2, half)
    d_edges = np.sort(np.concatenate([crossings(t, q4, half), crossings(t, q4, half, rising=False)]))
    margins, after_close = [], []
    for a, b in windows:
        for td in d_edges[(d_edges > a) & (d_edges < b - 2.5 * tck)]:
            nxt, prv = ckr_open[ckr_open > td], ckr_open[ckr_open <= td]
            cl = ckr_close[ckr_close <= td]
            if len(nxt) and len(prv):
                margins.append(100 * (nxt[0] - td) / (nxt[0] - prv[-1]))
            if len(cl):
                after_close.append(1e3 * (td - cl[-1]))
    out["margins"], out["after_close"] = margins, after_close

    # --- power over whole clk_fb periods while running (first window)
    e = fb_up[(fb_up >= windows[0][0] - 1e-3) & (fb_up < windows[0][1])]
    a, b = e[1], e[-1]
    seg = (t >= a) & (t <= b)

    def pwr(i):
        return abs(trapezoid(i[seg], t[seg]) / (b - a)) * vdd0 * 1e3
    out["tspc_mw"], out["sync_mw"], out["retime_mw"] = pwr(imt), pwr(ims), pwr(imr)
    return out


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "typ"))
    ap.add_argument("--front", choices=["auto", "ideal", "real"], default="auto")
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--reuse", action="store_true", help="analyse the vectors of an earlier run again")
    a = ap.parse_args()
    front = a.front
    if front == "auto":
        have = all((ROOT / "analog" / f"{c}.sp").exists() for c in ("div2_ms", "c2c"))
        front = "real" if have or os.environ.get("SIGNOFF_NETLIST") else "ideal"
    # div2_ms and c2c with either front: the deck holds the real front in a .if branch,
    # and ngspice must know a subcircuit of the branch it leaves out too
    cells = ["tspc_div2", "retime", "div2_ms", "c2c"]
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "runs" / f"divider_{a.corner}_{front}")
    work.mkdir(parents=True, exist_ok=True)

    try:
        vbn = bias_start_v(work / "bias_start", a.corner) if front == "real" else 0.5
    except RuntimeError as err:
        print(f"divider.py: {err}", file=sys.stderr)
        return 1
    if front == "real":
        print(f"# bias start: vbn = {vbn:.4f} V (the stand-in alone at {a.corner})")
    cases = [make_case(f"rephase_p{int(p * 100):02d}", 4.0, p, front, vbn) for p in (0.0, 0.25, 0.5, 0.75)]
    cases += [make_case("div_3g3", 3.3, 0.0, front, vbn), make_case("div_4g9", 4.9, 0.0, front, vbn)]

    def one(c):
        if not (a.reuse and (work / c["name"] / "wave.txt").exists()):
            simulate_case(c, work, a.corner, cells)
        return analyse(c, work / c["name"] / "wave.txt")

    try:
        with ThreadPoolExecutor(max_workers=max(1, min(a.jobs, 2))) as pool:
            res = dict(zip([c["name"] for c in cases], pool.map(one, cases)))
    except (RuntimeError, IndexError, ValueError) as err:
        print(f"divider.py: {err}", file=sys.stderr)
        return 1

    lock = [res[c["name"]] for c in cases if c["fdco"] == 4.0]
    reph = [x for r in lock for x in r["rephase"]]
    dly = [x for r in lock for x in r["delay"]]
    margins = [m for r in res.values() for m in r["margins"]]
    worst_reph = max(reph, key=abs)
    worst_margin = max(margins, key=lambda m: abs(m - 50))
    p0 = res["rephase_p00"]
    print(f"# divider bench, corner {a.corner}, front {front}, run folder {work}")
    print(f"div32_ok_3g3 = {res['div_3g3']['div32_ok']}")
    print(f"div32_ok_4g9 = {res['div_4g9']['div32_ok']}")
    print(f"div32_ok_4g0 = {int(all(r['div32_ok'] for r in lock))}")
    print(f"rephase_ns = {worst_reph:.3f}")
    print(f"rephase_min_ns = {min(reph):.3f}")
    print(f"rephase_max_ns = {max(reph):.3f}")
    print(f"rephase_delay_ns = {max(dly):.3f}")
    print(f"rephase_3g3_ns = {max(res['div_3g3']['rephase'], key=abs):.3f}")
    print(f"rephase_4g9_ns = {max(res['div_4g9']['rephase'], key=abs):.3f}")
    print(f"release_to_ck2g_rise_min_ps = {1e3 * min(x for r in res.values() for x in r['release_to_rise']):.1f}")
    print(f"retime_margin_pct = {worst_margin:.1f}")
    print(f"retime_margin_min_pct = {min(margins):.1f}")
    print(f"retime_margin_max_pct = {max(margins):.1f}")
    for n in ("div_3g3", "div_4g9"):
        m = res[n]["margins"]
        print(f"retime_margin_{n[4:]}_min_pct = {min(m):.1f}")
        print(f"retime_margin_{n[4:]}_max_pct = {max(m):.1f}")
    print(f"retime_after_close_min_ps = {min(x for r in res.values() for x in r['after_close']):.1f}")
    print(f"start_held = {int(all(r['start_held'] for r in res.values()))}")
    print(f"hold_clean = {int(all(r['hold_clean'] for r in res.values()))}")
    print(f"hold_min_pulse_ns = {min(r['hold_min_pulse_ns'] for r in res.values()):.3f}")
    print(f"tspc_power_mw = {p0['tspc_mw']:.4f}")
    print(f"retime_power_mw = {p0['retime_mw']:.4f}")
    print(f"sync_power_mw = {p0['sync_mw']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
