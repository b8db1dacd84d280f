"""Current-density check of the supply nets (issue 6: supply and ground sized for the current).

The paths that carry a core's current are judged: a supply-net shape must be at least
  w_min = I / J_max(layer)
wide, and a via stack must hold at least I / I_max(via) cuts of each via layer.
  * TopMetal1 / TopMetal2 shapes of VDD and VSS everywhere (the supply buses and straps, the
    inductor leads): TopMetal2 against the whole supply current `i_supply`, TopMetal1 against
    one core's current `i_core_max` (reports/tt.json);
  * inside each region the layout names (build/layout/<top>_supply.json: the ring of each
    core's tail block, where the core current leaves the tail's sources), every Metal3..Metal5
    shape of the net and the via counts (Via3, Via4, TopVia1, TopVia2) against `i_core_max`.
The thin Metal3/Metal4 router wires of VDD/VSS outside these regions (to bias, switches and
inverters, microamps to a few hundred uA) are not judged; they run in parallel with the
TopMetal path and carry little of the core current (docs/layout.md). With no regions given
(a test GDS) every Metal3..TopMetal2 shape of the nets is judged against `i_core`.

J_max: the kit's process specification (libs.doc/doc/SG13G2_os_process_spec.pdf, section
"Current density" table, JMAXM2..JMAXM7, measured at condition A.v): Metal2..Metal5 2 mA/um,
Metal1 1 mA/um, TopMetal1 15 mA/um, TopMetal2 16 mA/um.
The nets are extracted with klayout.db (Metal1..TopMetal2 and their vias) from the pin labels.
"""
import json
import math
import sys
from pathlib import Path

from .. import report
from . import tech

JMAX_MA_PER_UM = {"Metal1": 1.0, "Metal2": 2.0, "Metal3": 2.0, "Metal4": 2.0, "Metal5": 2.0,
                  "TopMetal1": 15.0, "TopMetal2": 16.0}
CHECKED = ["Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
# mA per cut (same table: JMAXVIA3/4, JMAXTVIA1/2)
IMAX_VIA_MA = {"Via3": 0.4, "Via4": 0.4, "TopVia1": 1.4, "TopVia2": 10.0}
SUPPLY = ("VDD", "VSS")
ROOT = Path(__file__).resolve().parents[2]


def _amps(v, what):
    """A current the check divides by J_max: a positive finite number of A, else one line."""
    try:
        v = float(v)
    except (TypeError, ValueError):
        v = None
    if v is None or not math.isfinite(v) or v <= 0:
        raise ValueError(f"current density: {what} is not a positive current in A")
    return v


def currents():
    """(i_core, i_supply) in A from the TT run (reports/tt.json)."""
    p = report.read_path(ROOT / "reports" / "tt.json")
    d = json.loads(p.read_text())
    for k in ("i_core_max", "i_supply"):
        if k not in d:
            raise ValueError(f"current density: {p.name} has no '{k}'")
    return (_amps(d["i_core_max"], f"{p.name} i_core_max = {d['i_core_max']!r}"),
            _amps(d["i_supply"], f"{p.name} i_supply = {d['i_supply']!r}"))


def extract(gds, cut=(), l2n_out=None):
    """{net name: {layer: Region}} of the supply nets. cut: boxes (nm) in which every via cut
    is removed first (an attachment stack taken out); l2n_out: a list that receives the
    LayoutToNetlist object and the metal layers (for probing)."""
    import klayout.db as kdb
    src = kdb.Layout()
    src.read(str(gds))
    stop = src.top_cell()
    # a flat copy without the inductors (their spirals would join the nets they connect: no
    # devices are extracted here)
    # (the coil's own outline, the kit's IND shape: blocks may sit in the corners between coils)
    ind = kdb.Region(stop.begin_shapes_rec(src.layer(27, 0)))
    ly = kdb.Layout()
    ly.dbu = src.dbu
    top = ly.create_cell(stop.name)
    names = list(tech.METALS) + list(tech.VIAS.values())
    for n in names:
        for purpose in ("drawing", "label") if n in tech.METALS else ("drawing",):
            li_s = src.layer(*tech.gds_layer(n, purpose))
            li_d = ly.layer(*tech.gds_layer(n, purpose))
            if purpose == "label":
                top.shapes(li_d).insert(kdb.Texts(stop.begin_shapes_rec(li_s)))
            else:
                reg = kdb.Region(stop.begin_shapes_rec(li_s)) - ind
                if n in tech.VIAS.values():
                    for b in cut:
                        reg -= kdb.Region(kdb.Box(*b))
                top.shapes(li_d).insert(reg)
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(ly, top, []))
    lay = {}
    for m in tech.METALS:
        lay[m] = l2n.make_layer(ly.layer(*tech.gds_layer(m)), m)
        lab = l2n.make_text_layer(ly.layer(*tech.gds_layer(m, "label")), m + "_lab")
        l2n.connect(lay[m])
        l2n.connect(lay[m], lab)
    for (a, b), v in tech.VIAS.items():
        vl = l2n.make_layer(ly.layer(*tech.gds_layer(v)), v)
        l2n.connect(vl)
        l2n.connect(lay[a], vl)
        l2n.connect(vl, lay[b])
    l2n.extract_netlist()
    if l2n_out is not None:
        l2n_out += [l2n, lay, ly, top]
    c = l2n.netlist().circuit_by_name(top.name)
    out = {}
    for name in SUPPLY:
        n = c.net_by_name(name) if c else None
        if n is None:
            continue
        out[name] = {m: l2n.shapes_of_net(n, lay[m], True) for m in CHECKED}
    vias = {}
    for v in IMAX_VIA_MA:
        vias[v] = kdb.Region()      # a copy (a Region on an iterator would outlive its layout)
        vias[v].insert(top.begin_shapes_rec(ly.layer(*tech.gds_layer(v))))
    return out, ly.dbu, vias


def currents_other():
    """The supply current that does not run through the four drain tanks (bias, amplitude loop,
    switch drivers): i_supply - sum(i_core) of the TT run (A)."""
    d = json.loads(report.read_path(ROOT / "reports" / "tt.json").read_text())
    return max(0.0, float(d["i_supply"]) - sum(float(v) for v in d["i_core"]))


def check_thin(gds, thin, regions, i_other=None):
    """The thin Metal3..Metal5 VDD/VSS wires (router wires to the bias, switch, inverter blocks
    and the guard rings). By construction they hang from ONE attachment stack on their TopMetal2
    bus; checked here: with that stack's cuts removed, no router wire of the net is still joined
    to the bus (else a parallel path could carry core current). Then each branch carries at
    most the current of the blocks it feeds, at most i_other = i_supply - sum(i_core), and every
    Metal3..Metal5 shape of the net outside the tail regions must be >= i_other / J_max wide.
    Returns {net: {...}}, ok."""
    import klayout.db as kdb
    i_other = currents_other() if i_other is None else i_other
    out, ok = {}, True
    nets, dbu, _ = extract(gds)
    for net, t in thin.items():
        cut_l2n = []
        extract(gds, cut=[t["attach"]], l2n_out=cut_l2n)
        l2n, lay = cut_l2n[0], cut_l2n[1]
        bx, by = t["bus_point"]
        bus_net = l2n.probe_net(lay["TopMetal2"], kdb.Point(int(bx), int(by)))
        parallel = 0
        for layer, b in t.get("wires", []):
            pt = kdb.Point((b[0] + b[2]) // 2, (b[1] + b[3]) // 2)
            n = l2n.probe_net(lay[layer], pt)
            if n is not None and bus_net is not None and n.cluster_id == bus_net.cluster_id:
                parallel += 1
        res = dict(i_mA=round(i_other * 1e3, 3), wires=len(t.get("wires", [])),
                   wires_in_parallel=parallel, attach_um=[v / 1e3 for v in t["attach"]], layers={})
        good = parallel == 0 and bus_net is not None and net in nets
        clip = kdb.Region()
        for g in regions or []:
            if g["net"] == net:
                clip.insert(kdb.Box(*g["box"]))
        for m in ("Metal3", "Metal4", "Metal5"):
            reg = nets.get(net, {}).get(m, kdb.Region()) - clip
            if reg.is_empty():
                continue
            wmin_um = i_other * 1e3 / JMAX_MA_PER_UM[m]
            w = max(1, math.ceil(round(wmin_um / dbu, 6)))       # rounded up, as in check()
            bad = reg.merged().width_check(w, False, kdb.Metrics.Projection)
            res["layers"][m] = dict(w_min_um=round(wmin_um, 3), n_too_thin=bad.count(), ok=bad.count() == 0)
            good &= bad.count() == 0
        res["ok"] = good
        out[net] = res
        ok &= good
    return out, ok


def check(gds, i_core=None, i_supply=None, regions=None, thin=None):
    """{'ok', 'nets': {net: {layer: {...}}}, 'i_core_mA', 'i_supply_mA'}: a layer fails when a
    part of the net's metal is narrower than I/J_max (I = i_core; i_supply on TopMetal2)."""
    if i_core is None or i_supply is None:
        ic, isup = currents()
        i_core = ic if i_core is None else i_core
        i_supply = isup if i_supply is None else i_supply
    i_core, i_supply = _amps(i_core, f"i_core = {i_core!r}"), _amps(i_supply, f"i_supply = {i_supply!r}")
    import klayout.db as kdb
    nets, dbu, vias = extract(gds)
    # a supply net without its label drops out of the extraction: a failure, never a net unjudged
    problems = [f"current density: no {n} net in {Path(gds).name} (no {n} text on a metal label layer)"
                for n in SUPPLY if n not in nets]
    res, ok = {}, bool(nets) and not problems
    stacks = []
    for net, layers in nets.items():
        res[net] = {}
        mine = [g for g in (regions or []) if g["net"] == net]
        clip = None
        if regions:                 # a net without a region: only its TopMetal judged
            clip = kdb.Region()
        if mine:
            clip = kdb.Region()
            for g in mine:
                clip.insert(kdb.Box(*g["box"]))
        for m, reg in layers.items():
            if clip is not None and m not in ("TopMetal1", "TopMetal2"):
                reg = reg & clip
            if reg.is_empty():
                continue
            i_ma = (i_supply if m == "TopMetal2" else i_core) * 1e3
            wmin_um = i_ma / JMAX_MA_PER_UM[m]
            # the narrowest whole number of units that carries the current (rounded up; the
            # round(.., 6) drops float noise such as 4700.000000001)
            w = math.ceil(round(wmin_um / dbu, 6))
            # narrow parts: width check below w_min (projection metrics; the opposite edges of
            # a segment narrower than required)
            bad = reg.merged().width_check(w, False, __import__("klayout.db").db.Metrics.Projection)
            nb = bad.count()
            res[net][m] = dict(i_mA=round(i_ma, 2), jmax_mA_um=JMAX_MA_PER_UM[m],
                               w_min_um=round(wmin_um, 3), n_too_thin=nb, ok=nb == 0,
                               first=[round(v * dbu, 2) for v in (bad.bbox().left, bad.bbox().bottom,
                                                                   bad.bbox().right, bad.bbox().top)]
                               if nb else None)
            ok &= nb == 0
        for g in mine:
            # the via stack of each region: cuts of the net's metal inside the region
            box = kdb.Region(kdb.Box(*g["box"]))
            metal = layers["Metal3"] & box
            cnt = {}
            for v, imax in IMAX_VIA_MA.items():
                n = vias[v].interacting(metal if v == "Via3" else (layers[
                    {"Via4": "Metal4", "TopVia1": "Metal5", "TopVia2": "TopMetal1"}[v]] & box)).count()
                need = -(-i_core * 1e3 // imax)
                cnt[v] = dict(cuts=n, need=int(need), ok=n >= need)
                ok &= n >= need
            stacks.append(dict(net=net, what=g.get("what"), vias=cnt))
    thin_res = None
    if thin:
        thin_res, tok = check_thin(gds, thin, regions)
        ok &= tok
    return dict(ok=ok, problems=problems, nets=res, stacks=stacks, thin=thin_res, i_core_mA=round(i_core * 1e3, 2), i_supply_mA=round(i_supply * 1e3, 2),
                source="J_max: SG13G2_os_process_spec.pdf, current density table (JMAXM1..M7)")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    r = check(argv[0])
    print(json.dumps(r, indent=1))
    return 0 if r["ok"] else 1


if __name__ == "__main__":
    sys.exit(main())
