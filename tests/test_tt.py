"""Acceptance of the TT ring transient (issue 2, item 5), from reports/tt.json."""
import pytest

from vuoct8 import ring, spec


def test_ring_oscillates_in_the_designed_mode(report):
    r = report("tt")
    assert r["oscillating"]
    assert r["right_mode"] == 1
    # each output lags OUT0 by k*45 degrees (the eq. 14 mode, not eq. 15's)
    for k, lag in enumerate(r["lags_deg"]):
        assert abs(ring.wrap180(lag - 45.0 * k)) < 5.0, (k, lag)


def test_frequency_within_3_percent_of_coded_prediction(report):
    r = report("tt")
    assert abs(r["f"] / r["f_pred"] - 1) <= 0.03


def test_gain_gd_within_10_percent_of_coded_prediction(report):
    r = report("tt")
    assert abs(r["gain_gd"] / r["gain_gd_pred"] - 1) <= 0.10


def test_current_per_core_measured_for_every_core(report):
    r = report("tt")
    assert len(r["i_core"]) == 4 and all(i > 1e-3 for i in r["i_core"])


def test_every_measured_row_passes_at_tt():
    res = spec.evaluate()
    measured = [x for x in res if x["value"] is not None]
    assert {"f_tt", "gain_gd", "i_core", "phase_order"} <= {x["id"] for x in measured}
    # rows measured at several corners: judge their TT entries here (the other corners are
    # the spec table's and tests/test_osc_charz.py's)
    gating = spec.gating_issues()
    bad = []
    for x in measured:
        if x["issue"] not in gating:
            continue
        tt = [e for e in x["each"] if e["corner"].startswith("tt")] or [dict(value=x["value"])]
        row = next(r for r in spec.load_table() if r["id"] == x["id"])
        bad += [x["id"] for e in tt if spec.judge(row, e["value"]) != "PASS"]
    assert bad == []
