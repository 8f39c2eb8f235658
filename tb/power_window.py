"""The locked window of benches/logic_power.py: clkgen (gate-level netlist or RTL, in
the wrapper tb/clkgen_power.v) closed around the loop model's DCO, divider and detector
as the logic's cocotb tests close it (tb/models.py, ClkgenEnv), started as the loop
bench starts it (its preload registers written through APB while en is low), run to the
lock, then LOCK_DELAY reference cycles (the loop bench's power window starts 2 reference
cycles after the lock), then a window of WINDOW reference cycles whose switching
activity is dumped (tb/clkgen_power.v's dump_on).

Not part of the regression (tb/run_cocotb.py runs tb/test_*.py only): benches/logic_power.py
runs it with its configuration in the JSON file $LOGIC_POWER_CFG:
  dco          model/loop.py's Dco fields (the fitted loop model's DCO)
  writes       {REGISTER: value} written before en rises
  window       reference cycles of the dump
  lock_delay   reference cycles from the lock to the window's start
  lock_limit   reference cycles from en within which the lock must come
  pclk_ps, residue_ps, start_offset_ps
and writes what the run did to the JSON file `result` of the configuration.
"""
import json
import os
import sys
from pathlib import Path

import cocotb
from cocotb.triggers import RisingEdge, Timer
from cocotb.utils import get_sim_time

sys.path.insert(0, str(Path(__file__).resolve().parent))
import models  # noqa: E402
from models import ClkgenEnv, T_REF_PS, now_ps  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import loop as loop_model  # noqa: E402


def bit(sig):
    """0 or 1, or None while unresolved."""
    v = sig.value
    return int(v) if v.is_resolvable else None


@cocotb.test(timeout_time=20, timeout_unit="us")
async def locked_window(dut):
    cfg = json.loads(Path(os.environ["LOGIC_POWER_CFG"]).read_text())
    d = dict(cfg["dco"])
    d["coarse_steps_hz"] = {int(k): v for k, v in d.get("coarse_steps_hz", {}).items()}
    dco = loop_model.Dco(**d)
    env = ClkgenEnv(dut, dco=dco, pclk_ps=cfg["pclk_ps"], residue_ps=cfg["residue_ps"])
    edges = []                     # per clk_fb edge: (time ps, lock, gear, c, fine units)

    def record(e):
        edges.append((now_ps(), bit(dut.lock), models.val(dut.gear), models.val(dut.c),
                      bin(models.val(dut.f)).count("1")))

    env.on_edge(record)
    await env.start(regs=cfg["writes"])
    t_en = now_ps()
    ref_en = env.ref_rises
    while bit(dut.lock) != 1:
        await RisingEdge(dut.clk_ref)
        if env.ref_rises - ref_en > cfg["lock_limit"]:
            raise AssertionError(f"no lock within {cfg['lock_limit']} reference cycles of en")
    t_lock = now_ps()
    ref_lock = env.ref_rises - ref_en
    n_lock = len(edges)
    for _ in range(cfg["lock_delay"]):
        await RisingEdge(dut.clk_ref)
    # the window starts between edges: the reference's and clk_fb's rising edges (locked)
    # lie start_offset_ps before, their falling edges half a period after them
    await Timer(cfg["start_offset_ps"], unit="ps")
    t0 = now_ps()
    dut.dump_on.value = 1
    k0 = len(edges)
    await Timer(cfg["window"] * int(T_REF_PS), unit="ps")
    t1 = now_ps()
    win = [e for e in edges[k0:] if t0 <= e[0] < t1]
    first_lock = next(k for k, e in enumerate(edges) if e[1] == 1)
    result = dict(t_en_ps=t_en, t_lock_ps=t_lock, lock_ref_cycles=ref_lock, lock_fb_edge=n_lock,
                  t0_ps=t0, t1_ps=t1, window_fb_edges=len(win),
                  lock_held=all(e[1] == 1 for e in edges[first_lock:]),
                  gears=sorted({e[2] for e in win}), codes=sorted({e[3] for e in win}),
                  units_min=min(e[4] for e in win), units_max=max(e[4] for e in win),
                  sim_time_ps=float(get_sim_time(unit="ps")),
                  trace=[list(e[1:]) for e in edges])
    Path(cfg["result"]).write_text(json.dumps(result, indent=1) + "\n")
    assert result["lock_held"], "the lock fell after it rose"
    assert result["gears"] == [2], f"gears in the window: {result['gears']}"
