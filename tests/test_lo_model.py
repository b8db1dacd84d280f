"""The Verilog-A view of the LO (blocks/lo8_lo_va, vuoct8/lo_model.py): fitted to the
characterisation, compiled by OpenVAF, simulated in ngspice, compared point by point."""
import shutil

import pytest

from vuoct8 import lo_model

pytestmark = pytest.mark.skipif(shutil.which("openvaf") is None, reason="openvaf not on PATH")


@pytest.fixture(scope="module")
def corner():
    return lo_model.source_report()[2]


def test_fit_matches_characterisation_in_ngspice(corner):
    p = lo_model.fit(corner)
    ok, res, bad = lo_model.run_check(p, corner)
    assert ok, bad
    assert len(res["points"]) >= 8                       # four codes, both VTUNE ends at least
    assert max(abs(r["err"]) for r in res["points"]) <= lo_model.F_TOL
    assert res["worst_phase_err_deg"] <= lo_model.PH_TOL_DEG


def test_committed_card_matches(corner):
    """The card a tile uses (make lo-model) is the fit of the current characterisation."""
    ok, _res, bad = lo_model.run_check(lo_model.read_card(), corner)
    assert ok, bad


@pytest.mark.parametrize("wrong", [dict(a1=0.0), dict(a2=0.0), dict(a0_scale=1.02), dict(idd_scale=0.9),
                                   dict(lag3_shift=5.0)])
def test_a_wrong_fit_fails(corner, wrong):
    p = lo_model.fit(corner)
    if "a0_scale" in wrong:
        p["a0"] *= wrong["a0_scale"]
    elif "idd_scale" in wrong:
        p["idd"] *= wrong["idd_scale"]
    elif "lag3_shift" in wrong:
        p["lag3"] += wrong["lag3_shift"]
    else:
        p.update(wrong)
    ok, _res, bad = lo_model.run_check(p, corner)
    assert not ok and bad
