"""Generalised Adler model of the four-core capacitively coupled ring (paper eqs. (6)-(17)).

Model (docs/theory.md, section 2): tank j carries the self current I_j (in phase with its
voltage) plus the injected current I_c,j = M*I_{j-1} from the previous core; links
1->2, 2->3, 3->4 are in phase, link 4->1 goes through the 180-degree crossover, i.e. the
current injected into core 1 is -I_c,4 at the phase of core 4.  With u the phase by which
the injected current leads the tank voltage,

    d theta_dst/dt = w0_dst + (w0_dst/2Q) * M sin(u) / (1 + M cos(u)).

Mode convention (ours): mode=+1 -> core j lags core j-1 by 45 deg (psi = 0,-45,-90,-135 deg),
which is the higher-frequency mode w_m1 of eq. (14); mode=-1 -> psi = 0,+45,+90,+135 deg, w_m2.

Mismatch: tank 1 resonates at w0 - dw. A relative capacitor error eps on tank 1
(C -> C(1+eps)) gives dw/w0 = 1 - 1/sqrt(1+eps) ~ +eps/2 (positive = tank 1 slower).
"""
from __future__ import annotations

import math

import numpy as np
from scipy.integrate import solve_ivp
from scipy.optimize import brentq

__all__ = [
    "adler_rhs",
    "mismatch_from_cap",
    "eq14_15_mode_freqs",
    "mode_amplitude",
    "eq17_phase_deviation",
    "exact_phase_deviation",
    "steady_state_phases",
]

_C45 = math.cos(math.pi / 4)
_S45 = math.sin(math.pi / 4)


def adler_rhs(t, theta, w0, Q, M, dw=0.0, currents=(1.0, 1.0, 1.0, 1.0)):
    """d(theta_j)/dt for the four cores, eqs. (6)-(9) with I_c,j = M*I_j.

    theta: 4 absolute phases (rad). Tank 1 resonates at w0 - dw (w0 replaced in both places
    of eq. (6)). Returns an ndarray of 4 angular frequencies (same unit as w0).
    """
    th = np.asarray(theta, dtype=float)
    I = np.asarray(currents, dtype=float)
    Ic = M * I
    out = np.empty(4)
    # core 1: injected current is -I_c,4 at phase theta_4 (180-deg crossover), eq. (6)
    d = th[3] - th[0]
    w1 = w0 - dw
    out[0] = w1 - (w1 / (2 * Q)) * Ic[3] * math.sin(d) / (I[0] - Ic[3] * math.cos(d))
    # cores 2..4, eqs. (7)-(9)
    for j in (1, 2, 3):
        d = th[j - 1] - th[j]
        out[j] = w0 + (w0 / (2 * Q)) * Ic[j - 1] * math.sin(d) / (I[j] + Ic[j - 1] * math.cos(d))
    return out


def mismatch_from_cap(cap_mismatch):
    """dw/w0 of tank 1 for a relative capacitance error cap_mismatch (positive -> slower)."""
    return 1.0 - 1.0 / math.sqrt(1.0 + cap_mismatch)


def eq14_15_mode_freqs(w0, Q, M):
    """(w_m1, w_m2): the two ring-mode frequencies, eqs. (14)/(15).

    w_m1 (mode=+1, psi_2 = -45 deg) = w0 + (w0/2Q) M c/(1+M c), c = cos(pi/4); w_m2 with minus.
    """
    dw = (w0 / (2 * Q)) * M * _C45 / (1 + M * _C45)
    return w0 + dw, w0 - dw


def ring_mode_freq(w0, Q, M, lag=0.0, mode=+1):
    """Ring-mode frequency with the injected current delayed by `lag` (rad) in the coupling path.

    Generalises eqs. (14)/(15): the injection into each core arrives at mode*45 deg - lag
    from its own current, with magnitude M cos(lag) (C_PC behind a series R_PC), so the
    tank must supply the phase atan(M' sin a / (1 + M' cos a)), a = mode*pi/4 - lag, and
    w = w0 + (w0/2Q) M' sin a / (1 + M' cos a). lag = 0 gives eqs. (14)/(15).
    """
    mp = M * math.cos(lag)
    a = mode * math.pi / 4 - lag
    return w0 + (w0 / (2 * Q)) * mp * math.sin(a) / (1 + mp * math.cos(a))


def mode_amplitude(R, I, M):
    """Steady amplitude of either 45-degree mode from eqs. (10)-(13): (4R/pi) I (1 + M cos(pi/4)).

    (The printed eq. (16) has a minus sign; see docs/theory.md.)
    """
    return 4.0 * R / math.pi * I * (1.0 + M * _C45)


def _g(u, M):
    return M * np.sin(u) / (1 + M * np.cos(u))


def eq17_phase_deviation(M, Q, dw_over_w0, mode=+1, deg=False):
    """Linearised adjacent phase deviation d_phi (psi_2 - nominal), our form of eq. (17).

    d_phi = (Q/2) (dw/w0) [1 + g0/(2Q)] / g'
    g0 = mode*M sin45/(1+M cos45),  g' = M (cos45 + M)/(1 + M cos45)^2.
    Interior links deviate by -d_phi each; the crossover link 4->1' by +3 d_phi.
    Radians unless deg=True. Vectorised over M.
    """
    M = np.asarray(M, dtype=float)
    g0 = mode * M * _S45 / (1 + M * _C45)
    gp = M * (_C45 + M) / (1 + M * _C45) ** 2
    d = 0.5 * Q * dw_over_w0 * (1 + g0 / (2 * Q)) / gp
    d = np.degrees(d) if deg else d
    return float(d) if d.ndim == 0 else d


def exact_phase_deviation(M, Q, dw_over_w0, mode=+1):
    """Exact (nonlinear) d_phi in rad of the symmetric steady state (u2=u3=u4=u, u1=pi-3u).

    Solves g(u) = -2Q r + (1-r) g(pi - 3u), r = dw/w0, near u = mode*pi/4.
    """
    r = dw_over_w0
    u0 = mode * math.pi / 4

    def h(u):
        return _g(u, M) + 2 * Q * r - (1 - r) * _g(math.pi - 3 * u, M)

    span = 0.2  # rad; g is monotone there for the M range of interest
    u = brentq(h, u0 - span, u0 + span, xtol=1e-15)
    return float(u0 - u)


def _wrap_deg(x):
    return (np.asarray(x) + 180.0) % 360.0 - 180.0


def steady_state_phases(M, Q, cap_mismatch=0.01, mode=+1, f0=1.0, dw_over_w0=None,
                        perturb_deg=3.0, tol=1e-10, max_chunks=60):
    """Integrate the Adler ring (rotating frame at w0) until steady; return phase data.

    Time is in units of 1/w0 (the rhs is called with w0 = 1) and the state is the slow phase
    psi_j = theta_j - w0 t, so the fast carrier is never integrated.
    Returns dict: phases_deg (psi_j - psi_1), adjacent_errors_deg for links
    [1->2, 2->3, 3->4, 4->1'] (lag minus mode*45 deg), worst_error_deg, dphi_deg (psi_2 error),
    w_osc (rad/s, for carrier f0 in Hz), converged, dw_over_w0.
    """
    if mode not in (1, -1):
        raise ValueError("mode must be +1 or -1")
    r = mismatch_from_cap(cap_mismatch) if dw_over_w0 is None else float(dw_over_w0)
    nominal = -mode * np.radians(45.0) * np.arange(4)
    # small deterministic perturbation to show the mode attracts
    psi = nominal + np.radians(perturb_deg) * np.array([0.0, 1.0, -1.0, 0.5])

    def rhs(t, y):
        return adler_rhs(t, y, 1.0, Q, M, r) - 1.0

    gp = max(M * (_C45 + M) / (1 + M * _C45) ** 2, 1e-6) / (2 * Q)  # slowest decay rate
    chunk = 15.0 / gp
    converged = False
    for _ in range(max_chunks):
        sol = solve_ivp(rhs, (0.0, chunk), psi, method="DOP853", rtol=1e-11, atol=1e-13)
        psi = sol.y[:, -1]
        dpsi = rhs(0.0, psi)
        if np.max(np.abs(dpsi - dpsi.mean())) < tol * gp:
            converged = True
            break
        psi = psi - psi[0]  # keep numbers small; only differences matter
    dpsi = rhs(0.0, psi)
    rel = psi - psi[0]
    lags = np.array([psi[0] - psi[1], psi[1] - psi[2], psi[2] - psi[3], psi[3] + math.pi - psi[0]])
    err = _wrap_deg(np.degrees(lags) - mode * 45.0)
    w0 = 2 * math.pi * f0
    return dict(
        phases_deg=[float(x) for x in _wrap_deg(np.degrees(rel))],
        adjacent_errors_deg=[float(x) for x in err],
        worst_error_deg=float(np.max(np.abs(err))),
        dphi_deg=float(-err[0]),
        w_osc=float(w0 * (1.0 + dpsi.mean())),
        converged=converged,
        dw_over_w0=r,
    )
