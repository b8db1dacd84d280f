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
import sys
from collections import defaultdict
from pathlib import Path

from .. import failed as failed_report
from ..worst import MISSING, worst as worst_of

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


# the tank nodes' phase (deg, P side of core 1 = 0; core k's P side at 45 (k - 1), its N side
# 180 deg on; the ring's OUT<j> at 45 j) and amplitude (V, extracted TT: reports/tt_pex.json) for
# the effective load: a capacitor C from node a to node b draws jwC (Va - Vb), so it loads a by
# C (1 - Ab/Aa cos(phase b - phase a)); to a node of no known phase (supplies, VTUNE, bias,
# sources, the bank's inner nodes) it loads by C. Same-side couplings in one core (the drain to
# its own gate-tank node, in phase) load little; P to N couplings load twice.
AMP = {"drain": 0.54, "gate_tank": 0.71, "pair_gate": 0.575, "tail_gate": 0.15, "link_in": 0.6,
       "bank": 0.54}


def phase(node, n=N):
    """(phase deg, amplitude V) of a tank node of the ring, or None."""
    import re
    if m := re.fullmatch(r"OUT(\d+)", node):
        return 360.0 * int(m[1]) / (2 * n), AMP["drain"]
    if m := re.fullmatch(r"C(\d+)([PN])", node):
        k, side = int(m[1]), m[2]
        return 360.0 * (k - 1) / (2 * n) + (180 if side == "N" else 0), AMP["gate_tank"]
    if m := re.fullmatch(r"CORE(\d+)_(.+)", node):
        k, rest = int(m[1]), m[2]
        p = 360.0 * (k - 1) / (2 * n)
        # GP/TP are driven from CN (C_CC, C_F): the N side's phase; IPR/INR: the previous core's
        # gate-tank node through R_PC; bank NA/NB hang on DP/DN through their caps
        table = {"GP": (180, "pair_gate"), "GN": (0, "pair_gate"), "TP": (180, "tail_gate"),
                 "TN": (0, "tail_gate"), "IPR": (-360.0 / (2 * n), "link_in"),
                 "INR": (180 - 360.0 / (2 * n), "link_in")}
        if rest in table:
            d, kind = table[rest]
            return p + d, AMP[kind]
        if re.fullmatch(r"BANK\d_NA", rest):
            return p, AMP["bank"]
        if re.fullmatch(r"BANK\d_NB", rest):
            return p + 180, AMP["bank"]
    return None


def c_eff(node, partners, n=N):
    """The effective load (fF) of a node: each partner's C weighted by 1 - Ab/Aa cos(dphase)."""
    import math
    me = phase(node, n)
    tot = 0.0
    for other, c in partners.items():
        ph = phase(other, n)
        if me is None or ph is None:
            tot += c
        else:
            tot += c * (1 - ph[1] / me[1] * math.cos(math.radians(ph[0] - me[0])))
    return tot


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
    """A tank node absent from the extraction, or whose C is no number (a NaN in the netlist),
    is a failed item (`failed_items`), never 0 fF; the figures are those of the other nodes."""
    part = caps(text)
    out = {"nodes": {}, "kinds": {}}
    failed = []
    for kind, rows in kinds(n).items():
        vals, effs = {}, {}
        for k, p, q in rows:
            for node in (p, q) if q else (p,):
                if node not in part:
                    vals[node] = effs[node] = MISSING
                    out["nodes"][node] = dict(c_fF=None, c_eff_fF=None, partners_fF={})
                    continue
                c = sum(part[node].values())
                e = c_eff(node, part[node], n)
                top = sorted(part[node].items(), key=lambda kv: -kv[1])[:5]
                out["nodes"][node] = dict(c_fF=round(c, 1), c_eff_fF=round(e, 1),
                                          partners_fF={a: round(v, 1) for a, v in top})
                vals[node] = c
                effs[node] = e
        lo, hi = worst_of(vals, min), worst_of(vals, max)
        lo_e, hi_e = worst_of(effs, min), worst_of(effs, max)
        failed += [t for t in hi.failed(f"pex_balance {kind}") if t not in failed]
        good = [vals[x] for x in vals if x not in hi.invalid]
        good_e = [effs[x] for x in effs if x not in hi_e.invalid]
        mean = (sum(good) / len(good) if good else 0.0) or 1.0
        mean_e = (sum(good_e) / len(good_e) if good_e else 0.0) or 1.0
        pn = {f"core{k}": round(100 * (vals[p] - vals[q]) / mean, 2)
              for k, p, q in rows if q and p not in hi.invalid and q not in hi.invalid}
        # a kind of single nodes (no P/N pair) has no P/N difference: 0
        wpn = worst_of({c: abs(v) for c, v in pn.items()}, max).value

        def r(x, nd):
            return None if x is None else round(x, nd)
        out["kinds"][kind] = dict(mean_fF=round(mean, 1), min_fF=r(lo.value, 1), max_fF=r(hi.value, 1),
                                  spread_pct=r(None if not good else 100 * (hi.value - lo.value) / mean, 2),
                                  pn_diff_pct=pn, worst_pn_pct=0.0 if wpn is None else wpn,
                                  eff_mean_fF=round(mean_e, 1),
                                  eff_spread_pct=r(None if not good_e else 100 * (hi_e.value - lo_e.value) / mean_e, 2))
    out["failed_items"] = failed
    # coupling between the nodes of different cores (different phases): sum per pair of cores
    cross = defaultdict(float)
    for a, d in part.items():
        for b, v in d.items():
            pa, pb = phase(a, n), phase(b, n)
            ka, kb = _core(a, n), _core(b, n)
            if a < b and pa and pb and ka != kb:
                cross[f"{min(ka, kb)}-{max(ka, kb)}"] += v
    out["cross_core_fF"] = {k: round(v, 1) for k, v in sorted(cross.items())}
    out["cross_core_total_fF"] = round(sum(cross.values()), 1)
    return out


def _core(node, n=N):
    import re
    if m := re.fullmatch(r"OUT(\d+)", node):
        return int(m[1]) % n + 1
    if m := re.fullmatch(r"C(\d+)[PN]|CORE(\d+)_.+", node):
        return int(m[1] or m[2])
    return None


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
    failed_report.write(REPORT, d)
    for kind, v in d["kinds"].items():
        print(f"balance: {kind:9s}: {v['min_fF']}..{v['max_fF']} fF (mean {v['mean_fF']:.0f}), "
              f"spread {v['spread_pct']} %, worst P/N {v['worst_pn_pct']:.1f} %, "
              f"effective load spread {v['eff_spread_pct']} %")
    if d["failed_items"]:
        print(f"balance: INCOMPLETE: {d['failed_items']}")
    print(f"balance: coupling between cores {d['cross_core_total_fF']:.0f} fF {d['cross_core_fF']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
