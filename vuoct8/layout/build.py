"""The blocks, generated from the netlists' device lists and sizes (vuoct8.layout.cdl).

pair(core)  -- the cross-coupled pair M1/M2 of a core: one row A B B A (each device split in two
               halves, common centroid), a dummy at each end, a closed substrate guard ring,
               Metal3 buses for the drains, gates and sources.
"""
from pathlib import Path

from . import cdl, templates as T
from .canvas import Box, Canvas

ROOT = Path(__file__).resolve().parents[2]
BUILD = ROOT / "build" / "layout"
GAP = 1500           # Activ-to-Activ gap between units of a row (nm)


def core_devices():
    pins, devs = cdl.flatten("lo8_core")
    return {d[1]: d for d in devs}


def pair(name="lo8_ccpair", fault=None, devs=None):
    """fault (planted, for the rule's tests): 'centroid' (A B A B, centroids apart),
    'dummy' (no dummy at the right end), 'ring' (a gap in the guard ring)."""
    devs = devs or core_devices()
    m1, m2 = devs["M1"], devs["M2"]
    p = m1[3]
    ng = int(round(p["ng"]))
    if ng % 2:
        raise ValueError("pair: m1_ng must be even to split each device in two halves")
    w_half, ng_half = p["w"] * 1e6 / 2, ng // 2
    l_um = p["l"] * 1e6
    A = (m1[2][0], m1[2][1], m1[2][2])           # DP GP SP
    B = (m2[2][0], m2[2][1], m2[2][2])           # DN GN SN
    cv = Canvas(name)
    order = [A, B, B, A] if fault != "centroid" else [A, B, A, B]
    x, units = 0, []
    du = T.mos_unit(cv, x, 0, "nmos", w_half / ng_half * 2, l_um, 2, ("VSS",) * 3, dummy=True, strap="left")
    units.append(("dummy", du))
    x = du.box.x1 + GAP
    for nets in order:
        u = T.mos_unit(cv, x, 0, "nmos", w_half, l_um, ng_half, nets)
        units.append((nets, u))
        x = u.box.x1 + GAP
    if fault != "dummy":
        du = T.mos_unit(cv, x, 0, "nmos", w_half / ng_half * 2, l_um, 2, ("VSS",) * 3, dummy=True, strap="right")
        units.append(("dummy", du))
    row = units[0][1].box
    for _, u in units:
        row = row.union(u.box)
    stubs = [s for _, u in units for s in u.stubs]
    xl, xr = row.x0 - 6000, row.x1 + 6000
    up, ytop = T.channel(cv, [s for s in stubs if s.side == "up"], "up", row.y1,
                         [A[1], B[1], A[0], B[0]], widths={A[0]: 2, B[0]: 2},
                         x_ext={A[1]: (xl, xl), B[1]: (xr, xr), A[0]: (xl, xl), B[0]: (xr, xr)})
    dn, ybot = T.channel(cv, [s for s in stubs if s.side == "down"], "down", row.y0,
                         [A[2], B[2]], widths={A[2]: 2, B[2]: 2},
                         x_ext={A[2]: (xl, xl), B[2]: (xr, xr)})
    inner = Box(row.x0 - 1000, ybot - 1000, row.x1 + 1000, ytop + 1000)
    outer = T.ring(cv, inner, gap=(fault == "ring"))
    for _, u in units:                      # dummies: strap to the ring (VSS)
        if u.tie is not None:
            t = u.tie
            if t.cx < row.cx:
                cv.rect("Metal1", Box(inner.x0 - 10, t.y0, t.x1, t.y0 + 600))
            else:
                cv.rect("Metal1", Box(t.x0, t.y0, inner.x1 + 10, t.y0 + 600))
    for net, b in {**up, **dn}.items():
        end = Box(b.x0, b.y0, b.x0 + 600, b.y1) if b.x0 <= xl - 100 else Box(b.x1 - 600, b.y0, b.x1, b.y1)
        cv.label("Metal3", end, net)
    cv.label("Metal1", Box(outer.x0, outer.y0, outer.x0 + 600, outer.y0 + 600), "VSS")
    # the dummies enter the LVS netlist as devices with every terminal on VSS
    dummies = [("sg13_lv_nmos", f"DUM{i}", ["VSS"] * 4, dict(w=w_half / ng_half * 2e-6, l=p["l"], ng=2))
               for i, (n, _) in enumerate(units) if n == "dummy"]
    cv.meta = dict(units=units, ring=outer, row=row, dummies=dummies)
    return cv

