"""Bench `loop`: the corner's whole transistor loop, with the logic in d_cosim.

Run by signoff (command bench, every block a cell) or by hand:
    python3 benches/loop.py --corner typ [--steps 50] [--cycles CAP] [--behav dco,bbpd]

What it does, in order (architecture: "Benches, model and how each row is measured";
design review R6, R7, R11, L1, L2, L5, L6):
 1. measures the DCO at this corner (`dco_probe`) with its real loads (the deck fragment
    analog/dco_loaded.sp, the same the loop deck holds): the coarse code that brackets
    4.0 GHz at fine 16, the fine unit, both proportional steps and their mids, and the
    coarse steps around it, each as a long-window frequency difference in one transient;
 2. fits the loop model (model/loop.py) to those steps and preloads the logic: coarse
    code and integrator for 4.0 GHz; every other register is its default
    (model/registers.toml, the one source);
 3. computes the run's cap from the registers: start-up, the model's latest lock over the
    bench's own starts, the step's margin and the cycles after the step;
 4. simulates the whole deck: bias, DCO with its coils, divide-by-2, the two
    CML-to-CMOS buffers, the spine gate into 500 fF, the TSPC chain with re-phase and
    retiming, the detector, and the logic (d_cosim, Icarus), from reset through
    re-phase, gears 0, 1 and 2 and the lock; the wrapper's harness raises the 15 ps
    reference step 8 cycles after the lock (at every corner) and ends the run 66 cycles
    after the step (ngspice's stop when); it logs the loop core's registers at every
    clk_fb edge (loop_state.txt in the run folder);
 5. prints `locked` (1 when the lock flag rose, before the step by construction, and
    held to the end, with the step's response in), `power_analog_mw`
    (analog supply from the lock to the end, the spine running; no figure without a
    lock), at typ `power_logic_mw` (OpenSTA on the flow's routed netlist with the activity
    of a locked window of the same registers and fitted DCO: benches/logic_power.py, run
    in the background beside the transistor run) and `power_mw`, their sum, and
    `step_error_pct` (design review T4): the model fitted to this corner's measured steps
    (its f0 set from the run's own codes before the step, `model_f0_shift_khz`), run
    noise-free from the logic's own registers at the step's clk_fb edge and the run's
    phase error there less the point where the run's detector turns
    (`decision_point_ps`); both phase-error responses averaged over 8 reference cycles
    and taken from the run's mean over the 32 cycles before the step, the largest
    difference over the 64 cycles after it, as a share of the step; and
    `step_error_spread_pct`, that figure's range over 32 placements of the step in the
    delta-sigma's pattern on the model alone, from the same state (step_error_spread).
Exits non-zero when a simulation fails.
"""
import argparse
import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
PROBE_DECK = HERE / "loop_probe.sp"   # the DCO probe's deck (dco_deck)
LOOP_DECK = HERE / "loop.sp"          # the whole loop's deck (loop_deck)
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT / "model"))
import measure  # noqa: E402
import spice  # noqa: E402
import loop as loop_model  # noqa: E402
import registers  # noqa: E402
import logic_power  # noqa: E402

T_REF_S = 8e-9
F_TARGET_HZ = 4.0e9
STEP_PS = 15.0
FRAC_BITS = 10

# Registers of the transistor run: the register defaults (model/registers.toml, the one
# source the logic's reset values and the model read too, design review L3); the run sets
# the preloads (coarse code, integrator, fraction) from its own DCO probe, and the measured
# steps of the code's two pairs (PRE_CORR_DN, PRE_CORR_UP: design review U1), so that no
# learning hop is left before the lock (~420 reference cycles the run can't afford, issue
# 13 item 6), in the logic (build_logic) and in its model alike (preload_regs).
REGS = registers.defaults()

# The run's length (design review L1, L6). The reference phase step follows the run
# itself: the bench's harness in the d_cosim wrapper raises the step STEP_MARGIN
# reference cycles after the lock flag at every corner (rows lock_typ and lock_corners;
# the harness can also follow gear 2's entry and then ends the run only with the lock up,
# which at slow came later than this schedule's end: docs/notes/loop-step-from-logic-state.md),
# and ends the run AFTER_STEP cycles after the step (ngspice's "stop when"). The cap on
# the run is computed from the registers: the start-up, the latest lock of the model over
# the bench's own starts (this corner's measured steps, preload error +-PRELOAD_ERR_HZ,
# re-phase residue +-RESIDUE_S), one lock window of slack, the margin and the cycles
# after the step.
STEP_MARGIN = 8            # reference cycles from the lock to the step (2 gave 26.1 % at slow from the
                           # model's own lock: docs/notes/loop-bench-time.md)
PLACEMENTS = 32            # step placements of step_error_spread_pct: the model alone, from the
                           # logic's state at the step with the delta-sigma accumulator at each of 32
                           # points of its 2^10 (step_error_spread)
CAL_CYCLES = 32            # cycles before the step over which the model's DCO offset is set (calibrated_dco)
COMPARE = 64               # the comparison's cycles after the step (eight 8-cycle means)
AFTER_STEP = COMPARE + 2   # reference cycles from the step to the run's end: the comparison's, and
                           # one more each for the last edge's clk_fb and the stop
STARTUP_CYCLES = 27        # reset release to gear 0 (~23): reset synchronisers, power-on re-phase, registers,
                           # load, SETTLE_CYCLES, re-phase (rtl/seq.sv, rtl/rephase.sv)
PRELOAD_ERR_HZ = 1.0e6     # the probe's preload against the loop's DCO: same fragment, same step
RESIDUE_S = 0.5e-9         # re-phase residue bound of the bench's starts (row rephase_residue: 0.28 ns worst)
LOCK_SLACK = REGS["LOCK_WIN"]   # cycles of the cap beyond the model's latest lock: the transistor run may
                           # lock one lock window later (typ, clean-clone CI run of 421a22b: 17 cycles
                           # after the model's latest, the cap cut the step's response to 48 cycles:
                           # docs/notes/loop-cap-lock-slack.md); the run still ends AFTER_STEP after
                           # its step
T_LEAD_S = 4e-9            # the probe's start: the tank's oscillation builds up before the first window


def corner():
    return os.environ.get("SIGNOFF_CORNER", "typ")


BITS_C = [f"c{k}" for k in range(5, -1, -1)]
BITS_F = [f"f{k}" for k in range(31, -1, -1)]


def level(name, v):
    """A full-swing DC control line."""
    return f"V{name} {name} 0 {{{v}*vdd}}"


def cells_text(corner_name, behav):
    """Header and cells: signoff's when it runs us (all transistors), else our own with
    the named cells swapped for their behavioural views (analog/behav/)."""
    if os.environ.get("SIGNOFF_NETLIST"):
        if behav:
            raise SystemExit("loop.py: --behav is for runs by hand; signoff simulates the transistors")
        return spice.header_and_cells(corner_name)
    text = spice.corner_header(corner_name)
    text += f".include {ROOT / 'analog' / 'behav' / 'digital_models.sp'}\n"
    for name in spice.BLOCKS:
        path = ROOT / "analog" / ("behav" if name in behav else "") / f"{name}.sp"
        text += f".include {path}\n"
    for inc in spice.INCLUDES:
        text += f".include {ROOT / inc}\n"
    return text


class BenchDeck(str):
    """A bench deck's text (benches/loop_probe.sp or benches/loop.sp) with the files of its
    run that it includes (`files`: file name -> text), as dco_deck and loop_deck give it.
    replace() keeps the files, so that a caller may edit the deck's text (benches/model.py
    adds an `option temp` line to the probe's control block)."""

    def __new__(cls, text, files):
        deck = super().__new__(cls, text)
        deck.files = dict(files)
        return deck

    def replace(self, old, new, count=-1):
        return BenchDeck(str.replace(self, old, new, count), self.files)


# ngspice's and Icarus's lines that mean the logic did not come up in d_cosim. A missing
# or unreadable .vvp (Icarus: "Unable to open input file") leaves the co-simulator with
# no ports, and XSPICE only warns ("mismatched XSPICE/co-simulator input counts: 4/0")
# and runs on with the logic's outputs undriven: the codes at 0 and no lock, for the
# whole run (design review T8). Any port-count mismatch is one of these lines. run_deck
# watches ngspice's output as it runs and stops the run at the first.
COSIM_FATAL = re.compile(r"mismatched XSPICE/co-simulator|d_cosim failed to load|Cannot open shared library"
                         r"|Unable to open input file|Error unloading co-simulation", re.I)


def run_deck(body, workdir, name, corner_name, behav):
    """Write the deck BODY (a BenchDeck: dco_deck, loop_deck) into workdir as NAME.sp, with
    the files it includes: cells.sp (cells_text) and the run's own (BODY.files); run
    ngspice in batch there, reading its output as it comes; return its output. A line of
    COSIM_FATAL stops the run at once (the logic is not in it) with a RuntimeError."""
    files = {"cells.sp": cells_text(corner_name, behav), **body.files}
    spice.write_bench(str(body), workdir, files, name)
    lines = []
    with subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=workdir, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True, errors="replace") as proc:
        for line in proc.stdout:
            lines.append(line)
            if COSIM_FATAL.search(line):
                proc.kill()
                proc.wait()
                (workdir / f"{name}.log").write_text("".join(lines))
                raise RuntimeError(f"ngspice in {workdir / name}.sp: the logic did not load in d_cosim, "
                                   f"run stopped at once: {line.strip()} (a d_cosim path must survive "
                                   f"ngspice's case folding: docs/notes/loop-cosim-case-folding.md)")
        proc.wait()
    out = "".join(lines)
    (workdir / f"{name}.log").write_text(out)
    fatal = [ln for ln in out.splitlines() if "error" in ln.lower() and "no error" not in ln.lower()
             or "Timestep too small" in ln or "aborted" in ln.lower()]
    if proc.returncode != 0 or fatal:
        raise RuntimeError(f"ngspice failed in {workdir / name}.sp:\n" + "\n".join((fatal or out.splitlines())[-15:]))
    return out


# ----------------------------------------------------------------------------------
# 1. The DCO at this corner: code for 4.0 GHz, fine unit, proportional steps (R7)
# ----------------------------------------------------------------------------------

def dco_deck(segments, step_ps):
    """The DCO probe's deck, benches/loop_probe.sp (the DCO with its real loads,
    analog/dco_loaded.sp: bias, DCO and coils, div2_ms, both c2c; the same fragment the
    loop deck holds, design review L2), and the files of this run that it includes: the
    control lines stepping through `segments`, a list of (t_start_s, dict of control
    levels) from T_LEAD_S on, and the transient's settings. The run writes wave.raw with
    OUTP-OUTN."""
    names = BITS_C + BITS_F + ["up", "acq", "trk"]
    lines = ["* loop bench: the DCO probe's control lines, PWL through the segments"]
    for n in names:
        pts = []
        for k, (t0, lv) in enumerate(segments):
            v = lv.get(n, 0)
            if k == 0:
                pts.append(f"0 {{{v}*vdd}}")
            else:
                prev = segments[k - 1][1].get(n, 0)
                if prev != v:
                    # 200 ps edges: 16 fine lines switching at once with 20 ps edges stop
                    # ngspice (docs/notes/dco-trap-edges.md)
                    t = T_LEAD_S + t0
                    pts.append(f"{t:.6e} {{{prev}*vdd}} {t + 200e-12:.6e} {{{v}*vdd}}")
        lines.append(f"V{n} {n} 0 PWL({' '.join(pts)})")
    t_stop = T_LEAD_S + segments[-1][0] + segments[-1][1]["_len"]
    run = ["* loop bench: the DCO probe's transient",
           f'set tstep="{step_ps}p"', f'set tstop="{t_stop:.6e}"', f'set tmax="{step_ps}p"']
    return BenchDeck(PROBE_DECK.read_text(), {"probe_controls.sp": "\n".join(lines) + "\n",
                                              "probe_run.ctl": "\n".join(run) + "\n"})


def fine_levels(units):
    return {f"f{k}": (1 if k < units else 0) for k in range(32)}


def code_levels(code):
    return {f"c{k}": (code >> k) & 1 for k in range(6)}


def freq_windows(wave, segments, settle_cycles=16):
    """Mean frequency in each segment, over its whole cycles after a settling count."""
    t, vd = wave["time"], wave["vd"]
    tx = measure.crossings(t, vd, 0.0)
    out = []
    for t0, lv in segments:
        t0 += T_LEAD_S
        t1 = t0 + lv["_len"]
        x = tx[(tx > t0) & (tx < t1)][settle_cycles:]
        if len(x) < 8:
            raise RuntimeError("DCO probe: too few cycles in a window (not oscillating?)")
        out.append((len(x) - 1) / (x[-1] - x[0]))
    return out


def dco_probe(workdir, corner_name, behav, step_ps=5):
    """Binary search of the coarse code whose fine-16 frequency lies nearest above
    4.0 GHz from below, then in one transient at that code: fine 8 and 24 (fine unit),
    and UP 0/1 with ACQ=1 and ACQ=0 (proportional steps, TRK=1)."""
    seg_len = 48 * 250e-12   # 48 DCO cycles a window (16 to settle, 32 measured)
    base = dict(fine_levels(16), trk=0, acq=0, up=0, _len=seg_len)

    def f_at(codes, run):
        segs = []
        for k, c in enumerate(codes):
            segs.append((k * seg_len, dict(base, **code_levels(c))))
        body = dco_deck(segs, step_ps)
        run_deck(body, workdir / run, "dco_search", corner_name, behav)
        return freq_windows(measure.read_raw(workdir / run / "wave.raw"), segs)

    # one transient through a coarse grid; the code for 4.0 GHz predicted from it by
    # f = 1 / sqrt(L (C0 + k C)) (a straight line in 1/f^2 between the grid's codes), then
    # one transient over the codes around the prediction; each in its own folder
    grid = [0, 16, 32, 48, 63]
    fg = f_at(grid, "search_grid")
    inv2 = 1.0 / np.asarray(fg) ** 2
    guess = float(np.interp(1.0 / F_TARGET_HZ ** 2, inv2[::-1], np.asarray(grid, float)[::-1]))
    lo = int(np.clip(round(guess) - 2, 0, 59))
    fine_codes = list(range(lo, lo + 5))
    ff = f_at(fine_codes, "search_codes")
    below = [(c, f) for c, f in zip(fine_codes, ff) if f <= F_TARGET_HZ]
    above = [(c, f) for c, f in zip(fine_codes, ff) if f > F_TARGET_HZ]
    if not above:
        raise RuntimeError(f"DCO probe: no code reaches 4.0 GHz at fine 16 (highest {max(fg) / 1e9:.4f} GHz)")
    code, f16 = min(above + below, key=lambda cf: abs(cf[1] - F_TARGET_HZ))

    long_len = 112 * 250e-12   # 112 DCO cycles a window (32 to settle, 80 measured)
    segs, t0 = [], 0.0
    for lv in (dict(fine_levels(8), trk=0), dict(fine_levels(24), trk=0),
               dict(fine_levels(16), trk=1, acq=1, up=0), dict(fine_levels(16), trk=1, acq=1, up=1),
               dict(fine_levels(16), trk=1, acq=0, up=0), dict(fine_levels(16), trk=1, acq=0, up=1)):
        segs.append((t0, dict(lv, **code_levels(code), _len=long_len)))
        t0 += long_len
    body = dco_deck(segs, step_ps)
    run_deck(body, workdir / "steps", "dco_steps", corner_name, behav)
    f = freq_windows(measure.read_raw(workdir / "steps" / "wave.raw"), segs, settle_cycles=32)
    kfine = (f[1] - f[0]) / 16
    f_park16 = 0.5 * (f[0] + f[1])           # fine 16, proportional cell parked
    steps = {c: f2 - f1 for c, f1, c2, f2 in zip(fine_codes, ff, fine_codes[1:], ff[1:])}
    return dict(code=code, f16_hz=f_park16, kfine_hz=kfine, kp_acq_hz=f[3] - f[2], kp_trk_hz=f[5] - f[4],
                acq_mid_hz=0.5 * (f[2] + f[3]) - f_park16, trk_mid_hz=0.5 * (f[4] + f[5]) - f_park16,
                coarse_steps_hz=steps)


# ----------------------------------------------------------------------------------
# 2. The model at this corner, and the run's cap from the registers
# ----------------------------------------------------------------------------------

def fitted_dco(probe):
    """model/loop.py's DCO at the lock band with this corner's measured steps (R7)."""
    return loop_model.Dco(f0_hz=probe["f16_hz"] - 16 * probe["kfine_hz"], code0=probe["code"],
                          kfine_hz=probe["kfine_hz"], kp_acq_hz=probe["kp_acq_hz"],
                          kp_trk_hz=probe["kp_trk_hz"], acq_mid_hz=probe["acq_mid_hz"],
                          trk_mid_hz=probe["trk_mid_hz"], coarse_steps_hz=probe["coarse_steps_hz"],
                          coarse_step_hz=float(np.median(list(probe["coarse_steps_hz"].values()))))


def preload_regs(probe):
    """The run's preload: PRELOAD, PRE_C, PRE_INT, PRE_FRAC and the measured steps of the
    code's two pairs, PRE_CORR_DN and PRE_CORR_UP (bit 7 valid, the correction against
    HOP_STEP in 1/8 fine unit: model/loop.py corr_of), each only where the probe measured
    the pair (else the logic learns it before the lock)."""
    c, steps = probe["code"], probe["coarse_steps_hz"]
    corr = {p: loop_model.corr_of(steps[p] / probe["kfine_hz"], REGS["HOP_STEP"]) for p in (c - 1, c) if p in steps}
    return dict(PRELOAD=1, PRE_C=c, PRE_INT=preload_lsb(probe), PRE_FRAC=0,
                PRE_CORR_DN=corr.get(c - 1, 0), PRE_CORR_UP=corr.get(c, 0))


def preload_lsb(probe):
    """Integrator preload for 4.0 GHz in gears 0 and 1 (acquisition pair's mid), 2^-10 units."""
    units = (F_TARGET_HZ - (probe["f16_hz"] - 16 * probe["kfine_hz"]) - probe["acq_mid_hz"]) / probe["kfine_hz"]
    return int(round(units * loop_model.ONE))


def latest_trigger(probe, n_cycles=600):
    """The latest gear 2 entry and the latest lock of the model, from gear 0's start, over
    the bench's own starts: preload error +-PRELOAD_ERR_HZ and re-phase residue
    +-RESIDUE_S. Returns (gear 2, lock), cycles after gear 0."""
    dco, int0, regs = fitted_dco(probe), preload_lsb(probe), dict(REGS, **preload_regs(probe))
    worst_g2 = worst = 0
    for df in (-PRELOAD_ERR_HZ, 0.0, PRELOAD_ERR_HZ):
        for e0 in (-RESIDUE_S, -0.5 * RESIDUE_S, 0.0, 0.5 * RESIDUE_S, RESIDUE_S):
            d = loop_model.Dco(**{**dco.__dict__, "f0_hz": dco.f0_hz + df})
            out = loop_model.simulate(d, regs, n_cycles, e0_s=e0, int0_lsb=int0)
            k = loop_model.lock_cycle(out)
            g2 = np.flatnonzero(out["gear"] == 2)
            if k < 0 or not len(g2) or out["slips"]:
                raise RuntimeError(f"model: no lock from the bench's start (preload {df / 1e6:+.1f} MHz, "
                                   f"residue {e0 * 1e12:+.0f} ps) within {n_cycles} cycles")
            worst, worst_g2 = max(worst, k), max(worst_g2, int(g2[0]))
    return worst_g2, worst


# ----------------------------------------------------------------------------------
# 3. The whole loop
# ----------------------------------------------------------------------------------

def reference_pwl(name, node, n_cycles, t0_s, shift_s=0.0, tr_s=30e-12):
    """125 MHz reference, full swing, rising edges at t0 + k T + shift."""
    pts = ["0 0"]
    for k in range(n_cycles + 1):
        tk = t0_s + k * T_REF_S + shift_s
        pts.append(f"{tk:.6e} 0 {tk + tr_s:.6e} {{vdd}} {tk + T_REF_S / 2:.6e} {{vdd}} {tk + T_REF_S / 2 + tr_s:.6e} 0")
    return f"V{name} {node} 0 PWL(" + " ".join(pts) + ")"


T0_REF_S = 2e-9


COSIM_VVP = "loop_cosim.vvp"   # the compiled logic's name in the run folder: d_cosim's sim_args


def cosim_arg(vvp_name):
    """d_cosim's sim_args for the compiled logic: its bare file name, which Icarus opens
    in the run folder (ngspice's working directory). ngspice folds the case of the whole
    netlist line, sim_args' string too, so an absolute path with a capital letter reached
    Icarus in lower case and the run went on without its logic (design review T8): the
    name holds no folder and no capital letter."""
    if vvp_name != vvp_name.lower() or "/" in vvp_name or "\\" in vvp_name or '"' in vvp_name:
        raise ValueError(f"d_cosim's sim_args '{vvp_name}': a bare lower-case file name in the run "
                         "folder, which ngspice's case folding can't change")
    return f'sim_args=["{vvp_name}"]'


def loop_deck(n_cycles, step_ps, vvp):
    """The whole loop's deck, benches/loop.sp (every analog block and the logic, from reset
    to the end), and the files of this run that it includes: the reference and its
    stepped copy over N_CYCLES, the logic's d_cosim model on the compiled logic VVP
    (copied into the run folder as COSIM_VVP, and named there by that name alone:
    cosim_arg), the transient's settings (its stop time the cap)."""
    t_stop = T0_REF_S + n_cycles * T_REF_S
    ref = ["* loop bench: the reference, 125 MHz, 30 ps edges, and its copy "
           f"{STEP_PS:g} ps later, over {n_cycles} cycles",
           reference_pwl("REFE", "ref_early", n_cycles, T0_REF_S),
           reference_pwl("REFL", "ref_late", n_cycles, T0_REF_S, STEP_PS * 1e-12)]
    logic = ["* loop bench: the logic compiled for this run (tb/build_cosim.sh), in the run folder",
             f".model logic d_cosim simulation=\"ivlng\" {cosim_arg(COSIM_VVP)} delay=1p"]
    run = ["* loop bench: the transient, its stop the cap on the run",
           f'set tstep="{step_ps}p"', f'set tstop="{t_stop:.6e}"', f'set tmax="{step_ps}p"']
    return BenchDeck(LOOP_DECK.read_text(), {"loop_reference.sp": "\n".join(ref) + "\n",
                                             "loop_logic.sp": "\n".join(logic) + "\n",
                                             "loop_run.ctl": "\n".join(run) + "\n",
                                             COSIM_VVP: Path(vvp).read_text()})


def build_logic(workdir, probe, step_on_lock):
    """Compile the logic with this run's preloads and the harness's counts (tb/loop_cosim.v);
    every other register takes its default from reg_defaults_pkg."""
    params = dict(preload_regs(probe), STEP_ON_LOCK=int(step_on_lock), STEP_MARGIN=STEP_MARGIN, AFTER_STEP=AFTER_STEP,
                  STATE_LOG=1)
    args = [f"-Ploop_cosim.{k}={v}" for k, v in params.items()]
    proc = subprocess.run(["sh", str(ROOT / "tb" / "build_cosim.sh"), str(workdir)] + args,
                          capture_output=True, text=True)
    if proc.returncode != 0:
        raise RuntimeError("logic build failed:\n" + proc.stdout + proc.stderr)
    return (workdir / "loop_cosim.vvp").resolve()


# ----------------------------------------------------------------------------------
# 4. What the run shows
# ----------------------------------------------------------------------------------

def logic_drove(wave, vdd):
    """The logic's outputs reached the deck: RPH rose above mid-rail (the logic's
    power-on re-phase holds the chain from reset). Without its logic d_cosim's outputs
    are undriven and every line stays at 0 (design review T8)."""
    if not np.max(wave["v(rph)"]) > 0.5 * vdd:
        raise RuntimeError("the logic never drove RPH: the run went without its logic in d_cosim")


def analyse(wave, vdd):
    """Per reference edge: phase error, gear, lock, step; the run's figures."""
    t = wave["time"]
    ref_edges = measure.crossings(t, wave["v(ref)"], 0.5 * vdd)
    fb_edges = measure.crossings(t, wave["v(clkfb)"], 0.5 * vdd)
    at = lambda name: np.interp(ref_edges, t, wave[name]) > 0.5 * vdd  # noqa: E731
    lock, stepped = at("v(lock)"), at("v(step_en)")
    gear = 2 * at("v(gear1)") + at("v(gear0)")
    tr, e = measure.phase_error(ref_edges, fb_edges)
    err = np.full(len(ref_edges), np.nan)
    err[np.searchsorted(ref_edges, tr)] = e
    step_cycle = int(np.argmax(stepped)) if stepped.any() else -1
    # skew at the sources, as the detector and retiming bench measures it: the reference's
    # edge (into refbuf) minus the stage-2 falling edge that made clk_fb's edge (CK of the
    # retiming latch)
    q2_fall = measure.crossings(t, wave["v(xchain.q2)"], 0.5 * vdd, rising=False)
    src = np.full(len(ref_edges), np.nan)
    for k, tfb in zip(np.searchsorted(ref_edges, tr), tr + e):
        j = np.searchsorted(q2_fall, tfb) - 1
        if j >= 0 and tfb - q2_fall[j] < 1e-9:
            src[k] = ref_edges[k] - q2_fall[j]
    return dict(ref_edges=ref_edges, fb_edges=fb_edges, lock=lock, gear=gear, e_s=err, step_cycle=step_cycle,
                src_s=src)


def trigger_cycle(lock, gear, step_on_lock):
    """The cycle the step follows: the lock flag's rise (typ) or gear 2's entry; -1 if none."""
    hit = np.flatnonzero(lock > 0) if step_on_lock else np.flatnonzero(gear == 2)
    return int(hit[0]) if len(hit) else -1


STATE_FILE = "loop_state.txt"   # the harness's log of the loop core's registers, one line a clk_fb edge
STATE_COLS = ("t_ps seq_state level cnt c int acc units upd lock ld_win ld_ups ld_spoiled ld_good "
              "ld_run ld_last ride_arm ride_rep avg step_en").split()


def read_state(path):
    """The harness's log (tb/loop_cosim.v, STATE_LOG = 1): the loop core's registers after
    each clk_fb rising edge, as a dict of integer arrays by STATE_COLS, and t_s, the edge's
    time in s."""
    if not Path(path).exists():
        raise RuntimeError(f"no logic state log {path}: the model can't start from the logic's state")
    rows = [ln.split() for ln in Path(path).read_text().splitlines() if ln.strip()]
    rows = [r for r in rows if len(r) == len(STATE_COLS)]
    if not rows:
        raise RuntimeError(f"the logic state log {path} is empty")
    arr = np.array(rows, dtype=np.int64)
    log = {name: arr[:, i] for i, name in enumerate(STATE_COLS)}
    log["t_s"] = log["t_ps"] * 1e-12
    return log


def state_rows(per, log, tol_s=1e-9):
    """For each reference cycle k, the log's row of the clk_fb edge that made e_k (the
    logic's edge within tol_s of clk_fb's crossing at the pin: the bridge's 1 ps and the
    buffer), -1 where e_k was not measured or no edge was logged."""
    t_fb = per["ref_edges"] + per["e_s"]
    rows = np.full(len(t_fb), -1)
    t = log["t_s"]
    for k, tk in enumerate(t_fb):
        if not np.isfinite(tk):
            continue
        j = int(np.searchsorted(t, tk))
        best = min((i for i in (j - 1, j) if 0 <= i < len(t)), key=lambda i: abs(t[i] - tk), default=None)
        if best is not None and abs(t[best] - tk) < tol_s:
            rows[k] = best
    return rows


def logged_state(log, row):
    """The registers of one log row, by the RTL's names (model/loop.py logic_from_state)."""
    return {name: int(log[name][row]) for name in STATE_COLS}


def calibrated_dco(dco, per, log, rows, k1, n=CAL_CYCLES):
    """The fitted DCO with its frequency offset set from the run itself (like for like,
    R11): over the n cycles a = k1 - n .. k1 - 1 the run's phase error moved by

        e_k1 - e_a = sum_j (N / f_j - T_ref),   so   mean f_run = N / (T_ref + (e_k1 - e_a) / n),

    while the model's DCO, driven by the logic's own codes of those cycles (C_j, F_j and
    the gear from the log) and the run's decisions d_j (the UPD the logic took at edge
    j + 1), gives mean f_model. f0 moves by the difference: the probe's preload stands
    up to +-PRELOAD_ERR_HZ off the loop's own DCO, and started from the logic's
    integrator, 1 MHz off is a phase ramp of 2 ps a cycle that gear 2's integral takes
    ~170 cycles to remove. k1 is the cycle before the step (its error holds no step).
    Returns the DCO and the shift, Hz."""
    e = per["e_s"]
    a = k1 - n
    idx = rows[a:k1 + 1]
    if a < 0 or np.any(idx < 0) or not np.all(np.isfinite(e[[a, k1]])):
        raise RuntimeError(f"no logged state over the {n} cycles before the step to set the model's DCO from")
    f_mod = []
    for j in range(a, k1):
        r, r_next = rows[j], rows[j + 1]
        gear = loop_model.GEAR_OF[loop_model.STATE_OF_SEQ.get(int(log["seq_state"][r]), loop_model.PARK)]
        d = 1 if log["upd"][r_next] else -1
        f_mod.append(dco.frequency(int(log["c"][r]), int(log["units"][r]), d, gear))
    f_run = loop_model.N_DIV / (T_REF_S + (e[k1] - e[a]) / n)
    shift = f_run - float(np.mean(f_mod))
    return loop_model.Dco(**{**dco.__dict__, "f0_hz": dco.f0_hz + shift}), shift


def decision_point(per, log, rows, a, b):
    """The phase error at which the run's detector turns, from its own decisions over the
    cycles a .. b - 1: d_k (the UPD the logic took at edge k + 1) is UP where e_k lies above
    it. The run's e is clk_fb against the reference at the pin, so this point holds
    refbuf's delay to the detector and the detector's offset (the loop's balance), which
    the model has not: the model's detector turns at 0. The point is where the fewest
    decisions disagree with it, the middle of that interval (with no disagreement: midway
    between the lowest e of an UP and the highest of a DOWN). Returns s."""
    e = per["e_s"]
    pts = [(e[k], 1 if log["upd"][rows[k + 1]] else -1) for k in range(a, b)
           if rows[k] >= 0 and rows[k + 1] >= 0 and np.isfinite(e[k])]
    if len(pts) < 8:
        raise RuntimeError("too few logged decisions before the step to place the run's detector")
    pts.sort()
    es = np.array([p[0] for p in pts])
    ds = np.array([p[1] for p in pts])
    # the threshold between sorted point i - 1 and i: DOWN above it and UP below it disagree
    bad = [int(np.sum(ds[:i] > 0) + np.sum(ds[i:] < 0)) for i in range(len(pts) + 1)]
    i = int(np.argmin(bad))
    lo = es[i - 1] if i > 0 else es[0] - 1e-12
    hi = es[i] if i < len(es) else es[-1] + 1e-12
    return 0.5 * (lo + hi)


def model_response(probe, per, log, placements=1):
    """The fitted model, noise-free, from the logic's own state at the step (design review
    T4): the registers the harness logged after the clk_fb edge of the run's step cycle ks
    (coarse code, integrator, delta-sigma accumulator, fine units, gear and level, the lock
    detector's window and run, the ride's registers; model/loop.py logic_from_state), and
    the run's phase error at ks less the point where the run's detector turns (the loop's
    balance: refbuf's delay from the reference pin and the detector's offset, which the
    model has not; decision_point, from the run's decisions over the 32 cycles before the
    step), with the step taken out:

        e_0 = e_ks - theta + STEP

    its DCO the probe's, f0 set from the run (calibrated_dco). Placement j (0 .. placements
    - 1) is the same step from the same state with the delta-sigma accumulator moved on by
    j 2^10 / placements (modulo 2^10): where in the delta-sigma's pattern the step lands.
    Placement 0 is the run's own state. Returns the DCO's shift (Hz), theta (s) and the
    list of the model's runs (each in the model's frame: the run's error less theta), the
    step of each at cycle 0."""
    ks = per["step_cycle"]
    if ks < CAL_CYCLES + 1:
        raise RuntimeError("no step to compare: the run's step never came, or came too early")
    e = per["e_s"]
    rows = state_rows(per, log)
    if rows[ks] < 0 or not np.isfinite(e[ks]):
        raise RuntimeError(f"no logged logic state or phase error at the step's cycle {ks}")
    theta = decision_point(per, log, rows, ks - 32, ks)
    dco, shift = calibrated_dco(fitted_dco(probe), per, log, rows, ks - 1)
    st = logged_state(log, rows[ks])
    e0 = e[ks] - theta + STEP_PS * 1e-12
    outs = []
    for j in range(placements):
        stj = dict(st, acc=(st["acc"] + j * loop_model.ONE // placements) % loop_model.ONE)
        outs.append(loop_model.simulate(dco, dict(REGS, **preload_regs(probe)), AFTER_STEP + 8, e0_s=e0, start=stj, step_at=0,
                                        step_s=STEP_PS * 1e-12))
    return shift, theta, outs


def step_error_pct(per, model_e, km, window, theta, avg=8):
    """Largest difference of the two responses to the step over `window` cycles from each
    one's own step (the run's at per["step_cycle"], the model's at km), each averaged over
    `avg` cycles, as a share of the step. Each response is taken from the mean over the 32
    cycles before the run's step, the model's in its own frame (model_response: the run's
    error less theta, so that mean less theta)."""
    e_tr, k = per["e_s"], per["step_cycle"]
    pre_tr = np.nanmean(e_tr[k - 32:k])
    pre_mo = pre_tr - theta
    seg = e_tr[k:k + window]
    finite = np.isfinite(seg)
    seg = seg[:int(np.argmin(finite)) if not finite.all() else len(seg)]  # to the last measured edge
    a = measure.block_average(seg - pre_tr, avg)
    b = measure.block_average(model_e[km:km + window] - pre_mo, avg)
    n = min(len(a), len(b))
    if n * avg < 64 or not np.all(np.isfinite(a[:n])):
        raise RuntimeError(f"only {n * avg} cycles of phase-error response after the step (at least 64)")
    return 100 * np.max(np.abs(a[:n] - b[:n])) / (STEP_PS * 1e-12)


def step_error_spread(per, outs, window, theta):
    """step_error_spread_pct: the figure's range over step placements on the model alone.
    From the same logic state and phase error at the run's step cycle (model_response),
    the model takes the same step with the delta-sigma accumulator at each of PLACEMENTS
    points of its range (acc + j 2^10 / PLACEMENTS), i.e. with the step landing at each
    point of the delta-sigma's pattern, the rest of the state the run's; each response is
    compared with the run's as step_error_pct does, and the spread is the largest of those
    figures less the smallest. It is what the figure moves by with where the step lands in
    the delta-sigma's pattern alone: the comparison tells the model from the transistors
    only where it is well below the row's limit. (Placements in time, the step j cycles
    later from the same state, also move the lock detector: past its window's end the lock
    is proven, and the 15 ps step's run of ~50 decisions then rides through at RUN_RIDE, a
    different response, not a placement.)"""
    figs = [step_error_pct(per, out["e_s"], 0, window, theta) for out in outs]
    return max(figs) - min(figs), figs


def plot(per, model, km, theta, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    k = np.arange(len(per["e_s"]))
    me = model["e_s"]
    # each response about its own mean over the 32 cycles before its step, as the
    # comparison takes them: the transistor run's mean holds refbuf's delay (the reference
    # pin to the detector) and the static error, which the model has not; the model drawn
    # with its step on the run's
    ks = per["step_cycle"]
    off_t = np.nanmean(per["e_s"][ks - 32:ks]) if ks >= 32 else 0.0
    shift = ks - km
    fig, ax = plt.subplots(2, 1, figsize=(7, 4.6), sharex=True, gridspec_kw=dict(height_ratios=[3, 1]))
    ax[0].plot(k, (per["e_s"] - off_t) * 1e12, ".-", ms=2, lw=0.6,
               label=f"transistor run: clk_fb - ref less its locked mean ({off_t * 1e12:.1f} ps)")
    ax[0].plot(np.arange(len(me)) + shift, (me + theta - off_t) * 1e12, lw=0.8, alpha=0.8,
               label="model, noise-free, from the logic's state and the run's error at the step")
    if per["step_cycle"] >= 0:
        ax[0].axvline(per["step_cycle"], color="grey", lw=0.6, ls="--")
    ax[0].set_ylabel("phase error (ps)")
    ax[0].set_ylim(-80, 80)
    ax[0].legend(fontsize=7, loc="upper right")
    ax[0].set_title(title, fontsize=9)
    ax[1].step(k, per["gear"], where="post", lw=0.8, label="gear (3 = park)")
    ax[1].step(k, per["lock"] * 1.0, where="post", lw=0.8, label="lock")
    ax[1].set_xlabel("reference cycle")
    ax[1].legend(fontsize=7, loc="upper left")
    fig.tight_layout()
    fig.savefig(path, dpi=90)
    plt.close(fig)


def save_probe(path, probe):
    """The probe's figures, for a replot by hand (--replot)."""
    path.write_text(json.dumps({k: ({str(c): float(x) for c, x in v.items()} if k == "coarse_steps_hz" else
                                    (int(v) if k == "code" else float(v))) for k, v in probe.items()},
                               indent=1) + "\n")


def load_probe(path):
    probe = json.loads(path.read_text())
    probe["coarse_steps_hz"] = {int(c): v for c, v in probe["coarse_steps_hz"].items()}
    return probe


def main():
    ap = argparse.ArgumentParser(description="loop bench")
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "typ"))
    ap.add_argument("--steps", type=int, default=50, help="time steps a DCO cycle")
    ap.add_argument("--cycles", type=int, default=0, help="cap on the run, reference cycles (0: from the registers)")
    ap.add_argument("--behav", default="", help="cells to take as behavioural views (runs by hand only)")
    ap.add_argument("--dir", default=None)
    ap.add_argument("--replot", action="store_true",
                    help="by hand: redo the figures and the plot from the run folder's loop.raw and "
                         "probe.json (no simulation)")
    a = ap.parse_args()
    behav = [b for b in a.behav.split(",") if b]
    workdir = Path(os.environ.get("SIGNOFF_DIR") or a.dir or ROOT / "build" / "runs" / f"loop_{a.corner}")
    workdir.mkdir(parents=True, exist_ok=True)
    vdd = spice.corner_vdd(a.corner)
    step_ps = round(250.0 / a.steps, 3)
    # the step follows the lock at every corner (rows lock_typ and lock_corners). A step 8
    # cycles after gear 2's entry was run at slow (the model starts from the logic's own
    # state, so the loops need not be settled): the step's ring (runs of 43 and 55+ equal
    # decisions) spoiled every lock window to the cap, and the model from the same state
    # locks 182 to 246 cycles after such a step, later than this schedule's end
    # (docs/notes/loop-step-from-logic-state.md)
    step_on_lock = True
    t_start = time.time()
    # the logic's power (typ only): the flow's routed netlist and the locked window's
    # activity, in the background with 1 thread beside the transistor run
    # (benches/logic_power.py); power_mw = power_analog_mw + power_logic_mw
    logic = logic_power.start_beside(workdir / "logic") if a.corner == "typ" and not a.replot else None
    if a.replot:
        if os.environ.get("SIGNOFF_DIR"):
            print("loop.py: --replot is for runs by hand; signoff simulates", file=sys.stderr)
            return 1
        probe = load_probe(workdir / "probe.json")
        cap = 0
        wave = measure.read_raw(workdir / "loop.raw")
        print(f"# replot of {workdir}: no simulation in this run", file=sys.stderr)
    else:
        try:
            probe = dco_probe(workdir / "probe", a.corner, behav)
            save_probe(workdir / "probe.json", probe)
            if logic:
                logic_power.send(logic, dict(REGS, **preload_regs(probe)), fitted_dco(probe))
            units = preload_lsb(probe) / loop_model.ONE
            if not REGS["CENTRE_MARGIN"] <= units <= 32 - REGS["CENTRE_MARGIN"]:
                raise RuntimeError(f"DCO probe: integrator preload {units:.2f} units is off the centred fine range")
            latest_g2, latest_lock = latest_trigger(probe)
            cap = a.cycles or STARTUP_CYCLES + latest_lock + LOCK_SLACK + STEP_MARGIN + AFTER_STEP + 4
            print(f"# model's latest gear 2 entry {latest_g2}, lock {latest_lock} cycles after gear 0; "
                  f"the step follows the {'lock' if step_on_lock else 'gear 2 entry'}; cap {cap} cycles",
                  file=sys.stderr)
            vvp = build_logic(workdir, probe, step_on_lock)
            run_deck(loop_deck(cap, step_ps, vvp), workdir, "loop", a.corner, behav)
            wave = measure.read_raw(workdir / "loop.raw")
            logic_drove(wave, vdd)
        except (RuntimeError, subprocess.SubprocessError, OSError, ValueError) as err:
            print(f"loop.py: {err}", file=sys.stderr)
            if logic:
                logic_power.stop(logic)
            return 1
    per = analyse(wave, vdd)
    lock, n_edges, k_step = per["lock"], len(per["ref_edges"]), per["step_cycle"]
    t = wave["time"]
    print(f"code_4ghz = {probe['code']}")
    print(f"kfine_mhz = {probe['kfine_hz'] / 1e6:.4f}")
    print(f"kp_acq_khz = {probe['kp_acq_hz'] / 1e3:.2f}")
    print(f"kp_trk_khz = {probe['kp_trk_hz'] / 1e3:.2f}")
    print(f"preload_units = {preload_lsb(probe) / loop_model.ONE:.3f}")
    print(f"cap_cycles = {cap}")
    g0 = int(np.argmax(per["gear"] == 0))
    g2 = trigger_cycle(lock, per["gear"], False)
    outs, shift, theta = None, 0.0, 0.0
    try:
        log = read_state(workdir / STATE_FILE)
        shift, theta, outs = model_response(probe, per, log, PLACEMENTS)
    except RuntimeError as err:
        print(f"loop.py: {err}", file=sys.stderr)
    model = outs[0] if outs else None
    print(f"gear0_cycle = {g0}")
    print(f"gear2_cycle = {g2}")
    print(f"step_cycle = {k_step}")
    locked_at = int(np.argmax(lock)) if lock.any() else -1
    # locked: the lock flag rose (before the step, by the harness's construction; after it
    # only in a run that follows gear 2's entry) and held from then to the end, with at
    # least 64 cycles of response after the step
    locked = int(locked_at >= 0 and 0 <= k_step and (locked_at < k_step or not step_on_lock)
                 and lock[locked_at:].all() and n_edges - k_step >= 64)
    print(f"lock_cycle = {locked_at}")
    e = per["e_s"]
    # the locked window: from the lock to the step, or, where the lock rose in the step's
    # response (a run that follows gear 2's entry), from the lock but at least 32 cycles
    # after the step to the end
    lw0, lw1 = (locked_at, k_step) if 0 <= locked_at < k_step else (max(locked_at, k_step + 32), n_edges)
    if locked_at >= 0 and lw1 - lw0 >= 8:
        pre = e[lw0:lw1]
        print(f"pp_locked_ps = {1e12 * (np.nanmax(pre) - np.nanmin(pre)):.2f}")
        print(f"mean_locked_ps = {1e12 * np.nanmean(pre):.2f}")
        # the locked static phase error at the sources, beside the bbpd bench's offset_ps (L4)
        print(f"src_skew_locked_ps = {1e12 * np.nanmean(per['src_s'][lw0:lw1]):.2f}")
    if k_step >= 0:
        d = np.sign(e[k_step:])
        print(f"step_run = {loop_model.longest_run(d[np.isfinite(d)])}")
        try:
            if model is None:
                raise RuntimeError("no model response to compare")
            print(f"model_f0_shift_khz = {shift / 1e3:.1f}")
            print(f"decision_point_ps = {theta * 1e12:.2f}")
            print(f"start_error_ps = {model['e_s'][0] * 1e12:.2f}")
            print(f"step_error_pct = {step_error_pct(per, model['e_s'], 0, COMPARE, theta):.1f}")
            spread, figs = step_error_spread(per, outs, COMPARE, theta)
            print(f"step_error_spread_pct = {spread:.1f}")
            print(f"# step_error_pct over the model's {len(figs)} placements: {min(figs):.1f} to "
                  f"{max(figs):.1f} %", file=sys.stderr)
        except RuntimeError as err:
            print(f"loop.py: {err}", file=sys.stderr)
    # power only from a locked window with the spine running (L5): lock to the end
    if locked:
        t_lock = per["ref_edges"][locked_at] + 2 * T_REF_S
        power_mw = 1e3 * measure.mean_power(t, -wave["i(vdda)"], vdd, t0=t_lock)
        print(f"power_analog_mw = {power_mw:.3f}")
    if logic and not locked:
        logic_power.stop(logic)               # no power figure without a lock
    elif logic:
        res, why = logic_power.join(logic)
        if res:
            print(f"power_logic_mw = {res['power_logic_mw']:.3f}")
            print(f"power_mw = {power_mw + res['power_logic_mw']:.3f}")
        else:
            print(f"loop.py: power_mw not measured: the logic's power failed ({why})", file=sys.stderr)
    print(f"cycles = {n_edges}")
    print(f"sim_points = {len(t)}")
    print(f"locked = {locked}")
    print(f"# wall time {time.time() - t_start:.0f} s, run folder {workdir}", file=sys.stderr)
    if model is not None:
        plot(per, model, 0, theta, workdir / f"lock_{a.corner}.png",
             f"shrewdclock loop bench, {a.corner}, {'behavioural: ' + ','.join(behav) if behav else 'transistors'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
