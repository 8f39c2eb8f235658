"""The gear schedule on the model over the grid of starts (design review L2, L3).

Every start of model/design.py's grid (frequency error -32 to +32 MHz in 4 MHz steps,
re-phase residue -1 to +1 ns, each corner's measured DCO steps, the coarse step at the
corner's value; beyond the fine bank's range the model hops the coarse code as the logic
does) locks with no cycle slip within design.LOCK_CYCLES_MAX cycles of gear 0 (the
learning hops before the lock included, issue 13 item 6), noise-free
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


# No listed misses: the start that spanned 6.14 ps after the lock at typ (+32 MHz, residue
# +0.5 ns; signoff/pending's grid_typ_pp) locks after the learning hops (issue 13 item 6)
# and spans 4.11 ps after the lock (`python3 model/design.py`, 2026-12-22); its strict
# expected miss passed and was removed.
EXPECTED_MISSES = []


@pytest.mark.parametrize("corner", sorted(design.CORNER_STEPS))
@pytest.mark.parametrize("jitter_ps", [0.0, 1.5])
def test_every_start_locks(corner, jitter_ps):
    rows = design.grid(corner, jitter_ps * 1e-12)
    assert len(rows) == len(design.FREQ_ERRORS_HZ) * len(design.RESIDUES_S)
    listed = {(round(m[2] * 1e6), round(m[3] * 1e-12, 15)) for m in EXPECTED_MISSES
              if m[0] == corner and m[1] == jitter_ps}
    kept = [row for row in rows if (round(row[0]), round(row[1], 15)) not in listed]
    assert design.faults(kept, jitter_ps * 1e-12) == []
