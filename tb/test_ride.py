"""cocotb checks of the ride-through of a long run in tracking (design review T7), on the
whole logic (clkgen) closed around the loop (tb/models.py, ClkgenEnv).

A reference phase hit while locked gives a long run of equal decisions in gear 2. A
run of RUN_RIDE (34) while locked starts a ride (seq's RIDE, state 15): gear 0's
levels from the last (U2), doubling the gain while the ride's run goes on, with the
integrator held at tracking's mean, the lock flag held and the run monitor blanked; back
to gear 2 on gear 0's shift rule. The lock drops only on the frequency count or on a
ride's run of 255 that the ride can't end.

test_phase_hit_rides_through     a reference phase step of +-25 ps and +-300 ps in
                                 tracking: a ride, lock and spine_en held at every edge,
                                 no re-phase (seq never in RPH_REQ or RPH_WAIT, RPH low),
                                 no FLAGS.UNLOCK, back in gear 2; the model's Logic on
                                 the same decisions rides too (tests/test_model_ride.py
                                 holds it at every corner).
test_phase_hit_against_model     the logic closed around the model's DCO and detector
                                 (model/loop.py, the typical corner's measured steps)
                                 with the model's Logic beside it on the same decisions:
                                 locked from the preload, a reference phase step of
                                 +-300 ps (one ride) or a 1 MHz DCO step (one ride or
                                 more); C, F, the integrator,
                                 the gear and the lock flag equal the model's at every
                                 clk_fb edge, the rides are the same and the lock holds.
test_freq_step_flagged           a 1 % DCO step either way (runs of ~50 on the wrapped
                                 phase: the ride starts): the count still drops lock and
                                 spine gate within 4 us.
test_lost_reference_in_ride      the reference stops while a ride runs: ref_lost within
                                 4 us, seq parks in LOST, the lock falls.
"""
import sys
from pathlib import Path

import cocotb

from models import FLAG, FLAGS, ClkgenEnv, now_ps, val
from test_hop import after_rise, assert_edge_matches, start_in_gear0

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import design  # noqa: E402
import loop as loop_model  # noqa: E402
import registers  # noqa: E402

REG = registers.defaults()

UNIT = 1024
PRELOADED = dict(PRELOAD=1, PRE_C=40, PRE_INT=16 * UNIT)
S_RPH_REQ, S_RPH_WAIT, S_G2, S_LOST, S_RIDE = 4, 5, 8, 11, 15


async def locked_env(dut, track=300):
    env = ClkgenEnv(dut)
    await env.start(regs=PRELOADED)
    t = await env.until(lambda: val(dut.lock) == 1, 20.0, "lock")
    await env.fb_cycles(track)
    assert val(dut.lock) and val(dut.gear) == 2, "not locked in tracking before the hit"
    dut._log.info("locked %.2f us after en", t)
    return env


@cocotb.test()
@cocotb.parametrize(step_ps=[25.0, -25.0, 300.0, -300.0])
async def test_phase_hit_rides_through(dut, step_ps):
    """A reference phase step in tracking rides through: lock and spine held, no re-phase."""
    env = await locked_env(dut)
    states, faults = [], []

    def watch(e):
        d = e.dut
        s = val(d.u_seq.state_q)
        if not states or states[-1] != s:
            states.append(s)
        if not (val(d.lock) and val(d.spine_en)):
            faults.append(f"lock {val(d.lock)} spine_en {val(d.spine_en)} at {now_ps() * 1e-6:.3f} us")
        if s in (S_RPH_REQ, S_RPH_WAIT) or val(d.rph):
            faults.append(f"re-phase at {now_ps() * 1e-6:.3f} us")

    env.on_edge(watch)
    env.ref_phase += step_ps                 # the reference's edges later by step_ps from now on
    t0 = now_ps()
    await env.fb_cycles(1500)
    assert not faults, faults[:3]
    assert S_RIDE in states, f"no ride (states {states})"
    assert val(dut.u_seq.state_q) == S_G2 and val(dut.gear) == 2, "not back in tracking"
    runs = val(dut.u_ld.longest_run)
    fl = await env.read(FLAGS)
    assert not (fl >> FLAG["UNLOCK"]) & 1, f"FLAGS.UNLOCK set ({fl:#x})"
    dut._log.info("phase step %+.0f ps: states %s, lock and spine held %.2f us, longest run in gear 2 %d "
                  "(RUN_RIDE %d), no re-phase", step_ps, states, (now_ps() - t0) * 1e-6, runs,
                  val(dut.u_ld.cfg_run_ride))


@cocotb.test()
@cocotb.parametrize(hit=[(300.0, 0.0), (-300.0, 0.0), (0.0, 1e6)])
async def test_phase_hit_against_model(dut, hit):
    """The ride in the logic and in the model, edge by edge: a phase hit of step_ps (one
    ride) or a DCO step of step_hz (one ride or more; a later one keeps the integrator).
    Since the ride starts at gear 0's last level (U2), its unit of proportional with the
    acquisition half holds a 1 MHz step, and one ride may follow it where level 0's
    eight units took several."""
    step_ps, step_hz = hit
    st = design.CORNER_STEPS["typ"]
    kf = st["kfine_hz"]
    dco = loop_model.Dco(f0_hz=4.0e9 - 16 * kf, code0=40, kfine_hz=kf, kp_acq_hz=st["kp_acq_hz"],
                         kp_trk_hz=st["kp_trk_hz"], coarse_step_hz=st["coarse_step_hz"])
    regs = dict(REG, PRELOAD=1, PRE_C=40, PRE_INT=16 * UNIT, PRE_FRAC=0)
    lg = await start_in_gear0(dut, regs)
    e, lock_at, hit_at, rides, entries, last = 0.3e-9, None, None, 0, 0, None
    for k in range(2000):
        code, units, gear = assert_edge_matches(dut, lg, k)
        if lock_at is None and lg.lock:
            lock_at = k
        if lock_at is not None and hit_at is None and k == lock_at + 200:
            hit_at = k
            e -= step_ps * 1e-12                    # the reference later: clk_fb comes earlier
        if hit_at is not None:
            assert val(dut.lock) and val(dut.spine_en), f"lock or spine fell at edge {k}"
            s = val(dut.u_seq.state_q)
            rides += s == S_RIDE
            entries += s == S_RIDE and last != S_RIDE
            last = s
        d = loop_model.detector(e)
        dut.upd.value = 1 if d > 0 else 0
        f = dco.frequency(code, units, d, gear) + (step_hz if hit_at is not None else 0.0)
        e += loop_model.N_DIV / f - loop_model.T_REF_S
        assert abs(e) < 0.5 * loop_model.T_REF_S, f"cycle slip at edge {k}"
        await after_rise(dut)
        lg.edge(d)
    assert hit_at is not None and entries == lg.rides >= 1, f"rides: logic {entries}, model {lg.rides}"
    if step_ps:
        assert entries == 1
    assert val(dut.gear) == 2 and val(dut.lock)
    dut._log.info("phase step %+.0f ps, DCO step %+.1f MHz at edge %d (lock at %d): %d rides, %d edges in them, "
                  "model and logic equal at each of 2000 edges", step_ps, step_hz * 1e-6, hit_at, lock_at,
                  entries, rides)


@cocotb.test()
@cocotb.parametrize(pct=[1.0, -1.0])
async def test_freq_step_flagged(dut, pct):
    """A 1 % DCO step: a ride may start, but the count drops lock within 4 us."""
    env = await locked_env(dut)
    states = []
    env.on_edge(lambda e: states.append(val(e.dut.u_seq.state_q)) if not states or
                states[-1] != val(e.dut.u_seq.state_q) else None)
    env.f_offset_hz = pct / 100 * 4.0e9
    t = await env.until(lambda: val(dut.lock) == 0, 4.0, f"loss of lock after a {pct:+.0f} % step")
    assert val(dut.spine_en) == 0
    dut._log.info("%+.0f %% step: lock and spine gate fell %.2f us later (states %s)", pct, t, states)


@cocotb.test()
async def test_lost_reference_in_ride(dut):
    """The reference stops while a ride runs: flagged, parked in LOST."""
    env = await locked_env(dut)
    env.ref_phase += 300.0
    await env.until(lambda: val(dut.u_seq.state_q) == S_RIDE, 4.0, "a ride after a 300 ps hit")
    env.ref_stop()
    t = await env.until(lambda: val(dut.ref_lost) == 1, 4.0, "ref_lost")
    await env.fb_cycles(4)
    assert val(dut.u_seq.state_q) == S_LOST, f"seq in {val(dut.u_seq.state_q)}, not LOST"
    assert val(dut.lock) == 0, "lock held with the reference lost"
    dut._log.info("reference stopped in the ride: ref_lost %.2f us later, seq LOST, lock low", t)
