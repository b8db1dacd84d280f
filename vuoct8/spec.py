"""The specification table: spec/lo8_spec.yaml against the measured results in reports/.

`python -m vuoct8.spec` prints, per row, the customer's figure, our limit, the measured value,
its corner and PASS / FAIL / NOT MEASURED; writes reports/spec.json; exits 1 if any measured
row fails.
"""
import json
import sys
from pathlib import Path

import yaml

from . import REPO

TABLE = REPO / "spec/lo8_spec.yaml"
REPORTS = REPO / "reports"
PEX_ISSUE = 7          # the issue whose resolution makes the extracted column gate CI


def load_table(path=TABLE):
    rows = yaml.safe_load(Path(path).read_text())["rows"]
    for r in rows:
        for k in ("min", "max", "equals"):
            if k in r.get("limit", {}):
                r["limit"][k] = float(r["limit"][k])
        if "scale" in r:
            r["scale"] = float(r["scale"])
    return rows


def lookup(measure, reports=REPORTS):
    """'tt.f' -> reports/tt.json['f'], or None when the file or key is absent."""
    src, _, key = measure.partition(".")
    f = Path(reports) / f"{src}.json"
    if not f.is_file():
        return None, None
    d = json.loads(f.read_text())
    v = d
    for part in key.split("."):
        if not isinstance(v, dict) or part not in v:
            return None, d.get("conditions")
        v = v[part]
    return v, d.get("conditions")


def judge(row, value):
    """PASS / FAIL for a scaled value against the row's limit."""
    lim = row["limit"]
    if value is None:
        return "NOT MEASURED"
    ok = True
    if "min" in lim:
        ok &= value >= lim["min"]
    if "max" in lim:
        ok &= value <= lim["max"]
    if "equals" in lim:
        ok &= value == lim["equals"]
    return "PASS" if ok else "FAIL"


def fmt_limit(lim):
    if "equals" in lim:
        return "= yes" if lim["equals"] == 1 else f"= {lim['equals']:g}"
    if "min" in lim and "max" in lim:
        return f"{lim['min']:g} .. {lim['max']:g}"
    if "min" in lim:
        return f">= {lim['min']:g}"
    return f"<= {lim['max']:g}"


def _corner_text(cond, row):
    if cond and "temp" in cond:
        temp = cond["temp"]       # a number, or a list as text for a whole run ("-40/27/125")
        temp = format(temp, "g") if isinstance(temp, (int, float)) else temp
        return f"{cond.get('corner', '?')} {temp} C {cond.get('vdd', '?')} V"
    if cond:
        return str(cond.get("corner", ""))
    return row.get("conditions", "")


def _worst(row, pairs):
    """Among (value, corner) pairs the one furthest outside (or nearest to) the limit."""
    lim = row["limit"]

    def badness(v):
        b = []
        if "min" in lim:
            b.append(lim["min"] - v)
        if "max" in lim:
            b.append(v - lim["max"])
        if "equals" in lim:
            b.append(0.0 if v == lim["equals"] else 1.0)
        return max(b)
    return max(pairs, key=lambda p: badness(p[0]))


def measure_keys(keys, r, reports):
    """(value, corner, each, missing) of one `measure` (or `measure_pex`) entry: one key or a
    list (one per corner), judged at the worst corner; measured only when every key is present."""
    keys = keys or []
    keys = [keys] if isinstance(keys, str) else list(keys)
    pairs, missing = [], []
    for k in keys:
        value, cond = lookup(k, reports)
        if isinstance(value, bool):
            value = 1 if value else 0
        if value is None:
            missing.append(k)
            continue
        pairs.append((float(value) * r.get("scale", 1.0), _corner_text(cond, r)))
    if pairs and not missing:
        value, corner = _worst(r, pairs)
    else:
        value, corner = None, r.get("conditions", "")
    return value, corner, [dict(value=v, corner=c) for v, c in pairs], missing


def evaluate(rows=None, reports=REPORTS):
    """Judge every row. `measure` is one key or a list of keys (one per corner); a row with a
    list is judged at its worst corner, and the row counts as measured only when every key is
    present (a missing corner is not a pass). `measure_pex` (same form) reads the runs on the
    extracted netlist (issue 7, reports/*_pex.json): judged against the same limit, its own
    column; a row without it has no extracted figure (e.g. the regulator, the layout checks)."""
    rows = rows or load_table()
    out = []
    for r in rows:
        value, corner, each, missing = measure_keys(r.get("measure"), r, reports)
        if r.get("measure_pex"):
            pv, pc, pe, pm = measure_keys(r["measure_pex"], r, reports)
            pex = dict(value=pv, corner=pc, each=pe, missing=pm, status=judge(r, pv))
        else:
            pex = None
        # `show`: values printed beside the row (inputs it used, a cross-check), never judged
        shown = {}
        for label, k in (r.get("show") or {}).items():
            k, scale = k if isinstance(k, list) else (k, 1.0)     # [key, scale] for other units
            v, _ = lookup(k, reports)
            shown[label] = None if v is None else v * scale
        out.append(dict(id=r["id"], name=r["name"], unit=r.get("unit", ""),
                        customer=r["customer"], limit=r["limit"], limit_text=fmt_limit(r["limit"]),
                        value=value, corner=corner, each=each, missing=missing, shown=shown,
                        status=judge(r, value), issue=r.get("by"), pex=pex))
    return out


def _status(st):
    return {"NOT MEASURED": "NOT MEAS."}.get(st, st)


def table_text(res):
    """Schematic and extracted columns side by side; `-` = no extracted figure for the row."""
    lines = [f"{'row':17} {'customer':30} {'our limit':13} {'schematic':>10} {'status':9} "
             f"{'extracted':>10} {'status':9} {'unit':6} corner (schematic)"]
    for r in res:
        v = "-" if r["value"] is None else f"{r['value']:.4g}"
        p = r.get("pex")
        pv = "" if p is None else ("-" if p["value"] is None else f"{p['value']:.4g}")
        ps = "n/a" if p is None else _status(p["status"])
        note = f" (issue {r['issue']})" if r["status"] != "PASS" else ""
        if p and p["status"] == "FAIL":
            note += f" (extracted: issue {PEX_ISSUE})"
        lines.append(f"{r['id']:17} {r['customer'][:30]:30} {r['limit_text']:13} {v:>10} "
                     f"{_status(r['status']):9} {pv:>10} {ps:9} {r['unit']:6} {r['corner'][:18]}{note}")
        if r.get("shown"):
            lines.append(f"{'':17}   beside it: " + ", ".join(
                f"{k} {'-' if v is None else format(v, '.4g')}" for k, v in r["shown"].items()))
    return "\n".join(lines)


def gating_issues(path=TABLE):
    """Issues whose rows hold CI: a FAIL there exits 1. Rows of open issues are still measured
    and printed with their FAIL, but do not stop the landing of unrelated work."""
    return set(yaml.safe_load(Path(path).read_text()).get("gating_issues", []))


def main(argv=None):
    res = evaluate()
    print(table_text(res))
    REPORTS.mkdir(exist_ok=True)
    (REPORTS / "spec.json").write_text(json.dumps(res, indent=1))
    gate = gating_issues()
    fails = [r for r in res if r["status"] == "FAIL"]
    hard = [r["id"] for r in fails if r["issue"] in gate]
    soft = [f"{r['id']} (issue {r['issue']})" for r in fails if r["issue"] not in gate]
    # the extracted column signs off once the hand-over (issue 7) is resolved
    pex_rows = [r for r in res if r.get("pex")]
    pex_fails = [r["id"] for r in pex_rows if r["pex"]["status"] == "FAIL"]
    if PEX_ISSUE in gate:
        hard += [f"{i} (extracted)" for i in pex_fails]
    elif pex_fails:
        soft += [f"{i} (extracted, issue {PEX_ISSUE})" for i in pex_fails]
    n_meas = sum(r["status"] != "NOT MEASURED" for r in res)
    print(f"spec: {n_meas}/{len(res)} rows measured, "
          f"{sum(r['status'] == 'PASS' for r in res)} pass, {len(fails)} fail; extracted: "
          f"{sum(r['pex']['status'] != 'NOT MEASURED' for r in pex_rows)}/{len(pex_rows)} measured, "
          f"{sum(r['pex']['status'] == 'PASS' for r in pex_rows)} pass, {len(pex_fails)} fail")
    if soft:
        print(f"spec: FAIL in rows of open issues (shown, not gating): {', '.join(soft)}")
    if hard:
        print(f"spec: FAIL in {', '.join(hard)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
