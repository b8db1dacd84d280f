"""The Verilog-A view of the LO (blocks/lo8_lo_va, vuoct8/lo_model.py): fitted to the
characterisation, compiled by OpenVAF, simulated in ngspice, compared point by point. The fit
and the check are exercised on the committed characterisation whatever its stamp (they test the
code); the committed card is held to it only while it is of this design."""
import pytest

from vuoct8 import lo_model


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


def test_committed_card_matches(long_report):
    """The card a tile uses (make lo-model) is the fit of the current characterisation: the
    source report (corner_tt_pex.json, a committed extracted run, else corner_tt.json) while it
    is of this design; while it is not, the rows reading it are unmet (long_report)."""
    _source, path, _ = lo_model.source_report()
    corner = long_report(path.stem)
    if corner is None:
        return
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
