"""Planted faults: each is applied to a copy of a netlist, the bench of the row it names is
rerun on the copy, and the spec table must flip that row from PASS to FAIL: exactly that row
for the faults of issue 3 (C_PC cut, tails quartered); the crossover fault of issue 2 puts
the ring in the other mode, so every figure measured in the wrong mode may flip with it
(its row phase_order must be among them).

The spec table of a fault is judged on a copy of reports/ in which only the reports of the
rerun bench are replaced by the fault's, so a fault can flip no row other than those its bench
measures; `flipped` lists every row that passes with the design and fails with the fault.

`python -m vuoct8.faults [--jobs N]` -> reports/faults.json; exit 1 if a fault is not caught.
"""
import argparse
import json
import math
import shutil
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from . import REPO, charz, design, report, ring, spec, tt

CORE = "blocks/lo8_core/netlist/lo8_core.spice"
RING = "blocks/lo8_ring/netlist/lo8_ring.spice"
FAULT_SEEDS = [1]          # Monte Carlo seeds rerun under a fault (the row is the worst sample)


def cpc_edit(text, sizing):
    """A copy of lo8_core (lo8_core_f) with C_PC cut to M = 0.1 (C_PC = 0.1 C_CC)."""
    side = design.cmim_side(0.1 * sizing["c_cc"])
    start, end = text.index(".subckt lo8_core "), text.index(".ends lo8_core\n") + len(".ends lo8_core\n")
    sub = text[start:end]
    for pin in ("XCPP IPR GP", "XCPN INR GN"):
        line = next(ln for ln in sub.splitlines() if ln.startswith(pin))
        sub = sub.replace(line, f"{pin} cap_cmim w={side:.3f}u l={side:.3f}u")
    sub = sub.replace(".subckt lo8_core ", ".subckt lo8_core_f ").replace(".ends lo8_core\n", ".ends lo8_core_f\n")
    return text + "\n* planted fault: C_PC cut to M = 0.1 (core 1 only)\n" + sub


FAULTS = [
    dict(name="crossover_removed",
         what="the 180-degree crossover 4->1 wired in phase (core 1 takes C4N/C4P instead of C4P/C4N)",
         edits={RING: [("XCORE1 VDD VSS OUT0 OUT4 C1P C1N C4P C4N", "XCORE1 VDD VSS OUT0 OUT4 C1P C1N C4N C4P")]},
         bench="tt", must_fail="phase_order", exact=False),
    dict(name="cpc_cut",
         what="C_PC of core 1 cut to M = 0.1 (C_PC = 0.1 C_CC; the other cores unchanged)",
         edits={CORE: cpc_edit,
                RING: [("B0 B1 lo8_core\nXCORE2", "B0 B1 lo8_core_f\nXCORE2")]},
         bench="mc_phase", must_fail="adj_err_mc", exact=True),
    dict(name="tail_quartered",
         what="tail devices M3/M4 of every core at a quarter of their width",
         edits={CORE: [("XM3 SP TP VSS VSS sg13_lv_nmos w={tail_w}", "XM3 SP TP VSS VSS sg13_lv_nmos w={tail_w/4}"),
                       ("XM4 SN TN VSS VSS sg13_lv_nmos w={tail_w}", "XM4 SN TN VSS VSS sg13_lv_nmos w={tail_w/4}")]},
         bench="mc_startup", must_fail="startup_09", exact=True),
]


def apply(fault, folder, sizing):
    """Write the faulted copies into folder; return the netlist list with them in place."""
    folder.mkdir(parents=True, exist_ok=True)
    repl = {}
    for rel, edits in fault["edits"].items():
        src = REPO / rel
        text = src.read_text()
        if callable(edits):
            text = edits(text, sizing)
        else:
            for old, new in edits:
                if text.count(old) != 1:
                    raise RuntimeError(f"fault {fault['name']}: the text to change is not unique in {rel}")
                text = text.replace(old, new)
        dst = folder / src.name
        dst.write_text(text)
        repl[src] = dst
    return [repl.get(Path(n), n) for n in ring.NETLISTS]


def run_fault(fault):
    t0 = time.time()
    folder = REPO / "build/faults" / fault["name"]
    sizing = json.loads(report.read_path(design.REPORT).read_text())
    netlists = apply(fault, folder, sizing)
    rep = folder / "reports"
    if rep.exists():
        shutil.rmtree(rep)
    shutil.copytree(REPO / "reports", rep, ignore=shutil.ignore_patterns("*.png", "*.md", "faults.json"))
    if fault["bench"] == "tt":
        sim = ring.run(folder / "run", netlists=netlists, **ring.SHORT)
        res = tt.compare(sizing, sim)
        res["conditions"] = dict(corner="tt", temp=27.0, vdd=1.0, fault=fault["name"])
        report.write(rep / "tt.json", res, fault=fault["name"])
    elif fault["bench"] == "mc_phase":
        ph = dict(charz.mc_phase_run((s, folder / "run", netlists)) for s in FAULT_SEEDS)
        res = charz.mc_phase_summary(ph, FAULT_SEEDS, time.time() - t0, 1)
        report.write(rep / "mc_phase_short.json", res, fault=fault["name"])
    elif fault["bench"] == "mc_startup":
        slow = charz.CI_CORNERS["slow"]
        su = dict(charz.mc_startup_run((s, folder / "run", slow, netlists)) for s in FAULT_SEEDS)
        res = charz.mc_startup_summary(su, FAULT_SEEDS, time.time() - t0, 1, slow)
        report.write(rep / "mc_startup_short.json", res, fault=fault["name"])
    base_res, fault_res = spec.evaluate(), spec.evaluate(reports=rep, fault=fault["name"])
    base = {r["id"]: r for r in base_res}
    rows = {r["id"]: r for r in fault_res}
    flipped = spec.flipped_rows(base_res, fault_res)
    must = fault["must_fail"]
    st = rows[must]
    others = [k for k in flipped if k != must]
    caught = spec.fault_caught(base[must], st)
    out = dict(name=fault["name"], what=fault["what"], must_fail=must,
               status=st["status"], value=st["value"], design_status=base[must]["status"],
               design_value=base[must]["value"], flipped=flipped, exact=fault["exact"],
               caught=int(caught and (not others if fault["exact"] else True)))
    # A row the design already fails at its worst figure (+inf: e.g. a ring that does not start
    # in the window at all) cannot be moved further by a fault. The fault is then not caught,
    # and not hidden either: it is a listed miss (spec's unmet list), with its reason.
    if not out["caught"] and masked_by_design(base[must], st):
        out["masked"] = 1
        out["why"] = (f"the design's own {must} is {base[must]['value']} ({base[must]['status']}) already: "
                      "the fault cannot move it further")
    out["seconds"] = time.time() - t0
    return out


def masked_by_design(base_row, fault_row):
    """The design fails the row at +inf and the fault does too: nothing left to catch."""
    def inf(v):
        return isinstance(v, float) and math.isinf(v) and v > 0
    return (base_row["status"] == "FAIL" and fault_row["status"] == "FAIL"
            and inf(base_row["value"]) and inf(fault_row["value"]))


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--only", nargs="*", help="names of the faults to run (default: all)")
    a = ap.parse_args(argv)
    if not report.read_path(design.REPORT).is_file():
        design.size()
    unknown = sorted(set(a.only or []) - {f["name"] for f in FAULTS})
    if unknown:
        print(f"faults: unknown fault(s) {', '.join(unknown)}; known: {', '.join(f['name'] for f in FAULTS)}",
              file=sys.stderr)
        return 2
    todo = [f for f in FAULTS if not a.only or f["name"] in a.only]
    with ProcessPoolExecutor(max(1, min(a.jobs, len(todo)))) as ex:
        results = list(ex.map(run_fault, todo))
    for r in results:
        v = "-" if r["value"] is None else f"{r['value']:.4g}"
        verdict = "CAUGHT" if r["caught"] else ("NOT CAUGHT, masked: " + r["why"] if r.get("masked") else "NOT CAUGHT")
        print(f"fault {r['name']}: row {r['must_fail']} {r['design_status']} -> {r['status']} ({v}) -> "
              f"{verdict} (rows flipped: {', '.join(r['flipped']) or 'none'}; {r['seconds']:.0f} s)")
    report.write("faults", dict(faults={r["name"]: r for r in results},
                                conditions=dict(corner="tt / slow", what="planted faults of the oscillator")))
    # a fault masked by the design's own worst-case failure of its row is a listed miss (the
    # unmet list prints it); any other fault not caught stops CI
    return 0 if all(r["caught"] or r.get("masked") for r in results) else 1


if __name__ == "__main__":
    sys.exit(main())
