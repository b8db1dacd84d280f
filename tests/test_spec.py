"""The specification table: its rows, its judging, and that a bad value fails."""
import json
import re
from pathlib import Path

import pytest

from vuoct8 import REPO, spec

CUSTOMER_ROWS = {"f_tt", "vdd", "i_core", "adj_err_mc", "startup_09", "pn_1mhz", "area",
                 "tuning", "ldo_vout", "ldo_pm", "cp_mismatch", "lock_time"}


def test_table_keeps_every_customer_row_with_figure_and_limit():
    rows = spec.load_table()
    ids = [r["id"] for r in rows]
    assert len(ids) == len(set(ids))
    assert CUSTOMER_ROWS <= set(ids)
    for r in rows:
        assert r["customer"].strip() and r["limit"], r["id"]


def test_revised_limits_have_a_written_reason():
    text = (REPO / "docs/hand-analysis.md").read_text()
    for r in spec.load_table():
        if "revised" in r:
            assert re.search(rf"^#+ .*\{{#{r['revised']}\}}", text, re.M), r["id"]


@pytest.mark.parametrize("limit,value,status", [
    ({"min": 2.22, "max": 2.33}, 2.30, "PASS"), ({"min": 2.22, "max": 2.33}, 2.35, "FAIL"),
    ({"min": 2.22, "max": 2.33}, 2.20, "FAIL"), ({"max": 10.0}, 10.5, "FAIL"),
    ({"equals": 1.0}, 0.0, "FAIL"), ({"equals": 1.0}, 1.0, "PASS"), ({"max": 1.0}, None, "NOT MEASURED"),
])
def test_judge(limit, value, status):
    assert spec.judge({"limit": limit}, value) == status


def test_planted_bad_measurement_fails_the_row(tmp_path):
    """Every key the rows read gets a good value, then one corner of each row a bad one."""
    rows = spec.load_table()
    want = {"f_tt": 2.40e9, "i_core": 0.0123, "phase_order": 0}
    files = {}
    for r in rows:
        if r["id"] not in want:
            continue
        keys = r["measure"] if isinstance(r["measure"], list) else [r["measure"]]
        for i, k in enumerate(keys):
            stem, _, key = k.partition(".")
            good = {"f_tt": 2.27e9, "i_core": 0.008, "phase_order": 1}[r["id"]]
            files.setdefault(stem, {"conditions": {"corner": stem}})[key] = want[r["id"]] if i == len(keys) - 1 else good
    for stem, d in files.items():
        (tmp_path / f"{stem}.json").write_text(json.dumps(d))
    res = {r["id"]: r for r in spec.evaluate(reports=tmp_path)}
    assert res["f_tt"]["status"] == "FAIL"
    assert res["i_core"]["status"] == "FAIL"
    assert res["phase_order"]["status"] == "FAIL"
    assert res["i_core"]["value"] == pytest.approx(12.3)


def test_area_row_reads_the_layout_bounding_box(report):
    a = report("layout")
    row = {r["id"]: r for r in spec.evaluate()}["area"]
    assert row["value"] == pytest.approx(a["area_mm2"])
    # the estimate (footprints) stays as a cross-check: the drawn box cannot be smaller than the coils
    est = report("area")
    assert a["area_mm2"] >= est["coils_mm2"] > 0


def test_row_over_corners_is_judged_at_its_worst_and_needs_every_corner(tmp_path):
    row = {"id": "x", "name": "x", "customer": "c", "limit": {"max": 1.65},
           "measure": ["a.v", "b.v", "c.v"]}
    (tmp_path / "a.json").write_text(json.dumps({"v": 1.2, "conditions": {"corner": "tt"}}))
    (tmp_path / "b.json").write_text(json.dumps({"v": 1.9, "conditions": {"corner": "ff"}}))
    res = spec.evaluate(rows=[row], reports=tmp_path)[0]
    assert res["status"] == "NOT MEASURED" and res["missing"] == ["c.v"]
    (tmp_path / "c.json").write_text(json.dumps({"v": 1.0, "conditions": {"corner": "ss"}}))
    res = spec.evaluate(rows=[row], reports=tmp_path)[0]
    assert res["status"] == "FAIL" and res["value"] == pytest.approx(1.9) and res["corner"] == "ff"
    (tmp_path / "b.json").write_text(json.dumps({"v": 1.5, "conditions": {"corner": "ff"}}))
    assert spec.evaluate(rows=[row], reports=tmp_path)[0]["status"] == "PASS"


def test_range_row_worst_corner_is_the_one_outside():
    row = {"limit": {"min": 2.22, "max": 2.33}}
    assert spec._worst(row, [(2.25, "tt"), (2.35, "ff"), (2.21, "ss")])[1] == "ff"
    assert spec._worst(row, [(2.25, "tt"), (2.30, "ff"), (2.21, "ss")])[1] == "ss"


def test_resolved_issue_gates_ci():
    assert 2 in spec.gating_issues()


def test_shown_values_are_printed_not_judged(tmp_path):
    row = {"id": "pn", "name": "pn", "customer": "c", "limit": {"max": -133}, "measure": "pn.x",
           "show": {"Q": "pn.inputs.Q"}}
    (tmp_path / "pn.json").write_text(json.dumps({"x": -130.0, "inputs": {"Q": 13.5}}))
    res = spec.evaluate(rows=[row], reports=tmp_path)
    assert res[0]["status"] == "FAIL" and res[0]["shown"] == {"Q": 13.5}
    assert "Q 13.5" in spec.table_text(res)


def test_committed_reports_hold_no_machine_path():
    for f in sorted((REPO / "reports").glob("*")):
        if f.suffix in (".json", ".md"):
            assert str(REPO) not in f.read_text(), f.name


# ---------------------------------------------------------------- extracted column (issue 7)
OSC_PLL_ROWS = {"f_tt", "f_model_err", "gain_gd", "gain_gd_model_err", "phase_order", "adj_err_tt", "i_core",
                "gate_peak", "device_stress", "adj_err_mc", "startup_09", "pn_1mhz", "tuning",
                "cp_mismatch", "lock_time_behav", "lock_time", "ref_spur", "pll_current"}


def test_every_oscillator_and_pll_row_has_an_extracted_measure():
    rows = {r["id"]: r for r in spec.load_table()}
    for i in OSC_PLL_ROWS:
        assert rows[i].get("measure_pex"), i
        keys = rows[i]["measure_pex"]
        keys = [keys] if isinstance(keys, str) else keys
        assert all(k.split(".")[0].endswith("_pex") for k in keys), i


def test_extracted_column_is_judged_on_its_own(tmp_path):
    row = {"id": "f", "name": "f", "customer": "c", "limit": {"min": 2.22, "max": 2.33}, "scale": 1e-9,
           "measure": "tt.f", "measure_pex": ["tt_pex.f", "corner_slow_pex.f"]}
    (tmp_path / "tt.json").write_text(json.dumps({"f": 2.27e9}))
    res = spec.evaluate(rows=[row], reports=tmp_path)[0]
    assert res["status"] == "PASS" and res["pex"]["status"] == "NOT MEASURED"
    (tmp_path / "tt_pex.json").write_text(json.dumps({"f": 2.25e9}))
    res = spec.evaluate(rows=[row], reports=tmp_path)[0]
    assert res["pex"]["status"] == "NOT MEASURED" and res["pex"]["missing"] == ["corner_slow_pex.f"]
    (tmp_path / "corner_slow_pex.json").write_text(json.dumps({"f": 2.10e9, "conditions": {"corner": "slow"}}))
    res = spec.evaluate(rows=[row], reports=tmp_path)[0]
    assert res["status"] == "PASS" and res["pex"]["status"] == "FAIL"
    assert res["pex"]["value"] == pytest.approx(2.10) and res["pex"]["corner"] == "slow"
    text = spec.table_text([res])
    assert "2.27" in text and "2.1 FAIL" in " ".join(text.split()) and "extracted" in text


def test_row_without_extracted_measure_shows_na(tmp_path):
    row = {"id": "v", "name": "v", "customer": "c", "limit": {"max": 1.0}, "measure": "a.v"}
    (tmp_path / "a.json").write_text(json.dumps({"v": 0.5}))
    res = spec.evaluate(rows=[row], reports=tmp_path)
    assert res[0]["pex"] is None and "n/a" in spec.table_text(res)
