"""Every worst the regulator, the PLL, the wiring check, the layout balance and the judge report,
on unequal inputs in both orders, and the multi-item rows caught by one item just past (issue 38).

Part 1 (both orders): each summary gets unequal figures, once in the given order and once
reversed (conditions, channels, samples, the VCTRL sweep, the report keys), and must return
the planted extreme: a `max` and a `min` that changed places inside the function, or a pick
of the first or last item, gives another figure. Where a worst is taken over two terms (the
DC conditions and the Monte Carlo; the corners and the samples; a row's low and high side)
each term holds the extreme in a case of its own.

Part 2 (one item just past): rows cp_mismatch and vdd, one VCTRL point of one sample (one
condition, one side of the band) 1e-6 relative past the limit of the table (STEP, as in
tests/test_spec.py) while every other item passes, run through the project's own summary and
judged, FAIL; the same point 1e-6 inside, PASS.

No ngspice runs: the charge pump's DC sweeps are synthetic (the simulator and the process
pool are monkeypatched), every other function takes its jobs' results as arguments.
"""
import copy
import json
from pathlib import Path

import numpy as np
import pytest

from vuoct8 import REPO, failed, ldo, pll_design, pll_lock, pll_tr, report, spec, wiring
from vuoct8 import pll_cp as cp
from vuoct8.layout import balance

STEP = 1e-6            # "just past" / "just inside": 1e-6 relative (tests/test_spec.py)
ROWS = spec.load_table()       # the spec table, parsed once (the limits are read from it)
ORDERS = pytest.mark.parametrize("order", ["given", "reversed"])


def _ordered(seq, order):
    seq = list(seq)
    return seq if order == "given" else seq[::-1]


@pytest.fixture(autouse=True, scope="module")
def _table_and_digest_once():
    """Speed (CI time): the spec table is parsed once (PyYAML takes ~0.3 s a parse; the code
    under test reads it through spec.row/load_table, here served a fresh copy of the one
    parse), and a stamp's design digest (hashing the design files, parsing the measuring code:
    up to ~0.4 s a report) is computed once per set and reused for the stamps written and
    checked: these tests write many stamped reports of one unchanged tree. The stamps
    themselves (stale, partial, another design) are tests/test_spec.py's."""
    real_digest, digests = report.design_digest, {}
    real_table, tables = spec.load_table, {str(spec.TABLE): ROWS}

    def digest_once(sets, root=REPO):
        key = (tuple(sets), str(root))
        if key not in digests:
            digests[key] = real_digest(sets, root)
        return digests[key]

    def table_once(path=spec.TABLE):
        key = str(path)
        if key not in tables:
            tables[key] = real_table(path)
        return copy.deepcopy(tables[key])
    with pytest.MonkeyPatch.context() as mp:
        mp.setattr(report, "design_digest", digest_once)
        mp.setattr(spec, "load_table", table_once)
        yield


def _row(rid):
    """A copy of the table's row `rid` (spec.row, without parsing the table again)."""
    rows = [r for r in ROWS if r["id"] == rid]
    assert len(rows) == 1, rid
    return copy.deepcopy(rows[0])


def _write(folder, stem, data):
    """A stamped report folder/<stem>.json (the judge counts only stamped reports)."""
    failed.write(Path(folder) / f"{stem}.json", data)


# ================================================================== the regulator (vuoct8/ldo.py)
COND = tuple(ldo.SHORT)                 # tt, slow, fast, hot: the short form's conditions
SEEDS = (1, 2, 3)
RAMPS = (10e-6, 100e-9)                 # the two start-up ramps summarise and condition_report read
LIM = ldo.LIMITS                        # the regulator's limits, read from the spec table
MID = (LIM["vout_min"] + LIM["vout_max"]) / 2
HALF = (LIM["vout_max"] - LIM["vout_min"]) / 2
# the DC figures a spec row reads and the pick that makes each one's worst
DC_PICKS = {"vout_min": min, "vout_max": max, "vin_ok": min, "dropout_mv": max,
            "load_reg_mv": max, "line_reg_mv": max, "iq_ma": max}


def _dc_default(i):
    """Condition i's DC figures: all within the limits, unequal between conditions."""
    return dict(vout_min=MID - HALF * (0.20 + 0.05 * i), vout_max=MID + HALF * (0.20 + 0.05 * i),
                vin_ok=1, dropout_mv=LIM["dropout_mv"] * (0.30 + 0.05 * i),
                load_reg_mv=LIM["load_reg_mv"] * (0.30 + 0.05 * i),
                line_reg_mv=LIM["line_reg_mv"] * (0.30 + 0.05 * i),
                iq_ma=LIM["iq_ma"] * (0.30 + 0.05 * i))


def _dc_planted(key, target):
    """{condition: value} of `key`: the worst (by its pick) at `target`, the opposite extreme
    at another condition, every value different (a flag: 0 at the target, 1 elsewhere)."""
    others = [n for n in COND if n != target]
    if key == "vin_ok":
        return {n: (0 if n == target else 1) for n in COND}
    if key.startswith("vout"):
        sign = -1 if DC_PICKS[key] is min else 1
        vals = [MID + sign * HALF * f for f in (0.9, 0.1, 0.5, 0.3)]
    else:
        vals = [LIM[key] * f for f in (0.9, 0.1, 0.5, 0.3)]
    return dict(zip([target] + others, vals))


def _ldo_jobs(conds=COND, seeds=SEEDS, dc=None, pm=None, psrr=None, peak=None, mc=None):
    """The jobs' results of a short run (what ldo.characterise hands to summarise), built in the
    order of `conds` and `seeds`. Overrides: dc {cond: {key: v}}, pm {(cond, vin, load index): deg},
    psrr {(cond, vin, key): dB}, peak {(cond, ramp): V}, mc {seed: {key: v}}."""
    dc, pm, psrr, peak, mc = dc or {}, pm or {}, psrr or {}, peak or {}, mc or {}
    res = {}
    for n in conds:
        i = COND.index(n)
        res[("dc", n)] = dict(_dc_default(i), **dc.get(n, {}), seconds=1.0)
        for j, vin in enumerate(ldo.AC_VINS):
            pms = [pm.get((n, vin, k), LIM["pm_min_deg"] + 20 + 3 * i + j + k)
                   for k in range(len(ldo.AC_LOADS))]
            ps = {key: psrr.get((n, vin, key), LIM[key] - 10 - i - 0.5 * j)
                  for key in ("psrr_1m_db", "psrr_40m_db")}
            res[("ac", f"{n}_{vin:.2f}V", vin)] = dict(pm_deg=pms, ugf_hz=[1e6] * len(pms),
                                                       t0_db=[60.0] * len(pms), **ps, seconds=1.0)
        for r in RAMPS:
            res[("startup", f"{n}_{r:g}", r)] = dict(peak_v=peak.get((n, r), MID + 0.01 * i + 0.001 * RAMPS.index(r)),
                                                    final_v=MID)
    res[("step", "tt")] = dict(vo_pre=MID)
    for s in seeds:
        base = dict(vout=MID + HALF * 0.01 * s, vout_0=MID, vout_min=MID - HALF * (0.10 + 0.01 * s),
                    vout_max=MID + HALF * (0.10 + 0.01 * s))
        res[("mc", f"s{s}", s)] = dict(base, **mc.get(s, {}))
    return res


def _summarise(order, **kw):
    conds, seeds = _ordered(COND, order), _ordered(SEEDS, order)
    res = _ldo_jobs(conds, seeds, **kw)
    if order == "reversed":
        res = dict(reversed(list(res.items())))
    rep = ldo.summarise(res, {n: ldo.SHORT[n] for n in conds}, seeds, True, 1.0)
    # a complete run: the figure below is the worst of every item, none dropped as failed
    assert rep["failed_items"] == []
    return rep


@ORDERS
@pytest.mark.parametrize("target", ["tt", "hot"])
@pytest.mark.parametrize("key", list(DC_PICKS))
def test_ldo_summarise_dc_worst_is_the_planted_condition_in_both_orders(order, target, key):
    vals = _dc_planted(key, target)
    rep = _summarise(order, dc={n: {key: v} for n, v in vals.items()})
    # the DC term wins for vout (the Monte Carlo's samples stay well inside the DC extremes)
    assert rep[key] == vals[target]
    assert rep[key] == DC_PICKS[key](vals.values()) != ({min: max, max: min}[DC_PICKS[key]])(vals.values())


@ORDERS
@pytest.mark.parametrize("key,pick", [("vout_min", min), ("vout_max", max)])
def test_ldo_summarise_vout_worst_can_come_from_the_monte_carlo_term(order, key, pick):
    """vout_min/vout_max are the worst of two terms (DC conditions, Monte Carlo samples): a
    sample past every condition is the figure."""
    sign = -1 if pick is min else 1
    planted = MID + sign * HALF * 0.95
    rep = _summarise(order, mc={1: {key: planted}, 3: {key: MID + sign * HALF * 0.05}})
    assert rep[key] == planted
    # and the condition term alone stays what the conditions give
    worst_dc = pick(_dc_default(i)[key] for i in range(len(COND)))
    assert sign * (planted - worst_dc) > 0 and ldo.mc_report(rep)[key] == planted


@ORDERS
@pytest.mark.parametrize("where", [(ldo.VLO, 0), (ldo.VHI, len(ldo.AC_LOADS) - 1)],
                         ids=["lowest_rail_no_load", "highest_rail_full_load"])
@pytest.mark.parametrize("target", ["tt", "hot"])
def test_ldo_summarise_phase_margin_is_the_least_over_rails_loads_and_conditions(order, where, target):
    vin, k = where
    planted = LIM["pm_min_deg"] + 1.5          # below every default margin (>= limit + 20)
    rep = _summarise(order, pm={(target, vin, k): planted, ("fast", ldo.VNOM, 1): LIM["pm_min_deg"] + 90})
    assert rep["per_condition"][target]["pm_min_deg"] == planted
    assert rep["pm_min_deg"] == planted
    # another condition's least margin is its own (20 + 3 i over the limit at VLO, load 0)
    other = "slow"
    assert rep["per_condition"][other]["pm_min_deg"] == LIM["pm_min_deg"] + 20 + 3 * COND.index(other)


@ORDERS
@pytest.mark.parametrize("key", ["psrr_1m_db", "psrr_40m_db"])
@pytest.mark.parametrize("target", ["tt", "hot"])
def test_ldo_summarise_psrr_is_the_greatest_at_the_nominal_rail(order, key, target):
    """The row reads the worst (greatest, least negative) PSRR over the conditions at the
    nominal rail; a figure at the lowest rail is reported in psrr_*_all_vin, never judged."""
    planted = LIM[key] - 1.0                   # above every other condition's nominal-rail figure
    low_rail = LIM[key] + 5.0                  # worse still, at VLO of another condition
    other = "slow" if target != "slow" else "fast"
    rep = _summarise(order, psrr={(target, ldo.PSRR_VIN, key): planted, (other, ldo.VLO, key): low_rail})
    assert rep[key] == planted
    assert rep["per_condition"][target][key] == planted
    assert rep["per_condition"][other][f"{key}_all_vin"] == low_rail      # max over the rails
    assert rep["per_condition"][target][f"{key}_all_vin"] == planted


@ORDERS
@pytest.mark.parametrize("ramp", RAMPS, ids=["slow_ramp", "fast_ramp"])
@pytest.mark.parametrize("target", ["tt", "hot"])
def test_ldo_start_up_peak_is_the_greatest_over_ramps_and_conditions(order, ramp, target):
    planted = MID + 0.2
    rep = _summarise(order, peak={(target, ramp): planted, ("fast", ramp): MID - 0.3})
    assert rep["startup_peak_v"] == planted
    # condition_report (reports/ldo_<condition>.json): the worst of the condition's two ramps
    assert ldo.condition_report(rep["per_condition"][target])["startup_peak_v"] == planted
    other = "slow"
    own = max(MID + 0.01 * COND.index(other) + 0.001 * j for j in range(len(RAMPS)))
    assert ldo.condition_report(rep["per_condition"][other])["startup_peak_v"] == own


@ORDERS
@pytest.mark.parametrize("ramp", RAMPS, ids=["slow_ramp", "fast_ramp"])
def test_ldo_condition_report_start_up_worst_in_both_orders(order, ramp):
    """condition_report on its own (an entry written by other code than summarise): the
    greatest peak of the two ramps, whichever ramp and whatever the dict's order."""
    peaks = {r: (1.25 if r == ramp else 0.8) for r in RAMPS}
    p = dict(corner=ldo.SHORT["tt"], dc=_dc_default(0),
             startup={f"{r:g}": dict(peak_v=peaks[r]) for r in _ordered(RAMPS, order)})
    c = ldo.condition_report(p)
    assert c["startup_peak_v"] == 1.25 and c["failed_items"] == []
    # the DC keys pass through (the seven DC figures a row reads)
    assert len(DC_PICKS) == 7 and {k: c[k] for k in DC_PICKS} == {k: _dc_default(0)[k] for k in DC_PICKS}


@ORDERS
def test_ldo_mc_report_extremes_and_bounds_come_from_the_right_lists(order):
    """mc_report: vout_min is the least sample of vout_min, vout_max the greatest of vout_max,
    and the 3-sigma bounds come from those two lists (not vout, not each other's)."""
    seeds = _ordered(SEEDS, order)
    # per seed; each list has its extreme at another sample and a spread of its own
    table = {1: dict(vout=1.000, vout_min=0.985, vout_max=1.010),
             2: dict(vout=1.004, vout_min=0.995, vout_max=1.024),
             3: dict(vout=0.998, vout_min=0.990, vout_max=1.012)}
    rep = {"mc": dict(seeds=seeds, **{k: [table[s][k] for s in seeds] for k in ("vout", "vout_min", "vout_max")},
                      vout_0=[1.0] * len(seeds))}
    m = ldo.mc_report(rep)
    assert m["vout_min"] == 0.985 and m["vout_max"] == 1.024 and m["failed_items"] == []
    lo = np.array([0.985, 0.995, 0.990])
    hi = np.array([1.010, 1.024, 1.012])
    assert m["vout_min3s"] == pytest.approx(lo.mean() - 3 * lo.std(ddof=1), rel=1e-12)
    assert m["vout_max3s"] == pytest.approx(hi.mean() + 3 * hi.std(ddof=1), rel=1e-12)


# ---------------------------------------------------------------- row vdd: one condition just past
def _vdd_reports(tmp_path, rep):
    """The reports the row reads, stamped in tmp_path: ldo_<condition>.json and ldo_mc.json
    (split_reports, the short form) and the summary as ldo.json (in the flow the full run's
    summary; here the short run's stands in for it: the same keys)."""
    out = dict(ldo.split_reports(rep, True), ldo=rep)
    for stem, data in out.items():
        _write(tmp_path, stem, data)
    return set(out)


@pytest.mark.parametrize("past,status", [(True, "FAIL"), (False, "PASS")], ids=["just_past", "just_inside"])
@pytest.mark.parametrize("target", ["tt", "hot"])
@pytest.mark.parametrize("side", ["min", "max"])
def test_vdd_one_condition_just_past_one_side_fails_the_row(tmp_path, side, target, past, status):
    row = _row("vdd")
    lim = row["limit"][side]
    out = -1 if side == "min" else 1           # the direction past this side of the band
    scaled = lim + out * (1 if past else -1) * STEP * abs(lim)
    key = f"vout_{side}"
    rep = _summarise("given", dc={target: {key: scaled / row["scale"]}})
    assert rep[key] == scaled / row["scale"]
    assert spec.judge(row, rep[key] * row["scale"]) == status
    written = _vdd_reports(tmp_path, rep)
    # the row's keys whose reports this run writes (the full Monte Carlo and the ring are not run)
    judged = dict(row, measure=[k for k in row["measure"] if k.partition(".")[0] in written])
    assert len(judged["measure"]) == 2 * len(COND) + 2 + 2
    r = spec.evaluate(rows=[judged], reports=tmp_path)[0]
    assert r["status"] == status and r["value"] == pytest.approx(scaled, rel=1e-12)
    # every other item passes: only the planted condition (and the summary's worst of it) is off
    off = sorted(e["key"] for e in r["each"] if not spec.passes(row, e["value"]))
    assert len(r["each"]) == len(judged["measure"])
    assert off == (sorted([f"ldo_{target}.{key}", f"ldo.{key}"]) if past else [])


# ================================================================== the charge pump (vuoct8/pll_cp.py)
I0 = 400e-6                                         # the pump's current (10 uA x 40)
NPTS = 41                                           # points of the DC sweep over VCTRL
CP_LIM = _row("cp_mismatch")["limit"]["max"]    # in the row's unit (scale applied below)


def _bell(a):
    """A mismatch profile (%) over VCTRL: `a` at mid-range, a/2 at both ends."""
    mid, span = (cp.VLO + cp.VHI) / 2, (cp.VHI - cp.VLO) / 2
    return lambda v: a * (1 - 0.5 * ((v - mid) / span) ** 2)


def _with_point(f, v_at, pct):
    """Profile f with one VCTRL point (the sweep's point at v_at) set to pct."""
    return lambda v: np.where(np.isclose(v, v_at, rtol=0, atol=1e-9), pct, f(v))


def _fake_cp(monkeypatch, profiles, reverse_sweep=False):
    """ngspice replaced for pll_cp.run_one: each job's sweep files hold I_up and I_dn over
    VCTRL with the job's mismatch profile ((I_up - I_dn) / mean, %); the jobs run in this
    process (pmap), so run_one's own reduction over VCTRL and characterise's over the jobs run."""
    v = np.linspace(cp.VLO, cp.VHI, NPTS)
    v = v[::-1] if reverse_sweep else v

    def read(path):
        path = Path(path)
        r = np.asarray(profiles[path.parent.name](v), dtype=float) / 100
        idn = I0 * (1 + 0.1 * (v - 0.5))            # unequal over VCTRL: idn_ua's min and max differ
        iup = idn * (1 + r / 2) / (1 - r / 2)       # (iup - idn) / ((iup + idn) / 2) = r
        return v, dict(cp_up=iup, cp_dn=idn, cp_both=iup - idn, cp_off=np.full_like(v, 1e-9))[path.stem]
    monkeypatch.setattr(cp.spice, "fill", lambda text, **kw: "* no deck: the simulator is replaced")
    monkeypatch.setattr(cp.spice, "run", lambda deck, rd=None, name="deck": {"idd": -50e-6})
    monkeypatch.setattr(cp, "mc_wrap", lambda d, seed, rd, name: d)
    monkeypatch.setattr(cp, "_read", read)
    monkeypatch.setattr(cp, "pmap", lambda fn, items, jobs, label, batch=None: dict(fn(it) for it in items))


def _cp_profiles(order):
    """Default profiles of the short corners and 3 samples at each Monte Carlo condition: all
    unequal and within the limit; the samples' values reversed over the seeds in the reversed
    order. Returns ({job: profile}, {job: peak %})."""
    corners = list(cp.SHORT_CORNERS)
    peaks = {n: CP_LIM * f for n, f in zip(corners, (0.10, 0.15, 0.20, 0.25, 0.30))}
    for cn, fs in (("tt", (0.12, 0.22, 0.32)), ("ss", (0.18, 0.28, 0.38))):
        peaks.update({f"{cn}_s{s}": CP_LIM * f for s, f in zip(SEEDS, _ordered(fs, order))})
    return {n: _bell(a) for n, a in peaks.items()}, peaks


@ORDERS
@pytest.mark.parametrize("term,sign,v_end", [("corner", -1, "hi"), ("mc", 1, "lo")],
                         ids=["corner_term_up_weaker_at_0.7V", "mc_term_up_stronger_at_0.3V"])
def test_cp_worst_mismatch_over_vctrl_samples_and_corners_in_both_orders(monkeypatch, order, term, sign, v_end):
    """The row's figure is max over corners and samples of each job's max |mismatch| over
    VCTRL: a planted point at one end of the sweep of one job (a corner, or a sample) is the
    figure; every other job's worst is its own mid-range peak."""
    profiles, peaks = _cp_profiles(order)
    v_at = cp.VHI if v_end == "hi" else cp.VLO
    # the planted job: the first corner, or the first sample of tt (its first seed in the
    # given order, the last in the reversed)
    job = list(cp.SHORT_CORNERS)[0] if term == "corner" else f"tt_s{_ordered(SEEDS, order)[0]}"
    planted = 0.6 * CP_LIM
    profiles[job] = _with_point(profiles[job], v_at, sign * planted)
    _fake_cp(monkeypatch, profiles, reverse_sweep=order == "reversed")
    corners = {n: cp.SHORT_CORNERS[n] for n in _ordered(cp.SHORT_CORNERS, order)}
    rep = cp.characterise(len(SEEDS), corners, 1, tag="_worst_orders")
    assert rep["failed_items"] == []
    assert rep["mismatch_pct"] == pytest.approx(planted, rel=1e-9)
    corner_worst = planted if term == "corner" else max(peaks[n] for n in cp.SHORT_CORNERS)
    mc_worst = planted if term == "mc" else max(peaks[f"{cn}_s{s}"] for cn in ("tt", "ss") for s in SEEDS)
    assert rep["mismatch_corners_pct"] == pytest.approx(corner_worst, rel=1e-9)
    assert rep["mismatch_mc_pct"] == pytest.approx(mc_worst, rel=1e-9)
    # the job's own figure: the planted end of the sweep, its sign kept beside the magnitude
    d = rep["per_corner"][job] if term == "corner" else rep["mc_detail"]["tt"][int(job[-1]) - 1]
    assert d["at_v"] == pytest.approx(v_at) and d["mismatch_signed_pct"] == pytest.approx(sign * planted, rel=1e-9)
    # a job without a planted point: its worst is its mid-range peak, not an end (a/2)
    other = rep["per_corner"][list(cp.SHORT_CORNERS)[-1]]
    assert other["mismatch_pct"] == pytest.approx(peaks[list(cp.SHORT_CORNERS)[-1]], rel=1e-9)
    # the currents' range over VCTRL: [least, greatest]
    assert other["idn_ua"] == pytest.approx([I0 * 0.98 * 1e6, I0 * 1.02 * 1e6], rel=1e-9)


@pytest.mark.parametrize("past,status", [(True, "FAIL"), (False, "PASS")], ids=["just_past", "just_inside"])
@pytest.mark.parametrize("sign", [1, -1], ids=["up_stronger", "up_weaker"])
@pytest.mark.parametrize("end", ["low", "high"])
def test_cp_mismatch_one_vctrl_point_of_one_sample_just_past_the_limit(tmp_path, monkeypatch, end, sign, past, status):
    """Row cp_mismatch: one point (the low or the high end of the row's VCTRL range) of one
    Monte Carlo sample 1e-6 past the limit, every other point, sample and corner within it:
    pll_cp's summary carries it to the report and the judge fails the row; 1e-6 inside passes.
    The pump takes |mismatch|: up weaker than down is caught the same."""
    row = _row("cp_mismatch")
    lo, hi = row["at"]["vctrl"]
    assert (lo, hi) == (cp.VLO, cp.VHI)          # the bench sweeps the row's range
    v_at = lo if end == "low" else hi
    lim = row["limit"]["max"]
    scaled = lim * (1 + (STEP if past else -STEP))
    profiles, peaks = _cp_profiles("given")
    assert max(peaks.values()) < 0.5 * lim       # every other item well within the limit
    job = "ss_s2"
    profiles[job] = _with_point(profiles[job], v_at, sign * scaled / row["scale"])
    _fake_cp(monkeypatch, profiles)
    rep = cp.characterise(len(SEEDS), dict(cp.SHORT_CORNERS), 1, tag="_worst_orders")
    assert rep["failed_items"] == []
    d = rep["mc_detail"]["ss"][1]
    assert d["at_v"] == pytest.approx(v_at) and np.sign(d["mismatch_signed_pct"]) == sign
    assert spec.judge(row, rep["mismatch_pct"] * row["scale"]) == status
    cp.write(rep, "pll_cp", folder=tmp_path)     # the project's writer: a stamped report
    judged = dict(row, measure=["pll_cp.mismatch_pct"])
    r = spec.evaluate(rows=[judged], reports=tmp_path)[0]
    assert r["status"] == status and r["value"] == pytest.approx(scaled, rel=1e-12)


# ================================================================== PLL lock and divider
NS = list(pll_design.NS)


def _lock_run(lt_us, spur, i_pfd, i_cp):
    return dict(locked=True, lock_time_s=lt_us * 1e-6, ref_spur_dbc=spur,
                i_supply_locked_a=dict(pfd=i_pfd, cp=i_cp))


@ORDERS
@pytest.mark.parametrize("case", [0, 1])
def test_behav_summary_each_worst_at_its_own_channel_in_both_orders(order, case):
    """Lock time, spur and PFD+CP current each worst at a different channel (rotated between
    the cases); the current's worst is that of the sum, not of one part."""
    lt, spur = [1.9, 1.2, 1.5], [-80.0, -95.0, -70.0]
    # channel 0 has the largest single part (0.9 mA), channel 1 the largest sum (1.3 mA)
    cur = [(0.9e-3, 0.1e-3), (0.6e-3, 0.7e-3), (0.2e-3, 0.3e-3)]
    rot = lambda xs: xs[case:] + xs[:case]     # noqa: E731
    lt, spur, cur = rot(lt), rot(spur), rot(cur)
    res = {n: _lock_run(lt[k], spur[k], *cur[k]) for k, n in enumerate(NS)}
    ns = _ordered(NS, order)
    s = pll_lock.behav_summary({n: res[n] for n in ns}, ns)
    assert s["failed_items"] == []
    assert s["lock_time_us"] == pytest.approx(1.9, rel=1e-12)
    assert s["ref_spur_dbc"] == -70.0
    assert s["i_pfd_cp_ma"] == pytest.approx(1.3, rel=1e-12)


@ORDERS
@pytest.mark.parametrize("case", [0, 1])
def test_div_summary_greatest_currents_at_different_channels_in_both_orders(order, case):
    div, buf = [0.31, 0.22, 0.27], [1.1, 1.4, 1.25]
    if case:                                    # the extremes at the other ends
        div, buf = div[::-1], buf[::-1]
    rs = [dict(n=n, i_div_ma=div[k], i_buf_ma=buf[k]) for k, n in enumerate(NS)]
    s = pll_tr.div_summary(_ordered(rs, order), "tt")
    assert s["failed_items"] == []
    assert s["i_div_ma"] == 0.31 and s["i_buf_ma"] == 1.4


# ================================================================== wiring estimate (vuoct8/wiring.py)
WIRING_LIM = _row("wiring_estimate")["limit"]["max"]     # %
LAYOUT_FF = {"drain": 490.0, "gate_tank": 400.0, "pair_gate": 190.0, "source": 300.0}


def _wiring_files(tmp_path, est_dev_pct, order):
    """The committed estimate and a stamped pex_balance report in tmp_path, kinds in `order`;
    est_dev_pct {kind: deviation of the estimate from the layout, % of the layout}."""
    kinds = _ordered(LAYOUT_FF, order)
    est = {k: LAYOUT_FF[k] * (1 + est_dev_pct.get(k, 0.0) / 100) for k in kinds}
    w = tmp_path / "wiring.json"
    w.write_text(json.dumps({"c_fF": est}))
    b = tmp_path / "pex_balance.json"
    report.write(b, {"kinds": {k: {"mean_fF": LAYOUT_FF[k], "spread_pct": 1.0} for k in kinds}})
    return b, w


@ORDERS
@pytest.mark.parametrize("sign", [1, -1], ids=["estimate_high", "estimate_low"])
def test_wiring_worst_kind_is_the_greatest_absolute_deviation_in_both_orders(tmp_path, monkeypatch, order, sign):
    """wiring_check.json's worst_abs_dev_pct: the greatest |deviation| over the kinds, with a
    deviation of the other sign nearly as large beside it; `check` names exactly the kinds
    past the row's limit."""
    monkeypatch.delenv(report.OUT_ENV, raising=False)
    monkeypatch.setattr(report, "REPORTS", tmp_path)
    dev = {"drain": sign * 1.8 * WIRING_LIM, "gate_tank": -sign * 1.5 * WIRING_LIM,
           "pair_gate": sign * 0.2 * WIRING_LIM, "source": -sign * 0.1 * WIRING_LIM}
    b, w = _wiring_files(tmp_path, dev, order)
    rep = wiring.write_report(bal_path=b, path=w)
    assert rep["failed_items"] == []
    assert rep["worst_abs_dev_pct"] == pytest.approx(1.8 * WIRING_LIM, rel=1e-9)
    assert sorted(k for k, _, _ in wiring.check(bal_path=b, path=w)) == ["drain", "gate_tank"]


@pytest.mark.parametrize("past,status", [(True, "FAIL"), (False, "PASS")], ids=["just_past", "just_inside"])
@pytest.mark.parametrize("sign", [1, -1], ids=["estimate_high", "estimate_low"])
def test_wiring_one_kind_just_past_the_limit(tmp_path, monkeypatch, sign, past, status):
    """Row wiring_estimate: one kind 1e-6 past the row's limit (either sign), the others
    within: the row fails and `check` names that kind alone; 1e-6 inside passes."""
    monkeypatch.delenv(report.OUT_ENV, raising=False)
    monkeypatch.setattr(report, "REPORTS", tmp_path)
    row = _row("wiring_estimate")
    dev_pct = sign * WIRING_LIM * (1 + (STEP if past else -STEP)) / row["scale"]
    dev = {"gate_tank": dev_pct, "drain": 0.5 * WIRING_LIM, "pair_gate": -0.4 * WIRING_LIM}
    b, w = _wiring_files(tmp_path, dev, "given")
    rep = wiring.write_report(bal_path=b, path=w)
    assert rep["worst_abs_dev_pct"] == pytest.approx(abs(dev_pct), rel=1e-9)
    assert [k for k, _, _ in wiring.check(bal_path=b, path=w)] == (["gate_tank"] if past else [])
    r = spec.evaluate(rows=[row], reports=tmp_path)[0]
    assert r["status"] == status


# ================================================================== layout balance (layout/balance.py)
# per core k (P node, N node) of the drains: the greatest C (130 fF) at a P node, the least
# (100 fF) at an N node, the largest P/N difference 12 fF (P above N) beside one of 8 fF the
# other way; in the reversed order the cores come in reverse and P and N swap places
DRAIN_PN = [(130.0, 125.0), (110.0, 118.0), (115.0, 115.0), (112.0, 100.0)]


@ORDERS
def test_balance_spread_and_worst_pn_in_both_orders(order):
    pairs = DRAIN_PN if order == "given" else [(q, p) for p, q in DRAIN_PN[::-1]]
    n = balance.N
    assert len(pairs) == n
    lines = []
    for k, (p, q) in enumerate(pairs):
        lines += [f"CP{k} OUT{k} VSS {p}e-15", f"CN{k} OUT{k + n} VSS {q}e-15"]
    d = balance.balance("\n".join(_ordered(lines, order)))
    dr = d["kinds"]["drain"]
    mean = sum(sum(pq) for pq in DRAIN_PN) / (2 * n)
    assert dr["max_fF"] == 130.0 and dr["min_fF"] == 100.0
    assert dr["spread_pct"] == pytest.approx(100 * 30.0 / mean, abs=0.01)
    assert dr["eff_spread_pct"] == pytest.approx(100 * 30.0 / mean, abs=0.01)   # to VSS: C_eff = C
    assert dr["worst_pn_pct"] == pytest.approx(100 * 12.0 / mean, abs=0.01)
    # the worst P/N is signed in the per-core list: P above N in the given order, below in the reversed
    signed = (1 if order == "given" else -1) * 100 * 12.0 / mean
    assert max(dr["pn_diff_pct"].values(), key=abs) == pytest.approx(signed, abs=0.01)
    assert not any(t.startswith("pex_balance drain") for t in d["failed_items"])


# ================================================================== the judge's pick (vuoct8/spec.py)
def _fig(row, side, frac):
    """A figure `frac` of the limit's size past the `side` of the row's limit (inside for
    frac < 0), in the row's unit."""
    lim = row["limit"][side]
    size = abs(lim) if lim else 1.0
    return lim + (1 if side == "max" else -1) * frac * size


# (row id, {stem: (side, frac)}, stem picked, status)
PICK_CASES = [
    ("cp_mismatch", {"a": ("max", -0.5), "b": ("max", -0.1), "c": ("max", -0.3)}, "b", "PASS"),
    ("cp_mismatch", {"a": ("max", 0.2), "b": ("max", -0.1), "c": ("max", 0.4)}, "c", "FAIL"),
    ("ldo_pm", {"a": ("min", -0.5), "b": ("min", -0.1), "c": ("min", -0.3)}, "b", "PASS"),
    ("ldo_pm", {"a": ("min", 0.2), "b": ("min", -0.1), "c": ("min", 0.4)}, "c", "FAIL"),
    # two-sided: closest to the high side / the low side; furthest past the high / the low side
    ("vdd", {"a": ("min", -0.010), "b": ("max", -0.003), "c": ("max", -0.020)}, "b", "PASS"),
    ("vdd", {"a": ("min", -0.003), "b": ("max", -0.010), "c": ("min", -0.020)}, "a", "PASS"),
    ("vdd", {"a": ("min", 0.010), "b": ("max", 0.020), "c": ("max", -0.010)}, "b", "FAIL"),
    ("vdd", {"a": ("min", 0.030), "b": ("max", 0.020), "c": ("min", -0.010)}, "a", "FAIL"),
]


@ORDERS
@pytest.mark.parametrize("rid,figs,picked,status", PICK_CASES,
                         ids=["max_pass", "max_fail", "min_pass", "min_fail", "both_pass_high",
                              "both_pass_low", "both_fail_high", "both_fail_low"])
def test_measure_column_picks_the_key_past_or_nearest_the_limit_in_both_orders(tmp_path, order, rid, figs,
                                                                                picked, status):
    row = _row(rid)
    assert {s for s, _ in figs.values()} <= set(row["limit"])
    for stem, (side, frac) in figs.items():
        report.write(tmp_path / f"{stem}.json", {"v": _fig(row, side, frac) / row["scale"],
                                                 "conditions": {"corner": stem}})
    keys = [f"{s}.v" for s in _ordered(figs, order)]
    col = spec.measure_column(keys, row, tmp_path)
    assert col["status"] == status and col["corner"] == picked
    assert col["value"] == pytest.approx(_fig(row, *figs[picked]), rel=1e-12)
    # _worst on (value, corner) pairs picks the same
    pairs = [(_fig(row, *figs[s]), s) for s in _ordered(figs, order)]
    assert spec._worst(row, pairs)[1] == picked
