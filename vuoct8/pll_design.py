"""PLL loop design as code (issue 5): integer-N charge-pump PLL, 40 MHz reference, N = 56..58.

    python -m vuoct8.pll_design   -> reports/pll_design.json, blocks/lo8_lf/netlist/lo8_lf.spice

Reads the oscillator's measured tuning (reports/corners_short.json: per corner and code the
frequency range over VTUNE 0.3-0.7 V and Kvco, or the measured curve points when present), picks
for every channel the bank code that puts it nearest VTUNE 0.5 V, and sizes a third-order passive
filter (R + C1 in series, C2 shunt) for the chosen crossover and phase margin:

    L(s) = Icp Kvco Z(s) / (N s),  Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2 / (C1 + C2)))
    b = C1/C2 from PM = atan(sqrt(b+1)) - atan(1/sqrt(b+1)),  wz = wc / sqrt(b+1),  wp = wc sqrt(b+1)
    C1 + C2 = Icp Kvco sqrt(b+1) / (N wc^2),   R = 1 / (wz C1)

The oscillator's tuning port is part of C2: its eight MOS varactors put Cvar (13-19 pF) on VC,
as large as the filter's own capacitors. Cvar is MEASURED at run time (vtune_cap: the oscillating
ring, VTUNE a bench source with a small 20 MHz sine, C from the quadrature current, at three
VTUNE values; and the small-signal AC value at the DC operating point, for the record). The
design counts C2_eff = C2 + Cvar: for the target phase margin, b = C1/C2_eff follows, and with
C2 = C2_MIN drawn, C1 + C2_eff = (b + 1) C2_eff fixes the crossover the pump current affords:

    wc = sqrt(Icp Kvco x / (N (b + 1) C2_eff)),  x = sqrt(b + 1)      (wc <= 2 pi FC_MAX)

The filter devices (rppd, cap_cmim) are then measured by an ngspice bench and the loop is
re-evaluated with the measured values plus Cvar (lowest and highest measured) at every
code/corner Kvco: crossover, phase margin, and the linear-model lock time (frequency within
100 ppm after the start from VTUNE 0.5 V).
"""
import json
import math
import sys
from pathlib import Path

import numpy as np
from scipy import signal

from . import REPO, report, spice

REPORTS = REPO / "reports"
TUNING = REPORTS / "corners_short.json"
LF_NETLIST = REPO / "blocks/lo8_lf/netlist/lo8_lf.spice"
LF_BENCH = REPO / "blocks/lo8_lf/benches/lo8_lf_ac.spice"
BUILD = REPO / "build/pll/design"

# ---- the chosen values (docs/pll.md gives the reasons)
FREF = 40e6
NS = (56, 57, 58)
ICP = 400e-6            # charge-pump current (lo8_cp: 10 uA bias x 40)
FC_MAX = 2.0e6          # open-loop crossover at most fref / 20 (continuous-time model valid)
PM_DEG = 50.0           # phase margin at the design Kvco (50: fastest linear settling with Cvar in C2)
C1_UNIT = 5.0e-12       # largest cap_cmim square of C1
C2_MIN = 1.0e-12        # the filter's own C2 (cap_cmim) next to the tuning port's capacitance
VAR_VT = (0.35, 0.45, 0.55)   # VTUNE points of the large-signal Cvar measurement
VAR_FM, VAR_VA = 20e6, 0.01   # its sine: 20 MHz, 10 mV
VAR_TRAN = REPO / "blocks/lo8_pll/benches/lo8_vtune_cap_tran.spice"
VAR_AC = REPO / "blocks/lo8_pll/benches/lo8_vtune_cap_ac.spice"
VSTART = 0.5            # the bench precharges the filter to mid-range
PPM = 100e-6            # lock: divided frequency within 100 ppm
VT_LO, VT_HI = 0.3, 0.7
# kit passives (flow facts): cap_cmim ~1.5 fF/um2 + 40 aF/um; rppd ~260 ohm/sq
CMIM_A, CMIM_P = 1.5e-3, 40e-6   # F/m2 -> per um2 is 1.5e-15; kept in um units below
RPPD_W = 1.0            # um
RPPD_SQ = 264.6         # ohm per square at w = 1 um, end resistance included (3 k = 11.34 um)


def tuning(corner="tt", path=None):
    """{code: (f(v) callable, kvco)} from the oscillator's report (by default the one of the
    netlist in use: corners_short_pex.json with `--netlist extracted`, vuoct8.ring)."""
    if path is None:
        from . import ring
        path = REPORTS / f"corners_short{ring.suffix()}.json"
    d = json.loads(report.read_path(Path(path)).read_text())
    t = d["table"][corner]
    out = {}
    curves = t.get("curves") or {}
    for code, lo, hi in t.get("code_ranges", []):
        kv = (t.get("kvco") or {}).get(str(code))
        pts = [(w["vtune"], w["f"]) for w in (curves.get(str(code)) or []) if w.get("f")]
        if len(pts) >= 2:
            v, f = np.array(sorted(pts)).T
            fn = (lambda v_, v=v, f=f: float(np.interp(v_, v, f, left=None, right=None)
                                              + (0 if VT_LO <= v_ <= VT_HI else 0)))
            kv = kv or float(np.polyfit(v, f, 1)[0])
        else:
            kv = kv or (hi - lo) / (VT_HI - VT_LO)
            fn = (lambda v_, lo=lo, kv=kv: lo + kv * (v_ - VT_LO))
        out[int(code)] = dict(f=fn, kvco=float(kv), f_lo=float(lo), f_hi=float(hi))
    return out


def channel_plan(tun):
    """Per N: the code whose VTUNE for N*FREF is nearest 0.5 V, that VTUNE and Kvco."""
    plan = {}
    for n in NS:
        ft = n * FREF
        best = None
        for code, t in tun.items():
            vt = VT_LO + (ft - t["f"](VT_LO)) / t["kvco"]
            if VT_LO <= vt <= VT_HI and (best is None or abs(vt - 0.5) < abs(best[1] - 0.5)):
                best = (code, vt)
        if best is None:
            plan[n] = dict(f_target=ft, code=None, vtune=None, kvco=None)
        else:
            code, vt = best
            plan[n] = dict(f_target=ft, code=code, vtune=vt, kvco=tun[code]["kvco"],
                           f_start=tun[code]["f"](VSTART))
    return plan


def design_filter(kvco, n, cvar=0.0, icp=ICP, fc_max=FC_MAX, pm_deg=PM_DEG, c2_min=C2_MIN):
    """R, C1 and the drawn C2 (C2_eff - cvar) for the phase margin, at the highest crossover
    (<= fc_max) whose C2_eff = ctot / (b + 1) still holds cvar + c2_min."""
    pm = math.radians(pm_deg)
    # PM = atan(x) - atan(1/x), x = sqrt(b+1) -> tan(PM) = (x - 1/x)/2 -> x = tan + sqrt(tan^2+1)
    tpm = math.tan(pm)
    x = tpm + math.sqrt(tpm * tpm + 1)
    b = x * x - 1
    c2e = cvar + c2_min
    wc = min(2 * math.pi * fc_max, math.sqrt(icp * kvco * x / (n * (b + 1) * c2e)))
    ctot = icp * kvco * x / (n * wc * wc)
    c2e = ctot / (b + 1)
    c1 = ctot - c2e
    r = x / (wc * c1)
    return dict(c1=c1, c2=c2e - cvar, c2_eff=c2e, cvar=cvar, r=r, b=b, fc_hz=wc / (2 * math.pi))


def loop_tf(kvco, n, r, c1, c2, icp=ICP):
    """Open-loop L(s) as numerator/denominator polynomials (s in rad/s)."""
    ct = c1 + c2
    tz, tp = r * c1, r * c1 * c2 / ct
    k = icp * kvco / n / ct
    num = [k * tz, k]
    den = [tp, 1.0, 0.0, 0.0]
    return num, den


def margins(kvco, n, r, c1, c2, icp=ICP):
    num, den = loop_tf(kvco, n, r, c1, c2, icp)
    w = np.logspace(4, 10, 20000)
    _, h = signal.freqs(num, den, w)
    mag = np.abs(h)
    i = int(np.argmax(mag < 1.0))
    wc = float(np.interp(1.0, mag[i:i - 2:-1][::-1] if i > 1 else mag[:2], w[i - 1:i + 1] if i else w[:2]))
    ph = np.degrees(np.unwrap(np.angle(h)))
    pm = 180.0 + float(np.interp(wc, w, ph))
    # closed-loop -3 dB bandwidth of T = L / (1 + L)
    t = np.abs(h / (1 + h))
    j = int(np.argmax(t < 1 / math.sqrt(2)))
    return dict(fc_hz=wc / (2 * math.pi), pm_deg=pm, f3db_hz=float(w[j] / (2 * math.pi)),
                peaking_db=float(20 * np.log10(t.max())))


def lock_time_linear(kvco, n, r, c1, c2, df0_rel, icp=ICP, ppm=PPM, tmax=20e-6):
    """Time after which |f - f_target| / f_target stays below ppm for an initial relative
    frequency error df0_rel (closed-loop step response of T, linear model, no cycle slips)."""
    num, den = loop_tf(kvco, n, r, c1, c2, icp)
    cnum = np.polyadd(np.zeros(len(den) - len(num)), num)
    cden = np.polyadd(den, cnum)
    t = np.linspace(0, tmax, 200001)
    _, y = signal.step((num, cden), T=t)
    err = np.abs(1 - y) * abs(df0_rel)
    bad = np.nonzero(err > ppm)[0]
    return float(t[bad[-1] + 1]) if len(bad) else 0.0


def cmim_side_um(c):
    """Square cap_cmim side (um) for c (F): 1.5 fF/um2 area + 40 aF/um perimeter."""
    a, p = 1.5e-15, 4 * 40e-18
    return (-p + math.sqrt(p * p + 4 * a * c)) / (2 * a)


def write_lf(r, c1, c2, path=LF_NETLIST):
    """The loop filter from kit devices. C1 is split into equal squares of at most C1_UNIT
    (~58 um side), at least 4."""
    units = max(4, math.ceil(c1 / C1_UNIT))
    s1 = cmim_side_um(c1 / units)
    s2 = cmim_side_um(c2)
    lr = r / RPPD_SQ * RPPD_W
    text = f"""* lo8_lf -- passive loop filter of the PLL (issue 5), written by vuoct8/pll_design.py. Do not edit.
* Pins: VC VSS.  R (rppd) in series with C1 (cap_cmim, {units} units), C2 (cap_cmim) from VC to VSS.
* Drawn for (after the measure-and-correct loop): R = {r:.4g} ohm, C1 = {c1:.4g} F, C2 = {c2:.4g} F (reports/pll_design.json)
.subckt lo8_lf VC VSS
XR VC VZ VSS rppd w={RPPD_W:g}u l={lr:.3f}u b=0 m=1
XC1 VZ VSS cap_cmim w={s1:.3f}u l={s1:.3f}u m={units}
XC2 VC VSS cap_cmim w={s2:.3f}u l={s2:.3f}u m=1
.ends lo8_lf
"""
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return dict(rppd_l_um=lr, c1_side_um=s1, c1_units=units, c2_side_um=s2)


def measure_lf():
    """Measured R, C1, C2 of the kit devices (TT): AC bench on the filter's branches."""
    d = spice.fill(LF_BENCH.read_text(), netlist=LF_NETLIST, corner_libs=
                   ".lib cornerCAP.lib cap_typ\n.lib cornerRES.lib res_typ")
    m = spice.run(d, BUILD / "lf", "lo8_lf_ac")
    return dict(r=m["r_meas"], c1=m["ctot_meas"] - m["c2_meas"], c2=m["c2_meas"])


def _vtune_tran_job(args):
    vt, code, rd = args
    from . import ring
    from .design import CORNER_LIBS, PARAMS, load_design
    from .pll_tr_lock import ic_list
    cfg = load_design()
    nls = "\n".join(f".include {p}" for p in ring.netlists_in_use())
    d = spice.fill(VAR_TRAN.read_text(), corner_libs=CORNER_LIBS["tt"], params=PARAMS, netlists=nls,
                   temp=27.0, vdd=1.0, iref=cfg["bias"]["iref"], b0=1.0 * (code & 1),
                   b1=1.0 * ((code >> 1) & 1), vt=vt, va=VAR_VA, fm=VAR_FM, ic=ic_list(),
                   tstep=5e-12, tstop=150e-9, tmax=20e-12, tm=50e-9, wire_caps=ring.bench_wire_caps())
    if ring.extracted():
        d = ring.pex_names(d)
    m = spice.run(d, rd, "vtune_cap")
    c = 2 * m["iq_avg"] / (2 * math.pi * VAR_FM * VAR_VA)
    return vt, dict(c_f=c, loss_s=2 * m["ii_avg"] / VAR_VA, pp_out0_v=m["pp_out0"])


def vtune_cap(code, jobs=None):
    """The ring's tuning-port capacitance (what VC sees), measured: large signal (ring
    oscillating, 20 MHz 10 mV sine on VTUNE, quadrature current over two sine periods after
    50 ns) at VAR_VT, and small signal (AC at the DC operating point) over 0.3-0.7 V."""
    from concurrent.futures import ProcessPoolExecutor
    from . import ring
    from .design import CORNER_LIBS, PARAMS, load_design
    cfg = load_design()
    jobs = jobs or int(__import__("os").environ.get("NPROC", "0") or 0) or len(VAR_VT)
    with ProcessPoolExecutor(max(1, min(jobs, len(VAR_VT)))) as ex:
        ls = dict(ex.map(_vtune_tran_job, [(vt, code, BUILD / f"vtune_cap_{vt:g}") for vt in VAR_VT]))
    vts = [round(0.3 + 0.05 * i, 3) for i in range(9)]
    alters = "\n".join(f"alter vtune dc = {v}\nac lin 1 1e6 1e6\n"
                       f"let cv = imag(-i(vtune)) / (2 * 3.14159265358979 * 1e6)\necho \"c_{i} = $&cv\""
                       for i, v in enumerate(vts))
    nls = "\n".join(f".include {p}" for p in ring.netlists_in_use())
    d = spice.fill(VAR_AC.read_text(), corner_libs=CORNER_LIBS["tt"], params=PARAMS, netlists=nls,
                   temp=27.0, vdd=1.0, iref=cfg["bias"]["iref"], b0=1.0 * (code & 1),
                   b1=1.0 * ((code >> 1) & 1), fac=1e6, alters=alters, wire_caps=ring.bench_wire_caps())
    if ring.extracted():
        d = ring.pex_names(d)
    m = spice.run(d, BUILD / "vtune_cap_ac", "vtune_cap_ac")
    vt = np.array(VAR_VT)
    c = np.array([ls[v]["c_f"] for v in VAR_VT])
    fit = np.polyfit(vt - 0.5, c, 2)   # C(v) = c0 + c1 (v - 0.5) + c2 (v - 0.5)^2 (bench model)
    return dict(code=code, large_signal={f"{v:g}": ls[v] for v in VAR_VT},
                fit_c0_c1_c2=[float(fit[2]), float(fit[1]), float(fit[0])],
                small_signal_op={f"{v:g}": m.get(f"c_{i}") for i, v in enumerate(vts)},
                how="large signal: ring oscillating (tanks .ic), VTUNE = bench source + 10 mV at "
                    "20 MHz, C = quadrature current / (2 pi fm va) over 50-150 ns; small signal: "
                    "AC 1 MHz at the DC operating point (not oscillating), for comparison")


def cvar_at(vc, var):
    c0, c1, c2 = var["fit_c0_c1_c2"]
    x = vc - 0.5
    return c0 + c1 * x + c2 * x * x


def design(corner_report=TUNING):
    tun = tuning("tt", corner_report)
    plan = channel_plan(tun)
    kvs = [p["kvco"] for p in plan.values() if p["kvco"]]
    kv_design = float(np.median(kvs))
    n_design = 57
    # the tuning port's capacitance, measured on the code of the slowest-locking channel (58)
    var = vtune_cap(plan[max(NS)]["code"] if plan[max(NS)]["code"] is not None else 1)
    vlock = [p["vtune"] for p in plan.values() if p["vtune"] is not None]
    cvar_d = float(np.median([cvar_at(v, var) for v in vlock]))
    cvar_lo = float(min(cvar_at(v, var) for v in np.linspace(VT_LO, VT_HI, 9) if v <= 0.6))
    cvar_hi = float(max(cvar_at(v, var) for v in np.linspace(VT_LO, VT_HI, 9)))
    var.update(c_design_f=cvar_d, c_lo_f=cvar_lo, c_hi_f=cvar_hi)
    ideal = design_filter(kv_design, n_design, cvar_d)
    # draw, measure, correct the drawn values by the measured ratio (twice: end resistance of
    # rppd and the perimeter term of cap_cmim are not in the first-cut formulas)
    r_d, c1_d, c2_d = ideal["r"], ideal["c1"], ideal["c2"]
    for _ in range(3):
        geom = write_lf(r_d, c1_d, c2_d)
        meas = measure_lf()
        if max(abs(meas["r"] / ideal["r"] - 1), abs(meas["c1"] / ideal["c1"] - 1),
               abs(meas["c2"] / ideal["c2"] - 1)) < 0.005:
            break
        r_d *= ideal["r"] / meas["r"]
        c1_d *= ideal["c1"] / meas["c1"]
        c2_d *= ideal["c2"] / meas["c2"]
    rows = []
    conds = {}
    dj = json.loads(report.read_path(Path(corner_report)).read_text())
    for cname, t in dj["table"].items():
        for code, kv in (t.get("kvco") or {}).items():
            if kv:
                conds[f"{cname}_code{code}"] = float(kv)
    c2_eff = meas["c2"] + cvar_d
    for key, kv in sorted(conds.items()):
        for n in NS:
            for cv in (cvar_lo, cvar_hi):
                m = margins(kv, n, meas["r"], meas["c1"], meas["c2"] + cv)
                rows.append(dict(cond=key, n=n, kvco=kv, cvar_f=cv, **m))
    chans = {}
    for n, p in plan.items():
        if p["kvco"] is None:
            chans[n] = dict(p, error="no code reaches this channel in 0.3-0.7 V")
            continue
        df0 = (p["f_start"] - p["f_target"]) / p["f_target"]
        cv = cvar_at(p["vtune"], var)
        m = margins(p["kvco"], n, meas["r"], meas["c1"], meas["c2"] + cv)
        tl = lock_time_linear(p["kvco"], n, meas["r"], meas["c1"], meas["c2"] + cv, df0)
        chans[n] = dict(p, df0_ppm=df0 * 1e6, cvar_f=cv, lock_time_linear_s=tl, **m)
    lin = [c.get("lock_time_linear_s") for c in chans.values()]
    out = dict(
        chosen=dict(fref_hz=FREF, n=list(NS), icp_a=ICP, fc_max_hz=FC_MAX, fc_design_hz=ideal["fc_hz"],
                    pm_target_deg=PM_DEG, c2_min_f=C2_MIN, cvar_design_f=cvar_d, c2_eff_f=ideal["c2_eff"],
                    kvco_design_hz_per_v=kv_design, n_design=n_design, vstart_v=VSTART,
                    r_ohm=ideal["r"], c1_f=ideal["c1"], c2_f=ideal["c2"], b=ideal["b"], lf_geometry=geom),
        lf_measured=meas,
        vtune_cap=var,
        channels={str(k): v for k, v in chans.items()},
        margins_tt_design=margins(kv_design, n_design, meas["r"], meas["c1"], c2_eff),
        margins_all=rows,
        pm_min_deg=min(r["pm_deg"] for r in rows) if rows else None,
        fc_range_hz=[min(r["fc_hz"] for r in rows), max(r["fc_hz"] for r in rows)] if rows else None,
        lock_time_linear_s=None if any(v is None for v in lin) else max(lin),
        conditions=dict(corner="tt (design); margins at every code/corner of corners_short.json",
                        tuning_source=str(Path(corner_report).relative_to(REPO))))
    report.write(REPORTS / "pll_design.json", out, inputs=[corner_report])
    return out


def main(argv=None):
    o = design()
    c = o["chosen"]
    m = o["margins_tt_design"]
    print(f"pll_design: Icp {c['icp_a']*1e6:.0f} uA, Kvco {c['kvco_design_hz_per_v']/1e6:.0f} MHz/V, "
          f"R {o['lf_measured']['r']/1e3:.2f} k, C1 {o['lf_measured']['c1']*1e12:.2f} p, "
          f"C2 {o['lf_measured']['c2']*1e12:.3f} p (measured) + tuning port {c['cvar_design_f']*1e12:.2f} p "
          f"(measured, large signal; {o['vtune_cap']['c_lo_f']*1e12:.1f}-{o['vtune_cap']['c_hi_f']*1e12:.1f} p over the range)")
    print(f"pll_design: fc {m['fc_hz']/1e6:.2f} MHz, PM {m['pm_deg']:.1f} deg, f3dB {m['f3db_hz']/1e6:.2f} MHz; "
          f"PM over all codes/corners >= {o['pm_min_deg']:.1f} deg, fc {o['fc_range_hz'][0]/1e6:.2f}-"
          f"{o['fc_range_hz'][1]/1e6:.2f} MHz")
    for n, ch in o["channels"].items():
        if ch.get("code") is None:
            print(f"  N={n}: {ch['error']}")
        else:
            print(f"  N={n}: f {ch['f_target']/1e9:.3f} GHz, code {ch['code']}, VTUNE {ch['vtune']:.3f} V, "
                  f"start error {ch['df0_ppm']:.0f} ppm, linear lock {ch['lock_time_linear_s']*1e6:.2f} us")
    return 0


if __name__ == "__main__":
    sys.exit(main())
