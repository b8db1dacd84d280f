"""PLL (issue 5): the loop-design code, the lock analysis on synthetic edges (no ngspice), the
charge pump (ngspice, ~2 s each), and the CI reports (the pump's planted fault:
tests/faults/cp_pmos_mis_sized.patch, tests/run_faults.py)."""
import json
import math
import re

import numpy as np
import pytest

from vuoct8 import REPO, pll_cp, pll_design, pll_lock, pll_tr_lock, spec

REPORTS = REPO / "reports"
KIT_DEV = re.compile(r"^(sg13_lv_nmos|sg13_lv_pmos|cap_cmim|rppd|sg13g2_\w+|lo8_\w+)$")


def test_filter_meets_its_targets():
    # no tuning-port capacitance: the crossover is the cap FC_MAX
    f = pll_design.design_filter(360e6, 57)
    m = pll_design.margins(360e6, 57, f["r"], f["c1"], f["c2"])
    assert m["fc_hz"] == pytest.approx(pll_design.FC_MAX, rel=0.02)
    assert m["pm_deg"] == pytest.approx(pll_design.PM_DEG, abs=0.5)


def test_filter_counts_the_tuning_port_capacitance():
    cvar = 14e-12
    f = pll_design.design_filter(360e6, 57, cvar)
    assert f["c2"] == pytest.approx(pll_design.C2_MIN, rel=1e-6)
    m = pll_design.margins(360e6, 57, f["r"], f["c1"], f["c2"] + cvar)
    assert m["fc_hz"] == pytest.approx(f["fc_hz"], rel=0.02)
    assert m["pm_deg"] == pytest.approx(pll_design.PM_DEG, abs=0.5)
    # the earlier design (Cvar left out) with that capacitance on VC: little phase margin left
    g = pll_design.design_filter(360e6, 57, icp=100e-6)
    assert pll_design.margins(360e6, 57, g["r"], g["c1"], g["c2"] + cvar, icp=100e-6)["pm_deg"] < 30


def test_margins_detect_a_bad_filter():
    f = pll_design.design_filter(360e6, 57)
    # C2 as large as C1: the zero and pole coincide -> almost no phase margin
    m = pll_design.margins(360e6, 57, f["r"], f["c1"], f["c1"])
    assert m["pm_deg"] < 30


def test_linear_lock_time_grows_with_error():
    f = pll_design.design_filter(360e6, 57)
    a = pll_design.lock_time_linear(360e6, 57, f["r"], f["c1"], f["c2"], 1e-3)
    b = pll_design.lock_time_linear(360e6, 57, f["r"], f["c1"], f["c2"], 2e-2)
    assert 0 < a < b < 5e-6


def _edges(ferr_of_t, t_end=4e-6, pe0=0.0):
    t = np.arange(0, t_end, 1e-10)
    fr = pll_lock.FREF
    ref = 0.6 + 0.6 * np.tanh(50 * np.sin(2 * math.pi * fr * t))
    ph = np.cumsum(fr * (1 + ferr_of_t(t))) * 1e-10 + pe0
    div = 0.6 + 0.6 * np.tanh(50 * np.sin(2 * math.pi * ph))
    return t, ref, div


def test_lock_analysis_finds_settling():
    tau = 0.3e-6
    t, ref, div = _edges(lambda t: 1e-2 * np.exp(-t / tau))
    a = pll_lock.lock_analysis(t, ref, div, np.full_like(t, 0.5), 57, tref0=0.0)
    assert a["locked"]
    # frequency error 1e-2 exp(-t/tau) falls below 100 ppm at tau ln(100) (gate adds ~0.1 us)
    assert tau * math.log(100) - 0.1e-6 < a["lock_time_s"] < tau * math.log(100) + 0.6e-6


def test_lock_analysis_rejects_offset():
    t, ref, div = _edges(lambda t: np.full_like(t, 3e-4))
    a = pll_lock.lock_analysis(t, ref, div, np.full_like(t, 0.5), 57, tref0=0.0)
    assert not a["locked"]


def _pull_waves(f0, f1, v0, v1, n=58):
    """A synthetic short window: ring at f0 then f1 (after the reference starts), VC v0 -> v1."""
    L = pll_tr_lock
    t = np.arange(0, L.TREF0 + L.SHORT_WINDOW, 2e-12)
    f = np.where(t < L.TREF0 + 10e-9, f0, f1)
    out0 = 1 + 0.5 * np.sin(2 * math.pi * np.cumsum(f) * 2e-12)
    vc = np.where(t < L.TREF0 + 10e-9, v0, v1) + 0.05 * np.sin(2 * math.pi * f * t)   # RF ripple
    return t, {"v(out0)": out0, "v(vc)": vc}


@pytest.mark.parametrize("f0, f1, v0, v1, ok", [
    (2.35e9, 2.34e9, 0.50, 0.47, 1),      # above, pulled down, VC down: right
    (2.35e9, 2.36e9, 0.50, 0.53, 0),      # above, pushed further up: wrong
    (2.26e9, 2.27e9, 0.50, 0.53, 1),      # below, pulled up: right
    (2.26e9, 2.27e9, 0.50, 0.47, 0),      # frequency closer but VC moved the wrong way
    (2.26e9, 2.25e9, 0.50, 0.47, 0),      # below, pushed down: wrong
])
def test_pull_check_can_fail(f0, f1, v0, v1, ok):
    t, w = _pull_waves(f0, f1, v0, v1)
    r = pll_tr_lock.pull(t, w, 58, t[-1])
    assert r["f_start_hz"] == pytest.approx(f0, rel=2e-3)
    assert r["pull_ok"] == ok


def test_blocks_use_kit_and_stdcell_devices_only():
    for blk in ("lo8_cp", "lo8_pfd", "lo8_lf", "lo8_div", "lo8_buf", "lo8_pll"):
        for line in (REPO / f"blocks/{blk}/netlist/{blk}.spice").read_text().splitlines():
            s = line.strip()
            if not s or s[0] in "*." or s.startswith("+"):
                continue
            assert s[0] == "X", f"{blk}: not a subcircuit call: {s}"
            model = [w for w in s.split() if "=" not in w][-1]
            assert KIT_DEV.match(model), f"{blk}: {model}"


def test_cp_matches_at_tt(tmp_path):
    c = pll_cp.CORNERS["tt_27C_1.20V"]
    good = pll_cp.run_one("good", c, tmp_path)
    assert good["mismatch_pct"] < 5.0
    icp_ua = pll_design.ICP * 1e6      # the design's pump current (400 uA): the same -10/+20 % band
    assert 0.9 * icp_ua < good["iup_ua"][0] < 1.2 * icp_ua


def test_spec_rows_wired():
    rows = {r["id"]: r for r in spec.load_table()}
    assert rows["cp_mismatch"]["measure"] == ["pll_cp.mismatch_pct", "pll_cp_short.mismatch_pct"]
    assert rows["lock_time_behav"]["measure"] == ["pll_lock_behav.lock_time_us", "pll_lock_behav_ci.lock_time_us"]
    assert rows["ref_spur"]["measure"] == ["pll_lock_behav.ref_spur_dbc", "pll_lock_behav_ci.ref_spur_dbc"]
    assert rows["lock_time"]["measure"] == "pll_lock_tr.lock_time_us"
    assert rows["lock_pull_tr"]["measure"] == "pll_lock_tr_short.pull_ok"


def test_ci_reports(report):
    cp = report("pll_cp_short")
    assert cp["mismatch_pct"] is not None and cp["mc_samples"] >= 8
    # CI locks the slowest channel (N = 58) into its own report; the full form (`make
    # pll-lock-behav`, committed) holds all three channels: test_full_lock_behav below
    ci = report("pll_lock_behav_ci")
    assert set(ci["per_n"]) == {"58"}
    assert all(v.get("lock_time_s") is not None for v in ci["per_n"].values()), ci["per_n"]
    tr = report("pll_lock_tr_short")
    # the transistor loop (ring + buffer + stdcell divider + PFD/CP/filter), both sides
    assert set(tr["sides"]) == {"above", "below"}
    for side, r in tr["sides"].items():
        assert r["complete"] and r["side"] == side, (side, r)
        assert r["pull_ok"] == 1, (side, r)
    assert tr["pull_ok"] == 1


def test_full_lock_behav(long_report):
    """The full form (`make pll-lock-behav`, committed): all three channels, every one locks."""
    full = long_report("pll_lock_behav")
    if full is None:        # stale: long_report asserted lock_time_behav and ref_spur unmet
        return
    assert set(full["per_n"]) == {"56", "57", "58"}
    assert all(v.get("lock_time_s") is not None for v in full["per_n"].values()), full["per_n"]


def test_lock_time_row_fails_when_not_locked():
    # a complete transistor run that did not lock reports lock_time_us = inf (pll_tr_lock.full)
    row = {r["id"]: r for r in spec.load_table()}["lock_time"]
    assert spec.judge(row, float("inf")) == "FAIL"
    assert spec.judge(row, 1.0) == "PASS"
    # a figure that is no number is never a pass (nor a silent gap)
    assert spec.judge(row, float("nan")) == "INVALID"
    assert spec.judge(row, float("-inf")) == "INVALID"
    assert spec.judge(row, None) == "NOT MEASURED"


def _divider_logic(sa, sb, clocks=58 * 40):
    """Cycle model of lo8_div (prescaler /4/5 + Johnson program counter + swallow decode), from
    the equations in its netlist; returns the DIV (J0) rising-edge clock indices."""
    q1 = q2 = q3 = 0
    j = [0] * 7
    edges = []
    for k in range(clocks):
        s0 = (not j[0]) and (not j[6])
        s1 = j[0] and not j[1]
        mc = sa and (s0 or ((not sb) and s1))
        q1n, q2n, q3n = int(not (q2 or q3)), q1, int(q2 and mc)
        if q2 and not q2n:                 # counter clocked on Q2 falling
            j0_old = j[0]
            j = [int(not j[6])] + j[:6]
            if j[0] and not j0_old:
                edges.append(k)
        q1, q2, q3 = q1n, q2n, q3n
    return edges


@pytest.mark.parametrize("n", [56, 57, 58])
def test_divider_logic_divides_by_n(n):
    sa, sb = pll_tr_lock.SEL[n]
    e = np.diff(_divider_logic(bool(sa), bool(sb)))
    assert len(e) > 10 and set(e[2:]) == {n}


def test_stdcell_only_divider_fails_at_the_slow_corner(long_report):
    # the justification for lo8_div's own /4/5 prescaler (issue 5): the stdcell-only divider it
    # replaced does not divide by 58 at ss/wcs/125 C/1.08 V (`make pll-div-stdcell-slow`)
    ref = long_report("pll_div_stdcell_slow")
    if ref is None:         # not of this design: no row reads it, long_report asserted it is not counted
        return
    assert ref["conditions"]["divider"].endswith("lo8_div_stdcell_ref.spice")
    r = ref["per_n"]["58"]
    assert not r["ratio_ok"]
    assert r.get("ratio") is None or abs(r["ratio"] - 58) > 1
    assert r.get("ratio_from_high_time") is None or abs(r["ratio_from_high_time"] - 58) > 5


def test_own_divider_divides_at_the_slow_corner(long_report):
    # ... while lo8_div does (`make pll-div-slow`)
    d = long_report("pll_div_slow")
    if d is None:           # not of this design: no row reads it, long_report asserted it is not counted
        return
    ours = d["per_n"]["58"]
    assert ours["ratio_ok"] and abs(ours["ratio"] - 58) < 0.05


# ---------------------------------------------------------------- a failed run is never a pass (issue 23)
def test_cp_summary_names_a_failed_or_nan_sample(monkeypatch):
    from vuoct8 import pll_cp as cp
    corners = {k: cp.CORNERS[k] for k in ("tt_27C_1.20V", "ss_125C_1.08V")}

    def fake(figs):
        def pmap(fn, items, jobs, label, batch=None):
            return {(it[0], it[1]): dict(figs.get(it[1], dict(mismatch_pct=1.0, mismatch_signed_pct=1.0)))
                    for it in items}
        return pmap
    monkeypatch.setattr(cp, "pmap", fake({}))
    rep = cp.characterise(2, corners, 1, tag="_test")
    assert rep["failed_items"] == [] and rep["mismatch_pct"] == 1.0
    # the worst sample NaN (after smaller ones: Python's max would skip it) and a job failed
    monkeypatch.setattr(cp, "pmap", fake({"ss_s2": dict(mismatch_pct=float("nan"), mismatch_signed_pct=float("nan")),
                                          "tt_27C_1.20V": dict(error="cp_dc.cir: ngspice failed")}))
    rep = cp.characterise(2, corners, 1, tag="_test")
    assert rep["failed_items"] == ["pll_cp corner tt_27C_1.20V: cp_dc.cir: ngspice failed",
                                   "pll_cp mismatch_pct ss_s2: NaN"]
    assert rep["mismatch_corners_pct"] == 1.0 and rep["mismatch_pct"] == 1.0


def test_cp_report_with_a_failed_item_is_not_a_pass(tmp_path):
    from vuoct8 import failed
    row = [dict(r, measure=["pll_cp.mismatch_pct"]) for r in spec.load_table() if r["id"] == "cp_mismatch"]
    failed.write(tmp_path / "pll_cp.json", dict(mismatch_pct=1.0, failed_items=[]))
    assert spec.evaluate(row, reports=tmp_path)[0]["status"] == "PASS"
    failed.write(tmp_path / "pll_cp.json", dict(mismatch_pct=1.0, failed_items=["pll_cp mismatch_pct ss_s2: NaN"]))
    assert spec.evaluate(row, reports=tmp_path)[0]["status"] != "PASS"


def test_behav_summary_worst_and_failed_channels():
    def run(lt, spur, i):
        return dict(locked=True, lock_time_s=lt, ref_spur_dbc=spur, i_supply_locked_a=dict(pfd=i, cp=i))
    res = {56: run(1.2e-6, -90.0, 4e-4), 57: run(1.5e-6, -84.0, 5e-4), 58: run(1.4e-6, -88.0, 3e-4)}
    s = pll_lock.behav_summary(res, [56, 57, 58])
    assert s["lock_time_us"] == pytest.approx(1.5) and s["ref_spur_dbc"] == -84.0
    assert s["i_pfd_cp_ma"] == pytest.approx(1.0) and s["failed_items"] == []
    res[57]["ref_spur_dbc"] = float("nan")               # the worst channel's spur: named, not skipped
    res[58] = dict(locked=False, reason="too few edges")  # ended unlocked: never (+inf), and named
    res[56] = dict(n=56, error="N=56: every solver setting failed")
    s = pll_lock.behav_summary(res, [56, 57, 58])
    assert math.isinf(s["lock_time_us"]) and s["ref_spur_dbc"] is None
    assert s["failed_items"] == ["pll_lock N=56: N=56: every solver setting failed",
                                 "pll_lock N=58: not locked (too few edges)",
                                 "pll_lock N=57: ref_spur_dbc NaN"]


def test_div_summary_names_a_missing_current():
    from vuoct8 import pll_tr
    rs = [dict(n=56, i_div_ma=0.2, i_buf_ma=1.3), dict(n=57, i_div_ma=0.25, i_buf_ma=None),
          dict(n=58, error="x.cir: ngspice failed", ratio_ok=False)]
    s = pll_tr.div_summary(rs, "tt")
    assert s["i_div_ma"] == 0.25 and s["i_buf_ma"] == 1.3
    assert s["failed_items"] == ["pll_div tt N=58: x.cir: ngspice failed",
                                 "pll_div tt i_buf_ma N=57: no value (None)"]
    assert pll_tr.div_summary(rs[:1], "tt")["failed_items"] == []
