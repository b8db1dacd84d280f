"""Blocks from a flat device list, placed on shelves and routed: lo8_core, lo8_bias, lo8_ring.

Everything derives from vuoct8.layout.cdl.flatten (the simulation netlists and their sizes):
identical MOS pairs become common-centroid rows (A B B A, dummies, guard ring), the rest of the
MOS share rows by type and length, every cmim / rppd / inductor2 is its own block. Pins get
labels (Metal4 pin purpose) on one terminal of their net.
"""
from collections import OrderedDict

from . import blocks as B, cdl, router as R
from .canvas import Box, Canvas

SPACE = 8000       # between blocks on a shelf (nm): room for routing


def mos_groups(devs):
    """[(cell suffix, kind, units, cc)] from the flat MOS devices."""
    mos = [d for d in devs if d[0] in ("sg13_lv_nmos", "sg13_lv_pmos")]
    used, groups = set(), []
    key = lambda d: (d[0], round(d[3]["w"], 12), round(d[3]["l"], 12), int(d[3].get("ng", 1)), d[2][3])  # noqa: E731
    for i, a in enumerate(mos):
        if a[1] in used:
            continue
        for b in mos[i + 1:]:
            if b[1] in used or key(a) != key(b) or int(a[3].get("ng", 1)) % 2:
                continue
            used |= {a[1], b[1]}
            groups.append((a, b))
            break
    rest = OrderedDict()
    for d in mos:
        if d[1] not in used:
            rest.setdefault((d[0], round(d[3]["l"], 12), d[2][3]), []).append(d)
    return groups, list(rest.values())


def _nets(d):
    dn, g, s, _ = d[2]
    return (dn, g, s)


VSS_TRACKS = 9     # the tail's VSS bus: 9 Metal3 tracks = 5.1 um (one core's current, docs/layout.md)


def cc_block(prefix, k, a, b, fault=None, bus_tracks=None):
    """Two identical devices in one row A B B A (each split in two halves), dummies at both
    ends, guard ring. The pair M1/M2 is named lo8_ccpair_<prefix> (checked by our rule).
    fault 'centroid' draws A B A B instead; 'dummy' and 'ring' as in blocks.mos_block."""
    p = a[3]
    ng = int(p.get("ng", 1))
    wh, lu = p["w"] * 1e6 / 2, p["l"] * 1e6
    A, Bn = _nets(a), _nets(b)
    is_pair = {a[1].split("/")[-1], b[1].split("/")[-1]} == {"M1", "M2"}
    name = f"lo8_ccpair_{prefix}" if is_pair else f"{prefix}_cc{k}"
    order = [A, Bn, Bn, A] if fault != "centroid" else [A, Bn, A, Bn]
    units = [(n, wh, lu, ng // 2) for n in order]
    kind = a[0].split("_")[-1]
    return B.mos_block(name, units, kind=kind, dummies=(kind == "nmos"), fault=fault, tie=a[2][3],
                       bus_tracks=bus_tracks)


def build_blocks(prefix, devs):
    blocks = []
    groups, rest = mos_groups(devs)
    # the tails: the pair whose drains are the sources of the cross-coupled pair M1/M2 and whose
    # sources are on VSS; they carry the core's current (a wide VSS bus and a TopMetal stack)
    pair_src = {d[2][2] for d in devs if d[1].split("/")[-1] in ("M1", "M2")
                and d[0].startswith("sg13_lv_")}
    for k, (a, b) in enumerate(groups):
        tail = {a[2][0], b[2][0]} <= pair_src and a[2][2] == b[2][2] == "VSS" if pair_src else False
        blk = cc_block(prefix, k, a, b, bus_tracks={"VSS": VSS_TRACKS} if tail else None)
        blk.meta["tail"] = tail
        blocks.append(blk)
    for k, ds in enumerate(rest):
        kind = ds[0][0].split("_")[-1]
        units = [(_nets(d), d[3]["w"] * 1e6, d[3]["l"] * 1e6, int(d[3].get("ng", 1))) for d in ds]
        blocks.append(B.mos_block(f"{prefix}_row{k}", units, kind=kind, dummies=(kind == "nmos"),
                                  tie=ds[0][2][3]))
    for d in devs:
        kind, name, nets, p = d
        cell = f"{prefix}_{name.replace('/', '_').lower()}"
        if kind == "cap_cmim":
            blocks.append(B.cmim_block(cell, nets[0], nets[1], p["w"], p["l"]))
        elif kind in cdl.RES:
            rb = B.rppd_block(cell, nets[0], nets[1], p["w"], p["l"], model=kind)
            blocks.append(B.rotated(rb) if rb.box.h > 150000 else rb)
    inds = [B.inductor_block(f"{prefix}_{d[1].replace('/', '_').lower()}", d[2][0], d[2][1],
                             d[3]["w"], d[3]["s"], d[3]["d"], d[3]["nr_r"])
            for d in devs if d[0] == "inductor2"]
    return blocks, inds


def shelf(blocks, width, x0=0, y0=0):
    """Place blocks in rows (tallest first) no wider than `width`; returns [(block, dx, dy)], top y."""
    out = []
    order = sorted(blocks, key=lambda b: -b.box.h)
    x, y, rowh = x0, y0, 0
    for b in order:
        if x > x0 and x + b.box.w > x0 + width:
            x, y, rowh = x0, y + rowh + SPACE, 0
        dx = B.up(x - b.box.x0)
        dy = B.up(y - b.box.y0)
        out.append((b, dx, dy))
        x = b.box.x1 + dx + SPACE
        rowh = max(rowh, b.box.y1 + dy - y)
    return out, y + rowh


def route_all(cv, placed, pins, extra_obst=()):
    area = None
    for b, dx, dy in placed:
        bb = b.box.moved(dx, dy)
        area = bb if area is None else area.union(bb)
    area = area.grown(40000)
    r = R.Router(area)
    for b, dx, dy in placed:
        for layer, box, net in b.obst:
            r.block(layer, box.moved(dx, dy), net)
    for layer, box, net in extra_obst:
        r.block(layer, box, net)
    for b, dx, dy in placed:
        for x, y in b.novia:
            r.forbid_via(x + dx, y + dy)
    for b, dx, dy in placed:
        for net, x, y in b.terms:
            r.terminal(net, x + dx, y + dy)
    nets = sorted(r.terms, key=lambda n: _hpwl(r.terms[n]))
    total = {}
    for net in nets:
        total[net] = r.route(net, cv)
    # pin labels on the first terminal of each pin net
    for p in pins:
        if p not in r.terms:
            raise R.RouteError(f"pin {p} has no terminal")
        _, i, j = r.terms[p][0]
        x, y = (i + r.i0) * R.P, (j + r.j0) * R.P
        cv.label("Metal4", Box(x - R.W // 2, y - R.W // 2, x + R.W // 2, y + R.W // 2), p)
    return r, total


def _hpwl(ts):
    i = [t[1] for t in ts]
    j = [t[2] for t in ts]
    return (max(i) - min(i)) + (max(j) - min(j))


def top(name, devs, pins, groups):
    """A layout of flat devices `devs`: `groups` is a list of device-name prefixes (one per
    core column, e.g. ['CORE1/', ...]); devices matching no prefix join the first column.
    Each column: its circuit blocks on shelves, its inductors two by two above them."""
    cols = [[] for _ in groups]
    for d in devs:
        for k, g in enumerate(groups):
            if d[1].startswith(g):
                cols[k].append(d)
                break
        else:
            cols[0].append(d)
    cv = Canvas(name)
    placed, x0, made = [], 0, []
    for k, cd in enumerate(cols):
        pre = f"c{k + 1}" if len(cols) > 1 else "c"
        blocks, inds = build_blocks(pre, cd)
        iw = max((b.box.w for b in inds), default=0)
        # a column without inductors (e.g. the charge pump): shelves about square
        width = 2 * iw + 20000 if inds else B.up(max(max(b.box.w for b in blocks),
                                                         (sum(b.box.w * b.box.h for b in blocks) * 2) ** 0.5))
        circ, ytop = shelf(blocks, width, x0=x0)
        made.append((x0, inds, iw))
        placed += circ
        x0 = B.up(x0 + width + 40000)
    # the inductor rows of all columns on one level (a common supply bus below them)
    y = B.up(max(b.box.y1 + dy for b, _, dy in placed) + 30000)
    ind_placed = []
    for x0, inds, iw in made:
        if not inds:
            continue
        ih = max(b.box.h for b in inds)
        for n, b in enumerate(inds):
            c, r_ = n % 2, n // 2
            dx = B.up(x0 + c * (iw + 20000) - b.box.x0)
            dy = B.up(y + r_ * (ih + 20000) - b.box.y0)
            ind_placed.append((b, dx, dy))
    placed += ind_placed
    supply_bus(cv, ind_placed, "VDD" if "VDD" in pins else None)
    supply = ground_bus(cv, placed, "VSS" if "VSS" in pins else None)
    for b, dx, dy in placed:
        cv.sub(b.cv, dx, dy)
    r, total = route_all(cv, placed, pins)
    cv.meta = dict(placed=placed, router=r, lengths=total, supply=supply,
                   dummies=[d for b, _, _ in placed for d in b.dummies])
    return cv


def supply_bus(cv, ind_placed, net):
    """The supply into the drain-tank inductors on TopMetal2: a bus just below the lower
    inductor row, TopVia2 arrays onto every inductor lead of `net` (TopMetal1), and the net's
    pin on it. It carries the oscillator's whole supply current (docs/layout.md)."""
    if not net:
        return None
    leads = [(lead.moved(dx, dy)) for b, dx, dy in ind_placed for n, lead in b.meta["leads"] if n == net]
    if not leads:
        return None
    y0 = max(l.y0 for l in leads) + 600
    y1 = min(l.y1 for l in leads) - 600
    bus = cv.rect("TopMetal2", Box(min(l.x0 for l in leads), y0, max(l.x1 for l in leads), y1), net=net)
    for l in leads:
        cv.via("TopMetal1", "TopMetal2", Box(l.x0 + 600, y0, l.x1 - 600, y1), net=net)
    cv.label("TopMetal2", Box(bus.x0, bus.y0, bus.x0 + 8000, bus.y1), net)
    return bus


def ground_bus(cv, placed, net, strap=10000):
    """The core currents' return: on each tail block a via stack Metal3 -> TopMetal2 over its
    whole VSS bus, a TopMetal2 strap from there down to a TopMetal2 bus below all blocks, and
    the net's pin on it. Returns the regions our current check judges against one core's
    current: [{'net', 'box' (the tail block's ring), 'what'}]."""
    tails = [(b, dx, dy) for b, dx, dy in placed if b.meta.get("tail") and net in b.meta.get("buses", {})]
    if not net or not tails:
        return []
    ybus = B.down(min(b.box.y0 + dy for b, _, dy in placed) - 20000)
    xs, regions = [], []
    for b, dx, dy in tails:
        bus = b.meta["buses"][net].moved(dx, dy)
        cv.via("Metal3", "TopMetal2", bus, net=net)
        x0 = B.down(bus.cx - strap // 2)
        cv.rect("TopMetal2", Box(x0, ybus, x0 + strap, bus.y1), net=net)
        xs += [x0, x0 + strap]
        regions.append(dict(net=net, what=f"tail block {b.cv.name}", strap=[x0, ybus, x0 + strap, bus.y1],
                            box=list(b.meta["ring"].moved(dx, dy).as_tuple())
                            if hasattr(Box, "as_tuple") else
                            [b.meta["ring"].x0 + dx, b.meta["ring"].y0 + dy,
                             b.meta["ring"].x1 + dx, b.meta["ring"].y1 + dy]))
    g = cv.rect("TopMetal2", Box(min(xs), ybus, max(xs), ybus + strap), net=net)
    cv.label("TopMetal2", Box(g.x0, g.y0, g.x0 + strap, g.y1), net)
    return regions


def core(name="lo8_core"):
    from . import cdl
    pins, devs = cdl.flatten("lo8_core")
    return top(name, devs, pins, [""]), pins, devs


def ring(name="lo8_ring"):
    from . import cdl
    pins, devs = cdl.flatten("lo8_ring")
    return top(name, devs, pins, [f"CORE{k}/" for k in range(1, 5)]), pins, devs


def cp(name="lo8_cp"):
    """The charge pump alone (blocks/lo8_cp): MOS rows by type, length and bulk (the pmos on
    the amplifiers' tail nets TL/TB in their own NWells), its cmims and rppd."""
    from . import cdl
    pins, devs = cdl.flatten("lo8_cp")
    return top(name, devs, pins, [""]), pins, devs
