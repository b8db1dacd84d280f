"""The specification table against the customer's brief (the one document ../shared/brief/SHA256SUMS lists).

The brief is parsed here, by its own words: the five lines of its table, the band, the
charge-pump and lock figures, the CI minutes and the figure-less items (eight phases, DRC, LVS,
the pair rule, LEF, Verilog-A model, datasheet, the planted faults, Phase 2). Every row of
spec/lo8_spec.yaml that names a brief figure (`brief:`) must carry that figure exactly: its
limit, its unit and its conditions (`at`). A limit never changes: a scratch copy of the table
with any one limit moved fails here.

Each row's sources are held to its conditions too (vuoct8/spec_sources.py): "every corner"
reads the full corner set, "40 samples" a 40-sample run, the start-up row a run at 0.9 V, ss,
125 C, and each report read recorded the conditions the row states.
"""
import hashlib
import re
from pathlib import Path

import pytest
import yaml

from vuoct8 import refs, spec

BRIEF_DIR = refs.SHARED / "brief"


def _brief_path():
    """The brief, found through its checksum list (vuoct8/refs.py), never by a file name."""
    try:
        return refs.brief()
    except refs.RefsError as e:
        raise AssertionError(f"SETUP: {e}") from None


BRIEF = _brief_path()


def _brief_text():
    return BRIEF.read_text()


def _norm(text):
    return " ".join(text.split())


def _one(pattern, text, flags=re.M):
    found = re.findall(pattern, text, flags)
    assert len(found) == 1, f"the brief should say {pattern!r} once, found {len(found)}"
    return found[0]


def parse_brief(text):
    """name -> dict(limit, unit, at, kind): each figure of the brief, read from its words."""
    assert "The target table" in text, "the brief has no 'The target table' line: cut short or reworded"
    table = re.findall(r"^- (.+)$", text.split("The target table", 1)[1].split("\n\n", 1)[0], re.M)
    assert len(table) == 5, f"the brief's target table has five lines, found {table}"
    f = {}
    vdd, i = _one(r"^- ([\d.]+) V supply, at most ([\d.]+) mA per core$", text)
    f["current"] = dict(limit={"max": float(i)}, unit="mA", at={"vdd": float(vdd)})
    deg, n, kinds = _one(r"^- adjacent-phase error at most ([\d.]+) degrees over (\d+) fixed-seed "
                         r"(\S+) mismatch samples$", text)
    f["phase_error"] = dict(limit={"max": float(deg)}, unit="deg",
                            at={"samples": int(n), "seeds": "fixed", "mismatch": kinds.split("/")})
    pct, ns, v, corner, temp = _one(r"^- start-up to (\d+)% swing within (\d+) ns at ([\d.]+) V, "
                                    r"(\w+) corner, (\d+) C, in every sample$", text)
    f["startup"] = dict(limit={"max": float(ns)}, unit="ns",
                        at={"swing_pct": int(pct), "vdd": float(v), "corner": corner,
                            "temp": float(temp), "samples": "every"})
    pn, off = _one(r"^- phase noise at most (-[\d.]+) dBc/Hz at ([\d.]+) MHz$", text)
    f["phase_noise"] = dict(limit={"max": float(pn)}, unit="dBc/Hz", at={"offset_hz": float(off) * 1e6})
    area = _one(r"^- area at most ([\d.]+) mm2$", text)
    f["area"] = dict(limit={"max": float(area)}, unit="mm2", at={})
    lo, hi = _one(r"must cover ([\d.]+) to ([\d.]+) GHz at every corner", text)
    f["band"] = dict(limit={"min": float(lo), "max": float(hi)}, unit="GHz", at={})
    f["band_every_corner"] = dict(limit={"equals": 1.0}, unit="", kind="flag",
                                  at={"corners": "every", "band_ghz": [float(lo), float(hi)]})
    cp, v0, v1 = _one(r"mismatch stays at most ([\d.]+)% over ([\d.]+) to ([\d.]+) V of control "
                      r"voltage in Monte Carlo", text)
    f["cp_mismatch"] = dict(limit={"max": float(cp)}, unit="%",
                            at={"vctrl": [float(v0), float(v1)], "mc": True})
    us, fref = _one(r"locks within ([\d.]+) us from a ([\d.]+) MHz reference, first with a "
                    r"behavioural VCO and then with the transistor core at one corner", text)
    f["lock"] = dict(limit={"max": float(us)}, unit="us", at={"fref_mhz": float(fref)},
                     each_vco=["behavioural", "transistor"])
    f["ci_time"] = dict(limit={"max": float(_one(r"ends within (\d+) minutes", text))}, unit="min", at={})
    vdd, rail = _one(r"run from a reduced ([\d.]+) V supply taken from the ([\d.]+) V rail", text)
    f["supply"] = dict(nominal=float(vdd), unit="V", at={"vdd": float(vdd), "rail": float(rail)})
    phases = {"eight": 8}[_one(r"I need an (\w+)-phase LO", text)]
    f["eight_phase"] = dict(limit={"equals": 1.0}, unit="", kind="flag", at={"phases": phases})
    _one(r"each layout has (zero) errors on the kit's full DRC deck \(density and fill only on a "
         r"finished tile\)", text)
    f["drc"] = dict(limit={"max": 0.0}, unit="", kind="count", at={"deck": "full", "density": False})
    _one(r"matches its schematic in LVS (with pins and device sizes)", text)
    f["lvs"] = dict(limit={"equals": 1.0}, unit="", kind="flag", at={"pins": True, "sizes": True})
    _one(r"cross-coupled pair in (common centroid with dummies and a guard ring checked by a layout rule)", text)
    deliver = _one(r"Deliver (LEF), a (Verilog-A model) compiled by (OpenVAF) and a (datasheet)\.", text)
    assert deliver == ("LEF", "Verilog-A model", "OpenVAF", "datasheet")
    faults = re.findall(r"^- (.+, which breaks .+)$", text, re.M)
    assert len(faults) == 4, faults
    generic = _one(r"CI also plants faults \((.+?)\)", text)
    assert generic == "a key device mis-sized, a net shorted or opened in the layout, a spacing cut"
    _one(r"Phase 2 adds (a fractional-N divider) and (a quadrature \(two-core\) option)", text)
    flag = dict(limit={"equals": 1.0}, unit="", kind="flag", at={})
    for name in ("pair_rule", "lef", "va_model", "datasheet", "fault_cpc", "fault_crossover",
                 "fault_tail", "fault_cp", "faults_generic", "phase2_frac_n", "phase2_quadrature"):
        f[name] = dict(flag)
    return f


def differences(row, fig):
    """What differs between a spec row and the brief's figure it names (empty: they agree)."""
    bad = []
    if "nominal" in fig:          # the brief gives a nominal, the tolerance is ours: it must hold it
        lim = row["limit"]
        # a bound dropped still "holds" the nominal: the tolerance has two sides
        if not ("min" in lim and "max" in lim):
            bad.append(f"limit {lim} bounds the brief's nominal {fig['nominal']} {fig['unit']} on one side only")
        if not (lim.get("min", float("-inf")) <= fig["nominal"] <= lim.get("max", float("inf"))):
            bad.append(f"limit {lim} excludes the brief's {fig['nominal']} {fig['unit']}")
    else:
        want = {k: float(v) for k, v in fig["limit"].items()}
        got = {k: float(v) for k, v in row["limit"].items()}
        if got != want:
            bad.append(f"limit {got}, the brief says {want}")
    if row.get("unit", "") != fig["unit"]:
        bad.append(f"unit {row.get('unit')!r}, the brief says {fig['unit']!r}")
    if fig.get("kind") and row.get("kind", "value") != fig["kind"]:
        bad.append(f"kind {row.get('kind', 'value')}, the brief's figure is a {fig['kind']}")
    at = row.get("at") or {}
    for k, v in fig["at"].items():
        if k not in at:
            bad.append(f"at: no {k} (the brief says {v!r})")
        elif isinstance(v, float) and not isinstance(at[k], bool):
            if not isinstance(at[k], (int, float)) or float(at[k]) != v:
                bad.append(f"at {k} = {at[k]!r}, the brief says {v!r}")
        elif isinstance(v, list):
            if [float(x) if isinstance(x, (int, float)) else x for x in at[k]] != v:
                bad.append(f"at {k} = {at[k]!r}, the brief says {v!r}")
        elif at[k] != v:
            bad.append(f"at {k} = {at[k]!r}, the brief says {v!r}")
    if "each_vco" in fig and at.get("vco") not in fig["each_vco"]:
        bad.append(f"at vco = {at.get('vco')!r}, the brief has {fig['each_vco']}")
    if row.get("customer") and _norm(row["customer"]) not in _norm(_brief_text()):
        bad.append("the customer text is not the brief's words")
    return bad


FIGURES = parse_brief(_brief_text())
ROWS = spec.load_table()
BRIEF_ROWS = [r for r in ROWS if "brief" in r]


def test_brief_checksum():
    want = dict((n, h) for h, n in refs.listed(BRIEF_DIR))[BRIEF.name]
    assert hashlib.sha256(BRIEF.read_bytes()).hexdigest() == want


def test_every_figure_of_the_brief_has_a_row():
    named = {r["brief"] for r in BRIEF_ROWS}
    assert set(FIGURES) <= named, sorted(set(FIGURES) - named)
    assert named <= set(FIGURES), sorted(named - set(FIGURES))
    # the five lines of the table, each its own row
    for name in ("current", "phase_error", "startup", "phase_noise", "area"):
        assert [r["id"] for r in BRIEF_ROWS if r["brief"] == name], name
    # both lock rows: behavioural and transistor
    assert sorted(r["at"]["vco"] for r in BRIEF_ROWS if r["brief"] == "lock") == ["behavioural", "transistor"]


@pytest.mark.parametrize("row", BRIEF_ROWS, ids=[r["id"] for r in BRIEF_ROWS])
def test_row_carries_the_brief_figure(row):
    assert differences(row, FIGURES[row["brief"]]) == []


@pytest.mark.parametrize("row", BRIEF_ROWS, ids=[r["id"] for r in BRIEF_ROWS])
def test_a_moved_limit_fails(row):
    """One failing case per row: the same row with its limit moved (a flag's to 0, a number's by
    one count or 1e-6 relative past it) no longer agrees with the brief."""
    fig = FIGURES[row["brief"]]
    for k, v in row["limit"].items():
        moved = dict(row, limit=dict(row["limit"]))
        if "nominal" in fig:
            # the ours-tolerance must still hold the nominal: move the bound past the nominal
            moved["limit"][k] = fig["nominal"] + (0.01 if k == "min" else -0.01)
        elif row.get("kind") in ("flag", "count"):
            moved["limit"][k] = v + 1
        else:
            moved["limit"][k] = v + 1e-6 * max(abs(v), 1.0)
        assert differences(moved, fig), (row["id"], k)


def test_changed_conditions_fail():
    rows = {r["id"]: r for r in BRIEF_ROWS}
    for rid, key, value in [("i_core", "vdd", 1.1), ("startup_09", "temp", 27.0), ("startup_09", "vdd", 1.0),
                            ("startup_09", "corner", "tt"), ("adj_err_mc", "samples", 8),
                            ("cp_mismatch", "vctrl", [0.2, 0.8]), ("lock_time", "vco", "ideal"),
                            ("pn_1mhz", "offset_hz", 1e5), ("tuning", "band_ghz", [2.2, 2.33])]:
        r = dict(rows[rid], at=dict(rows[rid]["at"], **{key: value}))
        assert differences(r, FIGURES[r["brief"]]), (rid, key)
    r = dict(rows["i_core"], unit="A")
    assert differences(r, FIGURES["current"])
    r = dict(rows["vdd"], limit={"min": 1.01, "max": 1.03})
    assert differences(r, FIGURES["supply"])


def test_a_scratch_table_with_10_ma_fails(tmp_path):
    """The issue's own example: 8 -> 10 mA in a scratch copy of the spec is caught."""
    text = spec.TABLE.read_text()
    old = "    limit: {max: 8.0}\n    conditions: VDD 1.0 V;"
    assert text.count(old) == 1
    p = tmp_path / "lo8_spec.yaml"
    p.write_text(text.replace(old, old.replace("8.0", "10.0")))
    row = {r["id"]: r for r in spec.load_table(p)}["i_core"]
    assert differences(row, FIGURES["current"]) == ["limit {'max': 10.0}, the brief says {'max': 8.0}"]


def test_customer_text_is_verbatim():
    brief = _norm(_brief_text())
    for r in ROWS:
        if r.get("customer"):
            assert _norm(r["customer"]) in brief, r["id"]
        else:
            assert r.get("ours"), r["id"]          # a design check of ours says why


def test_rows_of_ours_say_so_and_none_takes_a_brief_figure():
    """A row without `brief` is ours: it names why, and it is never the only row of a figure."""
    for r in ROWS:
        if "brief" not in r:
            assert r.get("ours"), r["id"]


def test_parser_reads_what_the_brief_says():
    f = FIGURES
    assert f["current"]["limit"] == {"max": 8.0} and f["current"]["at"] == {"vdd": 1.0}
    assert f["phase_error"]["at"]["samples"] == 40 and f["phase_error"]["limit"] == {"max": 2.0}
    assert f["phase_error"]["at"]["mismatch"] == ["MOS", "cap_cmim", "rppd"]
    assert f["startup"]["limit"] == {"max": 200.0} and f["startup"]["at"]["temp"] == 125.0
    assert f["startup"]["at"]["vdd"] == 0.9 and f["startup"]["at"]["corner"] == "slow"
    assert f["phase_noise"]["limit"] == {"max": -115.0} and f["phase_noise"]["at"]["offset_hz"] == 1e6
    assert f["area"]["limit"] == {"max": 2.0}
    assert f["band"]["limit"] == {"min": 2.22, "max": 2.33}
    assert f["cp_mismatch"]["limit"] == {"max": 5.0} and f["cp_mismatch"]["at"]["vctrl"] == [0.3, 0.7]
    assert f["lock"]["limit"] == {"max": 5.0} and f["lock"]["at"]["fref_mhz"] == 40.0
    assert f["ci_time"]["limit"] == {"max": 60.0}
    # a brief that said otherwise would be read otherwise
    other = _brief_text().replace("at most 8 mA per core", "at most 9 mA per core")
    assert parse_brief(other)["current"]["limit"] == {"max": 9.0}


def test_the_spec_table_yaml_has_no_other_top_level_keys():
    doc = yaml.safe_load(spec.TABLE.read_text())
    assert set(doc) == {"rows"}          # no gating list: nothing is waived by issue


# ------------------------------------------------------------------ rows read what their conditions say
# (issue 23, item 7) vuoct8/spec_sources.py holds each row's sources (`measure`, `measure_pex`)
# to its `at` conditions through the conditions each report recorded.
from itertools import product                    # noqa: E402
import json                                      # noqa: E402
import shutil                                    # noqa: E402

from vuoct8 import charz, spec_sources           # noqa: E402

CHECKED = spec_sources.checked_rows(ROWS)


def test_the_rows_held_to_their_sources():
    """Every row with conditions (`at`) is held, and device_stress (the issue names it; its
    conditions are prose, "the full set settled") through EXTRA_AT."""
    ids = [r["id"] for r in CHECKED]
    assert {r["id"] for r in ROWS if r.get("at")} <= set(ids)
    assert {"tuning", "device_stress", "i_core", "adj_err_mc", "startup_09"} <= set(ids)
    assert spec_sources.check_rows(ROWS, spec.REPORTS) == [
        p for r in CHECKED for p in spec_sources.check_row(r, spec.REPORTS)]


JUDGED = {r["id"]: r for r in spec.evaluate()}


@pytest.mark.parametrize("row", CHECKED, ids=[r["id"] for r in CHECKED])
def test_row_reads_what_its_conditions_say(row):
    """The committed reports each row reads recorded the row's conditions (the rules:
    vuoct8/spec_sources.py). Where they do not, the column cannot pass: the judge holds it
    OFF CONDITIONS (or keeps its FAIL, STALE ...) and names the problem, so it stands in the
    unmet list that CI prints. The problems found today are listed by `make unmet`."""
    problems = spec_sources.check_row(row, spec.REPORTS)
    judged = JUDGED[row["id"]]
    for col, name in (("measure", "schematic"), ("measure_pex", "extracted")):
        mine = [p for p in problems if p.startswith(f"{row['id']} [{col}]") or p.startswith(f"{row['id']}:")]
        c = judged if col == "measure" else judged.get("pex")
        if not mine or c is None:
            continue
        assert c["status"] != "PASS", (name, mine)
        assert all(p in c["source"] for p in mine), (name, c["source"])


def test_a_pass_off_its_conditions_is_unmet(tmp_path):
    """A column whose figure passes on a source that does not show the row's conditions is
    OFF CONDITIONS: the 40-sample row read from a report that recorded 8 samples."""
    row = dict(next(r for r in ROWS if r["id"] == "adj_err_mc"))
    row["measure"] = "mc_phase.worst_adj_err_deg"
    row.pop("measure_pex")
    row.pop("show", None)
    from vuoct8 import report
    cond = dict(corner="tt MC x8", temp=27.0, vdd=1.0, samples=8, mismatch=["MOS", "cap_cmim", "rppd"])
    report.write(tmp_path / "mc_phase.json", dict(worst_adj_err_deg=0.5, samples=8, seeds=list(range(1, 9)),
                                                  conditions=cond))
    got = spec.evaluate(rows=[row], reports=tmp_path, conditions=True)[0]
    assert got["status"] == "OFF CONDITIONS" and "40" in got["source"], got["source"]
    cond.update(corner="tt MC x40", samples=40)
    report.write(tmp_path / "mc_phase.json", dict(worst_adj_err_deg=0.5, samples=40, seeds=list(range(1, 41)),
                                                  conditions=cond))
    assert spec.evaluate(rows=[row], reports=tmp_path, conditions=True)[0]["status"] == "PASS"
    # a failing figure off its conditions still FAILs
    report.write(tmp_path / "mc_phase.json", dict(worst_adj_err_deg=2.5, samples=8, seeds=list(range(1, 9)),
                                                  conditions=dict(cond, samples=8, corner="tt MC x8")))
    assert spec.evaluate(rows=[row], reports=tmp_path, conditions=True)[0]["status"] == "FAIL"


def test_the_full_set_is_the_one_the_writer_runs():
    """The check's full set (5 MOS x 3 passive x 3 temperatures x 3 supplies) is the set
    vuoct8/charz.py full_corners() runs: a writer that ran fewer would not pass as "every"."""
    runs = [(c["mos"], c["pas"], c["temp"], c["vdd"]) for c in charz.full_corners().values()]
    assert len(runs) == spec_sources.FULL_SET_SIZE == 135
    assert set(runs) == set(product(*spec_sources.FULL_SET.values()))


def _scratch_row(tmp_path, rid, old, new):
    """Row `rid` of a scratch copy of the table with `old` (found once) replaced by `new`."""
    text = spec.TABLE.read_text()
    assert text.count(old) == 1, old
    p = tmp_path / "lo8_spec.yaml"
    p.write_text(text.replace(old, new))
    return {r["id"]: r for r in spec.load_table(p)}[rid]


def _new_problems(row, reports=None):
    """The problems of `row` on `reports` that the same row id of the real table on the
    committed reports does not have (today's own problems are held by the test above)."""
    real = {r["id"]: r for r in ROWS}[row["id"]]
    base = set(spec_sources.check_row(real, spec.REPORTS))
    return [p for p in spec_sources.check_row(row, reports or spec.REPORTS) if p not in base]


def _reports_copy(tmp_path, edit):
    """A copy of reports/*.json in tmp_path with edit(stem -> dict) applied and written back."""
    dst = tmp_path / "reports"
    shutil.copytree(spec.REPORTS, dst, ignore=shutil.ignore_patterns("*.png", "*.md"))
    for stem, fn in edit.items():
        f = dst / f"{stem}.json"
        d = json.loads(f.read_text())
        fn(d)
        f.write_text(json.dumps(d))
    return dst


FULL_SET_GONE = "[measure]: no source reads the full corner set"


@pytest.mark.parametrize("new", ["]", ", corners_short.worst.tuning_covered]"], ids=["removed", "short-set"])
def test_tuning_pointed_away_from_the_full_set_fails(tmp_path, new):
    row = _scratch_row(tmp_path, "tuning",
                       "corner_fast.tuning_covered, corners.worst.tuning_covered]\n",
                       "corner_fast.tuning_covered" + new + "\n")
    assert "corners.worst.tuning_covered" not in row["measure"]
    assert [p for p in _new_problems(row) if FULL_SET_GONE in p] == [f"tuning {FULL_SET_GONE} "
                                                                     f"(135 corners, schematic netlist) the row's "
                                                                     f"`corners: every` states"]


def test_device_stress_pointed_away_from_the_full_set_fails(tmp_path):
    row = _scratch_row(tmp_path, "device_stress", "corner_fast.stress_max, corners_points.worst.stress_settled_max]\n",
                       "corner_fast.stress_max]\n")
    assert any(p.startswith(f"device_stress {FULL_SET_GONE}") for p in _new_problems(row))


def test_a_full_set_report_missing_a_corner_fails(tmp_path):
    """corners.json (the tuning set) and corners_points.json (its nominal-code points) still say
    "all", each table one corner short: every row reading one fails."""
    drop = lambda d: d["table"].pop("ss_wcs_125C_0.9V")     # noqa: E731
    reports = _reports_copy(tmp_path, {"corners": drop, "corners_points": drop})
    for rid, stem in (("tuning", "corners"), ("device_stress", "corners_points"), ("i_core", "corners_points")):
        row = {r["id"]: r for r in ROWS}[rid]
        new = _new_problems(row, reports)
        assert any(FULL_SET_GONE in p for p in new), rid
        assert any(f"{stem}.json: says all corners; its table holds 134 entries, 134 of the 135" in p
                   for p in new), rid


def test_i_core_reading_every_supply_of_the_full_set_fails(tmp_path):
    """The worst over all supplies (0.9 to 1.1 V) is not the row's 1.0 V figure."""
    row = _scratch_row(tmp_path, "i_core", "corners_points.worst.i_core_max_by_vdd.vdd_1v0]",
                       "corners_points.worst.i_core_max]")
    assert _new_problems(row) == ["i_core [measure] corners_points.json: vdd [0.9, 1.0, 1.1], the row states 1"]


def test_adj_err_mc_reading_only_the_ci_set_fails(tmp_path):
    row = _scratch_row(tmp_path, "adj_err_mc",
                       "measure: [mc_phase.worst_adj_err_deg, mc_phase_short.worst_adj_err_deg]",
                       "measure: [mc_phase_short.worst_adj_err_deg]")
    assert "adj_err_mc [measure]: no source records 40 samples, the row's count" in _new_problems(row)


@pytest.mark.parametrize("cond, said", [
    ({"vdd": 1.0}, "vdd [1.0], the row states 0.9"),
    ({"temp": 27.0}, "temp [27.0], the row states 125"),
    ({"corner": "tt MC x40"}, "MOS corner ['tt'], the row states slow (ss)"),
    ({"vdd": None}, "records no vdd as a number; the row states 0.9"),
], ids=["1.0V", "27C", "tt", "no-vdd"])
def test_startup_reading_a_report_of_other_conditions_fails(tmp_path, cond, said):
    def edit(d):
        d["conditions"].update(cond)
        d["conditions"] = {k: v for k, v in d["conditions"].items() if v is not None}
    reports = _reports_copy(tmp_path, {"mc_startup": edit})
    row = {r["id"]: r for r in ROWS}["startup_09"]
    assert _new_problems(row, reports) == [f"startup_09 [measure] mc_startup.json: {said}"]


def test_startup_reading_the_phase_run_fails(tmp_path):
    """The 40-sample phase run (tt, 27 C, 1.0 V) in place of the start-up run."""
    row = _scratch_row(tmp_path, "startup_09",
                       "measure: [mc_startup.t_startup_max_ns, mc_startup_short.t_startup_max_ns]",
                       "measure: [mc_phase.t_startup_max_ns, mc_startup_short.t_startup_max_ns]")
    assert _new_problems(row) == [
        "startup_09 [measure] mc_phase.json: vdd [1.0], the row states 0.9",
        "startup_09 [measure] mc_phase.json: MOS corner ['tt'], the row states slow (ss)",
        "startup_09 [measure] mc_phase.json: temp [27.0], the row states 125"]


def test_a_40_sample_report_changed_to_8_fails(tmp_path):
    def to_8(d):
        d["samples"] = 8
        d["conditions"]["samples"] = 8
    row = {r["id"]: r for r in ROWS}["adj_err_mc"]
    new = _new_problems(row, _reports_copy(tmp_path, {"mc_phase": to_8}))
    assert "adj_err_mc [measure]: no source records 40 samples, the row's count" in new
    # the two records of one report disagreeing is a problem of its own
    new = _new_problems(row, _reports_copy(tmp_path / "b", {"mc_phase": lambda d: d["conditions"].update(samples=8)}))
    assert "adj_err_mc [measure] mc_phase.json: records its sample count twice, differently: " \
           "conditions.samples 8, samples 40" in new


def test_a_ci_set_of_other_seeds_fails(tmp_path):
    """The CI set beside the 40 must be drawn from the same seeds."""
    def other_seeds(d):
        d["seeds"] = list(range(101, 109))
    row = {r["id"]: r for r in ROWS}["adj_err_mc"]
    assert _new_problems(row, _reports_copy(tmp_path, {"mc_phase_short": other_seeds})) == [
        "adj_err_mc [measure] mc_phase_short.json: 8 samples beside the 40, and no record shows its "
        "seeds are among the 40-sample run's"]


def _write(reports, stem, d):
    reports.mkdir(exist_ok=True)
    (reports / f"{stem}.json").write_text(json.dumps(d))


def test_each_rule_holds_a_recorded_condition(tmp_path):
    """One made-up report per rule, recording the row's condition and then another."""
    rep = tmp_path / "r"
    row = dict(id="x", measure="a.v")
    cases = [  # at, conditions that match, conditions that do not
        ({"fref_mhz": 40}, {"fref_hz": 40e6}, {"fref_mhz": 20}),
        ({"vco": "transistor"}, {"vco": "transistor"}, {"vco": "behavioural"}),
        ({"cores": 2}, {"cores": 2}, {"cores": 4}),
        ({"vctrl": [0.3, 0.7]}, {"vctrl": "0.3-0.7 V"}, {"vctrl": "0.2-0.8 V"}),
        ({"rail": 1.2}, {"vdd": "VIN 1.08/1.2/1.32 V"}, {"vdd": "1.08-1.15"}),
        ({"corners": 1}, {"corner": "tt 27 C, ring 1.0 V"}, {"corner": "tt/slow/fast"}),
        ({"temps": [-40, 27, 125]}, {"temp": "-40/27/125"}, {"temp": 85.0}),
        ({"mismatch": ["MOS", "rppd"]}, {"mismatch": ["MOS", "cap_cmim", "rppd"]}, {"mismatch": ["MOS"]}),
    ]
    for at, good, bad in cases:
        _write(rep, "a", {"conditions": good})
        assert spec_sources.check_row(row, rep, at) == [], (at, good)
        _write(rep, "a", {"conditions": bad})
        assert spec_sources.check_row(row, rep, at), (at, bad)
        _write(rep, "a", {"conditions": {}})
        assert spec_sources.check_row(row, rep, at), (at, "nothing recorded")
    # a report with no conditions at all, and one that is not there
    _write(rep, "a", {"v": 1})
    assert spec_sources.check_row(row, rep, {"vdd": 0.9, "temp": 125, "corner": "slow"}) == [
        "x [measure] a.json: records no vdd as a number; the row states 0.9",
        "x [measure] a.json: records no temp as a number; the row states 125",
        "x [measure] a.json: records no MOS corner it can be read by (corner None); the row states slow"]
    assert spec_sources.check_row(dict(id="x", measure="gone.v"), rep, {"vdd": 0.9}) == [
        "x [measure] gone.json: no report, nothing shows it ran at the row's conditions"]


def test_a_condition_without_a_rule_fails(tmp_path):
    """A new `at` key is a problem until a rule holds it; a figure's own keys are not compared."""
    row = dict(id="x", measure="tt.f")
    assert spec_sources.check_row(row, spec.REPORTS, {"humidity": 50}) == [
        "x: `at` states humidity: 50, a condition no rule here holds (vuoct8/spec_sources.py)"]
    assert spec_sources.check_row(row, spec.REPORTS, {"phases": 8, "offset_hz": 1e6}) == []


@pytest.mark.parametrize("netlist, held", [("schematic", False), ("extracted", True)])
def test_the_extracted_column_needs_an_extracted_full_set(tmp_path, netlist, held):
    """corners_pex.json made from the schematic full set: read by `measure_pex`, it counts only
    when it records the extracted netlist."""
    reports = _reports_copy(tmp_path, {})
    d = json.loads((reports / "corners.json").read_text())
    d["netlist"] = netlist
    (reports / "corners_pex.json").write_text(json.dumps(d))
    row = {r["id"]: r for r in ROWS}["tuning"]
    gone = "tuning [measure_pex]: no source reads the full corner set (135 corners, extracted netlist)"
    assert any(p.startswith(gone) for p in spec_sources.check_row(row, reports)) is not held
