"""PSRR alternatives around the regulator's design (docs/ldo.md "PSRR"), simulated.

    python -m vuoct8.ldo_options [--jobs N]    -> reports/ldo_psrr_options.{json,md}   (make ldo-options)

Each option is the committed netlist blocks/lo8_ldo/netlist/lo8_ldo.spice with a text patch
(checked: a patch that no longer applies stops the run) and size overrides of vuoct8/ldo.py:
SIZES. Every option runs the loop-gain/PSRR bench (blocks/lo8_ldo/benches/lo8_ldo_ac.spice)
at tt, slow and fast, rail 1.2 V, loads 0/1/10/55 mA; the options that change DC behaviour
also run the DC bench (load/line regulation, Iq, dropout) at tt, slow, fast and hot.

These are development figures: the spec rows read reports/ldo_<condition>.json of the
committed design only ("design" here is the same netlist through the same AC bench). The
options marked ideal=True contain a bench-only VCVS that copies the rail with gain: they size
what a ripple feed-forward path has to deliver; they are not circuits of kit devices and no
row may read them.
"""
import argparse
import time
from pathlib import Path

from . import report, spice
from . import ldo
from .parallel import pmap

REPORT = ldo.REPORTS / "ldo_psrr_options"
ROOT = ldo.BUILD / "options"
CONDS = ("tt", "slow", "fast")
DC_CONDS = ("tt", "slow", "fast", "hot")
VIN = ldo.VNOM

END = ".ends lo8_ldo"
FF_HEAD = "* ---------------- ripple feed-forward into the pass gate"
FF_LAST = "XMSU3 PB SU2 VSS VSS sg13_lv_nmos w=0.3u l=2u ng=1\n"   # last line of the feed-forward and its constant-gm cell
DECAP_LINE = "XCD VSS VOUT VSS VSS sg13_lv_pmos w=10u l=10u ng=1 m={dc_m}\n"


def no_ff(text):
    """The design without its ripple feed-forward (everything from its header to CFF)."""
    i, j = text.index(FF_HEAD), text.index(FF_LAST) + len(FF_LAST)
    return text[:i] + text[j:]


def no_decap(text):
    assert text.count(DECAP_LINE) == 1
    return text.replace(DECAP_LINE, "")


# the design before the PSRR work: no feed-forward, no decap, CC 100u x 100u (~15 pF)
BEFORE = [no_ff, no_decap]
BEFORE_SIZES = dict(cc_w="100u")
# PMOS accumulation capacitor on VOUT added to the old design (10u x 10u units)
DECAP = "XDC VSS VOUT VSS VSS sg13_lv_pmos w=10u l=10u ng=1 m={xdc_m}\n"
# cap_cmim from the pass gate G to VIN: anchors G to the rail at high frequency
ANCHOR = "XCX G VIN cap_cmim w={cx_w} l={cx_w}\n"
# ideal what-if: VIN x a into a capacitor on G (flat), or through a 10 MHz pole
FF_FLAT = "EX XI 0 VIN 0 {ffa}\nCFFI XI G {cffi}\n"
FF_POLE = "EX XI0 0 VIN 0 {ffa}\nRXP XI0 XI 1k\nCXP XI 0 16p\nCFFI XI G {cffi}\n"
# load-adaptive error amplifier: a 20 um sense copy of the pass device (gate G) into an NMOS
# diode mirrored (x ad_m) into the tail; the NMOS mirror under the pull-down cascode becomes a
# low-voltage cascode mirror (MCA = MC in the N1 branch) so that NC tracks N1 at every current;
# the tail is a copy of the reference's mirror current (x tail_m) instead of the rppd bias
ADAPT = [("XME7 N1 D1 VIN VIN sg13_lv_pmos w={ea_ld_w} l={ea_ld_l} ng={ea_ld_ng} m={ea_b}\n"
          "XME8 N1 N1 VSS VSS sg13_lv_nmos w={ea_mn_w} l={ea_mn_l} ng={ea_mn_ng}\n"
          "XME9 NC N1 VSS VSS sg13_lv_nmos w={ea_mn_w} l={ea_mn_l} ng={ea_mn_ng}",
          "XME7 N1T D1 VIN VIN sg13_lv_pmos w={ea_ld_w} l={ea_ld_l} ng={ea_ld_ng} m={ea_b}\n"
          "XMCA N1T VBC N1 VSS sg13_lv_nmos w={mc_w} l={mc_l} ng={mc_ng}\n"
          "XME8 N1 N1T VSS VSS sg13_lv_nmos w={ea_mn_w} l={ea_mn_l} ng={ea_mn_ng}\n"
          "XME9 NC N1T VSS VSS sg13_lv_nmos w={ea_mn_w} l={ea_mn_l} ng={ea_mn_ng}"),
         ("XME5 ET NB VSS VSS sg13_lv_nmos w={ea_t_w} l={nb_l} ng={ea_t_ng}",
          "XMP5 NT PG VIN VIN sg13_lv_pmos w={bg_mp_w} l={bg_mp_l} ng={bg_mp_ng}\n"
          "XMT0 NT NT VSS VSS sg13_lv_nmos w=2u l=2u ng=1\n"
          "XME5 ET NT VSS VSS sg13_lv_nmos w=2u l=2u ng=1 m={tail_m}"),
         (END, "XMSNS SA G VIN VIN sg13_lv_pmos w={sn_w} l=0.2u ng=2\n"
               "XMA1 SA SA VSS VSS sg13_lv_nmos w=2u l=2u ng=1\n"
               "XMA2 ET SA VSS VSS sg13_lv_nmos w=2u l=2u ng=1 m={ad_m}\n" + END)]
AD = dict(BEFORE_SIZES, sn_w="20u", tail_m=6)


def add(s):
    return [(END, s + END)]


# name -> (patches, size overrides, ideal, run DC, what it is)
OPTIONS = {
    "design": ([], {}, False, False, "the committed design: decap + feed-forward (constant-gm bias, MOS CFF, shelf) + CC 230u"),
    "ff_gain_-10%": ([], dict(rl_l="57.6u", rp_l="0.396u"), False, False,
                     "the design with RL 10 % lower (feed-forward gain -10 %)"),
    "ff_gain_+10%": ([], dict(rl_l="70.4u", rp_l="0.484u"), False, False,
                     "the design with RL 10 % higher (feed-forward gain +10 %)"),
    "rl_rppd_only": ([("XRL1 X XM VSS rsil w={rl_w} l={rl_l} b=0 m=1", "XRL1 X XM VSS rppd w={rl_w} l={rl_l} b=0 m=1")],
                     dict(rl_l="1.76u"), False, False,
                     "RL all rppd (no positive temperature coefficient), same RL at tt"),
    "no_ff": ([no_ff], {}, False, False, "the design without the feed-forward and its bias cell (decap + CC 230u only)"),
    "no_decap": ([no_decap], {}, False, False, "the design without the decap (feed-forward with 200 pF, CC 230u)"),
    "before": (BEFORE, BEFORE_SIZES, False, True, "the design before this work (no decap, no feed-forward, CC 100u)"),
    "before+decap_1n3": (BEFORE + add(DECAP), dict(BEFORE_SIZES, xdc_m=1330), False, False,
                         "before + 1.3 nF decap, compensation unchanged"),
    "before+decap_3n_anchor": (BEFORE + add(DECAP + ANCHOR), dict(BEFORE_SIZES, xdc_m=3100, cx_w="200u"), False, False,
                               "before + ~3 nF decap + 200u x 200u cap_cmim G-VIN anchor"),
    "before+ff_ideal_a2": (BEFORE + add(FF_FLAT), dict(BEFORE_SIZES, ffa=2, cffi="10p"), True, False,
                           "IDEAL what-if: before + G driven with 2 x the rail ripple through 10 pF"),
    "no_ff+ff_ideal_a1.8": ([no_ff] + add(FF_FLAT), dict(dc_m=1330, ffa=1.8, cffi="10p", cc_w="200u"), True, False,
                            "IDEAL what-if: 1.3 nF decap, CC 200u, a fixed 1.8 x rail ripple through 10 pF"),
    "no_ff+ff_ideal_a2": ([no_ff] + add(FF_FLAT), dict(dc_m=1330, ffa=2, cffi="10p", cc_w="200u"), True, False,
                          "IDEAL what-if: as above with 2 x"),
    "no_ff+ff_ideal_a2_10MHz": ([no_ff] + add(FF_POLE), dict(dc_m=1330, ffa=2, cffi="10p", cc_w="200u"), True, False,
                                "IDEAL what-if: as above, 2 x with a 10 MHz pole (a ~60 uA gain stage)"),
    "before+adaptive_x3": (BEFORE + ADAPT, dict(AD, ad_m=3), False, True,
                           "before + load-adaptive tail (x3) + low-voltage cascode NMOS mirror + reference-copy tail"),
    "before+adaptive_x3_wide": (BEFORE + ADAPT, dict(AD, ad_m=3, ea_in_w="320u", ea_ld_w="160u"), False, True,
                                "as above with a 4x wider input pair and 2x wider PMOS mirrors"),
}


def variant(name, out_dir):
    patches, sizes, _, _, _ = OPTIONS[name]
    text = ldo.NETLIST.read_text()
    for p in patches:
        if callable(p):
            text = p(text)
            continue
        old, new = p
        assert text.count(old) == 1, f"option {name}: patch no longer applies to the netlist"
        text = text.replace(old, new)
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    net = out_dir / "lo8_ldo.spice"
    net.write_text(text)
    params = ldo.write_params(dict(ldo.SIZES, **sizes), out_dir / "lo8_ldo_params.spice")
    return net, params


def job(args):
    kind, name, cond = args
    t0 = time.time()
    rd = ROOT / name / f"{kind}_{cond}"
    net, params = variant(name, rd)
    c = ldo.SHORT[cond]
    try:
        if kind == "dc":
            r = ldo.dc_summary(ldo.run_dc(cond, c, rd, params=params, netlist=net))
        else:
            text = net.read_text().replace("XME2 D2 FB ET VSS", "XME2 D2 FBX ET VSS")
            text = text.replace(END, "VINJ FBX FB dc 0 ac 0\n" + END)
            net.write_text(text)
            block = ldo.load_block(ldo.AC_LOADS).replace("{fstart}", f"{ldo.FSTART:g}").replace(
                "{fstop}", f"{ldo.FSTOP:g}")
            d = spice.fill(ldo.BENCH_AC.read_text(), corner_libs=ldo.libs(c["mos"], c["pas"]),
                           params=params, netlist=net, temp=c["temp"], vin=VIN,
                           loop_block="{loop_block}", imax=ldo.IMAX, fstart=f"{ldo.FSTART:g}",
                           fstop=f"{ldo.FSTOP:g}").replace("{loop_block}", block)
            m = spice.run(d, rd, "ldo_ac")
            r = dict(pm_deg=ldo.pm_of(m), ugf_hz=[m.get(f"ugf_{k}") for k in range(len(ldo.AC_LOADS))],
                     psrr_1m_db=m.get("psrr_1m"), psrr_40m_db=m.get("psrr_40m"),
                     psrr_max_db=m.get("psrr_max"))
    except (spice.SimError, KeyError, ValueError) as e:     # ValueError: ldo.dc_summary, a figure no number
        r = dict(error=str(e).splitlines()[0][:300])
    r["seconds"] = time.time() - t0
    return (kind, name, cond), r


def run(jobs):
    t0 = time.time()
    items = [("ac", n, c) for n in OPTIONS for c in CONDS]
    items += [("dc", n, c) for n, o in OPTIONS.items() if o[3] or n == "design" for c in DC_CONDS]
    res = pmap(job, items, min(jobs, ldo.MAX_JOBS), "ldo-options")
    out = {}
    for n, (_, sizes, ideal, _, what) in OPTIONS.items():
        o = dict(what=what, ideal=ideal, sizes=sizes, ac={}, dc={})
        for c in CONDS:
            o["ac"][c] = res.get(("ac", n, c))
        for c in DC_CONDS:
            if ("dc", n, c) in res:
                o["dc"][c] = res[("dc", n, c)]
        acs = [a for a in o["ac"].values() if a and "error" not in a]
        ok = len(acs) == len(CONDS)
        o["psrr_1m_db"] = max(a["psrr_1m_db"] for a in acs) if ok else None
        o["psrr_40m_db"] = max(a["psrr_40m_db"] for a in acs) if ok else None
        o["pm_min_deg"] = min(min(a["pm_deg"]) for a in acs) if ok else None
        dcs = [d for d in o["dc"].values() if d and "error" not in d]
        o["load_reg_mv"] = max(d["load_reg_mv"] for d in dcs) if dcs else None
        o["line_reg_mv"] = max(d["line_reg_mv"] for d in dcs) if dcs else None
        out[n] = o
    rep = dict(conditions=dict(ac=f"tt/slow/fast, rail {VIN} V, PSRR at {ldo.IMAX * 1e3:g} mA, "
                                  f"PM over loads {', '.join(f'{l * 1e3:g}' for l in ldo.AC_LOADS)} mA "
                                  f"(at this rail only; the design's row also takes 1.08 and 1.32 V)",
                               dc="tt/slow/fast/hot, the DC bench of the design"),
               limits=dict(psrr_1m_db=ldo.LIMITS["psrr_1m_db"], psrr_40m_db=ldo.LIMITS["psrr_40m_db"],
                           pm_min_deg=ldo.LIMITS["pm_min_deg"], load_reg_mv=ldo.LIMITS["load_reg_mv"],
                           line_reg_mv=ldo.LIMITS["line_reg_mv"]),
               options=out, seconds=time.time() - t0)
    return rep


def write(rep):
    report.write(REPORT.with_suffix(".json"), rep)
    lim = rep["limits"]

    def f(x, fmt=".1f"):
        return "-" if x is None else format(x, fmt)
    lines = ["# lo8_ldo: PSRR options around the design (development figures; the rows read the design's own reports)", "",
             f"AC: {rep['conditions']['ac']}. DC: {rep['conditions']['dc']}. "
             f"{rep['seconds']:.0f} s wall. Generated by `make ldo-options` (vuoct8/ldo_options.py); "
             "IDEAL rows contain a bench-only VCVS (sizing what-ifs, not circuits).", "",
             f"| option | PSRR 1 MHz dB (tt/slow/fast) | PSRR 40 MHz dB | PM min deg | load reg mV | line reg mV | what |",
             "|---|---|---|---|---|---|---|"]
    for n, o in rep["options"].items():
        p1 = "/".join(f((o["ac"].get(c) or {}).get("psrr_1m_db")) for c in CONDS)
        p40 = "/".join(f((o["ac"].get(c) or {}).get("psrr_40m_db")) for c in CONDS)
        lines.append(f"| {n} | {p1} | {p40} | {f(o['pm_min_deg'])} | {f(o['load_reg_mv'], '.2f')} | "
                     f"{f(o['line_reg_mv'], '.2f')} | {o['what']} |")
    lines += ["", f"Limits: PSRR 1 MHz <= {lim['psrr_1m_db']} dB, 40 MHz <= {lim['psrr_40m_db']} dB, "
              f"PM >= {lim['pm_min_deg']} deg, load/line regulation <= {lim['load_reg_mv']}/"
              f"{lim['line_reg_mv']} mV.", ""]
    errs = [f"- {n} {k}:{c}: {r['error']}" for n, o in rep["options"].items()
            for k in ("ac", "dc") for c, r in o[k].items() if r and "error" in r]
    if errs:
        lines += ["Errors:", ""] + errs
    md = report.out_path(REPORT.with_suffix(".md"))
    md.parent.mkdir(parents=True, exist_ok=True)
    md.write_text("\n".join(lines) + "\n")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--jobs", type=int, default=2)
    a = ap.parse_args(argv)
    rep = run(a.jobs)
    write(rep)
    print(report.read_path(REPORT.with_suffix(".md")).read_text())


if __name__ == "__main__":
    main()
