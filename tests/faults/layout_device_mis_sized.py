# DELIBERATE TEST BUG: a planted fault, not part of the design. tests/run_faults.py applies it to a copy of the tree (or of the built GDS) and requires the check below to fail.
# damages: a key device mis-sized: one finger of core 1's cross-coupled pair (cell lo8_ccpair_c1, the middle gate of its lowest row) made 5 nm longer (L), by a GatPoly box over the gate extending its left edge by 5 nm: one step of the 5 nm manufacturing grid, twice the 2.5 nm tolerance of our LVS setup
# must fail: LVS must mismatch on the device: the finger's L no longer equals the schematic's (which the CDL gives on the 5 nm grid); the control (the same box at the gate's own size) must match
# check: lvs lo8_ring
# control: controls/layout_device_own_size.py
"""The gate is found in the GDS: GatPoly AND Activ of the shapes under the cell lo8_ccpair_c1
(every instance path through it), the gates of its lowest row sorted left to right, the middle
one (the row's ends are dummies). The box goes into the top cell, so no cell is flattened (a
flattened copy of this hierarchy was seen to mismatch on its own); it covers the gate's height
(W) only and stays clear of the contacts, so connectivity is unchanged and only the L differs.
Usage: python layout_device_mis_sized.py <in.gds> <out.gds> <build_dir>"""
import sys
from pathlib import Path

import klayout.db as kdb

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))      # this tree's layer table
from vuoct8.layout import tech

CELL = "lo8_ccpair_c1"
GROW = 5            # nm the gate's left edge moves out: the 5 nm manufacturing grid


def pair_gate(ly, cell=CELL):
    """The middle gate (kdb.Box, top-cell coordinates) of the lowest gate row of `cell`."""
    top = ly.top_cell()
    regs = {}
    for name in ("GatPoly", "Activ"):
        reg = kdb.Region()
        it = top.begin_shapes_rec(ly.layer(*tech.gds_layer(name)))
        while not it.at_end():
            sh = it.shape()
            if (sh.is_box() or sh.is_polygon()) and any(
                    ly.cell(e.inst().cell_index).name == cell for e in it.path()):
                reg.insert(sh.polygon.transformed(it.trans()))
            it.next()
        regs[name] = reg
    gates = sorted((p.bbox() for p in (regs["GatPoly"] & regs["Activ"]).merged().each()),
                   key=lambda b: (b.bottom, b.left))
    row = [b for b in gates if b.bottom == gates[0].bottom] if gates else []
    return row[len(row) // 2] if len(row) > 2 else None


def main(src, dst, build_dir, grow=GROW, what="device mis-sized"):
    ly = kdb.Layout()
    ly.read(src)
    g = pair_gate(ly)
    if g is None:
        print(f"{what}: no gate row of three or more under {CELL}: no place")
        return 1
    box = kdb.Box(g.left - grow, g.bottom, g.right, g.top)
    ly.top_cell().shapes(ly.layer(*tech.gds_layer("GatPoly"))).insert(box)
    ly.write(dst)
    print(f"{what}: a GatPoly box over {CELL}'s gate at ({g.center().x / 1e3:.3f}, {g.center().y / 1e3:.3f}) um, "
          f"W {g.height() / 1e3:.3f} um: L {g.width() / 1e3:.3f} -> {box.width() / 1e3:.3f} um")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 4:
        print(__doc__.splitlines()[-1].strip(), file=sys.stderr)
        sys.exit(2)
    sys.exit(main(*sys.argv[1:]))
