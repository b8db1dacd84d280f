# lo8_ldo -- the 1.0 V supply regulated from the 1.2 V rail (issue 4)

Netlist `blocks/lo8_ldo/netlist/lo8_ldo.spice`, sizes `lo8_ldo_params.spice` (written by
`python -m vuoct8.ldo params` from `vuoct8/ldo.py: SIZES`), benches `blocks/lo8_ldo/benches/`.

| command | what | results |
|---|---|---|
| `make ldo-ci` (= `ldo-short`) | TT, slow, fast, hot; DC, loop gain, PSRR, load step, start-up; 8 fixed-seed MC samples | `reports/ldo_short.{json,md}`, `reports/ldo_{tt,slow,fast,hot,mc}.json` (read by the spec table), `reports/ldo_psrr.png`, `reports/ldo_mc.png` |
| `make faults-ldo` | Miller capacitor CC removed; must flip exactly the row ldo_pm | `reports/ldo_fault.json` |
| `make ldo-ring` | the ring at TT supplied through the regulator from a noisy 1.2 V rail; pushing | `reports/ldo_ring.json` |
| `make ldo` | full form: 45 corners x 3 rails, 40 MC samples | `reports/ldo.{json,md}`, `reports/ldo_mc_full.json` |

## Pins

| pin | use |
|---|---|
| VIN | 1.2 V rail (1.08-1.32 V) |
| VSS | ground |
| VOUT | regulated 1.0 V, 0-50 mA, on-chip capacitor only |

No enable pin: the regulator is always on.

## Full load

The spec rows ask for 0 to 125 % of the oscillator's current. The oscillator's row i_core
allows 10 mA per core, and `reports/tt.json` now measures 38.5 mA for the ring (it was 30.6 mA
at hand-over): 125 % of the limit, 4 x 10 mA x 1.25, gives `IMAX = 50 mA` (the measured 38.5 mA
x 1.25 = 48 mA is inside it). A test checks `IMAX >= 1.25 x i_supply` of the current
`reports/tt.json`, so a future increase of the ring's current fails CI here.

## Topology (kit devices only: sg13_lv_nmos/pmos, npn13G2, rppd, cap_cmim)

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
  mirrored x2 through an NMOS diode (20u/4u) to G as the pull-down. G is its only
  high-impedance node and swings from VSS to VIN. This replaced the earlier 5T OTA, whose output could neither pull G
  below the tail node (about 0.45 V: dropout) nor close to VIN (the pass device leaked at the
  hot corner and VOUT floated to 1.105 V). The PMOS diodes/mirrors are wide (240u/3u) so that
  their |Vds,sat| is small and G gets within a few tens of mV of VIN with a small input
  difference (at ff/125 C, no load, 80u/3u left 10-15 mV of amplifier offset and 19 mV of load
  regulation; 240u/3u: 8.6 mV).
- **Pass device**: sg13_lv_pmos 7 mm, L = 0.2 um (100u x 70, ng=20). L 0.2 instead of 0.13:
  about half the sub-threshold leakage at the same W; 7 mm instead of 12 mm: the rail-to-rail
  amplifier can pull G to ~0.1 V, and a smaller device leaks less at ff/125 C.
- **Divider / bleeder**: five equal rppd units 4u x 6.8u (FB = 3/5 VOUT), about 0.45 mA: the
  minimum load, above the pass device's leakage at ff/125 C with G near VIN; 4 um wide for
  mismatch (2u x 3.4u gave twice the rppd share of sigma).
- **Compensation**: Miller, rppd RZ (about 1 kohm) in series with cap_cmim CC (150u x 150u,
  about 34 pF) from G to VOUT; output cap_cmim 8 x 129u x 129u (about 200 pF). CC was raised
  from 3.7 pF with the new amplifier (2 x gm, UGF 10-15 MHz, PM -11 deg) until the worst PM
  (ff -40 C, no load, 1.32 V) was 60 deg.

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
  carries > 100 mA. Measured 51 mV at ss/125 C.
- **Load regulation (<= 10 mV)**: dVout = dVG / (A_EA beta), dVG between no load (G near
  VIN) and 50 mA is about 0.4-0.6 V, beta 0.6, A_EA = gm1 x 2 / (gds6 + gds9) ~ 300:
  about 3-5 mV. The hot corner is worse: at no load the pass device's leakage pushes the
  amplifier into its swing limit, VOUT rises by ~10 mV.
- **Line regulation (<= 10 mV)**: mostly the reference: the bandgap OTA's systematic offset
  changes with VIN (its tail current comes from an rppd from VIN) and is multiplied by ~6.5.
- **Phase margin (>= 45 deg)**: dominant pole at G (Miller CC), UGF ~ beta gm_EA / CC;
  non-dominant pole gm_pass / CO, lowest at no load (0.42 mA bleed) and highest rail; RZ
  puts the LHP zero near it. Measured worst at ff -40 C, no load, VIN 1.32 V.
- **PSRR (<= -30 dB at 1 MHz, <= -20 dB at 40 MHz, full load, tt 1.2 V, slow 1.08 V, fast
  1.32 V)**: with Miller compensation the gate follows VOUT above the UGF, so the ripple reaches
  the pass device's Vsg; only the loop gain (UGF 1-6 MHz: |T(1 MHz)| ~ 1-5) and CO help. Measured -8.5 dB (tt), -14 dB (fast), -0.5 dB (slow) at 1 MHz, +0 to +2.6 dB at 40 MHz.
  At the slow extreme (VIN 1.08 V, 50 mA) the pass device works at |Vds| = 80 mV, in triode:
  its drain conductance is of the order of the load conductance, so the open-loop PSRR is
  ~0 dB and -30 dB at 1 MHz needs |T(1 MHz)| >= 30, i.e. a loop UGF >= 30 MHz through a
  ~30 pF gate, and -20 dB at 40 MHz needs either |T(40 MHz)| >= 10 or |1/(j w CO)| <= 0.1 x
  R_on,pass (about 0.2 ohm: CO ~ 20 nF). Neither is reachable with an on-chip cap_cmim
  (20 nF is about 13 mm2) and a PMOS pass device. THESE TWO ROWS FAIL BY TOPOLOGY. Ways out,
  not done: a rail RC/LC pre-filter (costs dropout), an NMOS pass device on a charge pump
  (the brief keeps PMOS), or ripple feed-forward into the gate (accuracy ~10 % across corners
  needed for -20 dB).
- **Iq (<= 1 mA)**: bleed 0.45 mA + reference 3 x ~15 uA + OTAs ~0.2 mA -> ~0.6-0.8 mA.
- **Start-up peak (<= 1.32 V)**: VOUT can never exceed VIN at no load, and the reference
  filter makes VREF rise slower than the rail: no overshoot expected; measured at 10 us and
  100 ns ramps to 1.32 V.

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
and four loads, PSRR at full load at the condition's own rail (tt 1.2 V, slow 1.08 V, fast and
hot 1.32 V; the worst over the three rails is in the report as `psrr_*_all_vin`), and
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
at rail 1.08 and 1.32 V through the regulator). The ring runs (5 x ~2-8 min) do not fit the
CI budget: `make ldo-ring` regenerates `reports/ldo_ring.json`, which is committed.

## Other choices

- Dropout is VIN - 0.97 V at the input where VOUT (50 mA) falls to 0.97 V; 999 mV is
  reported if VOUT never reaches 0.97 V up to 1.32 V (so an output that is low for any
  reason also fails dropout).
- Ring bench (`lo8_ldo_ring_tran.spice`): the rail ramps from 0.95 x rail to rail in 5 ns with
  trnoise, from a DC point where the regulator has settled (the regulator's own start-up takes
  microseconds, the ring's window is 140 ns; the start-up bench covers it). B1 follows VDD
  (a bench VCVS), B0 = 0, IREF 150 uA from VDD.
- Planted fault (`python -m vuoct8.ldo fault`, `make faults-ldo`): CC deleted on a netlist copy; only the
  loop-gain/PSRR bench is rerun (a capacitor changes no DC figure), its results replace the CI
  reports' in a copy of reports/, and the spec table is judged on the copy: caught when exactly
  ldo_pm changes status, PASS -> FAIL.

## Results

Short form (`make ldo-ci`, reports/ldo_short.md and reports/ldo_<condition>.json), worst over
VIN 1.08/1.2/1.32 V and loads 0-50 mA inside each condition:

| row | tt | slow | fast | hot | limit |
|---|---|---|---|---|---|
| Vout min / max (V) | 0.9947 / 1.0055 | 0.9942 / 1.0096 | 0.9985 / 1.0047 | 0.9889 / 1.0054 | 0.97 .. 1.03 |
| PM min (deg, 3 rails x 4 loads) | 66.8 | 70.5 | 59.9 | 63.1 | >= 45 |
| PSRR 1 MHz / 40 MHz (dB, own rail) | -8.5 / +1.1 | -0.5 / 0.0 | -14.0 / +2.6 | -9.0 / +1.6 | <= -30 / -20 |
| dropout (mV) | 36.7 | 51.2 | 24.1 | 39.8 | <= 110 |
| load / line regulation (mV) | 6.3 / 6.6 | 8.8 / 9.7 | 4.9 / 2.9 | 9.3 / 8.1 | <= 10 / 10 |
| Iq (mA) | 0.72 | 0.63 | 0.82 | 0.77 | <= 1 |
| start-up peak (V) | 1.006 | 1.019 | 1.005 | 1.082 | <= 1.32 |

Monte Carlo (reports/ldo_mc.json, 8 seeds): mean 1.0008 V, sigma 6.2 mV (at 1.2 V, 50 mA);
the samples' worst Vout 0.9866 .. 1.0142 V; mean -/+ 3 sigma of the worst: 0.9785 .. 1.0258 V
(inside +-3 %). Contributions measured one library at a time (8 seeds): MOS 3.8 mV, rppd
2.7 mV, HBT 3.1 mV.

Planted fault (reports/ldo_fault.json): without CC the worst PM is -49 deg, ldo_pm PASS -> FAIL,
no other row changes status: caught.

Ring through the regulator (reports/ldo_ring.json, TT, rail 1.2 V, ring as of reports/tt.json
38.5 mA): f 2.2645 GHz, right mode, worst adjacent error 0.38 deg, VDD 1.008 V, rail current
39.0 mA, gate peak 1.37 V. Pushing: the row (rail 1.08 and 1.32 V) reads 29.5 MHz/V and FAILS,
but the 1.08 V point is not a pushing figure: its VDD in the 110-140 ns window is 1.030 V
against 0.99-1.0 V in DC at that load. The bench starts from the DC point of a ring that does
not oscillate yet; when it starts (~70 ns) its current changes and the error amplifier, slewing
the 34 pF CC with ~50 uA (about 1.5 V/us), needs a few hundred ns to recover; at 1.08 V the
start is from dropout. Between 1.2 and 1.32 V (no dropout) the same runs give -3.2 MHz/V.
The free-running ring (VDD 0.97/1.03 V) pushes at -338 MHz/V. Fix (not done, ~25 min of
simulation per run): a ring window after the regulator has settled (tm >= 500 ns), or a
bench that holds the ring's VDD from an ideal source until it oscillates and then hands over.

Not met: ldo_psrr_1m and ldo_psrr_40m (topology, see the hand analysis), pushing (bench window,
above). The load step (0 -> 50 mA in 1 ns, TT) dips VOUT to 0.35 V: 200 pF and a loop of a
few MHz cannot hold a 1-ns step of the full current; no row asks for it, but the oscillator's
start-up is such a step.

Full form (`make ldo`, reports/ldo.md, reports/ldo_mc_full.json, 45 conditions x 3 rails, 40
seeds; 480 s on 3 jobs): PM >= 59.9 deg, dropout <= 60 mV, load regulation <= 9.9 mV, Iq <= 0.82 mA
everywhere; Monte Carlo sigma 7.9 mV over 39 samples (mean 1.0003 V). Found, not fixed:
fs (slow NMOS, fast PMOS) at -40 C has 17-21 mV of line regulation and Vout up to 1.028 V
(the bandgap OTA's NMOS/PMOS balance at the cold skewed corner; the short form does not
cover fs); one condition (fs_typ_-40C) and one Monte Carlo seed (15) failed their operating
point in ngspice (listed under Errors in reports/ldo.md), so the full form's MC bounds are not
computed.
