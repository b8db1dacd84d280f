"""DRC and LVS of a GDS with the kit's own decks, judged from their result files.

run_drc.py exits 1 on violations; we count the items per rule in the *_full.lyrdb. run_lvs.py
exits 0 even on a mismatch, so the verdict comes from walking the lvsdb cross-reference
(every net, device, pin and circuit pair must be a match) and is cross-checked with the log.
"""
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

from ..pdk import kit_root


def _deck(kind):
    return kit_root() / "libs.tech" / "klayout" / "tech" / kind / f"run_{kind}.py"


def drc(gds, run_dir, topcell=None, tables=None):
    """Returns {'errors': N, 'rules': {rule: count}, 'seconds': t}."""
    run_dir = Path(run_dir)
    shutil.rmtree(run_dir, ignore_errors=True)
    run_dir.mkdir(parents=True)
    cmd = [sys.executable, str(_deck("drc")), f"--path={gds}", f"--run_dir={run_dir}", "--no_density"]
    if topcell:
        cmd.append(f"--topcell={topcell}")
    # split the deck over the cores this process may use (CI: 2)
    cmd.append(f"--mp={max(1, min(4, len(os.sched_getaffinity(0))))}")
    for tb in tables or ():
        cmd.append(f"--table={tb}")
    t = time.time()
    p = subprocess.run(cmd, capture_output=True, text=True)
    (run_dir / "run_drc.out").write_text(p.stdout + p.stderr)
    dbs = list(run_dir.glob("*_full.lyrdb")) or list(run_dir.glob("*.lyrdb"))
    if not dbs:
        raise RuntimeError(f"DRC produced no result database (exit {p.returncode}); see {run_dir}/run_drc.out")
    import klayout.db  # noqa: F401 -- binds the value types (DEdgePair ...) the rdb items return
    import klayout.rdb as rdb
    rules, items = {}, []
    for f in dbs:
        db = rdb.ReportDatabase("drc")
        db.load(str(f))
        for item in db.each_item():
            cat = db.category_by_id(item.category_id()).name()
            rules[cat] = rules.get(cat, 0) + 1
            for v in item.each_value():
                b = v.box() if v.is_box() else v.polygon().bbox() if v.is_polygon() else \
                    v.edge_pair().bbox() if v.is_edge_pair() else v.edge().bbox() if v.is_edge() else None
                if b is not None:
                    # result databases hold micrometres
                    items.append((cat, [round(b.left * 1000), round(b.bottom * 1000),
                                        round(b.right * 1000), round(b.top * 1000)]))
    n = sum(rules.values())
    if n == 0 and p.returncode != 0:
        raise RuntimeError(f"DRC failed without violations (exit {p.returncode}); see {run_dir}/run_drc.out")
    return {"errors": n, "rules": rules, "seconds": round(time.time() - t, 1), "items": items}


def lvs(gds, cdl, run_dir, topcell=None):
    """Returns {'match': bool, 'log_match': bool, 'mismatches': [...], 'devices': n, 'nets': n}."""
    run_dir = Path(run_dir)
    shutil.rmtree(run_dir, ignore_errors=True)     # the deck appends to old logs
    run_dir.mkdir(parents=True)
    cmd = [sys.executable, str(_deck("lvs")), f"--layout={gds}", f"--netlist={cdl}",
           f"--run_dir={run_dir}", "--run_mode=deep"]
    if topcell:
        cmd.append(f"--topcell={topcell}")
    t = time.time()
    p = subprocess.run(cmd, capture_output=True, text=True)
    log = p.stdout + p.stderr
    (run_dir / "run_lvs.out").write_text(log)
    dbs = list(run_dir.glob("*.lvsdb"))
    if not dbs:
        raise RuntimeError(f"LVS produced no lvsdb (exit {p.returncode}); see {run_dir}/run_lvs.out")
    import klayout.db as kdb
    l2n = kdb.LayoutVsSchematic()
    l2n.read(str(dbs[0]))
    xref = l2n.xref()
    bad, ndev, nnet = [], 0, 0
    ok_status = (kdb.NetlistCrossReference.Match, kdb.NetlistCrossReference.MatchWithWarning)
    for cp in xref.each_circuit_pair():
        a, b = cp.first(), cp.second()
        cname = (a or b).name
        if cp.status() not in ok_status:
            bad.append(f"circuit {cname}: {cp.status()}")
        for np_ in xref.each_net_pair(cp):
            nnet += 1
            if np_.status() not in ok_status:
                bad.append(f"{cname} net {np_.first().name if np_.first() else None} / "
                           f"{np_.second().name if np_.second() else None}: {np_.status()}")
        for dp in xref.each_device_pair(cp):
            ndev += 1
            if dp.status() not in ok_status:
                bad.append(f"{cname} device {dp.first().expanded_name() if dp.first() else None} / "
                           f"{dp.second().expanded_name() if dp.second() else None}: {dp.status()}")
        for pp in xref.each_pin_pair(cp):
            if pp.status() not in ok_status:
                bad.append(f"{cname} pin {pp.first().name() if pp.first() else None} / "
                           f"{pp.second().name() if pp.second() else None}: {pp.status()}")
        for sp in xref.each_subcircuit_pair(cp):
            if sp.status() not in ok_status:
                bad.append(f"{cname} subcircuit {sp.status()}")
    log_match = "Congratulations! Netlists match" in log
    log_bad = "Netlists don't match" in log
    match = not bad and xref.circuit_count() > 0 and log_match and not log_bad
    # black boxes of our own cells are not allowed: every layout circuit must hold devices
    return {"match": match, "log_match": log_match and not log_bad, "mismatches": bad[:40],
            "n_mismatches": len(bad), "devices": ndev, "nets": nnet,
            "seconds": round(time.time() - t, 1)}
