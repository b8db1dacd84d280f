"""Locate the IHP SG13G2 kit and the tools, and write a run folder's .spiceinit.

The environment sets PDK=sky130A, so the kit's own .spiceinit (which uses
$PDK_ROOT/$PDK) would load the wrong kit: we always resolve
$PDK_ROOT/ihp-sg13g2 explicitly and write absolute paths.
"""
import os
import shutil
import sys
from pathlib import Path

KIT = "ihp-sg13g2"
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


class SetupError(RuntimeError):
    """A missing kit or tool; str() is the one line shown to the user."""


def kit_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SetupError("PDK_ROOT is not set: export PDK_ROOT=<folder holding ihp-sg13g2> "
                         "(the IHP-Open-PDK install)")
    kit = Path(root) / KIT
    if not (kit / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib").is_file():
        raise SetupError(f"the IHP SG13G2 kit is missing under $PDK_ROOT ({kit}): install "
                         "IHP-Open-PDK so that $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice exists")
    return kit


def models_dir() -> Path:
    return kit_root() / "libs.tech" / "ngspice" / "models"


def stdcell_spice_dir() -> Path:
    return kit_root() / "libs.ref" / "sg13g2_stdcell" / "spice"


def require_tool(name: str) -> str:
    path = shutil.which(name)
    if not path:
        raise SetupError(f"the tool '{name}' is not on PATH: install it (Debian package or "
                         f"the IIC-OSIC tool set) and make it reachable as '{name}'")
    return path


def write_spiceinit(run_dir: Path) -> Path:
    kit = kit_root()
    osdi_dir = kit / "libs.tech" / "ngspice" / "osdi"
    lines = [
        "* written by vuoct8.pdk: absolute kit paths, independent of $PDK",
        f"setcs sourcepath = ( $sourcepath {models_dir()} {stdcell_spice_dir()} )",
    ]
    lines += [f"osdi '{osdi_dir / f}'" for f in OSDI]
    p = Path(run_dir) / ".spiceinit"
    p.write_text("\n".join(lines) + "\n")
    return p


def main() -> int:
    """`python -m vuoct8.pdk`: the set-up check used by `make check`."""
    try:
        kit = kit_root()
        for t in ("ngspice",):
            require_tool(t)
    except SetupError as e:
        print(f"SETUP: {e}", file=sys.stderr)
        return 2
    print(f"kit: {kit}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
