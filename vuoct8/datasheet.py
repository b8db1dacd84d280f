"""`python -m vuoct8.datasheet` (`make datasheet`): docs/lo8_datasheet.md and its plots in
docs/datasheet/, generated from the JSON results in reports/ -- never edited by hand.

Sections: summary, pinout (docs/pins.md + the LEF), the specification table with the customer's
figures beside ours (schematic and extracted columns, vuoct8.spec), tuning curves, phase noise,
Monte Carlo histograms, corner table, layout picture, how to instantiate the LO in a tile.
A figure whose report is missing is printed as "not measured" (never invented).
"""
import json
import re
import sys
from pathlib import Path

from . import REPO, report, spec

OUT = REPO / "docs/lo8_datasheet.md"
FIGS = REPO / "docs/datasheet"
REPORTS = REPO / "reports"
CORNERS = ("tt", "slow", "fast")


def load(name):
    f = report.read_path(REPORTS / f"{name}.json")
    return json.loads(f.read_text()) if f.is_file() else None


def fmt(v, f=".4g", unit=""):
    if v is None:
        return "not measured"
    return f"{v:{f}}{(' ' + unit) if unit else ''}"


def pins_table():
    """The lo8_ring section of docs/pins.md (the one pin list every view uses)."""
    text = (REPO / "docs/pins.md").read_text()
    sec = text.split("## lo8_ring", 1)[1].split("\n## ", 1)[0]
    return "\n".join(ln for ln in sec.splitlines() if ln.startswith("|"))


def lef_summary():
    p = REPO / "blocks/lo8_ring/layout/lo8_ring.lef"
    if not p.is_file():
        return None
    t = p.read_text()
    size = re.search(r"SIZE ([\d.]+) BY ([\d.]+)", t)
    pins = []
    for m in re.finditer(r"\n  PIN (\S+)\n(.*?)\n  END \1", t, re.S):
        body = m.group(2)
        layers = sorted(set(re.findall(r"LAYER (\S+) ;", body)))
        rect = re.search(r"RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+)", body)
        xy = (float(rect.group(1)) + float(rect.group(3))) / 2, (float(rect.group(2)) + float(rect.group(4))) / 2
        pins.append((m.group(1), layers, xy))
    return dict(w=float(size.group(1)), h=float(size.group(2)), pins=pins)


def _plt():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def plot_tuning(path):
    plt = _plt()
    fig, axes = plt.subplots(1, 3, figsize=(12, 3.8), sharey=True)
    have = False
    for ax, n in zip(axes, CORNERS):
        for sfx, ls, lab in (("", "-", "schematic"), ("_pex", "--", "extracted")):
            c = load(f"corner_{n}{sfx}")
            if not c:
                continue
            for code, ws in sorted(c.get("curves", {}).items()):
                pts = sorted((w["vtune"], w["f"]) for w in (ws or []) if w.get("f"))
                if pts:
                    have = True
                    v, f = zip(*pts)
                    ax.plot(v, [x / 1e9 for x in f], ls, marker="o", ms=3, color=f"C{int(code)}",
                            label=f"code {code} {lab}")
        ax.axhspan(2.22, 2.33, color="0.9", zorder=0)
        ax.set_title(n)
        ax.set_xlabel("VTUNE (V)")
        ax.grid(alpha=0.3)
    axes[0].set_ylabel("f (GHz); band shaded")
    axes[-1].legend(fontsize=6, ncol=2)
    fig.tight_layout()
    fig.savefig(path, dpi=100)
    plt.close(fig)
    return have


def plot_pn(path):
    import numpy as np
    plt = _plt()
    fig, ax = plt.subplots(figsize=(6, 3.8))
    fm = np.logspace(5, 7, 50)
    for name, lab, c in (("pn", "eq. (26), schematic", "C0"), ("pn_pex", "eq. (26), extracted", "C3")):
        d = load(name)
        if d:
            ax.semilogx(fm, d["pn_1mhz_eq26"] - 20 * np.log10(fm / 1e6), color=c, label=lab)
    t = load("pn_trnoise")
    if t:
        lo, hi = t["fit"]["band"]
        fb = np.logspace(np.log10(lo), np.log10(hi), 20)
        ax.semilogx(fb, t["fit"]["L_logfit_dbc"] + t["fit"]["slope_db_per_dec"] * np.log10(fb / 1e6), "k--",
                    label="transient with trnoise (fit in its band)")
        ax.plot([1e6], [t["pn_1mhz_trnoise"]], "ko")
    ax.plot([1e6], [-133], "rv", label="limit at 1 MHz")
    ax.set_xlabel("offset (Hz)")
    ax.set_ylabel("L (dBc/Hz)")
    ax.grid(alpha=0.3, which="both")
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(path, dpi=100)
    plt.close(fig)


def plot_mc(path):
    plt = _plt()
    fig, (a1, a2) = plt.subplots(1, 2, figsize=(9, 3.4))
    for sfx, c, lab in (("", "C0", "schematic"), ("_pex", "C3", "extracted")):
        ph, su = load(f"mc_phase_short{sfx}"), load(f"mc_startup_short{sfx}")
        if ph:
            e = [x for x in ph["worst_adj_err"] if x is not None]
            if e:
                a1.hist(e, bins=8, alpha=0.6, color=c, label=f"{lab} ({len(e)} samples)")
        if su:
            t = [x * 1e9 for x in su["t_startup"] if x is not None]
            if t:
                a2.hist(t, bins=8, alpha=0.6, color=c, label=f"{lab} ({len(t)} samples)")
    a1.set_xlabel("worst adjacent-phase error (deg), TT")
    a2.set_xlabel("start-up to 90 % swing (ns), ss/wcs 125 C 0.9 V")
    for a in (a1, a2):
        a.legend(fontsize=7)
        a.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(path, dpi=100)
    plt.close(fig)


def spec_section(res):
    lines = ["| row | what | customer | our limit | schematic | corner | extracted | status (schematic / extracted) |",
             "|---|---|---|---|---|---|---|---|"]
    for r in res:
        v = "-" if r["value"] is None else f"{r['value']:.4g} {r['unit']}".strip()
        p = r.get("pex")
        pv = "n/a" if p is None else ("-" if p["value"] is None else f"{p['value']:.4g} {r['unit']}".strip())
        ps = "n/a" if p is None else p["status"]
        esc = lambda x: str(x).replace("|", "\\|")  # noqa: E731  (a table cell holds no bare pipe)
        cust = r["customer"] or f"(ours: {r['ours']})"
        lines.append(f"| {r['id']} | {esc(r['name'])} | {esc(cust)} | {r['limit_text']} | {v} | "
                     f"{r['corner']} | {pv} | {r['status']} / {ps} |")
    return "\n".join(lines)


def corner_section():
    rows = ["| corner | netlist | f GHz | A V/side | I/core mA | adj err deg | mode | tuning covered |",
            "|---|---|---|---|---|---|---|---|"]
    for n in CORNERS:
        for sfx, lab in (("", "schematic"), ("_pex", "extracted")):
            c = load(f"corner_{n}{sfx}")
            if not c:
                continue
            cond = c["conditions"]
            rows.append(f"| {n} ({cond['mos']}/{cond['passive']}, {cond['temp']:g} C, {cond['vdd']} V) | {lab} | "
                        f"{fmt(c.get('f') and c['f'] / 1e9, '.4f')} | {fmt(c.get('drain_amp'), '.3f')} | "
                        f"{fmt(c.get('i_core_max') and c['i_core_max'] * 1e3, '.2f')} | "
                        f"{fmt(c.get('worst_adj_err_deg'), '.2f')} | {'ok' if c.get('right_mode') else 'WRONG'} | "
                        f"{'yes' if c.get('tuning_covered') else 'no'} |")
    return "\n".join(rows)


def build(out=OUT, figs=FIGS):
    figs.mkdir(parents=True, exist_ok=True)
    res = spec.evaluate()
    by = {r["id"]: r for r in res}
    tt, ttp = load("tt"), load("tt_pex")
    pex, lom, lay = load("pex"), load("lo_model"), load("layout")
    lef = lef_summary()
    have_tuning = plot_tuning(figs / "tuning.png")
    plot_pn(figs / "phase_noise.png")
    plot_mc(figs / "mc.png")
    ok = sum(r["status"] == "PASS" for r in res)
    fails = [r["id"] for r in res if r["status"] == "FAIL"]
    pfails = [r["id"] for r in res if r.get("pex") and r["pex"]["status"] == "FAIL"]
    pmeas = sum(1 for r in res if r.get("pex") and r["pex"]["status"] != "NOT MEASURED")
    L = []
    a = L.append
    a("# lo8_ring -- eight-phase 2.22-2.33 GHz LC LO on IHP SG13G2: datasheet")
    a("")
    a("Generated by `make datasheet` (vuoct8/datasheet.py) from the JSON results in reports/ -- do not edit.")
    a("Every number below comes from a simulation or check that a make target regenerates; a missing")
    a("result reads \"not measured\".")
    a("")
    a("## Summary")
    a("")
    a("| figure | schematic | extracted layout |")
    a("|---|---|---|")
    a(f"| frequency, TT, code 2, VTUNE 0.5 V | {fmt(tt and tt.get('f') and tt['f'] / 1e9, '.4f', 'GHz')} | "
      f"{fmt(ttp and ttp.get('f') and ttp['f'] / 1e9, '.4f', 'GHz')} |")
    sizing = load("sizing")
    iref_ua = sizing and sizing.get("design", {}).get("bias", {}).get("iref")
    iref_txt = f"{iref_ua * 1e6:.0f} uA" if iref_ua else "the"
    a(f"| supply current, TT (incl. {iref_txt} IREF) | {fmt(tt and tt.get('i_supply') and tt['i_supply'] * 1e3, '.2f', 'mA')} | "
      f"{fmt(ttp and ttp.get('i_supply') and ttp['i_supply'] * 1e3, '.2f', 'mA')} |")
    a(f"| drain swing per side, TT | {fmt(tt and tt.get('drain_amp'), '.3f', 'V')} | {fmt(ttp and ttp.get('drain_amp'), '.3f', 'V')} |")
    a(f"| worst adjacent-phase error, TT | {fmt(tt and tt.get('worst_adj_err_deg'), '.2f', 'deg')} | "
      f"{fmt(ttp and ttp.get('worst_adj_err_deg'), '.2f', 'deg')} |")
    a(f"| phase noise at 1 MHz, eq. (26) | {fmt(by['pn_1mhz']['value'], '.1f', 'dBc/Hz')} | "
      f"{fmt(by['pn_1mhz']['pex'] and by['pn_1mhz']['pex']['value'], '.1f', 'dBc/Hz')} |")
    a(f"| area (layout bounding box) | {fmt(lay and lay.get('area_mm2'), '.3f', 'mm2')} | |")
    a("")
    a(f"Specification rows: {ok} of {len(res)} pass on the schematic"
      + (f"; failing: {', '.join(fails)}" if fails else "") + f". Extracted column: {pmeas} rows measured"
      + (f", failing: {', '.join(pfails)}" if pfails else "") + ".")
    un = spec.unmet(res)
    a("")
    a(f"Unmet: {len(un)} rows and columns (failing, stale, partial, not measured or not built; a planted fault not "
      "caught is a row of its own; the list is "
      "printed by `make spec` and `make unmet`). The summary above shows the figures as they stand in reports/; "
      "a figure from a stale report (its design digest differs from the design in use: netlists, benches and the code that measures) counts for nothing "
      "until its run is repeated: see each row's status in the table below.")
    if pex:
        a("")
        a(f"Extraction (reports/pex.json): Magic, {pex['mos']} MOS ({pex['fingers']} fingers), {pex['other']} other kit "
          f"devices, {pex['inductors']} coils as our pi model, {pex['caps']} wiring capacitances "
          f"({pex['c_total_fF'] / 1000:.2f} pF in all); resistance extracted: {'yes' if pex.get('resistance') else 'no'}.")
    a("")
    a("## Pinout")
    a("")
    a("From docs/pins.md (the one pin list every view uses); subcircuit port order = pin order.")
    a("")
    a(pins_table())
    a("")
    if lef:
        a(f"LEF abstract (blocks/lo8_ring/layout/lo8_ring.lef, `make lef`): macro {lef['w']:.1f} x {lef['h']:.1f} um, "
          "CLASS BLOCK; obstructions on every metal; pin shapes:")
        a("")
        a("| pin | layers | centre (x, y) um |")
        a("|---|---|---|")
        for n, layers, (x, y) in lef["pins"]:
            a(f"| {n} | {', '.join(layers)} | {x:.1f}, {y:.1f} |")
        a("")
    a("## Specification table")
    a("")
    a("Limits from spec/lo8_spec.yaml (the only source); the customer's figure beside ours. `extracted`:")
    a("the same row on the extracted netlist (n/a: no extracted figure for that row; - : not measured yet).")
    a("")
    a(spec_section(res))
    a("")
    a("## Tuning curves")
    a("")
    if have_tuning:
        a("Frequency against VTUNE per bank code, at TT and both extremes (solid: schematic, dashed: extracted).")
        a("")
        a("![tuning](datasheet/tuning.png)")
    else:
        a("Not measured.")
    a("")
    a("## Phase noise")
    a("")
    a("Eq. (26) with the measured swing, tank Q and gm (a -20 dB/decade line through the 1 MHz figure) and the")
    a("transient with noise sources (reports/pn_trnoise.json, its fit band).")
    a("")
    a("![phase noise](datasheet/phase_noise.png)")
    a("")
    a("## Monte Carlo")
    a("")
    for sfx, lab in (("", "schematic"), ("_pex", "extracted")):
        ph, su = load(f"mc_phase_short{sfx}"), load(f"mc_startup_short{sfx}")
        if ph and su:
            nst = sum(t is not None for t in su["t_startup"])
            st = (f"slowest start-up {su['t_startup_max_ns']:.0f} ns" if su["all_started"] else
                  f"{su['samples'] - nst} of {su['samples']} samples did not start within {su['sim_ns']:.0f} ns")
            a(f"- {lab}: {ph['samples']} fixed-seed samples; worst adjacent-phase error {ph['worst_adj_err_deg']:.2f} deg "
              f"(TT); {st} (ss/wcs, 125 C, 0.9 V).")
        else:
            a(f"- {lab}: not measured.")
    a("")
    a("![mc](datasheet/mc.png)")
    a("")
    a("## Corners")
    a("")
    a("Nominal code, VTUNE 0.5 V; tuning covered = the four codes over VTUNE 0.3-0.7 V cover 2.22-2.33 GHz with overlap.")
    a("")
    a(corner_section())
    a("")
    a("## Layout")
    a("")
    if lay:
        a(f"{lay['width_um']:.0f} x {lay['height_um']:.0f} um = {lay['area_mm2']:.3f} mm2 "
          f"(reports/layout.json); DRC and LVS: `make drc`, `make lvs`.")
        a("")
        a("![layout](../reports/layout.png)")
    else:
        a("Not built.")
    a("")
    a("## Using the LO in a tile")
    a("")
    a("Transistor level (simulation with the kit's models; include the coil model first):")
    a("")
    a("```spice")
    a(".include blocks/lo8_ind/netlist/lo8_ind.spice")
    a(".include blocks/lo8_core/netlist/lo8_core_params.spice")
    for b in ("lo8_core", "lo8_bias", "lo8_aac", "lo8_ring"):
        a(f".include blocks/{b}/netlist/{b}.spice")
    a("XLO VDD VSS IREF VTUNE B0 B1 OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 lo8_ring")
    a(f"* IREF: {iref_txt} into the pin; VTUNE 0.3-0.7 V; B0/B1 0 or VDD (code = B0 + 2 B1)")
    a("```")
    a("")
    a("After `make pex`, `build/pex/lo8_ring_pex.spice` is the same subcircuit with the layout's wiring capacitance")
    a("(include it after lo8_ind.spice instead of the block netlists).")
    a("")
    a("Behavioural view (Verilog-A, same pins; `make lo-model` fits it, OpenVAF compiles it):")
    a("")
    a("```spice")
    a("* ngspice: .control / osdi lo8_ring_va.osdi / .endc  (openvaf blocks/lo8_lo_va/va/lo8_ring_va.va)")
    a(".include blocks/lo8_lo_va/lo8_ring_va_params.spice")
    a("NLO VDD VSS IREF VTUNE B0 B1 OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 lo8_ring_va_fit")
    a("```")
    if lom:
        a("")
        a(f"Fitted to {lom['fitted_to']} ({lom['source']}): worst frequency error {lom['worst_f_err'] * 100:.3f} % over "
          f"{len(lom['points'])} tuning points (tolerance {lom['tolerance']['f_rel'] * 100:.1f} %), supply current "
          f"{lom['i_err'] * 100:+.2f} %, check {'passed' if lom['ok'] else 'FAILED'} (reports/lo_model.json).")
    a("")
    a("Place and route: the LEF above (read after the kit's sg13g2_tech.lef); the layout's GDS from `make layout`.")
    a("")
    out.write_text("\n".join(L))
    return out


def main(argv=None):
    p = build()
    res = spec.evaluate()
    report.write("datasheet", dict(generated=1, path=str(p.relative_to(REPO)),
                                   rows=len(res), unmet=len(spec.unmet(res)),
                                   conditions=dict(corner="-", what="generated from the spec results")))
    print(f"datasheet: {p.relative_to(REPO)} with plots in {FIGS.relative_to(REPO)}/")
    return 0


if __name__ == "__main__":
    sys.exit(main())
