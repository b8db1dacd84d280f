"""Size the unit core from the paper's equations and our inductor model (`make size`).

Inputs: blocks/lo8_core/spec/lo8_core_design.yaml (the designer's choices).
Outputs: blocks/lo8_core/netlist/lo8_core_params.spice (the .param sizes every netlist
uses; generated, committed as a small view) and reports/sizing.json (the coded model:
element values, parasitics measured by ngspice, predicted frequency and G_g/d').

The tank is solved by eqs. (1)/(2)/(5) (vuoct8.theory.dualtank.design_tank) with the
parasitics included: device, varactor and bank capacitances come from an ngspice AC run
of each part at its DC operating point (benches/lo8_core_cpar.spice), the inductor's
own capacitances from its pi model. The fixed MIM part of C1 is whatever the tank needs
beyond them. Three passes settle the loop (the parasitics depend on the sizes).

The layout's wiring C (blocks/lo8_core/spec/lo8_core_wiring.json, `make wiring` from the
extraction's reports/pex_balance.json, vuoct8/wiring.py) is a parasitic like the others: on the
drain it takes its share of C1 from the fixed MIM, on the gate-tank node it adds to Cx (so C2
is solved for it), on the pair gates it adds to the gate C of the coupling network.
"""
import math
import sys
from pathlib import Path

import numpy as np
import yaml

from . import REPO, report
from . import inductor as ind
from . import spice
from . import wiring as wiring_mod
from .theory import dualtank
from .theory.adler import ring_mode_freq

DESIGN = REPO / "blocks/lo8_core/spec/lo8_core_design.yaml"
PARAMS = REPO / "blocks/lo8_core/netlist/lo8_core_params.spice"
CPAR_BENCH = REPO / "blocks/lo8_core/benches/lo8_core_cpar.spice"
BIAS_BENCH = REPO / "blocks/lo8_bias/benches/lo8_bias_op.spice"
VAR_BENCH = REPO / "blocks/lo8_core/benches/lo8_core_var_ls.spice"
NETLISTS = [REPO / "blocks/lo8_ind/netlist/lo8_ind.spice",
            REPO / "blocks/lo8_core/netlist/lo8_core.spice",
            REPO / "blocks/lo8_bias/netlist/lo8_bias.spice"]
REPORT = REPO / "reports/sizing.json"

# cap_cmim: area and fringe density of the kit model (cornerCAP.lib cap_typ, capacitors_mod.lib)
CMIM_AREA = 1.5e-15      # F/um^2
CMIM_PERIM = 40e-18      # F/um
# rppd (cornerRES.lib res_typ, resistors_mod.lib): sheet and head resistance
RPPD_RSH = 260.0
RPPD_RZ = 35e-6          # ohm*m, per head, divided by w

def libs(mos="tt", pas="typ", mismatch=False):
    """Model sections: MOS corner, passive (cap_cmim and rppd together) corner, mismatch."""
    mm = "_mismatch" if mismatch else ""
    return (f".lib cornerMOSlv.lib mos_{mos}{mm}\n.lib cornerCAP.lib cap_{pas}{mm}\n"
            f".lib cornerRES.lib res_{pas}{mm}")


CORNER_LIBS = {"tt": libs("tt", "typ")}


def cmim_side(c):
    """Square cap_cmim side (um) for capacitance c (F)."""
    a, p = CMIM_AREA, 4 * CMIM_PERIM
    return (-p + math.sqrt(p * p + 4 * a * c)) / (2 * a)


def cmim_cap(side_um):
    return CMIM_AREA * side_um ** 2 + 4 * CMIM_PERIM * side_um


def rppd_len(r, w=0.5e-6):
    """rppd length (m) for resistance r at width w (head resistance subtracted)."""
    weff = w + 0.006e-6
    return max(0.5e-6, (r - 2 * RPPD_RZ / w) * weff / RPPD_RSH)


def rhigh_len(r, w=1e-6):
    """rhigh length (m) at width w: 1360 ohm/sq, 80 ohm um per head (resistors_mod.lib)."""
    return max(0.5e-6, (r - 2 * 80e-6 / w) * (w - 0.04e-6) / 1360.0)


def rsil_len(r, w=0.5e-6):
    """rsil length (m) at width w: 7 ohm/sq, 4.5 ohm um per head (resistors_mod.lib)."""
    return max(0.5e-6, (r - 2 * 4.5e-6 / w) * (w + 0.01e-6) / 7.0)


def fingers(w, finger):
    return max(1, int(round(w / finger)))


def numeric(x):
    """PyYAML (YAML 1.1) reads 2.0e-9 as a string; turn such strings into floats."""
    if isinstance(x, dict):
        return {k: numeric(v) for k, v in x.items()}
    if isinstance(x, list):
        return [numeric(v) for v in x]
    if isinstance(x, str):
        try:
            return float(x)
        except ValueError:
            return x
    return x


def load_design(path=DESIGN):
    return numeric(yaml.safe_load(Path(path).read_text()))


def um(x):
    return f"{x * 1e6:.3f}u"


def gate_loading(c_cc, c_pc, c_g, mode=+1, lag=0.0):
    """Per-side capacitance the coupling network presents at a C node, in the 45-degree mode.

    The C node drives C_CC into its own core's gate and C_PC into the next core's gate;
    each gate sits at the C_CC/C_PC/C_g weighted mean of its two drives (previous core
    leads by 45 degrees in mode +1). Returns the real (capacitive) part; the quadrature
    part is the injection itself, which eq. (14) accounts for.
    """
    ypc = c_pc * np.cos(lag) * np.exp(-1j * lag)   # C_PC behind R_PC, over jw
    s = c_cc + ypc + c_g
    lead = np.exp(1j * mode * np.pi / 4)            # V_prev / V_own
    g_own = (c_cc * 1.0 + ypc * lead) / s           # own gate / own C node
    g_next = (c_cc * np.conj(lead) + ypc * 1.0) / s  # next core's gate / own C node
    y_over_jw = c_cc * (1 - g_own) + ypc * (1 - g_next)
    return float(np.real(y_over_jw))


def tank_q(w, L1, R1, C1, L2, R2, C2, Cx):
    """Loaded Q of the lossy dual tank at the drain: (w/2) (dB/dw) / G at w."""
    def y(wr):
        z2 = 1 / (1 / (R2 + 1j * wr * L2) + 1j * wr * Cx)
        return 1 / (R1 + 1j * wr * L1) + 1j * wr * C1 + 1 / (1 / (1j * wr * C2) + z2)
    dw = w * 1e-5
    dbdw = (y(w + dw).imag - y(w - dw).imag) / (2 * dw)
    return w / 2 * dbdw / y(w).real, 1 / y(w).real


def write_params(p, path=PARAMS):
    lines = ["* lo8_core_params -- sizes of the eight-phase LO, written by `make size`",
             "* (vuoct8/design.py from blocks/lo8_core/spec/lo8_core_design.yaml). Do not edit."]
    for k, v in p.items():
        lines.append(f".param {k}={v}")
    Path(path).write_text("\n".join(lines) + "\n")


def netlist_includes():
    return "\n".join(f".include {n}" for n in NETLISTS)


def measure_parasitics(p_sized, cfg, op, run_dir):
    Path(run_dir).mkdir(parents=True, exist_ok=True)
    pfile = Path(run_dir) / "params.spice"
    write_params(p_sized, pfile)
    code = cfg["code_nominal"]
    deck = spice.fill(CPAR_BENCH.read_text(), corner_libs=CORNER_LIBS["tt"], params=pfile,
                      netlists=netlist_includes(), f0=cfg["f0"], vdd=cfg["vdd"],
                      vbg=op["vbg"], vbt=op["vbt"], vs=op["vs"], vtune=cfg["vtune_mid"],
                      b0=cfg["vdd"] * (code & 1), b1=cfg["vdd"] * ((code >> 1) & 1),
                      wire_caps=wiring_mod.bench_caps(
                          {k: [f"xbk{k[4]}.{n}" for n in (("na", "nb") if k in ("bank0", "bank1") else ("bn",))]
                           for k in ("bank0", "bank1", "bank0_bn", "bank1_bn")}))
    return spice.run(deck, run_dir, "lo8_core_cpar")


def bias_op(p_sized, cfg, run_dir, corner="tt", temp=27.0, vdd=None):
    Path(run_dir).mkdir(parents=True, exist_ok=True)
    pfile = Path(run_dir) / "params.spice"
    write_params(p_sized, pfile)
    deck = spice.fill(BIAS_BENCH.read_text(), corner_libs=CORNER_LIBS[corner], params=pfile,
                      netlists=netlist_includes(), vdd=cfg["vdd"] if vdd is None else vdd,
                      iref=cfg["bias"]["iref"], temp=temp)
    return spice.run(deck, run_dir, "lo8_bias_op")


def varactor_ls(p_sized, cfg, run_dir, vtune=None, corner="tt", temp=27.0):
    """Large-signal capacitance of one varactor at the design drain amplitude (describing function)."""
    Path(run_dir).mkdir(parents=True, exist_ok=True)
    pfile = Path(run_dir) / "params.spice"
    write_params(p_sized, pfile)
    f0 = cfg["f0"]
    deck = spice.fill(VAR_BENCH.read_text(), corner_libs=CORNER_LIBS[corner], params=pfile,
                      vdd=cfg["vdd"], amp=cfg["drain_amp"], f0=f0, temp=temp,
                      vtune=cfg["vtune_mid"] if vtune is None else vtune,
                      tstep=1 / f0 / 200, tstop=12 / f0, tfrom=2 / f0)
    return spice.run(deck, run_dir, "lo8_core_var_ls")["c_var_ls"]


def coil_geometry(cfg, name):
    """The coil of tank `name`: the geometry the design holds (`tank_geometry`, w s d nr_r in
    um), or else the highest-Q inductor2 for the L target. Returns choose_geometry's keys."""
    held = (cfg.get("tank_geometry") or {}).get(name)
    if not held:
        return ind.choose_geometry(cfg[name], cfg["f_inductor"])
    w, s, d, nr = (float(held[0]), float(held[1]), float(held[2]), int(held[3]))
    f = cfg["f_inductor"]
    c = ind.characterise(w, s, d, nr, f)
    g = ind.geometry(w, s, d, nr)
    return dict(w=w, s=s, d=d, nr_r=nr, L=c["L_se"], Q=c["Q_se"], srf=c["srf_se"],
                d_out=g["d_out"], d_nofill=g["d_nofill"])


def size(cfg=None, run_dir=None, verbose=True, params_path=PARAMS, report_path=REPORT):
    """Size the core for `cfg` (default: the committed design); writes the parameter file and
    the sizing report (a study sizing a variant passes its own paths, outside the tree's)."""
    cfg = cfg or load_design()
    dev, bias = cfg["devices"], cfg["bias"]
    run_dir = Path(run_dir or REPO / "build/size")
    f0, w0 = cfg["f0"], 2 * math.pi * cfg["f0"]
    geo = {}
    for name in ("tank_l1", "tank_l2"):
        g = coil_geometry(cfg, name)
        m = ind.model(g["w"], g["s"], g["d"], g["nr_r"], cfg["f_inductor"])
        # capacitance of one inductor end to AC ground (Cox through the substrate) plus Cs
        zsub = 1 / (1 / m["Rsub"] + 1j * w0 * m["Csub"])
        y_end = 1 / (1 / (1j * w0 * m["Cox"]) + zsub)
        geo[name] = dict(g, model={k: v for k, v in m.items() if k != "geom"},
                         c_end=float(y_end.imag / w0) + m["Cs"])
    c_cc, c_pc = dualtank.coupling_caps(cfg["c_tot"], cfg["M"])
    lag = math.radians(cfg["coupling_lag_deg"])
    r_pc = math.tan(lag) / (w0 * c_pc)
    op = dict(vbg=bias["vbg_target"], vbt=0.55, vs=0.15)   # DC point of the parts (refined below)
    par = dict(c_m1_d=50e-15, c_m1_gd=20e-15, c_m1_g=150e-15, c_tail_g=100e-15, c_var=60e-15,
               c_bank=0.5e-12, c_f_load=0.05e-12)
    c1_fix = 1e-12
    c2_side = cmim_side(4e-12)
    mbg_scale = 1.0
    wire = wiring_mod.load()
    w_d, w_c, w_g = (wire.get(k, 0.0) for k in ("drain", "gate_tank", "pair_gate"))
    f_tank = f0      # the tank is tuned so that the selected ring mode (eq. 14) lands on f0
    for it in range(3):
        l1, l2 = geo["tank_l1"], geo["tank_l2"]
        cx = (gate_loading(c_cc, c_pc, par["c_m1_g"] + w_g, lag=lag) + par["c_f_load"] + l2["c_end"]
              + w_c)
        # drain side: M1 drain, Miller on Cgd (gate swings against the drain by about G),
        # varactor, bank, the L1 end, the layout's wiring; the fixed MIM makes up the rest
        c_d_par = (par["c_m1_d"] + cfg["gain_gd"] * par["c_m1_gd"] + par["c_var"]
                   + par["c_bank"] + l1["c_end"] + w_d)
        t = dualtank.design_tank(f_tank, cfg["gain_gd"], l1["model"]["L"], l2["model"]["L"], cx)
        c1_fix = t["C1"] - c_d_par           # per side; drawn as a differential pair of C/4 each
        if c1_fix <= 0:
            raise ValueError(f"parasitics ({c_d_par:.3e} F) exceed the tank C1 ({t['C1']:.3e} F)")
        c2_side = cmim_side(t["C2"])
        p = sized_params(cfg, geo, c2_side, cmim_side(c1_fix / 4), c_cc, c_pc, r_pc, mbg_scale)
        # VBG = Vgs of the diode replica at the mirrored current: narrow it to raise VBG
        # (square law: Vov ~ 1/sqrt(W), one step a pass)
        b = bias_op(p, cfg, run_dir / f"pass{it}")
        vth = 0.45
        mbg_scale *= ((b["vbg"] - vth) / (cfg["bias"]["vbg_target"] - vth)) ** 2
        op.update(vbg=b["vbg"], vbt=b["vbt"])
        par = measure_parasitics(p, cfg, op, run_dir / f"pass{it}")
        par = {k: v for k, v in par.items() if k.startswith("c_")}
        # the varactor swings across its steep C(V): use its describing-function capacitance
        par["c_var_ss"] = par["c_var"]
        par["c_var"] = varactor_ls(p, cfg, run_dir / f"pass{it}")
        # ring-mode offset of the tank just sized (eq. 14 generalised, loaded Q of the tank)
        wt = 2 * math.pi * f_tank
        q_it = tank_q(wt, l1["model"]["L"], l1["model"]["R"], t["C1"], l2["model"]["L"],
                      l2["model"]["R"], t["C2"], cx)[0]
        f_tank = f0 * wt / ring_mode_freq(wt, q_it, cfg["M"], lag, +1)
    # the coded prediction, from the values actually drawn (quantised MIMs, measured parts)
    l1m, l2m = geo["tank_l1"]["model"], geo["tank_l2"]["model"]
    c1_tot = (par["c_c1fix"] + par["c_m1_d"] + cfg["gain_gd"] * par["c_m1_gd"] + par["c_var"]
              + par["c_bank"] + geo["tank_l1"]["c_end"] + w_d)
    c2 = par["c_c2"]
    cx = (gate_loading(c_cc, c_pc, par["c_m1_g"] + w_g, lag=lag) + par["c_f_load"] + geo["tank_l2"]["c_end"]
          + w_c)
    w_lo, w_hi = dualtank.resonances(l1m["L"], c1_tot, l2m["L"], c2, cx)
    g_pred = dualtank.gain_gd(w_hi, l2m["L"], c2, cx)
    q_t, rp_side = tank_q(w_hi, l1m["L"], l1m["R"], c1_tot, l2m["L"], l2m["R"], c2, cx)
    w_ring = ring_mode_freq(w_hi, q_t, cfg["M"], lag, +1)
    w_other = ring_mode_freq(w_hi, q_t, cfg["M"], lag, -1)
    out = dict(design=cfg, inductors=geo, c_cc=c_cc, c_pc=c_pc, r_pc=r_pc, parasitics=par,
               tank=dict(C1_total=c1_tot, C1_fixed=par["c_c1fix"], C2=c2, Cx=cx,
                         L1=l1m["L"], L2=l2m["L"], R1=l1m["R"], R2=l2m["R"]),
               prediction=dict(f_tank=w_hi / 2 / math.pi, f_low_mode=w_lo / 2 / math.pi,
                               f_ring=w_ring / 2 / math.pi, f_other_mode=w_other / 2 / math.pi,
                               gain_gd=g_pred, q_tank=q_t, rp_side=rp_side),
               wiring=dict(drain=w_d, gate_tank=w_c, pair_gate=w_g,
                           source=str(wiring_mod.WIRING.relative_to(REPO))),
               bias_op=op, params=p)
    write_params(p, params_path)
    report.write(report_path, out)
    if verbose:
        pr = out["prediction"]
        print(f"size: L1 {l1m['L']*1e9:.3f} nH (Q {geo['tank_l1']['Q']:.1f}), "
              f"L2 {l2m['L']*1e9:.3f} nH, C1 {c1_tot*1e12:.3f} pF, C2 {c2*1e12:.3f} pF, "
              f"Cx {cx*1e12:.3f} pF per side")
        print(f"size: predicted f_tank {pr['f_tank']/1e9:.4f} GHz, ring mode (eq. 14) "
              f"{pr['f_ring']/1e9:.4f} GHz, G_g/d' {pr['gain_gd']:.3f}, tank Q {q_t:.2f}, "
              f"Rp {rp_side:.0f} ohm per side")
    return out


def sized_params(cfg, geo, c2_side, c1_side, c_cc, c_pc, r_pc, mbg_scale=1.0):
    dev, bias = cfg["devices"], cfg["bias"]
    p = {}
    for name in ("tank_l1", "tank_l2"):
        g = geo[name]
        p.update({f"{name}_w": um(g["w"] * 1e-6), f"{name}_s": um(g["s"] * 1e-6),
                  f"{name}_d": um(g["d"] * 1e-6), f"{name}_nr": int(g["nr_r"]),
                  # the coil's L (segment sum of the drawn coil): SPICE cannot integrate it
                  f"{name}_lm": f"{ind.l_segment_sum(g['w'], g['s'], g['d'], int(g['nr_r'])):.6e}"})
    bank_c1 = 2 * dev["bank_c0"]
    # MP2 mirrors the PMOS unit MP0 (one finger of bias_mp_w, lo8_bias.spice) at
    # i_vbt / (np_ratio x iref), drawn as that ratio rounded to whole fingers of the unit's width:
    # in the kit's PMOS model a finger's current is not proportional to its width (lo8_bias at
    # tt, 27 C, 1.0 V: a 20.8 um finger carries 109 uA where the 24 um unit finger carries 95 uA,
    # so 62.4 um in 3 fingers carried 318 uA where 3 unit fingers carry 279 uA). The replica's
    # current, and the tails' rep_n times it, are then nominally whole multiples of MP0's current
    # (np_ratio x iref): an i_vbt between two multiples is rounded to the nearer.
    mp2_ng = fingers(bias["mp_w"] * bias["i_vbt"] / (bias["np_ratio"] * bias["iref"]), bias["mp_w"])
    p.update(dict(
        c2_w=f"{c2_side:.3f}u", c1_w=f"{c1_side:.3f}u",
        m1_w=um(dev["m1_w"]), m1_l=um(dev["m1_l"]), m1_ng=fingers(dev["m1_w"], dev["m1_finger"]),
        tail_w=um(dev["tail_w"]), tail_l=um(dev["tail_l"]),
        tail_ng=fingers(dev["tail_w"], dev["tail_finger"]),
        c_cc_w=f"{cmim_side(c_cc):.3f}u", c_pc_w=f"{cmim_side(c_pc):.3f}u",
        r_pc_w="8u", r_pc_l=um(rppd_len(r_pc, 8e-6)),
        r_s_w="0.5u", r_s_l=um(rppd_len(dev["r_s"])),
        c_f_w=f"{cmim_side(dev['c_f']):.3f}u",
        r_b_w="0.5u", r_b_l=um(rppd_len(dev["r_b"])),
        var_w=um(dev["var_w"]), var_l=um(dev["var_l"]),
        var_ng=fingers(dev["var_w"], dev["var_finger"]),
        bank_c0_w=f"{cmim_side(dev['bank_c0']):.3f}u",
        bank_c1_w=f"{cmim_side(bank_c1):.3f}u",
        bank_sw0_w=um(dev["bank_sw_w_per_pf"] * dev["bank_c0"] * 1e12),
        bank_sw1_w=um(dev["bank_sw_w_per_pf"] * bank_c1 * 1e12),
        bank_r_l=um(rppd_len(dev["bank_r"])),
        c_ss_w=f"{cmim_side(dev['c_ss']):.3f}u",
        bias_rt_l=um(rppd_len(bias["r_t"])),
        # input diode MB0 and the mirror MB1 into the PMOS unit (bias_np_ratio x IREF)
        bias_in_w=um(bias["in_w"]), bias_in_ng=fingers(bias["in_w"], bias["in_finger"]),
        bias_mb1_w=um(bias["in_w"] * bias["np_ratio"]),
        bias_mb1_ng=fingers(bias["in_w"] * bias["np_ratio"], bias["in_finger"]),
        bias_mp_w=um(bias["mp_w"]),
        bias_mbg_w=um(bias["mbg_w"] * mbg_scale), bias_vbg_ratio=int(bias["vbg_ratio"]),
        # VBT branch: MP2, mp2_ng fingers of the unit's width (above)
        bias_mp2_w=um(mp2_ng * bias["mp_w"]), bias_mp2_ng=mp2_ng,
        bias_rep_n=int(bias["rep_n"]),
    ))
    aac = cfg.get("aac")
    if aac:
        p.update(dict(
            aac_rs1_l=um(rhigh_len(aac["r_s_top"])), aac_rs2_l=um(rsil_len(aac["r_s_bot"])),
            aac_md_w=um(aac["md_w"]),
            aac_rpk_l=um(rppd_len(aac["r_pk"])), aac_cpk_w=f"{cmim_side(aac['c_pk']):.3f}u",
            aac_ms_w=um(aac["ms_w"]), aac_ms_l=um(aac["ms_l"])))
    return p


def main(argv=None):
    try:
        size()
    except (spice.SimError, ValueError) as e:
        print(f"size: FAILED: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
