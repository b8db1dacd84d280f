"""tests/README.md names, for each worst value, each multi-item check and each gate, the tests
that hold it (issue 38). Every `file::test` it names must be a test function of that file, so
the list cannot outlive a test that was renamed or removed."""
import ast
import re
from pathlib import Path

TESTS = Path(__file__).resolve().parent
README = TESTS / "README.md"
NAMED = re.compile(r"`(test_\w+\.py)::(test_\w+)`")


def _test_functions(path):
    tree = ast.parse(path.read_text())
    return {n.name for n in tree.body if isinstance(n, ast.FunctionDef) and n.name.startswith("test_")}


def named_tests(text):
    """[(file, function)] in the order the README names them."""
    return NAMED.findall(text)


def missing(text, folder=TESTS):
    """The `file::test` names of `text` with no such test function in folder/file."""
    found, out = {}, []
    for f, fn in named_tests(text):
        if f not in found:
            p = folder / f
            found[f] = _test_functions(p) if p.is_file() else set()
        if fn not in found[f]:
            out.append(f"{f}::{fn}")
    return out


def test_every_test_the_readme_names_exists():
    text = README.read_text()
    names = named_tests(text)
    assert len(names) >= 60, f"tests/README.md names {len(names)} tests: its lists are gone"
    assert missing(text) == []


def test_a_name_that_is_not_a_test_is_found(tmp_path):
    (tmp_path / "test_a.py").write_text("def test_here():\n    assert 1\n")
    text = "`test_a.py::test_here`, `test_a.py::test_gone`, `test_b.py::test_here`"
    assert missing(text, tmp_path) == ["test_a.py::test_gone", "test_b.py::test_here"]


def test_the_readme_has_its_three_lists_and_the_spot_checks():
    text = README.read_text()
    for heading in ("## Worst values, on unequal inputs in both orders",
                    "## Checks over several items: one item just past the limit",
                    "## Gates on removed and garbled input",
                    "## max for min, swapped in a scratch copy"):
        assert heading in text, heading
