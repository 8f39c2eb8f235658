"""cocotb checks of the watchdog (R5): a reference-clocked reset of the loop core
when clk_fb stops.

test_quiet_while_running   clk_fb at 103, 125 and 153 MHz for 2000 reference
                           cycles: no firing, fb_alive high
test_clk_fb_stopped        clk_fb stops (at 103 MHz, for several stop phases):
                           wd_rst_n falls within WD_CYCLES (16) reference cycles
                           of clk_fb's last edge (and not before 10), is held
                           WD_PULSE cycles, fires again
                           while clk_fb stays stopped, wd_tog flips each time;
                           clk_fb back: no more firing, fb_alive high again
test_blank_while_rph       clk_fb held for 15 reference cycles by RPH (the
                           longest re-phase) and for 40: no firing
"""
import cocotb
from cocotb.clock import Clock
from cocotb.triggers import RisingEdge, Timer

from models import DcoClock, defaults, now_ps, start_soon, val

TOPLEVEL = "watchdog"

REG = defaults()
WD_CYCLES = REG["WD_CYCLES"]
WD_PULSE = REG["WD_PULSE"]


async def setup(dut, f_fb_hz=125e6):
    dut.rph.value = 0
    dut.rst_ref_n.value = 0
    dut.rst_fb_n.value = 0
    fb = {"f": 32 * f_fb_hz}
    dco = DcoClock(dut.clk_fb, lambda: fb["f"])
    start_soon(dco.run())
    await Timer(2300, unit="ps")               # unrelated phases
    start_soon(Clock(dut.clk_ref, 8, unit="ns").start())
    for _ in range(3):
        await RisingEdge(dut.clk_ref)
    dut.rst_ref_n.value = 1
    dut.rst_fb_n.value = 1
    return dco, fb


async def ref_cycles(dut, n):
    """Waits n reference cycles; returns the cycles (from 1) at which wd_rst_n fell."""
    falls = []
    prev = val(dut.wd_rst_n)
    for k in range(n):
        await RisingEdge(dut.clk_ref)
        await Timer(1, unit="ps")
        now = val(dut.wd_rst_n)
        if prev and not now:
            falls.append(k + 1)
        prev = now
    return falls


@cocotb.test()
async def test_quiet_while_running(dut):
    """clk_fb running at the ends of the coarse range and at lock: no firing."""
    dco, fb = await setup(dut)
    for f in (103e6, 125e6, 153e6):
        fb["f"] = 32 * f
        falls = await ref_cycles(dut, 2000)
        assert not falls, f"watchdog fired with clk_fb at {f/1e6:.0f} MHz"
        assert val(dut.fb_alive) == 1 and val(dut.wd_rst_n) == 1
    dut._log.info("no firing over 6000 reference cycles at 103, 125 and 153 MHz")


@cocotb.test()
async def test_clk_fb_stopped(dut):
    """R5: clk_fb stops; the loop core is reset within 16 reference cycles of its last
    edge, again while it stays stopped; with clk_fb back the watchdog is quiet."""
    dco, fb = await setup(dut, 103e6)
    await ref_cycles(dut, 200)
    firsts = []
    for extra_ps in (0, 2100, 4700, 7900):
        await Timer(extra_ps + 1, unit="ps")   # stop phases against the reference
        tog = val(dut.wd_tog)
        dco.stop()
        await Timer(11, unit="ns")             # the clock's last edge has passed
        t_last = dco.rise_ps
        # reference edges since the last edge of clk_fb
        falls = await ref_cycles(dut, 3 * (WD_CYCLES + WD_PULSE) + 4)
        ref_edges_before = int((now_ps() - t_last) // 8000) - (3 * (WD_CYCLES + WD_PULSE) + 4)
        first = falls[0] + ref_edges_before if falls else None
        firsts.append(first)
        dut._log.info("clk_fb stopped: wd_rst_n fell %s reference cycles after its last edge; "
                      "falls at %s", first, falls)
        assert falls, "watchdog did not fire with clk_fb stopped"
        assert 10 <= first <= WD_CYCLES, f"first firing {first} reference cycles after the last edge"
        gaps = [b - a for a, b in zip(falls, falls[1:])]
        assert len(falls) >= 3 and all(g == WD_CYCLES - 3 + WD_PULSE for g in gaps), f"repeat gaps {gaps}"
        assert val(dut.wd_tog) == tog ^ (len(falls) & 1), "wd_tog does not flip at each firing"
        assert val(dut.fb_alive) == 0
        # pulse length: from a high level to the next fall, then while low
        while not val(dut.wd_rst_n):
            await RisingEdge(dut.clk_ref)
            await Timer(1, unit="ps")
        while val(dut.wd_rst_n):
            await RisingEdge(dut.clk_ref)
            await Timer(1, unit="ps")
        held = 0
        while not val(dut.wd_rst_n):
            held += 1
            await RisingEdge(dut.clk_ref)
            await Timer(1, unit="ps")
        assert held == WD_PULSE, f"reset held {held} reference cycles"
        dco.start()
        falls = await ref_cycles(dut, 300)
        assert not falls and val(dut.fb_alive) == 1, "watchdog fired after clk_fb came back"
    dut._log.info("first firing after clk_fb's last edge, four stop phases: %s reference cycles", firsts)


@cocotb.test()
async def test_blank_while_rph(dut):
    """clk_fb stands still while RPH holds the chain (15 and 40 reference cycles): no firing."""
    dco, fb = await setup(dut)
    await ref_cycles(dut, 100)
    for hold in (15, 40):
        await RisingEdge(dut.clk_ref)
        dut.rph.value = 1
        dco.stop()
        falls = await ref_cycles(dut, hold)
        dut.rph.value = 0
        dco.start()                     # the chain restarts a few ns after RPH drops
        falls += await ref_cycles(dut, 100)
        assert not falls, f"watchdog fired during a re-phase of {hold} cycles"
