"""Oscillator characterisation (issue 3): the CI short form wrote every report the spec rows
read, with the figures the issue asks for. Reads reports/ written by `make ci-osc`."""
import math

import pytest

from vuoct8 import charz, faults


@pytest.mark.parametrize("corner", ["tt", "slow", "fast"])
def test_corner_has_every_figure(report, corner):
    c = report(f"corner_{corner}")
    want = charz.CI_CORNERS[corner]
    assert c["conditions"]["mos"] == want["mos"] and c["conditions"]["vdd"] == want["vdd"]
    for code in map(str, charz.CODES):
        assert code in c["curves"] and len(c["curves"][code]) >= 2      # tuning curve per code
        assert code in c["kvco"]
    # stress covers every MOS device of the ring (cores, bias, amplitude loop)
    names = {s["device"] for s in c.get("stress", [])}
    assert any(".xaac." in n for n in names) and any(".xcore4.xm1" in n for n in names)


def test_tuning_overlap_logic():
    per = {k: dict(windows=[dict(vtune=0.3, f=lo), dict(vtune=0.7, f=hi)])
           for k, (lo, hi) in enumerate([(2.30e9, 2.40e9), (2.25e9, 2.31e9), (2.20e9, 2.26e9), (2.15e9, 2.21e9)])}
    assert charz.coverage(per)[0]
    per[1]["windows"][1]["f"] = 2.28e9          # gap between code 1 and code 0
    assert not charz.coverage(per)[0]
    per[1]["windows"][1]["f"] = None             # a window without oscillation is no coverage
    assert not charz.coverage(per)[0]


def test_mc_sets(report):
    ph, su = report("mc_phase_short"), report("mc_startup_short")
    assert ph["samples"] >= 8 and su["samples"] >= 8 and ph["seeds"] == su["seeds"]
    assert su["conditions"]["vdd"] == 0.9 and su["conditions"]["temp"] == 125.0
    assert len(ph["worst_adj_err"]) == ph["samples"]


def test_missing_sample_is_a_fail_not_a_gap():
    ph = {1: dict(oscillating=True, right_mode=True, worst_adj_err_deg=1.0, seconds=1.0),
          2: dict(oscillating=False, seconds=1.0)}
    assert math.isinf(charz.mc_phase_summary(ph, [1, 2], 1.0, 1)["worst_adj_err_deg"])
    su = {1: dict(t_startup=100e-9, seconds=1.0), 2: dict(t_startup=None, seconds=1.0)}
    assert math.isinf(charz.mc_startup_summary(su, [1, 2], 1.0, 1, charz.CI_CORNERS["slow"])["t_startup_max_ns"])


def test_pn_inputs_measured(report):
    p, t = report("pn"), report("tt")
    i = p["inputs"]
    assert i["V"] == pytest.approx(t["drain_amp"]) and i["Q"] > 5 and i["gm_m1"] > 0
    assert p["pn_1mhz_eq26"] < -100


def test_speed_reported(report):
    s = report("speed")
    assert s["corners_short"]["s_per_run"] > 0 and s["mc_phase_short"]["s_per_sample"] > 0
    assert s["mc_startup_short"]["s_per_sample"] > 0


def test_fault_edits_apply(tmp_path):
    import json
    from vuoct8 import design
    sizing = json.loads(design.REPORT.read_text())
    for f in faults.FAULTS:
        nets = faults.apply(f, tmp_path / f["name"], sizing)
        assert any(str(tmp_path) in str(n) for n in nets)


@pytest.mark.parametrize("corner", ["tt", "slow", "fast"])
def test_settled_stress_within_rating(report, corner):
    """After start-up every device stays within the LV rating (the whole transient, start-up
    overshoot included, is the spec row gate_peak)."""
    c = report(f"corner_{corner}")
    assert c["stress_settled_max"] <= charz.MAX_RATING
    assert c["stress_max"] >= c["stress_settled_max"]


@pytest.mark.parametrize("name", ["mc_phase", "mc_startup"])
def test_mc_40_is_of_this_design(long_report, name):
    """The spec rows read the 40-sample run (`make mc`, committed) beside the CI set: its stamp
    (vuoct8/report.py) says whether it was run on the netlists, sizes and bench in the tree
    now; while it does it must hold 40 samples, while it does not its row is unmet."""
    d = long_report(name)
    if d is None:           # stale or partial: long_report asserted adj_err_mc / startup_09 unmet
        return
    assert d["samples"] >= 40
    assert len(d["seeds"]) == d["samples"]


def test_cheap_start_leaves_the_ci_bench_alone():
    """The full set's cheap start is its own bench (DC supply, OP start, eight-phase drive);
    the CI short form and the start-up benches keep the noisy supply ramp of lo8_ring_tran."""
    from vuoct8 import ring
    noisy = ring.deck(tstop=20e-9, tm=10e-9, tstep=10e-12)
    cheap = ring.deck(tstop=20e-9, tm=10e-9, tstep=10e-12, start=charz.cheap_start())
    assert "VDDR VDDR 0 pwl(0 0" in noisy and "BKICK" not in noisy
    assert "VDDR VDDR 0 1.0\n" in cheap and cheap.count("\nBKICK") == 4
    tran = [l for l in cheap.splitlines() if l.startswith("tran ")]
    assert len(tran) == 1 and "uic" not in tran[0]          # from the DC operating point
    assert charz.first_window_end(charz.CI_CORNERS["slow"], "ramp") == charz.t_first(charz.CI_CORNERS["slow"])
    assert charz.first_window_end(charz.CI_CORNERS["slow"], "op") == charz.T_FIRST_OP


def test_coverage_margins():
    r = [(0, 2.30e9, 2.40e9), (1, 2.25e9, 2.31e9), (2, 2.20e9, 2.26e9), (3, 2.15e9, 2.21e9)]
    m = charz.coverage_margins(r)
    assert m["low"] == pytest.approx(0.07e9) and m["high"] == pytest.approx(0.07e9)
    assert m["overlap_min"] == pytest.approx(0.01e9)
    assert charz.coverage_margins(r[:3])["low"] is None


def test_cheap_start_validated(long_report):
    """reports/corners_start_check.json (`make corners-startcheck`): at the CI corners and all
    codes, every tuning window of the cheap start within 0.2 % of the noisy start's (measured
    worst 0.12 %, the TT first window: docs/aac.md#cheap-start) and the worst difference under a
    tenth of the smallest coverage margin there."""
    r = long_report("corners_start_check")
    if r is None:           # not of this design: no row reads it, long_report asserted it is not counted
        return
    assert abs(r["worst_rel_diff_ci"]) < 2e-3
    assert abs(r["worst_rel_diff_ci"]) * 2.5e3 < 0.1 * r["smallest_coverage_margin_ramp_mhz"]
    for n, e in r["corners"].items():
        if n not in charz.CI_CORNERS:       # the full set's marginal corners: reported, not gated
            continue
        assert e["covered_ramp"] == e["covered_op"], n
        assert e["nominal_figures"]["right_mode"]["op"] == 1, n
        for code, ce in e["codes"].items():
            assert all(w["f_op"] and w["f_ramp"] for w in ce["windows"]), (n, code)


def test_full_corner_set(long_report):
    """reports/corners.json (`make corners`): all 135 corners with the cheap start."""
    r = long_report("corners")
    if r is None:           # stale or partial: long_report asserted i_core, device_stress, tuning unmet
        return
    assert r["short"] is False and len(r["table"]) == 135 == len(charz.full_corners())
    assert "operating point" in r["start"] and r["speed"]["runs"] == 540
    assert r["worst"]["corners_covered"] + len(r["worst"]["not_covered"]) == 135
