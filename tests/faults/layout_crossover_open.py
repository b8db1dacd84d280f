# DELIBERATE TEST BUG: a planted fault, not part of the design. tests/run_faults.py applies it to a copy of the tree (or of the built GDS) and requires the check below to fail.
# damages: the 180-degree crossover 4->1 opened: a 4 um gap cut across the longest router wire of net C4P (core 4's CP to core 1's IP; Metal3, 409 um long in today's build)
# must fail: LVS must mismatch: C4P falls into two nets in the layout where the schematic has one
# check: lvs lo8_ring
"""The wire is the longest of net C4P in <build_dir>/<top>_route.json (the router's record);
the cut takes 4 um out of it, across its whole width, in the GDS's top cell (where the router
draws), and is checked against the GDS: after it no shape of that layer, in any cell, is left
in the gap. Usage: python layout_crossover_open.py <in.gds> <out.gds> <build_dir>"""
import json
import sys
from pathlib import Path

import klayout.db as kdb

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))      # this tree's layer table
from vuoct8.layout import tech

NET, GAP = "C4P", 4000      # nm


def main(src, dst, build_dir, net=NET, what="crossover open"):
    """Cut GAP across the longest router wire of `net` (layout_net_open.py calls it on another
    net)."""
    ly = kdb.Layout()
    ly.read(src)
    top = ly.top_cell()
    rp = Path(build_dir) / f"{top.name}_route.json"
    if not rp.is_file():
        print(f"{what}: no router record {rp.name} in {build_dir}: no place")
        return 1
    route = json.loads(rp.read_text())
    wires = route["wires"].get(net, [])
    if not wires:
        print(f"{what}: net {net} has no router wire in {top.name}_route.json: no place")
        return 1
    layer, x0, y0, x1, y1 = max(wires, key=lambda w: max(w[3] - w[1], w[4] - w[2]))
    box = kdb.Box(x0, y0, x1, y1)
    cx, cy = box.center().x, box.center().y
    # across the wire: 4 um along its length, 10 nm past each side
    cut = kdb.Box(cx - GAP // 2, y0 - 10, cx + GAP // 2, y1 + 10) if box.width() >= box.height() else \
        kdb.Box(x0 - 10, cy - GAP // 2, x1 + 10, cy + GAP // 2)
    li = ly.layer(*tech.gds_layer(layer))
    shapes = top.shapes(li)
    hit = [s for s in shapes.each_overlapping(cut) if s.is_box() or s.is_polygon() or s.is_path()]
    if not hit:
        print(f"{what}: no {layer} shape of the top cell under {net}'s longest wire: no place")
        return 1
    before = kdb.Region(top.begin_shapes_rec(li)).merged()
    keep = kdb.Region()
    for s in hit:
        keep.insert(s.polygon)
        shapes.erase(s)
    shapes.insert(keep - kdb.Region(cut))
    after = kdb.Region(top.begin_shapes_rec(li)).merged()
    if not (after & kdb.Region(cut)).is_empty():
        print(f"{what}: {layer} left in the gap at ({cx / 1e3}, {cy / 1e3}) um (another cell): not opened")
        return 1
    if before.area() - after.area() != (before & kdb.Region(cut)).area():
        print(f"{what}: {layer} changed outside the gap: refused")
        return 1
    ly.write(dst)
    print(f"{what}: {GAP / 1e3:g} um cut across {net}'s longest wire ({layer}, "
          f"{max(box.width(), box.height()) / 1e3:g} um long) at ({cx / 1e3}, {cy / 1e3}) um")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 4:
        print(__doc__.splitlines()[-1].strip(), file=sys.stderr)
        sys.exit(2)
    sys.exit(main(*sys.argv[1:]))
