"""The planted faults: files in tests/faults/, planted by tests/run_faults.py in copies.

- the fixed list: every fault the project names is a file there, each opening with its
  "deliberate test bug" lines, and the runner's report (reports/faults.json, `make faults`)
  holds every file, each caught by its check (a control, where there is one, passes);
- the runner's own gates: a patch that no longer applies, a header without a key, a script that
  plants nothing, a check that cannot run: each is a failure, never a skip; each judge fails one
  item just past its limit while the rest pass;
- the product holds no fault: no switch, option or branch (tests/test_faults.py::
  test_no_fault_switch_in_the_product).
"""
import ast
import re
from pathlib import Path

import pytest

import run_faults as rf
from vuoct8 import spec

REPO = Path(__file__).resolve().parents[1]

# the fixed list (issue 37): the customer's four (C_PC cut, crossover in the netlist and in the
# layout, tails quartered, CP PMOS), the generic ones (net short, net open: the tuning net cut,
# spacing cut, device mis-sized), the current-density faults, the pair rule's three
# (guard-ring gap, centroid break, dummy left out), the regulator's compensation removed, and
# LVS's device sizes past its tolerance and swapped ports / pin labels
FIXED_LIST = {
    "cpc_cut", "crossover_removed", "tail_quartered", "cp_pmos_mis_sized", "ldo_cc_removed",
    "layout_crossover_open", "layout_net_open", "layout_net_short", "layout_spacing_cut",
    "layout_device_mis_sized",
    "layout_supply_neck", "layout_thin_parallel",
    "pair_centroid_break", "pair_guard_ring_gap", "pair_dummy_missing",
    "ring_w_past_tol", "ring_l_past_tol", "cp_w_past_tol", "cp_l_past_tol",
    "ring_ports_swapped", "cp_ports_swapped", "ring_pin_labels_swapped", "cp_pin_labels_swapped",
}


# ---------------------------------------------------------------- the files
def test_every_fault_of_the_fixed_list_is_a_file():
    names = {p.stem for p in rf.fault_files()}
    assert FIXED_LIST <= names, sorted(FIXED_LIST - names)


@pytest.mark.parametrize("path", rf.fault_files(), ids=lambda p: p.name)
def test_each_file_opens_as_a_deliberate_test_bug(path):
    head = rf.parse_header(path)
    assert path.read_text().startswith(rf.FIRST_LINE)
    assert head["damages"] and head["must fail"]
    if head.get("control"):
        c = rf.FAULT_DIR / head["control"]
        chead = rf.parse_header(c, control=True)
        assert chead["check"] == head["check"]


def test_every_control_belongs_to_a_fault():
    named = {rf.parse_header(p).get("control") for p in rf.fault_files()}
    for c in sorted((rf.FAULT_DIR / "controls").iterdir()):
        assert f"controls/{c.name}" in named, f"{c.name}: no fault names it"


def test_spec_rows_read_every_fault():
    """Each fault's verdict stands in a row of the table (one row may hold several)."""
    keys = set()
    for r in spec.load_table():
        m = r.get("measure")
        keys.update([m] if isinstance(m, str) else m or [])
    for p in rf.fault_files():
        assert f"faults.faults.{p.stem}.caught" in keys, p.stem


# ---------------------------------------------------------------- the run of `make faults`
def test_every_fault_caught_by_its_check(report):
    d = report("faults")
    files = [p.stem for p in rf.fault_files()]
    assert d["files"] == files and set(d["faults"]) == set(files) and d["complete_list"] == 1
    for name, r in d["faults"].items():
        assert "error" not in r, (name, r.get("error"))
        if "control" in r:
            assert r["control"]["passed"] == 1, (name, r["control"])
        if r["caught"] == 1:
            continue
        # only a fault the design masks (its row at +inf already) may stand uncaught, and it is
        # then a listed miss: its row is in the unmet list
        assert r.get("masked") == 1 and r["design_status"] == "FAIL", (name, r)
        assert r["design_value"] == float("inf") and r["value"] == float("inf")
        rows = [x["id"] for x in spec.load_table() if f"faults.faults.{name}.caught" in
                ([x["measure"]] if isinstance(x["measure"], str) else x["measure"])]
        unmet = {u["id"] for u in spec.unmet(spec.evaluate())}
        assert rows and all(x in unmet for x in rows), (name, rows)


def test_spec_faults_flip_their_row(report):
    for name, r in report("faults")["faults"].items():
        if not r.get("check", "").startswith("spec ") or not r["caught"]:
            continue
        assert r["status"] == "FAIL"
        if r["design_status"] != "FAIL":
            assert r["row"] in r["flipped"], (name, r)
        if r["exact"]:
            assert [k for k in r["flipped"] if k != r["row"]] == [], (name, r["flipped"])


# ---------------------------------------------------------------- the runner's gates
H = rf.FIRST_LINE + " a test of the runner.\n# damages: nothing real\n# must fail: the check\n"


def _file(tmp_path, name, text):
    p = tmp_path / name
    p.write_text(text)
    return p


def test_header_without_a_key_or_first_line_is_an_error(tmp_path):
    with pytest.raises(rf.FaultFileError, match="first line"):
        rf.parse_header(_file(tmp_path, "a.patch", "# a patch\n# check: lvs lo8_ring\n"))
    with pytest.raises(rf.FaultFileError, match="missing"):
        rf.parse_header(_file(tmp_path, "b.patch", rf.FIRST_LINE + " x\n# damages: y\n# check: lvs lo8_ring\n"))
    with pytest.raises(rf.FaultFileError, match="unknown check"):
        rf.parse_header(_file(tmp_path, "c.patch", H + "# check: lvx lo8_ring\n"))
    with pytest.raises(rf.FaultFileError, match="arguments"):
        rf.parse_header(_file(tmp_path, "d.py", H + "# check: current lo8_ring VSS\n"))
    with pytest.raises(rf.FaultFileError, match="run:"):
        rf.parse_header(_file(tmp_path, "e.patch", H + "# check: spec adj_err_mc\n"))
    with pytest.raises(rf.FaultFileError, match="exact"):
        rf.parse_header(_file(tmp_path, "f.patch", H + "# check: spec adj_err_mc exactly\n# run: python -V\n"))
    with pytest.raises(rf.FaultFileError, match="a script"):
        rf.parse_header(_file(tmp_path, "g.patch", H + "# check: drc lo8_ring\n"))
    with pytest.raises(rf.FaultFileError, match="twice"):
        rf.parse_header(_file(tmp_path, "h.py", H + "# check: lvs lo8_ring\n# check: drc lo8_ring\n"))
    ok = rf.parse_header(_file(tmp_path, "i.patch", H + "# check: spec adj_err_mc exact\n# run: python -V\n"))
    assert ok["check"] == ["spec", "adj_err_mc", "exact"] and ok["run"] == ["python -V"]


def _run(path, monkeypatch, tmp_path):
    monkeypatch.setattr(rf, "RUN_ROOT", tmp_path / "runs")
    return rf.run_one(path, base_res=spec.evaluate())[1]


def test_a_patch_that_does_not_apply_fails(tmp_path, monkeypatch):
    p = _file(tmp_path, "stale.patch", H + "# check: spec adj_err_mc\n# run: python -V\n"
              "diff --git a/blocks/lo8_cp/netlist/lo8_cp.spice b/blocks/lo8_cp/netlist/lo8_cp.spice\n"
              "--- a/blocks/lo8_cp/netlist/lo8_cp.spice\n+++ b/blocks/lo8_cp/netlist/lo8_cp.spice\n"
              "@@ -1,1 +1,1 @@\n-a line that is not in the file\n+another\n")
    r = _run(p, monkeypatch, tmp_path)
    assert r["caught"] == 0 and "does not apply" in r["error"]


def test_a_patch_with_no_change_fails(tmp_path, monkeypatch):
    r = _run(_file(tmp_path, "empty.patch", H + "# check: spec adj_err_mc\n# run: python -V\n"),
             monkeypatch, tmp_path)
    assert r["caught"] == 0 and r["error"]


def test_a_script_that_plants_nothing_fails(tmp_path, monkeypatch):
    p = _file(tmp_path, "nothing.py", H + "# check: lvs lo8_ring\nimport sys\nprint('no place found')\nsys.exit(1)\n")
    monkeypatch.setattr(rf, "design_gds", lambda top: (tmp_path / "x.gds", tmp_path / "x.cdl"))
    r = _run(p, monkeypatch, tmp_path)
    assert r["caught"] == 0 and "planted nothing" in r["error"]


def test_a_failing_run_command_fails(tmp_path, monkeypatch):
    p = _file(tmp_path, "cmd.patch", H + "# check: spec adj_err_mc\n# run: python -c raise\n"
              + (REPO / "tests/faults/cp_pmos_mis_sized.patch").read_text().split("\n", 5)[5])
    r = _run(p, monkeypatch, tmp_path)
    assert r["caught"] == 0 and "exited" in r["error"]


def test_a_control_that_fails_its_check_uncatches_the_fault(tmp_path, monkeypatch):
    ctl = tmp_path / "controls"
    ctl.mkdir()
    c = _file(ctl, "c.py", rf.CONTROL_LINE + "f.py: not a fault.\n# check: lvs lo8_ring\n")
    f = _file(tmp_path, "f.py", H + "# check: lvs lo8_ring\n# control: controls/c.py\n")
    monkeypatch.setattr(rf, "plant", lambda path, head, work, log: {"planted": path.name})
    for fault_caught, control_fails, want in ((1, 1, 0), (1, 0, 1), (0, 0, 0), (0, 1, 0)):
        verdicts = {"f.py": fault_caught, "c.py": control_fails}
        monkeypatch.setattr(rf, "check", lambda path, head, got, work, log, base, v=verdicts:
                            dict(caught=v[path.name], detail=path.name))
        fr = _run(f, monkeypatch, tmp_path)
        cr = _run(c, monkeypatch, tmp_path)
        assert fr["control_file"] == "controls/c.py" and cr["passed"] == int(not control_fails)
        # the runner finds the control's result under the name the fault gives it
        assert rf.run_one(c, base_res=[])[0] == fr["control_file"]
        r = rf.with_control(fr, cr)
        assert r["caught"] == want, (fault_caught, control_fails, r)
        assert r["control"]["passed"] == int(not control_fails)
    # a control that did not run, or that ran another check, uncatches the fault
    ok = dict(file="f.py", caught=1, check="lvs lo8_ring", control_file="controls/c.py")
    assert rf.with_control(ok, None)["caught"] == 0
    other = dict(file="c.py", passed=1, check="lvs lo8_cp", detail="")
    assert rf.with_control(ok, other)["caught"] == 0
    assert rf.with_control(ok, dict(other, check="lvs lo8_ring"))["caught"] == 1
    # a fault without a control keeps its own verdict
    assert rf.with_control(dict(file="g.py", caught=1, check="drc lo8_ring"), None)["caught"] == 1


def test_a_check_that_raises_fails(tmp_path, monkeypatch):
    f = _file(tmp_path, "f.py", H + "# check: lvs lo8_ring\n")
    monkeypatch.setattr(rf, "plant", lambda *a: {"planted": "x"})

    def boom(*a):
        raise RuntimeError("LVS produced no lvsdb")
    monkeypatch.setattr(rf, "check", boom)
    r = _run(f, monkeypatch, tmp_path)
    assert r["caught"] == 0 and "no lvsdb" in r["error"]


# ---------------------------------------------------------------- the judges
def test_judge_lvs_and_drc():
    assert rf.judge_lvs(dict(match=False, n_mismatches=3))["caught"] == 1
    assert rf.judge_lvs(dict(match=True, n_mismatches=0))["caught"] == 0
    assert rf.judge_drc(dict(errors=1, rules={"M3.b": 1}))["caught"] == 1
    assert rf.judge_drc(dict(errors=0, rules={}))["caught"] == 0


def _cur(**bad):
    nets = {n: {m: dict(ok=(n, m) not in bad.get("fail", ())) for m in ("Metal3", "TopMetal2")}
            for n in ("VDD", "VSS")}
    return dict(ok=not bad.get("fail"), nets=nets)


def test_judge_current_needs_exactly_its_net_and_layer():
    assert rf.judge_current(_cur(fail=[("VSS", "TopMetal2")]), "VSS", "TopMetal2")["caught"] == 1
    # one other item failing too, or only another, or none: not this fault's catch
    assert rf.judge_current(_cur(fail=[("VSS", "TopMetal2"), ("VDD", "TopMetal2")]), "VSS", "TopMetal2")["caught"] == 0
    assert rf.judge_current(_cur(fail=[("VDD", "TopMetal2")]), "VSS", "TopMetal2")["caught"] == 0
    assert rf.judge_current(_cur(fail=[("VSS", "Metal3")]), "VSS", "TopMetal2")["caught"] == 0
    assert rf.judge_current(_cur(), "VSS", "TopMetal2")["caught"] == 0


def test_judge_thin_needs_its_net_and_a_parallel_wire():
    def t(vss_ok, vdd_ok, par):
        return dict(thin={"VSS": dict(ok=vss_ok, wires_in_parallel=par), "VDD": dict(ok=vdd_ok, wires_in_parallel=0)})
    assert rf.judge_thin(t(False, True, 1), "VSS")["caught"] == 1
    assert rf.judge_thin(t(False, True, 0), "VSS")["caught"] == 0
    assert rf.judge_thin(t(False, False, 1), "VSS")["caught"] == 0
    assert rf.judge_thin(t(True, False, 1), "VSS")["caught"] == 0
    assert rf.judge_thin(dict(thin={}), "VSS")["caught"] == 0


def test_judge_pair_needs_exactly_its_item():
    def res(*failing):
        return {"lo8_ccpair_t": {k: (k not in failing, k) for k in ("centroid", "dummies", "ring")}}
    assert rf.judge_pair(res("ring"), "ring")["caught"] == 1
    assert rf.judge_pair(res("ring", "dummies"), "ring")["caught"] == 0
    assert rf.judge_pair(res("dummies"), "ring")["caught"] == 0
    assert rf.judge_pair(res(), "ring")["caught"] == 0
    with pytest.raises(RuntimeError):
        rf.judge_pair({}, "ring")


def _row(rid, status, value, limit=None, each=None):
    return dict(id=rid, status=status, value=value, limit=limit or {"max": 250.0}, each=each or [])


def test_judge_spec_exact_and_flips():
    base = [_row("a", "PASS", 100.0), _row("b", "PASS", 1.0)]
    assert rf.judge_spec("a", True, base, [_row("a", "FAIL", 300.0), _row("b", "PASS", 1.0)])["caught"] == 1
    # exact: a second row flipped uncatches it; not exact: it stands
    both = [_row("a", "FAIL", 300.0), _row("b", "FAIL", 300.0)]
    assert rf.judge_spec("a", True, base, both)["caught"] == 0
    assert rf.judge_spec("a", False, base, both)["caught"] == 1
    assert rf.judge_spec("a", False, base, [_row("a", "PASS", 240.0), _row("b", "PASS", 1.0)])["caught"] == 0
    with pytest.raises(KeyError):
        rf.judge_spec("zz", False, base, base)


def test_caught_on_a_row_the_design_passes_or_fails():
    base = {"status": "PASS", "value": 190.0, "limit": {"max": 250.0}}
    assert rf.caught_by_row(base, {"status": "FAIL", "value": float("inf")})
    assert not rf.caught_by_row(base, {"status": "PASS", "value": 190.0})
    failing = {"status": "FAIL", "value": 270.0, "limit": {"max": 250.0}}
    assert rf.caught_by_row(failing, {"status": "FAIL", "value": float("inf")})
    assert not rf.caught_by_row(failing, {"status": "FAIL", "value": 270.0})      # not seen
    stale = {"status": "STALE", "value": 190.0, "limit": {"max": 250.0}}
    assert rf.caught_by_row(stale, {"status": "FAIL", "value": 300.0})


def test_caught_at_one_source_of_a_row_the_design_fails_elsewhere():
    def e(k, v):
        return {"key": k, "value": v}
    lim = {"min": 1.0}
    base = {"status": "FAIL", "value": 0.0, "limit": lim, "each": [e("corners.right_mode", 0.0), e("tt.right_mode", 1.0)]}
    fault = {"status": "FAIL", "value": 0.0, "limit": lim, "each": [e("corners.right_mode", 0.0), e("tt.right_mode", 0.0)]}
    assert rf.sources_moved(base, fault) == ["tt.right_mode"] and rf.caught_by_row(base, fault)
    # both orders: the design against the fault moves nothing
    assert rf.sources_moved(fault, base) == [] and not rf.caught_by_row(fault, base)
    lim = {"max": 5.0}
    base = {"status": "FAIL", "value": 6.0, "limit": lim, "each": [e("a", 6.0), e("b", 4.0)]}
    assert not rf.caught_by_row(base, dict(base))
    inside = dict(base, each=[e("a", 6.0), e("b", 4.9)])
    assert rf.sources_moved(base, inside) == [] and not rf.caught_by_row(base, inside)
    past = dict(base, each=[e("a", 6.0), e("b", 5.1)])
    assert rf.sources_moved(base, past) == ["b"] and rf.caught_by_row(base, past)
    gap = dict(base, each=[e("a", 6.0)])
    assert rf.sources_moved(base, gap) == [] and rf.sources_moved(gap, past) == []
    nan = dict(base, each=[e("a", 6.0), e("b", float("nan"))])
    assert rf.sources_moved(base, nan) == []


def test_masked_only_when_the_design_is_at_its_worst_already():
    def r(status, value):
        return dict(status=status, value=value)
    inf = float("inf")
    assert rf.masked_by_design(r("FAIL", inf), r("FAIL", inf))
    # both orders of a finite and an infinite figure: the fault could still be told apart
    assert not rf.masked_by_design(r("FAIL", 250.0), r("FAIL", inf))
    assert not rf.masked_by_design(r("FAIL", inf), r("FAIL", 250.0))
    assert not rf.masked_by_design(r("PASS", inf), r("FAIL", inf))
    assert not rf.masked_by_design(r("FAIL", inf), r("PARTIAL", inf))
    assert not rf.masked_by_design(r("FAIL", -inf), r("FAIL", -inf))
    assert not rf.masked_by_design(r("FAIL", None), r("FAIL", None))
    assert not rf.masked_by_design(r("FAIL", float("nan")), r("FAIL", float("nan")))


# ---------------------------------------------------------------- the product holds no fault
FAULT_WORD = re.compile(r"(?<!de)fault", re.I)        # "default" is not one
# Strings of the product that name the faults' report and files, never plant one: the
# report's name and design set (vuoct8/report.py, whole strings) and prose printed beside the
# unmet list (the datasheet: a string that starts with the text given, which ends in a space).
ALLOWED_STRINGS = {
    ("vuoct8/report.py", "faults"),
    ("vuoct8/report.py", "tests/faults/*"),
    ("vuoct8/report.py", "tests/faults/controls/*"),
    ("vuoct8/report.py", "tests/run_faults.py"),
    ("vuoct8/datasheet.py", " rows and columns (failing, stale, partial, not measured or not built; a planted fault not "),
}


def _docstrings(tree):
    out = set()
    for node in ast.walk(tree):
        if isinstance(node, (ast.Module, ast.ClassDef, ast.FunctionDef, ast.AsyncFunctionDef)) and node.body:
            b = node.body[0]
            if isinstance(b, ast.Expr) and isinstance(b.value, ast.Constant) and isinstance(b.value.value, str):
                out.add(id(b.value))
    return out


def python_fault_uses(path, rel):
    """Names, arguments, attributes, keywords and string constants (docstrings aside) of a
    module that mention a fault: a switch, an option or a branch would need one."""
    tree = ast.parse(Path(path).read_text())
    docs = _docstrings(tree)
    bad = []
    for node in ast.walk(tree):
        names = []
        if isinstance(node, ast.Name):
            names.append(node.id)
        elif isinstance(node, ast.arg):
            names.append(node.arg)
        elif isinstance(node, (ast.FunctionDef, ast.AsyncFunctionDef, ast.ClassDef)):
            names.append(node.name)
        elif isinstance(node, ast.Attribute):
            names.append(node.attr)
        elif isinstance(node, ast.keyword) and node.arg:
            names.append(node.arg)
        elif isinstance(node, ast.alias):
            names += [node.name, node.asname or ""]
        elif isinstance(node, ast.Constant) and isinstance(node.value, str) and id(node) not in docs:
            if FAULT_WORD.search(node.value) and not any(
                    rel == f and (node.value == t or (t.endswith(" ") and node.value.startswith(t)))
                    for f, t in ALLOWED_STRINGS):
                bad.append(f"{rel}:{node.lineno}: string {node.value[:60]!r}")
            continue
        bad += [f"{rel}:{getattr(node, 'lineno', '?')}: {n}" for n in names if FAULT_WORD.search(n)]
    return bad


def make_fault_uses(text, rel):
    """Lines of a Makefile that mention a fault outside comments: only the `faults` target, which
    runs the test runner, may (and the CI loop and .PHONY that name it)."""
    bad = []
    lines = text.splitlines()
    for i, ln in enumerate(lines):
        code = ln.split("#", 1)[0] if not ln.lstrip().startswith("#") else ""
        if not FAULT_WORD.search(code):
            continue
        ok = (code.startswith(".PHONY:")
              or re.match(r"faults: setup\b", code)
              or (code.startswith("\t") and "tests/run_faults.py" in code and i > 0 and lines[i - 1].startswith("faults:"))
              or re.match(r"\s*for t in faults \$\(CI_AFTER\); do step \$\$t \|\| exit 1; done; \\$", code))
        if not ok:
            bad.append(f"{rel}:{i + 1}: {ln.strip()[:80]}")
    return bad


def product_fault_uses(root=REPO):
    bad = []
    for p in sorted((root / "vuoct8").rglob("*.py")):
        bad += python_fault_uses(p, str(p.relative_to(root)))
    for p in [root / "Makefile"] + sorted((root / "mk").glob("*.mk")):
        bad += make_fault_uses(p.read_text(), str(p.relative_to(root)))
    for p in sorted((root / "blocks").rglob("*")):
        if p.is_file():
            for i, ln in enumerate(p.read_text(errors="replace").splitlines()):
                if FAULT_WORD.search(ln):
                    bad.append(f"{p.relative_to(root)}:{i + 1}: {ln.strip()[:80]}")
    return bad


def test_no_fault_switch_in_the_product():
    assert product_fault_uses() == []


def test_the_fault_grep_sees_a_switch(tmp_path):
    """The grep above fails on each kind of switch (each planted in a scratch module)."""
    cases = {
        "param": "def build(name, fault=None):\n    return name\n",
        "branch": "def f(kind):\n    if kind == 'nocc':\n        planted_fault = 1\n",
        "option": "import argparse\nap = argparse.ArgumentParser()\nap.add_argument('cmd', choices=('run', 'fault'))\n",
        "keyword": "def f(g):\n    return g(gap=True, fault='ring')\n",
        "import": "from vuoct8 import faults\n",
        "attribute": "def f(m):\n    return m.FAULTS\n",
    }
    for name, code in cases.items():
        p = tmp_path / f"{name}.py"
        p.write_text(code)
        assert python_fault_uses(p, f"vuoct8/{name}.py"), name
    clean = tmp_path / "clean.py"
    clean.write_text('"""Planted faults live in tests/faults/."""\ndef f(default_jobs=2):\n    return default_jobs\n')
    assert python_fault_uses(clean, "vuoct8/clean.py") == []
    assert make_fault_uses("faults-osc: setup\n\t@$(PY) -m vuoct8.faults\n", "mk/x.mk")
    assert make_fault_uses("x: setup\n\t@$(PY) -m vuoct8.ldo fault\n", "mk/x.mk")
    assert make_fault_uses("# planted faults are test files\nfaults: setup ## run them\n"
                           "\t@$(PY) tests/run_faults.py --jobs 2\n", "Makefile") == []


def test_the_design_build_writes_no_committed_report(tmp_path, monkeypatch):
    """A missing design GDS is built by the flow, whose report goes to a scratch folder: a build
    starts the layout report afresh and would drop the committed LVS and DRC sections."""
    seen = {}

    def fake_run(cmd, cwd=None, capture_output=None, text=None, env=None):
        seen["env"] = env
        (tmp_path / "lo8_cp.gds").write_text("x")
        (tmp_path / "lo8_cp.cdl").write_text("x")
        return type("P", (), dict(returncode=0, stdout="", stderr=""))()
    monkeypatch.setattr(rf, "LAYOUT", tmp_path)
    monkeypatch.setattr(rf.subprocess, "run", fake_run)
    rf.design_gds("lo8_cp")
    out = Path(seen["env"]["VUOCT8_OUT"])
    assert out.is_absolute() and (REPO / "reports") not in [out, *out.parents]
