"""Start-up negative resistance of the adaptive-feedback core (paper eqs. (30)/(31)).

Small-signal model per side (docs/theory.md, section 3): cross-coupled device M1 (gm1, drain at
D+, gate at the opposite side, source at S1, its r_o neglected); bias device M3 (gm2, drain at
S1, source at ground, output resistance ro) whose gate receives, through C_F, the same signal as
the gate of M1. The two sides have no common node (differential tail).

    R_startup(N=1 core, no coupling) = -(2/gm1) (1 + gm1 ro)/(1 + gm2 ro)          (30)

In an N-core ring the gate signal is the capacitive mix (own + M*coupled)/(1+M), the coupled
part leading by pi/N; only its in-phase part k_N = (1 + M cos(pi/N))/(1+M) produces negative
conductance, so  R_startup = R_30 / k_N  (we divide; see docs for the printed form).
Returned values are negative (a negative resistance, differential, drain to drain).
"""
from __future__ import annotations

import numpy as np

__all__ = ["r_startup_eq30", "in_phase_factor", "r_startup", "startup_margin"]


def r_startup_eq30(gm1, gm2, ro):
    """Eq. (30): differential negative resistance of one uncoupled core (negative value)."""
    return -(2.0 / gm1) * (1.0 + gm1 * ro) / (1.0 + gm2 * ro)


def in_phase_factor(M, N):
    """k_N = (1 + M cos(pi/N))/(1+M): in-phase fraction of the gate drive in an N-core ring.

    Weights: own (cross-coupled) signal 1/(1+M), injected M/(1+M), since I_c/I = C_PC/C_CC = M.
    N = 1 is the one-core ring closed on itself through the crossover (cos(pi) = -1).
    """
    N = np.asarray(N, dtype=float)
    return (1.0 + M * np.cos(np.pi / N)) / (1.0 + M)


def r_startup(gm1, gm2, ro, M, N):
    """R_startup of a core in an N-core ring (negative; +inf-like sign flip if k_N <= 0).

    Vectorised over N. For M = 0 it equals eq. (30) for every N.
    """
    k = in_phase_factor(M, N)
    with np.errstate(divide="ignore"):
        r = r_startup_eq30(gm1, gm2, ro) / k
    return float(r) if np.ndim(r) == 0 else r


def startup_margin(Rp, gm1, gm2, ro, M, N):
    """Rp/|R_startup| (> 1: the oscillator starts). Rp is the differential tank resistance.

    Returns 0 where the ring has no net negative conductance (k_N <= 0).
    """
    k = in_phase_factor(M, N)
    r30 = abs(r_startup_eq30(gm1, gm2, ro))
    m = np.where(k > 0, Rp * np.clip(k, 0, None) / r30, 0.0)
    return float(m) if np.ndim(m) == 0 else m
