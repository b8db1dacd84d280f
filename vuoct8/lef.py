"""`python -m vuoct8.lef`: the LEF abstract of the oscillator (issue 7), written by Magic.

build/layout/lo8_ring.gds (make layout) -> Magic (kit magicrc): the pin labels (Metal4 /
TopMetal2 text, docs/pins.md) made ports in the schematic's order with their direction and use,
`lef write -hide` (pins, one obstruction per layer over the rest of the cell) ->
blocks/lo8_ring/layout/lo8_ring.lef (committed: a small view). The test
tests/test_lef.py reads it into OpenROAD after the kit's sg13g2_tech.lef.
"""
import argparse
import os
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

import json

from . import REPO, report
from .layout.ports import PORTS

TOP = "lo8_ring"
GDS = REPO / "build/layout" / f"{TOP}.gds"
LEF = REPO / "blocks/lo8_ring/layout" / f"{TOP}.lef"
# docs/pins.md: each pin's class and use; the order is the declared port order of the ring
# (vuoct8/layout/ports.py, the one table the LVS pin-order check also reads)
_KIND = {"VDD": ("inout", "power"), "VSS": ("inout", "ground"), "IREF": ("input", "signal"),
         "VTUNE": ("input", "signal"), "B0": ("input", "signal"), "B1": ("input", "signal"),
         **{f"OUT{k}": ("output", "signal") for k in range(8)}}
# (pin, class, use); a KeyError here means a declared port has no class/use yet
PINS = [(p, *_KIND[p]) for p in PORTS[TOP]]

TCL = """gds readonly true
gds read {gds}
load {top}
select top cell
{ports}
lef write {out} -hide
quit -noprompt
"""


def tcl_ports():
    lines = []
    for i, (p, cls, use) in enumerate(PINS, 1):
        lines += [f"findlabel {p}", f"port make {i}", f"port {p} class {cls}", f"port {p} use {use}"]
    return "\n".join(lines)


def write_lef(gds=GDS, out=LEF):
    from .pdk import kit_root
    rc = kit_root() / "libs.tech/magic/ihp-sg13g2.magicrc"
    with tempfile.TemporaryDirectory(prefix="vuoct8_lef_") as td:
        td = Path(td)
        shutil.copy(gds, td / f"{TOP}.gds")
        (td / "lef.tcl").write_text(TCL.format(gds=f"{TOP}.gds", top=TOP, out=f"{TOP}.lef", ports=tcl_ports()))
        p = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), "lef.tcl"], cwd=td,
                           capture_output=True, text=True, stdin=subprocess.DEVNULL,
                           env=dict(os.environ, PDK="ihp-sg13g2"))
        lef = td / f"{TOP}.lef"
        if not lef.is_file():
            raise RuntimeError(f"lef: Magic wrote no LEF (exit {p.returncode}):\n{p.stdout[-2000:]}")
        text = lef.read_text()
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return text


OR_TCL = """read_lef {tech}
read_lef {lef}
set m [[ord::get_db] findMaster {top}]
if {{$m == "NULL"}} {{ puts "NOMACRO"; exit 1 }}
puts "MASTER [$m getName] [$m getWidth] [$m getHeight] [$m getType]"
foreach t [$m getMTerms] {{
  puts -nonewline "PIN [$t getName] [$t getSigType] [$t getIoType]"
  foreach p [$t getMPins] {{ foreach b [$p getGeometry] {{ puts -nonewline " [[$b getTechLayer] getName]" }} }}
  puts ""
}}
foreach o [$m getObstructions] {{ puts "OBS [[$o getTechLayer] getName]" }}
"""


def tech_lef():
    from .pdk import kit_root
    return kit_root() / "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"


def openroad_read(lef, top=TOP):
    """Read the kit's tech LEF, then `lef`, into OpenROAD; return what its database holds:
    dict(name, w_um, h_um, type, pins=[(name, sigtype, iotype, [layers])], obs={layer: n})."""
    with tempfile.TemporaryDirectory(prefix="vuoct8_or_") as td:
        tcl = Path(td) / "read.tcl"
        tcl.write_text(OR_TCL.format(tech=tech_lef(), lef=Path(lef).resolve(), top=top))
        p = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(tcl)], capture_output=True,
                           text=True, stdin=subprocess.DEVNULL)
    out = dict(log=p.stdout + p.stderr, pins=[], obs={}, name=None)
    for ln in p.stdout.splitlines():
        t = ln.split()
        if not t:
            continue
        if t[0] == "MASTER":
            # database units: the tech LEF's 1000 per micron
            out.update(name=t[1], w_um=int(t[2]) / 1000, h_um=int(t[3]) / 1000, type=t[4])
        elif t[0] == "PIN":
            out["pins"].append((t[1], t[2], t[3], t[4:]))
        elif t[0] == "OBS":
            out["obs"][t[1]] = out["obs"].get(t[1], 0) + 1
    return out


ROUTING = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")


def check(info, width_um, height_um, tol_um=0.01):
    """Problems of the LEF as OpenROAD read it, against the layout's size and docs/pins.md."""
    bad = []
    if info.get("name") != TOP:
        return [f"macro {TOP} not in the OpenROAD database"]
    if info["type"] != "BLOCK":
        bad.append(f"class {info['type']}, not BLOCK")
    if abs(info["w_um"] - width_um) > tol_um or abs(info["h_um"] - height_um) > tol_um:
        bad.append(f"size {info['w_um']} x {info['h_um']} um, layout {width_um} x {height_um} um")
    names = [p[0] for p in info["pins"]]
    if sorted(names) != sorted(p for p, _, _ in PINS):
        bad.append(f"pins {names}, want {[p for p, _, _ in PINS]}")
    want = {p: (cls, use) for p, cls, use in PINS}
    for name, sig, io, layers in info["pins"]:
        if name not in want:
            continue
        cls, use = want[name]
        if sig != use.upper() or io != cls.upper():
            bad.append(f"pin {name}: {sig}/{io}, want {use.upper()}/{cls.upper()}")
        if not layers or not all(lay in ROUTING for lay in layers):
            bad.append(f"pin {name}: shapes on {layers}")
    missing = [lay for lay in ROUTING if lay not in info["obs"]]
    if missing:
        bad.append(f"no obstruction on {missing}")
    return bad


def read_back(lef_path=None, layout=REPO / "reports/layout.json"):
    """The committed LEF read into OpenROAD after the kit's technology LEF and held against the
    layout report's size and docs/pins.md -> reports/lef.json (row lef_read_back)."""
    lef_path = Path(lef_path or LEF)
    lay = json.loads(report.read_path(Path(layout)).read_text())
    info = openroad_read(lef_path)
    bad = check(info, lay["width_um"], lay["height_um"])
    rep = dict(read_back_ok=1 if not bad else 0, problems=bad, macro=info.get("name"),
               size_um=[info.get("w_um"), info.get("h_um")], pins=len(info.get("pins", [])),
               obstructions=sorted(info.get("obs", {})), lef=str(lef_path.relative_to(REPO)),
               conditions=dict(corner="layout", what="OpenROAD read_lef after sg13g2_tech.lef"))
    report.write("lef", rep, inputs=[layout])
    return rep


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m vuoct8.lef")
    ap.add_argument("cmd", nargs="?", default="write", choices=("write", "check"),
                    help="write: the LEF from the built GDS (Magic); check: read the committed "
                         "LEF back into OpenROAD -> reports/lef.json")
    a = ap.parse_args(argv)
    if a.cmd == "check":
        rep = read_back()
        print(f"lef: read back {'ok' if rep['read_back_ok'] else 'with problems: ' + '; '.join(rep['problems'])}")
        return 0
    if not GDS.is_file():
        print(f"lef: {GDS.relative_to(REPO)} missing: run `make layout` first", file=sys.stderr)
        return 2
    t = time.time()
    text = write_lef()
    npin = text.count("\n  PIN ")
    size = next((ln.strip() for ln in text.splitlines() if ln.strip().startswith("SIZE")), "?")
    print(f"lef: {LEF.relative_to(REPO)}: {npin} pins, {size} ({time.time()-t:.0f} s)")
    return 0 if npin == len(PINS) else 1


if __name__ == "__main__":
    sys.exit(main())
