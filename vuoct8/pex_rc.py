"""`python -m vuoct8.pex_rc`: wiring resistance of the oscillator layout (issue 7), by Magic.

  build/pex/lo8_ring_pex.gds   (make pex: the coils taken out, nets labelled, flat)
    -> Magic: extract do resistance, extract all, ext2sim, extresist all, ext2spice extresist on
    -> build/pex_rc/lo8_ring_rc.spice  every net as a resistor network (nodes NET.nK / NET.tK,
                                       the device terminals are the .tK nodes) and
       build/pex_rc/lo8_ring.res.ext   the network's node coordinates (rnode lines)

The network is too large to simulate with the ring (50 k resistors, the 2771 MOS fingers no
longer merge because each finger lands on its own node), so it is reduced by linear algebra
to the figures that matter to the LC ring, each a resistance between two sets of nodes of one
net (the net's resistor graph solved with the source set at 1 V and the sink set at 0 V):

* tank series R: from the coil's lead (where the removed inductor2 joined the routing; found
  as the network node nearest to its lead label) to the net's device terminals shorted
  together (a lower bound of what the circulating current sees: it spreads over all of
  them), and separately to the cross-pair drains and to the varactor fingers;
* the tank Q this costs: 1/Q' = 1/Q + R/(w0 L) with the coil's Q and L of reports/pn.json
  (the AC tank run) and reports/inductor.json, and what that does to eq. (26) (L ~ 1/Q^2 at
  the same swing: 20 log10(Q/Q'));
* the largest single drops on that path (which resistor takes the power: a via stack of a
  few cuts shows as 4.5-9 ohm resistors, the kit's 9 ohm per Via1-4 cut).
Supply IR drop is NOT reduced (Magic resolves VDD only partly: see docs/handover.md).

Report: reports/pex_rc.json. Magic takes about 2 min, the reduction seconds.
"""
import argparse
import json
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from . import REPO, report
from .pex import BUILD as PEX_BUILD, TOP, TXT, net_name

BUILD = REPO / "build/pex_rc"
REPORT = REPO / "reports/pex_rc.json"
MAGIC_UNIT_NM = 5.0
# a coil lead whose nearest network node lies farther than this is not resolved by Magic there
# (it lumps part of a net): no figure for that tank, never a number from the wrong place
SNAP_MAX_NM = 5000.0      # rnode coordinates: the kit's magicrc reads the GDS at 5 nm per unit

MAGIC_RC_TCL = """
gds readonly false
gds read {gds}
load {top}
select top cell
extract do resistance
extract all
ext2sim labels on
ext2sim
extresist tolerance 1
extresist all
ext2spice lvs
ext2spice cthresh 0
ext2spice extresist on
ext2spice format ngspice
ext2spice -o {out}
quit -noprompt
"""


def run_magic(gds, workdir):
    from .pdk import kit_root
    rc = kit_root() / "libs.tech/magic/ihp-sg13g2.magicrc"
    workdir.mkdir(parents=True, exist_ok=True)
    local = workdir / gds.name
    if local.exists() or local.is_symlink():
        local.unlink()
    os.symlink(gds, local)
    out = workdir / f"{TOP}_rc.spice"
    if out.exists():
        out.unlink()
    (workdir / "extract_rc.tcl").write_text(MAGIC_RC_TCL.format(gds=gds.name, top=TOP, out=out.name))
    with open(workdir / "magic_rc.log", "w") as log:
        p = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), "extract_rc.tcl"],
                           cwd=workdir, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                           env=dict(os.environ, PDK="ihp-sg13g2"))
    if not out.is_file():
        raise RuntimeError(f"pex-rc: Magic wrote no netlist (exit {p.returncode}); see "
                           f"{(workdir / 'magic_rc.log').relative_to(REPO)}")
    return out


def base(node):
    """The net a network node belongs to: OUT0.n12 / OUT0.t3 / OUT0 -> OUT0."""
    return re.sub(r"\.[nt]\d+$", "", node)


def parse_netlist(text):
    """(resistors [(a, b, ohm)], devices [(name, model, [nodes])])."""
    res, devs = [], []
    for ln in text.splitlines():
        t = ln.split()
        if not t:
            continue
        if t[0][0] == "R" and len(t) >= 4:
            res.append((t[1], t[2], float(t[3])))
        elif t[0][0] == "X":
            k = next(i for i, x in enumerate(t) if i > 0 and re.match(r"(sg13_|cap_|rppd|rsil|rhigh)", x))
            devs.append((t[0], t[k], t[1:k]))
    return res, devs


def parse_rnodes(text):
    """{node: (x_nm, y_nm)} from the .res.ext rnode lines."""
    out = {}
    for m in re.finditer(r'^rnode "([^"]+)" \S+ \S+ (-?\d+) (-?\d+)', text, re.M):
        out[m.group(1)] = (int(m.group(2)) * MAGIC_UNIT_NM, int(m.group(3)) * MAGIC_UNIT_NM)
    return out


class NetGraph:
    """The resistor graph of one net; resistance between node sets by one sparse solve."""

    def __init__(self, res):
        nodes = sorted({n for a, b, _ in res for n in (a, b)})
        self.idx = {n: i for i, n in enumerate(nodes)}
        self.nodes = nodes
        from scipy.sparse import coo_matrix
        i = np.array([self.idx[a] for a, _, _ in res])
        j = np.array([self.idx[b] for _, b, _ in res])
        g = 1.0 / np.maximum(np.array([r for *_, r in res]), 1e-6)
        n = len(nodes)
        self.G = coo_matrix((np.r_[g, g, -g, -g], (np.r_[i, j, i, j], np.r_[i, j, j, i])),
                            shape=(n, n)).tocsr()

    def solve(self, fixed, inject=None):
        """Node voltages with the nodes of `fixed` {node: V} held and currents `inject`
        {node: A} into the others (floating parts of the graph get 0)."""
        from scipy.sparse.linalg import spsolve
        n = len(self.nodes)
        fix = np.zeros(n, bool)
        v = np.zeros(n)
        for node, val in fixed.items():
            fix[self.idx[node]] = True
            v[self.idx[node]] = val
        free = ~fix
        rhs = -self.G[free][:, fix] @ v[fix]
        for node, cur in (inject or {}).items():
            k = self.idx[node]
            if free[k]:
                rhs[np.count_nonzero(free[:k])] += cur
        A = self.G[free][:, free].tocsc()
        # nodes cut off from every fixed node would make A singular: a tiny leak to 0 V
        A = A + 1e-12 * __import__("scipy.sparse", fromlist=["identity"]).identity(A.shape[0], format="csc")
        v[free] = spsolve(A, rhs)
        return v

    def top_drops(self, src, sink, n=4):
        """The n resistors that dissipate most with src at 1 V and sink at 0 V: (share of the
        power, node a, node b, ohm)."""
        fixed = {s: 1.0 for s in src if s in self.idx}
        fixed.update({s: 0.0 for s in sink if s in self.idx and s not in fixed})
        v = self.solve(fixed)
        G = self.G.tocoo()
        out = []
        for a, b, g in zip(G.row, G.col, G.data):
            if a < b and g < 0:
                out.append(((v[a] - v[b]) ** 2 * -g, self.nodes[a], self.nodes[b], -1.0 / g))
        tot = sum(x[0] for x in out) or 1.0
        return [dict(share=p / tot, a=a, b=b, ohm=r) for p, a, b, r in sorted(out, reverse=True)[:n]]

    def r_between(self, src, sink):
        """Resistance between node sets src (shorted) and sink (shorted)."""
        src = [s for s in src if s in self.idx]
        sink = [s for s in sink if s in self.idx and s not in src]
        if not src or not sink:
            return None
        fixed = {s: 1.0 for s in src}
        fixed.update({s: 0.0 for s in sink})
        v = self.solve(fixed)
        # current out of the source set
        cur = 0.0
        G = self.G
        for s in src:
            k = self.idx[s]
            row = G.getrow(k)
            cur += float(row.dot(v)[0])
        return 1.0 / cur if cur > 0 else None


def coil_leads(gds):
    """[(net, x_nm, y_nm)]: the TopMetal1 labels pex.prepare put at each removed coil's leads."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(TOP)
    li = ly.find_layer(*TXT["TopMetal1"])
    nets = json.loads((REPO / "build/layout" / f"{TOP}_nets.json").read_text())
    routed = {(net_name(n), x, y) for n, (layer, x, y) in nets.items() if layer == "TopMetal1"}
    out = []
    for sh in top.shapes(li).each():
        if sh.is_text():
            key = (sh.text.string, sh.text.x, sh.text.y)
            if key not in routed:
                out.append(key)
    return out


def nearest(rnodes, net, xy):
    cands = [(math.hypot(p[0] - xy[0], p[1] - xy[1]), n) for n, p in rnodes.items() if base(n) == net]
    return min(cands) if cands else (None, None)


def analyse(res, devs, rnodes, leads, f0, l_coil, q_tank, r_side, i_core):
    by_net = {}
    for a, b, r in res:
        if base(a) == base(b):
            by_net.setdefault(base(a), []).append((a, b, r))
    terms = {}                       # net -> {kind: [device terminal nodes]}
    for name, model, nodes in devs:
        if model.startswith("sg13_lv_nmos") and len(nodes) == 4:
            d, g, s, _b = nodes
            if base(d) == base(s):    # a MOS varactor: gate on the tank, D = S on VTUNE
                terms.setdefault(base(g), {}).setdefault("varactor", []).append(g)
                terms.setdefault(base(d), {}).setdefault("varactor_ds", []).extend([d, s])
                continue
            for role, n in (("drain", d), ("source", s), ("gate", g)):
                terms.setdefault(base(n), {}).setdefault(role, []).append(n)
        else:
            for n in nodes:
                terms.setdefault(base(n), {}).setdefault(model, []).append(n)
    w0l = 2 * math.pi * f0 * l_coil
    tanks = {}
    for net, x, y in leads:
        if not (net.startswith("OUT") or re.match(r"C\dP|C\dN$", net)):
            continue
        dist, lead = nearest(rnodes, net, (x, y))
        if lead is None or net not in by_net:
            continue
        if dist > SNAP_MAX_NM:
            tanks[net] = dict(lead_node=lead, lead_snap_nm=round(dist, 1), resolved=False,
                              r_all_ohm=None, q_with_r=None, pn_penalty_db=None)
            continue
        g = NetGraph(by_net[net])
        t = terms.get(net, {})
        allt = sorted({n for v in t.values() for n in v})
        r_all = g.r_between([lead], allt)
        r_var = g.r_between([lead], t.get("varactor", []))
        r_drn = g.r_between([lead], t.get("drain", []))
        r_cap = g.r_between([lead], t.get("cap_cmim", []))
        # R in series with the coil's branch = a parallel loss R/(w0 L)^2 beside the loaded
        # tank's own 1/R_side = 1/(Q w0 L_eff): Q'/Q = G/(G + R/(w0 L)^2)
        g_tank = 1.0 / r_side
        q_new = q_tank * g_tank / (g_tank + (r_all or 0.0) / w0l ** 2)
        if not net.startswith("OUT"):   # reports/pn.json's Q and R_side are the drain tank's
            q_new = None
        top = g.top_drops([lead], allt) if allt else []
        tanks[net] = dict(lead_node=lead, lead_snap_nm=round(dist, 1), resolved=True, terminals=len(allt),
                          r_all_ohm=r_all, r_varactor_ohm=r_var, r_drains_ohm=r_drn, r_mim_ohm=r_cap,
                          q_tank=q_tank if q_new else None, q_with_r=q_new,
                          pn_penalty_db=20 * math.log10(q_tank / q_new) if q_new else None,
                          largest_drops=top)
    # supply IR drop: not reduced here. Magic's network of VDD has 401 nodes and no node
    # within 36-93 um of two of the coil supply leads (the net is only partly resolved), so
    # a drop computed on it is not a figure (a first try gave 1.2 V); see docs/handover.md.
    ir = {}
    return tanks, ir


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m vuoct8.pex_rc")
    ap.add_argument("--reuse", action="store_true", help="reduce the network already in build/pex_rc")
    ap.add_argument("--margin", action="store_true",
                    help="TT transients (300 ns) of the extracted ring with the lead R x 0.1, 0.5 and 1 "
                         "-> reports/pex_rc.json 'startup_margin'")
    ap.add_argument("--jobs", type=int, default=3)
    ap.add_argument("--write-netlist", action="store_true",
                    help="also write build/pex/lo8_ring_pex_r.spice: make pex's netlist with each tank "
                         "coil lead behind its lumped series R (the benches run it with VUOCT8_PEX_NETLIST)")
    a = ap.parse_args(argv)
    t0 = time.time()
    gds = PEX_BUILD / f"{TOP}_pex.gds"
    if not gds.is_file():
        print("pex-rc: build/pex/lo8_ring_pex.gds missing: run `make pex` first", file=sys.stderr)
        return 2
    try:
        out = BUILD / f"{TOP}_rc.spice"
        if not (a.reuse and out.is_file()):
            print("pex-rc: Magic resistance extraction ...", flush=True)
            out = run_magic(gds, BUILD)
        t_magic = time.time() - t0
        res, devs = parse_netlist(out.read_text())
        rnodes = parse_rnodes((BUILD / f"{TOP}.res.ext").read_text())
        pn = json.loads(report.read_path(REPO / "reports/pn.json").read_text())
        tt = json.loads(report.read_path(REPO / "reports/tt.json").read_text())
    except (RuntimeError, OSError, KeyError, ValueError) as e:
        print(f"pex-rc: FAILED: {e}", file=sys.stderr)
        return 1
    f0 = tt["f"]
    q_tank = pn["inputs"]["Q"]
    l_coil = coil_l(f0)
    i_core = tt.get("i_core_max") or tt.get("i_core") or 0.0
    leads = coil_leads(gds)
    tanks, ir = analyse(res, devs, rnodes, leads, f0, l_coil, q_tank, pn["inputs"]["R_side"], i_core)
    drains = {k: v for k, v in tanks.items() if v.get("q_with_r")}
    worst = max(drains.values(), key=lambda d: d["pn_penalty_db"]) if drains else None
    rep = dict(
        tool="Magic extresist (tolerance 1) on build/pex/lo8_ring_pex.gds",
        unresolved_leads=sorted(k for k, v in tanks.items() if not v["resolved"]),
        resistors=len(res), devices=len(devs), nets_with_r=len({base(a) for a, _, _ in res}),
        coil_leads=len(leads), f0=f0, l_coil=l_coil, q_tank=q_tank, i_core=i_core,
        tanks=tanks, supply=ir,
        worst_tank=dict(net=next(k for k, v in tanks.items() if v is worst), **worst) if worst else None,
        seconds=dict(magic=t_magic, total=time.time() - t0),
        conditions=dict(corner="layout", note="lumped: R from each coil lead to the net's device terminals shorted"))
    if a.margin:
        if not (PEX_BUILD / f"{TOP}_pex.spice").is_file():
            print("pex-rc: build/pex/lo8_ring_pex.spice missing: run `make pex`", file=sys.stderr)
            return 2
        print(f"pex-rc: TT start-up with the lead R x {', '.join(f'{x:g}' for x in MARGIN_SCALES)} "
              f"({MARGIN_T['tstop']*1e9:.0f} ns each) ...", flush=True)
        rep["startup_margin"] = margin(tanks, a.jobs)
        rep["startup_margin_conditions"] = dict(corner="tt", temp=27.0, vdd=1.0, **MARGIN_T)
        for m in rep["startup_margin"]:
            print(f"pex-rc:   lead R x {m['scale']:g}: " + (f"oscillates, f {m['f']/1e9:.4f} GHz, drain amp "
                  f"{m['drain_amp']:.3f} V, adjacent error {m['worst_adj_err_deg']:.1f} deg"
                  if m["oscillating"] else "does not oscillate") + f" ({m['seconds']:.0f} s)")
    elif report.read_path(REPORT).is_file():    # keep an earlier margin run's result beside a re-reduction
        old = json.loads(report.read_path(REPORT).read_text())
        for k in ("startup_margin", "startup_margin_conditions"):
            if k in old:
                rep[k] = old[k]
    report.write(REPORT, rep)
    if a.write_netlist:
        n = write_r_netlist(tanks)
        print(f"pex-rc: {n} lumped lead resistors -> {R_NETLIST.relative_to(REPO)}")
    if worst:
        rg = [v["r_all_ohm"] for k, v in tanks.items() if not k.startswith("OUT") and v["r_all_ohm"]]
        unres = ", ".join(sorted(k for k, v in tanks.items() if not v["resolved"])) or "none"
        print(f"pex-rc: {len(res)} resistors on {rep['nets_with_r']} nets; drain-tank series R (coil lead to "
              f"all terminals) {min(v['r_all_ohm'] for v in drains.values()):.3f} .. "
              f"{max(v['r_all_ohm'] for v in drains.values()):.3f} ohm (w0 L {2*math.pi*f0*l_coil:.1f} ohm), "
              f"gate tanks {min(rg):.3f} .. {max(rg):.3f} ohm (leads not resolved: {unres}): "
              f"Q {q_tank:.2f} -> {worst['q_with_r']:.2f} worst ({rep['worst_tank']['net']}), eq. (26) "
              f"+{worst['pn_penalty_db']:.2f} dB -> {REPORT.relative_to(REPO)}")
    return 0


R_NETLIST = PEX_BUILD / f"{TOP}_pex_r.spice"


def write_r_netlist(tanks, scale=1.0, path=None):
    """make pex's netlist with every tank coil terminal moved to NET_coil and NET_coil joined to
    NET by the lead-to-devices resistance (a lumped, optimistic stand-in for the network)."""
    src = (PEX_BUILD / f"{TOP}_pex.spice").read_text().splitlines()
    out, added = [], []
    for ln in src:
        t = ln.split()
        if t and "_COIL_" in t[0] and not t[0].startswith("K"):   # a coil's pi-model element
            for k in (1, 2):
                if t[k] in tanks and tanks[t[k]]["r_all_ohm"]:
                    added.append(f"RLEAD_{t[k]} {t[k]}_coil {t[k]} {scale * tanks[t[k]]['r_all_ohm']:.6g}")
                    t[k] = f"{t[k]}_coil"
            ln = " ".join(t)
        if ln.startswith(".ends"):
            out += [f"* tank coil leads to their devices: lumped series R from make pex-rc (x {scale:g})"] + added
        out.append(ln)
    (path or R_NETLIST).write_text("\n".join(out) + "\n")
    return len(added)


MARGIN_SCALES = (0.1, 0.5, 1.0)
MARGIN_T = dict(tstop=300e-9, tm=260e-9, tstep=10e-12)


def margin_run(args):
    """One TT transient of the extracted ring with the lead R scaled (own process: the
    netlist choice travels in the environment)."""
    scale, path = args
    os.environ["VUOCT8_PEX_NETLIST"] = str(path.relative_to(REPO))
    from . import ring
    ring.PEX_NETLISTS[1] = path
    ring.set_netlist("extracted")
    t0 = time.time()
    r = ring.run(BUILD / f"margin_x{scale:g}", **MARGIN_T)
    return dict(scale=scale, oscillating=bool(r.get("oscillating")), f=r.get("f"),
                drain_amp=r.get("drain_amp"), worst_adj_err_deg=r.get("worst_adj_err_deg"),
                seconds=time.time() - t0)


def margin(tanks, jobs):
    """Does the extracted ring still start at TT with the lead R x 0.1, 0.5, 1?"""
    from concurrent.futures import ProcessPoolExecutor
    items = []
    for sc in MARGIN_SCALES:
        path = PEX_BUILD / f"{TOP}_pex_r_x{sc:g}.spice"
        write_r_netlist(tanks, sc, path)
        items.append((sc, path))
    with ProcessPoolExecutor(max(1, min(jobs, len(items)))) as ex:
        return list(ex.map(margin_run, items))


def coil_l(f0):
    """The drain coil's series L (H): our inductor2 model at the design's geometry."""
    from . import design, inductor
    cfg = design.load_design()
    g = design.coil_geometry(cfg, "tank_l1")
    return float(inductor.model(g["w"], g["s"], g["d"], g["nr_r"], f0)["L"])


if __name__ == "__main__":
    sys.exit(main())
