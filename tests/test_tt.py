"""Acceptance of the TT ring transient (issue 2, item 5), from reports/tt.json."""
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


TT_REPORTS = ("tt", "corner_tt")        # the TT transient (long form or the CI short form's)


def _keys(m):
    return [m] if isinstance(m, str) else list(m)


def test_every_tt_row_is_measured_and_judged():
    """Every row with a figure at TT is judged on it; a TT figure outside its limit is a FAIL
    of the row in the unmet list, and a TT figure that does not count (stale, partial, invalid)
    keeps the row there too. Nothing gates: the unmet list is where a failing row stands."""
    rows = [r for r in spec.load_table()
            if any(k.partition(".")[0] in TT_REPORTS for k in _keys(r["measure"]))]
    res = spec.evaluate(rows=rows)
    by_id = {x["id"]: x for x in res}
    assert {"f_tt", "gain_gd", "i_core", "phase_order"} <= set(by_id)
    unmet = {u["id"]: u for u in spec.unmet(res) if u["column"] == "schematic"}
    for row in rows:
        x = by_id[row["id"]]
        tt = [e for e in x["each"] if e["key"].partition(".")[0] in TT_REPORTS]
        assert tt, row["id"]
        for e in tt:
            # measured: the report and its key are there, with a number (NaN or text: invalid)
            assert e["state"] != "missing", (row["id"], e)
            verdict = spec.judge(row, e["value"]) if e["value"] is not None else "INVALID"
            if verdict == "PASS" and e["state"] == "ok":
                continue
            assert row["id"] in unmet, (row["id"], e, verdict)
            if verdict == "FAIL" and e["state"] == "ok":
                assert unmet[row["id"]]["status"] == "FAIL", (row["id"], e)
    # and a row every source of which counts and passes is not in the list
    for x in res:
        if all(e["state"] == "ok" and spec.judge(next(r for r in rows if r["id"] == x["id"]), e["value"]) == "PASS"
               for e in x["each"]):
            assert x["id"] not in unmet, x["id"]
