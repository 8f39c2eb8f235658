"""cocotb checks of selftest.

The monitor is modelled: clk_fb edges of a DCO whose frequency follows the
coarse code on the DCO (c_ovr while c_ovr_valid, else the kept code; 11.5 MHz a
code, the plan's typ step, and 4.0 GHz at the kept code: the test starts from
lock), counted in slices of 32
reference cycles over a sliding window of 8, with the monitor's limits
(MON_CNT_MIN, MON_CNT_MAX) for freq_hi and freq_lo. seq is modelled: open_ack
follows open_req after 5 cycles.

test_pass_step_up        C = 31: steps up by ST_STEP to 39, +6 counts, flagged: pass
test_pass_step_down      C = 60: 68 would pass 63, so it steps down to 52: pass
test_fail_stuck_count    a monitor whose count never moves: fail
test_fail_no_flag        a monitor that counts but never flags: fail
test_abort_on_lost_ref   the reference lost during the stepped window: fail, at once
test_timeout             seq never answers: fail after 2^14 cycles
Every case ends with the override off (C back to the kept code), open_req low
and busy low.
"""
import cocotb
from cocotb.clock import Clock
from cocotb.triggers import RisingEdge, Timer

from models import defaults, sval, val

TOPLEVEL = "selftest"

REG = defaults()
F_FB_HZ = 125e6
SLICE = 4 * REG["MON_SLICE"]           # reference (= clk_fb) cycles a slice


C_LOCK = {"code": 31}                   # the kept code, at 4.0 GHz


def f_dco(code):
    return 4.0e9 + 11.5e6 * (code - C_LOCK["code"])


class MonitorModel:
    """The monitor's count and flags for the code on the DCO; `stuck` and `no_flag`
    break it; `lost` raises ref_lost."""

    def __init__(self, dut):
        self.dut = dut
        self.stuck = False
        self.no_flag = False
        self.edges = 0.0
        self.slices = []
        self.ovr_cycles = 0

    def code(self):
        d = self.dut
        return val(d.c_ovr) if val(d.c_ovr_valid) else val(d.c_kept)

    async def run(self):
        d = self.dut
        d.mon_cnt.value = 256
        d.mon_cnt_valid.value = 0
        d.mon_freq_hi.value = 0
        d.mon_freq_lo.value = 0
        d.open_ack.value = 0
        n = 0
        start = 0
        req_hist = [0] * 5
        while True:
            await RisingEdge(d.clk_fb)
            await Timer(1, unit="ps")
            req_hist = req_hist[1:] + [val(d.open_req)]
            d.open_ack.value = req_hist[0] if not getattr(self, "deaf", False) else 0
            self.ovr_cycles += val(d.c_ovr_valid)
            self.edges += f_dco(self.code()) / 32 / F_FB_HZ
            n += 1
            d.mon_cnt_valid.value = 0
            if n % SLICE == 0:
                self.slices = (self.slices + [int(self.edges) - start])[-8:]
                start = int(self.edges)
                if len(self.slices) == 8:
                    cnt = 256 if self.stuck else sum(self.slices)
                    d.mon_cnt.value = cnt
                    d.mon_cnt_valid.value = 1
                    d.mon_freq_hi.value = int(cnt > REG["MON_CNT_MAX"] and not self.no_flag)
                    d.mon_freq_lo.value = int(cnt < REG["MON_CNT_MIN"] and not self.no_flag)


async def setup(dut, c_kept):
    d = dut
    d.start.value = 0
    d.cfg_step.value = REG["ST_STEP"]
    d.cfg_min_counts.value = REG["ST_MIN_COUNTS"]
    d.cfg_settle.value = REG["ST_SETTLE"]
    d.c_kept.value = c_kept
    C_LOCK["code"] = c_kept
    d.ref_lost.value = 0
    d.rst_fb_n.value = 0
    cocotb.start_soon(Clock(d.clk_fb, 8, unit="ns").start())
    mon = MonitorModel(dut)
    cocotb.start_soon(mon.run())
    for _ in range(3):
        await RisingEdge(d.clk_fb)
    d.rst_fb_n.value = 1
    for _ in range(40 * 8):                 # the monitor's window fills
        await RisingEdge(d.clk_fb)
    return mon


async def run_test(dut, limit=20000, during=None):
    """Pulses start, waits for busy to fall; returns (pass, fail, delta, cycles, override seen)."""
    d = dut
    d.start.value = 1
    await RisingEdge(d.clk_fb)
    d.start.value = 0
    await RisingEdge(d.clk_fb)
    await Timer(1, unit="ps")
    assert val(d.busy) and val(d.open_req), "test did not start"
    ovr = set()
    for n in range(limit):
        await RisingEdge(d.clk_fb)
        await Timer(1, unit="ps")
        if val(d.c_ovr_valid):
            ovr.add(val(d.c_ovr))
            assert val(d.open_ack), "code overridden with the loop closed"
        if during:
            during(n)
        if not val(d.busy):
            break
    else:
        raise AssertionError("self-test never finished")
    assert not val(d.c_ovr_valid), "override still on: codes not restored"
    assert not val(d.open_req), "loop left open"
    return val(d.passed), val(d.failed), sval(d.delta), n, ovr


@cocotb.test()
async def test_pass_step_up(dut):
    await setup(dut, 31)
    ok, bad, delta, n, ovr = await run_test(dut)
    dut._log.info("C 31: pass %d fail %d, delta %+d counts, override codes %s, %.2f us", ok, bad, delta, ovr, n * 8e-3)
    assert ok == 1 and bad == 0 and ovr == {31 + REG["ST_STEP"]} and delta >= REG["ST_MIN_COUNTS"]


@cocotb.test()
async def test_pass_step_down(dut):
    await setup(dut, 60)
    ok, bad, delta, n, ovr = await run_test(dut)
    dut._log.info("C 60: pass %d fail %d, delta %+d counts, override codes %s", ok, bad, delta, ovr)
    assert ok == 1 and bad == 0 and ovr == {60 - REG["ST_STEP"]} and delta <= -REG["ST_MIN_COUNTS"]


@cocotb.test()
async def test_fail_stuck_count(dut):
    mon = await setup(dut, 31)
    mon.stuck = True
    ok, bad, delta, n, ovr = await run_test(dut)
    dut._log.info("stuck monitor: pass %d fail %d, delta %+d", ok, bad, delta)
    assert ok == 0 and bad == 1 and delta == 0


@cocotb.test()
async def test_fail_no_flag(dut):
    mon = await setup(dut, 31)
    mon.no_flag = True
    ok, bad, delta, n, ovr = await run_test(dut)
    dut._log.info("monitor without its flag: pass %d fail %d, delta %+d", ok, bad, delta)
    assert ok == 0 and bad == 1 and delta >= REG["ST_MIN_COUNTS"]


@cocotb.test()
async def test_abort_on_lost_ref(dut):
    await setup(dut, 31)
    state = {"t": None}

    def lose(n):
        if val(dut.c_ovr_valid) and state["t"] is None:
            state["t"] = n
            dut.ref_lost.value = 1

    ok, bad, delta, n, ovr = await run_test(dut, during=lose)
    dut._log.info("lost reference at cycle %d of the test: ended at %d, fail %d", state["t"], n, bad)
    assert ok == 0 and bad == 1 and n - state["t"] <= REG["ST_SETTLE"] + 4
    dut.ref_lost.value = 0


@cocotb.test()
async def test_timeout(dut):
    mon = await setup(dut, 31)
    mon.deaf = True
    ok, bad, delta, n, ovr = await run_test(dut, limit=20000)
    dut._log.info("seq never answered: fail %d after %d cycles", bad, n)
    assert ok == 0 and bad == 1 and not ovr and 16384 <= n <= 16384 + REG["ST_SETTLE"] + 8
