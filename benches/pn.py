"""DCO phase noise from the impulse sensitivity function (ISF) and .noise: the method.

The theory is Hajimiri and Lee's linear time-variant model ("A General Theory of Phase
Noise in Electrical Oscillators", IEEE J. Solid-State Circuits, 1998, sections III to
V). A charge dq injected into node n at the oscillation's phase x shifts the phase by

    dphi = Gamma_n(x) * dq / q_max                                          (1)

Gamma_n is the node's ISF, periodic in x. A noise current of one-sided density S_i(x)
(cyclostationary: it follows the cycle's bias) into that node gives, in the 1/f^2
region,

    L(df) = (1/2pi) integral Gamma_n(x)^2 S_i(x) dx / (2 q_max^2 (2 pi df)^2)  (2)

and its flicker part, S_i(x, f) = K(x) / f, with alpha(x) = sqrt(K(x) / K_max) and
Gamma_dc = (1/2pi) integral Gamma_n(x) alpha(x) dx, in the 1/f^3 region

    L(df) = Gamma_dc^2 K_max / df / (2 q_max^2 (2 pi df)^2)                  (3)

so that per source L = a2 / df^2 + a3 / df^3, with a2 and a3 from (2) and (3) at
df = 1 Hz, and the 1/f^3 corner a3 / a2. Independent sources add.

A source that injects into several nodes at once (a transistor between two tank-side
nodes, a coil across the tank) does so with one current: its effective ISF is
Gamma(x) . T(x), T its current into each node. For white noise (2) becomes
mean_x(Gamma^T M Gamma) with M the source's cross-spectral matrix over the nodes; for
flicker the signed amplitude Gamma(x) . u(x) sqrt(lambda(x)) of M's principal part
enters (3).

Here, for the DCO (analog/dco.sp in analog/dco_tank.sp, at the coarse code that
brackets 4.0 GHz):
  injection nodes  the dco cell's ports on the oscillator: OUTP, OUTN (tank), LT
                   (virtual ground) and LS (NMOS pair sources). Every other noise
                   source of the cell reaches these through the cell itself.
  ISF              small charge kicks (10 fC in 3 ps, alternate signs, one every 8
                   cycles at phases spread over the cycle) into each injection node, one
                   transient a pair of nodes (trap, 200 steps a DCO cycle, from the
                   same uic start as benches/dco.py); each kick's lasting phase shift
                   is the step in the rising zero crossings of OUTP - OUTN against a
                   smooth trend with a relaxation tail a kick (kick_phase_shifts). The
                   ISF is a Fourier series fitted to the kicks (isf_fit).
  sources          one clean cycle of the same oscillator, every node saved, gives N
                   bias points. At each, a DC deck holds every node of the dco cell at
                   its voltage at that point: the four injection nodes with voltage
                   sources (short at every frequency: their currents are the noise
                   currents into the oscillator), every internal node through a 1 MH
                   inductor (held at DC only, free at the noise frequencies, so a
                   resistor's noise behind a coupling capacitor reaches the tank as it
                   does in the circuit). `.noise` (Sparse, not KLU) gives each device's
                   noise in each injection node's current and in the difference of
                   every pair, hence each device's 4x4 cross-spectral matrix: at f0 for
                   the white part (a coil's series-R noise reaches the tank through its
                   inductance there, the tank loss as 4kT/Rp), and at 10 and 100 kHz
                   for the flicker coefficient K = (S(10k) - S(100k)) / (1/10k - 1/100k).
  q_max            the differential tank charge C V = V_diff,peak / (w0^2 L_tank), from
                   the tank coil of analog/dco_tank.sp and the corner's coil_l_scale;
                   it scales Gamma and cancels in L (phase per charge is measured).
  x                phase in the cycle from the rising zero crossing of OUTP - OUTN
                   (OUTP - OUTN ~ sin x); Gamma > 0 advances the phase.

dco_noise(workdir, corner, cells=None) runs it all (the model bench calls it); see its
docstring for what it returns. benches/dco_pn.py is the signoff command bench.
"""
import bisect
import json
import os
import re
import threading
import time
from pathlib import Path

import numpy as np

import spice
import dco
from measure import crossings

ROOT = Path(__file__).resolve().parent.parent
K_BOLTZMANN = 1.380649e-23

# ---------------------------------------------------------------------------------
# The equations (plain numpy; tests/test_pn.py checks them on known answers)
# ---------------------------------------------------------------------------------


def fourier_fit(x, y, harmonics):
    """Least-squares Fourier series y(x) = c0 + sum_k a_k cos(k x) + b_k sin(k x).
    Returns [c0, a1, b1, a2, b2, ...]."""
    x = np.asarray(x, dtype=float)
    cols = [np.ones_like(x)]
    for k in range(1, harmonics + 1):
        cols += [np.cos(k * x), np.sin(k * x)]
    coef, *_ = np.linalg.lstsq(np.column_stack(cols), np.asarray(y, dtype=float), rcond=None)
    return coef


def fourier_eval(coef, x):
    """The series of fourier_fit at x."""
    x = np.asarray(x, dtype=float)
    y = np.full_like(x, coef[0])
    for k in range(1, (len(coef) - 1) // 2 + 1):
        y = y + coef[2 * k - 1] * np.cos(k * x) + coef[2 * k] * np.sin(k * x)
    return y


def isf_from_kicks(dphi, dq, q_max):
    """Equation (1) solved for Gamma: Gamma = dphi * q_max / dq."""
    return np.asarray(dphi, dtype=float) * q_max / dq


def isf_fit(x, gamma, harmonics):
    """The ISF as a Fourier series through the kicks' (x, Gamma)."""
    return fourier_fit(x, gamma, harmonics)


def phase_grid(n):
    """n bias points x_k = 2 pi k / n over one cycle."""
    return 2 * np.pi * np.arange(n) / n


def cycle_mean(y):
    """(1/2pi) integral y(x) dx on a uniform grid over one cycle: the mean."""
    return float(np.mean(y))


def rms(y):
    """sqrt((1/2pi) integral y(x)^2 dx) on a uniform grid."""
    return float(np.sqrt(np.mean(np.square(y))))


def white_a2(gamma, s_i, q_max):
    """Equation (2) at df = 1 Hz: a2 = (1/2pi) int Gamma^2 S_i dx / (2 q_max^2 (2 pi)^2),
    so that L(df) = a2 / df^2. gamma, s_i on a uniform grid of x [A^2/Hz]."""
    return cycle_mean(np.square(gamma) * s_i) / (2 * q_max ** 2 * (2 * np.pi) ** 2)


def gamma_dc(gamma, alpha):
    """The ISF's effective DC part: Gamma_dc = (1/2pi) int Gamma(x) alpha(x) dx."""
    return cycle_mean(np.asarray(gamma) * np.asarray(alpha))


def flicker_a3(gamma, k_fl, q_max):
    """Equation (3) at df = 1 Hz: flicker density S(x, f) = K(x) / f [A^2],
    alpha = sqrt(K / K_max), a3 = Gamma_dc^2 K_max / (2 q_max^2 (2 pi)^2), so that
    L(df) = a3 / df^3."""
    k_fl = np.clip(np.asarray(k_fl, dtype=float), 0.0, None)
    k_max = k_fl.max()
    if k_max <= 0:
        return 0.0
    g = gamma_dc(gamma, np.sqrt(k_fl / k_max))
    return g ** 2 * k_max / (2 * q_max ** 2 * (2 * np.pi) ** 2)


def white_a2_nodes(gammas, m, q_max):
    """Equation (2) for one source into several nodes: gammas (N points x n nodes),
    m (N x n x n) the source's cross-spectral matrix of its currents into the nodes
    [A^2/Hz]; Gamma^2 S_i becomes Gamma^T M Gamma."""
    quad = np.einsum("ki,kij,kj->k", gammas, np.real(m), gammas)
    return white_a2(np.ones(len(quad)), quad, q_max)


def principal_part(k_mat):
    """Rank-one part of each (n x n) flicker matrix: lambda(x) and u(x), the sign of
    u kept along the cycle (aligned with u at the largest lambda: one generator drives
    its nodes the same way all cycle)."""
    lam, vec = np.linalg.eigh(k_mat)
    lam1, u = lam[:, -1], vec[:, :, -1]
    ref = u[int(np.argmax(lam1))]
    u = u * np.where(u @ ref < 0, -1.0, 1.0)[:, None]
    return np.clip(lam1, 0.0, None), u


def flicker_a3_nodes(gammas, k_mat, q_max):
    """Equation (3) for one source into several nodes: its effective ISF is
    Gamma(x) . u(x) with u the direction of its flicker current over the nodes and
    K(x) = lambda(x), the principal part of the flicker matrix (N x n x n) [A^2]."""
    lam, u = principal_part(np.real(k_mat))
    return flicker_a3(np.einsum("ki,ki->k", gammas, u), lam, q_max)


def l_dbc(a2, a3, df):
    """L(df) = a2/df^2 + a3/df^3 in dBc/Hz."""
    return 10 * np.log10(a2 / np.square(df) + a3 / np.power(df, 3))


def corner_1f3_hz(a2, a3):
    """Offset where the flicker part equals the white part: a3 / a2."""
    return a3 / a2 if a2 > 0 else float("inf")


def ideal_tank_l(s_i, q_max, df):
    """Closed form for a sinusoidal tank (Gamma = sin, Gamma_rms^2 = 1/2):
    L = S_i / (4 q_max^2 (2 pi df)^2). The tests compare the general route with it."""
    return s_i / (4 * q_max ** 2 * (2 * np.pi * df) ** 2)


# ---------------------------------------------------------------------------------
# Kick phase shifts from zero crossings
# ---------------------------------------------------------------------------------


def kick_phase_shifts(t_cross, t_kicks, settle_cycles, knot_cycles=48, guard_s=3e-12, pre_cycles=24,
                      taus=(1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 8.0, 12.0)):
    """Phase shift and phase of each kick from the rising zero crossings t_cross of a
    waveform that the kicks at t_kicks perturbed.

    Model over the crossing index i (least squares):
        t_i = trend(i) - (T / 2 pi) * sum_k [i > i_k] (dphi_k - c_k exp(-(i - i_k - 1) / tau))
    trend a cubic spline in i (knots every knot_cycles) that absorbs the slow drift of
    a settling oscillator; i_k the last crossing before kick k (guard_s before its
    centre); dphi_k the kick's lasting phase shift (the ISF's) and c_k the part that
    dies out with the swing's relaxation (amplitude to phase), one time constant tau
    for all kicks, the one of `taus` [cycles] that fits best; the settle_cycles
    crossings right after each kick are left out, and so is the start-up: the fit
    begins pre_cycles crossings before the first kick. The phase of kick k is
    x_k = 2 pi (t_kick - t_{i_k}) / T(i_k).
    Returns (x [rad, 0..2pi), dphi [rad, > 0 = advance], period_s, residual_rms_s)."""
    tc = np.asarray(t_cross, dtype=float)
    tk = np.asarray(t_kicks, dtype=float)
    first = np.searchsorted(tc, tk.min() - guard_s) - 1 - pre_cycles
    if first < 0:
        raise ValueError("fewer than pre_cycles crossings before the first kick")
    tc = tc[first:]
    idx = np.searchsorted(tc, tk - guard_s) - 1
    if np.any(idx < 0) or np.any(idx + settle_cycles + 2 >= len(tc)):
        raise ValueError("a kick lies outside the crossings it needs")
    keep = np.ones(len(tc), dtype=bool)
    for i in idx:
        keep[i + 1:i + 1 + settle_cycles] = False
    i_all = np.arange(len(tc), dtype=float)
    scale = float(len(tc))
    u = i_all / scale
    knots = np.arange(knot_cycles, len(tc) - knot_cycles / 2, knot_cycles) / scale
    trend_cols = [np.ones_like(u), u, u ** 2, u ** 3] + [np.clip(u - kn, 0, None) ** 3 for kn in knots]
    step_cols = [(i_all > i).astype(float) for i in idx]
    ntr, nk = len(trend_cols), len(idx)
    best = None
    for tau in taus:
        tail_cols = [np.where(i_all > i, np.exp(-(i_all - i - 1) / tau), 0.0) for i in idx]
        a = np.column_stack(trend_cols + step_cols + tail_cols)
        coef, *_ = np.linalg.lstsq(a[keep], tc[keep], rcond=None)
        resid = float(np.sqrt(np.mean((tc[keep] - a[keep] @ coef) ** 2)))
        if best is None or resid < best[0]:
            best = (resid, coef)
    resid, coef = best
    # period T(i) = d trend / di at each kick
    dcols = [np.zeros_like(u), np.ones_like(u), 2 * u, 3 * u ** 2] + [3 * np.clip(u - kn, 0, None) ** 2 for kn in knots]
    period = (np.column_stack(dcols) @ coef[:ntr]) / scale
    t_per = period[idx]
    dphi = -coef[ntr:ntr + nk] * 2 * np.pi / t_per
    x = np.mod(2 * np.pi * (tk - tc[idx]) / t_per, 2 * np.pi)
    return x, dphi, float(np.median(period)), resid


# ---------------------------------------------------------------------------------
# The DCO decks
# ---------------------------------------------------------------------------------

INJECTION = ("outp", "outn", "xdut.lt", "xdut.ls")   # dco ports OUTP OUTN LT LS, flattened
INJ_NAMES = ("outp", "outn", "lt", "ls")
DUT_PREFIX = "xdut.xdco."                            # nodes inside the dco cell
KICK_FC = 10.0             # kick charge [fC]: ~5 mrad at a tank node, ~1 % of the swing
KICK_PS = 3.0              # kick width (flat 2 ps, 1 ps edges): ~1/80 cycle
STEPS = 200                # time steps a DCO cycle (trap), as for jitter
START_CYCLES = 600         # start-up before the first kick or the bias cycle: the coarse
                           # bank's VB settles from uic in ~150 ns (benches/dco.py's wait)
START_KICK_EVERY = 16      # start kicks every 16 cycles ...
START_KICKS_UNTIL = 160    # ... up to cycle 160
SETTLED = 0.05             # swing before the first kick within 5 % of the end's (0.4 dB in L)
SETTLE = 2                 # crossings left out after a kick (the rest of the swing's
                           # relaxation is fitted: kick_phase_shifts)
SPACING = 8                # DCO cycles from kick to kick
KICKS_TANK = 24            # kicks into each of OUTP, OUTN
KICKS_CM = 16              # kicks into each of LT, LS
N_BIAS = 32                # bias points over the cycle for .noise
F_FLICKER = (1e4, 1e5)     # .noise frequencies for the flicker coefficient [Hz]
L_HOLD = "1meg"            # DC hold inductor [H]: 6e10 Ohm at 10 kHz
TRAP50_PPM = -1000.0       # f at 50 steps a cycle against 200 (dco bench: -977..-1047)
HARMONICS_TANK = 7
HARMONICS_CM = 4


def bench_lines(code, fine=16, extra=()):
    """The DCO as benches/dco.py builds it: supply, bias_cgm stand-in on VBN/VBP, DC
    controls at (code, fine), UP=0 ACQ=0 TRK=0 (proportional cell parked: no control
    moves during the kicks),
    dco_tank, the div2_ms input stand-in."""
    ports = " ".join(n.lower() for n in dco.BITS_C + dco.BITS_F)
    lv = dco.controls(code, fine, up=0, acq=0, trk=0)
    lines = [
        "VDD vdd 0 {vdd}",
        "* bias_cgm stand-in: 20 uA into the diode-connected reference devices (benches/dco.py)",
        "IBN vdd vbn 20u",
        "XMBN vbn vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1",
        "IBP vbp 0 20u",
        "XMBP vbp vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1",
        "* bias start: the kick transients start from uic, the lines at 0 V with every node (an",
        "* .ic does not act on a node of MOS gates only under uic); the .noise decks solve each",
        "* line alone, a current into its diode. Neither line reaches a device of the dco (the",
        "* core is self-biased; the coarse bank makes its VB from VDD). From uic the bank's VB",
        "* overshoots to ~285 mV and comes down to its point in ~150 ns (docs/notes/dco-vb-start.md;",
        "* the kicks and the bias cycle start after START_CYCLES, ~150 ns, VB then within ~1 mV",
        "* of its point at typ); the .noise decks hold VB, a node of the dco cell, at the",
        "* transient's value, and start VBN and VBP from it with .nodeset: a current into a",
        "* diode from 0 V trips the direct solve (docs/notes/model-typ-pn-timeout.md,",
        "* docs/notes/bench-bias-start.md)",
    ]
    lines += [f"V{n} {n.lower()} 0 {{{lv[n]}*vdd}}" for n in dco.CONTROLS]
    lines += list(extra)
    lines += [
        "* dco with its two coils; the coils take the header's coil_l_scale",
        f".include {ROOT / 'analog' / 'dco_tank.sp'}",
        f"XDUT vdd 0 outp outn vbn vbp en {ports} up acq trk dco_tank",
        "* div2_ms input stand-in: 10 fF a side",
        "CLDP outp 0 10f",
        "CLDN outn 0 10f",
        ".csparam coil_l_scale_used={coil_l_scale}",
    ]
    return lines


def start_kicks(period_s):
    """benches/dco.py's start kick (200 uA for 50 ps into OUTP at t = 0), repeated every
    START_KICK_EVERY cycles up to START_KICKS_UNTIL: a core biased through a mirror
    (VBN) has no gain until its bias has charged up, and a tank kicked before that
    rings down and starts only from the solver's residue (docs/notes/dco-pn-start.md).
    The repeats end START_CYCLES - START_KICKS_UNTIL cycles before the first ISF kick."""
    pts = ["0 0"]
    for k in range(0, START_KICKS_UNTIL + 1, START_KICK_EVERY):
        t = k * period_s
        pts.append(f"{t + 10e-12:.6e} 200u {t + 60e-12:.6e} 200u {t + 70e-12:.6e} 0")
    return f"IKICK 0 outp PWL({' '.join(pts)})"


def kick_signs(count):
    """+1, -1, +1, ...: alternate kicks take charge out, so that a part of the phase
    shift even in dq (second order) averages out of the fitted ISF."""
    return np.where(np.arange(count) % 2 == 0, 1.0, -1.0)


def kick_source(name, node, times, dq_fc=KICK_FC, width_ps=KICK_PS):
    """Trapezoid current pulses into node, dq_fc each with kick_signs' signs, centred
    at times [s]."""
    i_a = dq_fc * 1e-15 / ((width_ps - 1.0) * 1e-12)   # flat (width-2) ps + two 1 ps edges
    h = width_ps / 2 * 1e-12
    pts = ["0 0"]
    for t, sgn in zip(times, kick_signs(len(times))):
        i_k = sgn * i_a
        pts.append(f"{t - h:.6e} 0 {t - h + 1e-12:.6e} {i_k:.6e} {t + h - 1e-12:.6e} {i_k:.6e} {t + h:.6e} 0")
    return f"I{name} 0 {node} PWL({' '.join(pts)})"


def kick_schedule(nodes, counts, period_s):
    """Kick times: after START_CYCLES, one kick every SPACING cycles, the nodes in turn,
    kick j of a node at the fraction j/count of its cycle."""
    plan, n = [], 0
    t0 = START_CYCLES * period_s
    for node, count in zip(nodes, counts):
        for j in range(count):
            plan.append((node, t0 + (n * SPACING + j / count) * period_s))
            n += 1
    t_stop = t0 + (n * SPACING + SETTLE + 4) * period_s
    return plan, t_stop


def run_kicks(workdir, corner, cells, code, period_s, nodes, counts, name):
    """One transient with kicks into nodes; returns per node (x, dphi) and the run's
    period, residual and swing."""
    plan, t_stop = kick_schedule(nodes, counts, period_s)
    extra = [start_kicks(period_s)]
    for j, node in enumerate(nodes):
        extra.append(kick_source(f"K{j}", node, [t for n, t in plan if n == node]))
    step = period_s / STEPS
    lines = [f"* dco_pn: ISF kicks into {' '.join(nodes)}", ".options method=trap"]
    lines += bench_lines(code, extra=extra)
    lines += [".control", "echo coil_l_scale_used = $&coil_l_scale_used", "save v(outp) v(outn)",
              f"tran {step:.6e} {t_stop:.6e} 0 {step:.6e} uic",
              "wrdata wave.txt v(outp) v(outn)", "quit", ".endc", ".end"]
    run_dir = Path(workdir) / name
    out = spice.run("\n".join(lines) + "\n", run_dir, corner, cells=cells, name=name)
    d = np.loadtxt(run_dir / "wave.txt")
    t, vp, vn = d[:, 0], d[:, 1], d[:, 3]
    tc = crossings(t, vp - vn, 0.0)
    times = np.array([t for _, t in plan])
    x, dphi, per, res = kick_phase_shifts(tc, times, SETTLE)
    got = {}
    for node in nodes:
        m = np.array([n == node for n, _ in plan])
        got[node] = (x[m], dphi[m] * kick_signs(int(m.sum())))   # shift per +dq
    early = (t > times[0] - 10 * period_s) & (t < times[0])
    late = t > t[-1] - 10 * period_s
    vd = vp - vn
    v_early, v_late = 0.5 * (vd[early].max() - vd[early].min()), 0.5 * (vd[late].max() - vd[late].min())
    if abs(v_early / v_late - 1) > SETTLED:
        raise RuntimeError(f"dco_pn: {name}: the swing was {v_early * 1e3:.1f} mV before the first kick and "
                           f"{v_late * 1e3:.1f} mV at the end: not settled after {START_CYCLES} cycles")
    return dict(kicks=got, period_s=per, resid_s=res, vdiff_peak=0.5 * (vd[early].max() - vd[early].min()),
                vdiff_peak_end=0.5 * (vd[late].max() - vd[late].min()),
                coil_l_scale=spice.figures(out).get("coil_l_scale_used"))


def run_bias_cycle(workdir, corner, cells, code, period_s, name="bias_cycle"):
    """The oscillator after START_CYCLES with every node saved over its last two
    cycles; returns (names, voltages at the N_BIAS points [N x nodes], f0, vdiff peak,
    {stand-in node: volts at the first point})."""
    step = period_s / STEPS
    t_stop = (START_CYCLES + 3) * period_s
    lines = [f"* dco_pn: every node over one cycle after {START_CYCLES} cycles", ".options method=trap"]
    lines += bench_lines(code, extra=[start_kicks(period_s)])
    lines += [".control", "set filetype=ascii", "save all",
              f"tran {step:.6e} {t_stop:.6e} {t_stop - 2.8 * period_s:.6e} {step:.6e} uic",
              "write cycle.raw", "quit", ".endc", ".end"]
    run_dir = Path(workdir) / name
    spice.run("\n".join(lines) + "\n", run_dir, corner, cells=cells, name=name)
    return bias_points(run_dir / "cycle.raw", N_BIAS)


STANDIN_NODES = ("vbn", "vbp")   # the bench's bias_cgm stand-in: a current into a diode each


def bias_points(raw_path, n_points):
    """From a saved stretch of the oscillator: the last full cycle of OUTP - OUTN (rising
    crossing to rising crossing), every node of the dco cell (and the injection nodes)
    at n_points phases x_k = 2 pi k / n. Returns (names, volts [n x nodes], f, vdiff peak,
    {stand-in node: volts}); the stand-in's VBN and VBP reach no device of the dco and
    stay put over the cycle: their values at the first point start the .noise decks."""
    names, data = read_raw(raw_path)[0]
    t = data[:, names.index("time")]
    vd = data[:, names.index("outp")] - data[:, names.index("outn")]
    tc = crossings(t, vd, 0.0)
    if len(tc) < 2:
        raise RuntimeError("dco_pn: the bias cycle holds no full cycle (oscillator stopped?)")
    t0, t1 = tc[-2], tc[-1]
    tx = t0 + phase_grid(n_points) / (2 * np.pi) * (t1 - t0)
    nodes = [n for n in names if n != "time" and "#" not in n and "(" not in n
             and not n.startswith("@") and (n.startswith(DUT_PREFIX) or n in INJECTION)]
    v = np.column_stack([np.interp(tx, t, data[:, names.index(n)]) for n in nodes])
    missing = [n for n in STANDIN_NODES if n not in names]
    if missing:
        raise RuntimeError(f"dco_pn: the bias cycle did not save the stand-in's {', '.join(missing)}")
    standin = {n: float(np.interp(tx[0], t, data[:, names.index(n)])) for n in STANDIN_NODES}
    m = (t >= t0) & (t <= t1)
    return nodes, v, 1.0 / (t1 - t0), 0.5 * (vd[m].max() - vd[m].min()), standin


def read_raw(path):
    """ngspice ASCII raw file: list of (variable names, values [points x vars]) per plot.
    Node voltages are named as nodes (v(outp) -> outp)."""
    plots = []
    lines = Path(path).read_text().splitlines()
    i = 0
    while i < len(lines):
        if lines[i].startswith("No. Variables:"):
            nv = int(lines[i].split(":")[1])
            npt = int(lines[i + 1].split(":")[1])
            j = i + 2
            while not lines[j].startswith("Variables:"):
                j += 1
            names = []
            for k in range(nv):
                n = lines[j + 1 + k].split()[1]
                m = re.fullmatch(r"v\((.*)\)", n)
                names.append(m.group(1) if m else n)
            j += 1 + nv
            assert lines[j].startswith("Values:")
            tokens = []
            j += 1
            while len(tokens) < npt * (nv + 1) and j < len(lines):
                tokens += lines[j].split()
                j += 1
            vals = np.array(tokens[:npt * (nv + 1)], dtype=float).reshape(npt, nv + 1)[:, 1:]
            plots.append((names, vals))
            i = j
        else:
            i += 1
    return plots


def has_prefixed(sorted_names, prefix):
    """Whether any of sorted_names starts with prefix."""
    j = bisect.bisect_left(sorted_names, prefix)
    return j < len(sorted_names) and sorted_names[j].startswith(prefix)


def noise_outputs():
    """.noise outputs: each injection node's current, then each pair's difference."""
    n = len(INJ_NAMES)
    outs = [(a,) for a in range(n)] + [(a, b) for a in range(n) for b in range(a + 1, n)]
    return outs


def run_noise(workdir, corner, cells, code, nodes, volts, f0, standin, name="noise"):
    """The DC-held decks' .noise at each bias point. Returns (a dict device ->
    (N_BIAS x len(outputs) x 3) densities [A^2/Hz] at F_FLICKER[0], F_FLICKER[1], f0,
    the number of operating points that needed gmin stepping).

    ngspice's .noise solves the operating point again for each output and sweep. Every
    node of the dco cell is held, so each of those is one direct Newton solve of a few
    iterations, once the stand-in's VBN and VBP (a current into a diode each, reaching
    no device of the dco) start from their transient values (standin, .nodeset): from
    0 V they trip the direct solve into gmin stepping, ~2.3 s an analysis at typ against
    ~0.8 s for a whole analysis without it (docs/notes/model-typ-pn-timeout.md)."""
    run_dir = Path(workdir) / name
    holds = []
    for j, node in enumerate(nodes):
        if node in INJECTION:
            k = INJECTION.index(node)
            holds += [f"VINJ{k} {node} 0 dc 0", f"HOUT{k} iout{k} 0 VINJ{k} 1"]
        else:
            holds += [f"VHOLD{j} hold{j} 0 dc 0", f"LHOLD{j} hold{j} {node} {L_HOLD}"]
    missing = [n for n in INJECTION if n not in nodes]
    if missing:
        raise RuntimeError(f"dco_pn: injection nodes not found in the saved cycle: {missing}")
    holds += ["VNIN nin 0 dc 0 ac 1", "RNIN nin 0 1k"]
    holds += ["* the stand-in's diodes start from the bias cycle (a current into a diode from 0 V",
              "* trips the direct solve into gmin stepping at every analysis)",
              ".nodeset " + " ".join(f"v({n})={v:.9e}" for n, v in standin.items())]
    ctl = [".control", "set filetype=ascii", "set appendwrite"]
    outs = noise_outputs()
    for k in range(N_BIAS):
        for j, node in enumerate(nodes):
            src = f"VINJ{INJECTION.index(node)}" if node in INJECTION else f"VHOLD{j}"
            ctl.append(f"alter {src} dc={volts[k, j]:.9e}")
        for o, pair in enumerate(outs):
            out = f"v(iout{pair[0]})" if len(pair) == 1 else f"v(iout{pair[0]},iout{pair[1]})"
            for s, sweep in enumerate([f"dec 1 {F_FLICKER[0]:g} {F_FLICKER[1]:g}", f"lin 1 {f0:.6e} {f0:.6e}"]):
                ctl += ["destroy all", f"noise {out} VNIN {sweep} 1", "setplot noise1",
                        f"write bias{k}.raw"]
    ctl += ["quit", ".endc", ".end"]
    lines = [f"* dco_pn: .noise at {N_BIAS} bias points, the dco cell's nodes held",
             "* Sparse: KLU breaks .noise", ".options sparse"]
    lines += bench_lines(code, extra=holds) + ctl
    out = spice.run("\n".join(lines) + "\n", run_dir, corner, cells=cells, name=name)
    n_gmin = len(re.findall(r"starting (?:dynamic )?gmin stepping", out, re.I))
    dens, totals_of = {}, {}
    for k in range(N_BIAS):
        plots = read_raw(run_dir / f"bias{k}.raw")
        if len(plots) != 2 * len(outs):
            raise RuntimeError(f"dco_pn: bias point {k} has {len(plots)} noise plots, not {2 * len(outs)}")
        for o in range(len(outs)):
            for s in range(2):
                names, vals = plots[2 * o + s]
                key = tuple(names)
                if key not in totals_of:
                    vecs = sorted(n for n in names if n.startswith("onoise_") and n != "onoise_spectrum")
                    # a device's total is the vector that prefixes its generators' (name_gen)
                    totals_of[key] = [a for a in vecs if has_prefixed(vecs, a + "_")]
                for n in totals_of[key]:
                    dev = n[len("onoise_"):]
                    arr = dens.setdefault(dev, np.zeros((N_BIAS, len(outs), 3)))
                    col = vals[:, names.index(n)] ** 2
                    if s == 0:
                        arr[k, o, 0:2] = col[:2]
                    else:
                        arr[k, o, 2] = col[0]
    return dens, n_gmin


def cross_matrices(p):
    """Per bias point and frequency, the cross-spectral matrix over the injection nodes
    from the powers of single currents P_a and of differences P_ab = P_a + P_b - 2 Re M_ab.
    p: (N x outputs x F). Returns (F x N x n x n)."""
    n = len(INJ_NAMES)
    outs = noise_outputs()
    m = np.zeros((p.shape[2], p.shape[0], n, n))
    for o, pair in enumerate(outs):
        if len(pair) == 1:
            m[:, :, pair[0], pair[0]] = p[:, o, :].T
    for o, pair in enumerate(outs):
        if len(pair) == 2:
            a, b = pair
            re = 0.5 * (m[:, :, a, a] + m[:, :, b, b] - p[:, o, :].T)
            m[:, :, a, b] = re
            m[:, :, b, a] = re
    return m


def source_group(dev):
    """Group a noisy device by where it sits: core devices by their name less the
    number (core_mn for xmn1 and xmn2), the banks whole, the coils, the bias stand-in."""
    parts = dev.split(".")
    inst = [p for p in parts[1:] if p.startswith("x")]
    if len(inst) >= 2 and inst[0] == "xdut":
        if inst[1] == "xltank":
            return "tank_coil"
        if inst[1] == "xldeg":
            return "deg_coil"
        if inst[1] == "xdco" and len(inst) >= 3:
            sub = inst[2][1:]
            if sub == "core" and len(inst) >= 4:
                return "core_" + re.sub(r"\d+$", "", inst[3][1:])
            if len(inst) == 3:        # a device of the dco cell itself
                return "dco_" + re.sub(r"\d+$", "", sub)
            return {"crs": "coarse", "fin": "fine", "prp": "prop"}.get(sub, sub)
        return "dut_" + inst[1][1:]
    if inst and inst[0] in ("xmbn", "xmbp"):
        return "bias_standin"      # the bench's bias_cgm stand-in (VBN, VBP)
    return "bench_" + re.sub(r"\d+$", "", (inst[0][1:] if inst else parts[-1]))


def source_budget(gam, dens, q_max):
    """Each device's a2 (white, its cross-spectral matrix at f0) and a3 (flicker,
    K = (S(f_a) - S(f_b)) / (1/f_a - 1/f_b)) with the injection nodes' ISFs gam
    (N_BIAS x 4), summed by source_group. Returns {group: dict(a2, a3, devices,
    pn_1mhz_dbc, corner_hz)}."""
    f_a, f_b = F_FLICKER
    groups = {}
    for dev, p in dens.items():
        if dev == "rnin":              # the .noise input's own resistor, off the circuit
            continue
        m = cross_matrices(p)          # (3 x N x n x n): f_a, f_b, f0
        k_fl = (m[0] - m[1]) / (1 / f_a - 1 / f_b)
        a2 = white_a2_nodes(gam, m[2], q_max)
        a3 = flicker_a3_nodes(gam, k_fl, q_max)
        g = groups.setdefault(source_group(dev), dict(a2=0.0, a3=0.0, devices=0))
        g["a2"] += a2
        g["a3"] += a3
        g["devices"] += 1
    for g in groups.values():
        g["pn_1mhz_dbc"] = float(l_dbc(g["a2"], g["a3"], 1e6)) if g["a2"] + g["a3"] > 0 else -999.0
        g["corner_hz"] = corner_1f3_hz(g["a2"], g["a3"])
    return groups


def find_code(workdir, corner, cells, target_hz=4.0e9):
    """The coarse code whose middle (fine 16) is nearest target: one transient at 50 steps
    a cycle over codes 16, 32, 48 (benches/dco.py's windows), 1/f^2 linear in the code
    (the bank is linear in capacitance: dnl < 0.05 LSB), then the code nearest.
    Returns (code, f at that code predicted, {code: f})."""
    codes = [16, 32, 48]
    settings = [(f"c{c}", dco.controls(c, 16, acq=0, trk=0), 24 + (80 if i == 0 else 0), 20)
                for i, c in enumerate(codes)]
    w = dco.simulate("code_search", settings, 5.0, workdir, corner)
    f = {c: w[f"c{c}"]["f_hz"] for c in codes}
    b, a = np.polyfit(codes, [1 / f[c] ** 2 for c in codes], 1)
    code = int(np.clip(np.rint((1 / target_hz ** 2 - a) / b), 0, 63))
    return code, 1 / np.sqrt(a + b * code), f


def tank_inductance_h(coil_l_scale):
    """The tank coil's inductance: analog/dco_tank.sp's XLTANK l_nh times the corner's scale."""
    text = (ROOT / "analog" / "dco_tank.sp").read_text()
    m = re.search(r"^XLTANK\s+\S+\s+\S+\s+coil_pi\s+.*?l_nh=([\d.eE+-]+)", text, re.M | re.I)
    if not m:
        raise RuntimeError("dco_pn: no XLTANK coil_pi l_nh= in analog/dco_tank.sp")
    return float(m.group(1)) * 1e-9 * coil_l_scale


def dco_noise(workdir, corner, cells=None, code=None, log=print):
    """DCO phase noise at one corner from kicks and .noise (the module's method).

    workdir  run folder (signoff's $SIGNOFF_DIR or build/runs/...); one sub-folder a deck
    corner   typ, slow or fast (signoff's header decides inside signoff)
    cells    cell files for runs by hand (default ['dco']); ignored under signoff
    code     coarse code; None: the code nearest 4.0 GHz at fine 16 (find_code); a
             given code's frequency is measured first (one short transient)
    Runs at most three ngspice processes at a time. Raises RuntimeError when a
    simulation fails.

    Returns a dict:
      f0_hz          oscillation frequency of the kick runs (200 steps a cycle) [Hz]
      code           coarse code used (fine 16, proportional cell parked)
      q_max          differential tank charge V_diff,peak / (w0^2 L_tank) [C]
      vdiff_peak     peak differential swing [V]
      isf_rms        rms of the differential ISF Gamma_p - Gamma_n
      isf_dc         its mean
      pn_1mhz_dbc    L(1 MHz), all sources [dBc/Hz]
      a2, a3         totals: L(df) = a2/df^2 + a3/df^3 [1/Hz * Hz^2, 1/Hz * Hz^3]
      sources        {group: {"a2": .., "a3": .., "pn_1mhz_dbc": .., "corner_hz": ..,
                     "devices": ..}}; groups: core_<device> (core_mn, core_mp, ...),
                     coarse, fine, prop, dco_<device> (the cell's own, e.g. dco_cfix),
                     tank_coil, deg_coil, bias_standin (the bench's bias_cgm stand-in)
      isf            {node: Fourier coefficients [c0, a1, b1, ...] of Gamma_node(x)}
                     nodes outp, outn, lt, ls; x from OUTP - OUTN's rising crossing
      kicks          {node: (x, Gamma) of each kick}
      times_s        wall time of each stage
    L(df) = sum over sources of a2/df^2 + a3/df^3 holds from ~10 kHz (flicker
    taken at 10 and 100 kHz) to well below f0/2 (62.5 MHz is inside).
    """
    cells = ["dco"] if cells is None else cells
    workdir = Path(workdir)
    times = {}
    t_start = time.time()
    if code is None:
        code, f_pred, f_codes = find_code(workdir, corner, cells)
        log("# code search (50 steps a cycle, fine 16): "
            + ", ".join(f"code {c} {f / 1e9:.4f} GHz" for c, f in f_codes.items())
            + f"; code {code} predicted {f_pred / 1e9:.4f} GHz")
        f50 = f_pred
    else:
        # a given code: its own frequency sets the kicks' schedule and the bias cycle
        w = dco.simulate("code_given", [(f"c{code}", dco.controls(code, 16, acq=0, trk=0), 104, 20)],
                         5.0, workdir, corner)
        f50 = w[f"c{code}"]["f_hz"]
        log(f"# code {code} given: {f50 / 1e9:.4f} GHz (50 steps a cycle, fine 16)")
    period = 1 / (f50 / (1 + TRAP50_PPM * 1e-6))
    times["code_search_s"] = time.time() - t_start

    res, errs = {}, []

    def job(key, fn, *args):
        t0 = time.time()
        try:
            res[key] = fn(*args)
        except Exception as err:  # reported below; the caller fails
            errs.append(f"{key}: {err}")
        times[key + "_s"] = time.time() - t0

    # three ngspice processes: the tank kicks (984 cycles at 200 steps, ~9 minutes at typ),
    # the common-mode kicks (856 cycles, ~8) and the bias cycle (603 cycles, ~5) with the
    # .noise decks (~9)
    def chain_b():
        job("bias", run_bias_cycle, workdir, corner, cells, code, period)
        if "bias" in res:
            nodes, volts, f0b, _, standin = res["bias"]
            job("noise", run_noise, workdir, corner, cells, code, nodes, volts, f0b, standin)

    th = [threading.Thread(target=job, args=("kicks_tank", run_kicks, workdir, corner, cells, code, period,
                                             ["outp", "outn"], [KICKS_TANK, KICKS_TANK], "kicks_tank")),
          threading.Thread(target=job, args=("kicks_cm", run_kicks, workdir, corner, cells, code, period,
                                             ["xdut.lt", "xdut.ls"], [KICKS_CM, KICKS_CM], "kicks_cm")),
          threading.Thread(target=chain_b)]
    for x in th:
        x.start()
    for x in th:
        x.join()
    if errs:
        raise RuntimeError("; ".join(errs))

    kt, kc = res["kicks_tank"], res["kicks_cm"]
    vpk_bias = res["bias"][3]
    if abs(vpk_bias / kt["vdiff_peak"] - 1) > SETTLED:
        raise RuntimeError(f"dco_pn: the bias cycle's swing {vpk_bias * 1e3:.1f} mV is not the kick run's "
                           f"{kt['vdiff_peak'] * 1e3:.1f} mV")
    f0 = 1.0 / kt["period_s"]
    scale = kt["coil_l_scale"]
    if scale is None:
        raise RuntimeError("dco_pn: the kick deck did not echo its coil_l_scale")
    vpk = kt["vdiff_peak"]
    q_max = vpk / ((2 * np.pi * f0) ** 2 * tank_inductance_h(scale))
    dq = KICK_FC * 1e-15
    isf, kicks = {}, {}
    for node, key, h in [("outp", "outp", HARMONICS_TANK), ("outn", "outn", HARMONICS_TANK),
                         ("xdut.lt", "lt", HARMONICS_CM), ("xdut.ls", "ls", HARMONICS_CM)]:
        x, dphi = (kt if node in kt["kicks"] else kc)["kicks"][node]
        g = isf_from_kicks(dphi, dq, q_max)
        isf[key] = isf_fit(x, g, h)
        kicks[key] = (x, g)
    xg = phase_grid(N_BIAS)
    gam = np.column_stack([fourier_eval(isf[k], xg) for k in INJ_NAMES])
    gd = gam[:, 0] - gam[:, 1]

    dens, n_gmin = res["noise"]
    groups = source_budget(gam, dens, q_max)
    a2 = sum(g["a2"] for g in groups.values())
    a3 = sum(g["a3"] for g in groups.values())
    times["total_s"] = time.time() - t_start
    nodes, volts, f0_bias, vpk_bias, _ = res["bias"]
    result = dict(f0_hz=f0, code=code, q_max=q_max, vdiff_peak=vpk, isf_rms=rms(gd), isf_dc=cycle_mean(gd),
                pn_1mhz_dbc=float(l_dbc(a2, a3, 1e6)), a2=a2, a3=a3, sources=groups, isf=isf, kicks=kicks,
                coil_l_scale=scale, f0_bias_hz=f0_bias, vdiff_peak_bias=vpk_bias,
                kick_resid_s=dict(tank=kt["resid_s"], cm=kc["resid_s"]), n_hold_nodes=len(nodes), times_s=times,
                noise_ops=N_BIAS * 2 * len(noise_outputs()), noise_ops_gmin=n_gmin,
                vdiff_peak_end=kt["vdiff_peak_end"])
    write_result(workdir / "pn_result.json", result, corner)
    return result


def write_result(path, r, corner):
    """The result as JSON beside the decks (generated by benches/pn.py's dco_noise)."""
    def plain(v):
        if isinstance(v, dict):
            return {k: plain(x) for k, x in v.items()}
        if isinstance(v, (list, tuple)):
            return [plain(x) for x in v]
        if isinstance(v, np.ndarray):
            return v.tolist()
        if isinstance(v, (np.floating, np.integer)):
            return v.item()
        return v
    out = dict(generator="benches/pn.py dco_noise", corner=corner, **plain(r))
    Path(path).write_text(json.dumps(out, indent=1))
