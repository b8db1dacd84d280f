"""The shared documents, found through their checksum lists, never by a file name.

`../shared/references/SHA256SUMS` lists the reference documents (the paper the oscillator is
after: "A 2.33-GHz, -133-dBc/Hz, and Eight-Phase Oscillator With Dual Tanks and Adaptive
Feedback", Jiang, Noori, Dai, IEEE TMTT 2018; INDEX.md beside it maps each file to its title),
`../shared/brief/SHA256SUMS` the customer's requirements. A file's name may change there; its
list says what it is now.

`python -m vuoct8.refs [--shared DIR]` (make refs) copies every listed reference, its list and
the index into docs/references/ and checks every copy against the list; exit 2 with one line
on a missing list, an unparsed line, a missing file or a checksum that differs.
"""
import argparse
import hashlib
import os
import re
import shutil
import sys
from pathlib import Path

from . import REPO

SHARED = REPO.parent / "shared"
# VUOCT8_REFS_DEST: another destination (the tests copy into a scratch folder)
DEST = Path(os.environ.get("VUOCT8_REFS_DEST") or REPO / "docs/references")
SUMS = "SHA256SUMS"
LINE = re.compile(r"^([0-9a-f]{64}) [ *]([^/\s][^/]*)$")


class RefsError(RuntimeError):
    """A checksum list or a listed document that cannot be used."""


def listed(folder):
    """[(sha256, name)] from folder/SHA256SUMS; every line must parse, the list must hold one."""
    path = Path(folder) / SUMS
    if not path.is_file():
        raise RefsError(f"{path}: missing: clone the project with shared/ beside it")
    out = []
    for n, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        m = LINE.match(line)
        if not m:
            raise RefsError(f"{path}:{n}: not a sha256sum line: {line[:60]!r}")
        out.append((m.group(1), m.group(2)))
    if not out:
        raise RefsError(f"{path}: lists no document")
    return out


def sha256(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def check(folder):
    """Every listed file of folder exists and has its listed checksum; returns their paths."""
    paths = []
    for want, name in listed(folder):
        p = Path(folder) / name
        if not p.is_file():
            raise RefsError(f"{p}: listed in {SUMS} but missing")
        if sha256(p) != want:
            raise RefsError(f"{p}: checksum differs from {SUMS}")
        paths.append(p)
    return paths


def copy(src, dst):
    """Copy what src/SHA256SUMS lists (and the list, and INDEX.md where there is one) into dst,
    then check the copies against the list."""
    src, dst = Path(src), Path(dst)
    check(src)
    dst.mkdir(parents=True, exist_ok=True)
    for _sha, name in listed(src):
        shutil.copyfile(src / name, dst / name)
    for extra in (SUMS, "INDEX.md"):
        if (src / extra).is_file():
            shutil.copyfile(src / extra, dst / extra)
    return check(dst)


def brief(shared=SHARED):
    """The customer's requirements: the one document ../shared/brief/SHA256SUMS lists, checked."""
    paths = check(Path(shared) / "brief")
    if len(paths) != 1:
        raise RefsError(f"{Path(shared) / 'brief' / SUMS}: lists {len(paths)} documents, the brief is one")
    return paths[0]


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m vuoct8.refs", description=__doc__.split("\n")[0])
    ap.add_argument("--shared", default=str(SHARED), help="the shared folder (default ../shared)")
    ap.add_argument("--dest", default=str(DEST))
    a = ap.parse_args(argv)
    try:
        got = copy(Path(a.shared) / "references", a.dest)
        brief(a.shared)
    except (RefsError, OSError) as e:
        print(f"SETUP: refs: {e}", file=sys.stderr)
        return 2
    print(f"refs: {len(got)} reference document(s) copied to docs/references, checksums ok; brief found, checksum ok")
    return 0


if __name__ == "__main__":
    sys.exit(main())
