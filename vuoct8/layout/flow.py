"""`python -m vuoct8.layout.flow <command>`: the layout flow behind `make layout/drc/lvs`.

  layout   build the GDS and the LVS netlist of lo8_ring (build/layout/), the pair rule,
           reports/layout.json (bounding box, area, devices) and reports/layout.png
  drc      the kit's full DRC deck (no density) on build/layout/lo8_ring.gds -> exit 1 on errors
  lvs      the kit's LVS against the generated CDL -> exit 1 unless the netlists match
  ci       layout + drc + lvs (the CI form; the same run: the design is one block)
  current  our current-density check of VDD/VSS (vuoct8/layout/current.py)
  rule     our pair rule (common centroid, dummies, guard ring) on the built GDS
`--top lo8_core` works on one unit core instead, `--top lo8_cp` on the charge pump.

Beside the GDS and the CDL a build writes plain records of what it drew, read by tools and by
the planted faults (tests/faults/, applied by tests/run_faults.py), never by the product:
<top>_route.json (the router's wires), _nets.json, _supply.json, _thin.json, _stubs.json.

The report's stamps (vuoct8/report.py): the top-level `provenance` is the build's (the build
keys: cell, bbox_um, width_um, height_um, area_mm2, devices, dummies, route_m34_um, pair_rule,
pair_rule_ok) and only a build writes it; a build starts the report afresh. Each check writes
its own section (drc, lvs, current_density) with its own `provenance`, and leaves every
other key and stamp as it was. Flags are written as 1/0.
"""
import argparse
import json
import sys
import time
from pathlib import Path

from .. import report
from . import assemble, canvas, cdl, check, current, router, rules, tech

ROOT = Path(__file__).resolve().parents[2]
BUILD = ROOT / "build" / "layout"
REPORTS = ROOT / "reports"


def _paths(top):
    return BUILD / f"{top}.gds", BUILD / f"{top}.cdl", BUILD / f"{top}_route.json"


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


def _route_record(r):
    """The router's own record, in nm: every wire it drew (layer, x0, y0, x1, y1), per net, and
    apart from them the dummy wires (stubs: open ends, vuoct8/layout/trim.py), with the grid
    they lie on (grid point (i, j) at origin + pitch * (i, j), ni x nj points)."""
    def boxes(d):
        return {n: [[layer, b.x0, b.y0, b.x1, b.y1] for layer, b in ws] for n, ws in d.items() if ws}
    return dict(pitch_nm=router.P, wire_nm=router.W, origin_nm=[r.i0 * router.P, r.j0 * router.P],
                size=[int(r.ni), int(r.nj)], wires=boxes(r.wires), stubs=boxes(r.stubs))


def _json_by_line(d):
    """JSON text of a dict with one line per entry of its dict values (a net's wires on one line,
    readable and diffable)."""
    out = []
    for k, v in d.items():
        if isinstance(v, dict):
            inner = ",\n".join(f"  {json.dumps(n)}: {json.dumps(x)}" for n, x in v.items())
            out.append(f" {json.dumps(k)}: {{\n{inner}\n }}" if v else f" {json.dumps(k)}: {{}}")
        else:
            out.append(f" {json.dumps(k)}: {json.dumps(v)}")
    return "{\n" + ",\n".join(out) + "\n}\n"


def build(top):
    t = time.time()
    gds, cdlp, route = _paths(top)
    if top == "lo8_ring":
        cv, pins, devs = assemble.ring()
    elif top == "lo8_cp":
        cv, pins, devs = assemble.cp()
    else:
        cv, pins, devs = assemble.core()
    canvas.write_gds(cv, gds)
    cdlp.write_text(cdl.cdl(None, top, devices=devs + cv.meta["dummies"], pins=pins))
    route.write_text(_json_by_line(_route_record(cv.meta["router"])))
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


def _need(top):
    """The built GDS and CDL; (re)built when missing or stale."""
    gds, cdlp, route = _paths(top)
    missing = not (gds.is_file() and cdlp.is_file() and route.is_file())
    if top not in _FRESH and (missing or _stale(gds)):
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
    # the build writes both records (empty where a top has none): one missing would drop the
    # via stacks or the thin wires from the check without a word
    for rec in (sp, _thin_path(top)):
        if not rec.is_file():
            raise FileNotFoundError(f"current density: {top}: the build's record {rec.name} is missing")
    r = current.check(gds, regions=json.loads(sp.read_text()), thin=_thin(top))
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


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m vuoct8.layout.flow")
    ap.add_argument("cmd", choices=["layout", "drc", "lvs", "ci", "rule", "current"])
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


if __name__ == "__main__":
    sys.exit(main())
