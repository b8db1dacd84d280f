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


def evaluate(rows=None, reports=REPORTS):
    rows = rows or load_table()
    out = []
    for r in rows:
        value, cond = (None, None)
        if r.get("measure"):
            value, cond = lookup(r["measure"], reports)
        if isinstance(value, bool):
            value = 1 if value else 0
        if value is not None:
            value = float(value) * r.get("scale", 1.0)
        if cond and "temp" in cond:
            corner = f"{cond.get('corner', '?')} {cond['temp']:g} C {cond.get('vdd', '?')} V"
        elif cond:
            corner = str(cond.get("corner", ""))
        else:
            corner = r.get("conditions", "")
        out.append(dict(id=r["id"], name=r["name"], unit=r.get("unit", ""),
                        customer=r["customer"], limit=r["limit"], limit_text=fmt_limit(r["limit"]),
                        value=value, corner=corner, status=judge(r, value), issue=r.get("by")))
    return out


def table_text(res):
    lines = [f"{'row':16} {'customer':34} {'our limit':14} {'measured':>12} {'unit':7} "
             f"{'corner':18} status"]
    for r in res:
        v = "-" if r["value"] is None else f"{r['value']:.4g}"
        lines.append(f"{r['id']:16} {r['customer'][:34]:34} {r['limit_text']:14} {v:>12} "
                     f"{r['unit']:7} {r['corner'][:18]:18} {r['status']}"
                     + (f" (issue {r['issue']})" if r["status"] == "NOT MEASURED" else ""))
    return "\n".join(lines)


def main(argv=None):
    res = evaluate()
    print(table_text(res))
    REPORTS.mkdir(exist_ok=True)
    (REPORTS / "spec.json").write_text(json.dumps(res, indent=1))
    fails = [r["id"] for r in res if r["status"] == "FAIL"]
    if fails:
        print(f"spec: FAIL in {', '.join(fails)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
