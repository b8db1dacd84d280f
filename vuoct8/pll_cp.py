"""lo8_cp: charge-pump up/down matching over corners and fixed-seed Monte Carlo (issue 5).

    python -m vuoct8.pll_cp [--samples N] [--short] [--jobs J]  -> reports/pll_cp[_short].json

Mismatch at each control voltage v in 0.3-0.7 V: (I_up(v) - I_dn(v)) / ((I_up + I_dn)/2), from a
DC sweep of the output (bench source) with UP only, then DN only. A sample's figure is the
worst |mismatch| over the range; the row takes the worst over all samples and corners.
"""
import argparse
import sys
import time
from pathlib import Path

import numpy as np

from . import REPO, failed as failed_report, report, spice
from .parallel import pmap
from .ring import mc_wrap
from .worst import MISSING, worst as worst_of

BLOCK = REPO / "blocks/lo8_cp"
NETLIST = BLOCK / "netlist/lo8_cp.spice"
BENCH = BLOCK / "benches/lo8_cp_dc.spice"
REPORTS = REPO / "reports"
BUILD = REPO / "build/pll/cp"
MAX_JOBS = 3
VDD = 1.2             # the PLL's digital/charge-pump supply (docs/pll.md)
IBIAS = 10e-6         # bench bias current into IBN (x40 in the pump: Icp = 400 uA)
VLO, VHI = 0.3, 0.7

# corners: MOS x temperature x supply (passives do not enter the DC currents: cap only)
CORNERS = {f"{m}_{int(t)}C_{v:.2f}V": dict(mos=m, temp=t, vdd=v)
           for m in ("tt", "ss", "ff", "sf", "fs") for t in (-40.0, 27.0, 125.0)
           for v in (1.08, 1.2, 1.32)}
SHORT_CORNERS = {k: CORNERS[k] for k in ("tt_27C_1.20V", "ss_125C_1.08V", "ff_-40C_1.32V",
                                          "sf_125C_1.08V", "fs_-40C_1.08V")}


def libs(mos, mismatch=False, pas="typ"):
    mm = "_mismatch" if mismatch else ""
    return (f".lib cornerMOSlv.lib mos_{mos}{mm}\n.lib cornerCAP.lib cap_{pas}\n"
            f".lib cornerRES.lib res_{pas}")


def _read(path):
    """A wrdata file's sweep and current. One missing, no table of numbers, or cut to one row
    is an error naming the file, one line (job: a failed job), never an IndexError."""
    path = Path(path)
    try:
        a = np.loadtxt(path, ndmin=2)
    except OSError as e:              # numpy's text names the machine's path: the name alone
        raise OSError(f"{path.name}: not read ({type(e).__name__})") from None
    except ValueError as e:
        raise ValueError(f"{path.name}: {str(e).splitlines()[0]}") from None
    if a.shape[0] < 2 or a.shape[1] < 2:
        raise ValueError(f"{path.name}: {a.shape[0]} rows of {a.shape[1]} columns, not a sweep")
    return a[:, 0], a[:, 1]


def run_one(name, c, root, seed=None, netlist=NETLIST):
    """One DC job: returns the worst mismatch (%) and the currents."""
    rd = Path(root) / name
    d = spice.fill(BENCH.read_text(), corner_libs=libs(c["mos"], seed is not None),
                   netlist=netlist, temp=c["temp"], vdd=c["vdd"], ibias=IBIAS, vlo=VLO, vhi=VHI)
    if seed is not None:
        d = mc_wrap(d, seed, rd, "cp_dc")
    m = spice.run(d, rd, "cp_dc")
    v, iup = _read(rd / "cp_up.txt")
    _, idn = _read(rd / "cp_dn.txt")
    _, inet = _read(rd / "cp_both.txt")
    _, ileak = _read(rd / "cp_off.txt")
    mis = (iup - idn) / ((iup + idn) / 2) * 100
    k = int(np.argmax(np.abs(mis)))
    return dict(mismatch_pct=float(abs(mis[k])), mismatch_signed_pct=float(mis[k]),
                at_v=float(v[k]), iup_ua=[float(iup.min() * 1e6), float(iup.max() * 1e6)],
                idn_ua=[float(idn.min() * 1e6), float(idn.max() * 1e6)],
                inet_max_ua=float(np.abs(inet).max() * 1e6),
                ileak_max_na=float(np.abs(ileak).max() * 1e9),
                idd_ua=float(m.get("idd", float("nan")) * 1e6))


def job(args):
    kind, name, c, root, seed, netlist = args
    t0 = time.time()
    try:
        r = run_one(name, c, root, seed, netlist)
    except (spice.SimError, OSError, ValueError) as e:
        r = dict(error=str(e).splitlines()[0][:300])
    r["seconds"] = time.time() - t0
    return (kind, name), r


def characterise(samples, corners, jobs, netlist=NETLIST, tag=""):
    t0 = time.time()
    root = BUILD / f"run{tag}"
    items = [("corner", n, c, root / "corner", None, netlist) for n, c in corners.items()]
    seeds = list(range(1, samples + 1))
    # Monte Carlo at TT 27 C 1.2 V and at the worst-headroom corner (ss, 125 C, 1.08 V)
    mc_conds = {"tt": CORNERS["tt_27C_1.20V"], "ss": CORNERS["ss_125C_1.08V"]}
    for cn, c in mc_conds.items():
        items += [("mc", f"{cn}_s{s}", c, root / "mc", s, netlist) for s in seeds]
    res = pmap(job, items, min(jobs, MAX_JOBS), f"pll_cp{tag}", batch=max(min(jobs, MAX_JOBS), len(items) // 8))
    corner = {n: res[("corner", n)] for n in corners}
    mc = {cn: [res[("mc", f"{cn}_s{s}")] for s in seeds] for cn in mc_conds}
    errors = {f"{k[0]}:{k[1]}": v["error"] for k, v in res.items() if "error" in v}
    # a job that failed, or a figure that is missing or no number, is a failed item; the worst
    # is that of the others (the report is incomplete: no pass)
    failed = [f"pll_cp {k[0]} {k[1]}: {v['error']}" for k, v in res.items() if "error" in v]

    def worst(named):
        w = worst_of({n: r.get("mismatch_pct", MISSING) for n, r in named.items() if "error" not in r}, max)
        failed.extend(w.failed("pll_cp mismatch_pct"))
        return w.value
    mc_vals = {cn: [r.get("mismatch_pct") for r in rs] for cn, rs in mc.items()}
    out = dict(
        mismatch_corners_pct=worst(corner),
        mismatch_mc_pct=worst({f"{cn}_s{s}": r for cn, rs in mc.items() for s, r in zip(seeds, rs)}),
        mc_samples=samples, n_corners=len(corners),
        mc_mean_pct={cn: float(np.mean([abs(r["mismatch_signed_pct"]) for r in rs if "mismatch_pct" in r]))
                     for cn, rs in mc.items()},
        mc_sigma_signed_pct={cn: float(np.std([r["mismatch_signed_pct"] for r in rs if "mismatch_pct" in r], ddof=1))
                             if samples > 1 else None for cn, rs in mc.items()},
        per_corner=corner, mc=mc_vals, mc_detail=mc, errors=errors, seconds=time.time() - t0,
        conditions=dict(corner=f"{len(corners)} corners + {samples} MC x (tt 27C 1.2V, ss 125C 1.08V)",
                        vctrl=f"{VLO}-{VHI} V", icp="400 uA (10 uA x 40)",
                        mc=f"mismatch sections, setseed 1..{samples}"))
    # both parts are needed (no samples: the MC part is missing, a failed item too)
    w = worst_of({"corners": out["mismatch_corners_pct"], "mc": out["mismatch_mc_pct"]}, max)
    failed.extend(f"pll_cp mismatch_pct: no {n} figure" for n in w.invalid)
    out["mismatch_pct"] = w.value
    out["failed_items"] = failed
    tt = corner.get("tt_27C_1.20V", {})
    out["icp_ua_tt"] = tt.get("iup_ua")
    out["idd_ua_tt"] = tt.get("idd_ua")
    return out


def write(rep, name, folder=REPORTS):
    """The report <name>.json in `folder` (reports/ by default)."""
    failed_report.write(Path(folder) / f"{name}.json", rep)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--samples", type=int, default=40)
    ap.add_argument("--short", action="store_true")
    ap.add_argument("--jobs", type=int, default=2)
    a = ap.parse_args(argv)
    corners = SHORT_CORNERS if a.short else CORNERS
    rep = characterise(a.samples, corners, a.jobs, tag="_short" if a.short else "")
    name = "pll_cp_short" if a.short else "pll_cp"
    write(rep, name)
    mc = rep["mismatch_mc_pct"]
    print(f"{name}: worst mismatch {rep['mismatch_pct']}% (corners {rep['mismatch_corners_pct']}, "
          f"MC {mc}, {a.samples} samples); Icp TT {rep['icp_ua_tt']} uA; {rep['seconds']:.0f} s")
    if rep["failed_items"]:
        print(f"{name}: INCOMPLETE, {len(rep['failed_items'])} failed items: {rep['failed_items'][:5]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
