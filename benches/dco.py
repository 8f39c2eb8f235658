"""dco bench: tuning range, coarse steps, band overlap, fine unit and proportional steps.

A signoff command bench (cell dco), also run by hand:

    python3 benches/dco.py --corner typ

Inside signoff it reads $SIGNOFF_HEADER / $SIGNOFF_NETLIST (through spice.header_and_cells)
and works in $SIGNOFF_DIR; by hand it writes the corner's header itself and works in
build/runs/dco_<corner>. It exits non-zero when a simulation fails.

The decks are benches/dco.sp (the transients) and benches/dco_core_op.sp (the core
pairs' DC points); this script writes the files they include into each run's folder
(the header and cells, the control lines' PWL sources, the transient's settings) and
reads their results.

Four transients, each one ngspice process with every control stepped by PWL sources
while the oscillator keeps running (no restart between settings), two at a time:
  sweep_lo, sweep_hi  every coarse code (0-31, 32-63) at fine 0 and fine 32, 50 steps
                      a DCO cycle, 20-cycle windows
  ends    codes 0 and 63 (fine 0 and 32) again at 200 steps a cycle
  steps   at the code that brackets 4.0 GHz: fine 0, 15, 16, 32 (100-cycle windows),
          then the proportional cell in acquisition and tracking, UP 0 and 1, and
          parked (300-cycle windows), 50 steps a cycle; supply power and output swing
Every window is counted in DCO cycles: a settling count after each switch, then the
frequency from N rising zero crossings of OUTP - OUTN.  Figures are printed as
name = number.

A fifth transient (benches/hops.py on its deck benches/dco_hop.sp, beside ends and
steps, two processes at a time) hops the codes as the logic drives them in the loop
deck (every changing line from one instant with the loop deck's dac_out edges), fine
16, the proportional cell parked: the carry 31 <-> 32 and the one-bit pair 40 <-> 41,
each also with a real hop's fine jump (fine 16 -> 16 - S and back, S the pair's coarse
step over the fine unit from the sweep, rounded). Each hop's timing offset: lines
fitted to the rising zero crossings of OUTP - OUTN over 24 cycles before the change and
24 cycles from 5 ns after it, the after-line at the hop's phase less the hop's instant
(hops.hop_offset). Positive: the edges after the hop come late (the DCO lost phase);
negative: early. Printed hop_<kind>_ps for each, hop_kick_ps the largest magnitude of
the eight, and hop_span_31_40_ps (31 -> 40 on the way, a cross-check of the method
against the design review's T1, not a hop the logic makes, outside hop_kick).

The coils (analog/dco_tank.sp, analog/coil_pi.sp) take the corner's coil_l_scale from
the header (signoff's, or spice.corner_header by hand); each deck echoes the value it
simulated with, printed as coil_l_scale.

Start: each transient starts from a stated state with no operating point (`uic`):
every node at 0 V, the supply and the controls at their values from t = 0, and a
stated kick, 200 uA for 50 ps into OUTP, that makes the tank's start unbalanced the
same way at every corner. The DC operating point is the oscillator's unstable
equilibrium, which a noiseless transient can hold for an unknown time, and at the
fast corner ngspice reached it only by gmin stepping (docs/notes/dco-start-uic.md).
The bias lines, the coarse bank's switch nodes (rppd, ~1 ns) and the proportional
cell's taps settle within a few ns; the coarse bank's VB (1 pF, analog/dco.sp
dco_coarse) does not: from uic its two diodes lift it to ~285 mV within 5 ns, above its
point, and its rppd sink brings it down with a ~30 ns time constant (extracted cell at
typ with the sink at 200u: 256 mV at 20 ns, 226 at 50, 211.4 at 100, 208.6 at 150;
its DC point 207.9; docs/notes/dco-vb-start.md; the drawn 125u sink's point is 166.9 mV
and its time constant ~40 % shorter). The first window therefore waits START_CYCLES =
600 cycles (~150 ns; 104 before the gate-driven bank).
"""
import argparse
import os
import re
import sys
import threading
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import hops  # noqa: E402
import spice  # noqa: E402
from measure import crossings  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECK = Path(__file__).with_suffix(".sp")                # the bench deck, benches/dco.sp
CORE_DECK = Path(__file__).with_name("dco_core_op.sp")  # the core pairs' DC points
T_NOM_PS = 250.0          # nominal DCO period: the settling time after a switch
T_SLOW_PS = 1000 / 3.3    # longest period expected (3.3 GHz, below code 0 at every
                          # corner): sizes each window's time, so that its count of
                          # cycles ends before the next switch (docs/notes/dco-window-overrun.md)
START_CYCLES = 600       # the first window's wait from uic: the coarse bank's VB settles (docstring)
EDGE_PS = 100.0          # control edge time (20 ps edges on all 32 fine lines at once stopped trap)
BITS_C = [f"C{k}" for k in range(5, -1, -1)]
BITS_F = [f"F{k}" for k in range(31, -1, -1)]
CONTROLS = ["EN"] + BITS_C + BITS_F + ["UP", "ACQ", "TRK"]

def controls(code=0, fine=0, up=0, acq=1, trk=1, en=1):
    """Logic levels (0/1) of every control line for one setting."""
    lv = {"EN": en, "UP": up, "ACQ": acq, "TRK": trk}
    for k in range(6):
        lv[f"C{k}"] = (code >> k) & 1
    for k in range(32):
        lv[f"F{k}"] = 1 if k < fine else 0
    return lv


def schedule(settings):
    """settings: list of (label, controls, settle_cycles, measure_cycles).
    Returns the segments with start times (nominal periods) and the stop time [s]."""
    segs, t = [], 0.0
    for label, lv, settle, meas in settings:
        length = (settle * T_NOM_PS + (meas + 2) * T_SLOW_PS) * 1e-12
        segs.append(dict(label=label, lv=lv, t0=t, t1=t + length, settle=settle, meas=meas))
        t += length
    return segs, t


def pwl(name, segs):
    """PWL voltage source for one control line, switching at each segment start."""
    pts, prev = [], None
    for s in segs:
        lvl = s["lv"][name]
        if prev is None:
            pts.append((0.0, lvl))
        elif lvl != prev:
            pts.append((s["t0"], prev))
            pts.append((s["t0"] + EDGE_PS * 1e-12, lvl))
        prev = lvl
    body = " ".join(f"{t:.6e} {{{v}*vdd}}" for t, v in pts)
    return f"V{name} {name.lower()} 0 PWL({body})"


def deck(segs, t_stop, step_ps, title):
    """The files of one run that the bench deck (benches/dco.sp: OPTIONS, PARAMETERS,
    SUPPLIES, STIMULUS, DUT, MEASURES, CONTROL) includes, by name: the time step, one PWL
    source a control line through the segments, and the transient's settings. TITLE names
    the run in each file."""
    return {
        "dco_params.sp": f"* dco bench: {title}, the time step\n.param step_ps={step_ps}\n",
        "dco_controls.sp": f"* dco bench: {title}, the control lines\n"
                           + "\n".join(pwl(n, segs) for n in CONTROLS) + "\n",
        "dco_run.ctl": (f"* dco bench: {title}, the transient\n"
                        f'set tstep="{step_ps}p"\nset tstop="{t_stop:.6e}"\nset tmax="{step_ps}p"\n'),
    }


def load_wave(path):
    """wrdata columns: t v(outp) t v(outn) t i(vdd) t v(xdut.ls) (the NMOS pair's
    common source, dco port LS)."""
    d = np.loadtxt(path)
    return d[:, 0], d[:, 1], d[:, 3], d[:, 5], d[:, 7]


def windows(segs, t, vp, vn, ivdd, vdd, ls=None):
    """Per segment: frequency over its measure count of cycles after its settle count,
    peak swing a side, common mode and supply power over the same cycles."""
    tc = crossings(t, vp - vn, 0.0)
    out = {}
    for s in segs:
        k0 = np.searchsorted(tc, s["t0"] + s["settle"] * T_NOM_PS * 1e-12)
        k1 = k0 + s["meas"]
        if k1 >= len(tc):
            raise RuntimeError(f"dco bench: too few cycles in window {s['label']} (oscillator stopped?)")
        ta, tb = tc[k0], tc[k1]
        if tb > s["t1"]:
            raise RuntimeError(f"dco bench: window {s['label']} ends {(tb - s['t1']) * 1e12:.0f} ps after "
                               f"its segment (the next switch): period above {T_SLOW_PS:.0f} ps?")
        m = (t >= ta) & (t <= tb)
        # period: least-squares slope of the crossing times over the window's cycles
        period_s = np.polyfit(np.arange(s["meas"] + 1), tc[k0:k1 + 1], 1)[0]
        out[s["label"]] = dict(
            f_hz=1.0 / period_s,
            swing_v=0.5 * ((vp[m].max() - vp[m].min()) + (vn[m].max() - vn[m].min())) / 2,
            cm_v=0.5 * (vp[m].mean() + vn[m].mean()),
            ls_v=float(ls[m].mean()) if ls is not None else float("nan"),
            power_w=-np.trapezoid(ivdd[m], t[m]) / (tb - ta) * vdd,
        )
    return out


def simulate(name, settings, step_ps, workdir, corner):
    segs, t_stop = schedule(settings)
    run_dir = Path(workdir) / name
    files = {"cells.sp": spice.header_and_cells(corner, ["dco"]), **deck(segs, t_stop, step_ps, name)}
    out = spice.run_bench(DECK, run_dir, files, name)
    used = spice.figures(out).get("coil_l_scale_used")
    if used is None:
        raise RuntimeError(f"dco bench: {name} did not echo its coil_l_scale")
    t, vp, vn, ivdd, ls = load_wave(run_dir / "wave.txt")
    w = windows(segs, t, vp, vn, ivdd, spice.corner_vdd(corner), ls)
    w["_coil_l_scale"] = used
    return w


def core_sizes():
    """W, L, ng of the core's NMOS and PMOS pair devices, read from dco_core in
    analog/dco.sp (the extracted cell has the same sizes under other names)."""
    text = (ROOT / "analog" / "dco.sp").read_text()
    core = text[text.index(".subckt dco_core"):text.index(".ends dco_core")]
    sizes = {}
    for name, model in (("XMN1", "sg13_lv_nmos"), ("XMP1", "sg13_lv_pmos")):
        line = next(x for x in core.splitlines() if x.startswith(name + " "))
        kv = dict(re.findall(r"(\w+)=([\w.]+)", line))
        sizes[model] = (kv["w"], kv["l"], kv["ng"])
    return sizes


def core_points(workdir, corner, cm_v, ls_v, vdd):
    """The core pairs' DC points while oscillating: a replica of each pair device at the
    time averages of its terminals (gate and drain at the outputs' common mode, source
    at LS for the NMOS and VDD for the PMOS; bulk as in the core), one .op.
    Returns per device Vgs, Vth, Vgs - Vth, Id and gm/Id (magnitudes for the PMOS)."""
    sz = core_sizes()
    wn, ln, ngn = sz["sg13_lv_nmos"]
    wp, lp, ngp = sz["sg13_lv_pmos"]
    params = "\n".join([
        "* dco bench: the core pairs' DC points, the run's parameters",
        f".param vdd_v={vdd} cm_v={cm_v:.6f} ls_v={ls_v:.6f}",
        f".param w_mn={wn} l_mn={ln} ng_mn={ngn} w_mp={wp} l_mp={lp} ng_mp={ngp}", ""])
    files = {"cells.sp": spice.header_and_cells(corner, []), "core_params.sp": params}
    out = spice.run_bench(CORE_DECK, Path(workdir) / "core_op", files, "core_op")
    vals = {}
    for m in re.finditer(r"@n\.xm([np])\.nsg13_lv_[np]mos\[(\w+)\]\s*=\s*(\S+)", out):
        vals[(m.group(1), m.group(2))] = abs(float(m.group(3)))
    res = {}
    for d in ("n", "p"):
        vgs, vth, ids, gm = (vals[(d, q)] for q in ("vgs", "vth", "ids", "gm"))
        res[d] = dict(vgs=vgs, vth=vth, vov=vgs - vth, ids=ids, gm_id=gm / ids)
    return res


def sweep_settings(codes, settle_code=24, settle_fine=8, meas=20):
    """Each code at fine 0 then fine 32; the first window waits for start-up instead."""
    s = []
    for c in codes:
        s.append((f"c{c}_f0", controls(c, 0), settle_code if s else START_CYCLES, meas))
        s.append((f"c{c}_f32", controls(c, 32), settle_fine, meas))
    return s


def steps_settings(code, meas_fine=100, meas_prop=300, settle=30):
    """Fine and proportional steps at one code, each setting held for a long window."""
    s = [("f0", controls(code, 0), START_CYCLES, meas_fine),
         ("f15", controls(code, 15), settle, meas_fine),
         ("f16", controls(code, 16), settle, meas_fine),
         ("f32", controls(code, 32), settle, meas_fine)]
    for acq in (1, 0):
        for up in (0, 1):
            s.append((f"acq{acq}_up{up}", controls(code, 16, up=up, acq=acq, trk=1), settle, meas_prop))
    s.append(("park", controls(code, 16, up=0, acq=0, trk=0), settle, meas_prop))
    return s


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "typ"))
    ap.add_argument("--dir", default=None)
    ap.add_argument("--codes", default="0-63", help="coarse codes to sweep, e.g. 0-63 or 0,31,63")
    a = ap.parse_args()
    workdir = Path(a.dir or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "runs" / f"dco_{a.corner}")
    if "-" in a.codes:
        lo, hi = map(int, a.codes.split("-"))
        codes = list(range(lo, hi + 1))
    else:
        codes = [int(c) for c in a.codes.split(",")]

    res, errs = {}, []
    t_start = time.time()

    def job(name, settings, step_ps):
        try:
            res[name] = simulate(name, settings, step_ps, workdir, a.corner)
        except Exception as err:  # reported below; the bench then fails
            errs.append(f"{name}: {err}")

    ends = [("c0_f0", controls(0, 0), START_CYCLES, 20), ("c0_f32", controls(0, 32), 8, 20),
            ("c63_f0", controls(63, 0), 24, 20), ("c63_f32", controls(63, 32), 8, 20)]
    # two processes at a time: the sweep's two halves, then the end codes with the steps
    half = len(codes) // 2
    th = [threading.Thread(target=job, args=("sweep_lo", sweep_settings(codes[:half]), 5.0)),
          threading.Thread(target=job, args=("sweep_hi", sweep_settings(codes[half:]), 5.0))]
    for x in th:
        x.start()
    for x in th:
        x.join()
    if errs:
        print("\n".join(errs), file=sys.stderr)
        return 1

    sw = {**res["sweep_lo"], **res["sweep_hi"]}
    f0 = np.array([sw[f"c{c}_f0"]["f_hz"] for c in codes])
    f32 = np.array([sw[f"c{c}_f32"]["f_hz"] for c in codes])
    for c, x, y in zip(codes, f0, f32):
        print(f"# code {c:2d}: fine0 {x / 1e9:.5f} GHz  fine32 {y / 1e9:.5f} GHz")
    inband = [i for i, c in enumerate(codes) if f0[i] <= 4e9 <= f32[i]]
    if not inband:
        print("# no code brackets 4.0 GHz", file=sys.stderr)
        return 1
    i4 = min(inband, key=lambda i: abs((f0[i] + f32[i]) / 2 - 4e9))
    code4 = codes[i4]
    # S for the fine-jump hops: each pair's coarse step over its fine unit (the step the
    # logic learns there); a sweep by hand without the pair: HOP_STEP's design value, 12
    def pair_step_units(lo, hi):
        if f"c{lo}_f0" not in sw or f"c{hi}_f0" not in sw:
            return 12.0
        return (sw[f"c{hi}_f0"]["f_hz"] - sw[f"c{lo}_f0"]["f_hz"]) / (
            (sw[f"c{lo}_f32"]["f_hz"] - sw[f"c{lo}_f0"]["f_hz"]) / 32)
    step_units, carry_step_units = pair_step_units(*hops.ONE_BIT), pair_step_units(*hops.CARRY)

    def hop_job():
        try:
            res["hops"] = hops.measure_kicks(workdir, a.corner, step_units, carry_step_units)
        except Exception as err:  # reported below; the bench then fails
            errs.append(f"hops: {err}")

    # two processes at a time: ends and steps, and the hops when the first of them ends
    queue = [threading.Thread(target=job, args=("ends", ends, 1.25)),
             threading.Thread(target=job, args=("steps", steps_settings(code4), 5.0)),
             threading.Thread(target=hop_job)]
    running = []
    while queue or running:
        running = [x for x in running if x.is_alive()]
        while queue and len(running) < 2:
            running.append(queue.pop(0))
            running[-1].start()
        time.sleep(0.5)
    if errs:
        print("\n".join(errs), file=sys.stderr)
        return 1
    hp = res.pop("hops")
    if hp["coil_l_scale"] not in {r["_coil_l_scale"] for r in res.values()}:
        print(f"# the hop deck ran with coil_l_scale {hp['coil_l_scale']}", file=sys.stderr)
        return 1
    scales = {r.pop("_coil_l_scale") for r in res.values()}
    if len(scales) != 1:
        print(f"# the decks ran with different coil_l_scale: {sorted(scales)}", file=sys.stderr)
        return 1
    en, st = res["ends"], res["steps"]
    scale = scales.pop()
    print(f"coil_l_scale = {scale:.4f}")
    print(f"f_low_ghz = {en['c0_f0']['f_hz'] / 1e9:.5f}")
    print(f"f_high_ghz = {en['c63_f32']['f_hz'] / 1e9:.5f}")
    print(f"f_low_trap50_ghz = {f0[0] / 1e9:.5f}")
    print(f"f_high_trap50_ghz = {f32[-1] / 1e9:.5f}")
    print(f"trap50_vs_200_ppm = {(f0[0] / en['c0_f0']['f_hz'] - 1) * 1e6:.1f}")
    if len(codes) == 64:
        step = np.diff(f0)
        overlap = (f32[:-1] - f0[1:]) / step * 100
        cinv = 1 / f0 ** 2                      # linear in tank capacitance
        dnl = np.diff(cinv) / np.mean(np.diff(cinv)) - 1
        print(f"overlap_min_pct = {overlap.min():.1f}")
        print(f"coarse_step_max_mhz = {step.max() / 1e6:.2f}")
        print(f"coarse_step_min_mhz = {step.min() / 1e6:.2f}")
        print(f"dnl_max_lsb = {np.abs(dnl).max():.3f}")
    print(f"code_4ghz = {code4}")
    f = {k: v["f_hz"] for k, v in st.items()}
    mean_acq = (f["acq1_up1"] + f["acq1_up0"]) / 2
    mean_trk = (f["acq0_up1"] + f["acq0_up0"]) / 2
    print(f"f_4ghz_code_ghz = {f['f16'] / 1e9:.5f}")
    print(f"fine_unit_mhz = {(f['f32'] - f['f0']) / 32 / 1e6:.4f}")
    print(f"fine_unit_mid_mhz = {(f['f16'] - f['f15']) / 1e6:.4f}")
    print(f"kp_acq_khz = {(f['acq1_up1'] - f['acq1_up0']) / 1e3:.1f}")
    print(f"kp_trk_khz = {(f['acq0_up1'] - f['acq0_up0']) / 1e3:.1f}")
    print(f"park_shift_khz = {(mean_trk - mean_acq) / 1e3:.1f}")
    print(f"park_trk_shift_khz = {(f['park'] - mean_trk) / 1e3:.1f}")
    print(f"power_mw = {st['f16']['power_w'] * 1e3:.3f}")
    print(f"swing_mv = {min(v['swing_v'] for v in st.values()) * 1e3:.1f}")
    print(f"cm_mv = {st['f16']['cm_v'] * 1e3:.1f}")
    # the core's DC points at the 4 GHz code (design review L7): Vgs - Vth and gm/Id of
    # each pair device at the time averages of its terminals while oscillating
    vdd = spice.corner_vdd(a.corner)
    print(f"core_i_ma = {st['f16']['power_w'] / vdd * 1e3:.3f}")
    print(f"ls_mv = {st['f16']['ls_v'] * 1e3:.1f}")
    try:
        cp = core_points(workdir, a.corner, st["f16"]["cm_v"], st["f16"]["ls_v"], vdd)
    except Exception as err:  # a failed .op fails the bench
        print(f"dco bench: core DC points: {err}", file=sys.stderr)
        return 1
    for d, name in (("n", "mn"), ("p", "mp")):
        print(f"core_{name}_vgs_mv = {cp[d]['vgs'] * 1e3:.1f}")
        print(f"core_{name}_vth_mv = {cp[d]['vth'] * 1e3:.1f}")
        print(f"core_{name}_vov_mv = {cp[d]['vov'] * 1e3:.1f}")
        print(f"core_{name}_gm_id = {cp[d]['gm_id']:.2f}")
    # the hops (design review T1): timing offsets, positive = the edges after the hop late
    for h in hp["hops"]:
        print(f"# hop {h['kind']}: ({h['frm'][0]}, fine {h['frm'][1]}) -> ({h['to'][0]}, fine {h['to'][1]}), "
              f"f {h['f_before_hz'] / 1e9:.5f} -> {h['f_after_hz'] / 1e9:.5f} GHz, "
              f"fit residuals {h['resid_before_s'] * 1e15:.0f} / {h['resid_after_s'] * 1e15:.0f} fs rms")
    print(f"hop_step_units = {hp['step_units']}")
    print(f"hop_carry_step_units = {hp['carry_step_units']}")
    for kind in hops.KINDS:
        print(f"hop_{kind}_ps = {hp['kicks_s'][kind] * 1e12:+.2f}")
    span = next(h for h in hp["hops"] if h["kind"].startswith("span_"))
    print(f"hop_{span['kind']}_ps = {span['offset_s'] * 1e12:+.2f}")
    print(f"hop_kick_ps = {max(abs(v) for v in hp['kicks_s'].values()) * 1e12:.2f}")
    print(f"hop_wall_min = {hp['wall_s'] / 60:.1f}")
    print(f"bench_wall_min = {(time.time() - t_start) / 60:.1f}")
    print(f"# run folder: {workdir}")
    plot(codes, f0, f32, a.corner, scale)
    return 0


def plot(codes, f0, f32, corner, scale):
    """docs/plots/dco_tuning_<corner>.png, when matplotlib is installed."""
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        print("# matplotlib not installed: no tuning plot written")
        return
    fig, ax = plt.subplots(figsize=(5, 3.2), dpi=100)
    ax.plot(codes, f0 / 1e9, ".-", ms=3, label="fine 0")
    ax.plot(codes, f32 / 1e9, ".-", ms=3, label="fine 32")
    for y in (3.92, 4.08):
        ax.axhline(y, color="k", lw=0.6, ls="--")
    ax.set_xlabel("coarse code")
    ax.set_ylabel("f [GHz]")
    ax.set_title(f"DCO tuning, {corner} corner (coil L x {scale:g})")
    ax.legend()
    fig.tight_layout()
    out = ROOT / "docs" / "plots" / f"dco_tuning_{corner}.png"
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out)
    print(f"# plot: {out}")


if __name__ == "__main__":
    sys.exit(main())
