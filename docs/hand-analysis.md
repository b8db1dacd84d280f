# Hand analysis: the tank, the tanks' build, and every row's limit

This page gives the reason for each limit of `spec/lo8_spec.yaml`. Up to issue 12, rows of
the customer's table carried limits set here at milestone 1 that differed from the table
(most looser; phase noise tighter). Issue 12 restored the customer's figures. The sections
below keep the hand estimates and correct the conclusions. Numbers here are hand estimates
(pencil, or the coded equations of `vuoct8/theory/`); simulated values live only in
`reports/` and come from `make`. Per-side values throughout: one side of a differential core
to AC ground.

Limits equal the customer's figures. A tighter figure of ours lives in its own design-check
row, named as ours. A figure not met is listed by `make spec` in the unmet list, not eased.
Where the brief gives no figure (regulator, pushing, spur, PLL current), the limit is ours
and its section below gives the reason.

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
bias's extra current near the crossings.

The customer's figure is **restored**. The brief's table reads:

> - 1.0 V supply, at most 8 mA per core

The 10 mA written here before is the reference design's ("10 mA per core at 1 V" in the
brief's first paragraph), not the table's. The row is judged at the worst corner and
temperature at 1.0 V, not only at TT. Measured before issue 25: 9.61 mA at TT, 10.91 mA
worst at 1.0 V over the full 135-corner set (at -40 C). Not met then.

**Since issue 25** the tails are current sources set by a replica ([bias25](#bias25)).
Measured: 6.10 mA at TT (run 20261217T191024Z-27089, corner_tt.json); 7.10 mA worst over the
45 points at 1.0 V, at ff/bcs/125 C (run 20261217T191026Z-27225, corners_points.json, the full
set's runs of the nominal code); 8.65 mA worst at 1.1 V (the same run; the row judges 1.0 V).
**Met**, 0.90 mA (11 %) under the limit. The spread over the 45 points is set by the replica's
mirror (the PMOS branch's Vds, M1's DIBL) and by what the swing adds, no longer by the tails'
R_on.

What had to change (the analysis before issue 25, kept as the record of why):

- The corner spread. The worst corner at 1.0 V draws 13.5 % more than TT; at that spread TT
  must sit at or below 8 / 1.135 = 7.0 mA. The amplitude loop's reference (V_S, see
  [aac](#aac)) tracks temperature only. It must also track process, so the spread shrinks.
- Tail current and swing. At a fixed tank the fundamental current is V/Rp, so the swing falls
  with the current: 10.91 to 8 mA is 27 % less, +2.7 dB in eq. (26) (R/V^2).
- The coils. Eq. (26) scales as R/V^2 and 1/Q^2; with V = I Rp at a given current it scales
  as 1/(I^2 Rp Q^2). The 18 dB margin of [pn_1mhz](#pn_1mhz), less the 2.7 dB above, lets
  Rp Q^2 fall by up to ~37x: smaller, lower-Q coils (for [area](#area)) are paid from it.
- Start-up must keep its gm with less current: a wider pair at lower overdrive (higher gm/I),
  see [startup_09](#startup_09).

## Frequency and tuning {#tuning}

Centre 2.275 GHz from eq. (2) with the ring offset of eq. (14) (generalised for the
coupling lag, `ring_mode_freq`). The band 2.22-2.33 GHz is +-2.4 %; MIM corners (+-10 % of
the area capacitance) move C1 and C2 together, which alone moves f by about +-5 %: the
2-bit bank steps must cover +-5 % plus the band, and the varactor must bridge one step over
0.3-0.7 V. That is the characterisation issue's work. The full 135-corner set (`make
corners`, reports/corners.md, docs/aac.md#cheap-start) covers it at 129 corners: at bcs with
slow NMOS and 0.9-1.0 V the range sits up to 23.8 MHz too high, at wcs/ff/125 C/1.1 V only
37.5 MHz reaches above 2.33 GHz, so a shift alone has a 24-37 MHz window and the span
needs to grow.

The customer's figure is **restored** (it was kept before, and stays exact). The brief
(use case 2) reads:

> The 2-bit bank plus varactor must cover 2.22 to 2.33 GHz at every corner.

Measured: covered at 129 of 135 corners; six bcs corners at 0.9-1.0 V miss 2.22 GHz by
2.3-23.8 MHz. Not met.

What must change: more span, within the 2 bits and 0.3-0.7 V of control voltage. The low
edge must come down by at least 23.8 MHz (1.05 % of 2.275 GHz) at those corners, while the
top keeps 2.33 GHz at wcs/ff/125 C/1.1 V. Since df/f = -dC/(2C), that is ~2.1 % more tank
capacitance at the lowest setting: a larger bank step, a larger varactor, or both.

## Supply {#vdd}

The brief: "run from a reduced 1.0 V supply taken from the 1.2 V rail". The 1.0 V is the
customer's; the tolerance is ours: +-3 % over corners, temperature, mismatch and the rail
(rows `vdd` and `ldo_vout`, both marked as ours in the table, the nominal checked against the
brief by tests/test_brief.py).

## Adjacent-phase error over Monte Carlo {#adj_err_mc}

Eq. (17) (our derivation, docs/theory.md) at Q = 20, M = 1: about 10 degrees per percent of
tank frequency offset on the interior links, and three times that on the crossover link.
The kit's MIM mismatch for 5-8 pF plates and the cross-pair's capacitance mismatch give an
estimated sigma of the tank frequency of a few hundredths of a percent, so a worst case over
40 samples of a few degrees. The 1 % sweep (`make trend`) shows the transient's error is
about a quarter of the Adler model's, so the model is pessimistic.

The customer's figure is **restored**. The brief's table reads:

> - adjacent-phase error at most 2 degrees over 40 fixed-seed MOS/cap_cmim/rppd mismatch samples

The 5 degrees written here before is not the brief's. Measured over 40 samples: 1.11 deg on
the schematic, 4.14 deg extracted (`make pex-mc40`). The schematic meets it; the extracted
netlist does not.

**Since issue 25** the swing is smaller (0.33 against 0.52 V at TT) and the error larger: 1.50 deg
worst over the 40 samples (seed 1; run 20261217T205225Z-12419, mc_phase.json), 1.50 deg over the CI set of 8.
Still met on the schematic, with 0.5 deg to spare; the extracted column was not rerun on this design.

What must change: the layout adds ~3.0 deg (4.14 - 1.11). For 2 degrees its share must fall
under ~0.9 deg (2 - 1.11), more than 3x less.

- Layout symmetry: the four cores and their coupling paths (C_CC, C_PC, R_PC, the crossover
  between cores 1 and 4, which eq. (17) weights three times) must see equal parasitics.
- The coils' magnetic coupling: our lumped pi model does not carry it yet. It must be
  modelled, and made equal on every link (spacing, orientation), before the extracted figure
  can be trusted.

## Start-up at 0.9 V, slow corner, 125 C {#startup_09}

The customer's figure is **restored**. The brief's table reads:

> - start-up to 90% swing within 200 ns at 0.9 V, slow corner, 125 C, in every sample

The 500 ns written here before read the figure as qualitative; the table gives 200 ns, in
every one of the 40 samples. The earlier hand reasoning stays as history: the PLL's lock
budget is 5 us and the oscillator must be running well inside its first tenth; at TT the ring
reached full swing about 120 ns after the supply ramp (the bias settling dominated), and the
slow corner has lower gm (eq. 31: margin scales with gm of the tail, ~40 % lower at
ss/125 C/0.9 V).

Measured before issue 25 at ss/125 C/0.9 V: 275 ns worst over 40 samples on the schematic, 271 ns
extracted. Not met: 75 ns (27 %) must go.

**Since issue 25** ([bias25](#bias25)): 89.5 ns worst over the 40 fixed-seed samples (86.6-89.5 ns; run
20261217T191026Z-27226, mc_startup.json), 88.7 ns over the CI set of 8 (run 20261217T191024Z-27089).
**Met**, with 110 ns to spare. The planted fault (tails at a quarter of their width) still fails
the row: the ring does not start within 400 ns (make test's faults-osc, the same run; since issue 37
the fault is tests/faults/tail_quartered.patch, planted by `make faults`).

What must change:

- Bias settling. The soft start of the tail bias and the VBT node (docs/aac.md) must settle
  faster. Bound: the soft start was added for the fast corner's first-swing stress
  ([aac](#aac)), so a faster one is checked against device_stress (1.65 V) at the fast
  corner.
- Start-up margin at ss/125 C/0.9 V, eq. (31): margin = Rp/|R_startup(N)|, with
  |R_startup| proportional to 1/(gm k_N). Once the bias has settled the envelope grows at a
  rate proportional to (margin - 1), so doubling (margin - 1) halves that part of the time.
  The gm comes from a wider pair and full bias sooner, not from more current
  ([i_core](#i_core)).

## Phase noise at 1 MHz {#pn_1mhz}

Eq. (26) with Rp = 196 ohm (the loaded tank seen at a drain, sizing report), V = 0.6 V,
Q = 20, M = 1, gamma = 2/3: F = 1.95, L(1 MHz) = -135 dBc/Hz.

The customer's figure is **restored**. The brief's table reads:

> - phase noise at most -115 dBc/Hz at 1 MHz

The -133 dBc/Hz written here before is not the brief's; it was tighter. Measured:
-133.4 dBc/Hz by eq. (26) at TT. Met, with 18 dB of margin. That margin is to be spent in
the resize: eq. (26) scales as R/V^2 and 1/Q^2, so the lower swing of [i_core](#i_core) and
smaller, lower-Q coils for [area](#area) are paid from it.

**Since issue 25** the swing at TT is 0.327 V (0.52 before): eq. (26) gives -128.4 dBc/Hz (run
20261217T191024Z-27089, pn.json). Met, with 13.4 dB to spare. The trnoise form at the corner of
least current (the issue asks for it) was not run on this design.

## Area {#area}

Sixteen coils of 345 um outer diameter with a 30 um keep-out each side: 16 x (0.405 mm)^2 =
2.6 mm^2, plus the MIMs (C2 ~ 73 um square x 8, C1 x 8, bank) and the devices, ~0.2 mm^2:
about 2.8 mm^2. The reference design's 1.71 mm^2 was built with 8 centre-tapped
differential coils in SOI. Our kit has no centre-tapped inductor2, and the per-side build
(see [tanks](#tanks)) doubles the coil count.

The customer's figure is **restored**. The brief's table reads:

> - area at most 2.0 mm2

The 3.0 mm^2 limit set here before is withdrawn, and 1.71 mm^2 (the reference design's) was
never the brief's figure. Measured: 2.91 mm^2 drawn (bounding box). Not met: 0.91 mm^2
(31 %) must go.

What must change:

- Fewer coils: 8 differential coils instead of 16 per-side ones. A centre-tapped build
  (inductor3) keeps the DC feed through the coil. At the same 0.405 mm pitch: 8 x 0.164 =
  1.31 mm^2, plus ~0.2 mm^2 of MIMs and devices, ~1.5 mm^2.
- Or smaller coils: with 16 coils and ~0.3 mm^2 for the rest, each coil may take
  (2.0 - 0.3)/16 = 0.106 mm^2, a pitch of 0.33 mm (outer diameter ~265 um with the same
  30 um keep-out) against 0.405 mm now. Lower L and Q are paid from the phase-noise margin.
- A compact floorplan: the four cores in a 2x2 arrangement, so the bounding box wastes less
  than today's ~0.1 mm^2 over the summed parts and the ring's links, crossover included, stay
  short and equal ([adj_err_mc](#adj_err_mc)).

## IREF headroom {#iref_headroom}

The customer gives no figure. The ring's reference current is sunk into its pin IREF; the
benches drive it with an ideal source from VDD, but in a tile it comes from a PMOS current
source fed from VDD. That device stays in saturation only while its |Vds|, VDD less the pin's
voltage, is at least 0.25 V. With the pin above VDD - 0.25 V it leaves saturation: its
current, and with it the ring's bias, then follows the pin's voltage instead of the
reference. Limit: at least 0.25 V of headroom.

The figure is the supply's average less the pin's highest voltage over each run's measuring
window (the average takes out the bench's 1 mV supply noise; vuoct8/ring.py
`iref_figures`), read at TT and both extremes, over the full corner set and over the
start-up samples at the slow corner; the pin's voltage needs no oscillation, so a ring that
did not start has the figure too. No figure is quoted here: `make spec` prints the row.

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
(for the former -133 dBc/Hz, eq. 26 needed more than ~0.552 V with the tank's Q of 13.1),
0.493 V at the fast corner, 0.336 V at the slow corner (below the loop's threshold there:
full bias); the settled stress is 1.563 / 1.267 / 1.592 V.

**Start-up at the fast corner.** The first swing after start-up, not the settled one, set the
stress there (1.97 V against the settled 1.53 V). Its mechanism, what was tried and the fix
(a soft start of the tail bias in lo8_bias, C_F halved, a slower, stiffer VBT node) are in
docs/aac.md; the limit itself (the kit's 1.65 V) is unchanged.

## The bias of issue 25: a current-defined core {#bias25}

"Scratch runs" below are this session's (2026-12-17): copies of the design in a folder outside
the repository, run on the project's ring bench (lo8_ring_tran, 10 ps) or as a DC operating
point of the ring with the kit's models; they are not committed, and each is named by what it
changed. The figures of record are the committed reports at the end of the section.

Before issue 25 the core's current was not bounded by any circuit. The tails sat in triode:
their gate VBT was the IREF pin itself, the diode MB0 of 2 um at 300 uA, 0.89 V at TT and
1.02 V at ss/125 C (scratch DC runs of that diode alone; above the 0.9 V supply). A tail in triode is a resistor, so the
pair's current was set by VBG - Vth(M1) and the tails' R_on, both moving with process and
temperature; the amplitude loop moved it by only 0.15-0.28 mA at 1.0 V (the issue's figures).
Measured then: 9.61 mA at TT, 10.91 mA worst at 1.0 V (the full set before issue 24); no
oscillation at ss/125 C/0.9 V once the coils' temperature coefficient entered (issue 24, run
20261217T145255Z).

**Two ways, weighed.**

1. *A loop that regulates the amplitude on a replica reference.* The loop's trip point is
   Vp = V_S + Vgs(MD) + Vth(MS) (the detector's follower and the steal device). To cancel the
   two thresholds, V_S must be VDD + A_set - Vgs(MD') - Vth(MS') from replicas of the two.
   At ss/-40 C/0.9 V with A_set = 0.35 V: 0.9 + 0.35 - 0.57 - 0.50 = 0.18 V. Built from VDD
   down, the two replica diodes leave their stack's bottom at VDD - 2 Vgs = 0.9 - 1.14 =
   -0.24 V before A_set is added back: no room. An AC-coupled detector on a DC level of its
   own choosing needs that level at 2 Vgs + a margin - A_set ~ 1.0 V, above the 0.9 V supply.
   (Vgs of the LV NMOS at the detector's densities, 0.52-0.57 V at ss/-40 C: the scratch DC
   runs of this issue, kit models.) A differential comparator of PK against a replica's PKR
   has the same problem: both near VDD - Vgs = 0.33 V at ss/-40 C/0.9 V, an NMOS pair's
   source at -0.2 V, a PMOS pair's at 0.33 + 0.55 = 0.88 V, with no room for its tail.
2. *A current-defined core* (chosen): the tails are current sources, and the loop only
   guards the stress.
   - Each tail is a copy, at N = 16 times, of the replica branch in lo8_bias: MR1 (the pair
     device at 1/16, gate VBG) over MR3 (the tail at 1/16, gate VBD), fed 200 uA by MP2. The
     branch closes on VBD: the gate voltage at which the stack carries 200 uA. MR3's drain SR
     is where the pair's sources are (both are VBG - Vgs of a pair device at the same
     density), so each tail, at the same gate and the same Vds, carries 16 x 200 uA = 3.2 mA,
     in saturation or not. Ideal: 6.4 mA a core. DC (no swing) in the ring, this issue's
     scratch operating points: 2.22-3.21 mA a side over the corners tried (2.67 at TT; the
     PMOS mirror's Vds, 0.46 against 0.67 V, and M1's DIBL take the rest).
   - Tails as current sources would degenerate the pair (split sources, no common node):
     with 1/(w C_S) ~ 460 ohm on a source against 1/gm ~ 30 ohm, gm_eff = gm/(1 + gm Z_S)
     falls by ~15x. C_SS (2 x 2.4 pF, anti-parallel halves) joins the sources for the
     differential signal: 14 ohm at 2.3 GHz, less than half of 1/gm.
   - The swing adds current: C_F drives each tail's gate with the C node (class-C pulses,
     the paper's adaptive feedback), and E[(Vov + v)^2] = Vov^2 + v^2/2 rises with the
     swing. At v = C_F/(C_F + C_gs + C_w) G A ~ 0.07 x 1.3 x 0.33 = 30 mV on Vov ~ 0.15 V it
     is +2 %; the rest of the rise from DC to oscillating (+15-20 %) is the pair's own
     rectification with the sources' ripple on the tails' Vds.
   - VBG must hold the tails' Vds: V_SP = VBG - Vgs(M1) = Vov(MBG) - Vov(M1) (MBG at ~5x M1's
     density). At VBG 0.80 V in the ring (the first trim, which left out the loop's V_S
     divider, ~0.17 mA of the 1.2 mA branch) V_SP was 0.11 V at TT: the tails in triode,
     their current following the sources' ripple, 9.9 mA a core at ff/125 C/1.0 V. At 0.84 V
     V_SP is 0.16-0.24 V at 1.0 V (0.12 V at ss/-40 C/0.9 V) and the same point draws 7.1 mA.

**Start-up at the slow corner.** Three parts, before (issue 25's own breakdown of seed 13) and
now (a scratch run of this design, its R_T drawn 3 % longer, at ss/wcs/125 C/0.9 V without mismatch, read off its
waveform: 3 mV at 59 ns, 100 mV at 73 ns, 90 % at 89 ns):

| part | before | now | what changed |
|---|---|---|---|
| supply ramp, VBG slewing | ~20 ns | ~15 ns | VBG's branch is 1.2 mA as before |
| waiting for VBT's ramp | 120-140 ns | ~45 ns | R_T 13 -> 3.25 kohm: tau = R_T (C_DT + 8 tail gates behind R_b) ~ 3.25 kohm x ~4 pF ~ 13 ns |
| growth, 3 mV to 100 mV | ~100 ns at 12 ns per e-fold | ~14 ns at 3.9 ns per e-fold | the pair is no longer degenerated by triode tails; its current is the replica's at every corner |
| compression to 90 % | ~16 ns | ~16 ns | |

The growth rate gives the excess gain: an envelope growing as exp(t/tau) needs a loop gain
g with g - 1 = 2 Q_L / (w0 tau). With Q_L ~ 12 (the loaded tank) and w0 tau = 2 pi 2.24 GHz x
3.9 ns = 55: g - 1 ~ 0.44, against ~0.15 before (12 ns). At TT: 2.4 ns, g - 1 ~ 0.7.

**The soft start** stays (VBT clamped until VBG passes ~VDD/2, then its R_T ramp). Scratch runs
at the fast corner (ff/bcs/-40 C/1.1 V): without the clamp (R_T 6.5 kohm) the drain peaked at
1.457 V over the whole transient; with it (R_T 3.25 kohm, as drawn) at 1.461 V. In a
current-defined core the first swing is bounded by the tails' current, no longer by how far
the bias overshoots. At R_T 6.5 kohm the clamp cost 8 ns at the slow corner (131 against
123 ns, scratch runs, seed 0). It is kept: it costs little and bounds the first swing if the
loop or the replica misbehaves.

**The amplitude loop** (lo8_aac) is unchanged and now only guards the stress: it trips at
Vp = V_S + Vgs(MD) + Vth(MS) ~ 1.45-1.5 V absolute (V_S ~ 0.63 VBG), which a current-defined
core reaches only at 1.1 V with the tank's Q high (cold, ff). R_T at a quarter of before
quarters its steal's effect on VBT; the loop's figure of merit here is the settled stress at
every 1.1 V point (row device_stress), measured, not its gain.

**Stress.** The drain peaks at VDD + A and the gate swings to VBG +- G A: |Vgd| = VDD + A +
G A - VBG, |Vds| = VDD + A - V_S,min. With A ~ 0.40 V at the fast corner (1.1 V) and G = 1.34:
|Vgd| ~ 1.1 + 0.40 + 0.54 - 0.83 = 1.21 V, |Vds| ~ 1.5 - 0.1 = 1.4 V, both under 1.65 V with
0.25 V to spare; the first swing is no larger than the settled one (current-limited).

**IREF compliance.** The pin is MB0, 16 um / 1 um at 100 uA: Vgs = Vth + Vov with Vov ~
sqrt(2 I L/(mu Cox W)) ~ 60 mV; 0.37 V (ff/125 C) to 0.49 V (ss/-40 C) in the DC runs above,
against VDD - 0.25 V = 0.65 V at 0.9 V: 0.16 V to spare at the worst point.

**Measured** (committed reports; CI forms from `make test`, run 20261217T191024Z-27089):

| figure | TT | slow (ss/wcs/125 C/0.9 V) | fast (ff/bcs/-40 C/1.1 V) | report |
|---|---|---|---|---|
| current per core, mA | 6.10 | 5.77 | 6.62 | corner_*.json |
| drain amplitude per side, V | 0.327 | 0.254 | 0.405 | corner_*.json |
| stress over the whole transient, V | 1.268 | 1.125 | 1.415 | corner_*.json |
| IREF headroom, V | 0.569 | 0.438 | 0.702 | corner_*.json |
| tuning covered, least band-edge margin, MHz | yes, 98 | yes, 122 | yes, 66 | corner_*.json |

- Start-up at the slow corner, the CI set of 8 samples: 86.9-88.7 ns (mc_startup_short.json);
  worst adjacent-phase error at TT over the same 8 seeds: 1.50 deg (seed 1; 0.74-1.22 deg for
  the others; mc_phase_short.json), against 0.60 deg before this issue (the issue's own figure for seeds
  1-8): the swing fell from 0.52 to 0.33 V.
- The full set's 135 points at the nominal code (run 20261217T191026Z-27225, corners_points.json,
  every point oscillating): the current per core at 1.0 V 7.10 mA worst (ff/bcs/125 C), at 1.1 V
  8.65 mA, at 0.9 V 6.58 mA; the settled stress 1.420 V worst (ff/bcs/-40 C/1.1 V); the IREF
  headroom 0.413 V least (ss/bcs/-40 C/0.9 V); the drain amplitude 0.256-0.405 V a side.
- The 40 fixed-seed samples: start-up at the slow corner 86.6-89.5 ns (run
  20261217T191026Z-27226, mc_startup.json, IREF headroom 0.437 V least); the worst adjacent-phase
  error at TT 1.50 deg (run 20261217T205225Z-12419, mc_phase.json).
- Eq. (26) at TT: -128.4 dBc/Hz (V 0.327 V, Q 11.8, R 106 ohm a side; pn.json), against
  -132.7 dBc/Hz before (run 20261217T145255Z, the design of issue 24).

## Time step of the characterisation runs {#time-step}

Corners, Monte Carlo, faults and the CI transient step at 10 ps (44 points a period; the
trnoise sources step with it). The same TT ring at 5 ps and at 10 ps (build/aacdev, same seed):
f 2.26706 / 2.26660 GHz (0.02 %), drain amplitude 0.565 / 0.562 V, worst adjacent error
0.11 / 0.20 deg; 242 s against 165 s on one thread. `make tt` (the long form) keeps 5 ps.

KLU instead of ngspice's default Sparse 1.3 was tried on the ring bench (16 Dec): the same
time points (150 ns of the TT ring at 10 ps: 26691 against 26604 accepted) and, run side by
side on the same load, 109 against 112 s: no gain, so the ring benches keep the default.

## Restored and kept

Restored to the customer's figure (issue 12; each section quotes the brief's line): i_core
(8 mA per core at 1.0 V, worst corner and temperature), adj_err_mc (2 degrees over 40
samples), startup_09 (200 ns), pn_1mhz (-115 dBc/Hz), area (2.0 mm^2), tuning (2.22-2.33 GHz
at every corner). Not met today, and listed by `make spec` as unmet: i_core, adj_err_mc
(extracted), startup_09, area, tuning.

The customer's, unchanged: f_tt (2.22-2.33 GHz), cp_mismatch (5 %), lock times (5 us), the
CI's 60 minutes, and the figure-less items (eight phases, DRC 0, LVS match, the pair rule,
LEF, Verilog-A model, datasheet, each planted fault caught, Phase 2), each a row.
Ours (`ours:` in the table, with the reason): the +-3 % of vdd and ldo_vout, ldo_pm (45
degrees), ldo_vin (1.08-1.32 V), ldo_startup_peak (the LV rating, 1.32 V = 1.2 V + 10 %), the
regulator's other rows, the device ratings, adj_err_tt (1 degree), the 45-minute CI budget, and
the acceptance of our own model (frequency within 3 % of the coded prediction, G_g/d' within
10 %, the Adler trend's rank correlation at least 0.8).
