"""The loop bench's harness on the logic alone (design review T4, issue 14 items 4 and 5):
tb/loop_cosim.v with the state log the bench sets (STATE_LOG = 1) and the harness's
gear-2 trigger (STEP_ON_LOCK = 0: the bench's own runs follow the lock, which
tb/test_bench_schedule.py holds; this mode was the slow run of
docs/notes/loop-step-from-logic-state.md), in ngspice's d_cosim on Icarus, driven by
tb/cosim_smoke.sp's ideal clk_fb, reference and UPD (its own stimulus; its control block
replaced by this test's):

  - the state log holds one line a clk_fb rising edge, at that edge's time;
  - the step follows gear 2's entry by STEP_MARGIN reference cycles, and with a short
    AFTER_STEP `done` waits for the lock flag (such a run ends locked: row lock_corners);
  - from the logged registers of the first gear-2 edge, model/loop.py's logic
    (logic_from_state), fed the decisions the logic took (the log's upd), goes on cycle
    for cycle with the logic: the same coarse code, integrator, delta-sigma accumulator,
    fine units, state, lock detector window and run, and lock flag at every later edge.
Needs ngspice and Icarus (no kit: the deck has no transistor).
"""
import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import loop as loop_model  # noqa: E402
import registers  # noqa: E402


def _load_loop_bench():
    spec = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


lb = _load_loop_bench()

REGS = dict(registers.defaults(), LEARN_SKIP=1)
AFTER_STEP_SHORT = 4     # shorter than the gap from the step to the lock: done must wait for the lock
T_REF_NS = 8.0

CONTROL = """.control
tran 50p 1200n
meas tran t_gear2 when v(acq)=0.6 fall=1
meas tran t_step  when v(step_en)=0.6 rise=1
meas tran t_lock  when v(lock)=0.6 rise=1
meas tran t_done  when v(done)=0.6 rise=1
let t_gear2_ns = t_gear2*1e9
let t_step_ns = t_step*1e9
let t_lock_ns = t_lock*1e9
let t_done_ns = t_done*1e9
echo "t_gear2_ns = $&t_gear2_ns"
echo "t_step_ns = $&t_step_ns"
echo "t_lock_ns = $&t_lock_ns"
echo "t_done_ns = $&t_done_ns"
.endc
.end
"""


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    if not shutil.which("ngspice") or not shutil.which("iverilog"):
        pytest.fail("needs ngspice and Icarus (a check that can't run fails)")
    work = tmp_path_factory.mktemp("statelog")
    params = dict(PRE_C=40, PRE_INT=32000, STEP_ON_LOCK=0, STEP_MARGIN=lb.STEP_MARGIN,
                  AFTER_STEP=AFTER_STEP_SHORT, STATE_LOG=1)
    subprocess.run(["sh", str(ROOT / "tb" / "build_cosim.sh"), str(work)]
                   + [f"-Ploop_cosim.{k}={v}" for k, v in params.items()], check=True, capture_output=True)
    deck = (ROOT / "tb" / "cosim_smoke.sp").read_text()
    deck = deck[:deck.index(".control")] + CONTROL
    (work / "deck.sp").write_text(deck)
    (work / ".spiceinit").write_text("set num_threads=1\n")
    out = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=work, capture_output=True, text=True).stdout
    assert not lb.COSIM_FATAL.search(out), out[-2000:]
    figs = {}
    for line in out.splitlines():
        if " = " in line and line.split(" = ")[0].startswith("t_"):
            name, val = line.split(" = ")
            figs[name.strip()] = float(val)
    return figs, lb.read_state(work / lb.STATE_FILE)


def test_one_line_an_edge_at_its_time(run):
    _, log = run
    t_ns = log["t_ps"] / 1e3
    # tb/cosim_smoke.sp's clk_fb: first rise at 1 ns, 20 ps edges, 8 ns period
    k = (t_ns - 1.0) / T_REF_NS
    assert len(t_ns) >= 140
    assert abs(k - k.round()).max() * T_REF_NS < 0.03, "a logged edge off clk_fb's rising edge"
    assert (k.round()[1:] - k.round()[:-1] == 1).all(), "an edge missing or logged twice"


def test_step_follows_gear2_and_the_run_ends_locked(run):
    figs, log = run
    # the step STEP_MARGIN reference cycles after gear 2 (the reference's edges lag clk_fb's
    # by 3 ns, and step_en rises on a falling edge)
    assert 0 < figs["t_step_ns"] - figs["t_gear2_ns"] <= (lb.STEP_MARGIN + 1.5) * T_REF_NS
    assert figs["t_lock_ns"] > figs["t_step_ns"] + AFTER_STEP_SHORT * T_REF_NS, "the test needs the lock late"
    # done waited for the lock: within a reference cycle after it
    assert 0 < figs["t_done_ns"] - figs["t_lock_ns"] <= T_REF_NS + 0.1
    # the log's step_en column rises once, at the first clk_fb edge after the step
    on = log["step_en"] > 0
    first = int(on.argmax())
    assert on[first:].all() and abs(log["t_ps"][first] / 1e3 - figs["t_step_ns"]) <= T_REF_NS


def test_model_goes_on_from_the_logged_state_cycle_for_cycle(run):
    _, log = run
    g2 = [i for i, s in enumerate(log["seq_state"]) if s == 8]
    assert g2, "no gear 2 in the log"
    r0 = g2[0]
    lg = loop_model.logic_from_state(REGS, lb.logged_state(log, r0))
    assert lg.state == loop_model.G2 and lg.gear == 2
    checked = 0
    for r in range(r0 + 1, len(log["t_ps"])):
        u = 1 if log["upd"][r] else -1
        lg.edge(u)
        got = dict(c=lg.code, int=lg.integ, acc=lg.acc, units=lg.fine, ld_win=lg.lwin, ld_ups=lg.lups,
                   ld_run=lg.lrun, avg=lg.iavg, lock=int(lg.lock))
        want = {name: int(log[name][r]) for name in got}
        assert got == want, f"edge {r} ({r - r0} after the start): model {got}, logic {want}"
        assert loop_model.STATE_OF_SEQ.get(int(log["seq_state"][r])) == lg.state
        checked += 1
    assert checked >= 30
