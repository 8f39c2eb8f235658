"""The model bench's cocotb figures: clkgen (the whole logic, rtl/) against the fitted
loop model (tb/models.py ClkgenEnv with the corner's fitted model/loop.py Dco).

Not a regression test (its name does not start with test_, so tb/run_cocotb.py leaves it
out): benches/model.py runs it once a corner after its fit. It reads the fitted Dco from
the JSON file named by $FIGURES_DCO (tb/figures_cases.py dco_to_json) and writes one
record a case, {figure, case, value, note} or {figure, case, error}, to figures_clkgen.json
in its run folder (the simulator's working folder), rewritten after every case.
The cases and their caps are tb/figures_cases.py's CASES and CAPS_US; every time below
is simulated time.

lock_time_us       cold start, every register at its default (PRELOAD 0: the band
                   search, as test_clkgen.test_spine_and_clock_valid starts), the DCO's
                   f0 shifted by a process or temperature offset and the re-phase residue
                   set; from en (rst_n) rising to the lock flag's first rise. The lock
                   must then hold for LOCK_HOLD clk_fb cycles and clock-valid rise.
ref_loss_flag_us   locked from the preload (PRELOAD 1, figures_cases.preload: the fitted
                   Dco's code, the integrator for 4.0 GHz), clock-valid and TRACK_CYCLES more; the
                   reference stops after one of four consecutive edges; from that last
                   edge to the lost-reference flag (ref_lost) rising.
freq_step_flag_us  locked as above, then `delay` cycles more (0, 8, 16, 24: four places in
                   the monitor's slice of 32 cycles); the reference's period
                   changes by 1 % (up: T / 1.01, down: T / 0.99) from one of its edges
                   on, phase-continuous; from that edge to the lock flag falling. The
                   fall must be the monitor's (FLAGS.FREQ or FLAGS.RUN read back).
relock_us          locked as above; the reference stops for RELOCK_DROPOUT_US (the gap
                   between its last edge and its first edge back) and returns on its
                   grid; the lock must fall in the gap; from the first edge back to the
                   lock flag's rise.
"""
import json
import math
import os
import sys
from pathlib import Path

import cocotb
from cocotb.triggers import Edge, FallingEdge, First, RisingEdge, Timer

sys.path.insert(0, str(Path(__file__).resolve().parent))
import figures_cases as fc  # noqa: E402
from models import (FLAG, FLAGS, ClkgenEnv, loop_model, now_ps, val)  # noqa: E402

OUT = Path.cwd() / "figures_clkgen.json"
LOCK_HOLD = 256            # clk_fb cycles the first lock must hold (a cold start)
TRACK_CYCLES = 300         # clk_fb cycles in tracking after clock-valid before a case's event
PRELOCK_CAP_US = 20.0      # the preloaded start must lock and see clock-valid within this
RECORDS = []


def dco():
    path = os.environ.get("FIGURES_DCO")
    if not path:
        raise RuntimeError("FIGURES_DCO (the fitted Dco's JSON file) is not set")
    return fc.dco_from_json(Path(path).read_text(), loop_model.Dco)


def record(figure, case, value=None, error=None, note=""):
    r = dict(figure=figure, case=case)
    if error is None:
        r["value"] = value
    else:
        r["error"] = error
    if note:
        r["note"] = note
    RECORDS.append(r)
    OUT.write_text(json.dumps(RECORDS, indent=1) + "\n")


class Events:
    """The times (ps) at which each watched signal rose and fell (rises: nonzero after a
    change, falls: zero), and every (time, value) it took."""

    def __init__(self, dut, names):
        self.rises = {n: [] for n in names}
        self.falls = {n: [] for n in names}
        self.values = {n: [] for n in names}
        for n in names:
            cocotb.start_soon(self._watch(getattr(dut, n), n))

    async def _watch(self, sig, name):
        while True:
            await Edge(sig)
            if not sig.value.is_resolvable:
                continue
            v = val(sig)
            (self.rises if v else self.falls)[name].append(now_ps())
            self.values[name].append((now_ps(), v))

    def timeline(self, t0_ps, name, after_ps=None):
        """'v@t' for each value `name` took after t0, t in us from t0 (a note for the log)."""
        return " ".join(f"{v}@{(t - t0_ps) * 1e-6:.2f}" for t, v in self.values[name]
                        if t >= (t0_ps if after_ps is None else after_ps))


class StepEnv(ClkgenEnv):
    """ClkgenEnv whose reference can change its period, phase-continuous: ref_step(T')
    called right after a reference edge makes that edge the first of period T'."""

    def ref_step(self, t_ref_ps):
        self.ref_phase = self.last_rise
        self.t_ref = float(t_ref_ps)
        self._rebase = True

    async def _ref(self):
        d = self.dut
        d.clk_ref.value = 0
        self._rebase = False
        k = math.ceil((now_ps() - self.ref_phase) / self.t_ref)
        while True:
            if self._rebase:
                self._rebase, k = False, 1
            t = self.ref_phase + k * self.t_ref
            await self._until(t)
            if not self.ref_running:
                await self.ref_resume.wait()
                k = math.ceil((now_ps() - self.ref_phase) / self.t_ref) + 1
                continue
            d.clk_ref.value = 1
            self.last_rise = t
            self.ref_rises += 1
            await self._until(t + self.t_ref / 2)
            d.clk_ref.value = 0
            k += 1


async def wait_for(trigger, cap_us, what):
    """Waits for trigger at most cap_us of simulated time; fails past it."""
    t0 = now_ps()
    got = await First(trigger, Timer(round(cap_us * 1e6), unit="ps"))
    if got is not trigger:
        raise AssertionError(f"{what} not within {cap_us:g} us")
    await Timer(1, unit="ps")                 # the Events watchers have logged this edge
    return (now_ps() - t0) * 1e-6


async def locked(dut, residue_ps=None, env_class=StepEnv):
    """The loop from the preload (the fitted DCO's lock code and integrator), locked,
    clock-valid, then TRACK_CYCLES clk_fb cycles of tracking."""
    d = dco()
    pre_c, pre_int = fc.preload(d)
    kw = {} if residue_ps is None else dict(residue_ps=residue_ps)
    env = env_class(dut, dco=d, **kw)
    await env.start(regs=dict(PRELOAD=1, PRE_C=pre_c, PRE_INT=pre_int))
    t0 = now_ps()
    if not val(dut.lock):
        await wait_for(RisingEdge(dut.lock), PRELOCK_CAP_US, "lock from the preload")
    if not val(dut.clk_valid):
        await wait_for(RisingEdge(dut.clk_valid), PRELOCK_CAP_US - (now_ps() - t0) * 1e-6,
                       "clock-valid from the preload")
    await env.fb_cycles(TRACK_CYCLES)
    if not (val(dut.lock) and val(dut.clk_valid) and val(dut.gear) == 2):
        raise AssertionError("lock or clock-valid lost in tracking before the case's event")
    return env


async def run_case(dut, figure, case, body):
    """Runs body(), records its figure (or its failure) and prints it."""
    try:
        value, note = await body()
    except Exception as err:  # every failure is recorded, then the test fails
        record(figure, case["name"], error=f"{type(err).__name__}: {err}")
        raise
    record(figure, case["name"], value=value, note=note)
    dut._log.info("%s %s: %.3f us (%s)", figure, case["name"], value, note)


@cocotb.test()
@cocotb.parametrize(i=range(len(fc.CASES["lock_time_us"])))
async def lock_time(dut, i):
    """Cold start with the band search to the lock flag."""
    case = fc.CASES["lock_time_us"][i]

    async def body():
        d = dco()
        d.f0_hz += case["offset_hz"]
        env = StepEnv(dut, dco=d, residue_ps=case["residue_ps"])
        ev = Events(dut, ["lock", "clk_valid", "gear"])
        await env.start()                                 # every register at its default: PRELOAD 0
        t_en = now_ps()
        await wait_for(RisingEdge(dut.lock), fc.CAPS_US["lock_time_us"], "lock after en")
        t = fc.delay_us(t_en, ev.rises["lock"])
        t_lock = t_en + t * 1e6
        c_lock = val(dut.c)
        await env.fb_cycles(LOCK_HOLD)
        if fc.delay_us(t_lock, ev.falls["lock"]) is not None:
            raise AssertionError(f"lock fell {fc.delay_us(t_en, [f for f in ev.falls['lock'] if f >= t_lock]):.2f}"
                                 f" us after en, within {LOCK_HOLD} cycles of its rise")
        if fc.delay_us(t_en, ev.rises["clk_valid"]) is None:
            raise AssertionError(f"clock-valid not within {LOCK_HOLD} cycles of the lock")
        return t, (f"C {c_lock} (4 GHz at C {d.code0} before the shift); from en: gear "
                   f"{ev.timeline(t_en, 'gear', after_ps=t_en)}, clock-valid "
                   f"{fc.delay_us(t_en, ev.rises['clk_valid']):.2f} us")
    await run_case(dut, "lock_time_us", case, body)


@cocotb.test()
@cocotb.parametrize(i=range(len(fc.CASES["ref_loss_flag_us"])))
async def ref_loss_flag(dut, i):
    """The reference stops in tracking: its last edge to the lost-reference flag."""
    case = fc.CASES["ref_loss_flag_us"][i]

    async def body():
        env = await locked(dut)
        ev = Events(dut, ["ref_lost"])
        for _ in range(1 + case["phase"]):
            await RisingEdge(dut.clk_ref)
        env.ref_stop()                                    # this edge is the last
        t_last = env.last_rise
        if val(dut.ref_lost) or not val(dut.lock):
            raise AssertionError("reference flagged lost or lock low before the stop")
        await wait_for(RisingEdge(dut.ref_lost), fc.CAPS_US["ref_loss_flag_us"], "lost-reference flag")
        if env.last_rise != t_last:
            raise AssertionError("a reference edge after the stop")
        return fc.delay_us(t_last, ev.rises["ref_lost"]), f"{env.ref_rises} reference edges in all"
    await run_case(dut, "ref_loss_flag_us", case, body)


@cocotb.test()
@cocotb.parametrize(i=range(len(fc.CASES["freq_step_flag_us"])))
async def freq_step_flag(dut, i):
    """A 1 % reference frequency step in tracking: the step to the lock falling by the monitor."""
    case = fc.CASES["freq_step_flag_us"][i]

    async def body():
        env = await locked(dut)
        ev = Events(dut, ["lock"])
        await env.fb_cycles(case["delay"])
        await RisingEdge(dut.clk_ref)
        t_step = env.last_rise
        if not val(dut.lock):
            raise AssertionError("lock low before the step")
        env.ref_step(env.t_ref / (1 + case["pct"] / 100))
        await wait_for(FallingEdge(dut.lock), fc.CAPS_US["freq_step_flag_us"], "lock falling after the step")
        t = fc.delay_us(t_step, ev.falls["lock"])
        count_bad = val(dut.u_mon.cnt_full) and not val(dut.u_mon.freq_ok)
        cnt, run = val(dut.u_mon.cnt), val(dut.u_ld.longest_run)
        await Timer(500, unit="ns")                       # the flags cross into pclk
        fl = await env.read(FLAGS)
        if not ((fl >> FLAG["FREQ"]) & 1 or (fl >> FLAG["RUN"]) & 1):
            raise AssertionError(f"lock fell without the monitor's flag (FLAGS {fl:#x})")
        return t, (f"count {cnt}, longest run {run}, by the "
                   f"{'count' if count_bad else 'run'}, FLAGS {fl:#x}")
    await run_case(dut, "freq_step_flag_us", case, body)


@cocotb.test()
@cocotb.parametrize(i=range(len(fc.CASES["relock_us"])))
async def relock(dut, i):
    """A 2 us reference dropout in tracking: the reference's return to the lock flag."""
    case = fc.CASES["relock_us"][i]

    async def body():
        env = await locked(dut, residue_ps=case["residue_ps"])
        c_kept = val(dut.c)
        ev = Events(dut, ["lock", "ref_lost", "rph", "gear"])
        await RisingEdge(dut.clk_ref)
        env.ref_stop()
        t_last = env.last_rise
        gap_ps = fc.RELOCK_DROPOUT_US * 1e6
        # back on the grid: the first edge after ref_start comes one period after the
        # grid point at or after its call, so call it a period and 2 ps before the gap's end
        await Timer(round(t_last + gap_ps - env.t_ref - 2 - now_ps()), unit="ps")
        env.ref_start()
        await RisingEdge(dut.clk_ref)
        t_back = env.last_rise
        if abs(t_back - t_last - gap_ps) > 1.0:
            raise AssertionError(f"the dropout lasted {(t_back - t_last) * 1e-6:.4f} us")
        if not ev.falls["lock"] or not ev.rises["ref_lost"]:
            raise AssertionError("lock did not fall or the reference was not flagged lost in the dropout")
        await wait_for(RisingEdge(dut.lock), fc.CAPS_US["relock_us"], "lock after the reference's return")
        t = fc.delay_us(t_back, ev.rises["lock"])
        return t, (f"C {val(dut.c)} (kept {c_kept}); from the return: ref_lost fell "
                   f"{fc.delay_us(t_back, ev.falls['ref_lost']):.2f} us, rph {ev.timeline(t_back, 'rph')}, "
                   f"gear {ev.timeline(t_back, 'gear')} (us)")
    await run_case(dut, "relock_us", case, body)
