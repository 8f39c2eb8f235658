"""The loop bench's path to its logic (design review T8; docs/notes/loop-cosim-case-folding.md).

ngspice folds the case of d_cosim's sim_args, so a run folder with a capital letter in
its path once gave Icarus a file that does not exist; XSPICE only warned ("mismatched
XSPICE/co-simulator input counts: 4/0") and the loop ran its whole length without its
logic. Here, in a run folder under a folder named with capital letters:
  - the bench's own short run (benches/loop.py: build_logic, loop_deck, run_deck; the
    transistor deck of the typical corner, two reference cycles) has its logic: RPH is
    driven high from reset (the logic's power-on re-phase), and ngspice printed no
    port-count warning;
  - the same deck with the compiled logic planted under its absolute path (the path the
    bench used to pass) and a run of 400 reference cycles stops at once with the bench's
    error, long before the transient could end;
  - cosim_arg refuses a name that case folding would change.
Needs ngspice, Icarus and the kit (the cells' models), as the bench does.
"""
import sys
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import measure  # noqa: E402
import loop_bench as lb  # noqa: E402  (tests/conftest.py)

# a DCO probe's figures, as dco_probe returns them: only the preloads are compiled from
# them (coarse code 40, integrator 16 units, the steps of the pairs (39, 40) and (40, 41))
PROBE = dict(code=40, f16_hz=4.0e9, kfine_hz=1.1e6, acq_mid_hz=0.0, coarse_steps_hz={39: 12.1e6, 40: 12.4e6})
SHORT_CYCLES = 2          # reference cycles of the short run (its stop: 2 ns + 2 x 8 ns)
LONG_CYCLES = 400         # the planted run's cap: 3.2 us, hours of transistor transient
STEP_PS = 5.0             # 50 time steps a DCO cycle, as the bench
AT_ONCE_S = 120.0         # the planted run must stop within this (its parse and set-up)


def run_folder(tmp_path):
    workdir = tmp_path / "ShrewdClock" / "Run_T8"
    workdir.mkdir(parents=True)
    assert workdir.as_posix() != workdir.as_posix().lower()
    return workdir


def test_cosim_arg_is_a_bare_lower_case_name():
    assert lb.cosim_arg("loop_cosim.vvp") == 'sim_args=["loop_cosim.vvp"]'
    for bad in ("Loop_cosim.vvp", "/work/Clone/build/loop_cosim.vvp", "run/loop_cosim.vvp"):
        with pytest.raises(ValueError):
            lb.cosim_arg(bad)


def test_short_run_from_a_capitalised_folder_has_its_logic(tmp_path):
    workdir = run_folder(tmp_path)
    vvp = lb.build_logic(workdir, PROBE, True)
    deck = lb.loop_deck(SHORT_CYCLES, STEP_PS, vvp)
    assert 'sim_args=["loop_cosim.vvp"]' in deck.files["loop_logic.sp"]
    out = lb.run_deck(deck, workdir, "loop", "typ", [])
    assert not lb.COSIM_FATAL.search(out)
    wave = measure.read_raw(workdir / "loop.raw")
    vdd = 1.2
    lb.logic_drove(wave, vdd)               # raises when RPH never rose
    assert wave["time"][-1] == pytest.approx(lb.T0_REF_S + SHORT_CYCLES * lb.T_REF_S, rel=1e-3)


def test_planted_absolute_path_stops_the_run_at_once(tmp_path):
    workdir = run_folder(tmp_path)
    vvp = lb.build_logic(workdir, PROBE, True)
    deck = lb.loop_deck(LONG_CYCLES, STEP_PS, vvp)
    # the path the bench passed before T8's fix: absolute, with capital letters
    deck.files["loop_logic.sp"] = deck.files["loop_logic.sp"].replace(
        'sim_args=["loop_cosim.vvp"]', f'sim_args=["{vvp.resolve()}"]')
    assert str(vvp.resolve()) in deck.files["loop_logic.sp"]
    t0 = time.monotonic()
    with pytest.raises(RuntimeError, match=r"the logic did not load in d_cosim") as err:
        lb.run_deck(deck, workdir, "loop", "typ", [])
    assert time.monotonic() - t0 < AT_ONCE_S
    assert lb.COSIM_FATAL.search(str(err.value))
    assert not (workdir / "loop.raw").exists()
    assert lb.COSIM_FATAL.search((workdir / "loop.log").read_text())   # the log up to the stop
