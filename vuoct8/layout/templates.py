"""Our laygo2 templates for SG13G2, drawn on a Canvas (integer nm).

MOS unit  -- one kit MOS PCell (the device) plus our straps: a poly gate bar with contacts
             and a Metal1 bar over the fingers' top ends, the source stripes extended down to
             a Metal1 bar, Via1 + a Metal2 plate over the drain stripes. Finger pitch, stripe and
             poly positions are read from the PCell itself; spacings from the kit rule table.
             Its terminals come out as vertical Metal2 stubs on the routing tracks: drain and
             gate up into the channel above the row, source down into the channel below.
dummy     -- the same PCell with every stripe and the gate bar tied to the source bar (purged
             by LVS as a device without function; it keeps the active pair's ends regular).
channel   -- horizontal Metal3 buses, one (or a few merged tracks, for current) per net;
             stubs end on their bus with Via2.
ring      -- a closed p+ substrate guard ring (Activ + pSD + Cont + Metal1).
"""
from dataclasses import dataclass, field

from . import tech
from .canvas import Box, probe

TRACK = tech.PITCH["Metal2"]    # Metal2/Metal3 routing pitch (nm) in the channels
WIRE = tech.WIRE["Metal2"]      # wire width on a track (holds a 290 nm via pad)
VIA1_PAD = 290


def _um(v):
    return f"{v * 1e6:.4g}u" if isinstance(v, float) and v < 1e-3 else str(v)


@dataclass
class Stub:
    net: str
    x: int            # track centre
    y0: int           # where the stub starts (at its device terminal)
    side: str         # 'up' or 'down'


@dataclass
class Unit:
    box: Box                       # device + straps extent
    stubs: list = field(default_factory=list)
    kind: str = "nmos"
    gate_x: list = field(default_factory=list)    # gate finger centres (for the rule check)
    tie: Box = None                                # a dummy's Metal1 strap (tied to VSS)


def mos_unit(cv, x, y, kind, w_um, l_um, ng, nets, n_gate=None, dummy=False, strap='left'):
    """Draw one MOS unit with its PCell's Activ lower-left at (x, y). nets = (d, g, s).
    Returns a Unit with the stubs still to be routed (none for a dummy)."""
    d, g, s = nets
    w_s, l_s = f"{round(w_um * 1000) / 1000:g}u", f"{round(l_um * 1000) / 1000:g}u"
    bb, sh = probe(kind, w=w_s, l=l_s, ng=str(ng))
    cv.pcell(kind, x, y, w=w_s, l=l_s, ng=str(ng))
    stripes = sorted({(b.x0, b.x1) for b in sh[("Metal1", "drawing")]})
    gates = sorted({(b.x0, b.x1) for b in sh[("GatPoly", "drawing")]})
    act = [b for b in sh[("Activ", "drawing")]]
    wf = max(b.y1 for b in act)
    X = lambda v: x + v          # noqa: E731
    Y = lambda v: y + v          # noqa: E731
    # poly gate bar above the fingers (finger poly ends at wf + 180)
    gxc = [(a + b) // 2 for a, b in gates]
    pb = Box(X(min(gates[0][0], gxc[0] - 150)), Y(wf + 180), X(max(gates[-1][1], gxc[-1] + 150)), Y(wf + 580))
    cv.rect("GatPoly", pb)
    gx = [(a + b) // 2 for a, b in gates]
    for c in gx:
        cv.rect("Cont", Box(X(c - 80), Y(wf + 300), X(c + 80), Y(wf + 460)))
    gbar = cv.rect("Metal1", Box(X(gx[0] - 80), Y(wf + 250), X(gx[-1] + 80), Y(wf + 510)))
    # source stripes (even) down to the source bar; drain stripes (odd) via1 to a Metal2 plate
    sbar = cv.rect("Metal1", Box(X(stripes[0][0]), Y(-860), X(stripes[-1][1]), Y(-600)))
    src = stripes[0::2]
    drn = stripes[1::2]
    for a, b in src:
        cv.rect("Metal1", Box(X(a), Y(-600), X(b), Y(0)))
    if dummy:
        for a, b in drn:
            cv.rect("Metal1", Box(X(a), Y(-600), X(b), Y(0)))
        # gate bar to source bar: a Metal1 strap left of the device
        x0 = X(stripes[0][0]) - 700 if strap == "left" else X(stripes[-1][1]) + 400
        cv.rect("Metal1", Box(x0, Y(-860), x0 + 300, Y(wf + 510)))
        cv.rect("Metal1", Box(x0, Y(wf + 250), gbar.x0 if strap == "left" else gbar.x1, Y(wf + 510)))
        cv.rect("Metal1", Box(x0, Y(-860), sbar.x0 if strap == "left" else sbar.x1, Y(-600)))
        ub = Box(min(x0, X(bb.x0)), Y(-860), max(x0 + 300, X(bb.x1)), Y(wf + 580))
        return Unit(box=ub, kind=kind, tie=Box(x0, Y(-860), x0 + 300, Y(wf + 510)),
                    gate_x=[X(c) for c in gx])
    vpad = VIA1_PAD
    nv = max(1, (wf - 300 + 220) // (190 + 220))
    for a, b in drn:
        c = X((a + b) // 2)
        cv.rect("Metal1", Box(c - vpad // 2, Y(100), c + vpad // 2, Y(wf - 100)))
        span = nv * 190 + (nv - 1) * 220
        y0 = Y((wf // 2 - span // 2) // 10 * 10)
        for i in range(nv):
            cv.rect("Via1", Box(c - 95, y0 + i * 410, c + 95, y0 + i * 410 + 190))
    # tracks over the unit: centres on the TRACK grid (absolute), inside the unit's extent
    lo, hi = X(stripes[0][0]) + WIRE // 2, X(stripes[-1][1]) - WIRE // 2
    first = -(-lo // TRACK) * TRACK
    tracks = list(range(first, hi + 1, TRACK))
    ext = 0
    if len(tracks) < 3:
        # a narrow device: its bars (and drain plate) are stretched right to three tracks
        tracks = [first + i * TRACK for i in range(3)]
        ext = tracks[-1] + VIA1_PAD // 2
        gbar = cv.rect("Metal1", Box(gbar.x0, gbar.y0, ext, gbar.y1))
        sbar = cv.rect("Metal1", Box(sbar.x0, sbar.y0, ext, sbar.y1))
    unit = Unit(box=Box(X(bb.x0), Y(-860), max(X(bb.x1), ext + 300), Y(wf + 580)), kind=kind,
                gate_x=[X(c) for c in gx])
    # gate stubs: every third track (at least one), drain stubs: the rest (need a drain plate)
    n_gate = n_gate or max(1, len(tracks) // 3)
    if len(tracks) == 1:
        # one track only: gate up, drain taken out sideways is not drawn -> require 2 tracks
        if dplate is not None:
            raise ValueError(f"MOS unit {kind} w={w_um} ng={ng}: needs two routing tracks")
    step = max(1, len(tracks) // n_gate)
    gtr = tracks[step // 2::step][:n_gate]
    dtr = [t for t in tracks if t not in gtr]
    dplate = None
    if drn:
        xs = [X((a + b) // 2) for a, b in drn]
        dplate = cv.rect("Metal2", Box(min(xs + dtr) - vpad // 2, Y(100), max(xs + dtr) + vpad // 2, Y(wf - 100)))
    top = Y(wf + 580)
    if gtr and (min(gtr) - vpad // 2 < gbar.x0 or max(gtr) + vpad // 2 > gbar.x1):
        # one long gate (e.g. ng=1, l=2u): the gate bar stretched over the gate track(s)
        gbar = cv.rect("Metal1", Box(min(gbar.x0, min(gtr) - vpad // 2), gbar.y0,
                                     max(gbar.x1, max(gtr) + vpad // 2), gbar.y1))
    if gbar.x1 - gbar.x0 < 400:
        # one contact and its pad alone would be below the Metal1 minimum area (M1.d)
        gbar = cv.rect("Metal1", Box(gbar.cx - 200, gbar.y0, gbar.cx + 200, gbar.y1))
    for t in gtr:
        cv.rect("Metal1", Box(t - vpad // 2, gbar.y0, t + vpad // 2, gbar.y1))
        cv.rect("Via1", Box(t - 95, gbar.cy - 95, t + 95, gbar.cy + 95))
        cv.rect("Metal2", Box(t - WIRE // 2, gbar.cy - 145, t + WIRE // 2, top))
        unit.stubs.append(Stub(g, t, gbar.cy - 145, "up"))
    for t in dtr:
        if dplate is None:
            break
        # must not touch a gate via pad: the drain stub runs from the plate straight up
        cv.rect("Metal2", Box(t - WIRE // 2, dplate.y0, t + WIRE // 2, top))
        unit.stubs.append(Stub(d, t, dplate.y0, "up"))
    for t in tracks:
        cv.rect("Metal1", Box(t - vpad // 2, sbar.y0, t + vpad // 2, sbar.y1))
        cv.rect("Via1", Box(t - 95, sbar.cy - 95, t + 95, sbar.cy + 95))
        cv.rect("Metal2", Box(t - WIRE // 2, sbar.y0 - 0, t + WIRE // 2, sbar.cy + 145))
        unit.stubs.append(Stub(s, t, sbar.cy + 145, "down"))
    return unit


def channel(cv, stubs, side, y_edge, order, widths=None, x_ext=None):
    """Route `stubs` (all of one side) to Metal3 buses stacked from y_edge outwards.
    order: nets in bus order from the row outwards; widths: {net: tracks}. x_ext: {net: (x0, x1)}
    to stretch a bus (to reach an exit). Returns {net: Box of its bus} and the far edge y."""
    widths = widths or {}
    x_ext = x_ext or {}
    buses, yy = {}, y_edge + (TRACK // 2 if side == "up" else -TRACK // 2)
    sgn = 1 if side == "up" else -1
    for net in order:
        k = widths.get(net, 1)
        xs = [s.x for s in stubs if s.net == net]
        if not xs and net not in x_ext:
            continue
        ylo = yy - sgn * WIRE // 2
        yhi = yy + sgn * ((k - 1) * TRACK + WIRE // 2)
        x0 = min(xs + [x_ext.get(net, (10 ** 12, -10 ** 12))[0]]) - WIRE // 2
        x1 = max(xs + [x_ext.get(net, (10 ** 12, -10 ** 12))[1]]) + WIRE // 2
        b = Box(x0, ylo, x1, yhi)
        cv.rect("Metal3", b)
        buses[net] = b
        for s in stubs:
            if s.net != net:
                continue
            ye = b.cy
            cv.rect("Metal2", Box(s.x - WIRE // 2, min(s.y0, ye - 145), s.x + WIRE // 2, max(s.y0, ye + 145)))
            # vias along the bus height
            for i in range(k):
                yc = yy + sgn * i * TRACK
                cv.rect("Via2", Box(s.x - 95, yc - 95, s.x + 95, yc + 95))
            if k > 1:
                cv.rect("Metal2", Box(s.x - WIRE // 2, b.y0, s.x + WIRE // 2, b.y1))
        yy += sgn * k * TRACK
    return buses, yy - sgn * TRACK // 2


def ring(cv, inner, width=600, cont=True, ntype=False):
    """Closed p+ substrate guard ring whose inner edge is `inner` (Box). Returns outer Box."""
    o = inner.grown(width)
    sides = [Box(o.x0, o.y0, o.x1, inner.y0), Box(o.x0, inner.y1, o.x1, o.y1),
             Box(o.x0, inner.y0, inner.x0, inner.y1), Box(inner.x1, inner.y0, o.x1, inner.y1)]
    for b in sides:
        cv.rect("Activ", b)
        cv.rect("Metal1", b)
    # pSD over the ring (enclosure 30 nm on each edge, as the kit's ptap1)
    if ntype:           # n+ tap ring in an NWell that also covers the pmos inside
        cv.rect("NWell", o.grown(500))
    else:
        for b in sides:
            cv.rect("pSD", b.grown(30))
    if cont:
        c, p = 160, 360
        for b, horiz in zip(sides, (1, 1, 0, 0)):
            if horiz:
                n = (b.w - 2 * 220 + (p - c)) // p
                x0 = (b.cx - (n * p - (p - c)) // 2) // 10 * 10
                for i in range(n):
                    cv.rect("Cont", Box(x0 + i * p, b.cy // 10 * 10 - 80, x0 + i * p + c, b.cy // 10 * 10 + 80))
            else:
                n = (b.h - 2 * 220 - 2 * width + (p - c)) // p
                y0 = (b.cy - (n * p - (p - c)) // 2) // 10 * 10
                for i in range(n):
                    cv.rect("Cont", Box(b.cx // 10 * 10 - 80, y0 + i * p, b.cx // 10 * 10 + 80, y0 + i * p + c))
    return o


# ---- laygo2 templates -----------------------------------------------------------------------

def _vinst(cv, box, pins, transform="R0", name=None, kind=None):
    import numpy as np
    import laygo2.object.physical as lp
    return lp.VirtualInstance(xy=np.array([0, 0]), libname="vuoct8", cellname=cv.name,
                              native_elements=dict(cv.design.items()), unit_size=np.array([box.w, box.h]),
                              pins=pins, transform=transform, name=name, params={"canvas": cv, "kind": kind})


class MOSTemplate:
    """Our laygo2 template of one SG13G2 LV MOS unit (NMOSTemplate / PMOSTemplate): the kit's
    MOS PCell with our straps (mos_unit). Finger pitch, stripe and poly positions come from the
    PCell; spacings from the kit's rule table. One cell per (w, l, ng, dummy side); units sit on
    the channel-track placement grid (TRACK), so every stub lands on a Metal2/Metal3 track.
    Pins: the gate, drain and source stubs (Metal2) named 'G', 'D', 'S'; `place` maps them to
    the nets of the device."""
    kind = None
    _cells = {}

    def __init__(self):
        import laygo2.object.template as lt
        self.template = lt.UserDefinedTemplate(bbox_func=self.bbox, pins_func=self.pins,
                                               generate_func=self.generate, name=f"{self.kind}_unit")

    @staticmethod
    def _key(params):
        return (round(params["w"], 6), round(params["l"], 6), int(params["ng"]),
                bool(params.get("dummy")), params.get("strap", "left"))

    def _cell(self, params):
        key = (self.kind,) + self._key(params)
        if key not in MOSTemplate._cells:
            from .canvas import Canvas
            w, l, ng, dummy, strap = self._key(params)
            name = f"{self.kind}_w{w:g}_l{l:g}_ng{ng}" + (f"_dum_{strap}" if dummy else "")
            name = name.replace(".", "p")
            cv = Canvas(name)
            u = mos_unit(cv, 0, 0, self.kind, w, l, ng, ("D", "G", "S"), dummy=dummy, strap=strap)
            MOSTemplate._cells[key] = (cv, u)
        return MOSTemplate._cells[key]

    def bbox(self, params=None):
        import numpy as np
        u = self._cell(params)[1]
        return np.array([[u.box.x0, u.box.y0], [u.box.x1, u.box.y1]])

    def pins(self, params=None):
        import numpy as np
        import laygo2.object.physical as lp
        u = self._cell(params)[1]
        return {f"{s.net}{k}": lp.Pin(xy=np.array([[s.x - WIRE // 2, s.y0 - 145], [s.x + WIRE // 2, s.y0 + 145]]),
                                      layer=["Metal2", "pin"], netname=s.net) for k, s in enumerate(u.stubs)}

    def generate(self, name=None, shape=None, pitch=None, transform="R0", params=None):
        cv, u = self._cell(params)
        return _vinst(cv, u.box, self.pins(params), transform, name, kind=self.kind)

    def place(self, cv, x, y, w, l, ng, nets, dummy=False, strap="left"):
        """Place a unit whose PCell origin is at (x, y) (snapped up to the track grid in x)
        into canvas `cv`: a laygo2 VirtualInstance placed on the PlacementGrid. Returns the
        Unit in cv's coordinates with the stubs on `nets` (d, g, s)."""
        from . import tech
        pg = tech.placement_grid(TRACK)
        params = dict(w=w, l=l, ng=ng, dummy=dummy, strap=strap)
        inst = self.template.generate(name=None, params=params)
        m, n = -(-x // TRACK), -(-y // TRACK)
        pg.place(inst, [m, n])
        cv.add(inst)
        ox, oy = m * TRACK, n * TRACK
        _, u = self._cell(params)
        mp = dict(zip(("D", "G", "S"), nets))
        mv = lambda b: b.moved(ox, oy) if b is not None else None  # noqa: E731
        return Unit(box=mv(u.box), kind=u.kind, gate_x=[g + ox for g in u.gate_x], tie=mv(u.tie),
                    stubs=[Stub(mp[s.net], s.x + ox, s.y0 + oy, s.side) for s in u.stubs])


class NMOSTemplate(MOSTemplate):
    kind = "nmos"


class PMOSTemplate(MOSTemplate):
    kind = "pmos"


MOS = {"nmos": NMOSTemplate(), "pmos": PMOSTemplate()}


class TapRingTemplate:
    """Our laygo2 template of a closed tap ring (substrate tap: p+ Activ + pSD + Cont + Metal1;
    well tap: n+ ring in an NWell that also covers the pmos inside) around an inner box of a
    given size; one cell per (size, type, width). `place` puts it on the 10 nm PlacementGrid
    around an inner Box of the caller's canvas and returns the outer Box (ring())."""
    _cells = {}

    def __init__(self):
        import laygo2.object.template as lt
        self.template = lt.UserDefinedTemplate(bbox_func=self.bbox, pins_func=self.pins,
                                               generate_func=self.generate, name="tap_ring")

    def _cell(self, params):
        key = (params["w"], params["h"], bool(params.get("ntype")))
        if key not in TapRingTemplate._cells:
            from .canvas import Canvas
            w, h, nt = key
            cv = Canvas(f"{'ntap' if nt else 'ptap'}_ring_{w}x{h}")
            outer = ring(cv, Box(0, 0, w, h), ntype=nt)
            TapRingTemplate._cells[key] = (cv, outer)
        return TapRingTemplate._cells[key]

    def bbox(self, params=None):
        import numpy as np
        o = self._cell(params)[1]
        return np.array([[o.x0, o.y0], [o.x1, o.y1]])

    def pins(self, params=None):
        return {}

    def generate(self, name=None, shape=None, pitch=None, transform="R0", params=None):
        cv, o = self._cell(params)
        return _vinst(cv, o, {}, transform, name, kind="tap_ring")

    def place(self, cv, inner, ntype=False):
        from . import tech
        params = dict(w=inner.w, h=inner.h, ntype=ntype)
        inst = self.template.generate(params=params)
        pg = tech.placement_grid()
        if inner.x0 % tech.GRID or inner.y0 % tech.GRID:
            raise ValueError(f"tap ring inner box {inner} off the {tech.GRID} nm placement grid")
        pg.place(inst, [inner.x0 // tech.GRID, inner.y0 // tech.GRID])
        cv.add(inst)
        return self._cell(params)[1].moved(inner.x0, inner.y0)


TAP_RING = TapRingTemplate()
