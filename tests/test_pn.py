"""The phase-noise method of benches/pn.py on cases whose answer is known in closed form.

An ideal LC tank of swing A and capacitance C has the ISF cos(x) in pn.py's convention
(x from the rising zero crossing, v = A sin x), Gamma_rms^2 = 1/2, so a white noise
current S_i gives L(df) = S_i / (4 q_max^2 (2 pi df)^2) with q_max = C A.
"""
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import pn  # noqa: E402
from measure import crossings  # noqa: E402

KT4 = 4 * 1.380649e-23 * 300.0


def ideal_kick_phase(x, dq, c, a):
    """Exact phase shift of a harmonic oscillator v = A sin(x) after a charge dq into C:
    the state (v, v'/w) = A (sin x, cos x) moves to (A sin x + dq/C, A cos x)."""
    return np.angle(np.exp(1j * (np.arctan2(a * np.sin(x) + dq / c, a * np.cos(x)) - x)))


def test_isf_of_ideal_tank_is_cos():
    c, a, dq = 1.5e-12, 0.5, 10e-15
    x = pn.phase_grid(24) + 0.1
    dphi = ideal_kick_phase(x, dq, c, a)
    gam = pn.isf_from_kicks(dphi, dq, c * a)
    coef = pn.isf_fit(x, gam, 7)
    xg = pn.phase_grid(256)
    g = pn.fourier_eval(coef, xg)
    assert np.max(np.abs(g - np.cos(xg))) < 0.02
    assert pn.rms(g) ** 2 == pytest.approx(0.5, rel=0.02)


def test_white_noise_into_ideal_tank_matches_closed_form():
    c, a, dq = 1.5e-12, 0.5, 10e-15
    q_max = c * a
    x = pn.phase_grid(24)
    coef = pn.isf_fit(x, pn.isf_from_kicks(ideal_kick_phase(x, dq, c, a), dq, q_max), 7)
    xg = pn.phase_grid(64)
    s_i = KT4 / 250.0                                  # a 250 Ohm tank loss
    a2 = pn.white_a2(pn.fourier_eval(coef, xg), np.full(64, s_i), q_max)
    for df in (1e5, 1e6, 1e7):
        assert 10 ** (pn.l_dbc(a2, 0.0, df) / 10) == pytest.approx(pn.ideal_tank_l(s_i, q_max, df), rel=0.03)


def test_cyclostationary_noise_weights_the_isf():
    """Noise on only while Gamma is largest (|cos x| > cos 30 deg) against the same
    noise all cycle: the ratio is (1/2pi) int_on cos^2 dx / (1/2): 0.609."""
    xg = pn.phase_grid(3600)
    g = np.cos(xg)
    s = np.where(np.abs(g) > np.cos(np.pi / 6), 1e-22, 0.0)
    ratio = pn.white_a2(g, s, 1e-12) / pn.white_a2(g, np.full_like(g, 1e-22), 1e-12)
    expect = (np.pi / 3 + np.sin(np.pi / 3)) / np.pi
    assert ratio == pytest.approx(expect, rel=0.005)


def test_flicker_upconverts_only_through_gamma_dc():
    xg = pn.phase_grid(256)
    k = np.full_like(xg, 1e-17)
    assert pn.flicker_a3(np.cos(xg), k, 1e-12) == pytest.approx(0.0, abs=1e-12 * pn.flicker_a3(np.cos(xg) + 0.1, k, 1e-12))
    a3 = pn.flicker_a3(np.cos(xg) + 0.1, k, 1e-12)
    assert a3 == pytest.approx(0.1 ** 2 * 1e-17 / (2 * 1e-24 * (2 * np.pi) ** 2), rel=1e-9)
    # a noise on only in the half cycle where cos > 0: Gamma_dc = (1/2pi) int cos = 1/pi
    half = np.where(np.cos(xg) > 0, 1e-17, 0.0)
    a3h = pn.flicker_a3(np.cos(xg), half, 1e-12)
    assert a3h == pytest.approx((1 / np.pi) ** 2 * 1e-17 / (2 * 1e-24 * (2 * np.pi) ** 2), rel=0.01)


def test_two_node_source_takes_the_difference_of_isfs():
    """A current from node p to node n (a transistor, a coil across the tank): its ISF is
    Gamma_p - Gamma_n; a common part of the two ISFs cancels."""
    xg = pn.phase_grid(128)
    gp, gn = 0.5 * np.cos(xg) + 0.3, -0.5 * np.cos(xg) + 0.3
    gam = np.column_stack([gp, gn])
    t = np.array([1.0, -1.0])
    s = 1e-22 * (1 + 0.5 * np.sin(xg))
    m = s[:, None, None] * np.outer(t, t)[None]
    assert pn.white_a2_nodes(gam, m, 1e-12) == pytest.approx(pn.white_a2(np.cos(xg), s, 1e-12), rel=1e-9)
    # flicker: the sign of the principal direction flips at random along the cycle in
    # the eigen-solver; the result must not
    k = 1e-17 * (1 + np.cos(xg)) ** 2
    km = k[:, None, None] * np.outer(t, t)[None]
    expect = pn.flicker_a3(np.cos(xg), k, 1e-12)
    assert pn.flicker_a3_nodes(gam, km, 1e-12) == pytest.approx(expect, rel=1e-6)


def test_device_totals_among_noise_vectors():
    """ngspice names a device's total onoise_<dev> and its generators onoise_<dev>_<gen>;
    r1 must be found although r10's vectors sort between r1 and r1's generators."""
    vecs = sorted(["onoise_r.x.r1", "onoise_r.x.r1_thermal", "onoise_r.x.r10", "onoise_r.x.r10_thermal",
                   "onoise_n.x.m1.nsg13_lv_nmos", "onoise_n.x.m1.nsg13_lv_nmos_flicker"])
    totals = [a for a in vecs if pn.has_prefixed(vecs, a + "_")]
    assert sorted(totals) == sorted(["onoise_r.x.r1", "onoise_r.x.r10", "onoise_n.x.m1.nsg13_lv_nmos"])


def test_cross_matrices_from_single_and_difference_powers():
    rng = np.random.default_rng(1)
    n_pts, n = 5, len(pn.INJ_NAMES)
    outs = pn.noise_outputs()
    m_true = np.zeros((3, n_pts, n, n))
    p = np.zeros((n_pts, len(outs), 3))
    for f in range(3):
        for k in range(n_pts):
            b = rng.normal(size=(n, 2))
            m = b @ b.T
            m_true[f, k] = m
            for o, pair in enumerate(outs):
                w = np.zeros(n)
                w[pair[0]] = 1
                if len(pair) == 2:
                    w[pair[1]] = -1
                p[k, o, f] = w @ m @ w
    assert np.allclose(pn.cross_matrices(p), m_true)


def synthetic_crossings(period, n, i_kicks, x_kicks, dphi, settle, seed=3):
    """Crossing times of an oscillator that settles (its period drifts, exponentially)
    and takes phase steps dphi from kicks at phase x_k after crossing i_k, each with a
    relaxation tail and the settle cycles after it disturbed. Returns (crossings, kick times)."""
    i = np.arange(n)
    tc = i * period + 0.4e-12 * n * (1 - np.exp(-i / 300.0))      # period ~0.1 % off at the start
    t_k = []
    rng = np.random.default_rng(seed)
    for ik, xk, d in zip(i_kicks, x_kicks, dphi):
        t_k.append(tc[ik] + xk / (2 * np.pi) * (tc[ik + 1] - tc[ik]))
        after = i > ik
        tail = np.where(after, 0.1 * d * np.exp(-(i - ik - 1) / 3.0), 0.0)
        tc = tc - (after * d - tail) * period / (2 * np.pi)
        tc[ik + 1:ik + 1 + settle] += rng.normal(scale=0.2e-12, size=settle)
    return tc + rng.normal(scale=0.5e-15, size=n), np.array(t_k)


def test_kick_phase_shifts_on_a_drifting_oscillator():
    period = 250e-12
    x_true = pn.phase_grid(20) + 0.3        # clear of the crossing before (pn's guard_s)
    i_k = 100 + np.arange(20) * 10
    dphi_true = 5e-3 * np.cos(x_true)
    tc, t_k = synthetic_crossings(period, 330, i_k, x_true, dphi_true, settle=2)
    x, dphi, per, res = pn.kick_phase_shifts(tc, t_k, settle_cycles=2)
    assert np.max(np.abs(dphi - dphi_true)) < 0.02 * 5e-3
    assert np.max(np.abs(np.angle(np.exp(1j * (x - x_true))))) < 0.01
    assert per == pytest.approx(period, rel=2e-3)


DECK = """* ideal differential LC tank with a smooth negative resistance (van der Pol)
.options method=trap
L1 outp outn {l}
R1 outp outn 1k
CP outp 0 {c}
CN outn 0 {c}
* -G v + G3 v^3 across the tank, G = 1.5 / 1 kOhm: swing limits where the cubic term balances
BNR outp outn I = -1.5m*V(outp,outn) + 0.5m*V(outp,outn)*V(outp,outn)*V(outp,outn)
IKICK0 0 outp PWL(0 0 10p 100u 60p 100u 70p 0)
{kicks}
.control
tran {step} {tstop} 0 {step} uic
wrdata wave.txt v(outp) v(outn)
quit
.endc
.end
"""


def test_kick_isf_of_an_ideal_lc_tank_in_ngspice(tmp_path):
    """Kicks into one tank node of an ideal LC (L = 2 nH across, 1.6 pF a node to
    ground, 2.8 GHz) in ngspice: Gamma_p = cos(x) / 2 with q_max = C_diff V_diff,peak,
    C_diff = 1 / (w0^2 L) (half of a single-node kick goes to the common mode), and the
    differential ISF cos(x), rms 1/sqrt(2)."""
    l, c = 2e-9, 1.6e-12
    f_lc = 1 / (2 * np.pi * np.sqrt(l * c / 2))
    period = 1 / f_lc
    plan, t_stop = pn.kick_schedule(["outp"], [24], period)
    kicks = pn.kick_source("K0", "outp", [t for _, t in plan])
    deck = DECK.format(l=l, c=c, kicks=kicks, step=f"{period / pn.STEPS:.6e}", tstop=f"{t_stop:.6e}")
    (tmp_path / "lc.sp").write_text(deck)
    proc = subprocess.run(["ngspice", "-b", "lc.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert proc.returncode == 0, proc.stdout[-2000:] + proc.stderr[-2000:]
    d = np.loadtxt(tmp_path / "wave.txt")
    t, vd = d[:, 0], d[:, 1] - d[:, 3]
    tc = crossings(t, vd, 0.0)
    times = np.array([t for _, t in plan])
    x, dphi, per, res = pn.kick_phase_shifts(tc, times, pn.SETTLE)
    m = (t > times[0] - 10 * period) & (t < times[0])
    vpk = 0.5 * (vd[m].max() - vd[m].min())
    q_max = vpk / ((2 * np.pi / per) ** 2 * l)
    dphi = dphi * pn.kick_signs(len(dphi))            # alternate kicks take charge out
    coef = pn.isf_fit(x, pn.isf_from_kicks(dphi, pn.KICK_FC * 1e-15, q_max), 5)
    xg = pn.phase_grid(256)
    g = pn.fourier_eval(coef, xg)
    assert np.max(np.abs(g - 0.5 * np.cos(xg))) < 0.03
    assert pn.rms(g - pn.fourier_eval(coef, xg + np.pi)) == pytest.approx(1 / np.sqrt(2), rel=0.03)
