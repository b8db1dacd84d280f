"""Evidence that cannot lie (issue 23): each way a figure passed while the run behind it had
failed, reproduced on a scratch copy, must now leave its row unmet.

The rows of the issue's table covered here: a negative DRC count and a JSON false as a
current; a planted fault's report written in its patched copy; a derived figure whose input went stale
after it was written; the measuring code changed under the same netlists (a halved formula, a
non-oscillating sample read as 0 deg); a docstring edit (it must not stale anything). The
others have their tests beside the code they mend:
- the failed regulator corner: tests/test_ldo.py::test_a_failed_dc_corner_makes_the_full_run_incomplete;
- the NaN Monte Carlo sample: tests/test_osc_charz.py::test_nan_in_the_worst_mc_sample_is_not_a_pass;
- the missing stress measurement: tests/test_osc_charz.py::test_missing_stress_meas_makes_the_corner_incomplete
  and ::test_stress_of_a_device_without_its_measurement_is_not_zero;
- the CP netlist changed after LVS, then a later check: tests/test_layout_stamps.py::
  test_lvs_reads_stale_after_a_netlist_change_and_a_later_check;
- `tuning` and `device_stress` pointed away from the full set: tests/test_brief.py::
  test_tuning_pointed_away_from_the_full_set_fails and ::test_device_stress_pointed_away_from_the_full_set_fails.
"""
import json
import re
import shutil

import pytest

from vuoct8 import REPO, report, spec

ROWS = {r["id"]: r for r in spec.load_table()}


def _scratch(tmp_path):
    """A scratch copy of the design (code, blocks, table) with an empty reports folder."""
    root = tmp_path / "tree"
    for d in ("vuoct8", "blocks", "spec"):
        shutil.copytree(REPO / d, root / d, ignore=shutil.ignore_patterns("__pycache__"))
    (root / "reports").mkdir()
    return root


def _write(folder, stem, data, root=REPO, **kw):
    """A report stamped against the design at `root` (report.write stamps against the repo)."""
    d = dict(data, provenance=report.stamp(stem, root=root, **kw))
    (folder / f"{stem}.json").write_text(json.dumps(d))


def _status(row_id, reports, root=REPO, **kw):
    r = dict(ROWS[row_id], measure=ROWS[row_id]["measure"])
    return spec.evaluate(rows=[r], reports=reports, root=root, **kw)[0]["status"]


def _one_key_row(row_id, key):
    r = dict(ROWS[row_id])
    r["measure"] = key
    r.pop("measure_pex", None)
    r.pop("show", None)
    return r


# ---------------------------------------------------------------- the judge
@pytest.mark.parametrize("value, status", [(-3, "INVALID"), (-1, "INVALID"), (2.5, "INVALID"),
                                           (True, "INVALID"), (False, "INVALID"), (0, "PASS"), (1, "FAIL")])
def test_a_count_is_a_non_negative_whole_number(tmp_path, value, status):
    _write(tmp_path, "layout", {"drc": {"errors": value}})
    row = _one_key_row("drc_errors", "layout.drc.errors")
    assert spec.evaluate(rows=[row], reports=tmp_path)[0]["status"] == status


@pytest.mark.parametrize("value, status", [(False, "INVALID"), (True, "INVALID"), (0.0, "PASS"),
                                           (0.0079, "PASS"), (0.0081, "FAIL")])
def test_a_boolean_is_no_value(tmp_path, value, status):
    _write(tmp_path, "tt", {"i_core_max": value, "conditions": {"corner": "tt"}})
    row = _one_key_row("i_core", "tt.i_core_max")
    assert spec.evaluate(rows=[row], reports=tmp_path)[0]["status"] == status


@pytest.mark.parametrize("value, status", [(1, "PASS"), (0, "FAIL"), (True, "INVALID"), (False, "INVALID")])
def test_a_flag_is_one_or_zero(tmp_path, value, status):
    _write(tmp_path, "layout", {"lvs": {"match": value}})
    row = _one_key_row("lvs_match", "layout.lvs.match")
    assert spec.evaluate(rows=[row], reports=tmp_path)[0]["status"] == status


def test_a_report_of_a_patched_copy_never_counts_for_the_design(tmp_path):
    """A planted fault's run (tests/run_faults.py) writes its reports in a patched copy of the
    tree: stamped against the copy's design, they read stale on the design itself."""
    import shutil
    root = tmp_path / "tree"
    for f in report.design_files(["osc"]):
        (root / f.relative_to(REPO)).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(f, root / f.relative_to(REPO))
    ring = root / "blocks/lo8_ring/netlist/lo8_ring.spice"
    old = "XCORE1 VDD VSS OUT0 OUT4 C1P C1N C4P C4N"
    assert ring.read_text().count(old) == 1
    ring.write_text(ring.read_text().replace(old, "XCORE1 VDD VSS OUT0 OUT4 C1P C1N C4N C4P"))
    _write(tmp_path, "tt", {"f": 2.27e9}, root=root)
    row = _one_key_row("f_tt", "tt.f")
    assert spec.evaluate(rows=[row], reports=tmp_path)[0]["status"] == "STALE"
    # judged against the copy it was run on, it counts there (the runner's own judgement)
    assert spec.evaluate(rows=[row], reports=tmp_path, root=root)[0]["status"] == "PASS"
    _write(tmp_path, "tt", {"f": 2.27e9})
    assert spec.evaluate(rows=[row], reports=tmp_path)[0]["status"] == "PASS"


def test_a_derived_report_counts_only_while_its_inputs_are_fresh_now(tmp_path):
    _write(tmp_path, "tt", {"f": 2.27e9, "drain_amp": 0.4})
    _write(tmp_path, "pn", {"pn_1mhz_eq26": -130.0}, inputs=[tmp_path / "tt.json"])
    row = _one_key_row("pn_1mhz", "pn.pn_1mhz_eq26")
    assert spec.evaluate(rows=[row], reports=tmp_path)[0]["status"] == "PASS"
    # tt.json goes stale after pn.json was written: pn's figure no longer counts
    d = json.loads((tmp_path / "tt.json").read_text())
    d["provenance"]["design_digest"] = "0" * 64
    (tmp_path / "tt.json").write_text(json.dumps(d))
    got = spec.evaluate(rows=[row], reports=tmp_path)[0]
    assert got["status"] == "STALE" and "tt.json (stale)" in got["source"]
    # the input removed
    (tmp_path / "tt.json").unlink()
    assert spec.evaluate(rows=[row], reports=tmp_path)[0]["status"] == "STALE"


def test_a_derived_report_is_stale_once_its_input_was_rerun_on_another_design(tmp_path):
    root = _scratch(tmp_path)
    rep = root / "reports"
    _write(rep, "corner_tt", {"f": 2.27e9}, root=root)
    _write(rep, "pll_design", {"pm_min_deg": 60.0}, root=root, inputs=[rep / "corner_tt.json"])
    assert report.check("pll_design", json.loads((rep / "pll_design.json").read_text()), root=root,
                        reports=rep)[0] == "ok"
    d = json.loads((rep / "corner_tt.json").read_text())
    d["provenance"]["design_digest"] = "1" * 64      # as if rerun under another design, now fresh
    (rep / "corner_tt.json").write_text(json.dumps(d))
    state = report.check("pll_design", json.loads((rep / "pll_design.json").read_text()), root=root,
                         reports=rep)
    assert state[0] == "stale"


def test_a_partial_run_never_passes_and_names_what_failed(tmp_path):
    _write(tmp_path, "mc_phase", {"worst_adj_err_deg": 0.998}, failed=["sample 7: NaN phase"])
    row = _one_key_row("adj_err_mc", "mc_phase.worst_adj_err_deg")
    got = spec.evaluate(rows=[row], reports=tmp_path)[0]
    assert got["status"] == "PARTIAL" and "sample 7: NaN phase" in got["source"]
    # past the limit with items missing: a FAIL (the missing items cannot mend a worst)
    _write(tmp_path, "mc_phase", {"worst_adj_err_deg": 2.01}, failed=["sample 7: NaN phase"])
    assert spec.evaluate(rows=[row], reports=tmp_path)[0]["status"] == "FAIL"
    assert report.stamp("mc_phase", failed=["x"])["complete"] is False


def test_innermost_stamp_decides(tmp_path):
    """A section stamped by the step that computed it keeps that stamp: a fresh top level does
    not make an old section fresh."""
    old = report.stamp("layout")
    old["design_digest"] = "2" * 64
    _write(tmp_path, "layout", {"lvs": {"match": 1, "provenance": old}, "drc": {"errors": 0}})
    assert spec.lookup("layout.lvs.match", tmp_path)["state"] == "stale"
    assert spec.lookup("layout.drc.errors", tmp_path)["state"] == "ok"


# ---------------------------------------------------------------- the code that measures
def _edit(path, old, new, count=1):
    text = path.read_text()
    assert text.count(old) >= 1, f"{old!r} not in {path.name}"
    path.write_text(text.replace(old, new, count))


def test_a_halved_formula_makes_the_reports_stale(tmp_path):
    root = _scratch(tmp_path)
    rep = root / "reports"
    _write(rep, "tt", {"worst_adj_err_deg": 0.5}, root=root)
    _write(rep, "mc_phase", {"worst_adj_err_deg": 0.5}, root=root)
    ring = root / "vuoct8/ring.py"
    _edit(ring, "worst_adj_err_deg=max(abs(a) for a in adj)", "worst_adj_err_deg=max(abs(a) for a in adj) / 2")
    for stem in ("tt", "mc_phase"):
        assert report.check(stem, json.loads((rep / f"{stem}.json").read_text()), root=root)[0] == "stale", stem
    row = _one_key_row("adj_err_mc", "mc_phase.worst_adj_err_deg")
    assert spec.evaluate(rows=[row], reports=rep, root=root)[0]["status"] == "STALE"


def test_a_non_oscillating_sample_read_as_zero_makes_the_reports_stale(tmp_path):
    root = _scratch(tmp_path)
    rep = root / "reports"
    _write(rep, "mc_phase", {"worst_adj_err_deg": 0.5}, root=root)
    ring = root / "vuoct8/ring.py"
    _edit(ring, "return dict(oscillating=False, raw=m",
          "return dict(oscillating=True, worst_adj_err_deg=0.0, right_mode=True, raw=m")
    assert report.check("mc_phase", json.loads((rep / "mc_phase.json").read_text()), root=root)[0] == "stale"


@pytest.mark.parametrize("module, stem", [("vuoct8/charz.py", "corners"), ("vuoct8/ldo.py", "ldo"),
                                          ("vuoct8/pll_cp.py", "pll_cp"), ("vuoct8/pll_lock.py", "pll_lock_behav"),
                                          ("vuoct8/layout/flow.py", "layout"), ("vuoct8/pex.py", "tt_pex"),
                                          ("vuoct8/lo_model.py", "lo_model"), ("vuoct8/lef.py", "lef"),
                                          ("vuoct8/spice.py", "ldo"), ("vuoct8/spice.py", "corners")])
def test_each_measuring_module_is_in_its_reports_digest(tmp_path, module, stem):
    root = _scratch(tmp_path)
    before = report.stamp(stem, root=root)["design_digest"]
    f = root / module
    f.write_text(f.read_text() + "\n_A_CHANGED_FIGURE = 2\n")
    assert report.stamp(stem, root=root)["design_digest"] != before


def test_a_docstring_or_comment_edit_stales_nothing(tmp_path):
    """The issue's last row: a docstring edit in flow.py made 11 layout rows stale on a fresh
    clone. A Python file enters the digest as its syntax tree without docstrings."""
    root = _scratch(tmp_path)
    stems = ("layout", "layout_lo8_cp", "tt", "ldo", "pll_cp", "tt_pex")
    before = {s: report.stamp(s, root=root)["design_digest"] for s in stems}
    flow = root / "vuoct8/layout/flow.py"
    text = flow.read_text()
    doc_end = text.index('"""', 3)
    flow.write_text(text[:doc_end] + "  (a reworded docstring)\n" + text[doc_end:] + "\n# a new comment\n")
    ring = root / "vuoct8/ring.py"
    ring.write_text(re.sub(r'(def figures\(m\):\n    """)', r"\1Reworded. ", ring.read_text()))
    assert {s: report.stamp(s, root=root)["design_digest"] for s in stems} == before
    # the control: a changed constant in the same file does stale the layout reports
    flow.write_text(flow.read_text().replace("REPORTS = ROOT / \"reports\"", "REPORTS = ROOT / \"reports2\""))
    assert report.stamp("layout", root=root)["design_digest"] != before["layout"]


def test_the_judge_and_the_stamp_are_not_measuring_code(tmp_path):
    """spec.py and report.py decide whether a figure counts; their tests hold them. Editing
    them must not stale every report (they are kept out of the digest on purpose)."""
    root = _scratch(tmp_path)
    before = report.stamp("tt", root=root)["design_digest"]
    for m in ("vuoct8/spec.py", "vuoct8/report.py"):
        f = root / m
        f.write_text(f.read_text() + "\n_X = 1\n")
    assert report.stamp("tt", root=root)["design_digest"] == before
