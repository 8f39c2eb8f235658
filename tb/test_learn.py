"""cocotb checks of the learning hops before the lock and of a hop after the lock across a
pair not learned (issue 13 items 6 and 8, design review T2), on the whole logic
(clkgen) closed around the loop model's DCO and detector (model/loop.py, the typical
corner's measured steps: model/design.py CORNER_STEPS), with the model's Logic run
beside it from the same decisions: C, F, the integrator, the gear and the lock flag
equal at every clk_fb edge.

test_learning_hops_at_cold_start   from the preload (C = 40, the integrator at 16.0
                                   units), before the lock flag: a hop up across
                                   (40, 41) and back, a hop down across (39, 40) and
                                   back (seq's force_up / force_dn, each settled as a
                                   hop in tracking and learned at its end); the lock
                                   rises only after the last; both pairs in the table
                                   within 1/4 unit of the DCO's step.
test_preloaded_steps               a preload with both pairs' measured steps
                                   (PRE_CORR_DN, PRE_CORR_UP: the loop bench's start,
                                   design review U1): they are in the table from the
                                   load, no hop before the lock, which rises on the
                                   first good window in gear 2 (two edges for seq's
                                   lock_set); the same preload without them learns both
                                   pairs first, as a cold start does.
test_unlearned_hop_after_lock      the far ramp (model/design.py far_ramp): after the
                                   lock and the learning, the DCO drifts until C hops
                                   up across (40, 41), learned, and on across (41, 42),
                                   not learned, whose step is the corner's +0.9 MHz:
                                   that hop moves the integrator by HOP_STEP with the
                                   last correction learned, settles from gear 0's last
                                   level (HOP0 at level G0_STEPS, not level 0) and then
                                   gear 1, with the lock flag held, and its pair is
                                   learned after it.
test_preloaded_start_then_hops     U1: the typical corner's extracted DCO (its pairs
                                   around C = 40: 9.40 units below, 9.71 above) and a
                                   preload of both measured steps: no learning hop, and
                                   every hop, the first included (gear 0's centring
                                   hops), then the drift's hop in tracking across the
                                   pair above (direction 1) or below (-1), moves the
                                   integrator by its pair's preloaded step, within 1/16
                                   unit of the DCO's.
test_relock_keeps_preloaded_steps  U1's relock: from that preloaded start's lock a run of
                                   UP decisions rides and drops the lock; after the
                                   re-phase the table is the one kept, the relock makes
                                   no learning hop (what LEARN_SKIP = 1 stood for before
                                   U1: the table holds the lock code's two pairs), and
                                   its hops move by the measured steps; the logic and the
                                   model's Logic agree edge for edge before the run and
                                   from gear 0's first edge after the re-phase.
"""
import sys
from pathlib import Path

import cocotb

from models import val
from test_hop import after_rise, assert_edge_matches, start_in_gear0

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import design  # noqa: E402
import loop as loop_model  # noqa: E402
import registers  # noqa: E402

REG = registers.defaults()
UNIT = loop_model.ONE
C0 = 40
S_HOP0 = 13


def corner_dco(far_delta_hz=None):
    st = design.CORNER_STEPS["typ"]
    steps = {} if far_delta_hz is None else {C0 + 1: st["coarse_step_hz"] + far_delta_hz}
    return loop_model.Dco(f0_hz=4.0e9 - 16 * st["kfine_hz"], code0=C0, kfine_hz=st["kfine_hz"],
                          kp_acq_hz=st["kp_acq_hz"], kp_trk_hz=st["kp_trk_hz"],
                          coarse_step_hz=st["coarse_step_hz"], coarse_steps_hz=steps)


async def closed_loop(dut, lg, dco, n, drift=None, watch=None):
    """n clk_fb edges of the logic around the model's DCO and detector, the model's Logic
    beside it; drift(k) adds to the DCO's frequency; watch(k) runs at each edge."""
    e, lock_at = 0.3e-9, None
    for k in range(n):
        code, units, gear = assert_edge_matches(dut, lg, k)
        if lock_at is None and lg.lock:
            lock_at = k
        if watch:
            watch(k, lock_at)
        d = loop_model.detector(e)
        dut.upd.value = 1 if d > 0 else 0
        f = dco.frequency(code, units, d, gear) + (drift(k) if drift else 0.0)
        e += loop_model.N_DIV / f - loop_model.T_REF_S
        assert abs(e) < 0.5 * loop_model.T_REF_S, f"cycle slip at edge {k}"
        await after_rise(dut)
        lg.edge(d)
    return lock_at


def table(dut):
    return [(val(dut.u_lf.t_pair[i]), dut.u_lf.t_corr[i].value.to_signed()) if val(dut.u_lf.t_valid[i])
            else None for i in range(loop_model.LEARN_PAIRS)]


@cocotb.test()
async def test_learning_hops_at_cold_start(dut):
    """The four learning hops before the lock flag, in the logic as in the model."""
    dco = corner_dco()
    regs = dict(REG, PRELOAD=1, PRE_C=C0, PRE_INT=16 * UNIT, PRE_FRAC=0)
    lg = await start_in_gear0(dut, regs)
    hops = []

    def watch(k, lock_at):
        if val(dut.u_lf.hop):
            hops.append((k, val(dut.c), lock_at))

    lock_at = await closed_loop(dut, lg, dco, 1200, watch=watch)
    assert lock_at is not None and val(dut.lock), "no lock"
    forced = [(p, dr) for _, p, dr in lg.learn_log]
    assert forced == [(C0, 1), (C0, -1), (C0 - 1, -1), (C0 - 1, 1)], f"learning hops {forced}"
    assert all(h[2] is None for h in hops), f"a hop after the lock: (edge, C after, lock at) {hops}"
    assert lock_at > lg.learn_log[-1][0], "the lock rose before the last learning hop"
    assert table(dut) == [tuple(x) if x else None for x in lg.learned]
    s_units = dco.coarse_step_hz / dco.kfine_hz
    learned = {p: (REG["HOP_STEP"] + corr * 128) / UNIT for p, corr in filter(None, table(dut))}
    assert set(learned) == {C0, C0 - 1} and all(abs(v - s_units) <= design.LEARNED_MAX_UNITS
                                                for v in learned.values()), f"learned {learned}, DCO {s_units:.3f}"
    corr = loop_model.corr_of(s_units, REG["HOP_STEP"])
    skip = loop_model.simulate(dco, dict(REG, PRELOAD=1, PRE_C=C0, PRE_CORR_DN=corr, PRE_CORR_UP=corr), 1200,
                               e0_s=0.3e-9, int0_lsb=16 * UNIT)
    dut._log.info("hops (edge, C after) %s, the learning hops at edges %s; lock at edge %d (%d with the steps preloaded); "
                  "learned steps %s units, the DCO's %.3f", [h[:2] for h in hops], [h[0] for h in lg.learn_log], lock_at,
                  loop_model.lock_cycle(skip), {p: round(v, 3) for p, v in learned.items()}, s_units)


@cocotb.test()
async def test_preloaded_steps(dut):
    """PRE_CORR_DN and PRE_CORR_UP valid (U1): both pairs in the table from the load, no
    hop before the lock."""
    dco = corner_dco()
    st = design.CORNER_STEPS["typ"]
    corr = loop_model.corr_of(st["coarse_step_hz"] / st["kfine_hz"], REG["HOP_STEP"])
    regs = dict(REG, PRELOAD=1, PRE_C=C0, PRE_INT=16 * UNIT, PRE_FRAC=0, PRE_CORR_DN=corr, PRE_CORR_UP=corr)
    lg = await start_in_gear0(dut, regs)
    want = [(C0 - 1, loop_model.pre_corr(corr)), (C0, loop_model.pre_corr(corr)), None, None]
    assert table(dut) == want, f"table after the load {table(dut)}, the preload {want}"
    g2_hops = []

    def watch(k, lock_at):
        if val(dut.u_lf.hop) and val(dut.gear) == 2:
            g2_hops.append(k)

    lock_at = await closed_loop(dut, lg, dco, 400, watch=watch)
    assert lock_at is not None and val(dut.lock), "no lock"
    assert not g2_hops and not lg.learn_log and table(dut) == want, (
        f"hops in gear 2 {g2_hops}, learning hops {lg.learn_log}, table {table(dut)}")
    g2 = next(k for k, (_, st_, _) in enumerate(lg.shifts) if st_ == loop_model.G1)
    dut._log.info("preloaded steps (corr %d): lock at edge %d, no hop in gear 2 (gear 2 from edge %d; "
                  "%d centring hops in gear 0)", loop_model.pre_corr(corr), lock_at, lg.shifts[g2][0], val(dut.hops))


@cocotb.test()
async def test_unlearned_hop_after_lock(dut):
    """A drift across a second pair after the lock: its hop settles from gear 0's last level."""
    far = 0.9e6
    dco = corner_dco(far)
    kf = dco.kfine_hz
    regs = dict(REG, PRELOAD=1, PRE_C=C0, PRE_INT=16 * UNIT, PRE_FRAC=0)
    lg = await start_in_gear0(dut, regs)
    rate, top = design.FAR_RATE_HZ, 32.0 + dco.coarse_step_hz / kf + 2.0
    state = dict(start=None)
    hop0 = []

    def drift(k):
        if state["start"] is None:
            return 0.0
        need = min(16.0 + (k - state["start"]) * rate / kf, top)
        return -(need - 16.0) * kf

    def watch(k, lock_at):
        if lock_at is not None and state["start"] is None and k >= lock_at + 200:
            state["start"] = k
        if lock_at is not None:
            assert val(dut.lock) and val(dut.spine_en), f"lock fell at edge {k}"
            if val(dut.u_seq.state_q) == S_HOP0 and (not hop0 or hop0[-1][0] != k - 1):
                hop0.append((k, val(dut.u_seq.level), val(dut.c)))
            elif val(dut.u_seq.state_q) == S_HOP0:
                hop0[-1] = (k, hop0[-1][1], hop0[-1][2])

    n = 1200 + int((top - 16.0) * kf / rate) + 800
    lock_at = await closed_loop(dut, lg, dco, n, drift=drift, watch=watch)
    after = [(c, p, dr, used) for c, p, dr, used, g in lg.hop_log if c >= lock_at]
    assert [(p, dr) for _, p, dr, _ in after] == [(C0, 1), (C0 + 1, 1)], f"hops after the lock {after}"
    used = after[1][3]
    learned_before = [x for x in lg.learned if x is not None]
    assert hop0 and all(h[1] == REG["G0_STEPS"] for h in hop0) and hop0[0][2] == C0 + 2, (
        f"HOP0 after the lock (last edge, level, C) {hop0}")
    s_far = (dco.coarse_step_hz + far) / kf
    entry = {p: (REG["HOP_STEP"] + corr * 128) / UNIT for p, corr in filter(None, table(dut))}
    assert C0 + 1 in entry and abs(entry[C0 + 1] - s_far) <= design.LEARNED_MAX_UNITS, (
        f"the far pair learned as {entry.get(C0 + 1)}, the DCO's {s_far:.3f}")
    dut._log.info("after the lock: hops %s; the unlearned pair's hop used %.3f units (the DCO's %.3f), "
                  "settled in HOP0 at level %d; learned after it %.3f; table %s; lock held %d edges",
                  [(p, dr) for _, p, dr, _ in after], used / UNIT, s_far, hop0[0][1], entry[C0 + 1],
                  learned_before, n - lock_at)


def preloaded_typ():
    """The typical corner's extracted DCO with its measured pairs around C0 (model/design.py
    CORNER_STEPS: 9.40 units below, 9.71 above) and the preload of both (U1)."""
    return design.preloaded_dco("typ", C0)


def assert_measured_steps(lg, dco, regs, since=0):
    """Every hop from edge `since` moved the integrator by the step the preload measured
    for its pair (HOP_STEP + 2^7 corr), within half a correction LSB of the DCO's step."""
    pre = {C0 - 1: loop_model.pre_corr(regs["PRE_CORR_DN"]), C0: loop_model.pre_corr(regs["PRE_CORR_UP"])}
    hops = [(k, p, dr, used) for k, p, dr, used, g in lg.hop_log if k >= since]
    for k, p, dr, used in hops:
        assert p in pre, f"edge {k}: a hop across ({p}, {p + 1}), not a preloaded pair"
        true = dco.coarse_steps_hz[p] / dco.kfine_hz
        assert used == regs["HOP_STEP"] + pre[p] * 128 and abs(used / UNIT - true) <= 1 / 16 + 1e-9, (
            f"edge {k}: hop across ({p}, {p + 1}) by {used / UNIT:.4f} units, measured {true:.4f}")
    return hops


@cocotb.test()
@cocotb.parametrize(direction=[1, -1])
async def test_preloaded_start_then_hops(dut, direction):
    """U1: the preloaded start (both pairs' measured steps) makes no learning hop, and every
    hop, the first included (gear 0's centring hops, then the drift's hop in tracking
    across the pair above or below), moves the integrator by its pair's measured step."""
    dco, regs = preloaded_typ()
    kf = dco.kfine_hz
    lg = await start_in_gear0(dut, regs)
    want = [(C0 - 1, loop_model.pre_corr(regs["PRE_CORR_DN"])), (C0, loop_model.pre_corr(regs["PRE_CORR_UP"])),
            None, None]
    assert table(dut) == want, f"table after the load {table(dut)}, the preload {want}"
    rate, end = design.FAR_RATE_HZ, (34.0 if direction > 0 else -2.0)
    state = dict(start=None)

    def drift(k):
        if state["start"] is None:
            return 0.0
        need = 16.0 + direction * min((k - state["start"]) * rate / kf, abs(end - 16.0))
        return -(need - 16.0) * kf

    def watch(k, lock_at):
        if lock_at is not None and state["start"] is None and k >= lock_at + 200:
            state["start"] = k
        if lock_at is not None:
            assert val(dut.lock), f"lock fell at edge {k}"

    n = 600 + int(abs(end - 16.0) * kf / rate) + 800
    lock_at = await closed_loop(dut, lg, dco, n, drift=drift, watch=watch)
    assert lock_at is not None and not lg.learn_log, f"lock at {lock_at}, learning hops {lg.learn_log}"
    hops = assert_measured_steps(lg, dco, regs)
    pair = C0 if direction > 0 else C0 - 1
    after = [(p, dr) for k, p, dr, _ in hops if k >= lock_at]
    assert after == [(pair, direction)], f"hops after the lock {after}"
    assert not lg.hop0_log or all(k < lock_at for k, _, _ in lg.hop0_log), f"HOP0 after the lock {lg.hop0_log}"
    dut._log.info("preloaded start, drift %s: lock at edge %d with no learning hop; hops (edge, pair, direction, "
                  "units) %s; the DCO's steps %.3f / %.3f units", "up" if direction > 0 else "down", lock_at,
                  [(k, p, dr, round(u / UNIT, 4)) for k, p, dr, u in hops],
                  dco.coarse_steps_hz[C0 - 1] / kf, dco.coarse_steps_hz[C0] / kf)


@cocotb.test()
async def test_relock_keeps_preloaded_steps(dut):
    """U1's relock: the preloaded start locks; a run of UP decisions (the detector stuck:
    a lost reference, say) rides and then drops the lock; the re-phase and gear 0 start
    from the kept codes and the kept table, so the relock has nothing to learn (the case
    LEARN_SKIP = 1 stood for before U1) and each hop moves by its pair's measured step.
    The logic and the model's Logic agree edge for edge before the run and from gear 0's
    first edge after the re-phase."""
    dco, regs = preloaded_typ()
    lg = await start_in_gear0(dut, regs)
    lock_at = await closed_loop(dut, lg, dco, 500)
    assert lock_at is not None and val(dut.lock) and not lg.learn_log, f"lock at {lock_at}, learning {lg.learn_log}"
    assert_measured_steps(lg, dco, regs)
    kept = table(dut)
    dut.upd.value = 1
    fell = None
    # the run rides at RUN_RIDE and the ride's own run of RIDE_RUN_MAX drops the lock
    cap = regs["RUN_RIDE"] + loop_model.RIDE_RUN_MAX + 16
    for k in range(cap):
        await after_rise(dut)
        if not val(dut.lock):
            fell = k + 1
            break
    assert fell is not None, f"the lock held through a run of {cap} edges"
    saw_rph = False
    for _ in range(200):
        await after_rise(dut)
        saw_rph |= bool(val(dut.rph))
        if val(dut.gear) == 0:
            break
    assert saw_rph and val(dut.gear) == 0, "no re-phase into gear 0 after the loss"
    assert table(dut) == kept, f"table after the loss {table(dut)}, before {kept}"
    lg2 = loop_model.Logic(regs, val(dut.c), val(dut.u_lf.int_q), val(dut.u_dsm.acc_q), state=loop_model.G0)
    lg2.learned = [list(x) if x else None for x in kept]
    lg2.last_corr, lg2.lptr = dut.u_lf.last_corr.value.to_signed(), val(dut.u_lf.t_ptr)
    relock_at = await closed_loop(dut, lg2, dco, 700)
    assert relock_at is not None and val(dut.lock), "no relock"
    assert not lg2.learn_log and table(dut) == kept, f"learning hops at the relock {lg2.learn_log}, table {table(dut)}"
    hops = assert_measured_steps(lg2, dco, regs)
    dut._log.info("lock at edge %d, lost %d edges into the run; relock %d edges after gear 0 with no learning hop; "
                  "hops at the relock (edge, pair, direction, units) %s; table kept %s", lock_at, fell, relock_at,
                  [(k, p, dr, round(u / UNIT, 4)) for k, p, dr, u in hops], kept)
