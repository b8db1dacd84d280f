"""Phase noise of the ring from a transient with noise sources sized by a .noise run.

    python -m vuoct8.pn_trnoise [--short] [--jobs J]   -> reports/pn_trnoise{,_ci}.json (+ .png)

Method (docs/pn_trnoise.md):
 1. .noise of one unit core at its operating point with its gates cut from the tank
    (blocks/lo8_ring/benches/lo8_ring_noise_core.spice, the same gates-cut core as `make pn`):
    the output noise v(DP,DN) referred to a differential test current across the tank gives
    the equivalent parallel noise current density S_i = v_n^2/|Z|^2 (A^2/Hz), averaged over
    f0 +- 5 %. It holds the tank loss, the resistors and the MOS channel noise at the op.
 2. The ring transient (lo8_ring_trnoise.spice) with one white noise current source of that
    density across each core (OUTk-OUTk+4), rms sqrt(S_i/(2 dt)) at sample interval dt,
    linear between samples as trnoise is, drawn by numpy from a fixed seed (filesource).
 3. Rising zero crossings of each differential output -> excess phase per cycle -> sine
    multitaper PSD S_phi (one-sided, rad^2/Hz) -> L(f) = S_phi/2; L(1 MHz) from a least-squares fit of
    S_phi = a/f^2 over the 1/f^2 band around 1 MHz. Reported beside eq. (26) (reports/pn.json).
"""
import argparse
import json
import math
import sys
import time
from pathlib import Path

import numpy as np

from . import REPO, charz, design, report, ring, spice, wiring
from .pdk import SetupError
from .theory.phasenoise import eq26_phase_noise_dbc

REPORTS = REPO / "reports"
BUILD = REPO / "build/pn_trnoise"
NOISE_BENCH = REPO / "blocks/lo8_ring/benches/lo8_ring_noise_core.spice"
TRAN_BENCH = REPO / "blocks/lo8_ring/benches/lo8_ring_trnoise.spice"

# Cost: about 0.5 s of wall time per ns of ring transient on one free core (1.2 s/ns on a loaded
# machine; OpenMP threads help little and hurt under load). Start-up from the thermal noise
# alone takes ~0.1 us; with the soft-start tail bias the frequency settles (to 5 ppm) by
# ~0.35 us, so both records start at 0.4 us (docs/pn_trnoise.md). Long form: 3 independent
# seeds side by side, each 1.2 us kept after 0.4 us (bins every 0.83 MHz), three sine tapers,
# the 12 spectra (3 seeds x 4 outputs) averaged, fit 1.5-12 MHz (bin 1 reads low after the
# detrend and taper; above ~12 MHz an additive floor would bias the fit:
# tests/test_pn_trnoise.py) and extrapolated along 1/f^2 to 1 MHz. One taper read -137.0 with
# a -13.9 dB/dec slope on the same records: too few degrees of freedom per bin.
# CI form: two seeds side by side, 0.2 us kept after 0.4 us (bins every 5 MHz), a cubic
# removed from the phase (any residual slow drift), three sine tapers, fit 10-120 MHz (the
# settled records stay on 1/f^2 up to ~250 MHz, where the time grid's beat sits) and
# extrapolated along 1/f^2 to 1 MHz. Why so: one 0.2 us record with one taper over 10-50 MHz
# (8 bins of 2 degrees of freedom) gives a slope with a 12 dB/dec standard deviation on
# synthetic white FM (+8.6 dB/dec came out of one CI run); two seeds x three tapers over
# 29 bins bring it to ~2.5 dB/dec and L to ~0.7 dB (tests/test_pn_trnoise.py measures both).
LONG = dict(tstop=1.6e-6, tm=0.4e-6, band=(1.5e6, 12e6), tapers=3, seeds=3, deg=1)
SHORT = dict(tstop=0.6e-6, tm=0.4e-6, band=(10e6, 120e6), tapers=3, seeds=2, deg=3)
DT = 20e-12         # nominal trnoise sample interval: white to well above f0 (f0 x dt = 0.045, the
                    # linear interpolation's sinc^4 costs 1.3 % at f0); each sample is a breakpoint,
                    # so a finer dt forces ~1 ps steps (5 ps: 0.5 us took 9 min on 2 cores)
TMAX = 5e-12        # nominal max time step: ~88 points per cycle
# The time grid (max step, trnoise breakpoints) must not be near-commensurate with the carrier:
# the integration error then repeats at the beat of the two, a deterministic phase modulation
# that reads as phase noise. With TMAX = 5 ps and f0 = 2.2729 GHz (the soft-start ring),
# 1/(f0 TMAX) = 87.99: a comb at 14.2 MHz and harmonics (and 3.6 MHz from the 20 ps grid),
# which put a flat floor of about -121 dBc/Hz (as L(1 MHz) of the 10-50 MHz band) on settled
# records, with or without noise. So the grid is set from the TT f0 of reports/tt.json:
# GRID_STEPS_PER_CYCLE = 88.5 steps of TMAX per cycle (the beat at f0/2, out of every band)
# and DT = 2 TMAX (f0 DT = 1/44.25: the beat at 0.25 f0 = 569 MHz; with f0 0.2 % off
# tt.json it stays above 360 MHz, beyond twice the CI band's 120 MHz. 4 TMAX put it at
# 284 MHz, and at 184 MHz 0.2 % off).
GRID_STEPS_PER_CYCLE = 88.5


def time_grid(f0):
    """(dt, tmax) for a carrier f0: the grid's beats with f0 fall outside the fit bands."""
    tmax = 1.0 / (f0 * GRID_STEPS_PER_CYCLE)
    return 2 * tmax, tmax


# ------------------------------------------------------------------------ 1: .noise sizing
def read_wrdata(path):
    """(f, i_n, v_n) of a wrdata file; one cut to one row, or no table of four columns, is a
    ValueError naming it (one line), never an IndexError."""
    path = Path(path)
    try:
        d = np.loadtxt(path, ndmin=2)
    except ValueError as e:
        raise ValueError(f"{path.name}: {str(e).splitlines()[0]}") from None
    if d.shape[0] < 2 or d.shape[1] < 4:
        raise ValueError(f"{path.name}: {d.shape[0]} rows of {d.shape[1]} columns, not a sweep")
    return d[:, 0], d[:, 1], d[:, 3]


def noise_density(f0, run_dir, temp=27.0, vdd=1.0):
    """Equivalent differential noise current density at the tank (A^2/Hz) from .noise."""
    cfg = design.load_design()
    code = cfg["code_nominal"]
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    deck = spice.fill(NOISE_BENCH.read_text(), corner_libs=design.CORNER_LIBS["tt"],
                      params=design.PARAMS, netlists=charz.tank_includes(run_dir), temp=temp,
                      vdd=vdd, iref=cfg["bias"]["iref"], vtune=cfg["vtune_mid"],
                      b0=vdd * (code & 1), b1=vdd * ((code >> 1) & 1),
                      fstart=0.95 * f0, fstop=1.05 * f0,
                      wire_caps=wiring.bench_caps(wiring.core_nodes("xt", dict(DP="DP", DN="DN", CP="CP", CN="CN"))))
    spice.run(deck, run_dir, "lo8_ring_noise_core")
    f, i_n, v_n = read_wrdata(run_dir / "noise_f0.txt")
    flf, ilf, _ = read_wrdata(run_dir / "noise_lf.txt")
    s_i = float(np.mean(i_n ** 2))
    return dict(s_i=s_i, i_n_f0=float(np.interp(f0, f, i_n)), v_n_f0=float(np.interp(f0, f, v_n)),
                z_f0=float(np.interp(f0, f, v_n / i_n)), s_i_spread=float(np.ptp(i_n ** 2) / s_i),
                i_n_lf={f"{x:.0e}": float(y) for x, y in zip(flf, ilf) if x in (1e4, 1e5, 1e6, 1e7)})


# ------------------------------------------------------------------------ 2: the transient
def read_raw(path):
    """Minimal reader for ngspice binary raw files (real data): dict name -> array. A header it
    cannot read or data cut short is a ValueError naming the file (one line)."""
    path = Path(path)
    data = path.read_bytes()
    k = data.find(b"Binary:\n")
    if k < 0:
        raise ValueError(f"{path.name}: no 'Binary:' line (not a binary raw file, or cut short)")
    head = data[:k].decode("latin-1").splitlines()
    nvar = npts = None
    names = []
    try:
        for i, line in enumerate(head):
            if line.startswith("No. Variables:"):
                nvar = int(line.split(":")[1])
            elif line.startswith("No. Points:"):
                npts = int(line.split(":")[1])
            elif line.startswith("Variables:"):
                names = [head[i + 1 + j].split()[1].lower() for j in range(nvar)]
    except (ValueError, IndexError, TypeError):       # TypeError: Variables: before its count
        nvar = None
    if not nvar or npts is None or len(names) != nvar:
        raise ValueError(f"{path.name}: header not read ('No. Variables:', 'No. Points:', 'Variables:')")
    if len(data) - (k + 8) < 8 * nvar * npts:
        raise ValueError(f"{path.name}: {(len(data) - k - 8) // (8 * nvar)} of {npts} points (cut short)")
    arr = np.frombuffer(data[k + 8:], dtype="<f8", count=nvar * npts).reshape(npts, nvar)
    return {n: arr[:, j] for j, n in enumerate(names)}


def noise_file(seed, dt, tstop, run_dir):
    """Unit-normal samples every dt from 0 to past tstop, one column per core, drawn by numpy
    from `seed`: the same seed gives the same noise in any run, process and machine."""
    n = int(round(tstop / dt)) + 3
    rng = np.random.default_rng([int(seed), 0x706E74])
    data = np.column_stack([np.arange(n) * dt, rng.standard_normal((n, 4))])
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    path = run_dir / "tank_noise.txt"
    np.savetxt(path, data, fmt="%.9g")
    return path


def tran_deck(ina, tstop, tm, seed=1, dt=DT, tmax=TMAX, temp=27.0, vdd=1.0, run_dir=None):
    cfg = design.load_design()
    code = cfg["code_nominal"]
    return spice.fill(TRAN_BENCH.read_text(), corner_libs=design.CORNER_LIBS["tt"],
                      params=design.PARAMS, netlists="\n".join(f".include {n}" for n in ring.NETLISTS),
                      temp=temp, vdd=vdd, t_ramp=5e-9, iref=cfg["bias"]["iref"],
                      vtune=cfg["vtune_mid"], b0=vdd * (code & 1), b1=vdd * ((code >> 1) & 1),
                      ina=ina, tnoise=dt, tmax=tmax, tstop=tstop, tm=tm, seed=seed,
                      noise_file=noise_file(seed, dt, tstop, run_dir).name, wire_caps=ring.bench_wire_caps())


# ------------------------------------------------------------------------ 3: extraction
def crossings(t, v):
    """Times of the rising crossings of v through its mean (linear interpolation)."""
    v = v - np.mean(v)
    i = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    return t[i] - v[i] * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def excess_phase(tc, deg=1):
    """Excess phase (rad) at each crossing against the best-fit constant frequency
    (deg 1), or also without a slow drift of it (deg > 1: a polynomial in time removed)."""
    k = np.arange(len(tc))
    period = np.polyfit(k, tc, 1)[0]          # tc = k T + t0
    p = np.polyfit(k, tc, deg)
    return -2 * np.pi * (tc - np.polyval(p, k)) / period, 1.0 / period


def phase_psd(phi, fs, tapers=1):
    """One-sided PSD of the excess phase (rad^2/Hz): the mean of `tapers` sine-taper
    periodograms (Riedel-Sidorenko multitaper; 2 x tapers degrees of freedom per bin, at a
    smoothing of +-(tapers+1)/(2 T)), after a linear detrend."""
    n = len(phi)
    k = np.arange(n)
    phi = phi - np.polyval(np.polyfit(k, phi, 1), k)
    j = np.arange(1, tapers + 1)[:, None]
    taper = math.sqrt(2.0 / (n + 1)) * np.sin(np.pi * j * (k[None, :] + 1) / (n + 1))
    s = np.mean(np.abs(np.fft.rfft(taper * phi, axis=1)) ** 2, axis=0) * 2.0 / fs
    f = np.fft.rfftfreq(n, 1.0 / fs)
    return f[1:], s[1:]


def fit_l(f, s, band, fm=1e6):
    """L(fm) in dBc/Hz from S_phi = a/f^2 fitted (in log, least squares) over band."""
    sel = (f >= band[0]) & (f <= band[1])
    if sel.sum() < 3:
        raise ValueError(f"fewer than 3 PSD bins in {band}")
    loga = np.mean(np.log(s[sel] * f[sel] ** 2))
    # the log of a chi^2 variable with 2K dof is biased low by psi(K) - ln K: the level is
    # the mean of a, not of log a
    a = np.mean(s[sel] * f[sel] ** 2)
    slope = np.polyfit(np.log10(f[sel]), np.log10(s[sel]), 1)[0]
    return dict(L_dbc=10 * np.log10(a / fm ** 2 / 2), L_logfit_dbc=10 * np.log10(math.exp(loga) / fm ** 2 / 2),
                slope_db_per_dec=10 * slope, bins=int(sel.sum()))


def analyse(t, signals, band, tapers=1, deg=1):
    """Per output: L(1 MHz) fit; and the mean phase PSD of all outputs (same cycle count)."""
    phis = {}
    for name, v in signals.items():
        phis[name] = (crossings(t, v),)
    n = min(len(p[0]) for p in phis.values())
    out, spectra = {}, []
    for name, (tc,) in phis.items():
        phi, f0 = excess_phase(tc[:n], deg)
        f, s = phase_psd(phi, f0, tapers)
        r = fit_l(f, s, band)
        r.update(f=f0, cycles=n)
        out[name] = r
        spectra.append(s)
    return out, f, np.mean(spectra, axis=0)


# ------------------------------------------------------------------------ driver
def plot(f, s, fit, eq26, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6.4, 4.2))
    ax.semilogx(f, 10 * np.log10(s / 2), lw=0.8, label="transient noise, mean of outputs and seeds")
    ff = np.logspace(np.log10(min(f[0], 1e6)), np.log10(f[-1]), 50)
    ax.semilogx(ff, fit["L_dbc"] - 20 * np.log10(ff / 1e6), "k--", lw=1,
                label=f"1/f^2 fit: {fit['L_dbc']:.1f} dBc/Hz at 1 MHz")
    if eq26 is not None:
        ax.semilogx(ff, eq26 - 20 * np.log10(ff / 1e6), "r:", lw=1.2,
                    label=f"eq. (26): {eq26:.1f} dBc/Hz at 1 MHz")
    ax.axvspan(*fit["band"], color="0.9")
    ax.set_xlim(min(f[0], 1e6), min(f[-1], 200e6))
    ax.set_xlabel("offset frequency (Hz)")
    ax.set_ylabel("L(f) (dBc/Hz)")
    ax.set_title(title, fontsize=9)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(path, dpi=110)
    plt.close(fig)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--short", action="store_true", help="CI form: shorter transient, wider band")
    ap.add_argument("--seed", type=int, default=1)
    ap.add_argument("--jobs", type=int, default=3, help="transients run side by side")
    ap.add_argument("--noise-scale", type=float, default=1.0,
                    help="multiply the noise power (a check: L must move by 10 log10 of it)")
    ap.add_argument("--reuse", action="store_true",
                    help="analyse the transients already in build/pn_trnoise (no simulation)")
    a = ap.parse_args(argv)
    span = SHORT if a.short else LONG
    tag = "_ci" if a.short else ""
    if a.noise_scale != 1.0:
        tag += f"_x{a.noise_scale:g}"
    t_start = time.time()
    try:
        pn_path = report.read_path(REPORTS / "pn.json")
        pn = json.loads(pn_path.read_text()) if pn_path.is_file() else None
        tt = json.loads(report.read_path(REPORTS / "tt.json").read_text())
        f_nom = tt["f"]
        nz = noise_density(f_nom, BUILD / "noise")
        s_i = nz["s_i"] * a.noise_scale
        dt, tmax = time_grid(f_nom)
        ina = math.sqrt(s_i / (2 * dt))
        print(f"pn-trnoise: .noise S_i {nz['s_i']:.3g} A^2/Hz at the tank (|Z| {nz['z_f0']:.0f} ohm diff.) "
              f"-> noise {ina*1e6:.1f} uA rms at {dt*1e12:.2f} ps (max step {tmax*1e12:.2f} ps); transient "
              f"{span['seeds']} x {span['tstop']*1e6:.2f} us, one ngspice thread each ...", flush=True)
        jobs = [(sd, BUILD / f"tran{tag}_s{sd}") for sd in range(a.seed, a.seed + span["seeds"])]
        t0 = time.time()
        if a.reuse:
            jobs = [j for j in jobs if (j[1] / "trnoise.raw").is_file()]
            if not jobs:
                raise ValueError("--reuse: no transient in build/pn_trnoise")
        else:
            from concurrent.futures import ThreadPoolExecutor
            with ThreadPoolExecutor(min(len(jobs), a.jobs)) as ex:
                list(ex.map(lambda j: spice.run(tran_deck(ina, span["tstop"], span["tm"], seed=j[0], dt=dt,
                                                          tmax=tmax, run_dir=j[1]),
                                                j[1], "lo8_ring_trnoise"), jobs))
        t_sim = time.time() - t0
        old = report.read_path(REPORTS / f"pn_trnoise{tag}.json")
        if a.reuse and old.is_file():   # keep the runs' own time
            t_sim = json.loads(old.read_text())["tran"]["sim_seconds"]
        raws = [read_raw(j[1] / "trnoise.raw") for j in jobs]
        # the analysis inside the try: a trace renamed in the raw file or a record it cannot
        # read (a time in ns) ends with one line, never a traceback
        per, spectra, settle = {}, [], []
        for (sd, _), raw in zip(jobs, raws):
            gone = [k for k in ["time"] + [f"vd{j}" for j in range(1, 5)] if k not in raw]
            if gone:
                raise ValueError(f"trnoise.raw of seed {sd}: trace {', '.join(gone)} missing")
            t = raw["time"]
            sig = {f"vd{k}": raw[f"vd{k}"] for k in range(1, 5)}
            if np.ptp(sig["vd1"]) < 0.2:
                print(f"pn-trnoise: FAILED: the ring did not oscillate (seed {sd})", file=sys.stderr)
                return 1
            # the amplitude must have settled before the record starts
            n10 = len(t) // 10
            settle.append(float(np.ptp(sig["vd1"][:n10]) / np.ptp(sig["vd1"][-n10:]) - 1))
            p_sd, f, s_sd = analyse(t, sig, span["band"], span["tapers"], span["deg"])
            per.update({f"seed{sd}_{k}": v for k, v in p_sd.items()})
            spectra.append(s_sd)
        n = min(len(x) for x in spectra)
        f, s_mean = f[:n], np.mean([x[:n] for x in spectra], axis=0)
        if max(abs(x) for x in settle) > 0.02:
            print(f"pn-trnoise: FAILED: amplitude not settled over the record ({settle})", file=sys.stderr)
            return 1
        fit = fit_l(f, s_mean, span["band"])
    except (SetupError, spice.SimError, KeyError, ValueError, OSError) as e:
        # a KeyError: a figure a report lacks (tt.json's f), or one the analysis reads
        print(f"pn-trnoise: FAILED: {f'{e} missing' if isinstance(e, KeyError) else e}", file=sys.stderr)
        return 1
    fit["band"] = list(span["band"])
    eq26 = pn["pn_1mhz_eq26"] if pn else None
    # eq. (26) with the tank noise replaced by the .noise density actually injected:
    # F_eff = S_i R_d / (4 k T) with R_d = 2 R_side
    f_eff = None
    if pn:
        r_d = 2 * pn["inputs"]["R_side"]
        f_eff = s_i * r_d / (4 * 1.380649e-23 * 300.15)
    res = dict(
        pn_1mhz_trnoise=fit["L_dbc"], pn_1mhz_eq26=eq26,
        delta_db=(fit["L_dbc"] - eq26) if eq26 is not None else None,
        fit=fit, per_output=per,
        sizing=dict(s_i_a2_hz=s_i, s_i_noise_run=nz["s_i"], noise_scale=a.noise_scale,
                    trnoise_rms_a=ina, dt=dt, tmax=tmax, z_diff_f0=nz["z_f0"], v_n_f0=nz["v_n_f0"],
                    s_i_spread_over_band=nz["s_i_spread"], i_n_lowfreq_a_rthz=nz["i_n_lf"],
                    f_eff_vs_tank=f_eff, f_eq27=pn["inputs"]["F"] if pn else None),
        eq26_inputs=pn["inputs"] if pn else None,
        tran=dict(tstop=span["tstop"], tm=span["tm"], record=float(t[-1] - t[0]),
                  tapers=span["tapers"], detrend_deg=span["deg"], seeds=[j[0] for j in jobs], reused=a.reuse, amp_settle=settle, sim_seconds=t_sim,
                  f=float(np.mean([p["f"] for p in per.values()]))),
        conditions=dict(corner="tt", temp=27.0, vdd=1.0),
        seconds=time.time() - t_start)
    # --reuse over fewer transients than planned (some seeds never finished): a partial run
    report.write(REPORTS / f"pn_trnoise{tag}.json", res, complete=len(jobs) == span["seeds"])
    plot(f, s_mean, fit, eq26, REPORTS / f"pn_trnoise{tag}.png",
         f"lo8_ring TT 27 C: transient noise ({span['seeds']} x {res['tran']['record']*1e6:.2f} us) vs eq. (26)")
    spread = [p["L_dbc"] for p in per.values()]
    print(f"pn-trnoise: L(1 MHz) {fit['L_dbc']:.1f} dBc/Hz from the transient (outputs "
          f"{min(spread):.1f} .. {max(spread):.1f}, slope {fit['slope_db_per_dec']:.1f} dB/dec over "
          f"{fit['band'][0]/1e6:g}-{fit['band'][1]/1e6:g} MHz) beside eq. (26) "
          + (f"{eq26:.1f} dBc/Hz (V {pn['inputs']['V']:.3f} V, Q {pn['inputs']['Q']:.2f}, "
             f"gm {pn['inputs']['gm_m1']*1e3:.1f} mS)" if pn else "(reports/pn.json missing: run make pn)")
          + f"; {span['seeds']} run(s), {t_sim:.0f} s simulation", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
