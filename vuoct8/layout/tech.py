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


def horizontal(metal):
    """Preferred direction: Metal1, Metal3, Metal5, TopMetal2 horizontal; the others vertical."""
    return METALS.index(metal) % 2 == 0


@lru_cache(None)
def via_template(lo, hi, pad):
    """laygo2 template of the via joining adjacent metals lo/hi at a grid point: a pad x pad
    square on both metals holding the cut array at the kit's size, space and enclosure
    (canvas.Canvas.via). Its instances are laygo2 VirtualInstances; the exporter writes each
    variant once as a cell."""
    import laygo2.object.template as lt
    import laygo2.object.physical as lp
    from .canvas import Box, Canvas
    cv = Canvas(f"via_{lo}_{hi}_{pad}")
    cv.via(lo, hi, Box(-pad // 2, -pad // 2, pad // 2, pad // 2))

    def bbox(params=None):
        return np.array([[-pad // 2, -pad // 2], [pad // 2, pad // 2]])

    def pins(params=None):
        return {}

    def generate(name=None, shape=None, pitch=None, transform="R0", params=None):
        return lp.VirtualInstance(xy=np.array([0, 0]), libname="vuoct8", cellname=cv.name,
                                  native_elements=dict(cv.design.items()), unit_size=np.array([pad, pad]),
                                  pins={}, transform=transform, name=name, params={"canvas": cv})
    return lt.UserDefinedTemplate(bbox_func=bbox, pins_func=pins, generate_func=generate, name=cv.name)


@lru_cache(None)
def routing_grid(lo, hi, pitch=None, width=None, swapped=False):
    """laygo2 RoutingGrid for the adjacent metals lo/hi: tracks every `pitch` nm (PITCH of
    the pair), wires `width` wide (WIRE, or the larger via pad) with half-width end extensions,
    the pair's via template at every crossing (the via map). The horizontal layer is the one
    whose preferred direction is horizontal; `swapped` gives the same grid with the roles turned
    (a wire against its layer's preferred direction)."""
    import laygo2.object.grid as lg
    CM, CMA = lg.CircularMapping, lg.CircularMappingArray
    via = VIAS[(lo, hi)]
    p = pitch or max(PITCH[lo], PITCH[hi])
    mr = metal_rules()
    w = width or max(WIRE.get(lo, mr[lo]["width"]), WIRE.get(hi, mr[hi]["width"]),
                     via_pad(via, lo), via_pad(via, hi))
    h, v = (lo, hi) if horizontal(lo) else (hi, lo)
    if swapped:
        h, v = v, h
    tv = via_template(lo, hi, w)
    return lg.RoutingGrid(
        name=f"route_{h}h_{v}v_{p}", vgrid=lg.OneDimGrid(name=f"{v}_x", scope=[0, p], elements=[0]),
        hgrid=lg.OneDimGrid(name=f"{h}_y", scope=[0, p], elements=[0]),
        vwidth=CM([w]), hwidth=CM([w]), vextension=CM([w // 2]), hextension=CM([w // 2]),
        vextension0=CM([w // 2]), hextension0=CM([w // 2]),
        vlayer=CM([[v, "drawing"]], dtype=object), hlayer=CM([[h, "drawing"]], dtype=object),
        pin_vlayer=CM([[v, "pin"]], dtype=object), pin_hlayer=CM([[h, "pin"]], dtype=object),
        viamap=CMA(elements=np.array([[tv]], dtype=object), dtype=object),
        xcolor=CM([None], dtype=object), ycolor=CM([None], dtype=object), primary_grid="horizontal")


def routing_grids():
    """The laygo2 routing grids of every adjacent metal pair Metal1..TopMetal2, each with its via map."""
    return {(lo, hi): routing_grid(lo, hi) for (lo, hi) in VIAS}


def via_pad(via, metal):
    v = metal_rules()["vias"][via]
    return v["size"] + 2 * v["enc"]


@lru_cache(None)
def placement_grid(pitch=GRID):
    """laygo2 PlacementGrid: GRID (10 nm) inside the templates; the block placement uses the
    router's pitch (tech.PITCH['Metal3']) so that every block terminal lands on a routing track."""
    import laygo2.object.grid as lg
    return lg.PlacementGrid(name=f"placement_{pitch}", vgrid=lg.OneDimGrid(name="pv", scope=[0, pitch], elements=[0]),
                            hgrid=lg.OneDimGrid(name="ph", scope=[0, pitch], elements=[0]))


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
