"""Garbled input (issue 38, item 3): every gate fed its input removed and garbled.

For each gate -- the planted-fault runner (tests/run_faults.py), each bench's reading of what
ngspice printed (vuoct8/spice.py and the modules that turn measurements into figures), and the
customer's brief as tests/test_brief.py reads it -- one test removes the input and others garble
it (truncated, a field renamed, a unit changed, text where a number is). Each must come out as a
failure (a FaultFileError or an uncaught fault, a ring "not oscillating", a failed item, an
error, a row that does not PASS when judged by vuoct8.spec), never a pass or a zero standing for
a measurement, and its reason must be one line that names the file, key or field.

No simulator runs here: every bench's `spice.run` (or the subprocess under it) is replaced by
the text or the measurements ngspice would have printed, and every run folder is in tmp_path.
"""
import ast
import concurrent.futures
import hashlib
import json
import re
import shutil
import types
from pathlib import Path

import numpy as np
import pytest

import run_faults as rf
from vuoct8 import (charz, design, ldo, pll_cp, pll_lock, pll_tr, pll_tr_lock, pn_trnoise, refs,
                    report, ring, spec, spice, trend, tt)

REPO = Path(__file__).resolve().parents[1]
ROWS = {r["id"]: r for r in spec.load_table()}


# ---------------------------------------------------------------- helpers
def one_line(msg, *names):
    """The reason is one non-empty line and names each of `names` (a file, a key, a field)."""
    assert isinstance(msg, str) and msg.strip(), f"no reason given: {msg!r}"
    assert "\n" not in msg.strip(), f"the reason is {len(msg.strip().splitlines())} lines: {msg!r}"
    for n in names:
        assert n in msg, f"the reason does not name {n!r}: {msg!r}"


def judged(row_id, value):
    """The spec judge's verdict on one figure in the report's units (the row's scale applied)."""
    r = ROWS[row_id]
    return spec.judge(r, None if value is None else value * r["scale"])


def ngspice_text(m):
    """What ngspice prints for measurements `m` (name padded, '=', the value in %e)."""
    return "\n".join(f"{k:<20}=  {v:.6e}" for k, v in m.items()) + "\nngspice-45 done\n"


@pytest.fixture
def no_noise_file(tmp_path, monkeypatch):
    """ring.deck writes its noise file under build/noise: here it is named, never written."""
    monkeypatch.setattr(ring, "noise_file", lambda *a, **k: tmp_path / "noise.txt")


def fake_run(monkeypatch, meas):
    """spice.run replaced: returns `meas` (a dict, or a function of the deck) as parse_meas would."""
    calls = []

    def run(deck, run_dir=None, name="deck"):
        calls.append(name)
        m = meas(deck) if callable(meas) else dict(meas)
        m["_run_dir"] = str(run_dir)
        return m
    monkeypatch.setattr(spice, "run", run)
    return calls


# ================================================================ 1. the fault runner
# tests/test_faults.py already holds: parse_header raising on a first line missing, a key
# missing ('must fail'), an unknown kind (lvx), a wrong argument count (current), a spec check
# without `run:`, a third word other than `exact`, a drc check in a patch, a key given twice;
# run_one on a patch that does not apply (its error contains "does not apply"), on a patch with
# no change, on a script that plants nothing, on a failing run command, on a check that raises;
# a control that fails or did not run. Here: the file removed (main), the header garbled seen
# through run_one and main (the verdict, the exit code, the reason one line), misspelt optional
# keys, and patches/scripts truncated or garbled.
FAULT = REPO / "tests/faults/cp_pmos_mis_sized.patch"      # a spec-checked patch of one file
_real_fault_files = rf.fault_files


def _rf_main(monkeypatch, files, tmp_path):
    """rf.main over `files` with nothing heavy: no spec evaluation, no worker processes, no
    report written (the report and faults.md are captured)."""
    written = {}
    monkeypatch.setattr(rf, "fault_files", lambda folder=None: list(files))
    monkeypatch.setattr(rf, "RUN_ROOT", tmp_path / "runs")
    monkeypatch.setattr(rf, "ProcessPoolExecutor", concurrent.futures.ThreadPoolExecutor)
    monkeypatch.setattr(spec, "evaluate", lambda *a, **k: [])
    monkeypatch.setattr(report, "write", lambda path, data, **kw: written.update(data=data, kw=kw))
    monkeypatch.setattr(rf, "write_md", lambda data, path: written.update(md=data))
    return written


def test_runner_unknown_only_name_exits_2_with_one_line(capsys):
    rc = rf.main(["--only", "no_such_fault"])
    err = capsys.readouterr().err
    assert rc == 2
    one_line(err, "no_such_fault")


def test_runner_empty_fault_folder_exits_nonzero(tmp_path, monkeypatch, capsys):
    """Every fault file removed: a run that checked nothing must not exit 0 (as 'all caught')."""
    written = _rf_main(monkeypatch, [], tmp_path)
    rc = rf.main([])
    assert rc != 0, f"no fault file at all, yet exit {rc}; report written: {written.get('data', {}).get('faults')}"
    one_line(capsys.readouterr().err, "tests/faults")


def test_runner_missing_fault_folder_exits_nonzero_with_one_line(tmp_path, monkeypatch, capsys):
    gone = tmp_path / "faults"
    _rf_main(monkeypatch, [], tmp_path)
    monkeypatch.setattr(rf, "fault_files", lambda folder=gone: _real_fault_files(folder))
    rc = rf.main([])                          # a FileNotFoundError traceback here is the finding
    assert rc != 0
    one_line(capsys.readouterr().err, "faults")


def _garble(text, old, new):
    assert text.count(old) >= 1, old
    return text.replace(old, new, 1)


FAULT_TEXT = FAULT.read_text()
HEADER_GARBLES = {
    # the first line removed: the file starts at its second header line
    "first_line_removed": lambda t: t.split("\n", 1)[1],
    # the first line reworded
    "first_line_reworded": lambda t: _garble(t, "# DELIBERATE TEST BUG:", "# DELIBERATE BUG:"),
    # the first line no longer first (a line put before it)
    "first_line_not_first": lambda t: "# fault file\n" + t,
    "check_key_renamed": lambda t: _garble(t, "# check:", "# cheque:"),
    "damages_key_renamed": lambda t: _garble(t, "# damages:", "# damage:"),
    "check_kind_unknown": lambda t: _garble(t, "# check: spec ", "# check: spex "),
    "check_argument_count": lambda t: _garble(t, "# check: spec cp_mismatch", "# check: spec cp_mismatch exact twice"),
}


def test_fault_header_garbles_cover_distinct_texts():
    texts = {k: f(FAULT_TEXT) for k, f in HEADER_GARBLES.items()}
    assert len(set(texts.values()) | {FAULT_TEXT}) == len(HEADER_GARBLES) + 1


@pytest.mark.parametrize("garble", sorted(HEADER_GARBLES))
def test_runner_garbled_header_is_a_fault_not_run_with_one_line(garble, tmp_path, monkeypatch):
    """run_one on a garbled header: not caught, its error a one-line FaultFileError naming the
    file, and nothing planted (plant is never reached)."""
    p = tmp_path / f"g_{garble}.patch"
    p.write_text(HEADER_GARBLES[garble](FAULT_TEXT))
    planted = []
    monkeypatch.setattr(rf, "RUN_ROOT", tmp_path / "runs")
    monkeypatch.setattr(rf, "plant", lambda *a: planted.append(a) or {})
    name, r = rf.run_one(p, base_res=[])
    assert name == p.stem and r["caught"] == 0 and planted == []
    assert r["error"].startswith("FaultFileError: ")
    one_line(r["error"], p.name)


def test_runner_main_on_garbled_files_exits_1_naming_each(tmp_path, monkeypatch, capsys):
    files = []
    for garble, f in sorted(HEADER_GARBLES.items()):
        p = tmp_path / f"g_{garble}.patch"
        p.write_text(f(FAULT_TEXT))
        files.append(p)
    written = _rf_main(monkeypatch, files, tmp_path)
    rc = rf.main([])
    assert rc == 1
    data = written["data"]
    assert set(data["faults"]) == {p.stem for p in files}
    assert all(r["caught"] == 0 for r in data["faults"].values())
    lines = {ln.split(":", 1)[0]: ln for ln in data["not_caught"]}
    assert set(lines) == {p.stem for p in files} and len(data["not_caught"]) == len(files)
    for p in files:
        one_line(lines[p.stem], "FaultFileError", p.name)
    printed = [ln for ln in capsys.readouterr().out.splitlines() if ln.startswith("fault ")]
    assert len(printed) == len(files) and all("FAILED TO RUN: FaultFileError" in ln for ln in printed)


# an optional key misspelt is read as no key at all: the fault would run without its control, or
# a spec check without one of its commands
@pytest.mark.parametrize("text", [
    FAULT_TEXT.replace("# check:", "# contrl: controls/cp_wl_within_tol.patch\n# check:", 1),
    FAULT_TEXT.replace("# run:", "# rnu: python -V\n# run:", 1),
], ids=["control_misspelt", "run_misspelt"])
def test_runner_misspelt_optional_key_is_an_error(text, tmp_path):
    p = tmp_path / "misspelt.patch"
    p.write_text(text)
    with pytest.raises(rf.FaultFileError) as e:
        rf.parse_header(p)
    one_line(str(e.value), p.name)


def _small_tree(monkeypatch, tmp_path, files):
    """plant's copy of the tree: only `files` (a whole copy is seconds); the check must never run."""
    def copy(dst, root=rf.REPO):
        for rel in files:
            (Path(dst) / rel).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(REPO / rel, Path(dst) / rel)
        return Path(dst)
    monkeypatch.setattr(rf, "copy_tree", copy)
    monkeypatch.setattr(rf, "RUN_ROOT", tmp_path / "runs")

    def no_check(*a):
        raise AssertionError("the check ran on a patch that should not have applied")
    monkeypatch.setattr(rf, "check", no_check)


def test_runner_patch_truncated_mid_hunk_fails_with_one_line(tmp_path, monkeypatch):
    _small_tree(monkeypatch, tmp_path, ["blocks/lo8_cp/netlist/lo8_cp.spice"])
    p = tmp_path / "truncated.patch"
    p.write_text("\n".join(FAULT_TEXT.splitlines()[:-3]) + "\n")     # the hunk's last lines cut
    r = rf.run_one(p, base_res=[])[1]
    assert r["caught"] == 0
    one_line(r["error"], p.name, "does not apply")


def test_runner_patch_with_a_garbled_context_line_fails_with_one_line(tmp_path, monkeypatch):
    """git apply explains a context that is not found over several lines: the verdict keeps one."""
    _small_tree(monkeypatch, tmp_path, ["blocks/lo8_cp/netlist/lo8_cp.spice"])
    lines = FAULT_TEXT.splitlines()
    ctx = next(i for i, ln in enumerate(lines) if ln.startswith(" ") and "sg13_lv" in ln)
    lines[ctx] = lines[ctx].replace("sg13_lv", "sg13_xx", 1)
    p = tmp_path / "garbled_context.patch"
    p.write_text("\n".join(lines) + "\n")
    r = rf.run_one(p, base_res=[])[1]
    assert r["caught"] == 0 and "does not apply" in r["error"]
    one_line(r["error"], p.name)


def test_runner_patch_truncated_after_a_whole_file_is_refused(tmp_path):
    """cpc_cut.patch changes two files; cut after the first one's diff, git apply takes the rest
    cleanly: the fault would be half planted."""
    full = (REPO / "tests/faults/cpc_cut.patch").read_text().splitlines()
    second = [i for i, ln in enumerate(full) if ln.startswith("diff --git ")][1]
    p = tmp_path / "cpc_half.patch"
    p.write_text("\n".join(full[:second]) + "\n")
    tree = tmp_path / "runs" / "t" / "tree"
    for rel in ("blocks/lo8_core/netlist/lo8_core.spice", "blocks/lo8_ring/netlist/lo8_ring.spice"):
        (tree / rel).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(REPO / rel, tree / rel)
    with pytest.raises(RuntimeError) as e:
        rf.apply_patch(p, tree)
    one_line(str(e.value), p.name)


def test_runner_script_truncated_fails_with_one_line(tmp_path, monkeypatch):
    src = (REPO / "tests/faults/layout_net_open.py").read_text().splitlines()
    cut = next(i for i, ln in enumerate(src) if ln.rstrip().endswith("spec_from_file_location("))
    p = tmp_path / "layout_net_open_cut.py"
    p.write_text("\n".join(src[:cut + 1]) + "\n")                    # cut inside a call
    monkeypatch.setattr(rf, "design_gds", lambda top: (tmp_path / "x.gds", tmp_path / "x.cdl"))
    monkeypatch.setattr(rf, "RUN_ROOT", tmp_path / "runs")
    r = rf.run_one(p, base_res=[])[1]
    assert r["caught"] == 0 and "planted nothing" in r["error"]
    one_line(r["error"], p.name)


# ================================================================ 2. the benches' parsers
# ---------------------------------------------------------------- vuoct8/spice.py
def test_parse_meas_a_failed_measure_is_absent():
    """ngspice 45's own text for a measure that failed (rc 0): the key is absent, the rest read."""
    text = ("tcross              =  8.334295e-08\n\n"
            "Error: measure  tnever  when(WHEN) : out of interval\n"
            " meas tran tnever when v(a)=5 rise=1 failed!\n\n"
            "pp                  =  1.999690e+00 from=  0.000000e+00 to=  3.000000e-06\nngspice-45 done\n")
    m = spice.parse_meas(text)
    assert m == {"tcross": 8.334295e-08, "pp": 1.99969}


@pytest.mark.parametrize("line", ["t_su = failed", "t_su = nan", "t_su = -", "t_su ="])
def test_parse_meas_text_where_a_number_is_is_absent(line):
    assert "t_su" not in spice.parse_meas(line + "\nppfinal = 8.0e-01\n")


@pytest.mark.parametrize("line, key", [
    ("t_su                =  8.53e-", "t_su"),          # the output cut inside the exponent
    ("tcross              =  8.334295e-0", "tcross"),   # ... one digit short
    ("t_su                =  85ns", "t_su"),            # a unit where ngspice prints none
    ("pp                  =  0.8V", "pp"),
], ids=["cut_in_exponent", "cut_exponent_digit", "unit_ns", "unit_V"])
def test_parse_meas_a_truncated_or_unit_suffixed_value_is_absent(line, key):
    """A value the parser cannot read whole must be absent (a failed item downstream), not the
    number in front of the garble: 8.53e- read as 8.53 s, 85ns as 85 s."""
    m = spice.parse_meas(line + "\n")
    assert key not in m, f"{line!r} read as {m}"


def _fake_ngspice(monkeypatch, rc, stdout, stderr=""):
    monkeypatch.setattr(spice.subprocess, "run",
                        lambda *a, **k: types.SimpleNamespace(returncode=rc, stdout=stdout, stderr=stderr))


def test_spice_run_a_failed_measure_leaves_the_key_out(tmp_path, monkeypatch):
    _fake_ngspice(monkeypatch, 0, "idd = -2.0e-02\n meas tran t0 when v(out0)=0.5 rise=1 failed!\nngspice-45 done\n")
    m = spice.run("* deck\n.end\n", tmp_path, "bench")
    assert m["idd"] == -0.02 and "t0" not in m


def test_spice_run_failure_first_line_names_the_deck_and_why(tmp_path, monkeypatch):
    """The message is several lines by design (the log's tail); callers keep its first line."""
    _fake_ngspice(monkeypatch, 1, "doAnalyses: TRAN:  Timestep too small; time = 1e-09\nmore\n")
    with pytest.raises(spice.SimError) as e:
        spice.run("* deck\n.end\n", tmp_path, "bench")
    one_line(str(e.value).splitlines()[0], "bench.cir", "Timestep too small")


def test_reuse_reads_no_truncated_log(tmp_path, monkeypatch):
    """charz.run_deck --reuse: a log cut before 'ngspice-45 done' is not read back; it reruns."""
    deck = "* d\nV1 a 0 1\n.end\n"
    (tmp_path / "b.cir").write_text(deck)
    (tmp_path / "b.log").write_text("tw0a = 1.0e-08\ntw0b = 1.4")          # cut
    monkeypatch.setenv(charz.REUSE_ENV, "1")
    calls = fake_run(monkeypatch, {"tw0a": 1e-8})
    m, _sec, reused = charz.run_deck(deck, tmp_path, "b")
    assert reused is False and calls == ["b"] and "tw0b" not in m


# ---------------------------------------------------------------- vuoct8/ring.py figures
F0 = 2.27e9
P0 = 1 / F0


def ring_meas():
    """Measurements of a ring that oscillates in the wanted mode at 2.27 GHz, 5 mA a core."""
    t0 = 160e-9
    m = {"idd": -20.5e-3, "vbg": 0.62, "vbt": 0.48, "v_iref_max": 0.6, "vdd_avg": 1.0}
    m.update({f"icore{j}": -5.0e-3 for j in range(1, 5)})
    for k in range(8):
        m.update({f"pp_out{k}": 0.8, f"max_out{k}": 1.4, f"min_out{k}": 0.6})
    m.update({f"pp_xlo.c{j}p": 1.0 for j in range(1, 5)})
    m.update({"pp_xlo.xcore1.gp": 1.0, "max_xlo.xcore1.gp": 1.2, "pp_xlo.xcore1.tp": 0.2})
    m.update(t0=t0, t0_20=t0 + 20 * P0)
    m.update({f"t{k}": t0 + k * P0 / 8 for k in range(1, 8)})
    m["ncross"] = 40.0
    for k in range(8):
        m[f"tavg_out{k}"] = t0 + 20 * P0 + k * P0 / 8
        m[f"nok_out{k}"] = 40.0
    m["tc1"] = t0 + 0.1 * P0
    return m


def _without(m, *keys):
    out = dict(m)
    for k in keys:
        del out[k]
    return out


def test_ring_figures_of_the_good_measurements_pass():
    """The contrast for the tests below: these measurements give an oscillating ring that passes."""
    fig = ring.figures(ring_meas())
    assert fig["oscillating"] and fig["right_mode"]
    assert judged("f_tt", fig["f"]) == "PASS" and judged("i_core", fig["i_core_max"]) == "PASS"
    assert judged("adj_err_tt", fig["worst_adj_err_deg"]) == "PASS"


def test_ring_figures_removed_period_is_not_oscillating():
    fig = ring.figures(_without(ring_meas(), "t0_20"))
    assert fig["oscillating"] is False and "f" not in fig and "worst_adj_err_deg" not in fig


def test_ring_figures_removed_crossing_count_is_one_line_error():
    with pytest.raises(ValueError) as e:
        ring.figures(_without(ring_meas(), "nok_out3"))
    one_line(str(e.value), "OUT3")


@pytest.mark.parametrize("key", ["idd", "icore2", "min_out5", "t4"])
def test_ring_figures_removed_measurement_is_one_line_value_error(key):
    """A measure that failed (its key absent) must be the error the callers catch (they catch
    ValueError and SimError: tt.main; mc_phase_run, corner_code_run catch SimError only), one
    line naming it -- not a KeyError that ends the whole run with a traceback."""
    with pytest.raises(ValueError) as e:
        ring.figures(_without(ring_meas(), key))
    one_line(str(e.value), key)


def test_ring_figures_renamed_swing_is_not_oscillating():
    m = ring_meas()
    m["pp_out_0"] = m.pop("pp_out0")
    assert ring.figures(m)["oscillating"] is False


def test_ring_figures_truncated_output_is_a_failure():
    """ngspice's text cut after the first crossings (before ncross): no figure comes out."""
    text = ngspice_text(ring_meas())
    cut = text[:text.index("ncross")]
    m = spice.parse_meas(cut)
    assert "t0_20" in m and "ncross" not in m
    with pytest.raises(ValueError) as e:
        ring.figures(m)
    one_line(str(e.value), "ncross")


def test_ring_figures_currents_in_ma_fail_the_current_row():
    """A current printed in mA where the bench prints A: the row fails, it cannot pass."""
    m = ring_meas()
    m.update({f"icore{j}": m[f"icore{j}"] * 1e3 for j in range(1, 5)})
    assert judged("i_core", ring.figures(m)["i_core_max"]) == "FAIL"


def test_ring_figures_times_in_ns_fail_the_frequency_row():
    m = ring_meas()
    m.update({k: v * 1e9 for k, v in m.items() if re.match(r"t\d|t0_20|tavg_|tc1", k)})
    fig = ring.figures(m)
    assert judged("f_tt", fig["f"]) == "FAIL"


# ---------------------------------------------------------------- vuoct8/tt.py
def _tt_main(monkeypatch, m):
    written = {}
    monkeypatch.setenv(ring.NETLIST_ENV, "schematic")      # tt.main sets it: restored after the test
    monkeypatch.setattr(tt.design, "size", lambda *a, **k: dict(
        prediction=dict(f_ring=F0, gain_gd=1.3), design=dict(code_nominal=1, vtune_mid=0.5)))
    monkeypatch.setattr(tt.ring, "run", lambda *a, **k: ring.figures(dict(m)))
    monkeypatch.setattr(tt.report, "write", lambda path, data, **kw: written.update(data=data, kw=kw))
    return written


def test_tt_a_ring_that_did_not_oscillate_is_written_incomplete(monkeypatch):
    """report.py: `complete` is False for a run that did not oscillate; tt.json says complete."""
    written = _tt_main(monkeypatch, _without(ring_meas(), "t0_20"))
    assert tt.main(["--short"]) == 0
    assert written["data"]["oscillating"] is False
    kw = written["kw"]
    assert kw.get("complete") is False or kw.get("failed"), f"tt.json written complete: {kw}"


def test_tt_a_removed_measurement_exits_1_with_one_line(monkeypatch, capsys):
    written = _tt_main(monkeypatch, _without(ring_meas(), "idd"))
    rc = tt.main(["--short"])                 # a KeyError traceback here is the finding
    assert rc == 1 and "data" not in written
    one_line(capsys.readouterr().err, "idd")


# ---------------------------------------------------------------- vuoct8/charz.py
def _corner_windows(code):
    c = charz.CI_CORNERS["tt"]
    nominal = code == design.load_design()["code_nominal"]
    _pwl, wins, _t = charz.tuning_timeline(charz.VTUNE_STEPS_SHORT, charz.first_window_end(c, "op"),
                                           nominal, charz.WINDOWS["op"])
    return c, wins


def _window_meas(wins):
    m = {}
    for i, (_v, a, _b) in enumerate(wins):
        m.update({f"tw{i}a": a + 0.1e-9, f"tw{i}b": a + 0.1e-9 + 10 * P0, f"ppw{i}": 0.8})
    return m


def _corner_run(monkeypatch, tmp_path, m, code):
    c, _wins = _corner_windows(code)
    monkeypatch.setattr(charz, "run_deck", lambda deck, run_dir, name: (dict(m), 1.0, False))
    return charz.corner_code_run(("tt", c, code, tmp_path, charz.VTUNE_STEPS_SHORT, "op"))[1]


OTHER_CODE = (design.load_design()["code_nominal"] + 1) % 4


@pytest.mark.parametrize("garble", ["removed", "renamed", "unit_ns"])
def test_corner_run_garbled_window_has_no_frequency_and_is_a_failed_item(garble, tmp_path, monkeypatch, no_noise_file):
    c, wins = _corner_windows(OTHER_CODE)
    assert len(wins) == 2
    good = _corner_run(monkeypatch, tmp_path, _window_meas(wins), OTHER_CODE)
    assert all(w["f"] is not None for w in good["windows"])          # the contrast
    m = _window_meas(wins)
    if garble == "removed":
        del m["tw1b"]
    elif garble == "renamed":
        m["pp_w1"] = m.pop("ppw1")
    else:
        m.update(tw1a=m["tw1a"] * 1e9, tw1b=m["tw1b"] * 1e9)
    r = _corner_run(monkeypatch, tmp_path, m, OTHER_CODE)
    assert r["windows"][0]["f"] is not None and r["windows"][1]["f"] is None
    items = [t for t in charz.corner_failed("tt", {OTHER_CODE: r}, OTHER_CODE) if "no frequency" in t]
    assert len(items) == 1
    one_line(items[0], f"code {OTHER_CODE}", f"VTUNE {wins[1][0]}")


def test_corner_run_nominal_code_with_a_removed_measurement_is_an_error_item(tmp_path, monkeypatch, no_noise_file):
    """The nominal code's figures: a measure that failed must be the corner's error (one line),
    not an exception that ends the whole corner set (pmap re-raises it)."""
    nom = design.load_design()["code_nominal"]
    _c, wins = _corner_windows(nom)
    m = dict(_window_meas(wins), **_without(ring_meas(), "idd"))
    r = _corner_run(monkeypatch, tmp_path, m, nom)
    one_line(r.get("error"), "idd")


SLOW = charz.CI_CORNERS["slow"]


def _startup(monkeypatch, tmp_path, meas):
    fake_run(monkeypatch, meas)
    seed, r = charz.mc_startup_run((1, tmp_path, SLOW, ring.NETLISTS))
    r["seconds"] = 1.0
    return charz.mc_startup_summary({1: r}, [1], 1.0, 1, SLOW), r


STARTUP_OK = {"ppfinal": 0.8, "t_su": 85e-9, "v_iref_max": 0.6, "vdd_avg": 0.9}


def test_mc_startup_good_sample_passes(tmp_path, monkeypatch, no_noise_file):
    s, _r = _startup(monkeypatch, tmp_path, STARTUP_OK)
    assert s["failed_items"] == [] and judged("startup_09", s["t_startup_max_ns"]) == "PASS"


@pytest.mark.parametrize("garble", ["t_su_removed", "t_su_renamed", "ppfinal_renamed"])
def test_mc_startup_removed_or_renamed_is_not_started_and_fails(garble, tmp_path, monkeypatch, no_noise_file):
    m = dict(STARTUP_OK)
    if garble == "t_su_removed":
        del m["t_su"]
    elif garble == "t_su_renamed":
        m["tsu"] = m.pop("t_su")
    else:
        m["pp_final"] = m.pop("ppfinal")
    s, r = _startup(monkeypatch, tmp_path, m)
    assert r["started"] is False and r["t_startup"] is None
    assert judged("startup_09", s["t_startup_max_ns"]) == "FAIL"
    assert len(s["failed_items"]) == 1
    one_line(s["failed_items"][0], "mc_startup s1", "did not start")


def test_mc_startup_time_in_ns_fails_the_row(tmp_path, monkeypatch, no_noise_file):
    s, _r = _startup(monkeypatch, tmp_path, dict(STARTUP_OK, t_su=85.0))
    assert judged("startup_09", s["t_startup_max_ns"]) == "FAIL"


def test_mc_startup_failed_run_is_one_line(tmp_path, monkeypatch, no_noise_file):
    def boom(*a, **k):
        raise spice.SimError("lo8_ring_su.cir: ngspice failed (rc=1): timestep too small\nlog tail 1\nlog tail 2")
    monkeypatch.setattr(spice, "run", boom)
    _seed, r = charz.mc_startup_run((1, tmp_path, SLOW, ring.NETLISTS))
    assert r["started"] is False
    one_line(r["error"], "lo8_ring_su.cir")


def test_mc_phase_sample_that_did_not_oscillate_fails_the_row(tmp_path, monkeypatch, no_noise_file):
    fake_run(monkeypatch, _without(ring_meas(), "t0_20"))
    seed, r = charz.mc_phase_run((1, tmp_path, ring.NETLISTS))
    s = charz.mc_phase_summary({1: r}, [1], 1.0, 1)
    assert judged("adj_err_mc", s["worst_adj_err_deg"]) == "FAIL"
    assert len(s["failed_items"]) == 1
    one_line(s["failed_items"][0], "mc_phase s1", "did not oscillate")


def test_mc_phase_sample_with_a_removed_crossing_count_is_an_error_item(tmp_path, monkeypatch, no_noise_file):
    """ring.figures raises ValueError (OUT5 short of crossings): mc_phase_run catches SimError
    only, so one sample's missing measure ends the whole Monte Carlo run."""
    fake_run(monkeypatch, _without(ring_meas(), "nok_out5"))
    seed, r = charz.mc_phase_run((1, tmp_path, ring.NETLISTS))
    assert not r.get("oscillating")
    one_line(r.get("error"), "OUT5")


# ---------------------------------------------------------------- vuoct8/trend.py
def test_trend_point_with_a_removed_measurement_is_not_a_crash(tmp_path, monkeypatch, no_noise_file):
    """one_point catches nothing: a point's failed measure (or ngspice failure) ends the sweep."""
    sizing = json.loads(report.read_path(design.REPORT).read_text())
    fake_run(monkeypatch, _without(ring_meas(), "idd"))
    M, r, _secs = trend.one_point((1.0, sizing, tmp_path / "m1.0"))
    assert M == 1.0 and not r.get("oscillating")
    one_line(r.get("error"), "idd")


def test_trend_with_points_not_oscillating_is_written_incomplete(monkeypatch):
    """Two of five points did not oscillate: the Spearman figure of the three others must not
    stand in a complete report (row trend_agree would count it)."""
    written = {}

    def point(args):
        M = args[0]
        if M in (0.4, 1.6):
            return M, dict(oscillating=False), 1.0
        return M, dict(oscillating=True, worst_adj_err_deg=10.0 / M, adj_err_deg=[0.0] * 8,
                       right_mode=True, f=F0), 1.0
    monkeypatch.setattr(trend, "one_point", point)
    monkeypatch.setattr(trend, "ProcessPoolExecutor", concurrent.futures.ThreadPoolExecutor)
    monkeypatch.setattr(trend, "plot", lambda res: None)
    monkeypatch.setattr(report, "write", lambda path, data, **kw: written.update(data=data, kw=kw))
    assert trend.main(["--jobs", "1"]) == 0
    rows = written["data"]["rows"]
    assert len(rows) == 5 and sum(r["sim_worst_deg"] is None for r in rows) == 2
    kw = written["kw"]
    assert kw.get("complete") is False or kw.get("failed"), \
        f"trend.json written complete with 2 of 5 points not oscillating: {kw}, spearman {written['data']['spearman']}"


# ---------------------------------------------------------------- vuoct8/ldo.py
LDO_DC = {**{f"vo_{r}_{w}": 1.0 for r in ("lo", "hi", "nom") for w in ("min", "max", "0", "full")},
          "vo_line_min": 0.99, "vo_line_max": 1.01, "vin_drop": 1.05,
          "iq_nom": 0.4e-3, "iq_lo": 0.4e-3, "iq_hi": 0.4e-3}
TT = ldo.SHORT["tt"]


def test_ldo_dc_good_passes(tmp_path, monkeypatch):
    fake_run(monkeypatch, LDO_DC)
    r = ldo.job(("dc", "tt", TT, tmp_path))[1]
    assert "error" not in r and judged("ldo_vout", r["vout_min"]) == "PASS"


@pytest.mark.parametrize("key", ["vo_lo_0", "vo_line_min", "iq_hi"])
def test_ldo_dc_removed_measurement_is_a_one_line_error(key, tmp_path, monkeypatch):
    fake_run(monkeypatch, _without(LDO_DC, key))
    r = ldo.job(("dc", "tt", TT, tmp_path))[1]
    assert set(r) == {"error", "seconds"}
    one_line(r["error"], key)


def test_ldo_dc_volts_in_mv_fail_the_rows(tmp_path, monkeypatch):
    fake_run(monkeypatch, {k: (v * 1e3 if k.startswith("vo_") else v) for k, v in LDO_DC.items()})
    r = ldo.job(("dc", "tt", TT, tmp_path))[1]
    assert judged("ldo_vout", r["vout_min"]) == "FAIL" and judged("ldo_vin", r["vin_ok"]) == "FAIL"


def test_ldo_ac_removed_phase_is_a_failing_margin(tmp_path, monkeypatch):
    m = {f"ugf_{k}": 1e6 for k in range(len(ldo.AC_LOADS))}
    m.update({f"psrr_{f}": -40.0 for f in ("1k", "1m", "40m", "max")})      # no ph_k, no t0db_k
    fake_run(monkeypatch, m)
    r = ldo.job(("ac", "tt_1.20V", TT, tmp_path, 1.2, "loop"))[1]
    assert len(r["pm_deg"]) == len(ldo.AC_LOADS)
    assert all(judged("ldo_pm", pm) == "FAIL" for pm in r["pm_deg"])


def test_ldo_step_truncated_output_is_a_one_line_error(tmp_path, monkeypatch):
    fake_run(monkeypatch, {"vo_pre": 1.0, "vo_min_step": 0.98})          # the rest cut
    r = ldo.job(("step", "tt", TT, tmp_path))[1]
    one_line(r["error"], "vo_full")


def test_ldo_summary_with_every_job_removed_fails_every_row():
    out = ldo.summarise({}, {"tt": TT}, [1], True, 0.0)
    assert out["vout_min"] is None and out["pm_min_deg"] is None and out["mc_samples"] == 0
    assert len(out["failed_items"]) >= 5
    for t in out["failed_items"]:
        one_line(t, "ldo ")
    assert judged("ldo_vout", out["vout_min"]) == "NOT MEASURED"


def test_ldo_ring_removed_measurement_is_an_error_not_a_crash(tmp_path, monkeypatch):
    """ring_job catches SimError only: a failed measure ends the whole ring-through-LDO run."""
    monkeypatch.setattr(ldo, "BUILD", tmp_path)
    fake_run(monkeypatch, _without(ring_meas(), "idd"))
    name, fig = ldo.ring_job(("free_lo", 0.97, False, 0.97, False))
    assert fig.get("oscillating") is False
    one_line(fig.get("error"), "idd")


# ---------------------------------------------------------------- vuoct8/pll_cp.py
def _cp_files(run_dir, garble=None):
    run_dir.mkdir(parents=True, exist_ok=True)
    v = np.linspace(0.3, 0.7, 5)
    data = {"cp_up.txt": 400e-6, "cp_dn.txt": -401e-6, "cp_both.txt": 1e-6, "cp_off.txt": 1e-12}
    for name, i in data.items():
        np.savetxt(run_dir / name, np.column_stack([v, np.full_like(v, abs(i) if "dn" in name else i), v, v]))
    if garble == "removed":
        (run_dir / "cp_dn.txt").unlink()
    elif garble == "truncated":
        (run_dir / "cp_up.txt").write_text((run_dir / "cp_up.txt").read_text().splitlines()[0] + "\n")
    elif garble == "text":
        (run_dir / "cp_up.txt").write_text((run_dir / "cp_up.txt").read_text().replace("e-04", "e-O4", 1))


def _cp_job(monkeypatch, tmp_path, garble=None):
    def run(deck, run_dir, name):
        _cp_files(Path(run_dir), garble)
        return {"idd": -0.5e-3}
    monkeypatch.setattr(spice, "run", run)
    return pll_cp.job(("corner", "tt_27C_1.20V", pll_cp.CORNERS["tt_27C_1.20V"], tmp_path, None, pll_cp.NETLIST))[1]


def test_pll_cp_good_files_pass(tmp_path, monkeypatch):
    r = _cp_job(monkeypatch, tmp_path)
    assert "error" not in r and judged("cp_mismatch", r["mismatch_pct"]) == "PASS"


@pytest.mark.parametrize("garble, file", [("removed", "cp_dn.txt"), ("truncated", "cp_up.txt"), ("text", "cp_up.txt")])
def test_pll_cp_garbled_current_file_is_a_one_line_error(garble, file, tmp_path, monkeypatch):
    r = _cp_job(monkeypatch, tmp_path, garble)      # an IndexError raised here is the finding
    assert "mismatch_pct" not in r
    one_line(r.get("error"), file)


def test_pll_cp_every_job_failing_leaves_the_row_not_measured(tmp_path, monkeypatch):
    def run(deck, run_dir, name):
        _cp_files(Path(run_dir), "removed")
        return {}
    monkeypatch.setattr(spice, "run", run)
    monkeypatch.setattr(pll_cp, "pmap", lambda fn, items, jobs, label, batch=None: dict(fn(it) for it in items))
    monkeypatch.setattr(pll_cp, "BUILD", tmp_path)
    out = pll_cp.characterise(1, {"tt_27C_1.20V": pll_cp.CORNERS["tt_27C_1.20V"]}, 1)
    assert out["mismatch_pct"] is None and judged("cp_mismatch", out["mismatch_pct"]) == "NOT MEASURED"
    assert len(out["failed_items"]) >= 3
    for t in out["failed_items"]:
        one_line(t, "pll_cp")


# ---------------------------------------------------------------- vuoct8/pll_tr.py (divider)
def div_meas(n=56):
    tck = 1 / (n * pll_tr.FREF)
    return {"ck1": 30e-9, "ck11": 30e-9 + 10 * tck, "td1": 31e-9, "td2": 31e-9 + n * tck,
            "tf1": 31e-9 + n * tck / 2, "idiv": -0.3e-3, "ibuf": -1.0e-3}


def _div_job(monkeypatch, m):
    fake_run(monkeypatch, m)
    return pll_tr._job((56, "tt", None, None))[1]


def test_pll_div_good_ratio_passes(monkeypatch):
    r = _div_job(monkeypatch, div_meas())
    assert r["ratio_ok"] and abs(r["ratio"] - 56) < 1e-9


@pytest.mark.parametrize("garble", ["td2_removed", "td2_renamed", "td_in_ns"])
def test_pll_div_garbled_edges_fail_the_ratio(garble, monkeypatch):
    m = div_meas()
    if garble == "td2_removed":
        del m["td2"]
    elif garble == "td2_renamed":
        m["t_d2"] = m.pop("td2")
    else:
        m.update(td1=m["td1"] * 1e9, td2=m["td2"] * 1e9)
    r = _div_job(monkeypatch, m)
    assert r["ratio_ok"] is False


def test_pll_div_removed_current_is_a_one_line_error(monkeypatch):
    """idiv's measure failed while the edges are there: _job catches SimError only."""
    r = _div_job(monkeypatch, _without(div_meas(), "idiv"))     # a KeyError here is the finding
    assert r["ratio_ok"] is False
    one_line(r.get("error"), "idiv")


def test_pll_div_summary_names_a_run_without_its_current():
    s = pll_tr.div_summary([dict(n=56, i_div_ma=0.3, i_buf_ma=1.0), dict(n=57, i_buf_ma=1.0)], "tt")
    assert s["i_div_ma"] == 0.3 and len(s["failed_items"]) == 1
    one_line(s["failed_items"][0], "N=57", "i_div_ma", "missing")


# ---------------------------------------------------------------- vuoct8/pll_lock.py (lock)
def lock_waves(t_end=2e-6, dt=0.1e-9):
    t = np.arange(0.0, t_end, dt)
    ref = 0.6 + 0.6 * np.sin(2 * np.pi * pll_lock.FREF * (t - pll_lock.TREF0))
    div = 0.6 + 0.6 * np.sin(2 * np.pi * pll_lock.FREF * (t - pll_lock.TREF0 - 1e-9))
    return t, ref, div, np.full_like(t, 0.5)


def test_lock_analysis_good_waves_lock():
    a = pll_lock.lock_analysis(*lock_waves(), 56)
    assert a["locked"] and judged("lock_time_behav", a["lock_time_s"] * 1e6) == "PASS"


@pytest.mark.parametrize("garble", ["truncated", "time_in_ns"])
def test_lock_analysis_garbled_waves_do_not_lock_and_fail_the_row(garble):
    t, ref, div, vc = lock_waves(2e-7) if garble == "truncated" else lock_waves()
    if garble == "time_in_ns":
        t = t * 1e9
    a = pll_lock.lock_analysis(t, ref, div, vc, 56)
    assert a["locked"] is False
    s = pll_lock.behav_summary({56: a}, [56])
    assert judged("lock_time_behav", s["lock_time_us"]) == "FAIL"
    assert len(s["failed_items"]) == 1
    one_line(s["failed_items"][0], "N=56", "not locked")


def test_lock_behav_job_renamed_trace_is_a_one_line_error(tmp_path, monkeypatch):
    t, ref, div, vc = lock_waves(2e-7)
    monkeypatch.setattr(pll_lock, "vco_fit", lambda n, corner="tt": dict(
        code=1, f0=2.3e9, k1=2e8, k2=0.0, kvco=2e8, vtune_lock_pred=0.5, cv=[1e-13, 0.0, 0.0]))
    monkeypatch.setattr(pll_lock, "compile_va", lambda out=None: tmp_path / "x.osdi")
    fake_run(monkeypatch, {})
    monkeypatch.setattr(pll_lock, "read_raw", lambda path: {
        "time": t, "v(ref)": ref, "v(div_out)": div, "v(vc)": vc, "i(vddp)": vc, "i(vddc)": vc})
    n, r = pll_lock._behav_job((56, 2e-7, tmp_path, 1e-10))
    assert "locked" not in r
    one_line(r["error"], "v(div)")


def test_lock_summary_renamed_lock_time_is_a_failed_item():
    good = dict(locked=True, lock_time_s=1.5e-6, ref_spur_dbc=-60.0, i_supply_locked_a={"pfd": 1e-4, "cp": 2e-4})
    renamed = dict(good)
    renamed["lock_time"] = renamed.pop("lock_time_s")
    s = pll_lock.behav_summary({56: good, 57: renamed}, [56, 57])
    assert s["lock_time_us"] == pytest.approx(1.5)
    assert len(s["failed_items"]) == 1
    one_line(s["failed_items"][0], "N=57", "lock_time_s", "missing")


# ---------------------------------------------------------------- vuoct8/pll_tr_lock.py (pull)
def test_pll_tr_pull_truncated_record_is_not_a_pass_nor_a_crash():
    """The short lock run's reading: a record cut before its final window (the run stopped)
    must give no pull verdict (short() does not catch an exception)."""
    n = pll_tr_lock.N_TR
    tstop = pll_tr_lock.TREF0 + pll_tr_lock.SHORT_WINDOW
    t = np.arange(0.0, tstop * 0.5, 5e-12)
    w = {"v(out0)": 0.5 + 0.4 * np.sin(2 * np.pi * n * pll_lock.FREF * t), "v(vc)": np.full_like(t, 0.5)}
    r = pll_tr_lock.pull(t, w, n, tstop)       # an IndexError here is the finding
    assert r["pull_ok"] != 1 and r["f_end_hz"] is None


# ---------------------------------------------------------------- vuoct8/pn_trnoise.py
def _raw_bytes(names, data, nvar_key="No. Variables:"):
    head = ["Title: x", "Plotname: Transient Analysis", "Flags: real", f"{nvar_key} {len(names)}",
            f"No. Points: {len(data)}", "Variables:"]
    head += [f"\t{j}\t{n}\tvoltage" for j, n in enumerate(names)]
    return ("\n".join(head) + "\nBinary:\n").encode() + np.asarray(data, dtype="<f8").tobytes()


def test_pn_read_raw_removed_is_a_one_line_oserror(tmp_path):
    with pytest.raises(OSError) as e:
        pn_trnoise.read_raw(tmp_path / "trnoise.raw")
    one_line(str(e.value), "trnoise.raw")


@pytest.mark.parametrize("garble", ["truncated", "header_renamed"])
def test_pn_read_raw_garbled_is_a_one_line_error_naming_the_file(garble, tmp_path):
    """main catches ValueError and OSError: a garbled raw file must be one of them, naming it."""
    data = np.column_stack([np.arange(10) * 1e-9, np.ones(10)])
    p = tmp_path / "trnoise.raw"
    if garble == "truncated":
        p.write_bytes(_raw_bytes(["time", "vd1"], data)[:-40])
    else:
        p.write_bytes(_raw_bytes(["time", "vd1"], data, nvar_key="No. Vars:"))
    with pytest.raises((ValueError, OSError)) as e:
        pn_trnoise.read_raw(p)
    one_line(str(e.value), "trnoise.raw")


def test_pn_read_wrdata_truncated_to_one_row_is_a_one_line_error(tmp_path):
    p = tmp_path / "noise_f0.txt"
    p.write_text("2.2e9 1e-11 0 1e-9\n")
    with pytest.raises((ValueError, OSError)) as e:        # an IndexError here is the finding
        pn_trnoise.read_wrdata(p)
    one_line(str(e.value), "noise_f0.txt")


def _pn_record(seed=0, t_rec=0.2e-6):
    rng = np.random.default_rng(seed)
    dt = 1 / (F0 * 88.5)
    t = np.arange(0.0, t_rec, dt)
    phi = np.cumsum(rng.standard_normal(len(t))) * 2e-4
    raw = {"time": t}
    for k in range(1, 5):
        raw[f"vd{k}"] = 0.8 * np.sin(2 * np.pi * F0 * t + phi + k * np.pi / 4)
    return raw


def _pn_main(monkeypatch, tmp_path, raw):
    written, read = {}, []
    monkeypatch.setattr(pn_trnoise, "BUILD", tmp_path)
    monkeypatch.setattr(pn_trnoise, "noise_density", lambda f0, run_dir, **k: dict(
        s_i=1e-22, z_f0=100.0, v_n_f0=1e-9, s_i_spread=0.1, i_n_lf={}))
    monkeypatch.setattr(pn_trnoise, "tran_deck", lambda *a, **k: "* deck")
    fake_run(monkeypatch, {})
    monkeypatch.setattr(pn_trnoise, "read_raw", lambda path: read.append(path) or dict(raw))
    monkeypatch.setattr(pn_trnoise, "plot", lambda *a, **k: None)
    monkeypatch.setattr(report, "write", lambda path, data, **kw: written.update(data=data, kw=kw))
    return written, read


@pytest.mark.parametrize("garble", ["vd1_renamed", "time_in_ns"])
def test_pn_trnoise_garbled_record_exits_1_with_one_line(garble, tmp_path, monkeypatch, capsys):
    raw = _pn_record()
    written, read = _pn_main(monkeypatch, tmp_path, raw)
    assert pn_trnoise.main(["--short"]) == 0 and "data" in written       # the contrast: it passes
    capsys.readouterr()
    bad = dict(raw)
    if garble == "vd1_renamed":
        bad["vd_1"] = bad.pop("vd1")
    else:
        bad["time"] = bad["time"] * 1e9
    written, read = _pn_main(monkeypatch, tmp_path, bad)
    rc = pn_trnoise.main(["--short"])          # a KeyError / ValueError traceback is the finding
    assert len(read) == 2 and rc == 1 and "data" not in written
    one_line(capsys.readouterr().err, "pn-trnoise: FAILED")


# ================================================================ 3. the customer's brief
# tests/test_brief.py reads the brief at import and judges the whole table there (~6 s): its
# parser and row comparison are taken from its source and run here alone, on copies.
def _brief_functions():
    src = (REPO / "tests/test_brief.py").read_text()
    want = {"_brief_path", "_brief_text", "_norm", "_one", "parse_brief", "differences"}
    nodes = [n for n in ast.parse(src).body if isinstance(n, ast.FunctionDef) and n.name in want]
    assert {n.name for n in nodes} == want
    ns = dict(re=re, hashlib=hashlib, Path=Path, refs=refs, spec=spec, BRIEF=refs.brief(),
              BRIEF_DIR=refs.SHARED / "brief")
    exec(compile(ast.Module(body=nodes, type_ignores=[]), "tests/test_brief.py", "exec"), ns)
    return types.SimpleNamespace(**{k: ns[k] for k in want})


TB = _brief_functions()
BRIEF_TEXT = TB._brief_text()


@pytest.fixture
def shared_copy(tmp_path):
    """A copy of ../shared/brief (the checksum list and the brief) to damage."""
    dst = tmp_path / "shared" / "brief"
    shutil.copytree(refs.SHARED / "brief", dst)
    # the shared files are read-only, and copytree keeps their modes: the copy is made writable
    dst.chmod(0o755)
    for f in dst.iterdir():
        f.chmod(0o644)
    return dst


def _brief_setup_error(monkeypatch, shared):
    real = refs.brief
    monkeypatch.setattr(refs, "brief", lambda shared_dir=shared.parent: real(shared_dir))
    with pytest.raises(AssertionError) as e:
        TB._brief_path()
    return str(e.value)


def test_brief_found_in_the_good_copy(shared_copy, monkeypatch):
    real = refs.brief
    monkeypatch.setattr(refs, "brief", lambda: real(shared_copy.parent))
    assert TB._brief_path().read_text() == BRIEF_TEXT


def test_brief_checksum_list_removed_is_one_line(shared_copy, monkeypatch):
    (shared_copy / "SHA256SUMS").unlink()
    one_line(_brief_setup_error(monkeypatch, shared_copy), "SETUP:", "SHA256SUMS", "missing")


def test_brief_entry_removed_from_the_list_is_one_line(shared_copy, monkeypatch):
    (shared_copy / "SHA256SUMS").write_text("\n")
    one_line(_brief_setup_error(monkeypatch, shared_copy), "SETUP:", "SHA256SUMS", "lists no document")


def test_brief_file_removed_is_one_line(shared_copy, monkeypatch):
    name = refs.listed(shared_copy)[0][1]
    (shared_copy / name).unlink()
    one_line(_brief_setup_error(monkeypatch, shared_copy), "SETUP:", name, "missing")


def test_brief_edited_without_its_checksum_is_one_line(shared_copy, monkeypatch):
    name = refs.listed(shared_copy)[0][1]
    (shared_copy / name).write_text(BRIEF_TEXT.replace("at most 8 mA per core", "at most 8 A per core"))
    one_line(_brief_setup_error(monkeypatch, shared_copy), "SETUP:", name, "checksum differs")


def _parse_error(text):
    with pytest.raises(AssertionError) as e:
        TB.parse_brief(text)
    return str(e.value)


def test_brief_parser_reads_the_brief():
    """The contrast: the untouched text parses, with the figures garbled below."""
    f = TB.parse_brief(BRIEF_TEXT)
    assert f["current"]["limit"] == {"max": 8.0} and f["startup"]["limit"] == {"max": 200.0}


def test_brief_truncated_before_its_table_is_one_line():
    """The brief cut before "The target table": an IndexError from split(...)[1] names nothing."""
    cut = BRIEF_TEXT[:BRIEF_TEXT.index("The target table") - 100]
    one_line(_parse_error(cut), "target table")


def test_brief_truncated_inside_its_table_is_one_line():
    cut = BRIEF_TEXT[:BRIEF_TEXT.index("- phase noise at most")]
    one_line(_parse_error(cut), "five lines")


def test_brief_table_line_removed_is_one_line():
    text = BRIEF_TEXT.replace("- area at most 2.0 mm2\n", "")
    assert text != BRIEF_TEXT
    one_line(_parse_error(text), "five lines")


@pytest.mark.parametrize("old, new, field", [
    ("at most 8 mA per core", "at most 8 mA per unit", "mA per core"),     # a field renamed
    ("at most 8 mA per core", "at most 8 A per core", "mA"),  # a unit changed
    ("within 200 ns at 0.9 V", "within 200 us at 0.9 V", " ns at "),
    ("at 1 MHz\n", "at 1 kHz\n", "MHz"),
    ("locks within 5 us", "locks within 5 ms", " us from"),
    ("ends within 60 minutes", "ends within 60 seconds", "minutes"),
], ids=["field_renamed", "mA_to_A", "ns_to_us", "MHz_to_kHz", "us_to_ms", "minutes_to_seconds"])
def test_brief_field_renamed_or_unit_changed_is_one_line(old, new, field):
    assert BRIEF_TEXT.count(old) == 1
    one_line(_parse_error(BRIEF_TEXT.replace(old, new)), field)


FIGURES = TB.parse_brief(BRIEF_TEXT)


def test_differences_figure_field_renamed_names_it():
    fig = dict(FIGURES["current"], at={"supply_v": 1.0})
    bad = TB.differences(ROWS["i_core"], fig)
    assert len(bad) == 1
    one_line(bad[0], "supply_v")


def test_differences_figure_unit_changed_names_it():
    bad = TB.differences(ROWS["startup_09"], dict(FIGURES["startup"], unit="us"))
    assert len(bad) == 1
    one_line(bad[0], "unit", "'us'")


def test_differences_row_condition_renamed_names_it():
    row = dict(ROWS["startup_09"], at={("temperature" if k == "temp" else k): v for k, v in ROWS["startup_09"]["at"].items()})
    bad = TB.differences(row, FIGURES["startup"])
    assert len(bad) == 1
    one_line(bad[0], "temp", "125")


def test_differences_supply_row_with_a_bound_removed_is_a_difference():
    """The brief's 1.0 V is a nominal and the tolerance ours: a row that lost its lower bound
    (limit {max: 1.03}) still "holds" 1.0 V, so the comparison passes it."""
    row = dict(ROWS["vdd"], limit={"max": ROWS["vdd"]["limit"]["max"]})
    bad = TB.differences(row, FIGURES["supply"])
    assert len(bad) == 1
    one_line(bad[0], "limit")
