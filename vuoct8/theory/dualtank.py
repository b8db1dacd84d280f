"""Dual-tank resonator of one oscillator side (per-side, single-ended values).

Half circuit (AC ground = VDD = 0):
    D --L1-- 0,  D --C1-- 0,  D --C2-- C,  C --L2-- 0,  C --Cx-- 0
Cx is the parasitic + coupling-network capacitance at node C (~ C_tot = C_CC*C_PC/(C_CC+C_PC)).

With x = w**2 the natural frequencies satisfy (docs/theory.md, eq. (T2))
    a x**2 - b x + 1 = 0,
    a = L1*L2*(C1*C2 + C1*Cx + C2*Cx),   b = L1*(C1+C2) + L2*(C2+Cx).
The gate/drain gain is G = V_C/V_D = C2/(C2 + Cx - 1/(w**2 L2)) (paper eqs. (1)/(5)).
"""
from __future__ import annotations

import math

import numpy as np

__all__ = [
    "char_coeffs",
    "resonances",
    "gain_gd",
    "admittance_drain",
    "design_tank",
    "c_tot",
    "coupling_caps",
]


def char_coeffs(L1, C1, L2, C2, Cx=0.0):
    """Coefficients (a, b, 1) of a*x^2 - b*x + 1 = 0, x = w^2."""
    a = L1 * L2 * (C1 * C2 + C1 * Cx + C2 * Cx)
    b = L1 * (C1 + C2) + L2 * (C2 + Cx)
    return a, b, 1.0


def resonances(L1, C1, L2, C2, Cx=0.0):
    """Return (w_low, w_high) in rad/s, the two natural frequencies of the dual tank.

    Closed form of the quadratic in w^2; the numerically stable pairing
    x_high = (b + sqrt(b^2-4a))/(2a), x_low = 1/(a*x_high) (product of roots = 1/a).
    """
    a, b, _ = char_coeffs(L1, C1, L2, C2, Cx)
    disc = b * b - 4.0 * a
    if disc < 0:  # cannot happen for positive elements; kept as a guard
        raise ValueError("negative discriminant: non-physical element values")
    x_hi = (b + math.sqrt(disc)) / (2.0 * a)
    x_lo = 1.0 / (a * x_hi)
    return math.sqrt(x_lo), math.sqrt(x_hi)


def gain_gd(w, L2, C2, Cx=0.0):
    """G_g/d = V_C/V_D (real; >0 in phase).  = 1/(1 - 1/(w^2 L2e C2)), L2e = L2/(1 - w^2 L2 Cx)."""
    w2 = np.asarray(w, dtype=float) ** 2
    g = C2 / (C2 + Cx - 1.0 / (w2 * L2))
    return float(g) if np.ndim(g) == 0 else g


def admittance_drain(w, L1, C1, L2, C2, Cx=0.0):
    """Small-signal admittance seen at node D (lossless elements), complex."""
    jw = 1j * np.asarray(w, dtype=float)
    y_c = jw * Cx + 1.0 / (jw * L2)
    with np.errstate(divide="ignore", invalid="ignore"):
        y_series = 1.0 / (1.0 / (jw * C2) + 1.0 / y_c)
    y = 1.0 / (jw * L1) + jw * C1 + y_series
    return complex(y) if np.ndim(y) == 0 else y


def design_tank(f0, G, L1, L2, Cx=0.0):
    """C1, C2 putting the upper (wanted) dual-tank mode at f0 with V_C/V_D = G (> 1).

    From node C: C2 = G*(1/(w^2 L2) - Cx)/(G-1); from node D at resonance
    G = 1 + (C1 - 1/(w^2 L1))/C2  =>  C1 = 1/(w^2 L1) + (G-1)*C2.
    """
    if G <= 1.0:
        raise ValueError("G must exceed 1 for the wanted (upper, in-phase) mode")
    w = 2.0 * math.pi * f0
    w2 = w * w
    if w2 * L2 * Cx >= 1.0:
        raise ValueError("Cx too large: node C self-resonates below f0 (w^2 L2 Cx >= 1)")
    C2 = G * (1.0 / (w2 * L2) - Cx) / (G - 1.0)
    C1 = 1.0 / (w2 * L1) + (G - 1.0) * C2
    w_lo, w_hi = resonances(L1, C1, L2, C2, Cx)
    return dict(C1=C1, C2=C2, w_low=w_lo, w_high=w_hi)


def c_tot(c_cc, c_pc):
    """Series combination C_CC*C_PC/(C_CC+C_PC) (the paper's 'C_CC || C_PC')."""
    return c_cc * c_pc / (c_cc + c_pc)


def coupling_caps(c_tot_value, M):
    """(C_CC, C_PC) with C_PC = M*C_CC and series combination equal to c_tot_value."""
    if M <= 0:
        raise ValueError("M must be > 0")
    c_cc = c_tot_value * (1.0 + M) / M
    c_pc = c_tot_value * (1.0 + M)
    return c_cc, c_pc
