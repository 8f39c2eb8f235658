"""cocotb checks of refdiv4_sync: ref/4 in clk_ref, and its rising edges in clk_fb.

test_ref4_square        ref4 is the reference divided by 4, duty 50 %
test_rise_every_edge    at clk_fb 103, 125 and 153 MHz (unrelated phase): one
                        ref4_rise a ref/4 period, none lost or doubled over 400
                        periods; pulses one cycle wide, 3.3 to 4.9 cycles apart
                        on average (ref4_rise is what the band search and the
                        monitor count against)
test_locked_edge_exact  clk_fb at 125 MHz with its rising edge on the reference's,
                        dithered +-20 ps at random a cycle (the bang-bang loop at
                        lock): every ref4_rise is exactly 4 clk_fb cycles after the
                        last over 400 periods, so the monitor's count at lock
                        carries no +-1 from its ends (the falling-edge first flop;
                        docs/notes/lock-partial-count-slow.md)
"""
import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import RisingEdge, Timer
from cocotb.utils import get_sim_time

from models import DcoClock, start_soon, val

TOPLEVEL = "refdiv4_sync"


async def setup(dut, fb):
    dut.rst_ref_n.value = 0
    dut.rst_fb_n.value = 0
    start_soon(DcoClock(dut.clk_fb, lambda: fb["f"]).run())
    await Timer(1700, unit="ps")
    start_soon(Clock(dut.clk_ref, 8, unit="ns").start())
    for _ in range(3):
        await RisingEdge(dut.clk_ref)
    dut.rst_ref_n.value = 1
    dut.rst_fb_n.value = 1


@cocotb.test()
async def test_ref4_square(dut):
    fb = {"f": 4e9}
    await setup(dut, fb)
    seq = []
    for _ in range(16):
        await RisingEdge(dut.clk_ref)
        await Timer(1, unit="ps")
        seq.append(val(dut.ref4))
    dut._log.info("ref4 over 16 reference cycles: %s", seq)
    assert seq in ([0, 0, 1, 1] * 4, [0, 1, 1, 0] * 4, [1, 1, 0, 0] * 4, [1, 0, 0, 1] * 4)


@cocotb.test()
async def test_rise_every_edge(dut):
    fb = {"f": 4e9}
    await setup(dut, fb)
    for f_fb in (103e6, 125e6, 153e6):
        fb["f"] = 32 * f_fb
        for _ in range(20):
            await RisingEdge(dut.clk_fb)
        ref_rises = fb_rises = 0
        prev_ref4 = val(dut.ref4)
        prev_rise = 0
        widths_ok = True

        async def count_ref():
            nonlocal ref_rises, prev_ref4
            for _ in range(1600):
                await RisingEdge(dut.clk_ref)
                await Timer(1, unit="ps")
                r = val(dut.ref4)
                ref_rises += int(r and not prev_ref4)
                prev_ref4 = r

        task = start_soon(count_ref())
        while not task.done():
            await RisingEdge(dut.clk_fb)
            await Timer(1, unit="ps")
            r = val(dut.ref4_rise)
            fb_rises += r
            widths_ok &= not (r and prev_rise)
            prev_rise = r
        dut._log.info("clk_fb %.0f MHz: %d ref/4 rising edges, %d ref4_rise pulses", f_fb / 1e6, ref_rises, fb_rises)
        assert widths_ok, "ref4_rise wider than one cycle"
        assert abs(fb_rises - ref_rises) <= 1, f"{fb_rises} pulses for {ref_rises} edges"


@cocotb.test()
async def test_locked_edge_exact(dut):
    """At lock: clk_fb's rising edge on the reference's, +-20 ps of dither."""
    rng = random.Random(7)                     # fixed seed
    t_ps, dither_ps = 8000, 20
    dut.rst_ref_n.value = 0
    dut.rst_fb_n.value = 0
    dut.clk_fb.value = 0
    dut.clk_ref.value = 0

    async def clocks():
        # both clocks from one loop: each reference rising edge at k * 8 ns, clk_fb's
        # within +-20 ps of it (before or after), the falling edges half a period on
        t0 = int(get_sim_time("ps")) + t_ps
        k = 0
        while True:
            t_ref = t0 + k * t_ps
            t_fb = t_ref + rng.choice((-dither_ps, dither_ps))
            first, second = sorted(((t_ref, dut.clk_ref), (t_fb, dut.clk_fb)), key=lambda e: e[0])
            now = int(get_sim_time("ps"))
            await Timer(first[0] - now, unit="ps")
            first[1].value = 1
            await Timer(second[0] - first[0], unit="ps")
            second[1].value = 1
            now = int(get_sim_time("ps"))
            await Timer(t_ref + t_ps // 2 - now, unit="ps")
            dut.clk_ref.value = 0
            dut.clk_fb.value = 0
            k += 1

    start_soon(clocks())
    for _ in range(3):
        await RisingEdge(dut.clk_ref)
    dut.rst_ref_n.value = 1
    dut.rst_fb_n.value = 1
    gaps, since = [], None
    for _ in range(40 + 4 * 400):
        await RisingEdge(dut.clk_fb)
        await Timer(1, unit="ps")
        if since is not None:
            since += 1
        if val(dut.ref4_rise):
            if since is not None:
                gaps.append(since)
            since = 0
    gaps = gaps[2:]                            # after the start
    dut._log.info("clk_fb cycles between ref4_rise pulses at lock: %s over %d periods",
                  sorted(set(gaps)), len(gaps))
    assert len(gaps) >= 390 and set(gaps) == {4}, f"gaps {sorted(set(gaps))}"
