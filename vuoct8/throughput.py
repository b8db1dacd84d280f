"""Ring transients per minute against the number of ngspice runs side by side (docs/ci.md).

    python -m vuoct8.throughput [--jobs 1 2 4 6 8] [--tstop-ns 30]   -> reports/jobs_throughput.json

For each job count N, N copies of one short ring transient (TT, the cheap start from the
operating point, so the ring oscillates from the first nanosecond: the dearest kind of
simulated time) start together, one thread each; the batch's wall time gives the throughput
(runs a minute) and each run's own time the slow-down of a run among N. The job count the
Makefile and vuoct8/parallel.py use (JOBS_MAX) is read against this table. A measurement of
this machine at the time it ran: other load on the machine lowers it (the report records the
load average before each batch).
"""
import argparse
import os
import sys
import time
from pathlib import Path

from . import REPO, charz, report, ring, spice
from .design import libs
from .parallel import pmap

OUT = REPO / "reports/jobs_throughput.json"
BUILD = REPO / "build/throughput"


def one(args):
    n, i, tstop = args
    d = ring.deck(corner_libs=libs("tt", "typ"), start=charz.cheap_start(), tstop=tstop, tm=tstop - 10e-9,
                  tstep=charz.TSTEP)
    t0 = time.time()
    m = spice.run(d, BUILD / f"jobs{n}" / f"r{i}", "lo8_ring_thr")
    return (n, i), dict(seconds=time.time() - t0, oscillating=1 if ring.figures(m).get("oscillating") else 0)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--jobs", type=int, nargs="+", default=[1, 2, 4, 6, 8])
    ap.add_argument("--tstop-ns", type=float, default=30.0)
    a = ap.parse_args(argv)
    tstop = a.tstop_ns * 1e-9
    rows, failed = [], []
    for n in a.jobs:
        load = os.getloadavg()[0]
        t0 = time.time()
        try:
            res = pmap(one, [(n, i, tstop) for i in range(n)], n, f"throughput {n} jobs")
        except spice.SimError as e:
            failed.append(f"{n} jobs: {str(e).splitlines()[0]}")
            continue
        wall = time.time() - t0
        secs = [r["seconds"] for r in res.values()]
        if not all(r["oscillating"] for r in res.values()):
            failed.append(f"{n} jobs: a run did not oscillate")
        rows.append(dict(jobs=n, wall_s=wall, s_per_run_mean=sum(secs) / n, s_per_run_max=max(secs),
                         runs_per_min=n / wall * 60, load_before=load))
        print(f"throughput: {n} jobs: {wall:.1f} s wall, {sum(secs) / n:.1f} s a run, "
              f"{n / wall * 60:.2f} runs/min (load {load:.1f} before)", flush=True)
    base = next((r for r in rows if r["jobs"] == 1), None)
    for r in rows:
        r["slowdown_vs_1"] = r["s_per_run_mean"] / base["s_per_run_mean"] if base else None
    best = max(rows, key=lambda r: r["runs_per_min"])["jobs"] if rows else None
    rep = dict(conditions=dict(corner="tt", temp=27.0, vdd=1.0, start="cheap start (op)", tstop_ns=a.tstop_ns,
                               cores=len(os.sched_getaffinity(0))),
               rows=rows, best_jobs=best, failed_items=failed)
    report.write(OUT, rep, failed=failed)
    print(f"throughput: most runs a minute at {best} jobs")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
