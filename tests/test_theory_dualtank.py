"""Dual-tank checks against independent nodal computations (no formula reuse)."""
import math

import numpy as np
import pytest

from vuoct8.theory import dualtank as dt

CASES = [  # L1, C1, L2, C2, Cx  (per side)
    (1.0e-9, 2.0e-12, 2.0e-9, 1.0e-12, 0.0),
    (0.8e-9, 3.5e-12, 1.5e-9, 1.2e-12, 0.3e-12),
    (2.0e-9, 1.0e-12, 0.7e-9, 2.5e-12, 0.8e-12),
    (1.2e-9, 4.0e-12, 3.0e-9, 0.6e-12, 0.1e-12),
]


def _nodal_matrix(s, L1, C1, L2, C2, Cx):
    """2x2 nodal admittance matrix of (D, C), built element by element."""
    Y = np.zeros((2, 2), dtype=complex)

    def stamp(a, b, y):
        for i, j, sg in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
            if i is not None and j is not None:
                Y[i, j] += sg * y

    stamp(0, None, 1 / (s * L1))
    stamp(0, None, s * C1)
    stamp(0, 1, s * C2)
    stamp(1, None, 1 / (s * L2))
    stamp(1, None, s * Cx)
    return Y


def _det_poly_roots(L1, C1, L2, C2, Cx):
    """Natural frequencies from det(s^2 L1 L2 Y(s)) = polynomial in s, fitted exactly.

    det * s^2 L1 L2 is an even polynomial of degree 4 in s; sample it at 5 points of s and
    solve the Vandermonde system for its coefficients, then numpy.roots.
    """
    scale = 1e10
    ss = scale * np.array([0.3, 0.7, 1.1, 1.6, 2.3])
    vals = [np.linalg.det(_nodal_matrix(s, L1, C1, L2, C2, Cx)) * s * s * L1 * L2 for s in ss]
    V = np.vander(ss / scale, 5)
    coeffs = np.linalg.solve(V, np.array(vals).real)
    roots = np.roots(coeffs)  # in units of scale (s roots are +-j w)
    w = np.sort(np.abs(roots.imag[np.abs(roots.imag) > 0]) * scale)
    return w[0], w[-1]


@pytest.mark.parametrize("case", CASES)
def test_resonances_vs_nodal_determinant(case):
    w_lo, w_hi = dt.resonances(*case)
    r_lo, r_hi = _det_poly_roots(*case)
    assert w_lo == pytest.approx(r_lo, rel=1e-6)
    assert w_hi == pytest.approx(r_hi, rel=1e-6)


@pytest.mark.parametrize("case", CASES)
def test_admittance_zero_at_resonances(case):
    # |Y_D| -> 0 (parallel resonance) at both roots; compared with |Y| away from them
    for w in dt.resonances(*case):
        y0 = abs(dt.admittance_drain(w, *case))
        y_ref = abs(dt.admittance_drain(w * 1.01, *case))
        assert y0 < 1e-6 * y_ref
        # and the independent nodal determinant vanishes there too
        Y = _nodal_matrix(1j * w, *case)
        ref = abs(Y[0, 0] * Y[1, 1])
        assert abs(np.linalg.det(Y)) < 1e-7 * ref


def test_cx0_polynomial_matches_brief_form():
    L1, C1, L2, C2, _ = CASES[0]
    roots = np.roots([L1 * C1 * L2 * C2, -(L1 * C1 + L1 * C2 + L2 * C2), 1.0])
    w = np.sqrt(np.sort(roots.real))
    assert dt.resonances(L1, C1, L2, C2) == pytest.approx(tuple(w), rel=1e-9)


@pytest.mark.parametrize("case", CASES)
def test_gain_vs_nodal_solve(case):
    L1, C1, L2, C2, Cx = case
    for w in dt.resonances(*case):
        # lossy copy (tiny conductance at D) so the matrix is regular at resonance
        Y = _nodal_matrix(1j * w, *case)
        Y[0, 0] += 1e-6
        v = np.linalg.solve(Y, np.array([1.0, 0.0]))
        g_nodal = v[1] / v[0]
        assert abs(g_nodal.imag) < 1e-9 * abs(g_nodal)
        assert dt.gain_gd(w, L2, C2, Cx) == pytest.approx(g_nodal.real, rel=1e-9)
    # wanted mode: upper root in phase and > 1 (L2 Cx < L1 C1 for all cases); lower root anti-phase
    w_lo, w_hi = dt.resonances(*case)
    assert dt.gain_gd(w_hi, L2, C2, Cx) > 1.0
    assert dt.gain_gd(w_lo, L2, C2, Cx) < 0.0


@pytest.mark.parametrize("f0,G,L1,L2,Cx", [
    (2.4e9, 1.6, 1.0e-9, 1.5e-9, 0.0),
    (2.33e9, 2.0, 0.9e-9, 1.2e-9, 0.25e-12),
    (5.0e9, 1.3, 0.5e-9, 0.6e-9, 0.1e-12),
])
def test_design_round_trip(f0, G, L1, L2, Cx):
    d = dt.design_tank(f0, G, L1, L2, Cx)
    assert d["C1"] > 0 and d["C2"] > 0
    w_lo, w_hi = _det_poly_roots(L1, d["C1"], L2, d["C2"], Cx)
    assert w_hi == pytest.approx(2 * math.pi * f0, rel=1e-6)
    assert d["w_high"] == pytest.approx(2 * math.pi * f0, rel=1e-9)
    Y = _nodal_matrix(1j * w_hi, L1, d["C1"], L2, d["C2"], Cx)
    Y[0, 0] += 1e-6
    v = np.linalg.solve(Y, np.array([1.0, 0.0]))
    assert (v[1] / v[0]).real == pytest.approx(G, rel=1e-6)


def test_design_rejects_g_below_one():
    with pytest.raises(ValueError):
        dt.design_tank(2.4e9, 0.9, 1e-9, 1e-9)


def test_coupling_caps_keep_ctot():
    for M in (0.2, 0.5, 1.0, 1.7):
        cc, pc = dt.coupling_caps(300e-15, M)
        assert pc / cc == pytest.approx(M, rel=1e-12)
        assert 1 / (1 / cc + 1 / pc) == pytest.approx(300e-15, rel=1e-12)
        assert dt.c_tot(cc, pc) == pytest.approx(300e-15, rel=1e-12)
