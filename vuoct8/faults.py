"""Planted faults: each is applied to a copy of a netlist, the bench rerun, and the spec table
must flip the row the fault names from PASS to FAIL.

`python -m vuoct8.faults [--jobs N]` -> reports/faults.json; exit 1 if a fault is not caught.
"""
import argparse
import json
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from . import REPO, design, ring, spec, tt

FAULTS = [
    dict(name="crossover_removed",
         what="the 180-degree crossover 4->1 wired in phase (core 1 takes C4N/C4P instead of C4P/C4N)",
         file="blocks/lo8_ring/netlist/lo8_ring.spice",
         old="XCORE1 VDD VSS OUT0 OUT4 C1P C1N C4P C4N",
         new="XCORE1 VDD VSS OUT0 OUT4 C1P C1N C4N C4P",
         must_fail="phase_order"),
]


def apply(fault, folder):
    folder.mkdir(parents=True, exist_ok=True)
    src = REPO / fault["file"]
    text = src.read_text()
    if text.count(fault["old"]) != 1:
        raise RuntimeError(f"fault {fault['name']}: the line to change is not unique in {fault['file']}")
    dst = folder / src.name
    dst.write_text(text.replace(fault["old"], fault["new"]))
    return [dst if Path(n) == src else n for n in ring.NETLISTS]


def run_fault(fault):
    folder = REPO / "build/faults" / fault["name"]
    netlists = apply(fault, folder)
    sizing = json.loads(design.REPORT.read_text())
    sim = ring.run(folder / "run", threads=1, netlists=netlists, **ring.SHORT)
    res = tt.compare(sizing, sim)
    res["conditions"] = dict(corner="tt", temp=27.0, vdd=1.0)
    rep = folder / "reports"
    rep.mkdir(exist_ok=True)
    (rep / "tt.json").write_text(json.dumps(res, indent=1))
    rows = {r["id"]: r["status"] for r in spec.evaluate(reports=rep)}
    return dict(name=fault["name"], what=fault["what"], must_fail=fault["must_fail"],
                status=rows[fault["must_fail"]], failed_rows=[k for k, v in rows.items() if v == "FAIL"],
                caught=rows[fault["must_fail"]] == "FAIL")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--jobs", type=int, default=2)
    a = ap.parse_args(argv)
    if not design.REPORT.is_file():
        design.size()
    with ProcessPoolExecutor(max(1, min(a.jobs, len(FAULTS)))) as ex:
        results = list(ex.map(run_fault, FAULTS))
    for r in results:
        print(f"fault {r['name']}: row {r['must_fail']} {r['status']} -> "
              f"{'CAUGHT' if r['caught'] else 'NOT CAUGHT'} (failing rows: {', '.join(r['failed_rows']) or 'none'})")
    (REPO / "reports").mkdir(exist_ok=True)
    (REPO / "reports/faults.json").write_text(json.dumps(results, indent=1))
    return 0 if all(r["caught"] for r in results) else 1


if __name__ == "__main__":
    sys.exit(main())
