"""CI time on two cores: a clean clone of HEAD runs `bash .ci/run` pinned to two CPUs.

    python tools/ci_2core.py run     clone HEAD into build/ci2core/main (../shared beside it),
                                     run .ci/run under `taskset -c 0,1` and /usr/bin/time -v,
                                     then parse (the log stays in build/ci2core/ci.log)
    python tools/ci_2core.py parse [LOG COMMIT]   a log of such a run -> reports/ci_2core.json

The brief holds CI to 45 minutes on a 2-core machine. Pinning makes `nproc` (and so every job
count) 2; for a fair figure keep the rest of the machine off those two CPUs while it runs.
"""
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


def parse(log=LOG, commit=None):
    text = Path(log).read_text()
    steps = {m.group(1): int(m.group(2)) for m in re.finditer(r"^== (\S+) done in (\d+) s$", text, re.M)}
    tot = re.search(r"^== make test: total (\d+) s$", text, re.M)
    wall = re.search(r"Elapsed \(wall clock\) time \(h:mm:ss or m:ss\): ([\d:.]+)", text)
    user = re.search(r"User time \(seconds\): ([\d.]+)", text)
    sys_ = re.search(r"System time \(seconds\): ([\d.]+)", text)
    tests = re.search(r"^(\d+) passed.*$", text, re.M)
    rc = re.search(r"Exit status: (\d+)", text)

    def secs(s):
        parts = [float(x) for x in s.split(":")]
        return sum(p * 60 ** i for i, p in enumerate(reversed(parts)))
    wall_s = secs(wall.group(1)) if wall else None
    rep = dict(commit=commit, wall_s=wall_s, make_test_s=int(tot.group(1)) if tot else None,
               cpu_s=(float(user.group(1)) + float(sys_.group(1))) if user and sys_ else None,
               steps_s=steps, pytest=tests.group(0) if tests else None,
               exit_status=int(rc.group(1)) if rc else None, budget_s=BUDGET_S,
               within_budget=None if wall_s is None else int(wall_s <= BUDGET_S),
               conditions=dict(corner="CI", cores=2, how="clean clone of HEAD, `taskset -c 0,1 /usr/bin/time -v bash .ci/run`, "
                               "CI=true; the rest of the machine kept off CPUs 0-1"))
    # /usr/bin/time -v prints its summary when the CI run has ended (passed or failed); a log
    # without it is of a run stopped by hand, or still running: a partial run
    report.write(REPORT, rep, complete=wall is not None and rc is not None)
    print(f"ci_2core: wall {wall_s} s (budget {BUDGET_S} s), CPU {rep['cpu_s']} s, exit {rep['exit_status']}; "
          + ", ".join(f"{k} {v} s" for k, v in steps.items()))
    return 0 if rep["exit_status"] == 0 and rep["within_budget"] else 1


def run():
    subprocess.run(["rm", "-rf", str(WORK)], check=True)
    WORK.mkdir(parents=True)
    subprocess.run(["git", "clone", "-q", str(REPO), str(WORK / "main")], check=True)
    (WORK / "shared").symlink_to((REPO.parent / "shared").resolve())
    env = dict(os.environ, CI="true")
    with open(LOG, "w") as log:
        subprocess.run(["taskset", "-c", "0,1", "/usr/bin/time", "-v", "bash", ".ci/run"],
                       cwd=WORK / "main", stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, env=env)
    head = subprocess.run(["git", "-C", str(WORK / "main"), "rev-parse", "--short", "HEAD"],
                          capture_output=True, text=True).stdout.strip()
    return parse(LOG, head)


if __name__ == "__main__":
    cmd = sys.argv[1] if len(sys.argv) > 1 else "parse"
    sys.exit(run() if cmd == "run" else parse(*(sys.argv[2:4] or [LOG])))
