"""Characterisation of the ring: corners with tuning curves, Monte Carlo, phase noise, stress.

    python -m vuoct8.charz corners [--short] [--jobs N]   corner table + tuning (reports/corners*)
    python -m vuoct8.charz points [--vdd 0.9 1.0 1.1] [--jobs N]   the full set's points at those supplies,
                                                           nominal code: current, settled stress, IREF
                                                           headroom (reports/corners_points.json)
    python -m vuoct8.charz startcheck [--jobs N]           the full set's cheap start against the noisy
                                                           start at the CI corners (reports/corners_start_check.*)
    python -m vuoct8.charz mc [--samples 40] [--jobs N]    phase error at TT, start-up at the slow
                                                           corner, per fixed-seed sample (reports/mc*)
    python -m vuoct8.charz pn                              eq. (26) from the TT swing, an AC run of
                                                           the tank (Q, R) and the op gm (reports/pn.json)
    python -m vuoct8.charz area                            area estimate from footprints (reports/area.json)

Each run is one ngspice transient of the ring, single-threaded; runs go side by side, as many
as --jobs (default: parallel.default_jobs()). Each batch prints one progress line.
"""
import argparse
import json
import math
import os
import sys
import time
from pathlib import Path

import numpy as np

from . import REPO, design, failed as failed_report, netlist, report, ring, spec, spice, wiring
from .parallel import default_jobs, pmap
from .worst import MISSING, why_invalid, worst as worst_of
from .design import libs
from .theory.phasenoise import eq26_phase_noise_dbc, f_min

REPORTS = REPO / "reports"
BUILD = REPO / "build/charz"

# corner = MOS section + passive (cap_cmim and rppd together) + temperature + supply.
# slow: everything that lowers the frequency and the loop gain; fast: the opposite.
CI_CORNERS = {
    "tt": dict(mos="tt", pas="typ", temp=27.0, vdd=1.0),
    "slow": dict(mos="ss", pas="wcs", temp=125.0, vdd=0.9),
    "fast": dict(mos="ff", pas="bcs", temp=-40.0, vdd=1.1),
}
VTUNE_STEPS = [0.3, 0.4, 0.6, 0.7, 0.5]      # full set: the last step is the nominal one, measured fully
VTUNE_STEPS_SHORT = [0.3, 0.7, 0.5]          # CI: the range ends, then the nominal point
# the full set (cheap start): the CI form's steps, so each window is the one `charz startcheck`
# compares against the noisy start; 0.4 and 0.6 V would cost 28 ns more per run (~+55 %), left
# out to finish the 135 corners on the day (Kvco from the range ends, as the CI form)
VTUNE_STEPS_FULL = VTUNE_STEPS_SHORT
T_STEP = 20e-9                               # each later VTUNE step (the last 12 ns measured)
T_LAST = 30e-9                               # the nominal 0.5 V step (the last 20 ns measured)
TSTEP = 10e-12                               # time step of the characterisation runs (44 points a
                                             # period; against 5 ps see docs/hand-analysis.md#time-step)
# (first window length, step, its window, last step, its window): the noisy start's (the CI
# form) and the cheap start's. Each window's f is 10 periods from the window's start (<= 11
# periods, 5.5 ns at 2.0 GHz), so the cheap start's windows keep where f is measured -- 25 ns
# after the start, 8 ns after a VTUNE step, 10 ns into the nominal 0.5 V step -- and end
# sooner: the first after 6 ns (the VTUNE step follows at 31 ns), a step's after 6 ns
WINDOWS = dict(ramp=(15e-9, T_STEP, 12e-9, T_LAST, 20e-9), op=(6e-9, 14e-9, 6e-9, 25e-9, 15e-9))
CODES = (0, 1, 2, 3)
# LV MOS VGS <= 1.65 V at 125 C (ihp-sg13g2/libs.doc/doc/SG13G2_os_process_spec.pdf sec. 2.1):
# the limit of the spec row device_stress, read from the table
MAX_RATING = spec.row("device_stress")["limit"]["max"]


def tuning_band():
    """(low, high) in Hz: the band the tuning row judges, from its `at.band_ghz` in the table."""
    lo, hi = spec.row("tuning")["at"]["band_ghz"]
    return lo * 1e9, hi * 1e9


# The noisy start's first tuning window ends at T_FIRST_RAMP at every corner: the start-up row's
# limit (a ring not started by then fails that row anyway). Until issue 35 the slow, hot or
# 0.9 V corners waited 460 ns (the ring of before issue 25 reached its swing at ~330 ns there);
# since the current-defined bias of issue 25 every start-up sample at ss/wcs/125 C/0.9 V reached
# 90 % of its swing by 90 ns (40 samples). The windows at 200 ns against those at 460 ns, code
# by code on the same seeds: reports/bench_compare.json (make bench-compare, docs/ci.md).
T_FIRST_RAMP = spec.row("startup_09")["limit"]["max"] / 1e9       # the table says ns


def t_first(c):
    """End of the noisy start's first tuning window at corner c: T_FIRST_RAMP at every corner."""
    return T_FIRST_RAMP


# ------------------------------------------------------------------------------ the cheap start
# The full set's tuning runs (`make corners`, 135 corners x 4 codes) start from the DC operating
# point instead of the noisy supply ramp (bench lo8_ring_tune_op, docs/aac.md#cheap-start): the
# supply is DC, the bias is fully up in the OP (VBG, the soft start's clamp off, VBT at its
# no-swing value, the amplitude loop idle), and a bench-side current drive across each core's
# tank gives the ring the wanted eight-phase state: I_j = I_KICK sin(2 pi F_KICK t - j 45 deg)
# into OUTj (out of OUTj+4), tapered linearly to zero at T_KICK. After it the drive is gone
# (a zero current source); the ring's own loop gain and amplitude loop take the swing to their
# steady state, or a ring that cannot sustain oscillation decays and fails the window check
# (vdiff pp > 0.2 V). A tuning measurement, not a start-up claim: start-up from noise is
# measured by the CI short form and the Monte Carlo start-up bench (noisy ramp, unchanged).
# f is first measured from 25 ns (the first window ends at T_FIRST_OP, WINDOWS["op"]); what
# settles by then and how far, against the noisy start, is `charz startcheck`
# (reports/corners_start_check.*).
I_KICK = 4e-3
F_KICK = 2.27e9
T_KICK = 3e-9
T_FIRST_OP = 31e-9
START_OP_TEXT = (f"DC supply, transient from the operating point; tanks driven by an eight-phase current "
                 f"{I_KICK * 1e3:.0f} mA sin(2 pi {F_KICK / 1e9:.2f} GHz t - j 45 deg) tapered to 0 at "
                 f"{T_KICK * 1e9:.0f} ns; first window {(T_FIRST_OP - WINDOWS['op'][0]) * 1e9:.0f}-{T_FIRST_OP * 1e9:.0f} ns")


def cheap_start(i0=I_KICK, f0=F_KICK, tk=T_KICK):
    """Bench lines of the cheap start: one B current source per core, from OUTj+4 (DN) into
    OUTj (DP), the wanted mode's pattern (OUTk lags OUT0 by k 45 deg). At t = 0 (the OP) it
    carries i0 sin(-j 45 deg): the tanks' inductors start with that current."""
    lines = [f"* cheap start (vuoct8.charz.cheap_start): {START_OP_TEXT}"]
    for j in range(4):
        lines.append(f"BKICK{j} OUT{j + 4} OUT{j} I={i0:g}*sin({2 * math.pi * f0:.8g}*time-{j * math.pi / 4:.8f})"
                     f"*max(0,1-time/{tk:g})")
    return "\n".join(lines)


STRESS_NOTE = ("full set (cheap start): the stress is the settled one, from the first tuning window on; "
               "the whole-transient stress including start-up is the CI short form's, at its three "
               "extremes (reports/corner_tt/slow/fast.json, reports/corners_short.md)")


def first_window_end(c, start):
    return t_first(c) if start == "ramp" else T_FIRST_OP


# The CI short form's starts, code by code: the nominal code from the noisy supply ramp (its run
# gives the corner's start-up, whole-transient stress and every figure), the other three codes,
# which give only their tuning range, from the operating point (the cheap start), their first
# window ending at T_FIRST_OP_CI. The cheap start's f settles with VBT (tau ~15-20 ns): ten
# periods from 25 ns (T_FIRST_OP, the full set's) read f up to 0.20 % above the noisy start,
# from 64 ns within 0.05 % (settling runs at tt, slow and fast, docs/ci.md); each window of
# both forms, code by code: reports/bench_compare.json.
T_FIRST_OP_CI = 70e-9


def ci_start(code):
    """(start, end of the first window) of code `code` in the CI short form."""
    if code == design.load_design()["code_nominal"]:
        return "ramp", T_FIRST_RAMP
    return "op", T_FIRST_OP_CI


def full_corners():
    out = {}
    for mos in ("tt", "ss", "ff", "sf", "fs"):
        for pas in ("typ", "bcs", "wcs"):
            for temp in (-40.0, 27.0, 125.0):
                for vdd in (0.9, 1.0, 1.1):
                    out[f"{mos}_{pas}_{int(temp)}C_{vdd:.1f}V"] = dict(mos=mos, pas=pas, temp=temp, vdd=vdd)
    return out


def jobs_default():
    return default_jobs()


# ------------------------------------------------------------------------------ tuning runs
def tuning_timeline(steps=VTUNE_STEPS, t0=120e-9, nominal=True, windows=WINDOWS["ramp"]):
    """(pwl string, [(v, t_from, t_to)] measuring windows, t_stop). Without `nominal` the
    final 0.5 V step is left out (codes other than the nominal one need only the range).
    t0: the end of the first window; windows: see WINDOWS."""
    first, t_step, w_step, t_last, w_last = windows
    steps = list(steps) if nominal else [v for v in steps[:-1]]
    pts, wins, t = [(0.0, steps[0])], [], t0
    wins.append((steps[0], t0 - first, t0))
    for i, v in enumerate(steps[1:], 1):
        last = nominal and i == len(steps) - 1
        dur = t_last if last else t_step
        pts += [(t, pts[-1][1]), (t + 0.2e-9, v)]
        wins.append((v, t + dur - (w_last if last else w_step), t + dur))
        t += dur
    pwl = "pwl(" + " ".join(f"{a:.4g} {b:.4g}" for a, b in pts) + ")"
    return pwl, wins, t


def window_control(wins):
    lines = ["let vdiff = v(out0) - v(out4)"]
    for i, (_v, a, b) in enumerate(wins):
        lines += [f"meas tran tw{i}a when vdiff=0 rise=1 td={a:.6g}",
                  f"meas tran tw{i}b when vdiff=0 rise=11 td={a:.6g}",
                  f"meas tran ppw{i} pp vdiff from={a:.6g} to={b:.6g}"]
    return "\n".join(lines)


def window_freqs(m, wins):
    out = []
    for i, (v, _a, b) in enumerate(wins):
        # the 10 periods must end inside the window (before the next VTUNE step)
        ok = f"tw{i}b" in m and m.get(f"ppw{i}", 0) > 0.2 and m[f"tw{i}b"] <= b + 0.25e-9
        out.append(dict(vtune=v, f=(10.0 / (m[f"tw{i}b"] - m[f"tw{i}a"])) if ok else None,
                        vdiff_pp=m.get(f"ppw{i}")))
    return out


REUSE_ENV = "VUOCT8_REUSE_RUNS"


def run_deck(deck, run_dir, name):
    """spice.run, and the run's seconds beside its log (<name>.seconds). With the environment's
    VUOCT8_REUSE_RUNS=1 (`--reuse`) a run whose stored deck is identical to this one (comment
    lines aside) and whose log is complete is read back instead of simulated again (e.g.
    `charz startcheck` reading the full set's runs); its seconds are the stored ones, or the
    time from its deck's to its log's writing. Returns (measurements, seconds, reused)."""
    run_dir = Path(run_dir)
    cir, log, sec = run_dir / f"{name}.cir", run_dir / f"{name}.log", run_dir / f"{name}.seconds"
    def body(text):          # the deck without its comment lines (they do not simulate)
        return [ln for ln in text.splitlines() if not ln.lstrip().startswith("*")]
    if os.environ.get(REUSE_ENV) == "1" and cir.is_file() and log.is_file() and body(cir.read_text()) == body(deck):
        text = log.read_text()
        if "ngspice-45 done" in text and not any(
                w in text.lower() for w in ("fatal", "simulation(s) aborted", "timestep too small")):
            m = spice.parse_meas(text)
            m["_run_dir"] = str(run_dir)
            # a run without its .seconds (runs before this file was kept): the simulator's wall
            # time from the deck written to the log written
            t_a, t_b = cir.stat().st_mtime, log.stat().st_mtime
            m["_span"] = (t_a, t_b)
            return m, float(sec.read_text()) if sec.is_file() else t_b - t_a, True
    t0 = time.time()
    m = spice.run(deck, run_dir, name)
    seconds = time.time() - t0
    sec.write_text(f"{seconds:.3f}\n")
    m["_span"] = (t0, time.time())
    return m, seconds, False


DEVICES = None


def devices():
    global DEVICES
    if DEVICES is None:
        subs = netlist.parse_subckts(ring.netlists_in_use())
        top = "XLO VDD 0 IREF VTUNE B0 B1 OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 lo8_ring".split()
        DEVICES = netlist.mos_devices(subs, top)
    return DEVICES


def corner_code_run(args):
    """One corner, one bank code: VTUNE stepped; the nominal code also gets figures + stress.
    start: "ramp" (the noisy supply ramp, lo8_ring_tran: the CI short form's nominal code) or
    "op" (the cheap start, lo8_ring_tune_op: the full set, and the CI form's other codes). With
    "op" the whole-transient stress holds the bench's drive, so only the settled stress (from
    the first window on) is kept. A 7th item: the end of the first window, where it is not
    first_window_end's (the CI form's codes, ci_start; the bench comparison's old form)."""
    name, c, code, root, steps, start = args[:6]
    t_end_first = args[6] if len(args) > 6 else first_window_end(c, start)
    nominal = code == design.load_design()["code_nominal"]
    pwl, wins, tstop = tuning_timeline(steps, t_end_first, nominal or steps == VTUNE_STEPS,
                                       WINDOWS[start])
    save, stress = netlist.stress_control(devices(), t_settled=wins[0][1]) if nominal else ("", "")
    extra = window_control(wins) + ("\n" + stress if stress else "")
    t0 = time.time()
    try:
        d = ring.deck(corner_libs=libs(c["mos"], c["pas"]), temp=c["temp"], vdd=c["vdd"],
                      code=code, vtune=pwl, tstop=tstop, tm=wins[-1][1], tstep=TSTEP, extra_save=save,
                      extra_control=extra, start=None if start == "ramp" else cheap_start())
        m, seconds, reused = run_deck(d, Path(root) / name / f"code{code}", "lo8_ring_tune")
    except spice.SimError as e:
        return (name, code), dict(error=str(e).splitlines()[0], seconds=time.time() - t0)
    r = dict(windows=window_freqs(m, wins), seconds=seconds, sim_ns=tstop * 1e9, start=start, span=m.get("_span"))
    if reused:
        r["reused"] = True
    if nominal:
        try:
            fig = ring.figures(m)
            fig.pop("raw", None)
            r["figures"] = fig
        except ValueError as e:
            # a measure that failed: the code's error (one line, its windows kept), not an
            # exception that ends the whole corner set (pmap re-raises it)
            r["error"] = str(e).splitlines()[0]
        r.update(stress_figures(devices(), m, start))
    return (name, code), r


def _stress_items(rows):
    return {f"{x['device']} |v{q}|": x[f"v{q}"] for x in rows for q in ("gs", "ds", "gd")}


def stress_figures(devs, m, start):
    """The stress figures of one run: the largest |Vgs|, |Vds|, |Vgd| of any device over the
    settled part (stress_settled_max) and, for the noisy-ramp start, over the whole transient
    (stress_max; None for the cheap start, whose whole transient holds the bench's drive).
    A device whose measurement is missing or no number is a failed item (`failed_items`),
    never counted as 0 V; the maximum is that of the devices measured."""
    ss = netlist.stress_summary(devs, m, prefix="ss")
    st = netlist.stress_summary(devs, m) if start == "ramp" else ss
    w_ss = worst_of(_stress_items(ss), max)
    failed = w_ss.failed("stress (settled)")
    out = dict(stress_settled_max=w_ss.value, stress_max=None)
    if start == "ramp":
        w_st = worst_of(_stress_items(st), max)
        out["stress_max"] = w_st.value
        failed += w_st.failed("stress")

    def dev_max(x):
        v = worst_of(_stress_items([x]), max).value
        return float("-inf") if v is None else v
    out.update(stress_worst=max(st, key=dev_max) if st else None, stress=st, failed_items=failed)
    return out


def coverage(per_code, band=None):
    """Band covered by the union of the codes' ranges (VTUNE 0.3-0.7), adjacent codes overlapping."""
    band = band or tuning_band()
    ranges = []
    for code in CODES:
        wins = per_code.get(code, {}).get("windows", [])
        fs = [w["f"] for w in wins if w["f"]]
        if not wins or len(fs) < len(wins):
            return False, ranges
        ranges.append((code, min(fs), max(fs)))
    rs = sorted(ranges, key=lambda x: x[1])
    overlap = all(rs[i][2] >= rs[i + 1][1] for i in range(len(rs) - 1))
    covered = rs[0][1] <= band[0] and rs[-1][2] >= band[1] and overlap
    return covered, ranges


def kvco(windows):
    pts = [(w["vtune"], w["f"]) for w in windows if w["f"]]
    if len(pts) < 2:
        return None
    v, f = np.array(pts).T
    return float(np.polyfit(v, f, 1)[0])


def coverage_margins(ranges, band=None):
    """Hz by which the codes' union reaches past the band's ends (low, high) and the smallest
    overlap of adjacent codes (negative: a gap); None where a code has no range."""
    band = band or tuning_band()
    if len(ranges) < len(CODES):
        return dict(low=None, high=None, overlap_min=None)
    rs = sorted(ranges, key=lambda x: x[1])
    return dict(low=band[0] - rs[0][1], high=rs[-1][2] - band[1],
                overlap_min=min(rs[i][2] - rs[i + 1][1] for i in range(len(rs) - 1)))


def corner_summary(name, c, per_code):
    nom = design.load_design()["code_nominal"]
    covered, ranges = coverage(per_code)
    fig = per_code.get(nom, {}).get("figures", {})
    out = dict(name=name, conditions=dict(corner=name, mos=c["mos"], passive=c["pas"],
                                          temp=c["temp"], vdd=c["vdd"]),
               tuning_covered=1 if covered else 0, code_ranges=ranges, margins=coverage_margins(ranges),
               kvco={code: kvco(per_code[code]["windows"]) for code in per_code
                     if "windows" in per_code[code]},
               curves={code: per_code[code].get("windows") for code in per_code},
               errors={code: per_code[code]["error"] for code in per_code if "error" in per_code[code]},
               starts={code: per_code[code].get("start") for code in per_code},
               seconds=sum(per_code[k].get("seconds") or 0 for k in per_code), figures=fig)
    out["failed_items"] = corner_failed(name, per_code, nom)
    # the IREF pin's voltage needs no oscillation: carried whenever the nominal code's run has it
    out.update({k: fig[k] for k in IREF_KEYS if k in fig})
    if fig.get("oscillating"):
        out.update(f=fig["f"], i_core_max=fig["i_core_max"], right_mode=1 if fig["right_mode"] else 0,
                   worst_adj_err_deg=fig["worst_adj_err_deg"], gain_gd=fig["gain_gd"],
                   drain_amp=fig["drain_amp"], gate_max=fig["gate_max"],
                   stress_max=per_code[nom]["stress_max"], stress_worst=per_code[nom]["stress_worst"],
                   stress=per_code[nom]["stress"], stress_settled_max=per_code[nom]["stress_settled_max"])
    else:
        out.update(right_mode=0, oscillating=False)
    return out


# the nominal code's figures the spec rows and the corner table read
FIGURE_KEYS = ("f", "i_core_max", "worst_adj_err_deg", "drain_amp", "gain_gd", "iref_headroom")
# the IREF pin's figures (vuoct8/ring.py iref_figures), carried by a corner that did not oscillate too
IREF_KEYS = ("v_iref_max", "iref_headroom")


def corner_failed(name, per_code, nom):
    """A corner's failed items: a code's run that failed or did not run, a tuning window
    without a frequency, the nominal code not oscillating or lacking a figure, a device
    without its stress measurement."""
    out = []
    for code in CODES:
        r = per_code.get(code)
        if r is None:
            out.append(f"corner {name} code {code}: no result (the run did not run)")
            continue
        if "error" in r:
            out.append(f"corner {name} code {code}: {r['error']}")
            continue
        for wdw in r.get("windows") or []:
            if worst_of({"f": wdw.get("f")}, max).invalid:
                out.append(f"corner {name} code {code}: no frequency in the window at VTUNE "
                           f"{wdw.get('vtune')} V (not oscillating there)")
    r = per_code.get(nom) or {}
    if "error" not in r and r:
        fig = r.get("figures") or {}
        if not fig.get("oscillating"):
            out.append(f"corner {name}: the nominal code did not oscillate")
        else:
            out += worst_of({k: fig.get(k, MISSING) for k in FIGURE_KEYS}, max).failed(f"corner {name} figure")
        out += [f"corner {name}: {t}" for t in r.get("failed_items") or []]
    return out


def run_corners(corners, jobs, root, tag, steps=VTUNE_STEPS, start="ramp"):
    """start: "ramp", "op", or "ci" (each code's start and first window from ci_start)."""
    if start == "ci":
        items = [(n, c, code, root, steps) + ci_start(code) for n, c in corners.items() for code in CODES]
    else:
        items = [(n, c, code, root, steps, start) for n, c in corners.items() for code in CODES]
    t0 = time.time()
    res = pmap(corner_code_run, items, jobs, f"corners{tag}")
    table = {}
    for n, c in corners.items():
        table[n] = corner_summary(n, c, {code: res[(n, code)] for code in CODES})
    wall = time.time() - t0
    reused = sum(1 for k in res if res[k].get("reused"))
    spans = [res[k]["span"] for k in res if res[k].get("span")]
    if reused and spans:     # runs read back (--reuse): the wall time is that of the runs themselves
        wall = max(b for _a, b in spans) - min(a for a, _b in spans)
    sims = [res[k]["seconds"] for k in res if res[k].get("seconds") is not None]
    ns = sum(res[k].get("sim_ns", 0) for k in res)
    return table, dict(wall_s=wall, runs=len(items), s_per_run=float(np.mean(sims)), jobs=jobs,
                       s_per_corner=float(sum(sims)) / len(corners), cpu_s=float(sum(sims)),
                       simulated_ns=ns, s_per_simulated_ns=float(sum(sims)) / max(ns, 1), start=start,
                       reused_runs=reused)


def cmd_corners(a):
    corners = CI_CORNERS if a.short else full_corners()
    tag = "_short" if a.short else ""
    sfx = ring.suffix()
    # the CI short form: the nominal code from the noisy supply ramp (start-up and whole-transient
    # stress), the other codes from the operating point (ci_start); the full set: the cheap start
    # for every code (tuning and settled figures; docs/aac.md#cheap-start)
    start = "ci" if a.short else "op"
    table, speed = run_corners(corners, a.jobs, BUILD / f"corners{tag}{sfx}", tag + sfx,
                               VTUNE_STEPS_SHORT if a.short else VTUNE_STEPS_FULL, start)
    REPORTS.mkdir(exist_ok=True)
    # reports/corner_{tt,slow,fast}.json (read by the spec table) come from the short form only:
    # its noisy start gives the start-up and whole-transient stress the rows need
    if a.short:
        for n in CI_CORNERS:
            if n in table:
                failed_report.write(REPORTS / f"corner_{n}{sfx}.json", table[n])
    worst = worst_over(table, start)
    out = dict(short=a.short, speed=speed, worst=worst, netlist="extracted" if sfx else "schematic",
               start=(f"nominal code: noisy supply ramp (lo8_ring_tran), first window ending at {T_FIRST_RAMP * 1e9:.0f} ns; "
                      f"other codes: {START_OP_TEXT.split('; first window')[0]} (lo8_ring_tune_op), first window "
                      f"ending at {T_FIRST_OP_CI * 1e9:.0f} ns") if a.short else START_OP_TEXT + " (lo8_ring_tune_op)",
               stress_note=None if a.short else STRESS_NOTE,
               conditions=dict(corner="all" if not a.short else "tt/slow/fast"),
               table={n: {k: v for k, v in t.items() if k not in ("curves", "stress_worst", "stress", "figures")}
                      for n, t in table.items()})
    # the run's failed items: every corner's, and a figure a corner lacks without naming it
    out["failed_items"] = [t for v in table.values() for t in v.get("failed_items") or []] + worst["failed_items"]
    failed_report.write(REPORTS / f"corners{tag}{sfx}.json", out)
    write_corner_md(table, speed, REPORTS / f"corners{tag}{sfx}.md", worst=None if a.short else worst)
    if a.tt_json:
        write_tt_from_corner(table["tt"])
    plot_tuning(table, REPORTS / f"tuning{tag}{sfx}.png")
    print(f"corners{tag}{sfx}: {len(table)} corners, {speed['runs']} runs, {speed['s_per_run']:.0f} s per run, "
          f"{speed['wall_s']:.0f} s wall; tuning covered at all: {worst['tuning_covered']}"
          + ("" if a.short else f" ({worst['corners_covered']}/{len(table)} corners covered)"))
    return 0


# ------------------------------------------------------------------------------ supply points
# The current, the settled stress and the IREF headroom at every point of the full set (5 MOS x
# 3 passive x 3 temperatures x 3 supplies): the full set's own bench and runs (cheap start, the
# same VTUNE steps, the same run folders, so `make corners REUSE=1` reads them back), the nominal
# code only: the full set measures these figures on that code alone; its other codes give tuning.
POINT_SUPPLIES = (0.9, 1.0, 1.1)
POINT_KEYS = ("i_core_max", "stress_settled_max", "iref_headroom")


def point_summary(name, c, r):
    """One point's figures from its nominal-code run: a run that failed, a ring that did not
    oscillate or a figure missing is a failed item (never a zero)."""
    out = dict(name=name, conditions=dict(corner=name, mos=c["mos"], passive=c["pas"], temp=c["temp"],
                                          vdd=c["vdd"]), seconds=r.get("seconds"), failed_items=[])
    if "error" in r:
        out["failed_items"].append(f"point {name}: {r['error']}")
        return out
    fig = r.get("figures") or {}
    out.update(oscillating=bool(fig.get("oscillating")), f=fig.get("f"), drain_amp=fig.get("drain_amp"),
               i_core_max=fig.get("i_core_max"), iref_headroom=fig.get("iref_headroom"),
               v_iref_max=fig.get("v_iref_max"), stress_settled_max=r.get("stress_settled_max"))
    if not fig.get("oscillating"):
        out["failed_items"].append(f"point {name}: the nominal code did not oscillate")
    out["failed_items"] += worst_of({k: out.get(k, MISSING) for k in POINT_KEYS}, max).failed(f"point {name}")
    out["failed_items"] += [f"point {name}: {t}" for t in r.get("failed_items") or []]
    return out


def points_worst(table):
    """The worst of each figure over the points, by supply: the largest current and settled
    stress, the least IREF headroom. A point without the figure is named in failed_items."""
    failed, out = [], {}
    for key, fn, name in (("i_core_max", max, "i_core_max"), ("stress_settled_max", max, "stress_settled_max"),
                          ("iref_headroom", min, "iref_headroom_min")):
        r = worst_of({n: v.get(key, MISSING) for n, v in table.items()}, fn)
        out[name] = r.value
        out[name + "_at"] = next((n for n, v in table.items() if v.get(key) == r.value), None) \
            if r.value is not None else None
        failed += [t for t in r.failed(f"points {key}") if t not in failed]
        label = name + "_by_vdd"
        out[label] = {}
        for vdd in sorted({v["conditions"]["vdd"] for v in table.values()}):
            tag = "vdd_" + f"{vdd:.1f}".replace(".", "v")
            r = worst_of({n: v.get(key, MISSING) for n, v in table.items()
                          if abs(v["conditions"]["vdd"] - vdd) < 1e-6}, fn)
            out[label][tag] = r.value
            out[label][tag + "_at"] = next((n for n, v in table.items() if abs(v["conditions"]["vdd"] - vdd) < 1e-6
                                             and v.get(key) == r.value), None) if r.value is not None else None
            failed += [t for t in r.failed(f"points {key} {tag}") if t not in failed]
    out["failed_items"] = failed
    return out


def cmd_points(a):
    corners = {n: c for n, c in full_corners().items() if any(abs(c["vdd"] - v) < 1e-6 for v in a.vdd)}
    nom = design.load_design()["code_nominal"]
    sfx = ring.suffix()
    root = BUILD / f"corners{sfx}"          # the full set's run folders: its runs, read back by --reuse
    t0 = time.time()
    res = pmap(corner_code_run, [(n, c, nom, root, VTUNE_STEPS_FULL, "op") for n, c in corners.items()],
               a.jobs, f"points{sfx}")
    table = {n: point_summary(n, c, res[(n, nom)]) for n, c in corners.items()}
    worst = points_worst(table)
    sims = [r.get("seconds") for r in res.values() if r.get("seconds") is not None]
    out = dict(worst=worst, netlist="extracted" if sfx else "schematic",
               start=START_OP_TEXT + " (lo8_ring_tune_op), nominal code only",
               stress_note=STRESS_NOTE, supplies=list(a.vdd), code=nom,
               speed=dict(runs=len(res), wall_s=time.time() - t0, jobs=a.jobs,
                          s_per_run=float(np.mean(sims)) if sims else None),
               conditions=dict(corner="all"),
               table=table)
    out["failed_items"] = [t for v in table.values() for t in v["failed_items"]] + worst["failed_items"]
    failed_report.write(REPORTS / f"corners_points{sfx}.json", out)
    w = worst
    print(f"points{sfx}: {len(table)} points ({', '.join(f'{v:.1f}' for v in a.vdd)} V), "
          f"worst current {w['i_core_max_by_vdd']}, settled stress {w['stress_settled_max_by_vdd']}, "
          f"least IREF headroom {w['iref_headroom_min_by_vdd']}"
          + (f"; INCOMPLETE: {out['failed_items'][:5]}" if out["failed_items"] else ""))
    return 0


def write_tt_from_corner(t):
    """reports/tt.json from the TT corner's nominal-code run (CI: saves a separate TT run).
    The figures come from its final window, VTUNE 0.5 V after the 0.3 and 0.7 V steps."""
    from . import tt
    sizing = json.loads(report.read_path(design.REPORT).read_text())
    res = tt.compare(sizing, dict(t["figures"]))
    res["conditions"] = dict(corner="tt", temp=27.0, vdd=1.0, code=sizing["design"]["code_nominal"],
                             vtune=sizing["design"]["vtune_mid"], source="corner tt, nominal code, final window",
                             netlist="extracted" if ring.extracted() else "schematic")
    res["seconds"] = t["seconds"]
    res["failed_items"] = list(t.get("failed_items") or [])      # the corner's: its figures are these
    failed_report.write(REPORTS / f"tt{ring.suffix()}.json", res)


def worst_over(table, start="ramp"):
    """The worst of each figure over the corners. A corner whose figure is missing or no number
    is named in `failed_items` (unless the corner names its own failed items already: a corner
    that did not oscillate lacks every figure); the worst is that of the corners that have it.
    `start`: "op" (the full set's cheap start) has no whole-transient stress: not a failure
    ("ci": the nominal code, which carries the stress, starts from the noisy ramp)."""
    vals = list(table.values())
    failed = []
    named = {v["name"] for v in vals if v.get("failed_items")}

    def w(items, fn, what):
        r = worst_of(items, fn)
        for n in r.invalid:
            t = f"corners {what} {n}: {r.reasons[n]}"
            if n not in named and t not in failed:       # i_core_max: overall and by supply
                failed.append(t)
        return r.value

    def agg(key, fn, among=None):
        return w({v["name"]: v.get(key, MISSING) for v in (vals if among is None else among)}, fn, key)
    kv_spread = {}
    for c in CODES:
        kv = {v["name"]: (v.get("kvco") or {}).get(c, MISSING) for v in vals}
        lo, hi = worst_of(kv, min), w(kv, max, f"kvco code {c}")
        kv_spread[c] = (dict(min=lo.value, max=hi, ratio=hi / lo.value)
                        if not lo.invalid and lo.value is not None and lo.value > 0 else None)
    by_vdd = {}
    for vdd in sorted({v["conditions"]["vdd"] for v in vals}):
        at = [v for v in vals if abs(v["conditions"]["vdd"] - vdd) < 1e-6]
        by_vdd["vdd_" + f"{vdd:.1f}".replace(".", "v")] = agg("i_core_max", max, at)
    margins = {v["name"]: v.get("margins") or {} for v in vals}
    settled = agg("stress_settled_max", max)
    at = [v for v in vals if v.get("stress_settled_max") == settled] if settled is not None else []
    return dict(tuning_covered=agg("tuning_covered", min), right_mode=agg("right_mode", min),
                corners_covered=sum(1 for v in vals if v.get("tuning_covered")),
                not_covered=[v["name"] for v in vals if not v.get("tuning_covered")],
                i_core_max=agg("i_core_max", max),
                # the customer's current figure is per core AT 1.0 V: the worst at each supply
                i_core_max_by_vdd=by_vdd,
                worst_adj_err_deg=agg("worst_adj_err_deg", max),
                iref_headroom_min=agg("iref_headroom", min),
                stress_max=agg("stress_max", max) if start != "op" else None,
                stress_settled_max=settled,
                f_min=agg("f", min), f_max=agg("f", max), kvco_spread=kv_spread,
                stress_settled_over_rating=[v["name"] for v in vals
                                            if (v.get("stress_settled_max") or 0) > MAX_RATING],
                stress_settled_worst=(settled, at[0]["name"], at[0].get("stress_worst")) if at else None,
                margin_low_min=w({n: m.get("low") for n, m in margins.items()}, min, "margin low"),
                margin_high_min=w({n: m.get("high") for n, m in margins.items()}, min, "margin high"),
                overlap_min=w({n: m.get("overlap_min") for n, m in margins.items()}, min, "overlap"),
                failed_items=failed)


IREF_NOTE = ("IREF headroom V: VDD's average less the IREF pin's highest voltage over the nominal code's "
             "last window (spec row iref_headroom; measured whether or not the ring oscillates).")


def write_corner_md(table, speed, path, worst=None):
    """The corner table; `worst` given: the full set (cheap start), with its method, coverage
    margins and Kvco spread in front and the settled stress only."""
    full = worst is not None
    lines = ["# Corner table (nominal code, VTUNE 0.5 V) and tuning coverage", "",
             f"{speed['runs']} transients, {speed['s_per_run']:.0f} s each (one thread), "
             f"{speed['wall_s']:.0f} s wall with {speed['jobs']} jobs."
             + (f" Written from {speed['reused_runs']} runs read back (`--reuse`, identical decks); the times are "
                "those of the runs themselves." if speed.get("reused_runs") else ""), ""]
    if full:
        mhz = lambda x: "-" if x is None else f"{x / 1e6:.1f}"
        lines += ["Start of every run: " + START_OP_TEXT + " (bench lo8_ring_tune_op, vuoct8.charz.cheap_start;",
                  "docs/aac.md#cheap-start). A tuning measurement, not a start-up claim; the cheap start against",
                  "the noisy supply ramp at the CI corners: reports/corners_start_check.md.", "",
                  f"Tuning covered (2.22-2.33 GHz, VTUNE 0.3-0.7 V, adjacent codes overlapping): "
                  f"**{worst['corners_covered']} of {len(table)} corners**"
                  + (f"; not covered: {', '.join(worst['not_covered'])}." if worst["not_covered"] else "."),
                  f"Smallest margins over all corners: below 2.22 GHz {mhz(worst['margin_low_min'])} MHz, "
                  f"above 2.33 GHz {mhz(worst['margin_high_min'])} MHz, overlap of adjacent codes "
                  f"{mhz(worst['overlap_min'])} MHz (negative: short of the band / a gap).", "",
                  "Kvco over the corners (slope of the VTUNE 0.3 and 0.7 V windows, nominal code with 0.5 V too):", ""]
        lines += [f"- code {c}: " + ("-" if v is None else f"{v['min'] / 1e6:.0f} to {v['max'] / 1e6:.0f} MHz/V "
                                     f"(max/min {v['ratio']:.2f})") for c, v in worst["kvco_spread"].items()]
        sw = worst.get("stress_settled_worst")
        over = worst.get("stress_settled_over_rating") or []
        lines += ["", f"Settled device stress: largest |Vgs|, |Vds|, |Vgd| of any MOS from the first tuning window on, "
                  f"worst {_f(worst['stress_settled_max'], '.3f')} V (kit rating {MAX_RATING} V)"
                  + (f" at {sw[1]}, {sw[2]['device']} (|Vgs| {_f(sw[2]['vgs'], '.3f')}, |Vds| {_f(sw[2]['vds'], '.3f')}, "
                     f"|Vgd| {_f(sw[2]['vgd'], '.3f')} V)" if sw and sw[2] else "")
                  + f"; above the rating at {len(over)} of {len(table)} corners"
                  + (f": {', '.join(over)}" if over else "") + ". " + STRESS_NOTE + ".", "",
                  "margins MHz: low = 2.22 GHz minus the lowest code's f at 0.3-0.7 V, high = highest f minus "
                  "2.33 GHz, ovl = smallest overlap of adjacent codes.", IREF_NOTE
                  + f" Smallest over all corners: {_f(worst.get('iref_headroom_min'), '.3f')} V.", "",
                  "| corner | f GHz | A V/side | I/core mA | adj err deg | mode | IREF headroom V | settled V | codes f range GHz (VTUNE 0.3-0.7) | Kvco MHz/V (codes 0..3) | margins MHz low/high/ovl | covered |",
                  "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    else:
        lines += ["max dev V: largest |Vgs|, |Vds|, |Vgd| of any MOS over the whole transient (supply ramp and",
                  "start-up included); settled: from the first tuning window on.", IREF_NOTE, "",
                  "| corner | f GHz | A V/side | I/core mA | adj err deg | mode | IREF headroom V | max dev V | settled V | codes f range GHz (VTUNE 0.3-0.7) | Kvco MHz/V (codes 0..3) | covered |",
                  "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for n, t in table.items():
        rng = " ".join(f"{c}:{lo/1e9:.3f}-{hi/1e9:.3f}" for c, lo, hi in t["code_ranges"])
        kv = " ".join("-" if t["kvco"].get(c) is None else f"{t['kvco'][c]/1e6:.0f}" for c in CODES)
        hr = _f(t.get("iref_headroom"), ".3f")
        if full:
            m = t.get("margins") or {}
            mg = "/".join("-" if m.get(k) is None else f"{m[k] / 1e6:.0f}" for k in ("low", "high", "overlap_min"))
            if t.get("f"):
                lines.append(f"| {n} | {t['f']/1e9:.4f} | {t['drain_amp']:.3f} | {t['i_core_max']*1e3:.2f} | "
                             f"{t['worst_adj_err_deg']:.2f} | {'ok' if t['right_mode'] else 'WRONG'} | {hr} | "
                             f"{_f(t['stress_settled_max'], '.3f')} | {rng} | {kv} | {mg} | {'yes' if t['tuning_covered'] else 'NO'} |")
            else:
                lines.append(f"| {n} | no oscillation | | | | | {hr} | | {rng} | {kv} | {mg} | NO |")
            continue
        if t.get("f"):
            lines.append(f"| {n} | {t['f']/1e9:.4f} | {t['drain_amp']:.3f} | {t['i_core_max']*1e3:.2f} | {t['worst_adj_err_deg']:.2f} | "
                         f"{'ok' if t['right_mode'] else 'WRONG'} | {hr} | {_f(t['stress_max'], '.3f')} | {_f(t['stress_settled_max'], '.3f')} | {rng} | {kv} | "
                         f"{'yes' if t['tuning_covered'] else 'NO'} |")
        else:
            lines.append(f"| {n} | no oscillation | | | | | {hr} | | | {rng} | {kv} | NO |")
    failed = [t for v in table.values() for t in v.get("failed_items") or []] + ((worst or {}).get("failed_items") or [])
    if failed:
        lines += ["", f"INCOMPLETE: {len(failed)} failed item(s); no row reading this run passes while one is open:", ""]
        lines += [f"- {t}" for t in failed]
    path.write_text("\n".join(lines) + "\n")


def _f(x, fmt):
    """A figure for a table: '-' when there is none."""
    return "-" if x is None else format(x, fmt)


def plot_tuning(table, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    full = len(table) > 3
    if full:     # the three extremes' curves, and below every corner's code ranges
        fig, (ax, ax2) = plt.subplots(2, 1, figsize=(11, 8), gridspec_kw=dict(height_ratios=[1, 1.1]))
    else:
        fig, ax = plt.subplots(figsize=(7, 4.5))
    names = list(table)[:3] if len(table) > 3 else list(table)
    if len(table) > 3:
        names = [n for n in table if any(n.startswith(p) for p in ("tt_typ_27C_1.0", "ss_wcs_125C_0.9", "ff_bcs_-40C_1.1"))]
    styles = ["-", "--", ":"]
    for i, n in enumerate(names):
        for code, wins in table[n]["curves"].items():
            pts = sorted((w["vtune"], w["f"]) for w in (wins or []) if w["f"])
            if pts:
                v, f = zip(*pts)
                ax.plot(v, np.array(f) / 1e9, styles[i % 3] + "o", ms=3, color=f"C{code}",
                        label=f"{n} code {code}")
    ax.axhspan(*(b / 1e9 for b in tuning_band()), color="0.9", zorder=0)
    ax.set_xlabel("VTUNE (V)")
    ax.set_ylabel("frequency (GHz)")
    ax.set_title("Tuning curves per bank code (band 2.22-2.33 GHz shaded)")
    ax.grid(alpha=0.3)
    ax.legend(fontsize=6, ncol=3)
    if full:     # per corner: how far the codes' union reaches past each band edge, and the overlaps
        names_all = list(table)
        x = np.arange(len(names_all))
        for key, lab, col in (("low", "below 2.22 GHz (lowest f at 0.3 V)", "C3"),
                              ("high", "above 2.33 GHz (highest f at 0.7 V)", "C0"),
                              ("overlap_min", "smallest overlap of adjacent codes", "C2")):
            y = [np.nan if (table[n].get("margins") or {}).get(key) is None else table[n]["margins"][key] / 1e6
                 for n in names_all]
            ax2.plot(x, y, ".-", lw=0.8, ms=4, color=col, label=lab)
        ax2.axhline(0, color="k", lw=0.8)
        bad = [i for i, n in enumerate(names_all) if not table[n]["tuning_covered"]]
        if bad:
            ax2.plot(bad, [-45] * len(bad), "rx", ms=6, label="not covered")
        ax2.set_xlim(-1, len(table))
        ax2.set_xlabel("corner (MOS tt/ss/ff/sf/fs x passive typ/bcs/wcs x -40/27/125 C x 0.9/1.0/1.1 V, in that order)")
        ax2.set_ylabel("margin (MHz)")
        cov = sum(1 for t in table.values() if t["tuning_covered"])
        ax2.set_title(f"Coverage margins per corner (cheap start): {cov} of {len(table)} corners cover 2.22-2.33 GHz")
        for k in range(1, 5):
            ax2.axvline(27 * k - 0.5, color="0.5", lw=0.6)
        for k, mos in enumerate(("tt", "ss", "ff", "sf", "fs")):
            ax2.text(27 * k + 13, ax2.get_ylim()[0] + 3, f"MOS {mos}", ha="center", va="bottom", fontsize=8)
        ax2.grid(alpha=0.3, axis="y")
        ax2.legend(fontsize=7, ncol=2, loc="upper right")
    fig.tight_layout()
    fig.savefig(path, dpi=110)
    plt.close(fig)


# ------------------------------------------------------------------------------ cheap-start check
SETTLE_HOLD = 120e-9       # settling runs: the cheap start with VTUNE held at 0.3 V this long
SETTLE_BLOCK = 5e-9        # f (8 periods) and vdiff pp per block
START_CHECK = REPORTS / "corners_start_check"


def settle_control(tstop, blk=SETTLE_BLOCK):
    lines = ["let vdiff = v(out0) - v(out4)"]
    for i in range(int(round(tstop / blk))):
        a = i * blk
        lines += [f"meas tran sa{i} when vdiff=0 rise=1 td={a:.6g}",
                  f"meas tran sb{i} when vdiff=0 rise=9 td={a:.6g}",
                  f"meas tran sp{i} pp vdiff from={a:.6g} to={a + blk:.6g}",
                  f"meas tran sv{i} avg v(xlo.vbt) from={a:.6g} to={a + blk:.6g}"]
    return "\n".join(lines)


def settle_run(args):
    """The cheap start with VTUNE held at 0.3 V (the first window's value) for SETTLE_HOLD:
    f, swing and VBT per block, and f where the tuning runs' first window measures it (10
    periods from 25 ns) against the same at the end of the hold (from SETTLE_HOLD - 15 ns)."""
    name, c, code, root = args
    t_a = T_FIRST_OP - WINDOWS["op"][0]      # where the tuning runs' first window measures f
    wins = [(0.3, t_a, t_a + 15e-9), (0.3, SETTLE_HOLD - 15e-9, SETTLE_HOLD)]
    t0 = time.time()
    try:
        d = ring.deck(corner_libs=libs(c["mos"], c["pas"]), temp=c["temp"], vdd=c["vdd"], code=code, vtune=0.3,
                      tstop=SETTLE_HOLD, tm=SETTLE_HOLD - 20e-9, tstep=TSTEP, start=cheap_start(),
                      extra_control=window_control(wins) + "\n" + settle_control(SETTLE_HOLD))
        m, seconds, reused = run_deck(d, Path(root) / name / f"code{code}", "lo8_ring_settle")
    except spice.SimError as e:
        return (name, code), dict(error=str(e).splitlines()[0], seconds=time.time() - t0)
    blocks = []
    for i in range(int(round(SETTLE_HOLD / SETTLE_BLOCK))):
        ok = f"sa{i}" in m and f"sb{i}" in m and m.get(f"sp{i}", 0) > 0.2
        blocks.append(dict(t_ns=i * SETTLE_BLOCK * 1e9, f=8.0 / (m[f"sb{i}"] - m[f"sa{i}"]) if ok else None,
                           vdiff_pp=m.get(f"sp{i}"), vbt=m.get(f"sv{i}")))
    w = window_freqs(m, wins)
    return (name, code), dict(first_window=w[0], late_window=w[1], blocks=blocks, reused=reused,
                              seconds=seconds, sim_ns=SETTLE_HOLD * 1e9)


def start_check_run(args):
    kind, label, rest = args[0], args[1], args[2:]
    (_name, code), r = (settle_run if kind == "settle" else corner_code_run)(rest)
    return (kind, label, code), r


def corner_key(c):
    """The full set's name of a corner (its run folder)."""
    return f"{c['mos']}_{c['pas']}_{int(c['temp'])}C_{c['vdd']:.1f}V"


def rel(a, b):
    return None if a is None or b is None else (a - b) / b


def startcheck_extra():
    """Once the full set has run (reports/corners.json): of its corners that do not cover the
    band the worst and the one nearest to covering, those with the smallest low-edge, high-edge
    and overlap margins and the one with the highest settled stress, checked like the CI
    corners (both starts, all codes)."""
    f = report.read_path(REPORTS / "corners.json")
    if not f.is_file():
        return {}
    table = json.loads(f.read_text())["table"]
    full = full_corners()
    miss = sorted(((t.get("margins") or {}).get("low") or -1e12, n) for n, t in table.items()
                  if not t.get("tuning_covered"))
    pick = [miss[0][1], miss[-1][1]] if miss else []       # the worst and the nearest to covering
    for k in ("low", "high", "overlap_min"):
        have = [(t["margins"][k], n) for n, t in table.items() if (t.get("margins") or {}).get(k) is not None]
        if have:
            pick.append(min(have)[1])
    st = [(t["stress_settled_max"], n) for n, t in table.items() if t.get("stress_settled_max") is not None]
    if st:          # the highest settled stress: its noisy start gives the whole-transient stress there
        pick.append(max(st)[1])
    ci = {corner_key(c) for c in CI_CORNERS.values()}
    return {n: full[n] for n in dict.fromkeys(pick) if n not in ci}


GROWING = 0.8     # a window whose noisy-start swing is below this fraction of the cheap start's


def cmd_startcheck(a):
    """The full set's cheap start against the CI form's noisy start, at the three CI corners and
    all four codes (the same VTUNE steps, so window by window), plus the settling runs; once the
    full set has run, also at its not-covered and smallest-margin corners (startcheck_extra)."""
    root = BUILD / "startcheck"
    nom = design.load_design()["code_nominal"]
    check = dict(CI_CORNERS, **startcheck_extra())
    # the cheap runs are the full set's own (same folders, same decks): with --reuse, a finished
    # `make corners` is read back, not simulated again
    items = ([("ramp", n, n, c, code, root / "ramp", VTUNE_STEPS_FULL, "ramp") for n, c in check.items()
              for code in CODES] +
             [("settle", n, n, c, code, root / "settle") for n, c in check.items() for code in CODES] +
             [("op", n, corner_key(c), c, code, BUILD / "corners", VTUNE_STEPS_FULL, "op")
              for n, c in check.items() for code in CODES])
    items.sort(key=lambda it: 0 if it[0] == "ramp" and t_first(it[3]) > 300e-9 else 1)   # the longest first
    t0 = time.time()
    res = pmap(start_check_run, items, a.jobs, "startcheck")
    wall = time.time() - t0
    corners, rows, worst, worst_ci, missing, growing, worst_grown = {}, [], (0.0, None), (0.0, None), [], [], (0.0, None)
    for n, c in check.items():
        per = {s: {code: res[(s, n, code)] for code in CODES} for s in ("ramp", "op")}
        entry = dict(conditions=dict(mos=c["mos"], passive=c["pas"], temp=c["temp"], vdd=c["vdd"]), codes={})
        for s in ("ramp", "op"):
            cov, ranges = coverage(per[s])
            entry[f"covered_{s}"] = 1 if cov else 0
            entry[f"code_ranges_{s}"] = ranges
            entry[f"margins_{s}"] = coverage_margins(ranges)
        for code in CODES:
            wr, wo = per["ramp"][code].get("windows", []), per["op"][code].get("windows", [])
            wins = []
            for x, y in zip(wr, wo):
                d = rel(y["f"], x["f"])
                wins.append(dict(vtune=x["vtune"], f_ramp=x["f"], f_op=y["f"], rel_diff=d,
                                 vdiff_pp_ramp=x["vdiff_pp"], vdiff_pp_op=y["vdiff_pp"]))
                rows.append(d)
                at = f"{n} code {code} VTUNE {x['vtune']} V"
                if d is None:       # a start without oscillation in that window: listed, not a number
                    missing.append(dict(at=at, noisy=x["f"] is not None, cheap=y["f"] is not None,
                                        vdiff_pp_ramp=x["vdiff_pp"], vdiff_pp_op=y["vdiff_pp"]))
                    if n in CI_CORNERS:
                        worst_ci = (float("inf"), at)
                    continue
                if abs(d) > abs(worst[0]):
                    worst = (d, at)
                if n in CI_CORNERS and abs(d) > abs(worst_ci[0]):
                    worst_ci = (d, at)
                # the noisy start's ring still growing there (swing below GROWING of the cheap start's)
                if x["vdiff_pp"] < GROWING * y["vdiff_pp"]:
                    growing.append(dict(at=at, rel_diff=d, vdiff_pp_ramp=x["vdiff_pp"], vdiff_pp_op=y["vdiff_pp"]))
                elif abs(d) > abs(worst_grown[0]):
                    worst_grown = (d, at)
            sr = res[("settle", n, code)]
            entry["codes"][code] = dict(
                windows=wins, error={s: per[s][code].get("error") for s in ("ramp", "op") if per[s][code].get("error")},
                seconds=dict(ramp=per["ramp"][code].get("seconds"), op=per["op"][code].get("seconds")),
                sim_ns=dict(ramp=per["ramp"][code].get("sim_ns"), op=per["op"][code].get("sim_ns")),
                settle=dict(first_window=sr.get("first_window"), late_window=sr.get("late_window"),
                            first_vs_late=rel((sr.get("first_window") or {}).get("f"),
                                              (sr.get("late_window") or {}).get("f")),
                            blocks=sr.get("blocks"), error=sr.get("error")))
        fr = per["ramp"][nom].get("figures", {})
        fo = per["op"][nom].get("figures", {})
        keys = ("f", "drain_amp", "i_core_max", "worst_adj_err_deg", "right_mode", "gain_gd", "vbt")
        entry["nominal_figures"] = {k: dict(ramp=fr.get(k), op=fo.get(k)) for k in keys}
        entry["nominal_figures"]["stress_settled_max"] = dict(ramp=per["ramp"][nom].get("stress_settled_max"),
                                                              op=per["op"][nom].get("stress_settled_max"))
        entry["nominal_figures"]["stress_whole_noisy"] = per["ramp"][nom].get("stress_max")
        corners[n] = entry
    timed = [k for k in res if res[k].get("seconds") is not None]
    sec = {s: [res[k]["seconds"] for k in timed if k[0] == s] for s in ("ramp", "op", "settle")}
    ns = {s: [res[k].get("sim_ns", 0) for k in timed if k[0] == s] for s in ("ramp", "op", "settle")}
    fvl = [corners[n]["codes"][code]["settle"]["first_vs_late"] for n in corners for code in CODES]
    settle_worst = max(float("inf") if x is None else abs(x) for x in fvl)
    margins = [corners[n][f"margins_ramp"][k] for n in CI_CORNERS for k in ("low", "high", "overlap_min")]
    for n, e in corners.items():     # the low edge with the 0.3 V windows settled for 120 ns
        late = [(e["codes"][code]["settle"]["late_window"] or {}).get("f") for code in CODES]
        e["low_margin_settled"] = None if None in late else tuning_band()[0] - min(late)
    out = dict(conditions=dict(corner="tt/slow/fast" + "".join(f"/{n}" for n in check if n not in CI_CORNERS)
                               + ", codes 0-3"), start_op=START_OP_TEXT,
               start_ramp="noisy supply ramp (lo8_ring_tran), first window ending at charz.t_first",
               vtune_steps=VTUNE_STEPS_FULL, worst_rel_diff=worst[0], worst_at=worst[1],
               worst_rel_diff_ci=worst_ci[0], worst_at_ci=worst_ci[1], windows_without_oscillation=missing,
               noisy_still_growing=growing, worst_rel_diff_grown=worst_grown[0], worst_at_grown=worst_grown[1],
               worst_rel_diff_pct=worst[0] * 100, settle_hold_ns=SETTLE_HOLD * 1e9,
               settle_first_vs_late_worst_pct=settle_worst * 100,
               smallest_coverage_margin_ramp_mhz=min(x for x in margins if x is not None) / 1e6 if None not in margins else None,
               cost=dict({s: dict(s_per_run=float(np.mean(sec[s])), sim_ns_per_run=float(np.mean(ns[s])),
                                  s_per_sim_ns=float(sum(sec[s]) / max(sum(ns[s]), 1)), timed_runs=len(sec[s]))
                          for s in sec if sec[s]},
                         wall_s_this_invocation=wall, jobs=a.jobs,
                         reused_runs=sum(1 for k in res if res[k].get("reused"))),
               corners=corners)
    full = report.read_path(REPORTS / "corners.json")
    if "op" not in out["cost"] and full.is_file():      # the cheap runs were the full set's, read back
        sp = json.loads(full.read_text())["speed"]
        out["cost"]["op"] = dict(s_per_run=sp["s_per_run"], sim_ns_per_run=sp["simulated_ns"] / sp["runs"],
                                 s_per_sim_ns=sp["s_per_simulated_ns"], source="make corners (reports/corners.json)")
    report.write(START_CHECK.with_suffix(".json"), out, inputs=[REPORTS / "corners.json"])
    write_start_check_md(out, START_CHECK.with_suffix(".md"))
    print(f"startcheck: worst cheap-vs-noisy window difference {worst[0] * 100:+.4f} % ({worst[1]}); "
          f"settling (first window vs {SETTLE_HOLD * 1e9:.0f} ns) worst {settle_worst * 100:.4f} %; {wall:.0f} s wall")
    return 0


def write_start_check_md(r, path):
    pct = lambda x: "-" if x is None else f"{x * 100:+.4f}"
    ghz = lambda x: "-" if x is None else f"{x / 1e9:.5f}"
    L = ["# The full corner set's cheap start against the noisy start", "",
         f"Corners: {r['conditions']['corner']} (the CI corners and, once `make corners` has run, its corners "
         "that do not cover the band (the worst and the nearest to covering), those with the smallest margins and the one "
         "with the highest settled stress).", "",
         "Generated by `make corners-startcheck` (vuoct8.charz startcheck); method in docs/aac.md#cheap-start.", "",
         f"- cheap start (the full set, `make corners`): {r['start_op']}",
         f"- noisy start (the CI short form, unchanged): {r['start_ramp']}",
         f"- the same VTUNE steps after either start: {r['vtune_steps']} V (0.5 V on the nominal code only)", "",
         f"**Worst window difference, cheap against noisy: {r['worst_rel_diff_pct']:+.4f} %** ({r['worst_at']}); "
         f"at the CI corners {r['worst_rel_diff_ci'] * 100:+.4f} % ({r['worst_at_ci']}); "
         f"smallest coverage margin at the CI corners (noisy start): "
         + ("-" if r["smallest_coverage_margin_ramp_mhz"] is None else f"{r['smallest_coverage_margin_ramp_mhz']:.1f}")
         + " MHz." + "".join(
             f" Not compared: {w['at']}, where the {'cheap' if w['noisy'] else 'noisy'} start had no oscillation "
             f"in the window (vdiff pp noisy {w['vdiff_pp_ramp']:.3f} V, cheap {w['vdiff_pp_op']:.3f} V)."
             for w in r["windows_without_oscillation"]),
         "",
         f"Windows where the noisy start's ring was still growing (its vdiff pp below {GROWING:.0%} of the cheap "
         "start's): " + ("; ".join(f"{w['at']} ({w['vdiff_pp_ramp']:.3f} against {w['vdiff_pp_op']:.3f} V, "
                                   f"{w['rel_diff'] * 100:+.3f} %)" for w in r["noisy_still_growing"]) or "none")
         + f". Worst difference where both rings had their swing: **{r['worst_rel_diff_grown'] * 100:+.4f} %** "
         f"({r['worst_at_grown']}).",
         f"Settling of the cheap start (VTUNE 0.3 V held {r['settle_hold_ns']:.0f} ns): f where the tuning runs' first "
         f"window measures it (10 periods from 25 ns) against f at the end of the hold, worst "
         f"{r['settle_first_vs_late_worst_pct']:.4f} %.", "",
         "Cost (one thread per run, runs side by side on a shared machine): " + "; ".join(
             f"{lab} {r['cost'][k]['s_per_run']:.0f} s per run ({r['cost'][k]['sim_ns_per_run']:.0f} ns simulated, "
             f"{r['cost'][k]['s_per_sim_ns']:.2f} s per ns" + (f", from {r['cost'][k]['source']}" if r['cost'][k].get('source') else "")
             + ")" for k, lab in (("op", "cheap"), ("ramp", "noisy"), ("settle", "settling")) if k in r["cost"]) + ".",
         f"{r['cost'].get('reused_runs', 0)} runs were read back from earlier identical decks (`--reuse`).", "",
         "## Tuning windows", "",
         "| corner | code | VTUNE V | f noisy GHz | f cheap GHz | cheap - noisy % | vdiff pp noisy / cheap V |",
         "|---|---|---|---|---|---|---|"]
    for n, e in r["corners"].items():
        for code, ce in e["codes"].items():
            for w in ce["windows"]:
                pp = "/".join("-" if w[k] is None else f"{w[k]:.3f}" for k in ("vdiff_pp_ramp", "vdiff_pp_op"))
                L.append(f"| {n} | {code} | {w['vtune']} | {ghz(w['f_ramp'])} | {ghz(w['f_op'])} | {pct(w['rel_diff'])} | {pp} |")
    L += ["", "## Coverage at these corners", "",
          "low settled: 2.22 GHz minus the lowest f of the four codes at VTUNE 0.3 V held for "
          f"{r['settle_hold_ns']:.0f} ns (the cheap start's settling runs, last 15 ns).", "",
          "| corner | start | covered | margins MHz low / high / overlap | low settled MHz | code ranges GHz |",
          "|---|---|---|---|---|---|"]
    for n, e in r["corners"].items():
        for s, lab in (("ramp", "noisy"), ("op", "cheap")):
            m = e[f"margins_{s}"]
            mg = " / ".join("-" if m[k] is None else f"{m[k] / 1e6:.1f}" for k in ("low", "high", "overlap_min"))
            rg = " ".join(f"{c}:{lo / 1e9:.4f}-{hi / 1e9:.4f}" for c, lo, hi in e[f"code_ranges_{s}"])
            ls = "" if s == "ramp" or e.get("low_margin_settled") is None else f"{e['low_margin_settled'] / 1e6:.1f}"
            L.append(f"| {n} | {lab} | {'yes' if e[f'covered_{s}'] else 'NO'} | {mg} | {ls} | {rg} |")
    L += ["", "## Nominal code, final window (VTUNE 0.5 V): noisy / cheap", "",
          "| corner | f GHz | A V/side | I/core mA | adj err deg | mode | VBT V | settled stress V | whole-transient stress V (noisy) |",
          "|---|---|---|---|---|---|---|---|---|"]
    for n, e in r["corners"].items():
        f = e["nominal_figures"]
        def two(k, fmt, scale=1.0):
            return " / ".join("-" if f[k][s] is None else format(f[k][s] * scale, fmt) for s in ("ramp", "op"))
        L.append(f"| {n} | {two('f', '.5f', 1e-9)} | {two('drain_amp', '.3f')} | {two('i_core_max', '.2f', 1e3)} | "
                 f"{two('worst_adj_err_deg', '.2f')} | {two('right_mode', '.0f')} | {two('vbt', '.4f')} | "
                 f"{two('stress_settled_max', '.3f')} | "
                 + ("-" if f.get("stress_whole_noisy") is None else f"{f['stress_whole_noisy']:.3f}") + " |")
    L += ["", f"## Settling of the cheap start (VTUNE 0.3 V held, f per {SETTLE_BLOCK * 1e9:.0f} ns block against "
          f"the last block)", "",
          "f deviation in % at the block starting at t ns; pp: vdiff peak to peak (V) in that block.", ""]
    ts = [0, 5, 10, 15, 20, 25, 30, 35, 40, 60, 80, 100, 115]
    L += ["| corner | code | " + " | ".join(f"{t}" for t in ts) + " | first window vs end % |",
          "|---|---|" + "---|" * len(ts) + "---|"]
    for n, e in r["corners"].items():
        for code, ce in e["codes"].items():
            b = ce["settle"]["blocks"] or []
            if not b:
                L.append(f"| {n} | {code} | {ce['settle'].get('error')} |")
                continue
            fe = b[-1]["f"]
            cells = []
            for t in ts:
                x = next((y for y in b if abs(y["t_ns"] - t) < 1e-6), None)
                if x is None:
                    cells.append("")
                else:
                    dv = "-" if x["f"] is None or fe is None else f"{(x['f'] - fe) / fe * 100:+.3f}"
                    cells.append(f"{dv} ({x['vdiff_pp']:.2f})")
            L.append(f"| {n} | {code} | " + " | ".join(cells) + f" | {pct(ce['settle']['first_vs_late'])} |")
    path.write_text("\n".join(L) + "\n")


# ------------------------------------------------------------------------------ Monte Carlo
MC_PHASE_T = dict(tstop=180e-9, tm=160e-9, tstep=TSTEP)  # TT starts at ~110 ns (soft start, docs/aac.md)
# Start-up at the slow corner: the run stops at the start-up row's limit plus the window that
# measures the final swing (STARTUP_FINAL; 90 % of it is the start-up threshold), so a sample
# that has not reached 90 % of its swing by the limit fails the row as before, and no
# simulated time is spent past what the row needs. 400 ns until issue 35; the samples of
# both stops, seed by seed: reports/bench_compare.json (make bench-compare, docs/ci.md).
STARTUP_FINAL = 20e-9
STARTUP_T = dict(tstop=T_FIRST_RAMP + STARTUP_FINAL, tm=T_FIRST_RAMP - 5e-9, tstep=TSTEP)


def mc_phase_run(args):
    """One phase-error sample: (seed, run folder, netlists[, span]); span: the bench's stop and
    window (MC_PHASE_T; another only for the bench comparison, vuoct8/bench_compare.py)."""
    seed, root, netlists = args[:3]
    span = args[3] if len(args) > 3 else MC_PHASE_T
    t0 = time.time()
    try:
        r = ring.run(Path(root) / f"s{seed}", mc_seed=seed, name="lo8_ring_mc", seed=seed,
                     corner_libs=libs("tt", "typ", mismatch=True), netlists=netlists, **span)
    except (spice.SimError, ValueError) as e:     # ValueError: ring.figures, a measure that failed
        return seed, dict(error=str(e).splitlines()[0], seconds=time.time() - t0)
    r.pop("raw", None)
    return seed, dict(worst_adj_err_deg=r.get("worst_adj_err_deg"), right_mode=r.get("right_mode"),
                      adj_err_deg=r.get("adj_err_deg"), f=r.get("f"), oscillating=r.get("oscillating"),
                      drain_amp=r.get("drain_amp"), i_core_max=r.get("i_core_max"), seconds=time.time() - t0,
                      sim_ns=span["tstop"] * 1e9)


def startup_control(span=None):
    t_end = (span or STARTUP_T)["tstop"]
    return ("let vdiff = v(out0) - v(out4)\n"
            f"meas tran ppfinal pp vdiff from={t_end - STARTUP_FINAL:.6g} to={t_end:.6g}\n"
            "let a90 = 0.9 * ppfinal / 2\n"
            "meas tran t_su when vdiff=$&a90 rise=1")


def mc_startup_run(args):
    """One start-up sample: (seed, run folder, corner, netlists[, span]); span: the bench's
    stop and window (STARTUP_T; another only for the bench comparison, vuoct8/bench_compare.py)."""
    seed, root, slow, netlists = args[:4]
    span = args[4] if len(args) > 4 else STARTUP_T
    t0 = time.time()
    try:
        d = ring.deck(corner_libs=libs(slow["mos"], slow["pas"], mismatch=True), temp=slow["temp"],
                      vdd=slow["vdd"], extra_control=startup_control(span), netlists=netlists, seed=seed,
                      **span)
        d = ring.mc_wrap(d, seed, Path(root) / f"s{seed}", "lo8_ring_su")
        m = spice.run(d, Path(root) / f"s{seed}", "lo8_ring_su")
    except spice.SimError as e:
        return seed, dict(error=str(e).splitlines()[0], t_startup=None, started=False,
                          seconds=time.time() - t0)
    ok = m.get("ppfinal", 0) > 0.2 and "t_su" in m
    return seed, dict(t_startup=m["t_su"] if ok else None, pp_final=m.get("ppfinal"),
                      started=ok, seconds=time.time() - t0, sim_ns=span["tstop"] * 1e9, **ring.iref_figures(m))


def mc_phase_summary(ph, seeds, wall, jobs):
    # the error against the 45-degree spacing of the wanted order (a sample in the other mode
    # shows ~90 deg); a sample that did not oscillate has none: the row gets +inf (a fail),
    # not a silent gap
    # A sample that failed or lacks its figure (NaN, None) is a failed item too; the worst is
    # that of the others (more samples can only make it worse), the report incomplete.
    errs = [ph[s]["worst_adj_err_deg"] if ph[s].get("oscillating") else None for s in seeds]
    w = worst_of({f"s{s}": float("inf") if not ph[s].get("oscillating") else ph[s].get("worst_adj_err_deg", MISSING)
                  for s in seeds}, max)
    failed = [f"mc_phase s{s}: " + (ph[s]["error"] if "error" in ph[s] else "did not oscillate")
              for s in seeds if not ph[s].get("oscillating")]
    failed += w.failed("mc_phase")
    return dict(samples=len(seeds), seeds=seeds, worst_adj_err=errs, worst_adj_err_deg=w.value,
                failed_items=failed,
                all_right_mode=1 if all(ph[s].get("right_mode") for s in seeds) else 0,
                per_sample=ph, s_per_sample=float(np.mean([ph[s]["seconds"] for s in seeds])),
                wall_s=wall, jobs=jobs, sim_ns=MC_PHASE_T["tstop"] * 1e9,
                conditions=dict(corner=f"tt MC x{len(seeds)}", temp=27.0, vdd=1.0, samples=len(seeds),
                                mismatch=["MOS", "cap_cmim", "rppd"]))


def mc_startup_summary(su, seeds, wall, jobs, slow):
    tsu = [su[s]["t_startup"] for s in seeds]
    # not started within the simulated span: +inf (the row fails), never a gap, and a failed
    # item (as is a run that failed, or a time that is no number)
    w = worst_of({f"s{s}": float("inf") if t is None else (t * 1e9 if isinstance(t, (int, float)) else t)
                  for s, t in zip(seeds, tsu)}, max)
    failed = [f"mc_startup s{s}: " + (su[s]["error"] if "error" in su[s] else
                                      f"did not start within {STARTUP_T['tstop'] * 1e9:.0f} ns")
              for s, t in zip(seeds, tsu) if t is None]
    failed += w.failed("mc_startup")
    # the IREF pin's headroom of every sample, started or not (a run that failed has none: a
    # failed item, as is a sample whose figure is missing or no number)
    wi = worst_of({f"s{s}": su[s].get("iref_headroom", MISSING) for s in seeds}, min)
    failed += wi.failed("mc_startup iref_headroom")
    return dict(samples=len(seeds), seeds=seeds, t_startup=tsu, t_startup_max_ns=w.value,
                iref_headroom=[su[s].get("iref_headroom") for s in seeds], iref_headroom_min=wi.value,
                all_started=1 if None not in tsu else 0, per_sample=su, failed_items=failed,
                s_per_sample=float(np.mean([su[s]["seconds"] for s in seeds])), wall_s=wall, jobs=jobs,
                sim_ns=STARTUP_T["tstop"] * 1e9,
                conditions=dict(corner=f"{slow['mos']}/{slow['pas']} MC x{len(seeds)}", temp=slow["temp"],
                                vdd=slow["vdd"], samples=len(seeds)))


def cmd_mc(a):
    seeds = list(range(1, a.samples + 1))
    tag = ("_short" if a.samples < 40 else "") + ring.suffix()
    nets = ring.NETLISTS
    t0 = time.time()
    # --part: one of the two benches alone (each writes its own report; the plot needs both)
    ph = pmap(mc_phase_run, [(s, BUILD / f"mc{tag}/phase", nets) for s in seeds], a.jobs, "mc phase error") \
        if a.part in ("both", "phase") else None
    t_ph = time.time() - t0
    slow = CI_CORNERS["slow"]
    su = pmap(mc_startup_run, [(s, BUILD / f"mc{tag}/startup", slow, nets) for s in seeds],
              a.jobs, "mc start-up (slow, 125 C, 0.9 V)") if a.part in ("both", "startup") else None
    t_su = time.time() - t0 - t_ph
    res_ph = mc_phase_summary(ph, seeds, t_ph, a.jobs) if ph is not None else None
    res_su = mc_startup_summary(su, seeds, t_su, a.jobs, slow) if su is not None else None
    for name, res in (("mc_phase", res_ph), ("mc_startup", res_su)):
        if res is not None:
            failed_report.write(REPORTS / f"{name}{tag}.json", res)
    if res_ph is None or res_su is None:
        print(f"mc{tag}: {a.part} only; worst adjacent error "
              f"{_f(res_ph['worst_adj_err_deg'], '.2f') if res_ph else 'not run'} deg; slowest start-up "
              f"{_f(res_su['t_startup_max_ns'], '.0f') if res_su else 'not run'} ns"
              + "".join(f"; INCOMPLETE: {r['failed_items']}" for r in (res_ph, res_su) if r and r["failed_items"]))
        return 0
    plot_mc(res_ph, res_su, REPORTS / f"mc{tag}.png")
    print(f"mc{tag}: {len(seeds)} samples; worst adjacent error {_f(res_ph['worst_adj_err_deg'], '.2f')} deg; "
          f"slowest start-up {_f(res_su['t_startup_max_ns'], '.0f')} ns; {res_ph['s_per_sample']:.0f} + "
          f"{res_su['s_per_sample']:.0f} s per sample (one thread)"
          + "".join(f"; INCOMPLETE: {r['failed_items']}" for r in (res_ph, res_su) if r["failed_items"]))
    return 0


def plot_mc(ph, su, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, (a1, a2) = plt.subplots(1, 2, figsize=(9, 3.5))
    e = [x for x in ph["worst_adj_err"] if why_invalid(x, inf_ok=False) is None]     # the samples with a figure
    e = e or [0.0]
    t = [x * 1e9 for x in su["t_startup"] if why_invalid(x, inf_ok=False) is None] or [0.0]
    a1.hist(e, bins=min(12, max(3, len(e) // 3)))
    a1.set_xlabel("worst adjacent-phase error (deg)")
    a1.set_title(f"TT, {ph['samples']} mismatch samples")
    a2.hist(t, bins=min(12, max(3, len(t) // 3)), color="C1")
    a2.set_xlabel("start-up to 90 % swing (ns)")
    a2.set_title(f"ss/wcs, 125 C, 0.9 V, {su['samples']} samples")
    fig.tight_layout()
    fig.savefig(path, dpi=110)
    plt.close(fig)


# ------------------------------------------------------------------------------ phase noise
TANK_BENCH = REPO / "blocks/lo8_core/benches/lo8_core_tank_ac.spice"


def tank_netlist(path):
    """The core with its gates cut from the tank: C_CC and C_PC end on ground instead of the
    C nodes, so the devices load the tank (capacitance, output conductance) without feeding
    it back -- the passive tank as the oscillator sees it."""
    text = (REPO / "blocks/lo8_core/netlist/lo8_core.spice").read_text()
    reps = [("XCCP CN GP", "XCCP VSS GP"), ("XCCN CP GN", "XCCN VSS GN"),
            ("XCFP CN TP", "XCFP VSS TP"), ("XCFN CP TN", "XCFN VSS TN"),
            (".subckt lo8_core ", ".subckt lo8_core_tank "), (".ends lo8_core\n", ".ends lo8_core_tank\n")]
    for old, new in reps:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    Path(path).write_text(text)
    return path


def tank_includes(run_dir):
    """Include lines for one core and its gates-cut tank copy (no ring, so no coupling)."""
    tank = tank_netlist(Path(run_dir) / "lo8_core_tank.spice")
    return "\n".join(f".include {n}" for n in [ring.NETLISTS[0], tank, ring.NETLISTS[1], ring.NETLISTS[2]])


def cmd_pn(a):
    sfx = ring.suffix()
    tt = json.loads(report.read_path(REPORTS / f"tt{sfx}.json").read_text())
    # the AC sweep brackets the (schematic) tank's resonance: the tank bench is the schematic core
    f_ac = json.loads(report.read_path(REPORTS / "tt.json").read_text())["f"] if sfx else tt["f"]
    cfg = design.load_design()
    run_dir = BUILD / "pn"
    run_dir.mkdir(parents=True, exist_ok=True)
    nets = tank_includes(run_dir)
    code = cfg["code_nominal"]
    deck = spice.fill(TANK_BENCH.read_text(), corner_libs=design.CORNER_LIBS["tt"], params=design.PARAMS,
                      netlists=nets, vdd=1.0, iref=cfg["bias"]["iref"], vtune=cfg["vtune_mid"],
                      b0=(code & 1) * 1.0, b1=((code >> 1) & 1) * 1.0,
                      fstart=0.9 * f_ac, fstop=1.1 * f_ac,
                      wire_caps=wiring.bench_caps(wiring.core_nodes("xt", dict(DP="DP", DN="DN", CP="CP", CN="CN"))))
    m = spice.run(deck, run_dir, "lo8_core_tank_ac")
    w = 2 * math.pi * m["f_tank"]
    q = w / 2 * m["dbdw"] / m["g_tank"]
    r_side = 0.5 / m["g_tank"]     # differential conductance G = 1/(2 R_side)
    v = tt["drain_amp"]
    pn = eq26_phase_noise_dbc(tt["f"], 1e6, r_side, v, q, cfg["M"])
    out = dict(pn_1mhz_eq26=pn, inputs=dict(f=tt["f"], fm=1e6, R_side=r_side, V=v, Q=q, M=cfg["M"],
                                            gamma=2 / 3, F=f_min(cfg["M"]), gm_m1=m["gm_m1"],
                                            f_tank_ac=m["f_tank"]),
               conditions=dict(corner="tt", temp=27.0, vdd=1.0),
               netlist="extracted" if sfx else "schematic")
    if sfx:
        # the tank AC bench cuts one schematic core's gates from its tank: Q and R stay the
        # schematic's; f and the swing V are the extracted ring's
        out["note"] = ("f and V from the extracted ring (reports/tt_pex.json); tank Q and R from the schematic "
                       "core's AC with the bench-side wiring estimate (vuoct8/wiring.py)")
    report.write(REPORTS / f"pn{sfx}.json", out, inputs=sorted({REPORTS / f"tt{sfx}.json", REPORTS / "tt.json"}))
    print(f"pn: eq. (26) {pn:.1f} dBc/Hz at 1 MHz (V {v:.3f} V measured, tank Q {q:.2f} and R {r_side:.0f} "
          f"ohm/side from AC, gm(M1) {m['gm_m1']*1e3:.1f} mS at the op)")
    return 0


# ------------------------------------------------------------------------------ area
def cmd_area(a):
    """Estimate from footprints until the layout exists: coils with their keep-out, MIMs and
    devices, times the cell counts of the ring."""
    s = json.loads(report.read_path(design.REPORT).read_text())
    p = s["params"]
    keep = 30.0                                       # um keep-out around a coil, each side
    coil = 0.0
    for name in ("tank_l1", "tank_l2"):
        d_out = s["inductors"][name]["d_out"]
        coil += 2 * (d_out + 2 * keep) ** 2           # two coils per tank per core
    mims = 0.0
    for k in ("c2_w", "c1_w", "c_cc_w", "c_pc_w", "c_f_w", "bank_c0_w", "bank_c1_w"):
        side = float(p[k].rstrip("u")) + 2.0          # plate plus the MIM enclosure
        mims += 2 * side ** 2
    devices_um2 = 2 * 3000.0                          # pairs, tails, varactors, switches with taps
    core = coil + mims + devices_um2
    total = (4 * core + 60000.0) * 1e-6               # bias and routing allowance (um^2 -> mm^2)
    out = dict(area_mm2=total, kind="estimate from footprints (no layout yet)",
               per_core_mm2=core * 1e-6, coils_mm2=4 * coil * 1e-6, mims_mm2=4 * mims * 1e-6,
               conditions=dict(corner="estimate"))
    report.write(REPORTS / "area.json", out)
    print(f"area: {total:.2f} mm2 (estimate: coils {out['coils_mm2']:.2f}, MIMs {out['mims_mm2']:.2f})")
    return 0


def cmd_speed(a):
    """reports/speed.json: seconds per corner run and per Monte Carlo sample (from the reports
    the runs wrote) and, with --ci-start, the wall time of the CI short form up to now."""
    def load(name):
        f = report.read_path(REPORTS / f"{name}.json")
        return json.loads(f.read_text()) if f.is_file() else None
    out = dict(conditions=dict(corner="speed"), cores=len(os.sched_getaffinity(0)), jobs_default=default_jobs())
    for tag in ("_short", ""):
        c = load(f"corners{tag}")
        if c and c.get("short") == (tag == "_short"):
            out[f"corners{tag}"] = c["speed"]
        for kind in ("phase", "startup"):
            m = load(f"mc_{kind}{tag}")
            if m:
                sps, ns = m.get("s_per_sample"), m.get("sim_ns")
                out[f"mc_{kind}{tag}"] = dict(samples=m["samples"], s_per_sample=sps,
                                              wall_s=m.get("wall_s"), jobs=m.get("jobs"), sim_ns=ns,
                                              cpu_s=sps * m["samples"] if sps is not None else None,
                                              s_per_simulated_ns=sps / ns if sps is not None and ns else None)
    t = load("trend")
    if t and t.get("speed"):
        out["trend"] = t["speed"]
    if a.ci_start:
        out["ci_osc_total_s"] = time.time() - a.ci_start
    report.write(REPORTS / "speed.json", out)
    lines = [f"speed: {k}: " + ", ".join(f"{kk} {vv:.1f}" if isinstance(vv, float) else f"{kk} {vv}"
                                         for kk, vv in v.items()) for k, v in out.items() if isinstance(v, dict)
             and k != "conditions"]
    print("\n".join(lines))
    if a.ci_start:
        print(f"speed: ci-osc total {out['ci_osc_total_s']:.0f} s")
    return 0


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    sub = ap.add_subparsers(dest="cmd", required=True)
    c = sub.add_parser("corners")
    c.add_argument("--short", action="store_true")
    c.add_argument("--tt-json", action="store_true", help="also write reports/tt.json from the TT corner")
    c.add_argument("--jobs", type=int, default=jobs_default())
    sc = sub.add_parser("startcheck")
    sc.add_argument("--jobs", type=int, default=jobs_default())
    for p in (c, sc):
        p.add_argument("--reuse", action="store_true",
                       help="read back runs whose stored deck is identical, comments aside (and whose log is complete)")
    pt = sub.add_parser("points", help="the full set's points at the supplies given, nominal code: "
                                       "current, settled stress, IREF headroom (reports/corners_points.json)")
    pt.add_argument("--vdd", type=float, nargs="+", default=list(POINT_SUPPLIES))
    pt.add_argument("--jobs", type=int, default=jobs_default())
    pt.add_argument("--reuse", action="store_true",
                    help="read back runs whose stored deck is identical, comments aside (and whose log is complete)")
    m = sub.add_parser("mc")
    m.add_argument("--samples", type=int, default=40)
    m.add_argument("--part", choices=["both", "phase", "startup"], default="both",
                   help="run one bench only (its report alone is written)")
    m.add_argument("--jobs", type=int, default=jobs_default())
    pn = sub.add_parser("pn")
    sub.add_parser("area")
    sp = sub.add_parser("speed")
    sp.add_argument("--ci-start", type=float, default=None, help="epoch seconds at which ci-osc began")
    for p in (c, m, pn, pt):
        p.add_argument("--netlist", choices=["schematic", "extracted"], default="schematic",
                       help="extracted: the ring from `make pex`; reports get the suffix _pex")
    a = ap.parse_args(argv)
    if getattr(a, "reuse", False):
        os.environ[REUSE_ENV] = "1"
    try:
        ring.set_netlist(getattr(a, "netlist", "schematic"))
    except ValueError as e:
        print(f"charz: {e}", file=sys.stderr)
        return 2
    return dict(corners=cmd_corners, points=cmd_points, startcheck=cmd_startcheck, mc=cmd_mc, pn=cmd_pn, area=cmd_area,
                speed=cmd_speed)[a.cmd](a)


if __name__ == "__main__":
    sys.exit(main())


STARTUP_BENCH = REPO / "blocks/lo8_core/benches/lo8_core_startup_ac.spice"


def startup_margin(corner, run_dir, params=None):
    """Small-signal start-up margin of one core at a corner: (G_tank - G_core) / G_tank."""
    cfg = design.load_design()
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    nets = tank_includes(run_dir)
    code = cfg["code_nominal"]
    deck = spice.fill(STARTUP_BENCH.read_text(), corner_libs=libs(corner["mos"], corner["pas"]),
                      params=params or design.PARAMS, netlists=nets, temp=corner["temp"],
                      vdd=corner["vdd"], iref=cfg["bias"]["iref"], vtune=cfg["vtune_mid"],
                      b0=(code & 1) * corner["vdd"], b1=((code >> 1) & 1) * corner["vdd"],
                      fstart=1.8e9, fstop=2.8e9,
                      wire_caps="\n".join([
                          wiring.bench_caps(wiring.core_nodes("xc", dict(DP="DP", DN="DN", CP="CP", CN="CN")), tag="CWC"),
                          wiring.bench_caps(wiring.core_nodes("xt", dict(DP="TDP", DN="TDN", CP="TCP", CN="TCN")),
                                            tag="CWT")]))
    m = spice.run(deck, run_dir, "lo8_core_startup_ac")
    return dict(margin=(m["g_tank"] - m["g_core"]) / m["g_tank"], g_core=m["g_core"],
                g_tank=m["g_tank"], f_tank=m["f_tank"], f_core=m.get("f_core"), i_core=m["i_core"])
