"""The design digest (vuoct8/report.py) does not depend on the Python that computes it.

Every design set's digest and every vuoct8 Python file's digest are computed under Python 3.11
and 3.13 (the venv's where it is one of them, else python3.X on PATH or in /usr/bin), each in a
subprocess run in the repo; any difference fails. A missing interpreter fails the test (naming it), it is never skipped.
And within one Python: a reworded comment or docstring leaves a file's digest unchanged, a
changed number or operator changes it.
"""
import json
import shutil
import subprocess
import textwrap
from pathlib import Path

import pytest

from vuoct8 import REPO, report

VENV_PY = REPO / ".venv" / "bin" / "python"
VERSIONS = ((3, 11), (3, 13))


def _interpreter(want):
    """A Python `want` (major, minor) on this machine: the venv's where it is that version (CI's
    venv is made from whichever python3 is first on PATH), else python3.X on PATH, else
    /usr/bin/python3.X. None when none is."""
    name = f"python{want[0]}.{want[1]}"
    for cand in (VENV_PY, shutil.which(name), f"/usr/bin/{name}"):
        if not cand or not Path(cand).is_file():
            continue
        p = subprocess.run([str(cand), "-c", "import sys; print(sys.version_info[0], sys.version_info[1])"],
                           capture_output=True, text=True)
        if p.returncode == 0 and tuple(int(x) for x in p.stdout.split()) == want:
            return Path(cand)
    return None

# run with cwd = the repo: vuoct8.report needs only the standard library
_SCRIPT = """
import json, sys
from pathlib import Path
import vuoct8.report as r
files = sorted(Path("vuoct8").rglob("*.py"))
print(json.dumps(dict(
    version=list(sys.version_info[:2]),
    sets={s: r.design_digest([s]) for s in r.ALL_SETS},
    all=r.design_digest(r.ALL_SETS),
    files={str(f): r.file_digest(f) for f in files})))
"""


def _digests(want):
    """The digests computed by a Python `want` (major, minor) of this machine."""
    python = _interpreter(want)
    label = f"{python} (Python {want[0]}.{want[1]})"
    assert python is not None, f"no Python {want[0]}.{want[1]} on this machine: the digest cannot be checked under it"
    p = subprocess.run([str(python), "-c", _SCRIPT], cwd=REPO, capture_output=True, text=True)
    assert p.returncode == 0, f"{label} could not compute the digests:\n{p.stderr[-2000:]}"
    out = json.loads(p.stdout)
    assert tuple(out["version"]) == want, (
        f"{python} is Python {out['version'][0]}.{out['version'][1]}, not {want[0]}.{want[1]}")
    return out


def test_digest_same_under_311_and_313():
    a, b = (_digests(v) for v in VERSIONS)
    assert a["sets"].keys() == set(report.ALL_SETS)
    assert len(a["files"]) > 10 and a["files"].keys() == b["files"].keys()
    assert {f: d for f, d in a["files"].items() if b["files"][f] != d} == {}, \
        "files whose digest differs between Python 3.11 and 3.13"
    assert {s: d for s, d in a["sets"].items() if b["sets"][s] != d} == {}, \
        "design sets whose digest differs between Python 3.11 and 3.13"
    assert a["all"] == b["all"]


def test_canonical_tree_leaves_out_positions_and_empty_fields():
    import ast
    t = report.canonical_tree(ast.parse("def f(x):\n    return x + 1\n"))
    assert "lineno" not in t and "type_params" not in t and "decorator_list" not in t
    assert "Constant(value=int:1)" in t and "Add()" in t


_SRC = '''
"""Module docstring."""
# a comment
def gain(r1, r2):
    """Docstring of gain."""
    return 1 + r1 / r2  # trailing comment


class Tank:
    """Tank docstring."""
    L = 1.2e-9
'''


def _digest_of(tmp_path, name, src):
    # one file per version: file_digest caches by path, size and modification time
    f = tmp_path / f"{name}.py"
    f.write_text(textwrap.dedent(src))
    return report.file_digest(f)


def test_comments_and_docstrings_do_not_change_the_digest(tmp_path):
    base = _digest_of(tmp_path, "base", _SRC)
    reworded = (_SRC.replace("Module docstring.", "The module, said otherwise.")
                .replace("# a comment", "# a comment, reworded at length")
                .replace("Docstring of gain.", "Gain of the divider.")
                .replace("# trailing comment", "# another note")
                .replace("Tank docstring.", "The tank."))
    assert reworded != _SRC
    assert _digest_of(tmp_path, "reworded", reworded) == base


@pytest.mark.parametrize("old,new", [
    ("1.2e-9", "1.3e-9"),            # a number
    ("1 + r1", "2 + r1"),            # an integer
    ("r1 / r2", "r1 * r2"),          # an operator
    ("1 + r1", "1 - r1"),            # another operator
    ("L = 1.2e-9", "L = 1.2e-9j"),   # a constant's type
])
def test_a_changed_number_or_operator_changes_the_digest(tmp_path, old, new):
    assert old in _SRC
    base = _digest_of(tmp_path, "base", _SRC)
    assert _digest_of(tmp_path, "changed", _SRC.replace(old, new)) != base
