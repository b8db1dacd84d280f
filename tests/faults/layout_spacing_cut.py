# DELIBERATE TEST BUG: a planted fault, not part of the design. tests/run_faults.py applies it to a copy of the tree (or of the built GDS) and requires the check below to fail.
# damages: a Metal3 space cut to 0.1 um: a floating 4 x 0.3 um Metal3 piece 0.1 um above a free Metal3 router run at least 20 um long (net CORE2/TP in today's build)
# must fail: the kit's DRC deck restricted to its metaln table (Metal2..Metal5 rules) must report errors: 0.1 um is below the Metal3 space rules (M3.b 0.21 um; M3.e 0.24 um beside a wire wider than 0.39 um)
# check: drc lo8_ring metaln
"""The run is the first horizontal Metal3 router wire of at least 20 um in
<build_dir>/<top>_route.json (nets and wires in the record's order) with two free grid rows
above it, as the router saw them. Checked against the GDS: the wire is drawn, and the band
from its top edge to two grid pitches above its centre line plus half a wire and one
wide-metal space (0.6 um) holds no Metal3 of any cell and no placed block (a top-level
instance other than the router's own via arrays, cells via_*: the router keeps out of the
blocks). The piece sits over the run's middle, in the top cell.
Usage: python layout_spacing_cut.py <in.gds> <out.gds> <build_dir>"""
import json
import sys
from pathlib import Path

import klayout.db as kdb

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))      # this tree's layer table
from vuoct8.layout import tech

LAYER, MIN_RUN, SPACE, PIECE = "Metal3", 20000, 100, (4000, 300)     # nm
CLEAR = 600         # nm beyond the second free row: the wide-metal space the router keeps


def main(src, dst, build_dir):
    ly = kdb.Layout()
    ly.read(src)
    top = ly.top_cell()
    rp = Path(build_dir) / f"{top.name}_route.json"
    if not rp.is_file():
        print(f"spacing cut: no router record {rp.name} in {build_dir}: no place")
        return 1
    route = json.loads(rp.read_text())
    p, w = route["pitch_nm"], route["wire_nm"]
    li = ly.layer(*tech.gds_layer(LAYER))
    metal = kdb.Region(top.begin_shapes_rec(li)).merged()
    for net, wires in route["wires"].items():
        for layer, x0, y0, x1, y1 in wires:
            if layer != LAYER or x1 - x0 < MIN_RUN:
                continue
            wire = kdb.Box(x0, y0, x1, y1)
            if (metal & kdb.Region(wire)).area() != wire.area():
                continue            # the record's wire is not drawn in this GDS
            cy = (y0 + y1) // 2
            band = kdb.Box(x0, y1 + 1, x1, cy + 2 * p + w // 2 + CLEAR)
            if not (metal & kdb.Region(band)).is_empty() or any(
                    not i.cell.name.startswith("via_") for i in top.each_overlapping_inst(band)):
                continue
            cx = (x0 + x1) // 2 // 10 * 10
            piece = kdb.Box(cx - PIECE[0] // 2, y1 + SPACE, cx + PIECE[0] // 2, y1 + SPACE + PIECE[1])
            top.shapes(li).insert(piece)
            ly.write(dst)
            print(f"spacing cut: a floating {PIECE[0] / 1e3:g} x {PIECE[1] / 1e3:g} um {LAYER} piece "
                  f"{SPACE / 1e3:g} um above net {net}'s {(x1 - x0) / 1e3:g} um run, at "
                  f"({piece.left / 1e3}, {piece.bottom / 1e3}; {piece.right / 1e3}, {piece.top / 1e3}) um")
            return 0
    print(f"spacing cut: no free {LAYER} router run of {MIN_RUN / 1e3:g} um or more: no place")
    return 1


if __name__ == "__main__":
    if len(sys.argv) != 4:
        print(__doc__.splitlines()[-1].strip(), file=sys.stderr)
        sys.exit(2)
    sys.exit(main(*sys.argv[1:]))
