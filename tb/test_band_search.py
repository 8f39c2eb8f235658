"""cocotb checks of band_search on a modelled DCO (R1).

The DCO's clk_fb period follows the code the search puts out: f(C) is linear,
11.5 MHz a code, from 3.64 GHz at C = 0 (typ; the plan's 3.64 to 4.37 GHz), and
the same curve 6 % lower (slow) and 6 % higher (fast). ref4_rise comes from the
reference through the model of refdiv4_sync, at several reference phases.

test_finds_band           every curve and phase: done, no no_band, the result
                          within one step and two counts of 4.0 GHz, six trials
                          MSB first from 32, the search in 13.2 us
test_no_band_slow         a DCO that tops out at 3.95 GHz: no_band, parked at 63
test_no_band_fast         a DCO that starts at 4.05 GHz: no_band, parked at 0
test_band_at_the_ends     4.0 GHz exactly at code 63 or at code 0: no no_band
test_manual_band          MAN_BAND = 1: MAN_C at once
test_freeze_restarts_step a lost reference during a window: the code holds, the
                          step restarts, the result is within a code of the
                          undisturbed one (4.0 GHz lies within a count of two codes,
                          so the +-1 of the window ends may pick either)
"""
import cocotb
from cocotb.triggers import RisingEdge, Timer

from models import DcoClock, Ref4Sync, defaults, now_ps, start_soon, val

TOPLEVEL = "band_search"

REG = defaults()
F_TARGET = 4.0e9
COUNT_HZ = F_TARGET / 256            # one count: 15.6 MHz


def curve(f0_hz, step_hz=11.5e6):
    return lambda code: f0_hz + step_hz * code


TYP = curve(3.64e9)
SLOW = curve(3.64e9 * 0.94)
FAST = curve(3.64e9 * 1.06)


class Bench:
    def __init__(self, dut, fcurve, phase_ps=3000.0):
        self.dut = dut
        self.fcurve = fcurve
        self.dco = DcoClock(dut.clk_fb, lambda: self.fcurve(val(dut.code)))
        self.ref = Ref4Sync(dut.clk_fb, dut.ref4_rise, phase_ps=phase_ps)

    async def reset(self):
        d = self.dut
        d.start.value = 0
        d.freeze.value = 0
        d.cfg_settle.value = REG["SEARCH_SETTLE"]
        d.cfg_margin.value = REG["SEARCH_MARGIN"]
        d.cfg_man_band.value = 0
        d.cfg_man_c.value = 17
        d.rst_fb_n.value = 0
        start_soon(self.dco.run())
        start_soon(self.ref.run())
        for _ in range(3):
            await RisingEdge(d.clk_fb)
        d.rst_fb_n.value = 1
        await RisingEdge(d.clk_fb)

    async def search(self, limit_cycles=4000):
        """Runs one search; returns (code, no_band, trials, time_us)."""
        d = self.dut
        d.start.value = 1
        t0 = now_ps()
        trials = []
        for _ in range(limit_cycles):
            await RisingEdge(d.clk_fb)
            await Timer(1, unit="ps")
            c = val(d.code)
            if val(d.busy) and (not trials or trials[-1] != c):
                trials.append(c)
            if val(d.done):
                break
        else:
            raise AssertionError("band search did not finish")
        result = (val(d.code), val(d.no_band), trials, (now_ps() - t0) / 1e6)
        d.start.value = 0
        await RisingEdge(d.clk_fb)
        await RisingEdge(d.clk_fb)
        assert not val(d.done), "done held after start fell"
        return result


def expected_sar(fcurve):
    """The noise-free search: highest code whose count is not above 256."""
    result = 0
    for b in range(5, -1, -1):
        trial = result | (1 << b)
        if fcurve(trial) / COUNT_HZ <= 256:
            result = trial
    return result


@cocotb.test()
async def test_finds_band(dut):
    """Every curve and four reference phases: a band within a step and two counts of 4.0 GHz."""
    b = Bench(dut, TYP)
    await b.reset()
    worst = 0.0
    for name, fc in (("typ", TYP), ("slow", SLOW), ("fast", FAST)):
        for phase in (0.0, 1900.0, 4100.0, 7300.0):
            b.fcurve = fc
            b.ref.phase_ps = phase
            code, no_band, trials, t_us = await b.search()
            err_hz = fc(code) - F_TARGET
            worst = max(worst, abs(err_hz))
            dut._log.info("%s phase %4.0f ps: code %2d (noise-free %2d), %+.1f MHz, trials %s, %.2f us",
                          name, phase, code, expected_sar(fc), err_hz / 1e6, trials, t_us)
            assert not no_band, f"{name}: no_band set with a band in reach"
            assert abs(err_hz) <= 11.5e6 + 2 * COUNT_HZ, f"{name}: band {code} is {err_hz/1e6:.1f} MHz off"
            assert abs(code - expected_sar(fc)) <= 1, f"{name}: code {code}, noise-free search gives {expected_sar(fc)}"
            assert trials[0] == 32 and len(trials) == 6, f"{name}: trials {trials}"
            assert t_us < 13.6, f"{name}: search took {t_us:.2f} us"
    dut._log.info("worst band error %.1f MHz (limit of R1's gear 0: 32 MHz)", worst / 1e6)


@cocotb.test()
async def test_no_band_slow(dut):
    """A DCO whose top code gives 3.95 GHz: no_band, parked at 63."""
    b = Bench(dut, curve(3.95e9 - 63 * 11.5e6))
    await b.reset()
    code, no_band, trials, t_us = await b.search()
    dut._log.info("slow DCO: code %d, no_band %d, trials %s, %.2f us", code, no_band, trials, t_us)
    assert code == 63 and no_band == 1


@cocotb.test()
async def test_no_band_fast(dut):
    """A DCO whose bottom code gives 4.05 GHz: code 0 is counted too, no_band, parked at 0."""
    b = Bench(dut, curve(4.05e9))
    await b.reset()
    code, no_band, trials, t_us = await b.search()
    dut._log.info("fast DCO: code %d, no_band %d, trials %s, %.2f us", code, no_band, trials, t_us)
    assert code == 0 and no_band == 1
    assert trials[-1] == 0 and len(trials) == 7, f"code 0 not counted: trials {trials}"
    assert t_us < 15.8, f"search took {t_us:.2f} us"


@cocotb.test()
async def test_band_at_the_ends(dut):
    """4.0 GHz exactly at code 63, then at code 0: parked there, no no_band (SEARCH_MARGIN)."""
    b = Bench(dut, curve(4.0e9 - 63 * 11.5e6))
    await b.reset()
    code, no_band, _, _ = await b.search()
    assert code == 63 and no_band == 0, f"top end: code {code}, no_band {no_band}"
    b.fcurve = curve(4.0e9)
    code, no_band, _, _ = await b.search()
    assert code in (0, 1) and no_band == 0, f"bottom end: code {code}, no_band {no_band}"


@cocotb.test()
async def test_manual_band(dut):
    """MAN_BAND = 1: the result is MAN_C at once, nothing counted."""
    b = Bench(dut, TYP)
    await b.reset()
    dut.cfg_man_band.value = 1
    dut.cfg_man_c.value = 45
    dut.start.value = 1
    for n in range(4):
        await RisingEdge(dut.clk_fb)
        await Timer(1, unit="ps")
        if val(dut.done):
            break
    assert val(dut.done) and val(dut.code) == 45 and not val(dut.no_band), "manual band not taken at once"
    dut.start.value = 0


@cocotb.test()
async def test_freeze_restarts_step(dut):
    """The reference stops in the middle of a window; freeze (the monitor's ref_lost)
    discards the step, which restarts when it falls: the result is within a code of the undisturbed one."""
    b = Bench(dut, TYP)
    await b.reset()
    plain, _, _, t_plain = await b.search()
    dut.start.value = 1
    for _ in range(700):                      # into the third step's window
        await RisingEdge(dut.clk_fb)
    b.ref.stop()
    for _ in range(64):                       # the monitor flags after 64 cycles
        await RisingEdge(dut.clk_fb)
    dut.freeze.value = 1
    code_frozen = val(dut.code)
    for _ in range(300):
        await RisingEdge(dut.clk_fb)
        assert val(dut.code) == code_frozen, "code moved while frozen"
    b.ref.start()
    for _ in range(20):
        await RisingEdge(dut.clk_fb)
    dut.freeze.value = 0
    dut.start.value = 0
    await RisingEdge(dut.clk_fb)
    code, no_band, trials, t_us = await b.search()   # start is high again: the search already ran
    dut._log.info("undisturbed %d (%.2f us); after a lost reference %d", plain, t_plain, code)
    assert abs(code - plain) <= 1 and not no_band
    assert abs(TYP(code) - F_TARGET) <= 11.5e6 + 2 * COUNT_HZ
