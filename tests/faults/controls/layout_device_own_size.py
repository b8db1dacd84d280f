# CONTROL for tests/faults/layout_device_mis_sized.py: not a fault; the same check must pass on it.
# check: lvs lo8_ring
"""The same GatPoly box as the fault, over the same gate of core 1's cross-coupled pair, at the
gate's own size (L unchanged): LVS must still match, so the fault's mismatch is the 5 nm and
not the extra shape in the top cell. The gate is found by the fault script's own code.
Usage: python layout_device_own_size.py <in.gds> <out.gds> <build_dir>"""
import importlib.util
import sys
from pathlib import Path

_spec = importlib.util.spec_from_file_location(
    "layout_device_mis_sized", Path(__file__).resolve().parents[1] / "layout_device_mis_sized.py")
fault = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(fault)

if __name__ == "__main__":
    if len(sys.argv) != 4:
        print(__doc__.splitlines()[-1].strip(), file=sys.stderr)
        sys.exit(2)
    sys.exit(fault.main(*sys.argv[1:], grow=0, what="device own size (control)"))
