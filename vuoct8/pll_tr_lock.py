"""The PLL at transistor level (issue 5): lo8_pll = four-core ring + buffer + divider (own prescaler + stdcell counter) +
PFD + charge pump + filter, TT 27 C. Entry: `python -m vuoct8.pll_lock tr [--short]`.

Full run (make pll-lock-tr): N = 58 on the channel plan's bank code, FULL_WINDOW after the
reference starts; lock time as in vuoct8.pll_lock (divided frequency within 100 ppm over a
4-period gate and phase error within 50 ps of its final value, both to the end of the run).
It is a benchmark: wall time, simulated time, solver settings and ngspice's own counts (time
points, iterations, load time) go into reports/pll_lock_tr.json with a plot. The run is bounded
by the deck's stop time (FULL_WINDOW of simulated time), never by seconds of wall time; one
ngspice thread. ngspice writes the waveforms so far every SNAP_EVERY of simulated time
(stop/write/resume), so a run that failed or was stopped by a signal (then `make
pll-lock-tr-report`) is still analysed, up to its last snapshot, with the same lock criterion
(including the settled tail), and reported as partial (complete = 0, t_end_s).

Short run (CI, make pll-lock-tr-short): two runs side by side, N = 58 from both sides: one bank
code below the plan's (the ring starts ~5 % ABOVE 58 x 40 MHz) and one above it (~3 % BELOW).
SHORT_WINDOW of loop each; the reference starts at the divider's first edge, so the phase errors
the PFD sees come from the frequency error (one per reference period, growing). The ring frequency (from OUT0's crossings) and VC (averaged over a
few ns, which removes the ring's ripple on VC) are taken just before the reference starts and at
the end; a side passes when the frequency error shrank AND VC moved in the direction of the
error's correction (down from above, up from below): pull_ok = both sides pass.

Solver (measured, see docs/pll.md "Transistor-level lock"): trapezoidal (gear-2 rejected 31 % of
its time points and took twice the iterations), KLU, max step 20 ps, default tolerances; no
trnoise source (each one bounds the step to its own sample time).
"""
import math
import re
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from . import REPO, spice, design, report, ring
from .pll_lock import (stdcells_include, read_raw, lock_analysis, rising_edges, vco_fit, FREF, VDD,
                       IBIAS, VSTART)

BENCH = REPO / "blocks/lo8_pll/benches/lo8_pll_lock_tr.spice"
NL = [REPO / f"blocks/{k}/netlist/{k}.spice" for k in ("lo8_buf", "lo8_div", "lo8_pfd", "lo8_cp", "lo8_lf", "lo8_pll")]
REPORTS = REPO / "reports"
BUILD = REPO / "build/pll/lock_tr"
N_TR = 58                  # the slowest channel of the behavioural lock
SEL = {56: (0.0, 1.0), 57: (1.0, 1.0), 58: (1.0, 0.0)}
IC_AMP = 0.4               # the tanks' initial eight-phase pattern (V)
T_RB = 36e-9               # divider reset released once the ring and VC have settled from the start (~35 ns)
T_RB_EDGE = 0.3e-9
TREF0 = T_RB + 1.0e-9      # the divider's first edge comes 0.7-1.0 ns after the release begins
SHORT_WINDOW = 55e-9       # two reference edges after the first, 5 ns after the second
FULL_WINDOW = 5.3e-6       # the transistor loop rings (VTUNE capacitance, docs/pll.md): the 5 us limit + a settled tail
SNAP_EVERY = 250e-9
TSTEP = 5e-12
TMAX = 20e-12              # short window (CI)
TMAX_FULL = 20e-12         # full run, as the CI window: every point at the maximum step, so the ring's
                           # numerical phase error per cycle is the same everywhere and the loop absorbs
                           # it. A run at 40 ps (16 Dec, docs/pll.md) let the step vary between edges and
                           # the 4-period frequency reading wandered +-300 ppm around lock.
OPTIONS = "klu trtol=20"    # trapezoidal, default reltol 1e-3; trtol 20: 15 % faster, 0.2 % of points rejected (7: 15 %)
F_WIN = 3e-9               # ring frequency / VC windows of the short run


def ic_list(amp=IC_AMP, vdd=1.0):
    return " ".join(f"v(out{k})={vdd + amp * math.cos(k * math.pi / 4):.4f}" for k in range(8))


def deck(n, tstop, code=None, options=OPTIONS, tmax=TMAX, snap_every=None):
    cfg = design.load_design()
    fit = vco_fit(n)
    code = fit["code"] if code is None else code
    nls = "\n".join([stdcells_include()] + [f".include {p}" for p in ring.NETLISTS] +
                    [f".include {p}" for p in NL])
    sa, sb = SEL[n]
    snaps = []
    if snap_every:
        snaps = list(np.arange(TREF0 + snap_every, tstop - snap_every / 2, snap_every))
    stops = "\n".join(f"stop when time = {t:.6g}" for t in snaps)
    resumes = "\n".join("write lock_tr_part.raw v(ref) v(div) v(vc) v(out0) i(vddd) i(vddr)\nresume"
                        for _ in snaps)
    d = spice.fill(BENCH.read_text(), corner_libs=design.CORNER_LIBS["tt"], params=design.PARAMS,
                   netlists=nls, temp=27.0, vdd=1.0, vddd=VDD, iref=cfg["bias"]["iref"],
                   ibias=IBIAS, b0=1.0 * (code & 1), b1=1.0 * ((code >> 1) & 1), sa=sa * VDD,
                   sb=sb * VDD, vstart=VSTART, ic_amp=IC_AMP, ic=ic_list(), t_rb=T_RB,
                   t_rb2=T_RB + T_RB_EDGE, tref0=TREF0, tstep=TSTEP, tstop=tstop, tmax=tmax,
                   options=options, snapshots=stops, resumes=resumes,
                   wire_caps=ring.bench_wire_caps("xpll.xlo"))
    return d, dict(fit, code=code)


def freq(t, v, t1, t2):
    m = (t >= t1) & (t <= t2)
    e = rising_edges(t[m], v[m], float(np.mean(v[m])))
    return (len(e) - 1) / (e[-1] - e[0]) if len(e) > 2 else None


def vavg(t, v, t1, t2):
    """The mean of v over [t1, t2]; None where the record has no span there (cut short)."""
    m = (t >= t1) & (t <= t2)
    if np.count_nonzero(m) < 2:
        return None
    return float(np.trapezoid(v[m], t[m]) / (t[m][-1] - t[m][0]))


def rusage(log):
    keys = {"Total iterations": "iterations", "Accepted timepoints": "accepted_points",
            "Rejected timepoints": "rejected_points", "Matrix load time": "load_s",
            "Transient analysis time": "tran_s"}
    out = {}
    for k, name in keys.items():
        m = re.findall(rf"^{k} = ([0-9.eE+-]+)", log, re.M)
        if m:
            out[name] = float(m[-1])
    return out


def settings(short, t_rb=T_RB, tref0=TREF0, tmax=TMAX):
    return dict(method="trapezoidal", options=OPTIONS, tstep=TSTEP, tmax=tmax, trtol=20,
                reltol="1e-3 (default)", noise_sources=0,
                start=f"tanks .ic to the eight-phase pattern, amplitude {IC_AMP} V, supplies DC; "
                      f"filter precharged to {VSTART} V; divider reset until {t_rb * 1e9:.1f} ns, "
                      f"reference from {tref0 * 1e9:.2f} ns",
                save="REF, DIV, VC, OUT0, two supply currents")


def pull(t, w, n, tstop):
    ft = n * FREF
    f0 = freq(t, w["v(out0)"], TREF0 - F_WIN, TREF0)
    f1 = freq(t, w["v(out0)"], tstop - F_WIN, tstop)
    v0 = vavg(t, w["v(vc)"], TREF0 - F_WIN, TREF0)
    v1 = vavg(t, w["v(vc)"], tstop - F_WIN, tstop)
    ok = None             # no verdict (not a pass) where a window is missing from the record
    if f0 and f1 and v0 is not None and v1 is not None:
        ok = int(abs(f1 - ft) < abs(f0 - ft) and np.sign(v1 - v0) == np.sign(ft - f0))
    return dict(f_start_hz=f0, f_end_hz=f1, f_err_start_ppm=None if not f0 else (f0 / ft - 1) * 1e6,
                f_err_end_ppm=None if not f1 else (f1 / ft - 1) * 1e6, vc_start=v0, vc_end=v1,
                side=None if not f0 else ("above" if f0 > ft else "below"), pull_ok=ok)


def run_one(n, code, tstop, rd, snap_every=None, tmax=TMAX):
    d, fit = deck(n, tstop, code=code, snap_every=snap_every, tmax=tmax)
    rd = Path(rd)
    for f in ("lock_tr.raw", "lock_tr_part.raw"):
        (rd / f).unlink(missing_ok=True)
    t0 = time.time()
    err = None
    try:
        spice.run(d, rd, "lock_tr")
    except spice.SimError as e:
        err = str(e).splitlines()[0][:300]
    wall = time.time() - t0
    log = (rd / "lock_tr.log").read_text() if (rd / "lock_tr.log").exists() else ""
    out = dict(n=n, code=code, f_target_hz=n * FREF, wall_s=wall, error=err,
               ngspice=rusage(log), fit_f_at_vstart_hz=fit["f0"])
    raw = rd / "lock_tr.raw"
    complete = err is None and raw.exists()
    if not complete and (rd / "lock_tr_part.raw").exists():
        raw = rd / "lock_tr_part.raw"
    if raw.exists():
        w = read_raw(raw)
        out["waves"] = w
        out["t_end_s"] = float(w["time"][-1])
    out["complete"] = int(complete)
    return out


def short():
    """Both sides at once (two single-thread jobs)."""
    fit = vco_fit(N_TR)
    codes = {"above": max(0, fit["code"] - 1), "below": fit["code"] + 1}
    tstop = TREF0 + SHORT_WINDOW
    t0 = time.time()
    with ProcessPoolExecutor(2) as ex:
        futs = {s: ex.submit(run_one, N_TR, c, tstop, BUILD / f"short_{s}") for s, c in codes.items()}
        res = {s: f.result() for s, f in futs.items()}
    sides = {}
    for s, r in res.items():
        w = r.pop("waves", None)
        if w is not None and r["complete"]:
            r.update(pull(w["time"], w, N_TR, tstop))
            r["expected_side"] = s
            r["side_ok"] = int(r.get("side") == s)
        sides[s] = r
    ok = int(all(r.get("pull_ok") == 1 and r.get("side_ok") == 1 for r in sides.values()))
    return dict(n=N_TR, codes=codes, window_s=SHORT_WINDOW, tstop_s=tstop, short=True, pull_ok=ok, sides=sides,
                wall_s=time.time() - t0, solver=settings(True),
                conditions=dict(corner="tt 27 C, ring 1.0 V, PLL 1.2 V",
                                what="ring frequency and VC before the reference starts and at the "
                                     "end of the window; from above (plan code - 1) and from "
                                     "below (plan code + 1)"))


def from_disk(rd):
    """The last full run as it stands on disk (finished, or stopped after a snapshot): wall time
    from the deck's write to the waveform file's last write (ngspice writes the snapshot as it
    reaches it), counts from the log when ngspice finished."""
    rd = Path(rd)
    cir = rd / "lock_tr.cir"
    raw = rd / "lock_tr.raw" if (rd / "lock_tr.raw").exists() else rd / "lock_tr_part.raw"
    log = (rd / "lock_tr.log").read_text() if (rd / "lock_tr.log").exists() else ""
    code = int(re.search(r"^VB0 B0 0 ([0-9.]+)", cir.read_text(), re.M).group(1) == "1.0") + \
        2 * int(re.search(r"^VB1 B1 0 ([0-9.]+)", cir.read_text(), re.M).group(1) == "1.0")
    w = read_raw(raw)
    complete = raw.name == "lock_tr.raw"
    txt = cir.read_text()
    tref0 = float(re.search(r"^VREF REF 0 pulse\(0 \S+ (\S+) ", txt, re.M).group(1))
    t_rb = float(re.search(r"^VRB RB 0 pwl\(0 0 (\S+) ", txt, re.M).group(1))
    tstop = float(re.search(r"^tran \S+ (\S+)", txt, re.M).group(1))
    tmax = float(re.search(r"^tran \S+ \S+ \S+ (\S+)", txt, re.M).group(1))
    return dict(tref0_s=tref0, t_rb_s=t_rb, tstop_deck_s=tstop, tmax_s=tmax, n=N_TR, code=code, f_target_hz=N_TR * FREF, wall_s=raw.stat().st_mtime - cir.stat().st_mtime,
                error=None if complete else "stopped after the last snapshot",
                ngspice=rusage(log), fit_f_at_vstart_hz=vco_fit(N_TR)["f0"], waves=w,
                t_end_s=float(w["time"][-1]), complete=int(complete), from_disk=1)


def full(window=FULL_WINDOW, reanalyse=False):
    n = N_TR
    tstop = TREF0 + window
    if reanalyse:
        r = from_disk(BUILD / "full")
    else:
        r = run_one(n, None, tstop, BUILD / "full", snap_every=SNAP_EVERY, tmax=TMAX_FULL)
    w = r.pop("waves", None)
    tref0 = r.get("tref0_s", TREF0)
    if "tstop_deck_s" in r:
        tstop = r.pop("tstop_deck_s")
        window = tstop - tref0
    out = dict(r, window_s=window, tstop_s=tstop, short=False,
               solver=settings(False, r.get("t_rb_s", T_RB), tref0, r.get("tmax_s", TMAX_FULL)),
               conditions=dict(corner="tt 27 C, ring 1.0 V, PLL 1.2 V", n=n, code=r["code"],
                               fref_mhz=FREF / 1e6, vco="transistor"))
    if w is not None:
        t = w["time"]
        sim_ns = (t[-1]) * 1e9
        out["simulated_ns"] = sim_ns
        out["s_per_simulated_ns"] = r["wall_s"] / sim_ns
        a = lock_analysis(t, w["v(ref)"], w["v(div)"], w["v(vc)"], n, tref0=tref0)
        traces = dict(ferr_ppm=a.pop("ferr_trace", None), pe_ps=a.pop("pe_trace_ps", None))
        if not r["complete"]:
            # the same criterion on what was simulated: lock only if it holds, with its settled
            # tail of 10 reference periods, up to the last snapshot (a shorter run, not a guess)
            a["note"] = (f"partial run: stopped (failed, or by hand: make pll-lock-tr-report), "
                         f"analysed up to the last snapshot ({t[-1] * 1e6:.3f} us)")
        out.update(a)
        if a.get("lock_time_s") is not None:
            out["lock_time_us"] = a["lock_time_s"] * 1e6
        elif r["complete"]:
            # the whole window ran and the loop did not lock in it: the row must FAIL
            out["lock_time_us"] = float("inf")
        # VC averaged per reference period, for the plot and the report
        k = np.arange(int((t[-1] - tref0) * FREF))
        vc = [vavg(t, w["v(vc)"], tref0 + i / FREF, tref0 + (i + 1) / FREF) for i in k]
        out["vc_per_period"] = [float(v) for v in vc]
        out["tref0"] = tref0
        plot_full(out, traces, REPORTS / "pll_lock_tr.png")
    return out


def plot_full(rep, traces, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(3, 1, figsize=(8, 8), sharex=True)
    vc = np.array(rep["vc_per_period"])
    ax[0].plot((np.arange(len(vc)) + 0.5) / FREF * 1e6, vc)
    ax[0].set_ylabel("VC, per-period mean (V)")
    if traces.get("ferr_ppm"):
        a = np.array(traces["ferr_ppm"])
        ax[1].plot((a[:, 0] - rep["tref0"]) * 1e6, a[:, 1])
        ax[1].set_yscale("symlog", linthresh=100)
        ax[1].axhline(100, color="r", lw=0.5)
        ax[1].axhline(-100, color="r", lw=0.5)
    ax[1].set_ylabel("divided f error (ppm)")
    if traces.get("pe_ps"):
        b = np.array(traces["pe_ps"])
        ax[2].plot((b[:, 0] - rep["tref0"]) * 1e6, b[:, 1], ".", ms=3)
    ax[2].set_ylabel("phase error (ps)")
    ax[2].set_xlabel("time from the first reference edge (us)")
    lt = rep.get("lock_time_us")
    fig.suptitle(f"lo8_pll transistor level, N = {rep['n']}, TT: lock "
                 f"{'%.2f us' % lt if lt else 'not reached'}"
                 f"{'' if rep.get('complete') else ' (partial run)'}; wall {rep['wall_s'] / 60:.0f} min")
    fig.tight_layout()
    fig.savefig(path, dpi=90)
    plt.close(fig)


def main(a):
    if a.short:
        rep = short()
        # a side whose transient stopped before its window ended (an error): a partial run
        report.write(REPORTS / "pll_lock_tr_short.json", rep,
                     complete=all(r["complete"] for r in rep["sides"].values()))
        for s, r in rep["sides"].items():
            print(f"pll_lock_tr_short {s}: code {r['code']}, f {r.get('f_start_hz')} -> {r.get('f_end_hz')} "
                  f"Hz (target {r['f_target_hz']:.4g}), VC {r.get('vc_start')} -> {r.get('vc_end')}, "
                  f"pull {r.get('pull_ok')}, wall {r['wall_s']:.0f} s {r.get('error') or ''}")
        print(f"pll_lock_tr_short: pulled the right way from both sides: {rep['pull_ok']} "
              f"({rep['wall_s']:.0f} s)")
        return 0 if rep["pull_ok"] else 1
    rep = full(a.tstop or FULL_WINDOW, reanalyse=a.reanalyse)
    # complete: the transient reached its stop time (lock_tr.raw written at the end), not stopped
    # by a failure / a signal with only the last snapshot (lock_tr_part.raw) to analyse
    report.write(REPORTS / "pll_lock_tr.json", rep, complete=bool(rep["complete"]))
    print(f"pll_lock_tr: N={rep['n']} complete {rep['complete']}, simulated to "
          f"{rep.get('t_end_s', 0) * 1e6:.2f} us, lock {rep.get('lock_time_us')} us, final f error "
          f"{rep.get('final_ferr_ppm')} ppm, wall {rep['wall_s']:.0f} s (one ngspice thread) "
          f"{rep.get('error') or ''}")
    return 0
