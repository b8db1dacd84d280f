"""The cross-coupled pair alone (for our rule's tests and for quick looks): the same block the
oscillator uses (assemble.cc_block), built from core 1's M1/M2 as the netlist gives them.

`python -m vuoct8.layout.build <out.gds>` writes that block as a GDS (cell lo8_ccpair_t).
tests/run_faults.py runs it in a patched copy of the tree (the pair patches in tests/faults/)
and judges the result with vuoct8.layout.rules."""
import sys
from pathlib import Path

from . import assemble, canvas, cdl


def pair():
    _, devs = cdl.flatten("lo8_core")
    d = {x[1]: x for x in devs}
    return assemble.cc_block("t", 0, d["M1"], d["M2"])


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python -m vuoct8.layout.build <out.gds>", file=sys.stderr)
        return 2
    out = Path(argv[0])
    out.parent.mkdir(parents=True, exist_ok=True)
    b = pair()
    canvas.write_gds(b.cv, out)
    print(f"pair: cell {b.cv.name}, {b.box.w / 1e3:.2f} x {b.box.h / 1e3:.2f} um -> {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
