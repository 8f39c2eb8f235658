"""cocotb checks of rph_timeout (second review, case 1).

test_ordinary_rephase_untouched  RPH high for 2 + 15 + 1 reference cycles (the
                                 longest ordinary re-phase): no rph_kill
test_stuck_rph_released          RPH stays high (the reference lost during a
                                 re-phase): rph_kill after RPH_TIMEOUT cycles of
                                 clk_free, held while RPH stays high, cleared when
                                 RPH falls
"""
import cocotb
from cocotb.clock import Clock
from cocotb.triggers import RisingEdge, Timer

from models import defaults, val

TOPLEVEL = "rph_timeout"

TIMEOUT = defaults()["RPH_TIMEOUT"]
T_FREE_NS = 10          # pclk at 100 MHz as the free-running clock


async def setup(dut):
    dut.rph.value = 0
    dut.rst_free_n.value = 0
    cocotb.start_soon(Clock(dut.clk_free, T_FREE_NS, unit="ns").start())
    for _ in range(3):
        await RisingEdge(dut.clk_free)
    dut.rst_free_n.value = 1
    for _ in range(3):
        await RisingEdge(dut.clk_free)


@cocotb.test()
async def test_ordinary_rephase_untouched(dut):
    await setup(dut)
    dut.rph.value = 1
    await Timer(18 * 8, unit="ns")
    dut.rph.value = 0
    for _ in range(TIMEOUT + 10):
        await RisingEdge(dut.clk_free)
        assert not val(dut.rph_kill), "an ordinary re-phase was cut short"


@cocotb.test()
async def test_stuck_rph_released(dut):
    await setup(dut)
    await Timer(3, unit="ns")
    dut.rph.value = 1
    n = 0
    while not val(dut.rph_kill):
        await RisingEdge(dut.clk_free)
        await Timer(1, unit="ps")
        n += 1
        assert n < TIMEOUT + 10, "RPH held forever"
    dut._log.info("rph_kill after %d cycles of clk_free (RPH_TIMEOUT %d, %.2f us at 100 MHz)",
                  n, TIMEOUT, n * T_FREE_NS / 1000)
    assert TIMEOUT <= n <= TIMEOUT + 3
    for _ in range(50):
        await RisingEdge(dut.clk_free)
        assert val(dut.rph_kill), "rph_kill dropped while RPH is still high"
    dut.rph.value = 0
    for _ in range(4):
        await RisingEdge(dut.clk_free)
    await Timer(1, unit="ps")
    assert not val(dut.rph_kill), "rph_kill held after RPH fell"
