"""Eqs. (1)/(2)/(5) against an ngspice AC run of the passive dual tank (independent solver)."""
from pathlib import Path

import pytest

from vuoct8 import spice
from vuoct8.theory import dualtank

CASE = Path(__file__).parent / "cases" / "dualtank_ac.spice"


@pytest.mark.parametrize("L1,C1,L2,C2,Cx", [
    (1.94e-9, 5.30e-12, 1.94e-9, 7.88e-12, 0.50e-12),   # the sized core
    (2.5e-9, 3.0e-12, 1.5e-9, 6.0e-12, 0.2e-12),
    (1.2e-9, 8.0e-12, 2.4e-9, 4.0e-12, 0.0),
])
def test_eq1_eq2_against_ngspice_ac(tmp_path, L1, C1, L2, C2, Cx):
    w_lo, w_hi = dualtank.resonances(L1, C1, L2, C2, Cx)
    f_hi = w_hi / (2 * 3.141592653589793)
    deck = spice.fill(CASE.read_text(), L1=L1, C1=C1, L2=L2, C2=C2, Cx=max(Cx, 1e-18),
                      fstart=0.8 * f_hi, fstop=1.2 * f_hi)
    m = spice.run(deck, tmp_path, "dualtank")
    assert m["f_res"] == pytest.approx(f_hi, rel=2e-4)
    assert m["g_res"] == pytest.approx(dualtank.gain_gd(w_hi, L2, C2, Cx), rel=2e-3)
