"""Phase error against the coupling strength M: ring transient beside the Adler model.

M = C_PC/C_CC is swept with C_tot (their series value) held constant, so the tanks and
G_g/d' stay put (eq. 5) and only the coupling changes; R_PC keeps the coupling lag of the
design. Tank 1 carries a 2 % capacitor mismatch: a bench capacitor of 2 % of C1 across core
1's drains (OUT0-OUT4). The Adler model (eqs. 6-13) gets the same tank-1 frequency offset,
computed from eq. (2) with C1 raised by MISMATCH.

`python -m vuoct8.trend [--jobs N] [--points 5]` -> reports/trend.json, reports/trend_phase_error.png
"""
import argparse
import json
import math
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from . import REPO, design, report, ring, spice
from .theory import dualtank
from .theory.adler import steady_state_phases

OUT = REPO / "reports/trend.json"
PLOT = REPO / "reports/trend_phase_error.png"
MISMATCH = 0.02       # 2 %: with the amplitude loop the error at 1 % (~2 deg) was flat in M within
                      # the run-to-run scatter (~0.05 deg)


def tank1_offset(sizing):
    """dw/w0 of tank 1 when its C1 is raised by MISMATCH (eq. 2, upper mode)."""
    t = sizing["tank"]
    w = dualtank.resonances(t["L1"], t["C1_total"], t["L2"], t["C2"], t["Cx"])[1]
    w1 = dualtank.resonances(t["L1"], t["C1_total"] * (1 + MISMATCH), t["L2"], t["C2"], t["Cx"])[1]
    return 1 - w1 / w


def params_for_m(sizing, M, path):
    """The sized parameter set with C_CC, C_PC, R_PC redrawn for coupling strength M."""
    cfg = sizing["design"]
    c_cc, c_pc = dualtank.coupling_caps(cfg["c_tot"], M)
    w0 = 2 * math.pi * cfg["f0"]
    r_pc = math.tan(math.radians(cfg["coupling_lag_deg"])) / (w0 * c_pc)
    p = dict(sizing["params"])
    p.update(c_cc_w=f"{design.cmim_side(c_cc):.3f}u", c_pc_w=f"{design.cmim_side(c_pc):.3f}u",
             r_pc_l=design.um(design.rppd_len(r_pc, 8e-6)))
    design.write_params(p, path)
    return path


def one_point(args):
    M, sizing, run_dir = args
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    pfile = params_for_m(sizing, M, run_dir / "params_m.spice")
    c1 = sizing["tank"]["C1_total"]
    # differential bench capacitor: per-side C1 rises by 2 x c_diff
    c_diff = MISMATCH * c1 / 2
    d = ring.deck(params=pfile, **ring.SHORT)
    d = d.replace("XLO VDD 0", f"CMISMATCH OUT0 OUT4 {c_diff:.6e}\nXLO VDD 0", 1)
    t0 = time.time()
    try:
        r = ring.figures(spice.run(d, run_dir, "lo8_ring_trend"))
    except (spice.SimError, ValueError) as e:
        # the run failed or a measure did (ring.figures): this point's failure (one line), not
        # an exception that ends the sweep
        r = dict(oscillating=False, error=str(e).splitlines()[0])
    return M, r, time.time() - t0


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--points", type=int, default=5)
    a = ap.parse_args(argv)
    sz = report.read_path(design.REPORT)
    sizing = json.loads(sz.read_text()) if sz.is_file() else design.size()
    ms = [float(m) for m in np.round(np.linspace(0.4, 1.6, a.points), 3)]
    dw = tank1_offset(sizing)
    q = sizing["prediction"]["q_tank"]
    model = {M: steady_state_phases(M, q, dw_over_w0=dw, mode=+1) for M in ms}
    print(f"trend: {len(ms)} points M = {ms}, tank-1 offset {dw*100:.3f} %, {a.jobs} jobs", flush=True)
    sim, secs_of = {}, {}
    t_start = time.time()
    with ProcessPoolExecutor(max(1, a.jobs)) as ex:
        jobs = [(M, sizing, REPO / f"build/trend/m{M}") for M in ms]
        for i, (M, r, secs) in enumerate(ex.map(one_point, jobs)):
            sim[M], secs_of[M] = r, secs
            state = (f"worst {r['worst_adj_err_deg']:.2f} deg, mode ok {r['right_mode']}"
                     if r.get("oscillating") else r.get("error") or "not oscillating")
            print(f"trend: [{i+1}/{len(ms)}] M {M}: {state} ({secs:.0f} s)", flush=True)
    rows = []
    for M in ms:
        r = sim[M]
        rows.append(dict(M=M, sim_worst_deg=r.get("worst_adj_err_deg"),
                         sim_adj_deg=r.get("adj_err_deg"), sim_right_mode=r.get("right_mode"),
                         sim_f=r.get("f"), model_worst_deg=model[M]["worst_error_deg"],
                         model_adj_deg=model[M]["adjacent_errors_deg"]))
    from scipy.stats import spearmanr
    ok = [r for r in rows if r["sim_worst_deg"] is not None]
    rho = float(spearmanr([r["sim_worst_deg"] for r in ok],
                          [r["model_worst_deg"] for r in ok]).statistic) if len(ok) >= 3 else None
    ns = len(ms) * ring.SHORT["tstop"] * 1e9
    res = dict(mismatch=MISMATCH, tank1_offset=dw, q_tank=q, rows=rows, spearman=rho,
               speed=dict(runs=len(ms), jobs=a.jobs, wall_s=time.time() - t_start, cpu_s=sum(secs_of.values()),
                          simulated_ns=ns, s_per_simulated_ns=sum(secs_of.values()) / ns),
               conditions=dict(corner="tt", temp=27.0, vdd=1.0, **ring.SHORT))
    # a point without its figure (not oscillating, its run failed) is a failed item: the
    # Spearman figure of the others is no complete report (row trend_agree)
    failed = [f"trend M {M}: {sim[M].get('error') or 'the ring did not oscillate'}"
              for M in ms if not sim[M].get("oscillating")]
    if failed:
        res["failed_items"] = failed
    report.write(OUT, res, failed=failed)
    plot(res)
    print(f"trend: Spearman rank correlation transient vs Adler = {rho}")
    return 0


def plot(res):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    rows = res["rows"]
    fig, ax = plt.subplots(figsize=(6, 4))
    ax.plot([r["M"] for r in rows], [r["model_worst_deg"] for r in rows], "o-",
            label="Adler model, eqs. (6)-(13)")
    ax.plot([r["M"] for r in rows if r["sim_worst_deg"] is not None],
            [r["sim_worst_deg"] for r in rows if r["sim_worst_deg"] is not None], "s--",
            label="ring transient (ngspice, TT)")
    ax.set_xlabel("coupling strength M = C_PC / C_CC (C_tot constant)")
    ax.set_ylabel("worst adjacent-phase error (deg)")
    ax.set_title(f"{MISMATCH*100:.0f} % tank-1 capacitor mismatch; Spearman {res['spearman']:.2f}"
                 if res["spearman"] is not None else f"{MISMATCH*100:.0f} % tank-1 capacitor mismatch")
    ax.grid(alpha=0.3)
    ax.legend()
    fig.tight_layout()
    fig.savefig(PLOT, dpi=110)
    plt.close(fig)


if __name__ == "__main__":
    sys.exit(main())
