"""Issue 38, the oscillator's part: every worst value its summaries compute, tested on unequal
inputs in both orders; every check over several items caught by one item just past its limit.

1. Both orders. vuoct8/ring.py figures() and the worsts of vuoct8/charz.py (stress_figures with
   netlist.stress_summary, worst_over, mc_phase_summary, mc_startup_summary, coverage,
   coverage_margins) get unequal items, forwards, reversed and permuted: the worst must be the
   same in every order AND the right extreme (its value asserted), so a max and a min that
   changed places, or a first/last pick, fails. A worst of two terms (the band's two edges,
   a terminal pair's max and min) gets a case for each term. points_worst is held in both
   orders by tests/test_osc_charz.py, the IREF headroom's worsts by tests/test_iref.py.
2. One item just past. Per check, one item (a corner's band edge, one core's current in one
   corner at 1.0 V, one adjacent pair, one start-up sample, one device's terminal pair) is
   put 1e-6 relative past the spec row's limit (read from the table, with the row's scale)
   while every other item passes; the figure goes through the product's own summaries into a
   stamped report in tmp_path and spec.evaluate judges the row: FAIL. The same item 1e-6
   inside: PASS. The rows are judged as passed in (spec.evaluate(rows=[...])), which does not
   hold their sources to the row's `at` conditions (vuoct8/spec_sources.py, tested on its own).

Unit level: synthetic measurements, no ngspice run.
"""
import copy
import functools
import itertools

import pytest

from vuoct8 import charz, design, failed, netlist, ring, spec

# the table is read once (spec.row reads the YAML on each call); every limit below comes from it
ROWS = {r["id"]: r for r in spec.load_table()}
STEP = 1e-6                      # "just past": relative, as tests/test_spec.py's STEP
NOM = design.load_design()["code_nominal"]
BAND_LO, BAND_HI = charz.tuning_band()           # the tuning row's band (its `at.band_ghz`), Hz
F0 = 2.27e9
PERIOD = 1 / F0
DEVS = [("xlo.xcore1.xm1", "nmos"), ("xlo.xcore3.xm2", "nmos"), ("xlo.xaac.xm5", "pmos")]


def _limit(rid, side="max"):
    """The row's limit in the unit its reports carry (the table's limit over the row's scale)."""
    r = ROWS[rid]
    return r["limit"][side] / r["scale"]


@pytest.fixture(autouse=True)
def _schematic(monkeypatch):
    """figures() reads the netlist choice from the environment: these tests are the schematic's.
    charz.tuning_band() reads the YAML table on every call (0.15 s; corner_summary calls it twice):
    its answer, read once above by the same function, stands in for it to keep the file fast."""
    monkeypatch.delenv(ring.NETLIST_ENV, raising=False)
    monkeypatch.setattr(charz, "tuning_band", lambda: (BAND_LO, BAND_HI))


# ---------------------------------------------------------------- synthetic bench measurements
def _lags(adj):
    """Each output's lag (deg) behind OUT0 for these eight adjacent errors (the last one the wrap
    OUT7 -> OUT0); they close the ring, so they sum to zero."""
    assert len(adj) == 8 and abs(sum(adj)) < 1e-9
    return [45.0 * k + sum(adj[:k]) for k in range(8)]


def _meas(adj=(0.0,) * 8, adj_1x=None, icore=(-6.0e-3, -6.1e-3, -6.2e-3, -6.3e-3),
          drain_min=(0.45,) * 8, drain_max=(1.55,) * 8, gate=1.3, v_iref_max=0.62, vdd_avg=0.998):
    """The ring bench's .meas of one oscillating run (names as spice.parse_meas gives them):
    adjacent errors `adj` from the averaged crossings, `adj_1x` from the one-crossing measure
    (default: the same), each core's supply current (negative: out of VDD), each output's
    lowest and highest voltage, core 1's gate peak."""
    lag, lag_1x = _lags(adj), _lags(adj if adj_1x is None else adj_1x)
    t0 = 160e-9
    m = dict(idd=-0.03, vbg=0.8, vbt=0.6, v_iref_max=v_iref_max, vdd_avg=vdd_avg,
             t0=t0, t0_20=t0 + 20 * PERIOD, tc1=t0 + 0.01 * PERIOD, ncross=40.0)
    m.update({f"icore{j + 1}": i for j, i in enumerate(icore)})
    m.update({f"t{k}": t0 + lag_1x[k] / 360 * PERIOD for k in range(1, 8)})
    m.update({f"tavg_out{k}": t0 + 19.5 * PERIOD + lag[k] / 360 * PERIOD for k in range(8)})
    m.update({f"nok_out{k}": 40.0 for k in range(8)})
    m.update({f"pp_out{k}": 1.1 for k in range(8)})
    m.update({f"pp_xlo.c{j}p": 1.4 for j in range(1, 5)})
    m.update({"pp_xlo.xcore1.gp": 1.4, "pp_xlo.xcore1.tp": 0.1, "max_xlo.xcore1.gp": gate})
    m.update({f"min_out{k}": v for k, v in enumerate(drain_min)})
    m.update({f"max_out{k}": v for k, v in enumerate(drain_max)})
    return m


def _one_pair(pair, err):
    """Adjacent errors with `err` on one pair and the closing rest spread over the other seven."""
    adj = [-err / 7] * 8
    adj[pair] = err
    return adj


def _stress_meas(planted=None, base=(1.0, -0.2), settled=(0.9, -0.15)):
    """stress .meas of DEVS: every terminal pair of every device at `base` (max, min) over the
    whole run (st_) and `settled` after start-up (ss_); planted {(prefix, q, i, 'max'|'min'): v}."""
    m = {}
    for i in range(len(DEVS)):
        for q in ("gs", "ds", "gd"):
            for pre, (hi, lo) in (("st", base), ("ss", settled)):
                m[f"{pre}_{q}_{i}_max"], m[f"{pre}_{q}_{i}_min"] = hi, lo
    for (pre, q, i, end), v in (planted or {}).items():
        m[f"{pre}_{q}_{i}_{end}"] = v
    return m


def _write(folder, stem, data):
    """A stamped report as the writers write it (failed.write: its failed items in the stamp)."""
    data = dict(data)
    data.setdefault("conditions", {"corner": stem})
    failed.write(folder / f"{stem}.json", data)


def _judge(folder, rid):
    """The row judged on the reports in `folder`, its schematic column alone."""
    res = spec.evaluate(rows=[dict(ROWS[rid], measure_pex=None)], reports=folder)[0]
    return res["status"], res["value"]


# ================================================================ 1. both orders
# ---------------------------------------------------------------- ring.figures
# errors of the eight adjacent pairs (deg): the largest in size (0.55) is negative, the smallest
# 0.05; reversed, the largest moves from pair 6 to pair 1; rolled, onto the wrap pair 7 -> 0
ADJ = [0.10, -0.35, 0.20, 0.05, -0.15, 0.30, -0.55, 0.40]
ADJ_ORDERS = {"given": (ADJ, 6), "reversed": (ADJ[::-1], 1),
              "wrap-negative": (ADJ[-1:] + ADJ[:-1], 7),
              "wrap-positive": ([-a for a in ADJ[-1:] + ADJ[:-1]], 7)}


@pytest.mark.parametrize("order", list(ADJ_ORDERS))
def test_figures_worst_adjacent_error_is_the_largest_in_size_wrap_pair_included(order):
    adj, at = ADJ_ORDERS[order]
    # the one-crossing measure gets another pattern (1.5 times, rolled by 3): its worst is 0.825
    adj_1x = [1.5 * a for a in adj[-3:] + adj[:-3]]
    fig = ring.figures(_meas(adj, adj_1x))
    assert fig["oscillating"] and fig["adj_err_deg"] == pytest.approx(adj, abs=1e-9)
    assert fig["worst_adj_err_deg"] == pytest.approx(0.55, abs=1e-9)
    assert abs(fig["adj_err_deg"][at]) == pytest.approx(fig["worst_adj_err_deg"], abs=1e-12)
    assert fig["adj_err_1x_deg"] == pytest.approx(adj_1x, abs=1e-9)
    assert fig["worst_adj_err_1x_deg"] == pytest.approx(0.825, abs=1e-9)


ICORE = [-6.1e-3, -7.4e-3, -5.8e-3, -6.6e-3]      # from VDD: negative; the largest in size 7.4 mA
DMIN = [0.45, 0.41, 0.47, 0.39, 0.44, 0.46, 0.43, 0.42]
DMAX = [1.52, 1.58, 1.49, 1.55, 1.61, 1.50, 1.53, 1.57]


@pytest.mark.parametrize("perm", [(0, 1, 2, 3), (3, 2, 1, 0), (1, 3, 0, 2)], ids=["given", "reversed", "permuted"])
def test_figures_current_and_drain_extremes_in_every_order(perm):
    icore = [ICORE[j] for j in perm]
    rev = perm != (0, 1, 2, 3)
    dmin, dmax = (DMIN[::-1], DMAX[::-1]) if rev else (DMIN, DMAX)
    fig = ring.figures(_meas(icore=icore, drain_min=dmin, drain_max=dmax))
    assert fig["i_core"] == pytest.approx([abs(i) for i in icore])
    assert fig["i_core_max"] == pytest.approx(7.4e-3)        # the largest in size, not the least
    assert fig["drain_min"] == 0.39 and fig["drain_max"] == 1.61


def test_figures_gate_max_is_core_1_gate_peak():
    """gate_max is one measurement (the bench measures core 1's GP only), not a worst over items:
    it must be that measurement, whatever the drains' peaks."""
    fig = ring.figures(_meas(gate=1.37, drain_max=DMAX))
    assert fig["gate_max"] == 1.37


# ---------------------------------------------------------------- stress_figures, stress_summary
def test_stress_summary_takes_the_larger_size_of_each_terminal_pairs_max_and_min():
    """A terminal pair's stress is the larger of |max| and |min|: a case for each term."""
    m = _stress_meas({("st", "gd", 1, "min"): -1.44, ("st", "gs", 2, "max"): 1.31})
    rows = netlist.stress_summary(DEVS, m)
    assert [r["device"] for r in rows] == [d[0] for d in DEVS]
    assert rows[1]["vgd"] == pytest.approx(1.44)             # from the min (negative) term
    assert rows[2]["vgs"] == pytest.approx(1.31)             # from the max term
    assert rows[0]["vds"] == pytest.approx(1.0)              # max 1.0 against min -0.2


@pytest.mark.parametrize("reverse", [False, True], ids=["given", "reversed"])
def test_stress_figures_take_the_largest_device_in_both_orders(reverse):
    # whole transient: the worst is xcore1.xm1's |Vgd| 1.47 (from its min), first of the list
    # and last reversed; settled: xaac.xm5's |Vds| 1.21 (last, then first); every other pair
    # lower, none equal
    planted = {("st", "gd", 0, "min"): -1.47, ("st", "ds", 2, "max"): 1.33, ("st", "gs", 1, "max"): 1.12,
               ("ss", "ds", 2, "max"): 1.21, ("ss", "gd", 1, "min"): -1.08, ("ss", "gs", 0, "max"): 0.95}
    devs, m = DEVS, _stress_meas(planted)
    if reverse:           # the device list reversed, its measurements renumbered with it
        n = len(DEVS)
        devs = DEVS[::-1]
        m = {k.rsplit("_", 2)[0] + f"_{n - 1 - int(k.rsplit('_', 2)[1])}_" + k.rsplit("_", 1)[1]: v
             for k, v in m.items()}
    r = charz.stress_figures(devs, m, "ramp")
    assert r["failed_items"] == []
    assert r["stress_max"] == pytest.approx(1.47) and r["stress_settled_max"] == pytest.approx(1.21)
    assert r["stress_worst"]["device"] == "xlo.xcore1.xm1"
    op = charz.stress_figures(devs, m, "op")                 # the cheap start: the settled part only
    assert op["stress_max"] is None and op["stress_settled_max"] == pytest.approx(1.21)
    assert op["stress_worst"]["device"] == "xlo.xaac.xm5"


# ---------------------------------------------------------------- worst_over
# four corners, each term's worst in another corner (none equal): name -> (vdd, i_core, adj err,
# IREF headroom, stress, settled stress, f, low margin, high margin, overlap, covered, right mode)
CORNERS = {
    "a": (1.0, 7.1e-3, 0.20, 0.41, 1.40, 1.30, 2.27e9, 30e6, 20e6, 5e6, 1, 1),
    "b": (1.0, 7.9e-3, 0.70, 0.36, 1.35, 1.48, 2.31e9, 12e6, 35e6, 8e6, 0, 1),
    "c": (1.1, 9.3e-3, 0.40, 0.29, 1.52, 1.33, 2.24e9, 25e6, 9e6, 6e6, 1, 1),
    "d": (0.9, 6.0e-3, 0.10, 0.33, 1.45, 1.21, 2.29e9, 40e6, 14e6, 3e6, 1, 0),
}
KV = [1.1e8, 0.9e8, 1.4e8, 1.2e8]     # Kvco of corner i at code k: KV[(i + k) % 4]


def _corner(i, name):
    vdd, icore, err, head, st, ss, f, lo, hi, ov, cov, mode = CORNERS[name]
    return dict(name=name, conditions=dict(corner=name, vdd=vdd), i_core_max=icore, worst_adj_err_deg=err,
                iref_headroom=head, stress_max=st, stress_settled_max=ss, stress_worst=dict(device=f"dev_{name}"),
                f=f, margins=dict(low=lo, high=hi, overlap_min=ov), tuning_covered=cov, right_mode=mode,
                kvco={c: KV[(i + c) % 4] for c in charz.CODES}, failed_items=[])


@pytest.mark.parametrize("order", ["abcd", "dcba", "bdac"])
def test_worst_over_takes_each_terms_extreme_in_every_order(order):
    table = {n: _corner("abcd".index(n), n) for n in order}
    w = charz.worst_over(table, start="ramp")
    assert w["failed_items"] == []
    assert w["i_core_max"] == 9.3e-3
    # the customer's current is at 1.0 V: the largest there is b's, below c's at 1.1 V
    assert w["i_core_max_by_vdd"] == {"vdd_0v9": 6.0e-3, "vdd_1v0": 7.9e-3, "vdd_1v1": 9.3e-3}
    assert w["worst_adj_err_deg"] == 0.70
    assert w["iref_headroom_min"] == 0.29
    assert w["stress_max"] == 1.52
    assert w["stress_settled_max"] == 1.48
    assert w["stress_settled_worst"] == (1.48, "b", dict(device="dev_b"))
    assert (w["f_min"], w["f_max"]) == (2.24e9, 2.31e9)
    for c in charz.CODES:
        assert w["kvco_spread"][c] == dict(min=0.9e8, max=1.4e8, ratio=pytest.approx(1.4 / 0.9))
    assert (w["margin_low_min"], w["margin_high_min"], w["overlap_min"]) == (12e6, 9e6, 3e6)
    assert w["tuning_covered"] == 0 and w["not_covered"] == ["b"] and w["corners_covered"] == 3
    assert w["right_mode"] == 0


# ---------------------------------------------------------------- mc_phase_summary, mc_startup_summary
MC_ERR = [0.6, 1.3, 0.9, 0.4]
MC_TSU = [120e-9, 95e-9, 160e-9, 140e-9]


@pytest.mark.parametrize("perm", [(0, 1, 2, 3), (3, 2, 1, 0), (2, 0, 3, 1)], ids=["given", "reversed", "permuted"])
@pytest.mark.parametrize("seeds_reversed", [False, True], ids=["seeds-up", "seeds-down"])
def test_mc_summaries_take_the_largest_error_and_start_up_in_every_order(perm, seeds_reversed):
    seeds = [1, 2, 3, 4][::-1] if seeds_reversed else [1, 2, 3, 4]
    ph = {s: dict(oscillating=True, right_mode=True, worst_adj_err_deg=MC_ERR[j], seconds=1.0)
          for s, j in zip([1, 2, 3, 4], perm)}
    r = charz.mc_phase_summary(ph, seeds, 1.0, 1)
    assert r["worst_adj_err_deg"] == 1.3 and r["failed_items"] == []
    su = {s: dict(t_startup=MC_TSU[j], started=True, seconds=1.0, iref_headroom=0.4)
          for s, j in zip([1, 2, 3, 4], perm)}
    r = charz.mc_startup_summary(su, seeds, 1.0, 1, charz.CI_CORNERS["slow"])
    assert r["t_startup_max_ns"] == pytest.approx(160.0) and r["failed_items"] == []


# ---------------------------------------------------------------- coverage, coverage_margins
# code ranges (Hz) across the band, overlaps 10, 5 and 8 MHz, 20 MHz below it and 25 MHz above
RANGES = [(BAND_LO - 20e6, BAND_LO + 40e6), (BAND_LO + 30e6, BAND_LO + 65e6),
          (BAND_LO + 60e6, BAND_LO + 98e6), (BAND_LO + 90e6, BAND_HI + 25e6)]


def _per_code_windows(ranges, reverse_windows=False):
    """{code: windows} with code k at ranges[k]: VTUNE 0.3 and 0.7 at the range's ends, 0.5 between."""
    out = {}
    for code, (lo, hi) in zip(charz.CODES, ranges):
        w = [dict(vtune=0.3, f=lo), dict(vtune=0.7, f=hi), dict(vtune=0.5, f=(lo + hi) / 2)]
        out[code] = dict(windows=w[::-1] if reverse_windows else w)
    return out


@pytest.mark.parametrize("edge", ["covered", "low", "high"])
@pytest.mark.parametrize("order", ["lowest-code-0", "lowest-code-3"])
def test_coverage_each_band_edge_in_both_orders(order, edge):
    """Codes assigned low to high and high to low, windows in both orders: the ranges are each
    code's least and greatest f; a miss at the low edge or at the high edge is no coverage."""
    ranges = list(RANGES)
    if edge == "low":
        ranges[0] = (BAND_LO + 2e6, ranges[0][1])            # the union starts 2 MHz inside the band
    if edge == "high":
        ranges[-1] = (ranges[-1][0], BAND_HI - 2e6)          # ... or ends 2 MHz short of its top
    if order == "lowest-code-3":
        ranges = ranges[::-1]
    covered, got = charz.coverage(_per_code_windows(ranges, reverse_windows=order == "lowest-code-3"))
    assert got == [(c, lo, hi) for c, (lo, hi) in zip(charz.CODES, ranges)]
    assert covered is (edge == "covered")
    m = charz.coverage_margins(got)
    assert m["low"] == pytest.approx(-2e6 if edge == "low" else 20e6)
    assert m["high"] == pytest.approx(-2e6 if edge == "high" else 25e6)
    assert m["overlap_min"] == pytest.approx(5e6)            # the least of 10, 5, 8 MHz


@pytest.mark.parametrize("perm", list(itertools.permutations(range(4))))
def test_coverage_margins_in_every_order_of_the_codes(perm):
    ranges = [(c, *RANGES[j]) for c, j in zip(charz.CODES, perm)]
    m = charz.coverage_margins(ranges)
    assert m == dict(low=pytest.approx(20e6), high=pytest.approx(25e6), overlap_min=pytest.approx(5e6))


# ================================================================ 2. one item just past the limit
# ---------------------------------------------------------------- shared builders
def _nominal(meas=None, stress_planted=None, start="ramp"):
    """The nominal code's run as corner_code_run returns it: figures from the bench's .meas
    through ring.figures, stress through charz.stress_figures."""
    fig = ring.figures(meas or _meas())
    fig.pop("raw")
    stress = charz.stress_figures(DEVS, _stress_meas(stress_planted), start)
    return dict(figures=fig, seconds=1.0, start=start, **stress)


def _corner_runs(ranges=RANGES, nominal=None):
    runs = {c: dict(w, seconds=1.0, start="op") for c, w in _per_code_windows(ranges).items()}
    runs[NOM].update(nominal or _nominal())
    return runs


FULL = charz.full_corners()
SET_NAMES = ["tt_typ_27C_1.0V", "ss_wcs_125C_0.9V", "ff_bcs_-40C_1.1V", "sf_typ_-40C_1.0V", "fs_wcs_125C_1.1V"]


@functools.lru_cache(maxsize=None)
def _passing_corner(name):
    """A corner's summary (corner_summary) that passes every row: computed once, copied."""
    c = charz.CI_CORNERS[name] if name in charz.CI_CORNERS else FULL[name]
    return charz.corner_summary(name, c, _corner_runs())


def _corner_of(name, **kw):
    if not kw:
        return copy.deepcopy(_passing_corner(name))
    c = charz.CI_CORNERS[name] if name in charz.CI_CORNERS else FULL[name]
    return charz.corner_summary(name, c, _corner_runs(**kw))


# ---------------------------------------------------------------- tuning: each band edge over corners
def _tuning_ranges(edge, past):
    """The codes' ranges with one term just past (or just inside) the band: the union's low
    end, its high end, or the overlap of two adjacent codes (a gap)."""
    r = list(RANGES)
    s = 1 + STEP if past else 1 - STEP
    if edge == "low":
        r[0] = (BAND_LO * s, r[0][1])
    elif edge == "high":
        r[-1] = (r[-1][0], BAND_HI * (2 - s))
    else:                       # code 2's bottom just above (or below) code 1's top
        r[2] = (r[1][1] * s, r[2][1])
    return r


@pytest.mark.parametrize("past", [True, False], ids=["past", "inside"])
@pytest.mark.parametrize("edge, where", [("low", "ss_wcs_125C_0.9V"), ("high", "slow"),
                                         ("overlap", "fs_wcs_125C_1.1V")])
def test_one_corner_just_off_the_band_fails_tuning(tmp_path, edge, where, past):
    """One corner of the full set (the high edge: the CI slow corner, in the full set's table
    too) misses the band's low end, its high end, or has a gap between two codes, by 1e-6
    relative; every other corner covers it."""
    row = ROWS["tuning"]
    assert row["limit"] == {"equals": 1.0} and row["kind"] == "flag"
    planted = _corner_of(where, ranges=_tuning_ranges(edge, past))
    assert planted["failed_items"] == []
    assert planted["tuning_covered"] == (0 if past else 1)
    margin = dict(low="low", high="high", overlap="overlap_min")[edge]
    assert (planted["margins"][margin] < 0) is past           # short of the band (a gap) by a hair
    assert abs(planted["margins"][margin]) < 10 * STEP * BAND_HI
    ci = {n: planted if n == where else _corner_of(n) for n in charz.CI_CORNERS}
    for n, t in ci.items():
        _write(tmp_path, f"corner_{n}", t)
    table = {n: planted if n == where else _corner_of(n) for n in SET_NAMES}
    if where == "slow":
        table["slow"] = planted
    w = charz.worst_over(table, start="op")
    assert w["failed_items"] == [] and w["tuning_covered"] == (0 if past else 1)
    assert w["not_covered"] == ([where] if past else [])
    w_margin = dict(low="margin_low_min", high="margin_high_min", overlap="overlap_min")[edge]
    assert w[w_margin] == planted["margins"][margin]          # the least margin is the planted one
    _write(tmp_path, "corners", dict(worst=w, table=table, failed_items=[], conditions=dict(corner="all")))
    status, value = _judge(tmp_path, "tuning")
    assert (status, value) == (("FAIL", 0.0) if past else ("PASS", 1.0))


# ---------------------------------------------------------------- current per core at 1.0 V
def _points(planted=None, stress_planted=None):
    """The full set's points (every corner at 0.9, 1.0, 1.1 V) as charz points summarises them:
    each point's nominal-code run through ring.figures, stress_figures (cheap start) and
    point_summary. planted: {point: [four core currents]}; stress_planted: {point: planted stress}.
    One point at 1.1 V draws 1.2 times the limit in one core: it must not count at 1.0 V."""
    lim = _limit("i_core")
    planted = dict(planted or {})
    planted.setdefault("ff_bcs_-40C_1.1V", [-6.0e-3, -lim * 1.2, -6.1e-3, -6.2e-3])
    table = {}
    for k, n in enumerate(FULL):
        icore = planted.get(n, [-(0.70 + 0.001 * ((k + j) % 50)) * lim for j in range(4)])
        table[n] = _point(n, tuple(icore), tuple(sorted((stress_planted or {}).get(n, {}).items())))
    return table


@functools.lru_cache(maxsize=None)
def _point(name, icore, stress):
    """One point's summary (cached: the 134 points that are not planted repeat from case to case;
    nothing downstream changes a summary)."""
    run = _nominal(_meas(icore=list(icore)), dict(stress), start="op")
    return charz.point_summary(name, FULL[name], run)


@pytest.mark.parametrize("point, core, past", [("ss_typ_-40C_1.0V", 2, True), ("tt_wcs_27C_1.0V", 0, True),
                                              ("fs_bcs_125C_1.0V", 3, True), ("ss_typ_-40C_1.0V", 2, False)],
                         ids=["-40C-past", "27C-past", "125C-past", "-40C-inside"])
def test_one_core_in_one_corner_at_1v0_just_over_fails_i_core(tmp_path, point, core, past):
    """One core of one 1.0 V point (each temperature in turn) 1e-6 over the limit fails the row;
    1e-6 under it passes, though a 1.1 V point draws 1.2 times the limit (not the 1.0 V figure)."""
    lim = _limit("i_core")
    icore = [-0.8 * lim] * 4
    icore[core] = -lim * (1 + STEP if past else 1 - STEP)
    table = _points({point: icore})
    assert table[point]["i_core_max"] == pytest.approx(abs(icore[core]), rel=1e-12)
    w = charz.points_worst(table)
    assert w["failed_items"] == [] and len(table) == len(FULL)
    assert w["i_core_max_by_vdd"]["vdd_1v0"] == abs(icore[core]) and w["i_core_max_by_vdd"]["vdd_1v0_at"] == point
    assert w["i_core_max_by_vdd"]["vdd_1v1"] == pytest.approx(1.2 * lim)       # counted at its own supply
    _write(tmp_path, "corners_points", dict(worst=w, table=table, failed_items=[], conditions=dict(corner="all")))
    tt_fig = _nominal()["figures"]
    _write(tmp_path, "tt", dict(i_core_max=tt_fig["i_core_max"]))
    _write(tmp_path, "corner_tt", _corner_of("tt"))
    status, value = _judge(tmp_path, "i_core")
    assert status == ("FAIL" if past else "PASS")
    assert value == pytest.approx(abs(icore[core]) * ROWS["i_core"]["scale"], rel=1e-12)
    # the corner table's worst by supply (charz.worst_over) keeps the supplies apart the same way
    wo = charz.worst_over(table, start="op")
    assert wo["i_core_max_by_vdd"]["vdd_1v0"] == abs(icore[core])
    assert spec.judge(ROWS["i_core"], wo["i_core_max_by_vdd"]["vdd_1v0"] * ROWS["i_core"]["scale"]) == status


# ---------------------------------------------------------------- phase error over the eight pairs
def test_each_adjacent_pair_just_past_the_limit_fails_alone():
    """Each of the eight pairs (the wrap OUT7 -> OUT0 included), either sign, 1e-6 past the
    adj_err_tt limit with the other seven well inside: ring.figures' worst fails the row's
    limit; 1e-6 inside it passes (the report route: the next test, for two of the pairs)."""
    row, lim = ROWS["adj_err_tt"], _limit("adj_err_tt")
    cases = [(pair, sign, past) for pair in range(8) for sign in (1, -1) for past in (True, False)]
    assert len(cases) == 32
    for pair, sign, past in cases:
        err = sign * lim * (1 + STEP if past else 1 - STEP)
        fig = ring.figures(_meas(_one_pair(pair, err)))
        assert fig["worst_adj_err_deg"] == pytest.approx(abs(err), abs=1e-9), (pair, sign, past)
        want = "FAIL" if past else "PASS"
        assert spec.judge(row, fig["worst_adj_err_deg"] * row["scale"]) == want, (pair, sign, past)


@pytest.mark.parametrize("past", [True, False], ids=["past", "inside"])
@pytest.mark.parametrize("pair", [0, 7], ids=["pair-0-1", "wrap-7-0"])
def test_one_adjacent_pair_just_past_fails_adj_err_tt(tmp_path, pair, past):
    """One pair of eight (the first, the wrap OUT7 -> OUT0; the sign alternating) 1e-6 past the
    limit at TT, the other seven well inside, the slow and fast corners inside."""
    lim = _limit("adj_err_tt")
    err = (-1) ** pair * lim * (1 + STEP if past else 1 - STEP)
    fig = ring.figures(_meas(_one_pair(pair, err)))
    assert fig["worst_adj_err_deg"] == pytest.approx(abs(err), abs=1e-9)
    assert max(abs(a) for k, a in enumerate(fig["adj_err_deg"]) if k != pair) < 0.5 * lim
    _write(tmp_path, "tt", dict(worst_adj_err_deg=fig["worst_adj_err_deg"]))
    for n in ("slow", "fast"):
        _write(tmp_path, f"corner_{n}", _corner_of(n))
    status, value = _judge(tmp_path, "adj_err_tt")
    assert status == ("FAIL" if past else "PASS")
    assert value == pytest.approx(abs(err), abs=1e-9)


@pytest.mark.parametrize("past", [True, False], ids=["past", "inside"])
@pytest.mark.parametrize("seed, pair", [(5, 7), (33, 2)], ids=["CI-sample-wrap-pair", "40-only-sample"])
def test_one_pair_of_one_mc_sample_just_past_fails_adj_err_mc(tmp_path, monkeypatch, seed, pair, past):
    """40 samples (the CI set: the first 8), each through mc_phase_run (the bench replaced by
    its .meas) and mc_phase_summary; one pair of one sample 1e-6 past the limit."""
    lim = _limit("adj_err_mc")
    seeds = list(range(1, 41))
    errs = {s: _one_pair((s + 3) % 8, (-1) ** s * (0.3 + 0.01 * s) * lim) for s in seeds}
    errs[seed] = _one_pair(pair, -lim * (1 + STEP if past else 1 - STEP))

    def fake_run(run_dir, mc_seed=None, **kw):
        return ring.figures(_meas(errs[mc_seed]))
    monkeypatch.setattr(charz.ring, "run", fake_run)
    ph = dict(charz.mc_phase_run((s, tmp_path / "runs", ring.NETLISTS)) for s in seeds)
    assert len(ph) == 40
    full, short = charz.mc_phase_summary(ph, seeds, 1.0, 1), charz.mc_phase_summary(ph, seeds[:8], 1.0, 1)
    planted = lim * (1 + STEP if past else 1 - STEP)
    assert full["failed_items"] == [] and full["worst_adj_err_deg"] == pytest.approx(planted, abs=1e-9)
    assert (short["worst_adj_err_deg"] > 0.5 * lim) is (seed <= 8)
    _write(tmp_path, "mc_phase", full)
    _write(tmp_path, "mc_phase_short", short)
    status, value = _judge(tmp_path, "adj_err_mc")
    assert status == ("FAIL" if past else "PASS")
    assert value == pytest.approx(full["worst_adj_err_deg"])


# ---------------------------------------------------------------- start-up over samples
@pytest.mark.parametrize("past", [True, False], ids=["past", "inside"])
def test_one_start_up_sample_of_eight_just_past_fails_startup_09(tmp_path, past):
    lim_ns = _limit("startup_09")
    seeds = list(range(1, 41))
    su = {s: dict(t_startup=(0.5 + 0.01 * s) * lim_ns * 1e-9, pp_final=0.6, started=True, seconds=1.0,
                  iref_headroom=0.35, v_iref_max=0.55) for s in seeds}
    su[6]["t_startup"] = lim_ns * 1e-9 * (1 + STEP if past else 1 - STEP)     # one of the CI set's eight
    slow = charz.CI_CORNERS["slow"]
    full, short = (charz.mc_startup_summary(su, seeds, 1.0, 1, slow),
                   charz.mc_startup_summary({s: su[s] for s in seeds[:8]}, seeds[:8], 1.0, 1, slow))
    for r in (full, short):
        assert r["failed_items"] == [] and r["all_started"] == 1
        assert r["t_startup_max_ns"] == pytest.approx(lim_ns * (1 + STEP if past else 1 - STEP), rel=1e-12)
    assert short["samples"] == 8
    _write(tmp_path, "mc_startup", full)
    _write(tmp_path, "mc_startup_short", short)
    status, value = _judge(tmp_path, "startup_09")
    assert status == ("FAIL" if past else "PASS")
    assert value == pytest.approx(lim_ns * (1 + STEP if past else 1 - STEP), rel=1e-12)


# ---------------------------------------------------------------- device stress over devices and corners
@pytest.mark.parametrize("corner, q, dev, end, past", [
    ("slow", "gd", 1, "min", True), ("tt", "gs", 2, "max", True), ("fast", "ds", 0, "max", True),
    ("slow", "gd", 1, "min", False)], ids=["slow-vgd-past", "tt-vgs-past", "fast-vds-past", "slow-vgd-inside"])
def test_one_terminal_pair_of_one_device_just_past_fails_device_stress(tmp_path, corner, q, dev, end, past):
    """One device's one terminal pair (|Vgd| from its min, |Vgs| or |Vds| from its max) over the
    whole transient of one CI corner 1e-6 past the rating, everything else inside: through
    stress_figures and corner_summary into the corner's report, and worst_over over the three."""
    lim = _limit("device_stress")
    v = lim * (1 + STEP if past else 1 - STEP)
    planted = _corner_of(corner, nominal=_nominal(stress_planted={("st", q, dev, end): -v if end == "min" else v}))
    assert planted["failed_items"] == [] and planted["stress_max"] == pytest.approx(v, rel=1e-12)
    assert planted["stress_worst"]["device"] == DEVS[dev][0]
    table = {n: planted if n == corner else _corner_of(n) for n in charz.CI_CORNERS}
    for n, t in table.items():
        _write(tmp_path, f"corner_{n}", t)
    w = charz.worst_over(table, start="ci")
    assert w["failed_items"] == [] and w["stress_max"] == planted["stress_max"]
    assert spec.judge(ROWS["device_stress"], w["stress_max"]) == ("FAIL" if past else "PASS")
    pts = _points()
    _write(tmp_path, "corners_points", dict(worst=charz.points_worst(pts), table=pts, failed_items=[],
                                            conditions=dict(corner="all")))
    status, value = _judge(tmp_path, "device_stress")
    assert status == ("FAIL" if past else "PASS")
    assert value == pytest.approx(v, rel=1e-12)


@pytest.mark.parametrize("past", [True, False], ids=["past", "inside"])
def test_one_device_settled_just_past_in_one_point_fails_device_stress(tmp_path, past):
    """The full set's settled stress: one device's |Vds| in one point of 135 1e-6 past the rating."""
    lim = _limit("device_stress")
    v = lim * (1 + STEP if past else 1 - STEP)
    pts = _points(stress_planted={"sf_bcs_27C_0.9V": {("ss", "ds", 2, "max"): v}})
    w = charz.points_worst(pts)
    assert w["failed_items"] == [] and w["stress_settled_max"] == v and w["stress_settled_max_at"] == "sf_bcs_27C_0.9V"
    _write(tmp_path, "corners_points", dict(worst=w, table=pts, failed_items=[], conditions=dict(corner="all")))
    for n in charz.CI_CORNERS:
        _write(tmp_path, f"corner_{n}", _corner_of(n))
    status, value = _judge(tmp_path, "device_stress")
    assert status == ("FAIL" if past else "PASS")
    assert value == pytest.approx(v, rel=1e-12)
