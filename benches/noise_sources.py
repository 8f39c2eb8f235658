"""The loop's white timing-noise sources, measured through the transistor netlists:
the detector's (with the reference's replica path) and the divider chain's, each as a
timing-noise PSD referred to the detector's input. Used by bench `model` (benches/model.py)
for model/noise.py's integrated jitter; runs by hand too:

    python3 benches/noise_sources.py --corner typ [--dir build/runs/NAME]

Method (the kit's noise through ngspice's .noise; known-here: "trnoise can't be seeded",
".noise at the cycle's bias points gives the sources"):
 1. one transient of the path (its real cells, ideal noiseless drivers) writes every node;
 2. for each edge that times the feedback or the reference edge at the detector, at the
    instant t_x the edge crosses its level: a .noise deck of the same circuit frozen there.
    The stimuli become DC sources at their values at t_x; every other node (internal
    nodes of the cells included) is held at its value at t_x through a 1 MH inductor from
    a DC source: the bias point is the transient's, and every node is free at the noise
    analysis' frequencies (1 MHz and up; the holds resonate near 1 kHz). The edge's own
    driving node is held by a plain DC source instead (AC ground): its noise is counted at
    its own edge, not twice;
 3. the node's noise voltage at the edge, sigma_v, over the slope of the edge there:
        sigma_t = sigma_v / |dv/dt|
    - a switched node (driven from one rail to the other: inverters, TSPC stages, the
      retiming latch, the replica path) gathers its devices' noise only while it moves,
      from leaving its rail to the crossing, t_w (the edge's 10 % to 50 % of its swing):
        sigma_v^2 = integral S_v(f) |1 - exp(-j 2 pi f t_w)|^2 df
                  = integral S_v(f) 4 sin^2(pi f t_w) df
      (for a current noise S_i on a capacitance C that is S_i t_w / (2 C^2));
    - a linear node (the CML divide-by-2's differential output, c2c's AC-coupled input)
      carries its noise all the time: sigma_v^2 = integral S_v(f) df;
    - the detector's decision: its input-referred noise at the REF pin (ngspice's
      inoise, the output being XP - XN), averaged over the sense amplifier's integration
      time t_int (FB pin at a quarter of the supply, the pair starting to conduct, to
      the first of XP, XN a third of the supply below VDD, the PMOS latch taking over):
        sigma_v^2 = integral S_in(f) sinc^2(f t_int) df
 4. a source's sigma_t^2 is the sum over its edges (independent devices); it acts once a
    reference cycle, so its PSD, one-sided over 0 .. f_ref/2, is white:
        S_t = 2 sigma_t^2 T_ref      [s^2/Hz]

Edges:
  divider  div2_ms's output (linear, differential; driven by an ideal 4.0 GHz sine of
           0.4 V peak a side, as benches/divider.py's real front), c2c's input node AN
           (linear: its bias resistor and coupling), c2c's five inverters XN, Y2, Y3, Y4,
           OUT (ck2g copy; its AC-coupled nodes BN and BO are the next inverter's input,
           held: their bias resistors' kT/C, ~0.3 mV on ~60 fF, ~0.01 ps, is left out),
           TSPC stage 1's Y and Q, stage 2's Q falling, the retiming latch's Q
           (clk_fb) rising. Stages 3 and 4 are retimed away: clk_fb's edge follows stage
           2's falling edge (analog/divchain.sp).
  detector the sense amplifier's decision at near balance (both pins ~mid-rail), and the
           reference's replica path (refbuf): its M5 copy's gate CKR (the 2-stack's
           output) and the REF pin's rising edge, in benches/bbpd.sp's deck (bbpd,
           retime, refbuf with their loads).
Not included: flicker noise of these edges at in-band offsets (the PSDs are white; a
stage's slow noise below 1 MHz is outside the sweep), the spine path (not in the loop),
the logic's clock buffer, supply and substrate noise.

Figures printed (name = number): div_sigma_fs, div_psd_s2_hz, pd_sigma_fs, pd_psd_s2_hz,
per edge `#` lines. Exits non-zero when a simulation or a measure fails.
"""
import argparse
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
import measure  # noqa: E402
import spice  # noqa: E402

trapezoid = getattr(np, "trapezoid", None) or np.trapz

T_REF_S = 8e-9
L_HOLD_H = 1e6             # the holds: 1 MH against ~20 fF resonates at ~1 kHz
F_START_HZ, F_STOP_HZ, PTS_DEC = 1e6, 200e9, 20  # the .noise sweep: from 1 MHz (the holds are open)
                           # to 200 GHz, past what a 20 to 60 ps edge gathers (1 / t_w); above
                           # ~100 GHz the spectra keep a slow tail of the models' internal nodes
                           # (to 1 THz the divider chain gave 232 fs a cycle against 217 at typ)
TMAX_PS = 2.0              # transients' maximum step: ~15 points over a 30 ps edge

# ---- the divider chain ------------------------------------------------------------
DIV_CELLS = ["div2_ms", "c2c", "tspc_div2", "retime"]
F_DCO_HZ = 4.0e9
DIV_LOAD_FF = 15.0         # clk_fb: the detector's pin and the logic's clock buffer (benches/divider.py)
DIV_TSTART_NS, DIV_TSTOP_NS = 18.0, 30.0
DIV_RELEASE_NS = 3.0       # RPH held from t = 0 (the chain's defined start), released here
LINEAR_SLACK_S = 100e-12  # see div_edges_from
AN_MEAN_S = 2e-9          # four periods of the 2 GHz clock: the span of AN's mean (div_edges_from)
DIV_SOURCES = ("vdd", "inp", "inn", "rph")
DIV_TIED = ("xdut.vddt", "xdut.vdds", "xdut.vddr")   # divchain's 0 V sense points: at VDD

DIV_DECK = """noise sources: divider chain
* ---- OPTIONS
.option method=trap rshunt=1e12
*   rshunt as benches/divider.py (the TSPC stages' dynamic nodes)
.include {divchain}
* ---- SUPPLIES AND STIMULUS (ideal, noiseless)
VDD vdd 0 {{vdd}}
@STIMULUS@
IB vdd vbn 20u
XMB vbn vbn 0 0 sg13_lv_nmos w=2u l=1u
*   IB, XMB: stand-in for bias_cgm's VBN (its diode at 20 uA, benches/divider.py); its
*   start: the transient's .ic at the stand-in's own design point (below), each .noise
*   deck holds it at the transient's value with every node
* ---- DUT: div2_ms, the ck2g copy of c2c, the chain and its retiming latch
XDIV vdd 0 inp inn d2p d2n vbn div2_ms
CD2P d2p 0 20f
CD2N d2n 0 20f
*   the spine c2c's inputs on div2_ms (benches/divider.py)
XC2C vdd 0 d2p d2n ck2g c2c drive=0.5
XDUT vdd 0 ck2g rph clkfb divchain
CL clkfb 0 {load}f
@EXTRA@
.end
"""


def div_stimulus(mode, vals=None):
    """The ideal sources: 'tran' (the DCO's sine, RPH's release), or DC at `vals`."""
    if mode == "tran":
        return "\n".join([
            f"VINP inp 0 sin(0.6 0.4 {F_DCO_HZ:g} 0 0 0)",
            f"VINN inn 0 sin(0.6 0.4 {F_DCO_HZ:g} 0 0 180)",
            "*   ideal differential DCO, 0.4 V peak a side (benches/divider.py's real front)",
            f"VRPH rph 0 pwl(0 {{vdd}} {DIV_RELEASE_NS}n {{vdd}} {DIV_RELEASE_NS + 0.05}n 0)",
            "*   RPH held from t = 0, then released: the chain's defined start"])
    return "\n".join(f"V{n.upper()} {n} 0 DC {vals[n]:.9g}" for n in ("inp", "inn", "rph"))


# ----------------------------------------------------------------------------------
# The frozen bias point and its .noise
# ----------------------------------------------------------------------------------

def node_waves(wave):
    """The transient's node voltages by node name ({node: array}); branch currents and
    device-internal names (ngspice's `#` nodes of the compiled models) are left out."""
    out = {}
    for name, v in wave.items():
        low = name.lower()
        if low == "time" or "#" in low or low.startswith("i(") or "branch" in low:
            continue
        out[low[2:-1] if low.startswith("v(") and low.endswith(")") else low] = v
    return out


def node_values(wave, t_x):
    """Every node voltage of the transient at t_x (linear interpolation): {node: V}."""
    return {n: float(np.interp(t_x, wave["time"], v)) for n, v in node_waves(wave).items()}


def noise_deck(body, vals, skip, grounds, out_expr, name, in_src="VDD", in_node=None):
    """The circuit `body` (its last line `.end`, the stimuli already DC) frozen at `vals`:
    every node not in `skip` or `grounds` held through L_HOLD_H from a DC source; the
    nodes in `grounds` held by a plain DC source (AC ground). Then .noise of `out_expr`
    written to NAME.txt, against the source `in_src` of the body, or, with `in_node`
    (one of `grounds`), against that node's source (ngspice's inoise is then the noise
    referred to that node)."""
    lines = ["* ---- BIAS POINT: the transient's node voltages at the edge"]
    k = 0
    for node, v in sorted(vals.items()):
        if node in ("0", "gnd") or node in skip:
            continue
        k += 1
        if node == in_node:
            lines.append(f"VIN {node} 0 DC {v:.9g} AC 1")
        elif node in grounds:
            lines.append(f"VG{k} {node} 0 DC {v:.9g}")
        else:
            lines += [f"LH{k} {node} hold{k} {L_HOLD_H:g}", f"VH{k} hold{k} 0 DC {v:.9g}"]
    missing = [g for g in grounds if g not in vals]
    if missing:
        raise RuntimeError(f"{name}: nodes to ground not in the transient: {missing}")
    if in_node is None:
        # the input source carries AC 1 (.noise's transfer; the output noise does not depend on it)
        src = re.compile(rf"^({re.escape(in_src)}\s.*)$", re.M | re.I)
        if not src.search(body):
            raise RuntimeError(f"{name}: no source {in_src} in the deck")
        body = src.sub(lambda m: m.group(1) + " AC 1", body, count=1)
    lines += [".control",
              f"noise {out_expr} {'VIN' if in_node else in_src} dec {PTS_DEC} {F_START_HZ:g} {F_STOP_HZ:g}",
              "setplot noise1", "set wr_singlescale", "set wr_vecnames",
              f"wrdata {name}.txt onoise_spectrum inoise_spectrum", ".endc"]
    return body.replace("\n.end\n", "\n" + "\n".join(lines) + "\n.end\n")


def read_spectrum(path):
    """wrdata's columns: frequency, onoise_spectrum, inoise_spectrum (V/sqrt(Hz)).
    Returns f, S_out, S_in as PSDs (V^2/Hz)."""
    d = np.loadtxt(path, skiprows=1)
    return d[:, 0], d[:, 1] ** 2, d[:, 2] ** 2


def sigma_switched(f, s_v, t_w):
    """Noise gathered by a switched node over t_w: integral S_v 4 sin^2(pi f t_w) df."""
    return float(np.sqrt(trapezoid(s_v * 4.0 * np.sin(np.pi * f * t_w) ** 2, f)))


def sigma_linear(f, s_v):
    """A linear node's noise: integral S_v df."""
    return float(np.sqrt(trapezoid(s_v, f)))


def sigma_averaged(f, s_in, t_int):
    """Noise averaged over t_int: integral S_in sinc^2(f t_int) df."""
    return float(np.sqrt(trapezoid(s_in * np.sinc(f * t_int) ** 2, f)))


def edge_at(t, v, level, rising, before):
    """The last crossing of `level` (rising or falling) before time `before`, with the
    slope there (the two samples that straddle it)."""
    x = np.asarray(v, float) - level
    k = np.nonzero((x[:-1] < 0) & (x[1:] >= 0) if rising else (x[:-1] > 0) & (x[1:] <= 0))[0]
    tx = t[k] - x[k] * (t[k + 1] - t[k]) / (x[k + 1] - x[k])
    keep = tx < before
    if not keep.any():
        raise RuntimeError(f"no {'rising' if rising else 'falling'} crossing of {level:.3f} V "
                           f"before {before * 1e9:.3f} ns")
    i = int(np.nonzero(keep)[0][-1])
    j = k[i]
    return float(tx[i]), float((v[j + 1] - v[j]) / (t[j + 1] - t[j]))


def rise_window(t, v, t_x, rising, lo, hi):
    """t_w: from the edge's 10 % of its swing (lo..hi, from its starting rail) to t_x."""
    level = lo + 0.1 * (hi - lo) if rising else hi - 0.1 * (hi - lo)
    t10, _ = edge_at(t, v, level, rising, t_x)
    return t_x - t10


# ----------------------------------------------------------------------------------
# The divider chain
# ----------------------------------------------------------------------------------

# The causal chain of clk_fb's rising edge, last to first: (name, node or (p, n), rising,
# kind, nodes held as AC ground: the edge's driver). kind: switched / linear; a linear
# node's level is its own threshold node (or 0 for the differential).
DIV_EDGES = [
    ("retime_q", "clkfb", True, "switched", ["xdut.q2"]),
    ("tspc2_q", "xdut.q2", False, "switched", ["xdut.q1"]),
    ("tspc1_q", "xdut.q1", True, "switched", ["xdut.x1.y"]),
    ("tspc1_y", "xdut.x1.y", False, "switched", ["ck2g"]),
    ("c2c_out", "ck2g", True, "switched", ["xc2c.bo"]),
    ("c2c_y4", "xc2c.y4", False, "switched", ["xc2c.y3"]),
    ("c2c_y3", "xc2c.y3", True, "switched", ["xc2c.bn"]),
    ("c2c_y2", "xc2c.y2", False, "switched", ["xc2c.xn"]),
    ("c2c_xn", "xc2c.xn", True, "switched", ["xc2c.an"]),
    ("c2c_an", "xc2c.an", False, "linear", ["d2p", "d2n"]),
    ("div2_out", ("d2p", "d2n"), True, "linear", []),
]


def div_edges_from(wave, vdd):
    """Trace clk_fb's last rising edge back through DIV_EDGES: each edge's crossing time,
    slope and switching window."""
    t = wave["time"]
    vals = node_waves(wave)

    def sig(node):
        if isinstance(node, tuple):
            return vals[node[0]] - vals[node[1]]
        return vals[node]

    before = t[-1]
    out = []
    for name, node, rising, kind, grounds in DIV_EDGES:
        v = sig(node)
        if kind == "switched":
            level = 0.5 * vdd
        elif isinstance(node, tuple):
            level = 0.0
        else:
            # c2c's self-biased input: AN's mean over the last AN_MEAN_S before the edge
            # is its inverter's own threshold (no DC current in the bias resistor)
            win = (t > before - AN_MEAN_S) & (t <= before)
            level = float(np.mean(vals["xc2c.an"][win]))
        # a linear node may cross its level a little after the edge it drives starts
        # (c2c's threshold lies off AN's mid-swing): look LINEAR_SLACK past it
        t_x, slope = edge_at(t, v, level, rising, before + (LINEAR_SLACK_S if kind == "linear" else 0.0))
        t_w = None
        if kind == "switched":
            t_w = rise_window(t, v, t_x, rising, float(v.min()), float(v.max()))
        out.append(dict(name=name, node=node, rising=rising, kind=kind, grounds=grounds,
                        t_x=t_x, slope=slope, t_w=t_w, level=level))
        before = t_x
    return out


def expr_of(node):
    return f"v({node[0]},{node[1]})" if isinstance(node, tuple) else f"v({node})"


def divider_noise(workdir, corner):
    """The divider chain's timing noise at clk_fb's rising edge. Returns dict(sigma_s,
    psd_s2_hz, edges=[...])."""
    workdir = Path(workdir)
    vdd = spice.corner_vdd(corner)
    base = DIV_DECK.format(divchain=ROOT / "analog" / "divchain.sp", load=DIV_LOAD_FF)

    def deck(stim, extra):
        return base.replace("@STIMULUS@", stim).replace("@EXTRA@", extra)

    # the bias line's start: the stand-in's own design point at this corner, measured
    # alone (benches/divider.py bias_start_v; a .nodeset stopped this deck's operating
    # point: docs/notes/bench-bias-start.md)
    vbn = divider_bench().bias_start_v(workdir / "bias_start", corner)
    ctl = "\n".join([f".ic v(d2p)={{vdd-0.1}} v(d2n)={{vdd-0.4}} v(vbn)={vbn:.6f}",
                     "*   div2_ms's start off its balance, the bias line at its design point",
                     "*   (benches/divider.py)",
                     ".control", f"tran {TMAX_PS}p {DIV_TSTOP_NS}n {DIV_TSTART_NS}n {TMAX_PS}p",
                     "set filetype=binary", "write div_tran.raw", ".endc"])
    spice.run(deck(div_stimulus("tran"), ctl), workdir, corner, DIV_CELLS, name="div_tran")
    wave = measure.read_raw(workdir / "div_tran.raw")
    edges = div_edges_from(wave, vdd)
    total = 0.0
    for e in edges:
        vals = node_values(wave, e["t_x"])
        body = deck(div_stimulus("dc", vals), "")
        nd = noise_deck(body, vals, set(DIV_SOURCES) | set(DIV_TIED), set(e["grounds"]),
                        expr_of(e["node"]), f"div_{e['name']}")
        spice.run(nd, workdir, corner, DIV_CELLS, name=f"div_{e['name']}")
        f, s_out, _ = read_spectrum(workdir / f"div_{e['name']}.txt")
        e["sigma_v"] = sigma_switched(f, s_out, e["t_w"]) if e["kind"] == "switched" else sigma_linear(f, s_out)
        e["sigma_s"] = e["sigma_v"] / abs(e["slope"])
        total += e["sigma_s"] ** 2
    sigma = float(np.sqrt(total))
    return dict(sigma_s=sigma, psd_s2_hz=2 * sigma ** 2 * T_REF_S, edges=edges)


# ----------------------------------------------------------------------------------
# The detector and the reference's replica path (benches/bbpd.sp's deck)
# ----------------------------------------------------------------------------------

PD_CELLS = ["bbpd", "retime", "refbuf", "tspc_div2"]   # files of analog/ (by hand)
# supplies and stimuli, and the divider chain's supply behind its 0 V sense sources
PD_SOURCES = ("vdd", "vrb", "vch", "vdrv", "srcck", "refin", "xchain.vddt", "xchain.vdds", "xchain.vddr")
PD_PINS = ("refp", "fbp")        # the detector's pins, behind 0 V sources from ref and fb


def divider_bench():
    """benches/divider.py, for its bias stand-in's start (bias_start_v): used as it is."""
    import importlib.util
    spec = importlib.util.spec_from_file_location("divider_bench", HERE / "divider.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def bbpd_bench():
    """benches/bbpd.py, for its deck (template, stimulus, cycle times): used as it is."""
    import importlib.util
    spec = importlib.util.spec_from_file_location("bbpd_bench", HERE / "bbpd.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def pd_dc_body(bb, vals):
    """benches/bbpd.sp with its stimuli as DC sources at `vals`, no .ic, no control."""
    text = bb.TEMPLATE.read_text()
    stim = "\n".join(f"V{n.upper()} {n} 0 DC {vals[n]:.9g}" for n in ("srcck", "refin"))
    text = text.replace("@STIMULUS@", stim)
    text = re.sub(r"^\.ic .*\n(\+.*\n)*", "", text, flags=re.M)
    text = re.sub(r"^\.control\n.*?^\.endc\n", "", text, flags=re.M | re.S)
    return text


def detector_noise(workdir, corner):
    """The detector's decision noise and the replica path's edges at a near-balanced
    cycle. Returns dict(sigma_s, psd_s2_hz, edges=[...], pin_skew_ps)."""
    workdir = Path(workdir)
    vdd = spice.corner_vdd(corner)
    bb = bbpd_bench()
    # the chain's delay (srcck to CK) in the second cycle, so that the test cycle there is
    # balanced at the sources
    fig = spice.figures(spice.run(bb.deck([bb.PRESET_PS, bb.PRESET_PS], bb.ck_measures(vdd, 1))
                                  .replace("@TMAX@", "5p"), workdir, corner, PD_CELLS, name="pd_ck"))
    if "d_ck_psx" not in fig:
        raise RuntimeError("detector: the chain's delay was not measured")
    d_ck = fig["d_ck_psx"]
    t1 = bb.cycle_starts(2)[1] * 1e-12
    end = t1 + 1.5e-9

    def first(node, level, rising=True):
        x = measure.crossings(t, v[node], level, rising)
        x = x[(x > t1 - 0.5e-9) & (x < end)]
        if not len(x):
            raise RuntimeError(f"detector: {node} does not cross {level:.3f} V in the test cycle")
        return float(x[0])

    # a preset cycle (UP = 0), then the test cycle, first at zero skew at the sources, then
    # moved by the pins' skew there so that the two pins' edges meet (the decision near
    # balance): at the sources the balance lies sys_path_ps of benches/bbpd.py away from
    # zero, +4.8 ps at typ with the real divider chain on FB
    u_ps = d_ck
    for _ in range(3):
        text = bb.deck([d_ck + bb.PRESET_PS, u_ps], ["set filetype=binary", "write pd_tran.raw"])
        spice.run(text.replace("@TMAX@", f"{TMAX_PS}p"), workdir, corner, PD_CELLS, name="pd_tran")
        wave = measure.read_raw(workdir / "pd_tran.raw")
        t, v = wave["time"], node_waves(wave)
        pin_skew_ps = (first("refp", 0.5 * vdd) - first("fbp", 0.5 * vdd)) * 1e12
        if abs(pin_skew_ps) < 0.5:
            break
        u_ps -= pin_skew_ps

    def slope_at(node, t_x):
        k = int(np.searchsorted(t, t_x))
        return float((v[node][k] - v[node][k - 1]) / (t[k] - t[k - 1]))

    edges = []
    # the decision: both pins near mid-rail, frozen at the FB pin's mid-rail crossing
    t_x = first("fbp", 0.5 * vdd)
    skew = first("refp", 0.5 * vdd) - t_x
    xpn = np.minimum(v["xdut.xp"], v["xdut.xn"])
    t_end = float(measure.crossings(t[(t > t1) & (t < end)], xpn[(t > t1) & (t < end)], vdd - vdd / 3,
                                    rising=False)[0])
    t_int = t_end - first("fbp", 0.25 * vdd)
    vals = node_values(wave, t_x)
    nd = noise_deck(pd_dc_body(bb, vals), vals, set(PD_SOURCES) | {"fb", "ref"}, set(PD_PINS),
                    "v(xdut.xp,xdut.xn)", "pd_decision", in_node="refp")
    spice.run(nd, workdir, corner, PD_CELLS, name="pd_decision")
    f, _, s_in = read_spectrum(workdir / "pd_decision.txt")
    slope = 0.5 * (slope_at("fbp", t_x) + slope_at("refp", t_x + skew))
    sv = sigma_averaged(f, s_in, t_int)
    edges.append(dict(name="decision", kind="averaged", node="refp", t_x=t_x, slope=slope, t_int=t_int,
                      sigma_v=sv, sigma_s=sv / abs(slope)))
    # the replica path's edges: CKR falling, then the REF pin's rising edge
    for name, node, rising, grounds in (("refbuf_ckr", "xrefbuf.ckr", False, []),
                                        ("refbuf_ref", "ref", True, ["xrefbuf.ckr", "xrefbuf.xr"])):
        t_e = first(node, 0.5 * vdd, rising)
        lo, hi = float(v[node].min()), float(v[node].max())
        level = lo + 0.1 * (hi - lo) if rising else hi - 0.1 * (hi - lo)
        t_w = t_e - first(node, level, rising)
        vals = node_values(wave, t_e)
        nd = noise_deck(pd_dc_body(bb, vals), vals, set(PD_SOURCES) | set(PD_PINS), set(grounds),
                        f"v({node})", f"pd_{name}", in_src="VDD")
        spice.run(nd, workdir, corner, PD_CELLS, name=f"pd_{name}")
        f, s_out, _ = read_spectrum(workdir / f"pd_{name}.txt")
        sl = slope_at(node, t_e)
        sv = sigma_switched(f, s_out, t_w)
        edges.append(dict(name=name, kind="switched", node=node, t_x=t_e, slope=sl, t_w=t_w,
                          sigma_v=sv, sigma_s=sv / abs(sl)))
    sigma = float(np.sqrt(sum(e["sigma_s"] ** 2 for e in edges)))
    return dict(sigma_s=sigma, psd_s2_hz=2 * sigma ** 2 * T_REF_S, edges=edges, pin_skew_ps=skew * 1e12)


def print_edges(tag, edges):
    for e in edges:
        tw = f", t_w {e['t_w'] * 1e12:.1f} ps" if e.get("t_w") else ""
        ti = f", t_int {e['t_int'] * 1e12:.1f} ps" if e.get("t_int") else ""
        print(f"# {tag} {e['name']}: {e['kind']}, sigma_v {e['sigma_v'] * 1e3:.3f} mV, slope "
              f"{abs(e['slope']) * 1e-9:.2f} mV/ps{tw}{ti}: sigma_t {e['sigma_s'] * 1e15:.1f} fs", file=sys.stderr)


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "typ"))
    ap.add_argument("--dir", default=None)
    ap.add_argument("--only", choices=["div", "pd"], default=None)
    a = ap.parse_args()
    work = Path(os.environ.get("SIGNOFF_DIR") or a.dir or ROOT / "build" / "runs" / f"noise_sources_{a.corner}")
    t0 = time.time()
    try:
        if a.only in (None, "div"):
            d = divider_noise(work / "div", a.corner)
            print_edges("divider", d["edges"])
            print(f"div_sigma_fs = {d['sigma_s'] * 1e15:.2f}")
            print(f"div_psd_s2_hz = {d['psd_s2_hz']:.4e}")
        if a.only in (None, "pd"):
            p = detector_noise(work / "pd", a.corner)
            print_edges("detector", p["edges"])
            print(f"# detector: the test cycle's REF pin minus FB pin at mid-rail {p['pin_skew_ps']:+.2f} ps",
                  file=sys.stderr)
            print(f"pd_sigma_fs = {p['sigma_s'] * 1e15:.2f}")
            print(f"pd_psd_s2_hz = {p['psd_s2_hz']:.4e}")
    except (RuntimeError, OSError, ValueError, KeyError, IndexError) as err:
        print(f"noise_sources.py: {err}", file=sys.stderr)
        return 1
    print(f"# wall time {time.time() - t0:.0f} s, run folder {work}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
