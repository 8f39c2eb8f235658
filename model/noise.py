"""Phase noise and integrated jitter of the locked loop (tracking, gear 2), linearised.

Time runs in reference cycles k (T = 1/f_ref = 8 ns, z = exp(j 2 pi f T)). Every signal is
a timing deviation in seconds (positive: late); every PSD is one-sided, s^2/Hz, over
0 .. f_ref/2. The output is the DCO's edge timing theta (4.0 GHz): integrated jitter in
seconds is the same for the DCO and for the fabric clock DCO/2 (2.0 GHz), up to the
divide-by-2's and the spine buffer's own edge noise, which is not added here.

    x_k     = theta_k + w_k - r_k + n_k                 the detector's input: clk_fb (DCO
                                                        timing + divider noise w) against
                                                        the reference (r), detector noise n
    d_k     = K_bb x_k + q_k,  K_bb = sqrt(2/pi) / sigma_x          bang-bang detector,
                                                        linearised for a Gaussian input of
                                                        rms sigma_x; q its residue, white,
                                                        var(q) = 1 - 2/pi, uncorrelated with x
    df_k    = Kp/2 [(1 - a) d_k + a d_{k-1}]            proportional cell, tracking step Kp,
                                                        switched a T after clk_fb's edge
            + Ki sum_{j<k} d_j                          integral: Ki = Kfine KI2 / 2^10 a cycle,
                                                        one cycle late (UPD on clk_fb's fall)
            + Kfine (1 - z^-1) e_dsm                    first-order delta-sigma's error,
                                                        white, var(e_dsm) = 1/12 unit^2
    theta_{k+1} = theta_k - (T / f0) df_k + phi_k       the DCO's timing over one cycle
                                                        (N/f = T (1 - df/f0)), phi its own

    G(z) = K_bb (T/f0) [Kp/2 ((1 - a) + a z^-1) + Ki z^-1 / (1 - z^-1)] / (z - 1)

    theta = Phi / (1 + G)                               DCO (Phi = phi / (z - 1)): high-pass
          - (T/f0) Kfine z^-1 e_dsm / (1 + G)           delta-sigma: high-pass
          + G / (1 + G) (r - w - n - q / K_bb)          reference, divider, detector and the
                                                        detector's residue: low-pass (in
                                                        phase at 4 GHz: x N against the
                                                        reference's phase at 125 MHz)
    x     = [Phi + DSM + (n + w - r)] / (1 + G) - G / (1 + G) q / K_bb

The lines above are the sampled loop (theta at clk_fb's edges). Between the edges the DCO's
frequency is held (the codes change once a cycle), so the clock's own timing, the one the
specification integrates, sees each correction of the loop through the hold: for f below
f_ref/2 the correction's continuous spectrum is the sampled one times
    R(f) = [P(f) / (j 2 pi f)] / [T^2 / (z - 1)] = sinc^2(f T),  P(f) = T sinc(f T) exp(-j pi f T)
(the hold P, integrated by the DCO, against the sampled integrator T / (z - 1) with the
sequence's density T), so
    theta(t) = Phi [1 - R G / (1 + G)] - R G / (1 + G) (n + w - r + q / K_bb) + R DSM / (1 + G)
(hold=True, the default; hold=False gives the sampled theta_k, for the closed forms of the
tests and the time-domain check).

Sources (PSD of the timing, one-sided):
    reference   S_r = 2 L_ref / (2 pi f_ref)^2, L_ref = -150 dBc/Hz, white over 0 .. f_ref/2
                (the floor as the detector samples it; a floor that runs on above f_ref/2
                folds into this band too, and is not added)
    detector, divider   S = 2 sigma^2 T (white, sigma^2 a cycle: benches/noise_sources.py)
    DCO         S_Phi = 2 L(f) / (2 pi f0)^2, L(f) = a2 / f^2 + a3 / f^3 (benches/pn.py)
    delta-sigma S = 2 (T Kfine / f0)^2 / 12 T (white at the DCO; the fine bank's first-order
                noise-shaped error integrated by the DCO)
    residue     S_q / K_bb^2 = 2 (pi/2 - 1) sigma_x^2 T (the bang-bang detector's own noise:
                the proportional step's limit cycle, linearised)
sigma_x is found by iteration (K_bb depends on it): sigma_x^2 = integral of S_x from
F_SIGMA_LO to f_ref/2. The integrated jitter is the integral of S_theta from f1 to f2
(10 kHz .. 62.5 MHz), each source apart and the total (RSS: independent sources).

Not included: the delta-sigma's and the limit cycle's tones (both taken white), the
DCO's noise folded by the sampling (and the sampled phase taken equal to the free-running
one below f_ref/2), the proportional step's own shape within the cycle (its delay a enters
the sampled loop only), the coarse hops and gear shifts (tracking only), the detector's
offset and hysteresis (no noise), and any flicker of the detector and divider.
"""
from dataclasses import dataclass

import numpy as np

trapezoid = getattr(np, "trapezoid", None) or np.trapz

F_REF_HZ = 125e6
T_REF_S = 1.0 / F_REF_HZ
N_DIV = 32
F_DCO_HZ = F_REF_HZ * N_DIV
L_REF_DBC = -150.0          # the reference's floor, dBc/Hz at f_ref (specification)
F1_HZ, F2_HZ = 10e3, 62.5e6  # the specification's integration band
F_SIGMA_LO = 1.0            # sigma_x's integral starts here (the loop's high-pass leaves
                            # nothing of the DCO's 1/f^2 and 1/f^3 below)
BB_RESIDUE = np.pi / 2 - 1  # var(q) / K_bb^2 / sigma_x^2 = (1 - 2/pi) / (2/pi)


def k_bb(sigma_x_s):
    """Gain of a sign detector for a Gaussian input of rms sigma_x: E[d x] / sigma_x^2."""
    return np.sqrt(2.0 / np.pi) / sigma_x_s


@dataclass
class Gains:
    """The tracking loop's figures, as the benches measure them (one corner)."""
    kp_hz: float                 # tracking proportional step: UP = 1 minus UP = 0, Hz
    ki_hz: float                 # integral: frequency a cycle per decision, Hz (Kfine KI2 / 2^10)
    kfine_hz: float              # one fine unit (the delta-sigma's step), Hz
    t_prop_s: float = 0.0        # the proportional step's delay after clk_fb's edge
    f0_hz: float = F_DCO_HZ
    t_ref_s: float = T_REF_S

    @property
    def a(self):
        return self.t_prop_s / self.t_ref_s


def zf(f_hz, t_ref_s=T_REF_S):
    return np.exp(2j * np.pi * np.asarray(f_hz, float) * t_ref_s)


def open_loop(f_hz, g, kbb):
    """G(z) = K_bb (T/f0) [Kp/2 ((1 - a) + a z^-1) + Ki z^-1 / (1 - z^-1)] / (z - 1)."""
    z = zf(f_hz, g.t_ref_s)
    zi = 1.0 / z
    filt = 0.5 * g.kp_hz * ((1 - g.a) + g.a * zi) + g.ki_hz * zi / (1 - zi)
    return kbb * (g.t_ref_s / g.f0_hz) * filt / (z - 1)


def low_pass(f_hz, g, kbb):
    """|G / (1 + G)|^2: reference, divider, detector to the output."""
    G = open_loop(f_hz, g, kbb)
    return np.abs(G / (1 + G)) ** 2


def high_pass(f_hz, g, kbb):
    """|1 / (1 + G)|^2: the DCO and the delta-sigma to the output; everything but the
    residue to the detector's input."""
    G = open_loop(f_hz, g, kbb)
    return np.abs(1 / (1 + G)) ** 2


def hold(f_hz, t_ref_s=T_REF_S):
    """R(f) = sinc^2(f T): the held frequency's correction against the sampled one."""
    return np.sinc(np.asarray(f_hz, float) * t_ref_s) ** 2


def transfers(f_hz, g, kbb, held=True):
    """|H|^2 to the output for each path: 'low' (reference, divider, detector, residue),
    'dco', 'dsm'."""
    G = open_loop(f_hz, g, kbb)
    r = hold(f_hz, g.t_ref_s) if held else 1.0
    t = G / (1 + G)
    return {"low": np.abs(r * t) ** 2, "dco": np.abs(1 - r * t) ** 2, "dsm": np.abs(r / (1 + G)) ** 2}


def white(sigma_s, t_ref_s=T_REF_S):
    """One-sided PSD of a white sequence of rms sigma a cycle: 2 sigma^2 T."""
    return 2.0 * sigma_s ** 2 * t_ref_s


def reference_psd(l_dbc=L_REF_DBC, f_ref_hz=F_REF_HZ):
    """A phase-noise floor L (dBc/Hz at f_ref) as timing: 2 L / (2 pi f_ref)^2."""
    return 2.0 * 10 ** (l_dbc / 10) / (2 * np.pi * f_ref_hz) ** 2


def dco_psd(a2, a3=0.0, f0_hz=F_DCO_HZ):
    """The DCO's L(f) = a2/f^2 + a3/f^3 (linear, per Hz) as a timing PSD function of f."""
    def s(f_hz):
        f = np.asarray(f_hz, float)
        return 2.0 * (a2 / f ** 2 + a3 / f ** 3) / (2 * np.pi * f0_hz) ** 2
    return s


def dsm_psd(g):
    """The first-order delta-sigma's error through the DCO: (T Kfine / f0)^2 / 12, white."""
    return white(g.t_ref_s * g.kfine_hz / g.f0_hz / np.sqrt(12.0), g.t_ref_s)


def l_dbc(s_theta, f0_hz=F_DCO_HZ):
    """Timing PSD to single-sideband phase noise at f0: L = S (2 pi f0)^2 / 2, in dBc/Hz."""
    return 10 * np.log10(np.asarray(s_theta) * (2 * np.pi * f0_hz) ** 2 / 2)


def _const(v):
    return lambda f: np.full(np.shape(f), float(v))


def _grid(lo, hi, n):
    return np.logspace(np.log10(lo), np.log10(hi), n)


def sigma_x(g, kbb, sources, f_lo=F_SIGMA_LO, n=4000):
    """rms of the detector's input for a given K_bb: integral of S_x over f_lo .. f_ref/2,
    the residue taken at the sigma_x that sets this K_bb (sqrt(2/pi) / K_bb)."""
    f = _grid(f_lo, 0.5 / g.t_ref_s, n)
    hp, lp = high_pass(f, g, kbb), low_pass(f, g, kbb)
    s = sum(src["psd"](f) for src in sources.values()) * hp
    s = s + lp * white(np.sqrt(BB_RESIDUE) * np.sqrt(2 / np.pi) / kbb, g.t_ref_s)
    return float(np.sqrt(trapezoid(s, f)))


def poles(g, kbb):
    """Closed-loop poles: roots of z (z - 1)^2 + K c [Kp/2 ((1 - a) z + a)(z - 1) + Ki z],
    c = T / f0 (1 + G = 0 times z (z - 1)^2; without the integral, times z (z - 1))."""
    c = kbb * g.t_ref_s / g.f0_hz
    kp2 = 0.5 * g.kp_hz
    if g.ki_hz == 0:   # no integral: the factor (z - 1) cancels, z (z - 1) + K c Kp/2 ((1 - a) z + a)
        return np.roots(np.array([1.0, -1.0, 0.0]) + c * kp2 * np.array([0.0, 1 - g.a, g.a]))
    base = np.array([1.0, -2.0, 1.0, 0.0])                           # z (z - 1)^2
    prop = kp2 * np.polymul([1 - g.a, g.a], [1.0, -1.0])             # ((1-a) z + a)(z - 1)
    integ = np.array([g.ki_hz, 0.0])                                 # Ki z
    return np.roots(base + c * np.concatenate([[0.0], np.polyadd(prop, integ)]))


def k_max(g, lo=1e6, hi=1e18):
    """The largest K_bb with every closed-loop pole inside the unit circle (bisection)."""
    def ok(k):
        return np.max(np.abs(poles(g, k))) < 1.0
    if not ok(lo):
        raise ValueError("the linearised loop is unstable at any gain")
    while hi / lo - 1 > 1e-6:
        m = np.sqrt(lo * hi)
        lo, hi = (m, hi) if ok(m) else (lo, m)
    return lo


def solve_sigma(g, sources, hi=1e-9, rel=1e-6):
    """sigma_x = sigma_x(K_bb(sigma_x)): bisection on log sigma of h(s) = s - sigma_x(K(s)),
    over the sigmas whose K_bb leaves the sampled loop stable (k_max). h < 0 at the stable
    end means that the linearised loop has no stable fixed point (ValueError)."""
    def h(s):
        return s - sigma_x(g, k_bb(s), sources)
    lo = k_bb(1.0) / k_max(g) * 1.001    # sigma whose K_bb is just inside the stable range
    a, b = lo, hi
    ha, hb = h(a), h(b)
    if ha > 0 or hb < 0:
        raise ValueError(f"sigma_x not bracketed in {lo:g} .. {hi:g} s (h = {ha:g}, {hb:g}): no stable fixed point")
    while b / a - 1 > rel:
        m = np.sqrt(a * b)
        if h(m) > 0:
            b = m
        else:
            a = m
    return np.sqrt(a * b)


def make_sources(g, sigma_pd_s=None, sigma_div_s=None, dco=None, l_ref_dbc=L_REF_DBC, dsm=True):
    """The model's noise sources: {name: dict(psd=callable of f, path='low'/'dco'/'dsm', about)}.
    dco: a callable timing PSD (dco_psd) or None."""
    src = {"ref": dict(psd=_const(reference_psd(l_ref_dbc)), path="low",
                       about=f"reference floor {l_ref_dbc:g} dBc/Hz at {F_REF_HZ / 1e6:g} MHz")}
    if sigma_pd_s is not None:
        src["pd"] = dict(psd=_const(white(sigma_pd_s, g.t_ref_s)), path="low", about="detector and replica path")
    if sigma_div_s is not None:
        src["div"] = dict(psd=_const(white(sigma_div_s, g.t_ref_s)), path="low", about="divider chain")
    if dco is not None:
        src["dco"] = dict(psd=dco, path="dco", about="DCO")
    if dsm:
        src["dsm"] = dict(psd=_const(dsm_psd(g)), path="dsm", about="fine bank's delta-sigma")
    return src


def jitter(g, sources, f1=F1_HZ, f2=F2_HZ, n=3000, held=True):
    """The loop's output noise: sigma_x (iterated), K_bb, each source's PSD at the output on
    a log grid f1 .. f2 and its integral, the total. held: the clock's own timing (True) or
    the sampled theta_k (False). Returns a dict:
        sigma_x_s, k_bb, f_hz, psd {name: S_theta}, rms_s {name: s}, total_rms_s,
        bw_hz (where |G/(1+G)|^2 falls to 1/2), peak_db (|G/(1+G)|^2's peak)."""
    s_x = solve_sigma(g, sources)
    kbb = k_bb(s_x)
    f = _grid(f1, f2, n)
    h = transfers(f, g, kbb, held)
    psd = {name: src["psd"](f) * h[src["path"]] for name, src in sources.items()}
    psd["bb"] = h["low"] * white(np.sqrt(BB_RESIDUE) * s_x, g.t_ref_s)
    rms = {name: float(np.sqrt(trapezoid(s, f))) for name, s in psd.items()}
    total = float(np.sqrt(sum(r ** 2 for r in rms.values())))
    fb = _grid(1e3, 0.5 / g.t_ref_s, 4000)
    lpb = low_pass(fb, g, kbb)
    below = np.nonzero(lpb < 0.5)[0]
    return dict(sigma_x_s=s_x, k_bb=kbb, f_hz=f, psd=psd, rms_s=rms, total_rms_s=total,
                bw_hz=float(fb[below[0]]) if len(below) else float("nan"),
                peak_db=float(10 * np.log10(lpb.max())))


def welch(x, t_ref_s=T_REF_S, seg=1 << 16, free=None):
    """One-sided PSD of a sequence (Hann windows of `seg` samples, half overlapped, the
    mean taken out of each): returns f, S (units^2/Hz). With `free` (the DCO's free-running
    timing, same length) the PSD is the held clock's: R X + (1 - R) P in each segment's
    spectrum (R = hold(f), X the sequence's, P the free-running timing's)."""
    x = np.asarray(x, float)
    w = np.hanning(seg)
    f = np.fft.rfftfreq(seg, t_ref_s)
    r = hold(f, t_ref_s)
    step = seg // 2
    acc, m = 0.0, 0
    for k in range(0, len(x) - seg + 1, step):
        y = x[k:k + seg]
        spec = np.fft.rfft((y - y.mean()) * w)
        if free is not None:
            q = np.asarray(free[k:k + seg], float)
            spec = r * spec + (1 - r) * np.fft.rfft((q - q.mean()) * w)
        acc = acc + np.abs(spec) ** 2
        m += 1
    if m == 0:
        raise ValueError("sequence shorter than one segment")
    s = 2.0 * t_ref_s * acc / m / np.sum(w ** 2)
    s[0] /= 2
    return f, s


def time_domain(dco, regs, int0_lsb, sigma_pd_s=0.0, sigma_div_s=0.0, a2=0.0, l_ref_dbc=L_REF_DBC,
                n=1 << 18, settle=4000, seed=1, f1=F1_HZ, f2=F2_HZ):
    """The check of the linearisation: model/loop.py's loop (its Logic: filter, delta-sigma,
    gears, lock) locked in tracking from the preload, with the noise sources drawn (seeded)
    a cycle at a time:
        x_k         = e_k + w_k - r_k + n_k         the detector decides on sign(x_k)
        e_{k+1}     = e_k + N / f_k - T + phi_k     phi: the DCO's white FM, var a2 T / f0^2
    (the DCO's 1/f^3 part is left out here). Returns the rms of x (the detector's input),
    the integrated jitter over f1 .. f2 of e (the DCO's timing at clk_fb's edges: rms_seq_s)
    and of the held clock (rms_s: welch's R e + (1 - R) p, p the DCO's free-running timing),
    each after `settle` cycles; with the lock flag's share of the cycles."""
    import loop  # model/loop.py
    rng = np.random.default_rng(seed)
    lg = loop.Logic(regs, dco.code0, int0_lsb, 0, loop.G2)
    sig_r = np.sqrt(reference_psd(l_ref_dbc) / 2 / T_REF_S)     # the floor's rms a cycle
    sig_phi = np.sqrt(a2 * T_REF_S) / F_DCO_HZ
    noise = rng.standard_normal((4, n + settle))
    e, u = 0.0, 0
    es, xs, locks = np.zeros(n + settle), np.zeros(n + settle), np.zeros(n + settle)
    free = np.cumsum(sig_phi * noise[3])      # the DCO's free-running timing, p_k
    for k in range(n + settle):
        code, fine = lg.edge(u) if k > 0 else (lg.code, lg.fine)
        x = e + sigma_div_s * noise[0, k] - sig_r * noise[1, k] + sigma_pd_s * noise[2, k]
        d = 1 if x > 0 else -1
        es[k], xs[k], locks[k] = e, x, lg.lock
        f = dco.frequency(code, fine, d, lg.gear)
        e = e + loop.N_DIV / f - T_REF_S + sig_phi * noise[3, k]
        u = d
    # e_k carries p_{k-1} (phi_k enters e_{k+1}): align the free-running timing with it
    es, xs, free = es[settle:], xs[settle:], np.concatenate([[0.0], free])[settle:settle + n]
    f, s_seq = welch(es)
    _, s = welch(es, free=free)
    band = (f >= f1) & (f <= f2)
    return dict(sigma_x_s=float(np.std(xs)), rms_s=float(np.sqrt(trapezoid(s[band], f[band]))),
                rms_seq_s=float(np.sqrt(trapezoid(s_seq[band], f[band]))),
                lock_share=float(locks[settle:].mean()), f_hz=f, psd=s, hops=lg.hops)


def gains_from(kp_trk_hz, kfine_hz, ki_lsb, t_prop_s=0.0, frac_bits=10):
    """The tracking loop's gains from the bench figures and the register KI2 (LSB a cycle)."""
    return Gains(kp_hz=kp_trk_hz, ki_hz=kfine_hz * ki_lsb / (1 << frac_bits), kfine_hz=kfine_hz,
                 t_prop_s=t_prop_s)


def plot(result, path, title):
    """Phase noise by source at the output (dBc/Hz at the DCO's 4.0 GHz), f1 .. f2: a small
    PNG. Returns False when matplotlib is not installed."""
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        return False
    f = result["f_hz"]
    names = {"dco": "DCO", "dsm": "delta-sigma", "bb": "bang-bang residue", "ref": "reference floor x32",
             "pd": "detector + replica", "div": "divider chain"}
    fig, ax = plt.subplots(figsize=(6.4, 4.4))
    total = sum(result["psd"].values())
    for name, s in result["psd"].items():
        ax.semilogx(f, l_dbc(s), lw=1.0, label=f"{names.get(name, name)}: {result['rms_s'][name] * 1e12:.3f} ps")
    ax.semilogx(f, l_dbc(total), "k", lw=1.6, label=f"total: {result['total_rms_s'] * 1e12:.3f} ps rms")
    ax.set_xlabel("offset from 4.0 GHz (Hz)")
    ax.set_ylabel("L(f) at the DCO (dBc/Hz)")
    ax.set_xlim(f[0], f[-1])
    top = np.ceil(l_dbc(total).max() / 10) * 10 + 5
    ax.set_ylim(top - 80, top)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7, loc="lower left")
    ax.set_title(title, fontsize=7)
    fig.tight_layout()
    fig.savefig(path, dpi=80)
    plt.close(fig)
    return True
