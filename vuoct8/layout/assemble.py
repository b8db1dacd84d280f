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


def cc_block(prefix, k, a, b, bus_tracks=None):
    """Two identical devices in one row A B B A (each split in two halves), dummies at both
    ends, guard ring. The pair M1/M2 is named lo8_ccpair_<prefix> (checked by our rule)."""
    p = a[3]
    ng = int(p.get("ng", 1))
    wh, lu = p["w"] * 1e6 / 2, p["l"] * 1e6
    A, Bn = _nets(a), _nets(b)
    is_pair = {a[1].split("/")[-1], b[1].split("/")[-1]} == {"M1", "M2"}
    name = f"lo8_ccpair_{prefix}" if is_pair else f"{prefix}_cc{k}"
    order = [A, Bn, Bn, A]
    units = [(n, wh, lu, ng // 2) for n in order]
    kind = a[0].split("_")[-1]
    return B.mos_block(name, units, kind=kind, dummies=(kind == "nmos"), tie=a[2][3],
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


def route_all(cv, placed, pins, extra_obst=(), skip=(), attach=(), windows=None, late=None, phantom=(),
              halo=()):
    """Route every net over the placed blocks. skip: {(block name, net)} terminals left out
    (joined by a TopMetal path instead), their shapes then an obstacle to every net; attach:
    [(net, x, y, [(layer, Box)])] extra terminals (the one point where a supply net's thin
    wires meet its TopMetal2 bus: the thin wires then form a tree hanging from there);
    phantom: [(layer, Box)] obstacles only while the cores' own nets route in their windows
    (the shared blocks' and attachments' shapes copied into every other core's column, so
    every core's own routes avoid the same places), lifted before the other nets route."""
    skip = set(skip)
    area = None
    for b, dx, dy in placed:
        bb = b.box.moved(dx, dy)
        area = bb if area is None else area.union(bb)
    area = area.grown(40000)
    r = R.Router(area)
    if halo:
        r.set_halo(halo)
    def skipped(b, net, what):
        # (block name, net): all of the net's terminals; (block name, net, 'exit'): its bus exit
        ex = b.meta.get("exits", {}).get(net)
        return (b.cv.name, net) in skip or ((b.cv.name, net, "exit") in skip and ex is not None
                                            and what in (ex["term"], *ex["obst"]))

    for b, dx, dy in placed:
        for layer, box, net in b.obst:
            r.block(layer, box.moved(dx, dy), None if skipped(b, net, (layer, box, net)) else net)
    for layer, box, net in extra_obst:
        r.block(layer, box, net)
    for net, x, y, obst in attach:
        for layer, box in obst:
            r.block(layer, box, net)
    for b, dx, dy in placed:
        for x, y in b.novia:
            r.forbid_via(x + dx, y + dy)
    for net, x, y, _ in attach:
        r.terminal(net, x, y)
    for b, dx, dy in placed:
        for net, x, y in b.terms:
            if not skipped(b, net, (net, x, y)):
                r.terminal(net, x + dx, y + dy, late=(b.cv.name, net) in (late or ()))
    # the nets of one core alone first, each inside its core's slice (windows: net -> (x0, x1)),
    # in the same order in every core, so every core gets the same routes; then the others
    windows = windows or {}
    rank = {n: k for k, n in enumerate(r.terms)}
    nets = sorted(r.terms, key=lambda n: (n not in windows, _hpwl(r.terms[n]), rank[n]))
    total = {}
    before = r.own.copy() if phantom else None
    for layer, box in phantom:
        r.block(layer, box, None)
    lifted = False
    for net in nets:
        if before is not None and not lifted and net not in windows:
            # the windowed (core) nets are done: the phantom obstacles go (only the points they
            # blocked that were not blocked before; the routes drawn so far never use them)
            ph = (r.own == -1) & (before != -1)
            r.own[ph] = before[ph]
            lifted = True
        total[net] = r.route(net, cv, window=windows.get(net))
    # the late terminals (a core's net reaching another core's or a shared block): from the
    # net's home tree, shortest first
    for net in sorted(r.late, key=lambda n: _hpwl(r.terms.get(n, []) + r.late[n])):
        r.add_late(net)
        total[net] = total.get(net, 0) + r.route(net, cv)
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


def top(name, devs, pins, groups, trim=None, method=None):
    """A layout of flat devices `devs`: `groups` is a list of device-name prefixes (one per
    core column, e.g. ['CORE1/', ...]); devices matching no prefix join the first column.
    Each column: its circuit blocks on shelves, its inductors two by two above them."""
    cols = [[] for _ in groups]
    shared = []
    for d in devs:
        for k, g in enumerate(groups):
            if d[1].startswith(g):
                cols[k].append(d)
                break
        else:
            # devices of no core (bias, amplitude loop): their own blocks when there are several
            # cores, so every core's column is built from the same device list (identical blocks)
            (shared if len(groups) > 1 else cols[0]).append(d)
    cv = Canvas(name)
    built = []
    for k, cd in enumerate(cols):
        pre = f"c{k + 1}" if len(cols) > 1 else "c"
        built.append(build_blocks(pre, cd))
    if all(len(inds) == 4 for _, inds in built):
        sh = build_blocks("c0", shared)[0] if shared else []
        return tank_top(cv, built, pins, shared=sh, trim=trim, method=method)
    if shared:
        built[0] = (built[0][0] + build_blocks("c0", shared)[0], built[0][1])
    placed, x0, made = [], 0, []
    for blocks, inds in built:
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
    return _finish(cv, placed, pins, supply)


def _finish(cv, placed, pins, supply, skip=(), attach=(), thin=None, windows=None, late=None, trim=None,
            phantom=(), method=None):
    from . import tech
    pg = tech.placement_grid(B.P)          # laygo2 PlacementGrid at the router's pitch
    for b, dx, dy in placed:
        if dx % B.P or dy % B.P:
            raise ValueError(f"block {b.cv.name} placed off the placement grid ({dx}, {dy})")
        inst = B.template(b).generate(name=b.cv.name)
        pg.place(inst, [dx // B.P, dy // B.P])
        cv.add(inst)
    halo = [n for n in trim_nets()] if (method or {}).get("halo") else ()
    r, total = route_all(cv, placed, pins, skip=skip, attach=attach, windows=windows, late=late, phantom=phantom,
                         halo=halo)
    stubs = {}
    outline = None
    for b, dx, dy in placed:
        bb = b.box.moved(dx, dy)
        outline = bb if outline is None else outline.union(bb)
    method = method or {}
    if trim is not None and method.get("stubs") != "reserved":
        for net, um in sorted(trim.items()):
            # dummy wire on a tank node (vuoct8/layout/trim.py): equal wiring C on the nodes of one kind
            if net in r.wires and um >= 2 * R.P / 1e3:
                stubs[net] = R.stub(r, net, cv, int(um * 1e3), inside=outline)
    elif trim is not None:
        # dummy wire on the tank nodes (vuoct8/layout/trim.py --reserved): equal wiring C on the
        # nodes of one kind. Every trimmed kind's nodes get fixed tracks first (the same whatever
        # the table says), then each stub is a prefix of its tracks: a length change moves no
        # other stub
        nets = trim_nets()
        blocks = [b.box.moved(dx, dy) for b, dx, dy in placed if "octagon" not in b.meta]
        R.reserve(r, nets, {n: int(RESERVE_UM[k] * 1e3) for n, k in nets.items()}, inside=outline,
                  avoid=blocks)
        for net, um in sorted(trim.items()):
            if net in r.wires and um >= 2 * R.P / 1e3:
                stubs[net] = R.stub_reserved(r, net, cv, int(um * 1e3))
    fills = gap_fill(cv, r, placed)
    if thin is not None:
        for net, t in thin.items():
            t["wires"] = [[layer, [b.x0, b.y0, b.x1, b.y1]] for layer, b in r.wires.get(net, [])]
    cv.meta = dict(placed=placed, router=r, lengths=total, supply=supply, thin=thin, stubs=stubs, fills=fills,
                   dummies=[d for b, _, _ in placed for d in b.dummies])
    return cv


# dummy-wire tracks reserved per node (um) by kind of node (vuoct8/layout/balance.py kinds)
RESERVE_UM = {"drain": 2400, "gate_tank": 4500, "pair_gate": 600, "other": 600}


def trim_nets():
    """{schematic net: kind} of every node the trim balances, in a fixed order (drains, gate-tank
    nodes, pair gates, then the inner nodes; core 1 to 4, P before N)."""
    from . import balance
    out = {}
    for kind, rows in balance.kinds().items():
        for _, p, q in rows:
            for x in (p, q) if q else (p,):
                n = x.replace("_", "/") if x.startswith("CORE") else x
                out[n] = kind if kind in RESERVE_UM else "other"
    return out


def gap_fill(cv, r, placed, cell=20000):
    """Close a same-net gap narrower than the Metal3/Metal4 space between a router wire (or stub)
    and a block's terminal shape: the router lets a net's wire run next to its own shape, which
    sits off the 2 um grid by a few nm in some blocks (a 30 nm gap, M3.b). The filler spans the
    gap over the two shapes' common length; same net, so connectivity is unchanged."""
    shapes = {}
    for b, dx, dy in placed:
        for layer, box, net in b.obst:
            if net:
                bb = box.moved(dx, dy)
                for i in range(bb.x0 // cell, bb.x1 // cell + 1):
                    for j in range(bb.y0 // cell, bb.y1 // cell + 1):
                        shapes.setdefault((layer, net, i, j), []).append(bb)
    n = 0
    for d in (r.wires, r.stubs):
        for net, ws in d.items():
            for layer, w in ws:
                seen = set()
                for i in range(w.x0 // cell - 1, w.x1 // cell + 2):
                    for j in range(w.y0 // cell - 1, w.y1 // cell + 2):
                        for bb in shapes.get((layer, net, i, j), ()):
                            key = (bb.x0, bb.y0, bb.x1, bb.y1)
                            if key in seen:
                                continue
                            seen.add(key)
                            ox = min(w.x1, bb.x1) - max(w.x0, bb.x0)    # common length (x)
                            oy = min(w.y1, bb.y1) - max(w.y0, bb.y0)
                            if ox > 0 and -R.S < oy < 0:                 # vertical gap
                                cv.rect(layer, Box(max(w.x0, bb.x0), min(w.y1, bb.y1), min(w.x1, bb.x1),
                                                   max(w.y0, bb.y0)), net=net)
                                n += 1
                            elif oy > 0 and -R.S < ox < 0:               # horizontal gap
                                cv.rect(layer, Box(min(w.x1, bb.x1), max(w.y0, bb.y0), max(w.x0, bb.x0),
                                                   min(w.y1, bb.y1)), net=net)
                                n += 1
    return n


def supply_bus(cv, ind_placed, net, x_from=None, label=True):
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
    x0 = min(l.x0 for l in leads) if x_from is None else min(x_from, min(l.x0 for l in leads))
    bus = cv.rect("TopMetal2", Box(x0, y0, max(l.x1 for l in leads), y1), net=net)
    for l in leads:
        cv.via("TopMetal1", "TopMetal2", Box(l.x0 + 600, y0, l.x1 - 600, y1), net=net)
    if label:
        cv.label("TopMetal2", Box(bus.x0, bus.y0, bus.x0 + 8000, bus.y1), net)
    return bus


GX = 12000         # between the coils of two columns (nm): their nofill octagons stay apart
GY = 16000         # between two coils of a column: room for the outer coil's leads and wires
OCT_KEEP = 3000    # blocks keep this far off a coil's octagon
LEAD_X, LEAD_Y = 40000, 20000   # blocks keep out of a coil's lead zone (half width, depth)
SUPPLY_KEEP = 16000             # tail blocks (TopMetal2 ground stack) keep this far off the VDD buses


class PackError(RuntimeError):
    pass


def _coil_rows(inds):
    """The four coils of a core in rows (bottom to top): gate tank (mirrored), drain tank
    (mirrored) | band | drain tank, gate tank. A drain-tank coil has a lead on VDD."""
    drain = [b for b in inds if any(n == "VDD" for n, _ in b.meta["leads"])]
    gate = [b for b in inds if b not in drain]
    if len(drain) != 2 or len(gate) != 2:
        drain, gate = inds[:2], inds[2:]
    return [B.mirrored(gate[1]), B.mirrored(drain[1]), drain[0], gate[0]]


def ring_order(n):
    """The core of each column, left to right, so that a ring of n cores (k -> k+1, n-1 -> 0)
    folds onto a line with no link longer than two column pitches: 0, 1, n-1, 2, n-2, ...
    (n = 4: 0 1 3 2; links 1, 2, 1, 2 pitches instead of 1, 1, 1, 3)."""
    line, lo, hi = [0], 1, n - 1
    while lo <= hi:
        line.append(lo)
        lo += 1
        if lo <= hi:
            line.append(hi)
            hi -= 1
    return line


def tank_top(cv, built, pins, shared=(), trim=None, method=None):
    """Each core a column of its four coils, two above and two below a band that holds every
    circuit block; the drain-tank leads point into the band, the gate-tank leads into the gap
    between the two coils of each half. The blocks are packed into the band and into the
    corners between the octagons (nearest free place to their core's column first), and the
    band is as low as the packing allows (a bounding box close to the coils' own)."""
    ob = built[0][1][0].meta["octagon"]
    D, Wc = ob.h, ob.w
    pitch = B.up(Wc + GX)
    line = ring_order(len(built))
    xc = [B.up(line.index(k) * pitch) for k in range(len(built))]   # coil centre of each core's column
    dy0 = B.up(D)
    dy1 = B.up(dy0 + GY + D)
    rows_of = [_coil_rows(inds) for _, inds in built]
    blocks = [[b for b in bl] for bl, _ in built]
    last = None
    for H in range(B.up(60000), B.up(400000), 2 * B.P):
        dy2 = dy1 + H
        dy3 = B.up(dy2 + D + GY)
        ind_placed = []
        for k, rows in enumerate(rows_of):
            for b, dy in zip(rows, (dy0, dy1, dy2, dy3)):
                ind_placed.append((b, xc[k], dy))
        try:
            circ = pack(blocks, ind_placed, xc, (dy1, dy2), shared=shared)
            break
        except PackError as e:
            last = e
    else:
        raise PackError(f"no band height up to 400 um packs the blocks: {last}")
    placed = circ + ind_placed
    upper = [p for p in ind_placed if p[2] == dy2]
    lower = [p for p in ind_placed if p[2] == dy1]
    vdd = "VDD" if "VDD" in pins else None
    x_left = min(b.meta["octagon"].x0 + dx for b, dx, _ in ind_placed)
    bu = supply_bus(cv, upper, vdd, x_from=x_left)
    bl = supply_bus(cv, lower, vdd, x_from=x_left, label=False)
    if bu and bl:
        # the two VDD buses joined by a TopMetal2 strap at the left edge (no tail block there)
        cv.rect("TopMetal2", Box(x_left, bl.y0, x_left + 8000, bu.y1), net=vdd)
    band = circ
    ybus = B.down((dy1 + dy2) // 2 - 5000)
    vss = "VSS" if "VSS" in pins else None
    supply = ground_bus(cv, band, vss, ybus=ybus)
    print(f"layout: band {H / 1e3:.0f} um high between the coil rows")
    # the supply currents run on TopMetal: the drain tanks' VDD leads on the VDD buses, the tails'
    # VSS buses on the ground straps. Those terminals are not routed; the thin Metal3/Metal4
    # wires of VDD and VSS (bias, switches, inverters, rings) hang from ONE attachment point on
    # their TopMetal2 bus each, so no core current divides into them (current.py checks it)
    skip, attach, thin = set(), [], {}
    x_right = max(b.meta["octagon"].x1 + dx for b, dx, _ in ind_placed)
    gb = getattr(cv, "meta_ground", None)
    vdd_tm2 = [b for b in (bu, bl) if b] + ([Box(x_left, bl.y0, x_left + 8000, bu.y1)] if bu and bl else [])
    vss_tm2 = ([gb] if gb else []) + [Box(*g["strap"]) for g in supply] + \
        [b.box.moved(dx, dy) for b, dx, dy in band if b.meta.get("tail")]
    if vdd and bu:
        skip |= {(b.cv.name, vdd) for b, _, _ in upper + lower}
        at = _attach(cv, vdd, bu, circ, Box(x_left + 12000, (gb.y1 if gb else dy1) + 6000, x_right, bu.y1),
                     vss_tm2)
        attach.append(at)
        thin[vdd] = dict(attach=list(at[3][0][1].grown(2000).as_list()), bus_point=[bu.cx, bu.cy])
    if vss and supply:
        skip |= {(b.cv.name, vss, "exit") for b, _, _ in band if b.meta.get("tail")}
        at = _attach(cv, vss, gb, circ, Box(x_left + 20000, dy1 + SUPPLY_KEEP, x_right, dy2 - SUPPLY_KEEP),
                     vdd_tm2)
        attach.append(at)
        thin[vss] = dict(attach=list(at[3][0][1].grown(2000).as_list()), bus_point=[gb.cx, gb.cy])
    # each core's own nets route inside its slice first, the same in every core: a net on the
    # blocks of one core (its home) and at most two blocks elsewhere (the ring link C<k> to the
    # next core's R_PC, OUT0/OUT4 to the amplitude loop) routes its home part inside the slice,
    # the rest later from there
    owner = {}
    for k, (bl, inds) in enumerate(built):
        for b in list(bl) + list(inds):
            for net in {t[0] for t in b.terms}:
                owner.setdefault(net, []).append((k, b.cv.name))
    for b in shared:
        for net in {t[0] for t in b.terms}:
            owner.setdefault(net, []).append((-1, b.cv.name))
    half = pitch // 2 - B.P
    windows, late = {}, set()
    for n, obs in owner.items():
        cnt = {}
        for k, _ in obs:
            cnt[k] = cnt.get(k, 0) + 1
        home = max((k for k in cnt if k >= 0), key=lambda k: cnt[k], default=None)
        if home is None or cnt[home] < 2 or len(obs) - cnt[home] > 2:
            continue
        windows[n] = (xc[home] - half, xc[home] + half)
        late |= {(name, n) for k, name in obs if k != home}
    # the shared blocks (bias, amplitude loop) and the supply attachments sit in one core's column:
    # their shapes, copied into the same place of every other column, are obstacles to the cores'
    # own routes (phantom), so no core's routes bend round something the others do not have
    phantom = []
    def copies(x, shapes):
        c0 = min(range(len(xc)), key=lambda k: abs(xc[k] - x))
        for k in range(len(xc)):
            if k != c0:
                s = xc[k] - xc[c0]
                phantom.extend((layer, Box(b.x0 + s, b.y0, b.x1 + s, b.y1)) for layer, b in shapes)
    shared_ids = {id(b) for b in shared}
    for b, dx, dy in circ:
        if id(b) in shared_ids:
            bb = b.box.moved(dx, dy)
            copies(bb.cx, [(layer, box.moved(dx, dy)) for layer, box, _ in b.obst])
    for net, x, y, obst in attach:
        copies(x, obst)
    if not (method or {}).get("phantom"):
        phantom = []
    return _finish(cv, placed, pins, supply, skip=skip, attach=attach, thin=thin, windows=windows,
                   late=late, trim=trim, phantom=phantom, method=method)


def _attach(cv, net, bus, blocks, area, avoid):
    """A via stack TopMetal2 -> Metal4 at the routing-grid point of `area` (a Box) nearest the
    `bus` whose pad clears every block, with a TopMetal2 spur from the bus to it when it is off
    the bus; neither may touch the TopMetal2 boxes `avoid` (the other supply net's).
    Returns the router's attachment terminal."""
    pad = 3800
    boxes = [b.box.moved(dx, dy).grown(3000) for b, dx, dy in blocks]
    hit = lambda a, o: a.x0 < o.x1 and o.x0 < a.x1 and a.y0 < o.y1 and o.y0 < a.y1  # noqa: E731
    cands = [(x, y) for x in range(B.up(area.x0 + pad), B.down(area.x1 - pad) + 1, B.P)
             for y in range(B.up(area.y0 + pad), B.down(area.y1 - pad) + 1, B.P)]

    def dist(p):
        x, y = p
        return max(bus.x0 - x, 0, x - bus.x1) + max(bus.y0 - y, 0, y - bus.y1), abs(x - bus.x0)
    for x, y in sorted(cands, key=dist):
        pb = Box(x - pad // 2, y - pad // 2, x + pad // 2, y + pad // 2)
        if any(hit(pb, o) for o in boxes):
            continue
        spur = None
        if not (bus.x0 <= pb.x0 and pb.x1 <= bus.x1 and bus.y0 <= pb.y0 and pb.y1 <= bus.y1):
            # an L of TopMetal2: along the bus's row to x, then across to the pad
            xb = min(max(x, bus.x0 + pad // 2), bus.x1 - pad // 2)
            spur = [Box(min(xb, x) - pad // 2, bus.y0, max(xb, x) + pad // 2, bus.y1) if x != xb else None,
                    Box(x - pad // 2, min(pb.y0, bus.y0), x + pad // 2, max(pb.y1, bus.y1))]
            spur = [b for b in spur if b is not None]
            if any(hit(b.grown(4000), o) for b in spur for o in avoid):
                continue
        if any(hit(pb.grown(4000), o) for o in avoid):
            continue
        for b in spur or ():
            cv.rect("TopMetal2", b, net=net)
        cv.via("Metal4", "TopMetal2", pb, net=net)
        return (net, x, y, [("Metal4", pb), ("Metal3", pb)])
    raise PackError(f"no free place for the {net} attachment near its bus")


def pack(cores, ind_placed, xc, band, shared=()):
    """Place the circuit blocks in the free area around the placed coils on a raster of the
    routing pitch: never on a coil (OCT_KEEP) or its lead zone, SPACE apart, largest first.
    cores: one list of blocks per core (built from the same device list, so block i of every
    core is the same block): each core's block i at the same place relative to its column (free
    in every column at once), the place nearest the column centre in the band; so every core's
    tank nodes see the same layout. Then `shared` (bias, amplitude loop) nearest core 0's column.
    Tail blocks stay in the band itself, clear of the VDD buses and the left edge's VDD strap."""
    import numpy as np
    P = B.P
    boxes = [B.Box(b.box.x0 + dx, b.box.y0 + dy, b.box.x1 + dx, b.box.y1 + dy) for b, dx, dy in ind_placed]
    X0, Y0 = B.down(min(b.x0 for b in boxes)), B.down(min(b.y0 for b in boxes))
    X1, Y1 = B.up(max(b.x1 for b in boxes)), B.up(max(b.y1 for b in boxes))
    ni, nj = (X1 - X0) // P, (Y1 - Y0) // P
    busy = np.zeros((ni, nj), dtype=bool)
    ys = Y0 + P * np.arange(nj) + P // 2
    for b, dx, dy in ind_placed:
        o = b.meta["octagon"].moved(dx, dy)
        for j, y in enumerate(ys):
            if o.y0 - OCT_KEEP <= y <= o.y1 + OCT_KEEP:
                yy = min(max(y, o.y0), o.y1)
                hw = B.octagon_halfwidth(o, yy) + OCT_KEEP * 1.42 + P
                busy[max(0, (int(o.cx - hw) - X0) // P):max(0, (int(o.cx + hw) - X0) // P + 1), j] = True
        for _, lead in b.meta["leads"]:
            lz = lead.moved(dx, dy)
            yc = o.y0 if lz.cy < o.cy else o.y1
            y_a, y_b = (yc - LEAD_Y, yc) if lz.cy < o.cy else (yc, yc + LEAD_Y)
            busy[max(0, (o.cx - LEAD_X - X0) // P):(o.cx + LEAD_X - X0) // P + 1,
                 max(0, (y_a - Y0) // P):(y_b - Y0) // P + 1] = True
    ylo, yhi = band
    ay = (ylo + yhi) // 2
    tail_ok = np.zeros_like(busy)
    tail_ok[(20000 // P):, max(0, (ylo + SUPPLY_KEEP - Y0) // P):max(0, (yhi - SUPPLY_KEEP - Y0) // P)] = True
    out = []
    sp = -(-SPACE // P)
    # the columns' offsets from core 0's (raster steps); a block of core 0 at raster i is at i + s_k in core k
    shifts = [(x - xc[0]) // P for x in xc]

    def shifted(m, s):
        # m seen from core 0's raster: r[i] = m[i + s] (outside the layout: blocked)
        r = np.ones_like(m)
        if s >= 0:
            r[:ni - s] = m[s:]
        else:
            r[-s:] = m[:ni + s]
        return r

    def place(b, blocked, xcen, cols):
        bx0, by0 = B.down(b.box.x0), B.down(b.box.y0)
        w, h = -(-(b.box.x1 - bx0) // P), -(-(b.box.y1 - by0) // P)
        if w > ni or h > nj:
            raise PackError(f"block {b.cv.name} larger than the layout")
        sat = np.zeros((ni + 1, nj + 1), dtype=np.int32)
        sat[1:, 1:] = blocked.cumsum(0).cumsum(1)
        win = sat[w:, h:] - sat[:-w, h:] - sat[w:, :-h] + sat[:-w, :-h]     # (ni-w+1, nj-h+1)
        free = np.argwhere(win == 0)
        if not len(free):
            raise PackError(f"no room for block {b.cv.name} ({b.box.w / 1e3} x {b.box.h / 1e3} um)")
        cx = X0 + free[:, 0] * P + w * P // 2
        cy = Y0 + free[:, 1] * P + h * P // 2
        cost = np.abs(cx - xcen) + np.abs(cy - ay)
        i, j = free[int(np.argmin(cost))]
        for s in cols:
            busy[max(0, i + s - sp):i + s + w + sp, max(0, j - sp):j + h + sp] = True
        return i, j, bx0, by0

    first = lambda bl: sorted(range(len(bl)), key=lambda n: (not bl[n].meta.get("tail"),  # noqa: E731
                                                               -bl[n].box.w * bl[n].box.h))
    for n in first(cores[0]):
        same = [bl[n] for bl in cores]
        if any((c.box.w, c.box.h, c.meta.get("tail")) != (same[0].box.w, same[0].box.h, same[0].meta.get("tail"))
               for c in same):
            raise ValueError(f"cores differ in block {n}: {[c.cv.name for c in same]}")
        b = same[0]
        blocked = busy | (~tail_ok if b.meta.get("tail") else False)
        blocked = np.logical_or.reduce([shifted(blocked, s) for s in shifts])
        i, j, bx0, by0 = place(b, blocked, xc[0], shifts)
        for c, s in zip(same, shifts):
            out.append((c, int(X0 + (i + s) * P - bx0), int(Y0 + j * P - by0)))
    for n in first(list(shared)):
        b = shared[n]
        blocked = busy | (~tail_ok if b.meta.get("tail") else False)
        i, j, bx0, by0 = place(b, blocked, xc[0], [0])
        out.append((b, int(X0 + i * P - bx0), int(Y0 + j * P - by0)))
    return out


def ground_bus(cv, placed, net, strap=10000, ybus=None):
    """The core currents' return: on each tail block a via stack Metal3 -> TopMetal2 over its
    whole VSS bus, a TopMetal2 strap from there down to a TopMetal2 bus below all blocks, and
    the net's pin on it. Returns the regions our current check judges against one core's
    current: [{'net', 'box' (the tail block's ring), 'what'}]."""
    tails = [(b, dx, dy) for b, dx, dy in placed if b.meta.get("tail") and net in b.meta.get("buses", {})]
    if not net or not tails:
        return []
    if ybus is None:
        ybus = B.down(min(b.box.y0 + dy for b, _, dy in placed) - 20000)
    xs, regions = [], []
    for b, dx, dy in tails:
        bus = b.meta["buses"][net].moved(dx, dy)
        cv.via("Metal3", "TopMetal2", bus, net=net)
        x0 = B.down(bus.cx - strap // 2)
        sb = Box(x0, min(ybus, bus.y0), x0 + strap, max(ybus + strap, bus.y1))
        cv.rect("TopMetal2", sb, net=net)
        xs += [x0, x0 + strap]
        # the strap's run between the bus and the tail (no via there: the whole core current
        # passes it), recorded in <top>_supply.json
        free = (ybus + strap, bus.y0) if bus.y0 > ybus + strap else (bus.y1, ybus)
        regions.append(dict(net=net, what=f"tail block {b.cv.name}", strap=[sb.x0, sb.y0, sb.x1, sb.y1],
                            free=list(free),
                            box=list(b.meta["ring"].moved(dx, dy).as_tuple())
                            if hasattr(Box, "as_tuple") else
                            [b.meta["ring"].x0 + dx, b.meta["ring"].y0 + dy,
                             b.meta["ring"].x1 + dx, b.meta["ring"].y1 + dy]))
    g = cv.rect("TopMetal2", Box(min(xs), ybus, max(xs), ybus + strap), net=net)
    cv.meta_ground = g
    cv.label("TopMetal2", Box(g.x0, g.y0, g.x0 + strap, g.y1), net)
    return regions


def trim_table(top):
    """{net: dummy wire um} of blocks/<top>/layout/tank_trim.json (written by `make layout-trim`)."""
    return _trim_json(top).get("stub_um", {})


def trim_method(top):
    """How the table's stubs are laid (its "method", written by `make layout-trim`): "phantom"
    (the shared blocks' obstacles copied into every core's column while the cores route) and
    "stubs" ("greedy": `router.stub`, each stub wherever the room is at that build; "reserved":
    `router.reserve` + `router.stub_reserved`, fixed isolated tracks). No method: greedy, plain."""
    return _trim_json(top).get("method", {})


def _trim_json(top):
    import json
    from pathlib import Path
    p = Path(__file__).resolve().parents[2] / "blocks" / top / "layout" / "tank_trim.json"
    return json.loads(p.read_text()) if p.is_file() else {}


def core(name="lo8_core"):
    from . import cdl
    pins, devs = cdl.flatten("lo8_core")
    return top(name, devs, pins, [""]), pins, devs


def ring(name="lo8_ring"):
    from . import cdl
    pins, devs = cdl.flatten("lo8_ring")
    return top(name, devs, pins, [f"CORE{k}/" for k in range(1, 5)], trim=trim_table(name),
               method=trim_method(name)), pins, devs


def cp(name="lo8_cp"):
    """The charge pump alone (blocks/lo8_cp): MOS rows by type, length and bulk (the pmos on
    the amplifiers' tail nets TL/TB in their own NWells), its cmims and rppd."""
    from . import cdl
    pins, devs = cdl.flatten("lo8_cp")
    return top(name, devs, pins, [""]), pins, devs
