"""Our own measurement code on signals whose answer is known in closed form."""
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import spice  # noqa: E402


def sine(f_hz, n_cycles=200, steps=50, phase=0.0, amp=0.4, offset=0.6):
    t = np.arange(n_cycles * steps + 1) / (steps * f_hz)
    return t, offset + amp * np.sin(2 * np.pi * f_hz * t + phase)


def test_frequency_of_a_sine_to_10_ppm():
    f = 4.0123e9
    t, v = sine(f)
    assert measure.freq_from_crossings(t, v, 0.6) == pytest.approx(f, rel=1e-5)


def test_frequency_difference_of_100_khz_at_4_ghz():
    """The proportional step is 25 ppm of the carrier: two windows of one record must resolve it."""
    f1, f2 = 4.0e9, 4.0e9 + 100e3
    t1, v1 = sine(f1, 2000)
    t2, v2 = sine(f2, 2000)
    d = measure.freq_from_crossings(t2, v2, 0.6) - measure.freq_from_crossings(t1, v1, 0.6)
    assert d == pytest.approx(100e3, rel=0.01)


def test_skip_and_count_cycles():
    t, v = sine(1e9, 100)
    assert measure.freq_from_crossings(t, v, 0.6, skip_cycles=10, cycles=50) == pytest.approx(1e9, rel=1e-6)


def test_no_crossings_is_an_error():
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(ValueError):
        measure.freq_from_crossings(t, np.zeros_like(t), 0.6)


def test_periods_of_a_chirp_step():
    """First half at 2 GHz, second at 2.5 GHz: periods 500 ps then 400 ps."""
    t_a = np.arange(0, 20 * 500e-12, 1e-12)
    t_b = np.arange(0, 20 * 400e-12, 1e-12)
    v = np.concatenate([np.sin(2 * np.pi * 2e9 * t_a), np.sin(2 * np.pi * 2.5e9 * t_b)])
    t = np.concatenate([t_a, t_a[-1] + 1e-12 + t_b])
    p = measure.periods(t, v, 0.0)
    assert p[2] == pytest.approx(500e-12, abs=0.5e-12)
    assert p[-2] == pytest.approx(400e-12, abs=0.5e-12)


def test_duty_cycle_of_a_pulse_train():
    t = np.arange(0, 100e-9, 1e-12)
    v = ((t % 500e-12) < 0.3 * 500e-12).astype(float)
    assert measure.duty_cycle(t, v, 0.5) == pytest.approx(0.3, abs=0.005)


def test_phase_error_sign_and_size():
    """Feedback 12 ps late on every edge, then 5 ps early: e = t_fb - t_ref."""
    ref = np.arange(20) * 8e-9
    fb = ref + np.where(np.arange(20) < 10, 12e-12, -5e-12)
    _, e = measure.phase_error(ref, fb)
    assert e[:10] == pytest.approx(np.full(10, 12e-12))
    assert e[10:] == pytest.approx(np.full(10, -5e-12))


def test_phase_error_drops_edges_without_a_partner():
    ref = np.arange(10) * 8e-9
    fb = ref[:5] + 1e-12
    t, e = measure.phase_error(ref, fb)
    assert len(e) == 5


def test_mean_power_of_a_square_current():
    """1 mA half the time at 1.2 V: 0.6 mW."""
    t = np.arange(0, 10e-9, 1e-12)
    i = np.where((t % 1e-9) < 0.5e-9, 1e-3, 0.0)
    assert measure.mean_power(t, i, 1.2) == pytest.approx(0.6e-3, rel=0.01)


def test_power_window_must_hold_samples():
    t = np.linspace(0, 1e-9, 10)
    with pytest.raises(ValueError):
        measure.mean_power(t, np.ones(10), 1.2, t0=2e-9, t1=3e-9)


def test_block_average():
    assert list(measure.block_average(np.arange(10), 4)) == [1.5, 5.5]


def test_figures_parses_name_equals_number():
    text = "f_low_ghz = 3.91\nnoise line\n offset_ps=-1.5e0 \nlocked = 1\n"
    assert spice.figures(text) == {"f_low_ghz": 3.91, "offset_ps": -1.5, "locked": 1.0}


def test_unknown_corner_is_refused():
    with pytest.raises(SystemExit):
        spice.corner_header("nokit")


def test_raw_file_round_trip(tmp_path):
    """ngspice writes a known RC step; the reader returns it: v = 1 - exp(-t/RC)."""
    deck = tmp_path / "rc.sp"
    deck.write_text("rc\nv1 in 0 pwl(0 0 1p 1)\nr1 in out 1k\nc1 out 0 1p\n.tran 10p 5n\n"
                    ".control\nset filetype=binary\nrun\nwrite rc.raw v(out)\n.endc\n.end\n")
    subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, check=True, capture_output=True)
    w = measure.read_raw(tmp_path / "rc.raw")
    t, v = w["time"], w["v(out)"]
    k = np.searchsorted(t, 1e-9)
    assert v[k] == pytest.approx(1 - np.exp(-t[k] / 1e-9), abs=0.01)


def test_full_swing_rises_counts_every_edge_of_a_rail_to_rail_clock():
    """200 periods of a 2 GHz clock from 0 to 1.14 V: each rise is full swing."""
    f, vdd = 2.0e9, 1.14
    t = np.arange(200 * 200 + 1) / (200 * f)
    v = np.where((t * f) % 1.0 < 0.5, vdd, 0.0)
    edges = measure.full_swing_rises(t, v, vdd / 2, 0.1 * vdd, 0.9 * vdd)
    assert len(edges) == 200   # one rise at the end of each period, the record's last sample too
    win = measure.full_swing_rises(t, v, vdd / 2, 0.1 * vdd, 0.9 * vdd, t0=10.1e-9, t1=60.1e-9)
    assert len(win) == 100


def test_full_swing_rises_finds_none_on_a_clock_stuck_near_the_rail():
    """A spine that only wobbles between 1.03 and 1.17 V never crosses mid-rail."""
    f, vdd = 2.0e9, 1.14
    t = np.arange(100 * 100 + 1) / (100 * f)
    v = 1.10 + 0.07 * np.sin(2 * np.pi * f * t)
    assert len(measure.full_swing_rises(t, v, vdd / 2, 0.1 * vdd, 0.9 * vdd)) == 0


def test_full_swing_rises_drops_runt_pulses():
    """Every other high pulse reaches only 0.8 V (above mid-rail, below 90 % of 1.14 V):
    half the rises count."""
    f, vdd = 2.0e9, 1.14
    t = np.arange(100 * 200 + 1) / (200 * f)
    k = np.floor(t * f).astype(int)
    high = np.where(k % 2 == 0, vdd, 0.8)
    v = np.where((t * f) % 1.0 < 0.5, high, 0.0)
    edges = measure.full_swing_rises(t, v, vdd / 2, 0.1 * vdd, 0.9 * vdd, t0=1e-9, t1=41e-9)
    assert len(edges) == 40
