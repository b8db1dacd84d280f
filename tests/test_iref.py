"""The IREF pin's headroom below VDD (spec row iref_headroom): the ring benches measure the pin's
highest voltage and VDD's average over the window; vuoct8/ring.py turns them into v_iref_max and
iref_headroom; vuoct8/charz.py carries them into the corner reports, the full set's worst and
the start-up Monte Carlo. Unit level: synthetic measurements, no ngspice run."""
import itertools
import json
import math

import pytest

from vuoct8 import REPO, charz, design, failed, ring, spec, tt

ROW = spec.row("iref_headroom")
LIM = ROW["limit"]["min"]          # the limit, from the table
NOM = design.load_design()["code_nominal"]
DEVS = [("xlo.xcore1.xm1", "nmos"), ("xlo.xcore1.xm2", "nmos")]


@pytest.fixture(autouse=True)
def _schematic(monkeypatch):
    """figures() reads the netlist choice from the environment: these tests are the schematic's."""
    monkeypatch.delenv(ring.NETLIST_ENV, raising=False)


def _meas(v_iref_max=0.62, vdd_avg=0.998, oscillating=True):
    """A synthetic set of the bench's measurements (names as spice.parse_meas gives them): a ring
    at 2.27 GHz in the wanted mode, or one that did not start (no crossings, no swing).
    v_iref_max / vdd_avg None: that measurement is missing."""
    m = dict(idd=-0.03, vbg=0.8, vbt=0.6, icore1=-6e-3, icore2=-6.1e-3, icore3=-6.2e-3, icore4=-6.3e-3)
    if v_iref_max is not None:
        m["v_iref_max"] = v_iref_max
    if vdd_avg is not None:
        m["vdd_avg"] = vdd_avg
    if not oscillating:
        m.update({f"pp_out{k}": 0.002 for k in range(8)})
        return m
    period = 1 / 2.27e9
    m.update(t0=160e-9, t0_20=160e-9 + 20 * period, tc1=160e-9 + 0.01 * period)
    m.update({f"t{k}": 160e-9 + k * period / 8 for k in range(1, 8)})
    # the averaged crossings (issue 36): 40 crossings an output, the same lags
    m["ncross"] = 40.0
    m.update({f"tavg_out{k}": 160e-9 + k * period / 8 + 19.5 * period for k in range(8)})
    m.update({f"nok_out{k}": 40.0 for k in range(8)})
    m.update({f"pp_out{k}": 1.1 for k in range(8)})
    m.update({f"pp_xlo.c{j}p": 1.4 for j in range(1, 5)})
    m.update({"pp_xlo.xcore1.gp": 1.4, "pp_xlo.xcore1.tp": 0.1, "max_xlo.xcore1.gp": 1.3})
    m.update({f"min_out{k}": 0.45 for k in range(8)})
    m.update({f"max_out{k}": 1.55 for k in range(8)})
    return m


# ---------------------------------------------------------------- ring.figures
@pytest.mark.parametrize("oscillating", [True, False], ids=["oscillating", "not-started"])
@pytest.mark.parametrize("v_iref, vdd", [(0.62, 0.998), (0.31, 1.102), (0.83, 0.899)])
def test_headroom_is_vdd_avg_less_iref_max(oscillating, v_iref, vdd):
    fig = ring.figures(_meas(v_iref, vdd, oscillating))
    assert fig["oscillating"] is oscillating
    assert fig["v_iref_max"] == v_iref
    assert fig["iref_headroom"] == pytest.approx(vdd - v_iref, abs=1e-12)
    assert fig["iref_headroom"] != pytest.approx(v_iref - vdd, abs=1e-3)       # not the other way round


@pytest.mark.parametrize("oscillating", [True, False], ids=["oscillating", "not-started"])
def test_a_missing_measurement_gives_no_figure_never_zero(oscillating):
    fig = ring.figures(_meas(None, 0.998, oscillating))            # no v(iref) measurement
    assert "iref_headroom" not in fig and "v_iref_max" not in fig
    fig = ring.figures(_meas(0.62, None, oscillating))             # no v(vdd) measurement
    assert "iref_headroom" not in fig and fig["v_iref_max"] == 0.62
    assert ring.iref_figures({}) == {}


def test_both_ring_benches_measure_the_pin_and_the_supply():
    """The two decks ring.deck fills (noisy ramp, cheap start) save and measure v(iref), v(vdd)
    over the window, under the names iref_figures reads."""
    for d in (ring.deck(tstop=20e-9, tm=10e-9, tstep=10e-12),
              ring.deck(tstop=20e-9, tm=10e-9, tstep=10e-12, start=charz.cheap_start())):
        lines = d.splitlines()
        assert "meas tran v_iref_max max v(iref) from=1e-08 to=2e-08" in lines
        assert "meas tran vdd_avg avg v(vdd) from=1e-08 to=2e-08" in lines
        saves = " ".join(l for l in lines if l.startswith("save "))
        assert "v(iref)" in saves.split() and "v(vdd)" in saves.split()


# ---------------------------------------------------------------- corners
def _per_code(meas):
    """One corner's runs: four codes with tuning windows across the band, the nominal code's
    figures from `meas` through ring.figures (None: that run failed)."""
    lo, hi = charz.tuning_band()
    out = {}
    for code in charz.CODES:
        f0 = lo - 20e6 + code * (hi - lo + 40e6) / 4
        out[code] = dict(windows=[dict(vtune=v, f=f0 + k * 40e6) for k, v in enumerate((0.3, 0.5, 0.7))],
                         seconds=1.0, start="ramp")
    if meas is None:
        out[NOM] = dict(error="lo8_ring_tune.cir: ngspice failed", seconds=1.0)
        return out
    fig = ring.figures(meas)
    fig.pop("raw")
    stress = {f"{p}_{q}_{i}_{e}": (1.2 if e == "max" else -0.1)
              for p in ("st", "ss") for q in ("gs", "ds", "gd") for i in range(2) for e in ("max", "min")}
    out[NOM].update(figures=fig, **charz.stress_figures(DEVS, stress, "ramp"))
    return out


def _table(headrooms, oscillating=None):
    """{corner: corner_summary} over the CI corners with these headrooms (None: the v(iref)
    measurement missing; "error": the nominal code's run failed)."""
    out = {}
    for (n, c), h in zip(charz.CI_CORNERS.items(), headrooms):
        osc = True if oscillating is None else oscillating[n]
        meas = None if h == "error" else _meas(None if h is None else c["vdd"] - h, c["vdd"], osc)
        out[n] = charz.corner_summary(n, c, _per_code(meas))
    return out


def test_corner_carries_the_headroom_oscillating_or_not():
    t = _table([0.40, 0.30, 0.35], oscillating=dict(tt=True, slow=False, fast=True))
    assert t["tt"]["iref_headroom"] == pytest.approx(0.40) and t["tt"]["failed_items"] == []
    assert t["tt"]["v_iref_max"] == pytest.approx(1.0 - 0.40)
    slow = t["slow"]          # no oscillation: the pin's figures are there all the same
    assert slow["oscillating"] is False and slow["iref_headroom"] == pytest.approx(0.30)
    assert slow["v_iref_max"] == pytest.approx(0.9 - 0.30)


def test_an_oscillating_corner_without_the_figure_is_incomplete():
    t = _table([0.40, None, 0.35])
    assert "iref_headroom" not in t["slow"] and "v_iref_max" not in t["slow"]
    assert t["slow"]["failed_items"] == ["corner slow figure iref_headroom: missing"]


@pytest.mark.parametrize("order", list(itertools.permutations([0.40, 0.30, 0.35])))
def test_worst_over_takes_the_least_headroom(order):
    """Every order of the corners: the least, never the greatest (a max in its place fails)."""
    w = charz.worst_over(_table(order), start="ramp")
    assert w["iref_headroom_min"] == pytest.approx(0.30)
    assert w["failed_items"] == []


def test_worst_over_names_a_corner_without_the_figure():
    table = _table([0.40, 0.30, 0.35])
    del table["fast"]["iref_headroom"]              # a corner that names no failed item of its own
    w = charz.worst_over(table, start="ramp")
    assert w["iref_headroom_min"] == pytest.approx(0.30)
    assert w["failed_items"] == ["corners iref_headroom fast: missing"]
    table["fast"]["iref_headroom"] = float("nan")
    assert charz.worst_over(table, start="ramp")["failed_items"] == ["corners iref_headroom fast: NaN"]
    # a corner whose run failed names itself; the worst is that of the others
    w = charz.worst_over(_table([0.40, 0.30, "error"]), start="ramp")
    assert w["iref_headroom_min"] == pytest.approx(0.30)


# ---------------------------------------------------------------- start-up Monte Carlo
def _samples(headrooms, started=None):
    """mc_startup_run's results: a sample's headroom (None: the measurement missing, "error":
    the run failed), started at 150 ns unless `started` says no."""
    su = {}
    for s, h in enumerate(headrooms, 1):
        if h == "error":
            su[s] = dict(error="lo8_ring_su.cir: ngspice failed", t_startup=None, started=False, seconds=1.0)
            continue
        ok = True if started is None else started[s - 1]
        su[s] = dict(t_startup=150e-9 if ok else None, pp_final=1.0 if ok else 0.01, started=ok, seconds=1.0,
                     **ring.iref_figures(dict(vdd_avg=0.9, **({} if h is None else {"v_iref_max": 0.9 - h}))))
    return su


@pytest.mark.parametrize("meas, want", [
    (dict(ppfinal=1.0, t_su=150e-9, v_iref_max=0.55, vdd_avg=0.901), 0.901 - 0.55),
    (dict(ppfinal=0.01, v_iref_max=0.61, vdd_avg=0.899), 0.899 - 0.61),        # did not start
    (dict(ppfinal=1.0, t_su=150e-9, vdd_avg=0.9), None),                        # no v(iref) measurement
], ids=["started", "not-started", "missing"])
def test_mc_startup_run_returns_the_samples_headroom(tmp_path, monkeypatch, meas, want):
    """The start-up bench is lo8_ring_tran (ring.deck): its run returns the sample's headroom
    through ring.iref_figures. spice.run is stood in for by the measurements it would parse."""
    decks = []

    def fake_run(deck, run_dir, name):
        decks.append((tmp_path / "s3" / f"{name}_circuit.cir").read_text() + deck)
        return dict(meas)
    monkeypatch.setattr(charz.spice, "run", fake_run)
    seed, r = charz.mc_startup_run((3, tmp_path, charz.CI_CORNERS["slow"], ring.NETLISTS))
    assert seed == 3 and "meas tran v_iref_max max v(iref)" in decks[0] and "meas tran vdd_avg avg v(vdd)" in decks[0]
    if want is None:
        assert "iref_headroom" not in r and "v_iref_max" not in r
    else:
        assert r["iref_headroom"] == pytest.approx(want, abs=1e-12) and r["v_iref_max"] == meas["v_iref_max"]


def _su_summary(su):
    return charz.mc_startup_summary(su, sorted(su), 1.0, 1, charz.CI_CORNERS["slow"])


@pytest.mark.parametrize("order", list(itertools.permutations([0.40, 0.30, 0.35])))
def test_mc_startup_takes_the_least_headroom(order):
    r = _su_summary(_samples(order))
    assert r["iref_headroom_min"] == pytest.approx(0.30)
    assert r["iref_headroom"] == pytest.approx(list(order))
    assert r["failed_items"] == []


def test_a_sample_that_did_not_start_keeps_its_headroom():
    r = _su_summary(_samples([0.40, 0.28], started=[True, False]))
    assert r["iref_headroom_min"] == pytest.approx(0.28)
    assert r["failed_items"] == [f"mc_startup s2: did not start within {charz.STARTUP_T['tstop'] * 1e9:.0f} ns"]


def test_a_sample_without_the_figure_is_named():
    r = _su_summary(_samples([0.40, None, 0.35]))
    assert r["iref_headroom_min"] == pytest.approx(0.35)
    assert r["iref_headroom"][1] is None
    assert r["failed_items"] == ["mc_startup iref_headroom s2: missing"]
    r = _su_summary(_samples([0.40, "error"]))
    assert r["iref_headroom_min"] == pytest.approx(0.40)
    assert "mc_startup iref_headroom s2: missing" in r["failed_items"]


# ---------------------------------------------------------------- the row, judged
def test_the_row_in_the_table():
    ids = [r["id"] for r in spec.load_table()]
    assert ids.index("iref_headroom") == ids.index("device_stress") + 1
    assert ROW["limit"] == {"min": 0.25} and ROW["unit"] == "V" and ROW["kind"] == "value"
    assert ROW["scale"] == 1.0 and ROW["ours"] and "brief" not in ROW
    assert ROW["measure"] == [
        "tt.iref_headroom", "corner_tt.iref_headroom", "corner_slow.iref_headroom", "corner_fast.iref_headroom",
        "corners_points.worst.iref_headroom_min", "mc_startup.iref_headroom_min", "mc_startup_short.iref_headroom_min"]
    assert ROW["measure_pex"] == [
        "tt_pex.iref_headroom", "corner_tt_pex.iref_headroom", "corner_slow_pex.iref_headroom",
        "corner_fast_pex.iref_headroom", "corners_points_pex.worst.iref_headroom_min", "mc_startup_pex.iref_headroom_min",
        "mc_startup_short_pex.iref_headroom_min"]
    assert "{#iref_headroom}" in (REPO / "docs/hand-analysis.md").read_text()


def _reports(folder, corners, samples, sfx=""):
    """The reports the row reads, written by the writers' own summaries (as `make` writes them):
    tt from the TT corner (charz.write_tt_from_corner's tt.compare), corner_<n>, corners_points (the
    worst over the full set's points), mc_startup and mc_startup_short (the CI set: the first samples)."""
    table = _table(corners)
    sizing = dict(prediction=dict(f_ring=2.27e9, gain_gd=1.27))
    failed.write(folder / f"tt{sfx}.json", dict(tt.compare(sizing, dict(table["tt"]["figures"])),
                                                conditions=dict(corner="tt", temp=27.0, vdd=1.0)))
    for n, t in table.items():
        failed.write(folder / f"corner_{n}{sfx}.json", t)
    # the full set's points (charz points): the same corners as its table, worst by points_worst
    w = charz.points_worst(table)
    failed.write(folder / f"corners_points{sfx}.json", dict(worst=w, conditions=dict(corner="all"),
                                                           failed_items=w["failed_items"]))
    su = _samples(samples)
    failed.write(folder / f"mc_startup{sfx}.json", _su_summary(su))
    failed.write(folder / f"mc_startup_short{sfx}.json", _su_summary({s: su[s] for s in sorted(su)[:2]}))


def _judged(folder):
    res = spec.evaluate(rows=[ROW], reports=folder)[0]
    return res["status"], res["pex"]["status"], res


def test_every_key_of_the_row_is_one_the_writers_write(tmp_path):
    """Reports written by the code, every corner and sample with headroom to spare: both columns
    find every key and PASS. Just at the limit passes too."""
    _reports(tmp_path, [0.40, 0.30, 0.35], [0.33, 0.31, 0.45])
    _reports(tmp_path, [0.40, 0.30, 0.35], [0.33, 0.31, 0.45], sfx="_pex")
    sch, pex, res = _judged(tmp_path)
    assert (sch, pex) == ("PASS", "PASS"), res
    assert res["value"] == pytest.approx(0.30) and res["missing"] == []
    _reports(tmp_path, [0.40, LIM, 0.35], [0.33, 0.31, 0.45])
    assert _judged(tmp_path)[0] == "PASS"


@pytest.mark.parametrize("where", ["tt", "slow", "fast", "sample"])
def test_one_corner_or_sample_just_below_the_limit_fails_the_row(tmp_path, where):
    below = LIM - 1e-6
    corners = [below if where == n else h for n, h in zip(("tt", "slow", "fast"), (0.40, 0.30, 0.35))]
    samples = [0.33, below if where == "sample" else 0.31, 0.45]
    _reports(tmp_path, corners, samples)
    _reports(tmp_path, corners, samples, sfx="_pex")
    sch, pex, res = _judged(tmp_path)
    assert (sch, pex) == ("FAIL", "FAIL"), res
    assert res["value"] == pytest.approx(below, abs=1e-9)


def test_a_sample_without_the_figure_leaves_the_row_unmet(tmp_path):
    _reports(tmp_path, [0.40, 0.30, 0.35], [0.33, None, 0.45])
    d = json.loads((tmp_path / "mc_startup.json").read_text())
    assert d["provenance"]["complete"] is False
    assert d["failed_items"] == ["mc_startup iref_headroom s2: missing"]
    res = spec.evaluate(rows=[dict(ROW, measure_pex=None)], reports=tmp_path)[0]
    assert res["status"] == "PARTIAL" and "mc_startup.json" in res["source"]
    # the same sample past the limit instead: a FAIL, never hidden by the gap beside it
    _reports(tmp_path, [0.40, 0.30, 0.35], [0.20, None, 0.45])
    assert spec.evaluate(rows=[dict(ROW, measure_pex=None)], reports=tmp_path)[0]["status"] == "FAIL"
    assert math.isclose(spec.evaluate(rows=[dict(ROW, measure_pex=None)], reports=tmp_path)[0]["value"], 0.20)
