"""The loop bench's model comparison from the logic's own state (design review T4, issue 14
items 4 and 5), on the model alone: a synthetic "run" is model/loop.py's own loop, its
registers logged after each clk_fb edge as tb/loop_cosim.v's harness logs them
(STATE_COLS), its step STEP_MARGIN cycles after gear 2's entry as at slow and fast.

  - simulate(start=...) from the registers at the step and the run's error there gives
    the run's own response, cycle for cycle;
  - model_response (placement 0) against that run: step_error_pct under 0.5 %, and
    calibrated_dco finds a DCO offset put into the run (the probe's f0 off the loop's);
  - step_error_spread_pct is the range of step_error_pct over the PLACEMENTS placements,
    placement 0 being the figure;
  - a missing state log fails (a check that can't run fails).
No simulator.
"""
import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import loop as loop_model  # noqa: E402


def _load_loop_bench():
    spec = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


lb = _load_loop_bench()
SEQ_OF = {state: code for code, state in loop_model.STATE_OF_SEQ.items()}

# a DCO probe at slow with the extracted DCO (docs/notes/loop-step-error-extracted-slow.md:
# kfine 0.969 MHz, kp_acq 368 kHz, kp_trk 101.5 kHz at code 42); mids and coarse steps set here
PROBE = dict(code=42, f16_hz=4.0e9 - 0.3e6, kfine_hz=0.969e6, kp_acq_hz=368e3, kp_trk_hz=101.5e3,
             acq_mid_hz=20e3, trk_mid_hz=5e3, coarse_steps_hz={41: 9.0e6, 42: 9.0e6})


def registers_of(lg, t_ps, u):
    """The harness's log line (STATE_COLS) for the model's logic after an edge."""
    return dict(t_ps=t_ps, seq_state=SEQ_OF.get(lg.state, 0), level=lg.level, cnt=lg.cnt, c=lg.code,
                int=lg.integ, acc=lg.acc, units=lg.fine, upd=int(u > 0), lock=int(lg.lock), ld_win=lg.lwin,
                ld_ups=lg.lups, ld_spoiled=int(lg.lspoil), ld_good=lg.lgood, ld_run=lg.lrun,
                ld_last=int(lg.llast > 0), ride_arm=int(lg.rarm), ride_rep=int(lg.rrep), avg=lg.iavg, step_en=0)


def synthetic_run(dco, n, ks, e0_s, int0):
    """The model's loop as the bench sees a run: per (analyse's dict) and the state log."""
    lg = loop_model.Logic(lb.REGS, dco.code0, int0, 0, loop_model.G0)
    e, u = e0_s, 0
    rows, es, gear, lock = [], [], [], []
    for k in range(n):
        if k == ks:
            e -= lb.STEP_PS * 1e-12
        if k > 0:
            lg.edge(u)
        d = loop_model.detector(e)
        f = dco.frequency(lg.code, lg.fine, d, lg.gear)
        rows.append(registers_of(lg, int(round((lb.T0_REF_S + k * lb.T_REF_S + e) * 1e12)), u))
        es.append(e)
        gear.append(lg.gear)
        lock.append(lg.lock)
        e, u = e + loop_model.N_DIV / f - loop_model.T_REF_S, d
    log = {c: np.array([r[c] for r in rows]) for c in lb.STATE_COLS}
    log["t_s"] = log["t_ps"] * 1e-12
    per = dict(ref_edges=lb.T0_REF_S + np.arange(n) * lb.T_REF_S, e_s=np.array(es), gear=np.array(gear),
               lock=np.array(lock, bool), step_cycle=ks)
    return per, log


def run_with(offset_hz, e0_s=0.1e-9):
    dco = loop_model.Dco(**{**lb.fitted_dco(PROBE).__dict__})
    dco.f0_hz += offset_hz
    int0 = lb.preload_lsb(PROBE)
    free = loop_model.simulate(dco, lb.REGS, 400, e0_s=e0_s, int0_lsb=int0)
    ks = int(np.flatnonzero(free["gear"] == 2)[0]) + lb.STEP_MARGIN
    return synthetic_run(dco, ks + lb.AFTER_STEP, ks, e0_s, int0) + (dco,)


def test_simulate_from_the_state_at_the_step_is_the_run():
    per, log, dco = run_with(0.0)
    ks = per["step_cycle"]
    rows = lb.state_rows(per, log)
    assert (rows[:] == np.arange(len(rows))).all()
    out = loop_model.simulate(dco, lb.REGS, lb.AFTER_STEP, e0_s=per["e_s"][ks], start=lb.logged_state(log, rows[ks]))
    assert np.abs(out["e_s"] - per["e_s"][ks:]).max() < 1e-16


@pytest.mark.parametrize("offset_hz", [0.0, 0.6e6, -1.0e6])
def test_model_response_reproduces_the_run_and_finds_the_dco_offset(offset_hz):
    per, log, _ = run_with(offset_hz)
    shift, theta, outs = lb.model_response(PROBE, per, log, lb.PLACEMENTS)
    assert shift == pytest.approx(offset_hz, abs=10e3)
    assert lb.step_error_pct(per, outs[0]["e_s"], 0, lb.COMPARE, theta) < 0.5
    spread, figs = lb.step_error_spread(per, outs, lb.COMPARE, theta)
    assert len(figs) == lb.PLACEMENTS
    assert figs[0] == lb.step_error_pct(per, outs[0]["e_s"], 0, lb.COMPARE, theta)
    assert spread == pytest.approx(max(figs) - min(figs))


def test_missing_state_log_fails(tmp_path):
    with pytest.raises(RuntimeError, match="no logic state log"):
        lb.read_state(tmp_path / lb.STATE_FILE)
