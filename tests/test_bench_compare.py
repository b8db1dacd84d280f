"""The cheaper CI benches of issue 35 against their old forms (vuoct8/bench_compare.py).

The committed reports/bench_compare.json holds every figure of the old and the new form on the
same seeds; these tests hold it within its tolerances and hold the product's benches to the
forms it compared. The judge is tested on synthetic reports: a figure just past its tolerance on
either side, a missing figure, a missing kind of comparison.
"""
import json
import math

import pytest

from vuoct8 import REPO, bench_compare as bc, charz

REPORT = REPO / "reports/bench_compare.json"


def _report():
    assert REPORT.is_file(), "reports/bench_compare.json is missing: run `make bench-compare`"
    return json.loads(REPORT.read_text())


def test_committed_comparison_within_tolerances():
    rep = _report()
    assert rep["provenance"]["complete"] is True, rep["provenance"].get("failed")
    assert bc.judge(rep) == [], bc.judge(rep)
    # each comparison rejudged from its two figures (not the flag the run wrote)
    for c in rep["comparisons"]:
        again = bc.compare(c["item"], c["old"], c["new"], c["figure"])
        assert again["ok"] == 1, c


def test_committed_comparison_covers_every_item():
    rep = _report()
    items = {(c["item"], c["figure"]) for c in rep["comparisons"]}
    for s in bc.SEEDS:
        for fig in ("t_startup_ns", "pp_final", "iref_headroom"):
            assert (f"startup s{s}", fig) in items
    nom = charz.design.load_design()["code_nominal"]
    for n in charz.CI_CORNERS:
        figs = {f for (i, f) in items if i.startswith(f"nominal {n} code {nom}")}
        assert figs == {"f", "worst_adj_err_deg", "i_core_max", "drain_amp", "iref_headroom", "stress_max"}, (n, figs)
        for code in charz.CODES:
            assert sum(1 for (i, f) in items if i.startswith(f"tuning {n} code {code}") and f == "f") >= 2


def test_product_benches_are_the_compared_ones():
    """Once charz's benches differ from the new form compared, the comparison must be rerun."""
    new = _report()["forms"]["new"]
    assert new["t_first_ns"] == {n: pytest.approx(charz.t_first(c) * 1e9) for n, c in charz.CI_CORNERS.items()}
    assert new["starts"] == {str(code): charz.ci_start(code)[0] for code in charz.CODES}
    assert new["first_window_end_ns"] == {str(code): pytest.approx(charz.ci_start(code)[1] * 1e9) for code in charz.CODES}
    assert new["startup_tstop_ns"] == pytest.approx(charz.STARTUP_T["tstop"] * 1e9)
    assert new["startup_tm_ns"] == pytest.approx(charz.STARTUP_T["tm"] * 1e9)
    # and the old form is the one charz had before issue 35
    old = _report()["forms"]["old"]
    assert old["t_first_ns"] == {"tt": 200.0, "slow": 460.0, "fast": 200.0}
    assert old["startup_tstop_ns"] == 400.0
    assert old["starts"] == {str(code): "ramp" for code in charz.CODES}


def test_tolerances_are_the_issues():
    t = bc.TOLERANCES
    assert t["f"][:2] == ("rel", 1e-3)
    assert t["worst_adj_err_deg"][:2] == ("abs", 0.1)
    assert t["t_startup_ns"][:2] == ("abs", 5.0)
    assert t["i_core_max"][:2] == ("rel", 0.01)
    assert t["drain_amp"][:2] == ("rel", 0.02) and t["pp_final"][:2] == ("rel", 0.02)


@pytest.mark.parametrize("key", sorted(bc.TOLERANCES))
def test_compare_just_past_each_side_fails(key):
    kind, tol, _ = bc.TOLERANCES[key]
    old = 2.0
    step = tol * old if kind == "rel" else tol
    for sign in (+1, -1):
        assert bc.compare("x", old, old + sign * step * 0.99, key)["ok"] == 1
        assert bc.compare("x", old, old + sign * step * 1.01, key)["ok"] == 0
        # the two figures in the other order (a relative difference is of the old figure, so
        # 5 % past the step stays past the limit either way)
        assert bc.compare("x", old + sign * step * 1.05, old, key)["ok"] == 0


@pytest.mark.parametrize("bad", [None, float("nan"), float("inf"), "2.0", True])
def test_compare_invalid_figure_is_a_miss(bad):
    assert bc.compare("x", 1.0, bad, "f")["ok"] == 0
    assert bc.compare("x", bad, 1.0, "f")["ok"] == 0


def _synthetic():
    comps = [bc.compare("tuning tt code 0 VTUNE 0.3", 2.3e9, 2.3e9, "f"),
             bc.compare("nominal tt code 2", 6e-3, 6e-3, "i_core_max"),
             bc.compare("startup s1", 90.0, 91.0, "t_startup_ns")]
    return dict(comparisons=comps)


def test_judge_passes_a_good_report_and_fails_each_garbling():
    assert bc.judge(_synthetic()) == []
    rep = _synthetic()
    rep["comparisons"][2] = bc.compare("startup s1", 90.0, 95.5, "t_startup_ns")    # one item past
    assert len(bc.judge(rep)) == 1
    for kind in ("tuning", "nominal", "startup"):
        rep = _synthetic()
        rep["comparisons"] = [c for c in rep["comparisons"] if not c["item"].startswith(kind)]
        assert bc.judge(rep) == [f"no {kind} comparison"]
    assert bc.judge({}) == ["no comparisons"]
    assert bc.judge({"comparisons": []}) == ["no comparisons"]
    rep = _synthetic()
    rep["comparisons"][0].pop("ok")
    assert len(bc.judge(rep)) == 1


def test_old_t_first_is_slow_only_at_slow_hot_or_low_supply():
    assert bc.OLD_T_FIRST(charz.CI_CORNERS["slow"]) == pytest.approx(460e-9)
    assert bc.OLD_T_FIRST(charz.CI_CORNERS["tt"]) == pytest.approx(200e-9)
    assert bc.OLD_T_FIRST(charz.CI_CORNERS["fast"]) == pytest.approx(200e-9)
    assert math.isclose(charz.T_FIRST_RAMP, 200e-9)
