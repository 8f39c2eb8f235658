"""The model bench's own arithmetic (benches/model.py) on signals with a known answer."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import model as bench  # noqa: E402

loop = bench.loop


def sawtooth(n, pp_s, period):
    """A sawtooth of peak-to-peak pp_s around zero: e_k = pp (k mod P) / (P - 1) - pp / 2."""
    k = np.arange(n)
    return pp_s * (k % period) / (period - 1) - pp_s / 2


def test_dj_of_a_sawtooth_is_its_peak_to_peak():
    e = sawtooth(2000, 4.0e-12, 17)
    assert bench.dj_pp_s(e, 0) == pytest.approx(4.0e-12, rel=1e-12)


def test_dj_window_leaves_out_the_cycles_before_lock():
    """A 100 ps pull-in before cycle 300, then a 3 ps sawtooth: dj from 300 is 3 ps."""
    e = np.concatenate([np.linspace(100e-12, 0, 300), sawtooth(2000, 3.0e-12, 9)])
    assert bench.dj_pp_s(e, 300, 2000) == pytest.approx(3.0e-12, rel=1e-12)
    assert bench.dj_pp_s(e, 0) == pytest.approx(101.5e-12, rel=1e-12)


def test_dj_of_an_empty_window_is_an_error():
    with pytest.raises(ValueError):
        bench.dj_pp_s(np.zeros(10), 10)


def test_tc_of_a_linear_f_of_t():
    """f(T) = 4 GHz (1 - 80 ppm/C (T - 25 C)): the fit gives -80 ppm/C from two or three points."""
    f = lambda t: 4.0e9 * (1 - 80e-6 * (t - 25.0))  # noqa: E731
    assert bench.tc_fit_ppm_per_c([15, 35], [f(15), f(35)], 4.0e9) == pytest.approx(-80.0, rel=1e-9)
    assert bench.tc_fit_ppm_per_c([15, 25, 35], [f(15), f(25), f(35)], 4.0e9) == pytest.approx(-80.0, rel=1e-9)


def test_run_loop_without_drift_is_the_models_simulate():
    """With no drift and no hysteresis the bench's loop is model/loop.py's, cycle for cycle."""
    dco = loop.Dco(f0_hz=4.0e9 - 15.3 * 1.1e6, code0=30, kfine_hz=1.1e6, kp_acq_hz=410e3, kp_trk_hz=103e3)
    a = loop.simulate(dco, bench.REGS, 1200, e0_s=0.3e-9, int0_lsb=15 * loop.ONE, offset_s=0.7e-12)
    b = bench.run_loop(dco, bench.REGS, 1200, e0_s=0.3e-9, int0_lsb=15 * loop.ONE, flips_s=(0.7e-12, 0.7e-12))
    for key in ("e_s", "d", "gear", "lock", "integ", "code"):
        assert np.array_equal(a[key], b[key]), key


def test_drift_moves_the_integrator_by_the_drift_over_the_fine_unit():
    """A locked loop under a DCO drift of -D Hz holds its frequency: the integrator rises by
    D / kfine units (within a tracking limit cycle), and no hop while it stays in range."""
    kfine = 1.1e6
    dco = loop.Dco(f0_hz=4.0e9 - 16 * kfine, code0=30, kfine_hz=kfine, kp_acq_hz=410e3, kp_trk_hz=103e3)
    n, start, rate = 9000, 1000, -500.0
    # LEARN_SKIP: no learning hops before the lock (they would hop C; tests/test_model_learn.py)
    out = bench.run_loop(dco, dict(bench.REGS, LEARN_SKIP=1), n, int0_lsb=16 * loop.ONE, drift=(start, rate, 2000))
    drift_hz = rate * (n - 1 - start + 1)
    assert out["drift_hz"][-1] == pytest.approx(drift_hz)
    rise_units = (out["integ"][-200:].mean() - out["integ"][800:1000].mean()) / loop.ONE
    assert rise_units == pytest.approx(-drift_hz / kfine, abs=0.1)
    assert out["hops"][-1] == 0


def test_hop_dco_puts_4_ghz_at_the_asked_integrator():
    kfine = 1.1e6
    dco = loop.Dco(f0_hz=4.0e9, code0=30, kfine_hz=kfine, trk_mid_hz=3e3, coarse_steps_hz={30: 13e6, 31: 14e6})
    d = bench.hop_dco(dco, 32, 20.0)
    assert d.frequency(32, 20, 0, 2) == pytest.approx(4.0e9, abs=1.0)
    assert d.frequency(31, 20, 0, 2) == pytest.approx(4.0e9 - 14e6, abs=1.0)
