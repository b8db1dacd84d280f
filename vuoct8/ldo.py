"""lo8_ldo: the 1.0 V regulator for the LO, fed from the 1.2 V rail (issue 4).

    python -m vuoct8.ldo [--short] [--jobs N]   corners + Monte Carlo -> reports/ldo[_short].json/.md,
                                                reports/ldo_psrr.png, reports/ldo_mc.png
         [--part loop]                          the loop-gain/PSRR bench alone (a change to the
                                                compensation moves no DC figure); the reports
                                                name every bench not run as a failed item
    python -m vuoct8.ldo ring [--rail 1.2]      the ring supplied through the regulator at TT
                                                -> reports/ldo_ring.json (with supply pushing)
    python -m vuoct8.ldo params                 rewrite blocks/lo8_ldo/netlist/lo8_ldo_params.spice

Every ngspice job is single-threaded; at most --jobs (default parallel.default_jobs(), capped at
MAX_JOBS) run side by side, one progress line per finished batch.
"""
import argparse
import json
import math
import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from . import REPO, failed as failed_report, report, spice
from .parallel import default_jobs
from .parallel import pmap
from .worst import MISSING, why_invalid, worst as worst_of

BLOCK = REPO / "blocks/lo8_ldo"
NETLIST = BLOCK / "netlist/lo8_ldo.spice"
PARAMS = BLOCK / "netlist/lo8_ldo_params.spice"
BENCH_DC = BLOCK / "benches/lo8_ldo_dc.spice"
BENCH_AC = BLOCK / "benches/lo8_ldo_ac.spice"
BENCH_TRAN = BLOCK / "benches/lo8_ldo_tran.spice"
BENCH_RING = BLOCK / "benches/lo8_ldo_ring_tran.spice"
REPORTS = REPO / "reports"
BUILD = REPO / "build/ldo"
MAX_JOBS = 3           # shared machine: at most three ngspice processes at once

VNOM, VLO, VHI = 1.2, 1.08, 1.32
IMAX = 55e-3            # 125 % of the oscillator at its limit: 4 x 10 mA (row i_core) + ~1 mA bias/loop = 41 mA x 1.25 = 51 mA, rounded up; reports/tt.json: 40.4 mA x 1.25 = 50.5 mA
VDROP = 0.97           # dropout: VIN - 0.97 V at the input where VOUT falls to 0.97 V (full load)
AC_LOADS = (0.0, 1e-3, 10e-3, IMAX)

def _limits():
    """The regulator's limits, read from the specification table (the only source of limits)."""
    from .spec import load_table
    r = {x["id"]: x["limit"] for x in load_table()}
    return dict(vout_min=r["ldo_vout"]["min"], vout_max=r["ldo_vout"]["max"],
                pm_min_deg=r["ldo_pm"]["min"], psrr_1m_db=r["ldo_psrr_1m"]["max"],
                psrr_40m_db=r["ldo_psrr_40m"]["max"], dropout_mv=r["ldo_dropout"]["max"],
                load_reg_mv=r["ldo_load_reg"]["max"], line_reg_mv=r["ldo_line_reg"]["max"],
                iq_ma=r["ldo_iq"]["max"], startup_peak_v=r["ldo_startup_peak"]["max"])


LIMITS = _limits()
KEYS = ("vout_min", "vout_max", "pm_min_deg", "psrr_1m_db", "psrr_40m_db", "vin_ok", "dropout_mv",
        "load_reg_mv", "line_reg_mv", "iq_ma", "startup_peak_v", "mc_vout_mean", "mc_vout_sigma",
        "mc_samples", "conditions", "per_condition", "seconds")

# sizes (see docs/ldo.md for the reasons); written to lo8_ldo_params.spice by write_params()
SIZES = dict(
    # reference: PMOS mirror, 1:8 HBTs, R1 (Vbe/R1), R2 (dVbe/R2), R3 (VREF = I R3)
    bg_mp_w="64u", bg_mp_l="4u", bg_mp_ng=8, bg_r_w="1u", bg_r1_l="360u", bg_r2_l="48u",
    bg_r3_l="203.4u",
    bo_in_w="32u", bo_in_l="8u", bo_ld_w="24u", bo_ld_l="4u", nb_w="2u", nb_l="2u", bg_cc_w="25u",
    rf_l="390u", cf_w="115u", rnb_l="194u",
    # error amplifier: symmetrical OTA, NMOS pair (weak inversion), PMOS diodes/mirrors
    # 80u/1u (W/L as before, 1/9 of the gate area: the mirror pole D1/D2 moved from ~5 MHz to
    # ~40 MHz), NMOS mirror 80u/2u (Vds,sat ~0.15 V under the cascode), output ratio ea_b,
    # pull-down cascode MC (gate VBC from the diode MBC fed by a copy of the reference current)
    ea_in_w="80u", ea_in_l="2u", ea_in_ng=16, ea_ld_w="80u", ea_ld_l="1u", ea_ld_ng=8,
    ea_mn_w="80u", ea_mn_l="2u", ea_mn_ng=8, ea_b=2, ea_t_w="8u", ea_t_ng=1,
    mc_w="40u", mc_l="0.5u", mc_ng=4, mbc_w="2u", mbc_l="4u", cbc_w="40u",
    # pass device (7 mm, L 0.2 um), divider (5 equal units, FB = 3/5 VOUT, ~0.45 mA bleed),
    # cascode-compensation CC (VOUT -> NC, ~80 pF: 230u x 230u with the decap and the MOS CFF), output cap
    pass_w="100u", pass_l="0.2u", pass_ng=20, pass_m=70, div_w="4u", div_l="6.8u",
    cc_w="230u", co_w="129u", co_m=8,
    # output decap (PMOS accumulation, dc_m units 10u x 10u, ~2.4 nF) and the ripple
    # feed-forward into G (docs/ldo.md "PSRR"): sense copy fs_w, mirror diode fd_w/ff_l
    # (fd_ng fingers), common-gate MFF = ff_m diodes, gate filter rhigh rbf_l x cap_cmim cbf_w,
    # load rsil rl_w x rl_l + rppd rl_w x rp_l
    dc_m=2400, fs_w="10u", fd_w="80u", fd_ng=8, ff_l="0.3u", ff_m=10, rbf_l="500u", cbf_w="150u",
    rl_w="4u", rl_l="64u", rp_l="0.44u",
    # feed-forward gain as a resistor ratio (docs/ldo.md "Full-corner PSRR"): constant-gm cell
    # MB1 (gb_w, L ff_l) / MB2 (gb_k x MB1, source via rppd 1u x rb_l), NMOS mirror MNA/MNB
    # (nl_w/nl_l); MFD (= 8 x MB1) is pulled by the smaller of the sense path (MF1/MF2, L mf_l,
    # MF2 = mf2_m x MF1) and MLIM (lim_m x MNA); CFF = cff_m PMOS accumulation units 10u x 10u;
    # shelf rhigh 1u x sh_l + cap_cmim csh_w; dead zone MDZ dz_w x nl_l
    gb_w="10u", gb_k=4, rb_l="22u", nl_w="2u", nl_l="8u", lim_m=8, mf_l="4u", mf2_m=16,
    cff_m=20, sh_l="0.8u", csh_w="115u", dz_w="0.3u",
)


def write_params(sizes=None, path=PARAMS):
    sizes = SIZES if sizes is None else sizes
    lines = ["* lo8_ldo_params -- sizes of the 1.0 V regulator, written by vuoct8/ldo.py "
             "(python -m vuoct8.ldo params). Do not edit."]
    lines += [f".param {k}={v}" for k, v in sizes.items()]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def libs(mos, pas, mismatch=False):
    """Corner sections: MOS, then cap_cmim, rppd and the HBTs on the passive corner."""
    mm = "_mismatch" if mismatch else ""
    return (f".lib cornerMOSlv.lib mos_{mos}{mm}\n.lib cornerCAP.lib cap_{pas}{mm}\n"
            f".lib cornerRES.lib res_{pas}{mm}\n.lib cornerHBT.lib hbt_{pas}{mm}")


def netlist_variant(kind, out_dir):
    """A copy of the netlist for a bench: 'loop' (FB gate on FBX, VINJ between them: bench-only
    ideal source for the loop-gain run)."""
    text = NETLIST.read_text()
    if "loop" in kind:
        old = "XME2 D2 FB ET VSS"
        assert text.count(old) == 1
        text = text.replace(old, "XME2 D2 FBX ET VSS")
        text = text.replace(".ends lo8_ldo", "VINJ FBX FB dc 0 ac 0\n.ends lo8_ldo")
    out = Path(out_dir) / f"lo8_ldo_{kind}.spice"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out


# ------------------------------------------------------------------------------ conditions
def corners_full():
    out = {}
    for mos in ("tt", "ss", "ff", "sf", "fs"):
        for pas in ("typ", "bcs", "wcs"):
            for temp in (-40.0, 27.0, 125.0):
                out[f"{mos}_{pas}_{int(temp)}C"] = dict(mos=mos, pas=pas, temp=temp)
    return out


# The short form: TT and the two extremes of the brief (slow: weakest pass device, lowest rail;
# fast: coldest, highest rail), and "hot" (ff, 125 C, highest rail): the pass device's
# sub-threshold leakage at no load, the worst case for Vout max (found in the full run).
# Every condition runs DC at all three rails and the loop gain/PSRR at all three rails.
SHORT = {"tt": dict(mos="tt", pas="typ", temp=27.0),
         "slow": dict(mos="ss", pas="wcs", temp=125.0),
         "fast": dict(mos="ff", pas="bcs", temp=-40.0),
         "hot": dict(mos="ff", pas="bcs", temp=125.0)}
AC_VINS = (VLO, VNOM, VHI)
# PSRR is specified at the nominal rail (200 mV of headroom, the pass device in saturation),
# as regulators state it; the figure at the lowest rail (80 mV of headroom, the pass device in
# triode, its drain conductance ~6x higher) is reported beside it (psrr_*_db_vlo, shown in
# the spec table) and the worst over the three rails as psrr_*_db_all_vin.
PSRR_VIN = VNOM
# the keys each per-condition report (reports/ldo_<condition>.json) carries: the spec rows
ROW_KEYS = ("vout_min", "vout_max", "pm_min_deg", "psrr_1m_db", "psrr_40m_db", "vin_ok",
            "dropout_mv", "load_reg_mv", "line_reg_mv", "iq_ma", "startup_peak_v")


def load_block(loads):
    lines = []
    for k, il in enumerate(loads):
        lines += [f"alter il dc = {il:g}", "alter v.xl.vinj ac = 1", "alter vin ac = 0",
                  "ac dec 20 {fstart} {fstop}",
                  "let t = -v(xl.fb)/v(xl.fbx)", "let tdb = db(t)", "let tph = 180/pi*cph(t)",
                  f"meas ac t0db_{k} find tdb at={{fstart}}",
                  f"meas ac ugf_{k} when tdb=0 cross=1",
                  f"meas ac ph_{k} find tph when tdb=0 cross=1",
                  f"wrdata loop_{k}.txt tdb tph"]
    return "\n".join(lines)


FSTART, FSTOP = 10.0, 10e9


def run_dc(name, c, root, params=PARAMS, netlist=NETLIST, mismatch=False, seed=None):
    d = spice.fill(BENCH_DC.read_text(), corner_libs=libs(c["mos"], c["pas"], mismatch),
                   params=params, netlist=netlist, temp=c["temp"], vin=VNOM, vlo=VLO, vhi=VHI,
                   imax=IMAX, vdrop=VDROP)
    rd = Path(root) / name
    if seed is not None:
        from .ring import mc_wrap
        d = mc_wrap(d, seed, rd, "ldo_dc")
    return spice.run(d, rd, "ldo_dc")


def run_ac(name, c, vin, root, kind="loop", loads=AC_LOADS):
    rd = Path(root) / name
    nl = netlist_variant(kind, rd)
    block = load_block(loads).replace("{fstart}", f"{FSTART:g}").replace("{fstop}", f"{FSTOP:g}")
    d = spice.fill(BENCH_AC.read_text(), corner_libs=libs(c["mos"], c["pas"]), params=PARAMS,
                   netlist=nl, temp=c["temp"], vin=vin, loop_block="{loop_block}",
                   imax=IMAX, fstart=f"{FSTART:g}", fstop=f"{FSTOP:g}")
    d = d.replace("{loop_block}", block)
    m = spice.run(d, rd, "ldo_ac")
    return m, rd


def pm_of(m, loads=AC_LOADS):
    """Phase margin per load: 180 + phase of T at |T| = 1 (T > 0 at DC). A loop whose gain
    never reaches 1 has no crossover: margin reported as 180."""
    out = []
    for k, _ in enumerate(loads):
        if f"ph_{k}" in m:
            ph = m[f"ph_{k}"]
            out.append(180.0 + ph)
        else:
            out.append(180.0 if m.get(f"t0db_{k}", 1) < 0 else -1.0)
    return out


def run_tran(name, c, root, kind, ramp=None):
    rd = Path(root) / name
    if kind == "startup":
        vin_src = f"pwl(0 0 {ramp:g} {VHI})"
        tstop = ramp * 3 + 20e-6
        d = spice.fill(BENCH_TRAN.read_text(), corner_libs=libs(c["mos"], c["pas"]), params=PARAMS,
                       netlist=NETLIST, temp=c["temp"], vin_src=vin_src, il_src="0",
                       tstep=f"{min(ramp / 50, 10e-9):g}", tstop=f"{tstop:g}",
                       t1="0", t2=f"{tstop - 2e-6:g}", extra_control="")
    else:
        t1, t2, tstop = 2e-6, 4e-6, 6e-6
        il = f"pwl(0 0 {t1:g} 0 {t1 + 1e-9:g} {IMAX} {t2:g} {IMAX} {t2 + 1e-9:g} 0)"
        ex = (f"meas tran vo_pre find v(vout) at={t1 - 1e-9:g}\n"
              f"meas tran vo_min_step min v(vout) from={t1:g} to={t2:g}\n"
              f"meas tran vo_full find v(vout) at={t2 - 1e-9:g}\n"
              f"meas tran vo_max_rel max v(vout) from={t2:g} to={tstop:g}")
        d = spice.fill(BENCH_TRAN.read_text(), corner_libs=libs(c["mos"], c["pas"]), params=PARAMS,
                       netlist=NETLIST, temp=c["temp"], vin_src=f"dc {VNOM}", il_src=il,
                       tstep="1n", tstop=f"{tstop:g}", t1=f"{t1:g}", t2=f"{t2:g}", extra_control=ex)
    return spice.run(d, rd, "ldo_tran")


# ------------------------------------------------------------------------------ jobs
def job(args):
    """One simulation job (picklable): returns (key, result dict)."""
    kind, name, c, root = args[:4]
    t0 = time.time()
    try:
        if kind == "dc":
            m = run_dc(name, c, root)
            r = dc_summary(m)
        elif kind == "mc":
            seed = args[4]
            m = run_dc(name, SHORT["tt"], root, mismatch=True, seed=seed)
            r = dict(vout=m["vo_nom_full"], vout_0=m["vo_nom_0"],
                     vout_min=_each(m, ("vo_nom_min", "vo_lo_min", "vo_hi_min"), min),
                     vout_max=_each(m, ("vo_nom_max", "vo_lo_max", "vo_hi_max"), max))
        elif kind == "ac":
            vin, nl = args[4], args[5]
            m, rd = run_ac(name, c, vin, root, kind=nl)
            r = dict(pm_deg=pm_of(m), ugf_hz=[m.get(f"ugf_{k}") for k in range(len(AC_LOADS))],
                     t0_db=[m.get(f"t0db_{k}") for k in range(len(AC_LOADS))],
                     psrr_1k_db=m.get("psrr_1k"), psrr_1m_db=m.get("psrr_1m"),
                     psrr_40m_db=m.get("psrr_40m"), psrr_max_db=m.get("psrr_max"),
                     psrr_file=str(rd / "psrr.txt"), vin=vin, loads=list(AC_LOADS))
        elif kind == "startup":
            m = run_tran(name, c, root, "startup", ramp=args[4])
            r = dict(ramp_s=args[4], peak_v=m["vo_peak"], final_v=m["vo_final"])
        elif kind == "step":
            m = run_tran(name, c, root, "step")
            r = dict(vo_pre=m["vo_pre"], vo_min=m["vo_min_step"], vo_full=m["vo_full"],
                     vo_max_release=m["vo_max_rel"],
                     undershoot_mv=(m["vo_pre"] - m["vo_min_step"]) * 1e3,
                     overshoot_mv=(m["vo_max_rel"] - m["vo_final"]) * 1e3)
        else:
            raise ValueError(kind)
    except (spice.SimError, KeyError, ValueError) as e:
        # a KeyError is a measurement the run did not print; a ValueError one that is no number
        r = dict(error=(f"measurement {e} missing" if isinstance(e, KeyError) else str(e)).splitlines()[0][:300])
    r["seconds"] = time.time() - t0
    return (kind, name) + tuple(args[4:5]), r


def _each(m, keys, fn):
    """The worst (fn: min or max) of the measurements `keys` of one run; a key missing or no
    number is an error of the run (KeyError / ValueError), never skipped."""
    w = worst_of({k: m[k] for k in keys}, fn)
    if w.invalid:
        raise ValueError("; ".join(w.failed()))
    return w.value


def dc_summary(m):
    """One DC run's figures. A measurement it needs that is missing (KeyError) or no number
    (ValueError) fails the run."""
    vkeys = ("vo_lo_min", "vo_lo_max", "vo_hi_min", "vo_hi_max", "vo_nom_min", "vo_nom_max",
             "vo_lo_0", "vo_hi_0")
    _each(m, vkeys + ("vo_lo_full", "vo_hi_full", "vo_nom_0", "vo_nom_full", "vo_line_min",
                      "vo_line_max", "iq_nom", "iq_lo", "iq_hi"), max)       # all there, all numbers
    load_reg = max(abs(m["vo_lo_0"] - m["vo_lo_full"]), abs(m["vo_hi_0"] - m["vo_hi_full"]),
                   abs(m["vo_nom_0"] - m["vo_nom_full"]))
    if "vin_drop" in m:
        drop = m["vin_drop"] - VDROP
    elif m["vo_line_min"] >= VDROP:
        drop = 0.9 - VDROP          # still regulating at the sweep's lowest input (0.9 V)
    else:
        drop = 0.999                # 0.97 V never reached up to 1.32 V: reported as 999 mV
    return dict(vout_min=_each(m, vkeys, min), vout_max=_each(m, vkeys, max), load_reg_mv=load_reg * 1e3,
                line_reg_mv=(m["vo_line_max"] - m["vo_line_min"]) * 1e3,
                line_reg_0_mv=abs(m["vo_hi_0"] - m["vo_lo_0"]) * 1e3,
                vin_ok=1 if (m["vo_line_min"] >= 0.97 and m["vo_line_max"] <= 1.03) else 0,
                dropout_mv=None if drop is None else drop * 1e3,
                iq_ma=_each(m, ("iq_nom", "iq_lo", "iq_hi"), max) * 1e3,
                vout_nom=m["vo_nom_0"], vout_full_nom=m["vo_nom_full"])


# ------------------------------------------------------------------------------ main run
def characterise(short, jobs, part="all"):
    t0 = time.time()
    write_params()
    tag = "_short" if short else ""
    root = BUILD / f"run{tag}"
    corners = SHORT if short else corners_full()
    items = []
    for n, c in corners.items():
        items.append(("dc", n, c, root / "dc"))
        for vin in AC_VINS:
            items.append(("ac", f"{n}_{vin:.2f}V", c, root / "ac", vin, "loop"))
    for n, c in SHORT.items():
        if n == "tt" or not short:       # the load step has no row: TT only in the short form
            items.append(("step", n, c, root / "step"))
        for ramp in (10e-6, 100e-9):
            items.append(("startup", f"{n}_{ramp:g}", c, root / "startup", ramp))
    seeds = list(range(1, (8 if short else 40) + 1))
    items += [("mc", f"s{s}", SHORT["tt"], root / "mc", s) for s in seeds]
    if part == "loop":
        # the rest did not run: summarise names each of its jobs a failed item (a partial run)
        items = [it for it in items if it[0] == "ac"]
    res = pmap(job, items, min(jobs, MAX_JOBS), f"ldo{tag}")
    return summarise(res, corners, seeds, short, time.time() - t0)


def worst(vals, fn):
    """The worst (fn: min or max) of a list of figures, None when there is none; a figure that
    is no number (None, NaN) makes it None too: never skipped."""
    w = worst_of(list(enumerate(vals)), fn)
    return None if w.invalid else w.value


def _nth(xs, k):
    """xs[k], MISSING when xs is None or shorter."""
    return xs[k] if isinstance(xs, (list, tuple)) and k < len(xs) else MISSING


def _job_name(key):
    """'dc ss_wcs_-40C' from a job key (kind, name[, vin / ramp / seed])."""
    return f"{key[0]} {key[1]}"


def summarise(res, corners, seeds, short, seconds):
    """The run's figures. Every job that failed and every figure that is missing or no number
    is a failed item (`failed_items`, and per condition `per_condition[n]["failed_items"]`,
    `mc["failed_items"]`): the report is incomplete, its rows are not a pass. The worst of what
    did run is still given (a worst can only get worse with more items)."""
    per = {}
    errors = {f"{k[0]}:{k[1]}": v["error"] for k, v in res.items() if "error" in v}
    failed = {}          # condition (or "mc") -> failed items

    def fail(where, text):
        failed.setdefault(where, [])
        if text not in failed[where]:
            failed[where].append(text)

    def got(key, where):
        """A job's result, {} (and a failed item) when it failed or did not run."""
        r = res.get(key)
        if r is None:
            fail(where, f"ldo {_job_name(key)}: no result (the job did not run)")
            return {}
        if "error" in r:
            fail(where, f"ldo {_job_name(key)}: {r['error']}")
            return {}
        return r

    def w(items, fn, where, what):
        """worst_of, each invalid item a failed item of `where` (a condition, or by item name)."""
        r = worst_of(items, fn)
        for name in r.invalid:
            at = where if where is not None else name
            fail(at, f"ldo {what} {name}: {r.reasons[name]}")
        return r.value

    for n in corners:
        dc = got(("dc", n), n)
        acs = {vin: got(("ac", f"{n}_{vin:.2f}V", vin), n) for vin in AC_VINS}
        pm_items = {f"{vin:.2f}V {il * 1e3:g}mA": _nth(a.get("pm_deg"), k)
                    for vin, a in acs.items() if a for k, il in enumerate(AC_LOADS)}
        own = acs.get(PSRR_VIN, {})
        low = acs.get(VLO, {})
        ran = {vin: a for vin, a in acs.items() if a}
        per[n] = dict(corner=corners[n], dc={k: v for k, v in (res.get(("dc", n)) or {}).items() if k != "seconds"},
                      pm_min_deg=w(pm_items, min, n, f"ac {n} pm"),
                      pm_deg={f"{vin:.2f}V": a.get("pm_deg") for vin, a in acs.items()},
                      ugf_hz={f"{vin:.2f}V": a.get("ugf_hz") for vin, a in acs.items()},
                      t0_db={f"{vin:.2f}V": a.get("t0_db") for vin, a in acs.items()},
                      psrr_1m_db=own.get("psrr_1m_db"), psrr_40m_db=own.get("psrr_40m_db"),
                      psrr_1m_db_vlo=low.get("psrr_1m_db"), psrr_40m_db_vlo=low.get("psrr_40m_db"),
                      psrr_1m_db_all_vin=w({f"{v:.2f}V": a.get("psrr_1m_db", MISSING) for v, a in ran.items()},
                                           max, n, f"ac {n} psrr_1m_db"),
                      psrr_40m_db_all_vin=w({f"{v:.2f}V": a.get("psrr_40m_db", MISSING) for v, a in ran.items()},
                                            max, n, f"ac {n} psrr_40m_db"))
    for n in SHORT:
        per.setdefault(n, dict(corner=SHORT[n]))
        per[n]["startup"] = {f"{r:g}": res.get(("startup", f"{n}_{r:g}", r)) for r in (10e-6, 100e-9)}
        per[n]["load_step"] = res.get(("step", n))
        for r in (10e-6, 100e-9):
            got(("startup", f"{n}_{r:g}", r), n)
        if n == "tt" or not short:      # the load step runs at TT only in the short form
            got(("step", n), n)
    mc = [got(("mc", f"s{s}", s), "mc") for s in seeds]
    mcv = [m.get("vout") for m in mc if m.get("vout") is not None]
    dc_ok = {n: p["dc"] for n, p in per.items() if p.get("dc") and "error" not in p["dc"]}

    def dcw(key, fn):
        # per condition, by its name: an invalid figure is a failed item of that condition
        return w({n: d.get(key, MISSING) for n, d in dc_ok.items()}, fn, None, f"dc {key}")

    def mcw(key, fn):
        return w({f"s{s}": m.get(key, MISSING) for s, m in zip(seeds, mc) if m}, fn, "mc", f"mc {key}")

    def condw(key, fn):
        return w({n: p.get(key) for n, p in per.items() if n in corners}, fn, None, f"ac {key}")

    ups = {}
    for n, p in per.items():
        for r, su in (p.get("startup") or {}).items():
            if su and "error" not in su:
                ups[f"{n} {r}"] = su.get("peak_v", MISSING)
                bad = worst_of({f"startup {n}_{r}": ups[f"{n} {r}"]}, max)
                for t in bad.failed("ldo"):
                    fail(n, t + " (peak_v)")
    out = dict(
        vout_min=worst_of({"dc": dcw("vout_min", min), "mc": mcw("vout_min", min)}, min).value,
        vout_max=worst_of({"dc": dcw("vout_max", max), "mc": mcw("vout_max", max)}, max).value,
        pm_min_deg=condw("pm_min_deg", min),
        psrr_1m_db=condw("psrr_1m_db", max),
        psrr_40m_db=condw("psrr_40m_db", max),
        vin_ok=dcw("vin_ok", min), dropout_mv=dcw("dropout_mv", max),
        load_reg_mv=dcw("load_reg_mv", max), line_reg_mv=dcw("line_reg_mv", max),
        iq_ma=dcw("iq_ma", max), startup_peak_v=worst_of(ups, max).value,      # invalid: failed above
        mc_vout_mean=float(np.mean(mcv)) if mcv else None,
        mc_vout_sigma=float(np.std(mcv, ddof=1)) if len(mcv) > 1 else None,
        mc_samples=len(mcv),
        conditions=dict(
            corner="tt/slow/fast/hot" if short else "all MOS tt/ss/ff/sf/fs x cap/res/hbt typ/bcs/wcs",
            temp="27/125/-40" if short else "-40/27/125",
            vdd=f"VIN {VLO}/{VNOM}/{VHI} V", load=f"0-{IMAX * 1e3:.0f} mA",
            ac=f"loop gain at VIN {VLO}, {VNOM} and {VHI} V, loads {', '.join(f'{l*1e3:g} mA' for l in AC_LOADS)}; "
               f"PSRR at full load ({IMAX * 1e3:g} mA, ideal current load) at the nominal rail VIN {PSRR_VIN} V "
               f"(judged); at {VLO} V and the worst over the three rails reported beside it",
            tran="load step (VIN 1.2 V) and start-up (0->1.32 V in 10 us and 100 ns) at tt/slow/fast",
            slow="ss, wcs, 125 C", fast="ff, bcs, -40 C", hot="ff, bcs, 125 C",
            mc=f"tt, 27 C, VIN 1.2 V, full load, mismatch sections, seeds 1..{len(seeds)}"),
        per_condition=per,
        seconds=seconds)
    mc_items = failed.get("mc", [])
    out["mc"] = dict(seeds=seeds, vout=[m.get("vout") for m in mc],
                     vout_0=[m.get("vout_0") for m in mc], vout_min=[m.get("vout_min") for m in mc],
                     vout_max=[m.get("vout_max") for m in mc], failed_items=list(mc_items))
    for n, p in per.items():
        p["failed_items"] = list(failed.get(n, []))
    # the run's failed items: every condition's, the Monte Carlo's, the start-up worst's
    out["failed_items"] = [t for items in failed.values() for t in items]
    out["errors"] = errors
    out["psrr_curves"] = {}
    full_names = {"tt": "tt_typ_27C", "slow": "ss_wcs_125C", "fast": "ff_bcs_-40C"}
    for n in ("tt", "slow", "fast"):
        key = n if short else full_names[n]
        r = res.get(("ac", f"{key}_{VNOM:.2f}V", VNOM))
        if r and r.get("psrr_file") and Path(r["psrr_file"]).exists():
            out["psrr_curves"][n] = r["psrr_file"]
    return out


def checks(rep):
    """Row -> pass (bool) against LIMITS."""
    ok = {}
    for k, lim in LIMITS.items():
        v = rep.get(k)
        if v is None:
            ok[k] = False
        elif k in ("vout_min", "pm_min_deg"):
            ok[k] = v >= lim
        else:
            ok[k] = v <= lim
    ok["vin_ok"] = rep.get("vin_ok") == 1
    return ok


def write_reports(rep, short, folder=REPORTS):
    """reports/ldo[_short].json/.md, the per-condition and Monte Carlo reports and the plots,
    in `folder`. Returns {row: passes}: no row passes while the run has failed items."""
    tag = "_short" if short else ""
    folder = Path(folder)
    report.out_path(folder / "ldo.md").parent.mkdir(parents=True, exist_ok=True)
    curves = rep.pop("psrr_curves", {})
    plot_psrr(curves, report.out_path(folder / "ldo_psrr.png"))      # (the main job's folder when it runs)
    plot_mc(rep["mc"]["vout"], report.out_path(folder / "ldo_mc.png"))
    failed_report.write(folder / f"ldo{tag}.json", rep)
    for name, data in split_reports(rep, short).items():
        failed_report.write(folder / f"{name}.json", data)
    failed = rep.get("failed_items") or []
    ok = {k: v and not failed for k, v in checks(rep).items()}
    units = dict(vout_min="V", vout_max="V", pm_min_deg="deg", psrr_1m_db="dB", psrr_40m_db="dB",
                 vin_ok="", dropout_mv="mV", load_reg_mv="mV", line_reg_mv="mV", iq_ma="mA",
                 startup_peak_v="V")
    lines = [f"# lo8_ldo {'short (CI)' if short else 'full'} characterisation", "",
             f"Conditions: {json.dumps(rep['conditions'])}", "",
             f"{rep['seconds']:.0f} s wall.", ""]
    if failed:
        lines += [f"INCOMPLETE: {len(failed)} failed item(s); no row passes while one is open "
                  f"(the worst shown is that of the runs that did finish):", ""]
        lines += [f"- {t}" for t in failed] + [""]
    lines += ["| row | worst | limit | pass |", "|---|---|---|---|"]
    value_ok = checks(rep)
    for k in units:
        v = rep.get(k)
        lim = LIMITS.get(k, 1)
        lines.append(f"| {k} | {'-' if v is None else f'{v:.4g}'} {units[k]} | "
                     f"{'>=' if k in ('vout_min', 'pm_min_deg', 'vin_ok') else '<='} {lim} | "
                     f"{'yes' if ok[k] else 'incomplete' if value_ok[k] else 'NO'} |")
    lines += ["", f"Monte Carlo (Vout, tt 27 C, VIN 1.2 V, {IMAX * 1e3:g} mA): {rep['mc_samples']} samples, mean "
              f"{rep['mc_vout_mean']} V, sigma {rep['mc_vout_sigma']} V", "",
              "| condition | Vout min | Vout max | load reg mV | line reg mV | dropout mV | Iq mA | PM min deg | PSRR 1M | PSRR 40M |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    for n, p in rep["per_condition"].items():
        d = p.get("dc") or {}

        def f(x, fmt):
            return "-" if x is None else format(x, fmt)
        lines.append(f"| {n} | {f(d.get('vout_min'), '.4f')} | {f(d.get('vout_max'), '.4f')} | "
                     f"{f(d.get('load_reg_mv'), '.2f')} | {f(d.get('line_reg_mv'), '.2f')} | "
                     f"{f(d.get('dropout_mv'), '.1f')} | {f(d.get('iq_ma'), '.3f')} | "
                     f"{f(p.get('pm_min_deg'), '.1f')} | {f(p.get('psrr_1m_db'), '.1f')} | "
                     f"{f(p.get('psrr_40m_db'), '.1f')} |")
    lines += ["", "Start-up and load step (tt/slow/fast):", ""]
    for n in SHORT:
        p = rep["per_condition"].get(n, {})
        lines.append(f"- {n}: start-up {json.dumps(p.get('startup'), default=float)}; "
                     f"load step {json.dumps(p.get('load_step'), default=float)}")
    if rep.get("errors"):
        lines += ["", "Errors:", ""] + [f"- {k}: {v}" for k, v in rep["errors"].items()]
    report.out_path(folder / f"ldo{tag}.md").write_text("\n".join(lines) + "\n")
    return ok


def condition_report(p):
    """One condition's rows (the keys the spec table reads) from its per_condition entry."""
    d = p.get("dc") or {}
    c = p["corner"]
    ups = worst_of({r: (s or {}).get("peak_v", MISSING) for r, s in (p.get("startup") or {}).items()},
                   max, expect=[f"{r:g}" for r in (10e-6, 100e-9)])
    out = {k: d.get(k) for k in ("vout_min", "vout_max", "vin_ok", "dropout_mv", "load_reg_mv",
                                 "line_reg_mv", "iq_ma")}
    out.update(pm_min_deg=p.get("pm_min_deg"), psrr_1m_db=p.get("psrr_1m_db"),
               psrr_40m_db=p.get("psrr_40m_db"),
               psrr_1m_db_vlo=p.get("psrr_1m_db_vlo"), psrr_40m_db_vlo=p.get("psrr_40m_db_vlo"),
               # the worst of the start-ups that ran (a failed one is a failed item below)
               startup_peak_v=ups.value,
               psrr_1m_db_all_vin=p.get("psrr_1m_db_all_vin"),
               psrr_40m_db_all_vin=p.get("psrr_40m_db_all_vin"),
               pm_deg=p.get("pm_deg"), ugf_hz=p.get("ugf_hz"), t0_db=p.get("t0_db"),
               load_step=p.get("load_step"), startup=p.get("startup"),
               conditions=dict(corner=f"{c['mos']}/{c['pas']}", temp=c["temp"],
                               vdd=f"{VLO}-{VHI}", psrr_vin=PSRR_VIN,
                               load=f"0-{IMAX * 1e3:g} mA", loads_ac=list(AC_LOADS)))
    # the condition's failed items (summarise lists every failed job and figure of it); an
    # entry without that list (written by other code than summarise) is checked for its start-ups here
    out["failed_items"] = (list(p["failed_items"]) if "failed_items" in p else
                           ups.failed(f"ldo startup {c['mos']}/{c['pas']}/{c['temp']:g}C ramp"))
    return out


def mc_report(rep):
    """Monte Carlo spread of the output (each sample: worst over VIN 1.08/1.2/1.32 V and
    loads 0-IMAX) and its 3-sigma bounds. A sample that failed or lacks a figure is a failed
    item; the bounds are given only over the whole set, the worst over the samples that ran."""
    mc = rep["mc"]
    seeds = mc["seeds"]
    names = [f"s{s}" for s in seeds]
    failed = list(mc.get("failed_items") or [])
    got = {}
    for key, fn in (("vout", min), ("vout_min", min), ("vout_max", max)):
        w = worst_of(dict(zip(names, mc[key])), fn, expect=names)
        got[key] = (w, np.array([x for nm, x in zip(names, mc[key]) if nm not in w.invalid], dtype=float))
        for nm in w.invalid:
            if not any(t.startswith(f"ldo mc {nm}:") for t in failed):     # a failed job: listed once
                failed.append(f"ldo mc {nm}: {key} {w.reasons[nm]}")
    v, lo, hi = got["vout"][1], got["vout_min"][1], got["vout_max"][1]
    n = len(v)
    ok = n > 1 and not failed and len(lo) == len(hi) == n == len(seeds)
    return dict(samples=n, seeds=seeds, vout=mc["vout"],
                vout_mean=float(v.mean()) if n else None,
                vout_sigma=float(v.std(ddof=1)) if n > 1 else None,
                vout_min=got["vout_min"][0].value, vout_max=got["vout_max"][0].value,
                vout_min3s=float(lo.mean() - 3 * lo.std(ddof=1)) if ok else None,
                vout_max3s=float(hi.mean() + 3 * hi.std(ddof=1)) if ok else None,
                failed_items=failed,
                conditions=dict(corner="tt + mismatch", temp=27.0, vdd="1.08-1.32",
                                load=f"0-{IMAX * 1e3:g} mA", seeds=f"1..{len(mc['seeds'])}",
                                bound="mean -/+ 3 sigma of each sample's worst Vout"))


def split_reports(rep, short):
    """The files the spec table reads: reports/ldo_<condition>.json (short form) and
    reports/ldo_mc.json (short form) or reports/ldo_mc_full.json (40 samples)."""
    out = {}
    if short:
        for n in SHORT:
            out[f"ldo_{n}"] = condition_report(rep["per_condition"][n])
    out["ldo_mc" if short else "ldo_mc_full"] = mc_report(rep)
    return out


def read_wrdata(path):
    a = np.loadtxt(path)
    return a[:, 0], a[:, 1]


def plot_psrr(curves, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6.5, 4))
    for n, p in curves.items():
        f, db = read_wrdata(p)
        ax.semilogx(f, db, label=f"{n}, VIN {PSRR_VIN} V, {IMAX * 1e3:g} mA")
    ax.plot([1e6], [-30], "kv")
    ax.plot([40e6], [-20], "kv")
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("PSRR = Vout/Vin (dB)")
    ax.set_title("lo8_ldo PSRR (limits: -30 dB at 1 MHz, -20 dB at 40 MHz)")
    ax.grid(alpha=0.3, which="both")
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(path, dpi=110)
    plt.close(fig)


def plot_mc(v, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    v = [x for x in v if why_invalid(x) is None]        # the histogram of the samples with a figure
    fig, ax = plt.subplots(figsize=(5.5, 3.5))
    ax.hist(np.array(v) * 1e3, bins=min(12, max(3, len(v) // 3)))
    ax.set_xlabel(f"Vout (mV), tt 27 C, VIN 1.2 V, {IMAX * 1e3:g} mA")
    ax.set_title(f"lo8_ldo mismatch, {len(v)} fixed-seed samples")
    fig.tight_layout()
    fig.savefig(path, dpi=110)
    plt.close(fig)


# ------------------------------------------------------------------------------ ring from the LDO
# The pushing run: ONE transient of the ring through the regulator. The rail sits at VNOM until
# the ring oscillates and the regulator has recovered from the ring's start (the ring's current
# changes when it starts; the regulator needs time for it), then steps up to VHI and down to VLO
# (symmetric, +-0.12 V around VNOM). Each plateau has two measurement windows; the frequency
# difference between them (the drift) shows whether the plateau had settled. Pushing is taken
# from the second window of the VHI and VLO plateaus. Times in s.
RING_STEP = dict(
    t_up=(380e-9, 430e-9), t_dn=(760e-9, 860e-9), tstop=1220e-9,
    windows={"nom_1": (300e-9, 325e-9), "nom_2": (340e-9, 365e-9),
             "hi_1": (700e-9, 725e-9), "hi_2": (735e-9, 760e-9),
             "lo_1": (1160e-9, 1185e-9), "lo_2": (1195e-9, 1220e-9)})
SETTLE_MHZ = 0.25        # a plateau counts as settled when its two windows differ by less


def step_meas(windows):
    """.control measurements per window: VDD, rail current and the frequency over 20
    periods of OUT0 from the first rising crossing of its mean after the window starts."""
    out = []
    for w, (t1, t2) in windows.items():
        out += [f"meas tran vdd_{w} avg v(vdd) from={t1:g} to={t2:g}",
                f"meas tran idd_{w} avg i(vrailr) from={t1:g} to={t2:g}",
                f"meas tran avgo_{w} avg v(out0) from={t1:g} to={t2:g}",
                f"meas tran ts_{w} when v(out0)=$&avgo_{w} rise=1 td={t1:g}",
                f"meas tran te_{w} when v(out0)=$&avgo_{w} rise=21 td={t1:g}",
                # the 20 periods as one trig/targ interval: meas prints 7 digits, so the two
                # absolute times above resolve only ~1 ps after 1 us (a 0.25 MHz step in f,
                # the size of the settling limit); the interval itself (~9 ns) resolves ~1 fs
                f"meas tran tp20_{w} trig v(out0) val=$&avgo_{w} rise=1 td={t1:g} "
                f"targ v(out0) val=$&avgo_{w} rise=21 td={t1:g}"]
    return "\n".join(out)


def ring_deck(rail, ldo=True, vdd_direct=1.0, step=False, **kw):
    from . import ring
    from .design import CORNER_LIBS, PARAMS as RING_PARAMS, load_design
    cfg = load_design()
    span = dict(ring.SHORT)
    span.update(kw)
    span.setdefault("tend", span["tstop"])
    tstep = span["tstep"]        # the ring benches' own step (ring.SHORT, 10 ps)
    extra = ""
    if ldo:
        if step:
            s = RING_STEP
            pwl = (f"0 {0.95 * VNOM:g} 5n {VNOM} {s['t_up'][0]:g} {VNOM} {s['t_up'][1]:g} {VHI} "
                   f"{s['t_dn'][0]:g} {VHI} {s['t_dn'][1]:g} {VLO}")
            span.update(tstop=s["tstop"], tm=s["windows"]["nom_2"][0], tend=s["windows"]["nom_2"][1])
            extra = step_meas(s["windows"])
        else:
            pwl = f"0 {0.95 * rail:g} 5n {rail}"
        supply = (f"VRAILR RAILR 0 pwl({pwl})\nVRAILN RAIL RAILR dc 0 trnoise(1m {tstep:g} 0 0)\n"
                  f"XLDO RAIL 0 VDD lo8_ldo\n")
        vsrc = "VRAILR"
    else:
        supply = (f"VRAILR VDDR 0 pwl(0 0 5n {vdd_direct})\nVRAILN VDD VDDR dc 0 trnoise(1m {tstep:g} 0 0)\n")
        vsrc = "VRAILR"
    return spice.fill(
        BENCH_RING.read_text(), corner_libs=CORNER_LIBS["tt"] + "\n.lib cornerHBT.lib hbt_typ",
        params=RING_PARAMS, ldo_params=PARAMS, ldo_netlist=NETLIST, supply=supply, vsrc=vsrc,
        netlists="\n".join(f".include {n}" for n in ring.NETLISTS), temp=27.0,
        iref=cfg["bias"]["iref"], vtune=cfg["vtune_mid"], b0=0, b1="vdd_b1",
        noise=0.2, seed=1, tstep=tstep, tstop=span["tstop"], tm=span["tm"], tend=span["tend"],
        extra_meas=extra, wire_caps=ring.bench_wire_caps())


def step_figures(m, windows=None):
    """Per window: rail (the pwl's plateau value), VDD, rail current, frequency; per plateau: drift between its windows."""
    windows = RING_STEP["windows"] if windows is None else windows
    win = {}
    for w in windows:
        ts, te, tp = m.get(f"ts_{w}"), m.get(f"te_{w}"), m.get(f"tp20_{w}")
        if tp is None and ts is not None and te is not None:
            tp = te - ts                 # a run without the interval measurement
        win[w] = dict(rail=dict(nom=VNOM, hi=VHI, lo=VLO)[w.split("_")[0]], vdd=m.get(f"vdd_{w}"),
                      i_rail=None if m.get(f"idd_{w}") is None else -m[f"idd_{w}"],
                      f=None if tp is None or tp <= 0 else 20.0 / tp)
    drift = {}
    for p in ("nom", "hi", "lo"):
        f1, f2 = win[f"{p}_1"]["f"], win[f"{p}_2"]["f"]
        drift[p] = None if f1 is None or f2 is None else (f2 - f1) / 1e6
    return win, drift


def ring_job(args):
    name, rail, ldo, vdd, step = args
    from . import ring
    t0 = time.time()
    try:
        m = spice.run(ring_deck(rail, ldo, vdd, step=step), BUILD / "ring" / name, "lo8_ldo_ring")
        fig = ring.figures(m)
        fig.pop("raw", None)
        fig["vdd_avg"] = m.get("vdd_avg")
        fig["i_rail"] = m.get("idd")
        if step:
            fig["windows"], fig["drift_mhz"] = step_figures(m)
    except (spice.SimError, ValueError) as e:      # ValueError: ring.figures, a measure that failed
        fig = dict(error=str(e).splitlines()[0][:300], oscillating=False)
    fig["seconds"] = time.time() - t0
    return name, fig


def cmd_ring(rail, jobs):
    """The ring through the regulator at TT (one rail-step run, see RING_STEP) and the
    free-running ring at VDD 0.97/1.03 V (ideal source): the three runs side by side (up to
    `jobs` at once), one ngspice thread each."""
    from . import ring
    write_params()
    t0 = time.time()
    n_par = max(1, min(MAX_JOBS, jobs))
    runs = [("ldo_step", VNOM, True, None, True),
            ("free_lo", None, False, 0.97, False), ("free_hi", None, False, 1.03, False)]
    res = {}
    with ProcessPoolExecutor(n_par) as ex:
        for name, fig in ex.map(ring_job, runs):
            res[name] = fig
            print(f"ldo ring: {name} done, f {fig.get('f')}, {time.time() - t0:.0f} s", flush=True)

    def slope(fa, fb, va, vb):
        return None if fa is None or fb is None else (fb - fa) / (vb - va) / 1e6
    nom = res["ldo_step"]
    keys = ("oscillating", "f", "i_core", "i_core_max", "right_mode", "worst_adj_err_deg", "adj_err_deg",
            "gain_gd", "drain_amp", "ctank_amp", "gate_max", "drain_min", "drain_max", "i_supply",
            "vdd_avg", "error")
    out = {k: nom.get(k) for k in keys if k in nom}
    win, drift = nom.get("windows") or {}, nom.get("drift_mhz") or {}

    def wf(w):
        return (win.get(w) or {}).get("f")

    def wr(w):
        return (win.get(w) or {}).get("rail")
    settled = bool(drift) and all(d is not None and abs(d) <= SETTLE_MHZ for d in drift.values())
    push = slope(wf("lo_2"), wf("hi_2"), wr("lo_2"), wr("hi_2")) if win else None
    out.update(pushing_mhz_per_v=push,
               # a figure from windows that had not settled is no pushing figure: the row fails
               pushing_abs_mhz_per_v=None if push is None or not settled else abs(push),
               pushing_up_mhz_per_v=slope(wf("nom_2"), wf("hi_2"), wr("nom_2"), wr("hi_2")) if win else None,
               pushing_down_mhz_per_v=slope(wf("lo_2"), wf("nom_2"), wr("lo_2"), wr("nom_2")) if win else None,
               settled=settled, drift_mhz=drift, settle_limit_mhz=SETTLE_MHZ, windows=win,
               pushing_free_mhz_per_v=slope(res["free_lo"].get("f"), res["free_hi"].get("f"), 0.97, 1.03),
               runs={k: {kk: v.get(kk) for kk in ("f", "vdd_avg", "i_core_max", "right_mode",
                                                  "worst_adj_err_deg", "seconds", "error") if kk in v}
                     for k, v in res.items()},
               conditions=dict(corner="tt", temp=27.0,
                               vdd=f"rail {VNOM} V through lo8_ldo (window nom_2 of the step run)",
                               pushing=(f"one run through lo8_ldo: rail {VNOM} V until the ring and the "
                                        f"regulator have settled, then {VHI} V, then {VLO} V; pushing from "
                                        f"the second window of each plateau; free-running: ring VDD "
                                        f"0.97/1.03 V from an ideal source"),
                               step={k: v for k, v in RING_STEP.items()},
                               free_run={k: v for k, v in ring.SHORT.items()}),
               seconds=time.time() - t0)
    # a run that failed or a ring that did not oscillate: the report is incomplete
    out["failed_items"] = ([f"ldo ring {k}: {v['error']}" for k, v in res.items() if v.get("error")]
                           + [f"ldo ring {k}: did not oscillate" for k, v in res.items()
                              if not v.get("error") and not v.get("oscillating")])
    failed_report.write(REPORTS / "ldo_ring.json", out)
    print(f"ldo ring: f {out.get('f')}, pushing {out['pushing_mhz_per_v']} MHz/V with the LDO "
          f"(settled {settled}, drift {drift} MHz), {out['pushing_free_mhz_per_v']} MHz/V without, "
          f"{out['seconds']:.0f} s")
    return 0


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("cmd", nargs="?", default="char", choices=("char", "ring", "params"))
    ap.add_argument("--short", action="store_true")
    ap.add_argument("--part", choices=("all", "loop"), default="all",
                    help="loop: the loop-gain/PSRR bench alone (every other bench a failed item)")
    ap.add_argument("--jobs", type=int, default=default_jobs())
    ap.add_argument("--rail", type=float, default=1.2)
    a = ap.parse_args(argv)
    if a.cmd == "params":
        print(write_params())
        return 0
    if a.cmd == "ring":
        return cmd_ring(a.rail, a.jobs)
    rep = characterise(a.short, a.jobs, a.part)
    ok = write_reports(rep, a.short)
    print(f"ldo{'_short' if a.short else ''}: " + ", ".join(
        f"{k} {rep[k]:.4g}" if isinstance(rep[k], float) else f"{k} {rep[k]}" for k in LIMITS) +
        f"; {rep['seconds']:.0f} s; failing rows: {[k for k, v in ok.items() if not v] or 'none'}"
        + (f"; INCOMPLETE, failed: {rep['failed_items']}" if rep.get("failed_items") else ""))
    return 0


if __name__ == "__main__":
    sys.exit(main())
