"""Lumped pi model of the SG13G2 kit's `inductor2` PCell (symmetric octagonal spiral).

Geometry parameters follow the PCell and the kit's LVS device: w (turn width),
s (turn spacing), d (inner diameter: flat-to-flat distance between the INNER
edges of the innermost turn), nr_r (turns).  The Python API takes w, s, d in
micrometres; the SPICE subcircuit takes them in metres (w=10u), as LVS does.

Model (see docs/inductor.md for every number's source):

    LA --+--[ L ]--[ R(f0) ]--+-- LB
         |-------[ Cs ]-------|
        Cox                  Cox
         |                    |
      Rsub||Csub          Rsub||Csub
         |                    |
        SUB                  SUB

* L: the coil's self-inductance by the Neumann / Greenhouse segment sum over its drawn centre
  line (vuoct8/coils.py's path through the PCell, vuoct8/coupling.py's exact segment-pair
  formulas, N_FILAMENTS across the width), leads to the PCell's pin edge included, over the
  conducting plane under the substrate (its image). The same code gives the coils' mutual
  inductances, so self and mutual terms come from one model.
  Mohan et al. 1999's current-sheet expression (`l_current_sheet`) was the L until issue 24;
  it reads about 9 % above IHP's measured 2-turn coil (tests/fixtures) and stays for comparison.
* R: TopMetal2 (and TopMetal1 underpass/leads) sheet resistance x centre-line length / width
  (lengths as the PCell draws them, crossings counted once), plus TopVia2 arrays; at f0 each
  metal part is scaled by the exact 1-D plate skin factor for its thickness plus a current-
  crowding term (eddy currents across the width from the coil's own field; compact form of
  our axisymmetric PEEC solution, see crowding()).  Each part has the kit's temperature
  coefficient (process spec sec. 2.13); skin depth and crowding follow rho(T).
* Cox, Rsub, Csub: Yue & Wong 1998 pi model, oxide from the process layer stack,
  substrate loss from the substrate resistivity (disk spreading resistance of the
  metal area; Csub from the dielectric relaxation time eps_si * rho); rho_sub(T) follows
  the hole mobility of Arora, Hauser & Roulston 1982 (lattice scattering).
* Cs: TopMetal1-under-TopMetal2 overlaps (kit area capacitance) plus the lateral
  turn-to-turn capacitance weighted by 1/nr^2.

The SAME formulas (all but L) are written as ngspice .param expressions in the generated
subcircuit (blocks/lo8_ind/netlist/lo8_ind.spice); L is a line integral SPICE cannot evaluate,
so every instance passes it as `lm=` (written by `make size` into the design's parameters, by
vuoct8/pex.py into the extracted netlist); an instance without it stops ngspice with
"Undefined parameter [lm_is_required]". Tests check that Python and ngspice agree.

Temperature: model(..., temp=27.0) in Python; the subcircuit follows the circuit temperature
(.temp / .options temp; ngspice's TNOM is 27 C): resistor tc1= for the linear metal
coefficient, `temper` in the value for the skin/crowding factor and the substrate.

CLI: python -m vuoct8.inductor [--geom w,s,d,nr ...] [--f0 2.3e9]
"""
import argparse
import functools
import math
import sys
from pathlib import Path

import numpy as np

from . import report

REPO = Path(__file__).resolve().parents[1]
NETLIST = REPO / "blocks" / "lo8_ind" / "netlist" / "lo8_ind.spice"
BENCH = REPO / "blocks" / "lo8_ind" / "benches" / "lo8_ind_ac.spice"

MU0 = 4e-7 * math.pi
EPS0 = 8.8541878128e-12
TAN8 = math.tan(math.pi / 8)          # octagon side = width * tan(22.5 deg)

# ---- numbers from the kit's SG13G2 Process Specification (Rev. 1.2) ----
KIT = dict(
    RS_TM2=11e-3,        # ohm/sq, RSTM2 target, sec. 2.13
    RS_TM1=18e-3,        # ohm/sq, RSTM1 target, sec. 2.13
    T_TM2=3.0,           # um, TTM2, sec. 2.16
    T_TM1=2.0,           # um, TTM1, sec. 2.16
    R_TV2=1.1,           # ohm/via, RTV2 target, sec. 2.14
    # TopMetal2 bottom to silicon surface, sec. 2.16 / Fig. 1.1.1:
    # TILTM2 2.8 + TTM1 2.0 + TILDTM1 0.85 + 4 x (TMET 0.49 + TILD 0.54) + TMET1 0.42
    # + TILD0 0.64 + field oxide (TSTI) 0.40 um
    T_OX=2.8 + 2.0 + 0.85 + 4 * (0.49 + 0.54) + 0.42 + 0.64 + 0.40,
    EPS_OX=4.1,          # Fig. 1.1.1 (eR = 4.1 inter-metal oxide)
    CA_TM2_TM1=13e-18,   # F/um^2, CATOPMET2 target, sec. 2.17
    RHO_SUB=0.50,        # ohm.m (50 ohm.cm), RSBLK target, sec. 2.13; Fig. 1.1.2
    EPS_SI=11.9,         # Fig. 1.1.2
    # sheet-resistance temperature coefficients, sec. 2.13 (TC1RSTM2, TC1RSTM1), measured
    # -40..125 C with R(T) = R(T0) (1 + TC1 (T - T0)), T0 = 300 K (method A.af)
    TC1_TM2=3800e-6,     # 1/K
    TC1_TM1=3700e-6,     # 1/K
    # TopVia2: the process spec gives no coefficient; the kit's ngspice resistor models give
    # their aluminium parasitic resistor (subcircuit Rparasitic) TC1 = 0.00353
    TC1_TV2=3530e-6,     # 1/K
)
T_REF = 27.0           # C: temperature of the kit's values (T0 = 300 K = 26.85 C; 0.06 % apart)

# Hole mobility in silicon vs doping and temperature: N. D. Arora, J. R. Hauser, D. J. Roulston,
# "Electron and hole mobilities in silicon as a function of concentration and temperature",
# IEEE Trans. Electron Devices 29(2), pp. 292-295, 1982 (Table I, holes; valid 250-500 K, we use
# it down to 233 K).  mu = 54.3 Tn^-0.57 + 1.36e8 T^-2.23 / (1 + (N / (2.35e17 Tn^2.4))^(0.88 Tn^-0.146))
ARORA_P = (54.3, -0.57, 1.36e8, -2.23, 2.35e17, 2.4, 0.88, -0.146)
Q_E = 1.602176634e-19


def mu_hole(tk, n_cm3):
    """Arora 1982 hole mobility (cm^2/Vs) at tk kelvin and acceptor density n_cm3 (cm^-3)."""
    a1, e1, a2, e2, nref, en, al, ea = ARORA_P
    tn = tk / 300.0
    return a1 * tn ** e1 + a2 * tk ** e2 / (1 + (n_cm3 / (nref * tn ** en)) ** (al * tn ** ea))


def _n_sub():
    """Boron density (cm^-3) that gives RSBLK at T_REF with Arora's mobility (fixed point)."""
    rho_cm = KIT["RHO_SUB"] * 100.0
    n = 1 / (Q_E * rho_cm * 450.0)
    for _ in range(60):
        n = 1 / (Q_E * rho_cm * mu_hole(273.15 + T_REF, n))
    return n


N_SUB = _n_sub()       # about 2.7e14 cm^-3 for 50 ohm.cm


def sub_rho_ratio(temp):
    """rho_sub(temp) / rho_sub(27 C): fully ionised p-type, so rho ~ 1/mu_hole (intrinsic carriers,
    about 5e12 cm^-3 at 125 C, change rho by (n_i/N)^2 (1 + mu_n/mu_p) ~ 0.1 %)."""
    return mu_hole(273.15 + T_REF, N_SUB) / mu_hole(273.15 + temp, N_SUB)


# Current crowding across the strip width (eddy currents from the coil's own field: the strip's
# self field, the neighbouring turns and the loop), compact form of our axisymmetric PEEC solution
# (concentric rings, each turn's TopMetal2 cross-section split into 20 x 6 filaments, turns in
# series, filaments of a turn in parallel; tests/test_inductor.py holds the PEEC).  With
# p = omega mu0 w / Rs (twice the width over the sheet's field penetration length 2 Rs/(omega mu0)):
#   R/R_dc = 1 + (F_plate(x) - 1) w/(w + a t) + c p^2 / (1 + (c p^1.5 / k)^n)^(1/n)
#   c = c0 (1 + c1 (nr-1)^g1 (w/(w+s))^2) (1 + c2 w/d_avg)      low-frequency eddy limit (~f^2)
#   k = k0 (1 + k1 (nr-1)^g2 (w/(w+s))^2) (1 + k2 nr w/d_avg)   screened limit (~sqrt f)
# The ten constants are a least-squares fit to the PEEC over nr 1-5, w 2-30 um, s 2.1-5 um,
# d 80-400 um, 0.3-10 GHz (TopMetal2): rms 1.5 % (max 9 %) up to 2.3 GHz, rms 2.0 % (max 10 %)
# up to 5 GHz.  They were NOT fitted to any measured coil.
CROWD = dict(c0=2.95e-4, c1=3.9, c2=14.9, g1=0.723, k0=0.0467, k1=0.411, k2=3.12, g2=0.912,
             n=1.38, a=1.65)

# ---- PCell limits (ihp-sg13g2 inductor2 PCell: Wmin 2u, Smin 2.1u, minNr_t 1) ----
W_MIN, S_MIN, NR_MIN = 2.0, 2.1, 1
W_MAX = 30.0           # our own search cap (PCell sets none; slit rules are waived in IND)
GRID = 0.01            # um, the PCell's turn-pitch increment
LEAD_OUT = 31.0        # um, PCell leads run from y=-1 to the outermost turn at y=30
# The PCell (libs.tech/klayout/python/sg13g2_pycell_lib/ihp/inductors_code.py, genLayout) draws
# PWell:block and the Activ/GatPoly/Metal1-5/TopMetal1-2 nofill layers (plus IND, NoRCX) as one
# octagon of flat-to-flat size  d_in + 2 nr (w + s + grid) - 2 s + 2*30  =  d_out + 60 + 2 grid,
# i.e. 30 um beyond the outer turn on every side.  Kit DRC rule GFil.i (5_9_gatpolyfiller.drc,
# GFil_i = 400 in sg13g2_tech_default.json) flags a GatPoly:nofill shape whose bbox exceeds
# 400 um x 400 um, so that octagon must stay <= NOFILL_MAX.
NOFILL_MARGIN = 30.0   # um, nofill octagon beyond the outer turn (PCell: d - 2 s + 2*30)
NOFILL_MAX = 400.0     # um, GFil.i

# Mohan, Hershenson, Boyd, Lee, JSSC 34(10) 1999, Table: current sheet, octagon
MOHAN_OCT = (1.07, 2.29, 0.0, 0.19)

DEFAULT_GEOMS = [  # (w, s, d, nr_r) in um; chosen by choose_geometry for ~1 and ~2 nH at 2.3 GHz
    (13.0, 2.1, 118.38, 2),        # (GFil.i nofill cap; was 18, 5, 359.3, 1: nofill 455 um)
    (25.5, 2.1, 232.06, 2),        # (was 27, 2.1, 233.18, 2: nofill 405.4 um)
]


# --------------------------------------------------------------------------- geometry
def d_min(w, s, nr_r):
    """Smallest inner diameter the PCell draws (its own clamp), without grid snapping."""
    r2 = math.sqrt(2.0)
    if nr_r == 1:
        return (s + 2 * w) * (1 + r2) + 4 * GRID
    if nr_r == 2:
        return (w / r2 + s / 2 + 0.4143 * s + 2 * GRID + w) * 2 * (1 + r2) + GRID
    return ((w / r2 + s / 2 + 0.4143 * s) * 2 + 2 * s + 4 * w) * (1 + r2)


def geometry(w, s, d, nr_r):
    """Geometry of the inductor2 PCell (w, s, d in um). Lengths in um, areas in um^2."""
    nr = int(nr_r)
    if nr < NR_MIN or w < W_MIN - 1e-9 or s < S_MIN - 1e-9:
        raise ValueError(f"outside PCell limits: w={w} s={s} nr_r={nr_r}")
    din = max(d, d_min(w, s, nr))
    p = w + s + GRID                              # turn pitch (PCell: d += 2(s+w+grid))
    dout = din + 2 * (nr - 1) * p + 2 * w
    davg = 0.5 * (din + dout)
    fill = (dout - din) / (dout + din)
    l_turns = 8 * TAN8 * (nr * (din + w) + p * nr * (nr - 1))   # sum of centreline octagons
    x_via = w / math.sqrt(2) + s / 2 + 0.4143 * s + 2 * GRID
    x1 = (w + s) / 2 if nr <= 2 else x_via + 1.5 * w + s         # lead centre offset from axis
    l_lead = LEAD_OUT + nr * w + (nr - 1) * s                     # each lead, full drawn length
    # Conductor lengths for R (centre lines, as the PCell draws them):
    # * each crossing: both turns' octagons have a gap of 2 x_via; one path bridges it on
    #   TopMetal2 (2 x_via plus a 45-degree jog of one pitch), the other on TopMetal1 between
    #   the centres of its two TopVia2 arrays (2 x_via + w plus the same jog);
    # * each lead ends on the innermost turn's centre line (its last w/2 overlaps the turn), and
    #   the innermost turn's octagon is open between the two leads (+-x1).
    jog = (math.sqrt(2) - 1) * (w + s)
    l_cross = 2 * x_via + w + jog                                 # TopMetal1 piece per crossing
    l_lead_r = l_lead - w / 2
    l_spiral = l_turns - (nr - 1) * (2 * x_via - jog) - 2 * x1    # TopMetal2 of the turns
    if nr == 1:
        l_tm2, l_tm1, n_arr = l_spiral + 2 * l_lead_r, 0.0, 0
    else:
        l_tm2, l_tm1, n_arr = l_spiral, 2 * l_lead_r + (nr - 1) * l_cross, 2 * nr
    n_via = max(1, math.floor((w + 0.06) / 1.96))                # vias per side of an array
    area = (l_turns + 2 * l_lead) * w
    a_ov = 4 * (nr - 1) * w * w                                  # TM1 under TM2 overlaps
    l_adj = 8 * TAN8 * sum(din + w + (2 * k + 1) * p for k in range(nr - 1))
    d_nofill = dout + 2 * NOFILL_MARGIN + 2 * GRID              # PCell nofill/IND octagon (GFil.i)
    return dict(w=w, s=s, d=d, d_in=din, d_out=dout, d_nofill=d_nofill, d_avg=davg, fill=fill, nr_r=nr,
                pitch=p, l_turns=l_turns, l_lead=l_lead, lead_sep=2 * x1, l_tm2=l_tm2,
                l_tm1=l_tm1, l_total=l_tm2 + l_tm1, n_via_arrays=n_arr, n_via=n_via,
                area_metal=area, area_overlap=a_ov, l_adjacent=l_adj)


# --------------------------------------------------------------------------- model
def l_self_bar(l, w, t):
    """Grover: partial self inductance of a straight rectangular bar (um in, H out)."""
    return MU0 * l * 1e-6 / (2 * math.pi) * (math.log(2 * l / (w + t)) + 0.50049 + (w + t) / (3 * l))


def m_parallel(l, sep):
    """Grover: mutual inductance of two parallel filaments of equal length l at distance sep."""
    x = l / sep
    return MU0 * l * 1e-6 / (2 * math.pi) * (math.asinh(x) - math.sqrt(1 + 1 / x ** 2) + 1 / x)


N_FILAMENTS = 8        # filaments across the width in the segment sum: within 0.1 % of 24 on both coils used


@functools.lru_cache(maxsize=4096)
def l_segment_sum(w, s, d, nr_r, n=N_FILAMENTS, image=True):
    """Self-inductance (H) of the inductor2 PCell from its centre line (LA pin to LB pin) by
    the Greenhouse segment sum with n filaments across the width (vuoct8/coupling.py), over
    the conducting plane under the substrate (coils.IMAGE_DEPTH: the plane IHP's EM model of
    its coil puts there, as a wafer chuck or a package paddle does; it lowers L by about
    0.3 %). image=False: free space."""
    from . import coils, coupling
    P = coils.centre_line(w, s, d, nr_r, lead_to=-1.0)
    if not image:
        return float(coupling.self_inductance(P, w, KIT["T_TM2"], n=n))
    return float(coupling.self_inductance_image(P, w, KIT["T_TM2"], coils.IMAGE_DEPTH, n=n))


def l_current_sheet(g):
    """The L of this model until issue 24: Mohan's current sheet plus the leads (comparison only)."""
    return l_mohan(g) + l_leads(g)


def l_mohan(g):
    c1, c2, c3, c4 = MOHAN_OCT
    rho = g["fill"]
    return MU0 * g["nr_r"] ** 2 * g["d_avg"] * 1e-6 * c1 / 2 * (math.log(c2 / rho) + c3 * rho + c4 * rho ** 2)


def l_leads(g):
    t = KIT["T_TM2"] if g["nr_r"] == 1 else KIT["T_TM1"]
    return 2 * (l_self_bar(LEAD_OUT, g["w"], t) - m_parallel(LEAD_OUT, g["lead_sep"]))


def plate_factor(x):
    """Re[(1+j)x coth((1+j)x)] = x (sinh 2x + sin 2x) / (cosh 2x - cos 2x), x = t / (2 delta):
    AC/DC resistance of a plate of thickness t carrying current with equal field on both faces
    (an isolated strip: the field changes sign through it), exact for the 1-D problem.
    1 + 4 x^4 / 45 for small x; x for large x (two skin layers of depth delta)."""
    if x < 1e-2:
        return 1 + 4 * x ** 4 / 45
    if x > 30:
        return x
    return x * (math.sinh(2 * x) + math.sin(2 * x)) / (math.cosh(2 * x) - math.cos(2 * x))


def skin_factor(rs, t_um, f):
    """1-D plate skin factor of a metal of sheet resistance rs (ohm/sq) and thickness t_um at f."""
    if f <= 0:
        return 1.0
    t = t_um * 1e-6
    delta = math.sqrt(rs * t / (math.pi * f * MU0))                # rho = Rsheet * t
    return plate_factor(t / (2 * delta))


def crowding(rs, w, s, nr, d_avg, f):
    """Excess R/R_dc from current crowding across the width (see CROWD); d_avg = inf for a lone
    strip (leads, crossings)."""
    if f <= 0:
        return 0.0
    c = CROWD
    p = 2 * math.pi * f * MU0 * w * 1e-6 / rs
    fr = (w / (w + s)) ** 2
    wd = 0.0 if math.isinf(d_avg) else w / d_avg
    cc = c["c0"] * (1 + c["c1"] * (nr - 1) ** c["g1"] * fr) * (1 + c["c2"] * wd)
    kk = c["k0"] * (1 + c["k1"] * (nr - 1) ** c["g2"] * fr) * (1 + c["k2"] * nr * wd)
    return cc * p * p / (1 + (cc * p ** 1.5 / kk) ** c["n"]) ** (1 / c["n"])


def metal_factor(rs, t_um, w, s, nr, d_avg, f):
    """R(f)/R_dc of one metal part: thickness skin effect (1-D plate, diluted for narrow strips
    where the side faces carry current too) plus width crowding."""
    return (1 + (skin_factor(rs, t_um, f) - 1) * w / (w + CROWD["a"] * t_um)
            + crowding(rs, w, s, nr, d_avg, f))


def model(w, s, d, nr_r, f0=2.3e9, temp=T_REF, L=None):
    """Element values of the pi model (SI units) plus geometry and DC resistance, at f0 (Hz) and
    temp (C).  Metal parts: R(T) = R(27 C) (1 + TC1 (T - 27)); the skin depth and the crowding
    follow the same rho(T).  Substrate: rho_sub(T) from the hole mobility (sub_rho_ratio).
    L (H): the series inductance to use; None: the segment sum of the drawn coil
    (l_segment_sum; no temperature dependence: the geometry does not move)."""
    g = geometry(w, s, d, nr_r)
    k = KIT
    dt = temp - T_REF
    k2, k1, kv = 1 + k["TC1_TM2"] * dt, 1 + k["TC1_TM1"] * dt, 1 + k["TC1_TV2"] * dt
    r_tm2 = k["RS_TM2"] * g["l_tm2"] / w * k2
    r_tm1 = k["RS_TM1"] * g["l_tm1"] / w * k1
    r_via = g["n_via_arrays"] * k["R_TV2"] / g["n_via"] ** 2 * kv
    r_dc = r_tm2 + r_tm1 + r_via
    f_tm2 = metal_factor(k["RS_TM2"] * k2, k["T_TM2"], w, s, g["nr_r"], g["d_avg"], f0)
    f_tm1 = metal_factor(k["RS_TM1"] * k1, k["T_TM1"], w, s, 1, math.inf, f0)
    r_ac = r_tm2 * f_tm2 + r_tm1 * f_tm1 + r_via
    area = g["area_metal"] * 1e-12                                  # m^2
    cox_tot = EPS0 * k["EPS_OX"] * area / (k["T_OX"] * 1e-6)
    rsub_tot = k["RHO_SUB"] / (4 * math.sqrt(area / math.pi))       # disk spreading resistance
    csub_tot = EPS0 * k["EPS_SI"] * k["RHO_SUB"] / rsub_tot         # tau = eps_si * rho
    rsub_tot *= sub_rho_ratio(temp)                                 # Csub = eps/rho * rho: no T
    c_ov = k["CA_TM2_TM1"] * g["area_overlap"]
    c_tt = EPS0 * k["EPS_OX"] * k["T_TM2"] / s * g["l_adjacent"] * 1e-6
    cs = c_ov + c_tt / g["nr_r"] ** 2
    l_seg = l_segment_sum(w, s, d, nr_r) if L is None else float(L)
    return dict(L=l_seg, L_current_sheet=l_current_sheet(g), R=r_ac, R_dc=r_dc, R_via=r_via,
                R_tm2=r_tm2, R_tm1=r_tm1, F_tm2=f_tm2, F_tm1=f_tm1,
                Cox=cox_tot / 2, Rsub=2 * rsub_tot, Csub=csub_tot / 2, Cs=cs, f0=f0, temp=temp,
                geom=g)


def impedances(m, f):
    """(Z single-ended at LA with LB and SUB grounded, Z differential LA-LB with SUB grounded)."""
    wr = 2 * np.pi * np.asarray(f, dtype=float)
    j = 1j
    ys = 1 / (m["R"] + j * wr * m["L"]) + j * wr * m["Cs"]
    zsh = 1 / (j * wr * m["Cox"]) + 1 / (1 / m["Rsub"] + j * wr * m["Csub"])
    return 1 / (ys + 1 / zsh), 1 / (ys + 1 / (2 * zsh))


def _lq(z, f):
    return float(np.imag(z) / (2 * np.pi * f)), float(np.imag(z) / np.real(z))


def q_factor(w, s, d, nr_r, f, mode="se", temp=T_REF):
    """Q = Im Z / Re Z at f (R evaluated at f): mode 'se' (LB grounded) or 'diff'."""
    zse, zd = impedances(model(w, s, d, nr_r, f, temp), f)
    return _lq(zse if mode == "se" else zd, f)[1]


def srf(w, s, d, nr_r, f0=2.3e9, mode="se", fmax=500e9, temp=T_REF):
    """Self-resonance: first f where Im Z crosses zero (R held at its f0 value, as in SPICE)."""
    m = model(w, s, d, nr_r, f0, temp)
    f = np.logspace(8, math.log10(fmax), 4000)
    z = impedances(m, f)[0 if mode == "se" else 1]
    idx = np.nonzero(np.imag(z) < 0)[0]
    if not len(idx):
        return float("inf")
    i = idx[0]
    from scipy.optimize import brentq
    fn = lambda x: float(np.imag(impedances(m, x)[0 if mode == "se" else 1]))
    return brentq(fn, f[i - 1], f[i], xtol=1e3)


def characterise(w, s, d, nr_r, f0=2.3e9, temp=T_REF):
    """Python-side L, Q, SRF (single-ended and differential) at f0 and temp (C)."""
    m = model(w, s, d, nr_r, f0, temp)
    zse, zd = impedances(m, f0)
    lse, qse = _lq(zse, f0)
    ld, qd = _lq(zd, f0)
    return dict(L_se=lse, Q_se=qse, L_diff=ld, Q_diff=qd,
                srf_se=srf(w, s, d, nr_r, f0, "se", temp=temp),
                srf_diff=srf(w, s, d, nr_r, f0, "diff", temp=temp))


# --------------------------------------------------------------------------- SPICE
_SUBCKT = """\
* inductor2: lumped pi model of the IHP SG13G2 inductor2 PCell (project vuoct8)
* Generated by vuoct8/inductor.py -- edit the Python, not this file.
* Pins: LA LB SUB.  Params as the kit LVS device: w s d (metres) nr_r (turns); f0: frequency (Hz)
* at which the skin-effect resistance is evaluated; lm: the coil's series L (H), the segment sum
* of its drawn centre line (vuoct8/inductor.py l_segment_sum; no default: an instance without
* it stops ngspice).  Temperature: the circuit's (.temp).  Model and sources: docs/inductor.md.
.subckt inductor2 LA LB SUB w=10u s=2.1u d=150u nr_r=1 f0=2.3e9 lm=lm_is_required
* ---- geometry (um) ----
.param wu={{w*1e6}} su={{s*1e6}} nr={{nr_r}}
.param dmin={{nr==1 ? (su+2*wu)*(1+sqrt(2))+4*{grid} : (nr==2 ? (wu/sqrt(2)+su/2+0.4143*su+2*{grid}+wu)*2*(1+sqrt(2))+{grid} : ((wu/sqrt(2)+su/2+0.4143*su)*2+2*su+4*wu)*(1+sqrt(2)))}}
.param din={{max(d*1e6, dmin)}} pit={{wu+su+{grid}}}
.param dout={{din+2*(nr-1)*pit+2*wu}} davg={{(din+dout)/2}} fill={{(dout-din)/(dout+din)}}
.param lturn={{8*{tan8}*(nr*(din+wu)+pit*nr*(nr-1))}}
.param xvia={{wu/sqrt(2)+su/2+0.4143*su+2*{grid}}}
.param lsep={{nr<=2 ? wu+su : 2*(xvia+1.5*wu+su)}}
.param llead={{{lead}+nr*wu+(nr-1)*su}} lcross={{2*(xvia+wu)}}
* conductor lengths for R (lcross above is not used: crossings counted once, see geometry())
.param jog={{{r2m1}*(wu+su)}} lspi={{lturn-(nr-1)*(2*xvia-jog)-lsep}} lleadr={{llead-wu/2}}
.param ltm2={{nr==1 ? lspi+2*lleadr : lspi}} ltm1={{nr==1 ? 0 : 2*lleadr+(nr-1)*(2*xvia+wu+jog)}}
.param narr={{nr==1 ? 0 : 2*nr}} nvia={{max(1, floor((wu+0.06)/1.96))}}
.param amet={{(lturn+2*llead)*wu*1e-12}} aov={{4*(nr-1)*wu*wu}}
.param ladj={{8*{tan8}*(nr-1)*(din+wu+(nr-1)*pit)}}
* ---- series resistance at f0 and the circuit temperature (TNOM 27 C) ----
* DC parts at 27 C; tc1 on each resistor scales rho; `temper` moves the skin depth and the
* crowding with rho(T): x = t/(2 delta) ~ 1/sqrt(rho), p = omega mu0 w / Rs ~ 1/rho.
.func fpl(x) {{x<1e-2 ? 1+4*pow(x,4)/45 : x*(sinh(2*x)+sin(2*x))/(cosh(2*x)-cos(2*x))}}
.func fcw(p, c, k) {{c*p*p/pow(1+pow(c*pow(p,1.5)/k, {wn}), 1/{wn})}}
.param rdc2={{{rs_tm2}*ltm2/wu}} rdc1={{{rs_tm1}*ltm1/wu}} rdcv={{narr*{r_tv2}/(nvia*nvia)}}
.param x2={{{t_tm2}*1e-6/(2*sqrt({rs_tm2}*{t_tm2}*1e-6/({pi}*f0*{mu0})))}} x1={{{t_tm1}*1e-6/(2*sqrt({rs_tm1}*{t_tm1}*1e-6/({pi}*f0*{mu0})))}}
.param p2={{2*{pi}*f0*{mu0}*wu*1e-6/{rs_tm2}}} p1={{2*{pi}*f0*{mu0}*wu*1e-6/{rs_tm1}}}
.param frw={{pow(wu/(wu+su),2)}}
.param cc2={{{wc0}*(1+{wc1}*pow(nr-1,{wg1})*frw)*(1+{wc2}*wu/davg)}} kc2={{{wk0}*(1+{wk1}*pow(nr-1,{wg2})*frw)*(1+{wk2}*nr*wu/davg)}}
.param dw2={{wu/(wu+{wa}*{t_tm2})}} dw1={{wu/(wu+{wa}*{t_tm1})}}
* ---- oxide and substrate (Yue-Wong), per side of the pi ----
.param coxh={{{eps0}*{eps_ox}*amet/({t_ox}*1e-6)/2}}
.param rsubt={{{rho_sub}/(4*sqrt(amet/{pi}))}}
.param rsubh={{2*rsubt}} csubh={{{eps0}*{eps_si}*{rho_sub}/rsubt/2}}
* rho_sub(T) / rho_sub(27 C) = mu_hole(300.15 K) / mu_hole(T): Arora, Hauser, Roulston 1982, N = nsub
.func muh(tk) {{{a1}*pow(tk/300,{e1})+{a2}*pow(tk,{e2})/(1+pow({nsub}/({nref}*pow(tk/300,{en})), {al}*pow(tk/300,{ea})))}}
.param csh={{{ca_tm}*aov+{eps0}*{eps_ox}*{t_tm2}/su*ladj*1e-6/(nr*nr)}}
L1 LA n1 {{lm}}
R1 n1 n2 r={{max(rdc2*(1+(fpl(x2/sqrt(1+{tc_tm2}*(temper-{tref})))-1)*dw2+fcw(p2/(1+{tc_tm2}*(temper-{tref})), cc2, kc2)), 1e-6)}} tc1={tc_tm2}
R2 n2 n3 r={{max(rdc1*(1+(fpl(x1/sqrt(1+{tc_tm1}*(temper-{tref})))-1)*dw1+fcw(p1/(1+{tc_tm1}*(temper-{tref})), {wc0}, {wk0})), 1e-6)}} tc1={tc_tm1}
R3 n3 LB r={{max(rdcv, 1e-6)}} tc1={tc_tv2}
CS LA LB {{csh}}
COXA LA na {{coxh}}
RSA na SUB r={{rsubh*muh({tref}+273.15)/muh(temper+273.15)}}
CSA na SUB {{csubh}}
COXB LB nb {{coxh}}
RSB nb SUB r={{rsubh*muh({tref}+273.15)/muh(temper+273.15)}}
CSB nb SUB {{csubh}}
.ends inductor2
"""


def subckt_text() -> str:
    """The netlist: `inductor2` (the coil) and `inductor2_rc` (the same without its series L)."""
    main = _inductor2_text()
    return main + "\n" + rc_text(main)


def rc_text(main):
    """inductor2 without L1, with L1's inner node as a fourth pin: an extracted netlist writes
    the L itself (L_COIL_..) between LA and that pin, where its K lines can name it."""
    out = ["* inductor2_rc: inductor2 without its series L (pins LA LB SUB N1; the caller puts",
           "* the coil's L between LA and N1). Generated with inductor2 by vuoct8/inductor.py."]
    inside = False
    for ln in main.splitlines():
        if ln.startswith(".subckt inductor2 "):
            inside = True
            ln = ln.replace(".subckt inductor2 LA LB SUB", ".subckt inductor2_rc LA LB SUB n1")
            ln = ln.replace(" lm=lm_is_required", "")
        elif ln.startswith("L1 LA n1 "):
            continue
        elif ln.startswith(".ends inductor2"):
            ln = ".ends inductor2_rc"
        if inside:
            out.append(ln)
    return "\n".join(out) + "\n"


def _inductor2_text() -> str:
    k = KIT
    cw = CROWD
    a1, e1, a2, e2, nref, en, al, ea = ARORA_P
    c1, c2, c3, c4 = MOHAN_OCT
    fmt = lambda x: repr(float(x))
    return _SUBCKT.format(grid=fmt(GRID), tan8=fmt(TAN8), lead=fmt(LEAD_OUT), mu0=fmt(MU0),
                          pi=fmt(math.pi), eps0=fmt(EPS0), c1=c1, c2=c2, c3=c3, c4=c4,
                          t_tm2=fmt(k["T_TM2"]), t_tm1=fmt(k["T_TM1"]), rs_tm2=fmt(k["RS_TM2"]),
                          rs_tm1=fmt(k["RS_TM1"]), r_tv2=fmt(k["R_TV2"]), eps_ox=fmt(k["EPS_OX"]),
                          t_ox=fmt(k["T_OX"]), rho_sub=fmt(k["RHO_SUB"]), eps_si=fmt(k["EPS_SI"]),
                          ca_tm=fmt(k["CA_TM2_TM1"]), r2m1=fmt(math.sqrt(2) - 1),
                          tc_tm2=fmt(k["TC1_TM2"]), tc_tm1=fmt(k["TC1_TM1"]), tc_tv2=fmt(k["TC1_TV2"]),
                          wn=fmt(cw["n"]), wc0=fmt(cw["c0"]), wc1=fmt(cw["c1"]), wc2=fmt(cw["c2"]),
                          wg1=fmt(cw["g1"]), wk0=fmt(cw["k0"]), wk1=fmt(cw["k1"]), wk2=fmt(cw["k2"]),
                          wg2=fmt(cw["g2"]), wa=fmt(cw["a"]), nsub=fmt(N_SUB), tref=fmt(T_REF),
                          a1=fmt(a1), e1=fmt(e1), a2=fmt(a2), e2=fmt(e2), nref=fmt(nref), en=fmt(en),
                          al=fmt(al), ea=fmt(ea))


def elements(tag, la, lb, sub, w, s, d, nr_r, f0=2.3e9, L=None):
    """One coil as its series L plus `inductor2_rc` (the rest of the pi model, temperature
    included), so that K lines of the same subckt can reach the L: ngspice couples only
    inductors it can name at the K line's own level. Element names hold `_COIL_` + tag."""
    lval = l_segment_sum(w, s, d, nr_r) if L is None else float(L)
    n1 = f"{tag}_COIL_n1"
    return [f"* coil {tag}: inductor2 w={w}u s={s}u d={d}u nr_r={int(nr_r)} (pi model, vuoct8/inductor.py)",
            f"L_COIL_{tag} {la} {n1} {lval:.6e}",
            f"X_COIL_{tag} {la} {lb} {sub} {n1} inductor2_rc w={w}u s={s}u d={d}u nr_r={int(nr_r)} f0={f0:.6g}"]


def write_netlist(path=NETLIST) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(subckt_text())
    return path


def ac_characterise(w, s, d, nr_r, f0=2.3e9, run_dir=None, temp=T_REF):
    """ngspice AC run of the subckt at circuit temperature temp (C): L, Q at f0 (single-ended
    and differential) and SRF."""
    from . import report, spice
    netlist = NETLIST if NETLIST.is_file() and NETLIST.read_text() == subckt_text() else None
    if netlist is None:
        import tempfile
        netlist = Path(tempfile.mkdtemp(prefix="vuoct8_ind_")) / "lo8_ind.spice"
        write_netlist(netlist)
    deck = spice.fill(BENCH.read_text(), netlist=str(netlist), w=f"{w}u", s=f"{s}u",
                      d=f"{d}u", nr_r=int(nr_r), f0=f"{f0:.6g}", temp=f"{temp:g}",
                      lm=f"{l_segment_sum(w, s, d, nr_r):.6e}")
    res = spice.run(deck, run_dir, name=f"ind_w{w}_s{s}_d{d}_n{nr_r}_t{temp:g}")
    return dict(L_se=res["l_se"], Q_se=res["q_se"], L_diff=res["l_diff"], Q_diff=res["q_diff"],
                srf_se=res.get("srf_se", float("inf")), srf_diff=res.get("srf_diff", float("inf")),
                R_ser=res.get("r_ser"), L_ser=res.get("l_ser"))


# --------------------------------------------------------------------------- design
N_SEARCH = 2     # filaments in choose_geometry's search (the final geometry's L uses N_FILAMENTS)


def _d_for_l(w, s, nr, L_target, f0, dmax=600.0):
    """d (um, on the PCell grid) for the single-ended L at f0 with the segment-sum L (n=N_SEARCH),
    None if d_min or dmax is past it by that L. The segment sum is too slow to bisect on, so the
    bisection runs on the current-sheet L scaled by the ratio of the two at the last estimate
    (the ratio moves slowly with d); three rounds settle it, the first with the ratio at d_min.
    The current sheet alone is 4-28 % above the segment sum (a sample of the search's w, s, nr
    and d), so each bound is judged with the ratio measured at that bound: judged with the
    current sheet (ratio 1, as before), coils whose d_min already gives the target were rejected."""
    lo0 = d_min(w, s, nr)

    def ratio_at(dd):
        return l_segment_sum(w, s, dd, nr, n=N_SEARCH) / l_current_sheet(geometry(w, s, dd, nr))

    def l_at(dd, ratio):
        return characterise_l(w, s, dd, nr, f0, L=l_current_sheet(geometry(w, s, dd, nr)) * ratio)

    ratio = ratio_at(lo0)
    if l_at(lo0, ratio) > L_target:             # the segment-sum L at d_min: too high already
        return None
    for _ in range(3):
        # the top judged with its own ratio, not the estimate's (one more segment sum, cached)
        if l_at(dmax, ratio) < L_target and l_at(dmax, ratio_at(dmax)) < L_target:
            return None
        # a later round's ratio may put d_min above the target: the bisection then ends on d_min
        lo, hi = lo0, dmax
        for _ in range(40):
            mid = 0.5 * (lo + hi)
            if l_at(mid, ratio) < L_target:
                lo = mid
            else:
                hi = mid
        d = round(0.5 * (lo + hi) / (2 * GRID)) * 2 * GRID      # PCell snaps d to 0.01 um
        ratio = ratio_at(d)
    return d


def characterise_l(w, s, d, nr, f0, L=None):
    return _lq(impedances(model(w, s, d, nr, f0, L=L), f0)[0], f0)[0]


def choose_geometry(L_target, f0=2.3e9, w_list=None, s_list=None, nr_list=None,
                    srf_min_ratio=3.0, tol=0.02, dout_max=None, nofill_max=NOFILL_MAX):
    """Highest single-ended Q geometry on the PCell grid giving L(f0) within tol of L_target.

    Searches w (um), s (um), nr_r on the lists given (defaults span the PCell's allowed range),
    solves d for L, keeps SRF >= srf_min_ratio * f0, the outer diameter <= dout_max (um;
    None for no limit) and the PCell's nofill octagon (d_out + 60 um, see NOFILL_MARGIN)
    <= nofill_max: kit DRC rule GFil.i, GatPoly:nofill <= 400 um x 400 um.  The nofill cap
    is also the area cap the model needs (it has no eddy-current loss, so without one Q keeps
    rising with size).  Returns dict(w, s, d, nr_r, L, Q, srf, d_out, d_nofill).
    """
    # w in 0.5 um steps (on the PCell's 5 nm grid; finer steps gain < 0.5 % Q at the GFil.i cap)
    w_list = w_list or [x / 2 for x in range(4, 61)]
    s_list = s_list or [2.1, 3.0, 4.0, 5.0]
    nr_list = nr_list or [1, 2, 3, 4, 5]
    best = None
    for nr in nr_list:
        for s in s_list:
            for w in w_list:
                d = _d_for_l(w, s, nr, L_target, f0)
                if d is None:
                    continue
                m = model(w, s, d, nr, f0, L=l_segment_sum(w, s, d, nr, n=N_SEARCH))
                if dout_max is not None and m["geom"]["d_out"] > dout_max:
                    continue
                if nofill_max is not None and m["geom"]["d_nofill"] > nofill_max:
                    continue
                lse, q = _lq(impedances(m, f0)[0], f0)
                if abs(lse / L_target - 1) > tol:
                    continue
                if best is not None and q <= best["Q"]:
                    continue
                m = model(w, s, d, nr, f0)                  # the candidate with its full L
                lse, q = _lq(impedances(m, f0)[0], f0)
                if abs(lse / L_target - 1) > tol or (best is not None and q <= best["Q"]):
                    continue
                fr = srf(w, s, d, nr, f0)
                if fr < srf_min_ratio * f0:
                    continue
                best = dict(w=w, s=s, d=d, nr_r=nr, L=lse, Q=q, srf=fr, d_out=m["geom"]["d_out"],
                            d_nofill=m["geom"]["d_nofill"])
    if best is None:
        raise ValueError(f"no inductor2 geometry gives {L_target:g} H within {tol:.0%}")
    return best


# --------------------------------------------------------------------------- report
def report(geoms=None, f0=2.3e9, out_dir=None, run_root=None):
    geoms = geoms or DEFAULT_GEOMS
    out_dir = Path(out_dir) if out_dir else REPO / "reports"
    out_dir.mkdir(parents=True, exist_ok=True)
    if run_root is None:  # run folders hold machine paths (.spiceinit): keep them out of the repo
        import tempfile
        run_root = tempfile.mkdtemp(prefix="vuoct8_inductor_")
    run_root = Path(run_root)
    write_netlist()
    rows = []
    for (w, s, d, nr) in geoms:
        m = model(w, s, d, nr, f0)
        py = characterise(w, s, d, nr, f0)
        sp = ac_characterise(w, s, d, nr, f0, run_root / f"w{w}_s{s}_d{d}_n{nr}")
        elems = {k: m[k] for k in ("L", "R", "R_dc", "Cox", "Rsub", "Csub", "Cs")}
        g = {k: m["geom"][k] for k in ("d_in", "d_out", "d_avg", "fill", "l_total")}
        rows.append(dict(w=w, s=s, d=d, nr_r=nr, f0=f0, elements=elems, geometry=g,
                         python=py, ngspice=sp))
    from . import report as report_mod  # the module: this function shadows its name
    report_mod.write(Path(out_dir) / "inductor.json", dict(geometries=rows))
    lines = [f"# inductor2 pi model at f0 = {f0/1e9:.3g} GHz", "",
             "Python formulas vs ngspice AC of `blocks/lo8_ind/netlist/lo8_ind.spice`. "
             "SE: LA with LB and SUB grounded; diff: LA-LB with SUB grounded.", "",
             "| w | s | d | nr_r | d_out um | R_dc ohm | R(f0) ohm | L_se nH py/sp | Q_se py/sp "
             "| L_diff nH py/sp | Q_diff py/sp | SRF_se GHz py/sp |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in rows:
        p, q, e = r["python"], r["ngspice"], r["elements"]
        lines.append(
            f"| {r['w']} | {r['s']} | {r['d']} | {r['nr_r']} | {r['geometry']['d_out']:.1f} "
            f"| {e['R_dc']:.3f} | {e['R']:.3f} | {p['L_se']*1e9:.3f} / {q['L_se']*1e9:.3f} "
            f"| {p['Q_se']:.2f} / {q['Q_se']:.2f} | {p['L_diff']*1e9:.3f} / {q['L_diff']*1e9:.3f} "
            f"| {p['Q_diff']:.2f} / {q['Q_diff']:.2f} | {p['srf_se']/1e9:.1f} / {q['srf_se']/1e9:.1f} |")
    (out_dir / "inductor.md").write_text("\n".join(lines) + "\n")
    return rows


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m vuoct8.inductor", description=__doc__.split("\n")[0])
    ap.add_argument("--geom", action="append", default=[], help="w,s,d,nr in um (repeatable)")
    ap.add_argument("--f0", type=float, default=2.3e9)
    ap.add_argument("--choose", type=float, action="append", default=[],
                    help="also choose the best geometry for this L (H) and report it")
    ap.add_argument("--out", default=None, help="report folder (default reports/)")
    ap.add_argument("--design", action="store_true",
                    help="report the inductors the design uses (tank_l1, tank_l2 of the sizing)")
    a = ap.parse_args(argv)
    geoms = [] if (a.geom or a.design) else list(DEFAULT_GEOMS)
    if a.design:
        from . import design as design_mod
        cfg = design_mod.load_design()
        for name in ("tank_l1", "tank_l2"):
            c = design_mod.coil_geometry(cfg, name)
            print(f"{name}: target {cfg[name]*1e9:.3g} nH -> w {c['w']} s {c['s']} d {c['d']:.2f} nr_r {c['nr_r']}")
            if (c["w"], c["s"], c["d"], c["nr_r"]) not in geoms:
                geoms.append((c["w"], c["s"], c["d"], c["nr_r"]))
    for g in a.geom:
        w, s, d, nr = g.split(",")
        geoms.append((float(w), float(s), float(d), int(nr)))
    for lt in a.choose:
        c = choose_geometry(lt, a.f0)
        print(f"choose_geometry({lt:g}): {c}")
        geoms.append((c["w"], c["s"], c["d"], c["nr_r"]))
    try:
        rows = report(geoms, a.f0, a.out)
    except Exception as e:  # setup problems are one line
        print(f"inductor: {e}", file=sys.stderr)
        return 2
    for r in rows:
        p, q = r["python"], r["ngspice"]
        print(f"w={r['w']} s={r['s']} d={r['d']} nr_r={r['nr_r']}: "
              f"L_se {p['L_se']*1e9:.3f}/{q['L_se']*1e9:.3f} nH  Q_se {p['Q_se']:.2f}/{q['Q_se']:.2f}  "
              f"L_diff {p['L_diff']*1e9:.3f}/{q['L_diff']*1e9:.3f} nH  Q_diff {p['Q_diff']:.2f}/{q['Q_diff']:.2f}  "
              f"SRF_se {p['srf_se']/1e9:.1f}/{q['srf_se']/1e9:.1f} GHz  (python/ngspice)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
