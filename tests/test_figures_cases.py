"""The model bench's cocotb figures: their arithmetic (tb/figures_cases.py) on inputs with
known answers."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))
sys.path.insert(0, str(ROOT / "model"))
import figures_cases as fc  # noqa: E402
import loop  # noqa: E402


def test_delay_is_to_the_first_event_at_or_after_the_start():
    events = [1.0e6, 3.5e6, 2.0e6, 9.0e6]          # ps, not in order
    assert fc.delay_us(2.5e6, events) == pytest.approx(1.0)
    assert fc.delay_us(2.0e6, events) == pytest.approx(0.0)
    assert fc.delay_us(0.0, events) == pytest.approx(1.0)


def test_delay_without_a_later_event_is_none():
    assert fc.delay_us(10.0e6, [1.0e6, 2.0e6]) is None
    assert fc.delay_us(0.0, []) is None


def test_dco_survives_its_json():
    dco = loop.Dco(f0_hz=3.98e9, code0=41, kfine_hz=1.07e6, kp_acq_hz=420e3, kp_trk_hz=101e3,
                   acq_mid_hz=-12e3, trk_mid_hz=3e3, coarse_step_hz=13.5e6,
                   coarse_steps_hz={39: 13.1e6, 40: 13.4e6, 41: 13.9e6})
    back = fc.dco_from_json(fc.dco_to_json(dco), loop.Dco)
    assert back == dco
    assert back.coarse_offset_hz(43) == pytest.approx(13.9e6 + 13.5e6)


def test_preload_puts_the_dco_at_4ghz():
    """f0 = 4 GHz - 16.5 units - acq_mid: the preload is 16.5 units (16896 LSB) at code0."""
    dco = loop.Dco(f0_hz=4.0e9 - 16.5 * 1.1e6 - 50e3, code0=38, kfine_hz=1.1e6, acq_mid_hz=50e3)
    assert fc.preload(dco) == (38, 16896)
    assert dco.frequency(38, 16.5, 0, 0) == pytest.approx(4.0e9)


def test_preload_is_held_inside_the_fine_range():
    assert fc.preload(loop.Dco(f0_hz=4.1e9, code0=5, kfine_hz=1e6))[1] == 0
    assert fc.preload(loop.Dco(f0_hz=3.9e9, code0=5, kfine_hz=1e6))[1] == 32 * 1024 - 1


CASES = dict(a_us=[dict(name="one"), dict(name="two")], b_us=[dict(name="x")])


def test_worst_is_the_largest_of_each_row():
    recs = [dict(figure="a_us", case="one", value=1.5), dict(figure="a_us", case="two", value=2.25),
            dict(figure="b_us", case="x", value=0.5)]
    assert fc.worst(recs, CASES) == ({"a_us": 2.25, "b_us": 0.5}, [])


def test_a_failed_missing_or_empty_case_is_a_problem_and_hides_its_row():
    recs = [dict(figure="a_us", case="one", value=1.5), dict(figure="a_us", case="two", error="no lock"),
            dict(figure="b_us", case="x", value=None)]
    figs, problems = fc.worst(recs, CASES)
    assert figs == {}
    assert len(problems) == 2 and "no lock" in problems[0] and "gave no figure" in problems[1]
    figs, problems = fc.worst(recs[:1], CASES)
    assert figs == {} and sorted(problems) == ["a_us: case 'two' did not run", "b_us: case 'x' did not run"]


def test_every_row_has_cases_with_distinct_names_and_a_cap():
    for fig, cases in fc.CASES.items():
        names = [c["name"] for c in cases]
        assert names and len(set(names)) == len(names), fig
        assert fc.CAPS_US[fig] > 0
    assert any(abs(c["offset_hz"]) >= 30e6 for c in fc.CASES["lock_time_us"])   # R1: starts 30 MHz off
    assert max(abs(c["residue_ps"]) for c in fc.CASES["relock_us"]) == pytest.approx(1000.0)
