"""Second review, case 3: after a re-phase the loop must start in gear 0, not gear 1.

The shortest run that shows it is the sampled model (model/loop.py), noise-free, from
the re-phase residues the review names (up to 1 ns), with the register defaults: with
gear 1 alone (400 kHz, +-0.4 ps a cycle, its small integral) the error is still far out
after 500 cycles; with gear 0 first (as rtl/seq.sv does after every re-phase) it is
inside +-20 ps well before.
"""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import loop  # noqa: E402
import registers  # noqa: E402


def settle_cycle(e_s, bound_s=20e-12, hold=32):
    """First cycle from which |e| stays within bound for `hold` cycles (or None)."""
    inside = np.abs(e_s) < bound_s
    for k in range(len(inside) - hold):
        if inside[k:k + hold].all():
            return k
    return None


REGS = registers.defaults()
DCO = loop.Dco(f0_hz=4.0e9 - 16 * 1.1e6, kfine_hz=1.1e6, kp_acq_hz=410e3, kp_trk_hz=103e3)


@pytest.mark.parametrize("residue_ps", [-1000, -500, 500, 1000])
def test_gear1_alone_does_not_remove_a_1ns_residue(residue_ps):
    # gear 1 held (no shift out of it): a gear-1 start, with the shift rule switched off
    regs = dict(REGS, G1_MIN=10 ** 6, G1_MAX=10 ** 6)
    out = loop.simulate(DCO, regs, 500, e0_s=residue_ps * 1e-12, state=loop.G1)
    assert settle_cycle(out["e_s"]) is None


@pytest.mark.parametrize("residue_ps", [-1000, -500, 500, 1000])
def test_gear0_first_removes_a_1ns_residue(residue_ps):
    out = loop.simulate(DCO, REGS, 500, e0_s=residue_ps * 1e-12)
    k = settle_cycle(out["e_s"])
    assert k is not None and k < 300
