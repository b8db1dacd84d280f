"""One read path (issue 35, item 7): measuring code reads a report through report.read_path.

The main job (`make`) writes its reports to its own folder (VUOCT8_OUT, build/main) and must
read its own copy there before the committed one in reports/. A module that opens
reports/x.json itself takes the committed figure instead of this run's. The scan below reads
the syntax tree of every measuring module (vuoct8/ except the judge: report.py, spec.py,
spec_sources.py) and lists each read (read_text, read_bytes, open, shutil.copy, is_file,
exists) of a path into reports/ that does not go through report.read_path.

A path "into reports/" is one built from a string "reports" or "reports/...", from a module
constant so built (REPORTS, REPORT, design.REPORT, ...), from a local name or a parameter
default bound to one, from a module function that returns one, or from a file a glob of one
yields. A value returned by read_path(...) is clean, and so is a name bound to it.
"""
import ast
import json
import re
from pathlib import Path

import pytest

from vuoct8 import REPO, report

PKG = REPO / "vuoct8"
JUDGE = {"report.py", "spec.py", "spec_sources.py"}
READS = {"read_text", "read_bytes", "open", "is_file", "exists"}
COPIES = {"copy", "copy2", "copyfile"}             # shutil.copy(src, dst): src is read
PATH_METHODS = {"with_suffix", "with_name", "with_stem", "joinpath", "resolve", "absolute"}
GLOBS = {"glob", "rglob", "iterdir"}
ROOTS = {"REPO", "ROOT"}
REPORTS_STR = re.compile(r"^reports(/|$)")


def _const_tainted(node):
    if isinstance(node, ast.Constant) and isinstance(node.value, str):
        return bool(REPORTS_STR.match(node.value))
    if isinstance(node, ast.JoinedStr) and node.values:
        first = node.values[0]
        return isinstance(first, ast.Constant) and bool(REPORTS_STR.match(str(first.value)))
    return False


def _is_root(node):
    """REPO, ROOT, x.REPO, or Path(__file__)...parents[n]: the repository's root."""
    if isinstance(node, ast.Name):
        return node.id in ROOTS
    if isinstance(node, ast.Attribute):
        return node.attr in ROOTS
    return isinstance(node, ast.Subscript) and isinstance(node.value, ast.Attribute) \
        and node.value.attr == "parents"


def _is_read_path(call):
    f = call.func
    return (isinstance(f, ast.Name) and f.id == "read_path") or \
        (isinstance(f, ast.Attribute) and f.attr == "read_path")


class Module:
    """The reads of reports/ in one module's source that bypass read_path."""

    def __init__(self, src, name="<src>", consts_of=None):
        self.name = name
        self.tree = ast.parse(src, name)
        self.consts_of = consts_of or {}       # other module -> its tainted module constants
        self.aliases = self._aliases()
        self._parents = {}                     # id(function) -> the function around it (None: the module)
        self._link_parents(self.tree, None)
        self._envs = {}
        self.consts = set()
        self.funcs = set()                     # module functions returning a reports/ path
        for _ in range(3):                     # constants may build on each other: a fixpoint
            for node in self.tree.body:
                if isinstance(node, (ast.Assign, ast.AnnAssign)) and node.value is not None:
                    if self.tainted(node.value, {}):
                        for t in (node.targets if isinstance(node, ast.Assign) else [node.target]):
                            if isinstance(t, ast.Name):
                                self.consts.add(t.id)
            self._envs = {}
            for fn in self._functions():
                env = self._env(fn)
                if any(isinstance(n, ast.Return) and n.value is not None and self.tainted(n.value, env, n.lineno)
                       for n in ast.walk(fn)):
                    self.funcs.add(getattr(fn, "name", None))
        self._envs = {}

    def _aliases(self):
        """local name -> vuoct8 module name, from `from . import x`, `from .. import x as y`."""
        out = {}
        for node in ast.walk(self.tree):
            if isinstance(node, ast.ImportFrom) and (node.level or (node.module or "").startswith("vuoct8")):
                for a in node.names:
                    out[a.asname or a.name] = a.name
        return out

    def _link_parents(self, node, fn):
        for c in ast.iter_child_nodes(node):
            if isinstance(c, (ast.FunctionDef, ast.AsyncFunctionDef, ast.Lambda)):
                self._parents[id(c)] = fn
                self._link_parents(c, c)
            else:
                self._link_parents(c, fn)

    def _functions(self):
        return [n for n in ast.walk(self.tree) if isinstance(n, (ast.FunctionDef, ast.AsyncFunctionDef, ast.Lambda))]

    def _env(self, fn):
        """{name: [(line, tainted)]} of the names a function binds (its parameters by their
        defaults, assignments, for-loop and comprehension targets), over those of the
        functions around it (a closure reads their names)."""
        if fn is None or fn is self.tree:
            return {}
        if id(fn) in self._envs:
            return self._envs[id(fn)]
        outer = dict(self._env(self._parents.get(id(fn))))
        args = fn.args
        pos = args.posonlyargs + args.args
        defaults = [None] * (len(pos) - len(args.defaults)) + list(args.defaults)
        own = {}
        for a, d in list(zip(pos, defaults)) + list(zip(args.kwonlyargs, args.kw_defaults)):
            own[a.arg] = [(0, d is not None and self.tainted(d, outer))]
        for _ in range(2):                     # a name may build on one bound further down
            env = dict(outer, **own)
            binds = {k: list(v) for k, v in own.items() if v and v[0][0] == 0}
            for node in self._own_nodes(fn):
                if isinstance(node, (ast.Assign, ast.AnnAssign, ast.NamedExpr)) and node.value is not None:
                    taint = self.tainted(node.value, env, node.lineno)
                    targets = node.targets if isinstance(node, ast.Assign) else [node.target]
                    line = node.lineno
                elif isinstance(node, (ast.For, ast.comprehension)):
                    line = node.iter.lineno
                    taint = self._glob_tainted(node.iter, env, line)
                    targets = [node.target]
                else:
                    continue
                for t in targets:
                    for n in ast.walk(t):
                        if isinstance(n, ast.Name):
                            binds.setdefault(n.id, []).append((line, taint))
            own = {k: sorted(v) for k, v in binds.items()}
        self._envs[id(fn)] = env = dict(outer, **own)
        return env

    def _own_nodes(self, fn):
        """The nodes of a function (or the module) outside the functions it defines."""
        stack = list(fn.body) if isinstance(fn.body, list) else [fn.body]
        while stack:
            n = stack.pop()
            if isinstance(n, (ast.FunctionDef, ast.AsyncFunctionDef, ast.Lambda)):
                continue
            yield n
            stack.extend(ast.iter_child_nodes(n))

    def _glob_tainted(self, it, env, line):
        return (isinstance(it, ast.Call) and isinstance(it.func, ast.Attribute) and it.func.attr in GLOBS
                and self.tainted(it.func.value, env, line))

    def _name_tainted(self, name, env, line):
        binds = [t for ln, t in env.get(name, []) if line is None or ln <= line]
        if binds:
            return binds[-1]
        if env.get(name):                     # bound only later (a loop): any binding
            return any(t for _, t in env[name])
        return name in self.consts

    def tainted(self, node, env, line=None):
        """Whether the expression is a path into reports/ not passed through read_path."""
        if node is None:
            return False
        if _const_tainted(node):
            return True
        if isinstance(node, ast.Name):
            return self._name_tainted(node.id, env, line)
        if isinstance(node, ast.Attribute):
            if isinstance(node.value, ast.Name) and node.value.id in self.aliases \
                    and node.value.id not in env:
                return node.attr in self.consts_of.get(self.aliases[node.value.id], set())
            return node.attr == "parent" and self.tainted(node.value, env, line)
        if isinstance(node, ast.BinOp) and isinstance(node.op, ast.Div):
            if self.tainted(node.left, env, line):
                return True
            if isinstance(node.right, (ast.Constant, ast.JoinedStr)):
                # "reports" names the committed folder only under the repository's root (a
                # fault run's build/faults/<name>/reports is a scratch copy)
                return _const_tainted(node.right) and _is_root(node.left)
            return self.tainted(node.right, env, line)
        if isinstance(node, ast.IfExp):
            return self.tainted(node.body, env, line) or self.tainted(node.orelse, env, line)
        if isinstance(node, ast.Call):
            if _is_read_path(node):
                return False
            f = node.func
            if isinstance(f, ast.Name) and f.id in ("Path", "str", "Path.joinpath"):
                return any(self.tainted(a, env, line) for a in node.args)
            if isinstance(f, ast.Attribute) and f.attr in PATH_METHODS:
                return self.tainted(f.value, env, line)
            if isinstance(f, ast.Name) and f.id in self.funcs:
                return True
        return False

    def bypasses(self):
        """[(line, source text)] of each read of reports/ that bypasses read_path."""
        out = []
        for fn in [self.tree] + self._functions():
            env = self._env(fn)
            for node in self._own_nodes(fn):
                if isinstance(node, ast.Call) and self._is_bypass(node, env):
                    out.append((node.lineno, ast.unparse(node)))
        return sorted(set(out))

    def _is_bypass(self, call, env):
        f = call.func
        if isinstance(f, ast.Attribute) and f.attr in READS:
            if f.attr == "open" and _writes(call, 0):
                return False
            return self.tainted(f.value, env, call.lineno)
        if isinstance(f, ast.Name) and f.id == "open" and call.args:
            return not _writes(call, 1) and self.tainted(call.args[0], env, call.lineno)
        if isinstance(f, ast.Attribute) and f.attr in COPIES and isinstance(f.value, ast.Name) \
                and f.value.id == "shutil" and call.args:
            return self.tainted(call.args[0], env, call.lineno)
        return False


def _writes(call, i):
    """Whether an open() call opens for writing (its mode argument, positional index i)."""
    mode = call.args[i] if len(call.args) > i else next((k.value for k in call.keywords if k.arg == "mode"), None)
    return isinstance(mode, ast.Constant) and isinstance(mode.value, str) and any(c in mode.value for c in "wax")


def measuring_modules():
    """{module name ('charz', 'layout.flow'): source} of every measuring module."""
    return {".".join(p.relative_to(PKG).with_suffix("").parts): p.read_text()
            for p in sorted(PKG.rglob("*.py")) if p.name not in JUDGE or p.parent != PKG}


def scan(sources):
    """{module: [(line, call)]} of the reads of reports/ bypassing read_path in `sources`
    ({module name: source}). Module constants are shared by name (design.REPORT)."""
    consts = {}
    for _ in range(2):                         # a module's constant may build on another's
        for name, src in sources.items():
            consts[name.rsplit(".", 1)[-1]] = Module(src, name, consts).consts
    out = {}
    for name, src in sources.items():
        bad = Module(src, name, consts).bypasses()
        if bad:
            out[name] = bad
    return out


# ---------------------------------------------------------------- the check's own controls
DIRECT = {
    "constant": 'from . import REPO\nREPORTS = REPO / "reports"\n'
                'def f():\n    return json.loads((REPORTS / "tt.json").read_text())\n',
    "string": 'def f():\n    return json.loads((REPO / "reports/tt.json").read_text())\n',
    "split string": 'def f():\n    return json.loads((ROOT / "reports" / "tt.json").read_text())\n',
    "local name": 'REPORTS = REPO / "reports"\ndef f(sfx):\n    p = REPORTS / f"tt{sfx}.json"\n'
                  '    return json.loads(p.read_text()) if p.is_file() else None\n',
    "parameter default": 'def f(path=REPO / "reports/pex_balance.json"):\n'
                         '    return json.loads(Path(path).read_text())\n',
    "open": 'OUT = REPO / "reports/tt.json"\ndef f():\n    with open(OUT) as fh:\n        return json.load(fh)\n',
    "other module": 'from . import design\ndef f():\n    return json.loads(design.REPORT.read_text())\n',
    "glob": 'REPORTS = REPO / "reports"\ndef f():\n    return {p.name: p.read_text() for p in REPORTS.glob("*.json")}\n',
    "copy": 'import shutil\nREPORTS = REPO / "reports"\ndef f(d):\n'
            '    for p in REPORTS.glob("*.json"):\n        shutil.copy(p, d / p.name)\n',
    "helper": 'REPORTS = REPO / "reports"\ndef _r(n):\n    return REPORTS / f"{n}.json"\n'
              'def f():\n    return _r("tt").read_text()\n',
    "reassigned later": 'from . import report\nREPORTS = REPO / "reports"\ndef f():\n'
                        '    p = report.read_path(REPORTS / "tt.json")\n    p = REPORTS / "tt.json"\n'
                        '    return p.read_text()\n',
}
THROUGH = {
    "inline": 'from . import report\nREPORTS = REPO / "reports"\n'
              'def f():\n    return json.loads(report.read_path(REPORTS / "tt.json").read_text())\n',
    "local name": 'from . import report\nREPORTS = REPO / "reports"\ndef f(sfx):\n'
                  '    p = report.read_path(REPORTS / f"tt{sfx}.json")\n'
                  '    return json.loads(p.read_text()) if p.is_file() else None\n',
    "parameter": 'from . import report\ndef f(path=REPO / "reports/x.json"):\n'
                 '    return json.loads(report.read_path(Path(path)).read_text())\n',
    "glob": 'from . import report\nREPORTS = REPO / "reports"\ndef f():\n'
            '    return {p.name: report.read_path(p).read_text() for p in REPORTS.glob("*.json")}\n',
    "write": 'REPORTS = REPO / "reports"\ndef f(t):\n    (REPORTS / "x.md").write_text(t)\n'
             '    with open(REPORTS / "x.log", "w") as fh:\n        fh.write(t)\n',
    "scratch reports": 'def f(name):\n    rep = REPO / "build/faults" / name / "reports"\n'
                       '    return rep.exists() and (rep / "tt.json").read_text()\n',
    "not reports": 'BUILD = REPO / "build/pn"\ndef f():\n    return (BUILD / "tt.json").read_text()\n',
    "message only": 'def f(p):\n    print(f"reports/{p.name} missing")\n    return p.read_text()\n',
}


def _consts_for_controls():
    return {"design": {"REPORT"}}


@pytest.mark.parametrize("case", sorted(DIRECT))
def test_scan_flags_a_direct_read(case):
    bad = Module(DIRECT[case], case, _consts_for_controls()).bypasses()
    assert bad, f"the scan misses a direct read of reports/ ({case})"


@pytest.mark.parametrize("case", sorted(THROUGH))
def test_scan_passes_a_read_through_read_path(case):
    assert Module(THROUGH[case], case, _consts_for_controls()).bypasses() == []


def test_scan_finds_the_measuring_modules_constants():
    """The scan knows the report constants the measuring code shares (else it checks nothing)."""
    srcs = measuring_modules()
    assert "charz" in srcs and "layout.flow" in srcs and "spec" not in srcs and "report" not in srcs
    consts = {}
    for _ in range(2):
        for name, src in srcs.items():
            consts[name.rsplit(".", 1)[-1]] = Module(src, name, consts).consts
    assert {"REPORTS"} <= consts["charz"] and {"REPORT"} <= consts["design"]
    assert {"REPORT"} <= consts["pex"] and {"BALANCE"} <= consts["wiring"]


# ---------------------------------------------------------------- the measuring code itself
def test_measuring_code_reads_reports_through_read_path():
    bad = scan(measuring_modules())
    assert bad == {}, "reads of reports/ that bypass report.read_path:\n" + "\n".join(
        f"  vuoct8/{m.replace('.', '/')}.py:{ln}: {src}" for m, rows in bad.items() for ln, src in rows)


# ---------------------------------------------------------------- behaviour: charz pn's swing
def test_charz_pn_reads_this_runs_tt(tmp_path, monkeypatch):
    """With VUOCT8_OUT holding a tt.json, `charz pn` takes its f and swing from that copy, not
    from the committed reports/tt.json. ngspice is replaced by fixed tank figures."""
    from vuoct8 import charz, ring, spice
    committed = json.loads((REPO / "reports/tt.json").read_text())
    mine = dict(committed, f=committed["f"] * 1.01, drain_amp=committed["drain_amp"] + 0.123,
                provenance=dict(committed.get("provenance") or {}, design_digest="the copy of this run"))
    out = tmp_path / "main"
    out.mkdir()
    (out / "tt.json").write_text(json.dumps(mine))
    monkeypatch.setenv(report.OUT_ENV, str(out))
    monkeypatch.delenv(ring.NETLIST_ENV, raising=False)
    monkeypatch.setattr(charz, "BUILD", tmp_path / "build")
    seen = {}

    def fake_run(deck, run_dir, name, **kw):
        seen["deck"] = deck
        return dict(f_tank=mine["f"], dbdw=1e-12, g_tank=1e-3, gm_m1=20e-3)
    monkeypatch.setattr(spice, "run", fake_run)
    assert charz.cmd_pn(None) == 0
    pn = json.loads((out / "pn.json").read_text())
    assert pn["inputs"]["V"] == mine["drain_amp"] != committed["drain_amp"]
    assert pn["inputs"]["f"] == mine["f"]
    assert f"ac lin 2001 {0.9 * mine['f']} {1.1 * mine['f']}" in seen["deck"]   # the sweep brackets its f
    assert pn["provenance"]["inputs"] == {"tt": "the copy of this run"}     # its stamp names that copy
    assert not (REPO / "reports/pn.json").samefile(out / "pn.json")
