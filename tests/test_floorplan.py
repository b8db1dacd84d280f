"""The floorplan study (issue 36, vuoct8/floorplan.py): its placements against today's drawn
layout, its area estimate against the drawn bounding box, the symmetry that cancels the
coupling's phase error, the selections in both orders, and the chosen candidate's K matrix,
area and TT phase error reproduced from the code.

Today's layout is read from build/layout (lo8_ring.gds and .cdl, which `make layout-ci` builds
before the tests in CI); without it these tests fail, they do not skip.
"""
import json
import math

import numpy as np
import pytest

from vuoct8 import REPO, coils, floorplan as fp, inductor as ind, report, spec

GDS = REPO / "build/layout/lo8_ring.gds"
CDL = REPO / "build/layout/lo8_ring.cdl"


def _rep():
    return json.loads(report.read_path(fp.REPORT).read_text())


# --------------------------------------------------------------------------- today's layout
def test_grid_is_the_drawn_layout():
    """grid() with its defaults places every coil where today's GDS has it (transformation
    and the centre line the coupling is integrated along)."""
    from vuoct8.coil_coupling import placed_coils
    drawn = {c["device"]: c for c in placed_coils(GDS, CDL.read_text())}
    ours = {p["device"]: p for p in fp.grid()}
    assert sorted(drawn) == sorted(ours) == fp.devices()
    for d, p in ours.items():
        assert np.allclose(p["matrix"], drawn[d]["matrix"], atol=1e-6), d
        assert (p["net_a"], p["net_b"]) == (drawn[d]["net_a"], drawn[d]["net_b"]), d
        assert np.allclose(p["path"], drawn[d]["path"], atol=1e-6), d


def test_area_estimate_within_10pct_of_the_drawn_box():
    """The estimator on today's floorplan (coils' no-fill octagons around the band the
    blocks need, the blocks' area from today's GDS) against the GDS's own bounding box."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(GDS))
    drawn = ly.cell("lo8_ring").dbbox().area() * 1e-6
    ba = fp.block_area_today()
    need = fp.area(fp.grid(), "grid", ba["area_grown_um2"])["band_needed_um"]
    est = fp.area(fp.grid(band=need), "grid", ba["area_grown_um2"])["area_mm2"]
    assert abs(est / drawn - 1) < 0.10, (est, drawn)
    # the blocks' plain area is a small share of the box: the estimate is the coils' box
    assert 0.05e6 < ba["area_um2"] < 0.5e6


def test_min_gap_of_todays_grid_is_the_drawn_column_gap():
    assert fp.min_gap(fp.grid()) == pytest.approx(fp.COL_PITCH_TODAY - ind.geometry(*fp.COIL_TODAY)["d_nofill"], abs=1e-6)


# --------------------------------------------------------------------------- symmetry
def test_spokes_cancel_the_proxy_and_a_moved_spoke_does_not():
    """Eight spokes: a turn by one spoke carries OUTh's coils onto OUTh+1's, so every
    half-core sees the same couplings (both proxy spreads vanish). One coil moved out by 5 um
    breaks it (the check can fail)."""
    devs = fp.devices()
    pl = fp.spokes(r1=400.0)
    K = fp.k_matrix(pl, n=2)
    sy, sx = fp.proxy_spread(devs, K, 1.35)
    assert sy < 1e-9 and sx < 1e-9
    moved = [dict(p) for p in pl]
    i = next(k for k, p in enumerate(moved) if p["device"] == "CORE2/L1P")
    m = np.array(moved[i]["matrix"])
    th = math.atan2(m[1, 2], m[0, 2])
    m[:, 2] += 5.0 * np.array([math.cos(th), math.sin(th)])
    moved[i] = fp.placed("CORE2/L1P", fp.COIL_TODAY, m.tolist())
    sy2, sx2 = fp.proxy_spread(devs, fp.k_matrix(moved, n=2), 1.35)
    assert max(sy2, sx2) > 1e-6


def test_quarter_turn_grid_repeats_every_second_half_core():
    devs = fp.devices()
    geom = fp.COILS["e"]
    assign = ((1, 0, False), (2, 2, False), (0, 0, False), (3, 2, False))
    pl = fp.quad_grid(geom, assign, band=100.0)
    assert fp.min_gap(pl) >= 13.7 - 1e-6
    x, y = fp.proxy(devs, fp.k_matrix(pl, n=2), 1.35)
    assert np.allclose(x[0::2], x[0], atol=1e-9) and np.allclose(x[1::2], x[1], atol=1e-9)
    assert np.allclose(y[0::2], y[0], atol=1e-9) and np.allclose(y[1::2], y[1], atol=1e-9)


def test_study_ring_without_k_is_the_schematic(tmp_path):
    """The study's ring with no K line holds every device of the schematic ring: the same
    core devices (its four coils moved up a level) and sixteen coils with the schematic's
    nets and geometry."""
    path = fp.ring_netlist(fp.grid(), None, tmp_path / "r.spice")
    text = path.read_text()
    assert "K_" not in text
    core = fp.core_k_text()
    for name in ("XL1P", "XL1N", "XL2P", "XL2N"):
        assert f"\n{name} " not in core
    for p in fp.grid():
        tag = p["device"].replace("/", "_")
        assert f"L_COIL_{tag} {p['net_a']} " in text
        assert f"X_COIL_{tag} {p['net_a']} {p['net_b']} VSS " in text


# --------------------------------------------------------------------------- selections, both orders
def _run(err, ok=True):
    return dict(oscillating=ok, right_mode=ok, worst_adj_err_deg=err)


@pytest.mark.parametrize("flip", [False, True])
def test_smallest_within_budget_both_orders(flip):
    items = [("small_bad", (1.0, _run(0.6))), ("mid_ok", (1.5, _run(0.4))), ("big_ok", (3.0, _run(0.1))),
             ("tiny_wrong_mode", (0.5, _run(0.1, ok=False)))]
    if flip:
        items = items[::-1]
    got = fp.smallest_within_budget(dict(items), budget=0.5)
    assert got == ["mid_ok", "big_ok"]
    # just past the budget on either side of a candidate's figure
    assert fp.smallest_within_budget({"x": (1.0, _run(0.5))}, budget=0.5) == ["x"]
    assert fp.smallest_within_budget({"x": (1.0, _run(0.5000001))}, budget=0.5) == []


@pytest.mark.parametrize("flip", [False, True])
def test_best_at_area_both_orders(flip):
    items = [("fits_worse", (1.9, _run(3.0))), ("fits_better", (2.0, _run(1.0))), ("too_big", (2.0001, _run(0.1)))]
    if flip:
        items = items[::-1]
    assert fp.best_at_area(dict(items), 2.0) == ("fits_better", 1.0)


@pytest.mark.parametrize("flip", [False, True])
def test_worst_over_runs_and_min_gap_both_orders(flip):
    runs = [_run(0.2), _run(0.45), _run(0.3)]
    if flip:
        runs = runs[::-1]
    assert fp.worst_over_runs(runs) == 0.45
    assert fp.worst_over_runs(runs + [dict(oscillating=False)]) == math.inf
    # three coils in a row, 10 and 30 um apart: the least gap is 10, in either order
    dnf = ind.geometry(*fp.COIL_TODAY)["d_nofill"]
    pl = [fp.placed("CORE1/L1P", fp.COIL_TODAY, [[1, 0, x], [0, 1, 0]]) for x in (0.0, dnf + 10.0, 2 * dnf + 40.0)]
    assert fp.min_gap(pl[::-1] if flip else pl) == pytest.approx(10.0, abs=1e-6)
    # and the box spans the first coil's left flat to the last one's right flat
    x0, y0, x1, y1 = fp.bbox(pl[::-1] if flip else pl)
    assert (x0, x1) == pytest.approx((-dnf / 2, 2 * dnf + 40.0 + dnf / 2), abs=1e-6)
    assert y1 - y0 == pytest.approx(dnf, abs=1e-6)


@pytest.mark.parametrize("flip", [False, True])
def test_ring_neighbour_k_both_orders(flip):
    devs = fp.devices()
    K = np.eye(16)
    i, j = devs.index("CORE1/L1P"), devs.index("CORE2/L1P")       # OUT0 - OUT1: neighbours
    a, b = devs.index("CORE1/L1P"), devs.index("CORE3/L1P")       # OUT0 - OUT2: not
    c, d = devs.index("CORE1/L1P"), devs.index("CORE1/L1N")       # one core's two halves
    vals = (-0.02, 0.005) if not flip else (0.005, -0.02)
    K[i, j] = K[j, i] = vals[0]
    K[a, b] = K[b, a] = vals[1]
    K[c, d] = K[d, c] = 0.5                                       # neither column
    nb, other = fp.ring_neighbour_k(devs, K)
    assert (nb, other) == (abs(vals[0]), abs(vals[1]))


# --------------------------------------------------------------------------- the study's report
def test_study_settings_are_the_specifications():
    rep = _rep()
    assert rep["area_limit_mm2"] == spec.row("area")["limit"]["max"]
    assert rep["error_budget_deg"] == fp.ERROR_BUDGET_DEG == 0.5
    from vuoct8.charz import CI_CORNERS
    for n in rep["best_two"]:
        for c in ("slow", "fast"):
            assert rep["candidates"][n][c].get("oscillating") is not None, (n, c)
    assert set(CI_CORNERS) == {"tt", "slow", "fast"}
    assert rep["span"] == pytest.approx(fp.SPAN) and rep["span_long"] == pytest.approx(fp.SPAN_LONG)


def _rebuild(row, ba):
    geom = tuple(row["geometry"])
    how = row["how"]
    if row["kind"] == "quad":
        assign = tuple(tuple(a) for a in how["assign"])
        band = fp.quad_band(geom, ba)
        return fp.quad_grid(geom, assign, band=band), band, assign
    if row["kind"] == "spokes":
        return fp.spokes(geom, r1=how["r1"]), None, None
    return fp.grid(geom, **{k: (tuple(v) if isinstance(v, list) else v) for k, v in how.items()}), None, None


def test_chosen_candidate_k_and_area_from_the_code():
    """The chosen candidate rebuilt from the code (its search's first answer, the band from
    today's block area): the same placements, K matrix and area as the report."""
    rep = _rep()
    n = rep["chosen"]
    assert n, "the study chose no candidate"
    row = rep["candidates"][n]
    ba = fp.block_area_today()["area_grown_um2"]
    assert ba == pytest.approx(rep["block_area"]["area_grown_um2"], rel=1e-9)
    pl, band, assign = _rebuild(row, ba)
    if assign is not None:
        # the report's assignment is the search's first answer or one ranked level with it:
        # the mirror choices of the leading placement rank within 1.5e-8 relative of each other
        # (eight of them here; the next answer is more than 1 % behind), and which of them sorts
        # first was seen to differ between machines (their floating-point paths), so the level
        # set is what the search decides, and the gap behind it shows that it is one
        res = fp.search_quad(tuple(row["geometry"]), band=band)
        best = fp.proxy_rank(res[0])
        level = [tuple(tuple(a) for a in r[2]) for r in res if fp.proxy_rank(r) <= best * (1 + 1e-6)]
        assert 1 <= len(level) <= 8 and assign in level, (assign, level)
        assert fp.proxy_rank(res[len(level)]) > best * 1.01
    K = fp.k_matrix(pl)
    assert np.allclose(K, np.array(row["k"]), atol=2e-6)
    a = fp.area(pl, row["kind"], ba)
    assert a["area_mm2"] == pytest.approx(row["area"]["area_mm2"], rel=1e-9)
    nb, _ = fp.ring_neighbour_k(fp.devices(), K)
    assert nb == pytest.approx(row["k_ring_neighbours_max"], abs=2e-6)


def test_chosen_candidates_phase_error_against_its_run(tmp_path):
    """The chosen candidate's TT transient run again here (its sizing, netlist and seed 1 from
    the code): each link's error within 0.02 deg of the report's, and so its worst."""
    rep = _rep()
    n = rep["chosen"]
    row = rep["candidates"][n]
    ba = fp.block_area_today()["area_grown_um2"]
    pl, _, _ = _rebuild(row, ba)
    params, _ = fp._size_variant(row["coil"], tmp_path)
    path = fp.ring_netlist(pl, fp.k_matrix(pl), tmp_path / "ring.spice")
    _, got = fp.run_one(("rerun", path, params, "tt", 1, fp.SPAN, tmp_path))
    want = row["tt"]
    assert got["oscillating"] and got["right_mode"]
    assert np.allclose(got["adj_err_deg"], want["adj_err_deg"], atol=0.02), (got["adj_err_deg"], want["adj_err_deg"])
    assert got["worst_adj_err_deg"] == pytest.approx(want["worst_adj_err_deg"], abs=0.02)
    assert got["f"] == pytest.approx(want["f"], rel=1e-4)


def test_phase_measure_scatter_below_005_deg():
    """Item 6: the averaged measure's scatter over the schematic's seeds stays below 0.05 deg
    on every link (the one-crossing measure's is reported beside it)."""
    m = _rep()["measure"]
    assert m["averaged"]["seeds"] >= 3
    assert max(m["averaged"]["per_link_std_deg"]) < 0.05
    assert len(m["one_crossing"]["per_link_std_deg"]) == 8
