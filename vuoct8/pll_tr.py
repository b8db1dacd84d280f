"""Transistor-level parts of the PLL (issue 5): the buffer + stdcell divider bench, and the
transistor-level lock (four-core ring, buffer, divider, PFD, charge pump, filter).

    python -m vuoct8.pll_tr div [--corner tt] [--n 56 57 58]  -> reports/pll_div[_<corner>].json
    python -m vuoct8.pll_lock tr [--short]                     (entry point for the lock runs)
"""
import argparse
import json
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

from . import REPO, spice
from . import pll_design
from .pll_lock import stdcells_include
from .failed import write as write_report    # div_main has a `report` argument
from .report import read_path
from .worst import MISSING, worst as worst_of

DIV_BENCH = REPO / "blocks/lo8_div/benches/lo8_div_tran.spice"
NL = {k: REPO / f"blocks/{k}/netlist/{k}.spice" for k in ("lo8_pfd", "lo8_cp", "lo8_lf", "lo8_div", "lo8_buf")}
REPORTS = REPO / "reports"
BUILD = REPO / "build/pll/div"
FREF = pll_design.FREF
SEL = {56: (0.0, 1.0), 57: (1.0, 1.0), 58: (1.0, 0.0)}     # (SA, SB) in units of VDD
CORNERS = {"tt": dict(mos="tt", pas="typ", temp=27.0, vdd=1.2),
           "slow": dict(mos="ss", pas="wcs", temp=125.0, vdd=1.08)}
MAX_JOBS = 3


def libs(mos, pas):
    return (f".lib cornerMOSlv.lib mos_{mos}\n.lib cornerCAP.lib cap_{pas}\n"
            f".lib cornerRES.lib res_{pas}")


def run_div(n, corner="tt", amp=0.5, vosc=1.0, root=BUILD, fin=None, div_netlist=None):
    c = CORNERS[corner]
    fin = fin or n * FREF
    tm, tstop = 30e-9, 30e-9 + 2.3 * n / fin
    nls = "\n".join([stdcells_include(), f".include {NL['lo8_buf']}", f".include {div_netlist or NL['lo8_div']}"])
    sa, sb = SEL[n]
    d = spice.fill(DIV_BENCH.read_text(), corner_libs=libs(c["mos"], c["pas"]), netlists=nls,
                   temp=c["temp"], vdd=c["vdd"], vosc=vosc, amp=amp, fin=fin, sa=sa * c["vdd"],
                   sb=sb * c["vdd"], tstop=tstop, tm=tm, tmax=min(20e-12, 0.05 / fin),
                   vhalf=c["vdd"] / 2)
    t0 = time.time()
    m = spice.run(d, Path(root) / f"{corner}_n{n}", "div")
    out = dict(n=n, corner=corner, fin_hz=fin, seconds=time.time() - t0)
    if "td1" in m and "td2" in m and "ck1" in m and "ck11" in m:
        tck = (m["ck11"] - m["ck1"]) / 10
        ratio = (m["td2"] - m["td1"]) / tck
        out.update(ratio=ratio, ratio_ok=abs(ratio - n) < 0.05,
                   duty=(m["tf1"] - m["td1"]) / (m["td2"] - m["td1"]) if "tf1" in m else None,
                   i_div_ma=-m["idiv"] * 1e3, i_buf_ma=-m["ibuf"] * 1e3)
    else:
        out.update(ratio=None, ratio_ok=False, raw={k: v for k, v in m.items() if not k.startswith("_")})
        if "tf1" in m and "td1" in m and "ck1" in m and "ck11" in m:
            # no second divider edge in the window: the ratio from the high time (duty ~50 %)
            out["ratio_from_high_time"] = 2 * (m["tf1"] - m["td1"]) / ((m["ck11"] - m["ck1"]) / 10)
    if "tq0" in m and "tq1" in m and "ck1" in m and "ck11" in m:
        # the program counter shifts once per prescaler cycle: J0 -> J1 (its state s1) takes
        # 5 clock periods when MC was 1 in s0 (S >= 1: N = 57, 58; the prescaler's extra state
        # comes after Q2 falls, i.e. in the counter's next state), else 4
        exp = 5.0 if n in (57, 58) else 4.0
        out["stage_clocks"] = (m["tq1"] - m["tq0"]) / ((m["ck11"] - m["ck1"]) / 10)
        out["stage_clocks_expected"] = exp
        out["counter_keeps_up"] = bool(abs(out["stage_clocks"] - exp) < 0.5)
    return out


def _job(args):
    n, corner, fin, div_netlist = args
    try:
        return (n, corner), run_div(n, corner, fin=fin, div_netlist=div_netlist)
    except (spice.SimError, KeyError) as e:
        # a KeyError is a measurement the run did not print (idiv, ibuf), as in ldo.job
        err = f"measurement {e} missing" if isinstance(e, KeyError) else str(e)
        return (n, corner), dict(n=n, corner=corner, error=err.splitlines()[0][:300], ratio_ok=False)


def div_main(ns, corners, jobs, fin=None, report=None, div_netlist=None, check=True):
    t0 = time.time()
    res = {}
    items = [(n, c, fin, div_netlist) for c in corners for n in ns]
    with ProcessPoolExecutor(max(1, min(jobs, MAX_JOBS, len(items)))) as ex:
        for f in as_completed([ex.submit(_job, it) for it in items]):
            k, r = f.result()
            res[k] = r
            print(f"pll_div: {k[1]} N={k[0]}: ratio {r.get('ratio')}, I div {r.get('i_div_ma')} mA, "
                  f"I buf {r.get('i_buf_ma')} mA, {r.get('seconds', 0):.0f} s {r.get('error', '')}", flush=True)
    for corner in corners:
        rs = [res[(n, corner)] for n in ns]
        rep = dict(per_n={str(r["n"]): r for r in rs},
                   all_ratios_ok=int(all(r.get("ratio_ok") for r in rs)),
                   **div_summary(rs, corner),
                   seconds=time.time() - t0,
                   conditions=dict(corner=corner, **CORNERS[corner],
                                   input="bench sinusoids 1.0 V +- 0.5 V, eight phases",
                                   fin_hz=fin or "N x 40 MHz",
                                   divider=str(Path(div_netlist or NL["lo8_div"]).relative_to(REPO))))
        name = report or ("pll_div" if corner == "tt" else f"pll_div_{corner}")
        write_report(REPORTS / f"{name}.json", rep)
    if div_netlist is None:
        current()
    if not check:       # a reference run (the rejected divider): its report is the result
        return 0
    # every corner run must divide right (pll-div at TT, pll-div-slow at the slow corner)
    return 0 if all(r.get("ratio_ok") for r in res.values()) else 1


def div_summary(rs, corner):
    """The worst divider and buffer current over the runs `rs` of one corner. A run that failed
    and a current missing or no number are failed items; the worst is that of the others."""
    failed = [f"pll_div {corner} N={r.get('n')}: {r['error']}" for r in rs if "error" in r]
    ran = [r for r in rs if "error" not in r]
    out = {}
    for key in ("i_div_ma", "i_buf_ma"):
        w = worst_of({f"N={r.get('n')}": r.get(key, MISSING) for r in ran}, max)
        out[key] = w.value
        failed += w.failed(f"pll_div {corner} {key}")
    out["failed_items"] = failed
    return out


def current():
    """pll_current.json: PFD + charge pump (locked, from the behavioural lock run) + divider +
    buffer (transistor bench at the channel frequency), TT, worst channel of each."""
    try:
        lock = json.loads(read_path(REPORTS / "pll_lock_behav.json").read_text())
        div = json.loads(read_path(REPORTS / "pll_div.json").read_text())
    except OSError:
        return None
    parts = dict(pfd_cp_ma=lock.get("i_pfd_cp_ma"), div_ma=div.get("i_div_ma"), buf_ma=div.get("i_buf_ma"))
    w = worst_of(parts, max)          # all three parts must be numbers: a sum of what is there is no total
    rep = dict(parts, i_total_ma=None if w.invalid else sum(parts.values()),
               failed_items=w.failed("pll_current part"),
               conditions=dict(corner="tt 27 C, 1.2 V", pfd_cp="locked, last 10 reference periods",
                               div_buf="bench sinusoid at N x 40 MHz, 8 phases"))
    write_report(REPORTS / "pll_current.json", rep,
                 inputs=[REPORTS / "pll_lock_behav.json", REPORTS / "pll_div.json"])
    print(f"pll_current: {rep}")
    return rep


def main(a):
    """`python -m vuoct8.pll_lock tr ...` lands here."""
    from . import pll_tr_lock
    return pll_tr_lock.main(a)


if __name__ == "__main__":
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("what", choices=("div", "current"))
    ap.add_argument("--n", type=int, nargs="+", default=list(pll_design.NS))
    ap.add_argument("--corner", nargs="+", default=["tt"])
    ap.add_argument("--jobs", type=int, default=3)
    ap.add_argument("--fin", type=float, default=None, help="clock frequency instead of N x 40 MHz (margin runs)")
    ap.add_argument("--report", default=None, help="report name (default pll_div[_<corner>])")
    ap.add_argument("--div-netlist", default=None, help="another divider netlist (a reference circuit); "
                    "its run is reported, not checked")
    a = ap.parse_args()
    if a.what == "current":
        sys.exit(0 if current() else 1)
    dn = (REPO / a.div_netlist) if a.div_netlist else None
    sys.exit(div_main(a.n, a.corner, a.jobs, fin=a.fin, report=a.report, div_netlist=dn, check=dn is None))
