"""The hop fit of benches/hops.py on synthetic zero crossings whose offset is known."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import hops  # noqa: E402


def crossings_with_hop(t1_s, t2_s, t_hop_s, offset_s, n=200, wobble_s=0.0, settle_s=2e-9):
    """Rising crossings of a DCO of period t1_s that changes to t2_s at t_hop_s with its
    phase continuous, then lags by offset_s; inside settle_s after the hop the crossings
    wander by a decaying wobble (what the fit must skip)."""
    k_h = t_hop_s / t1_s                       # phase at the hop, cycles (t_0 = 0)
    k = np.arange(n)
    t = np.where(k < k_h, k * t1_s, t_hop_s + (k - k_h) * t2_s + offset_s)
    after = (t > t_hop_s) & (t < t_hop_s + settle_s)
    return t + np.where(after, wobble_s * np.exp(-(t - t_hop_s) / 0.4e-9) * np.sin(k), 0.0)


@pytest.mark.parametrize("offset_ps", [-15.2, -0.3, 0.0, 0.7, 23.5])
@pytest.mark.parametrize("t1_ps, t2_ps", [(250.0, 249.1), (250.0, 250.9), (250.0, 250.0)])
def test_offset_is_recovered(offset_ps, t1_ps, t2_ps):
    t_hop = 30.3e-9
    tc = crossings_with_hop(t1_ps * 1e-12, t2_ps * 1e-12, t_hop, offset_ps * 1e-12, wobble_s=30e-12)
    r = hops.hop_offset(tc, t_hop, t_hop + 2.05e-9, fit_cycles=24, t_edge=t_hop - 50e-12)
    assert r["offset_s"] == pytest.approx(offset_ps * 1e-12, abs=1e-16)
    assert r["f_before_hz"] == pytest.approx(1 / (t1_ps * 1e-12), rel=1e-9)
    assert r["f_after_hz"] == pytest.approx(1 / (t2_ps * 1e-12), rel=1e-9)


def test_the_sign_late_edges_are_positive():
    """A DCO that runs slow for a while after the hop (its edges come later) reads positive."""
    t1 = 250e-12
    k = np.arange(200)
    t = k * t1
    t[k > 120] += np.minimum((k[k > 120] - 120) * 1e-12, 5e-12)   # 1 ps late a cycle for 5 cycles
    r = hops.hop_offset(t, 120.5 * t1, 140 * t1, fit_cycles=24)
    assert r["offset_s"] == pytest.approx(5e-12, abs=1e-16)


def test_a_missed_crossing_fails():
    t_hop = 30.3e-9
    tc = crossings_with_hop(250e-12, 249e-12, t_hop, 3e-12)
    tc = np.delete(tc, 125)                    # one crossing lost between the windows
    with pytest.raises(RuntimeError, match="missed or doubled"):
        hops.hop_offset(tc, t_hop, t_hop + 2e-9)


def test_too_few_crossings_fail():
    t_hop = 30.3e-9
    tc = crossings_with_hop(250e-12, 249e-12, t_hop, 3e-12, n=140)
    with pytest.raises(RuntimeError, match="after the hop"):
        hops.hop_offset(tc, t_hop, t_hop + 2e-9, t_next=t_hop + 6e-9)
    with pytest.raises(RuntimeError, match="before the hop"):
        hops.hop_offset(tc, 3e-9, 5e-9)


def test_bridge_edges_are_read_from_a_deck(tmp_path):
    deck = tmp_path / "d.sp"
    deck.write_text("* x\n.model dac_out dac_bridge out_low=0 out_high={vdd}\n+ t_rise=80p t_fall=0.12n\n")
    assert hops.bridge_edges(deck) == pytest.approx((80e-12, 120e-12))
    deck.write_text("* x\n.model dac_out dac_bridge out_low=0\n")
    with pytest.raises(RuntimeError, match="t_rise"):
        hops.bridge_edges(deck)


KICKS = dict(kicks_s=dict(carry_up=23e-12, carry_down=18e-12, carry_jump_up=24e-12, carry_jump_down=17e-12,
                          one_bit_up=3e-12, one_bit_down=-2e-12, fine_jump_up=2.5e-12, fine_jump_down=-2.25e-12),
             step_units=12, carry_step_units=10)


def test_bit_weights():
    assert hops.bit_weights(40, 41) == (1, 0)
    assert hops.bit_weights(41, 42) == (2, 1)
    assert hops.bit_weights(32, 31) == (31, 32)
    assert hops.bit_weights(15, 16) == (16, 15)


def test_kick_rule_by_the_weights_that_flip():
    """Each flipping bit adds its weight times one unit's kick that way; the fine jump
    adds its own part, scaled by the hop's step; the measured carry pair is taken as
    measured."""
    fj_up, fj_down = -0.5e-12, -0.25e-12             # fine_jump_* - one_bit_*
    assert hops.kick_for_hop(KICKS, 40, +1) == pytest.approx(3e-12 + fj_up)
    assert hops.kick_for_hop(KICKS, 40, -1) == pytest.approx(-2e-12 + fj_down)
    assert hops.kick_for_hop(KICKS, 41, +1) == pytest.approx(2 * 3e-12 - 2e-12 + fj_up)
    assert hops.kick_for_hop(KICKS, 15, -1) == pytest.approx(-16 * 2e-12 + 15 * 3e-12 + fj_down)
    assert hops.kick_for_hop(KICKS, 31, +1) == pytest.approx(24e-12)
    assert hops.kick_for_hop(KICKS, 31, -1) == pytest.approx(17e-12)
    assert hops.kick_for_hop(KICKS, 31, +1, step_units=5) == pytest.approx(23.5e-12)
    assert hops.kick_for_hop(KICKS, 40, +1, step_units=6) == pytest.approx(3e-12 + fj_up / 2)
    with pytest.raises(ValueError):
        hops.kick_for_hop(KICKS, 63, +1)


def test_plan_covers_the_kinds_both_ways():
    settings, kinds = hops.plan(12.4, 10.6)
    assert len(kinds) == len(settings) - 1
    got = dict(zip(kinds, zip(settings[:-1], settings[1:])))
    assert got["carry_up"] == ((31, 16), (32, 16)) and got["carry_down"] == ((32, 16), (31, 16))
    assert got["carry_jump_up"] == ((31, 16), (32, 5)) and got["carry_jump_down"] == ((32, 5), (31, 16))
    assert got["one_bit_up"] == ((40, 16), (41, 16)) and got["one_bit_down"] == ((41, 16), (40, 16))
    assert got["fine_jump_up"] == ((40, 16), (41, 4)) and got["fine_jump_down"] == ((41, 4), (40, 16))
    assert set(hops.KINDS) <= set(kinds)


def test_every_changing_line_ramps_from_the_same_instant():
    settings = [(31, 16), (32, 4)]
    t0, t_hop, _ = hops.schedule(settings, (100e-12, 100e-12))
    assert t_hop[0] == pytest.approx(t0[1] + 50e-12)
    for name in ["C5", "C0", "F4", "F15"]:
        line = hops.pwl(name, settings, t0, (100e-12, 100e-12))
        pts = [float(x) for x in line.split("PWL(")[1].rstrip(")").split()[0::2]]
        assert pts[1] == pytest.approx(t0[1]) and pts[2] == pytest.approx(t0[1] + 100e-12), name
    assert "PWL(0.000000e+00 {1*vdd})" in hops.pwl("F16", [(31, 17), (32, 17)], t0, (100e-12, 100e-12))
