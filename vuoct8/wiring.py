"""The layout's wiring capacitance as a design input (`make wiring`).

The extracted ring (make pex, vuoct8/pex.py) carries about 0.5 pF of wiring on each drain and
about as much on each gate-tank node: a tank sized without it runs about 9 % low. The layout's
figures come from `reports/pex_balance.json` (make pex-balance: every extracted capacitor on a
node, to ground and coupling summed, per node and per kind of node) and go into

    blocks/lo8_core/spec/lo8_core_wiring.json    (generated, committed: a design input, like
                                                 blocks/lo8_ring/layout/tank_trim.json)

with, per kind of node (drain, gate-tank node, pair gate, source, tail gate, the far side of
R_PC, the bank nodes), the MEAN C of the nodes of that kind (the stub trim, make layout-trim,
brings them towards the largest; the mean is what the tanks carry on average, whatever spread
the trim leaves). Two users:

* vuoct8/design.py (make size) adds the drain, gate-tank and pair-gate wiring to the tank
  parasitics, so the tank's kit devices (fixed cap_cmim C1, C2) shrink by the wiring C;
* the SCHEMATIC benches (ring transient, the core's tank and start-up AC benches) add the same
  figures as bench-side capacitors to ground on those nodes (`bench_caps`): a parasitic
  estimate of the bench, never an element of a block netlist. The extracted benches get none
  (their netlist holds the real wiring).

The estimate is the layout's C to ground AND to other nets, all put to ground: couplings to
VTUNE/VSS/VDD (most of it) are to AC grounds; the couplings between phases are not modelled
by the schematic (they are in the extracted column only).
"""
import argparse
import json
import sys
from pathlib import Path

from . import REPO, report

WIRING = REPO / "blocks/lo8_core/spec/lo8_core_wiring.json"
BALANCE = REPO / "reports/pex_balance.json"
N = 4

# kind -> (P node, N node) names inside one lo8_core instance (None: one node per core)
CORE_NODES = {"drain": ("DP", "DN"), "gate_tank": ("CP", "CN"), "pair_gate": ("GP", "GN"),
              "source": ("SP", "SN"), "tail_gate": ("TP", "TN"), "link_in": ("IPR", "INR"),
              "bank0": ("XBANK0.NA", "XBANK0.NB"), "bank1": ("XBANK1.NA", "XBANK1.NB"),
              "bank0_bn": ("XBANK0.BN", None), "bank1_bn": ("XBANK1.BN", None)}


def from_balance(bal):
    """{kind: fF} from a pex_balance report: the mean C of the nodes of each kind."""
    return {k: float(v["mean_fF"]) for k, v in bal["kinds"].items() if k in CORE_NODES}


def load(path=WIRING):
    """{kind: C in F} of the committed estimate ({} when there is none)."""
    p = Path(path)
    if not p.is_file():
        return {}
    return {k: v * 1e-15 for k, v in json.loads(p.read_text())["c_fF"].items()}


def ring_nodes(n=N, inst="xlo"):
    """{kind: [bench node of the ring bench]}: the ring's instance is `inst` (XLO in the ring
    benches, xpll.xlo in the PLL's); the drains are its pins, bench nodes OUT0..OUT7, the
    gate-tank nodes the ring's C<k>P/N."""
    d = {}
    for kind, (p, q) in CORE_NODES.items():
        nodes = []
        for k in range(1, n + 1):
            if kind == "drain":
                nodes += [f"OUT{k - 1}", f"OUT{k - 1 + n}"]
            elif kind == "gate_tank":
                nodes += [f"{inst}.c{k}p", f"{inst}.c{k}n"]
            else:
                nodes += [f"{inst}.xcore{k}.{x.lower()}" for x in (p, q) if x]
        d[kind] = nodes
    return d


def core_nodes(inst, pins):
    """{kind: [bench node]} of one core instance `inst` whose DP DN CP CN pins are the bench
    nodes `pins` (a dict)."""
    d = {}
    for kind, (p, q) in CORE_NODES.items():
        d[kind] = [pins[x] if x in pins else f"{inst}.{x.lower()}" for x in (p, q) if x]
    return d


def bench_caps(nodes, wiring=None, tag="CW"):
    """SPICE lines: one capacitor to ground per node, C = the kind's wiring estimate."""
    wiring = load() if wiring is None else wiring
    lines = ["* bench-side wiring estimate of the layout (blocks/lo8_core/spec/lo8_core_wiring.json,"
             " vuoct8/wiring.py): C to ground per node"]
    i = 0
    for kind, ns in nodes.items():
        c = wiring.get(kind)
        if not c:
            continue
        for node in ns:
            i += 1
            lines.append(f"{tag}{i} {node} 0 {c * 1e15:.2f}f")
    return "\n".join(lines) if i else "* no wiring estimate"


def write(bal_path=BALANCE, path=WIRING):
    bal = json.loads(report.read_path(Path(bal_path)).read_text())
    out = dict(c_fF={k: round(v, 1) for k, v in from_balance(bal).items()},
               source="reports/pex_balance.json (make pex + make pex-balance): per kind the mean "
                      "extracted C of its nodes (ground and coupling summed)",
               spread_pct={k: v["spread_pct"] for k, v in bal["kinds"].items() if k in CORE_NODES})
    Path(path).write_text(json.dumps(out, indent=1) + "\n")
    return out


def check(bal_path=BALANCE, path=WIRING, tol=None):
    """Differences (kind, committed fF, layout fF) beyond tol between the committed estimate and
    the last extraction's report: the sizing is stale against the layout."""
    if tol is None:       # the limit of the spec row wiring_estimate (%), read from the table
        from . import spec
        tol = spec.row("wiring_estimate")["limit"]["max"] / 100.0
    est = {k: v * 1e15 for k, v in load(path).items()}
    lay = from_balance(json.loads(report.read_path(Path(bal_path)).read_text()))
    # a kind the estimate lacks is a difference (never an estimate of 0 fF)
    return [(k, est.get(k), v) for k, v in lay.items()
            if k not in est or (abs(est[k] - v) > tol * max(v, 1.0) and abs(est[k] - v) > 3.0)]


def deviations(bal_path=BALANCE, path=WIRING):
    """Per node kind, the committed estimate against the last extraction, in % of the extraction."""
    est = {k: v * 1e15 for k, v in load(path).items()}
    lay = from_balance(json.loads(report.read_path(Path(bal_path)).read_text()))
    return {k: dict(estimate_fF=round(est[k], 2) if k in est else None, layout_fF=round(v, 2),
                    dev_pct=100.0 * (est[k] - v) / max(v, 1.0) if k in est else None)
            for k, v in lay.items()}


def write_report(bal_path=BALANCE, path=WIRING):
    """reports/wiring_check.json: the row wiring_estimate reads the worst |deviation| (the row
    is stricter than `check`, which lets a node within 3 fF pass)."""
    from .worst import worst
    dev = deviations(bal_path, path)
    w = worst({k: None if d["dev_pct"] is None else abs(d["dev_pct"]) for k, d in dev.items()}, max)
    failed = [f"wiring kind {k}: the sizing's estimate has no such kind" for k in w.invalid]
    rep = dict(kinds=dev, worst_abs_dev_pct=w.value, failed_items=failed,
               stale_kinds=[k for k, _, _ in check(bal_path, path)],
               conditions=dict(corner="layout", what="sizing estimate against reports/pex_balance.json"))
    report.write("wiring_check", rep, inputs=[bal_path], failed=failed)
    return rep


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m vuoct8.wiring")
    ap.add_argument("cmd", choices=["write", "check", "report"],
                    help="report: write reports/wiring_check.json for the spec row (exit 0)")
    a = ap.parse_args(argv)
    if a.cmd == "report":
        rep = write_report()
        print(f"wiring: worst deviation of the sizing's estimate from the extraction "
              f"{rep['worst_abs_dev_pct']:.1f} % -> reports/wiring_check.json")
        return 0
    if a.cmd == "write":
        out = write()
        print("wiring: " + ", ".join(f"{k} {v:.0f} fF" for k, v in out["c_fF"].items())
              + f" -> {WIRING.relative_to(REPO)}")
        return 0
    bad = check()
    for k, e, v in bad:
        print(f"wiring: {k}: sizing estimate {e:.0f} fF, layout {v:.0f} fF")
    print("wiring: estimate " + ("STALE against reports/pex_balance.json: make wiring size" if bad
                                 else "matches reports/pex_balance.json (5 %)"))
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
