"""`python -m vuoct8.layout.flow <command>`: the layout flow behind `make layout/drc/lvs`.

  layout   build the GDS and the LVS netlist of lo8_ring (build/layout/), the pair rule,
           reports/layout.json (bounding box, area, devices) and reports/layout.png
  drc      the kit's full DRC deck (no density) on build/layout/lo8_ring.gds -> exit 1 on errors
  lvs      the kit's LVS against the generated CDL -> exit 1 unless the netlists match
  ci       layout + drc + lvs (the CI form; the same run: the design is one block)
  faults   the planted layout faults, each on a copy of the built GDS: crossover 4->1 opened
           (LVS must fail), two nets shorted (LVS must fail), a finger of core 1's cross pair
           40 nm longer (LVS must fail, a control copy must match), a Metal3 space cut to 0.1 um
           (DRC must fail), a 1 um neck in a TopMetal2 ground strap (the current check must
           fail), a thin VSS wire stacked onto a VSS TopMetal2 shape at a second point (the
           thin-wire check must fail); exit 1 if any is NOT caught
  current  our current-density check of VDD/VSS (vuoct8/layout/current.py)
  rule     our pair rule (common centroid, dummies, guard ring) on the built GDS
`--top lo8_core` works on one unit core instead, `--top lo8_cp` on the charge pump.

The report's stamps (vuoct8/report.py): the top-level `provenance` is the build's (the build
keys: cell, bbox_um, width_um, height_um, area_mm2, devices, dummies, route_m34_um, pair_rule,
pair_rule_ok) and only a build writes it; a build starts the report afresh. Each check writes
its own section (drc, lvs, current_density, faults) with its own `provenance`, and leaves every
other key and stamp as it was. Flags are written as 1/0.
"""
import argparse
import json
import sys
import time
from pathlib import Path

from .. import report
from . import assemble, canvas, cdl, check, current, rules, tech

ROOT = Path(__file__).resolve().parents[2]
BUILD = ROOT / "build" / "layout"
REPORTS = ROOT / "reports"


def _paths(top):
    return BUILD / f"{top}.gds", BUILD / f"{top}.cdl", BUILD / f"{top}_faults.json"


def _supply_path(top):
    return BUILD / f"{top}_supply.json"


def _thin_path(top):
    return BUILD / f"{top}_thin.json"


def _thin(top):
    p = _thin_path(top)
    return json.loads(p.read_text()) if p.is_file() else {}


def _report(top):
    return REPORTS / ("layout.json" if top == "lo8_ring" else f"layout_{top}.json")


def _build_stamp_path(top):
    return BUILD / f"{top}_stamp.json"


def _flags(v):
    """Every true/false of a result as 1/0 (the spec judge counts no JSON boolean)."""
    if isinstance(v, bool):
        return int(v)
    if isinstance(v, dict):
        return {k: _flags(x) for k, x in v.items()}
    if isinstance(v, (list, tuple)):
        return [_flags(x) for x in v]
    return v


def _stamp(top):
    """The stamp of a check computed now on the built GDS: the tree's design digest while the
    GDS was built under that digest; else the digest the GDS was built under (no build stamp
    beside it: none), so a check run on the GDS of an older design reads stale."""
    s = report.stamp(_report(top).stem)
    p = _build_stamp_path(top)
    built = json.loads(p.read_text()).get("design_digest") if p.is_file() else None
    if built != s["design_digest"]:
        s["design_digest"] = built
        s["note"] = "computed on a GDS built under another design digest"
    return s


def _update(top, fresh=False, **kw):
    """Write results to the layout report.

    fresh (the build): `kw` are the build's keys; the report starts afresh (no section of an
    older GDS), its top-level stamp is the build's (written here only), and the same stamp is
    kept beside the GDS for the checks run on it later.
    Otherwise each keyword is a section a check computed just now on the built GDS: it is
    stored with its own `provenance` (`_stamp`); every other key, and the top-level stamp, stay
    as read -- a result keeps the stamp of the run that computed it."""
    p = _report(top)
    if fresh:
        d = json.loads(report.write(p, _flags(kw), sort_keys=True).read_text())
        _build_stamp_path(top).parent.mkdir(parents=True, exist_ok=True)
        _build_stamp_path(top).write_text(json.dumps(d["provenance"], indent=1) + "\n")
        return d
    src = report.read_path(p)
    d = json.loads(src.read_text()) if src.is_file() else {}
    for k, v in kw.items():
        if not isinstance(v, dict):
            raise TypeError(f"layout report section {k}: a section is a dict")
        d[k] = dict(_flags(v), provenance=_stamp(top))
    out = report.out_path(p)
    out.parent.mkdir(parents=True, exist_ok=True)
    # written here, not by report.write: that would stamp the whole file anew
    out.write_text(json.dumps(d, indent=1, default=float, sort_keys=True) + "\n")
    return d


def _fault_geometry(r):
    """Where the planted faults go, from the router's own record (written beside the GDS)."""
    out = {}
    # crossover 4->1: the longest wire of the ring net C4P (core 4's CP to core 1's IP)
    net = "C4P" if "C4P" in r.wires else None
    if net:
        layer, b = max(r.wires[net], key=lambda lb: max(lb[1].w, lb[1].h))
        out["open"] = dict(net=net, layer=layer, box=[b.x0, b.y0, b.x1, b.y1])
    # a short: two adjacent grid nodes of different nets on one layer, bridged
    owner = {}
    for n, nodes in r.nodes.items():
        for node in nodes:
            owner[node] = n
    for (l, i, j), n in sorted(owner.items(), key=lambda kv: kv[0]):
        m = owner.get((l, i + 1, j))
        if m and m != n and "VSS" not in (n, m):
            x, y = (i + r.i0) * 2000, (j + r.j0) * 2000
            out["short"] = dict(nets=[n, m], layer=("Metal3", "Metal4")[l],
                                box=[x, y - 700, x + 2000, y + 700])
            break
    # a space cut: beside a long free Metal3 run, a floating piece 0.1 um away
    for n, ws in r.wires.items():
        for layer, b in ws:
            if layer != "Metal3" or b.w < 20000:
                continue
            j = (b.cy // 2000) - r.j0
            i0, i1 = b.x0 // 2000 - r.i0, b.x1 // 2000 - r.i0
            if j + 2 < r.nj and (r.own[0, i0:i1 + 1, j + 1:j + 3] == 0).all():
                out["space"] = dict(net=n, layer=layer, box=[b.cx - 2000, b.y1 + 100, b.cx + 2000, b.y1 + 400])
                break
        if "space" in out:
            break
    return out


def build(top):
    t = time.time()
    gds, cdlp, fj = _paths(top)
    if top == "lo8_ring":
        cv, pins, devs = assemble.ring()
    elif top == "lo8_cp":
        cv, pins, devs = assemble.cp()
    else:
        cv, pins, devs = assemble.core()
    canvas.write_gds(cv, gds)
    cdlp.write_text(cdl.cdl(None, top, devices=devs + cv.meta["dummies"], pins=pins))
    fj.write_text(json.dumps(_fault_geometry(cv.meta["router"]), indent=1))
    _supply_path(top).write_text(json.dumps(cv.meta.get("supply", []), indent=1))
    _thin_path(top).write_text(json.dumps(cv.meta.get("thin") or {}, indent=1))
    # the dummy wire drawn per tank node (um; vuoct8/layout/trim.py asks for it, the room decides)
    BUILD.joinpath(f"{top}_stubs.json").write_text(json.dumps(
        {n: round(v / 1e3, 1) for n, v in (cv.meta.get("stubs") or {}).items()}, indent=0))
    # one point per routed net (layer, x, y in nm): the extraction (vuoct8/pex.py) labels the nets
    BUILD.joinpath(f"{top}_nets.json").write_text(json.dumps(
        {n: [ws[0][0], ws[0][1].cx, ws[0][1].cy] for n, ws in cv.meta["router"].wires.items() if ws}, indent=0))
    _FRESH.add(top)
    bb = cv.bbox()
    rule = rules.check(gds)
    png(gds, report.out_path(REPORTS / ("layout.png" if top == "lo8_ring" else f"layout_{top}.png")))
    d = _update(top, fresh=True, cell=top, bbox_um=[bb.x0 / 1e3, bb.y0 / 1e3, bb.x1 / 1e3, bb.y1 / 1e3],
                width_um=bb.w / 1e3, height_um=bb.h / 1e3, area_mm2=round(bb.w * bb.h / 1e12, 4),
                devices=len(devs), dummies=len(cv.meta["dummies"]),
                route_m34_um=round(sum(cv.meta["lengths"].values()) / 1e3),
                pair_rule={c: {k: dict(ok=v[0], detail=v[1]) for k, v in r.items()} for c, r in rule.items()},
                pair_rule_ok=(bool(rule) or top == "lo8_cp") and all(v[0] for r in rule.values() for v in r.values()),
                build_s=round(time.time() - t, 1),
                conditions={"corner": "layout", "what": "bounding box of the GDS (generated from the netlists)"})
    print(f"layout: {top} {d['width_um']:.1f} x {d['height_um']:.1f} um = {d['area_mm2']} mm2, "
          f"{len(devs)} devices + {d['dummies']} dummies, built in {d['build_s']} s -> {gds.relative_to(ROOT)}")
    for c, r in rule.items():
        for k, (ok, det) in r.items():
            print(f"  pair rule {c} {k}: {'ok' if ok else 'FAIL'} ({det})")
    return d


def png(gds, out, width=900):
    try:
        import klayout.lay as lay
    except ImportError:
        return
    v = lay.LayoutView()
    v.load_layout(str(gds), True)
    lyp = tech.kit_root() / "libs.tech/klayout/tech/sg13g2.lyp"
    if lyp.is_file():
        v.load_layer_props(str(lyp))
    v.max_hier()
    v.zoom_fit()
    bb = v.active_cellview().cell.dbbox()
    h = max(100, int(width * bb.height() / max(bb.width(), 1)))
    out.parent.mkdir(parents=True, exist_ok=True)
    v.save_image(str(out), width, h)


def _stale(gds):
    """The GDS is older than a netlist or than our layout code."""
    if not gds.is_file():
        return True
    src = list(cdl.netlists()) + list(Path(__file__).parent.glob("*.py")) + \
        list(ROOT.glob("blocks/*/layout/tank_trim.json"))
    return max(p.stat().st_mtime for p in src) > gds.stat().st_mtime


_FRESH = set()


def _need(top, rebuild_stale=True):
    """The built GDS and CDL; (re)built when missing, or when stale unless told not to (the
    faults work on whatever consistent GDS + CDL pair layout-ci left)."""
    gds, cdlp, fj = _paths(top)
    missing = not (gds.is_file() and cdlp.is_file() and fj.is_file())
    if top not in _FRESH and (missing or (rebuild_stale and _stale(gds))):
        print(f"layout: {gds.relative_to(ROOT)} missing or stale: building it")
        build(top)
    return gds, cdlp


def run_drc(top):
    """The kit's full deck (no density). No rule is waived: every marker counts."""
    gds, _ = _need(top)
    r = check.drc(gds, BUILD / f"drc_{top}")
    items = r.pop("items")
    r.update(n_items=len(items))
    _update(top, drc=r)
    print(f"drc: {top}: {r['errors']} error(s) {r['rules'] or ''} ({r['seconds']} s, kit deck, no density)")
    return r["errors"] == 0


def run_lvs(top):
    gds, cdlp = _need(top)
    r = check.lvs(gds, cdlp, BUILD / f"lvs_{top}")
    _update(top, lvs=r)
    print(f"lvs: {top}: {'MATCH' if r['match'] else 'MISMATCH'} ({r['devices']} device pairs, "
          f"{r['nets']} nets, {r['seconds']} s)" + ("" if r["match"] else f" {r['mismatches'][:5]}"))
    return r["match"]


def run_current(top):
    """Our current-density check of the supply nets (vuoct8/layout/current.py)."""
    gds, _ = _need(top)
    sp = _supply_path(top)
    r = current.check(gds, regions=json.loads(sp.read_text()) if sp.is_file() else [], thin=_thin(top))
    _update(top, current_density=r)
    for net, ls in r["nets"].items():
        for m, v in ls.items():
            print(f"current: {top} {net} {m}: I {v['i_mA']} mA needs >= {v['w_min_um']} um "
                  f"({v['jmax_mA_um']} mA/um): {v['n_too_thin']} too thin -> {'ok' if v['ok'] else 'FAIL'}")
    for net, t in (r.get("thin") or {}).items():
        print(f"current: {top} {net} thin wires (<= {t['i_mA']} mA, hung from one stack): "
              f"{t['wires']} router wires, {t['wires_in_parallel']} in parallel with the bus, "
              + ", ".join(f"{m} >= {v['w_min_um']} um: {v['n_too_thin']} too thin" for m, v in t["layers"].items())
              + f" -> {'ok' if t['ok'] else 'FAIL'}")
    for st in r["stacks"]:
        print(f"current: {top} {st['net']} stack on {st['what']}: " + ", ".join(
            f"{v} {c['cuts']}/{c['need']}" for v, c in st["vias"].items()) + " cuts (have/need)")
    return r["ok"]


def _parallel_spot(gds, thin):
    """A point of a VSS router wire (Metal3/Metal4) under a VSS TopMetal2 shape, away from the
    attachment stack, and free of every other net's Metal4..TopMetal1 there."""
    if not thin:
        return None
    import klayout.db as kdb
    nets, _, _ = current.extract(gds)
    tm2 = nets["VSS"]["TopMetal2"]
    ly = kdb.Layout()
    ly.read(str(gds))
    other = kdb.Region()
    for m in ("Metal4", "Metal5", "TopMetal1"):
        other += kdb.Region(ly.top_cell().begin_shapes_rec(ly.layer(*tech.gds_layer(m))))
        other -= nets["VSS"][m] if m in nets["VSS"] else kdb.Region()
    att = kdb.Box(*thin["attach"]).enlarged(20000, 20000)
    for layer, b in thin.get("wires", []):
        wb = kdb.Box(*b)
        if wb.width() < 3000 and wb.height() < 3000:
            continue
        for x, y in ((wb.center().x, wb.center().y), (b[0] + 1000, b[1] + 700), (b[2] - 1000, b[3] - 700)):
            x, y = x // 10 * 10, y // 10 * 10
            pb = kdb.Box(x - 2000, y - 2000, x + 2000, y + 2000)
            if att.contains(kdb.Point(x, y)) or not (tm2 & kdb.Region(pb)).area() == pb.area():
                continue
            if (other & kdb.Region(pb)).is_empty():
                return layer, (x, y)
    return None


def faults(top):
    import klayout.db as kdb
    gds, cdlp = _need(top, rebuild_stale=False)
    geo = json.loads(_paths(top)[2].read_text())
    results, ok = {}, True
    for name, want in (("open", "lvs"), ("short", "lvs"), ("space", "drc")):
        if name not in geo:
            print(f"fault {name}: no place found for it -- NOT PLANTED")
            ok = False
            continue
        g = geo[name]
        ly = kdb.Layout()
        ly.read(str(gds))
        topc = ly.top_cell()
        li = ly.layer(*tech.gds_layer(g["layer"]))
        box = kdb.Box(*g["box"])
        if name == "open":
            # cut a 4 um gap across the crossover wire (all shapes of the layer, the top cell)
            cut = kdb.Box(box.center().x - 2000, box.bottom - 10, box.center().x + 2000, box.top + 10) \
                if box.width() >= box.height() else \
                kdb.Box(box.left - 10, box.center().y - 2000, box.right + 10, box.center().y + 2000)
            reg = kdb.Region(topc.shapes(li)) - kdb.Region(cut)
            topc.shapes(li).clear()
            topc.shapes(li).insert(reg)
        else:
            topc.shapes(li).insert(box)
        fg = BUILD / f"{top}_fault_{name}.gds"
        ly.write(str(fg))
        if want == "lvs":
            r = check.lvs(fg, cdlp, BUILD / f"lvs_{top}_fault_{name}")
            caught = not r["match"]
            det = f"LVS {'mismatch' if caught else 'MATCH'} ({r['n_mismatches']} mismatching items)"
        else:
            table = "metaln" if g["layer"] in ("Metal2", "Metal3", "Metal4", "Metal5") else None
            r = check.drc(fg, BUILD / f"drc_{top}_fault_{name}", tables=[table] if table else None)
            caught = r["errors"] > 0
            det = f"DRC {r['errors']} error(s) {r['rules']}"
        what = {"open": f"crossover 4->1 ({g.get('net')}) opened", "short": f"nets {g.get('nets')} shorted",
                "space": f"{g['layer']} space cut to 0.1 um"}[name]
        print(f"fault {name}: {what}: {det} -> {'CAUGHT' if caught else 'NOT CAUGHT'} by {want.upper()}")
        results[name] = dict(what=what, check=want, caught=caught, detail=det)
        ok &= caught
    # a key device mis-sized: one finger of core 1's cross-coupled pair (the middle gate of the
    # lowest row of lo8_ccpair_c1: the dummies stand at the row's ends) made 40 nm longer by a GatPoly
    # box over it in the top cell (no flattening: a flattened copy of this hierarchy was seen to
    # mismatch on its own). 20 nm a side stays clear of the contacts, so connectivity is
    # unchanged and only the device's L differs. A control copy carrying the same gate box at
    # its own size must still match: then the mismatch is the size.
    ly = kdb.Layout()
    ly.read(str(gds))
    topc = ly.top_cell()
    pair_regions = {}
    for lname in ("GatPoly", "Activ"):
        reg = kdb.Region()
        it = topc.begin_shapes_rec(ly.layer(*tech.gds_layer(lname)))
        while not it.at_end():
            sh = it.shape()
            in_pair = any(ly.cell(ie.inst().cell_index).name == f"{rules.CELL_PREFIX}_c1" for ie in it.path())
            if in_pair and (sh.is_box() or sh.is_polygon()):
                reg.insert(sh.polygon.transformed(it.trans()))
            it.next()
        pair_regions[lname] = reg
    gates = sorted((p.bbox() for p in (pair_regions["GatPoly"] & pair_regions["Activ"]).merged().each()),
                   key=lambda b: (b.bottom, b.left))
    row = [b for b in gates if b.bottom == gates[0].bottom] if gates else []
    gate = row[len(row) // 2] if len(row) > 2 else None
    if gate is None:
        print("fault device: no cross-pair gate found -- NOT PLANTED")
        ok = False
    else:
        gb, grow = gate, 20          # nm a side
        runs = {}
        for tag, box in (("control", gb), ("device", kdb.Box(gb.left - grow, gb.bottom, gb.right + grow, gb.top))):
            lc = kdb.Layout()
            lc.read(str(gds))
            lc.top_cell().shapes(lc.layer(*tech.gds_layer("GatPoly"))).insert(box)
            fg = BUILD / f"{top}_fault_{tag}.gds"
            lc.write(str(fg))
            runs[tag] = check.lvs(fg, cdlp, BUILD / f"lvs_{top}_fault_{tag}")
        caught = runs["control"]["match"] and not runs["device"]["match"]
        what = (f"cross-pair gate at ({gb.center().x / 1e3:.2f}, {gb.center().y / 1e3:.2f}) um, W {gb.height() / 1e3:.2f} um, "
                f"L {gb.width() / 1e3:.2f} -> {(gb.width() + 2 * grow) / 1e3:.2f} um")
        det = (f"LVS {'MATCH' if runs['device']['match'] else 'mismatch'}: {runs['device']['mismatches'][:4]}; "
               f"control (same gate box, own size) {'matches' if runs['control']['match'] else 'MISMATCHES'}")
        print(f"fault device: {what}: {det} -> {'CAUGHT' if caught else 'NOT CAUGHT'} by LVS")
        results["device"] = dict(what=f"a key device mis-sized: {what}", check="lvs", caught=caught, detail=det)
        ok &= caught
    # a supply path made too thin: a neck of 1 um cut into the first tail's TopMetal2 strap
    sp = _supply_path(top)
    regs = json.loads(sp.read_text()) if sp.is_file() else []
    if not regs:
        print("fault thin: no supply strap found -- NOT PLANTED")
        ok = False
    else:
        # the tail whose strap runs longest between its bus and the ground bus
        reg0 = max(regs, key=lambda g: (g["free"][1] - g["free"][0]) if "free" in g else 0)
        x0, y0, x1, y1 = reg0["strap"]
        ly = kdb.Layout()
        ly.read(str(gds))
        topc = ly.top_cell()
        li = ly.layer(*tech.gds_layer("TopMetal2"))
        yc = (reg0["free"][0] + reg0["free"][1]) // 2 if "free" in reg0 else y0 + 20000
        reg = kdb.Region(topc.shapes(li)) - kdb.Region(kdb.Box(x0 - 10, yc - 2000, x1 - 1000, yc + 2000))
        topc.shapes(li).clear()
        topc.shapes(li).insert(reg)
        fg = BUILD / f"{top}_fault_thin.gds"
        ly.write(str(fg))
        r = current.check(fg, regions=regs)
        bad = [f"{n} {m}" for n, ls in r["nets"].items() for m, v in ls.items() if not v["ok"]]
        caught = not r["ok"] and bad == [f"{reg0['net']} TopMetal2"]
        det = f"current check: too thin: {bad or 'none'}"
        print(f"fault thin: 1 um neck in the {reg0['what']} TopMetal2 strap: {det} -> "
              f"{'CAUGHT' if caught else 'NOT CAUGHT'} by the current check")
        results["thin"] = dict(what="supply strap necked to 1 um", check="current", caught=caught, detail=det)
        ok &= caught
    # a thin VSS router wire stacked up onto a TopMetal2 VSS shape at a second point: a thin
    # path in parallel with the ground bus (the thin-wire check must fail, on VSS only)
    thin = _thin(top)
    spot = _parallel_spot(gds, thin.get("VSS"))
    if spot is None:
        print("fault parallel: no VSS router wire under a VSS TopMetal2 shape -- NOT PLANTED")
        ok = False
    else:
        layer, (x, y) = spot
        ly = kdb.Layout()
        ly.read(str(gds))
        topc = ly.top_cell()
        ms = tech.METALS[tech.METALS.index(layer):]
        for m in ms:
            topc.shapes(ly.layer(*tech.gds_layer(m))).insert(kdb.Box(x - 600, y - 600, x + 600, y + 600))
        for a, b in zip(ms, ms[1:]):
            v = tech.metal_rules()["vias"][tech.VIAS[(a, b)]]["size"]
            topc.shapes(ly.layer(*tech.gds_layer(tech.VIAS[(a, b)]))).insert(
                kdb.Box(x - v // 2, y - v // 2, x + v // 2, y + v // 2))
        fg = BUILD / f"{top}_fault_parallel.gds"
        ly.write(str(fg))
        r = current.check(fg, regions=regs, thin=thin)
        t = r.get("thin") or {}
        bad = [n for n, v in t.items() if not v["ok"]]
        caught = bad == ["VSS"] and t["VSS"]["wires_in_parallel"] > 0
        det = (f"thin-wire check: failing {bad or 'none'}, VSS wires in parallel with the bus: "
               f"{t.get('VSS', {}).get('wires_in_parallel')}")
        print(f"fault parallel: a VSS router wire stacked onto TopMetal2 at ({x / 1e3}, {y / 1e3}) um: {det} -> "
              f"{'CAUGHT' if caught else 'NOT CAUGHT'} by the current check")
        results["parallel"] = dict(what="thin VSS wire joined to the ground bus at a second point",
                                   check="current", caught=caught, detail=det)
        ok &= caught
    _update(top, faults=results)
    return ok


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m vuoct8.layout.flow")
    ap.add_argument("cmd", choices=["layout", "drc", "lvs", "ci", "faults", "rule", "current"])
    ap.add_argument("--record-only", action="store_true",
                    help="ci: exit 0 once every check has run and written its verdict")
    ap.add_argument("--top", default="lo8_ring", choices=["lo8_ring", "lo8_core", "lo8_cp"])
    a = ap.parse_args(argv)
    BUILD.mkdir(parents=True, exist_ok=True)
    if a.cmd == "layout":
        d = build(a.top)
        return 0 if d["pair_rule_ok"] else 1
    if a.cmd == "rule":
        return rules.main([str(_need(a.top)[0])])
    if a.cmd == "drc":
        return 0 if run_drc(a.top) else 1
    if a.cmd == "lvs":
        return 0 if run_lvs(a.top) else 1
    if a.cmd == "current":
        return 0 if run_current(a.top) else 1
    if a.cmd == "ci":
        d = build(a.top)
        ok = d["pair_rule_ok"]
        if a.top != "lo8_cp":       # the pump's own currents are uA: the core currents do not apply
            ok &= run_current(a.top)
        ok &= run_lvs(a.top)
        ok &= run_drc(a.top)
        if a.record_only:
            # CI: the verdicts go to reports/layout.json and the spec table judges them
            # (rows drc_errors, lvs_match, layout_pair_rule, layout_current); an open issue's
            # FAIL is printed there without stopping the other blocks' CI
            print(f"layout-ci: checks {'all pass' if ok else 'FAIL (see the spec table)'}")
            return 0
        return 0 if ok else 1
    if a.cmd == "faults":
        return 0 if faults(a.top) else 1


if __name__ == "__main__":
    sys.exit(main())
