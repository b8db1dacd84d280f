# Bias start-up and the amplitude loop (issue 3)

The amplitude loop `blocks/lo8_aac` and its reasons at steady state are in
docs/hand-analysis.md#aac. This page is the start-up: why the fast corner (ff, bcs, -40 C,
1.1 V) put 1.97 V on M1 during the first swing, what was tried, and what the design does now.
Numbers marked "dev" are single runs of the ring bench (build/dev, seed 1, VTUNE 0.5 V);
numbers marked "corner" are the corner bench of `make corners-short` (VTUNE 0.3 V during
start-up, then 0.7 and 0.5 V).

## The limit in terms of the swing

M1's worst pair is gate-drain, drain high while the gate is low:

    |Vgd|max = (VDD + A) - (VBG - G A) = VDD + (1 + G) A - VBG

At the fast corner VDD = 1.1 V, G = G_g/d' = 1.36, VBG = 0.77 V, so the kit's 1.65 V allows

    A <= (1.65 - 1.1 + 0.77) / 2.36 = 0.56 V per side

at any time, the first swing included. Settled, the loop holds the drain peak near
V_S + Vgs(MD) + Vth(MS) ~ 1.5 V, i.e. A ~ 0.43 V at 1.1 V: the settled operation has room, the
first swing did not (0.70 V per side: 1.1 + 2.36 x 0.70 - 0.77 = 1.98 V).

## Why the first swing was 0.70 V

Traced in a dev run of the old design (1.88 V whole transient, 1.54 V settled):

1. **The tail bias is full before the ring can start.** IREF is a current into a diode (MB0)
   and R_T connects VBT to it; the operating point at t = 0 already has VBT = 0.73 V, with the
   supply still at 0 V. No capacitor on VBT changes that (C_DT 0.2 -> 3 pF: 1.90 V).
2. **VBG gates the start.** VBG is slewed by its 4 x IREF branch into the ~20 pF of coupling
   capacitors on the eight gates: it reaches the ~0.73 V the ring needs at ~26 ns. At that
   moment the tails are at full bias, so the envelope grows from 0.03 to 1.24 V pp (differential)
   in 6 ns and peaks at 1.40 V pp (0.70 V per side) at 38 ns.
3. **The loop is slow against that.** MS pulls VBT through R_T, and VBT carries the eight tail
   gates behind R_b (6 kohm / 8) -- about 2.2 pF with C_DT. With R_T = 10.4 kohm that is
   tau ~ 23 ns; VBT took ~10 ns to fall 0.73 -> 0.55 V, after the peak.

## Why a soft start alone does not do it: hard excitation

A VBT held low until VBG is up (the clamp below), then released through R_T: dev 1.79 V. The
ring started when VBT reached ~0.65 V, but settles with the loop at VBT = 0.56 V: it needs
more tail bias to *start* than to *run*. The adaptive bias (C_F from the gate tank onto the
tail gate, Fig. 8 of the paper) is the reason: with swing, the tail gate swings too (C_F over
C_F + C_gs,tail ~ 0.24 of the gate swing with C_F = 80 fF) and the tail conducts class-C,
more current per volt of bias. So at the start threshold the ring jumps to the large-swing
branch (0.64 V per side at 0.65 V of VBT) before any loop can follow: the envelope e-folds in
~2.5 ns there. A stronger loop (MS 4x, C_PK / 3) caught the first swing (0.55 V, 1.65 V) but
then over-corrected below the run bias, the ring collapsed to 0.1 V and restarted: squegging
with a ~30 ns period (worst adjacent error 2.5-5 deg, i_core 4.5 mA). Rejected.

The start/run gap is the lever: dev runs with the clamp, VBT tau 23 ns, IREF 230 uA:

| C_F | whole transient | settled | TT swing |
|---|---|---|---|
| 80 fF | 1.79 V | 1.49 V | 0.560 V |
| 40 fF | 1.60 V | 1.43 V | 0.519 V |
| ~0 (2 um plate) | 1.51 V | 1.40 V | - |
| 40 fF, no clamp | 1.73 V | 1.42 V | - |

So both are needed: the soft start removes the full-bias start (item 1-2), the smaller C_F
shrinks the jump at the start threshold (item 3).

## What the design does now

- **Soft start in lo8_bias** (three small devices): an inverter of VBG (MPCL/MNCL, 1 um) drives
  a clamp MCL (2 um) on VBT. During the supply ramp VBG is ~0 V, CL follows VDD and MCL holds
  VBT near 0 V; once VBG passes about VDD/2 (~12 ns at TT) CL falls and VBT rises through R_T
  into C_DT (2.0 pF) and the tail gates (~2.2 pF). In operation VBG (0.72-0.80 V) leaves the
  inverter's PMOS at |Vgs| <= 0.2 V: CL = 0 V, the clamp off. The clamp works with IREF
  present from t = 0 (item 1), which a plain RC on VBT cannot.
- **R_T 10.4 -> 20.8 kohm** (rppd 0.5 x 40 um): the ramp's tau becomes
  20.8 kohm x 4.2 pF ~ 87 ns, so VBT crosses the fast corner's start threshold (~0.65 V of
  0.75 V) at ~1.2 mV/ns instead of ~3.5 mV/ns; the loop's DC gain doubles (steal current x R_T),
  its crossover (gm(MS) over the VBT capacitance) does not move: no squegging.
- **C_F 80 -> 40 fF** (`devices.c_f` in blocks/lo8_core/spec/lo8_core_design.yaml; `make size`
  recomputes C1 and C2 for the changed gate-side capacitance).
- **TT swing restored for eq. (26)**: the smaller C_F and the stiffer loop lowered the TT swing
  (0.519 V); IREF 230 -> 260 uA and V_S's divider top 2.6 -> 1.9 kohm (V_S from 0.43 to
  0.49 x VBG) bring it back. Eq. (26) is about -133 dBc/Hz at 0.554 V per side.

Results: reports/corners_short.md (whole transient and settled per corner) and the spec row
`device_stress`. The start-up row (slow corner, 0.9 V, 125 C) pays for the soft start: the
ring waits for VBT to reach full bias there (see reports/mc_startup*.json).

## Cost

- Start-up: TT starts at ~105 ns (was ~50), the slow corner later too; the benches' windows
  moved (`charz.t_first`, `MC_PHASE_T`, `STARTUP_T`, `ring.SHORT`), so every CI transient is
  longer; the noise-source change (below) more than pays for it.
- Three minimum devices, C_DT 36 x 36 um instead of 12 x 12 um, R_T twice as long.

## Repeatable noise (MC runs differed)

Two identical `make mc-short` runs gave different worst adjacent errors (0.67 / 0.75 deg).
The mismatch draws were identical (same frequency to 10 digits); the bench noise was not:
ngspice 45's `trnoise` ignores `setseed` (three batch runs of a two-line deck with `setseed 1`
gave three sequences; `set rndseed`, `.options seed` and seeding before `source` did not help
either). The ring bench now takes its nine noise sources from one XSPICE `filesource` whose
samples (every time step, linear in between, as trnoise) `vuoct8/ring.py` draws with numpy from
the run's seed; Monte Carlo sample k uses seed k for both mismatch and noise. Two runs of
sample 3 now agree to the last digit, and a run is ~35 % faster (no breakpoint at every noise
sample). The other benches with trnoise (regulator ring, PLL transistor lock, pn-trnoise) are
left as they were: their owners' call.
