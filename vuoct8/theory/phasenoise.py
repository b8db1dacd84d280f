"""Phase-noise helpers (paper eqs. (26), (27)) and a classic single-tank reference.

Conventions (docs/theory.md, section 4):
  R -- per-side parallel tank resistance (single-ended, D to AC ground), ohm
  V -- per-side peak amplitude at D, volt
  Q -- loaded tank quality factor
  L(fm) is the single-sideband phase noise, one-sided noise densities, in dBc/Hz.
With per-side R and V, eq. (26)  L = kT R F/(2 V^2) (w0/(Q wm))^2  is exactly the classic
single-tank result kT R_d F / V_d^2 (w0/(Q wm))^2 for the differential tank R_d = 2R, V_d = 2V.
"""
from __future__ import annotations

import math

import numpy as np

__all__ = ["K_B", "f_min", "eq26_phase_noise_dbc", "leeson_single", "fom_db"]

K_B = 1.380649e-23
_C45 = math.cos(math.pi / 4)
_S45 = math.sin(math.pi / 4)


def f_min(M, gamma=2.0 / 3.0):
    """Eq. (27): minimum noise factor of the four-core ring vs coupling strength M.

    F = 1 + (M s/(1+M c))^2 + gamma * [1 + M ((c+M)/(1+M c))^2]/(1+M c),  c = s = 1/sqrt(2).
    F(0) = 1 + gamma. Vectorised over M.
    """
    M = np.asarray(M, dtype=float)
    den = 1.0 + M * _C45
    quad = (M * _S45 / den) ** 2
    ratio = M * ((_C45 + M) / den) ** 2  # eq. (25)
    F = 1.0 + quad + gamma * (1.0 + ratio) / den
    return float(F) if F.ndim == 0 else F


def eq26_phase_noise_dbc(f0, fm, R, V, Q, M, gamma=2.0 / 3.0, T=300.15):
    """Eq. (26) with F = F_min(M) in dBc/Hz. R, V per side (see module doc)."""
    F = f_min(M, gamma)
    lin = K_B * T * R / (2.0 * np.asarray(V, float) ** 2) * F * (f0 / (Q * np.asarray(fm, float))) ** 2
    out = 10.0 * np.log10(lin)
    return float(out) if np.ndim(out) == 0 else out


def leeson_single(f0, fm, R, V, Q, F=1.0, T=300.15):
    """Classic single LC tank (parallel R, peak amplitude V across it), dBc/Hz.

    Built from first principles: tank noise 4kT/R * F (A^2/Hz, one-sided) through
    |Z| = R/(2 Q fm/f0); half of the voltage noise is phase noise; divided by carrier power
    V^2/2 ... = kT R F/V^2 * (f0/(Q fm))^2.
    """
    s_i = 4.0 * K_B * T / R * F
    z = R / (2.0 * Q * np.asarray(fm, float) / f0)
    s_v_pm = 0.5 * s_i * z ** 2
    lin = s_v_pm / (np.asarray(V, float) ** 2 / 2.0)
    out = 10.0 * np.log10(lin)
    return float(out) if np.ndim(out) == 0 else out


def fom_db(f0, fm, pn_dbc, p_mw):
    """FoM = -L(fm) + 20 log10(f0/fm) - 10 log10(P/1 mW)."""
    return -pn_dbc + 20.0 * np.log10(f0 / fm) - 10.0 * np.log10(p_mw)
