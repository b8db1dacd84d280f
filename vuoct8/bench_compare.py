"""The CI benches made cheaper in issue 35, each against its form before, on the same seeds.

    python -m vuoct8.bench_compare [--jobs N] [--reuse]   -> reports/bench_compare.json (exit 1 on a miss)

The oscillator's CI short form changed in what it simulates before it measures, never in what
it measures:

- tuning (`charz corners --short`): the nominal code starts from the noisy supply ramp as
  before, its first window ending at charz.T_FIRST_RAMP (the start-up row's limit, 200 ns) at
  every corner (before, 460 ns at the slow corner: OLD_T_FIRST); the other three codes start
  from the operating point (charz.cheap_start), first window ending at charz.T_FIRST_OP_CI
  (before: the noisy ramp as the nominal code). A deck that is the same text in both forms
  (the nominal code at tt and fast) is run once.
- start-up (`charz mc`): the run stops at the limit plus the final-swing window
  (charz.STARTUP_T, 220 ns); before, 400 ns (OLD_STARTUP_T).

Each figure of the old form is compared with the new one within TOLERANCES (the issue's: f
0.1 %, adjacent-phase error 0.1 deg, start-up 5 ns, current 1 %, swing 2 %; and ours, named
as such: the stress and the IREF headroom 1 %). The report records the forms it compared (the
new one as the product's constants were when it ran), so tests/test_bench_compare.py fails once
the product's benches differ from what was compared.

Measured beside, never judged: the cheap start with the full set's first window
(charz.T_FIRST_OP, ten periods from 25 ns) for the same codes, against the noisy start.

--reuse reads back a tuning run whose stored deck is the same text (charz.run_deck); the
report counts the runs read back.
"""
import argparse
import math
import os
import sys
import time

from . import REPO, charz, design, failed as failed_report, ring
from .parallel import pmap

REPORT = REPO / "reports/bench_compare.json"
BUILD = REPO / "build/bench_compare"
SEEDS = list(range(1, 9))      # the CI set's start-up seeds (charz mc --samples 8)

# the forms before issue 35, as charz had them
def OLD_T_FIRST(c):
    """charz.t_first before issue 35: 460 ns at a slow, hot or 0.9 V corner, else 200 ns."""
    slow = c["vdd"] < 0.95 or (c["mos"] in ("ss", "sf", "fs") and c["temp"] > 100)
    return 460e-9 if slow else 200e-9


OLD_STARTUP_T = dict(tstop=400e-9, tm=375e-9, tstep=charz.TSTEP)

# (kind, tolerance, issue's or ours): "rel" a fraction of the old figure, "abs" in its unit
TOLERANCES = {
    "f": ("rel", 1e-3, "issue 35"),
    "worst_adj_err_deg": ("abs", 0.1, "issue 35"),
    "t_startup_ns": ("abs", 5.0, "issue 35"),
    "i_core_max": ("rel", 0.01, "issue 35"),
    "drain_amp": ("rel", 0.02, "issue 35"),
    "pp_final": ("rel", 0.02, "issue 35"),
    "stress_max": ("rel", 0.01, "ours"),
    "iref_headroom": ("rel", 0.01, "ours"),
}


def compare(name, old, new, key):
    """One figure's comparison: its difference and whether it is within its tolerance. A figure
    missing or no number on either side is a miss (never a pass)."""
    kind, tol, who = TOLERANCES[key]
    out = dict(item=name, figure=key, old=old, new=new, tolerance=tol, kind=kind, tolerance_of=who)
    good = all(isinstance(x, (int, float)) and not isinstance(x, bool) and math.isfinite(x) for x in (old, new))
    if not good or (kind == "rel" and old == 0):
        out.update(diff=None, ok=0, why="a figure missing or no finite number")
        return out
    d = (new - old) / abs(old) if kind == "rel" else new - old
    out.update(diff=d, ok=1 if abs(d) <= tol else 0)
    return out


def judge(rep):
    """The misses of a comparison report: every comparison not ok, and a report without any
    comparison of a kind (tuning windows, nominal figures, start-up samples)."""
    comps = rep.get("comparisons")
    if not isinstance(comps, list) or not comps:
        return ["no comparisons"]
    miss = [f"{c.get('item')} {c.get('figure')}: old {c.get('old')} new {c.get('new')} "
            f"(diff {c.get('diff')}, tolerance {c.get('tolerance')})" for c in comps if c.get("ok") != 1]
    for kind in ("tuning", "nominal", "startup"):
        if not any(str(c.get("item", "")).startswith(kind) for c in comps):
            miss.append(f"no {kind} comparison")
    return miss


def _tuning_items(nom):
    """(form, corner, code, ...) runs: the old and the new form of every CI corner and code (a
    deck that is the same text in both forms is run once, in the folder "new"), and the cheap
    start with the full set's first window for the codes other than the nominal one."""
    items, same = [], {}
    for n, c in charz.CI_CORNERS.items():
        for code in charz.CODES:
            old_t = OLD_T_FIRST(c)
            start, new_t = charz.ci_start(code)
            same[(n, code)] = start == "ramp" and abs(old_t - new_t) < 1e-15
            folder = "new" if start == "ramp" else "new_op"
            items.append(("new", n, c, code, BUILD / folder, charz.VTUNE_STEPS_SHORT, start, new_t))
            if not same[(n, code)]:
                # the old form's deck at 200 ns is the nominal-code deck's kind: kept in "new"
                folder = "new" if abs(old_t - charz.T_FIRST_RAMP) < 1e-15 else "old"
                items.append(("old", n, c, code, BUILD / folder, charz.VTUNE_STEPS_SHORT, "ramp", old_t))
            if code != nom:
                items.append(("cand_op", n, c, code, BUILD / "cand_op", charz.VTUNE_STEPS_SHORT, "op",
                              charz.T_FIRST_OP))
    return items, same


def _tuning_run(args):
    form, rest = args[0], args[1:]
    (n, code), r = charz.corner_code_run(rest)
    return (form, n, code), r


def _startup_run(args):
    form, seed, span = args
    slow = charz.CI_CORNERS["slow"]
    s, r = charz.mc_startup_run((seed, BUILD / form / "startup", slow, ring.NETLISTS, span))
    return (form, s), r


def _run(args):
    return _tuning_run(args) if args[0] in ("old", "new", "cand_op") and len(args) > 3 else _startup_run(args)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--jobs", type=int, default=charz.jobs_default())
    ap.add_argument("--reuse", action="store_true", help="read back tuning runs whose stored deck is the same text")
    a = ap.parse_args(argv)
    if a.reuse:
        os.environ[charz.REUSE_ENV] = "1"
    nom = design.load_design()["code_nominal"]
    t_items, same = _tuning_items(nom)
    s_items = [(form, s, span) for s in SEEDS for form, span in (("old", OLD_STARTUP_T), ("new", charz.STARTUP_T))]
    # the longest runs first: the old slow tuning runs (460 ns), the old start-up runs (400 ns)
    items = sorted(t_items + s_items, key=lambda it: (it[0] != "old", len(it) < 4))
    t0 = time.time()
    res = pmap(_run, items, a.jobs, "bench_compare")
    comps, candidate, failed = [], [], []
    for (form, *key), r in res.items():
        if "error" in r:
            failed.append(f"{form} {key}: {r['error']}")
    for n in charz.CI_CORNERS:
        for code in charz.CODES:
            new = res[("new", n, code)]
            old = new if same[(n, code)] else res[("old", n, code)]
            tag = f"{n} code {code}" + (" (identical deck, run once)" if same[(n, code)] else "")
            for wo, wn in zip(old.get("windows") or [], new.get("windows") or []):
                comps.append(compare(f"tuning {tag} VTUNE {wn['vtune']}", wo["f"], wn["f"], "f"))
            if len(old.get("windows") or []) != len(new.get("windows") or []) or not new.get("windows"):
                comps.append(dict(item=f"tuning {tag}", figure="windows", ok=0, why="window count differs or none"))
            if code == nom:
                fo, fn = old.get("figures") or {}, new.get("figures") or {}
                for k in ("f", "worst_adj_err_deg", "i_core_max", "drain_amp", "iref_headroom"):
                    comps.append(compare(f"nominal {tag}", fo.get(k), fn.get(k), k))
                comps.append(compare(f"nominal {tag}", old.get("stress_max"), new.get("stress_max"), "stress_max"))
            else:
                cand = res.get(("cand_op", n, code)) or {}
                for wr, wc in zip(old.get("windows") or [], cand.get("windows") or []):
                    c = compare(f"candidate cheap start {n} code {code} VTUNE {wr['vtune']}", wr["f"], wc["f"], "f")
                    candidate.append(c)
    for s in SEEDS:
        ro, rn = res[("old", s)], res[("new", s)]
        to, tn = (None if r.get("t_startup") is None else r["t_startup"] * 1e9 for r in (ro, rn))
        comps.append(compare(f"startup s{s}", to, tn, "t_startup_ns"))
        comps.append(compare(f"startup s{s}", ro.get("pp_final"), rn.get("pp_final"), "pp_final"))
        comps.append(compare(f"startup s{s}", ro.get("iref_headroom"), rn.get("iref_headroom"), "iref_headroom"))
    # each form's whole cost: a run made once for both forms (the same deck) counts in both
    def cost(key, form):
        own = sum(r.get(key) or 0 for (f, *_k), r in res.items() if f == form)
        shared = sum(res[("new", n, code)].get(key) or 0 for (n, code), same_deck in same.items() if same_deck)
        return own + (shared if form == "old" else 0)
    sims = {form: cost("seconds", form) for form in ("old", "new", "cand_op")}
    sim_ns = {form: cost("sim_ns", form) for form in ("old", "new", "cand_op")}
    rep = dict(
        conditions=dict(corner="tt/slow/fast", seeds=SEEDS, jobs=a.jobs),
        forms=dict(old=dict(t_first_ns={n: OLD_T_FIRST(c) * 1e9 for n, c in charz.CI_CORNERS.items()},
                            starts={code: "ramp" for code in charz.CODES},
                            startup_tstop_ns=OLD_STARTUP_T["tstop"] * 1e9, startup_tm_ns=OLD_STARTUP_T["tm"] * 1e9),
                   new=dict(t_first_ns={n: charz.t_first(c) * 1e9 for n, c in charz.CI_CORNERS.items()},
                            starts={code: charz.ci_start(code)[0] for code in charz.CODES},
                            first_window_end_ns={code: charz.ci_start(code)[1] * 1e9 for code in charz.CODES},
                            startup_tstop_ns=charz.STARTUP_T["tstop"] * 1e9, startup_tm_ns=charz.STARTUP_T["tm"] * 1e9)),
        reused_runs=sum(1 for r in res.values() if r.get("reused")),
        tolerances={k: dict(kind=v[0], tolerance=v[1], of=v[2]) for k, v in TOLERANCES.items()},
        comparisons=comps, candidate_cheap_start=candidate,
        cpu_s=sims, simulated_ns=sim_ns, wall_s=time.time() - t0)
    rep["misses"] = judge(rep)
    rep["failed_items"] = failed
    failed_report.write(REPORT, rep)
    worst_c = max((abs(c["diff"]) for c in candidate if c.get("diff") is not None), default=None)
    print(f"bench_compare: {len(comps)} comparisons, {len(rep['misses'])} misses, {len(failed)} failed runs; "
          f"CPU s old {sims['old']:.0f} / new {sims['new']:.0f}; candidate cheap start worst |df/f| {worst_c}")
    for m in rep["misses"][:20]:
        print(f"  MISS {m}")
    return 0 if not rep["misses"] and not failed else 1


if __name__ == "__main__":
    sys.exit(main())
