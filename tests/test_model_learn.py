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

# Expected misses (strict: one that passes fails the test, so the list is kept true). With
# CORNER_STEPS from the extracted DCO's probes (clean-clone CI run of 7b2e01f) the fast
# corner's coarse step is 7.47 units: the centre start's residue of 0.3 ns drives gear 0's
# integrator past the centring margin at cycle 9, and that centring hop up across (32, 33)
# moves it by HOP_STEP alone (11.25 units; the table is empty at a cold start, and 12 units
# did the same), 3.8 units more than the DCO's step, so the loop settles and locks at C = 33,
# not 32: the learning learns (32, 33) from above (a hop down and back), the pair (33, 34)'s
# landing lies outside the range (a far pair), and the far ramp's first hop after the lock
# is across (33, 34). The lock, the learned step (0.09 units off) and the absence of slips
# hold; the cases' hop sequences assume the lock at C = 32 (design review U1, 2026-12-23).
FAST_MISS = pytest.mark.xfail(strict=True, reason=(
    "fast (extracted step 7.47 units): the centre start's first centring hop in gear 0 moves by HOP_STEP "
    "(11.25 units, nothing learned yet) and the loop locks at C = 33, not the case's C = 32 (U1)"))


def corners_fast_missed():
    return [pytest.param(c, marks=FAST_MISS) if c == "fast" else c for c in sorted(design.CORNER_STEPS)]


@pytest.mark.parametrize("corner", corners_fast_missed())
def test_learning_hops_before_the_lock(corner):
    r = design.learning(corner)
    assert r["lock"] >= 0 and r["slips"] == 0
    assert [(p, d) for _, p, d in r["learn_log"]] == [(32, 1), (32, -1), (31, -1), (31, 1)]
    assert all(k < r["lock"] for k, _, _ in r["learn_log"]), "a learning hop after the lock"
    assert set(r["errors"]) == {31, 32} and all(abs(e) <= design.LEARNED_MAX_UNITS for e in r["errors"].values())
    assert 0 < r["lock"] - r["lock_skip"] <= design.LEARN_CYCLES_MAX


@pytest.mark.parametrize("corner", corners_fast_missed())
@pytest.mark.parametrize("delta_hz", design.FAR_DELTA_HZ)
def test_unlearned_hop_after_the_lock(corner, delta_hz):
    r = design.far_ramp(corner, delta_hz)
    assert design.far_faults(r) == [], r["hops"]


# Design review U1 (issue 20 part B, item 5): no hop moves the integrator by a step not
# measured on this DCO. The preloaded start (design.preloaded_dco: the corner's measured
# pairs around C = 32 and the preload of both, as bench loop writes its probe's steps)
# learns nothing, and each hop, gear 0's centring hops included, moves by its pair's
# preloaded step; the same after a relock from the kept table (the case LEARN_SKIP = 1
# stood for before U1: nothing to learn, so no learning hop).
MEASURED_TOL_UNITS = 1 / 16         # half the correction's LSB (1/8 unit)


def assert_measured(hops, regs):
    pre = {31: loop.pre_corr(regs["PRE_CORR_DN"]), 32: loop.pre_corr(regs["PRE_CORR_UP"])}
    for h in hops:
        k, p, used, err = h[0], h[1], h[3], h[4]
        assert p in pre and used == regs["HOP_STEP"] + pre[p] * loop.CORR_LSB, f"cycle {k}: hop across {p} by {used}"
        assert abs(err) <= MEASURED_TOL_UNITS + 1e-9, f"cycle {k}: hop across {p} {err:+.3f} units off the DCO's step"


@pytest.mark.parametrize("corner", sorted(design.CORNER_STEPS))
@pytest.mark.parametrize("direction", (1, -1))
def test_preloaded_start_hops_by_measured_steps(corner, direction):
    r = design.preloaded_hop(corner, direction)
    assert r["lock"] >= 0 and r["unlocked"] == 0 and r["slips"] == 0
    assert r["learn_log"] == [], "a learning hop from the preloaded start"
    assert r["hops"], "no hop"
    assert_measured(r["hops"], r["regs"])
    after = [(h[1], h[2]) for h in r["hops"] if h[0] >= r["lock"]]
    assert after == [(32 if direction > 0 else 31, direction)], f"hops after the lock {after}"
    assert r["hop0"] == [], "a hop after the lock settled from gear 0"
    assert all(h[5] <= design.FAR_PHASE_MAX_S for h in r["hops"] if h[0] >= r["lock"])


@pytest.mark.parametrize("corner", sorted(design.CORNER_STEPS))
def test_relock_from_the_kept_table(corner):
    r = design.relock(corner)
    assert r["fell"] is not None and r["relock"] >= 0, f"lock fell at {r['fell']}, relock {r['relock']}"
    assert r["learn_after"] == [], f"learning hops at the relock {r['learn_after']}"
    assert r["table"] == r["table_at_fall"], "the table changed at the relock"
    assert_measured([(h[0], h[1], h[2], h[3], h[4]) for h in r["hops"]], r["regs"])
    assert r["relock"] <= design.LEARN_CYCLES_MAX
