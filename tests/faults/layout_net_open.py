# DELIBERATE TEST BUG: a planted fault, not part of the design. tests/run_faults.py applies it to a copy of the tree (or of the built GDS) and requires the check below to fail.
# damages: a net opened in the layout (the brief's generic "net opened", apart from the crossover): a 4 um gap cut across the longest router wire of the tuning net VTUNE (the trunk that carries it to the cores' varactors; Metal3, 413 um long in today's build)
# must fail: LVS must mismatch: VTUNE falls into two nets in the layout where the schematic has one
# check: lvs lo8_ring
"""The cut of layout_crossover_open.py (its own code, loaded from the file beside this one) on
the tuning net. Usage: python layout_net_open.py <in.gds> <out.gds> <build_dir>"""
import importlib.util
import sys
from pathlib import Path

_spec = importlib.util.spec_from_file_location(
    "layout_crossover_open", Path(__file__).resolve().parent / "layout_crossover_open.py")
cut = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(cut)

if __name__ == "__main__":
    if len(sys.argv) != 4:
        print(__doc__.splitlines()[-1].strip(), file=sys.stderr)
        sys.exit(2)
    sys.exit(cut.main(*sys.argv[1:], net="VTUNE", what="net open (VTUNE)"))
