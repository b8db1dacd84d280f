"""The PLL at transistor level (issue 5): lo8_pll = four-core ring + buffer + stdcell divider +
PFD + charge pump + filter, at TT. Entry: `python -m vuoct8.pll_lock tr [--short]`.

Full run (make pll-lock-tr): 6 us after the reference starts, lock time as in vuoct8.pll_lock,
wall time and solver settings recorded (a benchmark). Short run (CI): SHORT_WINDOW after the
reference starts; the frequency must be pulled the right way (toward N x fref) -> pull_ok.
"""
import json
import time
from pathlib import Path

import numpy as np

from . import REPO, spice, design, ring
from . import pll_design
from .pll_lock import (stdcells_include, read_raw, lock_analysis, rising_edges, vco_fit, FREF, VDD,
                       IBIAS, VSTART)

BENCH = REPO / "blocks/lo8_pll/benches/lo8_pll_lock_tr.spice"
NL = [REPO / f"blocks/{k}/netlist/{k}.spice" for k in ("lo8_buf", "lo8_div", "lo8_pfd", "lo8_cp", "lo8_lf", "lo8_pll")]
REPORTS = REPO / "reports"
BUILD = REPO / "build/pll/lock_tr"
N_TR = 58                  # the channel: VTUNE 0.5 V starts the ring above it (pulled down)
SEL = {56: (0.0, 1.0), 57: (1.0, 1.0), 58: (1.0, 0.0)}
TREF0 = 100e-9             # reference starts once the ring oscillates (start-up ~70 ns at TT)
T_RB = 95e-9               # divider reset released just before
SHORT_WINDOW = 100e-9
FULL_WINDOW = 6e-6
TSTEP = 5e-12
OPTIONS = "klu method=gear"


def deck(n, tstop, options=OPTIONS, tmax=None, seed=1):
    cfg = design.load_design()
    fit = vco_fit(n)
    code = fit["code"]
    nls = "\n".join([stdcells_include()] + [f".include {p}" for p in ring.NETLISTS] +
                    [f".include {p}" for p in NL])
    sa, sb = SEL[n]
    return spice.fill(BENCH.read_text(), corner_libs=design.CORNER_LIBS["tt"], params=design.PARAMS,
                      netlists=nls, temp=27.0, vdd=1.0, vddd=VDD, iref=cfg["bias"]["iref"],
                      ibias=IBIAS, b0=1.0 * (code & 1), b1=1.0 * ((code >> 1) & 1), sa=sa * VDD,
                      sb=sb * VDD, vstart=VSTART, t_ramp=5e-9, tstep=TSTEP, noise=0.2, seed=seed,
                      t_rb=T_RB, t_rb2=T_RB + 0.1e-9, tref0=TREF0, tstop=tstop,
                      tmax=tmax or TSTEP, options=options), fit


def freq(t, v, t1, t2):
    m = (t >= t1) & (t <= t2)
    e = rising_edges(t[m], v[m], float(np.mean(v[m])))
    return (len(e) - 1) / (e[-1] - e[0]) if len(e) > 2 else None


def run(short, threads):
    n = N_TR
    tstop = TREF0 + (SHORT_WINDOW if short else FULL_WINDOW)
    d, fit = deck(n, tstop)
    rd = BUILD / ("short" if short else "full")
    t0 = time.time()
    err = None
    try:
        spice.run(d, rd, "lock_tr", timeout=6 * 3600, threads=threads)
    except spice.SimError as e:
        err = str(e).splitlines()[-1][:300]
    wall = time.time() - t0
    out = dict(n=n, code=fit["code"], f_target_hz=n * FREF, wall_s=wall, threads=threads,
               solver=dict(options=OPTIONS, tstep=TSTEP, tmax=TSTEP,
                           note="trnoise in the supply and at the outputs bounds the step to tstep"),
               window_s=tstop - TREF0, short=short, error=err,
               conditions=dict(corner="tt 27 C, ring 1.0 V, PLL 1.2 V", n=n,
                               start=f"ring from a noisy supply ramp, filter at {VSTART} V, "
                                     f"reference from {TREF0 * 1e9:.0f} ns"))
    if err is None:
        w = read_raw(rd / "lock_tr.raw")
        t, vc = w["time"], w["v(vc)"]
        f0 = freq(t, w["v(out0)"], TREF0 - 30e-9, TREF0)
        f1 = freq(t, w["v(out0)"], tstop - 30e-9, tstop)
        out.update(f_start_hz=f0, f_end_hz=f1,
                   vc_start=float(np.mean(vc[(t > TREF0 - 25e-9) & (t < TREF0)])),
                   vc_end=float(np.mean(vc[t > tstop - 25e-9])))
        if f0 and f1:
            out["pull_ok"] = int(abs(f1 - n * FREF) < abs(f0 - n * FREF)
                                 and np.sign(out["vc_end"] - out["vc_start"]) == np.sign(n * FREF - f0))
        if not short:
            a = lock_analysis(t, w["v(ref)"], w["v(div)"], vc, n, tref0=TREF0)
            out.update({k: v for k, v in a.items() if not k.endswith("trace") and k != "pe_trace_ps"})
            if a.get("lock_time_s") is not None:
                out["lock_time_us"] = a["lock_time_s"] * 1e6
    return out


def main(a):
    rep = run(a.short, a.threads)
    name = "pll_lock_tr_short" if a.short else "pll_lock_tr"
    (REPORTS / f"{name}.json").write_text(json.dumps(rep, indent=1, default=float))
    print(f"{name}: N={rep['n']} f start {rep.get('f_start_hz')} -> end {rep.get('f_end_hz')} Hz "
          f"(target {rep['f_target_hz']:.4g}), VC {rep.get('vc_start')} -> {rep.get('vc_end')}, "
          f"pulled right way: {rep.get('pull_ok')}, lock {rep.get('lock_time_us')} us, "
          f"wall {rep['wall_s']:.0f} s ({rep['threads']} threads) {rep.get('error') or ''}")
    if a.short and not rep.get("pull_ok"):
        return 1
    return 0
