"""cocotb checks of the loop logic (clkgen) on Icarus.

The registers are written through APB (pclk 100 MHz) while en is low, as
software would; what is not written keeps its reset value (reg_defaults_pkg,
from model/registers.toml). clk_fb and the reference are free 125 MHz clocks
(clk_fb does not stop during a re-phase) except in the last case, which closes
the loop around models of the reference, DCO, divider chain and detector
(tb/models.py, ClkgenEnv).

test_integral_latency   R9: UPD is captured on clk_fb's falling edge and the
                        integrator and F move on the next rising edge, exactly.
test_lock_and_loss      lock rises in gear 2 with alternating decisions, holds
                        through runs shorter than RUN_MAX (the lock just risen:
                        no ride yet); once proven by a good window, a run of
                        RUN_RIDE rides (seq's RIDE, lock held: T7) and a ride's
                        run of 255 drops the lock; the loop re-acquires (re-phase, gears 0, 1, 2)
                        and relocks; spine_en follows lock and its override (R12),
                        the override written through APB while running.
test_coarse_hop         fine overflow hops C by +-1 and moves the integrator by
                        the hop step; C saturates at 63; a hop in tracking
                        across a pair the table holds (the preload's, U1) settles
                        in gear 1 (HOP) with the lock flag held (R3). The learned
                        step itself: tb/test_hop.py.
test_cold_start_mid_codes PRELOAD = 0: reset values, the band search from the mid
                        code, gear 0 from the found code with the integrator at 16.0.
test_chain_held_in_reset RPH holds the chain in reset and drops on a reference
                        edge after the release (power-on re-phase).
test_lost_reference_during_rephase_is_flagged  second review, case 1: the
                        reference stops while a re-phase holds the chain; the
                        re-phase time-out (pclk) releases the chain and the monitor
                        flags the lost reference within 4 us; the loop relocks when
                        the reference returns.
"""
import random
import sys
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, First, RisingEdge, Timer

from models import FLAGS, FLAG, Apb, ClkgenEnv, now_ps, write_regs

T_FB_NS = 8          # clk_fb period at lock, 125 MHz
T_REF_NS = 8         # reference period
T_PCLK_NS = 10       # APB clock
FRAC_BITS = 10
UNIT = 1 << FRAC_BITS
FINE_UNITS = 32

# The register defaults (model/registers.toml, the one source: design review L3),
# plus this file's preload, written through APB.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import registers  # noqa: E402

REG = registers.defaults()
# The preload brings both pairs' steps (PRE_CORR_DN, PRE_CORR_UP valid, HOP_STEP's own):
# these cases drive UPD by hand (no DCO), so no learning hops before the lock
# (tb/test_learn.py closes the loop for those)
DESIGN = dict(REG, PRELOAD=1, PRE_C=40, PRE_INT=16 * UNIT, PRE_FRAC=0, PRE_CORR_DN=0x80, PRE_CORR_UP=0x80)

GEAR_PARK = 3
S_RIDE = 15       # seq's ride-through of a long run on a proven lock (T7)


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
    """Clocks, APB writes of the registers that differ from their defaults (en low),
    and en's release; returns the register values in force."""
    regs = dict(DESIGN, **cfg)
    apb = Apb(dut)
    dut.upd.value = 0
    dut.rst_n.value = 0
    dut.rst_p_n.value = 0
    cocotb.start_soon(Clock(dut.pclk, T_PCLK_NS, unit="ns").start())
    cocotb.start_soon(Clock(dut.clk_fb, T_FB_NS, unit="ns").start())
    await Timer(3, unit="ns")  # reference edges 3 ns after clk_fb's: unrelated phases
    cocotb.start_soon(Clock(dut.clk_ref, T_REF_NS, unit="ns").start())
    for _ in range(3):
        await RisingEdge(dut.pclk)
    dut.rst_p_n.value = 1
    await write_regs(apb, {k: v for k, v in regs.items() if k in registers.defaults() and v != REG[k]
                           and k not in ("WD_CYCLES", "WD_PULSE", "RPH_TIMEOUT")})
    await RisingEdge(dut.clk_fb)
    await Timer(2, unit="ns")
    dut.rst_n.value = 1
    dut._apb = apb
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
    regs = await start(dut, G0_MIN=2000, G0_MAX=4000, CENTRE_MARGIN=0, KI0=512)
    await wait_gear(dut, 0, 200)
    rng = random.Random(9)
    ki, kp = regs["KI0"], regs["KP0"]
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
    """Lock rises with alternating UPD in gear 2; falls at a run of RUN_MAX, or of 255 in a ride; relock from kept codes."""
    regs = await start(dut)
    win, good, run_max = regs["LOCK_WIN"], regs["LOCK_GOOD"], regs["RUN_MAX"]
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
    # a run shorter than RUN_MAX keeps the lock (the lock has just risen: not proven, no ride)
    dut.upd.value = 1
    for _ in range(run_max - 8):
        await after_rise(dut)
        assert val(dut.lock) == 1, "lock fell on a run shorter than RUN_MAX"
    last = await drive_alternating(dut, 40, first=1)
    assert last == 0 and val(dut.lock) == 1
    upd = 0
    # the lock is proven now (a good window since its rise): a run of RUN_RIDE rides (T7:
    # seq's RIDE, lock and spine held), and a ride's run of 255 (lock_detect's RIDE_RUN_MAX,
    # U2: the ride's gain grows with its run) drops the lock
    run_ride, ride_run_max = regs["RUN_RIDE"], 255
    dut.upd.value = 1
    t_ride = t_loss = None
    for k in range(run_ride + ride_run_max + 16):
        await after_rise(dut)
        if t_ride is None and val(dut.u_seq.state_q) == S_RIDE:
            t_ride = k + 1
            assert val(dut.lock) and val(dut.spine_en), "lock or spine gate fell at the ride"
        if not val(dut.lock):
            t_loss = k + 1
            break
    assert t_ride is not None and run_ride <= t_ride <= run_ride + 3, f"ride {t_ride} cycles into the run"
    assert t_loss is not None, "lock held through a ride's run of 255"
    assert ride_run_max - 3 <= t_loss - t_ride <= ride_run_max + 3, f"lock fell {t_loss - t_ride} cycles into the ride"
    assert val(dut.spine_en) == 0, "spine gate open after loss of lock"
    longest = val(dut.longest_run)
    dut._log.info("ride %d cycles into a run, lock fell %d cycles into the ride; longest_run = %d",
                  t_ride, t_loss - t_ride, longest)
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
    # register override of the spine gate, written while the loop runs
    assert not await dut._apb.write(0x100 + 4 * 19, 1)   # SPINE_FORCE
    for _ in range(20):
        dut.upd.value = upd
        upd ^= 1
        await after_rise(dut)
    assert val(dut.lock) == 1 and val(dut.spine_en) == 1
    dut.upd.value = 1
    for _ in range(run_ride + ride_run_max + 16):   # a ride first if the lock is proven by now
        await after_rise(dut)
    assert val(dut.lock) == 0 and val(dut.spine_en) == 1, "override did not hold the spine gate open"


@cocotb.test()
async def test_coarse_hop(dut):
    """Fine overflow hops C and moves the integrator by the hop step; saturation; a hop in gear 2."""
    # upward: integrator 31.75 units + KI0 passes 32 -> C + 1, integrator - HOP_STEP (the
    # preload's pair step: HOP_STEP's own, correction 0)
    regs = await start(dut, PRE_C=40, PRE_INT=32 * UNIT - 256, G0_MIN=2000, G0_MAX=4000, CENTRE_MARGIN=0)
    hop_step = regs["HOP_STEP"]
    dut.upd.value = 1
    await wait_gear(dut, 0, 200)
    assert val(dut.c) == 40 and val(dut.hops) == 0
    int_old = val(dut.u_lf.int_q)
    await after_rise(dut)
    assert val(dut.c) == 41, f"C = {val(dut.c)} after an upward overflow"
    assert val(dut.u_lf.int_q) == int_old + regs["KI0"] - hop_step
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
    await start(dut, PRE_C=63, PRE_INT=32 * UNIT - 256, G0_MIN=2000, G0_MAX=4000, CENTRE_MARGIN=0)
    dut.upd.value = 1
    await wait_gear(dut, 0, 200)
    for _ in range(4):
        await after_rise(dut)
    assert val(dut.c) == 63 and val(dut.hops) == 0
    assert val(dut.u_lf.int_q) == 32 * UNIT
    assert val(dut.f) == therm(32)


@cocotb.test()
async def test_hop_in_tracking(dut):
    """R3: a hop in gear 2 across a pair whose step the table holds (the preload's, U1)
    settles in gear 1 (HOP) with the lock flag held, then back to gear 2 on gear 1's shift
    rule (a pair not in the table, from gear 0's last level first: tb/test_learn.py)."""
    # no centring hops in gear 0 (the preload sits near the top of the fine range), and
    # a larger tracking integral (still below KI1) so a run of UP crosses 32 units before RUN_MAX
    regs = await start(dut, PRE_C=40, PRE_INT=32000, CENTRE_MARGIN=0, KI2=32)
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
        assert n < regs["RUN_MAX"], "no hop before the run reached RUN_MAX"
    assert val(dut.c) == 41
    dut._log.info("hop in tracking after a run of %d", n)
    # back to alternating: gear 0's levels and gear 1 with lock held, then gear 2
    g0 = g1 = 0
    for _ in range(regs["G0_MAX"] + regs["G1_MAX"] + 20):
        dut.upd.value = upd
        upd ^= 1
        await after_rise(dut)
        assert val(dut.lock) == 1, "lock flag dropped by a hop in tracking"
        assert val(dut.ld_hold) == 1 or val(dut.gear) == 2, "lock detector not held in the hop's settling"
        g0 += val(dut.gear) == 0
        g1 += val(dut.gear) == 1
        if g1 and val(dut.gear) == 2:
            break
    assert g0 == 0, f"gear 0 lasted {g0} cycles after the hop (its step is in the table: no HOP0)"
    assert val(dut.gear) == 2, "did not return to gear 2"
    dut._log.info("after the hop: %d cycles in gear 0, %d in gear 1 with lock held, back in gear 2", g0, g1)
    assert regs["G1_MIN"] <= g1 <= regs["G1_MAX"] + 2, f"gear 1 lasted {g1} cycles"


@cocotb.test()
async def test_cold_start_mid_codes(dut):
    """PRELOAD = 0 (the default): reset values, mid codes loaded, the band search from the
    mid code (C follows its trial code), then gear 0 from the found code with the
    integrator at 16.0 units (the preload registers are not used)."""
    await start(dut, PRELOAD=0, PRE_C=5, PRE_INT=3 * UNIT)
    # reset values while parked: C mid, F mid, proportional cell parked, spine closed
    assert val(dut.c) == 32 and val(dut.f) == therm(16)
    assert val(dut.acq) == 0 and val(dut.trk) == 0 and val(dut.spine_en) == 0
    trials = []
    for _ in range(4000):
        if val(dut.gear) == 0:
            break
        if val(dut.u_seq.c_search) and (not trials or trials[-1] != val(dut.c)):
            trials.append(val(dut.c))
            assert val(dut.c) == val(dut.u_bs.code), "C is not the band search's code during the search"
        await after_rise(dut)
    else:
        raise AssertionError("gear 0 not reached after the band search")
    assert trials and trials[0] == 32, f"band search trials {trials}: must start from the mid code"
    found = val(dut.u_bs.code)
    dut._log.info("band search trials %s, found %d (clk_fb = reference: every count 256 +- 1)", trials, found)
    assert val(dut.c) == found, "gear 0 does not start from the found code"
    assert val(dut.u_lf.int_q) in (16 * UNIT, 16 * UNIT - DESIGN["KI0"], 16 * UNIT + DESIGN["KI0"])


@cocotb.test()
async def test_chain_held_in_reset(dut):
    """RPH holds the divider chain while en (rst_n) is low, and drops on a reference
    rising edge RPH_HOLD reference cycles after the reset's release (power-on re-phase)."""
    Apb(dut)
    dut.upd.value = 0
    dut.rst_n.value = 0
    dut.rst_p_n.value = 0
    await Timer(1, unit="ns")
    assert val(dut.rph) == 1, "chain not held in reset"
    cocotb.start_soon(Clock(dut.pclk, T_PCLK_NS, unit="ns").start())
    cocotb.start_soon(Clock(dut.clk_ref, T_REF_NS, unit="ns").start())
    for _ in range(3):
        await RisingEdge(dut.clk_ref)
        assert val(dut.rph) == 1, "chain released while in reset"
    dut.rst_p_n.value = 1
    await Timer(2, unit="ns")
    dut.rst_n.value = 1
    # two flops of reset synchroniser, then RPH_HOLD cycles of hold
    for n in range(2 + REG["RPH_HOLD"] + 2):
        await RisingEdge(dut.clk_ref)
        await Timer(100, unit="ps")
        if val(dut.rph) == 0:
            break
    else:
        raise AssertionError("RPH still high after the reset's release")
    assert n >= REG["RPH_HOLD"], f"RPH dropped after {n + 1} reference edges, before its hold"


async def lock_in_env(env, limit_us=20.0):
    """Waits for the lock flag; returns the microseconds it took."""
    return await env.until(lambda: val(env.dut.lock) == 1, limit_us, "lock")


@cocotb.test()
async def test_lost_reference_during_rephase_is_flagged(dut):
    """Second review, case 1: the loop is locked; a frequency step of 1 % drops the lock
    (the monitor's count), and the reference is lost just as the re-phase's RPH holds
    the divider chain, so no reference edge ends the re-phase and clk_fb stands still
    too. rph_timeout (on pclk, which still runs) releases the chain after RPH_TIMEOUT
    cycles, clk_fb runs again and the monitor flags the lost reference: within 4 us of
    the reference's loss. When the reference returns the loop re-phases and relocks."""
    env = ClkgenEnv(dut)
    await env.start(regs=dict(PRELOAD=1, PRE_C=40, PRE_INT=16 * UNIT))
    t_lock = await lock_in_env(env)
    dut._log.info("locked %.2f us after en", t_lock)
    await env.fb_cycles(300)                        # the count whole and in its window
    assert val(dut.lock) and val(dut.clk_valid)
    env.f_offset_hz = 0.01 * 4.0e9                   # 1 %: the count drops the lock, a re-phase follows
    t_step = now_ps()
    await First(RisingEdge(dut.rph), Timer(8, unit="us"))
    assert val(dut.rph) == 1, "no re-phase within 8 us of the 1 % step"
    dut._log.info("1 %% step: lock dropped and the re-phase began %.2f us after it", (now_ps() - t_step) * 1e-6)
    env.ref_stop()                                   # the reference goes just as RPH holds the chain
    t0 = now_ps()
    held = val(dut.rph)
    await Timer(200, unit="ns")
    assert val(dut.rph) == 1 and held, "the chain is not held by the re-phase"
    edges = env.edges
    await Timer(500, unit="ns")
    assert env.edges == edges, "clk_fb runs while the chain is held"
    await env.until(lambda: val(dut.ref_lost) == 1, 4.0, "lost reference flag")
    t_flag = (now_ps() - t0) * 1e-6
    dut._log.info("lost reference flagged %.2f us after the reference stopped (the chain released by "
                  "rph_timeout, pclk 100 MHz)", t_flag)
    assert t_flag <= 4.0, f"flag after {t_flag:.2f} us"
    assert val(dut.gear) == 3 and val(dut.acq) == 0 and val(dut.trk) == 0, "loop not parked while the reference is lost"
    # the register block has the flags too (lost reference, RPH time-out)
    await Timer(500, unit="ns")
    fl, _ = await env.apb.read(FLAGS)
    assert (fl >> FLAG["REF_LOST"]) & 1 and (fl >> FLAG["RPH_TO"]) & 1, f"FLAGS {fl:#x}"
    # the reference returns (the 1 % step gone too): re-phase on fresh edges, relock
    env.f_offset_hz = 0.0
    env.ref_start()
    await env.until(lambda: val(dut.ref_lost) == 0, 2.0, "ref_lost falling after the reference's return")
    t_re = await lock_in_env(env)
    dut._log.info("relocked %.2f us after the reference's return flag fell", t_re)
