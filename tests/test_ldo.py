"""lo8_ldo: unit tests of the driver's helpers (no ngspice) and checks on the CI reports
(reports/ldo_short.json, ldo_<condition>.json, ldo_mc.json, produced by `make ldo-ci` before
pytest; the compensation fault is tests/faults/ldo_cc_removed.patch, tests/test_faults.py)."""
import json

import pytest

from vuoct8 import REPO, ldo, report, spec

REPORTS = REPO / "reports"
SHORT = REPORTS / "ldo_short.json"


def test_params_written(tmp_path):
    p = ldo.write_params(path=tmp_path / "p.spice")
    text = p.read_text()
    for k in ldo.SIZES:
        assert f".param {k}=" in text


def test_committed_params_match_sizes():
    assert ldo.PARAMS.read_text() == ldo.write_params(path=REPO / "build/ldo_params_check.spice").read_text()


def test_netlist_uses_kit_devices_only():
    for line in ldo.NETLIST.read_text().splitlines():
        s = line.strip()
        if not s or s[0] in "*." or s.startswith("+"):
            continue
        assert s[0] == "X", s
        assert any(d in s.split() for d in (
            "sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim", "rppd", "rsil", "rhigh", "npn13G2")), s


def test_variants(tmp_path):
    loop = ldo.netlist_variant("loop", tmp_path).read_text()
    assert "XME2 D2 FBX ET" in loop and "VINJ FBX FB" in loop
    assert "XME2 D2 FB ET" not in loop and "XME2 D2 FB ET" in ldo.NETLIST.read_text()
    # the loop copy keeps every device of the netlist (the compensation too)
    assert "XCC " in loop


def test_libs_and_pm():
    t = ldo.libs("ss", "wcs", mismatch=True)
    assert "mos_ss_mismatch" in t and "hbt_wcs_mismatch" in t and "res_wcs_mismatch" in t
    assert ldo.pm_of({"ph_0": -120.0, "t0db_1": -3.0}, loads=(0, 1)) == [60.0, 180.0]


def test_checks():
    rep = dict(vout_min=0.98, vout_max=1.02, pm_min_deg=50, psrr_1m_db=-35, psrr_40m_db=-25,
               vin_ok=1, dropout_mv=90, load_reg_mv=5, line_reg_mv=5, iq_ma=0.5, startup_peak_v=1.1)
    assert all(ldo.checks(rep).values())
    rep["pm_min_deg"] = 40
    assert not ldo.checks(rep)["pm_min_deg"]


def test_full_load_covers_the_oscillator():
    """IMAX must be >= 125 % of the ring's measured supply current (reports/tt.json)."""
    tt = json.loads((REPORTS / "tt.json").read_text())
    assert ldo.IMAX >= 1.25 * tt["i_supply"]
    assert max(ldo.AC_LOADS) == ldo.IMAX


def test_mc_report_bounds():
    rep = {"mc": dict(seeds=[1, 2, 3], vout=[1.0, 1.01, 0.99], vout_0=[1.0] * 3,
                      vout_min=[0.99, 1.0, 0.98], vout_max=[1.01, 1.02, 1.0])}
    m = ldo.mc_report(rep)
    assert m["samples"] == 3 and m["vout_min"] == 0.98 and m["vout_max"] == 1.02
    assert m["vout_min3s"] == pytest.approx(0.99 - 3 * 0.01)
    assert m["vout_max3s"] == pytest.approx(1.01 + 3 * 0.01)
    rep["mc"]["vout_min"][1] = None           # a failed sample: no bound, not a pass
    assert ldo.mc_report(rep)["vout_min3s"] is None


def test_every_regulator_row_is_wired():
    rows = {r["id"]: r for r in spec.load_table()}
    for rid, r in rows.items():
        if r.get("by") == 4:
            assert r.get("measure"), rid
    vout = rows["ldo_vout"]["measure"]
    for c in ldo.SHORT:
        assert f"ldo_{c}.vout_min" in vout and f"ldo_{c}.vout_max" in vout
    assert "ldo_mc.vout_min3s" in vout and "ldo_mc.vout_max3s" in vout
    # the committed full run (45 corners x 3 rails, 40 MC samples) is judged with the CI form
    assert {"ldo.vout_min", "ldo.vout_max", "ldo_mc_full.vout_min3s", "ldo_mc_full.vout_max3s"} <= set(vout)
    assert set(vout) <= set(rows["vdd"]["measure"])
    assert rows["ldo_pm"]["measure"] == [f"ldo_{c}.pm_min_deg" for c in ldo.SHORT] + ["ldo.pm_min_deg"]
    for rid in ("ldo_psrr_1m", "ldo_psrr_40m", "ldo_line_reg", "ldo_load_reg", "ldo_dropout", "ldo_iq"):
        assert any(k.startswith("ldo.") for k in rows[rid]["measure"]), rid


def test_a_bad_phase_margin_fails_the_row(tmp_path):
    # reports written as the benches write them (report.write: stamped with this design)
    for c in list(ldo.SHORT) + [""]:
        report.write(tmp_path / f"ldo{'_' + c if c else ''}.json", dict(pm_min_deg=60.0))
    row = [r for r in spec.load_table() if r["id"] == "ldo_pm"]
    assert spec.evaluate(row, reports=tmp_path)[0]["status"] == "PASS"
    report.write(tmp_path / "ldo_slow.json", dict(pm_min_deg=30.0))
    assert spec.evaluate(row, reports=tmp_path)[0]["status"] == "FAIL"
    (tmp_path / "ldo_slow.json").write_text(json.dumps(dict(pm_min_deg=60.0)))   # no stamp
    assert spec.evaluate(row, reports=tmp_path)[0]["status"] == "STALE"
    report.write(tmp_path / "ldo_slow.json", dict(pm_min_deg=float("nan")))
    assert spec.evaluate(row, reports=tmp_path)[0]["status"] == "INVALID"
    (tmp_path / "ldo_slow.json").unlink()       # a missing corner is not a pass
    assert spec.evaluate(row, reports=tmp_path)[0]["status"] == "NOT MEASURED"


def test_limits_come_from_the_spec_table():
    rows = {r["id"]: r["limit"] for r in spec.load_table()}
    assert ldo.LIMITS["vout_min"] == rows["ldo_vout"]["min"]
    assert ldo.LIMITS["vout_max"] == rows["ldo_vout"]["max"]
    assert ldo.LIMITS["pm_min_deg"] == rows["ldo_pm"]["min"]
    assert ldo.LIMITS["psrr_1m_db"] == rows["ldo_psrr_1m"]["max"]
    assert ldo.LIMITS["dropout_mv"] == rows["ldo_dropout"]["max"]


# ---------------------------------------------------------------- on the CI reports
@pytest.fixture(scope="module")
def short():
    assert SHORT.exists(), "reports/ldo_short.json missing: run `make ldo-ci`"
    return json.loads(SHORT.read_text())


def test_short_report_keys(short):
    for k in ldo.KEYS:
        assert k in short, k
    assert short["mc_samples"] == 8
    assert not short.get("errors"), short.get("errors")


def test_condition_reports_complete(short):
    for c in ldo.SHORT:
        d = json.loads((REPORTS / f"ldo_{c}.json").read_text())
        for k in ldo.ROW_KEYS:
            assert d.get(k) is not None, (c, k)
        assert d["conditions"]["psrr_vin"] == ldo.PSRR_VIN == ldo.VNOM
        assert d.get("psrr_1m_db_vlo") is not None and d.get("psrr_40m_db_vlo") is not None
        pms = [p for v in d["pm_deg"].values() for p in v]
        assert len(pms) == len(ldo.AC_VINS) * len(ldo.AC_LOADS)
        assert d["pm_min_deg"] == min(pms)
    mc = json.loads((REPORTS / "ldo_mc.json").read_text())
    assert mc["samples"] == 8 and mc["vout_min3s"] < mc["vout_min"] <= mc["vout_max"] < mc["vout_max3s"]


# ---------------------------------------------------------------- the ring through the regulator
def test_step_deck_and_figures():
    """The pushing run's deck steps the rail VNOM -> VHI -> VLO and measures every window;
    step_figures turns the crossings into frequencies and per-plateau drifts."""
    d = ldo.ring_deck(ldo.VNOM, True, None, step=True)
    s = ldo.RING_STEP
    assert f"{s['t_up'][1]:g} {ldo.VHI}" in d and f"{s['t_dn'][1]:g} {ldo.VLO}" in d
    for w in s["windows"]:
        assert f"meas tran te_{w} " in d and f"meas tran vdd_{w} " in d and f"meas tran tp20_{w} trig" in d
    # windows lie on their plateaus, after the ramps, in order
    assert s["t_up"][1] < s["windows"]["hi_1"][0] and s["windows"]["hi_2"][1] <= s["t_dn"][0]
    assert s["t_dn"][1] < s["windows"]["lo_1"][0] and s["windows"]["lo_2"][1] <= s["tstop"]
    assert s["windows"]["nom_2"][1] <= s["t_up"][0]
    period = 1 / 2.25e9
    m = {}
    for w, (t1, _) in s["windows"].items():
        p = period * (1.001 if w == "lo_2" else 1.0)
        m[f"ts_{w}"], m[f"te_{w}"] = t1, t1 + 20 * p
    win, drift = ldo.step_figures(m)
    assert abs(win["nom_1"]["f"] - 2.25e9) < 1.0 and win["hi_2"]["rail"] == ldo.VHI
    assert abs(drift["lo"] + 2.25e9 * (1 - 1 / 1.001) / 1e6) < 1e-3 and drift["nom"] == 0.0
    # the trig/targ interval, when measured, is the one used (the absolute times print coarser)
    m["tp20_lo_2"] = 20 * period
    win, drift = ldo.step_figures(m)
    assert abs(win["lo_2"]["f"] - 2.25e9) < 1.0 and abs(drift["lo"]) < 1e-6


def test_ring_report_settled_pushing(long_report):
    """reports/ldo_ring.json (make ldo-ring, committed): every plateau settled, pushing from its
    windows."""
    r = long_report("ldo_ring")
    if r is None:           # stale: long_report asserted the rows vdd and pushing unmet
        return
    assert r["settled"] is True
    assert all(abs(v) <= ldo.SETTLE_MHZ for v in r["drift_mhz"].values())
    w = r["windows"]
    push = (w["hi_2"]["f"] - w["lo_2"]["f"]) / (w["hi_2"]["rail"] - w["lo_2"]["rail"]) / 1e6
    assert r["pushing_mhz_per_v"] == pytest.approx(push)
    assert r["pushing_abs_mhz_per_v"] == pytest.approx(abs(push))
    assert r["right_mode"] is True


def test_psrr_options_apply_and_mark_ideal_elements(tmp_path):
    """Every option of `make ldo-options` still patches the committed netlist, and only the
    options marked ideal carry a non-kit element (they size what-ifs, no row reads them)."""
    from vuoct8 import ldo_options
    for name, opt in ldo_options.OPTIONS.items():
        net, params = ldo_options.variant(name, tmp_path / name)
        ideal = any(l.strip()[:1] in ("E", "R", "C", "V", "L")
                    for l in net.read_text().splitlines() if l.strip())
        assert ideal == opt[2], name
        assert params.exists()


# ---------------------------------------------------------------- a failed run is never a pass (issue 23)
FAILED_DC = "ss_wcs_-40C"
DC_ROWS = ("vdd", "ldo_vout", "ldo_vin", "ldo_dropout", "ldo_load_reg", "ldo_iq")


def _jobs_from_full_report(d, corners):
    """The jobs' results of a full run, rebuilt from a full report's per-condition data (the
    AC job at 1.32 V gets the worst-over-rails PSRR: the report keeps no other)."""
    per, res = d["per_condition"], {}
    for n in corners:
        p = per[n]
        res[("dc", n)] = dict(p["dc"], seconds=1.0)
        for vin in ldo.AC_VINS:
            v = f"{vin:.2f}V"
            sfx = "" if vin == ldo.VNOM else "_vlo" if vin == ldo.VLO else "_all_vin"
            res[("ac", f"{n}_{v}", vin)] = dict(pm_deg=p["pm_deg"][v], ugf_hz=p["ugf_hz"][v], t0_db=p["t0_db"][v],
                                              psrr_1m_db=p["psrr_1m_db" + sfx], psrr_40m_db=p["psrr_40m_db" + sfx],
                                              seconds=1.0)
    for n in ldo.SHORT:
        for r, su in per[n]["startup"].items():
            res[("startup", f"{n}_{r}", float(r))] = su
        res[("step", n)] = per[n]["load_step"]
    for i, s in enumerate(d["mc"]["seeds"]):
        res[("mc", f"s{s}", s)] = {k: d["mc"][k][i] for k in ("vout", "vout_0", "vout_min", "vout_max")}
    return res


def _dc_rows(only_full_run):
    rows = [dict(r) for r in spec.load_table() if r["id"] in DC_ROWS]
    if only_full_run:       # judged on the full run's own reports alone (the others may be stale)
        for r in rows:
            r["measure"] = [k for k in r["measure"] if k.split(".")[0] in ("ldo", "ldo_mc_full")]
    return rows


def test_a_failed_dc_corner_makes_the_full_run_incomplete(tmp_path):
    """Scratch copy of the committed full run (reports/ldo.json) with one DC run failed at
    ss/wcs/-40 C: the summary names it, the report is incomplete and the rows the DC run
    feeds are not a pass (the old worst() dropped it: those rows passed on 44 of 45 corners)."""
    d = json.loads((REPORTS / "ldo.json").read_text())
    full = ldo.corners_full()
    ok_corners = {n: c for n, c in full.items() if n != FAILED_DC and "error" not in d["per_condition"][n]["dc"]}
    seeds = d["mc"]["seeds"]
    # control: the corners whose DC ran, complete: the rows pass on the full run's own reports
    good = tmp_path / "good"
    rep = ldo.summarise(_jobs_from_full_report(d, ok_corners), ok_corners, seeds, False, 1.0)
    assert rep["failed_items"] == []
    ldo.write_reports(rep, False, folder=good)
    judged = spec.evaluate(_dc_rows(True), reports=good)
    assert {r["id"]: r["status"] for r in judged} == {r: "PASS" for r in DC_ROWS}
    # the same with ss/wcs/-40 C's DC run failed, as in the committed run
    res = _jobs_from_full_report(d, ok_corners)
    err = "build/ldo/run/dc/ss_wcs_-40C/ldo_dc.cir: ngspice failed (rc=0):"
    res[("dc", FAILED_DC)] = dict(error=err, seconds=1.0)
    for vin in ldo.AC_VINS:
        res[("ac", f"{FAILED_DC}_{vin:.2f}V", vin)] = res[("ac", f"tt_typ_27C_{vin:.2f}V", vin)]
    corners = dict(ok_corners, **{FAILED_DC: full[FAILED_DC]})
    rep = ldo.summarise(res, corners, seeds, False, 1.0)
    assert rep["failed_items"] == [f"ldo dc {FAILED_DC}: {err}"]
    assert rep["per_condition"][FAILED_DC]["failed_items"] == rep["failed_items"]
    assert rep["mc"]["failed_items"] == []
    bad = tmp_path / "bad"
    ldo.write_reports(rep, False, folder=bad)
    body = json.loads((bad / "ldo.json").read_text())
    assert body["failed_items"] == rep["failed_items"] and body["provenance"]["complete"] is False
    assert "INCOMPLETE" in (bad / "ldo.md").read_text()
    assert json.loads((bad / "ldo_mc_full.json").read_text())["provenance"]["complete"] is True
    judged = spec.evaluate(_dc_rows(True), reports=bad)
    assert all(r["status"] != "PASS" for r in judged), [(r["id"], r["status"]) for r in judged]
    # and in a copy of the whole reports folder
    copy = tmp_path / "reports"
    copy.mkdir()
    for f in REPORTS.glob("*.json"):
        (copy / f.name).write_text(f.read_text())
    for f in ("ldo.json", "ldo_mc_full.json"):
        (copy / f).write_text((bad / f).read_text())
    judged = spec.evaluate(_dc_rows(False), reports=copy)
    assert all(r["status"] != "PASS" for r in judged), [(r["id"], r["status"]) for r in judged]


def test_a_failed_sample_or_start_up_is_named():
    res = {("mc", "s1", 1): dict(vout=1.0, vout_0=1.0, vout_min=0.99, vout_max=1.01),
           ("mc", "s2", 2): dict(error="ngspice failed"),
           ("startup", "tt_1e-05", 1e-5): dict(peak_v=1.0, final_v=1.0),
           ("step", "tt"): dict(vo_pre=1.0)}
    rep = ldo.summarise(res, {}, [1, 2, 3], True, 1.0)
    assert "ldo mc s2: ngspice failed" in rep["failed_items"]
    assert "ldo mc s3: no result (the job did not run)" in rep["failed_items"]
    assert "ldo startup tt_1e-07: no result (the job did not run)" in rep["per_condition"]["tt"]["failed_items"]
    m = ldo.mc_report(rep)
    assert m["vout_min"] == 0.99 and m["vout_min3s"] is None and len(m["failed_items"]) == 2
    c = ldo.condition_report(rep["per_condition"]["tt"])
    assert c["startup_peak_v"] == 1.0 and c["failed_items"]       # the worst that ran, and incomplete


def test_a_failed_runs_error_names_ngspices_reason():
    """The first line of a SimError (the one reports keep) names why: the log of the DC run
    that failed at ss/wcs/-40 C (its dropout sweep), cut down."""
    from vuoct8 import spice
    log = "\n".join(["Warning: singular matrix:  check node xl.vrefu",
                     "Error: Transient op failed, timestep too small",
                     "doAnalyses: DC:  Timestep too small;  vin = 1.318: trouble with xl.xq1_1:npn13g2_nx_vbic-instance q.xl.xq1_1.qnpn13g2",
                     "dc simulation(s) aborted",
                     "Error: measure  vin_drop  when(WHEN) : out of interval"])
    assert spice.failure_reason(log) == (" doAnalyses: DC: Timestep too small; vin = 1.318: trouble with "
                                         "xl.xq1_1:npn13g2_nx_vbic-instance q.xl.xq1_1.qnpn13g2")
    assert spice.failure_reason("Note: all fine\nfatal: no models") == " fatal: no models"
    assert spice.failure_reason("Note: all fine") == ""


def test_part_loop_runs_the_loop_bench_alone_and_names_the_rest(monkeypatch):
    """`--part loop` (the compensation fault's rerun): only the AC jobs run, and every other
    bench of the form is a failed item of the run (a partial report, never a pass)."""
    seen = {}

    def fake_pmap(fn, items, jobs, what):
        seen["kinds"] = sorted({it[0] for it in items})
        return {it[:2] + ((it[4],) if it[0] == "ac" else ()): {"error": "not simulated in this test"}
                for it in items}
    monkeypatch.setattr(ldo, "pmap", fake_pmap)
    monkeypatch.setattr(ldo, "write_params", lambda *a, **k: None)
    rep = ldo.characterise(True, 1, part="loop")
    assert seen["kinds"] == ["ac"]
    failed = " ".join(rep["failed_items"])
    for what in ("dc tt", "startup tt", "step tt", "mc s1"):
        assert f"{what}" in failed and "did not run" in failed, what
    ldo.characterise(True, 1)
    assert seen["kinds"] == ["ac", "dc", "mc", "startup", "step"]
