"""`python -m vuoct8.layout.balance`: the wiring C on every tank node of the extracted ring and
its balance (issue 6: the four cores must be loaded equally, P and N alike).

Reads build/pex/lo8_ring_pex.spice (`make pex`), sums every extracted capacitor (to ground and
coupling) on each tank node -- drains OUT0..OUT7, gate-tank nodes C<k>P/N, pair gates
CORE<k>_GP/GN -- and on the other nodes of each core that carry its phase (sources, tail gates,
the link's far side IPR/INR, the bank nodes) -- and writes reports/pex_balance.json: per node C and its largest partners, per
kind the spread between the cores ((max - min) / mean) and for each core the P/N difference.
The figures are the extraction's; the oscillator's sizing takes the per-node C from here.
"""
import argparse
import json
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
PEX = ROOT / "build/pex/lo8_ring_pex.spice"
REPORT = ROOT / "reports/pex_balance.json"
N = 4


# the other nodes of a core that swing with its phase (P, N; or one node, N None)
INNER = {"source": ("SP", "SN"), "tail_gate": ("TP", "TN"), "link_in": ("IPR", "INR"),
         "bank0": ("BANK0_NA", "BANK0_NB"), "bank1": ("BANK1_NA", "BANK1_NB"),
         "bank0_bn": ("BANK0_BN", None), "bank1_bn": ("BANK1_BN", None)}


def kinds(n=N):
    """{kind: [(core, P node, N node or None)]}: drain (core k: OUT<k-1>, OUT<k+3>), gate tank,
    pair gate, and the inner nodes of INNER."""
    d = {"drain": [(k, f"OUT{k - 1}", f"OUT{k - 1 + n}") for k in range(1, n + 1)],
         "gate_tank": [(k, f"C{k}P", f"C{k}N") for k in range(1, n + 1)],
         "pair_gate": [(k, f"CORE{k}_GP", f"CORE{k}_GN") for k in range(1, n + 1)]}
    for kind, (p, q) in INNER.items():
        d[kind] = [(k, f"CORE{k}_{p}", f"CORE{k}_{q}" if q else None) for k in range(1, n + 1)]
    return d


def caps(text):
    """{node: {partner: C fF}} of the extracted capacitors (top-level C lines)."""
    part = defaultdict(lambda: defaultdict(float))
    for ln in text.splitlines():
        t = ln.split()
        if len(t) != 4 or not t[0].upper().startswith("C"):
            continue
        try:
            v = float(t[3]) * 1e15
        except ValueError:
            continue
        part[t[1]][t[2]] += v
        part[t[2]][t[1]] += v
    return part


def balance(text, n=N):
    part = caps(text)
    out = {"nodes": {}, "kinds": {}}
    for kind, rows in kinds(n).items():
        vals = []
        for k, p, q in rows:
            for node in (p, q) if q else (p,):
                c = sum(part[node].values())
                top = sorted(part[node].items(), key=lambda kv: -kv[1])[:5]
                out["nodes"][node] = dict(c_fF=round(c, 1), partners_fF={a: round(v, 1) for a, v in top})
                vals.append(c)
        mean = sum(vals) / len(vals) or 1.0
        pn = {f"core{k}": round(100 * (sum(part[p].values()) - sum(part[q].values())) / mean, 2)
              for k, p, q in rows if q}
        out["kinds"][kind] = dict(mean_fF=round(mean, 1), min_fF=round(min(vals), 1), max_fF=round(max(vals), 1),
                                  spread_pct=round(100 * (max(vals) - min(vals)) / mean, 2),
                                  pn_diff_pct=pn, worst_pn_pct=max((abs(v) for v in pn.values()), default=0.0))
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m vuoct8.layout.balance")
    ap.add_argument("--netlist", default=str(PEX))
    a = ap.parse_args(argv)
    p = Path(a.netlist)
    if not p.is_file():
        print(f"balance: {p} missing: run `make pex` first", file=sys.stderr)
        return 2
    d = balance(p.read_text())
    d["conditions"] = dict(corner="layout", what="Magic extraction (make pex), wiring C per tank node, "
                                                 "ground and coupling summed")
    REPORT.write_text(json.dumps(d, indent=1) + "\n")
    for kind, v in d["kinds"].items():
        print(f"balance: {kind:9s}: {v['min_fF']:.0f}..{v['max_fF']:.0f} fF (mean {v['mean_fF']:.0f}), "
              f"spread {v['spread_pct']:.1f} %, worst P/N {v['worst_pn_pct']:.1f} %")
    return 0


if __name__ == "__main__":
    sys.exit(main())
