# DELIBERATE TEST BUG: a planted fault, not part of the design. tests/run_faults.py applies it to a copy of the tree (or of the built GDS) and requires the check below to fail.
# damages: a thin VSS router wire (1.4 um, Metal3 or Metal4) stacked up onto a VSS TopMetal2 shape at a second point, away from its one attachment stack: 1.2 um pads from the wire's layer up to TopMetal2 and one via cut per level
# must fail: our thin-wire check (vuoct8.layout.current.check_thin) on VSS only: with the attachment stack's cuts removed the wire is still joined to the ground bus (wires_in_parallel > 0), a thin path in parallel with the bus
# check: thin lo8_ring VSS
"""Where: the VSS thin wires and their attachment stack are in <build_dir>/<top>_thin.json; the
spot is the first point (a wire's centre, or 1 um in from either end) of a VSS wire at least
3 um long, more than 20 um from the attachment stack, with VSS TopMetal2 over the whole 4 um
square around it and no other net's Metal4, Metal5 or TopMetal1 in that square (so the new
stack touches VSS only). VSS is extracted from the GDS by our current check's own extraction
(vuoct8.layout.current.extract), the stack goes into the top cell.
Usage: python layout_thin_parallel.py <in.gds> <out.gds> <build_dir>"""
import json
import sys
from pathlib import Path

import klayout.db as kdb

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))      # this tree's tables and extraction
from vuoct8.layout import current, tech

NET, PAD, AWAY = "VSS", 600, 20000      # nm: half the pad, distance from the attachment stack


def spot(gds, ly, thin):
    """(layer, x, y) of a VSS router wire under VSS TopMetal2, or None."""
    nets, _, _ = current.extract(gds)
    if NET not in nets or "TopMetal2" not in nets[NET]:
        return None
    tm2 = nets[NET]["TopMetal2"]
    other = kdb.Region()
    for m in ("Metal4", "Metal5", "TopMetal1"):
        other += kdb.Region(ly.top_cell().begin_shapes_rec(ly.layer(*tech.gds_layer(m))))
        other -= nets[NET].get(m, kdb.Region())
    att = kdb.Box(*thin["attach"]).enlarged(AWAY, AWAY)
    for layer, b in thin.get("wires", []):
        wb = kdb.Box(*b)
        if wb.width() < 3000 and wb.height() < 3000:
            continue
        for x, y in ((wb.center().x, wb.center().y), (b[0] + 1000, b[1] + 700), (b[2] - 1000, b[3] - 700)):
            x, y = x // 10 * 10, y // 10 * 10
            sq = kdb.Box(x - 2000, y - 2000, x + 2000, y + 2000)
            if att.contains(kdb.Point(x, y)) or (tm2 & kdb.Region(sq)).area() != sq.area():
                continue
            if (other & kdb.Region(sq)).is_empty():
                return layer, x, y
    return None


def main(src, dst, build_dir):
    ly = kdb.Layout()
    ly.read(src)
    tp = Path(build_dir) / f"{ly.top_cell().name}_thin.json"
    thin = (json.loads(tp.read_text()) if tp.is_file() else {}).get(NET)
    found = spot(src, ly, thin) if thin else None
    if found is None:
        print(f"thin parallel: no {NET} router wire under a {NET} TopMetal2 shape away from its attachment: no place")
        return 1
    layer, x, y = found
    top = ly.top_cell()
    ms = tech.METALS[tech.METALS.index(layer):]
    for m in ms:
        top.shapes(ly.layer(*tech.gds_layer(m))).insert(kdb.Box(x - PAD, y - PAD, x + PAD, y + PAD))
    for lo, hi in zip(ms, ms[1:]):
        v = tech.metal_rules()["vias"][tech.VIAS[(lo, hi)]]["size"]
        top.shapes(ly.layer(*tech.gds_layer(tech.VIAS[(lo, hi)]))).insert(
            kdb.Box(x - v // 2, y - v // 2, x + v // 2, y + v // 2))
    ly.write(dst)
    print(f"thin parallel: a {NET} router wire ({layer}) stacked up onto {NET} TopMetal2 at "
          f"({x / 1e3}, {y / 1e3}) um ({' -> '.join(ms)})")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 4:
        print(__doc__.splitlines()[-1].strip(), file=sys.stderr)
        sys.exit(2)
    sys.exit(main(*sys.argv[1:]))
