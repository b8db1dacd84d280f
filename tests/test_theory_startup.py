"""Start-up resistance: closed forms vs a nodal small-signal solve of the Fig. 22-type circuit."""
import math

import numpy as np
import pytest

from vuoct8.theory import startup as su


def _nodal_z(gm1, gm2, ro, kappa=1.0):
    """Differential impedance D+ to D- of the two-transistor-per-side circuit.

    Nodes: 0=D+, 1=D-, 2=S1, 3=S2. Per side: M1 (gm1) drain D, source S, gate driven by
    kappa * V(other D); M3 (gm2) drain S, source gnd, gate = same signal as M1's gate; ro S->gnd.
    A drain current i = gm*(vg - vs) flows drain->source.  kappa (complex) is the gate-drive
    ratio; kappa = 1 is the plain cross-coupled pair.
    A test current +1 A enters D+ and leaves D-.
    """
    Y = np.zeros((4, 4), dtype=complex)
    J = np.array([1.0, -1.0, 0.0, 0.0], dtype=complex)

    def vccs(nd, ns, ctrl_p, ctrl_n, gm, gain=1.0):
        # current gm*gain*V(ctrl_p) - gm*V(ctrl_n) from nd to ns (ctrl_n may be None)
        for node, sg in ((nd, 1), (ns, -1)):
            if node is None:
                continue
            Y[node, ctrl_p] += sg * gm * gain
            if ctrl_n is not None:
                Y[node, ctrl_n] -= sg * gm

    for d, other, s in ((0, 1, 2), (1, 0, 3)):
        vccs(d, s, other, s, gm1, kappa)   # M1: gate = kappa*V(other D), source s
        vccs(s, None, other, None, gm2, kappa)  # M3: drain s, source gnd, same gate signal
        Y[s, s] += 1.0 / ro
    v = np.linalg.solve(Y + 1e-15 * np.eye(4), J)
    return v[0] - v[1]


@pytest.mark.parametrize("gm1,gm2,ro", [(10e-3, 20e-3, 2e3), (5e-3, 15e-3, 500.0), (30e-3, 10e-3, 1e3)])
def test_eq30_vs_nodal(gm1, gm2, ro):
    z = _nodal_z(gm1, gm2, ro)
    assert abs(z.imag) < 1e-12 * abs(z)
    assert su.r_startup_eq30(gm1, gm2, ro) == pytest.approx(z.real, rel=1e-9)
    assert su.r_startup(gm1, gm2, ro, 0.0, 1) == pytest.approx(z.real, rel=1e-9)


@pytest.mark.parametrize("M", [0.3, 1.0, 1.5])
@pytest.mark.parametrize("N", [2, 3, 4, 8])
def test_ring_gate_drive_vs_nodal(M, N):
    """Gate driven by the capacitive mix (C_CC*own + C_PC*coupled)/(C_CC+C_PC), coupled node
    leading by pi/N: the negative conductance (real part of Y) equals 1/r_startup."""
    gm1, gm2, ro = 12e-3, 20e-3, 1.5e3
    c_cc = 1.0
    c_pc = M * c_cc
    kappa = (c_cc * 1.0 + c_pc * np.exp(1j * math.pi / N)) / (c_cc + c_pc)
    y = 1.0 / _nodal_z(gm1, gm2, ro, kappa)
    assert su.r_startup(gm1, gm2, ro, M, N) == pytest.approx(1.0 / y.real, rel=1e-9)


def test_m0_reduces_to_eq30_for_all_n():
    N = np.arange(1, 9)
    r = su.r_startup(10e-3, 20e-3, 1e3, 0.0, N)
    assert np.allclose(r, su.r_startup_eq30(10e-3, 20e-3, 1e3), rtol=1e-14)


@pytest.mark.parametrize("M", [0.2, 0.6, 1.0, 1.6])
def test_margin_increases_with_n(M):
    N = np.arange(1, 9)
    m = su.startup_margin(400.0, 10e-3, 20e-3, 1e3, M, N)
    assert m.shape == (8,)
    assert np.all(np.diff(m) > 0)
    # tends to the uncoupled margin from below
    m0 = 400.0 / abs(su.r_startup_eq30(10e-3, 20e-3, 1e3))
    assert m[-1] < m0 and su.startup_margin(400.0, 10e-3, 20e-3, 1e3, M, 1000) == pytest.approx(m0, rel=1e-4)


def test_margin_zero_when_no_negative_conductance():
    # N=1 self-closed ring with M >= 1: in-phase gate drive vanishes or reverses
    assert su.startup_margin(400.0, 10e-3, 20e-3, 1e3, 1.5, 1) == 0.0
