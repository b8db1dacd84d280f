"""The coils' magnetic coupling in the layout (issue 24): every inductor2 of the GDS placed
with its transformation, the mutual-inductance tables over their drawn centre lines
(vuoct8/coils.py, vuoct8/coupling.py), the report `make pex` writes with its K lines, and the
attribution runs (which coil pairs and ring links carry the phase error).

Placement (`placed_coils`): every inductor2 instance of the layout GDS, with its full
transformation (mirrored coils of the lower rows included), matched to its LVS device by the
name of the block cell holding it, as vuoct8/pex.py does.

Coupling (`coupling_table`): vuoct8/coupling.py's Neumann sums over the placed centre lines,
n filaments across the width, in free space and over the image of the conducting plane under
the substrate (coils.IMAGE_DEPTH).
"""
import math
from pathlib import Path

import numpy as np

from . import coupling
from . import inductor as ind
from .coils import IMAGE_DEPTH, centre_line, transform

# --------------------------------------------------------------------------- layout
def _um(x):
    return round(float(x) * 1e6, 4)        # metres (LVS netlist) to um on the PCell's grid


def placed_coils(gds, cdl_text, top="lo8_ring"):
    """[dict(device, net_a, net_b, w, s, d, nr_r, matrix, lead_to, path)] for every inductor2
    instance under `top`: its LVS device (by the name of the block cell holding it, as
    vuoct8/pex.py matches them), its transformation into the top cell as a 2x3 matrix in um
    (mirrors included) and its centre line in top-cell um, from LA to LB."""
    import klayout.db as kdb
    from .pex import cdl_inductors
    ly = kdb.Layout()
    ly.read(str(gds))
    dbu = ly.dbu
    tc = ly.cell(top)
    if tc is None:
        raise ValueError(f"coils: no cell {top} in {Path(gds).name}")
    by_cell = {dv.replace("/", "_").lower(): (dv, a, b, prm) for dv, a, b, _s, prm in cdl_inductors(cdl_text)}
    tm1 = ly.layer(126, 0)
    out = []
    it = tc.begin_instances_rec()
    while not it.at_end():
        cell = it.inst_cell()
        if cell.name.split("$")[0] == "inductor2":
            parent = ly.cell(it.cell_index()) if hasattr(it, "cell_index") else it.cell()
            key = next((k for k in by_cell if parent.name.endswith(k)), None)
            if key is None:
                raise ValueError(f"coils: inductor cell {parent.name} has no inductor in the LVS netlist")
            dev, a, b, prm = by_cell[key]
            tr = it.trans() * kdb.ICplxTrans(it.inst_trans())
            # 2x3 matrix in um from the integer complex transformation
            m00, m01 = tr * kdb.Point(1000, 0), tr * kdb.Point(0, 1000)
            o = tr * kdb.Point(0, 0)
            mat = [[(m00.x - o.x) / 1000, (m01.x - o.x) / 1000, o.x * dbu],
                   [(m00.y - o.y) / 1000, (m01.y - o.y) / 1000, o.y * dbu]]
            # the block's TopMetal1 leads below the PCell (vuoct8/layout/blocks.py) end here
            leads = [sh.bbox() for sh in parent.shapes(tm1).each() if sh.bbox().top <= 0]
            lead_to = min(bx.bottom for bx in leads) * dbu if leads else -1.0
            w, s, d, nr = (_um(prm["w"]), _um(prm["s"]), _um(prm["d"]), int(prm["nr_r"]))
            P = transform(centre_line(w, s, d, nr, lead_to=lead_to), mat)
            out.append(dict(device=dev, net_a=a, net_b=b, w=w, s=s, d=d, nr_r=nr, matrix=mat,
                            lead_to=lead_to, path=P))
        it.next()
    if len(out) != len(by_cell):
        raise ValueError(f"coils: {len(out)} coils in the GDS, {len(by_cell)} in the LVS netlist")
    return sorted(out, key=lambda c: c["device"])


def coupling_table(coils, n=4, image_depth=None):
    """Mutual-inductance matrix (H) of the placed coils, self-inductance on the diagonal (the
    same Neumann code, n filaments), and the coupling factors k_ij = M_ij / sqrt(L_i L_j).
    image_depth (um): add the image of a conducting plane that far below the metal."""
    N = len(coils)
    M = np.zeros((N, N))
    t = ind.KIT["T_TM2"]
    for i, a in enumerate(coils):
        if image_depth is None:
            M[i, i] = coupling.self_inductance(a["path"], a["w"], t, n=n)
        else:
            M[i, i] = coupling.self_inductance_image(a["path"], a["w"], t, image_depth, n=n)
        for j in range(i + 1, N):
            b = coils[j]
            if image_depth is None:
                m = coupling.mutual(a["path"], a["w"], b["path"], b["w"], n=n)
            else:
                m = coupling.mutual_image(a["path"], a["w"], b["path"], b["w"], image_depth, n=n)
            M[i, j] = M[j, i] = m
    dg = np.sqrt(np.diag(M))
    K = M / np.outer(dg, dg)
    return M, K


def _pairs(devs, K, M, top=12):
    """The strongest couplings, largest |k| first."""
    rows = []
    for i in range(len(devs)):
        for j in range(i + 1, len(devs)):
            rows.append(dict(a=devs[i], b=devs[j], k=float(K[i][j]), m_pH=float(M[i][j]) * 1e12))
    return sorted(rows, key=lambda r: -abs(r["k"]))[:top]


def coupling_report(placed, f0, n=None):
    """Everything `make pex` records about the coils' coupling: the mutual-inductance tables
    (free space; with the substrate's image), the coupling factors the K lines carry
    (M_ij / sqrt(L_i L_j) with L the pi model's series L of each coil, the PCell alone), and the
    strongest pairs. The extracted netlist carries the image-plane factors (the environment
    the model's L is computed in); make pex writes the free-space ones into a second netlist."""
    n = n or ind.N_FILAMENTS
    devs = [c["device"] for c in placed]
    l_el = np.array([ind.l_segment_sum(c["w"], c["s"], c["d"], c["nr_r"]) for c in placed])
    M_free, _ = coupling_table(placed, n=n)
    M_img, _ = coupling_table(placed, n=n, image_depth=IMAGE_DEPTH)
    norm = np.sqrt(np.outer(l_el, l_el))
    k_free, k_img = M_free / norm, M_img / norm
    np.fill_diagonal(k_free, 1.0)
    np.fill_diagonal(k_img, 1.0)
    off = ~np.eye(len(devs), dtype=bool)
    c0 = placed[0]
    g = ind.geometry(c0["w"], c0["s"], c0["d"], c0["nr_r"])
    l_cs = ind.l_current_sheet(g)
    return dict(
        devices=devs, filaments=n, image_depth_um=IMAGE_DEPTH, carried_by_netlist="image plane",
        free_space_netlist="build/pex/lo8_ring_pex_free.spice (make pex-tt-free)",
        l_element_nH=[float(x) * 1e9 for x in l_el],
        l_self_placed_nH=[float(M_free[i, i]) * 1e9 for i in range(len(devs))],
        l_self_placed_image_nH=[float(M_img[i, i]) * 1e9 for i in range(len(devs))],
        m_free_pH=(M_free * 1e12).round(4).tolist(), m_image_pH=(M_img * 1e12).round(4).tolist(),
        k_free=k_free.round(6).tolist(), k_image=k_img.round(6).tolist(),
        k_abs_max_free=float(np.max(np.abs(k_free[off]))), k_abs_max_image=float(np.max(np.abs(k_img[off]))),
        strongest_free=_pairs(devs, k_free, M_free), strongest_image=_pairs(devs, k_img, M_img),
        placements=[dict(device=c["device"], net_a=c["net_a"], net_b=c["net_b"], matrix=c["matrix"],
                         w=c["w"], s=c["s"], d=c["d"], nr_r=c["nr_r"], lead_to_um=c["lead_to"]) for c in placed],
        l_model=dict(geometry=[c0["w"], c0["s"], c0["d"], c0["nr_r"]],
                     l_segment_sum_nH=float(l_el[0]) * 1e9, l_current_sheet_nH=l_cs * 1e9,
                     # both tanks use this coil: with the caps held, every resonance scales as 1/sqrt(L)
                     f_ratio_caps_held=float(math.sqrt(l_cs / l_el[0])),
                     note="f_ratio_caps_held: the factor the corrected L moves today's tank by if its "
                          "capacitors stay as sized on the current-sheet L; make size re-sizes them"),
        f0=f0)


def heatmap(rep, path):
    """k of every pair (free space | image plane) as a small PNG."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    devs = [d.replace("CORE", "C").replace("/", ".") for d in rep["devices"]]
    fig, axs = plt.subplots(1, 2, figsize=(11, 4.8))
    vmax = max(rep["k_abs_max_free"], rep["k_abs_max_image"])
    for ax, key, title in ((axs[0], "k_image", f"image plane {rep['image_depth_um']:.0f} um below (in the netlist)"),
                           (axs[1], "k_free", "free space")):
        k = np.array(rep[key])
        np.fill_diagonal(k, np.nan)
        im = ax.imshow(k, cmap="RdBu_r", vmin=-vmax, vmax=vmax)
        ax.set_xticks(range(len(devs)), devs, rotation=90, fontsize=6)
        ax.set_yticks(range(len(devs)), devs, fontsize=6)
        ax.set_title(f"k, {title}", fontsize=9)
    fig.colorbar(im, ax=axs, shrink=0.8, label="coupling factor k (LA->LB orientation)")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=90)
    plt.close(fig)


def write_report(rep, path):
    from . import report
    path = Path(path)
    report.write(path, dict(rep, conditions=dict(corner="layout", what="coil coupling of build/layout/lo8_ring.gds")))
    heatmap(rep, path.with_suffix(".png"))
    return path


# --------------------------------------------------------------------------- attribution
def _core(dev):
    return dev.split("/")[0]                         # CORE1/L1P -> CORE1


def k_subsets(devices):
    """Which K lines each attribution run keeps: (name, keep(dev_a, dev_b) -> bool, what).
    Every pair of cores gets a run of its own; `what` says whether the two are neighbours in
    the ring (k -> k+1) and in the layout (adjacent coil columns, vuoct8/layout/assemble.py's
    ring_order: 1 2 4 3 from left to right)."""
    from .layout.assemble import ring_order
    cols = [j + 1 for j in ring_order(4)]                 # core numbers, left to right
    col = {c: i for i, c in enumerate(cols)}
    out = [("none", lambda a, b: False, "no K line: the extraction without coupling"),
           ("all", lambda a, b: True, "every K line (as make pex writes it)"),
           ("intra_core", lambda a, b: _core(a) == _core(b), "only pairs within one core"),
           ("inter_core", lambda a, b: _core(a) != _core(b), "only pairs of two cores")]
    for x in range(1, 5):
        for y in range(x + 1, 5):
            ring_nb = (y - x) % 4 in (1, 3)
            lay_nb = abs(col[x] - col[y]) == 1
            what = (f"only pairs between CORE{x} and CORE{y} ("
                    + ("ring neighbours" if ring_nb else "not ring neighbours") + ", "
                    + ("adjacent columns" if lay_nb else f"{abs(col[x] - col[y])} columns apart") + ")")
            out.append((f"cores_{x}{y}", (lambda p, q: lambda a, b: {_core(a), _core(b)} == {p, q})(
                f"CORE{x}", f"CORE{y}"), what))
    return out


def _attr_run(args):
    """One TT transient of the extracted ring with a subset of the K lines (own process: the
    netlist choice travels in the environment, as vuoct8/pex_rc.py's margin runs)."""
    name, path, span, run_dir = args
    import os
    os.environ["VUOCT8_PEX_NETLIST"] = str(path)
    from . import ring
    ring.PEX_NETLISTS[1] = Path(path)
    ring.set_netlist("extracted")
    r = ring.run(Path(run_dir) / name, **span)
    keep = ("oscillating", "f", "adj_err_deg", "worst_adj_err_deg", "right_mode", "drain_amp", "i_core",
            "i_core_max")
    out = {k: r.get(k) for k in keep}
    raw = r.get("raw") or {}
    # each core's drain swing (amplitude per side): core j drives OUT(j-1) and OUT(j+3)
    if all(f"pp_out{k}" in raw for k in range(8)):
        out["drain_amp_per_core"] = [(raw[f"pp_out{j}"] + raw[f"pp_out{j + 4}"]) / 4 for j in range(4)]
    return name, out


def attribution(jobs=4, out=None):
    """The extracted TT (the long form's span) with subsets of the netlist's K lines (image
    plane): which coil pairs
    and which ring links carry the phase error -> reports/coil_attribution.json."""
    import re
    from concurrent.futures import ProcessPoolExecutor
    from . import REPO, report, ring
    from .pex import PEX_NETLIST
    if not PEX_NETLIST.is_file():
        raise ValueError("coil_coupling: build/pex/lo8_ring_pex.spice is missing: run `make pex`")
    text = PEX_NETLIST.read_text().splitlines()
    kline = re.compile(r"^K_(\S+)__(\S+) ")
    tag = {}
    import json
    cc = json.loads(report.read_path(REPO / "reports/coil_coupling.json").read_text())
    for d in cc["devices"]:
        tag[d.replace("/", "_")] = d
    items = []
    build = REPO / "build/pex/attribution"
    build.mkdir(parents=True, exist_ok=True)
    subsets = k_subsets(cc["devices"])
    for name, keep, _ in subsets:
        lines = []
        for ln in text:
            m = kline.match(ln)
            if m and not keep(tag[m.group(1)], tag[m.group(2)]):
                continue
            lines.append(ln)
        path = build / f"lo8_ring_pex_{name}.spice"
        path.write_text("\n".join(lines) + "\n")
        items.append((name, path, dict(ring.LONG), build))
    with ProcessPoolExecutor(max(1, min(jobs, len(items)))) as ex:
        res = dict(ex.map(_attr_run, items))
    links = [f"OUT{k}->OUT{(k + 1) % 8}" for k in range(8)]
    rep = dict(links=links, runs={n: dict(res[n], what=w) for n, _, w in subsets},
               span={k: v for k, v in ring.LONG.items()},
               conditions=dict(corner="tt", temp=27.0, vdd=1.0, netlist="extracted",
                               what="extracted TT with subsets of the coils' K lines (image plane, as make pex writes them)"))
    base = res["none"].get("adj_err_deg")
    if base:
        rep["added_by_coupling_deg"] = {n: [a - b for a, b in zip(r["adj_err_deg"], base)]
                                        for n, r in res.items() if r.get("adj_err_deg")}
    failed = [n for n, r in res.items() if not r.get("oscillating")]
    path = Path(out) if out else REPO / "reports/coil_attribution.json"
    report.write(path, rep, failed=failed, inputs=["coil_coupling"])
    return rep


def main(argv=None):
    import argparse
    import sys
    ap = argparse.ArgumentParser(prog="python -m vuoct8.coil_coupling")
    ap.add_argument("what", choices=["attribute"])
    ap.add_argument("--jobs", type=int, default=4)
    a = ap.parse_args(argv)
    try:
        rep = attribution(a.jobs)
    except (ValueError, RuntimeError) as e:
        print(f"coil_coupling: {e}", file=sys.stderr)
        return 1
    for n, r in rep["runs"].items():
        print(f"coil_coupling: {n:12s} worst adjacent error {r.get('worst_adj_err_deg')} deg  ({r['what']})")
    return 0


if __name__ == "__main__":
    import sys
    sys.exit(main())
