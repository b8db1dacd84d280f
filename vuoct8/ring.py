"""The four-core ring's transient bench: fill, run, and turn its .meas results into figures.

The TT job that uses it is vuoct8.tt (`make tt`); corners and Monte Carlo are vuoct8.charz.
"""
import os
import re
from pathlib import Path

import numpy as np

from . import REPO, spice, wiring
from .design import CORNER_LIBS, PARAMS, load_design

BENCH = REPO / "blocks/lo8_ring/benches/lo8_ring_tran.spice"
# the full corner set's tuning runs start from the DC operating point with the tanks given the
# eight-phase state (vuoct8.charz.cheap_start, docs/aac.md#cheap-start); not a start-up bench
BENCH_OP = REPO / "blocks/lo8_ring/benches/lo8_ring_tune_op.spice"
NETLISTS = [REPO / "blocks/lo8_ind/netlist/lo8_ind.spice",
            REPO / "blocks/lo8_core/netlist/lo8_core.spice",
            REPO / "blocks/lo8_bias/netlist/lo8_bias.spice",
            REPO / "blocks/lo8_aac/netlist/lo8_aac.spice",
            REPO / "blocks/lo8_ring/netlist/lo8_ring.spice"]
# `--netlist extracted` (vuoct8.tt, vuoct8.charz): the ring is the extracted netlist of the
# layout (make pex, vuoct8/pex.py) with our coil model; the choice travels in the environment
# so that worker processes see it. Reports of such runs carry the suffix "_pex".
# VUOCT8_PEX_NETLIST names another extracted netlist (make pex-rc-tt: the same one with each
# tank coil behind its lumped lead-to-devices resistance, vuoct8/pex_rc.py); reports "_pexr";
# build/pex/lo8_ring_pex_free.spice: the coils coupled as in free space; reports "_pex_free".
PEX_R_ENV = "VUOCT8_PEX_NETLIST"
PEX_NETLISTS = [REPO / "blocks/lo8_ind/netlist/lo8_ind.spice",
                REPO / os.environ.get(PEX_R_ENV, "build/pex/lo8_ring_pex.spice")]
NETLIST_ENV = "VUOCT8_NETLIST"


def set_netlist(kind):
    """'schematic' (default) or 'extracted'."""
    if kind not in ("schematic", "extracted"):
        raise ValueError(f"netlist: schematic or extracted, not {kind}")
    if kind == "extracted" and not PEX_NETLISTS[1].is_file():
        raise ValueError("netlist extracted: build/pex/lo8_ring_pex.spice is missing: run `make pex`")
    os.environ[NETLIST_ENV] = kind


def extracted():
    return os.environ.get(NETLIST_ENV, "schematic") == "extracted"


def suffix():
    """Report-name suffix of the netlist in use."""
    if not extracted():
        return ""
    other = os.environ.get(PEX_R_ENV)
    if not other:
        return "_pex"
    stem = Path(other).stem
    # lo8_ring_pex_r*: coils behind their lead R (pex_rc); lo8_ring_pex_free: free-space K
    if stem.startswith("lo8_ring_pex_r"):
        return "_pexr"
    if stem == "lo8_ring_pex_free":
        return "_pex_free"
    raise ValueError(f"{PEX_R_ENV}={other}: not an extracted netlist this flow writes")


def netlists_in_use():
    return PEX_NETLISTS if extracted() else NETLISTS


def bench_wire_caps(inst="xlo", wire=None):
    """The bench-side wiring estimate for a bench holding the ring as `inst` (schematic netlist;
    the extracted one carries its own wiring and gets none)."""
    if extracted():
        return "* extracted netlist: its own wiring C, no bench-side estimate"
    return wiring.bench_caps(wiring.ring_nodes(inst=inst), wire)


def pex_names(text):
    """Schematic node / branch names of the bench -> the extracted (flat) netlist's names:
    xlo.xcore1.gp -> xlo.core1_gp, l.xlo.xcore1.xl1p.l1#branch -> l.xlo.l_coil_core1_l1p#branch
    (vuoct8/pex.py writes each coil's L as L_COIL_<device> in the extracted subckt)."""
    text = re.sub(r"\bl\.xlo\.xcore(\d)\.xl(\d)([pn])\.l1#branch", r"l.xlo.l_coil_core\1_l\2\3#branch", text)
    return re.sub(r"\bxlo\.xcore(\d)\.(\w+)", r"xlo.core\1_\2", text)


def schematic_names(meas):
    """The measurement names back in the schematic's form (figures() reads those)."""
    return {re.sub(r"xlo\.core(\d)_(\w+)", r"xlo.xcore\1.\2", k): v for k, v in meas.items()}


PHASE_STEP = 45.0      # degrees between adjacent outputs
# each OUTk lags OUT0 by k*45 degrees in the wanted (upper, eq. 14) mode
EXPECTED_LAG = [k * PHASE_STEP for k in range(8)]

# start-up (VBG slewing, the soft start of the tail bias, then growth from noise) takes about
# 105 ns at TT and the swing is settled by ~150 ns (docs/aac.md); the window starts after the
# phases have settled (Adler time constant ~5-10 ns). The short form steps at 10 ps (44 points
# a period): against 5 ps, f moved 0.02 %, the swing 0.5 %, the adjacent-phase error 0.1 deg
# (docs/hand-analysis.md#time-step)
LONG = dict(tstop=260e-9, tm=220e-9)
SHORT = dict(tstop=180e-9, tm=160e-9, tstep=10e-12)


NOISE_DIR = REPO / "build/noise"
NOISE_SOURCES = 9      # the supply (column 1) and the eight outputs


def noise_file(seed, tstep, tstop):
    """The bench noise of one run: unit-normal samples every tstep from 0 to past tstop, one
    column per source, drawn by numpy from `seed` (the same seed gives the same file, in any
    process and any order). ngspice 45's trnoise draws from a generator that `setseed` does
    not reach (three runs of one deck with `setseed 1` gave three sequences), which is why
    two identical Monte Carlo runs differed (worst adjacent error 0.67 against 0.75 deg)."""
    n = int(round(tstop / tstep)) + 3
    path = NOISE_DIR / f"noise_s{int(seed)}_{tstep:.4g}_{n}.txt"
    if not path.is_file():
        rng = np.random.default_rng([int(seed), 0x6C6F38])
        cols = rng.standard_normal((n, NOISE_SOURCES))
        data = np.column_stack([np.arange(n) * tstep, cols])
        NOISE_DIR.mkdir(parents=True, exist_ok=True)
        tmp = path.with_suffix(f".{os.getpid()}.tmp")
        np.savetxt(tmp, data, fmt="%.6g")
        tmp.replace(path)          # atomic: parallel runs may write the same file
    return path


def deck(corner="tt", temp=27.0, vdd=1.0, code=None, vtune=None, iref=None, tstep=5e-12,
         tstop=200e-9, tm=170e-9, noise=0.2, seed=1, t_ramp=5e-9, params=PARAMS, netlists=NETLISTS,
         extra_save="", extra_control="", corner_libs=None, wire=None, start=None):
    """The filled bench. vtune: a voltage, or a PWL string; corner: a key of CORNER_LIBS
    (or pass corner_libs text directly, e.g. the mismatch sections for Monte Carlo).
    wire: {kind: F} bench-side wiring estimate of the schematic netlist (default: the committed
    blocks/lo8_core/spec/lo8_core_wiring.json); the extracted netlist gets none."""
    cfg = load_design()
    code = cfg["code_nominal"] if code is None else code
    pex = extracted()
    if pex and [str(n) for n in netlists] == [str(n) for n in NETLISTS]:   # (a copy in a worker too)
        netlists = PEX_NETLISTS
    wire_caps = bench_wire_caps(wire=wire)
    text = spice.fill(
        (BENCH if start is None else BENCH_OP).read_text(), start=start or "", corner_libs=corner_libs or CORNER_LIBS[corner], params=params,
        extra_save=extra_save, extra_control=extra_control, wire_caps=wire_caps,
        netlists="\n".join(f".include {n}" for n in netlists), temp=temp, vdd=vdd,
        t_ramp=t_ramp, iref=cfg["bias"]["iref"] if iref is None else iref,
        vtune=cfg["vtune_mid"] if vtune is None else vtune,
        b0=vdd * (code & 1), b1=vdd * ((code >> 1) & 1), noise=noise, seed=seed, tstep=tstep,
        tstop=tstop, tm=tm, noise_file=noise_file(seed, tstep, tstop))
    return pex_names(text) if pex else text


def wrap180(x):
    return (x + 180.0) % 360.0 - 180.0


def iref_figures(m):
    """The IREF pin's figures of one run, from the bench's .meas over the window: its highest
    voltage (v_iref_max) and its headroom below the supply, the average V(VDD) less that
    highest V(IREF) (iref_headroom; spec row iref_headroom). A figure whose measurement is
    missing is left out, never 0. The pin's voltage needs no oscillation: a ring that did not
    start has them too."""
    out = {}
    if "v_iref_max" in m:
        out["v_iref_max"] = m["v_iref_max"]
        if "vdd_avg" in m:
            out["iref_headroom"] = m["vdd_avg"] - m["v_iref_max"]
    return out


def adjacent_errors(lags):
    """Each adjacent step's error (deg), OUTk -> OUTk+1, the wrap OUT7 -> OUT0 included."""
    return [wrap180((lags[(k + 1) % 8] - lags[k]) - PHASE_STEP) for k in range(8)]


def averaged_lags(m, period):
    """Each output's lag behind OUT0 (deg, 0..360) from the bench's averaged crossings: the
    mean time of its first `ncross` rising crossings after the window's start against OUT0's
    (tavg_out<k>). Every output must have all ncross crossings (nok_out<k>): a lag from fewer
    would mix crossings of different periods, so a short count is an error, never a figure."""
    n = m.get("ncross")
    if n is None or n < 1:
        raise ValueError(f"phase measure: no averaged crossings (ncross {n})")
    for k in range(8):
        if f"tavg_out{k}" not in m or m.get(f"nok_out{k}") != n:
            raise ValueError(f"phase measure: OUT{k} has {m.get(f'nok_out{k}')} of {n:.0f} crossings")
    t0 = m["tavg_out0"]
    return [0.0] + [((m[f"tavg_out{k}"] - t0) / period * 360.0) % 360.0 for k in range(1, 8)]


def figures(m):
    """Derived figures from the raw measurements (all from the simulator's .meas)."""
    if extracted():
        m = schematic_names(m)
    if "t0_20" not in m or "t0" not in m or m.get("pp_out0", 0) < 0.1:
        return dict(oscillating=False, raw=m, **iref_figures(m))
    # a measure that failed leaves its key out: one line naming each, the error the callers
    # catch (a KeyError would end a whole corner or Monte Carlo set with a traceback)
    need = (["idd", "vbg", "vbt", "pp_xlo.xcore1.gp", "pp_xlo.xcore1.tp"]
            + [f"t{k}" for k in range(1, 8)] + [f"icore{j}" for j in range(1, 5)]
            + [f"pp_xlo.c{j}p" for j in range(1, 5)]
            + [f"{s}_out{k}" for s in ("pp", "min", "max") for k in range(8)])
    missing = [k for k in need if k not in m]
    if missing:
        raise ValueError(f"ring: measurement {', '.join(missing)} missing (its measure failed)")
    period = (m["t0_20"] - m["t0"]) / 20.0
    f = 1.0 / period
    lags = averaged_lags(m, period)
    # the earlier measure, one crossing per output (kept beside, tests/test_phase_measure.py)
    lags_1x = [0.0] + [((m[f"t{k}"] - m["t0"]) / period * 360.0) % 360.0 for k in range(1, 8)]
    adj_1x = adjacent_errors(lags_1x)
    # phase error of each output against its ideal position, and of each adjacent pair
    # (including the wrap OUT7 -> OUT0, which runs through the 180-degree crossover)
    pos_err = [wrap180(l - e) for l, e in zip(lags, EXPECTED_LAG)]
    adj = adjacent_errors(lags)
    # the opposite mode would show OUTk leading: adjacent steps near -45 (i.e. +315)
    right_mode = all(abs(a) < 22.5 for a in adj)
    pp = {k[3:]: v for k, v in m.items() if k.startswith("pp_")}
    vd = sum(pp[f"out{k}"] for k in range(8)) / 8 / 2          # drain amplitude per side
    vc = sum(pp[f"xlo.c{j}p"] for j in range(1, 5)) / 4 / 2   # gate-tank node amplitude
    c_lag = wrap180((m["tc1"] - m["t0"]) / period * 360.0) if "tc1" in m else None
    icores = [abs(m[f"icore{j}"]) for j in range(1, 5)]        # from VDD through L1P+L1N
    return dict(
        oscillating=True, f=f, period=period, lags_deg=lags, pos_err_deg=pos_err,
        adj_err_deg=adj, worst_adj_err_deg=max(abs(a) for a in adj), right_mode=right_mode,
        crossings_averaged=int(m["ncross"]), adj_err_1x_deg=adj_1x,
        worst_adj_err_1x_deg=max(abs(a) for a in adj_1x),
        drain_amp=vd, ctank_amp=vc, gain_gd=vc / vd, c_vs_d_phase_deg=c_lag,
        gate_pp=pp["xlo.xcore1.gp"], tail_gate_pp=pp["xlo.xcore1.tp"],
        gate_max=m.get("max_xlo.xcore1.gp"), drain_min=min(m[f"min_out{k}"] for k in range(8)),
        drain_max=max(m[f"max_out{k}"] for k in range(8)),
        i_core=icores, i_core_max=max(icores), i_supply=-m["idd"],
        vbg=m["vbg"], vbt=m["vbt"], raw=m, **iref_figures(m))


def mc_wrap(deck_text, seed, run_dir, name):
    """Split a deck into circuit + control so `setseed` runs before the circuit is parsed:
    the kit's mismatch parameters are drawn at parse time, once per instance."""
    head, _, rest = deck_text.partition(".control")
    body, _, _ = rest.partition(".endc")
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / f"{name}_circuit.cir").write_text(head + "\n.end\n")
    return (f"* {name}: Monte Carlo sample {seed}\n.control\nsetseed {seed}\n"
            f"source {name}_circuit.cir\n{body}\n.endc\n.end\n")


def run(run_dir, mc_seed=None, name="lo8_ring_tran", **kw):
    d = deck(**kw)
    if mc_seed is not None:
        d = mc_wrap(d, mc_seed, run_dir, name)
    return figures(spice.run(d, run_dir, name))
