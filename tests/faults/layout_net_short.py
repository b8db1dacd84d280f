# DELIBERATE TEST BUG: a planted fault, not part of the design. tests/run_faults.py applies it to a copy of the tree (or of the built GDS) and requires the check below to fail.
# damages: two nets shorted: a 2 x 1.4 um bridge on one router layer joins two neighbouring grid points of two different non-VSS nets (CORE1/BANK1/NB and BIAS/CL on Metal3 in today's build)
# must fail: LVS must mismatch: the two nets are one net in the layout and two in the schematic
# check: lvs lo8_ring
"""The place is found from <build_dir>/<top>_route.json (the router's wires, on its grid): the
first pair, in grid order (layer, column, row), of horizontally neighbouring grid points that
lie on wires of two different nets, neither of them VSS. Checked against the GDS: metal of the
layer at both points, and nothing of that layer between them yet. The bridge is a wire-wide
box from one point to the other in the top cell.
Usage: python layout_net_short.py <in.gds> <out.gds> <build_dir>"""
import json
import sys
from pathlib import Path

import klayout.db as kdb

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))      # this tree's layer table
from vuoct8.layout import tech

LAYERS = ("Metal3", "Metal4")       # the router's layers, in its own order


def owners(route):
    """{(layer index, i, j): net} of every grid point a router wire covers."""
    p, (ox, oy), w = route["pitch_nm"], route["origin_nm"], route["wire_nm"]
    out = {}
    for net, wires in route["wires"].items():
        for layer, x0, y0, x1, y1 in wires:
            li = LAYERS.index(layer)
            # a wire runs between grid points, widened by half the wire width each side
            for i in range((x0 + w // 2 - ox) // p, (x1 - w // 2 - ox) // p + 1):
                for j in range((y0 + w // 2 - oy) // p, (y1 - w // 2 - oy) // p + 1):
                    out[(li, i, j)] = net
    return out


def main(src, dst, build_dir):
    ly = kdb.Layout()
    ly.read(src)
    top = ly.top_cell()
    rp = Path(build_dir) / f"{top.name}_route.json"
    if not rp.is_file():
        print(f"net short: no router record {rp.name} in {build_dir}: no place")
        return 1
    route = json.loads(rp.read_text())
    p, (ox, oy), w = route["pitch_nm"], route["origin_nm"], route["wire_nm"]
    own = owners(route)
    metal = {}
    for (li, i, j), n in sorted(own.items()):
        m = own.get((li, i + 1, j))
        if not m or m == n or "VSS" in (n, m):
            continue
        layer = LAYERS[li]
        if layer not in metal:
            metal[layer] = kdb.Region(top.begin_shapes_rec(ly.layer(*tech.gds_layer(layer)))).merged()
        x, y = ox + i * p, oy + j * p
        a, b = kdb.Box(x - 10, y - 10, x + 10, y + 10), kdb.Box(x + p - 10, y - 10, x + p + 10, y + 10)
        gap = kdb.Box(x + w // 2 + 10, y - 10, x + p - w // 2 - 10, y + 10)
        reg = metal[layer]
        if reg.interacting(kdb.Region(a)).is_empty() or reg.interacting(kdb.Region(b)).is_empty() \
                or not (reg & kdb.Region(gap)).is_empty():
            continue
        bridge = kdb.Box(x, y - w // 2, x + p, y + w // 2)
        top.shapes(ly.layer(*tech.gds_layer(layer))).insert(bridge)
        ly.write(dst)
        print(f"net short: nets {n} and {m} bridged on {layer} from ({x / 1e3}, {y / 1e3}) to "
              f"({(x + p) / 1e3}, {y / 1e3}) um")
        return 0
    print(f"net short: no two neighbouring grid points of different non-VSS nets in {top.name}_route.json: no place")
    return 1


if __name__ == "__main__":
    if len(sys.argv) != 4:
        print(__doc__.splitlines()[-1].strip(), file=sys.stderr)
        sys.exit(2)
    sys.exit(main(*sys.argv[1:]))
