"""The job count: one ngspice run a core, at most JOBS_MAX (docs/ci.md, "Job count")."""
import os
import re
import subprocess

from vuoct8 import REPO, parallel


def test_makefile_cap_is_the_python_cap():
    m = re.search(r"^JOBS_MAX := (\d+)$", (REPO / "Makefile").read_text(), re.M)
    assert m, "Makefile: no JOBS_MAX line"
    assert int(m.group(1)) == parallel.JOBS_MAX


def test_make_jobs_follows_the_cores_up_to_the_cap():
    """`make` under taskset: JOBS is the pinned core count (2), not the machine's, and at most
    JOBS_MAX on the whole machine."""
    def jobs(prefix):
        out = subprocess.run(prefix + ["make", "-s", "--no-print-directory", "-f", "Makefile", "-f", "-",
                                       "show-jobs"], input="show-jobs:\n\t@echo $(JOBS)\n", cwd=REPO,
                             capture_output=True, text=True, check=True).stdout.split()
        return int(out[-1])
    assert jobs(["taskset", "-c", "0,1"]) == 2
    assert jobs(["taskset", "-c", "0"]) == 1
    assert jobs([]) == min(len(os.sched_getaffinity(0)), parallel.JOBS_MAX)


def test_default_jobs_reads_the_affinity(monkeypatch):
    for n, want in ((1, 1), (2, 2), (8, 8), (9, 8), (64, 8)):
        monkeypatch.setattr(os, "sched_getaffinity", lambda _pid, n=n: set(range(n)))
        assert parallel.default_jobs() == want
