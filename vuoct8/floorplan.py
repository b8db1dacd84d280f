"""The floorplan study (issue 36): where the sixteen coils go, chosen with the coupling model
before anything is drawn.

Each candidate is a placement of the sixteen inductor2 coils (each coil's transformation in
the top cell, as vuoct8/coil_coupling.py reads them from a GDS), from which this module gives

* the K matrix: vuoct8/coil_coupling.py's Neumann sums over the coils' drawn centre lines
  (vuoct8/coils.py), over the image of the conducting plane under the substrate (the
  environment the extracted netlist carries, docs/layout.md "The coils' magnetic coupling"),
  normalised by each coil's element L as the K lines of the extraction are;
* the area: the bounding box of the coils' no-fill octagons (the kit's keep-out, GFil.i), with
  the room the circuit blocks need (their area in today's layout, build/layout/lo8_ring.gds,
  each grown by half the packer's 8 um spacing): a band between the rows for the grid
  floorplans, the octagon the spokes leave free at the centre for the spoke floorplans;
* the schematic ring with the coils at its top level and the K lines between them
  (`ring_netlist`): every core is lo8_core without its four coils (lo8_core_k), each coil is
  its series L plus inductor2_rc at the ring's level (ngspice couples only inductors named at
  the K line's own level), so the circuit is the schematic's plus the coupling;
* a ring transient with it (vuoct8/ring.py's bench, averaged-crossing phase measure).

Candidates (docs/layout.md#floorplan-study):
  a   today's grid: four columns of four coils, cores 1 2 4 3 from the left, P halves above the
      band, N halves below (mirrored), drain-tank coils next to the band;
  b   eight spokes: half-core h (OUTh) on spoke h, 45 degrees apart, its L1 inside and L2
      outside, leads towards the centre where the circuits sit. Turning the layout by one
      spoke carries every half-core's coils onto the next half-core's (OUT7 onto OUT0: the
      crossover included), so every ring link sees the same coils;
  b4  a 4 x 4 grid around a central cross that a quarter turn carries onto itself with
      OUTh -> OUTh+2 (`quad_grid`, the assignment from `search_quad`), today's coil;
  c   today's grid with the column order, the P/N rows and each column's mirror chosen by the
      coupling proxy below (`search_grid`);
  d   today's grid, wider gaps between the columns and rows;
  e   smaller coils (3 turns, w 8 um, the PCell's smallest d) on the quarter-turn grid;
      e_spokes and e_grid: the same coils on eight spokes and on today's grid arrangement;
  f   a smaller inductance with more capacitance (2 turns, w 20 um, 1.37 nH) likewise
      (f, f_spokes, f_grid).

The proxy (`proxy`): a coupling M_ab from coil b changes coil a's impedance by
j w M_ab I_b; its part in phase with a's own j w L_a I_a acts as an inductance change (x:
mistuning), its part in quadrature as a resistance (y: energy drawn from or handed to the
neighbour). Each half-core's x and y are its two coils' changes weighted by their share of the
tank's stored energy; what differs between the half-cores turns into phase error, the mean
into a frequency shift. The currents: L1 (LA on VDD) carries -v_d / (j w L), L2 (LA on the
gate-tank node) +G v_d / (j w L), G the gate-tank gain. A search heuristic only: every figure
of the table comes from a transient.
"""
import argparse
import itertools
import json
import math
import sys
import time
from pathlib import Path

import numpy as np

from . import REPO, coils, report, ring, spice
from . import inductor as ind
from .coil_coupling import coupling_table
from .pex import k_lines

REPORT = REPO / "reports/floorplan.json"
BUILD = REPO / "build/floorplan"
LAYOUT_GDS = REPO / "build/layout/lo8_ring.gds"

COIL_TODAY = (25.5, 2.1, 232.06, 2)          # w, s, d (um), nr_r: lo8_core_params.spice
LEAD_TO = -10.4      # where our coil block's leads end below the PCell (the layout's, um)
# today's grid (vuoct8/layout/assemble.py, reports/coil_coupling.json placements): columns
# 412 um apart (no-fill octagons 13.7 um apart), the drain-tank coils' lead edges 148 um apart
# across the band, each gate-tank coil's lead edge 416 um beyond its drain-tank coil's
COL_PITCH_TODAY = 412.0
BAND_TODAY = 148.0
ROW_PITCH_TODAY = 416.0
ORDER_TODAY = (1, 2, 4, 3)                   # cores from the left (assemble.ring_order)
BAND_CENTRE_TODAY = 890.0                    # y of the band's middle in today's top cell
PACK_SPACE = 8.0                             # the packer keeps blocks 8 um apart
ROUTE_MARGIN = 10.0   # um each side: one 1.4 um router wire with its space and the grid (today's
                      # box is 19.1 um wider than its coils': 5.6 um left, 13.6 um right)

TAN8 = math.tan(math.pi / 8)


# --------------------------------------------------------------------------- the coils
def devices():
    """The sixteen coils in coil_coupling's order (sorted by name)."""
    return sorted(f"CORE{j}/L{t}{s}" for j in range(1, 5) for t in (1, 2) for s in "PN")


def half_core(dev):
    """OUT index of the half-core a coil belongs to: core j's P half drives OUT(j-1), its N
    half OUT(j+3) (docs/pins.md)."""
    j, side = int(dev[4]), dev[-1]
    return j - 1 if side == "P" else j + 3


def half_core_coils(h):
    """(core, side) of half-core h, OUTh: the inverse of half_core."""
    return (h + 1, "P") if h < 4 else (h - 3, "N")


def nets(dev):
    """(LA, LB) of the coil as lo8_core instances it: L1 from VDD to the drain, L2 from the
    gate-tank node to VSS."""
    j, t, side = int(dev[4]), dev[-2], dev[-1]
    if t == "1":
        return "VDD", f"OUT{half_core(dev)}"
    return f"C{j}{side}", "VSS"


def centre_y(geom):
    """The coil's centre above its lead edge (PCell frame, um): vuoct8/coils.py's innermost
    turn centre plus half the PCell's one grid a turn."""
    w, s, d, nr = geom
    g = ind.geometry(w, s, d, nr)
    y2_0 = nr * w + (nr - 1) * s + 30 - w
    return y2_0 + w + g["d_in"] / 2 + ind.GRID * (nr - 1) / 2


def nofill_octagon(geom, matrix):
    """The coil's no-fill octagon (the kit's keep-out around it, flat-to-flat d_nofill) in
    top-cell um: (8, 2) array."""
    g = ind.geometry(*geom)
    a = g["d_nofill"] / 2
    c = a * TAN8
    yc = centre_y(geom)
    pts = np.array([(c, a), (a, c), (a, -c), (c, -a), (-c, -a), (-a, -c), (-a, c), (-c, a)]) + (0.0, yc)
    m = np.asarray(matrix, float)
    return pts @ m[:, :2].T + m[:, 2]


def placed(dev, geom, matrix):
    """One coil placed: coil_coupling's dict (device, nets, geometry, matrix, centre line)."""
    w, s, d, nr = geom
    a, b = nets(dev)
    P = coils.transform(coils.centre_line(w, s, d, nr, lead_to=LEAD_TO), matrix)
    return dict(device=dev, net_a=a, net_b=b, w=w, s=s, d=d, nr_r=int(nr), matrix=[list(map(float, r)) for r in matrix],
                lead_to=LEAD_TO, path=P)


# --------------------------------------------------------------------------- floorplans
def grid(geom=COIL_TODAY, col_gap=None, row_gap=None, band=BAND_TODAY, order=ORDER_TODAY,
         pn_swap=(False,) * 4, mirror=(False,) * 4):
    """Four columns of four coils (today's grid by default). col_gap / row_gap: the no-fill
    octagons' gaps between columns / between a drain-tank coil and its gate-tank coil (today
    13.7 and 17.7 um); band: the lead edges' distance across the band. order: cores from the
    left. pn_swap[c]: column c holds its core's N half above the band; mirror[c]: column c is
    mirrored about its axis (the winding sense as the neighbours see it reverses)."""
    dnf = ind.geometry(*geom)["d_nofill"]
    d_today = ind.geometry(*COIL_TODAY)["d_nofill"]
    col_pitch = dnf + (COL_PITCH_TODAY - d_today if col_gap is None else col_gap)
    row_pitch = dnf + (ROW_PITCH_TODAY - d_today if row_gap is None else row_gap)
    y_mid = BAND_CENTRE_TODAY
    out = []
    for c, j in enumerate(order):
        x = c * col_pitch
        sx = -1.0 if mirror[c] else 1.0
        up, down = ("N", "P") if pn_swap[c] else ("P", "N")
        rows = [(f"L1{up}", y_mid + band / 2, 1.0), (f"L2{up}", y_mid + band / 2 + row_pitch, 1.0),
                (f"L1{down}", y_mid - band / 2, -1.0), (f"L2{down}", y_mid - band / 2 - row_pitch, -1.0)]
        for name, y, sy in rows:
            out.append(placed(f"CORE{j}/{name}", geom, [[sx, 0.0, x], [0.0, sy, y]]))
    return sorted(out, key=lambda p: p["device"])


def _spoke_matrix(theta, r):
    """A coil with its lead edge at radius r on the spoke at angle theta, leads to the centre."""
    phi = theta - math.pi / 2
    c, s = math.cos(phi), math.sin(phi)
    return [[c, -s, r * math.cos(theta)], [s, c, r * math.sin(theta)]]


def spokes(geom=COIL_TODAY, gap=None, row_gap=None, r1=None, block_area=None):
    """Eight spokes, half-core h on spoke h at 90 - 45 h degrees (clockwise from the top, so a
    turn by -45 degrees carries OUTh onto OUTh+1), its L1's lead edge at radius r1 and its L2
    beyond it, leads inward. r1: the smallest radius at which neighbouring no-fill octagons
    keep `gap` (today's column gap) and the centre octagon holds `block_area` (um^2)."""
    d_today = ind.geometry(*COIL_TODAY)["d_nofill"]
    gap = COL_PITCH_TODAY - d_today if gap is None else gap
    dnf = ind.geometry(*geom)["d_nofill"]
    row_pitch = dnf + (ROW_PITCH_TODAY - d_today if row_gap is None else row_gap)

    def build(r):
        out = []
        for h in range(8):
            th = math.pi / 2 - h * math.pi / 4
            j, side = half_core_coils(h)
            out.append(placed(f"CORE{j}/L1{side}", geom, _spoke_matrix(th, r)))
            out.append(placed(f"CORE{j}/L2{side}", geom, _spoke_matrix(th, r + row_pitch)))
        return sorted(out, key=lambda p: p["device"])

    if r1 is None:
        r = dnf / 2
        while True:
            pl = build(r)
            ok = min_gap(pl, geom) >= gap - 1e-6
            if ok and block_area is not None:
                ok = centre_room(r) >= block_area
            if ok:
                break
            r += 1.0
        r1 = r
    pl = build(r1)
    for p in pl:
        p["r1"] = r1
    return pl


def centre_room(r1):
    """Area (um^2) of the octagon the eight drain-tank coils' lead edges leave at the centre,
    less the leads' 10.4 um."""
    ri = r1 + LEAD_TO
    return 8 * ri * ri * TAN8


# --------------------------------------------------------------------------- geometry checks
def _sep_axis_gap(A, B):
    """Gap between two convex polygons (0 if they overlap), by the separating axes."""
    best = -math.inf
    for P in (A, B):
        n = len(P)
        for i in range(n):
            e = P[(i + 1) % n] - P[i]
            ax = np.array([e[1], -e[0]]) / math.hypot(*e)
            pa, pb = A @ ax, B @ ax
            best = max(best, pb.min() - pa.max(), pa.min() - pb.max())
    return max(best, 0.0)


def min_gap(pl, geom=None):
    """Smallest gap (um) between two coils' no-fill octagons (octagons of a regular shape: the
    largest separating-axis gap is their distance when one flat faces the other)."""
    octs = [nofill_octagon((p["w"], p["s"], p["d"], p["nr_r"]), p["matrix"]) for p in pl]
    g = math.inf
    for i in range(len(octs)):
        for j in range(i + 1, len(octs)):
            g = min(g, _sep_axis_gap(octs[i], octs[j]))
    return g


def bbox(pl):
    octs = np.vstack([nofill_octagon((p["w"], p["s"], p["d"], p["nr_r"]), p["matrix"]) for p in pl])
    return [float(octs[:, 0].min()), float(octs[:, 1].min()), float(octs[:, 0].max()), float(octs[:, 1].max())]


def block_area_today(gds=LAYOUT_GDS, top="lo8_ring"):
    """The circuit blocks' area in today's layout (um^2): every instance of the top cell that
    is not a coil block and not a router via, each bounding box grown by half the packer's
    spacing on every side; and the plain sum beside it."""
    import klayout.db as kdb
    if not Path(gds).is_file():
        raise ValueError(f"floorplan: {Path(gds).relative_to(REPO) if Path(gds).is_relative_to(REPO) else gds} "
                         "is missing: run `make layout`")
    ly = kdb.Layout()
    ly.read(str(gds))
    tc = ly.cell(top)
    plain = grown = 0.0
    n = 0
    for inst in tc.each_inst():
        name = ly.cell(inst.cell_index).name
        if name.startswith("via_") or "_l1" in name or "_l2" in name:
            continue                    # router vias; the coil blocks (c<k>_core<k>_l1p ...)
        b = inst.dbbox()
        plain += b.area()
        grown += (b.width() + PACK_SPACE) * (b.height() + PACK_SPACE)
        n += 1
    return dict(blocks=n, area_um2=plain, area_grown_um2=grown)


def area(pl, kind, block_area_um2):
    """The candidate's bounding box (um) and area (mm^2): the box of the coils' no-fill
    octagons. Grid: if the band the rows were placed around is lower than the blocks need
    (their grown area over the array's width; no credit for the corners between the
    octagons, which the packer also uses), the box grows by the difference. Spokes: the
    blocks sit in the centre octagon, which `spokes` made large enough; the quarter-turn grid:
    in its central cross, which quad_band made wide enough. Every box then grows by
    ROUTE_MARGIN on each side."""
    x0, y0, x1, y1 = bbox(pl)
    out = dict(coil_bbox_um=[x0, y0, x1, y1], kind=kind)
    if kind == "grid":
        need = block_area_um2 / (x1 - x0)
        drawn = _band_of(pl)
        extra = max(0.0, need - drawn)
        out.update(band_needed_um=need, band_placed_um=drawn, band_added_um=extra)
        y1 += extra
    # a routing channel round the array: wires that leave a coil's lead on the array's edge
    # and run back to the blocks (today's layout needed one round its left column)
    x0, y0, x1, y1 = x0 - ROUTE_MARGIN, y0 - ROUTE_MARGIN, x1 + ROUTE_MARGIN, y1 + ROUTE_MARGIN
    out["route_margin_um"] = ROUTE_MARGIN
    out.update(bbox_um=[x0, y0, x1, y1], width_um=x1 - x0, height_um=y1 - y0,
               area_mm2=(x1 - x0) * (y1 - y0) * 1e-6)
    return out


def _band_of(pl):
    ys = sorted({round(p["matrix"][1][2], 6) for p in pl if "/L1" in p["device"]})
    return ys[-1] - ys[0] if len(ys) == 2 else 0.0


# --------------------------------------------------------------------------- coupling
def k_matrix(pl, n=None):
    """K of the placed coils over the image plane, each M normalised by the two coils'
    element L (the segment sum the netlist's L carries), diagonal 1."""
    n = n or ind.N_FILAMENTS
    M, _ = coupling_table(pl, n=n, image_depth=coils.IMAGE_DEPTH)
    l_el = np.array([ind.l_segment_sum(p["w"], p["s"], p["d"], p["nr_r"]) for p in pl])
    K = M / np.sqrt(np.outer(l_el, l_el))
    np.fill_diagonal(K, 1.0)
    return K


def ring_neighbour_k(devs, K):
    """The largest |k| between coils of ring-neighbour half-cores (OUTh, OUTh+1), and between
    coils of half-cores that are not neighbours and not one core's two halves."""
    nb, other = 0.0, 0.0
    for i, a in enumerate(devs):
        for j, b in enumerate(devs):
            if j <= i:
                continue
            ha, hb = half_core(a), half_core(b)
            d = (hb - ha) % 8
            if d in (1, 7):
                nb = max(nb, abs(K[i][j]))
            elif d not in (0, 4):
                other = max(other, abs(K[i][j]))
    return nb, other


def proxy(devs, K, gain_gd):
    """The proxy (module doc) per half-core, OUT0..OUT7: x, the relative inductance change
    (the part of each neighbour's induced voltage in phase with the coil's own: mistuning),
    and y, the part in quadrature (a resistance: energy drawn from or handed to the
    neighbour), each coil weighted by its share of the tank's stored energy. (8,), (8,)."""
    p1, p2 = 1 / (1 + gain_gd ** 2), gain_gd ** 2 / (1 + gain_gd ** 2)
    amp = {"1": -1.0, "2": gain_gd}            # sign and size of v across the coil, per v_d
    x, y = np.zeros(8), np.zeros(8)
    for i, a in enumerate(devs):
        ha, ta = half_core(a), a[-2]
        for j, b in enumerate(devs):
            if i == j:
                continue
            hb, tb = half_core(b), b[-2]
            dphi = -math.pi / 4 * (hb - ha)
            wgt = (p1 if ta == "1" else p2) * K[i][j] * amp[tb] / amp[ta]
            x[ha] += wgt * math.cos(dphi)
            y[ha] += wgt * math.sin(dphi)
    return x, y


# Degrees of worst adjacent error per unit spread of y and of x: the searches' ranking
# weights, read off as error over spread of three scratch transients of issue 36's session
# (not in the report: today's grid 16.2 deg at a y spread of 48.3e-3; the grid with 150 um
# gaps 6.1 deg at 18.3e-3; a quarter-turn grid of today's coil 5.7 deg at an x spread of
# 49.5e-3 and a y spread near 0). A ranking only:
# `study` fits them again on its own runs and reports the fit beside the transients.
PROXY_DEG_PER_SPREAD = (335.0, 115.0)


def proxy_rank(row):
    """The searches' sort key: the estimated worst error from a row's (y spread, x spread)."""
    return PROXY_DEG_PER_SPREAD[0] * row[0] + PROXY_DEG_PER_SPREAD[1] * row[1]


def proxy_spread(devs, K, gain_gd):
    """(spread of y, spread of x): max - min over the eight half-cores."""
    x, y = proxy(devs, K, gain_gd)
    return float(np.ptp(y)), float(np.ptp(x))


# --------------------------------------------------------------------------- the study netlist
CORE_NETLIST = REPO / "blocks/lo8_core/netlist/lo8_core.spice"
RING_NETLIST = REPO / "blocks/lo8_ring/netlist/lo8_ring.spice"
AAC_NETLIST = REPO / "blocks/lo8_aac/netlist/lo8_aac.spice"


def core_k_text():
    """lo8_core without its four coils, as lo8_core_k (the coils go to the ring's level)."""
    out = []
    for ln in CORE_NETLIST.read_text().splitlines():
        t = ln.split()
        if t and t[0] in ("XL1P", "XL1N", "XL2P", "XL2N"):
            continue
        if ln.startswith(".subckt lo8_core ") or ln.startswith(".ends lo8_core") and not ln.startswith(".ends lo8_core_"):
            ln = ln.replace("lo8_core", "lo8_core_k", 1)
        if ln.startswith(".subckt lo8_capbit"):
            break                       # lo8_capbit stays in lo8_core.spice (included too)
        out.append(ln)
    if not any(l.startswith(".ends lo8_core_k") for l in out):
        raise ValueError("floorplan: lo8_core.spice's subckt did not end where expected")
    return "\n".join(out)


def aac_all_text():
    """lo8_aac_all: the amplitude loop sensing every core's drains (eight followers of a
    quarter of one follower's width each into the same peak node): the question whether the
    ring's floor comes from sensing core 1 alone (issue 36, item 6)."""
    out = []
    for ln in AAC_NETLIST.read_text().splitlines():
        t = ln.split()
        if ln.startswith(".subckt lo8_aac "):
            ln = ".subckt lo8_aac_all VDD VSS D0 D1 D2 D3 D4 D5 D6 D7 VBG VBT"
        elif ln.startswith(".ends"):
            ln = ".ends lo8_aac_all"
        elif t and t[0] in ("XMD1", "XMD2"):
            if t[0] == "XMD2":
                continue
            ln = "\n".join(f"XMD{k} VDD D{k} PK VSS sg13_lv_nmos w={{aac_md_w/4}} l=0.13u ng=1" for k in range(8))
        out.append(ln)
    return "\n".join(out)


def ring_netlist(pl, K, path, aac_all=False, k_min=1e-4):
    """Write the study ring: lo8_core_k cores, the sixteen coils at the ring's level with the
    K lines of `K` (None: no K lines), as subckt lo8_ring (the bench's name)."""
    from .pex import net_name
    lines = ["* floorplan study ring (vuoct8/floorplan.py): the schematic ring, its coils at the top",
             "* level with the K lines of one candidate floorplan", core_k_text(), ""]
    if aac_all:
        lines += [aac_all_text(), ""]
    devs = [p["device"] for p in pl]
    for ln in RING_NETLIST.read_text().splitlines():
        t = ln.split()
        if t and t[0].startswith("XCORE"):
            ln = ln.replace(" lo8_core", " lo8_core_k")
        if aac_all and t and t[0] == "XAAC":
            ln = "XAAC VDD VSS " + " ".join(f"OUT{k}" for k in range(8)) + " VBG VBT lo8_aac_all"
        if ln.startswith(".ends"):
            for p in pl:
                lines += ind.elements(net_name(p["device"]), p["net_a"], p["net_b"], "VSS",
                                      p["w"], p["s"], p["d"], p["nr_r"])
            if K is not None:
                lines += k_lines(devs, K, k_min)
        lines.append(ln)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def coil_branch_names(text):
    """The bench's coil currents (l.xlo.xcore1.xl1p.l1#branch) as the study netlist's names."""
    import re
    return re.sub(r"\bl\.xlo\.xcore(\d)\.xl(\d)([pn])\.l1#branch", r"l.xlo.l_coil_core\1_l\2\3#branch", text)


# --------------------------------------------------------------------------- runs
def study_netlists(study_path):
    """The bench's includes: the schematic's files with the study ring in place of lo8_ring
    (lo8_core.spice stays for lo8_capbit and is harmless: lo8_core is not instanced)."""
    return [n for n in ring.NETLISTS if n.name != "lo8_ring.spice"] + [Path(study_path)]


def run_one(args):
    """One ring transient of a candidate: (key, figures). args: key, study netlist (None: the
    schematic ring itself), params file, corner name (vuoct8.charz.CI_CORNERS), seed, span,
    run folder."""
    key, study, params, corner, seed, span, run_dir = args
    from .charz import CI_CORNERS
    from .design import libs
    c = CI_CORNERS[corner]
    netlists = ring.NETLISTS if study is None else study_netlists(study)
    d = ring.deck(corner_libs=libs(c["mos"], c["pas"]), temp=c["temp"], vdd=c["vdd"], params=params,
                  netlists=netlists, seed=seed, **span)
    if study is not None:
        d = coil_branch_names(d)
    t0 = time.time()
    try:
        fig = ring.figures(spice.run(d, Path(run_dir) / key, "lo8_ring_tran"))
    except (spice.SimError, ValueError) as e:
        return key, dict(oscillating=False, error=str(e).splitlines()[0])
    keep = ("oscillating", "f", "adj_err_deg", "worst_adj_err_deg", "adj_err_1x_deg", "worst_adj_err_1x_deg",
            "right_mode", "drain_amp", "i_core", "i_core_max", "gain_gd", "crossings_averaged")
    out = {k: fig.get(k) for k in keep}
    out["seconds"] = time.time() - t0
    return key, out


SPAN = dict(tstop=ring.LONG["tstop"], tm=ring.LONG["tm"], tstep=10e-12)   # 220-260 ns window, 10 ps
# with the coils coupled, runs of one candidate from different seeds differ by about 0.1 deg a
# link at 220-260 ns (the bench noise's size does not matter: a quarter of it gave the same
# figure; the start does): the chosen candidate also runs to 420 ns
SPAN_LONG = dict(tstop=420e-9, tm=380e-9, tstep=10e-12)


def search_grid(geom=COIL_TODAY, gain_gd=1.35, n=2):
    """Candidate c: on today's grid, every column order (up to the mirror image of the whole),
    P/N rows and column mirror, ranked by the proxy's spread. The couplings between slots are
    computed once per pair of mirror states (n filaments), then each assignment's K is read
    from them. Returns [(spread of y, spread of x, order, pn_swap, mirror)] best first (by
    proxy_rank)."""
    base = grid(geom)                       # slot geometry: today's rows and pitches
    slots = []                              # (column, device suffix) of every slot
    for p in base:
        j = int(p["device"][4])
        slots.append((ORDER_TODAY.index(j), p["device"][6:]))
    # M between slots of different columns for each pair of mirror states of the two columns
    mirrored = {m: grid(geom, mirror=(m,) * 4) for m in (False, True)}
    l_el = ind.l_segment_sum(*geom)
    from .coupling import mutual_image
    S = len(base)
    Mt = {}
    for mi, mj in itertools.product((False, True), repeat=2):
        pa, pb = mirrored[mi], mirrored[mj]
        M = np.zeros((S, S))
        for a in range(S):
            for b in range(S):
                if a != b and slots[a][0] != slots[b][0]:
                    if mi == mj and b < a:
                        M[a, b] = M[b, a]            # one mirror state: M is symmetric
                        continue
                    M[a, b] = mutual_image(pa[a]["path"], pa[a]["w"], pb[b]["path"], pb[b]["w"], coils.IMAGE_DEPTH, n=n)
        Mt[(mi, mj)] = M / l_el
    # within a column the slots keep their relative places whatever the column holds: the
    # column's own couplings (mirror applies to the whole column alike) come from mirror False
    own = k_matrix(base, n=n)
    devs = devices()
    idx_slot = {(slots[a][0], slots[a][1]): a for a in range(S)}
    res = []
    for order in itertools.permutations((1, 2, 3, 4)):
        if order[0] > order[-1]:
            continue                         # the mirror image of the whole grid: same K
        for pn in itertools.product((False, True), repeat=4):
            for mir in itertools.product((False, True), repeat=4):
                # device -> slot
                where = {}
                for c, j in enumerate(order):
                    up, down = ("N", "P") if pn[c] else ("P", "N")
                    for t in ("1", "2"):
                        where[f"CORE{j}/L{t}{up}"] = idx_slot[(c, f"L{t}P")]
                        where[f"CORE{j}/L{t}{down}"] = idx_slot[(c, f"L{t}N")]
                K = np.eye(16)
                for i, a in enumerate(devs):
                    for k, b in enumerate(devs):
                        if i == k:
                            continue
                        sa, sb = where[a], where[b]
                        ca, cb = slots[sa][0], slots[sb][0]
                        if ca == cb:
                            K[i, k] = own[sa, sb]
                        else:
                            K[i, k] = Mt[(mir[ca], mir[cb])][sa, sb]
                sy, sx = proxy_spread(devs, K, gain_gd)
                res.append((sy, sx, order, pn, mir))
    res.sort(key=proxy_rank)
    return res


# --------------------------------------------------------------------------- the 4 x 4 grid turned onto itself
# Orientations of a coil in its slot: a turn by q x 90 degrees, mirrored (x -> -x first) or
# not; the PCell's leads point down (-y) before the turn.
def _orient(q, mirror):
    c, s = [(1, 0), (0, 1), (-1, 0), (0, -1)][q % 4]
    R = np.array([[c, -s], [s, c]], float)
    return R @ np.diag([-1.0 if mirror else 1.0, 1.0])


# the turns that point a slot's leads at the central cross or the array's edge (slots as
# quad_slots: 0 inner-inner, 1 outer-inner, 2 inner-outer, 3 outer-outer)
LEAD_TURNS = {0: (0, 3), 1: (0, 1), 2: (2, 3), 3: (1, 2)}
BAND_TURNS = {0: (0, 3), 1: (0,), 2: (3,), 3: ()}     # of those, the ones facing the cross


def quad_slots(geom, gap=None, band=0.0):
    """Centres (um) of the four slots of the first quadrant of a 4 x 4 grid around a central
    cross `band` wide: (inner, inner), (outer, inner), (inner, outer), (outer, outer)."""
    d_today = ind.geometry(*COIL_TODAY)["d_nofill"]
    gap = COL_PITCH_TODAY - d_today if gap is None else gap
    p = ind.geometry(*geom)["d_nofill"] + gap
    s1, s2 = band / 2 + p / 2, band / 2 + 3 * p / 2
    return [(s1, s1), (s2, s1), (s1, s2), (s2, s2)]


QUAD_ROLES = [(0, "1"), (0, "2"), (1, "1"), (1, "2")]     # the coils of quadrant I: (half-core, L)


def _quad_matrix(slots, yc, state, turn):
    """The transformation of a coil in slot state = (slot, q, mirror) of quadrant I, the whole
    then turned by `turn` quarter turns: the PCell frame's coil centre (0, yc) lands on the
    (turned) slot centre."""
    slot, q, mir = state
    Rt = _orient(turn, False)
    O = Rt @ _orient(q, mir)
    c = Rt @ np.array(slots[slot])
    tvec = c - O @ np.array([0.0, yc])
    return [[O[0, 0], O[0, 1], tvec[0]], [O[1, 0], O[1, 1], tvec[1]]]


def quad_grid(geom, assign, gap=None, band=0.0):
    """A 4 x 4 grid that a quarter turn carries onto itself with OUTh -> OUTh+2: quadrant I
    holds half-cores 0 and 1 (OUT0, OUT1: cores 1 and 2, P halves), quadrant II (a quarter
    turn anticlockwise) half-cores 2 and 3, and so on; the N half of core j sits in the
    opposite quadrant of its P half. assign: for L1 and L2 of half-cores 0 and 1, in the
    order (h0 L1, h0 L2, h1 L1, h1 L2), a tuple (slot index 0..3, q, mirror)."""
    slots = quad_slots(geom, gap, band)
    yc = centre_y(geom)
    out = []
    for turn in range(4):
        for (h0, t), state in zip(QUAD_ROLES, assign):
            j, side = half_core_coils(h0 + 2 * turn)
            out.append(placed(f"CORE{j}/L{t}{side}", geom, _quad_matrix(slots, yc, state, turn)))
    return sorted(out, key=lambda p: p["device"])


def search_quad(geom, gap=None, band=0.0, gain_gd=1.35, n=2, l1_to_band=True):
    """Every assignment of the quarter-turn grid (slots, turns, mirrors of the four coils of
    quadrant I; the rest follow by the turn), ranked by the proxy: a quarter turn makes
    y_h = y_{h+2}, so what is left is the difference between the even and the odd
    half-cores. Mutual inductances between base states and turned copies of base states are
    computed once (a turn of both coils leaves M as it is). l1_to_band: the drain-tank coils'
    leads face the central cross, where the pairs, the tank capacitors and the supply are (the
    gate-tank coils' may face the edge: their node reaches the core through one wire round
    the coil). Returns [(spread of y, spread of x, assign)] best first."""
    from .coupling import mutual_image
    slots = quad_slots(geom, gap, band)
    states = [(s, q, m) for s in range(4) for q in range(4) for m in (False, True)]
    yc = centre_y(geom)
    l_el = ind.l_segment_sum(*geom)

    def path(state, turn):
        return placed("CORE1/L1P", geom, _quad_matrix(slots, yc, state, turn))["path"]

    # a coil's leads must face the central cross (the circuits) or the array's edge: leads
    # facing a neighbour across the gap would run into that neighbour's (they protrude 10.4 um
    # into a 13.7 um gap; two such leads overlap). Lead direction after turn q: -y, +x, +y, -x
    states = [st for st in states if st[1] in LEAD_TURNS[st[0]]]
    base = {st: path(st, 0) for st in states}
    turned = {(st, t): path(st, t) for st in states for t in range(4)}
    w = geom[0]
    cache = {}

    def k(sa, sb, t):
        """k between coil sa (turn 0) and coil sb turned by t quarter turns."""
        key = (sa, sb, t)
        if key not in cache:
            if t == 0 and sa[0] == sb[0]:
                cache[key] = 1.0 if sa == sb else math.nan
            else:
                cache[key] = mutual_image(base[sa], w, turned[(sb, t)], w, coils.IMAGE_DEPTH, n=n) / l_el
        return cache[key]

    p1, p2 = 1 / (1 + gain_gd ** 2), gain_gd ** 2 / (1 + gain_gd ** 2)
    amp = {"1": -1.0, "2": gain_gd}
    res = []
    for perm in itertools.permutations(range(4)):
        for qs in itertools.product(*[LEAD_TURNS[perm[i]] for i in range(4)]):
            for ms in itertools.product((False, True), repeat=4):
                st = [(perm[i], qs[i], ms[i]) for i in range(4)]
                if l1_to_band and not all(st[i][1] in BAND_TURNS[st[i][0]] for i in (0, 2)):
                    continue
                x, y = np.zeros(2), np.zeros(2)
                for i, (ha, ta) in enumerate(QUAD_ROLES):
                    for jb, (hb0, tb) in enumerate(QUAD_ROLES):
                        for t in range(4):
                            if t == 0 and i == jb:
                                continue
                            hb = hb0 + 2 * t
                            kk = k(st[i], st[jb], t)
                            dphi = -math.pi / 4 * (hb - ha)
                            wgt = (p1 if ta == "1" else p2) * kk * amp[tb] / amp[ta]
                            x[ha] += wgt * math.cos(dphi)
                            y[ha] += wgt * math.sin(dphi)
                res.append((float(abs(y[0] - y[1])), float(abs(x[0] - x[1])), tuple(st)))
    res.sort(key=proxy_rank)
    return res


def quad_band(geom, block_area_um2, gap=None):
    """The central cross's width B that holds the blocks: its area B^2 + 8 p B (two arms of
    B x (4p + B), their crossing counted once; p the slot pitch) equals the blocks' grown area."""
    d_today = ind.geometry(*COIL_TODAY)["d_nofill"]
    gap = COL_PITCH_TODAY - d_today if gap is None else gap
    p = ind.geometry(*geom)["d_nofill"] + gap
    return -4 * p + math.sqrt(16 * p * p + block_area_um2)


# --------------------------------------------------------------------------- electrical cost
def tank_ac(params, f_centre, run_dir, extra_c=0.0):
    """The core's tank as the oscillator loads it (vuoct8.charz's AC tank bench) with the
    candidate's sizes: resonance, Q and R per side. extra_c (F): a capacitor to ground on
    each drain besides (what a tuning step adds there)."""
    from . import wiring
    from .charz import TANK_BENCH, tank_includes
    from .design import CORNER_LIBS, load_design
    cfg = load_design()
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    code = cfg["code_nominal"]
    deck = spice.fill(TANK_BENCH.read_text(), corner_libs=CORNER_LIBS["tt"], params=params,
                      netlists=tank_includes(run_dir), vdd=1.0, iref=cfg["bias"]["iref"], vtune=cfg["vtune_mid"],
                      b0=(code & 1) * 1.0, b1=((code >> 1) & 1) * 1.0, fstart=0.9 * f_centre, fstop=1.1 * f_centre,
                      wire_caps=wiring.bench_caps(wiring.core_nodes("xt", dict(DP="DP", DN="DN", CP="CP", CN="CN")))
                      + (f"\nCXTRA_P DP 0 {extra_c:.6e}\nCXTRA_N DN 0 {extra_c:.6e}" if extra_c else ""))
    m = spice.run(deck, run_dir, "lo8_core_tank_ac")
    w = 2 * math.pi * m["f_tank"]
    return dict(f_tank=m["f_tank"], q=w / 2 * m["dbdw"] / m["g_tank"], r_side=0.5 / m["g_tank"], gm_m1=m["gm_m1"])


def pn_eq26(f, v, tank, M):
    from .theory.phasenoise import eq26_phase_noise_dbc
    return eq26_phase_noise_dbc(f, 1e6, tank["r_side"], v, tank["q"], M)


def tuning_per_pf(sizing):
    """df/f for 1 pF more on each drain (the bank's and the varactor's C act there), from the
    sizing's dual-tank model (theory/dualtank.resonances): how far the same tuning C moves
    this tank. A model figure; the ring's tuning runs measure today's."""
    from .theory.dualtank import resonances
    t = sizing["tank"]
    _, w0 = resonances(t["L1"], t["C1_total"], t["L2"], t["C2"], t["Cx"])
    _, w1 = resonances(t["L1"], t["C1_total"] + 1e-12, t["L2"], t["C2"], t["Cx"])
    return (w1 - w0) / w0


def coil_self_resonance(geom, f_band=2.33e9, c_error=0.5):
    """The coil model's self-resonance, and what an error of c_error in its capacitances would
    move: the self-resonance by 1/sqrt(1 + c_error), the tank by the coil's equivalent C
    (1/(w_srf^2 L)) times c_error against the tank's C at the band's top."""
    w, s, d, nr = geom
    c = ind.characterise(w, s, d, nr, 2.3e9)
    L = c["L_se"]
    c_self = 1 / ((2 * math.pi * c["srf_se"]) ** 2 * L)
    c_tank = 1 / ((2 * math.pi * f_band) ** 2 * L)
    return dict(L_nH=L * 1e9, Q=c["Q_se"], srf_ghz=c["srf_se"] / 1e9,
                srf_if_c_high_ghz=c["srf_se"] / math.sqrt(1 + c_error) / 1e9,
                srf_over_band=c["srf_se"] / f_band, c_self_fF=c_self * 1e15, c_tank_fF=c_tank * 1e15,
                f_shift_if_c_high_pct=-50 * c_error * c_self / c_tank)


# --------------------------------------------------------------------------- the study
# The coils of the study (w, s, d um, nr_r): today's; e, three turns of 8 um at the PCell's
# smallest d (about 2.2 nH); f, two turns of 20 um at its smallest d (about 1.37 nH)
COILS = {"today": COIL_TODAY, "e": (8.0, 2.1, 123.98, 3), "f": (20.0, 2.1, 174.24, 2)}
# each coil's sizing: the committed design for today's; e needs one more replica unit in the
# bias (rep_n 17: its tank's Rp is lower, the swing fell short with 16)
REP_N = {"today": None, "e": 17, "f": 16}
WIDE_GAP = 150.0      # candidate d: the gaps between columns and between rows (um)
SEEDS_FLOOR = (1, 2, 3, 4)
SEEDS_CHOSEN = (1, 2, 3)


def candidates(block_area_um2):
    """[(name, what, coil, kind, placements, how)] of the study, in the table's order; `how`
    holds what builds the placements again (the searches' choices, the band, r1)."""
    out = []
    T, E, F = COILS["today"], COILS["e"], COILS["f"]
    out.append(("a", "today's grid (cores 1 2 4 3 in columns), today's coil", "today", "grid", grid(T), {}))
    sp = spokes(T, block_area=block_area_um2)
    out.append(("b", "eight spokes, today's coil", "today", "spokes", sp, dict(r1=sp[0]["r1"])))
    band = quad_band(T, block_area_um2)
    q = search_quad(T, band=band)[0]
    out.append(("b4", "4 x 4 grid a quarter turn maps onto itself (OUTh -> OUTh+2), today's coil", "today", "quad",
                quad_grid(T, q[2], band=band), dict(band=band, assign=q[2])))
    best = search_grid(T)[0]
    out.append(("c", f"today's grid, columns {'-'.join(map(str, best[2]))}, P/N rows swapped in columns "
                     f"{[i + 1 for i, s in enumerate(best[3]) if s]}, columns {[i + 1 for i, s in enumerate(best[4]) if s]} "
                     "mirrored (the proxy's best)", "today", "grid",
                grid(T, order=best[2], pn_swap=best[3], mirror=best[4]),
                dict(order=best[2], pn_swap=best[3], mirror=best[4])))
    out.append(("d", f"today's grid, {WIDE_GAP:g} um between columns and between rows", "today", "grid",
                grid(T, col_gap=WIDE_GAP, row_gap=WIDE_GAP), dict(col_gap=WIDE_GAP, row_gap=WIDE_GAP)))
    for cname, geom in (("e", E), ("f", F)):
        band = quad_band(geom, block_area_um2)
        q = search_quad(geom, band=band)[0]
        what = ("3 turns, w 8 um" if cname == "e" else "2 turns, w 20 um, 1.37 nH")
        out.append((cname, f"4 x 4 quarter-turn grid, smaller coil ({what})", cname, "quad",
                    quad_grid(geom, q[2], band=band), dict(band=band, assign=q[2])))
        sp = spokes(geom, block_area=block_area_um2)
        out.append((f"{cname}_spokes", f"eight spokes, smaller coil ({what})", cname, "spokes", sp, dict(r1=sp[0]["r1"])))
        out.append((f"{cname}_grid", f"today's grid arrangement, smaller coil ({what})", cname, "grid", grid(geom), {}))
    return out


def _size_variant(coil, root):
    """The core sized for one of the study's coils: (params file, sizing report dict).
    Today's coil: the committed design. The others: vuoct8/design.py's sizing of the committed
    design with the coil (and REP_N) changed, written into the study's folder."""
    import copy
    from . import design
    if REP_N[coil] is None and COILS[coil] == COIL_TODAY:
        return design.PARAMS, json.loads(report.read_path(design.REPORT).read_text())
    cfg = copy.deepcopy(design.load_design())
    cfg["tank_geometry"] = {"tank_l1": list(COILS[coil]), "tank_l2": list(COILS[coil])}
    cfg["bias"]["rep_n"] = REP_N[coil]
    d = Path(root) / f"size_{coil}"
    d.mkdir(parents=True, exist_ok=True)
    out = design.size(cfg, run_dir=d / "run", verbose=False, params_path=d / "params.spice",
                      report_path=d / "sizing.json")
    return d / "params.spice", out


def _worst_key(r):
    """A run's worst adjacent error; a run that did not oscillate, ran in the wrong mode or
    has no figure counts as infinitely wrong."""
    w = r.get("worst_adj_err_deg")
    return w if r.get("oscillating") and r.get("right_mode") and w is not None else math.inf


def smallest_within_budget(cands, budget=None, n=2):
    """The n candidates of least area whose TT run is within the budget: cands {name: (area,
    run figures)}. Returns their names, smallest area first."""
    budget = ERROR_BUDGET_DEG if budget is None else budget
    ok = sorted((a, name) for name, (a, r) in cands.items() if _worst_key(r) <= budget)
    return [name for _, name in ok[:n]]


def best_at_area(cands, area_limit):
    """The candidate with the least TT error among those within the area limit: (name,
    worst error), or (None, None) when none fits."""
    fit = sorted((_worst_key(r), a, name) for name, (a, r) in cands.items() if a <= area_limit)
    return (fit[0][2], fit[0][0]) if fit else (None, None)


def worst_over_runs(runs):
    """The largest worst-adjacent error over several runs of one candidate (inf if any run
    has none)."""
    return max(_worst_key(r) for r in runs)


def study(jobs=None, root=BUILD, out=REPORT):
    """The whole study -> reports/floorplan.json (see the module doc and docs/layout.md)."""
    from . import design
    from .parallel import default_jobs, pmap
    jobs = jobs or default_jobs()
    root = Path(root)
    runs = root / "runs"
    ba = block_area_today()
    cfg = design.load_design()
    g_gd = cfg["gain_gd"]
    sized = {c: _size_variant(c, root) for c in COILS}
    cands = candidates(ba["area_grown_um2"])
    devs = devices()
    rows, items = {}, []
    for name, what, coil, kind, pl, how in cands:
        K = k_matrix(pl)
        nb, other = ring_neighbour_k(devs, K)
        sy, sx = proxy_spread(devs, K, g_gd)
        path = ring_netlist(pl, K, root / f"lo8_ring_{name}.spice")
        rows[name] = dict(what=what, coil=coil, geometry=list(COILS[coil]), kind=kind,
                          area=area(pl, kind, ba["area_grown_um2"]), min_gap_um=min_gap(pl),
                          k_ring_neighbours_max=nb, k_others_max=other, proxy_y_spread=sy, proxy_x_spread=sx,
                          placements=[dict(device=p["device"], matrix=p["matrix"]) for p in pl],
                          k=K.round(6).tolist())
        rows[name]["how"] = json.loads(json.dumps(how, default=lambda v: bool(v) if isinstance(v, np.bool_) else float(v)))
        items.append((f"{name}_tt_s1", path, sized[coil][0], "tt", 1, SPAN, runs))
    # the ring's own floor: the schematic (no coupling), several seeds; the same with the
    # amplitude loop sensing every core; and each smaller coil's sizing without coupling
    for s in SEEDS_FLOOR:
        items.append((f"schematic_tt_s{s}", None, design.PARAMS, "tt", s, SPAN, runs))
    aac = ring_netlist(grid(), None, root / "lo8_ring_aac_all.spice", aac_all=True)
    for s in SEEDS_FLOOR[:2]:
        items.append((f"aac_all_tt_s{s}", aac, design.PARAMS, "tt", s, SPAN, runs))
    for c in ("e", "f"):
        items.append((f"{c}_nok_tt_s1", ring_netlist(grid(COILS[c]), None, root / f"lo8_ring_{c}_nok.spice"),
                      sized[c][0], "tt", 1, SPAN, runs))
    res = pmap(run_one, items, jobs, "floorplan")
    # stage 2: the chosen candidate (the smallest area at <= 0.5 deg, right mode) on more
    # seeds, and the best two (the two smallest areas at <= 0.5 deg) at the CI extremes
    best_two = smallest_within_budget({n: (r["area"]["area_mm2"], res[f"{n}_tt_s1"]) for n, r in rows.items()})
    chosen = best_two[0] if best_two else None
    items2 = []
    for n in best_two:
        path = root / f"lo8_ring_{n}.spice"
        for corner in ("slow", "fast"):
            items2.append((f"{n}_{corner}_s1", path, sized[rows[n]["coil"]][0], corner, 1, SPAN, runs))
    if chosen:
        cp = sized[rows[chosen]["coil"]][0]
        for s in SEEDS_CHOSEN[1:]:
            items2.append((f"{chosen}_tt_s{s}", root / f"lo8_ring_{chosen}.spice", cp, "tt", s, SPAN, runs))
        items2.append((f"{chosen}_tt_long_s1", root / f"lo8_ring_{chosen}.spice", cp, "tt", 1, SPAN_LONG, runs))
        # the same with the amplitude loop sensing every core (the floor's cause, item 6)
        ch_pl = next(c[4] for c in cands if c[0] == chosen)
        aac_ch = ring_netlist(ch_pl, np.array(rows[chosen]["k"]), root / f"lo8_ring_{chosen}_aac_all.spice", aac_all=True)
        for corner in ("tt", "fast"):
            items2.append((f"{chosen}_aac_all_{corner}_s1", aac_ch, cp, corner, 1, SPAN, runs))
    if items2:
        res.update(pmap(run_one, items2, jobs, "floorplan, stage 2"))
    # electrical cost: the tank of each coil's sizing (AC), eq. (26) with each run's swing
    tanks = {}
    for c in COILS:
        tanks[c] = tank_ac(sized[c][0], cfg["f0"], root / f"tank_{c}")
        up = tank_ac(sized[c][0], cfg["f0"], root / f"tank_{c}_plus1p", extra_c=1e-12)
        tanks[c]["df_per_pf_ac"] = up["f_tank"] / tanks[c]["f_tank"] - 1
    v_today = res["a_tt_s1"].get("drain_amp")
    for n, r in rows.items():
        t = res[f"{n}_tt_s1"]
        r["tt"] = t
        if t.get("oscillating"):
            r["pn_1mhz_eq26"] = pn_eq26(t["f"], t["drain_amp"], tanks[r["coil"]], cfg["M"])
            if v_today:
                r["i_core_at_todays_swing_mA"] = t["i_core_max"] * 1e3 * v_today / t["drain_amp"]
        r["tuning_df_per_pf"] = tuning_per_pf(sized[r["coil"]][1])
        r["tuning_df_per_pf_ac"] = tanks[r["coil"]]["df_per_pf_ac"]
        for corner in ("slow", "fast"):
            if f"{n}_{corner}_s1" in res:
                r[corner] = res[f"{n}_{corner}_s1"]
        if n == chosen:
            r["seeds"] = {str(s): res[f"{n}_tt_s{s}"] for s in SEEDS_CHOSEN}
            r["long"] = res[f"{n}_tt_long_s1"]
            r["worst_over_runs_deg"] = worst_over_runs(list(r["seeds"].values()) + [r["long"]])
            r["aac_all"] = {c: res[f"{n}_aac_all_{c}_s1"] for c in ("tt", "fast")}
    floor = {k: v for k, v in res.items() if k.startswith(("schematic_", "aac_all_", "e_nok", "f_nok"))}
    # the proxy against the transients: worst error ~ a y-spread + b x-spread, least squares
    fit_rows = [(r["proxy_y_spread"], r["proxy_x_spread"], r["tt"]["worst_adj_err_deg"]) for r in rows.values()
                if r["tt"].get("oscillating") and r["tt"].get("right_mode")]
    A = np.array([[a, b] for a, b, _ in fit_rows])
    y = np.array([c for _, _, c in fit_rows])
    coef = np.linalg.lstsq(A, y, rcond=None)[0]
    proxy_fit = dict(deg_per_y_spread=float(coef[0]), deg_per_x_spread=float(coef[1]), runs=len(fit_rows),
                     residual_deg=[float(v) for v in (y - A @ coef)], ranking_weights=list(PROXY_DEG_PER_SPREAD))
    from . import spec
    rep = dict(candidates=rows, order=[c[0] for c in cands], chosen=chosen, best_two=best_two,
               error_budget_deg=ERROR_BUDGET_DEG, area_limit_mm2=spec.row("area")["limit"]["max"],
               smallest_at_area_limit=best_at_area({n: (r["area"]["area_mm2"], r["tt"]) for n, r in rows.items()},
                                                   spec.row("area")["limit"]["max"]), block_area=ba, coils={c: coil_self_resonance(g) for c, g in COILS.items()},
               tanks=tanks, sizing={c: dict(geometry=list(COILS[c]), rep_n=REP_N[c] or cfg["bias"]["rep_n"],
                                            prediction=sized[c][1]["prediction"],
                                            tank=sized[c][1]["tank"]) for c in COILS},
               floor=floor, measure=measure_scatter(res), span=SPAN, span_long=SPAN_LONG, proxy_fit=proxy_fit,
               conditions=dict(corner="tt", temp=27.0, vdd=1.0, netlist="schematic with the coils' K lines",
                               what="floorplan study: K, area and a TT transient per candidate"))
    report.write(out, rep, inputs=["sizing"])
    write_md(rep, Path(out).with_suffix(".md"))
    return rep


ERROR_BUDGET_DEG = 0.5      # the issue's systematic adjacent-phase error at TT


def measure_scatter(res):
    """The phase measure's scatter over seeds: each link's spread (standard deviation, deg)
    over the schematic's seeds, averaged-crossing and one-crossing measure."""
    out = {}
    for key, tag in (("adj_err_deg", "averaged"), ("adj_err_1x_deg", "one_crossing")):
        runs = [r[key] for k, r in sorted(res.items()) if k.startswith("schematic_tt_s") and r.get(key)]
        if len(runs) >= 2:
            a = np.array(runs)
            out[tag] = dict(per_link_std_deg=a.std(axis=0, ddof=1).tolist(),
                            mean_std_deg=float(a.std(axis=0, ddof=1).mean()), seeds=len(runs),
                            mean_deg=a.mean(axis=0).tolist())
    return out


def _f(x, fmt, unit=""):
    return "-" if x is None or (isinstance(x, float) and not math.isfinite(x)) else f"{x:{fmt}}{unit}"


def write_md(rep, path):
    """The study's table (docs/layout.md#floorplan-study quotes it), from the report."""
    run = rep.get("provenance", {}).get("run", "this run")
    L = [f"# Floorplan study (make floorplan, run {run})", "",
         "Each candidate's figures: the coils' K matrix over the image plane and its area (vuoct8/floorplan.py), "
         "one TT transient of the schematic ring with the coils' K lines (seed 1, window "
         f"{rep['span']['tm'] * 1e9:.0f}-{rep['span']['tstop'] * 1e9:.0f} ns, every crossing of the window "
         "averaged), eq. (26) from that run's swing and the AC tank of the candidate's sizing.", "",
         "| candidate | coil | area mm2 | max abs k, ring neighbours | max abs k, others | proxy y / x spread (1e-3) "
         "| f GHz | worst adjacent error deg (TT) | right mode | drain amplitude V | core current mA "
         "| current at today's swing mA | eq. (26) dBc/Hz at 1 MHz | df/f per pF on each drain, AC (model) |",
         "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for n in rep["order"]:
        r = rep["candidates"][n]
        t = r["tt"]
        L.append(f"| {n}: {r['what']} | {r['coil']} | {r['area']['area_mm2']:.3f} | {r['k_ring_neighbours_max']:.4f} | "
                 f"{r['k_others_max']:.4f} | {r['proxy_y_spread'] * 1e3:.3f} / {r['proxy_x_spread'] * 1e3:.3f} | "
                 f"{_f(t.get('f') and t['f'] / 1e9, '.4f')} | {_f(t.get('worst_adj_err_deg'), '.2f')} | "
                 f"{'yes' if t.get('right_mode') else 'NO'} | {_f(t.get('drain_amp'), '.3f')} | "
                 f"{_f(t.get('i_core_max') and t['i_core_max'] * 1e3, '.2f')} | {_f(r.get('i_core_at_todays_swing_mA'), '.2f')} | "
                 f"{_f(r.get('pn_1mhz_eq26'), '.1f')} | {_f(r.get('tuning_df_per_pf_ac') and r['tuning_df_per_pf_ac'] * 100, '.2f', ' %')} "
                 f"({_f(r.get('tuning_df_per_pf') and r['tuning_df_per_pf'] * 100, '.2f', ' %')}) |")
    L += ["", f"Chosen (the least area at <= {rep['error_budget_deg']} deg at TT): {rep['chosen']}; the best two "
          f"(run at the CI extremes): {', '.join(rep['best_two'])}.", ""]
    L += ["| candidate | corner | f GHz | worst adjacent error deg | right mode | drain amplitude V | core current mA |",
          "|---|---|---|---|---|---|---|"]
    for n in rep["best_two"]:
        r = rep["candidates"][n]
        for c in ("tt", "slow", "fast"):
            t = r.get(c) or {}
            L.append(f"| {n} | {c} | {_f(t.get('f') and t['f'] / 1e9, '.4f')} | {_f(t.get('worst_adj_err_deg'), '.2f')} | "
                     f"{'yes' if t.get('right_mode') else 'NO'} | {_f(t.get('drain_amp'), '.3f')} | "
                     f"{_f(t.get('i_core_max') and t['i_core_max'] * 1e3, '.2f')} |")
    ch = rep["candidates"].get(rep["chosen"] or "", {})
    if ch.get("seeds"):
        L += ["", f"The chosen candidate over seeds {', '.join(ch['seeds'])} (220-260 ns) and seed 1 to 420 ns: worst "
              + ", ".join(_f(s.get("worst_adj_err_deg"), ".2f") for s in ch["seeds"].values())
              + f" and {_f(ch['long'].get('worst_adj_err_deg'), '.2f')} deg; the largest, "
              f"{_f(ch['worst_over_runs_deg'], '.2f')} deg, is its figure."]
        L += ["", "The chosen candidate with the amplitude loop sensing every core (lo8_aac_all, a study netlist): "
              + ", ".join(f"{c} {_f(v.get('worst_adj_err_deg'), '.2f')} deg (links "
                          + ", ".join(_f(a, '+.2f') for a in v.get('adj_err_deg') or []) + ")"
                          for c, v in ch.get("aac_all", {}).items()) + "."]
    L += ["", "The ring's own floor (no coupling), TT, worst adjacent error deg per run:", ""]
    for k, v in sorted(rep["floor"].items()):
        L.append(f"- {k}: {_f(v.get('worst_adj_err_deg'), '.3f')} (one crossing: {_f(v.get('worst_adj_err_1x_deg'), '.3f')}), "
                 f"links {', '.join(_f(a, '+.3f') for a in v.get('adj_err_deg') or [])}")
    m = rep["measure"]
    if m:
        L += ["", "The phase measure's scatter over the schematic's seeds (standard deviation per link, mean over "
              f"the eight links): averaged crossings {_f(m['averaged']['mean_std_deg'], '.3f')} deg (largest link "
              f"{_f(max(m['averaged']['per_link_std_deg']), '.3f')}), one crossing "
              f"{_f(m['one_crossing']['mean_std_deg'], '.3f')} deg (largest {_f(max(m['one_crossing']['per_link_std_deg']), '.3f')})."]
    pf = rep["proxy_fit"]
    L += ["", f"The proxy against the transients ({pf['runs']} runs): worst error ~ {pf['deg_per_y_spread']:.0f} deg x y-spread + "
          f"{pf['deg_per_x_spread']:.0f} deg x x-spread (the searches ranked with {pf['ranking_weights'][0]:.0f} and "
          f"{pf['ranking_weights'][1]:.0f}); residuals {', '.join(f'{x:+.2f}' for x in pf['residual_deg'])} deg."]
    L += ["", "The coils (model, vuoct8/inductor.py):", "",
          "| coil | L nH | Q | self-resonance GHz | with 50 % more C | coil C fF | tank C at 2.33 GHz fF | f shift if its C is 50 % high |",
          "|---|---|---|---|---|---|---|---|"]
    for c, v in rep["coils"].items():
        L.append(f"| {c} {list(rep['sizing'][c]['geometry'])} | "
                 f"{v['L_nH']:.3f} | {v['Q']:.2f} | {v['srf_ghz']:.1f} | {v['srf_if_c_high_ghz']:.1f} | {v['c_self_fF']:.1f} | "
                 f"{v['c_tank_fF']:.0f} | {v['f_shift_if_c_high_pct']:+.2f} % |")
    Path(path).write_text("\n".join(L) + "\n")
    return Path(path)


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m vuoct8.floorplan")
    ap.add_argument("what", choices=["study", "md"])
    ap.add_argument("--jobs", type=int, default=None)
    a = ap.parse_args(argv)
    if a.what == "md":
        print(write_md(json.loads(report.read_path(REPORT).read_text()), REPORT.with_suffix(".md")))
        return 0
    try:
        rep = study(a.jobs)
    except (ValueError, RuntimeError) as e:
        print(f"floorplan: {e}", file=sys.stderr)
        return 1
    for n in rep["order"]:
        r = rep["candidates"][n]
        t = r["tt"]
        print(f"floorplan: {n:9s} {r['area']['area_mm2']:.3f} mm2  k(nb) {r['k_ring_neighbours_max']:.4f}  "
              f"worst {t.get('worst_adj_err_deg')} deg  f {t.get('f')}  ({r['what']})")
    print(f"floorplan: chosen {rep['chosen']}, best two {rep['best_two']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
