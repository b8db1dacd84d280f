"""SG13G2 technology for laygo2, written by vuoct8.

Units: laygo2 objects are built in integer nanometres (1 database unit = 1 nm, as the kit's
GDS). Rule values come from the kit's PCell rule table (sg13g2_tech.json, the same numbers as
the layout-rule document SG13G2_os_layout_rules.pdf); the few we add are margins, named.
"""
import json
import os
import sys
from functools import lru_cache
from pathlib import Path

import numpy as np

from ..pdk import kit_root

# GDS layer/datatype of the layers we draw (kit layer map libs.tech/klayout/tech/sg13g2.map)
LAYERS = {
    "Activ": 1, "GatPoly": 5, "Cont": 6, "nSD": 7, "Metal1": 8, "Metal2": 10, "pSD": 14,
    "Via1": 19, "Via2": 29, "Metal3": 30, "NWell": 31, "MIM": 36, "Via3": 49, "Metal4": 50,
    "Via4": 66, "Metal5": 67, "TopVia1": 125, "TopMetal1": 126, "Vmim": 129, "TopVia2": 133,
    "TopMetal2": 134, "prBoundary": 189,
}
PURPOSE = {"drawing": 0, "pin": 2, "label": 25}

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIAS = {("Metal1", "Metal2"): "Via1", ("Metal2", "Metal3"): "Via2", ("Metal3", "Metal4"): "Via3",
        ("Metal4", "Metal5"): "Via4", ("Metal5", "TopMetal1"): "TopVia1",
        ("TopMetal1", "TopMetal2"): "TopVia2"}


def gds_layer(name, purpose="drawing"):
    return LAYERS[name], PURPOSE[purpose]


@lru_cache(None)
def rules():
    """The kit's rule table (um), keyed as in the rule document (e.g. 'M1_b' = Metal1 space)."""
    p = kit_root() / "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json"
    return json.loads(p.read_text())["techParams"]


def nm(um):
    return int(round(um * 1000))


@lru_cache(None)
def metal_rules():
    """Per metal: min width, min space, wide space we keep between different nets, via size,
    via space, via enclosure (nm)."""
    r = rules()
    out = {}
    for m in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5"):
        k = "M1" if m == "Metal1" else "Mn"
        out[m] = dict(width=nm(r[k + "_a"]), space=nm(r[k + "_b"]),
                      space_wide=nm(r[k + "_f"]))           # > 10 um wide lines
    out["TopMetal1"] = dict(width=nm(r["TM1_a"]), space=nm(r["TM1_b"]), space_wide=nm(r["TM1_b"]))
    out["TopMetal2"] = dict(width=nm(r["TM2_a"]), space=nm(r["TM2_b"]), space_wide=nm(r["TM2_b"]))
    vias = {"Via1": (r["V1_a"], r["V1_b"], r["V1_c1"]), "Via2": (r["Vn_a"], r["Vn_b"], r["Vn_c1"]),
            "Via3": (r["Vn_a"], r["Vn_b"], r["Vn_c1"]), "Via4": (r["Vn_a"], r["Vn_b"], r["Vn_c1"]),
            "TopVia1": (r["TV1_a"], r["TV1_b"], r["TV1_c"]), "TopVia2": (r["TV2_a"], r["TV2_b"], r["TV2_c"])}
    # TopVia1's enclosure by Metal5 is TV1_c; by TopMetal1 TV1_d (0.42): take the larger
    vias["TopVia1"] = (r["TV1_a"], r["TV1_b"], max(r["TV1_c"], r["TV1_d"]))
    vias["TopVia2"] = (r["TV2_a"], r["TV2_b"], max(r["TV2_c"], r["TV2_d"]))
    out["vias"] = {k: dict(size=nm(a), space=nm(b), enc=nm(c)) for k, (a, b, c) in vias.items()}
    return out


# routing pitch per metal (nm). Metal2/Metal3 inside the MOS blocks' channels: 600 (a 300 nm
# wire holding a 290 nm via pad, 300 nm apart). Metal3/Metal4 for the block-to-block router:
# 2000 with 1400 nm wires (600 nm apart: the wide-metal space rule Mn_f); TopMetal1/2 only in
# the kit devices and their tabs.
PITCH = {"Metal1": 600, "Metal2": 600, "Metal3": 2000, "Metal4": 2000, "Metal5": 2000,
         "TopMetal1": 4000, "TopMetal2": 5000}
WIRE = {"Metal2": 300, "Metal3": 1400, "Metal4": 1400}
GRID = 10          # placement grid (nm): every instance origin lands on it


def routing_grids():
    """laygo2 routing grids: for each pair of adjacent metals (lower horizontal on odd layers,
    vertical on even), the track pitch, wire widths and the via that joins them."""
    import laygo2.object.grid as lg
    import laygo2.object.template as lt
    grids = {}
    pairs = list(VIAS.items())
    for (lo, hi), via in pairs:
        p = max(PITCH[lo], PITCH[hi])
        vg = lg.OneDimGrid(name=f"{hi}_v", scope=[0, p], elements=[0])
        hg = lg.OneDimGrid(name=f"{lo}_h", scope=[0, p], elements=[0])
        mr = metal_rules()
        grids[f"route_{lo}_{hi}"] = dict(
            vgrid=vg, hgrid=hg, pitch=p, via=via, layers=(lo, hi),
            width=(max(mr[lo]["width"], via_pad(via, lo)), max(mr[hi]["width"], via_pad(via, hi))))
    return grids


def via_pad(via, metal):
    v = metal_rules()["vias"][via]
    return v["size"] + 2 * v["enc"]


def placement_grid():
    import laygo2.object.grid as lg
    return lg.PlacementGrid(name="placement", vgrid=lg.OneDimGrid(name="pv", scope=[0, GRID], elements=[0]),
                            hgrid=lg.OneDimGrid(name="ph", scope=[0, GRID], elements=[0]))


def pcell_env():
    """Make the kit's PCell library importable (KLAYOUT_PATH, sys.path) and return klayout.db."""
    k = kit_root() / "libs.tech" / "klayout"
    os.environ["KLAYOUT_PATH"] = str(k)
    for p in (k / "python", k / "python" / "pycell4klayout-api" / "source" / "python"):
        if str(p) not in sys.path:
            sys.path.append(str(p))
    import klayout.db as kdb
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
    return kdb
