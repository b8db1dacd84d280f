"""Tests of the inductor2 pi model (vuoct8/inductor.py) and its ngspice subcircuit."""
import json
import math
from pathlib import Path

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
    # one turn, w=10, s=2.1, d=150: octagon centre line 160 um wide, open between the two leads
    # (centres at +-(w+s)/2), plus two TopMetal2 leads from y=-1 to the turn's centre line
    w, s, d = 10.0, 2.1, 150.0
    length = 8 * math.tan(math.pi / 8) * (d + w) - (w + s) + 2 * (31 + w / 2)
    r_hand = 11e-3 * length / w                     # RSTM2 = 11 mohm/sq
    assert ind.model(w, s, d, 1)["R_dc"] == pytest.approx(r_hand, rel=1e-6)
    assert 0.6 < r_hand < 0.75


def test_rdc_two_turns_hand_calculation():
    # IHP's measured 2-turn coil geometry, w=12 s=3 d=200, drawn by the PCell:
    w, s, d = 12.0, 3.0, 200.0
    pitch = w + s + 0.01
    octagons = 8 * math.tan(math.pi / 8) * ((d + w) + (d + w + 2 * pitch))   # 1504.5 um
    x_via = w / math.sqrt(2) + s / 2 + 0.4143 * s + 0.02                     # 11.25 um
    jog = (math.sqrt(2) - 1) * (w + s)                                       # 45-degree jog
    # one crossing: TopMetal2 keeps one 2 x_via gap plus the jog, TopMetal1 bridges the
    # other between its via-array centres; the inner turn is open between the leads (+-7.5)
    l_tm2 = octagons - (2 * x_via - jog) - (w + s)
    l_tm1 = 2 * (31 + 2 * w + s - w / 2) + (2 * x_via + w + jog)               # leads + crossing
    vias = 4 * 1.1 / 6 ** 2                          # 4 arrays of 6 x 6 TopVia2, 1.1 ohm each
    r_hand = 11e-3 * l_tm2 / w + 18e-3 * l_tm1 / w + vias
    m = ind.model(w, s, d, 2)
    assert m["R_dc"] == pytest.approx(r_hand, rel=1e-6)
    assert m["R_via"] == pytest.approx(vias, rel=1e-9)
    assert 1.66 < r_hand < 1.72


def _plate_exact(x):
    u = (1 + 1j) * x
    return float(np.real(u / np.tanh(u)))


@pytest.mark.parametrize("x", [0.02, 0.1, 0.5, 0.79, 1.0, 2.0, 5.0])
def test_plate_factor_is_the_exact_1d_result(x):
    assert ind.plate_factor(x) == pytest.approx(_plate_exact(x), rel=1e-9)


def test_plate_factor_limits():
    assert ind.plate_factor(1e-3) == pytest.approx(1 + 4e-12 / 45, rel=1e-12)
    assert ind.plate_factor(20.0) == pytest.approx(20.0, rel=1e-6)   # two skin layers


def test_skin_effect_raises_R_with_f():
    rs = [ind.model(10, 2.1, 150, 2, f)["R"] for f in (1e3, 1e8, 0.5e9, 1e9, 2.3e9, 5e9, 10e9)]
    assert all(b > a for a, b in zip(rs, rs[1:]))
    assert rs[0] == pytest.approx(ind.model(10, 2.1, 150, 2, 1e3)["R_dc"], rel=1e-3)
    # at 2.3 GHz TopMetal2 (delta 1.9 um, t = 3 um, x = t/2delta = 0.79): the exact plate
    # result rises only as 1 + 4x^4/45 -> +3.5 %; the exponential form x/(1-exp(-x)) said +45 %
    delta = math.sqrt(11e-3 * 3e-6 / (math.pi * 2.3e9 * 4e-7 * math.pi))
    expect = _plate_exact(3e-6 / (2 * delta))
    assert ind.skin_factor(11e-3, 3.0, 2.3e9) == pytest.approx(expect, rel=1e-9)
    assert 1.02 < expect < 1.05
    # the width crowding is the larger part for a 2-turn coil at 2.3 GHz
    assert ind.crowding(11e-3, 10, 2.1, 2, 180.0, 2.3e9) > 0.1


# ---------------------------------------------------------------- PEEC check of the crowding
def _ring_mutual(r1, r2, z):
    from scipy.special import ellipe, ellipk
    k2 = 4 * r1 * r2 / ((r1 + r2) ** 2 + z ** 2)
    k = np.sqrt(k2)
    return MU0 * np.sqrt(r1 * r2) * ((2 / k - k) * ellipk(k2) - 2 / k * ellipe(k2))


def peec_rings_r_ratio(w, s, d, nr_r, f, rs=11e-3, t_um=3.0, nw=20, nt=6):
    """R(f)/R_dc of the turns by an axisymmetric PEEC: nr concentric rings (perimeter of the
    centre-line octagons), each cross-section split into nw x nt filaments (cosine-spaced),
    turns in series, the filaments of one turn in parallel (equal voltage per turn)."""
    g = ind.geometry(w, s, d, nr_r)
    wm, t = w * 1e-6, t_um * 1e-6
    rho = rs * t
    cw = (1 - np.cos(np.linspace(0, np.pi, nw + 1))) / 2 * wm
    ct = (1 - np.cos(np.linspace(0, np.pi, nt + 1))) / 2 * t
    turn, r, z, a, b = [], [], [], [], []
    for k in range(g["nr_r"]):
        rc = 8 * math.tan(math.pi / 8) * (g["d_in"] + w + 2 * k * g["pitch"]) * 1e-6 / (2 * math.pi)
        for i in range(nw):
            for j in range(nt):
                turn.append(k)
                r.append(rc - wm / 2 + (cw[i] + cw[i + 1]) / 2)
                z.append((ct[j] + ct[j + 1]) / 2)
                a.append(cw[i + 1] - cw[i])
                b.append(ct[j + 1] - ct[j])
    turn, r, z, a, b = map(np.array, (turn, r, z, a, b))
    n = len(r)
    res = rho * 2 * np.pi * r / (a * b)
    m = np.empty((n, n))
    for i in range(n):
        m[i] = _ring_mutual(r[i], r, z[i] - z)
        m[i, i] = MU0 * r[i] * (np.log(8 * r[i] / (0.2235 * (a[i] + b[i]))) - 2)   # GMD self term
    nt_ = g["nr_r"]
    bmat = np.zeros((n, nt_))
    bmat[np.arange(n), turn] = 1
    big = np.block([[np.diag(res) + 2j * np.pi * f * m, -bmat], [bmat.T, np.zeros((nt_, nt_))]])
    x = np.linalg.solve(big, np.concatenate([np.zeros(n), np.ones(nt_)]))
    r_ac = float(np.real(x[n:].sum()))
    r_dc = sum(1 / np.sum(1 / res[turn == k]) for k in range(nt_))
    return r_ac / r_dc


def test_peec_sane_and_converged():
    # DC limit, and the 20 x 6 filament mesh against a finer 32 x 8 one (5 GHz, measured coil)
    assert peec_rings_r_ratio(12, 3, 200, 2, 1e6) == pytest.approx(1.0, abs=1e-4)
    coarse = peec_rings_r_ratio(12, 3, 200, 2, 5e9)
    fine = peec_rings_r_ratio(12, 3, 200, 2, 5e9, nw=32, nt=8)
    assert abs(coarse / fine - 1) < 0.01
    assert 1.4 < fine < 1.9          # crowding, not the plate's +15 %, sets R at 5 GHz


@pytest.mark.parametrize("geom", REPRESENTATIVE + [(12.0, 3.0, 200.0, 2), (10.0, 2.1, 150.0, 1),
                                                   (8.0, 2.1, 200.0, 3)])
@pytest.mark.parametrize("f", [2.3e9, 5e9])
def test_crowding_closed_form_vs_peec(geom, f):
    w, s, d, nr = geom
    g = ind.geometry(*geom)
    closed = ind.metal_factor(11e-3, 3.0, w, s, nr, g["d_avg"], f)
    assert abs(closed / peec_rings_r_ratio(*geom, f) - 1) < 0.05


# ---------------------------------------------------------------- netlist and ngspice
def test_committed_netlist_is_generated_text():
    assert ind.NETLIST.read_text() == ind.subckt_text()
    head = [l for l in ind.subckt_text().splitlines() if l.startswith(".subckt")][0].split()
    assert head[1:5] == ["inductor2", "LA", "LB", "SUB"]
    assert [p.split("=")[0] for p in head[5:]] == ["w", "s", "d", "nr_r", "f0", "lm"]
    # lm has no usable default: the coil's L is the segment sum Python computes
    assert head[-1] == "lm=lm_is_required"


def test_instance_without_lm_stops_ngspice(tmp_path):
    import subprocess
    net = tmp_path / "ind.spice"
    ind.write_netlist(net)
    deck = "\n".join(["* no lm", f".include {net}", "X1 a 0 0 inductor2 w=25.5u s=2.1u d=232.06u nr_r=2",
                      "I1 0 a dc 0 ac 1", ".control", "ac lin 1 2.3e9 2.3e9", "print v(a)", ".endc", ".end", ""])
    p = subprocess.run(["ngspice", "-b"], input=deck, capture_output=True, text=True)
    out = p.stdout + p.stderr
    assert "lm_is_required" in out
    assert "v(a) =" not in out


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
    # public EM data: ~4 nH TopMetal2 coil Q 16.8 at 2.45 GHz; 1-2 nH good geometry Q ~10-20;
    # IHP's measured 2-turn coil: Q 12.5 at 2.3 GHz.  Accept 7..20.
    assert 7 < c["Q_se"] < 20


@pytest.mark.parametrize("L_target", [1e-9, 2e-9])
def test_choose_geometry_hits_L(L_target):
    # a narrow grid around the answers of the full search (22.5/2.1/2 for 2 nH, 14/2.1/2 for
    # 1 nH; 41 s and 27 s), so the test runs in seconds
    g = ind.choose_geometry(L_target, 2.3e9, w_list=[8.0, 13.0, 22.5, 25.5], s_list=[2.1, 3.0],
                            nr_list=[1, 2])
    assert g["w"] >= ind.W_MIN and g["s"] >= ind.S_MIN and g["nr_r"] >= 1
    assert g["d"] >= ind.d_min(g["w"], g["s"], g["nr_r"]) - 0.02
    L = ind.characterise(g["w"], g["s"], g["d"], g["nr_r"], 2.3e9)["L_se"]
    assert abs(L / L_target - 1) < 0.02
    assert g["Q"] == pytest.approx(ind.q_factor(g["w"], g["s"], g["d"], g["nr_r"], 2.3e9))


def test_d_for_l_judges_its_range_with_the_segment_sum():
    """A coil whose smallest d already gives less than the target by the segment-sum L (the L the
    search solves for) is solved even where the current-sheet L there is above the target; targets
    outside what d_min..dmax give by the segment sum are still rejected."""
    w, s, nr, f0, L = 8.0, 2.1, 3, 2.3e9, 2.3e-9
    lo = ind.d_min(w, s, nr)

    def l_seg(d):
        return ind.characterise_l(w, s, d, nr, f0, L=ind.l_segment_sum(w, s, d, nr, n=ind.N_SEARCH))

    # the case: at d_min 2.20 nH by the segment sum, 2.37 nH by the current sheet
    l_sheet = ind.characterise_l(w, s, lo, nr, f0, L=ind.l_current_sheet(ind.geometry(w, s, lo, nr)))
    assert l_seg(lo) < L < l_sheet
    d = ind._d_for_l(w, s, nr, L, f0)
    assert d is not None and d >= lo - 0.02
    assert d / 0.02 == pytest.approx(round(d / 0.02), abs=1e-6)        # on the PCell grid
    assert l_seg(d) == pytest.approx(L, rel=0.02)
    assert ind._d_for_l(w, s, nr, 0.98 * l_seg(lo), f0) is None        # below d_min's L
    # above dmax's: 16.1 nH by the segment sum (17.9 nH by the current sheet)
    assert l_seg(600.0) < 17e-9
    assert ind._d_for_l(w, s, nr, 17e-9, f0, dmax=600.0) is None


# ---------------------------------------------------------------- temperature
TEMP_GEOMS = [(25.5, 2.1, 232.06, 2), (13.0, 2.1, 118.38, 2)]


def _rho_sub_ratio_hand(temp_c):
    """Arora, Hauser & Roulston 1982 hole mobility at N = 2.7e14 cm^-3 (50 ohm.cm):
    rho(T)/rho(27 C) = mu(300.15 K)/mu(T)."""
    def mu(tk, n=2.715e14):
        tn = tk / 300
        return 54.3 * tn ** -0.57 + 1.36e8 * tk ** -2.23 / (1 + (n / (2.35e17 * tn ** 2.4)) ** (0.88 * tn ** -0.146))
    return mu(300.15) / mu(273.15 + temp_c)


def test_substrate_rho_ratio_hand():
    assert _rho_sub_ratio_hand(-40) == pytest.approx(0.594, abs=0.002)
    assert _rho_sub_ratio_hand(125) == pytest.approx(1.753, abs=0.003)
    for t in (-40, 27, 85, 125):
        assert ind.sub_rho_ratio(t) == pytest.approx(_rho_sub_ratio_hand(t), rel=2e-3)


@pytest.mark.parametrize("geom", TEMP_GEOMS)
@pytest.mark.parametrize("temp", [-40.0, 27.0, 125.0])
def test_q_vs_temperature_hand(geom, temp):
    """Q at temp against the 27 C elements rescaled in this test with the kit's coefficients
    (TC1RSTM2 3800, TC1RSTM1 3700 ppm/K; TopVia2 3530 ppm/K), the skin/crowding factor at the
    hot/cold sheet resistance, and rho_sub(T)."""
    w, s, d, nr = geom
    f = 2.3e9
    m27 = ind.model(*geom, f0=f, temp=27.0)
    dt = temp - 27.0
    k2, k1, kv = 1 + 3800e-6 * dt, 1 + 3700e-6 * dt, 1 + 3530e-6 * dt
    g = m27["geom"]
    r_hand = (m27["R_tm2"] * k2 * ind.metal_factor(11e-3 * k2, 3.0, w, s, nr, g["d_avg"], f)
              + m27["R_tm1"] * k1 * ind.metal_factor(18e-3 * k1, 2.0, w, s, 1, math.inf, f)
              + m27["R_via"] * kv)
    hand = dict(m27, R=r_hand, Rsub=m27["Rsub"] * _rho_sub_ratio_hand(temp))
    zse, zd = ind.impedances(hand, f)
    c = ind.characterise(*geom, f0=f, temp=temp)
    assert c["Q_se"] == pytest.approx(float(np.imag(zse) / np.real(zse)), rel=2e-3)
    assert c["Q_diff"] == pytest.approx(float(np.imag(zd) / np.real(zd)), rel=2e-3)


@pytest.mark.parametrize("geom", TEMP_GEOMS)
def test_q_falls_with_temperature(geom):
    # metal loss rises ~0.38 %/K (the skin/crowding factor falls a little as rho rises);
    # a missing coefficient gives R(125)/R(27) = 1, a wrong sign < 1
    r = {t: ind.model(*geom, temp=t)["R"] for t in (-40.0, 27.0, 125.0)}
    assert 1.20 < r[125.0] / r[27.0] < 1.37
    assert 0.72 < r[-40.0] / r[27.0] < 0.85
    q = {t: ind.characterise(*geom, temp=t)["Q_se"] for t in (-40.0, 27.0, 125.0)}
    assert q[-40.0] > q[27.0] > q[125.0]
    assert 0.75 < q[125.0] / q[27.0] < 0.9


@pytest.mark.parametrize("geom", TEMP_GEOMS)
@pytest.mark.parametrize("temp", [-40.0, 27.0, 125.0])
def test_ngspice_matches_python_over_temperature(geom, temp, tmp_path):
    py = ind.characterise(*geom, f0=2.3e9, temp=temp)
    sp = ind.ac_characterise(*geom, f0=2.3e9, run_dir=tmp_path, temp=temp)
    for k in ("Q_se", "Q_diff"):
        assert abs(sp[k] / py[k] - 1) < 0.005, (k, temp, sp[k], py[k])
    for k in ("L_se", "L_diff"):
        assert abs(sp[k] / py[k] - 1) < 0.005, (k, temp, sp[k], py[k])
    if temp != 27.0:   # and it really moved
        py27 = ind.characterise(*geom, f0=2.3e9)
        assert abs(sp["Q_se"] / py27["Q_se"] - 1) > 0.05


# ---------------------------------------------------------------- IHP's measured coil
MEASURED = json.loads((Path(__file__).parent / "fixtures" / "ihp_octagon_l2n0.json").read_text())
MEAS_GEOM = tuple(MEASURED["geometry_um"][k] for k in ("w", "s", "d", "nr_r"))
MEAS_Q = {float(k): v for k, v in MEASURED["Q"].items()}
MEAS_L = {float(k): v * 1e-9 for k, v in MEASURED["L_nH"].items()}


def _diff_lq(m, f):
    zd = ind.impedances(m, f)[1]
    return float(np.imag(zd) / (2 * np.pi * f)), float(np.imag(zd) / np.real(zd))


def test_measured_coil():
    """Our model at IHP's measured 2-turn coil, differential (LA-LB, SUB grounded), R at each f."""
    for f in (2.3e9, 5e9):
        q = _diff_lq(ind.model(*MEAS_GEOM, f0=f), f)[1]
        q_meas = MEAS_Q[f]
        assert abs(q / q_meas - 1) < 0.20, (f, q, q_meas)
    fr = ind.srf(*MEAS_GEOM, f0=2.3e9, mode="diff")
    assert abs(fr / MEASURED["srf_Hz"] - 1) < 0.30, fr


def test_measured_coil_L():
    """L at 2.3 GHz within 3 % of the measured coil. The segment-sum L over the plane below
    reads +2.9 %; the current-sheet L it replaced read about +10 % and failed here."""
    l = _diff_lq(ind.model(*MEAS_GEOM, f0=2.3e9), 2.3e9)[0]
    l_meas = MEAS_L[2.3e9]
    assert abs(l / l_meas - 1) < 0.03, (l, l_meas)


def test_measured_coil_loss_with_L_corrected():
    """The loss model alone: L element set to the measured 1.67 nH, Q within 15 % at 1, 2.3 and
    5 GHz (the exponential skin form without crowding gave -26/-22/-15 %).  This coil was used to
    judge the loss model, so this is a check of consistency, not a held-out validation."""
    for f in (1e9, 2.3e9, 5e9):
        m = ind.model(*MEAS_GEOM, f0=f)
        m["L"] = 1.67e-9
        q = _diff_lq(m, f)[1]
        q_meas = MEAS_Q[f]
        assert abs(q / q_meas - 1) < 0.15, (f, q, q_meas)
