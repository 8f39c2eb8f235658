"""The DCO's coarse hops: the timing offset (kick) that a code change gives the phase.

One transient of benches/dco_hop.sp: the extracted DCO (the dco cell with its coils,
as benches/dco.sp holds it) runs through a list of (coarse code, fine code) settings
with no restart, the proportional cell parked (TRK = 0, ACQ = 0, UP = 0), 5 ps steps
(50 a cycle). At each change of setting every control line that changes ramps from
the same instant with the loop deck's dac_out edges (t_rise / t_fall of benches/loop.sp:
the logic's outputs driving the bank lines; 100 ps at the time of writing), as the
logic's coarse and fine outputs change on one clk_fb edge.

The fit (hop_offset): the rising zero crossings of OUTP - OUTN, indexed k = 0, 1, ...
with none missing, get one least-squares line t_k = a1 + b1 k over the FIT_CYCLES
cycles before the change and one, t_k = a2 + b2 k, over FIT_CYCLES cycles from
SETTLE_S (5 ns) after it (the coarse switch nodes settle in 2 to 5 ns: at slow a fit
from 2 ns missed 1 ps, docs/notes/dco-hop-settle.md). With
t_h the hop's instant (the lines crossing half the supply) and k_h = (t_h - a1) / b1
the phase at it, the timing offset is

    offset = (a2 + b2 k_h) - t_h

the edges after the hop against those of a DCO whose frequency changed at once at
t_h with its phase continuous (what model/loop.py does). Positive: the edges after the
hop come late (the DCO lost phase, as if it had run slow for a while); negative: early.

The hops of the plan (measure_kicks), both ways, at fine 16 unless said:
    carry_up / carry_down            31 -> 32 / 32 -> 31: the major carry, all six bits flip
    carry_jump_up / carry_jump_down  the same with a real hop's fine jump: (31, 16) ->
                                     (32, 16 - S) and back
    one_bit_up / one_bit_down        40 -> 41 / 41 -> 40: bit 0 alone
    fine_jump_up / fine_jump_down    (40, 16) -> (41, 16 - S) and back
S is the learned step in fine units (the pair's coarse step over the fine unit). On the
way, 31 -> 40 (five bits flip; not a hop the logic makes: a cross-check of the method
against the design review's T1 figure, outside hop_kick). kick_for_hop gives the model
the kick of a hop across any pair from these.

    python3 benches/hops.py --corner typ [--dir RUN] [--step-units S] [--pairs 15,16 39,40]

(by hand: the cell from analog/ unless $SIGNOFF_HEADER and $SIGNOFF_NETLIST name the
extracted one; inside signoff the dco bench calls measure_kicks, and the model bench may,
on its own run folder). --pairs adds further one-bit-or-carry hops (up and back, fine 16)
after the plan, for a look at how the kick grows with the bits that flip.
"""
import argparse
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402
from measure import crossings  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECK = Path(__file__).with_name("dco_hop.sp")
LOOP_DECK = Path(__file__).with_name("loop.sp")   # where the logic's output edges are set
STEP_PS = 5.0             # 50 steps a cycle at 4 GHz
SETTLE_S = 5.0e-9         # after a hop, before its after-line's first crossing
FIT_CYCLES = 24           # cycles in each fitted line
START_CYCLES = 600        # the first setting waits for the start-up, the coarse bank's VB
                          # the longest (~30 ns time constant; as benches/dco.py)
T_NOM_S = 250e-12         # nominal period: sizes the start-up wait
T_SLOW_S = 1 / 3.3e9      # longest period expected (below code 0 at every corner): sizes
                          # each setting's hold so its fit window ends before the next hop
FINE_BASE = 16
CARRY = (31, 32)
ONE_BIT = (40, 41)
KINDS = ("carry_up", "carry_down", "carry_jump_up", "carry_jump_down", "one_bit_up", "one_bit_down",
         "fine_jump_up", "fine_jump_down")
BITS_C = [f"C{k}" for k in range(5, -1, -1)]
BITS_F = [f"F{k}" for k in range(31, -1, -1)]
CONTROLS = ["EN"] + BITS_C + BITS_F + ["UP", "ACQ", "TRK"]


def bridge_edges(path=LOOP_DECK):
    """(t_rise_s, t_fall_s) of the loop deck's dac_out model: the edges with which the
    logic's outputs drive the DCO's code lines there."""
    text = Path(path).read_text()
    m = re.search(r"^\.model\s+dac_out\s+dac_bridge\b(.*(?:\n\+.*)*)", text, re.M | re.I)
    if not m:
        raise RuntimeError(f"hops: no '.model dac_out dac_bridge' in {path}")
    kv = {k.lower(): (v, u) for k, v, u in
          re.findall(r"\b(t_rise|t_fall)\s*=\s*([\d.]+(?:e-?\d+)?)([pn]?)", m.group(1), re.I)}
    scale = {"p": 1e-12, "n": 1e-9, "": 1.0}
    try:
        return tuple(float(kv[k][0]) * scale[kv[k][1].lower()] for k in ("t_rise", "t_fall"))
    except KeyError as err:
        raise RuntimeError(f"hops: dac_out in {path} gives no {err.args[0]}") from None


def levels(code, fine):
    """Logic levels (0/1) of every control line: the coarse code, the fine thermometer
    (F[k] = 1 for k < fine), the proportional cell parked."""
    lv = {"EN": 1, "UP": 0, "ACQ": 0, "TRK": 0}
    for k in range(6):
        lv[f"C{k}"] = (code >> k) & 1
    for k in range(32):
        lv[f"F{k}"] = 1 if k < fine else 0
    return lv


def schedule(settings, edges_s, settle_s=SETTLE_S, fit_cycles=FIT_CYCLES):
    """settings: list of (code, fine). Returns each setting's start (the instant its
    lines start to move; 0 for the first), each hop's instant t_h (lines at half the
    supply) and the stop time [s]."""
    t_rise, t_fall = edges_s
    hold_first = START_CYCLES * T_NOM_S + (fit_cycles + 2) * T_SLOW_S
    hold = max(t_rise, t_fall) + settle_s + (fit_cycles + 2) * T_SLOW_S
    t0 = [0.0]
    for _ in settings[1:]:
        t0.append(t0[-1] + (hold_first if len(t0) == 1 else hold))
    t_stop = t0[-1] + (hold if len(settings) > 1 else hold_first)
    # the instant of a hop: where a rising and a falling line cross half the supply
    # (the same instant when t_rise = t_fall)
    t_hop = [t + (t_rise + t_fall) / 4 for t in t0[1:]]
    return t0, t_hop, t_stop


def pwl(name, settings, t0, edges_s):
    """One PWL source a control line: each change ramps from the setting's start."""
    t_rise, t_fall = edges_s
    pts, prev = [], None
    for (code, fine), t in zip(settings, t0):
        lvl = levels(code, fine)[name]
        if prev is None:
            pts.append((0.0, lvl))
        elif lvl != prev:
            pts.append((t, prev))
            pts.append((t + (t_rise if lvl > prev else t_fall), lvl))
        prev = lvl
    body = " ".join(f"{t:.6e} {{{v}*vdd}}" for t, v in pts)
    return f"V{name} {name.lower()} 0 PWL({body})"


def hop_offset(tc, t_hop, t_settled, t_next=None, fit_cycles=FIT_CYCLES, t_edge=None):
    """Timing offset of one hop from the rising zero crossings tc [s] (in order, none
    missing): the line over the fit_cycles cycles that end before t_edge (the lines'
    first move; t_hop when not given) and the line over fit_cycles cycles from
    t_settled, with the crossings' own index k as abscissa:

        t_k = a1 + b1 k (before),  t_k = a2 + b2 k (after),
        k_h = (t_hop - a1) / b1,   offset = a2 + b2 k_h - t_hop

    Raises when a window lacks crossings, the after window passes t_next (the next
    hop), or a period between the windows is off the others by more than 20 % (a
    crossing missed or doubled would move the index by one whole period).
    Returns dict(offset_s, f_before_hz, f_after_hz, resid_before_s, resid_after_s)."""
    tc = np.asarray(tc, dtype=float)
    t_edge = t_hop if t_edge is None else t_edge
    kb1 = int(np.searchsorted(tc, t_edge))          # first crossing at or after the edge
    kb0 = kb1 - (fit_cycles + 1)
    ka0 = int(np.searchsorted(tc, t_settled))
    ka1 = ka0 + fit_cycles + 1
    if kb0 < 0:
        raise RuntimeError(f"hops: fewer than {fit_cycles + 1} crossings before the hop at {t_hop * 1e9:.3f} ns")
    if ka1 > len(tc) or (t_next is not None and tc[ka1 - 1] >= t_next):
        raise RuntimeError(f"hops: fewer than {fit_cycles + 1} crossings after the hop at {t_hop * 1e9:.3f} ns "
                           "before the next one")
    per = np.diff(tc[kb0:ka1])
    med = np.median(per)
    if np.any(np.abs(per / med - 1) > 0.2):
        raise RuntimeError(f"hops: a period around the hop at {t_hop * 1e9:.3f} ns is off the median "
                           f"{med * 1e12:.1f} ps by more than 20 % (crossing missed or doubled)")
    kr = kb1                                         # local origin of the index: precision
    kb, ka = np.arange(kb0, kb1) - kr, np.arange(ka0, ka1) - kr
    b1, a1 = np.polyfit(kb, tc[kb0:kb1], 1)
    b2, a2 = np.polyfit(ka, tc[ka0:ka1], 1)
    k_h = (t_hop - a1) / b1
    return dict(offset_s=float(a2 + b2 * k_h - t_hop), f_before_hz=1 / b1, f_after_hz=1 / b2,
                resid_before_s=float(np.std(tc[kb0:kb1] - (a1 + b1 * kb))),
                resid_after_s=float(np.std(tc[ka0:ka1] - (a2 + b2 * ka))))


def run_hops(workdir, corner, settings, name="hops", step_ps=STEP_PS, settle_s=SETTLE_S,
             fit_cycles=FIT_CYCLES, extra_settle_s=()):
    """One transient of benches/dco_hop.sp through settings [(code, fine), ...] in
    workdir/name; every change of setting is a hop. Returns (hops, coil_l_scale): per hop
    dict(frm, to, t_hop_s, offset_s, f_before_hz, f_after_hz, resid_*) and, for each
    value in extra_settle_s, offset_s_at[value] fitted with that settling instead (a
    look at the settling's tail; the hold then grows to fit it)."""
    edges = bridge_edges()
    settle_max = max((settle_s, *extra_settle_s))
    t0, t_hop, t_stop = schedule(settings, edges, settle_max, fit_cycles)
    files = {
        "cells.sp": spice.header_and_cells(corner, ["dco"]),
        "hop_params.sp": f"* dco hop bench: {name}, the time step\n.param step_ps={step_ps}\n",
        "hop_controls.sp": f"* dco hop bench: {name}, the control lines through "
                           + ", ".join(f"({c}, {f})" for c, f in settings) + "\n"
                           + "\n".join(pwl(n, settings, t0, edges) for n in CONTROLS) + "\n",
        "hop_run.ctl": (f"* dco hop bench: {name}, the transient\n"
                        f'set tstep="{step_ps}p"\nset tstop="{t_stop:.6e}"\nset tmax="{step_ps}p"\n'),
    }
    run_dir = Path(workdir) / name
    out = spice.run_bench(DECK, run_dir, files, name)
    scale = spice.figures(out).get("coil_l_scale_used")
    if scale is None:
        raise RuntimeError(f"hops: {name} did not echo its coil_l_scale")
    d = np.loadtxt(run_dir / "wave.txt")
    tc = crossings(d[:, 0], d[:, 1] - d[:, 3], 0.0)
    edge = max(edges)
    hops = []
    for i, th in enumerate(t_hop):
        t_next = t0[i + 2] if i + 2 < len(t0) else t_stop
        if i > 0 and tc[int(np.searchsorted(tc, t0[i + 1])) - (fit_cycles + 1)] < t0[i] + edge + settle_max:
            raise RuntimeError(f"hops: the window before the hop at {th * 1e9:.3f} ns starts inside the "
                               "last hop's settling")
        r = hop_offset(tc, th, t0[i + 1] + edge + settle_s, t_next, fit_cycles, t_edge=t0[i + 1])
        r["offset_s_at"] = {s: hop_offset(tc, th, t0[i + 1] + edge + s, t_next, fit_cycles,
                                          t_edge=t0[i + 1])["offset_s"] for s in extra_settle_s}
        hops.append(dict(frm=settings[i], to=settings[i + 1], t_hop_s=th, **r))
    return hops, scale


def plan(step_units, carry_step_units=None, carry=CARRY, one_bit=ONE_BIT, fine=FINE_BASE, pairs=()):
    """The settings of measure_kicks and the kind of each hop, S = step_units at the
    one-bit pair and carry_step_units (None: the same) at the carry pair, in whole fine
    lines. pairs: further (c, c + 1) pairs hopped up and back at fine 16 after the plan."""
    s = int(round(step_units))
    sc = s if carry_step_units is None else int(round(carry_step_units))
    for x in (s, sc):
        if not 0 <= fine - x <= 32:
            raise ValueError(f"hops: fine {fine} - S {x} is off the fine bank")
    lo, hi = carry
    a, b = one_bit
    settings = [(lo, fine), (hi, fine), (lo, fine), (hi, fine - sc), (lo, fine),
                (a, fine), (b, fine), (a, fine), (b, fine - s), (a, fine)]
    kinds = ["carry_up", "carry_down", "carry_jump_up", "carry_jump_down", f"span_{lo}_{a}",
             "one_bit_up", "one_bit_down", "fine_jump_up", "fine_jump_down"]
    for p, q in pairs:
        settings += [(p, fine), (q, fine), (p, fine)]
        kinds += [f"span_{settings[-4][0]}_{p}", f"pair_{p}_{q}_up", f"pair_{p}_{q}_down"]
    return settings, kinds


def measure_kicks(workdir, corner, step_units, carry_step_units=None, name="hops", pairs=(), settle_s=SETTLE_S,
                  extra_settle_s=()):
    """The kicks of the coarse hops on this corner's DCO, measured by one transient of
    benches/dco_hop.sp (about 150 ns of the DCO at 5 ps steps, about 1 minute; one ngspice
    process, one thread) in workdir/name.

    workdir           the caller's own run folder (the model bench its own: benches share
                      no results)
    corner            the corner's name (inside signoff the header and the cell come from
                      $SIGNOFF_HEADER / $SIGNOFF_NETLIST whatever it says)
    step_units        S at the one-bit pair (40, 41): the fine bank's jump of a real hop
                      there, in fine units (the pair's coarse step over the fine unit, the
                      step the logic learns); rounded to whole fine lines
    carry_step_units  the same at the carry pair (31, 32); None: step_units
    Returns dict:
      kicks_s           {kind: offset [s]} for every kind of KINDS: carry_up, carry_down
                        (31 <-> 32, fine 16), carry_jump_up, carry_jump_down (the same with
                        the fine jump: (31, 16) -> (32, 16 - S) and back), one_bit_up,
                        one_bit_down (40 <-> 41, fine 16), fine_jump_up, fine_jump_down
                        ((40, 16) -> (41, 16 - S) and back); positive: the edges after the
                        hop come late (hop_offset)
      hops              every hop of the transient: dict(kind, frm, to, offset_s,
                        f_before_hz, f_after_hz, resid_before_s, resid_after_s); the
                        cross-check 31 -> 40 is kind 'span_31_40'
      step_units, carry_step_units   the whole fine lines the fine jumps moved
      coil_l_scale, wall_s
    Raises RuntimeError when the simulation or a fit fails."""
    t_start = time.time()
    settings, kinds = plan(step_units, carry_step_units, pairs=pairs)
    hops, scale = run_hops(workdir, corner, settings, name, settle_s=settle_s, extra_settle_s=extra_settle_s)
    for h, k in zip(hops, kinds):
        h["kind"] = k
    kicks = {h["kind"]: h["offset_s"] for h in hops if h["kind"] in KINDS}
    sc = step_units if carry_step_units is None else carry_step_units
    return dict(kicks_s=kicks, hops=hops, step_units=int(round(step_units)), carry_step_units=int(round(sc)),
                coil_l_scale=scale, wall_s=time.time() - t_start)


def bit_weights(code_from, code_to):
    """(W_out, W_in): the summed weights 2^b of the coarse bits that rise (their units
    switch out of the tank: frequency up) and of those that fall (units switch in)."""
    up = code_to & ~code_from & 0x3F
    down = code_from & ~code_to & 0x3F
    return up, down


def kick_for_hop(kicks, pair, direction, step_units=None):
    """The timing offset [s] to add to the phase at a hop in the model: the hop across
    pair (c, c + 1), direction +1 (c -> c + 1, the fine code moving by -S) or -1
    (c + 1 -> c, fine +S), on the DCO whose kicks `kicks` holds (what measure_kicks
    returned at the model's own corner). Positive: the edges after the hop come late,
    so the model adds it to the feedback edges' time from the hop on (e_k of
    model/loop.py grows by it once).

    The rule, from the measured hops (docs/notes/dco-hop-kick.md): each coarse bit that
    flips kicks by its weight times the kick of one unit switching that way, the bits'
    kicks add, and the fine bank's jump adds its part, in proportion to the lines it moves:

        kick = W_out k_out + W_in k_in + (k_fj - k_1) S_hop / S_meas
        W_out, W_in = bit_weights(c_from, c_to)     summed 2^b of the bits rising, falling
        k_out, k_in = one_bit_up, one_bit_down      one unit out, one unit in (40 <-> 41)
        k_fj - k_1  = fine_jump_<dir> - one_bit_<dir>, S_meas = kicks['step_units']

    Across the measured carry pair (31, 32) itself the measured kicks are taken instead:
    carry_<dir> + (carry_jump_<dir> - carry_<dir>) S_hop / S_meas, S_meas =
    kicks['carry_step_units'] (all six bits flip there and the bits' sum misses by up to
    5 ps). So a carry's kick grows with the weights of the bits that flip, and the
    direction of each; it is not the count of bits alone.

    The time between a hop's fine and coarse changes (issue 13 item 2): both change on
    the same clk_fb edge, but the fine varactors follow their lines at once and the coarse
    units later (the fine change lands ~100 to 160 ps before the coarse one on the
    schematic, docs/notes/dco-coarse-hop-kick.md, "Fine bank"). The model carries that
    time through the measured fine-jump hops: the term (k_fj - k_1) is the jump's kick,
    the delay included, at the DCO and corner the kicks were measured on.

    kicks       the dict of measure_kicks (its kicks_s, step_units, carry_step_units)
    pair        c, the lower code of the pair, 0..62
    direction   +1 up, -1 down
    step_units  S_hop, the fine units the hop moves the integrator by (the logic's
                HOP_STEP or the learned step); None: the measured hop's own S
    Returns the kick in seconds."""
    if not 0 <= pair <= 62 or direction not in (1, -1):
        raise ValueError(f"hops: no hop across ({pair}, {pair + 1}) direction {direction}")
    k = kicks["kicks_s"]
    way = "up" if direction > 0 else "down"
    if (pair, pair + 1) == CARRY:
        s_meas = kicks["carry_step_units"]
        coarse, fine = k[f"carry_{way}"], k[f"carry_jump_{way}"] - k[f"carry_{way}"]
    else:
        c_from, c_to = (pair, pair + 1) if direction > 0 else (pair + 1, pair)
        w_out, w_in = bit_weights(c_from, c_to)
        s_meas = kicks["step_units"]
        coarse = w_out * k["one_bit_up"] + w_in * k["one_bit_down"]
        fine = k[f"fine_jump_{way}"] - k[f"one_bit_{way}"]
    s_hop = s_meas if step_units is None else step_units
    return coarse + (fine * s_hop / s_meas if s_meas else 0.0)


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "typ"))
    ap.add_argument("--dir", default=None)
    ap.add_argument("--step-units", type=float, default=12.0)
    ap.add_argument("--pairs", nargs="*", default=[], help="further pairs LO,HI hopped up and back")
    ap.add_argument("--settle-ns", type=float, default=SETTLE_S * 1e9)
    ap.add_argument("--extra-settle-ns", nargs="*", type=float, default=[])
    a = ap.parse_args()
    workdir = Path(a.dir or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "runs" / f"hops_{a.corner}")
    pairs = [tuple(int(x) for x in p.split(",")) for p in a.pairs]
    try:
        r = measure_kicks(workdir, a.corner, a.step_units, pairs=pairs, settle_s=a.settle_ns * 1e-9,
                          extra_settle_s=[x * 1e-9 for x in a.extra_settle_ns])
    except (RuntimeError, ValueError) as err:
        print(f"hops: {err}", file=sys.stderr)
        return 1
    for h in r["hops"]:
        extra = " ".join(f"@{s * 1e9:g}ns {v * 1e12:+.2f}" for s, v in h["offset_s_at"].items())
        print(f"# {h['kind']:16s} {h['frm']} -> {h['to']}: {h['offset_s'] * 1e12:+7.2f} ps  "
              f"f {h['f_before_hz'] / 1e9:.5f} -> {h['f_after_hz'] / 1e9:.5f} GHz  "
              f"resid {h['resid_before_s'] * 1e15:.0f}/{h['resid_after_s'] * 1e15:.0f} fs  {extra}")
    print(f"coil_l_scale = {r['coil_l_scale']:.4f}")
    print(f"wall_s = {r['wall_s']:.0f}")
    print(f"# run folder: {workdir}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
