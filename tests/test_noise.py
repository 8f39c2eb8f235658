"""model/noise.py (the loop's phase noise, linearised) on loops and sources with known
answers: a first-order sampled loop (proportional path alone, no latency), for which

    G(z) = g / (z - 1),  g = K_bb (T / f0) Kp / 2,  closed-loop pole at z = 1 - g,

white timing noise of variance s^2 a cycle at the detector reaches the output as
s^2 g / (2 - g), and a random-walk DCO (increments of variance s^2 a cycle) as
s^2 / (g (2 - g)); the sign detector's gain sqrt(2/pi) / sigma; the reference floor's
x N (20 log10 32 dB) inside the loop's band; the hold's sinc^2. Then the arithmetic of
benches/noise_sources.py (edges' noise from .noise spectra) on spectra and waveforms with
closed forms."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import noise  # noqa: E402
import noise_sources  # noqa: E402

T = noise.T_REF_S
F0 = noise.F_DCO_HZ
trapezoid = noise.trapezoid


def first_order(g_loop, kbb):
    """Gains whose proportional path alone gives G = g / (z - 1) at K_bb = kbb."""
    kp = 2 * g_loop / (kbb * T / F0)
    return noise.Gains(kp_hz=kp, ki_hz=0.0, kfine_hz=1e6)


def grid(lo=1.0, n=400001):
    """0 < f <= f_ref / 2, linear and fine (the closed forms are over the whole band)."""
    return np.linspace(lo, 0.5 / T, n)


@pytest.mark.parametrize("g_loop", [0.02, 0.1, 0.5])
def test_white_input_through_first_order_loop(g_loop):
    kbb = 1e12
    gains = first_order(g_loop, kbb)
    f = grid()
    s = 0.3e-12
    out = trapezoid(noise.white(s) * noise.transfers(f, gains, kbb, held=False)["low"], f)
    assert out == pytest.approx(s ** 2 * g_loop / (2 - g_loop), rel=1e-3)


@pytest.mark.parametrize("g_loop", [0.02, 0.1, 0.5])
def test_random_walk_dco_through_first_order_loop(g_loop):
    """The sampled random walk's PSD, 2 s^2 T / |1 - z^-1|^2, through |1 / (1 + G)|^2."""
    kbb = 1e12
    gains = first_order(g_loop, kbb)
    f = grid(lo=1e-3, n=800001)
    s = 50e-15
    psd = 2 * s ** 2 * T / (4 * np.sin(np.pi * f * T) ** 2)
    out = trapezoid(psd * noise.transfers(f, gains, kbb, held=False)["dco"], f)
    assert out == pytest.approx(s ** 2 / (g_loop * (2 - g_loop)), rel=1e-3)


def test_dco_one_over_f2_through_a_high_pass():
    """L = a2 / f^2 through a slow first-order loop, f1 .. f2: the continuous high-pass's
    integral (A / fc) (atan(f2 / fc) - atan(f1 / fc)), A = 2 a2 / (2 pi f0)^2, fc = g f_ref / 2 pi."""
    g_loop, kbb, a2 = 0.01, 1e12, 10.0
    gains = first_order(g_loop, kbb)
    f1, f2 = 1e3, 1e6
    f = np.logspace(np.log10(f1), np.log10(f2), 20001)
    out = trapezoid(noise.dco_psd(a2)(f) * noise.transfers(f, gains, kbb, held=False)["dco"], f)
    a = 2 * a2 / (2 * np.pi * F0) ** 2
    fc = g_loop / (2 * np.pi * T)
    assert out == pytest.approx(a / fc * (np.arctan(f2 / fc) - np.arctan(f1 / fc)), rel=0.01)


def test_timing_psd_and_phase_noise_agree():
    """L = S (2 pi f0)^2 / 2: a2 = 10 gives -110 dBc/Hz at 1 MHz."""
    assert noise.l_dbc(noise.dco_psd(10.0)(1e6)) == pytest.approx(-110.0, abs=1e-9)
    assert noise.l_dbc(noise.reference_psd(-150.0), f0_hz=noise.F_REF_HZ) == pytest.approx(-150.0, abs=1e-9)


def test_reference_floor_is_x32_inside_the_band():
    """Inside the loop's band the reference's phase reaches 4 GHz times N: -150 + 20 log10 32."""
    gains = noise.gains_from(100e3, 1e6, 6)
    src = noise.make_sources(gains, dsm=False)
    r = noise.jitter(gains, src, f1=1e3, f2=1e4, n=11)
    assert noise.l_dbc(r["psd"]["ref"][0]) == pytest.approx(-150 + 20 * np.log10(32), abs=0.05)


def test_k_bb_of_a_sign_detector():
    """E[sign(x) x] / var(x) for a Gaussian x: sqrt(2/pi) / sigma (a seeded sample)."""
    rng = np.random.default_rng(3)
    x = 1.7e-12 * rng.standard_normal(400000)
    assert np.mean(np.sign(x) * x) / np.var(x) == pytest.approx(noise.k_bb(1.7e-12), rel=0.01)


def test_sigma_fixed_point_of_a_first_order_loop():
    """Proportional path alone, white detector noise s and the residue: sigma solves
    sigma^2 = s^2 2 / (2 - g) + (pi/2 - 1) sigma^2 g / (2 - g),  g = K_bb(sigma) c Kp / 2."""
    kp = 100e3
    gains = noise.Gains(kp_hz=kp, ki_hz=0.0, kfine_hz=1e6)
    s = 0.8e-12
    src = {"pd": dict(psd=lambda f: np.full(np.shape(f), noise.white(s)), path="low")}
    got = noise.solve_sigma(gains, src)

    def h(sig):
        g_loop = noise.k_bb(sig) * T / F0 * kp / 2
        return sig ** 2 - s ** 2 * 2 / (2 - g_loop) - noise.BB_RESIDUE * sig ** 2 * g_loop / (2 - g_loop)
    a, b = 0.5e-12, 5e-12
    for _ in range(200):
        m = 0.5 * (a + b)
        a, b = (a, m) if h(m) > 0 else (m, b)
    assert got == pytest.approx(0.5 * (a + b), rel=2e-3)


def test_poles_and_stability_limit_of_a_first_order_loop():
    kbb = 1e12
    gains = first_order(0.3, kbb)
    assert np.max(np.abs(noise.poles(gains, kbb))) == pytest.approx(0.7, rel=1e-9)
    # stable while g < 2
    assert noise.k_max(gains) * T / F0 * gains.kp_hz / 2 == pytest.approx(2.0, rel=1e-4)


def test_hold():
    """R(f) = sinc^2(f T): 1 at low offsets, (2/pi)^2 at f_ref/2."""
    assert noise.hold(1.0) == pytest.approx(1.0, abs=1e-12)
    assert noise.hold(0.5 / T) == pytest.approx((2 / np.pi) ** 2, rel=1e-12)


def test_held_frequency_pulse_against_the_sampled_integrator():
    """The hold's meaning: a frequency df held for one cycle moves the clock's timing by a
    ramp, theta(t) = -(df/f0) (t u(t) - (t - T) u(t - T)), whose transform is
    -(df/f0) (1 - exp(-j w T)) / (j w)^2; the sampled loop's integrator gives the step
    theta_k = -(T/f0) df for k >= 1, transform (density T) -(T^2/f0) df / (z - 1). Their
    ratio is R(f)."""
    df = 1e6
    for f in (1e4, 1e6, 10e6, 40e6, 62.5e6):
        w = 2 * np.pi * f
        z = np.exp(1j * w * T)
        cont = -(df / F0) * (1 - 1 / z) / (1j * w) ** 2
        sampled = -(T ** 2 / F0) * df / (z - 1)
        ratio = cont / sampled
        assert abs(ratio.imag) < 1e-9
        assert ratio.real == pytest.approx(noise.hold(f), rel=1e-9)


def test_welch_of_a_white_sequence():
    rng = np.random.default_rng(5)
    s = 0.5e-12
    f, psd = noise.welch(s * rng.standard_normal(1 << 18), seg=1 << 12)
    assert np.mean(psd[1:-1]) == pytest.approx(noise.white(s), rel=0.02)


def test_jitter_sums_its_sources():
    gains = noise.gains_from(100e3, 1e6, 6, t_prop_s=100e-12)
    src = noise.make_sources(gains, 0.3e-12, 0.2e-12, noise.dco_psd(10.0))
    r = noise.jitter(gains, src)
    assert r["total_rms_s"] == pytest.approx(np.sqrt(sum(v ** 2 for v in r["rms_s"].values())), rel=1e-12)
    assert set(r["rms_s"]) == {"ref", "pd", "div", "dco", "dsm", "bb"}
    assert r["k_bb"] == pytest.approx(noise.k_bb(r["sigma_x_s"]), rel=1e-12)


# ---- benches/noise_sources.py ------------------------------------------------------

def test_switched_node_gathers_current_noise_over_its_window():
    """A white current S_i on a capacitance C (S_v = S_i / (2 pi f C)^2) gathered over t_w:
    S_i t_w / (2 C^2)."""
    s_i, c, t_w = 4e-24, 10e-15, 30e-12
    f = np.logspace(3, 15, 400001)
    got = noise_sources.sigma_switched(f, s_i / (2 * np.pi * f * c) ** 2, t_w)
    assert got ** 2 == pytest.approx(s_i * t_w / (2 * c ** 2), rel=1e-3)


def test_linear_node_of_a_single_pole():
    """S0 / (1 + (f / fc)^2) integrates to S0 fc pi / 2."""
    s0, fc = 1e-16, 3e9
    f = np.logspace(0, 16, 400001)
    got = noise_sources.sigma_linear(f, s0 / (1 + (f / fc) ** 2))
    assert got ** 2 == pytest.approx(s0 * fc * np.pi / 2, rel=1e-3)


def test_averaged_white_noise():
    """White S averaged over t: S / (2 t) (noise bandwidth 1 / 2t)."""
    s, t = 1e-15, 70e-12
    f = np.linspace(0, 1e14, 2000001)
    got = noise_sources.sigma_averaged(f, np.full_like(f, s), t)
    assert got ** 2 == pytest.approx(s / (2 * t), rel=1e-3)


def test_edge_of_a_ramp_and_its_window():
    """A ramp 0 -> 1.2 V over 100 ps starting at 1 ns: mid-rail at 1.05 ns, slope 12 mV/ps,
    10 % to 50 % in 40 ps; the last crossing before a time is the one found."""
    t = np.linspace(0, 3e-9, 3001)
    v = np.clip((t - 1e-9) / 100e-12, 0, 1) * 1.2
    v = np.where(t > 2e-9, 1.2 - np.clip((t - 2e-9) / 100e-12, 0, 1) * 1.2, v)
    t_x, slope = noise_sources.edge_at(t, v, 0.6, True, 3e-9)
    assert t_x == pytest.approx(1.05e-9, abs=1e-15)
    assert slope == pytest.approx(1.2 / 100e-12, rel=1e-9)
    assert noise_sources.rise_window(t, v, t_x, True, 0.0, 1.2) == pytest.approx(40e-12, abs=1e-15)
    t_f, slope_f = noise_sources.edge_at(t, v, 0.6, False, 3e-9)
    assert t_f == pytest.approx(2.05e-9, abs=1e-15)
    assert slope_f == pytest.approx(-1.2 / 100e-12, rel=1e-9)
    with pytest.raises(RuntimeError):
        noise_sources.edge_at(t, v, 0.6, True, 1.0e-9)


def test_node_values_leave_out_currents_and_model_internals():
    wave = {"time": np.array([0.0, 1.0]), "v(a)": np.array([0.0, 1.0]), "i(vdd)": np.array([1.0, 2.0]),
            "v(n.xm1.nsg13_lv_nmos#gp)": np.array([0.0, 0.0]), "v(x1.y)": np.array([1.2, 0.0])}
    vals = noise_sources.node_values(wave, 0.25)
    assert vals == {"a": pytest.approx(0.25), "x1.y": pytest.approx(0.9)}


def test_frozen_deck_holds_nodes_and_grounds_the_driver():
    body = "title\nVDD vdd 0 1.2\nX1 vdd 0 a b inv\n.end\n"
    vals = {"vdd": 1.2, "a": 0.1, "b": 0.6, "x1.m": 0.3}
    text = noise_sources.noise_deck(body, vals, {"vdd"}, {"a"}, "v(b)", "t")
    assert "VDD vdd 0 1.2 AC 1" in text
    assert "VG1 a 0 DC 0.1" in text
    assert "LH2 b hold2 1e+06" in text and "VH2 hold2 0 DC 0.6" in text
    assert "LH3 x1.m hold3 1e+06" in text
    assert "noise v(b) VDD dec" in text and text.rstrip().endswith(".end")
    ref = noise_sources.noise_deck(body, vals, {"vdd"}, {"a"}, "v(b)", "t", in_node="a")
    assert "VIN a 0 DC 0.1 AC 1" in ref and "noise v(b) VIN dec" in ref
