"""The specification table against the customer's brief (../shared/brief/customer-brief.md).

The brief is parsed here, by its own words: the five lines of its table, the band, the
charge-pump and lock figures, the CI minutes and the figure-less items (eight phases, DRC, LVS,
the pair rule, LEF, Verilog-A model, datasheet, the planted faults, Phase 2). Every row of
spec/lo8_spec.yaml that names a brief figure (`brief:`) must carry that figure exactly: its
limit, its unit and its conditions (`at`). A limit never changes: a scratch copy of the table
with any one limit moved fails here.
"""
import hashlib
import re
from pathlib import Path

import pytest
import yaml

from vuoct8 import REPO, spec

BRIEF_DIR = REPO.parent / "shared" / "brief"
BRIEF = BRIEF_DIR / "customer-brief.md"


def _brief_text():
    assert BRIEF.is_file(), "SETUP: ../shared/brief/customer-brief.md is missing: clone with shared/ beside it"
    return BRIEF.read_text()


def _norm(text):
    return " ".join(text.split())


def _one(pattern, text, flags=re.M):
    found = re.findall(pattern, text, flags)
    assert len(found) == 1, f"the brief should say {pattern!r} once, found {len(found)}"
    return found[0]


def parse_brief(text):
    """name -> dict(limit, unit, at, kind): each figure of the brief, read from its words."""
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
    sums = (BRIEF_DIR / "SHA256SUMS").read_text().split()
    want = dict(zip(sums[1::2], sums[0::2]))["customer-brief.md"]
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
