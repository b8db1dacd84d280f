"""`make ci-2core` (tools/ci_2core.py, issue 35 item 6): the log of a pinned CI run -> the
report the rows ci_time and ci_time_ours read (ci_2core.wall_s).

Synthetic logs: a green run, one without the /usr/bin/time summary (stopped), one that exited
1, one killed, and garbled lines. Each report is judged by the table's own rows: a red or
stopped run never passes them, however fast. The report is stamped with every design set, so
a run on any other design reads stale.
"""
import importlib.util
import json
import shutil

import pytest

from vuoct8 import REPO, report, spec

_spec = importlib.util.spec_from_file_location("ci_2core", REPO / "tools/ci_2core.py")
ci = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(ci)

ROWS = [r for r in spec.load_table() if r["id"] in ("ci_time", "ci_time_ours")]
FULL = "0123456789abcdef0123456789abcdef01234567"
STEPS = {"ci-osc": 1019, "layout-ci": 231, "ldo-ci": 162, "pll-ci": 254, "faults": 155,
         "handover-ci": 7}


def _head(steps=STEPS, extra=""):
    lines = [f"== ci_2core: commit {FULL} (0123456)", "== ci_2core: taskset -c 0,1",
             "== ci_2core: nproc 2", "== ci_2core: cpus_allowed 0-1",
             "setup: ok (Python 3.11.7, ngspice-45, kit $PDK_ROOT/ihp-sg13g2)"]
    for k, v in steps.items():
        lines += [f"== {k}", "some output of the step", "3 passed in 0.20s", f"== {k} done in {v} s"]
        lines += ["setup: ok (Python 3.11.7, ngspice-45, kit $PDK_ROOT/ihp-sg13g2)"]
    return "\n".join(lines) + "\n" + extra


def _summary(wall, user="3000.25", sys_="241.22", exit_status=0, pre=""):
    return (pre + '\tCommand being timed: "bash -c echo nproc; exec bash .ci/run"\n'
            f"\tUser time (seconds): {user}\n\tSystem time (seconds): {sys_}\n"
            "\tPercent of CPU this job got: 174%\n"
            f"\tElapsed (wall clock) time (h:mm:ss or m:ss): {wall}\n"
            "\tMaximum resident set size (kbytes): 812345\n"
            f"\tExit status: {exit_status}\n")


PYTEST_GREEN = ("........................................................ [100%]\n"
                "250 passed, 1 xfailed, 1 warning in 15.53s\ntests: 250 passed, 0 failed\n"
                "== make test: total 1838 s\n")
GREEN = _head(extra=PYTEST_GREEN) + _summary("30:57.93")


def _parse(tmp_path, text, commit=None):
    log = tmp_path / "ci.log"
    log.write_text(text)
    rc = ci.parse(log, commit, out=tmp_path / "ci_2core.json")
    d = json.loads((tmp_path / "ci_2core.json").read_text())
    # held to the rows' conditions (`at: {cores: 2}`) as the whole table is
    res = {r["id"]: r for r in spec.evaluate(rows=ROWS, reports=tmp_path, conditions=True)}
    return rc, d, res


def test_green_log(tmp_path):
    rc, d, res = _parse(tmp_path, GREEN)
    assert rc == 0
    assert d["commit"] == FULL and d["commit_short"] == "0123456"
    assert d["cores"] == dict(taskset_cpus="0,1", nproc=2, cpus_allowed="0-1")
    assert d["conditions"]["cores"] == 2
    assert d["wall_s"] == pytest.approx(30 * 60 + 57.93)
    assert d["cpu_s"] == pytest.approx(3000.25 + 241.22)          # user + sys, not one of them
    assert d["steps_s"] == STEPS and list(d["steps_s"]) == list(STEPS)   # every step, its own figure
    assert d["make_test_s"] == 1838
    # the closing line of the whole suite, not a step's own smaller pytest run
    assert d["pytest"] == "250 passed, 1 xfailed, 1 warning in 15.53s"
    assert d["pytest_counts"] == {"passed": 250, "xfailed": 1, "warning": 1}
    assert d["exit_status"] == 0 and d["signal"] is None
    assert d["python"] == "3.11.7" and d["ngspice"] == "ngspice-45"
    assert d["within_budget"] == 1 and d["garbled_lines"] == []
    assert d["provenance"]["complete"] is True and "failed" not in d["provenance"]
    assert res["ci_time"]["status"] == "PASS" and res["ci_time_ours"]["status"] == "PASS"
    assert res["ci_time"]["value"] == pytest.approx(d["wall_s"] / 60)


def test_hours_and_each_limit(tmp_path):
    """h:mm:ss is hours (a 50-minute run passes the brief's 60 and fails our 45: each row
    its own limit, each a maximum)."""
    _, d, res = _parse(tmp_path, _head(extra=PYTEST_GREEN) + _summary("0:50:00.00"))
    assert d["wall_s"] == pytest.approx(3000.0) and d["within_budget"] == 0
    assert res["ci_time"]["status"] == "PASS" and res["ci_time_ours"]["status"] == "FAIL"
    _, d, res = _parse(tmp_path, _head(extra=PYTEST_GREEN) + _summary("1:02:03.50"))
    assert d["wall_s"] == pytest.approx(3723.5)
    assert res["ci_time"]["status"] == "FAIL" and res["ci_time_ours"]["status"] == "FAIL"


def test_budget_edge(tmp_path):
    _, d, _ = _parse(tmp_path, _head(extra=PYTEST_GREEN) + _summary("45:00.00"))
    assert d["within_budget"] == 1
    _, d, _ = _parse(tmp_path, _head(extra=PYTEST_GREEN) + _summary("45:00.01"))
    assert d["within_budget"] == 0


def test_log_without_the_time_summary_is_not_measured(tmp_path):
    """Stopped after four steps: no wall time (the rows are NOT MEASURED), a partial stamp,
    and the steps that did run."""
    steps = dict(list(STEPS.items())[:4])
    rc, d, res = _parse(tmp_path, _head(steps) + "== faults\n")
    assert rc == 1
    assert "wall_s" not in d and d["exit_status"] is None and d["cpu_s"] is None
    assert d["steps_s"] == steps
    assert d["provenance"]["complete"] is False
    assert any("no /usr/bin/time summary" in f for f in d["provenance"]["failed"])
    assert res["ci_time"]["status"] == "NOT MEASURED" and res["ci_time_ours"]["status"] == "NOT MEASURED"


def test_red_run_never_passes(tmp_path):
    """Exit status 1 after 20 minutes: within both limits, yet no pass (partial); a red run
    past the limit fails."""
    red = _head(extra="2 failed, 248 passed, 1 xfailed in 16.00s\n== make test: total 1190 s\n")
    rc, d, res = _parse(tmp_path, red + _summary("20:00.00", exit_status=1,
                                                 pre="Command exited with non-zero status 1\n"))
    assert rc == 1
    assert d["exit_status"] == 1 and d["wall_s"] == pytest.approx(1200.0)
    assert d["pytest_counts"] == {"failed": 2, "passed": 248, "xfailed": 1}
    assert d["provenance"]["complete"] is False
    assert any("exited with status 1" in f for f in d["provenance"]["failed"])
    assert res["ci_time"]["status"] == "PARTIAL" and res["ci_time_ours"]["status"] == "PARTIAL"
    _, _, res = _parse(tmp_path, red + _summary("1:10:00", exit_status=1))
    assert res["ci_time"]["status"] == "FAIL"


def test_killed_run_never_passes(tmp_path):
    """time prints 'Command terminated by signal N' and then exit status 0: not a green run."""
    rc, d, res = _parse(tmp_path, _head() + _summary("10:00.00", pre="Command terminated by signal 15\n"))
    assert rc == 1 and d["signal"] == 15 and d["exit_status"] == 0
    assert any("signal 15" in f for f in d["provenance"]["failed"])
    assert res["ci_time"]["status"] == "PARTIAL"


def test_garbled_step_line_is_left_out_and_named(tmp_path):
    text = GREEN.replace("== layout-ci done in 231 s", "== layout-ci done in 2x1 s")
    _, d, res = _parse(tmp_path, text)
    assert d["steps_s"] == {k: v for k, v in STEPS.items() if k != "layout-ci"}
    assert d["garbled_lines"] == ["== layout-ci done in 2x1 s"]
    assert res["ci_time"]["status"] == "PASS"          # the wall time is whole


def test_garbled_wall_time_is_not_measured(tmp_path):
    text = _head(extra=PYTEST_GREEN) + _summary("30:5x.93")
    rc, d, res = _parse(tmp_path, text)
    assert rc == 1 and "wall_s" not in d and d["exit_status"] == 0
    assert any("lacks its wall time" in f for f in d["provenance"]["failed"])
    assert res["ci_time"]["status"] == "NOT MEASURED"


def test_commit_from_the_command_line_for_an_older_log(tmp_path):
    old = "\n".join(ln for ln in GREEN.splitlines() if not ln.startswith("== ci_2core:")) + "\n"
    _, d, res = _parse(tmp_path, old, commit="abc1234")
    assert d["commit"] is None and d["commit_short"] == "abc1234"
    # the log does not show the cores it ran on: the rows (at: cores 2) do not count it
    assert d["conditions"]["cores"] is None
    assert res["ci_time"]["status"] == "OFF CONDITIONS"


def test_run_on_more_cores_is_off_conditions(tmp_path):
    _, d, res = _parse(tmp_path, GREEN.replace("nproc 2", "nproc 8"))
    assert d["conditions"]["cores"] == 8
    assert res["ci_time"]["status"] == "OFF CONDITIONS"


# ---------------------------------------------------------------- stale for any other design
def test_ci_2core_is_stamped_with_every_design_set():
    assert report.sets_for("ci_2core") == report.ALL_SETS == sorted(report.DESIGN_SETS)


def test_a_run_of_another_design_reads_stale(tmp_path):
    """A ci_2core report carrying the digest of another design (here: the oscillator's set
    alone, as a tt report carries) is STALE in both rows."""
    _parse(tmp_path, GREEN)
    d = json.loads((tmp_path / "ci_2core.json").read_text())
    d["provenance"]["design_digest"] = report.design_digest(["osc"])
    (tmp_path / "ci_2core.json").write_text(json.dumps(d))
    res = {r["id"]: r for r in spec.evaluate(rows=ROWS, reports=tmp_path, conditions=True)}
    assert res["ci_time"]["status"] == "STALE" and res["ci_time_ours"]["status"] == "STALE"
    assert "digest differs" in res["ci_time"]["source"]


def test_a_change_in_any_set_makes_it_stale(tmp_path):
    """In a scratch copy of the design files: a change to one file of each set makes a
    ci_2core report stamped on the copy stale (and restoring the file makes it fresh)."""
    root = tmp_path / "tree"
    for f in report.design_files(report.ALL_SETS):
        dst = root / f.relative_to(REPO)
        dst.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(f, dst)
    d = dict(wall_s=1.0, provenance=dict(design_sets=report.ALL_SETS,
                                         design_digest=report.design_digest(report.ALL_SETS, root), complete=True))
    assert report.check("ci_2core", d, root=root)[0] == "ok"
    init = root / "vuoct8/__init__.py"
    for s in report.ALL_SETS:
        f = next(f for f in report.design_files([s], root) if f != init)
        text = f.read_text()
        f.write_text(text + ("\n_CHANGED = 1\n" if f.suffix == ".py" else "\n* changed\n"))
        assert report.check("ci_2core", d, root=root)[0] == "stale", (s, f)
        f.write_text(text)
        assert report.check("ci_2core", d, root=root)[0] == "ok", (s, f)


def test_step_cpu_seconds_are_user_plus_sys_of_each_step(tmp_path):
    """bash's `time` line of each step (the Makefile's TIMEFORMAT): CPU = user + sys, per step,
    never swapped between steps; a garbled CPU line is not counted."""
    cpu = ("== ci-osc cpu 2100.50 user 30.25 sys\n== layout-ci cpu 150.0 user 9.5 sys\n"
           "== pll-ci cpu 12x user 3 sys\n")
    _rc, d, _res = _parse(tmp_path, _head(extra=cpu + PYTEST_GREEN) + _summary("30:57.93"))
    assert d["steps_cpu_s"] == {"ci-osc": 2130.75, "layout-ci": 159.5}


def test_benches_from_the_clones_speed_report(tmp_path):
    (tmp_path / "reports").mkdir()
    (tmp_path / "reports/speed.json").write_text(json.dumps(
        {"conditions": {"corner": "speed"}, "corners_short": {"cpu_s": 900.0, "simulated_ns": 3000.0},
         "mc_startup_short": {"cpu_s": 700.0}, "mc_startup": {"cpu_s": 9e4}, "cores": 2, "provenance": {}}))
    assert ci.benches(tmp_path) == {"corners_short": {"cpu_s": 900.0, "simulated_ns": 3000.0},
                                    "mc_startup_short": {"cpu_s": 700.0}}
    assert ci.benches(tmp_path / "nowhere") is None


def test_profile_table_keeps_wall_and_cpu_apart():
    rep = dict(steps_s={"ci-osc": 900, "pytest": 200}, steps_cpu_s={"ci-osc": 1750.5}, make_test_s=1200,
               benches={"corners_short": dict(runs=12, jobs=2, wall_s=300.0, cpu_s=590.0, simulated_ns=2800.0,
                                              s_per_simulated_ns=0.2107)},
               commit_short="abc1234", cores=dict(nproc=2, cpus_allowed="0-1"), wall_s=1300.0)
    md = ci.profile_md(rep)
    assert "| ci-osc | 900 | 1750.5 |" in md
    assert "| pytest | 200 | n/a |" in md
    assert "| corners_short | 12 | 2 | 300 | 590 | 2800 | 0.211 |" in md
