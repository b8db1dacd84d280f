"""A laygo2 Design with the drawing helpers our templates use, and its export to GDS through
klayout.db (laygo2's own exporter needs gdspy and drops instance transforms).

Coordinates are integer nm. Kit devices are laygo2 Instances of library SG13_dev whose
`params['pcell']` holds the PCell parameters; the exporter instantiates the kit PCell.
"""
from functools import lru_cache

import numpy as np
import laygo2.object.database as ldb
import laygo2.object.physical as lp

from . import tech

TRANS = {"R0": (0, False), "R90": (1, False), "R180": (2, False), "R270": (3, False),
         "MX": (0, True), "MY": (2, True)}


class Box:
    """Axis-aligned box in nm with the handful of operations the templates need."""
    def __init__(self, x0, y0, x1, y1):
        self.x0, self.y0, self.x1, self.y1 = (int(min(x0, x1)), int(min(y0, y1)),
                                              int(max(x0, x1)), int(max(y0, y1)))

    @property
    def w(self):
        return self.x1 - self.x0

    @property
    def h(self):
        return self.y1 - self.y0

    @property
    def cx(self):
        return (self.x0 + self.x1) // 2

    @property
    def cy(self):
        return (self.y0 + self.y1) // 2

    def moved(self, dx, dy):
        return Box(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def grown(self, d, dy=None):
        dy = d if dy is None else dy
        return Box(self.x0 - d, self.y0 - dy, self.x1 + d, self.y1 + dy)

    def union(self, o):
        return Box(min(self.x0, o.x0), min(self.y0, o.y0), max(self.x1, o.x1), max(self.y1, o.y1))

    def as_list(self):
        return [self.x0, self.y0, self.x1, self.y1]

    def __repr__(self):
        return f"Box({self.x0},{self.y0},{self.x1},{self.y1})"


@lru_cache(None)
def _pcell_probe(cell, items):
    """Shapes of a kit PCell variant (per layer name, boxes in nm) and its bbox: templates
    take the finger pitch, stripe and poly positions from the PCell itself."""
    kdb = tech.pcell_env()
    ly = kdb.Layout()
    ly.technology_name = "sg13g2"
    c = ly.create_cell(cell, "SG13_dev", dict(items))
    inv = {(v, p): (k, pn) for k, v in tech.LAYERS.items() for pn, p in tech.PURPOSE.items()}
    shapes = {}
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        key = inv.get((info.layer, info.datatype))
        for s in c.each_shape(li):
            if s.is_text() or key is None:
                continue
            b = s.bbox()
            shapes.setdefault(key, []).append(Box(b.left, b.bottom, b.right, b.top))
    b = c.bbox()
    return Box(b.left, b.bottom, b.right, b.top), shapes


def probe(cell, **params):
    return _pcell_probe(cell, tuple(sorted(params.items())))


class Canvas:
    """One cell being drawn: a laygo2 Design plus net bookkeeping for the checks."""
    def __init__(self, name):
        self.name = name
        self.design = ldb.Design(name=name, libname="vuoct8")
        self.n = 0
        self.pins = {}

    def _nm(self, prefix):
        self.n += 1
        return f"{prefix}{self.n}"

    def rect(self, layer, box, purpose="drawing", net=None):
        if box.w <= 0 or box.h <= 0:
            raise ValueError(f"{self.name}: empty {layer} box {box}")
        r = lp.Rect(xy=np.array([[box.x0, box.y0], [box.x1, box.y1]]), layer=[layer, purpose],
                    name=self._nm("r"), netname=net)
        self.design.append(r)
        return box

    def pcell(self, cell, x, y, transform="R0", **params):
        inst = lp.Instance(xy=np.array([int(x), int(y)]), libname="SG13_dev", cellname=cell,
                           transform=transform, name=self._nm("I"), params={"pcell": params})
        self.design.append(inst)
        return inst

    def add(self, obj):
        """Append a laygo2 object made elsewhere (a routing grid's wire or via, a placed
        template instance)."""
        obj.name = self._nm("o")
        self.design.append(obj)
        return obj

    def sub(self, canvas, x, y, transform="R0"):
        """Place another Canvas as a hierarchical instance."""
        inst = lp.Instance(xy=np.array([int(x), int(y)]), libname="vuoct8", cellname=canvas.name,
                           transform=transform, name=self._nm("C"), params={"canvas": canvas})
        self.design.append(inst)
        return inst

    def label(self, layer, box, text):
        """A pin: the shape on the pin purpose and the text on the label purpose (x/25)."""
        self.rect(layer, box, purpose="pin")
        t = lp.Text(xy=np.array([box.cx, box.cy]), layer=[layer, "label"], text=text,
                    name=self._nm("t"))
        self.design.append(t)
        self.pins[text] = (layer, box)

    def via(self, lo, hi, box, net=None):
        """Via array joining metals lo..hi (adjacent or not) over `box`, with the metal pads.
        The box is the overlap region; vias are packed at their min pitch inside it."""
        i0, i1 = tech.METALS.index(lo), tech.METALS.index(hi)
        for i in range(i0, i1):
            a, b = tech.METALS[i], tech.METALS[i + 1]
            v = tech.metal_rules()["vias"][tech.VIAS[(a, b)]]
            s, sp, e = v["size"], v["space"], v["enc"]
            inner = box.grown(-e)
            nx = max(1, (inner.w + sp) // (s + sp))
            ny = max(1, (inner.h + sp) // (s + sp))
            if nx > 1 or ny > 1:
                if tech.VIAS[(a, b)] in ("Via1", "Via2", "Via3", "Via4") and nx >= 3 and ny >= 3:
                    sp = tech.nm(tech.rules()["Vn_b1"])     # arrays > 3x3 need the wider space
                    nx = max(1, (inner.w + sp) // (s + sp))
                    ny = max(1, (inner.h + sp) // (s + sp))
            wx = nx * s + (nx - 1) * sp
            wy = ny * s + (ny - 1) * sp
            need = Box(box.cx - wx // 2 - e, box.cy - wy // 2 - e, box.cx - wx // 2 - e + wx + 2 * e,
                       box.cy - wy // 2 - e + wy + 2 * e)
            pad = box.union(need)
            self.rect(a, pad, net=net)
            self.rect(b, pad, net=net)
            x0, y0 = need.x0 + e, need.y0 + e
            for ix in range(nx):
                for iy in range(ny):
                    xx, yy = x0 + ix * (s + sp), y0 + iy * (s + sp)
                    self.rect(tech.VIAS[(a, b)], Box(xx, yy, xx + s, yy + s))

    def bbox(self):
        return export_cell(self, None, bbox_only=True)


def _kbox(kdb, b):
    return kdb.Box(int(b.x0), int(b.y0), int(b.x1), int(b.y1))


def export_cell(canvas, ly, cache=None, bbox_only=False):
    """Write `canvas` (and the canvases it instantiates) into klayout Layout `ly`."""
    kdb = tech.pcell_env()
    if ly is None:
        ly = kdb.Layout()
        ly.dbu = 0.001
        ly.technology_name = "sg13g2"
    cache = {} if cache is None else cache
    if canvas.name in cache:
        return cache[canvas.name]
    cell = ly.create_cell(canvas.name)
    cache[canvas.name] = cell
    for _key, obj in canvas.design.items():
        if isinstance(obj, lp.Rect):
            lay = ly.layer(*tech.gds_layer(obj.layer[0], obj.layer[1]))
            xy = np.asarray(obj.xy)
            # a laygo2 routing wire is its centre line plus extensions (half its width across)
            hx, vx = int(obj.hextension or 0), int(obj.vextension or 0)
            cell.shapes(lay).insert(kdb.Box(int(xy[:, 0].min()) - hx, int(xy[:, 1].min()) - vx,
                                            int(xy[:, 0].max()) + hx, int(xy[:, 1].max()) + vx))
        elif isinstance(obj, lp.Text):
            lay = ly.layer(*tech.gds_layer(obj.layer[0], obj.layer[1]))
            x, y = (int(v) for v in np.asarray(obj.xy))
            cell.shapes(lay).insert(kdb.Text(obj.text, kdb.Trans(kdb.Vector(x, y))))
        elif isinstance(obj, lp.Instance):
            rot, mirror = TRANS[obj.transform]
            x, y = (int(v) for v in np.asarray(obj.xy))
            if obj.libname == "SG13_dev":
                sub = ly.create_cell(obj.cellname, "SG13_dev", dict(obj.params["pcell"]))
                if sub is None:
                    raise RuntimeError(f"kit PCell {obj.cellname} {obj.params} not created")
            else:
                sub = export_cell(obj.params["canvas"], ly, cache)
            cell.insert(kdb.CellInstArray(sub.cell_index(), kdb.Trans(rot, mirror, x, y)))
    if bbox_only:
        b = cell.bbox()
        return Box(b.left, b.bottom, b.right, b.top)
    return cell


def write_gds(canvas, path):
    kdb = tech.pcell_env()
    ly = kdb.Layout()
    ly.dbu = 0.001
    ly.technology_name = "sg13g2"
    top = export_cell(canvas, ly)
    opt = kdb.SaveLayoutOptions()
    opt.format = "GDS2"
    opt.write_context_info = False
    path.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(path), opt)
    return top
