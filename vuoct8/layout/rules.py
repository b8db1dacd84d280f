"""Our own layout rule (KLayout Python) for each core's cross-coupled pair.

For every cell named lo8_ccpair* in a GDS:
  1. common centroid: the gate-area centroids of the two pair devices coincide within one
     placement-grid step (tech.GRID) in x and in y;
  2. dummies: in every row holding pair gates, the first and the last gate of the row belong
     to a dummy (a gate that is on neither pair device's gate net);
  3. guard ring: a closed p+ substrate ring (Activ AND pSD, one polygon with a hole) encloses
     every pair gate.
The two pair devices are told apart by connectivity (gate poly -> Cont -> Metal1 -> Via1 ->
Metal2 -> Via2 -> Metal3, named by the pin labels): the two gate nets with the largest gate area
other than VSS.
"""
import sys
from pathlib import Path

import klayout.db as kdb

from . import tech

CELL_PREFIX = "lo8_ccpair"


def _layer(ly, name, purpose="drawing"):
    return ly.layer(*tech.gds_layer(name, purpose))


def check_cell(ly, cell):
    """Returns {'centroid': (ok, detail), 'dummies': (ok, detail), 'ring': (ok, detail)}."""
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(ly, cell, []))
    L = {n: l2n.make_layer(_layer(ly, n), n) for n in
         ("GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3")}
    act = kdb.Region(cell.begin_shapes_rec(_layer(ly, "Activ")))
    psd = kdb.Region(cell.begin_shapes_rec(_layer(ly, "pSD")))
    poly = kdb.Region(cell.begin_shapes_rec(_layer(ly, "GatPoly")))
    labels = {}
    for m in ("Metal1", "Metal2", "Metal3"):
        labels[m] = l2n.make_text_layer(_layer(ly, m, "label"), m + "_lbl")
    chain = ["GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3"]
    for n in chain:
        l2n.connect(L[n])
    for a, b in zip(chain, chain[1:]):
        l2n.connect(L[a], L[b])
    for m in ("Metal1", "Metal2", "Metal3"):
        l2n.connect(L[m], labels[m])
    l2n.extract_netlist()
    gates = (poly & (act - psd)).merged()
    tap = (act & psd).merged()
    tie_ids = set()
    for tp in tap.each():          # the nets on the substrate taps (the ring, VSS)
        e = next(iter(tp.each_edge()))
        pt = kdb.DPoint((e.p1.x + e.p2.x) / 2 * ly.dbu, (e.p1.y + e.p2.y) / 2 * ly.dbu)
        n = l2n.probe_net(L["Metal1"], pt)
        if n:
            tie_ids.add(n.cluster_id)
    info = []
    for g in gates.each():
        c = g.bbox().center()
        net = l2n.probe_net(L["GatPoly"], kdb.DPoint(c.x * ly.dbu, c.y * ly.dbu))
        name = net.expanded_name() if net else "?"
        if net and net.cluster_id in tie_ids:
            name = "VSS"
        info.append((name, g.area(), g.bbox()))
    area = {}
    for n, a, _ in info:
        area[n] = area.get(n, 0) + a
    cand = sorted((n for n in area if n.upper() != "VSS"), key=lambda n: -area[n])[:2]
    out = {}
    if len(cand) < 2:
        return {"centroid": (False, f"fewer than two pair gate nets found: {sorted(area)}"),
                "dummies": (False, "no pair"), "ring": (False, "no pair")}
    cen = {}
    for n in cand:
        sx = sum(a * (b.left + b.right) / 2 for m, a, b in info if m == n)
        sy = sum(a * (b.bottom + b.top) / 2 for m, a, b in info if m == n)
        cen[n] = (sx / area[n], sy / area[n])
    dx = abs(cen[cand[0]][0] - cen[cand[1]][0])
    dy = abs(cen[cand[0]][1] - cen[cand[1]][1])
    out["centroid"] = (dx <= tech.GRID and dy <= tech.GRID,
                       f"{cand[0]} vs {cand[1]}: dx={dx * ly.dbu:.3f} um dy={dy * ly.dbu:.3f} um "
                       f"(limit {tech.GRID * ly.dbu:.3f} um)")
    # rows: gates grouped by their vertical extent
    rows = {}
    for n, a, b in info:
        rows.setdefault((b.bottom, b.top), []).append((b.left, n))
    bad = []
    nrows = 0
    for key, gs in rows.items():
        gs.sort()
        if not any(n in cand for _, n in gs):
            continue
        nrows += 1
        for end, (x, n) in (("left", gs[0]), ("right", gs[-1])):
            if n in cand:
                bad.append(f"row y={key[0] * ly.dbu:.2f}: {end} end gate at x={x * ly.dbu:.2f} is {n}, not a dummy")
    out["dummies"] = (not bad and nrows > 0, "; ".join(bad) or f"{nrows} row(s), dummies at both ends")
    # guard ring
    pair_box = kdb.Box()
    for n, a, b in info:
        if n in cand:
            pair_box += b
    ok = False
    for p in tap.each():
        for h in range(p.holes()):
            hole = kdb.Polygon(list(p.each_point_hole(h)))
            if kdb.Region(hole).covering(kdb.Region(pair_box)).count() or \
               (kdb.Region(pair_box) - kdb.Region(hole)).is_empty():
                ok = True
    out["ring"] = (ok, "closed p+ ring around the pair" if ok else "no closed p+ ring encloses the pair gates")
    return out


def check(gds):
    """{cell name: result of check_cell} for every pair cell in the GDS."""
    ly = kdb.Layout()
    ly.read(str(gds))
    res = {}
    for c in ly.each_cell():
        if c.name.startswith(CELL_PREFIX):
            res[c.name] = check_cell(ly, c)
    return res


def main(argv=None):
    argv = argv or sys.argv[1:]
    res = check(argv[0])
    if not res:
        print(f"pair rule: no {CELL_PREFIX}* cell in {argv[0]}")
        return 1
    fail = False
    for cell, r in res.items():
        for k, (ok, det) in r.items():
            print(f"pair rule {cell} {k:9s} {'ok  ' if ok else 'FAIL'} {det}")
            fail |= not ok
    return 1 if fail else 0


if __name__ == "__main__":
    sys.exit(main())
