"""Fill ngspice deck templates, run them in batch mode and read their results.

Decks are templates with named placeholders ``{name}`` (str.format). Results
come from ``.meas``/``meas`` statements in the deck's .control block, which
ngspice prints as ``name = value``; every such line is parsed into a dict,
so the JSON reports are built from what the simulator measured.
"""
import os
import re
import subprocess
import tempfile
from pathlib import Path

from .pdk import require_tool, write_spiceinit

# the value read whole or not at all: it ends at a space or the line's end (ngspice's " at=",
# " from=", " targ=" follow a space) and an exponent has its two digits at least (C's printf,
# so print, meas and echo $&), so a cut exponent (8.53e-, e-0) or a unit (85ns) is absent, not
# the number in front of it
_MEAS = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d\d+)?)(?=\s|$)")


def _shown(path):
    """A run file named by its path in the repo (messages end up in committed reports)."""
    from . import REPO
    try:
        return str(Path(path).resolve().relative_to(REPO.resolve()))
    except ValueError:
        return Path(path).name


class SimError(RuntimeError):
    pass


_FAILED = r"(?i)(fatal|simulation\(s\) aborted|timestep too small)"


def failure_reason(log):
    """The log's line that says why a run failed, for the error's first line (reports keep only
    that line): ngspice's 'doAnalyses: ...' (the analysis, the sweep point, the device) if any,
    else the first line that matched; '' when none did."""
    lines = [" ".join(l.split()) for l in log.splitlines() if re.search(_FAILED + r"|doAnalyses:", l)]
    pick = next((l for l in lines if l.startswith("doAnalyses:")), lines[0] if lines else "")
    return f" {pick}" if pick else ""


def compile_va(va, out):
    """OpenVAF: a Verilog-A file -> OSDI `out`. Each process compiles into its own file and
    renames it into place, so parallel jobs never load a half-written model (two openvaf runs
    writing one output had made every parallel PLL channel fail)."""
    va, out = Path(va), Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_name(f"{out.stem}.{os.getpid()}.tmp.osdi")
    p = subprocess.run(["openvaf", str(va), "-o", str(tmp)], capture_output=True, text=True)
    if p.returncode != 0 or not tmp.is_file():
        tmp.unlink(missing_ok=True)
        raise RuntimeError(f"openvaf failed on {_shown(va)}:\n{p.stdout}\n{p.stderr}")
    os.replace(tmp, out)
    return out


def fill(template: str, **values) -> str:
    """Fill ``{name}`` placeholders; SPICE braces are written ``{{ }}`` in templates."""
    return template.format(**values)


def parse_meas(text: str) -> dict:
    out = {}
    for line in text.splitlines():
        m = _MEAS.match(line)
        if m:
            out[m.group(1).lower()] = float(m.group(2))
    return out


def run(deck: str, run_dir=None, name="deck") -> dict:
    """Run one deck; returns the parsed measurements. Raises SimError on failure.

    The deck's .control block should end with ``quit``. A run ends when ngspice does: at the
    end of the analyses the deck writes (its simulated time, its points), or when it fails.
    There is no limit in seconds of wall time: a result never depends on how fast or how
    loaded the machine was.
    """
    require_tool("ngspice")
    run_dir = Path(run_dir) if run_dir else Path(tempfile.mkdtemp(prefix="vuoct8_"))
    run_dir.mkdir(parents=True, exist_ok=True)
    write_spiceinit(run_dir)
    # One thread a run, parallel across runs (jobs): thread counts had made results and run
    # times machine-dependent, so the count is pinned here and no parameter can raise it.
    with open(run_dir / ".spiceinit", "a") as f:
        f.write("set num_threads=1\n")
    env = dict(os.environ, OMP_NUM_THREADS="1")
    cir = run_dir / f"{name}.cir"
    cir.write_text(deck)
    p = subprocess.run(["ngspice", "-b", cir.name], cwd=run_dir, capture_output=True,
                       text=True, env=env)
    log = p.stdout + "\n" + p.stderr
    (run_dir / f"{name}.log").write_text(log)
    if p.returncode != 0 or re.search(_FAILED, log):
        tail = "\n".join(log.splitlines()[-15:])
        raise SimError(f"{_shown(cir)}: ngspice failed (rc={p.returncode}):{failure_reason(log)}\n{tail}")
    res = parse_meas(p.stdout)
    res["_run_dir"] = str(run_dir)
    return res
