"""cocotb check of the learned hop step (design review R3, second review case 2) on the
whole logic (clkgen), closed around the loop model's DCO and detector (model/loop.py)
in Python, with the model's own logic (Logic) run beside it from the same decisions.

test_learned_hop_against_model
    The loop locks at C = 40 with the integrator near the top of the fine range; the
    DCO then drifts slower (a temperature ramp) until the fine range overflows and C
    hops to 41, and back faster until it hops down to 40 again. The DCO's coarse step
    is 30 % above HOP_STEP, then 30 % below. The preload brings both pairs' steps as
    HOP_STEP's own (PRE_CORR_DN, PRE_CORR_UP valid with correction 0: a stale preload,
    design review U1), so no learning hop runs before the lock and the first hop moves
    the integrator by HOP_STEP, a step the table holds (its settling is gear 1, HOP); at
    the shift back to gear 2 the pair's step is learned again; the second hop across the
    same pair moves the integrator by the learned step, within 1/4 unit of the DCO's,
    and settles in gear 1 too. The lock flag holds from the first lock to the end, and the
    logic's coarse code, fine units, integrator, gear and lock flag equal the model's
    at every clk_fb edge.

test_gear_window_across_hop_against_model
    Design review R3: the typ start 8 MHz slow with a +1 ns re-phase residue and the
    DCO's coarse step 30 % above HOP_STEP (model/design.py's start that the move below
    took off tests/test_model_hop.py's misses). Gear 0's centring hops C inside its
    windows; gear_window moves the window's sum into the new code at each hop (the
    hop's step times the samples so far), as model/loop.py does. The logic's C, F,
    integrator, gear and lock flag equal the model's at every clk_fb edge, and each
    closed window's mean too; at least one hop falls inside a window with samples in
    it; the loop locks with no slip.
"""
import sys
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import RisingEdge, Timer

from models import Apb, val, write_regs

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import design  # noqa: E402
import loop as loop_model  # noqa: E402
import registers  # noqa: E402

REG = registers.defaults()
UNIT = loop_model.ONE
T_NS = 8               # clk_fb and reference, ns (clk_fb's edges in the simulator are
                       # regular; the phase error is the model's, from the codes the logic sets)
T_PCLK_NS = 10
C0 = 40                # preload coarse code
I_LOCK = 16.0          # fine units where the loop locks before the ramp (mid: gear 0 ends at C0)
RAMP_HZ = 2e3          # the drift, Hz a cycle
GEAR_OF_STATE = {9: 1, 13: 0}   # seq's HOP (gear 1) and HOP0 (gear 0)
LEARNED_MAX_UNITS = 0.25        # a learned step's error (model/design.py, the same rule)


async def start(dut, regs):
    """Clocks, APB writes of the registers that differ from their defaults, en's release."""
    apb = Apb(dut)
    dut.upd.value = 0
    dut.rst_n.value = 0
    dut.rst_p_n.value = 0
    cocotb.start_soon(Clock(dut.pclk, T_PCLK_NS, unit="ns").start())
    cocotb.start_soon(Clock(dut.clk_fb, T_NS, unit="ns").start())
    await Timer(3, unit="ns")
    cocotb.start_soon(Clock(dut.clk_ref, T_NS, unit="ns").start())
    for _ in range(3):
        await RisingEdge(dut.pclk)
    dut.rst_p_n.value = 1
    await write_regs(apb, {k: v for k, v in regs.items() if v != REG[k]})
    await RisingEdge(dut.clk_fb)
    await Timer(2, unit="ns")
    dut.rst_n.value = 1


async def after_rise(dut):
    await RisingEdge(dut.clk_fb)
    await Timer(1, unit="ns")


async def start_in_gear0(dut, regs):
    """Reset with `regs`, run to gear 0's first edge, and return the model's logic in the
    logic's state there (coarse code, integrator, delta-sigma accumulator)."""
    await start(dut, regs)
    for _ in range(200):
        await after_rise(dut)
        if val(dut.gear) == 0:
            break
    assert val(dut.gear) == 0, "gear 0 not reached"
    return loop_model.Logic(regs, val(dut.c), val(dut.u_lf.int_q), val(dut.u_dsm.acc_q), state=loop_model.G0)


def assert_edge_matches(dut, lg, k):
    """The logic and the model's Logic agree at edge k: coarse code, fine units, integrator,
    gear and lock. Returns (code, fine units, gear) of the logic."""
    units = bin(val(dut.f)).count("1")
    code, gear = val(dut.c), val(dut.gear)
    got = (code, units, val(dut.u_lf.int_q), gear, val(dut.lock))
    want = (lg.code, lg.fine, lg.integ, lg.gear, int(lg.lock))
    assert got == want, f"edge {k}: logic (C, F, int, gear, lock) {got}, model {want}"
    return code, units, gear


@cocotb.test()
@cocotb.parametrize(step_error=[0.3, -0.3])
async def test_learned_hop_against_model(dut, step_error):
    """step_error: the DCO's coarse step against HOP_STEP."""
    kf = 1.0982e6                                     # typical corner's fine unit (model/design.py)
    step_hz = REG["HOP_STEP"] / UNIT * kf * (1 + step_error)
    s_units = step_hz / kf
    dco = loop_model.Dco(f0_hz=4.0e9 - I_LOCK * kf, code0=C0, kfine_hz=kf, kp_acq_hz=410.1e3,
                         kp_trk_hz=103.2e3, coarse_step_hz=step_hz)
    # both pairs preloaded with HOP_STEP's own step: no learning hops before the lock, and
    # the ramp's first hop after the lock uses that stale step (tb/test_learn.py has the
    # learning hops)
    regs = dict(REG, PRELOAD=1, PRE_C=C0, PRE_INT=int(I_LOCK * UNIT), PRE_FRAC=0, PRE_CORR_DN=0x80, PRE_CORR_UP=0x80)
    lg = await start_in_gear0(dut, regs)
    # the drift: flat until locked, slower by (32 - I_LOCK + 2) units (the integrator would
    # need 2 units above the top at C0), then faster until it would need 2 units below 0 at C0 + 1
    up_units = 32 - I_LOCK + 2
    down_units = (32 + 2 - s_units) + 2            # at C0 + 1: from 34 - S units to -2
    e = 0.3e-9                                      # the re-phase's residue
    drift, phase, k = 0.0, "wait", 0
    lock_seen, hops, shifts_seen, hop0_levels = None, [], [], []
    while True:
        units = bin(val(dut.f)).count("1")
        code, gear = val(dut.c), val(dut.gear)
        # the logic against the model, this edge
        got = (code, units, val(dut.u_lf.int_q), gear, val(dut.lock))
        want = (lg.code, lg.fine, lg.integ, lg.gear, int(lg.lock))
        assert got == want, f"edge {k}: logic (C, F, int, gear, lock) {got}, model {want}"
        if val(dut.lock) and lock_seen is None:
            lock_seen, hops_at_lock = k, val(dut.hops)
        if lock_seen is not None:
            assert val(dut.lock), f"lock fell at edge {k}"
        # the detector and the DCO for this cycle; the decision goes in before the falling edge
        d = loop_model.detector(e)
        dut.upd.value = 1 if d > 0 else 0
        f = dco.frequency(code, units, d, gear) + drift
        e += loop_model.N_DIV / f - loop_model.T_REF_S
        assert abs(e) < 0.5 * loop_model.T_REF_S, f"cycle slip at edge {k}"
        # the ramp
        if phase == "wait" and lock_seen is not None and k > lock_seen + 200:
            phase, ramp_left = "up", up_units * kf
        if phase == "up":
            drift -= RAMP_HZ
            ramp_left -= RAMP_HZ
            if ramp_left <= 0:
                phase, ramp_left = "down", down_units * kf
        elif phase == "down":
            drift += RAMP_HZ
            ramp_left -= RAMP_HZ
            if ramp_left <= 0:
                phase, ramp_left = "hold", 600
        elif phase == "hold":
            ramp_left -= 1
            if ramp_left <= 0:
                break
        await after_rise(dut)
        n_hops = len(lg.hop_log)
        lg.edge(d)
        k += 1
        if len(lg.hop_log) > n_hops and lock_seen is not None:
            hops.append((k, val(dut.c), lg.hop_log[-1]))
        if lock_seen is not None:
            st = val(dut.u_seq.state_q)
            if st == 13 and (not shifts_seen or shifts_seen[-1] != 13):
                hop0_levels.append(val(dut.u_seq.level))
            shifts_seen.append(st)
        assert k < 40000, "ramp did not end"
    # after the lock, two hops across the pair (C0, C0 + 1): up with HOP_STEP, down with
    # the learned step
    pairs = [(h[2][1], h[2][2], h[2][3]) for h in hops]
    dut._log.info("hops (pair, direction, step LSB): %s; DCO step %.3f units", pairs, s_units)
    assert [p[:2] for p in pairs] == [(C0, 1), (C0, -1)], f"hops {pairs}"
    err1 = pairs[0][2] / UNIT - s_units
    err2 = pairs[1][2] / UNIT - s_units
    assert pairs[0][2] == REG["HOP_STEP"], "the first hop did not use the design value"
    assert abs(err2) <= LEARNED_MAX_UNITS, f"second hop's step {pairs[1][2] / UNIT:.3f} units, the DCO's {s_units:.3f}"
    assert abs(err2) < abs(err1)
    # the logic's table holds the pair and its correction (learned again at the second
    # hop's settling), as the model's does
    entries = [(val(dut.u_lf.t_pair[i]), dut.u_lf.t_corr[i].value.to_signed()) if val(dut.u_lf.t_valid[i])
               else None for i in range(loop_model.LEARN_PAIRS)]
    assert entries == [tuple(x) if x else None for x in lg.learned], f"table {entries}, model {lg.learned}"
    up = [x for x in entries if x and x[0] == C0]
    assert len(up) == 1 and abs(up[0][1] * 128 / UNIT - (s_units - REG["HOP_STEP"] / UNIT)) <= LEARNED_MAX_UNITS
    # both hops' steps came from the table (the preload's, then the learned one): each
    # settled in gear 1 alone (HOP), none from gear 0 (HOP0)
    assert not hop0_levels, f"HOP0 entered at levels {hop0_levels}"
    runs = [s for i, s in enumerate(shifts_seen) if i == 0 or s != shifts_seen[i - 1]]
    hop_states = [s for s in runs if s in GEAR_OF_STATE]
    assert hop_states == [9, 9], f"settling states {hop_states}"
    assert val(dut.hops) == hops_at_lock + 2, "hops not counted"
    dut._log.info("first hop %.2f units off, the second %.3f; lock held %d edges; model and logic "
                  "equal at each of %d edges", err1, err2, k - lock_seen, k)


@cocotb.test()
async def test_gear_window_across_hop_against_model(dut):
    """R3: hops inside gear 0's windows move the window's sum, in the logic as in the model."""
    st = design.CORNER_STEPS["typ"]
    kf = st["kfine_hz"]
    dco = loop_model.Dco(f0_hz=4.0e9 - 16 * kf - 8e6, code0=C0, kfine_hz=kf, kp_acq_hz=st["kp_acq_hz"],
                         kp_trk_hz=st["kp_trk_hz"], coarse_step_hz=st["coarse_step_hz"] * 1.3)
    regs = dict(REG, PRELOAD=1, PRE_C=C0, PRE_INT=16 * UNIT, PRE_FRAC=0)
    lg = await start_in_gear0(dut, regs)
    e = 1.0e-9                                      # the re-phase's residue
    in_window, means, lock_at = [], 0, None
    for k in range(800):
        code, units, gear = assert_edge_matches(dut, lg, k)
        if val(dut.u_gw.win_done) or lg.win_done:
            assert (val(dut.u_gw.win_done), val(dut.u_gw.win_mean)) == (int(lg.win_done), lg.win_mean), (
                f"edge {k}: window (done, mean) logic {(val(dut.u_gw.win_done), val(dut.u_gw.win_mean))}, "
                f"model {(lg.win_done, lg.win_mean)}")
            means += 1
        if lock_at is None and lg.lock:
            lock_at = k
        d = loop_model.detector(e)
        dut.upd.value = 1 if d > 0 else 0
        f = dco.frequency(code, units, d, gear)
        e += loop_model.N_DIV / f - loop_model.T_REF_S
        assert abs(e) < 0.5 * loop_model.T_REF_S, f"cycle slip at edge {k}"
        await after_rise(dut)
        n_hops, samples = len(lg.hop_log), lg.wcnt
        lg.edge(d)
        if len(lg.hop_log) > n_hops and lg.hop_log[-1][4] in (0, 1) and samples > 0:
            in_window.append((k, lg.hop_log[-1][1], lg.hop_log[-1][2], samples + 1))
    dut._log.info("hops inside a gear window (edge, pair, direction, samples moved): %s; %d window means equal; "
                  "lock at edge %s; model and logic equal at each of 800 edges", in_window, means, lock_at)
    assert in_window, "no hop inside a gear window: the case does not test the move"
    assert lock_at is not None and val(dut.lock), "no lock"
