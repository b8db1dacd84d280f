"""Adler-ring checks: integration vs closed forms and vs an independent fixed-point solve."""
import math

import numpy as np
import pytest
from scipy.optimize import fsolve

from vuoct8.theory import adler as ad


@pytest.mark.parametrize("mode", [1, -1])
@pytest.mark.parametrize("M", [0.4, 1.0, 1.6])
def test_zero_mismatch_exact_45(mode, M):
    r = ad.steady_state_phases(M, 12.0, cap_mismatch=0.0, mode=mode)
    assert r["converged"]
    expected = [-mode * 45.0 * j for j in range(4)]
    assert np.allclose(r["phases_deg"], expected, atol=1e-6)
    assert r["worst_error_deg"] < 1e-6


@pytest.mark.parametrize("M", [0.5, 1.2])
def test_mode_frequencies_eq14_15(M):
    f0, Q = 2.33e9, 10.0
    w_m1, w_m2 = ad.eq14_15_mode_freqs(2 * math.pi * f0, Q, M)
    # independent: evaluate the raw phase derivative of one core at the ideal +-45 deg lag
    w0 = 2 * math.pi * f0
    for mode, w_expect in ((1, w_m1), (-1, w_m2)):
        r = ad.steady_state_phases(M, Q, cap_mismatch=0.0, mode=mode, f0=f0)
        assert r["w_osc"] == pytest.approx(w_expect, rel=1e-10)
        u = mode * math.pi / 4  # injected current leads by u
        tanphi = M * math.sin(u) / (1 + M * math.cos(u))
        assert r["w_osc"] == pytest.approx(w0 * (1 + tanphi / (2 * Q)), rel=1e-10)
    assert w_m1 > w0 > w_m2


def _fixed_point(M, Q, r, mode):
    """Independent steady state: unknowns (psi2, psi3, psi4, Omega) with psi1 = 0.

    Written directly from the tank phase condition tan(angle(I_tot/V)) = 2Q (w - w_res)/w_res.
    """
    def tank(w_res, Iself_phase, inj_amp, inj_phase, w):
        itot = np.exp(1j * Iself_phase) + inj_amp * np.exp(1j * inj_phase)
        ang = np.angle(itot * np.exp(-1j * Iself_phase))
        return math.tan(ang) - 2 * Q * (w - w_res) / w_res

    def eqs(x):
        p = np.array([0.0, x[0], x[1], x[2]])
        w = 1.0 + x[3]
        return [
            tank(1.0 - r, p[0], M, p[3] + math.pi, w),
            tank(1.0, p[1], M, p[0], w),
            tank(1.0, p[2], M, p[1], w),
            tank(1.0, p[3], M, p[2], w),
        ]

    nom = -mode * np.radians(45) * np.arange(1, 4)
    x = fsolve(eqs, list(nom) + [0.0], xtol=1e-12)
    return np.degrees(x[:3]), 1.0 + x[3]


@pytest.mark.parametrize("mode", [1, -1])
@pytest.mark.parametrize("M", [0.4, 0.8, 1.6])
def test_integration_vs_fixed_point(mode, M):
    Q = 10.0
    r = ad.steady_state_phases(M, Q, cap_mismatch=0.01, mode=mode)
    ph, w = _fixed_point(M, Q, r["dw_over_w0"], mode)
    assert np.allclose(r["phases_deg"][1:], ph, atol=1e-6)
    assert r["w_osc"] / (2 * math.pi) == pytest.approx(w, rel=1e-10)
    # structure predicted in the derivation: equal interior errors, wrap = -3x interior
    e = r["adjacent_errors_deg"]
    assert e[0] == pytest.approx(e[1], abs=1e-6) and e[1] == pytest.approx(e[2], abs=1e-6)
    assert e[3] == pytest.approx(-3 * e[0], rel=1e-6)
    assert r["worst_error_deg"] == pytest.approx(abs(e[3]), rel=1e-12)


@pytest.mark.parametrize("mismatch,tol", [(0.001, 0.01), (0.01, 0.04)])
@pytest.mark.parametrize("mode", [1, -1])
def test_eq17_vs_integration(mismatch, tol, mode):
    Q = 10.0
    Ms = [0.4, 0.7, 1.0, 1.3, 1.6]
    sim = []
    for M in Ms:
        r = ad.steady_state_phases(M, Q, cap_mismatch=mismatch, mode=mode)
        lin = ad.eq17_phase_deviation(M, Q, r["dw_over_w0"], mode=mode, deg=True)
        assert r["dphi_deg"] == pytest.approx(lin, rel=tol)
        assert math.degrees(ad.exact_phase_deviation(M, Q, r["dw_over_w0"], mode)) == \
            pytest.approx(r["dphi_deg"], rel=1e-6)
        sim.append(r["dphi_deg"])
    assert all(a > b > 0 for a, b in zip(sim, sim[1:]))  # decreasing with M (Fig. 15 trend)


def test_cap_mismatch_sign_and_size():
    r = ad.mismatch_from_cap(0.01)
    # tank 1 resonance with C*(1.01): w = 1/sqrt(L C 1.01)
    assert r == pytest.approx(1 - 1 / math.sqrt(1.01), rel=1e-12)
    assert 0.0049 < r < 0.0050


def test_amplitude_in_phase_part():
    # eq (10) steady state: A = 4R/pi * (I - Ic cos(theta4 - theta1)), theta4-theta1 = -135 deg
    R, I, M = 300.0, 2e-3, 0.9
    expect = 4 * R / math.pi * (I - M * I * math.cos(math.radians(-135)))
    assert ad.mode_amplitude(R, I, M) == pytest.approx(expect, rel=1e-12)
