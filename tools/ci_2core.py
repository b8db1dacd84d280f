"""CI time on two cores: a clean clone of HEAD runs `bash .ci/run` pinned to two CPUs.

    python tools/ci_2core.py run     clone HEAD into build/ci2core/main (../shared beside it),
                                     run .ci/run under `taskset -c 0,1` and /usr/bin/time -v,
                                     then parse (the log stays in build/ci2core/ci.log)
    python tools/ci_2core.py parse [LOG [COMMIT]]   a log of such a run -> reports/ci_2core.json
    python tools/ci_2core.py profile   reports/ci_2core.json as markdown tables (docs/ci.md)

The brief holds CI to 60 minutes on a 2-core machine (ours: 45). Pinning makes `nproc` (and so
every job count) 2; for a fair figure keep the rest of the machine off those two CPUs while it
runs.

The log says what ran where: `run` writes the commit and the taskset CPU list at its top, and
the run itself prints, first, the `nproc` and the CPUs it is allowed (as the CI saw them). The
report records them with the wall and CPU seconds (user + sys) of /usr/bin/time -v, the seconds
of each `make test` step (its `== <step> done in N s` lines), the pytest closing line, the exit
status, and the Python and ngspice of the clone's .venv (tools/setup.sh: `setup: ok (...)`).

A run counts only when it ended green: a log without the /usr/bin/time summary (stopped by
hand, or still running) has no wall time (the rows read NOT MEASURED) and is partial; a run
that exited non-zero, or was killed, is partial too (its failed items say why), so a red CI is
never a pass of the CI-time rows however fast it was (a partial run past the limit fails).
"""
import json
import os
import re
import subprocess
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))      # run as a script (tools/ is on the path, the repo is not)
from vuoct8 import report  # noqa: E402

WORK = REPO / "build/ci2core"
LOG = WORK / "ci.log"
REPORT = REPO / "reports/ci_2core.json"
BUDGET_S = 45 * 60
CPUS = "0,1"
TAG = "== ci_2core:"
# what the pinned run prints before .ci/run starts: the cores it sees
PRELUDE = (f'echo "{TAG} nproc $(nproc)"; '
           f'echo "{TAG} cpus_allowed $(awk \'/^Cpus_allowed_list/{{print $2}}\' /proc/$$/status)"; '
           "exec bash .ci/run")

_STEP = re.compile(r"^== (\S+) done in (\d+) s$", re.M)
# bash's `time` around each step of `make test` (TIMEFORMAT in the Makefile): CPU of the step
_STEP_CPU = re.compile(r"^== (\S+) cpu (\d+(?:\.\d+)?) user (\d+(?:\.\d+)?) sys$", re.M)
_STEP_LIKE = re.compile(r"^== .* done in .*$", re.M)
_TOTAL = re.compile(r"^== make test: total (\d+) s$", re.M)
_PYTEST = re.compile(r"^(?:=+ )?((?:\d+ (?:passed|failed|errors?|skipped|xfailed|xpassed|warnings?|deselected|rerun)"
                     r"(?:, )?)+) in [\d.]+s(?: \([\d:]+\))?(?: =+)?$", re.M)
_SETUP = re.compile(r"^setup: ok \(Python (\d+\.\d+\.\d+)(?:, (ngspice-\d+))?", re.M)
_TIMED = "\tCommand being timed: "


def secs(s):
    """'1:02:03.5' (h:mm:ss) or '2:03.5' (m:ss) -> seconds."""
    parts = [float(x) for x in s.split(":")]
    return sum(p * 60 ** i for i, p in enumerate(reversed(parts)))


def time_summary(text):
    """{field: value} of the last /usr/bin/time -v summary in the log ({} if there is none);
    a field whose line is garbled is absent."""
    at = text.rfind(_TIMED)
    if at < 0:
        return {}
    block = text[at:]
    pats = dict(wall=r"Elapsed \(wall clock\) time \(h:mm:ss or m:ss\): (\d+(?::\d{2}){1,2}(?:\.\d+)?)",
                user=r"User time \(seconds\): (\d+(?:\.\d+)?)", sys=r"System time \(seconds\): (\d+(?:\.\d+)?)",
                exit=r"Exit status: (\d+)")
    out = {}
    for k, p in pats.items():
        m = re.search(r"^\t" + p + r"$", block, re.M)
        if m:
            out[k] = m.group(1)
    # time prints this line just before its summary when the command was killed
    m = re.search(r"^Command terminated by signal (\d+)\n\Z", text[:at], re.M)
    if m:
        out["signal"] = m.group(1)
    return out


def _tag(text, key, pat=r"(\S+)"):
    m = re.search(rf"^{re.escape(TAG)} {key} {pat}$", text, re.M)
    return m.groups() if m else None


def read_log(text, commit=None):
    """(report dict, failed items) of a log of `bash .ci/run` under taskset and time -v.
    failed: why the run does not count (no time summary, a non-zero exit, a signal)."""
    t = time_summary(text)
    steps = {m.group(1): int(m.group(2)) for m in _STEP.finditer(text)}
    steps_cpu = {m.group(1): round(float(m.group(2)) + float(m.group(3)), 2) for m in _STEP_CPU.finditer(text)}
    garbled = [ln for ln in _STEP_LIKE.findall(text) if not _STEP.match(ln)
               and not _TOTAL.match(ln)]
    tot = _TOTAL.search(text)
    tests = list(_PYTEST.finditer(text))
    setup = _SETUP.search(text)
    got = _tag(text, "commit", r"([0-9a-f]{40}) \(([0-9a-f]+)\)")
    full, short = got if got else (None, None)
    if commit and not full:                     # given on the command line (an older log)
        full, short = (commit, commit[:7]) if len(commit) == 40 else (None, commit)
    nproc = _tag(text, "nproc", r"(\d+)")
    allowed = _tag(text, "cpus_allowed")
    taskset = _tag(text, "taskset -c")
    wall_s = secs(t["wall"]) if "wall" in t else None
    exit_status = int(t["exit"]) if "exit" in t else None
    rep = dict(commit=full, commit_short=short,
               cores=dict(taskset_cpus=taskset[0] if taskset else None,
                          nproc=int(nproc[0]) if nproc else None,
                          cpus_allowed=allowed[0] if allowed else None),
               cpu_s=(float(t["user"]) + float(t["sys"])) if "user" in t and "sys" in t else None,
               user_s=float(t["user"]) if "user" in t else None, sys_s=float(t["sys"]) if "sys" in t else None,
               make_test_s=int(tot.group(1)) if tot else None, steps_s=steps, steps_cpu_s=steps_cpu,
               pytest=tests[-1].group(0).strip("= ") if tests else None,
               pytest_counts={w: int(n) for n, w in re.findall(r"(\d+) (\w+)", tests[-1].group(1))} if tests else {},
               exit_status=exit_status, signal=int(t["signal"]) if "signal" in t else None,
               python=setup.group(1) if setup else None, ngspice=setup.group(2) if setup else None,
               budget_s=BUDGET_S, within_budget=None if wall_s is None else int(wall_s <= BUDGET_S),
               garbled_lines=garbled,
               conditions=dict(corner="CI", cores=int(nproc[0]) if nproc else None,
                               how=f"clean clone of HEAD, `taskset -c {CPUS} /usr/bin/time -v bash -c "
                                   f"'<print nproc>; exec bash .ci/run'`, CI=true; the rest of the machine "
                                   f"kept off CPUs {CPUS}"))
    if wall_s is not None:                      # no summary: no wall time (NOT MEASURED)
        rep["wall_s"] = wall_s
    failed = []
    if not t:
        failed.append("the log has no /usr/bin/time summary: the run was stopped or is still running")
    elif wall_s is None or exit_status is None:
        failed.append("the /usr/bin/time summary lacks its wall time or exit status")
    if rep["signal"] is not None:
        failed.append(f"bash .ci/run was terminated by signal {rep['signal']}")
    if exit_status not in (None, 0):
        failed.append(f"bash .ci/run exited with status {exit_status}: a red CI")
    return rep, failed


CI_BENCHES = ("corners_short", "mc_phase_short", "mc_startup_short", "trend")


def benches(clone):
    """Each oscillator bench's runs, wall, CPU and simulated ns as the clone's run recorded them
    (its reports/speed.json, written by `charz speed` at the end of ci-osc); None without it."""
    f = Path(clone) / "reports/speed.json"
    try:
        d = json.loads(f.read_text())
    except (OSError, ValueError):
        return None
    # speed.json also carries the committed long runs' figures (the full set, 40 samples): not CI's
    return {k: v for k, v in d.items() if k in CI_BENCHES and isinstance(v, dict)}


def parse(log=LOG, commit=None, out=REPORT, clone=None):
    rep, failed = read_log(Path(log).read_text(), commit)
    if clone is not None:
        rep["benches"] = benches(clone)
    # stamped with the design the run ended on: the clone's tree after it (CI rewrites the loop
    # filter's netlist, pll-design), so the rows read it as fresh only on that design
    report.write(out, rep, failed=failed, root=Path(clone) if clone is not None else REPO)
    print(f"ci_2core: commit {rep['commit_short']}, nproc {rep['cores']['nproc']} (CPUs {rep['cores']['cpus_allowed']}), "
          f"wall {rep.get('wall_s')} s (budget {BUDGET_S} s), CPU {rep['cpu_s']} s, exit {rep['exit_status']}; "
          + ", ".join(f"{k} {v} s" for k, v in rep["steps_s"].items())
          + (f"; PARTIAL: {'; '.join(failed)}" if failed else ""))
    return 0 if not failed and rep["within_budget"] else 1


def profile_md(rep):
    """The profile of one run as markdown: each step's wall and CPU seconds, then each
    oscillator bench's runs, simulated ns, CPU seconds and seconds per simulated ns."""
    prov = rep.get("provenance") or {}
    steps, cpu = rep.get("steps_s") or {}, rep.get("steps_cpu_s") or {}
    L = [f"Run {prov.get('run')} (`make ci-2core`) on commit {rep.get('commit_short')}, "
         f"{(rep.get('cores') or {}).get('nproc')} cores (CPUs {(rep.get('cores') or {}).get('cpus_allowed')}), "
         f"Python {rep.get('python')}: wall {rep.get('wall_s')} s, CPU {rep.get('cpu_s')} s, exit {rep.get('exit_status')}; "
         f"pytest: {rep.get('pytest')}.", "",
         "| step | wall s | CPU s |", "|---|---:|---:|"]
    for k, v in steps.items():
        L.append(f"| {k} | {v} | {cpu.get(k, 'n/a')} |")
    L.append(f"| make test in all | {rep.get('make_test_s')} | |")
    b = rep.get("benches") or {}
    if b:
        L += ["", "| bench (ci-osc) | runs | jobs | wall s | CPU s | simulated ns | CPU s per simulated ns |",
              "|---|---:|---:|---:|---:|---:|---:|"]
        for k, v in b.items():
            runs = v.get("runs", v.get("samples"))
            ns = v.get("simulated_ns", (v.get("sim_ns") or 0) * (v.get("samples") or 0) or None)
            spn = v.get("s_per_simulated_ns")
            L.append(f"| {k} | {runs} | {v.get('jobs')} | {_num(v.get('wall_s'))} | {_num(v.get('cpu_s'))} | "
                     f"{_num(ns)} | {_num(spn, 3)} |")
    return "\n".join(L) + "\n"


def _num(x, nd=0):
    return "n/a" if not isinstance(x, (int, float)) else f"{x:.{nd}f}"


def run():
    subprocess.run(["rm", "-rf", str(WORK)], check=True)
    WORK.mkdir(parents=True)
    subprocess.run(["git", "clone", "-q", str(REPO), str(WORK / "main")], check=True)
    (WORK / "shared").symlink_to((REPO.parent / "shared").resolve())
    (WORK / "home").mkdir()                     # CI runs with an empty HOME
    env = dict(os.environ, CI="true", HOME=str(WORK / "home"))
    # the clone runs as CI does, not as a sub-make of the `make ci-2core` that started it
    for k in (report.OUT_ENV, report.RUN_ENV, "MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES"):
        env.pop(k, None)

    def rev(*a):
        return subprocess.run(["git", "-C", str(WORK / "main"), "rev-parse", *a, "HEAD"],
                              capture_output=True, text=True, check=True).stdout.strip()
    with open(LOG, "w") as log:
        log.write(f"{TAG} commit {rev()} ({rev('--short')})\n{TAG} taskset -c {CPUS}\n")
        log.flush()
        subprocess.run(["taskset", "-c", CPUS, "/usr/bin/time", "-v", "bash", "-c", PRELUDE],
                       cwd=WORK / "main", stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, env=env)
    return parse(LOG, clone=WORK / "main")


if __name__ == "__main__":
    cmd = sys.argv[1] if len(sys.argv) > 1 else "parse"
    if cmd == "run":
        sys.exit(run())
    if cmd == "profile":                        # the markdown profile of reports/ci_2core.json
        print(profile_md(json.loads(REPORT.read_text())), end="")
        sys.exit(0)
    sys.exit(parse(*(sys.argv[2:4] or [LOG])))
