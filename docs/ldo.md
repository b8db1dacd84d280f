# lo8_ldo -- the 1.0 V supply regulated from the 1.2 V rail (issue 4)

> Limits quoted on this page are those in force when each section was written. Since issue 12 the table carries the customer's figures (8 mA per core, 2 deg over 40 samples, 200 ns, -115 dBc/Hz, 2.0 mm2): `spec/lo8_spec.yaml` is the only source, and `make spec` lists what is not met.

Netlist `blocks/lo8_ldo/netlist/lo8_ldo.spice`, sizes `lo8_ldo_params.spice` (written by
`python -m vuoct8.ldo params` from `vuoct8/ldo.py: SIZES`), benches `blocks/lo8_ldo/benches/`.

| command | what | results |
|---|---|---|
| `make ldo-ci` (= `ldo-short`) | TT, slow, fast, hot; DC, loop gain, PSRR, load step, start-up; 8 fixed-seed MC samples | `reports/ldo_short.{json,md}`, `reports/ldo_{tt,slow,fast,hot,mc}.json` (read by the spec table), `reports/ldo_psrr.png`, `reports/ldo_mc.png` |
| `make faults` | among the planted faults, `tests/faults/ldo_cc_removed.patch`: the compensation capacitor CC removed in a copy of the tree, the short form's loop-gain/PSRR bench rerun there (`ldo --short --part loop`); must flip exactly the row ldo_pm | `reports/faults.json` (`ldo_cc_removed`) |
| `make ldo-ring` | the ring at TT supplied through the regulator from a noisy rail: one run 1.2 V -> 1.32 V -> 1.08 V; pushing | `reports/ldo_ring.json` |
| `make ldo` | full form: 45 corners x 3 rails, 40 MC samples | `reports/ldo.{json,md}`, `reports/ldo_mc_full.json` |
| `make ldo-options` | PSRR alternatives around the design (decap, feed-forward gain, adaptive amplifier, ideal what-ifs), not in CI | `reports/ldo_psrr_options.{json,md}` |

## Pins

| pin | use |
|---|---|
| VIN | 1.2 V rail (1.08-1.32 V) |
| VSS | ground |
| VOUT | regulated 1.0 V, 0-55 mA, on-chip capacitor only |

No enable pin: the regulator is always on.

## Full load

The spec rows ask for 0 to 125 % of the oscillator's current. The oscillator's row i_core
allows 10 mA per core, and `reports/tt.json` now measures 40.4 mA for the ring (38.5 mA before
the soft start raised IREF to 280 uA): 125 % of the limit plus the bias and amplitude loop,
(4 x 10 + ~1) mA x 1.25 = 51 mA, rounded up to `IMAX = 55 mA` (the measured 40.4 mA x 1.25 =
50.5 mA is inside it; 50 mA no longer was). A test checks `IMAX >= 1.25 x i_supply` of the current
`reports/tt.json`, so a future increase of the ring's current fails CI here.

## Topology (kit devices only: sg13_lv_nmos/pmos, npn13G2, rppd, rsil, rhigh, cap_cmim)

- **Reference**: sub-1 V current-mode bandgap (Banba). Three equal PMOS mirror branches
  (64u/4u); node A = 16 unit npn13G2 (Nx=1) || R1, node B = R2 + 128 unit npn13G2 || R1
  (rppd 1 um wide); a 5T OTA (NMOS 32u/8u, PMOS 24u/4u) forces
  V(A) = V(B), so each branch carries I = Vbe/R1 + Vt ln8/R2 and VREF = I R3 (about 0.6 V).
  The HBTs are separate unit instances because the kit draws the emitter-area mismatch (10 %)
  per instance whatever its Nx or m (`sg13g2_hbt_mod_mismatch.lib`: `qarea = agauss(1, 0.1,
  1)`): with one Q1 the HBTs alone gave sigma(Vout) 17.5 mV, with 8/64 units 5.2 mV, with
  16/128 units 3.1 mV. `selft=0` on every unit (no self-heating node, 1-2 uA each): with
  the thermal node the first operating point gave NaN now and then.
  A classic 1.2 V bandgap cannot run from a 1.08 V input; this one needs Vbe + |Vds,sat|
  (about 0.85 V cold). Start-up: a weak long PMOS pulls SU high while VREF is low, and SU turns
  on a pull-down on the mirror gate. The OTA tails are biased by an rppd from VIN into an NMOS
  diode (a self-biased tail latched in a high-current state). VREF is filtered (rppd 100 k,
  cap_cmim 20 pF, about 80 kHz).
- **Error amplifier**: a symmetrical (current-mirror) OTA. NMOS pair (80u/2u, weak
  inversion) into PMOS diodes D1/D2; D2 mirrored x2 to the pass gate G as the pull-up, D1
  mirrored x2 through an NMOS diode N1 (80u/2u) and a cascode MC (40u/0.5u, gate VBC) to G as
  the pull-down. G is its only high-impedance node; it swings from about 0.35 V (NC plus MC's
  Vds,sat) to within a few tens of mV of VIN. (History: it replaced a 5T OTA, whose output
  could neither pull G below the tail node nor close to VIN.) The PMOS diodes/mirrors were
  240u/3u for a small |Vds,sat|; they are now 80u/1u (same W/L, so the same |Vds,sat|, one
  ninth of the gate area): the mirror pole D1/D2 (gm ~0.5 mS into ~17 pF of gates, ~5 MHz)
  limited the loop's crossover and the PSRR at 1 MHz; at 80u/1u it sits near 40 MHz. The NMOS
  mirror went from 20u/4u to 80u/2u so that its Vds,sat (0.25 -> ~0.15 V) leaves room for the
  cascode. VBC: a fourth copy of the reference's mirror current (XMP4, ~11 uA) into an NMOS
  diode 2u/4u, decoupled by a 40u x 40u cap_cmim (~2.5 pF) to VSS. (A VBC from an rppd off VIN,
  like NB, was tried: its ripple cost 3 dB of PSRR at 1 MHz.)
- **Pass device**: sg13_lv_pmos 7 mm, L = 0.2 um (100u x 70, ng=20). L 0.2 instead of 0.13:
  about half the sub-threshold leakage at the same W; 7 mm instead of 12 mm: a smaller device
  leaks less at ff/125 C. At slow/1.08 V/50 mA G sits near 0.38 V, above the cascoded
  pull-down's floor (~0.35 V): dropout 44 mV there.
- **Divider / bleeder**: five equal rppd units 4u x 6.8u (FB = 3/5 VOUT), about 0.45 mA: the
  minimum load, above the pass device's leakage at ff/125 C with G near VIN; 4 um wide for
  mismatch (2u x 3.4u gave twice the rppd share of sigma).
- **Compensation**: cascode ("indirect", Ahuja) compensation: cap_cmim CC (230u x 230u, about
  80 pF since the MOS coupling capacitor CFF below; 200u x 200u with the decap alone; 100u x 100u,
  15 pF, before the decap) from VOUT into NC, the source of the pull-down cascode MC, a low-impedance node
  (1/gm_MC). The compensation current reaches G through MC (a current buffer), so G is not
  tied to VOUT by a capacitor; the pole splitting is that of Miller compensation without its
  right-half-plane zero (no RZ needed: removed), and the output-to-gate feedback through CC
  acts as an inner loop. Output cap_cmim CO 8 x 129u x 129u (about 200 pF, 0.13 mm2). Before:
  Miller CC (34 pF) + RZ (1 kohm) from G to VOUT.
- **Output decap** (PSRR at 40 MHz): XCD, a PMOS accumulation capacitor (gate VOUT; n-well,
  source and drain VSS), 2400 units 10u x 10u = 0.24 mm2 of gate, about 2.4 nF.
- **Ripple feed-forward into G** (PSRR at 1 and 40 MHz, see [PSRR](#psrr-options) and
  [full-corner PSRR](#ff-tracking)): a common-gate PMOS MFF (10 x MFD, 80u/0.3u each; source VIN,
  gate FBF) turns the rail ripple into a current into RL (rsil 4u x 64u in series with rppd
  4u x 0.44u, ~0.14 kohm at 27 C); its drain X carries a x vin, a = gm(MFF) x RL, and drives G
  through CFF, a PMOS accumulation capacitor (20 units 10u x 10u, gate G, n-well X; ~6 pF at full
  load). FBF is the gate of the PMOS diode MFD filtered by rhigh (0.5u x 500u, ~1.3 Mohm) and CBF
  (cap_cmim 150u x 150u, ~34 pF): DC-referenced to VIN, AC-quiet above ~4 kHz. At full load MFD's
  current is set by a constant-gm cell (MB1 10u/0.3u diode, MB2 = 4 x MB1 with its source through
  RB, rppd 1u x 22u ~5.7 kohm; NMOS mirror MNA/MNB 2u/8u; start-up MSU1-3): MFD = 8 x MB1 and
  MFF = 80 x MB1 at the same current density, so gm(MFF) ~ 80 gm(MB1) ~ const/RB and a ~ RL/RB,
  a ratio of resistors. It stays load-adaptive: MFD is pulled by the sense path (a 10 um copy of
  the pass device, MFS, gate G -> NMOS MF1 -> MF2 = 16 x MF1, L 4 um) in series with MLIM
  (8 x MNA): the smaller of the two currents flows; at full load MLIM limits (about 1.1 mA in MFF
  at 27 C, 0.77-1.43 mA over the corners), at low load the sense path does, and MDZ (0.3u/8u, a
  ~2 uA copy of the cell's current on the sense diode) turns the feed-forward off below ~1.5 mA of
  load. A shelf (rhigh 1u x 0.8u + cap_cmim 115u x 115u, ~20 pF, from X to VSS) lowers a above
  ~10 MHz by ~8 % (more when hot). CFF makes the path AC-only: no DC figure changes except Iq
  (the cell: +10..90 uA).

## Hand analysis per row

- **Vout (+-3 %)**: VREF = (Vbe/R1 + Vt ln8/R2) R3: ratios only, the rppd corner cancels; R2
  sets the PTAT part so that the corners (tt 27 C, ss 125 C, ff -40 C, ff 125 C) sit within
  about +-15 mV of 1.0 V including load and line. Mismatch: the bandgap OTA's offset Vos
  appears at the output multiplied by (R3/R2 + R3/R1) / beta, about 3.9 x 1.67 = 6.5, and the
  mirror's current mismatch dI/I appears as dI/I x 1.0 V; both are made small by area (see
  Monte Carlo below).
- **Dropout (<= 110 mV at 50 mA, slow)**: a single-device bench at ss/125 C gives 12 mm x
  0.13 um 410 mA at Vsg 1.08 V, |Vds| 0.11 V (so the old 12 mm was oversized tenfold: its
  problem was the 5T amplifier's gate swing, not the device); 7 mm x 0.2 um with G at ~0.2 V
  carries > 100 mA. Measured 44 mV at ss/125 C (51 mV with the old amplifier).
- **Load regulation (<= 10 mV)**: dVout = dVG / (A_EA beta), dVG between no load (G near
  VIN) and 50 mA is about 0.4-0.6 V, beta 0.6, A_EA = gm1 x 2 / (gds6 + gds,casc); the cascode
  leaves gds6 alone (loop gain at DC 58-67 dB, was ~51 dB): measured 3.1-6.3 mV. The hot corner is worse: at no load the pass device's leakage pushes the
  amplifier into its swing limit, VOUT rises by ~10 mV.
- **Line regulation (<= 10 mV)**: mostly the reference: the bandgap OTA's systematic offset
  changes with VIN (its tail current comes from an rppd from VIN) and is multiplied by ~6.5.
- **Phase margin (>= 45 deg)**: dominant pole at G (CC, multiplied by the pass stage's gain
  through the cascode), UGF ~ beta gm_EA / CC: beta = 0.6, gm_EA = 2 x gm(ME1) ~ 1.2 mS (tt),
  CC = 15 pF: ~7.5 MHz (measured 5.3-6.9 MHz at tt, 3-4 at slow, 8-10.6 at fast). The
  non-dominant pole ~ gm_pass / CO is lowest at no load (0.45 mA bleed, gm_pass ~ 13 mS, about
  10 MHz with 200 pF), so the worst PM is at fast, no load, 1.32 V (measured 55.8 deg). With
  CC at 80u x 80u (10 pF) that point fell to 36 deg. (These are the figures of the design before
  the decap; with the 2.4 nF decap and the MOS coupling capacitor CFF, CC is 230u x 230u and the
  worst CI point, fast/no load/1.32 V, is 49.8 deg: see [full-corner PSRR](#ff-tracking).)
- **PSRR (<= -30 dB at 1 MHz, <= -20 dB at 40 MHz; full load 55 mA, rail 1.2 V)**. The bench's
  load is an ideal current source (no load conductance), so at VOUT only the pass device's
  gds, the divider (0.45 mS), CO and the loop act. Operating point of the pass device at 50 mA
  (measured, `show` of the op in development): tt 1.2 V: gm 0.415 S, gds 0.066 S, Vds,sat 0.214
  V against Vds 0.2 V; slow 1.2 V: gm 0.345 S, gds 0.079 S; slow 1.08 V (80 mV of headroom):
  gm 0.20 S, gds 0.45 S, triode. PSRR = H_ol / |1 + T| with H_ol the open-loop rail-to-output
  transfer:
  - Miller CC from G to VOUT (before): above the crossover CC holds G at VOUT, so the pass device
    sees vsg = vsd = vin - vout: a conductance gm + gds ~ 0.48 S from VIN to VOUT against
    j w CO (0.05 S at 40 MHz): H_ol ~ 0 dB at 1 and 40 MHz. At 1 MHz PSRR ~ 1/|1+T| with the
    crossover at 1.4-3.5 MHz at full load: -4.6 dB (slow), -8.5 (tt), -12.3 (fast) at 1.2 V,
    -0.5 dB at slow/1.08 V (the old row's figure): as measured.
  - Gate held at VIN (the gate drive referenced to the rail): vsg = 0 and
    H_ol = gds / |gds + g_div + j w CO|. At 1 MHz j w CO = 1.3 mS << gds: H_ol ~ 0 dB still,
    the gm term is gone (gm/gds = 4.4-6.3, 13-16 dB) but -30 dB needs |1 + T(1 MHz)| >= 31 at
    full load, a crossover near 30 MHz. At 40 MHz: tt 0.066/|0.066 + j 0.050| = -2 dB, slow
    -1.5 dB: anchoring the gate alone does not reach -20 dB with 200 pF.
  - What -20 dB at 40 MHz needs: the loop gain at 40 MHz is below 1 for any loop stable with
    on-chip capacitance, so H_ol(40 MHz) <= -20 dB: w CO >= 10 gds, CO >= 10 x 0.079 S /
    (2 pi 40 MHz) = 3.1 nF (slow, 1.2 V; tt 2.6 nF). cap_cmim (~1.5 fF/um2): 2.1 mm2; a PMOS
    accumulation capacitor (9.6 fF/um2 measured, gate leakage small; an NMOS one leaked ~170 uA
    of Iq at 2 nF, hot): 0.32 mm2. A wider pass device lowers gds only slowly at L = 0.2-0.3 um
    (measured at slow 1.2 V: 7 mm 0.079 S, 14 mm 0.057, 21 mm 0.049, 28 mm at L 0.3 0.039),
    and costs leakage at the hot corner (Vout at no load rose to 1.018 V with 21 mm).
  - The two rows pull CO in opposite directions: with CO of a few nF the non-dominant pole at
    no load (gm_pass ~ 13 mS) falls to ~1 MHz, so the crossover must stay below ~0.5 MHz
    there; with a load-independent amplifier gm that also holds at full load and T(1 MHz) < 1.
    Only a loop whose bandwidth grows with the load escapes this (adaptive biasing).
  Measured in development (AC bench, same conditions, worst of tt/slow/fast at 1.2 V):
  - cascode compensation (this design): 1 MHz -19.7 dB (slow) / -25.3 (tt) / -28.8 (fast);
    40 MHz -0.4 / -1.7 / -3.4 dB; PM >= 55.8 deg.
  - + 1 nF PMOS accumulation capacitor on VOUT (CC raised to 150u for PM): 1 MHz -19.5,
    40 MHz -0.5 dB (the output pole moved into the crossover: no gain at 40 MHz);
    + 2 nF with a 14 mm pass device: 40 MHz -5.9 dB, 1 MHz -17.9, PM 32 deg (fails ldo_pm).
  - + a 15 pF cap_cmim from G to VIN (anchor) with 2 nF: 40 MHz -13.3, 1 MHz -15.5, PM 6.5 deg.
  - adaptive biasing (a 1/500 sense copy of the pass device adds up to 2x the tail current at
    full load, clamped by an NB-biased device): 1 MHz -24.7 dB (slow), 40 MHz -3.1, PM 55.8,
    but load regulation 11.5 mV (tt) and 17 mV (slow): the amplifier's systematic offset
    follows the load. Not kept.
  - the mirror ratio ea_b 3 instead of 2 (more gm_EA and cascode gm): 1 MHz -23.3 (slow) but
    PM 36 deg and Iq 0.92 mA.
  These were the figures before the decap and the feed-forward; how those close both rows at
  tt, slow and fast (rail 1.2 V) is in [PSRR](#psrr-options).
- **Iq (<= 1 mA)**: bleed 0.45 mA + reference 4 x ~11 uA + cascode bias + OTAs ~0.2 mA -> ~0.65-0.83 mA;
  the feed-forward's constant-gm cell adds 2 x 15-25 uA (its current rises with temperature) and
  the sense path's leftover below the dead zone a few uA: measured 0.70-0.90 mA (hot 0.897 mA).
- **Start-up peak (<= 1.32 V)**: VOUT can never exceed VIN at no load, and the reference
  filter makes VREF rise slower than the rail: no overshoot expected; measured at 10 us and
  100 ns ramps to 1.32 V.

## PSRR: output decap and ripple feed-forward {#psrr-options}

Hand analysis (operating point of the pass device at 55 mA, rail 1.2 V, read from the simulator's
`@n...[gm]`/`[gds]`/`[cgg]`): slow gm 0.358 S, gds 0.096 S; tt 0.436 / 0.075 S; fast 0.505 /
0.066 S; Cgg 8.1-8.4 pF. The ripple current the pass device injects into VOUT is
i = gm (vin - vg) + gds (vin - vout); VOUT's admittance is Y = gds + g_div + j w CO (+ the loop
below its crossover, 1-3 MHz at full load).

- **Why the old design could not pass**: at 40 MHz the loop is gone, and even with the gate held
  exactly at the rail (vg = vin) i = gds vin, so -20 dB needs w CO >= ~10 gds: CO >= 3.8 nF at
  slow (3.0 nF at tt), 0.34-0.4 mm2 of MOS capacitor. At 1 MHz, PSRR = H_ol / |1 + T| with
  |T(1 MHz)| ~ 3 at slow/full load (crossover 3 MHz); -30 dB needed a full-load crossover near
  12 MHz while the no-load output pole (~10 MHz with 200 pF) capped the crossover at ~9.5 MHz at
  fast. A load-adaptive amplifier (tried again below) reached -27..-29.5 dB at slow but not -30 dB
  with the no-load phase margin kept.
- **Ripple cancellation**: i = 0 for vg = vin (1 + k), k = gds/gm = 0.27 (slow), 0.17 (tt), 0.13
  (fast): the gate must move slightly MORE than the rail. No passive network gives a node more
  ripple than VIN, so the gate is driven through CFF from X = a vin, made by a common-gate PMOS
  (gate AC-quiet, source on the rail: its current is gm,ff vin, into RL). With the output quiet,
  the charge balance at G (Cgs to VIN, Cgd to VOUT, Co to ground) asks for
  (a - 1 - k) CFF = k Cgs + (1 + k)(Cgd + Co), a few pF; the ideal what-ifs below confirm the
  order (a = 1.8-2 through 6-10 pF).
- **Tolerance**: with the 200 pF alone, -20 dB at 40 MHz needs the residual injection within
  ~12 % of gds (|Y| = 0.108 S at slow); a fixed gain cannot follow k over corners (+-35 %).
  The decap makes |Y(40 MHz)| ~ 0.6 S, so the residual may be ~50 % of gds: the decap is what
  makes a feed-forward of plain kit devices workable, and the feed-forward is what makes 2.4 nF
  (instead of 3.8 nF + an unstable anchor) enough.
- **Bandwidth and current**: X must follow the rail with little phase error at 40 MHz while
  driving CFF in series with G: gm,ff ~ 2 pi x 150 MHz x a x (CFF || C_G) ~ 10-15 mS, about 1 mA
  at 125 C. That is the whole Iq budget (1 mA, 0.83 before), hence the load-adaptive bias (a
  sense copy of the pass device): ~1 mA at 55 mA (2 % of the load), ~0 at no load. The PSRR rows
  are stated at full load.
- **Corner tracking** (first version): gm,ff ~ I/(n kT/q) falls at 125 C, while k is largest at
  slow (125 C). RL is mostly rsil, whose positive temperature coefficient raises a at 125 C; the
  rppd part trims it (all-rsil overshot at 40 MHz at slow; all-rppd under-compensates slow:
  option `rl_rppd_only`). This held at tt/slow/fast but not over the full corner run (the gain
  followed the resistor and MIM corners and was flat over temperature): replaced by the
  constant-gm bias, see [full-corner PSRR](#ff-tracking).
- **Gate bias of MFF**: FBF must be quiet at 1 MHz (the gate's ripple is subtracted from the
  stage's input): with CBF 50u x 50u, the capacitive division through MFF's Cgs left -9 dB of
  the rail on FBF and the gain fell by a third; 150u x 150u gives -25 dB.
- **Compensation with 2.4 nF**: the no-load output pole drops to ~1 MHz, so the crossover must
  stay below it: CC 200u x 200u (~60 pF, crossover 1-3 MHz; 230u x 230u since the MOS CFF). CC 170u took the no-load PM
  to 37-44 deg (development runs at 1.2 V); CC 180u to 41 deg (fast, 1.32 V). The price is the transient: after a 0 -> 39 mA step VOUT settles to
  0.3 mV in ~600 ns (before: ~300 ns); the ring bench's plateaus still settle (Results).

Measured with this first version (`make ldo-ci`, rail 1.2 V, 55 mA): 1 MHz -54.9 / -31.9 / -43.2
dB, 40 MHz -23.4 / -22.1 / -26.1 dB at tt / slow / fast (the rows' conditions); PM >= 50.8 deg over
3 rails x 4 loads x 4 conditions. Not met elsewhere (first version; the present figures are in
Results):
- hot (ff, 125 C; not a condition of the PSRR rows, which read tt/slow/fast): 1 MHz -28.3 dB,
  40 MHz -20.6 dB.
- the 1.08 V rail (80 mV headroom, pass device in triode, k ~ 1): 1 MHz -2.2 .. -14.1 dB,
  40 MHz -4.7 .. -5.3 dB (shown beside the rows); the 1.32 V rail (k smaller, so a fixed gain
  over-cancels): 40 MHz about -14.5 dB (development runs at tt/slow/fast).
- the full corner run (make ldo) judges PSRR at all 45 conditions: see Results.

Area: the decap is 0.24 mm2 of gate, CC grows from 0.01 to 0.04 mm2 (0.053 mm2 at 230u since the
resistor-ratio feed-forward, which also adds the shelf's CSH 0.013 mm2), CBF 0.023 mm2. If the decap
can sit under CO's MIM (0.13 mm2; MIM between Metal5 and TopMetal1 over MOS gates: assumed, not
checked against the kit's rules here) the regulator grows by ~0.17 mm2, otherwise by ~0.3 mm2.
The LO layout (2.936 of 3.0 mm2) does not contain the regulator yet: the regulator does not fit
the area row as the layout stands, with or without this change.

`make ldo-options` (vuoct8/ldo_options.py, `reports/ldo_psrr_options.{json,md}`, ~6 min on two
jobs, not in CI) applies each alternative as a checked text patch to the committed netlist and
runs the same AC bench (tt/slow/fast, rail 1.2 V, PM over 0/1/10/55 mA at this rail) and, where
DC changes, the DC bench (tt/slow/fast/hot). IDEAL rows contain a bench-only VCVS: sizing
what-ifs, not circuits.

From reports/ldo_psrr_options.md (`make ldo-options`, regenerated with the resistor-ratio
feed-forward; tt/slow/fast, rail 1.2 V, 55 mA; PM at this rail only; the IDEAL no_ff rows keep
CC 200u so that they are the what-ifs they were):

| option | PSRR 1 MHz dB (tt/slow/fast) | PSRR 40 MHz dB | PM min deg | load reg mV | line reg mV | what |
|---|---|---|---|---|---|---|
| design | -49.0/-33.2/-43.6 | -23.9/-22.3/-24.1 | 56.9 | 9.06 | 6.47 | the committed design: decap + feed-forward (constant-gm bias, MOS CFF, shelf) + CC 230u |
| ff_gain_-10% | -44.7/-29.6/-48.0 | -23.8/-21.7/-21.9 | 56.9 | - | - | the design with RL 10 % lower (feed-forward gain -10 %) |
| ff_gain_+10% | -39.1/-39.0/-38.7 | -21.8/-21.9/-22.5 | 57.0 | - | - | the design with RL 10 % higher (feed-forward gain +10 %) |
| rl_rppd_only | -37.6/-28.8/-31.0 | -21.1/-21.3/-14.7 | 57.1 | - | - | RL all rppd (no positive temperature coefficient), same RL at tt |
| no_ff | -25.2/-19.5/-29.5 | -7.8/-9.0/-5.5 | 79.3 | - | - | the design without the feed-forward and its bias cell (decap + CC 230u only) |
| no_decap | -49.0/-33.3/-43.7 | -14.1/-11.3/-17.8 | 95.9 | - | - | the design without the decap (feed-forward with 200 pF, CC 230u) |
| before | -24.8/-19.1/-28.4 | -1.6/-0.3/-3.3 | 58.1 | 9.05 | 6.47 | the design before this work (no decap, no feed-forward, CC 100u) |
| before+decap_1n3 | -24.8/-19.1/-28.4 | -3.8/-4.8/-2.9 | 21.9 | - | - | before + 1.3 nF decap, compensation unchanged |
| before+decap_3n_anchor | -16.4/-9.5/-21.6 | -17.9/-16.9/-17.7 | 7.6 | - | - | before + ~3 nF decap + 200u x 200u cap_cmim G-VIN anchor |
| before+ff_ideal_a2 | -33.9/-36.2/-33.1 | -13.2/-26.3/-10.0 | 41.7 | - | - | IDEAL what-if: before + G driven with 2 x the rail ripple through 10 pF |
| no_ff+ff_ideal_a1.8 | -42.5/-25.0/-41.2 | -38.0/-19.6/-21.7 | 59.8 | - | - | IDEAL what-if: 1.3 nF decap, CC 200u, a fixed 1.8 x rail ripple through 10 pF |
| no_ff+ff_ideal_a2 | -41.5/-28.6/-34.6 | -18.3/-33.7/-11.9 | 59.8 | - | - | IDEAL what-if: as above with 2 x |
| no_ff+ff_ideal_a2_10MHz | -34.9/-27.0/-35.4 | -0.1/-2.1/2.5 | 63.0 | - | - | IDEAL what-if: as above, 2 x with a 10 MHz pole (a ~60 uA gain stage) |
| before+adaptive_x3 | -29.4/-26.5/-29.2 | -5.5/-2.8/-6.6 | 54.6 | 14.74 | 9.36 | before + load-adaptive tail (x3) + low-voltage cascode NMOS mirror + reference-copy tail |
| before+adaptive_x3_wide | -28.9/-29.5/-27.3 | -3.1/-2.1/-4.3 | 34.4 | 9.91 | 8.83 | as above with a 4x wider input pair and 2x wider PMOS mirrors |

Read: with the resistor-ratio bias the design at tt/slow/fast takes RL +10 % (every figure
passes, 40 MHz -21.8 dB at tt) and fails only just at -10 % (slow 1 MHz -29.6 dB); the
first version had -27.8 dB (-10 %) and -19.5 dB (+10 %). Without rsil in RL (`rl_rppd_only`, no
temperature slope) slow fails at 1 MHz and fast at 40 MHz; neither the decap alone (`no_ff`) nor
the feed-forward alone (`no_decap`) reaches -20 dB at 40 MHz; a 10 MHz-bandwidth gain stage (the
cheap one) makes 40 MHz worse than none. The full corner run is the real test of the tracking
(Results).

- **NMOS source follower** (inherently ~gds/gm ~ -18 dB at every frequency): the kit has
  sg13_lv_nmos/pmos, sg13_hv_nmos/pmos (3.3 V thick oxide, higher Vt) and the nmoscl clamps, no
  native or low-Vt device (`sg13g2_mos*_mod.lib`). Its gate needs VOUT + Vgs with the body effect
  of the grounded substrate, ~1.5-1.7 V, above the 1.32 V rail: a charge pump (a clock, flying
  caps, pump-frequency spurs on the LO supply) whose pumped node has no DC operating point or AC
  loop gain in the present benches. Not attempted.
- **The ring as the load**: the ring's supply admittance at its DC point (not oscillating) is
  58 mS at 1 MHz and 15.5 mS + 18 pF at 40 MHz (an AC run of the ring from an ideal 1.0 V): its
  own capacitance is small; its conductance would help at 1 MHz, but the rows use an ideal
  current load.

## Full-corner PSRR: why the feed-forward missed, and a gain set by a resistor ratio {#ff-tracking}

(wt-ldo5, 16 Dec.) The design above met the PSRR rows at tt/slow/fast but the full corner run
(45 conditions, rail 1.2 V, 55 mA) failed 1 MHz at 9 conditions (worst -25.2 dB, ss_bcs_125C) and
40 MHz at 18 (worst -11.5 dB, sf_wcs_-40C).

**Which corners, which way** (the previous reports/ldo.md; G's ripple g = vg/vin and X's a = vx/vin
at 40 MHz from development AC runs of the same netlist, same models and bench conditions):

- 40 MHz failed at -40 C with typ or wcs passives (10), at 27 C with wcs (5) and at 125 C with bcs
  (3); 1 MHz failed at 125 C with bcs or typ (8) and at sf_wcs_-40C. The MOS corner hardly mattered.
- The residual injection of the pass device is i = gm (vin - vg) + gds vin = gm vin (1 + k - g),
  k = gds/gm; the null is g = 1 + k. Measured k (operating point at 55 mA, 1.2 V): 0.134-0.144 at
  -40 C, 0.171 at 27 C, 0.23-0.27 at 125 C, and the same for ss and ff within 0.004: the null
  moves with temperature, not with the MOS corner.
- What the circuit delivered: at tt_wcs_-40C g = 1.42 against 1 + k = 1.14 (over-cancelled,
  -12.9 dB at 40 MHz); at tt_bcs_125C g = 1.07 against 1.23 (under-cancelled, -26.7 dB at 1 MHz).
  a = gm(MFF) RL moved with the passive corner (x40 2.10 / 2.34 / 2.58 at tt, -40 C, bcs/typ/wcs:
  RL is mostly rsil, +-14 % in the kit's corners, and CFF, a MIM, +-10 % in the same direction,
  adds to g) and was flat over temperature (2.34 / 2.28 / 2.24 at tt/typ, -40/27/125 C: gm(MFF)
  at a fixed, load-set current falls as T^-0.6, 20.0 -> 13.9 mS, and rsil's +3100 ppm/K with
  the rppd part only just made up for it), while the null moves up by ~25 %.
- Charge balance at G above the loop's crossover (Cgs to VIN, Co to quiet nodes, CFF to X):
  a = (1 + k)(1 + Co/CFF) + k Cgs/CFF, so the gain the null asks for moves with k more steeply
  than 1 + k itself (Cgs/CFF > 1 with 6.5 pF). A sweep of RL (x0.8 .. x1.2, tt/typ) gave the
  windows: at -40 C, 40 MHz <= -20 dB needs x40 <= 2.25; at 125 C, 1 MHz <= -30 dB needs
  x40 >= 2.25 (tt) and >= 2.29 (ss). No temperature-flat gain fits even at typ resistors. An
  IDEAL what-if (X = a vin from a bench VCVS through 20 pF) gave the same picture: optimum a 1.40
  at -40 C, 1.6 (40 MHz) to 1.8 (1 MHz) at 125 C.

So the gain has to (1) not follow the resistor or MIM corner, (2) not follow the MOS corner, and
(3) rise with temperature by ~+15-25 % between -40 and 125 C, more at 1 MHz than at 40 MHz.

Development runs: a harness outside the repository ran the AC bench's PSRR at 55 mA / 1.2 V
(plus node ripples and operating points) over all 45 conditions in ~50 s on 2 jobs; the
figures below marked as such come from it, the rest from the make targets' reports.

**The change (hand analysis)**:

- *Gain as a resistor ratio*: a PMOS constant-gm cell (beta multiplier: MB1 diode, MB2 = 4 x MB1
  with RB in its source, equal currents through an NMOS mirror) sets gm(MB1) RB = F, F = 1 in
  strong inversion and ln 4 = 1.39 in weak inversion (measured 1.06-1.15 over corners and
  temperature, moderate inversion).
  MFD (8 x MB1) and MFF (80 x MB1, same L, same current density) copy it: gm(MFF) ~ 80 F/RB (x ~1.1
  for MFF's larger Vsd) and a = gm(MFF) RL ~ 88 F RL/RB. RB is rppd 1u x 22u (5.7 kohm), RL rsil
  4u x 64u + rppd 4u x 0.44u (112 + 29 ohm at 27 C): the rppd share cancels exactly, the rsil share
  leaves the rsil/rppd corner difference (kit: +-14 % against +-10 %, so about +-4 %), the MOS
  corner enters only through F (+-2.4 % over ss/tt/ff).
- *Temperature slope*: RL/RB rises with rsil's +3100 ppm/K on ~80 % of RL (~+40 % from -40 to
  125 C); F falls by ~8 % (the cell moves towards strong inversion when hot) and MFF/MB1 by ~3 %:
  x40 at tt/typ 2.05 / 2.21 / 2.30 (-40/27/125 C, +12 %); the 1 MHz gain rises more (shelf below).
- *The NMOS mirror of the cell* at 8u/2u sat in weak inversion, where the drain-voltage
  difference of MNA (0.35 V) and MNB (0.72 V) made their currents differ by 10-15 % (DIBL, x
  1/(n Vt)) and that difference followed the MOS corner: 2u/8u (moderate/strong inversion) gives
  I(MB1)/I(MB2) = 0.995-1.005.
- *CFF as a MOS capacitor*: with a MIM CFF the needed a depends on Cgs (MOS) / CFF (MIM); with the
  new bias the MIM corner (plus the +-4 % of the resistor ratio) still moved g from 1.09 to 1.24
  (g40 at 27 C, tt, bcs/typ/wcs: 1.09 / 1.17 / 1.24). A PMOS
  accumulation capacitor (gate G, n-well X, Vgb ~0.45 V at full load; 20 x 10u x 10u ~6 pF)
  follows the pass device's Cox instead: 1.14 / 1.19 / 1.22.
- *Shelf*: rhigh 1u x 0.8u (~1.2 kohm) + ~20 pF from X to VSS lowers a above ~7 MHz by ~10 %, and by
  more when hot (rhigh -2300 ppm/K): the 125 C null asks for more gain at 1 MHz than at 40 MHz.
- *Load adaptation kept*: MFD is pulled by the sense path (MF2 = 16 x MF1) and MLIM (8 x MNA) in
  series; the smaller current flows. The x16 overdrive keeps MF2 in triode at full load so that
  MLIM (drain 0.46-0.54 V at tt/slow) is saturated and sets the current; it also multiplied the bleeder's
  no-load sense current (0.8 uA -> ~0.14 mA in MFF: Iq 1.011 mA at fast in a development CI run),
  hence MDZ, a ~2 uA copy of the cell's current taken from the sense diode (dead zone below
  ~1.5 mA of load).
- *Compensation*: the MOS CFF is ~2.5 x larger at no load (Vgb ~1.1 V), which loads G: PM at
  fast/1.32 V/no load 38.6 deg with CC 200u; CC 230u x 230u (~80 pF) gives 49.8 deg, and the 1 MHz
  PSRR at slow did not lose (-33.2 dB in CI).
- *Cost*: the cell and MDZ +10..90 uA of Iq (its current rises with temperature; CI: tt 0.765,
  slow 0.698, fast 0.862, hot 0.897 mA against 0.748 / 0.657 / 0.854 / 0.812), the feed-forward's
  full-load current 0.77-1.43 mA over the 45 conditions (was 1.03-1.17 mA; it now rises with
  temperature), area ~0.02 mm2 more (CSH 0.013 mm2, CC +0.013 mm2; the MOS CFF 0.002 mm2
  replaces a 0.004 mm2 MIM).

Development steps (all 45 conditions, rail 1.2 V, 55 mA, the AC bench's PSRR only; conditions
failing 1 MHz / 40 MHz and the worst figures):

| step | fail 1 MHz | fail 40 MHz | worst 1 MHz / 40 MHz dB |
|---|---|---|---|
| design before (reports of the previous commit) | 9 | 18 | -25.2 / -11.5 |
| RL all rsil (temperature slope only) | 6 | 18 | -25.8 / -15.7 (CI fast/slow 40 MHz -20.4 / -20.3) |
| constant-gm bias, first cut (K 4, NMOS mirror 8u/2u, MIM CFF) | 4 | 8 | -27.2 / -17.6 |
| + NMOS mirror 2u/8u, MF2 x16 overdrive, RL retuned | 1 | 7 | -28.8 / -18.7 |
| + PMOS accumulation CFF | 1 | 1 | -29.8 / -19.8 |
| + rhigh shelf | 0 | 0 | -32.9 / -21.1 (but PM 38.6 deg, Iq 1.011 mA) |
| + MDZ, CC 230u, RL 64u, shelf 0.8u (committed) | 0 | 0 | -31.5 / -21.0 |

Tried and not kept (development runs): a weak-inversion NMOS diode as the load of X (nVt/I is
corner-free and PTAT, and its gm ratio to MFF rose by 13-17 % over temperature, but the diode and
its current sink load X: G lagged the rail by 8-15 deg at 40 MHz and the sink's conductance
diluted the slope to ~0; 40 MHz -15.6 .. -19.9 dB); MFF degenerated by rsil (halves the resistor
sensitivity but cancels rsil's temperature slope too); a larger MIM CFF (10-13 pF, RL scaled):
worse at 40 MHz; a MIM CFF with the new bias and the shelf: fails at bcs (1 MHz -29.9 dB,
40 MHz -19.4 dB); MOS + MIM CFF (6 + 4.5 pF) with CC 200u: PM 45.5 deg. The error-feedback alternative (a replica of the pass
device, gate G, drain held at VOUT's level, its residual current fed into X) needs gm ~50 mS (a
few mA) for a 4x reduction of the error: not tried.

Not covered: the cell's gm RB depends on the matching of MB1/MB2 (about 1-2 mV of Vt offset
with these sizes is a few % of a); the Monte Carlo runs the DC bench only and does not sample the
feed-forward. The cell has a zero-current state; MSU1-3 start it: a start-up transient (rail
0 -> 1.2 V in 10 us, 55 mA from 25 us, 600 us; development run at tt and slow) ends in the DC
operating point (V(NBB) 0.744 / 0.921 V, X 0.174 / 0.242 V). Note that after a rail start the
feed-forward takes ~0.2 ms to reach its bias: CBF charges through 1.3 Mohm from 0 V, and until
then MFF's gate is low and it draws several mA (X near 1 V at 80 us); this was so in the first
version too.

## Loop-gain method

Voltage injection (Middlebrook) at the feedback node: the bench uses a copy of the netlist in
which the error amplifier's FB gate (XME2) is moved to node FBX and a bench-only source VINJ
(FBX - FB, dc 0, ac 1) closes the loop, so the DC point is the real one. The injection sees
the divider (~1 kohm) on one side and a MOS gate (infinite impedance at these frequencies) on
the other, so T = -V(FB)/V(FBX) is the loop gain exactly. PM = 180 deg + phase(T) at |T| = 1,
at loads 0, 1, 10, 50 mA and VIN 1.08, 1.2 and 1.32 V, at every condition (12 points each).

## Conditions

Short form (CI): tt/typ 27 C; slow = ss/wcs 125 C; fast = ff/bcs -40 C; hot = ff/bcs 125 C
(the pass device's leakage at no load). Every condition: DC at VIN 1.08/1.2/1.32 V and
loads 0-50 mA (so each row's worst VIN/load is taken inside it), loop gain at three rails
and four loads, PSRR at full load at the nominal rail 1.2 V (judged: a regulator's PSRR is
stated at its nominal input, here with 200 mV of headroom; the rows' `conditions` say so) and
at 1.08 V (80 mV of headroom, the pass device in triode; `psrr_*_db_vlo`, shown beside the
rows by `show:`; the worst over the three rails is `psrr_*_db_all_vin`), and
start-up 0->1.32 V in 10 us and 100 ns; the load step 0<->50 mA (1 ns edges, no row reads it)
at TT only (all four in the full form). Benches carry `.options rshunt=1e12` (1 Tohm from every
node to ground, 1 pA at 1 V): without it some Monte Carlo samples failed their operating point
(HBT units at 1 uA) and the following sweeps started from garbage. Monte Carlo: 8 fixed seeds
(1..8), tt 27 C, mismatch sections of MOS, cap, rppd and HBT; each sample runs the whole DC
bench (three rails, all loads). The spec table reads mean -/+ 3 sigma of the samples' worst
Vout (`ldo_mc.vout_min3s/vout_max3s`), which is harsher than the extremes of 8 samples.

The spec rows read `reports/ldo_<tt|slow|fast|hot|mc>.json` (a list of keys per row, judged at
its worst condition); the `vdd` row reads the same keys plus the ring's VDD measured through
the regulator (`ldo_ring.vdd_avg`); `pushing` reads `ldo_ring.pushing_abs_mhz_per_v` (the ring
through the regulator, rail 1.32 against 1.08 V, see below). The ring runs (one 1.22 us run
through the regulator, ~30-40 min on two threads, and two short free-running runs) do not fit
the CI budget: `make ldo-ring` regenerates `reports/ldo_ring.json`, which is committed.

## Other choices

- Dropout is VIN - 0.97 V at the input where VOUT (50 mA) falls to 0.97 V; 999 mV is
  reported if VOUT never reaches 0.97 V up to 1.32 V (so an output that is low for any
  reason also fails dropout). The dropout sweep runs downwards from 1.32 V to 0.9 V (each point
  starts from a regulating one: with the cascoded amplifier the upward sweep's first point,
  0.9 V at 50 mA, did not converge at the fast corner); line regulation has its own sweep,
  1.32 V down to exactly 1.08 V, so its min/max include both ends as before (an upward sweep
  starting at 1.08 V and 50 mA failed or found a false point at several -40 C conditions of
  the full run).
- Ring bench (`lo8_ldo_ring_tran.spice`, `vuoct8/ldo.py: RING_STEP`): ONE transient of the
  ring through the regulator at TT. The rail (with 1 mV trnoise) ramps from 1.14 to 1.2 V in
  5 ns from the regulator's DC point, stays at 1.2 V until the ring has started (~70 ns) and the
  regulator has recovered from the ring's change of current, then ramps to 1.32 V (50 ns),
  stays 330 ns, ramps to 1.08 V (100 ns) and stays 360 ns: a symmetric +-0.12 V step around
  the nominal rail from a settled, oscillating state (tstop 1.22 us, 10 ps step as the ring's
  own benches). Each plateau has two 25-ns windows (1.2 V: 300-325/340-365 ns; 1.32 V:
  700-725/735-760 ns; 1.08 V: 1160-1185/1195-1220 ns); per window the bench measures VDD, the
  rail current and the frequency over 20 periods of OUT0. The frequency difference between a
  plateau's two windows is its drift; pushing = (f(1.32) - f(1.08)) / 0.24 V from the second
  windows and counts only if every drift is within 0.25 MHz (`SETTLE_MHZ`, ~0.7 mV of VDD at
  the free-running ring's -338 MHz/V; a tenth of the 2.4 MHz that 10 MHz/V over 0.24 V is);
  otherwise `pushing_abs_mhz_per_v` is left empty and the row fails. The up and down halves
  (1.2->1.32 and 1.08->1.2 V) are reported too. The ring's figures (mode, phases, VDD for the
  `vdd` row) are taken in the 1.2 V plateau's second window. Why the plateaus are this long:
  a regulator-only transient (39 mA, TT, same rail steps) settles to 0.03 mV within the
  windows; with 10-ns rail edges the output swung to 1.049 V / 0.930 V and was still 5 mV off
  after 100 ns at 1.08 V (the pass device near triode slows the recovery). The previous bench
  (three runs from the rail's DC point, window 80-100 ns) measured the regulator still
  recovering from the ring's start: 29.5 MHz/V with VDD 1.030 V at the 1.08 V run.
  B1 follows VDD (a bench VCVS), B0 = 0, IREF from VDD.
- Planted fault (`tests/faults/ldo_cc_removed.patch`, planted by `make faults` =
  tests/run_faults.py; since issue 37 the product holds no fault of its own): the line of the
  compensation capacitor CC (VOUT to NC; the design's compensation) deleted in a copy of the
  tree; the short form's loop-gain/PSRR bench (`python -m vuoct8.ldo --short --part loop`: a
  capacitor moves no DC figure; the benches not run are failed items of that partial run) runs
  in that copy and the spec table is judged on the copy's reports: caught when ldo_pm FAILs and
  no other row flips to FAIL.

## Results

Short form (`make ldo-ci`, reports/ldo_short.md and reports/ldo_<condition>.json), worst over
VIN 1.08/1.2/1.32 V and loads 0-55 mA inside each condition (PSRR at 55 mA, rail 1.2 V; in
brackets at 1.08 V, shown beside the rows; the PSRR rows read tt, slow and fast). With the
resistor-ratio feed-forward (wt-ldo5); the first version's figures follow the table:

| row | tt | slow | fast | hot | limit |
|---|---|---|---|---|---|
| Vout min / max (V) | 0.9948 / 1.0011 | 0.9992 / 1.0104 | 0.9957 / 0.9990 | 0.9980 / 1.0117 | 0.97 .. 1.03 |
| PM min (deg, 3 rails x 4 loads) | 56.6 | 63.6 | 49.8 | 57.9 | >= 45 |
| PSRR 1 MHz (dB) | -49.0 (-10.3) | -33.2 (-2.0) | -43.6 (-13.8) | -47.0 (-6.4) | <= -30 |
| PSRR 40 MHz (dB) | -23.9 (-4.1) | -22.3 (-3.7) | -24.1 (-3.8) | -22.8 (-4.1) | <= -20 |
| dropout (mV) | 36.7 | 48.4 | 26.0 | 36.5 | <= 110 |
| load / line regulation (mV) | 3.9 / 3.0 | 7.1 / 6.5 | 3.2 / 0.1 | 9.06 / 4.7 | <= 10 / 10 |
| Iq (mA) | 0.765 | 0.698 | 0.862 | 0.897 | <= 1 |
| start-up peak (V) | 1.001 | 1.010 | 0.999 | 1.012 | <= 1.32 |

First version (decap + feed-forward with RL against a load-set bias, CC 200u; reports of commit
0827f5e): PM 57.6 / 64.9 / 50.8 / 64.1 deg, PSRR 1 MHz -54.9 / -31.9 / -43.2 / -28.3 dB, 40 MHz
-23.4 / -22.1 / -26.1 / -20.6 dB, Iq 0.75 / 0.66 / 0.85 / 0.81 mA (tt/slow/fast/hot); the DC
figures are the same to the last digit shown (the feed-forward is AC-coupled; only Iq moved).
The 1.08 V figures did not change (the pass device is in triode there, k ~ 1: no feed-forward gain
of this kind can null it).

Before the decap and feed-forward (same benches, 55 mA, reports of commit fe96948): PSRR 1 MHz
-24.8 / -19.1 / -28.4 dB, 40 MHz -1.6 / -0.3 / -3.3 dB (tt/slow/fast), PM >= 55.8 deg, Iq <= 0.83
mA; every DC figure as now.

Before this change (Miller CC + RZ, 240u/3u mirrors; PSRR then judged at each extreme's own
rail): PSRR 1 MHz -8.5 (tt, 1.2 V), -0.5 (slow, 1.08 V), -14.0 dB (fast, 1.32 V); at 1.2 V
-8.5 / -4.6 / -12.3 dB (tt/slow/fast); 40 MHz +0.6 to +2.6 dB; PM 59.9 deg; load regulation
up to 9.3 mV, line regulation up to 9.7 mV.

Monte Carlo (reports/ldo_mc.json, 8 seeds, DC): mean 0.9983 V, sigma 7.1 mV (at 1.2 V, 55 mA);
the samples' worst Vout 0.9860 .. 1.0114 V; mean -/+ 3 sigma of the worst: 0.9753 .. 1.0237 V
(inside +-3 %; unchanged by this work). The Monte Carlo runs the DC bench only: the
feed-forward's gain under mismatch (the constant-gm cell MB1/MB2/MNA/MNB, MFD/MFF, RL/RB) is not
sampled; its tolerance is the +-10 % gain rows of reports/ldo_psrr_options.md (RL -10 %: slow
1 MHz -29.6 dB, fails; +10 %: every tt/slow/fast figure passes, 40 MHz -21.8 dB at tt).

Planted fault (reports/ldo_fault.json, before issue 37): without CC the worst PM was 0.9 deg
(first version -0.8), ldo_pm PASS -> FAIL, no other row changed status: caught (CC is still the
design's compensation). Since issue 37 the same fault is a patch (tests/faults/ldo_cc_removed.patch)
and its verdict is in reports/faults.json.

The load step (0 -> 55 mA in 1 ns, TT; no row) dips VOUT to 0.737 V (0.759 V with CC 200u, 0.596 V
before the decap) and the release overshoots to 1.187 V (1.184 V). A slower step like the ring's start (0 -> 39 mA in 50 ns, TT,
development run) recovers to within 0.3 mV in about 600 ns (before: about 300 ns): the loop's
crossover is 1-3 MHz now.

Ring through the regulator (`make ldo-ring`, reports/ldo_ring.json, TT, ring as of
reports/tt.json; one 1.22 us run, 2774 s on two threads; regenerated with the decap and
feed-forward): at rail 1.2 V f 2.2755 GHz, right mode, worst adjacent error 0.22 deg, VDD
0.99674 V, rail current 43.2 mA, gate peak 1.35 V. Plateaus (second windows): VDD 0.99674 /
0.99789 / 0.99542 V and f 2275.55 / 2275.18 / 2275.83 MHz at rail 1.2 / 1.32 / 1.08 V; drifts
between a plateau's windows -0.13, -0.18 and 0.00 MHz (settled; limit 0.25). Pushing (row
`pushing`, 1.32 against 1.08 V): -2.7 MHz/V, PASS (limit 10); 1.2 -> 1.32 V -3.0 MHz/V,
1.08 -> 1.2 V -2.4 MHz/V; the free-running ring (ideal VDD 0.97/1.03 V) -300 MHz/V. Cross-check:
VDD(1.32) - VDD(1.08) = 2.47 mV x -300 MHz/V / 0.24 V = -3.1 MHz/V. A regulator-only transient of
the same rail steps with a 0 -> 39.3 mA ramp had predicted a 1.2 V drift of 1.2 mV (~0.4 MHz):
the ring's own start is gentler than that ramp, and the run settled.
The previous run (regulator before the decap and feed-forward, and the ring of that time: f
2.2681 GHz, 39.3 mA, free-running -337 MHz/V) gave -5.1 MHz/V with drifts within 0.03 MHz.
Seen in this run: the rail current follows the rail steps (41.7 / 43.2 / 46.5 mA at 1.08 / 1.2 /
1.32 V) because MFF's gate filter (rhigh x CBF, ~44 us) holds FBF while the rail steps, so MFF's
Vsg takes the whole step for tens of us (a transient of the feed-forward's bias, ~ +-3 mA; it
returns to ~1 mA at DC). No row reads the rail current; the plateaus settled regardless.

Full form (`make ldo`, reports/ldo.md, reports/ldo_mc_full.json, 45 conditions x 3 rails, 40
seeds, 55 mA; 1294 s on 2 jobs of a loaded machine): **PSRR at 1.2 V is met at all 45
conditions**: 1 MHz worst -31.5 dB (ss_bcs_125C; then ss_wcs/ss_typ 125C -33.2/-33.3), 40 MHz
worst -21.0 dB (ff_wcs_27C; ss_bcs_125C -21.0, ff_wcs_125C -21.1, fs_bcs_125C -21.3,
ss_bcs_-40C -21.6). Before (first version): 1 MHz failed at 9 conditions (worst -25.2 dB,
ss_bcs_125C), 40 MHz at 18 (worst -11.5 dB, sf_wcs_-40C). PM >= 48.7 deg (ff_bcs_27C; all 45
conditions now have their 12 loop-gain points, before one AC run failed its operating point),
dropout <= 52.8 mV, load regulation <= 9.24 mV, Iq <= 0.897 mA (ff_bcs_125C), Vout 0.977-1.024 V
everywhere; Monte Carlo 40/40 seeds (DC): mean 0.9977 V, sigma 8.0 mV, mean -/+ 3 sigma of the
worst 0.9721 .. 1.0262 V (unchanged). At the 1.08 V rail (shown, not judged) the worst is still
about -2 dB at both frequencies. Still found, not fixed (pre-existing): fs/-40 C line regulation
up to 23.5 mV (fs_bcs_-40C; the bandgap OTA's balance at the cold skewed corner; the short form
does not cover fs); ngspice failed the DC bench at ss_wcs_-40C (listed under Errors in
reports/ldo.md; before also sf_wcs_-40C DC and one AC run). Since issue 23 that failed run makes
the full run incomplete: see [the failed DC run at ss/wcs/-40 C](#ss-wcs-m40).

CI time: `make ldo-ci NPROC=2` took 147-170 s wall on this shared, loaded machine with the
resistor-ratio feed-forward (163 s for the first version, 182-204 s before it), `make faults-ldo`
(the fault's old form, loop gain only) about 34 s; `make ldo-options` 196-198 s (not in CI); the previous short form took 55 s on 3 jobs
of an idle machine.

Status of the PSRR rows: met at their conditions (tt/slow/fast, 55 mA, rail 1.2 V; margins
3.2 dB at 1 MHz and 2.3 dB at 40 MHz, both at slow), at the hot condition, and at all 45
conditions of the full run (margins 1.5 dB at 1 MHz, 1.0 dB at 40 MHz); not met at the 1.08 V
rail (shown beside the rows) and on the 1.32 V rail (no row reads it; from the CI run's AC logs
at 1.32 V: 1 MHz -27.9 / -25.5 / -31.3 / -22.8 dB, 40 MHz -12.8 / -12.9 / -13.0 / -13.2 dB at
tt/slow/fast/hot; the first version had about -14.5 dB at 40 MHz there, 1 MHz not recorded): k
depends on the headroom (smaller at 1.32 V, ~1 at 1.08 V), and a gain set for the 1.2 V null
misses there.

## The full run's failed DC run at ss/wcs/-40 C (issue 23) {#ss-wcs-m40}

Run: `python -m vuoct8.ldo --jobs 3` (the command `make ldo` runs), 17 Dec, branch wt-worst at
commit 0c75114 (after the merge of main that added `report.write(failed=...)`), 602 s wall, 232
jobs; it wrote reports/ldo.json, ldo.md and ldo_mc_full.json. One job failed: the DC bench at
ss/wcs/-40 C, as in the previous full run (866d5d8). Every other figure is the same as in that
run (same netlist and benches; the digest changed because the measuring code did): Vout
0.9767-1.0242 V, PM >= 48.67 deg, PSRR -31.49 dB (1 MHz) / -20.99 dB (40 MHz), dropout <= 52.8 mV,
load regulation <= 9.24 mV, Iq <= 0.897 mA, start-up peak 1.012 V; Monte Carlo 40/40 seeds, sigma
8.03 mV, bounds 0.9721 .. 1.0262 V (ldo_mc_full.json is complete). Line regulation is still over
its 10 mV limit at three conditions: 23.5 mV at fs_bcs_-40C, 19.8 mV at fs_typ_-40C, 19.2 mV at
fs_wcs_-40C; every other condition is at or below 6.6 mV (ss_bcs_125C).

What failed. The DC bench (`blocks/lo8_ldo/benches/lo8_ldo_dc.spice`) runs three operating points,
three load sweeps, the dropout sweep and the line sweep in one ngspice deck. At ss/wcs/-40 C the
operating points and the load sweeps converged: Vout 0.9955-1.0005 V, Iq 0.64-0.69 mA, load
regulation <= 2.8 mV. The report does not count these figures, because the run as a whole failed.
The dropout sweep (55 mA, VIN from 1.32 V down to 0.9 V in 2 mV steps) solved its first point.
At its second point gmin stepping and source stepping both failed, and the transient operating
point failed with "timestep too small". ngspice then aborted the sweep. The log's reason line,
which the report keeps as the failed item:

    ldo dc ss_wcs_-40C: build/ldo/run/dc/ss_wcs_-40C/ldo_dc.cir: ngspice failed (rc=0):
    doAnalyses: DC: Timestep too small; vin = 1.318: trouble with
    xl.xq1_1:npn13g2_nx_vbic-instance q.xl.xq1_1.qnpn13g2

XQ1_1 is a bandgap HBT. The line sweep after it still ran, but its first point, 1.32 V at
55 mA, reads Vout 0.927 V. The load sweep at the same input and load reads 0.996 V, so that
point is a false solution (1.013 V at 1.312 V).

What it does to the rows. ldo.json is incomplete: its stamp has `complete: false` and `failed`
names the run, and its body has `failed_items`. The judge counts no figure of it as a pass. Every
row that reads ldo.json stays unmet while this stands:

- the rows that take the DC run's figures: vdd, ldo_vout, ldo_vin, ldo_dropout, ldo_load_reg
  and ldo_iq;
- ldo_pm, ldo_psrr_1m, ldo_psrr_40m and ldo_startup_peak, because they read the same report;
- ldo_line_reg, which FAILs outright: its figure from the runs that did finish is already past
  the limit, and more items can only make a worst worse.

Before issue 23 the summary's worst() dropped the failed run, and the DC rows passed on 44 of
the 45 conditions.

What was tried. In this session, two things: the rerun above, and a one-job run of this corner
alone before it, which failed the same way at the same point in 19 s. The deck and solver
settings (`.options klu itl1=500 itl6=500 rshunt=1e12`) are unchanged. The full set was not
restarted with other solver settings to make it pass. Earlier (eb37cd8) the dropout and line
sweeps were turned to run downwards, because an upward sweep's first point failed or found a
false point at several -40 C conditions; at ss/wcs/-40 C the downward dropout sweep fails at its
second point instead. Not tried, and left to the regulator's issue (4): a bench change such as an
operating point per sweep point, a smaller step near 1.32 V, or a start from the load sweep's
solution. Any such change alters the DC bench, so the whole full set would then have to be
rerun.

## Ring through the regulator with the resistor-ratio feed-forward (16 Dec, wt-ldo5)

`make ldo-ring` on the resized ring and this regulator (1939 s on two threads of a loaded
machine): f 2.25454 GHz at rail 1.2 V, right mode, worst adjacent error 0.28 deg, VDD 0.99642 V,
rail current 42.8 mA. Plateaus (second windows): VDD 0.99642 / 0.99738 / 0.99616 V at rail
1.2 / 1.32 / 1.08 V; drifts between a plateau's windows -0.10 / -0.18 / 0.00 MHz; pushing
-1.06 MHz/V (row `pushing`, PASS; limit 10), free-running -288 MHz/V. Cross-check from VDD:
(0.99738 - 0.99616) V x -288 MHz/V / 0.24 V = -1.5 MHz/V.

**Found while reading this run: the frequency of a window is quantised.** ngspice prints a `meas`
result with 7 significant digits, so ts/te after 1 us (the 1.08 V plateau's windows) carry 1 ps
of resolution and 20 periods of 0.44 ns give f to 0.254 MHz (before 1 us: 0.1 ps, 0.025 MHz).
The 1.08 V windows here read exactly the same frequency as each other and as nom_2 (drift 0.000),
and the earlier unsettled rerun's 0.254 MHz at 1.08 V (below) was one quantum: the settling check
of that plateau (limit 0.25 MHz) cannot resolve anything below its own limit, and pushing carries
about +-1 MHz/V of quantisation. VDD in the two 1.08 V windows differs by 0.32 mV (~0.09 MHz at
-288 MHz/V). Tried: forming te - ts in the .control block and printing it with 12 digits: the
meas vectors are themselves rounded, so the difference has the same quantum (a second ring run
with it, 1811 s, gave the same windows to the last digit; reverted). The fix that works (checked
on a test deck, a sine at 2.2545 GHz, window at 1.16 us: 8.871001e-9 s against te - ts =
8.871e-9 s) is one `meas tran per20_<w> trig v(out0) val=$&avgo_<w> rise=1 td=<t1> targ
v(out0) val=$&avgo_<w> rise=21 td=<t1>` per window (the result is the 20-period time itself,
7 digits of ~9 ns = 1 fs) and `step_figures` taking f = 20 / per20. Not applied: the ring run
takes 30 min and there was no time left to regenerate its report with it. Also seen once: the
first attempt of that second run stopped at 5 ns ("timestep too small", node vtune#branch) and
ran on the next try with the same deck (two ngspice threads; not reproduced).

### Rerun with the trig/targ window (`make ldo-ring`, 16 Dec, after the merge)

`step_meas` now also measures each window's 20 periods as one `meas tran tp20_<w> trig ... targ
...` interval (7 digits of ~8.9 ns: ~1 fs) and `step_figures` takes f = 20 / tp20 (the absolute
ts/te stay in the deck as a fallback; tests/test_ldo.py checks both). Rerun on two pinned CPUs,
1464 s: f 2.25456 GHz at rail 1.2 V, worst adjacent error 0.36 deg, VDD 0.99640 V, rail current
42.8 mA. Second windows: 2.254560 / 2.254295 / 2.254558 GHz at 1.2 / 1.32 / 1.08 V (VDD 0.99640 /
0.99736 / 0.99616 V). Drifts -0.104 / -0.153 / +0.087 MHz: the 1.08 V plateau now resolves
(it read exactly 0.000 before) and is within the 0.25 MHz limit, so the run is settled by a
check that can fail. Pushing -1.09 MHz/V (1.2 -> 1.32 V: -2.21, 1.08 -> 1.2 V: +0.02);
free-running -288 MHz/V.

## Ring through the regulator after the tank resize (16 Dec; superseded by the run above)

`reports/ldo_ring.json` is the run on the ring BEFORE the tank was resized for the layout's
wiring C (issue 7). `make ldo-ring` rerun on the resized ring (3675 s on a loaded machine):
f 2.2544 GHz, VDD 0.9968 V, pushing -2.75 MHz/V through the regulator (-289 MHz/V without),
but the 1.08 V plateau drifted 0.254 MHz between its two windows (settling limit 0.25 MHz;
nominal -0.10, 1.32 V -0.15), so the run counts as not settled and its report was not
committed (the row would read no figure). The regulator settles more slowly since the
feed-forward (about 600 ns after the ring's start): the step bench's 1.08 V plateau
(`RING_STEP` in vuoct8/ldo.py, 300 ns after the down-ramp) needs to be longer. Not done.
