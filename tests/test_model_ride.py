"""Phase hits ride through (design review T7) on the model, at every corner's measured
DCO steps (model/design.py CORNER_STEPS, the steps the other model tests use).

Reference phase steps of 10 to 500 ps either way (design.HIT_SIZES_S), each at a seeded
random moment 50 to 400 cycles after the lock, noise-free and with 1.5 ps rms detector
jitter: the lock flag holds from the lock to the end (no loss, so no re-phase and the
spine gate stays open), no cycle slip, and the loop is back in tracking with the phase
error within 10 ps within design.HIT_RUN cycles; the longest settling is printed. A
tracking run with no hit does not ride; a hit too large for the ride (2 ns: a run of
RUN_MAX in it) still drops the lock. A frequency step of the DCO within the tracking
loop's reach (1 MHz either way: runs of 50 to 60, beyond RUN_RIDE) is followed through
rides (each starts from tracking's mean, which follows the new frequency) with the lock
held and the phase error within 100 ps; before the ride-through such a step made a
run over RUN_MAX and dropped the lock (the count's 1 % step is tb/test_ride.py's).
"""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import design  # noqa: E402
import loop  # noqa: E402
import registers  # noqa: E402

REGS = registers.defaults()


@pytest.mark.parametrize("corner", sorted(design.CORNER_STEPS))
@pytest.mark.parametrize("jitter_ps", [0.0, 1.5])
def test_phase_hits_keep_the_lock(corner, jitter_ps):
    worst = (0, 0.0)
    for i, size in enumerate(design.HIT_SIZES_S):
        for sign in (1, -1):
            r = design.phase_hit(corner, sign * size, jitter_ps * 1e-12, seed=1 + i)
            assert design.hit_faults(corner, r, sign * size, jitter_ps * 1e-12) == []
            if r["settle"] > worst[0]:
                worst = (r["settle"], sign * size)
    print(f"{corner}, jitter {jitter_ps:.1f} ps: longest settling {worst[0]} cycles "
          f"({worst[0] * loop.T_REF_S * 1e6:.2f} us) after a {worst[1] * 1e12:+.0f} ps hit")
    assert worst[0] < design.HIT_RUN


def test_no_hit_no_ride():
    for corner in sorted(design.CORNER_STEPS):
        for jitter_ps in (0.0, 1.5):
            r = design.phase_hit(corner, 0.0, jitter_ps * 1e-12)
            assert r["held"] and r["rides"] == 0 and r["run"] < REGS["RUN_RIDE"], (corner, jitter_ps, r)


@pytest.mark.parametrize("step_ps", [2000.0, -2000.0])
def test_a_hit_beyond_the_ride_drops_the_lock(step_ps):
    r = design.phase_hit("typ", step_ps * 1e-12)
    assert not r["held"] and r["rides"] == 1


@pytest.mark.parametrize("step_hz", [1e6, -1e6])
def test_a_frequency_step_in_reach_is_followed(step_hz):
    st = design.CORNER_STEPS["typ"]
    dco = loop.Dco(f0_hz=4.0e9 - 16 * st["kfine_hz"], code0=32, kfine_hz=st["kfine_hz"],
                   kp_acq_hz=st["kp_acq_hz"], kp_trk_hz=st["kp_trk_hz"], coarse_step_hz=st["coarse_step_hz"])
    n, k_step = 3000, 700
    drift = np.where(np.arange(n) >= k_step, step_hz, 0.0)
    out = loop.simulate(dco, REGS, n, e0_s=0.3e-9, drift_hz=drift)
    lock = out["lock"] > 0
    assert lock[k_step - 1], "not locked before the frequency step"
    assert lock[k_step:].all() and out["logic"].rides >= 1 and out["slips"] == 0
    assert np.abs(out["e_s"][k_step:]).max() < 100e-12
    assert np.abs(out["e_s"][-500:]).max() < 10e-12, "not settled at the new frequency"
    # without the ride (RUN_RIDE above RUN_MAX) the same step drops the lock
    old = loop.simulate(dco, dict(REGS, RUN_RIDE=255), n, e0_s=0.3e-9, drift_hz=drift)
    assert not (old["lock"][k_step:] > 0).all()
