"""PLL loop design as code (issue 5): integer-N charge-pump PLL, 40 MHz reference, N = 56..58.

    python -m vuoct8.pll_design   -> reports/pll_design.json, blocks/lo8_lf/netlist/lo8_lf.spice

Reads the oscillator's measured tuning (reports/corners_short.json: per corner and code the
frequency range over VTUNE 0.3-0.7 V and Kvco, or the measured curve points when present), picks
for every channel the bank code that puts it nearest VTUNE 0.5 V, and sizes a third-order passive
filter (R + C1 in series, C2 shunt) for the chosen crossover and phase margin:

    L(s) = Icp Kvco Z(s) / (N s),  Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2 / (C1 + C2)))
    b = C1/C2 from PM = atan(sqrt(b+1)) - atan(1/sqrt(b+1)),  wz = wc / sqrt(b+1),  wp = wc sqrt(b+1)
    C1 + C2 = Icp Kvco sqrt(b+1) / (N wc^2),   R = 1 / (wz C1)

The filter devices (rppd, cap_cmim) are then measured by an ngspice bench and the loop is
re-evaluated with the measured values at every code/corner Kvco: crossover, phase margin, and
the linear-model lock time (frequency within 100 ppm after the start from VTUNE 0.5 V).
"""
import json
import math
import sys
from pathlib import Path

import numpy as np
from scipy import signal

from . import REPO, spice

REPORTS = REPO / "reports"
TUNING = REPORTS / "corners_short.json"
LF_NETLIST = REPO / "blocks/lo8_lf/netlist/lo8_lf.spice"
LF_BENCH = REPO / "blocks/lo8_lf/benches/lo8_lf_ac.spice"
BUILD = REPO / "build/pll/design"

# ---- the chosen values (docs/pll.md gives the reasons)
FREF = 40e6
NS = (56, 57, 58)
ICP = 100e-6            # charge-pump current (lo8_cp: 10 uA bias x 10)
FC = 2.0e6              # open-loop crossover: fref / 20 (continuous-time model valid)
PM_DEG = 60.0           # phase margin at the design Kvco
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
    d = json.loads(Path(path).read_text())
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


def design_filter(kvco, n, icp=ICP, fc=FC, pm_deg=PM_DEG):
    wc = 2 * math.pi * fc
    pm = math.radians(pm_deg)
    # PM = atan(x) - atan(1/x), x = sqrt(b+1) -> tan(PM) = (x - 1/x)/2 -> x = tan + sqrt(tan^2+1)
    tpm = math.tan(pm)
    x = tpm + math.sqrt(tpm * tpm + 1)
    b = x * x - 1
    ctot = icp * kvco * x / (n * wc * wc)
    c2 = ctot / (b + 1)
    c1 = ctot - c2
    r = x / (wc * c1)
    return dict(c1=c1, c2=c2, r=r, b=b)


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
    """The loop filter from kit devices. C1 is split into 4 equal squares (under 60 um each)."""
    s1 = cmim_side_um(c1 / 4)
    s2 = cmim_side_um(c2)
    lr = r / RPPD_SQ * RPPD_W
    text = f"""* lo8_lf -- passive loop filter of the PLL (issue 5), written by vuoct8/pll_design.py. Do not edit.
* Pins: VC VSS.  R (rppd) in series with C1 (cap_cmim, 4 units), C2 (cap_cmim) from VC to VSS.
* Drawn for (after the measure-and-correct loop): R = {r:.4g} ohm, C1 = {c1:.4g} F, C2 = {c2:.4g} F (reports/pll_design.json)
.subckt lo8_lf VC VSS
XR VC VZ VSS rppd w={RPPD_W:g}u l={lr:.3f}u b=0 m=1
XC1 VZ VSS cap_cmim w={s1:.3f}u l={s1:.3f}u m=4
XC2 VC VSS cap_cmim w={s2:.3f}u l={s2:.3f}u m=1
.ends lo8_lf
"""
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return dict(rppd_l_um=lr, c1_side_um=s1, c1_units=4, c2_side_um=s2)


def measure_lf():
    """Measured R, C1, C2 of the kit devices (TT): AC bench on the filter's branches."""
    d = spice.fill(LF_BENCH.read_text(), netlist=LF_NETLIST, corner_libs=
                   ".lib cornerCAP.lib cap_typ\n.lib cornerRES.lib res_typ")
    m = spice.run(d, BUILD / "lf", "lo8_lf_ac", timeout=300)
    return dict(r=m["r_meas"], c1=m["ctot_meas"] - m["c2_meas"], c2=m["c2_meas"])


def design(corner_report=TUNING):
    tun = tuning("tt", corner_report)
    plan = channel_plan(tun)
    kvs = [p["kvco"] for p in plan.values() if p["kvco"]]
    kv_design = float(np.median(kvs))
    n_design = 57
    ideal = design_filter(kv_design, n_design)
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
    dj = json.loads(Path(corner_report).read_text())
    for cname, t in dj["table"].items():
        for code, kv in (t.get("kvco") or {}).items():
            if kv:
                conds[f"{cname}_code{code}"] = float(kv)
    for key, kv in sorted(conds.items()):
        for n in NS:
            m = margins(kv, n, meas["r"], meas["c1"], meas["c2"])
            rows.append(dict(cond=key, n=n, kvco=kv, **m))
    chans = {}
    for n, p in plan.items():
        if p["kvco"] is None:
            chans[n] = dict(p, error="no code reaches this channel in 0.3-0.7 V")
            continue
        df0 = (p["f_start"] - p["f_target"]) / p["f_target"]
        m = margins(p["kvco"], n, meas["r"], meas["c1"], meas["c2"])
        tl = lock_time_linear(p["kvco"], n, meas["r"], meas["c1"], meas["c2"], df0)
        chans[n] = dict(p, df0_ppm=df0 * 1e6, lock_time_linear_s=tl, **m)
    lin = [c.get("lock_time_linear_s") for c in chans.values()]
    out = dict(
        chosen=dict(fref_hz=FREF, n=list(NS), icp_a=ICP, fc_target_hz=FC, pm_target_deg=PM_DEG,
                    kvco_design_hz_per_v=kv_design, n_design=n_design, vstart_v=VSTART,
                    r_ohm=ideal["r"], c1_f=ideal["c1"], c2_f=ideal["c2"], b=ideal["b"], lf_geometry=geom),
        lf_measured=meas,
        channels={str(k): v for k, v in chans.items()},
        margins_tt_design=margins(kv_design, n_design, meas["r"], meas["c1"], meas["c2"]),
        margins_all=rows,
        pm_min_deg=min(r["pm_deg"] for r in rows) if rows else None,
        fc_range_hz=[min(r["fc_hz"] for r in rows), max(r["fc_hz"] for r in rows)] if rows else None,
        lock_time_linear_s=None if any(v is None for v in lin) else max(lin),
        conditions=dict(corner="tt (design); margins at every code/corner of corners_short.json",
                        tuning_source=str(Path(corner_report).relative_to(REPO))))
    REPORTS.mkdir(exist_ok=True)
    (REPORTS / "pll_design.json").write_text(json.dumps(out, indent=1, default=float))
    return out


def main(argv=None):
    o = design()
    c = o["chosen"]
    m = o["margins_tt_design"]
    print(f"pll_design: Icp {c['icp_a']*1e6:.0f} uA, Kvco {c['kvco_design_hz_per_v']/1e6:.0f} MHz/V, "
          f"R {o['lf_measured']['r']/1e3:.2f} k, C1 {o['lf_measured']['c1']*1e12:.2f} p, "
          f"C2 {o['lf_measured']['c2']*1e12:.3f} p (measured)")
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
