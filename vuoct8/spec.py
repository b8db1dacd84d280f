"""The specification table: spec/lo8_spec.yaml against the measured results in reports/.

`python -m vuoct8.spec` judges every row in both columns (schematic, extracted), prints the
table (the customer's text and the corner whole, wrapped), writes reports/spec.json, and ends
with one list, `unmet: N`: every row and column that is not a PASS -- failing, not measured,
stale, partial, invalid or not built -- with its limit, its figure, where it was measured and
where the figure comes from. It exits non-zero only on a judging error (a malformed table, a
report it cannot read); `--unmet` prints the list alone, `--release` exits 1 while N > 0.

A column's status, from its sources (one report key per corner or run):
- FAIL        a counted figure is outside the limit (even if another source is unusable);
- NOT MEASURED a source's report or key is missing;
- STALE       a source's report has no design digest, or one that differs from the design in
              use: netlists, benches and the code that measures (vuoct8/report.py); or it was
              computed from a report that is not fresh now;
- PARTIAL     a source's run says it did not complete (a bench, corner or sample failed, did
              not oscillate or lacks a measurement: the source names it); a partial run's
              figure already past the limit is a FAIL;
- INVALID     a source's value is NaN, inf, None, a boolean, not a number, or a count that is
              not a non-negative whole number;
- OFF CONDITIONS the column's sources do not show that they ran where the row's `at` says
              (vuoct8/spec_sources.py: the full corner set for "every corner", a 40-sample
              run for "40 samples", the start-up at 0.9 V, ss, 125 C ...): a figure that would
              pass is not counted; one that fails still fails; the problems are in its source;
- NOT BUILT   the row's figure has no bench yet (`measure: not built`);
- PASS        every source counted and within the limit.
"""
import argparse
import json
import math
import sys
import textwrap
from pathlib import Path

import yaml

from . import REPO, report

TABLE = REPO / "spec/lo8_spec.yaml"
REPORTS = REPO / "reports"
NOT_BUILT = "not built"
# the float rounding of `scale` (a figure written in V and judged in mV): a value within 1e-12
# relative of the limit is at the limit. A step of 1e-6 relative past it fails (tests/test_spec.py).
REL_EPS = 1e-12

ROW_KEYS = {"id", "name", "unit", "scale", "kind", "customer", "ours", "limit", "conditions", "at",
            "brief", "measure", "measure_pex", "show", "by", "revised", "note"}
REQUIRED = {"id", "name", "unit", "limit", "conditions", "measure"}
KINDS = {"value", "count", "flag"}
LIMIT_KEYS = {"min", "max", "equals"}
UNMET = {"FAIL", "NOT MEASURED", "STALE", "PARTIAL", "INVALID", "OFF CONDITIONS", "NOT BUILT"}


class SpecError(ValueError):
    """A malformed table or an unreadable report: a judging error."""


def _check_row(r, where):
    if not isinstance(r, dict):
        raise SpecError(f"{where}: a row is a mapping")
    rid = r.get("id", "?")
    unknown = set(r) - ROW_KEYS
    if unknown:
        raise SpecError(f"{where}: row {rid}: unknown key(s) {sorted(unknown)}")
    missing = REQUIRED - set(r)
    if missing:
        raise SpecError(f"{where}: row {rid}: missing key(s) {sorted(missing)}")
    if "brief" not in r and "ours" not in r:
        raise SpecError(f"{where}: row {rid}: give `brief` (the brief's figure the limit equals) "
                        f"or `ours` (why a design check of ours; both where the brief gives a "
                        f"nominal and the tolerance is ours)")
    if "brief" in r and not ("customer" in r and "at" in r):
        raise SpecError(f"{where}: row {rid}: a row with a figure of the brief gives the brief's "
                        f"words (`customer`) and the figure's conditions (`at`)")
    lim = r["limit"]
    if not isinstance(lim, dict) or not lim or set(lim) - LIMIT_KEYS:
        raise SpecError(f"{where}: row {rid}: limit must be a mapping of min/max/equals, got {lim!r}")
    if "equals" in lim and len(lim) > 1:
        raise SpecError(f"{where}: row {rid}: `equals` stands alone")
    for k, v in lim.items():
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
            raise SpecError(f"{where}: row {rid}: limit {k} must be a finite number, got {v!r}")
    if "min" in lim and "max" in lim and lim["min"] > lim["max"]:
        raise SpecError(f"{where}: row {rid}: min above max")
    kind = r.get("kind", "value")
    if kind not in KINDS:
        raise SpecError(f"{where}: row {rid}: kind must be one of {sorted(KINDS)}")
    if kind == "flag" and lim != {"equals": 1}:
        raise SpecError(f"{where}: row {rid}: a flag's limit is equals: 1")
    if kind == "count" and any(float(v) != int(v) for v in lim.values()):
        raise SpecError(f"{where}: row {rid}: a count's limit is an integer")
    if "scale" in r and (isinstance(r["scale"], bool) or not isinstance(r["scale"], (int, float))):
        raise SpecError(f"{where}: row {rid}: scale must be a number")
    for col in ("measure", "measure_pex"):
        m = r.get(col)
        if m is None and col == "measure_pex":
            continue
        keys = [m] if isinstance(m, str) else m
        if not isinstance(keys, list) or not keys or not all(isinstance(k, str) and k for k in keys):
            raise SpecError(f"{where}: row {rid}: {col} must be a report key, a list of them, or '{NOT_BUILT}'")
        if NOT_BUILT in keys and keys != [NOT_BUILT]:
            raise SpecError(f"{where}: row {rid}: {col} is '{NOT_BUILT}' or keys, not both")
        for k in keys:
            if k != NOT_BUILT and "." not in k:
                raise SpecError(f"{where}: row {rid}: {col} key {k!r} is not <report>.<key>")


def load_table(path=TABLE):
    """The rows, checked against the schema above; a SpecError names the file and the row,
    or the YAML error's line and column."""
    path = Path(path)
    try:
        doc = yaml.safe_load(path.read_text())
    except yaml.YAMLError as e:
        mark = getattr(e, "problem_mark", None)
        at = f":{mark.line + 1}:{mark.column + 1}" if mark else ""
        raise SpecError(f"{path.name}{at}: YAML error: {getattr(e, 'problem', None) or e}") from None
    if not isinstance(doc, dict) or set(doc) != {"rows"} or not isinstance(doc["rows"], list):
        raise SpecError(f"{path.name}: the table is a mapping with one key, `rows`, a list")
    rows = doc["rows"]
    ids = set()
    for i, r in enumerate(rows):
        _check_row(r, f"{path.name} row {i + 1}")
        if r["id"] in ids:
            raise SpecError(f"{path.name}: row id {r['id']} twice")
        ids.add(r["id"])
        r["limit"] = {k: float(v) for k, v in r["limit"].items()}
        r["scale"] = float(r.get("scale", 1.0))
        r.setdefault("kind", "value")
    return rows


def row(row_id, path=TABLE):
    """One row of the table by its id (code that needs a limit reads it here, never a copy)."""
    for r in load_table(path):
        if r["id"] == row_id:
            return r
    raise KeyError(f"spec row {row_id} is not in {Path(path).name}")


def _read(stem, reports):
    f = report.read_path(Path(reports) / f"{stem}.json")
    if not f.is_file():
        return None
    try:
        d = json.loads(f.read_text())
    except (OSError, ValueError) as e:
        raise SpecError(f"{f.name}: cannot read the report: {e}") from None
    if not isinstance(d, dict):
        raise SpecError(f"{f.name}: a report is a JSON object, this is a {type(d).__name__}")
    return d


def lookup(measure, reports=None, root=REPO):
    """'tt.f' -> dict(value, cond, state, source): the report's key, its conditions, whether
    the figure counts ('ok', 'stale', 'partial', or 'missing' for no report or no
    key). The stamp that decides is the innermost `provenance` along the key's path (a section
    stamped by the step that computed it, vuoct8/report.py), else the report's own."""
    stem, _, key = measure.partition(".")
    reports = REPORTS if reports is None else reports
    d = _read(stem, reports)
    if d is None:
        return dict(value=None, cond=None, state="missing", source=f"missing: {stem}.json")
    v, prov = d, d.get("provenance")
    for part in key.split("."):
        if not isinstance(v, dict) or part not in v:
            return dict(value=None, cond=d.get("conditions"), state="missing",
                        source=f"missing: {key} in {stem}.json")
        v = v[part]
        if isinstance(v, dict) and "provenance" in v:
            prov = v["provenance"]
    state, source = report.check_stamp(stem, prov, root=root, reports=reports)
    return dict(value=v, cond=d.get("conditions"), state=state, source=source)


def _number(v, row=None):
    """A report value as a float, or None when it is not a number the row can count: NaN, None,
    text, a boolean (JSON true/false is no figure: a flag is written 1 or 0), a count that is
    not a non-negative whole number, and an inf that would pass. An inf past the limit means
    "never" (a ring that did not start, a loop that did not lock): +inf against a max, -inf
    against a min, counted as a FAIL."""
    if isinstance(v, bool) or not isinstance(v, (int, float)) or math.isnan(v):
        return None
    if math.isinf(v):
        lim = (row or {}).get("limit", {})
        return float(v) if (v > 0 and "max" in lim) or (v < 0 and "min" in lim) else None
    if (row or {}).get("kind") in ("count", "flag") and (v < 0 or float(v) != int(v)):
        return None
    return float(v)


def passes(row, value):
    lim = row["limit"]
    def tol(x):
        return REL_EPS * max(abs(x), 1e-300)
    ok = True
    if "min" in lim:
        ok &= value >= lim["min"] - tol(lim["min"])
    if "max" in lim:
        ok &= value <= lim["max"] + tol(lim["max"])
    if "equals" in lim:
        ok &= abs(value - lim["equals"]) <= tol(lim["equals"])
    return ok


def judge(row, value):
    """PASS / FAIL of one figure (already scaled); NOT MEASURED for None, INVALID for a value
    that is not a finite number."""
    if value is None:
        return "NOT MEASURED"
    v = _number(value, row)
    if v is None:
        return "INVALID"
    return "PASS" if passes(row, v) else "FAIL"


def fmt_limit(lim):
    if "equals" in lim:
        return "= yes" if lim["equals"] == 1 else f"= {lim['equals']:g}"
    if "min" in lim and "max" in lim:
        return f"{lim['min']:g} .. {lim['max']:g}"
    if "min" in lim:
        return f">= {lim['min']:g}"
    return f"<= {lim['max']:g}"


def _corner_text(cond, row):
    if isinstance(cond, dict) and "temp" in cond:
        temp = cond["temp"]       # a number, or a list as text for a whole run ("-40/27/125")
        temp = format(temp, "g") if isinstance(temp, (int, float)) else temp
        vdd = cond.get("vdd", "?")
        vdd = f"{vdd:g} V" if isinstance(vdd, (int, float)) else str(vdd)   # or text: "VIN 1.08-1.32 V"
        return f"{cond.get('corner', '?')} {temp} C {vdd}" + ("" if vdd.endswith("V") else " V")
    if isinstance(cond, dict):
        return str(cond.get("corner", ""))
    return row.get("conditions", "")


def _badness(row, v):
    lim = row["limit"]
    b = []
    if "min" in lim:
        b.append(lim["min"] - v)
    if "max" in lim:
        b.append(v - lim["max"])
    if "equals" in lim:
        b.append(abs(v - lim["equals"]))
    return max(b)


def _worst(row, pairs):
    """Among (value, corner) pairs the one furthest outside (or nearest to) the limit."""
    return max(pairs, key=lambda p: _badness(row, p[0]))


def measure_column(keys, r, reports, root=REPO):
    """Judge one column (`measure` or `measure_pex`): one key or a list (one per corner or run).
    Returns dict(status, value, corner, source, each, missing)."""
    keys = [keys] if isinstance(keys, str) else list(keys)
    if keys == [NOT_BUILT]:
        return dict(status="NOT BUILT", value=None, past_limit=False, corner=r.get("conditions", ""),
                    source="not built yet", each=[], missing=[])
    each, missing = [], []
    for k in keys:
        got = lookup(k, reports, root=root)
        if got["state"] == "missing":
            missing.append(k)
            each.append(dict(key=k, value=None, state="missing", source=got["source"]))
            continue
        v = _number(got["value"], r)
        state = got["state"] if v is not None or got["state"] != "ok" else "invalid"
        if v is not None and math.isfinite(v):
            v *= r["scale"]
        each.append(dict(key=k, value=v, raw=None if v is not None else repr(got["value"]),
                         state=state, corner=_corner_text(got["cond"], r), source=got["source"]))
    # counted: a fresh figure; a partial run's figure past the limit counts too (a worst over
    # items can only get worse with the items that failed), its figure within the limit never
    counted = [e for e in each if e["state"] == "ok"]
    failing = [e for e in each if e["value"] is not None and
               e["state"] in ("ok", "partial") and not passes(r, e["value"])]
    numeric = [e for e in each if e["value"] is not None]
    if failing:
        status = "FAIL"
        pick = max(failing, key=lambda e: _badness(r, e["value"]))
    else:
        states = {e["state"] for e in each}
        status = ("NOT MEASURED" if "missing" in states else "STALE" if "stale" in states else
                  "PARTIAL" if "partial" in states else "INVALID" if "invalid" in states else "PASS")
        # the figure shown: the worst of what was counted, else of what is there (marked)
        pool = counted if status == "PASS" else numeric
        pick = max(pool, key=lambda e: _badness(r, e["value"])) if pool else None
    value = pick["value"] if pick else None
    return dict(status=status, value=value, past_limit=value is not None and not passes(r, value),
                corner=pick["corner"] if pick else r.get("conditions", ""),
                source=source_text(each), each=each, missing=missing)


def source_text(each):
    """'this run: tt.json, corner_slow.json; committed, stale: no design digest: corners.json':
    the reports of a column grouped by where they come from."""
    groups = {}
    for e in each:
        if e["state"] == "missing":
            groups.setdefault(e["source"], [])
            continue
        groups.setdefault(e["source"], []).append(e["key"].partition(".")[0] + ".json")
    return "; ".join(f"{src}: {', '.join(dict.fromkeys(stems))}" if stems else src
                     for src, stems in groups.items())


def _source_problems(r, reports):
    """{column key: [problem]} of a row's sources against its conditions (spec_sources); a
    problem of the row's `at` itself stands in both columns."""
    from . import spec_sources
    got = spec_sources.check_columns(r, reports)
    return {c: got["row"] + got[c] for c in ("measure", "measure_pex")}


def _hold(col, problems):
    """A column judged, then held to its conditions: a PASS on sources that do not show the
    row's conditions is OFF CONDITIONS; any other status stays, with the problems in its source."""
    if col is None or not problems:
        return col
    col = dict(col, conditions_problems=problems)
    if col["status"] == "PASS":
        col["status"] = "OFF CONDITIONS"
    col["source"] = col["source"] + "; off its conditions: " + "; ".join(problems)
    return col


def evaluate(rows=None, reports=None, root=REPO, conditions=None):
    """Judge every row in both columns. A row without `measure_pex` has no extracted figure
    (the regulator alone, the layout checks, area): its extracted column is None ("n/a").
    `root`: the tree whose design the reports must describe (a scratch copy in the tests, a
    patched copy in tests/run_faults.py). `conditions`: hold each row's
    sources to its `at` (vuoct8/spec_sources.py); by default the table's own rows are held,
    and a list of rows passed in (the judge's unit tests) is not unless asked."""
    conditions = rows is None if conditions is None else conditions
    rows = rows if rows is not None else load_table()
    reports = REPORTS if reports is None else reports
    out = []
    for r in rows:
        r = dict(r)
        r.setdefault("scale", 1.0)
        r["scale"] = float(r["scale"])
        r.setdefault("kind", "value")
        sch = measure_column(r["measure"], r, reports, root)
        pex = measure_column(r["measure_pex"], r, reports, root) if r.get("measure_pex") else None
        if conditions:
            probs = _source_problems(r, reports)
            sch, pex = _hold(sch, probs["measure"]), _hold(pex, probs["measure_pex"])
        # `show`: values printed beside the row (inputs it used, a cross-check), never judged
        shown, shown_state = {}, {}
        for label, k in (r.get("show") or {}).items():
            k, scale = k if isinstance(k, list) else (k, 1.0)     # [key, scale] for other units
            got = lookup(k, reports, root=root)
            v = _number(got["value"])
            shown[label] = None if v is None else v * scale
            shown_state[label] = got["state"]
        out.append(dict(id=r["id"], name=r["name"], unit=r.get("unit", ""),
                        customer=r.get("customer"), ours=r.get("ours"),
                        limit=r["limit"], limit_text=fmt_limit(r["limit"]), kind=r["kind"],
                        value=sch["value"], corner=sch["corner"], source=sch["source"],
                        each=sch["each"], missing=sch["missing"], status=sch["status"],
                        past_limit=sch["past_limit"],
                        shown=shown, shown_state=shown_state, issue=r.get("by"), pex=pex))
    return out


def unmet(res):
    """One line per row and column that is not a PASS (a planted fault not caught is its own
    row, fault_<name>, reading faults.json's `caught`: tests/run_faults.py)."""
    rows = []
    for r in res:
        for col, c in (("schematic", r), ("extracted", r.get("pex"))):
            if c is None or c["status"] == "PASS":
                continue
            rows.append(dict(id=r["id"], column=col, status=c["status"], limit=r["limit_text"],
                             past_limit=c["past_limit"],
                             unit=r["unit"], value=c["value"], corner=c["corner"],
                             source=c["source"], issue=r.get("issue"), name=r["name"]))
    return rows


def _fmt(v):
    return "-" if v is None else f"{v:.4g}"


def _wrap(text, width, indent):
    return textwrap.fill(" ".join(str(text).split()), width=width, initial_indent=indent,
                         subsequent_indent=indent, break_long_words=False, break_on_hyphens=False)


def table_text(res, width=110):
    """Every row: id, limit, the two columns; then the customer's text (or ours), the corner and
    the source, each whole, wrapped."""
    lines = [f"{'row':18} {'limit':14} {'unit':7} {'schematic':>10} {'status':13} "
             f"{'extracted':>10} {'status':13}"]
    for r in res:
        p = r.get("pex")
        pv, ps = ("", "n/a") if p is None else (_fmt(p["value"]), p["status"])
        lines.append(f"{r['id']:18} {r['limit_text']:14} {r['unit']:7} {_fmt(r['value']):>10} "
                     f"{r['status']:13} {pv:>10} {ps:13}")
        cust = f"customer: {r['customer']}" if r.get("customer") else f"ours: {r['ours']}"
        lines.append(_wrap(cust, width, " " * 4))
        lines.append(_wrap(f"where: {r['corner']}; from: {r['source']}", width, " " * 4))
        if p is not None and p["value"] is not None:
            lines.append(_wrap(f"extracted where: {p['corner']}; from: {p['source']}", width, " " * 4))
        if r.get("shown"):
            state = r.get("shown_state") or {}
            lines.append(_wrap("beside it: " + ", ".join(
                f"{k} {_fmt(v)}" + ("" if state.get(k, "ok") == "ok" else f" ({state[k]})")
                for k, v in r["shown"].items()), width, " " * 4))
    return "\n".join(lines)


def unmet_text(res, width=110):
    u = unmet(res)
    lines = [f"unmet: {len(u)}"]
    for x in u:
        past = ", past the limit" if x["past_limit"] and x["status"] != "FAIL" else ""
        head = (f"- {x['id']} [{x['column']}] {x['status']}{past}: limit {x['limit']} {x['unit']}, "
                f"figure {_fmt(x['value'])}" + (f" (issue {x['issue']})" if x.get("issue") else ""))
        lines.append(_wrap(head, width, ""))
        lines.append(_wrap(f"where: {x['corner']}; from: {x['source']}", width, " " * 4))
    return "\n".join(lines)


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m vuoct8.spec", description=__doc__.split("\n")[0])
    ap.add_argument("--unmet", action="store_true", help="print the unmet list only")
    ap.add_argument("--release", action="store_true", help="exit 1 while the unmet list holds rows")
    a = ap.parse_args(argv)
    try:
        res = evaluate()
    except SpecError as e:
        print(f"spec: {e}", file=sys.stderr)
        return 2
    if not a.unmet:
        print(table_text(res))
        out = report.out_path(REPORTS / "spec.json")
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(json.dumps(res, indent=1) + "\n")
        pex = [r["pex"] for r in res if r.get("pex")]
        print(f"spec: {len(res)} rows; schematic {sum(r['status'] == 'PASS' for r in res)} pass, "
              f"{sum(r['status'] == 'FAIL' for r in res)} fail; extracted {len(pex)} rows, "
              f"{sum(p['status'] == 'PASS' for p in pex)} pass, {sum(p['status'] == 'FAIL' for p in pex)} fail")
    print(unmet_text(res))
    n = len(unmet(res))
    if a.release and n:
        print(f"spec: no release while the unmet list holds {n} rows", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
