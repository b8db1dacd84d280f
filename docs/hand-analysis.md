# Hand analysis at milestone 1: the tank, the tanks' build, and every row's limit

This is where each limit of `spec/lo8_spec.yaml` is confirmed or revised, once, with its
reason. Numbers here are hand estimates (pencil, or the coded equations of
`vuoct8/theory/`); simulated values live only in `reports/` and come from `make`.
Per-side values throughout: one side of a differential core to AC ground.

## How the tanks are built from the kit's inductor2 {#tanks}

The paper's L1 and L2 are centre-fed differential inductors. The kit's `inductor2` is a
two-terminal symmetric octagon with no centre tap. Options weighed:

| build | Q (our model, 2.3 GHz) | area (16 vs 8 coils) | LVS | DC feed |
|---|---|---|---|---|
| one inductor2 per side (chosen) | 16.9 single-ended at 2 nH (w 27, s 2.1, d 233, 2 turns) | 16 coils of 345 um | one `inductor` device per coil, 3 terminals | through the coil itself |
| one inductor2 across the outputs + separate feed | 18.3 differential | 8 coils | clean | needs a choke (another coil) or a resistor (drops 5 mA x R and adds noise) |

A resistor feed of the drain tank would drop the whole core current; a choke is a ninth coil
per core. Per-side coils keep the DC path through the tank (no drop, no extra noise source),
keep LVS to one kit device class, and cost area (see [area](#area)) and about 8 % of Q. The
gate tank (L2) is fed the same way; its DC level is 0 V because C2 and C_CC isolate it.

## The tank from eqs. (1), (2), (5)

Chosen: L1 = L2 = 2 nH per side (highest Q per area in the kit's grid near 2 nH with an
outer diameter under 400 um), G_g/d' = 1.35, C_tot = 0.5 pF, M = 1, centre 2.275 GHz.
`design_tank` then gives, with w0 = 2 pi 2.27 GHz:
C2 = G (1/(w^2 L2) - Cx)/(G - 1) ~ 7.9 pF and C1 = 1/(w^2 L1) + (G - 1) C2 ~ 5.3 pF per
side. The upper resonance is the wanted one (V_C in phase with V_D, |G| > 1); the lower one
(near 0.8 GHz) has V_C in antiphase, where the cross-coupling through C_CC is negative
feedback, so it is not sustained.

Why G = 1.35 and not the paper's larger ratio: the gate peak is VBG + G x (drain amplitude)
x (gate divider ~0.9). With VBG 0.7 V and a 0.6 V drain amplitude, G = 1.35 puts the gate at
about 1.43 V, under the LV NMOS rating of 1.65 V (kit process spec, sec. 2.1, VGS at 125 C);
G = 1.6 would reach 1.56 V with no margin for the fast corner.

The coupling lag (R_PC, 25 degrees): with symmetric capacitive coupling both 45-degree
modes (eqs. 14 and 15) are equally stable and the start-up noise chose between them
(seen: different noise seeds gave opposite rotations). A series R_PC = tan(25 deg)/(w C_PC)
(~33 ohm) delays the injected current; in the eq. (14) mode the injection then arrives 20
degrees from the core's own drive, in the eq. (15) mode 70 degrees, so the eq. (14) mode has
|1 + M e^{j20}|/|1 + M e^{-j70}| = 1.2x the loop gain and wins from any start. Its thermal
noise is that of 33 ohm against the 1 pF coupling path, negligible beside R_S.

## Current per core {#i_core}

Tank loss at the design swing: Rp1 = Rp2 = Q w L = 16.9 x 2 pi 2.275 GHz x 1.94 nH = 470 ohm.
P = Vd^2/(2 Rp1) + (G Vd)^2/(2 Rp2) = (0.36 + 0.66)/940 = 1.08 mW per side at Vd = 0.6 V,
so the fundamental drain current is 2P/Vd = 3.6 mA; a switched current of mean I per side
has a fundamental of (4/pi) I, so I = 2.8 mA per side, 5.7 mA per core, before the adaptive
bias's extra current near the crossings. The customer's 10 mA per core at 1.0 V is **kept**.

## Frequency and tuning {#tuning}

Centre 2.275 GHz from eq. (2) with the ring offset of eq. (14) (generalised for the
coupling lag, `ring_mode_freq`). The band 2.22-2.33 GHz is +-2.4 %; MIM corners (+-10 % of
the area capacitance) move C1 and C2 together, which alone moves f by about +-5 %: the
2-bit bank steps must cover +-5 % plus the band, and the varactor must bridge one step over
0.3-0.7 V. That is the characterisation issue's work; the customer's "2.22-2.33 GHz at every
corner" is **kept** unchanged. The full 135-corner set (`make corners`, reports/corners.md,
docs/aac.md#cheap-start) covers it at 129 corners: at bcs with slow NMOS and 0.9-1.0 V the
range sits up to 23.8 MHz too high, at wcs/ff/125 C/1.1 V only 37.5 MHz reaches above
2.33 GHz, so a shift alone has a 24-37 MHz window and the span needs to grow.

## Supply {#vdd}

1.0 V from the 1.2 V rail, kept as the customer gives it: +-3 % (the regulator row).

## Adjacent-phase error over Monte Carlo {#adj_err_mc}

Eq. (17) (our derivation, docs/theory.md) at Q = 20, M = 1: about 10 degrees per percent of
tank frequency offset on the interior links, and three times that on the crossover link.
The kit's MIM mismatch for 5-8 pF plates and the cross-pair's capacitance mismatch give an
estimated sigma of the tank frequency of a few hundredths of a percent, so a worst case over
40 samples of a few degrees. The 1 % sweep (`make trend`) shows the transient's error is
about a quarter of the Adler model's, so the model is pessimistic. The customer's 5 degrees
is **kept**.

## Start-up at 0.9 V, slow corner, 125 C {#startup_09}

The customer's figure is qualitative (it starts in every sample). We make it a number:
start-up to 90 % of the final swing within 500 ns. Reason: the PLL's lock budget is 5 us and
the oscillator must be running well inside its first tenth; at TT the ring reaches full
swing about 120 ns after the supply ramp (the bias settling dominates), so 500 ns leaves room
for the slow corner's lower gm (eq. 31: margin scales with gm of the tail, ~40 % lower at
ss/125 C/0.9 V). Revised from a sentence to a figure, not loosened.

## Phase noise at 1 MHz {#pn_1mhz}

Eq. (26) with Rp = 196 ohm (the loaded tank seen at a drain, sizing report), V = 0.6 V,
Q = 20, M = 1, gamma = 2/3: F = 1.95, L(1 MHz) = -135 dBc/Hz. The customer's -133 dBc/Hz is
**kept**, with 2 dB of margin in the hand estimate.

## Area {#area}

Sixteen coils of 345 um outer diameter with a 30 um keep-out each side: 16 x (0.405 mm)^2 =
2.6 mm^2, plus the MIMs (C2 ~ 73 um square x 8, C1 x 8, bank) and the devices, ~0.2 mm^2:
about 2.8 mm^2. The customer's 1.71 mm^2 is the reference design's, built with 8 centre-tapped
differential coils in SOI. Our kit has no centre-tapped inductor2, and the per-side build
(see [tanks](#tanks)) doubles the coil count. **Revised to 3.0 mm^2**: the customer's
figure is printed beside it. A centre-tapped build (inductor3) is the route back toward 1.7
mm^2 and is noted for the layout issue.

## Regulator PSRR {#ldo_psrr}

The customer gives no figure. A 1 mV ripple on the 1.2 V rail at 1 MHz, with an oscillator
pushing of ~50 MHz/V, gives after -30 dB a 32 uV ripple and an FM index of 1.6e-3: a
-62 dBc spur. At 40 MHz (the reference, whose harmonics sit on the rail) -20 dB with the same
arithmetic gives -72 dBc, since the index falls with the offset. Limits: -30 dB and -20 dB.

## Regulator dropout {#ldo_dropout}

At the lowest rail (1.08 V) the output must stay above 0.97 V: dropout <= 110 mV at 125 % of
the oscillator's current. This follows from the customer's input range; it is not looser.

## Regulation {#ldo_reg}

10 mV (1 %) each for load and line: a third of the +-3 % output window, leaving the rest to
the reference's spread over corners and Monte Carlo.

## Quiescent current {#ldo_iq}

1 mA: 2.5 % of the oscillator's 40 mA, enough for a fast error amplifier (unity gain a few
tens of MHz into the pass device's gate capacitance).

## Pushing {#pushing}

10 MHz/V from the rail through the regulator: with the regulator's line regulation (<= 10 mV
over 240 mV of rail) and the free-running oscillator's pushing estimated at ~50 MHz/V
(varactor and device capacitances against VDD), the regulated pushing is ~2 MHz/V; 10 MHz/V
leaves a factor of five.

## Reference spur {#ref_spur}

-50 dBc at 40 MHz offset: a third-order passive filter with its pole a decade below the
reference, and the charge-pump mismatch row (5 %), give about -55 dBc by the usual
mismatch-times-pulse-width estimate.

## PLL current {#pll_current}

5 mA: stdcell divider at 2.3 GHz (~2 mA at 1.2 V for the first stages), buffers for eight
phases (~2 mA), charge pump and PFD (<0.5 mA).

## Bias and amplitude over corners (issue 3) {#aac}

A fixed bias spreads the swing about 2x over the corners: at ss/wcs/125 C/0.9 V the ring
needs ~15 % more gain than one core (the 45-degree mode) and did not start on codes 1-3,
while at ff/bcs/-40 C/1.1 V a drain swung 0.67 V on 1.1 V and M1 saw |Vgd| 1.98 V. The stress
of M1 is set by the absolute drain peak Vp = VDD + A: |Vds| = Vp - V(S)min and
|Vgd| = Vp + G A - VBG. So the loop (blocks/lo8_aac) holds Vp, not A:

- full bias once the soft start has let go (IREF 260 uA, VBG 0.8 V; docs/aac.md): more gm at the slow corner;
- a full-wave NMOS peak detector on core 1's drains: PK = Vp - Vgs(MD);
- a steal device MS (gate PK, source V_S) that pulls lo8_bias's VBT down through R_T once
  PK - V_S > Vth(MS), i.e. Vp > V_S + Vgs(MD) + Vth(MS). With no swing PK = VDD - Vgs(MD)
  stays below V_S + Vth, so the loop is off until the ring runs (no relaxation at power-up);
- V_S is VBG divided by rhigh over rsil (-2300 and +3100 ppm/K): it falls ~0.07 V from 27 C to
  -40 C, cancelling most of the detector's and MS's rise in threshold (development runs: Vp
  1.46 V at TT and 1.45 V at the fast corner; with an rppd divider 1.48 and 1.71 V).

Since Vp is held, A falls as VDD rises. reports/corners_short.md: A = 0.560 V per side at TT
(eq. 26 needs more than ~0.552 V with the tank's Q of 13.1), 0.493 V at the fast corner,
0.336 V at the slow corner (below the loop's threshold there: full bias); the settled stress
is 1.563 / 1.267 / 1.592 V.

**Start-up at the fast corner.** The first swing after start-up, not the settled one, set the
stress there (1.97 V against the settled 1.53 V). Its mechanism, what was tried and the fix
(a soft start of the tail bias in lo8_bias, C_F halved, a slower, stiffer VBT node) are in
docs/aac.md; the limit itself (the kit's 1.65 V) is unchanged.

## Time step of the characterisation runs {#time-step}

Corners, Monte Carlo, faults and the CI transient step at 10 ps (44 points a period; the
trnoise sources step with it). The same TT ring at 5 ps and at 10 ps (build/aacdev, same seed):
f 2.26706 / 2.26660 GHz (0.02 %), drain amplitude 0.565 / 0.562 V, worst adjacent error
0.11 / 0.20 deg; 242 s against 165 s on one thread. `make tt` (the long form) keeps 5 ps.

KLU instead of ngspice's default Sparse 1.3 was tried on the ring bench (16 Dec): the same
time points (150 ns of the TT ring at 10 ps: 26691 against 26604 accepted) and, run side by
side on the same load, 109 against 112 s: no gain, so the ring benches keep the default.

## Kept as given

f_tt (2.22-2.33 GHz), i_core (10 mA), vdd and ldo_vout (+-3 %), ldo_pm (45 degrees),
ldo_vin (1.08-1.32 V), ldo_startup_peak (the LV rating, 1.32 V = 1.2 V + 10 %), tuning,
adj_err_mc (5 degrees), pn_1mhz (-133 dBc/Hz), cp_mismatch (5 %), lock times (5 us).
The rows marked "design check" have no customer figure: they are the acceptance of our own
model (frequency within 3 % of the coded prediction, G_g/d' within 10 %, right mode).
