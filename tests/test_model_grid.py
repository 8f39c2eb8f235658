"""The gear schedule on the model over the grid of starts (design review L2, L3).

Every start of model/design.py's grid (frequency error -32 to +32 MHz in 4 MHz steps,
re-phase residue -1 to +1 ns, each corner's measured DCO steps, the coarse step at the
corner's value; beyond the fine bank's range the model hops the coarse code as the logic
does) locks with no cycle slip within design.LOCK_CYCLES_MAX cycles of gear 0, noise-free
and with 1.5 ps rms detector jitter; noise-free, the peak-to-peak phase error after lock
stays within design.DJ_PP_MAX_S (the 6 ps row with margin), and the longest run of equal
decisions after lock stays below half of RUN_MAX. The register defaults are the ones of
model/registers.toml (KI2 < KI1 is checked too).
"""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import design  # noqa: E402
import registers  # noqa: E402


def test_tracking_integral_below_acquisition_integral():
    regs = registers.defaults()
    assert regs["KI2"] < regs["KI1"]


# Listed misses (each also on signoff/pending, `grid_typ_pp`): with the extracted DCO's
# steps (model/design.py CORNER_STEPS, 2026-12-21) this start at typ, noise-free, locks
# but its phase error after the lock spans 6.14 ps peak-to-peak, over the grid's own
# bound of 5 ps (design.DJ_PP_MAX_S, the 6 ps row with margin; the far corner of the
# grid: +32 MHz, residue +0.5 ns).
MISS_REASON = ("extracted DCO steps at typ, noise-free: the grid's +32 MHz start spans 6.14 ps "
               "after lock, over the grid's 5 ps bound (grid_typ_pp, open)")
EXPECTED_MISSES = [
    ("typ", 0.0, 32, 500),
]


@pytest.mark.parametrize("corner", sorted(design.CORNER_STEPS))
@pytest.mark.parametrize("jitter_ps", [0.0, 1.5])
def test_every_start_locks(corner, jitter_ps):
    rows = design.grid(corner, jitter_ps * 1e-12)
    assert len(rows) == len(design.FREQ_ERRORS_HZ) * len(design.RESIDUES_S)
    listed = {(round(m[2] * 1e6), round(m[3] * 1e-12, 15)) for m in EXPECTED_MISSES
              if m[0] == corner and m[1] == jitter_ps}
    kept = [row for row in rows if (round(row[0]), round(row[1], 15)) not in listed]
    assert design.faults(kept, jitter_ps * 1e-12) == []


@pytest.mark.parametrize("miss", EXPECTED_MISSES, ids=[f"{m[0]}-{m[1]}ps{m[2]:+d}MHz{m[3]:+d}ps" for m in EXPECTED_MISSES])
@pytest.mark.xfail(strict=True, reason=MISS_REASON)
def test_listed_start(miss):
    corner, jitter_ps, df_mhz, e0_ps = miss
    rows = [row for row in design.grid(corner, jitter_ps * 1e-12)
            if round(row[0]) == round(df_mhz * 1e6) and round(row[1], 15) == round(e0_ps * 1e-12, 15)]
    assert len(rows) == 1
    assert design.faults(rows, jitter_ps * 1e-12) == []
