"""Phase-noise helpers vs independent first-principles / numerical computations."""
import math

import numpy as np
import pytest

from vuoct8.theory import phasenoise as pn

KB = 1.380649e-23


def test_leeson_single_first_principles_numeric():
    """Single RLC tank with its loss cancelled by -R (oscillating): exact LC impedance at f0+fm,
    driven by the 4kT/R noise of the loss."""
    f0, fm, R, Q, V, T = 2.4e9, 1e6, 500.0, 12.0, 0.8, 300.15
    w0 = 2 * math.pi * f0
    C = Q / (w0 * R)
    L = 1 / (w0 ** 2 * C)
    w = w0 + 2 * math.pi * fm
    Z = 1 / (1 / R - 1 / R + 1j * w * C + 1 / (1j * w * L))
    s_v = 4 * KB * T / R * abs(Z) ** 2          # one-sided V^2/Hz at offset fm
    ell = 10 * math.log10(0.5 * s_v / (V ** 2 / 2))  # half is PM, over carrier power
    assert pn.leeson_single(f0, fm, R, V, Q, F=1.0, T=T) == pytest.approx(ell, abs=0.01)
    # (sensitivity: the uncompensated tank would differ by ~40 dB here)


@pytest.mark.parametrize("gamma", [2 / 3, 1.0, 1.5])
def test_eq26_m0_is_single_tank_with_f_1_plus_gamma(gamma):
    f0, fm, R, V, Q = 2.33e9, 1e6, 350.0, 0.6, 14.0
    # per-side R, V -> differential tank 2R, 2V
    ref = 10 * math.log10(KB * 300.15 * (2 * R) * (1 + gamma) / (2 * V) ** 2 * (f0 / (Q * fm)) ** 2)
    assert pn.eq26_phase_noise_dbc(f0, fm, R, V, Q, 0.0, gamma) == pytest.approx(ref, abs=1e-9)
    assert pn.eq26_phase_noise_dbc(f0, fm, R, V, Q, 0.0, gamma) == pytest.approx(
        pn.leeson_single(f0, fm, 2 * R, 2 * V, Q, F=1 + gamma), abs=1e-9)


def test_f_min_terms_independent():
    # term-by-term from phasors: quadrature/in-phase part of (1 + M e^{j pi/4})
    for M, g in ((0.5, 2 / 3), (1.3, 1.0)):
        z = 1 + M * np.exp(1j * math.pi / 4)
        quad = (z.imag / z.real) ** 2
        ratio = M * ((M + math.cos(math.pi / 4)) / z.real) ** 2
        assert pn.f_min(M, g) == pytest.approx(1 + quad + g * (1 + ratio) / z.real, rel=1e-12)
    assert pn.f_min(0.0, 0.7) == pytest.approx(1.7)


def test_phase_noise_increases_with_m():
    M = np.linspace(0.2, 3.0, 57)
    L = pn.eq26_phase_noise_dbc(2.33e9, 1e6, 300.0, 0.7, 12.0, M)
    assert np.all(np.diff(L) > 0)
    # 20 dB/dec slope and -20log(V) scaling, checked on the numbers
    a = pn.eq26_phase_noise_dbc(2.33e9, 1e6, 300.0, 0.7, 12.0, 1.0)
    b = pn.eq26_phase_noise_dbc(2.33e9, 1e7, 300.0, 0.7, 12.0, 1.0)
    c = pn.eq26_phase_noise_dbc(2.33e9, 1e6, 300.0, 1.4, 12.0, 1.0)
    assert a - b == pytest.approx(20.0, abs=1e-9)
    assert a - c == pytest.approx(20 * math.log10(2), abs=1e-9)


def test_fom():
    # FoM from its definition 10log((f0/df)^2 * 1mW/P) - L
    f0, df, L, P = 2.33e9, 1e6, -133.0, 40.0
    assert pn.fom_db(f0, df, L, P) == pytest.approx(10 * math.log10((f0 / df) ** 2 * 1.0 / P) - L)
