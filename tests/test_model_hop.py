"""The learned hop step on the model (design review R3, second review case 2).

The ramp: model/design.py's temperature ramp across the fine range's ends (the loop
locked at C = 32, the DCO drifting slower, faster, slower: hops up, down and up across
the pair (32, 33), each in tracking), with the DCO's coarse step HOP_STEP -30 %, 0,
+30 % and the corner's measured step, each corner's measured DCO steps. No false flag
(no run of RUN_MAX or MON_RUN_MAX after the lock, the lock flag never falls, no slip,
the phase error after the lock within design.PHASE_MAX_S), three hops counted, and
each later hop across the pair within design.LEARNED_MAX_UNITS (1/4 unit) of the DCO's
step and closer than the first (when the first was further off than that).

The starts: model/design.py's grid of starts with the corner's coarse step 30 % off
either way (R3_STEP_ERRORS). Hops in gear 0's acquisition learn nothing (the step is
learned only after a hop in tracking), so a few starts still break a limit; they are
listed below as expected misses (strict: one that passes fails the test, so the list
is kept true), and every other start must pass.
"""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import design  # noqa: E402

# (corner, frequency error MHz, re-phase residue ps, coarse step error): starts that break
# a limit with the learned hop step built and the gear window's sum moved into the new
# code at a hop. On the schematic's steps (2026-12-20) they were slow -32 and +32 MHz
# (+1 ns, +30 %); with the extracted DCO's steps (model/design.py CORNER_STEPS,
# `python3 model/design.py --corner all`, 2026-12-21: a fine unit of 0.96 to 1.03 MHz, a
# coarse step of 8.7 to 11.8 MHz) the set is the six below: four at slow, one at typ
# with the step 30 % above HOP_STEP, and one at fast with it 30 % below (a long run of
# equal decisions and 19 ps after the lock). Which far starts break moves with the
# steps: the subset test below holds every other start. With the learning hops before
# the lock (issue 13 item 6, 2026-12-22) the typ and fast starts pass (their strict
# expected misses passed: removed); the four slow ones still broke (no lock within
# design.LOCK_CYCLES_MAX, or a run or phase error after it). With CORNER_STEPS from bench
# loop's probe of the extracted DCO (clean-clone CI run of 7b2e01f: lock-code steps 9.4 to
# 9.8, 10.3 to 11.3 and 7.1 to 7.6 units at typ, slow and fast) and HOP_STEP 11.25 units
# (design review U1, 2026-12-23) the four slow starts pass (removed) and one typ start
# breaks: +32 MHz, -1 ns, the step 30 % below the corner's (6.6 units against HOP_STEP's
# 11.25: gear 0's centring hops overshoot by 4.6 units).
MISS_REASON = ("acquisition with the coarse step 30 % off HOP_STEP: gear 0's centring hops "
               "(margin 7) move the integrator by HOP_STEP, nothing is learned before tracking, "
               "and gear 0 hops to and fro across the pair and slips, or settles late (R3, open)")
EXPECTED_MISSES = [
    ("typ", 32, -1000, -0.3),
]


@pytest.mark.parametrize("corner", sorted(design.CORNER_STEPS))
@pytest.mark.parametrize("label,step_error", design.RAMP_STEPS, ids=[x[0] for x in design.RAMP_STEPS])
def test_ramp_across_the_fine_carry(corner, label, step_error):
    r = design.ramp(corner, step_error)
    assert design.ramp_faults(r) == [], f"{corner}, step {label}: {r['hops']}"
    assert abs(r["hops"][1][4]) <= design.LEARNED_MAX_UNITS and abs(r["hops"][2][4]) <= design.LEARNED_MAX_UNITS


@pytest.mark.parametrize("corner", sorted(design.CORNER_STEPS))
def test_r3_starts_break_only_the_listed(corner):
    rows = design.grid(corner, 0.0, step_errors=design.R3_STEP_ERRORS)
    broken = set()
    for df, e0, err, r in rows:
        if design.faults([(df, e0, err, r)]):
            broken.add((corner, round(df / 1e6), round(e0 * 1e12), err))
    listed = {m for m in EXPECTED_MISSES if m[0] == corner}
    assert broken <= listed, f"starts that break and are not listed: {sorted(broken - listed)}"


@pytest.mark.parametrize("miss", EXPECTED_MISSES, ids=[f"{m[0]}{m[1]:+d}MHz{m[2]:+d}ps{m[3]:+.0%}" for m in EXPECTED_MISSES])
@pytest.mark.xfail(strict=True, reason=MISS_REASON)
def test_r3_listed_start(miss):
    corner, df_mhz, e0_ps, err = miss
    r = design.start(corner, df_mhz * 1e6, e0_ps * 1e-12, err)
    assert design.faults([(df_mhz * 1e6, e0_ps * 1e-12, err, r)]) == []
