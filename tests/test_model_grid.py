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


@pytest.mark.parametrize("corner", sorted(design.CORNER_STEPS))
@pytest.mark.parametrize("jitter_ps", [0.0, 1.5])
def test_every_start_locks(corner, jitter_ps):
    rows = design.grid(corner, jitter_ps * 1e-12)
    assert len(rows) == len(design.FREQ_ERRORS_HZ) * len(design.RESIDUES_S)
    assert design.faults(rows, jitter_ps * 1e-12) == []
