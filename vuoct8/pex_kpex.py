"""`python -m vuoct8.pex_kpex` (`make pex-kpex`): a second extractor beside Magic, as a check.

klayout-pex (PyPI `klayout-pex`, needs Python 3.12: its own venv in build/kpex-venv, made here
from a python3.12 found on PATH, under pyenv, or named by $KPEX_PYTHON) runs its 2.5D analytical
engine on the same prepared GDS as Magic (build/pex/lo8_ring_pex.gds: coils out, nets
labelled, flat; `make pex` first). Its capacitances are compared per named net with Magic's
(reports/pex.json) -> reports/pex_kpex.json. Nothing is simulated with it: the signed-off
extracted netlist stays Magic's (vuoct8/pex.py). One thread: about 20 min for lo8_ring.
"""
import csv
import glob
import json
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

from . import REPO, pex, report

VENV = REPO / "build/kpex-venv"
OUT = REPO / "build/kpex"
REPORT = REPO / "reports/pex_kpex.json"
KPEX_VERSION = "0.6.12"


def python312():
    cands = [os.environ.get("KPEX_PYTHON"), shutil.which("python3.12")]
    root = os.environ.get("PYENV_ROOT", str(Path.home() / ".pyenv"))
    cands += sorted(glob.glob(f"{root}/versions/3.12*/bin/python3.12"))
    for c in cands:
        if c and subprocess.run([c, "--version"], capture_output=True).returncode == 0:
            return c
    raise RuntimeError("pex_kpex: no working python3.12 (set KPEX_PYTHON)")


def kpex_exe():
    exe = VENV / "bin/kpex"
    if not exe.is_file():
        subprocess.run([python312(), "-m", "venv", str(VENV)], check=True)
        subprocess.run([str(VENV / "bin/pip"), "install", "-q", f"klayout-pex=={KPEX_VERSION}"], check=True)
    return exe


def run_kpex(gds):
    csv_path = OUT / "lo8_ring_pex__lo8_ring/lo8_ring_k25d_pex_netlist.csv"
    if csv_path.is_file() and csv_path.stat().st_mtime > gds.stat().st_mtime:
        return csv_path, False
    OUT.mkdir(parents=True, exist_ok=True)
    cmd = [str(kpex_exe()), "extract", "--pdk", "ihp-sg13g2", "--gds", str(gds), "--cell", "lo8_ring", "--2.5D",
           "--blackbox", "true", "--mode", "CC", "--threads", "1", "--out-dir", str(OUT)]
    with open(OUT / "run.log", "w") as log:
        subprocess.run(cmd, stdout=log, stderr=subprocess.STDOUT, check=True,
                       env=dict(os.environ, PDK="ihp-sg13g2"))
    return csv_path, True


def read_csv(path):
    rows = list(csv.reader(open(path), delimiter=";"))[1:]
    # klayout-pex names the substrate VSUBS; Magic's substrate is the VSS net
    ren = lambda n: "VSS" if n == "VSUBS" else n  # noqa: E731
    return [(ren(r[1]), ren(r[2]), float(r[3]) * 1e-15) for r in rows if len(r) > 3 and r[3]]


def main(argv=None):
    t = time.time()
    gds = pex.BUILD / "lo8_ring_pex.gds"
    if not gds.is_file() or not report.read_path(pex.REPORT).is_file():
        print("pex_kpex: run `make pex` first", file=sys.stderr)
        return 2
    csv_path, ran = run_kpex(gds)
    caps = read_csv(csv_path)
    mag = json.loads(report.read_path(pex.REPORT).read_text())["net_c_fF"]
    kp = pex.net_caps(caps, list(mag))
    rows = {n: dict(magic_fF=mag[n], kpex_fF=round(kp[n] * 1e15, 2),
                    ratio=round(kp[n] * 1e15 / mag[n], 3) if mag[n] else None) for n in mag}
    tank = [n for n in mag if n.startswith("OUT") or (len(n) == 3 and n[0] == "C" and n[1] in "1234")]
    rep = dict(tool="klayout-pex 2.5D", version=KPEX_VERSION, caps=len(caps),
               c_total_fF=round(sum(c for *_, c in caps) * 1e15, 1), nets=rows,
               tank_ratio_min=min(rows[n]["ratio"] for n in tank), tank_ratio_max=max(rows[n]["ratio"] for n in tank),
               ran_now=ran, seconds=round(time.time() - t, 1),
               conditions=dict(corner="layout", what="klayout-pex 2.5D against Magic on build/pex/lo8_ring_pex.gds"))
    report.write(REPORT, rep)
    print(f"pex_kpex: {len(caps)} C ({rep['c_total_fF']:.0f} fF); tank nodes kpex/Magic "
          f"{rep['tank_ratio_min']:.2f}-{rep['tank_ratio_max']:.2f} -> {REPORT.relative_to(REPO)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
