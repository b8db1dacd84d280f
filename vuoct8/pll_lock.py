"""PLL lock transients (issue 5).

    python -m vuoct8.pll_lock behav [--n 56 57 58] [--jobs J]  Verilog-A oscillator + divider
        (bench model) around the transistor PFD / charge pump / filter -> reports/pll_lock_behav.json
    python -m vuoct8.pll_lock tr [--tstop WINDOW]  the transistor four-core ring,
        buffer and divider (prescaler + stdcell counter) in the loop -> reports/pll_lock_tr.json (benchmark: wall time,
        solver settings)
    python -m vuoct8.pll_lock tr --short   a short window of the same: the frequency must be
        pulled the right way -> reports/pll_lock_tr_short.json

Lock: the divided frequency (over a gate of GATE = 4 divided periods, from the divider's edge times) within
100 ppm of the reference, and the phase error (divider edge minus reference edge) within
PHASE_TOL of its final value, both from then to the end of the run. Lock time is measured from
the first reference edge.
"""
import argparse
import json
import math
import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

import numpy as np

from . import REPO, failed as failed_report, report, spice
from .worst import MISSING, worst as worst_of
from .pdk import stdcell_spice_dir
from . import pll_design

BEHAV_BENCH = REPO / "blocks/lo8_pll/benches/lo8_pll_lock_behav.spice"
VA = REPO / "blocks/lo8_vco_va/va/lo8_vco_va.va"
OSDI = REPO / "build/pll/lo8_vco_va.osdi"
NL = {k: REPO / f"blocks/{k}/netlist/{k}.spice" for k in ("lo8_pfd", "lo8_cp", "lo8_lf", "lo8_div", "lo8_buf", "lo8_pll")}
REPORTS = REPO / "reports"
BUILD = REPO / "build/pll/lock"
FREF = pll_design.FREF
VDD = 1.2
IBIAS = 10e-6
PPM = 100e-6
PHASE_TOL = 50e-12        # 0.72 deg of the 25 ns reference period
GATE = 4                  # frequency gate: 4 divided periods (100 ns)
TREF0 = 5e-9              # first reference edge
X0_FRAC = 0.3             # the divider starts 0.3 of a divided period ahead of the reference
VSTART = pll_design.VSTART
MAX_JOBS = 3
# maximum time step of the behavioural lock. The model's DIV edge is ~0.4 ns wide (SHARP); at 0.2 ns the
# interpolated edge times carried ~10 ps of numerical jitter, i.e. +-100 ppm in the 4-period
# frequency reading: N = 57 (VC 0.58 V) read "locked" only at 3.6 us although its phase had
# settled at ~1.3 us. N = 57 at 0.1 / 0.05 ns: 1.450 / 1.475 us (converged), at the same cost.
TMAX_BEHAV = 0.1e-9


def compile_va(out=OSDI):
    if out.exists() and out.stat().st_mtime > VA.stat().st_mtime:
        return out
    return spice.compile_va(VA, out)


def osdi_wrap(deck_text, osdi, run_dir, name):
    """Load the OSDI model before the circuit is parsed: the circuit goes into its own file,
    sourced by the control block after `osdi`."""
    head, _, rest = deck_text.partition(".control")
    body, _, _ = rest.partition(".endc")
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / f"{name}_circuit.cir").write_text(head + "\n.end\n")
    return (f"* {name}\n.control\nosdi {osdi}\nsource {name}_circuit.cir\n{body}\n.endc\n.end\n")


def vco_fit(n, corner="tt"):
    """Bench-model parameters from the oscillator's report for channel n."""
    tun = pll_design.tuning(corner)
    plan = pll_design.channel_plan(tun)[n]
    if plan["code"] is None:
        raise RuntimeError(f"N={n}: no bank code reaches {n * FREF / 1e9:.3f} GHz in 0.3-0.7 V")
    t = tun[plan["code"]]
    vs = np.linspace(0.3, 0.7, 9)
    fs = np.array([t["f"](v) for v in vs])
    c = np.polyfit(vs - 0.5, fs, 2)
    # the tuning port's capacitance, as pll_design measured it (reports/pll_design.json)
    cv = json.loads(report.read_path(REPORTS / "pll_design.json").read_text()).get("vtune_cap", {}).get("fit_c0_c1_c2")
    if cv is None:
        raise RuntimeError("reports/pll_design.json has no vtune_cap: run `make pll-design`")
    return dict(code=plan["code"], f0=float(c[2]), k1=float(c[1]), k2=float(c[0]),
                kvco=t["kvco"], vtune_lock_pred=plan["vtune"], cv=[float(x) for x in cv])


def stdcells_include():
    return f".include {stdcell_spice_dir() / 'sg13g2_stdcell.spice'}"


def corner_libs(mos="tt", pas="typ"):
    return (f".lib cornerMOSlv.lib mos_{mos}\n.lib cornerCAP.lib cap_{pas}\n"
            f".lib cornerRES.lib res_{pas}")


def read_raw(path):
    from spicelib import RawRead
    r = RawRead(str(path))
    t = np.abs(np.asarray(r.get_trace("time").get_wave(), dtype=float))
    out = dict(time=t)
    for name in r.get_trace_names():
        if name.lower() == "time":
            continue
        out[name.lower()] = np.asarray(r.get_trace(name).get_wave(), dtype=float)
    return out


def rising_edges(t, v, thr):
    s = v > thr
    i = np.nonzero(~s[:-1] & s[1:])[0]
    return t[i] + (thr - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def lock_analysis(t, ref, div, vc, n, vdd=VDD, kvco=None, tref0=TREF0, i_supply=None):
    """Lock time, final frequency error and phase error from the waveforms."""
    tr = rising_edges(t, ref, vdd / 2)
    td = rising_edges(t, div, vdd / 2)
    if len(td) < 6 or len(tr) < 6:
        return dict(locked=False, reason="too few edges", n_div_edges=len(td))
    # divided frequency over a gate of GATE reference periods (a counter's gate), per edge
    fdiv = GATE / (td[GATE:] - td[:-GATE])
    ferr = fdiv / FREF - 1.0
    tf = td[GATE:]
    # phase error: each divider edge against the nearest reference edge
    j = np.clip(np.searchsorted(tr, td), 1, len(tr) - 1)
    near = np.where(np.abs(tr[j] - td) < np.abs(tr[j - 1] - td), tr[j], tr[j - 1])
    pe = td - near
    tref = float(np.median(np.diff(tr)))
    pe = (pe + tref / 2) % tref - tref / 2      # edges past the last reference edge wrap too
    bad_f = np.nonzero(np.abs(ferr) > PPM)[0]
    t_f = tf[bad_f[-1] + 1] if len(bad_f) and bad_f[-1] + 1 < len(tf) else (tf[0] if not len(bad_f) else None)
    pe_final = float(np.median(pe[-5:]))
    bad_p = np.nonzero(np.abs(pe - pe_final) > PHASE_TOL)[0]
    t_p = td[bad_p[-1] + 1] if len(bad_p) and bad_p[-1] + 1 < len(td) else (td[0] if not len(bad_p) else None)
    # require a settled tail: at least 10 reference periods after the lock point
    locked = t_f is not None and t_p is not None and max(t_f, t_p) < t[-1] - 10 / FREF
    out = dict(locked=bool(locked),
               lock_time_s=(max(t_f, t_p) - tref0) if locked else None,
               t_freq_s=None if t_f is None else t_f - tref0,
               t_phase_s=None if t_p is None else t_p - tref0,
               final_ferr_ppm=float(np.mean(ferr[-5:]) * 1e6),
               final_phase_err_ps=pe_final * 1e12,
               vc_final=float(np.mean(vc[t > t[-1] - 200e-9])),
               n_div_edges=int(len(td)),
               ferr_trace=[[float(a), float(b)] for a, b in zip(tf[::1], ferr * 1e6)],
               pe_trace_ps=[[float(a), float(b) * 1e12] for a, b in zip(td, pe)])
    if locked:
        # how robust the lock is: after the lock point, the largest 4-period frequency reading
        # (its margin to the 100 ppm line), the phase error's spread, and the mean frequency
        # error over the whole locked tail (a bounded phase error means an exact lock: the
        # 4-period readings then are phase wobble divided by the gate, not a frequency offset)
        tl = max(t_f, t_p)
        mf = tf >= tl
        mp = td >= tl
        out["ferr_after_lock_max_ppm"] = float(np.max(np.abs(ferr[mf])) * 1e6)
        out["ferr_after_lock_rms_ppm"] = float(np.sqrt(np.mean(ferr[mf] ** 2)) * 1e6)
        out["pe_after_lock_pp_ps"] = float((np.max(pe[mp]) - np.min(pe[mp])) * 1e12)
        tdl = td[mp]
        out["ferr_locked_tail_mean_ppm"] = float(((len(tdl) - 1) / (tdl[-1] - tdl[0]) / FREF - 1) * 1e6) \
            if len(tdl) > 2 else None
        out["locked_tail_s"] = float(t[-1] - tl)
        # the last microsecond of the run: what the 4-period reading does long after lock
        ml = tf >= t[-1] - 1e-6
        if ml.any() and t[-1] - 1e-6 > tl:
            out["ferr_last_us_max_ppm"] = float(np.max(np.abs(ferr[ml])) * 1e6)
            out["ferr_last_us_rms_ppm"] = float(np.sqrt(np.mean(ferr[ml] ** 2)) * 1e6)
    # reference spur from the control-voltage ripple at 40 MHz over the last 20 periods
    if kvco and locked:
        t1 = t[-1] - 20 / FREF
        tu = np.linspace(t1, t1 + 20 / FREF, 20 * 256, endpoint=False)
        vu = np.interp(tu, t, vc)
        spec = np.fft.rfft(vu - vu.mean()) / len(vu) * 2
        a40 = float(np.abs(spec[20]))
        out["vc_ripple_40m_v"] = a40
        out["ref_spur_dbc"] = 20 * math.log10(max(kvco * a40 / (2 * FREF), 1e-20))
    if i_supply is not None and locked:
        m = t > t[-1] - 10 / FREF
        out["i_supply_locked_a"] = {k: float(-np.trapezoid(v[m], t[m]) / (t[m][-1] - t[m][0]))
                                    for k, v in i_supply.items()}
    return out


BEHAV_OPTIONS = "klu reltol=1e-4"
# divider output edge: tanh(SHARP sin(.)) gives a ~0.4 ns edge at 40 MHz, resolved by the
# 0.2 ns maximum step (a 40 ps edge stepped over in one step adds ~10 ps of numerical jitter)
SHARP = 20


def run_behav(n, tstop=6e-6, tmax=TMAX_BEHAV, root=BUILD / "behav", corner="tt", options=None,
              sharp=None):
    t0 = time.time()
    fit = vco_fit(n, corner)
    osdi = compile_va()
    nls = "\n".join([stdcells_include()] + [f".include {NL[k]}" for k in ("lo8_pfd", "lo8_cp", "lo8_lf")])
    # initial phase: divider edge X0_FRAC of a divided period after time 0 + reference delay
    d = spice.fill(BEHAV_BENCH.read_text(), corner_libs=corner_libs(), netlists=nls, temp=27.0,
                   vdd=VDD, ibias=IBIAS, f0=fit["f0"], k1=fit["k1"], k2=fit["k2"], fnom=n * FREF,
                   ndiv=n, x0=X0_FRAC * n, cv0=fit["cv"][0], cv1=fit["cv"][1], cv2=fit["cv"][2], vstart=VSTART, tref_delay=TREF0, tstop=tstop, tmax=tmax,
                   options=options or BEHAV_OPTIONS, sharp=sharp or SHARP)
    rd = Path(root) / f"n{n}"
    # one run with the deck's settings: it ends at tstop (simulated time) or fails. A run that
    # fails ("timestep too small" at a stiff flip-flop edge, ...) is reported failed (SimError:
    # the channel's error, a failed item of the report), never repeated with other settings.
    spice.run(osdi_wrap(d, osdi, rd, "lock"), rd, "lock")
    w = read_raw(rd / "lock.raw")
    a = lock_analysis(w["time"], w["v(ref)"], w["v(div)"], w["v(vc)"], n, kvco=fit["kvco"],
                      i_supply={"pfd": w["i(vddp)"], "cp": w["i(vddc)"]})
    a.update(n=n, fit=fit, seconds=time.time() - t0, points=int(len(w["time"])),
             solver=dict(options=options or BEHAV_OPTIONS, tmax=tmax))
    return a


def _behav_job(args):
    n, tstop, root, tmax = args
    try:
        return n, run_behav(n, tstop, root=root, tmax=tmax)
    except (spice.SimError, RuntimeError, OSError, KeyError) as e:
        return n, dict(n=n, error=str(e).splitlines()[0][:300])


def behav(ns, jobs, tstop=6e-6, root=BUILD / "behav", tmax=TMAX_BEHAV):
    t0 = time.time()
    res = {}
    with ProcessPoolExecutor(max(1, min(jobs, MAX_JOBS, len(ns)))) as ex:
        futs = [ex.submit(_behav_job, (n, tstop, root, tmax)) for n in ns]
        for f in as_completed(futs):
            n, r = f.result()
            res[n] = r
            lt = r.get("lock_time_s")
            print(f"pll_lock behav: N={n} " + (f"lock {lt * 1e6:.3f} us, final {r['final_ferr_ppm']:.2f} ppm, "
                  f"VC {r['vc_final']:.3f} V, {r['seconds']:.0f} s" if lt is not None else
                  f"NOT LOCKED ({r.get('error') or r.get('reason') or 'no lock'})"), flush=True)
    out = dict(behav_summary(res, ns),
               per_n={str(n): {k: v for k, v in res[n].items() if not k.endswith("trace") and k != "pe_trace_ps"}
                      for n in ns},
               traces={str(n): dict(ferr_ppm=res[n].get("ferr_trace"), pe_ps=res[n].get("pe_trace_ps"))
                       for n in ns},
               seconds=time.time() - t0, tstop_s=tstop,
               conditions=dict(corner="tt 27 C, PFD/CP 1.2 V", fref_mhz=FREF / 1e6, vco="behavioural", tstop=f"{tstop * 1e6:g} us",
                               model="lo8_vco_va (Verilog-A, OpenVAF) fitted to corners_short.json; "
                                     "ideal /N inside the model; PFD, CP, filter at transistor level",
                               start=f"filter precharged to {VSTART} V, divider {X0_FRAC} period ahead",
                               lock=f"divided frequency ({GATE}-period gate) within {PPM * 1e6:.0f} ppm and phase error "
                                    f"within {PHASE_TOL * 1e12:.0f} ps of final, to the end"))
    return out


def behav_summary(res, ns):
    """Worst lock time, reference spur and PFD+CP current over the channels `ns` (res: {n:
    run}). A run that failed is a failed item without a figure; a run that ended without
    lock is a failed item and its lock time +inf (never: the row fails). A figure missing or
    no number is a failed item; the worst is that of the channels that have it."""
    failed, lock, spur, cur = [], {}, {}, {}
    for n in ns:
        r = res.get(n) or {"error": "no result (the run did not run)"}
        if "error" in r:
            failed.append(f"pll_lock N={n}: {r['error']}")
            continue
        if not r.get("locked"):
            failed.append(f"pll_lock N={n}: not locked ({r.get('reason') or 'no lock within the run'})")
            lock[f"N={n}"] = float("inf")
            continue
        lt = r.get("lock_time_s", MISSING)
        lock[f"N={n}"] = lt * 1e6 if isinstance(lt, (int, float)) and not isinstance(lt, bool) else lt
        spur[f"N={n}"] = r.get("ref_spur_dbc", MISSING)
        i = r.get("i_supply_locked_a")
        cur[f"N={n}"] = (sum(i.values()) * 1e3 if isinstance(i, dict) and i
                         and not worst_of(i, max).invalid else MISSING)
    out = {}
    for key, items, what in (("lock_time_us", lock, "lock_time_s"), ("ref_spur_dbc", spur, "ref_spur_dbc"),
                             ("i_pfd_cp_ma", cur, "i_supply_locked_a")):
        w = worst_of(items, max)
        out[key] = w.value
        failed += [f"pll_lock {n}: {what} {w.reasons[n]}" for n in w.invalid]
    out["failed_items"] = failed
    return out


def plot_behav(rep, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(2, 1, figsize=(7, 6), sharex=True)
    for n, tr in rep["traces"].items():
        if tr.get("ferr_ppm"):
            a = np.array(tr["ferr_ppm"])
            ax[0].plot(a[:, 0] * 1e6, a[:, 1], label=f"N={n}")
        if tr.get("pe_ps"):
            b = np.array(tr["pe_ps"])
            ax[1].plot(b[:, 0] * 1e6, b[:, 1], label=f"N={n}")
    ax[0].set_ylabel("divided f error (ppm)")
    ax[0].set_yscale("symlog", linthresh=100)
    ax[0].axhspan(-100, 100, color="g", alpha=0.15)
    ax[1].set_ylabel("phase error (ps)")
    ax[1].set_xlabel("time (us)")
    ax[0].legend()
    ax[0].set_title("PLL lock, Verilog-A oscillator, transistor PFD/CP/filter")
    fig.tight_layout()
    fig.savefig(path, dpi=90)
    plt.close(fig)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("what", choices=("behav", "tr"))
    ap.add_argument("--n", type=int, nargs="+", default=list(pll_design.NS))
    ap.add_argument("--jobs", type=int, default=3)
    ap.add_argument("--tstop", type=float, default=None)
    ap.add_argument("--short", action="store_true")
    ap.add_argument("--netlist", choices=["schematic", "extracted"], default="schematic",
                    help="behav: the VCO fitted to the extracted ring's tuning (corners_short_pex.json) "
                         "-> reports/<report>_pex.*")
    ap.add_argument("--reanalyse", action="store_true",
                    help="tr: analyse the last full run as it stands on disk (no new simulation)")
    ap.add_argument("--tmax", type=float, default=TMAX_BEHAV, help="behav: maximum time step")
    ap.add_argument("--report", default="pll_lock_behav", help="behav: report name (reports/NAME.json, .png)")
    a = ap.parse_args(argv)
    REPORTS.mkdir(exist_ok=True)
    if a.what == "behav":
        from . import ring
        if a.netlist == "extracted":
            if not report.read_path(REPORTS / "corners_short_pex.json").is_file():
                print("pll_lock behav: reports/corners_short_pex.json missing: run `make pex-corners`", file=sys.stderr)
                return 2
            os.environ[ring.NETLIST_ENV] = "extracted"
        sfx = ring.suffix()
        name = a.report + sfx
        rep = behav(a.n, a.jobs, a.tstop or 6e-6, root=BUILD / name, tmax=a.tmax)
        rep["conditions"]["netlist"] = a.netlist
        unreachable = [n for n, r in rep["per_n"].items() if "no bank code reaches" in (r.get("error") or "")]
        if sfx and unreachable:
            # a channel the oscillator cannot reach never locks: +inf (the row fails), not a gap
            rep["lock_time_us"] = float("inf")
            rep["unreachable_channels"] = unreachable      # failed items already (their runs' errors)
        if sfx:
            rep["conditions"]["model"] = rep["conditions"]["model"].replace("corners_short.json", "corners_short_pex.json")
        plot_behav(rep, REPORTS / f"{name}.png")
        rep.pop("traces")
        failed_report.write(REPORTS / f"{name}.json", rep,
                            inputs=[REPORTS / "pll_design.json", REPORTS / f"corners_short{sfx}.json"])
        if sfx:
            print(f"pll_lock behav (extracted): worst lock {rep['lock_time_us']} us, ref spur {rep['ref_spur_dbc']} dBc")
            return 0
        print(f"pll_lock behav: worst lock {rep['lock_time_us']} us, ref spur {rep['ref_spur_dbc']} dBc, "
              f"PFD+CP {rep['i_pfd_cp_ma']} mA, {rep['seconds']:.0f} s")
        if a.report == "pll_lock_behav":
            from .pll_tr import current
            current()
        return 0
    from . import pll_tr
    return pll_tr.main(a)


if __name__ == "__main__":
    sys.exit(main())
