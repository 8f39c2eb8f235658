"""The learning hops before the lock and a hop after the lock across a pair not learned
(issue 13 items 6 and 8, design review T2), on the model at every corner's measured DCO
steps (model/design.py CORNER_STEPS).

The grid's centre start (4.0 GHz at 16 units, C = 32, residue 0.3 ns): before the lock
flag the logic hops up across (32, 33) and back and down across (31, 32) and back, and
learns both steps within design.LEARNED_MAX_UNITS of the DCO's; the lock comes at most
design.LEARN_CYCLES_MAX cycles later than with LEARN_SKIP. The far ramp (design.far_ramp):
after the lock the DCO drifts across (32, 33), learned, and on across (33, 34), not
learned, whose step is the corner's -0.9, 0 or +0.9 MHz (the code-to-code spread): that
hop uses HOP_STEP with the last correction learned and settles from gear 0's last level;
the lock holds, no slip, the phase error in the 400 cycles after it stays within
design.FAR_PHASE_MAX_S, and the far pair is learned after it. The same hop settled from
gear 0's level 0 with the design step (the logic before issue 13: loop.HOP0_FROM "zero",
loop.UNKNOWN_FROM_LAST False) wandered 25 to 41 ps.
"""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import design  # noqa: E402
import loop  # noqa: E402
import registers  # noqa: E402

REGS = registers.defaults()


@pytest.mark.parametrize("corner", sorted(design.CORNER_STEPS))
def test_learning_hops_before_the_lock(corner):
    r = design.learning(corner)
    assert r["lock"] >= 0 and r["slips"] == 0
    assert [(p, d) for _, p, d in r["learn_log"]] == [(32, 1), (32, -1), (31, -1), (31, 1)]
    assert all(k < r["lock"] for k, _, _ in r["learn_log"]), "a learning hop after the lock"
    assert set(r["errors"]) == {31, 32} and all(abs(e) <= design.LEARNED_MAX_UNITS for e in r["errors"].values())
    assert 0 < r["lock"] - r["lock_skip"] <= design.LEARN_CYCLES_MAX


@pytest.mark.parametrize("corner", sorted(design.CORNER_STEPS))
@pytest.mark.parametrize("delta_hz", design.FAR_DELTA_HZ)
def test_unlearned_hop_after_the_lock(corner, delta_hz):
    r = design.far_ramp(corner, delta_hz)
    assert design.far_faults(r) == [], r["hops"]
