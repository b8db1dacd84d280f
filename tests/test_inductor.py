"""Tests of the inductor2 pi model (vuoct8/inductor.py) and its ngspice subcircuit."""
import math

import numpy as np
import pytest

from vuoct8 import inductor as ind

MU0 = 4e-7 * math.pi
REPRESENTATIVE = list(ind.DEFAULT_GEOMS)
SPREAD = REPRESENTATIVE + [(10.0, 2.1, 150.0, 1), (8.0, 2.1, 120.0, 2), (8.0, 2.1, 200.0, 3),
                           (14.0, 3.0, 200.0, 4)]


# ---------------------------------------------------------------- independent L estimate
def _octagon_segments(D):
    """Centre-line octagon of flat-to-flat width D (m), flat bottom, counter-clockwise."""
    R = D / (2 * math.cos(math.pi / 8))
    ang = [-math.pi / 2 - math.pi / 8 + k * math.pi / 4 for k in range(9)]
    pts = [np.array([R * math.cos(a), R * math.sin(a)]) for a in ang]
    return [(pts[k], pts[k + 1]) for k in range(8)]


def _bar_self(l, w, t):
    # Grover, partial self inductance of a rectangular bar, all in metres
    return MU0 * l / (2 * math.pi) * (math.log(2 * l / (w + t)) + 0.50049 + (w + t) / (3 * l))


_GX, _GW = np.polynomial.legendre.leggauss(40)


def _neumann(a, b):
    """Mutual partial inductance of two straight filaments by Gauss-Legendre quadrature."""
    (a0, a1), (b0, b1) = a, b
    da, db = a1 - a0, b1 - b0
    u = (_GX + 1) / 2
    pa = a0[None, :] + u[:, None] * da[None, :]
    pb = b0[None, :] + u[:, None] * db[None, :]
    r = np.linalg.norm(pa[:, None, :] - pb[None, :, :], axis=2)
    wgt = np.outer(_GW, _GW) / 4
    return MU0 / (4 * math.pi) * float(np.dot(da, db)) * float(np.sum(wgt / r))


def segment_sum_inductance(w, s, d, nr_r):
    """Greenhouse-style sum: nr concentric octagon loops in series plus the lead pair."""
    g = ind.geometry(w, s, d, nr_r)
    wm, t = w * 1e-6, 3e-6
    segs = []
    for k in range(g["nr_r"]):
        segs += _octagon_segments((g["d_in"] + w + 2 * k * g["pitch"]) * 1e-6)
    total = sum(_bar_self(float(np.linalg.norm(b - a)), wm, t) for a, b in segs)
    for i in range(len(segs)):
        for j in range(i + 1, len(segs)):
            total += 2 * _neumann(segs[i], segs[j])
    # leads: antiparallel pair, 31 um, outside the coil
    lt = ind.LEAD_OUT * 1e-6
    x = g["lead_sep"] / 2 * 1e-6
    la = (np.array([-x, 0.0]), np.array([-x, -lt]))
    lb = (np.array([x, -lt]), np.array([x, 0.0]))
    tl = 3e-6 if g["nr_r"] == 1 else 2e-6
    total += 2 * _bar_self(lt, wm, tl) + 2 * _neumann(la, lb)
    return total


@pytest.mark.parametrize("geom", SPREAD)
def test_closed_form_L_vs_segment_sum(geom):
    L_cf = ind.model(*geom)["L"]
    L_ss = segment_sum_inductance(*geom)
    assert abs(L_cf / L_ss - 1) < 0.10, (geom, L_cf, L_ss)


def test_neumann_reproduces_grover_parallel_mutual():
    # sanity of the quadrature itself against Grover's closed form for parallel filaments
    l, sep = 100e-6, 12e-6
    num = _neumann((np.array([0, 0.0]), np.array([l, 0])), (np.array([0, sep]), np.array([l, sep])))
    assert abs(num / ind.m_parallel(100.0, 12.0) - 1) < 1e-3


# ---------------------------------------------------------------- geometry and resistance
def test_geometry_follows_pcell():
    g = ind.geometry(10, 2.1, 150, 2)
    assert g["d_in"] == 150
    assert g["d_out"] == pytest.approx(150 + 2 * 10 + 2 * (10 + 2.1 + 0.01))
    per = 8 * math.tan(math.pi / 8)
    assert g["l_turns"] == pytest.approx(per * (160 + 160 + 2 * 12.11))
    # the PCell enlarges d below its own minimum
    assert ind.geometry(10, 2.1, 5, 1)["d_in"] == pytest.approx(ind.d_min(10, 2.1, 1))


def test_rdc_hand_calculation():
    # one turn, w=10, d=150: octagon centre line 160 um wide + two 41 um TopMetal2 leads
    w, d = 10.0, 150.0
    length = 8 * math.tan(math.pi / 8) * (d + w) + 2 * (31 + w)
    r_hand = 11e-3 * length / w                     # RSTM2 = 11 mohm/sq
    assert ind.model(w, 2.1, d, 1)["R_dc"] == pytest.approx(r_hand, rel=1e-6)
    assert 0.6 < r_hand < 0.75


def test_skin_effect_raises_R_with_f():
    rs = [ind.model(10, 2.1, 150, 2, f)["R"] for f in (1e3, 1e8, 0.5e9, 1e9, 2.3e9, 5e9, 10e9)]
    assert all(b > a for a, b in zip(rs, rs[1:]))
    assert rs[0] == pytest.approx(ind.model(10, 2.1, 150, 2, 1e3)["R_dc"], rel=1e-3)
    # at 2.3 GHz TopMetal2 (delta ~1.9 um < t = 3 um): current on both faces, each a
    # skin layer in half the thickness -> about 1.45x its DC value
    import math
    delta = math.sqrt(11e-3 * 3e-6 / (math.pi * 2.3e9 * 4e-7 * math.pi))
    expect = 3e-6 / (2 * delta * (1 - math.exp(-3e-6 / (2 * delta))))
    assert ind.skin_factor(11e-3, 3.0, 2.3e9) == pytest.approx(expect, rel=1e-6)
    assert 1.3 < expect < 1.6


# ---------------------------------------------------------------- netlist and ngspice
def test_committed_netlist_is_generated_text():
    assert ind.NETLIST.read_text() == ind.subckt_text()
    head = [l for l in ind.subckt_text().splitlines() if l.startswith(".subckt")][0].split()
    assert head[1:5] == ["inductor2", "LA", "LB", "SUB"]
    assert [p.split("=")[0] for p in head[5:]] == ["w", "s", "d", "nr_r", "f0"]


@pytest.mark.parametrize("geom", REPRESENTATIVE + [(8.0, 2.1, 200.0, 3)])
def test_ngspice_matches_python(geom, tmp_path):
    py = ind.characterise(*geom, f0=2.3e9)
    sp = ind.ac_characterise(*geom, f0=2.3e9, run_dir=tmp_path)
    for k in ("Q_se", "Q_diff"):
        assert abs(sp[k] / py[k] - 1) < 0.05, (k, sp[k], py[k])
    for k in ("L_se", "L_diff"):
        assert abs(sp[k] / py[k] - 1) < 0.02, (k, sp[k], py[k])
    assert abs(sp["srf_se"] / py["srf_se"] - 1) < 0.05


# ---------------------------------------------------------------- design checks
@pytest.mark.parametrize("geom", REPRESENTATIVE)
def test_srf_well_above_f0(geom):
    assert ind.srf(*geom, f0=2.3e9) > 3 * 2.3e9
    assert ind.srf(*geom, f0=2.3e9, mode="diff") > 3 * 2.3e9


@pytest.mark.parametrize("geom", REPRESENTATIVE)
def test_representative_L_and_Q_plausible(geom):
    c = ind.characterise(*geom, f0=2.3e9)
    assert 0.9e-9 < c["L_se"] < 2.2e-9
    # public EM data: ~4 nH TopMetal2 coil Q 16.8 at 2.45 GHz; 1-2 nH good geometry Q ~10-20.
    # Our one-sided skin form is pessimistic, so accept 7..20.
    assert 7 < c["Q_se"] < 20


@pytest.mark.parametrize("L_target", [1e-9, 2e-9])
def test_choose_geometry_hits_L(L_target):
    g = ind.choose_geometry(L_target, 2.3e9)
    assert g["w"] >= ind.W_MIN and g["s"] >= ind.S_MIN and g["nr_r"] >= 1
    assert g["d"] >= ind.d_min(g["w"], g["s"], g["nr_r"]) - 0.02
    L = ind.characterise(g["w"], g["s"], g["d"], g["nr_r"], 2.3e9)["L_se"]
    assert abs(L / L_target - 1) < 0.02
    assert g["Q"] == pytest.approx(ind.q_factor(g["w"], g["s"], g["d"], g["nr_r"], 2.3e9))
