"""Placeable blocks with routing terminals on the router's grid.

A Block is a Canvas (its own GDS cell) whose routing terminals are Metal4 points on the
routing grid (multiples of router.P in the block's coordinates) and whose obstacles on the
routing layers (Metal3/Metal4) are listed with their nets. Blocks are placed at multiples of
router.P, so their terminals stay on the grid.
"""
from dataclasses import dataclass, field

from . import router as R, templates as T
from .canvas import Box, Canvas, probe

P, W = R.P, R.W


def um(v):
    """PCell parameter string of a length in metres, exact to the nm."""
    return f"{round(v * 1e9) / 1000:g}u"


def up(v):
    return -(-v // P) * P


def down(v):
    return v // P * P


@dataclass
class Block:
    cv: Canvas
    box: Box
    terms: list = field(default_factory=list)       # (net, x, y)
    obst: list = field(default_factory=list)        # (layer, Box, net or None)
    dummies: list = field(default_factory=list)     # LVS dummy devices
    meta: dict = field(default_factory=dict)
    novia: list = field(default_factory=list)       # (x, y) of vias a router via must not meet


class BlockTemplate:
    """Factory of the laygo2 template of a Block (laygo2.object.template.UserDefinedTemplate):
    bbox = the block's extent, pins = its routing terminals (Metal4 squares on the router grid,
    laygo2 Pins with their nets), generate() = a laygo2 VirtualInstance holding the block's
    drawing (exported once as its own cell). The kinds (our SG13G2 template set): 'nmos_row',
    'pmos_row' (MOS rows with dummies and tap ring), 'cmim', 'rppd', 'inductor2' (the kit
    PCells with our terminals)."""

    @staticmethod
    def make(blk, kind):
        import numpy as np
        import laygo2.object.physical as lp
        import laygo2.object.template as lt
        cv = blk.cv

        def bbox(params=None):
            return np.array([[blk.box.x0, blk.box.y0], [blk.box.x1, blk.box.y1]])

        def pins(params=None):
            out = {}
            for k, (net, x, y) in enumerate(blk.terms):
                out[f"{net}_{k}"] = lp.Pin(xy=np.array([[x - W // 2, y - W // 2], [x + W // 2, y + W // 2]]),
                                           layer=["Metal4", "pin"], netname=net)
            return out

        def generate(name=None, shape=None, pitch=None, transform="R0", params=None):
            return lp.VirtualInstance(xy=np.array([0, 0]), libname="vuoct8", cellname=cv.name,
                                      native_elements=dict(cv.design.items()),
                                      unit_size=np.array([blk.box.w, blk.box.h]), pins=pins(),
                                      transform=transform, name=name, params={"canvas": cv, "kind": kind})
        t = lt.UserDefinedTemplate(bbox_func=bbox, pins_func=pins, generate_func=generate, name=cv.name)
        t.kind = kind
        return t


def template(blk):
    """The block's laygo2 template (made once)."""
    if "template" not in blk.meta:
        blk.meta["template"] = BlockTemplate.make(blk, blk.meta.get("kind", "block"))
    return blk.meta["template"]


def _stack(cv, blk, net, x, y, lo="Metal3", pad=W):
    """Via stack from `lo` up to Metal4 at grid point (x, y) with pads; a terminal."""
    b = Box(x - pad // 2, y - pad // 2, x + pad // 2, y + pad // 2)
    if lo != "Metal4":
        cv.via(lo, "Metal4", b, net=net)
    else:
        cv.rect("Metal4", b, net=net)
    for m in ("Metal3", "Metal4"):
        blk.obst.append((m, b, net))
    blk.terms.append((net, x, y))


def mos_block(name, units, kind="nmos", dummies=True, tie=None, bus_tracks=None):
    """A row of MOS units (list of (nets(d,g,s), w_um, l_um, ng)) with a dummy at each end, the
    channels above/below, a closed guard ring (p+ for nmos, n+ in NWell for pmos) and each bus
    led out to a Metal4 terminal right of the ring; the ring's own terminal on the left.
    bus_tracks: {net: tracks} widens a channel bus (a supply bus sized for its current)."""
    cv = Canvas(name)
    # the ring (and the dummies) on the devices' bulk net: a pmos bulk other than VDD gets its
    # own NWell (the ring's), tied to that net
    tie = tie or ("VSS" if kind == "nmos" else "VDD")
    x, placed = 0, []
    l_um = units[0][2]
    wf = units[0][1] / units[0][3]
    if dummies:
        du = T.MOS[kind].place(cv, x, 0, 2 * wf, l_um, 2, (tie,) * 3, dummy=True, strap="left")
        placed.append(("dummy", du))
        x = du.box.x1 + 1500
    for nets, w, l, ng in units:
        u = T.MOS[kind].place(cv, x, 0, w, l, ng, nets)
        placed.append((nets, u))
        x = u.box.x1 + 1500
    if dummies:
        du = T.MOS[kind].place(cv, x, 0, 2 * wf, l_um, 2, (tie,) * 3, dummy=True, strap="right")
        placed.append(("dummy", du))
    row = placed[0][1].box
    for _, u in placed:
        row = row.union(u.box)
    stubs = [s for _, u in placed for s in u.stubs]
    upn = list(dict.fromkeys(s.net for s in stubs if s.side == "up"))
    dnn = list(dict.fromkeys(s.net for s in stubs if s.side == "down"))
    wide = {n: 2 for n in upn + dnn}
    wide.update(bus_tracks or {})
    ups, ytop = T.channel(cv, [s for s in stubs if s.side == "up"], "up", row.y1, upn, widths=wide)
    dns, ybot = T.channel(cv, [s for s in stubs if s.side == "down"], "down", row.y0, dnn, widths=wide)
    inner = Box(row.x0 - 1000, ybot - 1000, row.x1 + 1000, ytop + 1000)
    outer = T.TAP_RING.place(cv, inner, ntype=(kind == "pmos"))
    blk = Block(cv=cv, box=outer, meta=dict(units=placed, row=row, ring=outer,
                                            buses={**dns, **ups}, tie=tie, kind=f"{kind}_row"))
    blk.obst += [("Metal3", outer, None), ("Metal4", outer, None)]
    # bus exits: each bus (net) extended right to its own grid column, Metal4 strap to a grid y
    col = up(outer.x1 + 2000)
    buses = [(n, b, 1) for n, b in ups.items()] + [(n, b, -1) for n, b in dns.items()]
    for net, b, side in buses:
        yc = b.cy
        # terminal two grid steps beyond the bus (away from the row), so a router via there
        # keeps clear of the exit via; no router via near the exit via itself
        yg = up(yc + 2 * P) if side > 0 else down(yc - 2 * P)
        # (the exit via array spans the bus height: a wide supply bus is several tracks tall)
        blk.novia += [(col, yc), (col, b.y0), (col, b.y1)]
        cv.rect("Metal3", Box(b.x1 - 10, b.y0, col + W // 2, b.y1), net=net)
        cv.via("Metal3", "Metal4", Box(col - W // 2, b.y0, col + W // 2, b.y1), net=net)
        cv.rect("Metal4", Box(col - W // 2, min(yc, yg) - W // 2, col + W // 2, max(yc, yg) + W // 2), net=net)
        ob = [("Metal3", Box(outer.x1, b.y0, col + W // 2, b.y1), net),
              ("Metal4", Box(col - W // 2, min(yc, yg) - W // 2, col + W // 2, max(yc, yg) + W // 2), net)]
        blk.obst += ob
        blk.terms.append((net, col, yg))
        blk.meta.setdefault("exits", {})[net] = dict(term=(net, col, yg), obst=ob)
        col += 2 * P
    # ring terminal: a Metal1 tab left of the ring to a grid point, stacked up to Metal4
    xg = down(outer.x0 - 3000)
    yg = round(outer.cy / P) * P
    cv.rect("Metal1", Box(xg - W // 2, yg - W // 2, outer.x0 + 10, yg + W // 2), net=tie)
    _stack(cv, blk, tie, xg, yg, lo="Metal1")
    if dummies:
        for n, u in placed:
            if n == "dummy":
                t = u.tie
                if t.cx < row.cx:
                    cv.rect("Metal1", Box(inner.x0 - 10, t.y0, t.x1, t.y0 + 600))
                else:
                    cv.rect("Metal1", Box(t.x0, t.y0, inner.x1 + 10, t.y0 + 600))
                blk.dummies.append((f"sg13_lv_{kind}", f"{name.upper()}_DUM{len(blk.dummies)}",
                                    [tie] * 4, dict(w=2 * wf * 1e-6, l=l_um * 1e-6, ng=2)))
    blk.box = Box(xg - W, outer.y0, col, outer.y1)
    return blk


def rppd_block(name, net_a, net_b, w, l, model="rppd"):
    """A kit rppd / rhigh / rsil (vertical) with each end led by Metal2 to a grid terminal beyond it."""
    cv = Canvas(name)
    ws, ls = um(w), um(l)
    bb, sh = probe(model, w=ws, l=ls)
    pins = sorted(sh[("Metal1", "pin")], key=lambda b: b.y0)
    # place so that the resistor's centre x is at 0
    cx = (pins[0].x0 + pins[0].x1) // 2
    x0 = -cx
    cv.pcell(model, x0, 0, w=ws, l=ls)
    blk = Block(cv=cv, box=Box(bb.x0 + x0, bb.y0, bb.x1 + x0, bb.y1), meta=dict(kind=model))
    for pin, net, sgn in ((pins[0], net_a, -1), (pins[1], net_b, 1)):
        pb = pin.moved(x0, 0)
        cv.rect("Via1", Box(pb.cx - 95, pb.cy - 95, pb.cx + 95, pb.cy + 95))
        yg = down(pb.y0 - 2500) if sgn < 0 else up(pb.y1 + 2500)
        cv.rect("Metal2", Box(pb.cx - 150, min(pb.cy - 145, yg), pb.cx + 150, max(pb.cy + 145, yg)), net=net)
        _stack(cv, blk, net, 0, yg, lo="Metal2")
        blk.box = blk.box.union(Box(-W, yg - W, W, yg + W))
    return blk


def cmim_block(name, net_top, net_bot, w, l):
    """A kit cmim: bottom plate (Metal5) tab to a terminal on the left, top plate (TopMetal1)
    tab through TopVia1 to a terminal on the right."""
    cv = Canvas(name)
    ws, ls = um(w), um(l)
    bb, sh = probe("cmim", w=ws, l=ls)
    cv.pcell("cmim", 0, 0, w=ws, l=ls)
    m5 = sh[("Metal5", "drawing")][0]
    tm1 = sh[("TopMetal1", "drawing")][0]
    yg = round(m5.cy / P) * P
    xl = down(m5.x0 - 3000)
    cv.rect("Metal5", Box(xl - W // 2, yg - W // 2, m5.x0 + 10, yg + W // 2), net=net_bot)
    cv.via("Metal4", "Metal5", Box(xl - W // 2, yg - W // 2, xl + W // 2, yg + W // 2), net=net_bot)
    blk = Block(cv=cv, box=bb, meta=dict(kind="cmim"))
    _stack(cv, blk, net_bot, xl, yg, lo="Metal4")
    xr = up(m5.x1 + 3000)
    cv.rect("TopMetal1", Box(tm1.x1 - 10, yg - 1100, xr + 1100, yg + 1100), net=net_top)
    cv.via("Metal5", "TopMetal1", Box(xr - 1100, yg - 1100, xr + 1100, yg + 1100), net=net_top)
    cv.via("Metal4", "Metal5", Box(xr - W // 2, yg - W // 2, xr + W // 2, yg + W // 2), net=net_top)
    _stack(cv, blk, net_top, xr, yg, lo="Metal4")
    blk.box = Box(xl - W, bb.y0, xr + 1200, bb.y1)
    return blk


def inductor_block(name, net_a, net_b, w, s, d, nr):
    """A kit inductor2 (origin: centre of its lead edge) with its TopMetal1 leads extended
    down to TopVia1 -> Metal5 -> Metal4 terminals. Routing keeps out of its IND area."""
    cv = Canvas(name)
    p = dict(w=um(w), s=um(s), d=um(d), nr_r=int(nr))
    bb, sh = probe("inductor2", **p)
    cv.pcell("inductor2", 0, 0, **p)
    pins = sorted(sh[("TopMetal1", "pin")], key=lambda b: b.x0)      # LA (left), LB (right)
    yg = -8000
    blk = Block(cv=cv, box=bb, meta=dict(kind="inductor2"))
    pad = 3800
    blk.meta["leads"] = []
    for pin, net in ((pins[0], net_a), (pins[1], net_b)):
        lead = cv.rect("TopMetal1", Box(pin.x0, yg - pad // 2 - 500, pin.x1, pin.y0 + 10), net=net)
        blk.meta["leads"].append((net, lead))
        xg = round(pin.cx / P) * P
        b = Box(xg - pad // 2, yg - pad // 2, xg + pad // 2, yg + pad // 2)
        cv.via("Metal4", "TopMetal1", b, net=net)
        blk.obst.append(("Metal4", b, net))
        _stack(cv, blk, net, xg, yg, lo="Metal3")
    # the router keeps 2 um off the coil itself (its octagon, as the kit's IND shape), so the
    # corners between coils stay open for wires and blocks
    ob = Box(bb.x0, 0, bb.x1, bb.y1)
    blk.meta["octagon"] = ob
    for box in octagon_boxes(ob, 2000):
        blk.obst += [("Metal3", box, None), ("Metal4", box, None)]
    blk.box = bb.union(Box(bb.x0, yg - pad, bb.x1, bb.y1))
    return blk


def octagon_halfwidth(ob, y):
    """Half width at height y of the regular octagon inscribed in the square `ob` (the kit's
    inductor2 outline: corner cut = side / (2 + sqrt 2))."""
    c = ob.h / (2 + 2 ** 0.5)
    t = max(0.0, c - (y - ob.y0), (y - ob.y0) - (ob.h - c))
    return ob.w / 2 - t


def octagon_boxes(ob, margin, step=P):
    """The octagon `ob` grown by `margin`, as a staircase of horizontal slabs `step` high
    (each as wide as the grown octagon anywhere in its slab)."""
    out = []
    y = ob.y0 - margin
    while y < ob.y1 + margin:
        y1 = min(y + step, ob.y1 + margin)
        yy = min(max(min(max(ob.cy, y), y1), ob.y0), ob.y1)     # the slab's widest point
        hw = octagon_halfwidth(ob, yy) + margin * 1.42          # margin also across the 45 deg edges
        out.append(Box(ob.cx - int(hw), y, ob.cx + int(hw), y1))
        y = y1
    return out


def rotated(blk):
    """The block turned by 90 degrees (counter-clockwise) in a wrapper cell: a long resistor
    lies along a shelf instead of setting its height. Grid points stay grid points."""
    cv = Canvas(blk.cv.name + "_r90")
    cv.sub(blk.cv, 0, 0, transform="R90")
    rot = lambda b: Box(-b.y1, b.x0, -b.y0, b.x1)  # noqa: E731
    nb = Block(cv=cv, box=rot(blk.box), dummies=blk.dummies,
               meta={k: v for k, v in blk.meta.items() if k != "template"})
    nb.terms = [(n, -y, x) for n, x, y in blk.terms]
    nb.obst = [(l, rot(b), n) for l, b, n in blk.obst]
    nb.novia = [(-y, x) for x, y in blk.novia]
    return nb


def mirrored(blk):
    """The block mirrored about the x axis (y -> -y) in a wrapper cell: an inductor of the lower
    half with its leads pointing up. Grid points stay grid points."""
    cv = Canvas(blk.cv.name + "_mx")
    cv.sub(blk.cv, 0, 0, transform="MX")
    mir = lambda b: Box(b.x0, -b.y1, b.x1, -b.y0)  # noqa: E731
    meta = {k: v for k, v in blk.meta.items() if k != "template"}
    if "leads" in meta:
        meta["leads"] = [(n, mir(b)) for n, b in meta["leads"]]
    if "octagon" in meta:
        meta["octagon"] = mir(meta["octagon"])
    nb = Block(cv=cv, box=mir(blk.box), dummies=blk.dummies, meta=meta)
    nb.terms = [(n, x, -y) for n, x, y in blk.terms]
    nb.obst = [(l, mir(b), n) for l, b, n in blk.obst]
    nb.novia = [(x, -y) for x, y in blk.novia]
    return nb
