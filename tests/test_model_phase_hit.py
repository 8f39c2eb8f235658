"""The model bench's phase hits (benches/model.py, row phase_hit, design review T7): the
cases, the step as it enters the loop, the settling and the figures."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import model as bench  # noqa: E402

loop = bench.loop
DCO = loop.Dco(f0_hz=4.0e9 - 16 * 1.0e6, code0=32, kfine_hz=1.0e6, kp_acq_hz=400e3, kp_trk_hz=100e3,
               coarse_steps_hz={c: 11.8e6 for c in range(28, 38)}, coarse_step_hz=11.8e6)


def test_cases_cover_every_size_both_ways_with_and_without_noise():
    cases = bench.phase_hit_cases()
    assert len(cases) == len(bench.PHASE_HIT_PS) * 2 * 2 * bench.PHASE_HIT_DRAWS
    steps = {round(s * 1e12) for s, _, _ in cases}
    assert steps == {p for ps in bench.PHASE_HIT_PS for p in (ps, -ps)}
    assert max(steps) >= 200 and min(steps) <= -200
    assert {j for _, j, _ in cases} == {0.0, bench.PHASE_HIT_JITTER_S}


def test_the_step_comes_after_the_lock_and_moves_the_phase_error_by_itself():
    """The step lands `delay` cycles after the lock flag's rise; there the run and its twin
    without the step differ by the step exactly (the reference later: e falls)."""
    hit = (57, 30e-12)
    a = bench.run_loop(DCO, bench.REGS, 1500, int0_lsb=16 * loop.ONE, jitter_s=1.5e-12, seed=5, hit=hit)
    b = bench.run_loop(DCO, bench.REGS, 1500, int0_lsb=16 * loop.ONE, jitter_s=1.5e-12, seed=5, hit=(57, 0.0))
    k_rise = int(np.argmax(a["lock"] > 0))
    assert a["step_at"] == k_rise + 57 == b["step_at"]
    k = a["step_at"]
    assert np.array_equal(a["e_s"][:k], b["e_s"][:k])
    assert a["e_s"][k] - b["e_s"][k] == pytest.approx(-30e-12, abs=1e-18)


def test_settle_of_a_decay_into_a_flat_twin():
    """Twin flat at 0 (the band is +-1 ps); the run 50 ps e^(-n/50) from the step. Its mean
    over the 32 cycles from n is 50 e^(-n/50) g, g = (1 - e^(-32/50)) / (32 (1 - e^(-1/50))):
    it settles at the first n where that is at most 1 ps."""
    k, n = 100, 3000
    twin = np.zeros(n)
    e = np.zeros(n)
    e[k:] = 50e-12 * np.exp(-np.arange(n - k) / 50.0)
    g = (1 - np.exp(-32 / 50)) / (32 * (1 - np.exp(-1 / 50)))
    expect = int(np.floor(50 * np.log(50 * g))) + 1
    assert bench.settle_cycles(e, twin, k) == expect


def test_settle_leaves_out_a_limit_cycle_spike_but_not_a_shift():
    """Late in the run a one-cycle 10 ps spike moves the 32-cycle mean by 0.31 ps: still
    settled; 32 cycles at +1.2 ps move it past the 1 ps band inside the last 512 cycles:
    not settled within the run."""
    k, n = 100, 3000
    twin = np.zeros(n)
    e = np.zeros(n)
    e[2900] = 10e-12
    assert bench.settle_cycles(e, twin, k) == 0
    e[2800:2832] = 1.2e-12
    assert bench.settle_cycles(e, twin, k) is None


def test_settle_band_widens_with_the_twins_wander():
    """Twin ramping 0 to 4 ps over the run: band its range widened by 1 + 0.25 x 4 = 2 ps;
    the run 1.9 ps above the twin's top at the end is settled, 2.1 ps is not."""
    k, n = 100, 3000
    twin = np.linspace(0, 4e-12, n)
    for above, settled in ((1.9e-12, True), (2.1e-12, False)):
        e = twin.copy()
        e[-600:] = 4e-12 + above
        assert (bench.settle_cycles(e, twin, k) is not None) == settled


def test_settle_needs_cycles_after_the_step():
    with pytest.raises(ValueError):
        bench.settle_cycles(np.zeros(600), np.zeros(600), 100)


def test_figures_held_only_when_every_run_held_and_settled():
    ok = dict(step_s=10e-12, held=True, settle=80, run=40, overshoot_s=1e-12)
    assert bench.phase_hit_figures([ok, dict(ok, settle=120, overshoot_s=2.5e-12)]) == dict(
        phase_hit_runs=2, phase_hit_held=1, phase_hit_dropped=0, phase_hit_unsettled=0,
        phase_hit_settle_cycles_max=120, phase_hit_run_max=40, phase_hit_overshoot_ps=pytest.approx(2.5))
    fig = bench.phase_hit_figures([ok, dict(ok, step_s=-25e-12, held=False, run=97),
                                   dict(ok, step_s=300e-12, settle=None)])
    assert (fig["phase_hit_held"], fig["phase_hit_dropped"], fig["phase_hit_unsettled"]) == (0, 2, 1)
    assert fig["phase_hit_drop_min_ps"] == pytest.approx(25.0)
    assert fig["phase_hit_settle_cycles_max"] == 80 and fig["phase_hit_run_max"] == 97


def test_a_small_hit_rides_through():
    """A 5 ps hit, no noise: the lock and the spine hold, and it settles."""
    int0 = int(round(16 * loop.ONE))
    _, r = bench.phase_hit_run(DCO, int0, (0.0, 0.0), 5e-12, 0.0, seed=11)
    assert r["held"] and r["settle"] is not None


def test_overshoot_is_the_swing_past_the_twin_on_the_far_side():
    """A later reference steps e down by 20 ps: only a rise above the twin's top counts
    (here 3 ps above its 1 ps); the same trace mirrored for an earlier reference."""
    k, n = 10, 60
    twin = np.where(np.arange(n) % 2, 1e-12, -1e-12)
    e = twin.copy()
    e[k:] -= 20e-12 * np.exp(-np.arange(n - k) / 5.0)
    e[k + 30] = 4e-12
    assert bench.overshoot_s(e, twin, k, 20e-12) == pytest.approx(3e-12)
    assert bench.overshoot_s(-e, -twin, k, -20e-12) == pytest.approx(3e-12)
    assert bench.overshoot_s(twin, twin, k, 20e-12) == 0.0


def test_a_small_hit_does_not_swing_past_its_twin():
    """U2: a +10 ps hit on the test DCO, no noise: the ride (from gear 0's last level)
    keeps the swing past the no-hit twin within the row's 6 ps."""
    int0 = int(round(16 * loop.ONE))
    _, r = bench.phase_hit_run(DCO, int0, (0.0, 0.0), 10e-12, 0.0, seed=11)
    assert r["held"] and r["overshoot_s"] < 6e-12, r
