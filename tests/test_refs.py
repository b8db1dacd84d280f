"""`make refs` (vuoct8/refs.py): the shared documents are found through their SHA256SUMS and
every copy is checked; a removed or garbled document, or a garbled list, fails it."""
import shutil
import subprocess

import pytest

from vuoct8 import REPO, refs


def _shared(tmp_path):
    """A scratch copy of ../shared's references and brief."""
    dst = tmp_path / "shared"
    for sub in ("references", "brief"):
        # copyfile, not copy2: CI's shared/ has no write bits, the scratch copy must have them
        shutil.copytree(refs.SHARED / sub, dst / sub, copy_function=shutil.copyfile)
    return dst


def _make_refs(shared, dest):
    # make refs with the scratch shared folder; the copy goes to a scratch folder too
    return subprocess.run(["make", "--no-print-directory", "refs", f"SHARED={shared}"], cwd=REPO,
                          capture_output=True, text=True, env=_env(dest))


def _env(dest):
    import os
    env = dict(os.environ)
    env["VUOCT8_REFS_DEST"] = str(dest)
    return env


def test_refs_copies_and_checks_what_the_lists_name(tmp_path):
    shared = _shared(tmp_path)
    r = _make_refs(shared, tmp_path / "out")
    assert r.returncode == 0, r.stdout + r.stderr
    names = [n for _s, n in refs.listed(shared / "references")]
    assert names and all((tmp_path / "out" / n).is_file() for n in names)
    assert refs.brief(shared).name in [n for _s, n in refs.listed(shared / "brief")]


@pytest.mark.parametrize("damage", ["remove", "garble", "garble_list", "remove_list", "empty_list"])
def test_make_refs_fails_on_a_damaged_reference(tmp_path, damage):
    shared = _shared(tmp_path)
    folder = shared / "references"
    doc = folder / refs.listed(folder)[0][1]
    if damage == "remove":
        doc.unlink()
    elif damage == "garble":
        doc.write_bytes(doc.read_bytes()[:-10] + b"garbled..\n")
    elif damage == "garble_list":
        (folder / "SHA256SUMS").write_text("d6c256f4  truncated\n")
    elif damage == "remove_list":
        (folder / "SHA256SUMS").unlink()
    else:
        (folder / "SHA256SUMS").write_text("\n")
    r = _make_refs(shared, tmp_path / "out")
    assert r.returncode != 0
    # one clear line of ours (make adds its own "Error 2" line after it)
    assert len([ln for ln in r.stderr.splitlines() if ln.startswith("SETUP: refs: ")]) == 1, r.stderr


def test_a_garbled_copy_fails_the_check(tmp_path):
    shared = _shared(tmp_path)
    refs.copy(shared / "references", tmp_path / "out")
    name = refs.listed(tmp_path / "out")[0][1]
    (tmp_path / "out" / name).write_text("not the paper\n")
    with pytest.raises(refs.RefsError, match="checksum differs"):
        refs.check(tmp_path / "out")


def test_the_brief_is_found_through_its_list(tmp_path):
    shared = _shared(tmp_path)
    assert refs.brief(shared).read_text() == refs.brief().read_text()
    b = refs.brief(shared)
    b.write_text(b.read_text() + "\nan edited brief\n")
    with pytest.raises(refs.RefsError, match="checksum differs"):
        refs.brief(shared)
