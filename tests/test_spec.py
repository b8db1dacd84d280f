"""The specification table's judge (vuoct8/spec.py) and the reports' stamps (vuoct8/report.py).

Every gate fails just past its limit: for every row, each side of its limit, each kind (min,
max, equals; value, count, flag) and each column (schematic, extracted), the judge passes the
value at the limit and fails the value one step past it (1e-6 relative, or one count).
"""
import json
import math
import shutil

import pytest

from vuoct8 import REPO, report, spec

ROWS = spec.load_table()
STEP = 1e-6


def _nested(d, dotted, value):
    parts = dotted.split(".")
    for p in parts[:-1]:
        d = d.setdefault(p, {})
    d[parts[-1]] = value


def _write(tmp_path, values, **kw):
    """values: {'stem.key.sub': raw value} -> stamped reports in tmp_path (merged per stem)."""
    by_stem = {}
    for k, v in values.items():
        stem, _, key = k.partition(".")
        _nested(by_stem.setdefault(stem, {"conditions": {"corner": stem}}), key, v)
    for stem, d in by_stem.items():
        report.write(tmp_path / f"{stem}.json", d, **kw)


def _keys(col):
    return [col] if isinstance(col, str) else list(col)


def _cases(row):
    """(label, scaled value, expected status): at the limit, just inside, just past, each side."""
    lim, kind = row["limit"], row["kind"]
    if kind == "flag":
        return [("equals", 1.0, "PASS"), ("one count below", 0.0, "FAIL"), ("one count above", 2.0, "FAIL")]
    out = []
    if "equals" in lim:
        e = lim["equals"]
        step = 1.0 if kind == "count" else STEP * max(abs(e), 1.0)
        out += [("equals", e, "PASS"), ("below", e - step, "FAIL"), ("above", e + step, "FAIL")]
    for side, sign in (("max", 1.0), ("min", -1.0)):
        if side in lim:
            v = lim[side]
            step = 1.0 if kind == "count" else STEP * (abs(v) if v else 1.0)
            out += [(f"at {side}", v, "PASS"), (f"past {side}", v + sign * step, "FAIL")]
            if kind != "count" or (side == "max" and v >= 1) or side == "min":
                out.append((f"inside {side}", v - sign * step, "PASS"))
    return out


def _gate_params():
    for r in ROWS:
        for col in ("measure", "measure_pex"):
            keys = r.get(col)
            if not keys or keys == spec.NOT_BUILT:
                continue
            for label, value, want in _cases(r):
                yield pytest.param(r, col, label, value, want, id=f"{r['id']}-{col}-{label}")


@pytest.mark.parametrize("row,col,label,value,want", list(_gate_params()))
def test_every_gate_just_past_its_limit(tmp_path, row, col, label, value, want):
    """Every key of the column at the limit (a pass); then the case on the first and on the last
    key (the row is judged at its worst corner, so one corner past the limit fails the row)."""
    keys = _keys(row[col])
    at_limit = next(v for _label, v, w in _cases(row) if w == "PASS")     # a value on the limit
    for which in sorted({0, len(keys) - 1}):
        vals = {k: at_limit / row["scale"] for k in keys}
        vals[keys[which]] = value / row["scale"]
        d = tmp_path / f"{col}{which}"
        d.mkdir()
        _write(d, vals)
        res = spec.evaluate(rows=[row], reports=d)[0]
        got = res["status"] if col == "measure" else res["pex"]["status"]
        assert got == want, (row["id"], col, label, keys[which], value)


def test_every_row_has_at_least_one_gate_case():
    ids = {p.values[0]["id"] for p in _gate_params()}
    built = {r["id"] for r in ROWS if r["measure"] != spec.NOT_BUILT}
    assert built <= ids


def test_not_built_is_unmet_in_its_column(tmp_path):
    row = next(r for r in ROWS if r["id"] == "frac_n")
    res = spec.evaluate(rows=[row], reports=tmp_path)
    assert res[0]["status"] == "NOT BUILT"
    assert [(u["id"], u["column"], u["status"]) for u in spec.unmet(res)] == [("frac_n", "schematic", "NOT BUILT")]
    cp = next(r for r in ROWS if r["id"] == "cp_mismatch")
    _write(tmp_path, {k: 1.0 for k in cp["measure"]})
    res = spec.evaluate(rows=[cp], reports=tmp_path)
    assert res[0]["status"] == "PASS" and res[0]["pex"]["status"] == "NOT BUILT"
    assert [u["column"] for u in spec.unmet(res)] == ["extracted"]


def test_the_brief_rows_of_not_built_parts_are_listed():
    """Phase 2, the extracted charge pump and the transistor lock on the extracted core are rows
    with status `not built` until they exist."""
    rows = {r["id"]: r for r in ROWS}
    assert rows["frac_n"]["measure"] == spec.NOT_BUILT and rows["quadrature"]["measure"] == spec.NOT_BUILT
    assert rows["cp_mismatch"]["measure_pex"] == spec.NOT_BUILT
    assert rows["lock_time"]["measure_pex"] == spec.NOT_BUILT


# ---------------------------------------------------------------- an honest judge
ROW = {"id": "x", "name": "x", "unit": "V", "ours": "test", "limit": {"max": 1.65}, "conditions": "c",
       "measure": ["a.v", "b.v", "c.v"], "scale": 1.0, "kind": "value"}


@pytest.mark.parametrize("bad,status", [(float("nan"), "INVALID"), (None, "INVALID"), ("1.2", "INVALID"),
                                        (float("-inf"), "INVALID"), (float("inf"), "FAIL")])
def test_nan_none_text_and_passing_inf_never_pass(tmp_path, bad, status):
    _write(tmp_path, {"a.v": 1.0, "b.v": 1.0, "c.v": bad})
    res = spec.evaluate(rows=[ROW], reports=tmp_path)[0]
    assert res["status"] == status
    assert spec.unmet([res])


def test_inf_against_a_min_fails_and_against_a_min_the_other_way_is_invalid(tmp_path):
    row = dict(ROW, limit={"min": 45.0})
    _write(tmp_path, {"a.v": 50.0, "b.v": 50.0, "c.v": float("-inf")})
    assert spec.evaluate(rows=[row], reports=tmp_path)[0]["status"] == "FAIL"
    _write(tmp_path, {"a.v": 50.0, "b.v": 50.0, "c.v": float("inf")})
    assert spec.evaluate(rows=[row], reports=tmp_path)[0]["status"] == "INVALID"


def test_missing_source_of_a_multi_source_row_is_unmet(tmp_path):
    _write(tmp_path, {"a.v": 1.0, "b.v": 1.0})
    res = spec.evaluate(rows=[ROW], reports=tmp_path)[0]
    assert res["status"] == "NOT MEASURED" and res["missing"] == ["c.v"]
    _write(tmp_path, {"c.w": 1.0})             # the report, but not its key
    assert spec.evaluate(rows=[ROW], reports=tmp_path)[0]["status"] == "NOT MEASURED"


def test_unstamped_report_is_stale(tmp_path):
    _write(tmp_path, {"a.v": 1.0, "b.v": 1.0})
    (tmp_path / "c.json").write_text(json.dumps({"v": 1.0}))
    res = spec.evaluate(rows=[ROW], reports=tmp_path)[0]
    assert res["status"] == "STALE" and "no design digest" in res["source"]


def test_report_of_another_design_is_stale(tmp_path):
    _write(tmp_path, {"a.v": 1.0, "b.v": 1.0, "c.v": 1.0})
    assert spec.evaluate(rows=[ROW], reports=tmp_path)[0]["status"] == "PASS"
    d = json.loads((tmp_path / "c.json").read_text())
    d["provenance"]["design_digest"] = "0" * 64
    (tmp_path / "c.json").write_text(json.dumps(d))
    res = spec.evaluate(rows=[ROW], reports=tmp_path)[0]
    assert res["status"] == "STALE" and "digest differs" in res["source"]


def test_partial_run_is_unmet(tmp_path):
    _write(tmp_path, {"a.v": 1.0, "b.v": 1.0})
    _write(tmp_path, {"c.v": 1.0}, complete=False)
    res = spec.evaluate(rows=[ROW], reports=tmp_path)[0]
    assert res["status"] == "PARTIAL" and "partial" in res["source"]


def test_report_built_on_a_stale_input_is_stale(tmp_path):
    (tmp_path / "src.json").write_text(json.dumps({"x": 1}))       # unstamped: stale
    _write(tmp_path, {"a.v": 1.0, "b.v": 1.0})
    report.write(tmp_path / "c.json", {"v": 1.0}, inputs=[tmp_path / "src.json"])
    res = spec.evaluate(rows=[ROW], reports=tmp_path)[0]
    assert res["status"] == "STALE" and "src.json (stale)" in res["source"]


def test_a_fail_counts_even_beside_a_stale_source(tmp_path):
    _write(tmp_path, {"a.v": 1.0, "b.v": 1.9})
    (tmp_path / "c.json").write_text(json.dumps({"v": 1.0}))
    res = spec.evaluate(rows=[ROW], reports=tmp_path)[0]
    assert res["status"] == "FAIL" and res["value"] == pytest.approx(1.9) and res["corner"] == "b"


def test_stale_figure_past_the_limit_is_marked(tmp_path):
    _write(tmp_path, {"a.v": 1.0, "b.v": 1.0})
    (tmp_path / "c.json").write_text(json.dumps({"v": 2.0}))
    res = spec.evaluate(rows=[ROW], reports=tmp_path)
    assert res[0]["status"] == "STALE" and res[0]["past_limit"]
    assert "STALE, past the limit" in spec.unmet_text(res)


def test_row_over_corners_is_judged_at_its_worst(tmp_path):
    _write(tmp_path, {"a.v": 1.2, "b.v": 1.5, "c.v": 1.0})
    res = spec.evaluate(rows=[ROW], reports=tmp_path)[0]
    assert res["status"] == "PASS" and res["value"] == pytest.approx(1.5) and res["corner"] == "b"


def test_range_row_worst_corner_is_the_one_outside():
    row = {"limit": {"min": 2.22, "max": 2.33}}
    assert spec._worst(row, [(2.25, "tt"), (2.35, "ff"), (2.21, "ss")])[1] == "ff"
    assert spec._worst(row, [(2.25, "tt"), (2.30, "ff"), (2.21, "ss")])[1] == "ss"


def test_source_says_this_run_or_committed(tmp_path, monkeypatch):
    monkeypatch.setenv(report.RUN_ENV, "run-A")
    _write(tmp_path, {"a.v": 1.0, "b.v": 1.0, "c.v": 1.0})
    assert spec.evaluate(rows=[ROW], reports=tmp_path)[0]["source"] == "this run: a.json, b.json, c.json"
    monkeypatch.setenv(report.RUN_ENV, "run-B")
    assert spec.evaluate(rows=[ROW], reports=tmp_path)[0]["source"] == "committed: a.json, b.json, c.json"


def test_shown_values_are_printed_not_judged(tmp_path):
    row = dict(ROW, measure="pn.x", limit={"max": -115.0}, show={"Q": "pn.inputs.Q"})
    _write(tmp_path, {"pn.x": -110.0, "pn.inputs.Q": 13.5})
    res = spec.evaluate(rows=[row], reports=tmp_path)
    assert res[0]["status"] == "FAIL" and res[0]["shown"] == {"Q": 13.5}
    assert "Q 13.5" in spec.table_text(res)


def test_extracted_column_is_judged_on_its_own(tmp_path):
    row = dict(ROW, limit={"min": 2.22, "max": 2.33}, scale=1e-9, measure="tt.f",
               measure_pex=["tt_pex.f", "corner_slow_pex.f"])
    _write(tmp_path, {"tt.f": 2.27e9})
    res = spec.evaluate(rows=[row], reports=tmp_path)[0]
    assert res["status"] == "PASS" and res["pex"]["status"] == "NOT MEASURED"
    _write(tmp_path, {"tt_pex.f": 2.25e9, "corner_slow_pex.f": 2.10e9})
    res = spec.evaluate(rows=[row], reports=tmp_path)[0]
    assert res["status"] == "PASS" and res["pex"]["status"] == "FAIL"
    assert res["pex"]["value"] == pytest.approx(2.10) and res["pex"]["corner"] == "corner_slow_pex"
    assert [(u["id"], u["column"]) for u in spec.unmet([res])] == [("x", "extracted")]


def test_row_without_extracted_measure_shows_na(tmp_path):
    row = dict(ROW, measure="a.v")
    _write(tmp_path, {"a.v": 0.5})
    res = spec.evaluate(rows=[row], reports=tmp_path)
    assert res[0]["pex"] is None and "n/a" in spec.table_text(res) and spec.unmet(res) == []


def test_table_prints_the_customer_text_and_corner_whole(tmp_path):
    row = next(r for r in ROWS if r["id"] == "ci_time")
    res = spec.evaluate(rows=[row], reports=tmp_path)
    text = " ".join(spec.table_text(res).split())
    assert row["customer"] in text
    assert " ".join(row["conditions"].split()) in " ".join(spec.unmet_text(res).split())


# ---------------------------------------------------------------- the table's schema
def _table(tmp_path, text):
    p = tmp_path / "t.yaml"
    p.write_text(text)
    return p


GOOD = """rows:
  - id: vdd
    name: v
    unit: V
    ours: test
    limit: {min: 0.97, max: 1.03}
    conditions: c
    measure: a.v
"""


def test_schema_accepts_a_good_row(tmp_path):
    assert spec.load_table(_table(tmp_path, GOOD))[0]["limit"] == {"min": 0.97, "max": 1.03}


@pytest.mark.parametrize("edit,msg", [
    (("max: 1.03", "mx: 1.03"), "limit must be a mapping of min/max/equals"),
    (("limit: {min: 0.97, max: 1.03}", "limit: {}"), "limit must be a mapping"),
    (("max: 1.03", "max: high"), "finite number"),
    (("max: 1.03", "max: .nan"), "finite number"),
    (("min: 0.97", "min: 1.5"), "min above max"),
    (("    ours: test\n", ""), "give `brief`"),
    (("    measure: a.v\n", ""), "missing key"),
    (("    measure: a.v\n", "    measure: a.v\n    mesure_pex: b.v\n"), "unknown key"),
    (("    measure: a.v\n", "    measure: av\n"), "not <report>.<key>"),
    (("    measure: a.v\n", "    measure: [a.v, not built]\n"), "not both"),
    (("    unit: V\n", "    unit: V\n    kind: flag\n"), "a flag's limit is equals: 1"),
    (("    unit: V\n", "    unit: V\n    kind: boolean\n"), "kind must be one of"),
    (("    unit: V\n", "    unit: V\n    brief: current\n"), "gives the brief's words"),
])
def test_schema_rejects_a_malformed_row(tmp_path, edit, msg):
    with pytest.raises(spec.SpecError, match=msg):
        spec.load_table(_table(tmp_path, GOOD.replace(*edit)))


def test_yaml_error_names_file_line_and_column(tmp_path):
    with pytest.raises(spec.SpecError, match=r"^t\.yaml:\d+:\d+: YAML error"):
        spec.load_table(_table(tmp_path, GOOD.replace("limit: {min: 0.97, max: 1.03}", "limit: {min: 0.97, max: 1.03")))
    with pytest.raises(spec.SpecError, match="one key, `rows`"):
        spec.load_table(_table(tmp_path, "gating_issues: [2]\n" + GOOD))


def test_unreadable_report_is_a_judging_error(tmp_path):
    (tmp_path / "a.json").write_text("{not json")
    with pytest.raises(spec.SpecError, match="cannot read"):
        spec.evaluate(rows=[ROW], reports=tmp_path)
    (tmp_path / "a.json").write_text("[1, 2]")
    with pytest.raises(spec.SpecError, match="JSON object"):
        spec.evaluate(rows=[ROW], reports=tmp_path)


def test_main_exits_zero_with_unmet_rows_two_on_a_bad_table_one_for_release(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(spec, "REPORTS", tmp_path)
    _write(tmp_path, {"a.v": 1.0})
    table = _table(tmp_path, GOOD.replace("max: 1.03", "max: 0.99"))
    monkeypatch.setattr(spec, "TABLE", table)
    monkeypatch.setattr(spec.load_table, "__defaults__", (table,))
    assert spec.main([]) == 0
    out = capsys.readouterr().out
    assert "unmet: 1" in out and "- vdd [schematic] FAIL" in out
    assert spec.main(["--release"]) == 1
    _write(tmp_path, {"a.v": 1.0})
    table.write_text(GOOD)
    assert spec.main(["--release"]) == 0 and "unmet: 0" in capsys.readouterr().out
    table.write_text(GOOD.replace("max: 1.03", "mx: 1.03"))
    assert spec.main([]) == 2


# ---------------------------------------------------------------- design digests
def test_digest_follows_the_netlists_of_its_sets(tmp_path):
    shutil.copytree(REPO / "blocks", tmp_path / "blocks")
    shutil.copytree(REPO / "vuoct8", tmp_path / "vuoct8", ignore=shutil.ignore_patterns("__pycache__"))
    osc, ldo = report.design_digest(["osc"], tmp_path), report.design_digest(["ldo"], tmp_path)
    assert osc == report.design_digest(["osc"])                    # the copy is the design in use
    ldo_net = tmp_path / "blocks/lo8_ldo/netlist/lo8_ldo.spice"
    ldo_net.write_text(ldo_net.read_text() + "\n* a changed regulator\n")
    assert report.design_digest(["ldo"], tmp_path) != ldo
    assert report.design_digest(["osc"], tmp_path) == osc            # the oscillator's reports stay
    core = tmp_path / "blocks/lo8_core/netlist/lo8_core.spice"
    core.write_text(core.read_text().replace("sg13_lv_nmos", "sg13_lv_pmos", 1))
    assert report.design_digest(["osc"], tmp_path) != osc


def test_every_report_kind_maps_to_design_sets():
    for f in sorted((REPO / "reports").glob("*.json")):
        sets = report.sets_for(f.stem)
        assert sets and set(sets) <= set(report.DESIGN_SETS), f.name
    assert "osc" in report.sets_for("pll_lock_tr") and "ldo" in report.sets_for("ldo_ring")
    assert report.sets_for("mc_phase_pex") == ["osc", "layout", "pex"]
    assert report.sets_for("ldo_mc_full") == ["ldo"]


def test_every_layout_module_is_in_one_design_set():
    """A module added to vuoct8/layout must be named: geometry (its change makes the extracted
    reports stale), checks (the layout reports), or the extraction's reading. The checks' set
    holds the geometry flow.py builds (its imports); the geometry's own set names it alone."""
    named = {s: {REPO / p for p in report.DESIGN_SETS[s]} for s in ("layout", "layout_checks", "pex")}
    for f in sorted((REPO / "vuoct8/layout").glob("*.py")):
        assert sum(f in v for v in named.values()) == 1, f.name
    checks = set(report.design_files(["layout_checks"]))
    assert {REPO / "vuoct8/layout/flow.py", REPO / "vuoct8/layout/assemble.py"} <= checks


def test_every_design_set_names_files_that_exist():
    for s in report.DESIGN_SETS:
        assert report.design_files([s]), s


def test_committed_reports_hold_no_machine_path():
    for f in sorted((REPO / "reports").glob("*")):
        if f.suffix in (".json", ".md"):
            assert str(REPO) not in f.read_text(), f.name


# ---------------------------------------------------------------- limits live in the table only
def test_band_in_code_reads_the_spec():
    from vuoct8 import charz
    row = {r["id"]: r for r in ROWS}["tuning"]
    assert charz.tuning_band() == tuple(x * 1e9 for x in row["at"]["band_ghz"])
    assert math.isclose(charz.tuning_band()[0], 2.22e9) and math.isclose(charz.tuning_band()[1], 2.33e9)
    assert charz.MAX_RATING == {r["id"]: r for r in ROWS}["device_stress"]["limit"]["max"]


