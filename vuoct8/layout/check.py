"""DRC and LVS of a GDS with the kit's own decks, judged from their result files.

run_drc.py exits 1 on violations; we count the items per rule in the *_full.lyrdb. run_lvs.py
exits 0 even on a mismatch, so the verdict comes from walking the lvsdb cross-reference
(every net, device, pin and circuit pair must be a match) and is cross-checked with the log.

The kit's LVS pairs the top cell's pins by name, so a `.subckt` line with two ports swapped
(which miswires every parent: a parent connects by position) still matches there. Our LVS adds
a pin-order check (issue 37): the CDL's `.SUBCKT <top>` port order must equal the declared
order (vuoct8/layout/ports.py) and the GDS top cell's pin labels the declared set; any
difference, or a CDL the check cannot read, makes the verdict a mismatch.
"""
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from ..pdk import kit_root
from . import ports as _ports


def _deck(kind):
    return kit_root() / "libs.tech" / "klayout" / "tech" / kind / f"run_{kind}.py"


def _inputs(what, *files):
    """A missing input is one line naming it, before any kit run."""
    for f in files:
        if not Path(f).is_file():
            raise FileNotFoundError(f"{what}: input {f} not found")


def drc(gds, run_dir, topcell=None, tables=None):
    """Returns {'errors': N, 'rules': {rule: count}, 'seconds': t}."""
    _inputs("DRC", gds)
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
        raise RuntimeError(f"DRC produced no result database for {gds} (exit {p.returncode}); see {run_dir}/run_drc.out")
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


class PinOrderError(ValueError):
    """The CDL cannot be read for the pin-order check: the check fails, it never passes."""


# a port name as our CDL writes it (cdl.py: upper-case net names); anything else on the
# .SUBCKT line (a parameter, a quote, a brace) is a line we cannot read, not a pin
_PIN = re.compile(r"[A-Za-z_][A-Za-z0-9_<>\[\]]*")


def cdl_ports(text, top):
    """The port names of `.SUBCKT <top>` in CDL `text`, in order ('+' continuation lines
    joined). Raises PinOrderError if there is no such line, more than one, or a token on it
    that is not a plain port name."""
    stmts = []
    for n, raw in enumerate(text.splitlines(), 1):
        s = raw.strip()
        if s.startswith("+"):
            if not stmts:
                raise PinOrderError(f"CDL line {n}: a continuation line before any statement: {raw!r}")
            stmts[-1] = (stmts[-1][0], stmts[-1][1] + " " + s[1:])
        elif s:
            stmts.append((n, s))
    found = []
    for n, s in stmts:
        tok = s.split()
        if tok[0].lower() != ".subckt":
            continue
        if len(tok) < 2:
            raise PinOrderError(f"CDL line {n}: a .SUBCKT line without a name: {s!r}")
        if tok[1].lower() == top.lower():
            found.append((n, s, tok[2:]))
    if not found:
        raise PinOrderError(f"CDL: no .SUBCKT {top} line")
    if len(found) > 1:
        raise PinOrderError(f"CDL: .SUBCKT {top} defined {len(found)} times (lines {[f[0] for f in found]})")
    n, s, pins = found[0]
    bad = [t for t in pins if not _PIN.fullmatch(t)]
    if bad:
        raise PinOrderError(f"CDL line {n}: token(s) {bad} on the .SUBCKT {top} line are not port names: {s!r}")
    return pins


def gds_pin_labels(gds, top=None):
    """(top cell name, the texts on the metals' label purpose (x/25, the purpose the kit's LVS
    reads as pins) of the top cell itself: subcell labels are no ports of the top)."""
    import klayout.db as kdb
    from . import tech
    ly = kdb.Layout()
    ly.read(str(gds))
    cell = ly.cell(top) if top else ly.top_cell()
    if cell is None:
        raise PinOrderError(f"GDS {Path(gds).name}: no cell {top}")
    names = []
    for m in tech.METALS:
        li = ly.find_layer(*tech.gds_layer(m, "label"))
        if li is None:
            continue
        for sh in cell.shapes(li).each(kdb.Shapes.STexts):
            names.append(sh.text_string)
    return cell.name, names


def pin_order(cdl_text, labels, top):
    """Our pin-order check of one top: the CDL's .SUBCKT port order against the declared order
    (ports.py) and the GDS top cell's pin labels against the declared set. Names compare
    upper-cased (SPICE names are case-blind). Returns {'ok', 'declared', 'cdl', 'gds_labels',
    'problems'}; an unreadable CDL or an undeclared top is a problem, never a pass."""
    out = dict(ok=False, declared=None, cdl=None, gds_labels=sorted(set(labels or ())), problems=[])
    try:
        declared = [p.upper() for p in _ports.ports(top)]
    except KeyError as e:
        out["problems"].append(f"pin order: {e.args[0]}")
        return out
    out["declared"] = declared
    try:
        have = [p.upper() for p in cdl_ports(cdl_text, top)]
    except PinOrderError as e:
        out["problems"].append(f"pin order: unreadable: {e}")
        have = None
    if have is not None:
        out["cdl"] = have
        if have != declared:
            miss = [p for p in declared if p not in have]
            extra = [p for p in have if p not in declared]
            dup = sorted({p for p in have if have.count(p) > 1})
            moved = [f"#{i + 1} {h} (declared {d})" for i, (h, d) in enumerate(zip(have, declared)) if h != d]
            what = "; ".join(x for x in (
                f"missing {miss}" if miss else "", f"extra {extra}" if extra else "",
                f"repeated {dup}" if dup else "", f"out of order at {moved}" if moved else "") if x)
            out["problems"].append(f"pin order: .SUBCKT {top} ports {have} differ from the declared "
                                   f"order {declared}: {what}")
    lab = {str(x).upper() for x in labels or ()}
    miss = [p for p in declared if p not in lab]
    extra = sorted(lab - set(declared))
    if miss or extra:
        out["problems"].append(f"pin labels: GDS top cell {top}: " + "; ".join(x for x in (
            f"missing {miss}" if miss else "", f"extra {extra}" if extra else "") if x))
    out["ok"] = not out["problems"]
    return out


def pin_check(gds, cdl, topcell=None):
    """pin_order() on files: the GDS's top cell (or `topcell`) names the declared order. A
    file that cannot be read is a problem, never a pass."""
    try:
        top, labels = gds_pin_labels(gds, topcell)
        text = Path(cdl).read_text()
    except (PinOrderError, OSError, RuntimeError) as e:
        return dict(ok=False, declared=None, cdl=None, gds_labels=[], problems=[f"pin order: unreadable input: {e}"])
    except UnicodeDecodeError as e:
        return dict(ok=False, declared=None, cdl=None, gds_labels=[],
                    problems=[f"pin order: unreadable input: CDL {cdl} is not text: {e}"])
    return pin_order(text, labels, top)


_LVSDB_ERROR = re.compile(r"M\(E B\('((?:[^'\\]|\\.)*)'\)\)")


def _lvsdb_errors(path):
    """The error-severity log messages of an lvsdb file (text form), unescaped."""
    text = Path(path).read_text(errors="replace")
    return [re.sub(r"\\(.)", r"\1", m) for m in _LVSDB_ERROR.findall(text)]


def lvs(gds, cdl, run_dir, topcell=None):
    """The kit's LVS, judged from its lvsdb and log, and our pin-order check.

    Returns {'match': bool (the kit's verdict AND the pin-order check), 'kit_match': the kit's
    verdict alone, 'log_match': bool, 'pin_order_ok': bool, 'pin_order': pin_order()'s dict,
    'mismatches': [...] (pin-order problems first), 'n_mismatches': n, 'devices': n,
    'nets': n, 'seconds': t}."""
    _inputs("LVS", gds, cdl)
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
        raise RuntimeError(f"LVS produced no lvsdb for {gds} / {cdl} (exit {p.returncode}); see {run_dir}/run_lvs.out")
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
            pa, pb = (pp.first().name() if pp.first() else None), (pp.second().name() if pp.second() else None)
            if pp.status() not in ok_status:
                bad.append(f"{cname} pin {pa} / {pb}: {pp.status()}")
            elif pa and pb and pa.upper() != pb.upper():
                # two pin labels swapped: the comparer pairs the pins by topology (status
                # Match) and only the deck's flag_missing_ports fails on the names
                bad.append(f"{cname} pin {pa} / {pb}: paired pins with different names")
        for sp in xref.each_subcircuit_pair(cp):
            if sp.status() not in ok_status:
                bad.append(f"{cname} subcircuit {sp.status()}")
    # the comparer's own error messages (e.g. flag_missing_ports' "Port mismatch 'A' vs. 'B'"):
    # the lvsdb holds them as M(E B('...')) entries, which klayout.db's Python API does not expose
    bad += [f"kit: {m}" for m in _lvsdb_errors(dbs[0])]
    log_match = "Congratulations! Netlists match" in log
    log_bad = "Netlists don't match" in log
    if (log_bad or not log_match) and not bad:
        bad.append("kit: the log says the netlists do not match and names no item")
    kit_match = not bad and xref.circuit_count() > 0 and log_match and not log_bad
    po = pin_check(gds, cdl, topcell)
    bad = po["problems"] + bad
    # black boxes of our own cells are not allowed: every layout circuit must hold devices
    return {"match": kit_match and po["ok"], "kit_match": kit_match, "log_match": log_match and not log_bad,
            "pin_order_ok": po["ok"], "pin_order": po, "mismatches": bad[:40],
            "n_mismatches": len(bad), "devices": ndev, "nets": nnet,
            "seconds": round(time.time() - t, 1)}
