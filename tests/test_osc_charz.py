"""Oscillator characterisation (issue 3): the CI short form wrote every report the spec rows
read, with the figures the issue asks for. Reads reports/ written by `make ci-osc`."""
import json
import math

import pytest

from vuoct8 import charz


@pytest.mark.parametrize("corner", ["tt", "slow", "fast"])
def test_corner_has_every_figure(report, complete_report, corner):
    c = report(f"corner_{corner}")
    want = charz.CI_CORNERS[corner]
    assert c["conditions"]["mos"] == want["mos"] and c["conditions"]["vdd"] == want["vdd"]
    # a partial run (the corner did not oscillate at some code / VTUNE): its rows are unmet
    c = complete_report(f"corner_{corner}")
    if c is None:
        return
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


@pytest.mark.parametrize("corner", ["tt", "slow", "fast"])
def test_settled_stress_within_rating(complete_report, corner):
    """After start-up every device stays within the LV rating (the whole transient, start-up
    overshoot included, is the spec row gate_peak). A partial corner run (no oscillation) has
    no settled stress: its rows are unmet instead (complete_report)."""
    c = complete_report(f"corner_{corner}")
    if c is None:
        return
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
    """The cheap start is its own bench (DC supply, OP start, eight-phase drive): the full set's
    codes and, in the CI short form, the codes other than the nominal one (first window at
    T_FIRST_OP_CI); the CI form's nominal code and the start-up benches keep the noisy supply
    ramp of lo8_ring_tran."""
    from vuoct8 import ring
    noisy = ring.deck(tstop=20e-9, tm=10e-9, tstep=10e-12)
    cheap = ring.deck(tstop=20e-9, tm=10e-9, tstep=10e-12, start=charz.cheap_start())
    assert "VDDR VDDR 0 pwl(0 0" in noisy and "BKICK" not in noisy
    assert "VDDR VDDR 0 1.0\n" in cheap and cheap.count("\nBKICK") == 4
    tran = [l for l in cheap.splitlines() if l.startswith("tran ")]
    assert len(tran) == 1 and "uic" not in tran[0]          # from the DC operating point
    assert charz.first_window_end(charz.CI_CORNERS["slow"], "ramp") == charz.t_first(charz.CI_CORNERS["slow"])
    assert charz.first_window_end(charz.CI_CORNERS["slow"], "op") == charz.T_FIRST_OP
    nom = charz.design.load_design()["code_nominal"]
    assert charz.ci_start(nom) == ("ramp", charz.T_FIRST_RAMP)
    assert [charz.ci_start(c) for c in charz.CODES if c != nom] == [("op", charz.T_FIRST_OP_CI)] * 3
    assert charz.T_FIRST_OP < charz.T_FIRST_OP_CI < charz.T_FIRST_RAMP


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


# ---------------------------------------------------------------- a failed run is never a pass (issue 23)
def _row(rid, stems):
    """The spec row `rid` judged on the keys of the reports `stems` alone."""
    from vuoct8 import spec
    r = dict(next(x for x in spec.load_table() if x["id"] == rid))
    r["measure"] = [k for k in r["measure"] if k.split(".")[0] in stems]
    assert r["measure"]
    return r


def _judge(rid, stems, folder):
    from vuoct8 import spec
    return spec.evaluate([_row(rid, stems)], reports=folder)[0]["status"]


def test_missing_sample_is_named():
    ph = {1: dict(oscillating=True, right_mode=True, worst_adj_err_deg=1.0, seconds=1.0),
          2: dict(oscillating=False, seconds=1.0), 3: dict(error="x.cir: ngspice failed", seconds=1.0)}
    r = charz.mc_phase_summary(ph, [1, 2, 3], 1.0, 1)
    assert math.isinf(r["worst_adj_err_deg"])
    assert r["failed_items"] == ["mc_phase s2: did not oscillate", "mc_phase s3: x.cir: ngspice failed"]
    su = {1: dict(t_startup=100e-9, seconds=1.0, iref_headroom=0.3), 2: dict(t_startup=None, seconds=1.0, iref_headroom=0.3)}
    r = charz.mc_startup_summary(su, [1, 2], 1.0, 1, charz.CI_CORNERS["slow"])
    assert math.isinf(r["t_startup_max_ns"]) and r["failed_items"] == [f"mc_startup s2: did not start within {charz.STARTUP_T['tstop'] * 1e9:.0f} ns"]
    su[2] = dict(t_startup=float("nan"), seconds=1.0, iref_headroom=0.3)
    r = charz.mc_startup_summary(su, [1, 2], 1.0, 1, charz.CI_CORNERS["slow"])
    assert r["t_startup_max_ns"] == pytest.approx(100.0) and r["failed_items"] == ["mc_startup s2: NaN"]


@pytest.mark.parametrize("nan_at", [0, 1, 2])
def test_nan_in_the_worst_mc_sample_is_not_a_pass(tmp_path, nan_at):
    """Scratch reproduction: the worst sample's adjacent error is NaN. Python's max skipped it
    (unless first) and adj_err_mc passed at the next sample's 0.998 deg."""
    from vuoct8 import failed
    errs = [0.5, 0.998, 1.5]                       # 1.5: the worst sample, within the limit
    ph = {s: dict(oscillating=True, right_mode=True, worst_adj_err_deg=e, seconds=1.0)
          for s, e in zip((1, 2, 3), errs)}
    good = tmp_path / "good"
    for stem in ("mc_phase", "mc_phase_short"):
        failed.write(good / f"{stem}.json", charz.mc_phase_summary(ph, [1, 2, 3], 1.0, 1))
    assert _judge("adj_err_mc", ("mc_phase", "mc_phase_short"), good) == "PASS"
    seed = [1, 2, 3][nan_at]
    ph[seed]["worst_adj_err_deg"] = float("nan")
    r = charz.mc_phase_summary(ph, [1, 2, 3], 1.0, 1)
    assert r["failed_items"] == [f"mc_phase s{seed}: NaN"]
    bad = tmp_path / "bad"
    for stem in ("mc_phase", "mc_phase_short"):
        failed.write(bad / f"{stem}.json", r)
    assert _judge("adj_err_mc", ("mc_phase", "mc_phase_short"), bad) != "PASS"


DEVS = [("xlo.xcore1.xm1", "nmos"), ("xlo.xcore1.xm2", "nmos")]


def _stress_meas(v1, v2):
    """ramp-start stress measurements of DEVS: device 0 at v1 V, device 1 at v2 (None: its
    measurements missing)."""
    m = {}
    for i, v in enumerate((v1, v2)):
        if v is None:
            continue
        for pre in ("st", "ss"):
            for q in ("gs", "ds", "gd"):
                m[f"{pre}_{q}_{i}_max"], m[f"{pre}_{q}_{i}_min"] = v, -0.1
    return m


def test_stress_of_a_device_without_its_measurement_is_not_zero():
    r = charz.stress_figures(DEVS, _stress_meas(1.2, 1.4), "ramp")
    assert (r["stress_max"], r["stress_settled_max"], r["failed_items"]) == (1.4, 1.4, [])
    assert r["stress_worst"]["device"] == "xlo.xcore1.xm2"
    r = charz.stress_figures(DEVS, _stress_meas(1.2, None), "ramp")
    assert r["stress_max"] == 1.2
    assert len(r["failed_items"]) == 6 and "xlo.xcore1.xm2 |vgs|: no value (None)" in r["failed_items"][0]
    r = charz.stress_figures(DEVS, {}, "ramp")          # nothing measured: no figure, never 0 V
    assert r["stress_max"] is None and r["stress_settled_max"] is None and len(r["failed_items"]) == 12
    m = _stress_meas(1.2, 1.4)
    del m["st_gd_1_min"]                                # half a pair missing: None, not a crash
    assert charz.stress_figures(DEVS, m, "ramp")["failed_items"] == ["stress xlo.xcore1.xm2 |vgd|: no value (None)"]


def _per_code(stress):
    from vuoct8 import design
    nom = design.load_design()["code_nominal"]
    lo, hi = charz.tuning_band()
    out = {}
    for code in charz.CODES:
        f0 = lo - 20e6 + code * (hi - lo + 40e6) / 4
        out[code] = dict(windows=[dict(vtune=v, f=f0 + k * 40e6) for k, v in enumerate((0.3, 0.5, 0.7))],
                         seconds=1.0, start="ramp")
    out[nom].update(figures=dict(oscillating=True, f=2.27e9, i_core_max=7e-3, right_mode=True,
                                 worst_adj_err_deg=0.5, gain_gd=1.3, drain_amp=0.5, gate_max=1.0,
                                 v_iref_max=0.7, iref_headroom=0.3), **stress)
    return out


def test_missing_stress_meas_makes_the_corner_incomplete(tmp_path):
    """Scratch reproduction: a device whose stress .meas is missing was counted as 0 V; the
    corner report was complete and device_stress passed."""
    from vuoct8 import failed
    stems = ("corner_tt", "corner_slow", "corner_fast")
    good = tmp_path / "good"
    for n in ("tt", "slow", "fast"):
        t = charz.corner_summary(n, charz.CI_CORNERS[n], _per_code(charz.stress_figures(DEVS, _stress_meas(1.2, 1.4), "ramp")))
        assert t["failed_items"] == [] and t["stress_max"] == 1.4
        failed.write(good / f"corner_{n}.json", t)
    assert _judge("device_stress", stems, good) == "PASS"
    bad = tmp_path / "bad"
    for n in ("tt", "slow", "fast"):
        v2 = None if n == "slow" else 1.4
        t = charz.corner_summary(n, charz.CI_CORNERS[n], _per_code(charz.stress_figures(DEVS, _stress_meas(1.2, v2), "ramp")))
        failed.write(bad / f"corner_{n}.json", t)
    slow = json.loads((bad / "corner_slow.json").read_text())
    assert slow["provenance"]["complete"] is False
    assert any("corner slow: stress xlo.xcore1.xm2 |vgs|" in t for t in slow["failed_items"])
    assert _judge("device_stress", stems, bad) != "PASS"


def test_worst_over_names_a_corner_without_a_figure():
    def corner(name, icore, vdd=1.0, failed=()):
        return dict(name=name, conditions=dict(vdd=vdd), tuning_covered=1, right_mode=1, i_core_max=icore,
                    worst_adj_err_deg=0.5, f=2.27e9, stress_settled_max=1.5, iref_headroom=0.3,
                    kvco={c: 1e8 for c in charz.CODES},
                    margins=dict(low=1e6, high=2e6, overlap_min=3e6), failed_items=list(failed))
    table = {"a": corner("a", 8e-3), "b": corner("b", float("nan")), "c": corner("c", 9e-3, vdd=1.1)}
    w = charz.worst_over(table, start="op")
    assert w["i_core_max_by_vdd"] == {"vdd_1v0": 8e-3, "vdd_1v1": 9e-3}
    assert w["failed_items"] == ["corners i_core_max b: NaN"]          # named twice is once
    assert w["stress_max"] is None                                     # the cheap start has none: no failure
    table["b"]["failed_items"] = ["corner b: the nominal code did not oscillate"]
    assert charz.worst_over(table, start="op")["failed_items"] == []   # the corner names it itself
    table["a"]["margins"]["low"] = None
    assert charz.worst_over(table, start="op")["failed_items"] == ["corners margin low a: no value (None)"]


def _point(name, vdd, icore, stress, head, mos="tt"):
    return dict(name=name, conditions=dict(corner=name, mos=mos, vdd=vdd), i_core_max=icore,
                stress_settled_max=stress, iref_headroom=head, failed_items=[])


@pytest.mark.parametrize("order", [1, -1])
def test_points_worst_takes_the_largest_current_and_stress_and_the_least_headroom(order):
    """Unequal points in both orders: a swap of min and max (or a first/last pick) fails."""
    pts = [_point("a", 1.0, 7.9e-3, 1.30, 0.45), _point("b", 1.0, 6.1e-3, 1.52, 0.31),
           _point("c", 1.1, 9.5e-3, 1.61, 0.52), _point("d", 1.1, 8.2e-3, 1.40, 0.27)][::order]
    w = charz.points_worst({p["name"]: p for p in pts})
    assert w["i_core_max_by_vdd"]["vdd_1v0"] == 7.9e-3 and w["i_core_max_by_vdd"]["vdd_1v0_at"] == "a"
    assert w["i_core_max_by_vdd"]["vdd_1v1"] == 9.5e-3
    assert w["stress_settled_max"] == 1.61 and w["stress_settled_max_at"] == "c"
    assert w["stress_settled_max_by_vdd"]["vdd_1v0"] == 1.52
    assert w["iref_headroom_min"] == 0.27 and w["iref_headroom_min_at"] == "d"
    assert w["iref_headroom_min_by_vdd"]["vdd_1v0"] == 0.31
    assert w["failed_items"] == []


def test_point_without_a_figure_or_oscillation_is_named():
    ok = dict(seconds=1.0, stress_settled_max=1.3, failed_items=[],
              figures=dict(oscillating=True, f=2.27e9, drain_amp=0.3, i_core_max=6e-3, iref_headroom=0.4))
    c = dict(mos="tt", pas="typ", temp=27.0, vdd=1.0)
    assert charz.point_summary("p", c, ok)["failed_items"] == []
    dead = dict(seconds=1.0, stress_settled_max=1.0, failed_items=[], figures=dict(oscillating=False))
    f = charz.point_summary("p", c, dead)["failed_items"]
    assert "point p: the nominal code did not oscillate" in f and any("i_core_max" in t for t in f)
    assert charz.point_summary("p", c, dict(error="x.cir: ngspice failed"))["failed_items"] == \
        ["point p: x.cir: ngspice failed"]
    t = {"p": _point("p", 1.0, None, 1.2, 0.4), "q": _point("q", 1.0, 6e-3, 1.2, 0.4)}
    w = charz.points_worst(t)
    assert w["i_core_max_by_vdd"]["vdd_1v0"] == 6e-3 and any("i_core_max" in x and " p" in x for x in w["failed_items"])


@pytest.mark.parametrize("which", ["i_core", "device_stress"])
def test_one_point_just_past_the_limit_fails_its_row(tmp_path, which):
    """44 points within the limit and one just past it (the current at 1.0 V, the settled stress):
    the row reading corners_points fails."""
    from vuoct8 import failed, spec
    row = spec.row(which)
    lim = row["limit"]["max"] / row.get("scale", 1)
    pts = {f"p{k}": _point(f"p{k}", 1.0, 0.9 * (8e-3 if which == "i_core" else 1e-3),
                           0.9 * (1.65 if which == "device_stress" else 1.0), 0.4) for k in range(45)}
    key = "i_core_max" if which == "i_core" else "stress_settled_max"
    pts["p17"][key] = lim * 1.001
    w = charz.points_worst(pts)
    path = "corners_points.worst." + ("i_core_max_by_vdd.vdd_1v0" if which == "i_core" else "stress_settled_max")
    assert path in row["measure"]
    failed.write(tmp_path / "corners_points.json", dict(worst=w, table=pts, failed_items=[]))
    one = dict(row, measure=[path], measure_pex=[])
    assert spec.evaluate([one], reports=tmp_path)[0]["status"] == "FAIL"
    pts["p17"][key] = lim * 0.999
    failed.write(tmp_path / "corners_points.json", dict(worst=charz.points_worst(pts), table=pts, failed_items=[]))
    assert spec.evaluate([one], reports=tmp_path)[0]["status"] == "PASS"
