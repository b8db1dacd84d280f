"""`python -m vuoct8.layout.lvs_tolerance` (`make lvs-tolerance`): how far a device size may
move before our LVS (the kit's deck + our pin-order check, vuoct8/layout/check.py) says
mismatch, measured on the built layouts (issue 37) -> reports/lvs_tolerance.json.

Two kinds of run, each one LVS of the design's own GDS (build/layout/<top>.gds, unchanged):
- `cdl`: a copy of the generated CDL (build/layout/<top>.cdl) with one device's parameter
  scaled by (1 + step). This is the kit's tolerance: what its deck and KLayout's comparer
  accept. Values are written with 12 significant digits, so steps down to 1e-7 reach the deck.
- `netlist`: a copy of the tracked tree with one device's W (or L) in a simulation netlist
  (blocks/*/netlist/*.spice) moved by a few nm, the CDL regenerated from the copy by the copy's
  own vuoct8.layout.cdl (whose `snap` rounds sizes to the 5 nm grid). This is our setup's
  tolerance on a schematic change. The layout's dummies are not in the netlists (assemble adds
  them), so their CDL lines are carried over from the design's CDL.

Each run records parameter, change, verdict and seconds; `flips` gives, per device and
parameter, the largest change that matched and the smallest that did not.
"""
import argparse
import json
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import report
from . import cdl, check

ROOT = Path(__file__).resolve().parents[2]
BUILD = ROOT / "build" / "layout"
WORK = ROOT / "build" / "lvs_tolerance"

# relative steps of a CDL parameter (KLayout's default comparer allows 1e-6 of the mean)
STEPS_FINE = (1e-7, 5e-7, 1e-6, 1.5e-6, 2e-6, 5e-6, 1e-5, 1e-4, 1e-3)
STEPS_PASSIVE = (1e-7, 5e-7, 1e-6, 1.5e-6, 2e-6, 5e-6, 1e-5, 1e-4)
# inductor2's w, s, d: the kit's 5 % (of the mean of the two values) on each side
STEPS_IND = (0.04, 0.05, 0.06, -0.04, -0.05, -0.06)
# netlist changes (m): below half the 5 nm grid, just below it, just above it, one grid step
NM_STEPS = (1.25e-9, 2.4e-9, 3e-9, 5e-9)

# the device of each kind that is moved, per top (CDL name, parameter, steps); chosen as
# plain single devices of the netlists (no finger sum, no m), named in the report
CDL_CASES = {
    "lo8_ring": [("MBIAS/MCL", "W", STEPS_FINE), ("MBIAS/MCL", "L", STEPS_FINE),
                 ("CBIAS/CRD", "w", STEPS_PASSIVE),
                 ("RBIAS/RT", "w", STEPS_PASSIVE), ("RBIAS/RT", "l", STEPS_PASSIVE),
                 ("LCORE1/L1P", "d", STEPS_IND)],
    "lo8_cp": [("MMPBI", "W", STEPS_FINE), ("MMPBI", "L", STEPS_FINE),
               ("CCB", "w", STEPS_PASSIVE),
               ("RRZ", "w", STEPS_PASSIVE), ("RRZ", "l", STEPS_PASSIVE)],
}
# (netlist file, instance, parameter, CDL name) moved in the simulation netlist
NETLIST_CASES = {
    "lo8_ring": [("blocks/lo8_bias/netlist/lo8_bias.spice", "XMCL", "w", "MBIAS/MCL"),
                 ("blocks/lo8_bias/netlist/lo8_bias.spice", "XMCL", "l", "MBIAS/MCL")],
    "lo8_cp": [("blocks/lo8_cp/netlist/lo8_cp.spice", "XMPBI", "w", "MMPBI"),
               ("blocks/lo8_cp/netlist/lo8_cp.spice", "XMPBI", "l", "MMPBI")],
}


def _param(line, key):
    m = re.search(rf"(?<=\s){re.escape(key)}=(\S+)", line)
    if not m:
        raise KeyError(f"no {key}= in {line!r}")
    return m


def edit_cdl(text, dev, key, rel):
    """CDL text with parameter `key` of device line `dev` scaled by (1 + rel): (text, old, new)."""
    out, hit = [], None
    for line in text.splitlines():
        tok = line.split()
        if tok and tok[0] == dev:
            if hit is not None:
                raise ValueError(f"device {dev} twice in the CDL")
            m = _param(line, key)
            old = float(m.group(1))
            new = old * (1.0 + rel)
            hit = (old, new)
            line = line[:m.start(1)] + f"{new:.12g}" + line[m.end(1):]
        out.append(line)
    if hit is None:
        raise KeyError(f"device {dev} not in the CDL")
    return "\n".join(out) + "\n", hit[0], hit[1]


def tree_copy(dst):
    """The tracked files of this tree (as they are in the working tree) copied to `dst`."""
    files = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, check=True).stdout
    dst = Path(dst)
    for f in files.decode().split("\0"):
        if f and (ROOT / f).is_file():
            (dst / f).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(ROOT / f, dst / f)
    return dst


def edit_netlist(tree, relpath, inst, key, delta):
    """Move `key` of instance `inst` in `tree`/`relpath` by `delta` metres (a literal value
    only: an expression is refused, not guessed): (old, new) in metres."""
    p = Path(tree) / relpath
    lines = p.read_text().splitlines(keepends=True)
    hits = [i for i, ln in enumerate(lines) if ln.split() and ln.split()[0] == inst]
    if len(hits) != 1:
        raise KeyError(f"{relpath}: instance {inst} found {len(hits)} times")
    ln = lines[hits[0]]
    m = _param(ln, key)
    if "{" in m.group(1):
        raise ValueError(f"{relpath} {inst}: {key}={m.group(1)} is an expression")
    old = cdl.value(m.group(1), {})
    new = old + delta
    lines[hits[0]] = ln[:m.start(1)] + f"{new * 1e6:.6f}".rstrip("0").rstrip(".") + "u" + ln[m.end(1):]
    p.write_text("".join(lines))
    return old, new


def dummy_lines(design_cdl, top):
    """The design CDL's device lines that are not devices of the netlists: the layout's dummies
    (vuoct8/layout/assemble.py adds them; the simulation netlists do not hold them)."""
    names = {cdl.device_line(*d).split()[0] for d in cdl.flatten(top)[1]}
    out = []
    for line in Path(design_cdl).read_text().splitlines():
        tok = line.split()
        if tok and tok[0][0] in "MCRL" and tok[0] not in names:
            out.append(line)
    return out


_CHILD = ("import json, sys, vuoct8\n"
          "from vuoct8.layout import cdl\n"
          "print(json.dumps(dict(pkg=vuoct8.__file__, text=cdl.cdl(sys.argv[1]))))\n")


def regen_cdl(tree, top, design_cdl, out):
    """The CDL of `top` generated by the copy's own code from the copy's netlists (python -c
    with cwd = the copy imports the copy's vuoct8), plus the design's dummy lines -> `out`."""
    tree = Path(tree).resolve()
    p = subprocess.run([sys.executable, "-c", _CHILD, top], cwd=tree, capture_output=True, text=True)
    if p.returncode != 0:
        raise RuntimeError(f"CDL generation in {tree} failed:\n{p.stderr[-2000:]}")
    d = json.loads(p.stdout)
    if not Path(d["pkg"]).resolve().is_relative_to(tree):
        raise RuntimeError(f"the child imported {d['pkg']}, not the copy's vuoct8")
    lines = d["text"].splitlines()
    end = max(i for i, ln in enumerate(lines) if ln.upper().startswith(".ENDS"))
    lines[end:end] = dummy_lines(design_cdl, top)
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text("\n".join(lines) + "\n")
    return out


def _lvs(gds, cdl_path, run_dir):
    r = check.lvs(gds, cdl_path, run_dir)
    return dict(match=int(r["match"]), kit_match=int(r["kit_match"]), pin_order_ok=int(r["pin_order_ok"]),
                n_mismatches=r["n_mismatches"], first_mismatches=r["mismatches"][:3], seconds=r["seconds"])


def plan(tops):
    """Every run as (id, top, kind, spec)."""
    runs = []
    for top in tops:
        runs.append((f"{top}-design", top, "design", {}))
        for dev, key, steps in CDL_CASES[top]:
            for s in steps:
                runs.append((f"{top}-cdl-{dev.replace('/', '.')}-{key}-{s:+g}", top, "cdl",
                             dict(device=dev, param=key, rel=s)))
        for f, inst, key, name in NETLIST_CASES[top]:
            for d in NM_STEPS:
                runs.append((f"{top}-netlist-{inst}-{key}-{d * 1e9:+g}nm", top, "netlist",
                             dict(file=f, instance=inst, param=key, delta_m=d, device=name)))
    return runs


def run_one(rid, top, kind, spec):
    gds, design = BUILD / f"{top}.gds", BUILD / f"{top}.cdl"
    cdl_path = WORK / "cdl" / f"{rid}.cdl"
    cdl_path.parent.mkdir(parents=True, exist_ok=True)
    row = dict(id=rid, top=top, kind=kind, **spec)
    if kind == "design":
        shutil.copy(design, cdl_path)
    elif kind == "cdl":
        text, old, new = edit_cdl(design.read_text(), spec["device"], spec["param"], spec["rel"])
        cdl_path.write_text(text)
        row.update(value_from=old, value_to=new)
    else:
        tree = WORK / "tree" / rid
        shutil.rmtree(tree, ignore_errors=True)
        tree_copy(tree)
        old, new = edit_netlist(tree, spec["file"], spec["instance"], spec["param"], spec["delta_m"])
        regen_cdl(tree, top, design, cdl_path)
        line = next(ln for ln in cdl_path.read_text().splitlines() if ln.split() and ln.split()[0] == spec["device"])
        key = spec["param"].upper()
        row.update(value_from=old, value_to=new, cdl_value=float(_param(line, key).group(1)))
        shutil.rmtree(tree, ignore_errors=True)
    row.update(_lvs(gds, cdl_path, WORK / "run" / rid))
    row["verdict"] = "match" if row["match"] else "mismatch"
    return row


def flips(rows):
    """Per (top, kind, device, param): the largest |change| that matched and the smallest that
    did not, on each side."""
    out = []
    groups = {}
    for r in rows:
        if r["kind"] == "design":
            continue
        ch = r.get("rel", r.get("delta_m"))
        groups.setdefault((r["top"], r["kind"], r["device"], r["param"]), []).append((ch, r["match"]))
    for (top, kind, dev, key), pts in groups.items():
        for sign in (1, -1):
            side = sorted((abs(c), m) for c, m in pts if c * sign > 0)
            if not side:
                continue
            ok = [c for c, m in side if m]
            bad = [c for c, m in side if not m]
            out.append(dict(top=top, kind=kind, device=dev, param=key, side="+" if sign > 0 else "-",
                            unit="relative" if kind == "cdl" else "m",
                            largest_match=max(ok) if ok else None, smallest_mismatch=min(bad) if bad else None,
                            monotonic=not ok or not bad or max(ok) < min(bad)))
    return out


def klayout_version():
    p = subprocess.run(["klayout", "-b", "-v"], capture_output=True, text=True)
    return p.stdout.strip() or None


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m vuoct8.layout.lvs_tolerance")
    ap.add_argument("--top", nargs="+", default=["lo8_ring", "lo8_cp"], choices=sorted(CDL_CASES))
    ap.add_argument("--jobs", type=int, default=2, help="LVS runs side by side (one KLayout each)")
    a = ap.parse_args(argv)
    for top in a.top:
        for f in (BUILD / f"{top}.gds", BUILD / f"{top}.cdl"):
            if not f.is_file():
                print(f"lvs-tolerance: {f.relative_to(ROOT)} missing: build it first "
                      f"(python -m vuoct8.layout.flow layout --top {top})", file=sys.stderr)
                return 2
    t = time.time()
    runs = plan(a.top)
    with ThreadPoolExecutor(max_workers=max(1, a.jobs)) as ex:
        rows = list(ex.map(lambda r: run_one(*r), runs))
    for r in rows:
        ch = (f"{r['rel']:+g}" if "rel" in r else f"{r['delta_m'] * 1e9:+g} nm") if r["kind"] != "design" else ""
        print(f"lvs-tolerance: {r['top']} {r['kind']} {r.get('device', '')} {r.get('param', '')} {ch}: "
              f"{r['verdict']} ({r['seconds']} s)")
    design_ok = all(r["match"] for r in rows if r["kind"] == "design")
    data = dict(
        what="LVS verdict of the design's GDS against its CDL with one device parameter moved (kind cdl: "
             "the generated CDL edited, relative step; kind netlist: a simulation netlist edited in a copy "
             "of the tree, CDL regenerated there, step in metres)",
        klayout=klayout_version(), jobs=a.jobs, design_matches=int(design_ok),
        flips=flips(rows), runs=rows, seconds=round(time.time() - t, 1),
        conditions=dict(corner="layout", what="the kit's LVS deck (run_lvs.py, deep) plus our pin-order check"))
    report.write("lvs_tolerance", data, complete=design_ok,
                 failed=[] if design_ok else ["the design's own LVS does not match"])
    for f in data["flips"]:
        print(f"lvs-tolerance: flip {f['top']} {f['kind']} {f['device']} {f['param']} {f['side']}: "
              f"matches up to {f['largest_match']}, mismatches from {f['smallest_mismatch']} ({f['unit']})")
    return 0 if design_ok else 1


if __name__ == "__main__":
    sys.exit(main())
