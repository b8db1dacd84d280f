"""The planted-fault runner: every file in tests/faults/ is a deliberate test bug; this applies
each to a copy (of the tree, or of the built GDS) in its own run folder, reruns the check its
header names there, and requires that check to fail. The product carries no fault of its own.

    python tests/run_faults.py [--jobs N] [--only NAME ...]     (`make faults`; CI runs all)
      -> reports/faults.json; exit 1 when a fault is not caught, cannot be planted or its check
         cannot run, or when a control does not pass.

A fault file opens with comment lines `# key: value`:
  # DELIBERATE TEST BUG: ...          (the first line, word for word)
  # damages: what it changes          # must fail: which check, and why
  # check: <kind> <args>              # run: <command>  (kind spec: zero or more, in order)
  # control: controls/<file>          (optional: the same check on the control must pass)
  # hunks: <N>                        (a .patch: its count of hunks; a patch cut short at a
                                      file or hunk boundary still applies what is left)
Any other `# key:` line in the header is an error (a misspelt `control:` or `run:` would
drop the control or a command without a word).
Kinds of file: `.patch`, a unified diff that `git apply` takes at the root of a copy of the
tree; `.py`, a KLayout script `python <script> <in.gds> <out.gds> <build_dir>` that edits a
copy of the design's GDS (exit 1 when it finds no place to plant: the fault is then not
planted, a failure). Kinds of check:
  spec <row> [exact]     the `run:` commands in the patched copy, then the spec table judged on
                         the copy's reports: the row must FAIL (judge_spec below); `exact`: no
                         other row may flip
  lvs <top>              the kit's LVS with our pin-order check (vuoct8.layout.check.lvs) must
                         not match: a patch regenerates the LVS netlist from the patched copy
                         against the design's GDS; a script's GDS is compared with the design's
                         LVS netlist
  drc <top> [table]      the kit's DRC deck (that table alone when named) must report errors
  current <top> <net> <layer>   our current-density check must fail on exactly that net/layer
  thin <top> <net>       our thin-wire check must fail on exactly that net, a wire in parallel
  pair_rule <item>       the pair built alone in the patched copy (python -m
                         vuoct8.layout.build): our pair rule must fail exactly that item
A patch that no longer applies, a missing file or key, a command that fails or a check that
raises is a failure of the fault, never a skip. No wall-clock limit: each run ends by its count.
"""
import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
import traceback
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
FAULT_DIR = REPO / "tests" / "faults"
RUN_ROOT = REPO / "build" / "faults"
LAYOUT = REPO / "build" / "layout"
FIRST_LINE = "# DELIBERATE TEST BUG:"
CONTROL_LINE = "# CONTROL for tests/faults/"
KINDS = {"spec": (1, 2), "lvs": (1, 1), "drc": (1, 2), "current": (3, 3), "thin": (2, 2),
         "pair_rule": (1, 1)}

sys.path.insert(0, str(REPO))


class FaultFileError(Exception):
    """A fault file that cannot be read as one: the runner fails on it."""


# ------------------------------------------------------------------------------ fault files
def fault_files(folder=FAULT_DIR):
    """The fixed list: every file directly in tests/faults/, by name."""
    return sorted(p for p in Path(folder).iterdir() if p.is_file() and p.suffix in (".patch", ".py"))


def parse_header(path, control=False):
    """{'damages', 'must fail', 'check' (split), 'run' [commands], 'control'} of a fault (or
    control) file; FaultFileError when its first line, a key or the check is not as above."""
    path = Path(path)
    lines = path.read_text().splitlines()
    first = CONTROL_LINE if control else FIRST_LINE
    if not lines or not lines[0].startswith(first):
        raise FaultFileError(f"{path.name}: the first line must start with {first!r}")
    head = {"run": []}
    for ln in lines[1:]:
        if not ln.startswith("#"):
            break
        m = re.match(r"#\s*([a-z ]+):\s*(.*\S)\s*$", ln)
        if not m:
            continue
        key, val = m.group(1).strip(), m.group(2)
        if key == "run":
            head["run"].append(val)
        elif key in ("damages", "must fail", "check", "control", "hunks"):
            if key in head:
                raise FaultFileError(f"{path.name}: '{key}' given twice")
            head[key] = val
        elif key != "must pass":            # a control's own prose line: the runner does not act on it
            raise FaultFileError(f"{path.name}: unknown header key '{key}' (keys: damages, must fail, "
                                 f"check, run, control, hunks; a control: must pass)")
    need = ("check",) if control else ("damages", "must fail", "check")
    missing = [k for k in need if k not in head]
    if missing:
        raise FaultFileError(f"{path.name}: missing header line(s) {missing}")
    check = head["check"].split()
    if not check or check[0] not in KINDS:
        raise FaultFileError(f"{path.name}: unknown check {head['check']!r} (kinds: {sorted(KINDS)})")
    lo, hi = KINDS[check[0]]
    if not lo <= len(check) - 1 <= hi:
        raise FaultFileError(f"{path.name}: check {check[0]} takes {lo}..{hi} arguments, got {check[1:]}")
    if check[0] == "spec":
        if len(check) == 3 and check[2] != "exact":
            raise FaultFileError(f"{path.name}: spec check: the third word may only be 'exact'")
        if not head["run"]:
            raise FaultFileError(f"{path.name}: a spec check needs at least one 'run:' line")
    elif head["run"]:
        raise FaultFileError(f"{path.name}: 'run:' lines belong to spec checks only")
    if path.suffix == ".py" and check[0] in ("spec", "pair_rule"):
        raise FaultFileError(f"{path.name}: a GDS script cannot be judged by {check[0]}")
    if path.suffix == ".patch" and check[0] in ("drc", "current", "thin"):
        raise FaultFileError(f"{path.name}: a {check[0]} check reads an edited GDS: a script, not a patch")
    head["check"] = check
    return head


# ------------------------------------------------------------------------------ copies
def tracked_files(root=REPO):
    p = subprocess.run(["git", "ls-files", "-z"], cwd=root, capture_output=True, text=True)
    if p.returncode != 0 or not p.stdout:
        raise RuntimeError(f"git ls-files failed in {root}: {p.stderr.strip()}")
    return [f for f in p.stdout.split("\0") if f]


def copy_tree(dst, root=REPO):
    """A copy of the tracked tree and of reports/ as it is now (this run's fresh reports)."""
    dst = Path(dst)
    for rel in tracked_files(root):
        src = root / rel
        if src.is_file():
            (dst / rel).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(src, dst / rel)
    shutil.rmtree(dst / "reports", ignore_errors=True)
    shutil.copytree(root / "reports", dst / "reports")
    return dst


def apply_patch(patch, tree):
    """git apply at the copy's root. The copy lies inside this repository (build/faults/): git
    would find the repository above it and silently skip every path outside the copy's folder,
    so the search for a repository stops at the copy (GIT_CEILING_DIRECTORIES). Each file the
    patch names must be reported applied."""
    tree = Path(tree)
    env = dict(os.environ, GIT_CEILING_DIRECTORIES=str(tree.resolve().parent))
    p = subprocess.run(["git", "apply", "--verbose", str(patch)], cwd=tree, capture_output=True, text=True, env=env)
    if p.returncode != 0:
        raise RuntimeError(f"{Path(patch).name} does not apply: {(p.stderr or p.stdout).strip()[-800:]}")
    text = Path(patch).read_text()
    named = re.findall(r"^diff --git a/(\S+) ", text, re.M)
    applied = re.findall(r"^Applied patch (\S+) cleanly", p.stderr + p.stdout, re.M)
    if not named or sorted(named) != sorted(applied):
        raise RuntimeError(f"{Path(patch).name}: files named {named}, applied {applied}")
    # git applies a patch cut at a file or hunk boundary without a word: its header's count
    # of hunks must be the count it holds
    said = re.findall(r"^#\s*hunks:\s*(\S*)\s*$", text, re.M)
    held = len(re.findall(r"^@@ ", text, re.M))
    if len(said) != 1 or said[0] != str(held):
        raise RuntimeError(f"{Path(patch).name}: its header says hunks {said or 'nowhere'}, it holds {held}: "
                           f"cut short or miscounted")
    return f"applied to {', '.join(applied)}"


def _env():
    env = dict(os.environ)
    env.pop("VUOCT8_OUT", None)          # the copy writes its own reports/
    env.pop("PYTHONPATH", None)          # python -m in the copy imports the copy's vuoct8
    return env


def run_in(tree, command, log):
    """One `run:` command in the copy (`python` is this interpreter); its output to `log`."""
    argv = command.split()
    if argv and argv[0] == "python":
        argv[0] = sys.executable
    p = subprocess.run(argv, cwd=tree, capture_output=True, text=True, env=_env())
    with open(log, "a") as f:
        f.write(f"$ {command}\n{p.stdout}{p.stderr}\n(exit {p.returncode})\n")
    if p.returncode != 0:
        raise RuntimeError(f"`{command}` exited {p.returncode} in the copy: {(p.stderr or p.stdout).strip()[-600:]}")


def python_in(tree, code, log):
    """A short Python program run with the copy's vuoct8."""
    p = subprocess.run([sys.executable, "-c", code], cwd=tree, capture_output=True, text=True, env=_env())
    with open(log, "a") as f:
        f.write(f"$ python -c <{len(code)} chars>\n{p.stdout}{p.stderr}\n(exit {p.returncode})\n")
    if p.returncode != 0:
        raise RuntimeError(f"python in the copy exited {p.returncode}: {(p.stderr or p.stdout).strip()[-600:]}")
    return p.stdout


# ------------------------------------------------------------------------------ judging
def _num(v):
    return isinstance(v, (int, float)) and not isinstance(v, bool) and v == v


def caught_by_row(base, fault):
    """Is a planted fault caught by its row? `base` and `fault` are the row as spec.evaluate
    gives it on the design's reports and on the fault's. Caught: the row FAILs with the fault,
    and either it did not fail on the design, or it failed there already (the design's own
    failure stands in the unmet list) and the fault moved a figure the row judges further past
    the limit: the row's worst, or one of its sources (`each`: a row over several corners fails
    on the design at one corner, and the fault's bench moves another past the limit)."""
    from vuoct8 import spec
    if fault["status"] != "FAIL":
        return False
    if base["status"] != "FAIL":
        return True
    lim = {"limit": base["limit"]}
    if _num(fault["value"]) and _num(base["value"]) and \
            spec._badness(lim, fault["value"]) > spec._badness(lim, base["value"]):
        return True
    return bool(sources_moved(base, fault))


def sources_moved(base, fault):
    """Keys of the row's sources that the fault takes further past the limit (or past it) than
    the design has them; a source without a number on either side is never one."""
    from vuoct8 import spec
    lim = {"limit": base["limit"]}
    design = {e["key"]: e.get("value") for e in base.get("each") or []}
    out = []
    for e in fault.get("each") or []:
        d, f = design.get(e["key"]), e.get("value")
        if not (_num(d) and _num(f)):
            continue
        if spec._badness(lim, f) > 0 and spec._badness(lim, f) > spec._badness(lim, d):
            out.append(e["key"])
    return out


def flipped_rows(base_res, fault_res):
    """Rows that FAIL with the fault and did not on the design."""
    base = {r["id"]: r["status"] for r in base_res}
    return [r["id"] for r in fault_res if r["status"] == "FAIL" and base.get(r["id"]) != "FAIL"]


def masked_by_design(base_row, fault_row):
    """The design fails the row at +inf and the fault does too: nothing left to catch."""
    def inf(v):
        return isinstance(v, float) and math.isinf(v) and v > 0
    return (base_row["status"] == "FAIL" and fault_row["status"] == "FAIL"
            and inf(base_row["value"]) and inf(fault_row["value"]))


def judge_spec(row, exact, base_res, fault_res):
    """The verdict of a spec check from the two evaluations (the design's, the copy's)."""
    base = {r["id"]: r for r in base_res}
    got = {r["id"]: r for r in fault_res}
    if row not in base or row not in got:
        raise KeyError(f"row {row} is not in the specification table")
    flipped = flipped_rows(base_res, fault_res)
    others = [k for k in flipped if k != row]
    ok = caught_by_row(base[row], got[row]) and not (exact and others)
    out = dict(caught=int(ok), row=row, status=got[row]["status"], value=got[row]["value"],
               design_status=base[row]["status"], design_value=base[row]["value"], flipped=flipped,
               exact=int(bool(exact)))
    if not ok and masked_by_design(base[row], got[row]):
        # a row the design already fails at its worst figure (+inf) cannot be moved further: the
        # fault is a listed miss (its own spec row fails), with its reason
        out["masked"] = 1
        out["why"] = (f"the design's own {row} is {base[row]['value']} ({base[row]['status']}) already: "
                      "the fault cannot move it further")
    out["detail"] = (f"row {row}: {out['design_status']} -> {out['status']} ({out['value']}); "
                     f"rows flipped: {', '.join(flipped) or 'none'}")
    return out


def judge_lvs(r):
    po = r.get("pin_order") or {}
    pins = ("" if not po else "; pin order ok" if po.get("ok") else
            "; " + "; ".join(po.get("problems") or ["pin order differs"]))
    kit = "" if "kit_match" not in r else f"; the kit's compare alone: {'match' if r['kit_match'] else 'mismatch'}"
    return dict(caught=int(not r["match"]), detail=(
        f"LVS {'MATCH' if r['match'] else 'mismatch'} ({r.get('n_mismatches')} mismatching items{kit}{pins})"))


def judge_drc(r):
    return dict(caught=int(r["errors"] > 0), detail=f"DRC {r['errors']} error(s) {r['rules']}")


def judge_current(r, net, layer):
    bad = sorted(f"{n} {m}" for n, ls in r["nets"].items() for m, v in ls.items() if not v["ok"])
    return dict(caught=int(not r["ok"] and bad == [f"{net} {layer}"]),
                detail=f"current check: too thin: {bad or 'none'} (must be exactly {net} {layer})")


def judge_thin(r, net):
    t = r.get("thin") or {}
    bad = sorted(n for n, v in t.items() if not v["ok"])
    par = (t.get(net) or {}).get("wires_in_parallel")
    return dict(caught=int(bad == [net] and (par or 0) > 0),
                detail=f"thin-wire check: failing {bad or 'none'}, {net} wires in parallel with the bus: {par}")


def judge_pair(res, item):
    if len(res) != 1:
        raise RuntimeError(f"the pair build holds {len(res)} pair cells, not one: {sorted(res)}")
    (cell, r), = res.items()
    failed = sorted(k for k, (ok, _) in r.items() if not ok)
    return dict(caught=int(failed == [item]),
                detail=f"pair rule on {cell}: failing {failed or 'none'} (must be exactly {item}); "
                       + "; ".join(f"{k}: {d}" for k, (_, d) in r.items()))


# ------------------------------------------------------------------------------ one fault
def design_gds(top):
    """The design's GDS and LVS netlist (built by the flow when missing or stale; never from a
    copy).
    The build's own report goes to a scratch folder (VUOCT8_OUT): a build starts the layout
    report afresh, and the committed reports/layout_<top>.json (with its LVS and DRC) must stay."""
    from vuoct8.layout import flow
    gds, cdl = LAYOUT / f"{top}.gds", LAYOUT / f"{top}.cdl"
    # older than a netlist or the layout code (flow's own test): the faults would be planted in
    # a layout of another design
    if not (gds.is_file() and cdl.is_file()) or flow._stale(gds):
        env = dict(os.environ, VUOCT8_OUT=str(RUN_ROOT / f"_build_{top}_reports"))
        p = subprocess.run([sys.executable, "-m", "vuoct8.layout.flow", "layout", "--top", top],
                           cwd=REPO, capture_output=True, text=True, env=env)
        if p.returncode != 0 or not gds.is_file():
            raise RuntimeError(f"building {top} failed: {(p.stderr or p.stdout).strip()[-600:]}")
    return gds, cdl


REGEN_CDL = """
import sys
from pathlib import Path
import vuoct8
from vuoct8.layout import cdl
top, out, design = sys.argv[1:4]
if not Path(vuoct8.__file__).resolve().is_relative_to(Path.cwd().resolve()):
    sys.exit(f"imported {vuoct8.__file__}, not the copy's vuoct8")
pins, devs = cdl.flatten(top)
# the layout's own devices (its dummies, named ..._DUM<n>) are in the design's LVS netlist and in
# no simulation netlist: they are taken from there, the rest is generated from the patched
# netlists (a device the patch removed is never taken back: only ..._DUM lines are)
own = {d[1] for d in devs}
extra = [l for l in Path(design).read_text().splitlines()
         if l.split() and l[:1] in "MCRL" and l.split()[0][1:] not in own and "_DUM" in l.split()[0]]
text = cdl.cdl(None, top, devices=devs, pins=pins)
text = text.replace(f".ENDS {top}", "\\n".join(extra + [f".ENDS {top}"]))
Path(out).write_text(text)
print(f"{len(devs)} devices from the netlists, {len(extra)} layout dummies")
"""


def plant(path, head, work, log):
    """Apply one fault (or control) file; returns what the check needs."""
    kind, args = head["check"][0], head["check"][1:]
    got = {}
    Path(work).mkdir(parents=True, exist_ok=True)
    if path.suffix == ".patch":
        tree = copy_tree(work / "tree")
        got["applied"] = apply_patch(path, tree)
        got["tree"] = tree
        if kind == "lvs":
            top = args[0]
            gds, cdl = design_gds(top)
            out = work / f"{top}.cdl"
            code = REGEN_CDL.replace("sys.argv[1:4]", repr([top, str(out), str(cdl)]))
            got["planted"] = python_in(tree, code, log).strip()
            got.update(gds=gds, cdl=out)
    else:
        top = args[0]
        gds, cdl = design_gds(top)
        out = work / f"{top}_{path.stem}.gds"
        p = subprocess.run([sys.executable, str(path), str(gds), str(out), str(LAYOUT)],
                           capture_output=True, text=True, cwd=REPO)
        with open(log, "a") as f:
            f.write(f"$ {path.name}\n{p.stdout}{p.stderr}\n(exit {p.returncode})\n")
        if p.returncode != 0 or not out.is_file():
            raise RuntimeError(f"{path.name} planted nothing (exit {p.returncode}): "
                               f"{(p.stderr or p.stdout).strip()[-600:]}")
        got.update(planted=p.stdout.strip(), gds=out, cdl=cdl)
    return got


def check(path, head, got, work, log, base_res):
    kind, args = head["check"][0], head["check"][1:]
    if kind == "spec":
        from vuoct8 import spec
        for cmd in head["run"]:
            run_in(got["tree"], cmd, log)
        res = spec.evaluate(reports=got["tree"] / "reports", root=got["tree"])
        return judge_spec(args[0], len(args) > 1, base_res, res)
    if kind == "lvs":
        from vuoct8.layout import check as kcheck
        return judge_lvs(kcheck.lvs(got["gds"], got["cdl"], work / "lvs"))
    if kind == "drc":
        from vuoct8.layout import check as kcheck
        return judge_drc(kcheck.drc(got["gds"], work / "drc", tables=args[1:] or None))
    if kind in ("current", "thin"):
        from vuoct8.layout import current
        top = args[0]
        sp, th = LAYOUT / f"{top}_supply.json", LAYOUT / f"{top}_thin.json"
        r = current.check(got["gds"], regions=json.loads(sp.read_text()),
                          thin=json.loads(th.read_text()) if th.is_file() else {})
        return judge_current(r, args[1], args[2]) if kind == "current" else judge_thin(r, args[1])
    if kind == "pair_rule":
        from vuoct8.layout import rules
        out = work / "pair.gds"
        run_in(got["tree"], f"python -m vuoct8.layout.build {out}", log)
        return judge_pair(rules.check(out), args[0])
    raise FaultFileError(f"unknown check {kind}")


def run_one(path, base_res=None):
    """Plant one fault in its own run folder and run its check; or, for a file of controls/,
    run that control (its check must pass: `passed`). A control two faults share runs once."""
    path = Path(path)
    control = path.parent.name == "controls"
    t0 = time.time()
    work = RUN_ROOT / (f"control_{path.stem}" if control else path.stem)
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    log = work / "run.txt"
    rel = f"tests/faults/{'controls/' if control else ''}{path.name}"
    out = dict(file=rel, passed=0) if control else dict(file=rel, caught=0)
    try:
        head = parse_header(path, control=control)
        out["check"] = " ".join(head["check"])
        if not control:
            out.update(damages=head["damages"], must_fail=head["must fail"])
            if head.get("control"):
                out["control_file"] = head["control"]
        got = plant(path, head, work, log)
        res = check(path, head, got, work, log, base_res)
        out["planted"] = got.get("planted") or got.get("applied") or ""
        if control:
            out.update(passed=int(not res["caught"]), detail=res["detail"])
        else:
            out.update(res)
    except Exception as e:          # any failure to plant or to check is a failure, never a skip
        out.update(passed=0) if control else out.update(caught=0)
        # one line (the report's table has a row a fault): git's and a script's several lines joined
        why = " | ".join(ln.strip() for ln in f"{type(e).__name__}: {e}".splitlines() if ln.strip())
        out.update(error=why, trace=traceback.format_exc()[-1500:])
    out["seconds"] = round(time.time() - t0, 1)
    return (f"controls/{path.name}" if control else path.stem), _no_machine_paths(out)


def with_control(fault, control):
    """A fault's verdict with its control's: caught only when the fault fails its check and the
    control, the same check on an undamaged or within-tolerance copy, passes it (then what fails
    the fault is its damage). A control that did not run, or ran another check, uncatches it."""
    out = dict(fault)
    if "control_file" not in fault:
        return out
    if control is None:
        out.update(caught=0, error=f"its control {fault['control_file']} did not run")
        return out
    out["control"] = {k: control[k] for k in ("file", "passed", "detail", "planted", "error") if k in control}
    if control.get("check") != fault.get("check"):
        out.update(caught=0, error=f"its control's check {control.get('check')!r} is not its own {fault.get('check')!r}")
    else:
        out["caught"] = int(bool(fault["caught"]) and control["passed"] == 1)
    return out


def _no_machine_paths(v):
    """Every text of a result with this tree's path (and the interpreter's) written relative:
    a committed report names no path of the machine."""
    if isinstance(v, dict):
        return {k: _no_machine_paths(x) for k, x in v.items()}
    if isinstance(v, list):
        return [_no_machine_paths(x) for x in v]
    if isinstance(v, str):
        for root, rel in _MACHINE_PATHS:
            v = v.replace(root, rel)
    return v


def _machine_paths():
    out = [(str(REPO), "."), (str(Path(sys.executable).resolve().parent), "<python>")]
    home = os.environ.get("HOME") or ""
    if os.path.isabs(home) and home.rstrip("/"):
        out.append((home.rstrip("/"), "~"))
    return [(a, b) for a, b in out if os.path.isabs(a) and len(a) > 1]


_MACHINE_PATHS = _machine_paths()


def write_md(data, path):
    """reports/faults.md: one line a fault, from the report just written."""
    lines = ["# Planted faults (tests/faults/, planted by tests/run_faults.py)", "",
             f"{len(data['faults'])} faults, {'the whole list' if data['complete_list'] else 'a subset (--only)'}; "
             f"not caught: {len(data['not_caught'])}.", "",
             "| fault | damages | check | verdict | control | s |", "|---|---|---|---|---|---|"]
    for name, r in data["faults"].items():
        verdict = ("caught" if r["caught"] else "masked by the design" if r.get("masked") else
                   f"FAILED TO RUN: {r['error']}" if r.get("error") else "NOT CAUGHT")
        ctl = r.get("control")
        cell = "-" if not ctl else ("passes" if ctl["passed"] else "FAILS") + f": {ctl['detail']}"
        lines.append(f"| [{name}]({'../' + r['file']}) | {r.get('damages', '-')} | `{r.get('check', '-')}`: "
                     f"{r.get('detail', '-')} | {verdict} | {cell} | {r['seconds']:.0f} |")
    Path(path).write_text("\n".join(lines) + "\n")


def _cost_rank(path):
    try:
        kind = parse_header(path, control=Path(path).parent.name == "controls")["check"][0]
    except FaultFileError:
        return 0                        # fails at once in its own run
    return {"spec": 0, "lvs": 1}.get(kind, 2)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--only", nargs="+", help="names (file stems) to run; the report then holds these alone")
    a = ap.parse_args(argv)
    from vuoct8 import report, spec
    # no list, or an empty one, is a run that checked nothing: never the exit of "all caught"
    try:
        files = fault_files()
    except OSError as e:
        print(f"faults: cannot list the fault files of tests/faults/: {e}", file=sys.stderr)
        return 2
    if not files:
        print("faults: no fault file (.patch, .py) in tests/faults/: nothing was planted", file=sys.stderr)
        return 2
    names = [p.stem for p in files]
    unknown = sorted(set(a.only or []) - set(names))
    if unknown:
        print(f"faults: no such fault file(s): {unknown}; known: {names}", file=sys.stderr)
        return 2
    todo = [p for p in files if not a.only or p.stem in a.only]
    t0 = time.time()
    base_res = spec.evaluate()          # the design's own table, for the spec checks
    # the layout checks share the design's GDS: built once, before the workers start
    tops = set()
    for p in todo:
        try:
            h = parse_header(p)
        except FaultFileError:
            continue                    # reported by its own run below
        if h["check"][0] in ("lvs", "drc", "current", "thin"):
            tops.add(h["check"][1])
    for top in sorted(tops):
        design_gds(top)
    # each control once, however many faults name it
    controls = set()
    for p in todo:
        try:
            c = parse_header(p).get("control")
        except FaultFileError:
            continue
        if c:
            controls.add(FAULT_DIR / c)
    # the long runs first (the spec checks rerun benches, LVS re-extracts the layout), so the
    # short ones fill in beside them on a few cores; the report keeps the files' order
    order = sorted(list(todo) + sorted(controls), key=lambda p: (_cost_rank(p), p.name))
    with ProcessPoolExecutor(max(1, min(a.jobs, len(order)))) as ex:
        done = dict(ex.map(run_one, order, [base_res] * len(order)))
    results = {p.stem: with_control(done[p.stem], done.get(done[p.stem].get("control_file")))
               for p in todo}
    for name, r in results.items():
        verdict = ("CAUGHT" if r["caught"] else
                   f"NOT CAUGHT, masked: {r['why']}" if r.get("masked") else
                   f"FAILED TO RUN: {r['error']}" if r.get("error") else "NOT CAUGHT")
        ctl = r.get("control")
        print(f"fault {name}: {r.get('check', '?')}: {r.get('detail', '')}"
              + (f"; control {'passes' if ctl['passed'] else 'FAILS'} ({ctl['detail']})" if ctl else "")
              + f" -> {verdict} ({r['seconds']:.0f} s)")
    data = dict(faults=results, files=names, complete_list=int(not a.only),
                conditions=dict(corner="CI", what="every planted fault of tests/faults/, each on its copy"),
                seconds=round(time.time() - t0, 1))
    # a fault not caught or not run is its row's FAIL (caught 0), not a partial report: the
    # other faults' verdicts stand; a run of a subset (--only) is partial
    failed = [f"{n}: {r.get('error') or 'not caught'}" for n, r in results.items()
              if not r["caught"] and not r.get("masked")]
    data["not_caught"] = failed
    report.write("faults", data, complete=not a.only)
    write_md(data, report.out_path(REPO / "reports" / "faults.md"))
    # a fault the design masks (its row at +inf already) is a listed miss (its spec row fails);
    # any other fault not caught, not planted or not checked stops CI
    return 0 if not failed else 1


if __name__ == "__main__":
    sys.exit(main())
