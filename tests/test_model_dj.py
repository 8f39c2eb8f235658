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
    # both pairs' steps preloaded (HOP_STEP's own): no learning hops before the lock (they
    # would hop C; tests/test_model_learn.py)
    out = bench.run_loop(dco, dict(bench.REGS, PRELOAD=1, PRE_CORR_DN=0x80, PRE_CORR_UP=0x80), n, int0_lsb=16 * loop.ONE, drift=(start, rate, 2000))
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


# ---- a hop's kick (model/loop.py's Dco.kicks_s, design review T1) -------------------

def test_hop_kick_is_the_pairs_entry_by_direction():
    dco = loop.Dco(kicks_s={loop.kick_key(31, 1): 21e-12, loop.kick_key(32, -1): -3e-12})
    assert dco.hop_kick_s(31, 32) == pytest.approx(21e-12)
    assert dco.hop_kick_s(33, 32) == pytest.approx(-3e-12)
    assert dco.hop_kick_s(32, 31) == 0.0                      # (31, 32) down: not in the table
    assert dco.hop_kick_s(32, 32) == 0.0
    assert loop.Dco().hop_kick_s(31, 32) == 0.0               # no table: an instant step


def test_a_kick_moves_the_phase_error_once_at_the_hop():
    """Gear 0 starts with the integrator under its centring margin, so the first edge hops
    down (32 -> 31). Up to that edge both runs are the same; at the next edge the phase
    error differs by that hop's kick exactly, in simulate and in the bench's loop alike."""
    kw = dict(f0_hz=4.0e9 - 3 * 1.1e6, code0=32, kfine_hz=1.1e6, kp_acq_hz=410e3, kp_trk_hz=103e3,
              coarse_steps_hz={31: 13e6})
    plain = loop.Dco(**kw)
    kicked = loop.Dco(**kw, kicks_s={loop.kick_key(31, -1): 8e-12, loop.kick_key(31, 1): 50e-12})
    for run in (lambda d: loop.simulate(d, bench.REGS, 40, int0_lsb=3 * loop.ONE),
                lambda d: bench.run_loop(d, bench.REGS, 40, int0_lsb=3 * loop.ONE)):
        a, b = run(plain), run(kicked)
        k = int(np.flatnonzero(a["code"] != 32)[0])
        assert a["code"][k] == 31
        assert np.array_equal(a["e_s"][:k + 1], b["e_s"][:k + 1])
        assert b["e_s"][k + 1] - a["e_s"][k + 1] == pytest.approx(8e-12, abs=1e-18)


def test_load_kicks_takes_ps(tmp_path):
    f = tmp_path / "kicks.json"
    f.write_text('{"kicks_ps": {"carry_up": 23.5, "one_bit_down": -3.0}, "step_units": 12, "carry_step_units": 11}')
    k = bench.load_kicks(f)
    assert k["kicks_s"] == pytest.approx({"carry_up": 23.5e-12, "one_bit_down": -3.0e-12})
    assert (k["step_units"], k["carry_step_units"]) == (12, 11)
    assert bench.load_kicks(bench.save_kicks(k)) == k
    f.write_text('{"carry_up": 1.0}')
    with pytest.raises(ValueError):
        bench.load_kicks(f)


def test_kick_table_from_the_hop_measurement():
    """With benches/hops.py in the tree: every pair up and down, the carry pair (31, 32)
    its measured carry plus the fine jump's share at that pair's step. Without it: the
    hook measures nothing and says so, and a table can't be built."""
    m = dict(kicks_s={"carry_up": 20e-12, "carry_down": 15e-12, "carry_jump_up": 21e-12, "carry_jump_down": 15e-12,
                      "one_bit_up": 3e-12, "one_bit_down": 2e-12, "fine_jump_up": 4e-12, "fine_jump_down": 2e-12},
             step_units=12, carry_step_units=12)
    if bench.HOPS_PY.exists():
        t = bench.kick_table(m, {31: 6.0, 40: 6.0})
        assert len(t) == 2 * 63
        assert t[loop.kick_key(31, 1)] == pytest.approx(20e-12 + (21e-12 - 20e-12) * 6.0 / 12)
        assert t[loop.kick_key(31, -1)] == pytest.approx(15e-12)
        assert t[loop.kick_key(40, 1)] == pytest.approx(3e-12 + (4e-12 - 3e-12) * 6.0 / 12)
    else:
        kicks, why = bench.measure_kicks(Path("unused"), "typ", {})
        assert kicks is None and "zero" in why
        with pytest.raises(RuntimeError):
            bench.kick_table(m, {})


# ---- case 2's forced hops from the lock code (design review T2) ----------------------

def test_hop_cases_cross_both_neighbours_and_the_pairs_two_codes_away():
    cases = bench.hop_cases(32)
    assert {(w, n) for _, w, n in cases} == {(1, 1), (-1, 1), (1, 2), (-1, 2)}
    assert bench.hop_pairs_needed(32) == [30, 31, 32, 33]


def test_two_hops_out_and_two_back_across_the_pairs_two_codes_away():
    """The drift reverses HOLD cycles after the second hop and the run ends HOLD cycles
    after the fourth: up across 32/33 and 33/34, then down across both."""
    kf = 1.0e6
    steps = {c: 11.8e6 for c in range(28, 38)}
    dco = loop.Dco(f0_hz=4.0e9 - 16 * kf, code0=32, kfine_hz=kf, kp_acq_hz=400e3, kp_trk_hz=100e3,
                   coarse_steps_hz=steps, coarse_step_hz=11.8e6)
    out, r = bench.hop_run(dco, 32, (0.0, 0.0), way=1, hops_out=2)
    assert [(h["pair"], h["direction"]) for h in r["hop"]] == [(32, 1), (33, 1), (33, -1), (32, -1)]
    assert len(out["e_s"]) == r["hop"][-1]["cycle"] + bench.HOLD
    assert r["codes"] == (32, 34)
