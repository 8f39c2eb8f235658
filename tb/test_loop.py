"""cocotb checks of the loop logic (clkgen) on Icarus.

test_integral_latency   R9: UPD is captured on clk_fb's falling edge and the
                        integrator and F move on the next rising edge, exactly.
test_lock_and_loss      lock rises in gear 2 with alternating decisions, holds
                        through runs shorter than RUN_MAX, falls at a run of
                        RUN_MAX, and the loop re-acquires (re-phase, gears 0, 1, 2)
                        and relocks; spine_en follows lock and its override (R12).
test_chain_held_in_reset RPH holds the chain in reset and drops on a reference
                        edge after the release (power-on re-phase).
test_lost_reference_during_rephase_is_flagged  second review, case 1: an
                        expected failure (listed miss) until the monitor exists.
test_coarse_hop         fine overflow hops C by +-1 and moves the integrator by
                        the hop step; C saturates at 63; a hop in tracking drops
                        to gear 1 with the lock flag held (R3).
"""
import random
import sys
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer

T_FB_NS = 8          # clk_fb period at lock, 125 MHz
T_REF_NS = 8         # reference period
FRAC_BITS = 10
UNIT = 1 << FRAC_BITS
FINE_UNITS = 32

# The register defaults (model/registers.toml, the one source: design review L3) as
# clkgen's cfg_* inputs, plus this file's preload.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import registers  # noqa: E402

REG = registers.defaults()
CFG_OF = dict(KP0="cfg_kp0", KI0="cfg_ki0", KI1="cfg_ki1", KI2="cfg_ki2", SETTLE_CYCLES="cfg_settle_cycles",
              G0_MIN="cfg_g0_min", G0_MAX="cfg_g0_max", G0_STEPS="cfg_g0_steps", G1_MIN="cfg_g1_min",
              G1_MAX="cfg_g1_max", SHIFT_WIN_LOG2="cfg_win_log2", SHIFT_WIN1_LOG2="cfg_win1_log2",
              SHIFT_RUN="cfg_shift_run", CENTRE_MARGIN="cfg_centre_margin", LOCK_WIN="cfg_lock_win",
              LOCK_GOOD="cfg_lock_good", RUN_LOCK="cfg_run_lock", RUN_MAX="cfg_run_max",
              HOP_STEP="cfg_hop_step", RPH_HOLD="cfg_rph_hold", SPINE_FORCE="cfg_spine_force")
DESIGN = {CFG_OF[name]: value for name, value in REG.items() if name in CFG_OF}
DESIGN.update(cfg_preload=1, cfg_pre_c=40, cfg_pre_int=16 * UNIT, cfg_pre_frac=0)

GEAR_PARK = 3


def model_gear_cycles():
    """Cycles of gear 0 and gear 1 that model/loop.py's logic spends with alternating
    decisions from gear 0's first edge (the RTL must agree)."""
    import loop as loop_model
    lg = loop_model.Logic(REG, 40, 16 * UNIT, state=loop_model.G0)
    gears, u = [], 1
    for _ in range(400):
        gears.append(lg.gear)
        if lg.gear == 2:
            break
        lg.edge(u)
        u = -u
    return gears.count(0), gears.count(1)


def val(sig):
    """Unsigned value of a signal (1 bit or a vector)."""
    v = sig.value
    return v.to_unsigned() if hasattr(v, "to_unsigned") else int(v)


async def start(dut, **cfg):
    """Clocks, registers and a reset release; returns the register values used."""
    regs = dict(DESIGN, **cfg)
    for name, value in regs.items():
        getattr(dut, name).value = value
    dut.upd.value = 0
    dut.rst_n.value = 0
    cocotb.start_soon(Clock(dut.clk_fb, T_FB_NS, unit="ns").start())
    await Timer(3, unit="ns")  # reference edges 3 ns after clk_fb's: unrelated phases
    cocotb.start_soon(Clock(dut.clk_ref, T_REF_NS, unit="ns").start())
    for _ in range(4):
        await RisingEdge(dut.clk_fb)
    await Timer(2, unit="ns")
    dut.rst_n.value = 1
    return regs


async def after_rise(dut):
    """Wait for clk_fb's next rising edge and 1 ns more (registers settled, falling edge ahead)."""
    await RisingEdge(dut.clk_fb)
    await Timer(1, unit="ns")


async def wait_gear(dut, gear, limit):
    """Cycles until the gear output shows `gear`; fails after `limit` cycles."""
    for n in range(limit):
        if val(dut.gear) == gear:
            return n
        await after_rise(dut)
    raise AssertionError(f"gear {gear} not reached within {limit} cycles (gear {val(dut.gear)})")


def expected_units(int_new, acc_old, prop):
    """dsm: units = clip(int >> FRAC + carry(acc + frac(int)) + prop, 0, 32)."""
    carry = (acc_old + (int_new & (UNIT - 1))) >> FRAC_BITS
    return min(max((int_new >> FRAC_BITS) + carry + prop, 0), FINE_UNITS)


def therm(units):
    return (1 << units) - 1


@cocotb.test()
async def test_integral_latency(dut):
    """R9: a decision present at clk_fb's falling edge moves int and F on the next rising edge."""
    # stay in gear 0 at level 0 (both KI0 and KP0 act), no centring hops, a small KI0
    # so the random walk of the integrator stays inside the fine range
    regs = await start(dut, cfg_g0_min=2000, cfg_g0_max=4000, cfg_centre_margin=0, cfg_ki0=512)
    await wait_gear(dut, 0, 200)
    rng = random.Random(9)
    ki, kp = regs["cfg_ki0"], regs["cfg_kp0"]
    upd = 1
    dut.upd.value = upd
    await after_rise(dut)
    checked = 0
    for _ in range(60):
        int_old, acc_old = val(dut.u_lf.int_q), val(dut.u_dsm.acc_q)
        # change UPD either before this cycle's falling edge (+1 ns after the
        # rising edge: it must count on the NEXT rising edge) or after it
        # (+5 ns: it must wait one more edge)
        captured = upd
        if rng.random() < 0.5:
            upd = rng.randint(0, 1)
            dut.upd.value = upd
            captured = upd
        await FallingEdge(dut.clk_fb)
        await Timer(1, unit="ns")
        assert val(dut.u_lf.int_q) == int_old, "integrator moved at the falling edge"
        if rng.random() < 0.5:
            upd = rng.randint(0, 1)  # after the falling edge: not captured this cycle
            dut.upd.value = upd
        await after_rise(dut)
        sign = 1 if captured else -1
        int_new = int_old + sign * ki
        assert val(dut.u_lf.int_q) == int_new, (
            f"integrator {val(dut.u_lf.int_q)} after the edge, expected {int_new} "
            f"from the decision captured at the falling edge (upd={captured})")
        units = expected_units(int_new, acc_old, sign * kp)
        assert val(dut.f) == therm(units), (
            f"F has {bin(val(dut.f)).count('1')} units, expected {units}")
        checked += 1
    dut._log.info("integral latency: %d edges, each moved by the decision of the falling edge before it", checked)


async def drive_alternating(dut, cycles, first=0):
    """Alternating decisions, each set just after a rising edge; returns the last one."""
    upd = first
    for _ in range(cycles):
        dut.upd.value = upd
        await after_rise(dut)
        upd ^= 1
    return upd ^ 1


@cocotb.test()
async def test_lock_and_loss(dut):
    """Lock rises with alternating UPD in gear 2; falls at a run of RUN_MAX; relock from kept codes."""
    regs = await start(dut)
    win, good, run_max = regs["cfg_lock_win"], regs["cfg_lock_good"], regs["cfg_run_max"]
    assert val(dut.gear) == GEAR_PARK and val(dut.acq) == 0 and val(dut.trk) == 0
    assert val(dut.spine_en) == 0, "spine open before lock"
    # cold start: settle, re-phase (RPH must pulse), gear 0, gear 1, gear 2
    saw_rph = False
    for _ in range(100):
        saw_rph |= bool(val(dut.rph))
        if val(dut.gear) == 0:
            break
        await Timer(1, unit="ns")
        await after_rise(dut)
    assert saw_rph, "no re-phase pulse before gear 0"
    assert val(dut.acq) == 1 and val(dut.trk) == 1
    # alternating decisions from here on, while watching the gears
    upd, n = 0, 0
    gear_seen = []
    while val(dut.gear) != 2:
        gear_seen.append(val(dut.gear))
        assert val(dut.lock) == 0, "lock before gear 2"
        dut.upd.value = upd
        upd ^= 1
        await after_rise(dut)
        n += 1
        assert n < 400, "gear 2 not reached"
    # the gears last as long as the model's logic (model/loop.py) says for alternating
    # decisions: gear 0 steps through its levels at each window's end, then gear 1
    n0, n1 = model_gear_cycles()
    assert abs(gear_seen.count(0) - n0) <= 1, f"gear 0 lasted {gear_seen.count(0)} cycles, model {n0}"
    assert abs(gear_seen.count(1) - n1) <= 1, f"gear 1 lasted {gear_seen.count(1)} cycles, model {n1}"
    assert val(dut.acq) == 0 and val(dut.trk) == 1, "gear 2 must be ACQ=0 TRK=1"
    # lock after LOCK_GOOD good windows
    t_lock = None
    for k in range(good * win + 8):
        dut.upd.value = upd
        upd ^= 1
        await after_rise(dut)
        if val(dut.lock):
            t_lock = k + 1
            break
    assert t_lock is not None, "no lock with alternating decisions in gear 2"
    assert good * win <= t_lock <= good * win + 3, f"lock after {t_lock} cycles of gear 2"
    assert val(dut.spine_en) == 1, "spine gate not opened at lock"
    dut._log.info("lock rose %d cycles after gear 2 began", t_lock)
    # a run shorter than RUN_MAX keeps the lock
    dut.upd.value = 1
    for _ in range(run_max - 8):
        await after_rise(dut)
        assert val(dut.lock) == 1, "lock fell on a run shorter than RUN_MAX"
    last = await drive_alternating(dut, 40, first=1)
    assert last == 0 and val(dut.lock) == 1
    upd = 0
    # a run of RUN_MAX drops the lock (the run starts with the first UP after a DOWN)
    dut.upd.value = 1
    t_loss = None
    for k in range(run_max + 8):
        await after_rise(dut)
        if not val(dut.lock):
            t_loss = k + 1
            break
    assert t_loss is not None, "lock held through a run of RUN_MAX"
    assert run_max <= t_loss <= run_max + 3, f"lock fell {t_loss} cycles into the run"
    assert val(dut.spine_en) == 0, "spine gate open after loss of lock"
    longest = val(dut.longest_run)
    dut._log.info("lock fell %d cycles into a run; longest_run = %d", t_loss, longest)
    # re-acquisition from the kept codes: re-phase, gear 0, gear 1, gear 2, relock
    c_kept = val(dut.c)
    gears, saw_rph = [], False
    for _ in range(600):
        dut.upd.value = upd
        upd ^= 1
        await after_rise(dut)
        saw_rph |= bool(val(dut.rph))
        g = val(dut.gear)
        if not gears or gears[-1] != g:
            gears.append(g)
        if val(dut.lock):
            break
    assert saw_rph, "no re-phase after loss of lock"
    assert gears == [GEAR_PARK, 0, 1, 2], f"re-acquisition gears {gears}"
    assert val(dut.lock) == 1, "no relock"
    assert val(dut.c) == c_kept, "coarse code not kept through re-acquisition"
    # register override of the spine gate
    dut.cfg_spine_force.value = 1
    dut.upd.value = 1
    for _ in range(run_max + 4):
        await after_rise(dut)
    assert val(dut.lock) == 0 and val(dut.spine_en) == 1, "override did not hold the spine gate open"


@cocotb.test()
async def test_coarse_hop(dut):
    """Fine overflow hops C and moves the integrator by the hop step; saturation; a hop in gear 2."""
    hop_step = 12 * UNIT
    # upward: integrator 31.75 units + KI0 passes 32 -> C + 1, integrator - 12 units
    regs = await start(dut, cfg_pre_c=40, cfg_pre_int=32 * UNIT - 256, cfg_g0_min=2000, cfg_g0_max=4000,
                       cfg_centre_margin=0)
    dut.upd.value = 1
    await wait_gear(dut, 0, 200)
    assert val(dut.c) == 40 and val(dut.hops) == 0
    int_old = val(dut.u_lf.int_q)
    await after_rise(dut)
    assert val(dut.c) == 41, f"C = {val(dut.c)} after an upward overflow"
    assert val(dut.u_lf.int_q) == int_old + regs["cfg_ki0"] - hop_step
    await after_rise(dut)
    assert val(dut.hops) == 1
    # downward: run the integrator below 0 with UPD = 0
    dut.upd.value = 0
    for _ in range(60):
        await after_rise(dut)
        if val(dut.c) == 40:
            break
    assert val(dut.c) == 40, "no downward hop"
    await after_rise(dut)
    assert val(dut.hops) == 2
    dut._log.info("up and down hops: C 40 -> 41 -> 40, hops = %d", val(dut.hops))


@cocotb.test()
async def test_coarse_saturation(dut):
    """At C = 63 an upward overflow does not hop: the integrator holds at 32 units."""
    await start(dut, cfg_pre_c=63, cfg_pre_int=32 * UNIT - 256, cfg_g0_min=2000, cfg_g0_max=4000,
                cfg_centre_margin=0)
    dut.upd.value = 1
    await wait_gear(dut, 0, 200)
    for _ in range(4):
        await after_rise(dut)
    assert val(dut.c) == 63 and val(dut.hops) == 0
    assert val(dut.u_lf.int_q) == 32 * UNIT
    assert val(dut.f) == therm(32)


@cocotb.test()
async def test_hop_in_tracking(dut):
    """R3: a hop in gear 2 drops to gear 1 (HOP) with the lock flag held, then back to
    gear 2 on gear 1's shift rule."""
    # no centring hops in gear 0 (the preload sits near the top of the fine range), and
    # a larger tracking integral so a run of UP crosses 32 units before RUN_MAX
    regs = await start(dut, cfg_pre_c=40, cfg_pre_int=32000, cfg_centre_margin=0, cfg_ki2=64)
    upd = 0
    await wait_gear(dut, 0, 200)
    while not val(dut.lock):
        dut.upd.value = upd
        upd ^= 1
        await after_rise(dut)
    assert val(dut.gear) == 2 and val(dut.hops) == 0
    # a run of UP decisions pushes the integrator over 32 units in gear 2
    dut.upd.value = 1
    n = 0
    while val(dut.hops) == 0:
        await after_rise(dut)
        n += 1
        assert n < regs["cfg_run_max"], "no hop before the run reached RUN_MAX"
    assert val(dut.c) == 41
    dut._log.info("hop in tracking after a run of %d", n)
    # back to alternating: gear 1 with lock held, then gear 2
    g1 = 0
    for _ in range(regs["cfg_g1_max"] + 20):
        dut.upd.value = upd
        upd ^= 1
        await after_rise(dut)
        assert val(dut.lock) == 1, "lock flag dropped by a hop in tracking"
        g1 += val(dut.gear) == 1
        if g1 and val(dut.gear) == 2:
            break
    assert val(dut.gear) == 2, "did not return to gear 2"
    dut._log.info("after the hop: %d cycles in gear 1 with lock held, back in gear 2", g1)
    assert regs["cfg_g1_min"] <= g1 <= regs["cfg_g1_max"] + 2, f"gear 1 lasted {g1} cycles"


@cocotb.test()
async def test_cold_start_mid_codes(dut):
    """PRELOAD = 0: mid codes (C = 32, integrator 16.0), the band search state passes, safe reset values."""
    await start(dut, cfg_preload=0, cfg_pre_c=5, cfg_pre_int=3 * UNIT)
    # reset values while parked: C mid, F mid, proportional cell parked, spine closed
    assert val(dut.c) == 32 and val(dut.f) == therm(16)
    assert val(dut.acq) == 0 and val(dut.trk) == 0 and val(dut.spine_en) == 0
    await wait_gear(dut, 0, 200)
    assert val(dut.c) == 32, "PRELOAD = 0 must start from the mid coarse code"
    assert val(dut.u_lf.int_q) in (16 * UNIT, 16 * UNIT - DESIGN["cfg_ki0"], 16 * UNIT + DESIGN["cfg_ki0"])


@cocotb.test()
async def test_chain_held_in_reset(dut):
    """RPH holds the divider chain while en (rst_n) is low, and drops on a reference
    rising edge RPH_HOLD reference cycles after the reset's release (power-on re-phase)."""
    for name, value in DESIGN.items():
        getattr(dut, name).value = value
    dut.upd.value = 0
    dut.rst_n.value = 0
    await Timer(1, unit="ns")
    assert val(dut.rph) == 1, "chain not held in reset"
    cocotb.start_soon(Clock(dut.clk_ref, T_REF_NS, unit="ns").start())
    for _ in range(3):
        await RisingEdge(dut.clk_ref)
        assert val(dut.rph) == 1, "chain released while in reset"
    await Timer(2, unit="ns")
    dut.rst_n.value = 1
    # two flops of reset synchroniser, then RPH_HOLD cycles of hold
    for n in range(2 + DESIGN["cfg_rph_hold"] + 2):
        await RisingEdge(dut.clk_ref)
        await Timer(100, unit="ps")
        if val(dut.rph) == 0:
            break
    else:
        raise AssertionError("RPH still high after the reset's release")
    assert n >= DESIGN["cfg_rph_hold"], f"RPH dropped after {n + 1} reference edges, before its hold"


@cocotb.test(expect_fail=True)
async def test_lost_reference_during_rephase_is_flagged(dut):
    """Second review, case 1 (a listed miss, signoff/pending `case1`): the reference is
    lost while the loop is locked; loss of lock starts a re-phase, whose RPH holds the
    divider chain until a reference edge that never comes, so clk_fb stops too. The
    monitor must flag the lost reference within 4 us. The logic has no lost-reference
    flag and no re-phase timeout yet (monitor, watchdog: next issue), so this case
    fails and is kept as an expected failure until they exist."""
    regs = await start(dut)
    await wait_gear(dut, 2, 400)
    # the reference stops: every decision is now the same (no reference edge: UP = 0)
    dut.upd.value = 0
    stopped = False
    for _ in range(200):
        await after_rise(dut)
        if val(dut.rph):
            stopped = True
            break
    assert stopped, "no re-phase after the reference stopped"
    # the chain is held by RPH and no reference edge comes: clk_fb and clk_ref stand
    # still (the test's clocks keep running, so look only at the flag)
    await Timer(4000, unit="ns")
    assert hasattr(dut, "ref_lost") and val(dut.ref_lost) == 1, "lost reference not flagged within 4 us"
