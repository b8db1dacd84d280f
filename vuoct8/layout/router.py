"""Grid router on Metal3/Metal4 (our routing grid: pitch tech.RPITCH, wire tech.RWIRE).

Every grid point of each layer has an owner: free, blocked, or one net (points near a shape
of that net). A net is routed as a Steiner-ish tree: Dijkstra from the tree to the nearest
remaining terminal, repeated. Wires are drawn as rectangles of width RWIRE between grid
points; layer changes are Via3 arrays. Connectivity and spacing hold by construction; DRC
and LVS check them anyway.
"""
import heapq

import numpy as np

from . import tech
from .canvas import Box

P = tech.PITCH["Metal3"]     # routing pitch (nm)
W = tech.WIRE["Metal3"]      # wire width (nm)
S = tech.nm(tech.rules()["Mn_f"])   # clearance to foreign shapes: the widest Metal3/4 space rule
LAYERS = ("Metal3", "Metal4")
GRID = tech.routing_grid("Metal3", "Metal4")                   # laygo2 RoutingGrid, via map Via3
GRID_SWAPPED = tech.routing_grid("Metal3", "Metal4", swapped=True)


class RouteError(RuntimeError):
    pass


class Router:
    def __init__(self, area):
        """area: Box (nm) of the routing region; grid points at multiples of P inside it."""
        self.i0, self.j0 = -(-area.x0 // P), -(-area.y0 // P)
        self.ni, self.nj = area.x1 // P - self.i0 + 1, area.y1 // P - self.j0 + 1
        self.own = np.zeros((2, self.ni, self.nj), dtype=np.int32)
        self.nets = {}
        self.terms = {}
        self.wires = {}          # net -> [(layer, Box)] drawn by the router
        self.nodes = {}          # net -> set of grid nodes its wires use
        self.novia = np.zeros((self.ni, self.nj), dtype=bool)
        self.late = {}           # net -> terminals routed in a second pass
        self.stubs = {}          # net -> [(layer, Box)] dummy wire (open ends, vuoct8.layout.trim)
        # signal nets kept one free track apart on each layer (halo_nets: their names; halo:
        # the net id whose wire a point is next to, -1 for two): no two of them side by side
        self.halo_nets = set()
        self.halo = np.zeros((2, self.ni, self.nj), dtype=np.int32)

    def nid(self, net):
        if net not in self.nets:
            self.nets[net] = len(self.nets) + 1
        return self.nets[net]

    def _span(self, lo, hi, o):
        a = max(0, -(-(lo) // P) - o)
        b = min((self.ni if o == self.i0 else self.nj) - 1, hi // P - o)
        return a, b

    def block(self, layer, box, net=None):
        """A shape on `layer` (Metal3/Metal4): points whose wire could come within S of it
        become the shape's net's (or blocked, for net None or a second net)."""
        li = LAYERS.index(layer)
        k = self.nid(net) if net else -1
        # a point's wire occupies its cross: x +- P/2 by y +- W/2 and x +- W/2 by y +- P/2
        for hx, hy in ((P // 2, W // 2), (W // 2, P // 2)):
            i_a, i_b = self._span(box.x0 - S - hx + 1, box.x1 + S + hx - 1, self.i0)
            j_a, j_b = self._span(box.y0 - S - hy + 1, box.y1 + S + hy - 1, self.j0)
            if i_a > i_b or j_a > j_b:
                continue
            sub = self.own[li, i_a:i_b + 1, j_a:j_b + 1]
            if k == -1:
                sub[:] = -1
            else:
                sub[(sub != 0) & (sub != k)] = -1
                sub[sub == 0] = k

    def forbid_via(self, x, y, r=P):
        """No router via at grid points closer than r to (x, y) (an existing via array)."""
        for i in range(max(0, (x - r) // P - self.i0), min(self.ni, (x + r) // P - self.i0 + 2)):
            for j in range(max(0, (y - r) // P - self.j0), min(self.nj, (y + r) // P - self.j0 + 2)):
                if abs((i + self.i0) * P - x) < r and abs((j + self.j0) * P - y) < r:
                    self.novia[i, j] = True

    def terminal(self, net, x, y, late=False):
        """late: the terminal joins the net's terms only with add_late() (after the home part)."""
        if x % P or y % P:
            raise RouteError(f"terminal {net} at ({x},{y}) is off the routing grid")
        i, j = x // P - self.i0, y // P - self.j0
        k = self.nid(net)
        for li in (0, 1):
            if self.own[li, i, j] not in (0, k):
                if li == 1:
                    raise RouteError(f"terminal {net} at ({x/1e3},{y/1e3}) um sits on a foreign shape")
        self.own[1, i, j] = k
        if late:
            self.late.setdefault(net, []).append((1, i, j))
        else:
            self.terms.setdefault(net, []).append((1, i, j))

    def add_late(self, net):
        self.terms.setdefault(net, []).extend(self.late.pop(net, []))

    def route(self, net, cv, margin=80, window=None):
        """window: (x0, x1) in nm, the only columns of grid points the net's search may use
        (a core's own slice: the same route in every core); if no path is found inside it,
        the search runs without it."""
        terms = list(dict.fromkeys(self.terms.get(net, [])))
        self.window = None if window is None else (max(0, -(-window[0] // P) - self.i0),
                                                   min(self.ni - 1, window[1] // P - self.i0))
        if len(terms) < 2:
            return 0
        k = self.nid(net)
        # a net routed before (its home part) grows from its wires
        tree = {terms[0]} | self.nodes.get(net, set())
        todo = set(terms) - tree
        length = 0
        while todo:
            path = self._search(tree, todo, k, margin)
            if path is None:
                path = self._search(tree, todo, k, None)
            if path is None and net in self.halo_nets:
                # inside the window first (the same route in every core), beside another net
                print(f"route: net {net} needs a track beside another signal net")
                path = self._search(tree, todo, k, None, use_halo=False)
            if path is None and self.window is not None:
                print(f"route: net {net} left its window")
                self.window = None
                path = self._search(tree, todo, k, None)
                if path is None and net in self.halo_nets:
                    path = self._search(tree, todo, k, None, use_halo=False)
            if path is None:
                raise RouteError(f"net {net}: no path to {len(todo)} terminal(s), e.g. "
                                 f"{[(LAYERS[l], (i + self.i0) * P / 1e3, (j + self.j0) * P / 1e3) for l, i, j in list(todo)[:2]]}")
            self.nodes.setdefault(net, set()).update(path)
            for n in path:
                tree.add(n)
                todo.discard(n)
                self.own[n] = k
            if net in self.halo_nets:
                self._mark_halo(path, k)
            length += self._draw(path, cv, net)
        return length

    def _search(self, tree, todo, k, margin, use_halo=True):
        pts = list(tree) + list(todo)
        if margin is not None:
            ia = max(0, min(p[1] for p in pts) - margin)
            ib = min(self.ni - 1, max(p[1] for p in pts) + margin)
            ja = max(0, min(p[2] for p in pts) - margin)
            jb = min(self.nj - 1, max(p[2] for p in pts) + margin)
        else:
            ia, ib, ja, jb = 0, self.ni - 1, 0, self.nj - 1
        if getattr(self, "window", None) is not None:
            ia, ib = max(ia, self.window[0]), min(ib, self.window[1])
        own = self.own
        halo = self.halo
        hk = use_halo and k in getattr(self, "halo_ids", ())
        dist = {}
        prev = {}
        h = []
        # A*: admissible estimate = grid distance to the bounding box of the open terminals
        ti0 = min(p[1] for p in todo)
        ti1 = max(p[1] for p in todo)
        tj0 = min(p[2] for p in todo)
        tj1 = max(p[2] for p in todo)

        def est(i, j):
            return max(ti0 - i, 0, i - ti1) + max(tj0 - j, 0, j - tj1)

        for n in tree:
            dist[n] = 0
            heapq.heappush(h, (est(n[1], n[2]), 0, n))
        while h:
            _, d, n = heapq.heappop(h)
            if d > dist.get(n, 1e18):
                continue
            if n in todo:
                path = [n]
                while path[-1] in prev:
                    path.append(prev[path[-1]])
                return path[::-1]
            l, i, j = n
            # Metal3 prefers horizontal moves, Metal4 vertical
            cand = ((l, i + 1, j, 1 if l == 0 else 3), (l, i - 1, j, 1 if l == 0 else 3),
                    (l, i, j + 1, 1 if l == 1 else 3), (l, i, j - 1, 1 if l == 1 else 3),
                    (1 - l, i, j, 4))
            for nl, ni, nj, c in cand:
                if ni < ia or ni > ib or nj < ja or nj > jb:
                    continue
                o = own[nl, ni, nj]
                if o != 0 and o != k:
                    continue
                if hk and halo[nl, ni, nj] not in (0, k) and (nl, ni, nj) not in todo:
                    continue
                if nl != l and (own[l, i, j] not in (0, k) or self.novia[i, j]):
                    continue
                m = (nl, ni, nj)
                nd = d + c
                if nd < dist.get(m, 1e18):
                    dist[m] = nd
                    prev[m] = n
                    heapq.heappush(h, (nd + est(ni, nj), nd, m))
        return None

    def _mark_halo(self, path, k):
        for l, i, j in path:
            for di, dj in ((1, 0), (-1, 0), (0, 1), (0, -1)):
                a, b = i + di, j + dj
                if 0 <= a < self.ni and 0 <= b < self.nj:
                    h = self.halo[l, a, b]
                    self.halo[l, a, b] = k if h in (0, k) else -1

    def set_halo(self, nets):
        """Keep the signal nets `nets` one free track apart from each other (not from the
        supplies and bias nets, which are AC grounds: beside a tank route they act as shields)."""
        self.halo_nets = set(nets)
        self.halo_ids = {self.nid(n) for n in nets}

    def _xy(self, n):
        return (n[1] + self.i0) * P, (n[2] + self.j0) * P

    def _draw(self, path, cv, net):
        length = 0
        run = [path[0]]
        for n in path[1:] + [None]:
            if n is not None and n[0] == run[-1][0] and (len(run) == 1 or
               (n[1] == run[-1][1]) == (run[1][1] == run[0][1])):
                run.append(n)
                continue
            a, b = self._xy(run[0]), self._xy(run[-1])
            box = Box(min(a[0], b[0]) - W // 2, min(a[1], b[1]) - W // 2,
                      max(a[0], b[0]) + W // 2, max(a[1], b[1]) + W // 2)
            layer = LAYERS[run[0][0]]
            if len(run) > 1:
                # the wire from laygo2's routing grid, in grid coordinates (a wire against its
                # layer's preferred direction on the same grid with the roles swapped)
                horiz = a[1] == b[1]
                g = GRID if (layer == "Metal3") == horiz else GRID_SWAPPED
                mn = [[a[0] // P, a[1] // P], [b[0] // P, b[1] // P]]
                w = g.route(mn=mn, direction="horizontal" if horiz else "vertical")
                for obj in (w if isinstance(w, list) else [w]):
                    obj.netname = net
                    cv.add(obj)
            else:
                # one grid point alone: its pad (a via pad covers it, but drawn for sure)
                cv.rect(layer, box, net=net)
            self.wires.setdefault(net, []).append((layer, box))
            length += abs(a[0] - b[0]) + abs(a[1] - b[1])
            if n is not None and n[0] != run[-1][0]:
                x, y = self._xy(n)
                v = GRID.via(mn=[x // P, y // P])          # the grid's via map: Via3 array + pads
                cv.add(v)
                run = [n]
            elif n is not None:
                run = [run[-1], n]
        return length


def wire_length(r, net):
    """The routed length of a net (nm): the centre lines of its runs."""
    return sum(max(b.w, b.h) - W for _, b in r.wires.get(net, []))


def stub(r, net, cv, length, max_stubs=40, inside=None):
    """Dummy wire of about `length` nm on `net`: straight runs over free grid points whose two side
    neighbours are free too (one empty track to any other net: little coupling, mostly C to the
    substrate), each from a node of the net's tree on the same layer (an open end). Returns the
    length drawn."""
    k = r.nid(net)
    need = -(-length // P)
    # grid points a stub may use: inside the box `inside` (nm) only (the layout's outline stays)
    ia, ib, ja, jb = 0, r.ni - 1, 0, r.nj - 1
    if inside is not None:
        ia, ib = max(ia, -(-(inside.x0 + W) // P) - r.i0), min(ib, (inside.x1 - W) // P - r.i0)
        ja, jb = max(ja, -(-(inside.y0 + W) // P) - r.j0), min(jb, (inside.y1 - W) // P - r.j0)
    done = 0
    for _ in range(max_stubs):
        if need <= 0:
            break
        # one free track each side, crossings on the other layer allowed
        best = _runs(r, net, k, need, (ia, ib, ja, jb), clear=1, cross=True)
        if not best:
            break
        n, run = best
        for m in run:
            r.own[m] = k
        r.nodes.setdefault(net, set()).update(run)
        keep = list(r.wires.get(net, []))
        done += r._draw([n] + run, cv, net)
        # a stub is no connection: kept apart from the net's wires (its record lists the wires
        # that connect; the stubs are open ends)
        r.stubs.setdefault(net, []).extend(r.wires[net][len(keep):])
        r.wires[net] = keep
        need -= len(run)
    return done


def _runs(r, net, k, need, box, clear=2, avoid=None, cross=False):
    """The longest straight run of free grid points from a node of `net`'s tree: (node,
    [points]) or None. Every point of the run has `clear` tracks on each side free of other nets
    (and of the layout's edge) on its layer and, unless `cross`, no other net on the other
    layer (it crosses no wire): its C is to the substrate and to its own net, not to another
    phase."""
    ia, ib, ja, jb = box
    best = None
    own = r.own

    def ok(l, ii, jj, di, dj):
        if not (ia + clear <= ii <= ib - clear and ja + clear <= jj <= jb - clear) or own[l, ii, jj] != 0:
            return False
        if avoid is not None and avoid[ii, jj]:
            return False
        if not cross and own[1 - l, ii, jj] not in (0, k):
            return False
        return all(own[l, ii + s * dj, jj + s * di] in (0, k) for s in range(-clear, clear + 1) if s)
    for n in sorted(r.nodes.get(net, ())):
        l, i, j = n
        for di, dj in ((1, 0), (-1, 0), (0, 1), (0, -1)):
            run = []
            ii, jj = i + di, j + dj
            while len(run) < need and ok(l, ii, jj, di, dj):
                run.append((l, ii, jj))
                ii, jj = ii + di, jj + dj
            if run and (best is None or len(run) > len(best[1])):
                best = (n, run)
        if best and len(best[1]) >= need:
            break
    return best


def reserve(r, nets, cap, inside=None, max_runs=40, min_run=5, avoid=()):
    """Fixed tracks for the dummy wire of each net in `nets` (in that order, a fixed order),
    up to cap[net] nm each, chosen before any stub is drawn and independently of how long the
    stubs will be: r.reserved[net] = [(tree node, [points])]. The points are the net's (no other
    net's stub or reservation comes next to them), so a stub's length (a prefix of its tracks,
    `stub_reserved`) moves no other stub: the trim loop (vuoct8/layout/trim.py) then only
    sees its neighbours' C change smoothly. avoid: Boxes (nm) no track may enter (the circuit
    blocks: their MIM plates on Metal5/TopMetal1 and their Metal1/Metal2 lie above and below the
    router's layers, so a stub over a block couples to that block's nets)."""
    mask = np.zeros((r.ni, r.nj), dtype=bool)
    for b in avoid:
        i_a, i_b = max(0, -(-(b.x0 - W) // P) - r.i0), min(r.ni - 1, (b.x1 + W) // P - r.i0)
        j_a, j_b = max(0, -(-(b.y0 - W) // P) - r.j0), min(r.nj - 1, (b.y1 + W) // P - r.j0)
        if i_a <= i_b and j_a <= j_b:
            mask[i_a:i_b + 1, j_a:j_b + 1] = True
    ia, ib, ja, jb = 0, r.ni - 1, 0, r.nj - 1
    if inside is not None:
        ia, ib = max(ia, -(-(inside.x0 + W) // P) - r.i0), min(ib, (inside.x1 - W) // P - r.i0)
        ja, jb = max(ja, -(-(inside.y0 + W) // P) - r.j0), min(jb, (inside.y1 - W) // P - r.j0)
    r.reserved = getattr(r, "reserved", {})
    for net in nets:
        if net not in r.nodes:
            continue
        k = r.nid(net)
        need = -(-cap[net] // P)
        runs = r.reserved.setdefault(net, [])
        # the tree grows by its own reservations: a later run may start from an earlier one's end
        tree = set(r.nodes[net])
        for _ in range(max_runs):
            if need <= 0:
                break
            best = _runs(r, net, k, need, (ia, ib, ja, jb), avoid=mask)
            if not best or len(best[1]) < min_run:
                break
            n, run = best
            for m in run:
                r.own[m] = k
            r.nodes[net].update(run)
            runs.append((n, run))
            need -= len(run)
        # reserved points are no wire: the net's tree stays what was routed
        r.nodes[net] = tree
    return r.reserved


def stub_reserved(r, net, cv, length):
    """Dummy wire of about `length` nm on `net` along its reserved tracks (`reserve`), in their
    order, each a prefix of its track from its start node (an open end). A run that starts on
    an earlier run's point is drawn only if that point is drawn. Returns the length drawn."""
    need = -(-length // P)
    drawn = set(r.nodes.get(net, ()))
    done = 0
    for n, run in getattr(r, "reserved", {}).get(net, []):
        if need <= 0:
            break
        if n not in drawn:
            continue
        take = run[:need]
        keep = list(r.wires.get(net, []))
        done += r._draw([n] + take, cv, net)
        r.stubs.setdefault(net, []).extend(r.wires[net][len(keep):])
        r.wires[net] = keep
        drawn.update(take)
        need -= len(take)
    return done
