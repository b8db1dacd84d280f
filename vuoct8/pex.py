"""`python -m vuoct8.pex`: parasitic extraction of the oscillator layout (issue 7) with Magic.

  build/layout/lo8_ring.gds  (make layout)
    -> build/pex/lo8_ring_pex.gds   the coils taken out (each inductor2 PCell instance deleted,
                                    its TopMetal1 leads and via stacks kept), every routed net
                                    labelled with its schematic name (build/layout/lo8_ring_nets.json),
                                    flattened
    -> Magic (the kit's magicrc): extract all, ext2spice (C to ground and coupling, cthresh 0,
       parallel fingers merged), optionally extresist on the nets named in R_NETS
    -> build/pex/lo8_ring_pex.spice  subckt lo8_ring with the schematic's pins in the schematic's
                                    order; each coil comes back as our pi model (blocks/lo8_ind,
                                    `inductor2`) between its two lead nets, with the parameters of
                                    the LVS netlist (build/layout/lo8_ring.cdl)

So a coil's metal is in the extraction once: as its pi model (its own C to the substrate and
between its turns), never as extracted wire. The leads outside the PCell (about 10 um) are
extracted as wiring. Every extracted device is a kit device call (sg13_lv_nmos, cap_cmim, rppd,
...); Magic's substrate node is the VSS net (p+ guard rings tie it to VSS in the layout).

The result is built, never committed: `make pex`. reports/pex.json records what was extracted
(device counts, total C per named net, the largest couplings, the run time).
"""
import argparse
import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

from . import REPO, report

BUILD = REPO / "build/pex"
LAYOUT = REPO / "build/layout"
TOP = "lo8_ring"
PEX_NETLIST = BUILD / f"{TOP}_pex.spice"
PEX_FREE_NETLIST = BUILD / f"{TOP}_pex_free.spice"   # the same with the free-space K lines
REPORT = REPO / "reports/pex.json"
# text (purpose 25) layer numbers Magic reads as labels (ihp-sg13g2-cifin.tech: MET*TXT)
TXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25),
       "Metal5": (67, 25), "TopMetal1": (126, 25), "TopMetal2": (134, 25)}
PINS = ["VDD", "VSS", "IREF", "VTUNE", "B0", "B1"] + [f"OUT{k}" for k in range(8)]
SUB_NAMES = ("VSUBS", "sub!", "SUB", "0")


def net_name(n):
    """A schematic net (CORE1/GP) as a flat SPICE node name (CORE1_GP)."""
    return n.replace("/", "_")


def cdl_inductors(cdl_text):
    """[(device name, net_a, net_b, net_sub, params dict)] of the LVS netlist's inductor lines."""
    out = []
    for ln in cdl_text.splitlines():
        t = ln.split()
        if len(t) >= 5 and t[0].startswith("L") and t[4] == "inductor":
            prm = dict(kv.split("=") for kv in t[5:])
            out.append((t[0][1:], t[1], t[2], t[3], prm))
    return out


def prepare(gds_in, nets_json, cdl_text, gds_out):
    """The GDS Magic extracts: coils out, nets labelled, flat. Returns the inductor list."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds_in))
    top = ly.cell(TOP)
    inds = cdl_inductors(cdl_text)
    by_cell = {d.replace("/", "_").lower(): (d, a, b, s, p) for d, a, b, s, p in inds}
    found = []
    tm1 = ly.layer(*TXT["TopMetal1"])
    for cell in ly.each_cell():
        coil = [i for i in cell.each_inst() if i.cell.name.split("$")[0] == "inductor2"]
        if not coil:
            continue
        key = next((k for k in by_cell if cell.name.endswith(k)), None)
        if key is None:
            raise ValueError(f"pex: inductor cell {cell.name} has no inductor in the LVS netlist")
        dev, a, b, s, p = by_cell[key]
        # the leads (TopMetal1, drawn by vuoct8/layout/blocks.py below the PCell): left = LA
        leads = sorted((sh.bbox() for sh in cell.shapes(ly.layer(126, 0)).each()
                        if sh.bbox().top <= 0), key=lambda bx: bx.left)
        lead_a = next(bx for bx in leads if bx.right <= 0)
        lead_b = next(bx for bx in leads if bx.left >= 0)
        for inst in coil:
            inst.delete()
        for bx, n in ((lead_a, a), (lead_b, b)):
            cell.shapes(tm1).insert(kdb.Text(net_name(n), kdb.Trans(bx.center().x, bx.center().y)))
        found.append(dict(device=dev, cell=cell.name, net_a=a, net_b=b, net_sub=s, params=p))
    if len(found) != len(inds):
        raise ValueError(f"pex: {len(found)} coils in the GDS, {len(inds)} in the LVS netlist")
    nets = json.loads(Path(nets_json).read_text())
    for n, (layer, x, y) in nets.items():
        top.shapes(ly.layer(*TXT[layer])).insert(kdb.Text(net_name(n), kdb.Trans(int(x), int(y))))
    top.flatten(-1, True)
    ly.cleanup()
    gds_out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(gds_out))
    return found


MAGIC_TCL = """
gds readonly false
gds read {gds}
load {top}
select top cell
extract style ngspice()
extract all
ext2spice cthresh {cthresh}
ext2spice merge none
ext2spice format ngspice
ext2spice scale off
ext2spice subcircuit top off
ext2spice hierarchy off
ext2spice -o {out}
quit -noprompt
"""


def run_magic(gds, workdir, cthresh=0.0):
    from .pdk import kit_root
    rc = kit_root() / "libs.tech/magic/ihp-sg13g2.magicrc"
    workdir.mkdir(parents=True, exist_ok=True)
    tcl = workdir / "extract.tcl"
    out = workdir / f"{TOP}_magic.spice"
    if out.exists():
        out.unlink()
    tcl.write_text(MAGIC_TCL.format(gds=gds.name, top=TOP, out=out.name, cthresh=cthresh))
    env = dict(os.environ, PDK="ihp-sg13g2")
    with open(workdir / "magic.log", "w") as log:
        p = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(tcl.name)],
                           cwd=workdir, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                           env=env)
    if not out.is_file():
        raise RuntimeError(f"pex: Magic wrote no netlist (exit {p.returncode}); see "
                           f"{(workdir / 'magic.log').relative_to(REPO)}")
    return out


MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")


_SUF = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def _val(x):
    """A SPICE number (2.5u, 0.3f, 1meg)."""
    m = re.match(r"^([-+0-9.eE]+?)(meg|[fpnumkg])?$", x.strip().lower())
    if not m:
        return float(x)
    return float(m.group(1)) * _SUF.get(m.group(2) or "", 1.0)


def coil_lines(inds, f0):
    """Each coil as our pi model written out (inductor.elements), element names tagged _COIL_."""
    from . import inductor
    out = []
    for dv in inds:
        p = dv["params"]
        um = [round(_val(p[k]) * 1e6, 4) for k in ("w", "s", "d")]      # on the PCell's grid
        out += inductor.elements(net_name(dv["device"]), net_name(dv["net_a"]), net_name(dv["net_b"]),
                                 net_name(dv["net_sub"]), *um, int(p["nr_r"]), f0)
    return out


def k_lines(devices, K, k_min=1e-4):
    """One K line per coil pair with |k| > k_min. K[i][j]: coupling factor of devices i, j with
    each coil's L oriented from LA to LB (the dot on the LA end of its L_COIL_ element)."""
    out = []
    for i in range(len(devices)):
        for j in range(i + 1, len(devices)):
            k = float(K[i][j])
            if abs(k) > k_min:
                a, b = net_name(devices[i]), net_name(devices[j])
                out.append(f"K_{a}__{b} L_COIL_{a} L_COIL_{b} {k:.6e}")
    return out


def netlist(raw_text, inds, float_r=1e9, f0=2.3e9, klines=(), coupling_note=None):
    """Magic's flat netlist -> the lo8_ring subckt. MOS fingers in parallel (same nets, w, l)
    become one device of W = sum, ng = count, m = 1, as the schematic writes them, with the
    diffusion areas left to the kit model (as = ad = 0: computed for ng shared fingers, the
    same junction model as the schematic, so the difference is the wiring). Nodes that only
    capacitors reach (floating metal, e.g. dummy gates) get float_r to VSS (DC path)."""
    devs, caps, other = {}, [], []
    order = []
    for ln in raw_text.splitlines():
        t = ln.split()
        if not t or t[0].startswith("*") or t[0].startswith("."):
            continue
        if t[0].startswith("X"):
            model_i = next(i for i, x in enumerate(t) if i > 0 and
                           (x in MOS or x.startswith(("cap_", "rppd", "rsil", "rhigh"))))
            nodes, model = t[1:model_i], t[model_i]
            prm = dict(kv.split("=", 1) for kv in t[model_i + 1:])
            if model in MOS:
                d, g, s_, b = nodes
                key = (model, tuple(sorted((d, s_))), g, b, prm["l"])
                if key not in devs:
                    devs[key] = [d, s_, 0.0, 0]
                    order.append(key)
                devs[key][2] += _val(prm["w"])
                devs[key][3] += int(float(prm.get("M", prm.get("m", 1))))
            else:
                other.append((nodes, model, prm))
        elif t[0].startswith("C"):
            caps.append((t[1], t[2], _val(t[3])))
        elif t[0].startswith("R"):
            other.append(((t[1], t[2]), None, {"r": t[3]}))
    out = []
    for i, key in enumerate(order):
        model, _, g, b, l = key
        d, s_, w, n = devs[key]
        out.append(f"XM{i} {d} {g} {s_} {b} {model} w={w:.6g} l={_val(l):.6g} ng={n} m=1")
    for i, (nodes, model, prm) in enumerate(other):
        if model is None:
            out.append(f"RW{i} {nodes[0]} {nodes[1]} {prm['r']}")
        else:
            out.append(f"XD{i} {' '.join(nodes)} {model} " + " ".join(f"{k}={v}" for k, v in prm.items()))
    out += coil_lines(inds, f0)
    for i, (a, b, c) in enumerate(caps):
        out.append(f"CP{i} {a} {b} {c:.6g}")
    # DC paths
    tied = set(PINS)
    for ln in out:
        if not ln.startswith(("CP", "*")):
            tied.update(x for x in ln.split()[1:] if "=" not in x)
    floating = sorted({n for a, b, _ in caps for n in (a, b)} - tied)
    for i, n in enumerate(floating):
        out.append(f"RFL{i} {n} VSS {float_r:g}")
    if klines:
        out += [f"* the coils' magnetic coupling: {coupling_note or 'K'} (vuoct8/coil_coupling.py, reports/coil_coupling.json)"]
        out += list(klines)
    hdr = [f"* {TOP}: extracted by vuoct8/pex.py (Magic, kit magicrc) from build/layout/{TOP}.gds",
           "* coils: our pi model (vuoct8/inductor.py, as blocks/lo8_ind/netlist/lo8_ind.spice) written out per coil;",
           "* built, never committed",
           f".subckt {TOP} " + " ".join(PINS)]
    stats = dict(mos=len(order), other=len(other), inductors=len(inds), caps=len(caps), k_lines=len(klines),
                 c_total_fF=round(sum(c for *_, c in caps) * 1e15, 1), floating_nodes=len(floating),
                 fingers=sum(v[3] for v in devs.values()))
    return "\n".join(hdr + out + [f".ends {TOP}", ""]), caps, stats


def device_totals_cdl(cdl_text):
    """{(kind, model, l): total} from the LVS netlist: MOS total W*m, and per model the count of
    cap_cmim / resistors (the layout's dummies are in it, as in the layout)."""
    tot = {}
    for ln in cdl_text.splitlines():
        t = ln.split()
        if not t or t[0].startswith(("*", ".")):
            continue
        prm = {k.lower(): v for k, v in (x.split("=", 1) for x in t if "=" in x)}
        if t[0][0] == "M":
            key = ("mos", t[5], round(_val(prm["l"]) * 1e9))
            tot[key] = tot.get(key, 0) + _val(prm["w"]) * float(prm.get("m", 1))
        elif t[0][0] in "CR":
            model = t[3] if t[0][0] == "C" else t[4]
            tot[("n", model, 0)] = tot.get(("n", model, 0), 0) + 1
    return tot


def device_totals_pex(text):
    tot = {}
    for ln in text.splitlines():
        t = ln.split()
        if not t or not t[0].startswith(("XM", "XD")):
            continue
        prm = dict(x.split("=", 1) for x in t if "=" in x)
        model = next(x for x in t[1:] if "=" not in x and (x in MOS or x.startswith(("cap_", "rppd", "rsil", "rhigh"))))
        if model in MOS:
            key = ("mos", model, round(_val(prm["l"]) * 1e9))
            tot[key] = tot.get(key, 0) + _val(prm["w"])
        else:
            tot[("n", model, 0)] = tot.get(("n", model, 0), 0) + 1
    return tot


def compare_devices(cdl_text, pex_text, rel=1e-6):
    """Differences between the schematic's (LVS netlist) and the extraction's device totals."""
    a, b = device_totals_cdl(cdl_text), device_totals_pex(pex_text)
    bad = []
    for k in sorted(set(a) | set(b)):
        x, y = a.get(k, 0), b.get(k, 0)
        if abs(x - y) > rel * max(abs(x), abs(y), 1e-12):
            bad.append(f"{k[1]}{' L=%d nm' % k[2] if k[0] == 'mos' else ''}: schematic {x:.6g}, extracted {y:.6g}")
    return bad


def net_caps(caps, names):
    """Total extracted C (F) on each named net: to ground plus every coupling."""
    tot = {n: 0.0 for n in names}
    for a, b, c in caps:
        for n in (a, b):
            if n in tot:
                tot[n] += c
    return tot


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m vuoct8.pex")
    ap.add_argument("--cthresh", type=float, default=0.0, help="fF: smaller C dropped by Magic")
    ap.add_argument("--drop-caps", action="store_true",
                    help="diagnostic: write the extracted devices and coils WITHOUT the wiring C (the "
                         "benches on it must reproduce the schematic; the report says so)")
    a = ap.parse_args(argv)
    t0 = time.time()
    gds_in = LAYOUT / f"{TOP}.gds"
    cdl_path = LAYOUT / f"{TOP}.cdl"
    nets = LAYOUT / f"{TOP}_nets.json"
    for f in (gds_in, cdl_path, nets):
        if not f.is_file():
            print(f"pex: {f.relative_to(REPO)} missing: run `make layout` first", file=sys.stderr)
            return 2
    inds = prepare(gds_in, nets, cdl_path.read_text(), BUILD / f"{TOP}_pex.gds")
    print(f"pex: {len(inds)} coils taken out, nets labelled ({time.time()-t0:.0f} s); Magic ...", flush=True)
    raw = run_magic(BUILD / f"{TOP}_pex.gds", BUILD, cthresh=a.cthresh)
    print(f"pex: Magic done ({time.time()-t0:.0f} s) -> {raw.relative_to(REPO)}")
    # the coils' coupling from their drawn centre lines (over the plane under the substrate: the
    # netlist, as the coils' own L; free space: the bracket's other end, its own netlist for
    # make pex-tt-free)
    from . import coil_coupling as coils_mod
    from .coils import IMAGE_DEPTH
    from .design import load_design
    f0 = load_design()["f_inductor"]
    placed = coils_mod.placed_coils(gds_in, cdl_path.read_text(), TOP)
    cpl = coils_mod.coupling_report(placed, f0)
    devs = [c["device"] for c in placed]
    print(f"pex: coil coupling ({time.time()-t0:.0f} s): |k| up to {cpl['k_abs_max_image']:.4f} over the "
          f"plane under the substrate (the netlist), {cpl['k_abs_max_free']:.4f} in free space")
    text, caps, stats = netlist(raw.read_text(), inds, f0=f0, klines=k_lines(devs, cpl["k_image"]),
                                coupling_note=f"over the image of a conducting plane {IMAGE_DEPTH:.2f} um "
                                              "below TopMetal2's middle")
    text_free, _, _ = netlist(raw.read_text(), inds, f0=f0, klines=k_lines(devs, cpl["k_free"]),
                              coupling_note="free space (the bracket's other end)")
    if a.drop_caps:
        text = "\n".join(ln for ln in text.splitlines() if not ln.startswith(("CP", "RFL"))) + "\n"
        text = text.replace("* coils:", "* DIAGNOSTIC: wiring capacitance dropped (--drop-caps)\n* coils:", 1)
        stats["caps_dropped"] = True
    PEX_NETLIST.write_text(text)
    if not a.drop_caps:
        PEX_FREE_NETLIST.write_text(text_free)
        coils_mod.write_report(cpl, REPORT.with_name("coil_coupling.json"))
    dev_diff = compare_devices(cdl_path.read_text(), text)
    stats["devices_match_schematic"] = not dev_diff
    stats["device_differences"] = dev_diff
    named = PINS + ["C1P", "C1N", "C2P", "C2N", "C3P", "C3N", "C4P", "C4N", "VBG", "VBT",
                    "CORE1_GP", "CORE1_GN", "CORE1_SP", "CORE1_SN", "CORE1_TP", "CORE1_TN"]
    nc = net_caps(caps, named)
    rep = dict(tool="magic", netlist=str(PEX_NETLIST.relative_to(REPO)), seconds=round(time.time() - t0, 1),
               resistance=False, **stats, net_c_fF={n: round(v * 1e15, 2) for n, v in nc.items()},
               largest_couplings_fF=[[a, b, round(c * 1e15, 2)] for a, b, c in
                                     sorted(caps, key=lambda x: -x[2])[:12]],
               coils=[dict(device=d["device"], nets=[d["net_a"], d["net_b"]]) for d in inds],
               conditions=dict(corner="layout", what="Magic extraction of build/layout/lo8_ring.gds, coils as pi model"))
    report.write(REPORT.with_name("pex_nocap.json") if a.drop_caps else REPORT, rep)
    print(f"pex: {stats['mos']} MOS ({stats['fingers']} fingers), {stats['other']} other devices, "
          f"{stats['inductors']} pi-model coils, {stats['caps']} C ({stats['c_total_fF']} fF in all), "
          f"{stats['floating_nodes']} floating nodes -> {PEX_NETLIST.relative_to(REPO)}")
    if dev_diff:
        print("pex: FAIL: extracted devices differ from the schematic: " + "; ".join(dev_diff), file=sys.stderr)
        return 1
    print("pex: devices (MOS W per model and L, MIM and resistor counts) match the schematic")
    print("pex: C per net (fF): " + ", ".join(f"{n} {v*1e15:.0f}" for n, v in nc.items() if n.startswith(("OUT", "C"))))
    return 0


if __name__ == "__main__":
    sys.exit(main())
