# lo8_ldo -- the 1.0 V supply regulated from the 1.2 V rail (issue 4)

Netlist `blocks/lo8_ldo/netlist/lo8_ldo.spice`, sizes `lo8_ldo_params.spice` (written by
`python -m vuoct8.ldo params` from `vuoct8/ldo.py: SIZES`), benches `blocks/lo8_ldo/benches/`,
results `reports/ldo_short.{json,md}`, `reports/ldo.{json,md}`, `reports/ldo_psrr.png`,
`reports/ldo_mc.png`, `reports/ldo_ring.json`, `reports/ldo_fault.json`.

## Pins

| pin | use |
|---|---|
| VIN | 1.2 V rail (1.08-1.32 V) |
| VSS | ground |
| VOUT | regulated 1.0 V, 0-45 mA |

No enable pin: the regulator is always on.

## Topology (kit devices only)

- **Reference**: sub-1 V current-mode bandgap (Banba). Three equal PMOS mirror branches
  (16u/1u); node A = npn13G2 diode (Nx=1) || R1, node B = R2 + 8 x npn13G2 || R1; a 5T OTA
  (NMOS 8u/2u, PMOS load 6u/1u) forces V(A) = V(B), so each branch carries
  I = Vbe/R1 + dVbe/R2 and VREF = I R3 (about 0.6 V). A classic 1.2 V bandgap cannot run
  from a 1.08 V input; this one needs only Vbe + |Vds,sat| (about 0.8 V cold). Start-up:
  a weak long PMOS pulls node SU high while VREF is low, and SU turns on a pull-down on the
  mirror gate. The OTA tails are biased by an rppd from VIN into an NMOS diode, NOT from the
  mirror: a self-biased tail gave a latched high-current state (found in simulation).
  VREF is filtered by rppd 100 k + cap_cmim 20 pF (about 80 kHz).
- **Error amplifier**: NMOS pair 40u/2u, PMOS mirror 20u/2u from VIN, tail from the bias
  diode. FB (3/5 of VOUT, five equal rppd units, 0.3 mA bleed) on the diode side, VREF on
  the output side.
- **Pass device**: sg13_lv_pmos, L 0.13 um, 12 mm (100u x 120, ng=20).
- **Compensation**: Miller, rppd RZ (about 2 kohm) in series with cap_cmim CC (50u x 50u,
  about 3.7 pF) from the pass gate to VOUT; output cap_cmim 8 x 129u x 129u (about 200 pF).

## Hand analysis per row

- **Vout accuracy (+-3 %)**: VREF = (Vbe/R1 + Vt ln8/R2) R3: ratios only, so the rppd corner
  cancels; R2 is set so the PTAT term (0.65 mV/K per 100 mV of PTAT part) balances the
  Vbe slope and also the error amplifier's systematic offset drift (measured: Vout rose
  38 mV over -40..125 C before the trim). Mismatch: sigma(Vout) ~ 1.67 x (OTA offset
  (~2 mV) x R3/R2 ratio (~4)) -> ~10-15 mV; the kit's rppd mismatch quirk (N(1,1) draw, see
  flow facts) adds to it. Measured sigma 16 mV (8 samples): this row is limited by mismatch.
- **Dropout (<= 110 mV)**: the pass device must carry 45 mA at |Vds| 0.08-0.11 V with the gate
  pulled to about 0.3 V (the EA tail node limits the low swing): at ss, 125 C a 100 um
  device gives about 1.3 mA at Vsg 0.8 V, Vds 0.08 V, so ~4 mm is the minimum; 12 mm gives margin.
- **Load regulation (<= 10 mV)**: dVout = dVgate(0->45 mA, ~0.4 V) / (A_EA x beta) with beta 0.6:
  needs A_EA >= 67 (37 dB). A 5T OTA with L = 2 um gives about 30-40 dB at this bias: the row
  is marginal to failing by hand and fails in simulation (12-25 mV). Remedy: second gain stage
  or a cascoded load (no headroom at 1.08 V) -- not done.
- **Line regulation (<= 10 mV)**: set by the reference's PSRR at DC (mirror output resistance)
  and the loop gain; measured 3-10 mV.
- **Phase margin (>= 45 deg)**: dominant pole at the gate (Miller CC), UGF ~ gm_EA/CC
  (~4-6 MHz); non-dominant pole gm_pass/CO: at no load (0.3 mA bleed, gm ~ 10 mS) ~ 8 MHz,
  which makes no load / high VIN the worst PM case; RZ puts the LHP zero near there.
- **PSRR (<= -30 dB at 1 MHz, <= -20 dB at 40 MHz)**: with the Miller cap the gate follows
  VOUT, not VIN, above the UGF, so the pass device sees the full ripple as Vgs; only the loop
  gain (~1-2 at 1 MHz) and CO against the load help. Estimate: -5 to -10 dB at 1 MHz, ~0 dB at
  40 MHz. This row FAILS by design choice: meeting it needs the gate tied to VIN at HF
  (gate-to-VIN compensation with a low-impedance driver for the gate, i.e. a buffer stage, or
  a much larger output capacitor than available on chip).
- **Iq (<= 1 mA)**: bleed 0.3 mA + reference 3 x ~17 uA + OTAs ~0.1 mA -> ~0.45 mA.
- **Start-up peak (<= 1.32 V)**: VOUT can never exceed VIN at no load, and the reference
  filter makes VREF rise slower than the rail: no overshoot expected.

## Loop-gain method

Voltage injection (Middlebrook) at the feedback node: the bench uses a copy of the netlist
in which the error amplifier's gate is moved to node FBX and a bench-only source VINJ
(FBX - FB, dc 0, ac 1) closes the loop, so the DC point is the real one. The injection
sees the divider (~1 kohm) on one side and a MOS gate (infinite impedance at these
frequencies) on the other, so T = -V(FB)/V(FBX) is the loop gain exactly. PM = 180 deg +
phase(T) at |T| = 1, at loads 0, 1, 10, 45 mA and VIN 1.08 and 1.32 V, every corner.

## Corners and extremes

Full form: MOS tt/ss/ff/sf/fs x passive (cap_cmim, rppd and the HBTs together) typ/bcs/wcs x
-40/27/125 C = 45 conditions; each with VIN 1.08/1.2/1.32 V and loads 0-45 mA (DC) and the AC
runs above; transients (load step 0<->45 mA 1 ns edges, start-up 0->1.32 V in 10 us and 100 ns)
at tt/slow/fast; 40 fixed-seed mismatch samples (tt, 27 C, VIN 1.2 V, 45 mA).
Short form: tt; hot = ff, bcs, 125 C (added after the full run: the truly worst condition for
vout_max, load regulation and PM, see below); slow = ss, wcs, 125 C (weakest pass device: dropout, load regulation, the
lowest Vout); fast = ff, bcs, -40 C (no-load gm highest... and coldest reference); 8 MC
samples. The DC bench covers both VIN extremes and all loads at each, so each row's worst
VIN/load is taken inside every condition. Measured worst PM is at no load, VIN 1.32 V.

## Other choices

- Dropout is defined as VIN - 0.97 V at the input where VOUT (full load) falls to 0.97 V;
  999 mV is reported if VOUT never reaches 0.97 V up to 1.32 V.
- Ring bench (`lo8_ldo_ring_tran.spice`): the rail ramps from 0.95 x rail to rail in 5 ns with
  trnoise, from a DC point where the regulator has settled: the regulator's own start-up
  takes microseconds (reference filter), which the ring's 140 ns window cannot hold; it is
  covered by the start-up bench. B1 follows VDD (a bench VCVS), B0 = 0, IREF 150 uA from VDD.
- Planted fault (`python -m vuoct8.ldo fault`): CC deleted on a netlist copy; the PM row must
  fail while the design passes (reports/ldo_fault.json).

## Results

See `reports/ldo_short.md` (CI) and `reports/ldo.md` (full). Status at hand-over: Iq, PM,
dropout, start-up pass; PSRR fails by a large margin (topology), load regulation fails
(EA gain), Vout min fails through mismatch (MC sigma ~16 mV), line regulation is at the limit.

Found in the full run (not fixed): at 125 C with fast PMOS (ff, sf) the 12 mm pass device's
sub-threshold leakage at no load exceeds the 0.3 mA bleed, so VOUT floats up to 1.05-1.12 V,
the amplifier saturates (no valid loop: PM reported as -91 deg) and load regulation reads up
to 126 mV; the start-up "peak" of 1.105 V in the hot corner is this leakage level, not an
overshoot. Remedies: a shorter pass device (smaller W at more gate drive), a larger bleed
within the 1 mA Iq budget, or a leakage-sensing minimum load.

Ring through the regulator (reports/ldo_ring.json, TT, rail 1.2 V): f 2.2672 GHz, right mode,
worst adjacent error 0.44 deg, VDD 0.987 V, rail current 30.6 mA; pushing -3.2 MHz/V of the
rail with the regulator against -278 MHz/V of the ring's own VDD.
