# DELIBERATE TEST BUG: a planted fault, not part of the design. tests/run_faults.py applies it to a copy of the tree (or of the built GDS) and requires the check below to fail.
# damages: a supply strap necked: the VSS TopMetal2 ground bus that joins the four tails' straps (10 um wide) cut down to 1 um over 4 um of its length, between core 1's and core 2's tail straps (x 17.5..21.5 um in today's build)
# must fail: our current check (vuoct8.layout.current) on VSS TopMetal2 only: 1 um is narrower than the whole supply current over J_max (1.61 um for 25.75 mA at 16 mA/um)
# check: current lo8_ring VSS TopMetal2
"""Where: the tails' straps are in <build_dir>/<top>_supply.json (net, strap box); the ground bus
is the TopMetal2 that joins them (assemble.py draws it across all straps). Between the two
leftmost straps of the first strap's net, going right from the left one, the first 6 um long
window where the TopMetal2 of every cell, inside the straps' height, is one plain rectangle as
wide as a strap (the bus alone: assemble.py draws it a strap wide; no tail pad, no attachment
stack) with no TopVia2 under it takes the cut: 4 um long, the bus's whole width but its top
1 um, in the top cell (where the bus is drawn). Checked against the GDS: no TopMetal2 of any
cell is left in the cut. Prints the net it necked.
Usage: python layout_supply_neck.py <in.gds> <out.gds> <build_dir>"""
import json
import sys
from pathlib import Path

import klayout.db as kdb

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))      # this tree's layer table
from vuoct8.layout import tech

NECK, CUT, WINDOW, STEP = 1000, 4000, 6000, 500       # nm


def main(src, dst, build_dir):
    ly = kdb.Layout()
    ly.read(src)
    top = ly.top_cell()
    sp = Path(build_dir) / f"{top.name}_supply.json"
    regs = json.loads(sp.read_text()) if sp.is_file() else []
    if not regs:
        print(f"supply neck: no supply strap in {sp.name}: no place")
        return 1
    net = regs[0]["net"]
    straps = sorted((g for g in regs if g["net"] == net), key=lambda g: g["strap"][0])
    if len(straps) < 2:
        print(f"supply neck: fewer than two {net} straps in {sp.name}: no ground bus between straps")
        return 1
    a, b = straps[0]["strap"], straps[1]["strap"]
    ylo, yhi = min(a[1], b[1]), max(a[3], b[3])
    li = ly.layer(*tech.gds_layer("TopMetal2"))
    tm2 = kdb.Region(top.begin_shapes_rec(li)).merged()
    tv2 = kdb.Region(top.begin_shapes_rec(ly.layer(*tech.gds_layer("TopVia2"))))
    x = a[2] + WINDOW // 2
    while x + WINDOW // 2 <= b[0]:
        win = kdb.Box(x - WINDOW // 2, ylo, x + WINDOW // 2, yhi)
        sec = (tm2 & kdb.Region(win)).merged()
        if sec.count() == 1 and sec.is_box():
            bus = sec.bbox()
            if bus.left == win.left and bus.right == win.right and bus.height() == a[2] - a[0] \
                    and (tv2 & kdb.Region(win)).is_empty():
                break
        x += STEP
    else:
        print(f"supply neck: no plain stretch of the {net} TopMetal2 bus between the straps of "
              f"{straps[0]['what']} and {straps[1]['what']}: no place")
        return 1
    cut = kdb.Box(x - CUT // 2, bus.bottom - 10, x + CUT // 2, bus.top - NECK)
    shapes = top.shapes(li)
    hit = [s for s in shapes.each_overlapping(cut) if s.is_box() or s.is_polygon() or s.is_path()]
    keep = kdb.Region()
    for s in hit:
        keep.insert(s.polygon)
        shapes.erase(s)
    shapes.insert(keep - kdb.Region(cut))
    if not (kdb.Region(top.begin_shapes_rec(li)) & kdb.Region(cut)).is_empty():
        print(f"supply neck: TopMetal2 of another cell left in the cut at x {x / 1e3} um: not necked")
        return 1
    ly.write(dst)
    print(f"supply neck: net {net} TopMetal2, the ground bus ({bus.height() / 1e3:g} um wide) between the "
          f"straps of {straps[0]['what']} and {straps[1]['what']} cut to {NECK / 1e3:g} um over "
          f"x {cut.left / 1e3} to {cut.right / 1e3} um, y {bus.bottom / 1e3} to {cut.top / 1e3} um")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 4:
        print(__doc__.splitlines()[-1].strip(), file=sys.stderr)
        sys.exit(2)
    sys.exit(main(*sys.argv[1:]))
