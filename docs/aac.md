# Bias start-up and the amplitude loop (issue 3)

> **Since issue 25 the bias is different** (docs/hand-analysis.md#bias25): the tails are current
> sources set by a replica of one core half in lo8_bias, C_SS joins the pair's sources, the
> IREF pin is a diode of its own (100 uA), R_T is 3.25 kohm, and the amplitude loop only guards
> the stress. This page is the history of issue 3's design (tails in triode, VBT = the IREF pin,
> R_T 13-20.8 kohm); its figures are of that design.

> **Issue 36:** the loop senses core 1 alone, and that is the ring's phase-error floor without
> coupling: 0.16-0.19 deg at TT over four seeds, 0.03-0.04 deg with a study netlist whose loop
> senses all eight drains (docs/layout.md#floorplan-study, run 20261218T094710Z-32086). The
> product still senses core 1.

> Limits quoted on this page are those in force when each section was written. Since issue 12 the table carries the customer's figures (8 mA per core, 2 deg over 40 samples, 200 ns, -115 dBc/Hz, 2.0 mm2): `spec/lo8_spec.yaml` is the only source, and `make spec` lists what is not met.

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

So both are needed: the soft start removes the full-bias start (items 1-2), a smaller C_F
shrinks the jump at the start threshold (item 3). What is left is a three-way trade at TT and
the fast corner: a smaller C_F or a slower ramp lowers the first swing, but the smaller C_F
also lowers the TT swing per mA (less class-C), eq. (26) needs >= 0.552 V per side at TT for
-133 dBc/Hz, the current row allows 10 mA per core, and a slower ramp lengthens every start-up.

## Tuning (corner bench, nominal code)

| C_F | R_T | C_DT | IREF | V_S top | fast whole | fast settled | TT swing | TT I/core |
|---|---|---|---|---|---|---|---|---|
| 40 fF | 10.4 k | 2 pF | 260 uA | 2.2 k | 1.693 V | 1.576 V | 0.554 V | 9.54 mA |
| 40 fF | 15.6 k | 2 pF | 260 uA | 2.2 k | 1.639 V | 1.556 V | 0.546 V | 9.4 mA |
| 40 fF | 20.8 k | 2 pF | 260 uA | 1.9 k | 1.609 V | 1.570 V | 0.534 V (*) | - |
| 40 fF | 20.8 k | 0.2 pF | 260 uA | 1.9 k | 1.662 V | 1.571 V | 0.558 V | 9.62 mA |
| 20 fF | 20.8 k | 0.2 pF | 260 uA | 1.9 k | 1.586 V | 1.557 V | 0.532 V | 9.30 mA |
| 20 fF | 20.8 k | 0.2 pF | 285 uA | 1.9 k | 1.605 V | 1.574 V | 0.552 V | 9.71 mA |
| 30 fF | 20.8 k | 0.2 pF | 280 uA | 1.6 k | 1.674 V | 1.612 V | 0.570 V | 9.95 mA |
| **25 fF** | **20.8 k** | **0.2 pF** | **280 uA** | **1.75 k** | **1.627 V** | **1.592 V** | **0.560 V** | **9.80 mA** |

(*) tau ~87 ns: the TT swing was still rising at the window and the slow corner's code 3 had
not started by 280 ns. Also tried and dropped: VBG 0.86 V instead of 0.80 V (fast 1.675 V, TT
10.3 mA per core); holding VBT at a diode voltage (~0.5 V) instead of 0 V during the clamp, to
shorten the ramp (fast 1.90 V: not analysed further).

## What the design does now

- **Soft start in lo8_bias** (three minimum devices): an inverter of VBG (MPCL/MNCL, 1 um)
  drives a clamp MCL (2 um) on VBT. During the supply ramp VBG is ~0 V, CL follows VDD and MCL
  holds VBT near 0 V; once VBG passes about VDD/2 (~12 ns at TT) CL falls and VBT rises through
  R_T into C_DT and the tail gates. In operation VBG (0.72-0.80 V) leaves the inverter's PMOS
  at |Vgs| <= 0.2 V: CL = 0 V, the clamp off. The clamp works with IREF present from t = 0
  (item 1), which a plain RC on VBT cannot.
- **R_T 10.4 -> 20.8 kohm** (rppd 0.5 x 40 um): the ramp's tau becomes
  20.8 kohm x (0.2 + ~2.2) pF ~ 50 ns, and the loop's DC gain (steal current x R_T) doubles
  while its crossover (gm(MS) over the VBT capacitance) stays: no squegging.
- **C_F 80 -> 25 fF** (`devices.c_f` in blocks/lo8_core/spec/lo8_core_design.yaml; `make size`
  recomputes C1 and C2 for the changed gate-side capacitance).
- **TT swing for eq. (26)**: IREF 230 -> 280 uA (bias.iref) and V_S's divider top
  2.6 -> 1.75 kohm (aac.r_s_top: V_S from 0.54 to 0.63 x VBG).

- **With the layout's wiring C in the benches** (docs/handover.md, vuoct8/wiring.py: ~0.1 pF
  on each tail gate, ~0.19 pF on each pair gate): C_F 25 -> 36 fF (the same C_F/(C_F + C_gs +
  C_wire)), IREF 280 -> 300 uA, R_T 20.8 -> 13 kohm (`bias.r_t`; the tail gates' wiring lengthened
  the ramp). Schematic short corners with the estimate: TT 0.563 V at 9.61 mA, eq. (26)
  -133.4 dBc/Hz; the figures in the table above and below are from before that change.

Margins at the nominal corners are thin and are stated as such: 23 mV on the fast corner's
stress, ~0.1 dB on eq. (26), 0.2 mA on the current per core (reports/corners_short.md,
reports/pn.json, reports/spec.json after `make ci-osc`). The 135-corner set (cheap start,
below: #cheap-start) shows those margins gone at other corners: tuning at 6 corners, the
settled stress at 22 and the current per core at 25.

## Cost

- Start-up: the ring starts at ~110 ns at TT (was ~50 ns) and at ~180 ns at the slow corner
  (0.9 V, 125 C; the start-up row's limit is 500 ns); the benches' windows moved
  (`charz.t_first` 90 -> 200 ns and 220 -> 280 ns, `MC_PHASE_T` 100 -> 180 ns, `STARTUP_T`
  220 -> 320 ns, `ring.SHORT` 100 -> 180 ns), so every CI transient is longer; the noise-source
  change (below) pays for part of it.
- Three minimum devices in lo8_bias, R_T twice as long; C_F smaller.

## Repeatable noise (MC runs differed)

Two identical `make mc-short` runs gave different worst adjacent errors (0.67 / 0.75 deg).
The mismatch draws were identical (same frequency to 10 digits); the bench noise was not:
ngspice 45's `trnoise` ignores `setseed` (three batch runs of a two-line deck with `setseed 1`
gave three sequences; `set rndseed`, `.options seed` and seeding before `source` did not help
either). The ring bench now takes its nine noise sources from one XSPICE `filesource` whose
samples (every time step, linear in between, as trnoise) `vuoct8/ring.py` draws with numpy from
the run's seed; Monte Carlo sample k uses seed k for both mismatch and noise. Two runs of
sample 3 now agree to the last digit (and the 8-sample CI set of `make ci-osc` and seeds 1-8 of
the 40-sample run, two separate runs, give identical errors, reports/mc_phase*.json), and a run is ~35 % faster (no breakpoint at every noise
sample). The other benches with trnoise (regulator ring, PLL transistor lock, pn-trnoise) are
left as they were: their owners' call.

## Monte Carlo with this design

40 fixed-seed samples at TT (reports/mc_phase.json, histogram reports/mc.png): worst adjacent
error 0.90 deg, all in the wanted mode (limit 5 deg). The 40-sample start-up run at the slow
corner did not finish before the deadline (the run was stopped in its start-up half; its phase
half was summarised from its logs, see the report's `note`); the CI set of 8 (slowest start-up
195 ns against 500 ns) is what the start-up row reads until `make mc` has been rerun (~55 min
with 3 jobs on a loaded machine).

## Open after this change

- `pn-trnoise-ci` moved from -132.5 to -119.7 dBc/Hz (slope -25 dB/dec over 10-50 MHz) beside
  eq. (26)'s -133.1, so its 12 dB cross-check (tests/test_pn_trnoise.py) fails. Not traced:
  candidates are the record (0.2-0.4 us) now overlapping the soft start's settling (VBT tau
  ~50 ns from ~15 ns) and a lightly damped amplitude-loop mode excited by the noise (the dev
  runs showed the loop ringing with a ~30 ns period at the fast corner).
- The ring's TT supply is now 40.4 mA (4 x 9.80 mA + bias, IREF 280 uA and its 4x VBG branch);
  1.25 x that exceeds the regulator's IMAX of 50 mA (tests/test_ldo.py). Either the regulator's
  full load moves to >= 50.5 mA (its characterisation rerun) or the ring's current falls.

## The full corner set's cheap start {#cheap-start}

`make corners` runs 135 corners (MOS tt/ss/ff/sf/fs x passive typ/bcs/wcs x -40/27/125 C x
0.9/1.0/1.1 V) x 4 bank codes = 540 transients. Started like the CI short form, from the noisy
supply ramp through the soft start (first window at 200 ns, 460 ns at the slow/hot/0.9 V
corners), that is ~33 CPU-hours. The full set therefore starts its tuning runs differently; the
CI short form (`make ci-osc`, `charz corners --short`) and the Monte Carlo start-up bench keep
the noisy ramp, byte for byte (their decks were compared before and after the change), because
the start-up time and the whole-transient stress come from them.

Since issue 35 (`docs/ci.md`) the CI short form keeps the noisy ramp for the nominal code only
(first window at 200 ns at every corner) and starts the three other codes, which give only
their tuning range, from the operating point as here, with the first window at 70 ns instead
of 31 ns: the cheap start's f settles with VBT, and from 25 ns it read up to 0.20 % above the
noisy start at the CI corners, from 64 ns within 0.026 % (reports/bench_compare.json). The full
set still measures from 25 ns (its rerun is issue 40's).

**What the cheap start is** (bench `blocks/lo8_ring/benches/lo8_ring_tune_op.spice`,
`vuoct8.charz.cheap_start`): the supply is DC from t = 0 and the transient starts from the DC
operating point (no `uic`), so the bias is fully up (VBG, the soft start's clamp off, VBT at
its no-swing value, the amplitude loop idle because there is no swing yet). A bench-side current
source across each core's tank, I_j = 4 mA sin(2 pi 2.27 GHz t - j 45 deg) into OUTj (out of
OUTj+4), tapered linearly to zero at 3 ns, puts the ring into the wanted eight-phase state
(OUTk lagging OUT0 by k 45 deg); from 3 ns on the source carries no current and the ring runs on
its own gain. The bench noise (the same filesource as lo8_ring_tran) stays. A corner whose ring
cannot sustain oscillation decays and fails the window check (vdiff pp > 0.2 V), so coverage is
not faked; the nominal code's final window also checks the mode (`right_mode`). The VTUNE
steps are the CI form's (0.3 V, 0.7 V, and 0.5 V on the nominal code), and each window's f is
measured where the CI form measures it relative to its step (10 periods from the window's
start), but the windows end sooner (`charz.WINDOWS`): f at 0.3 V from 25 ns (window 25-31 ns,
`charz.T_FIRST_OP`), at 0.7 V from 8 ns after the step (window 6 ns), at 0.5 V from 10 ns into
a 25 ns step (window 15 ns, the nominal code's figures and phases). A window's f counts only if
its 10 periods end inside the window. A run is 45 ns (70 ns on the nominal code).

It is a tuning measurement, not a start-up claim.

*Why not the PLL bench's `.ic`.* The transistor lock bench (docs/pll.md) starts with
`.ic OUTk = 1.0 V + 0.4 V cos(k 45 deg)`. Without `uic` ngspice holds those nodes during the
operating point, and each tank inductor (2 nH, 1.4 ohm) is a DC short from VDD, so the OP puts
~0.3 A through it: at release the tank rings at ~15 times its steady swing (dev runs: 9-10 V
vdiff pp in the first 4 ns, drain peaks 3.2-3.5 V). The peak detector charges, the amplitude
loop pulls VBT down (0.84 V against 0.89 V at TT), and the ring then recovers with the loop's
~30 ns; at the fast corner it collapsed (0.08 V pp at 12 ns) and restarted, settled only after
~60 ns. A current drive leaves the operating point alone (4 mA x 1.4 ohm: a few mV) and its
first swing is 1.7-3 V pp differential.

**What settles, and how long it gets** (reports/corners_start_check.md, settling table: the
cheap start with VTUNE held at 0.3 V for 120 ns, f over 8 periods in 5 ns blocks, against the
last block; at the CI corners and at five of the full set's corners):

- the phases and the frequency's fast part: within ~5-10 ns (the drive's leftover and the
  Adler settling of the coupling);
- at the fast corner the amplitude loop acts hard: VBT falls from 0.78 to 0.66 V, undershoots
  and is settled by ~30 ns (code 0: f +1.5 % at 5 ns, -0.09 % at 25 ns, within 0.02 % from
  35 ns);
- where the loop is just above its threshold it is slow: VBT falls 0.890 -> 0.851 V at TT
  (code 0) with a time constant of ~27 ns, and f follows, +0.10 % at 25 ns, +0.056 % at 40 ns,
  +0.027 % at 60 ns. The slowest seen is ss_wcs_-40C_1.1V (+0.16 % at 25 ns, +0.07 % at 40 ns);
- at the slow corner the loop is idle (VBT moves 5 mV): f is within 0.04 % from 10 ns, while
  the swing relaxes slowly from the drive's overshoot (code 3: 0.97 -> 0.70 V pp by 40 ns,
  0.67 V at 120 ns; small excess gain, slow amplitude dynamics).

So the runs measure f at 0.3 V from 25 ns, knowing it reads up to ~0.16 % high where the loop
is slow: f where the tuning runs measure it against the end of the 120 ns hold, worst +0.156 %
(ss_wcs_-40C_1.1V code 0), at the CI corners 0.10 %. The reading is high, never low, except at
the fast corner's undershoot (-0.10 %).

**Validation against the noisy start** (`make corners-startcheck`, reports/corners_start_check.*):
TT, slow and fast, all four codes, both starts with the same VTUNE steps, window by window; and
the same at five corners of the full set picked by rule from reports/corners.json (the worst
and the nearest-to-covering of the not-covered corners, the smallest high-edge margin, the
smallest overlap, the highest settled stress). The cheap runs are the full set's own, read
back (`--reuse`: identical decks, comment lines aside).

- **CI corners: worst -0.127 % (2.9 MHz)**, slow code 3 at 0.7 V, where the noisy start's ring
  had not reached its swing yet (0.57 V pp in its first window against the cheap start's
  0.73 V); next the first windows at TT (+0.09 to +0.12 %, the loop's drift above) and fast
  (-0.08 to -0.09 %). The other 0.7 and 0.5 V windows agree within 0.025 %. This is above the
  0.1 % aimed for; the smallest coverage margin at these corners is 54.1 MHz (TT, overlap of
  codes 1 and 2), 19 times the worst difference, and coverage is the same with both starts.
- **Full-set corners**: where both rings had their swing the worst is -0.167 %
  (ff_wcs_125C_1.1V code 2 at 0.3 V: the cheap start is settled there, within 0.006 % of its
  120 ns value, so the difference is the noisy start's, whose ring started late at that
  corner). At ss_wcs_-40C_1.1V the first windows read +0.13 to +0.17 % high (the slow loop).
  At ff_wcs_125C_1.1V code 3 the noisy start had **not started** by its first window
  (0.13 V pp at 185-200 ns) and was still growing at 0.7 V (1.03 against 1.42 V pp, f 1.3 %
  low): the CI form's 200 ns allowance (`charz.t_first`) is too short at that corner, and the
  noisy form would have called it not covered. The start-up row covers ss/wcs/125 C/0.9 V only:
  this corner's start-up time is open.
- **The not-covered corners are not an artefact of the start**: ss_bcs_-40C_0.9V misses 2.22 GHz
  by 23.3 MHz with the noisy start (cheap 23.8, settled 23.4), ss_bcs_-40C_1.0V by 0.8 MHz with
  the noisy start (cheap 2.3, settled 1.7).
- Direction: where the loop is slow the cheap start's 0.3 V windows read high, which shrinks
  the low-edge margin and the overlaps (conservative); at fast corners they can read low by
  up to 0.1 % (2 MHz, slightly optimistic).
- Nominal code, final window (0.5 V), noisy / cheap: f within 0.015 %; TT swing 0.563 /
  0.569 V, current 9.61 / 9.73 mA, settled stress 1.558 / 1.573 V; fast 1.607 / 1.602 V; at
  ss_bcs_-40C_1.1V 1.778 / 1.792 V (the noisy start's whole transient, start-up included, is
  also 1.778 V) and 11.18 / 11.27 mA; at ss_wcs_-40C_1.1V 11.32 / 11.46 mA. The cheap start
  reads the settled swing, current and stress slightly high (up to +24 mV, +0.14 mA) where the
  loop has not finished pulling VBT down by the last window. The one lower reading is
  ff_wcs_125C_1.1V (1.531 / 1.482 V), where the noisy run's "settled" part still held its late
  start-up. The corners checked that exceed the rating or 10 mA do so with both starts.
- A longer hold would buy the 0.1 %: +0.056 % at 40 ns and +0.027 % at 60 ns for TT. Each 10 ns
  costs ~1.4 CPU-hours over the 540 runs; with the machine shared (load 10-15 on 8 cores) the
  set only fitted the day with f measured from 25 ns.

**Cost**: the full set took 48 s per run on one thread (45 ns simulated, 70 ns on the nominal
code), 5175 s wall with 5 jobs, ~7.2 CPU-hours (reports/corners.json). A noisy-start run at the
CI corners took 152 s (292 ns simulated). Per simulated ns a cheap run is dearer (0.93 against
0.52 s): all of it oscillates, while the noisy run's first 100-300 ns are a quiet ramp.

**Stress in the full set**: only the settled stress (largest |Vgs|, |Vds|, |Vgd| of any MOS
from the first tuning window on) is reported per corner; the whole transient of a cheap-start
run holds the bench's drive and is not a start-up. The whole-transient stress including
start-up is the CI short form's, at its three extremes (reports/corner_tt/slow/fast.json,
reports/corners_short.md). reports/corner_tt/slow/fast.json are written by the short form only.

### Results of the full set (reports/corners.md, reports/tuning.png)

540 cheap-start runs, 48 s each on one thread (45 ns simulated, 70 ns on the nominal code),
5175 s wall with 5 jobs on the shared machine (~7.2 CPU-hours; the noisy start would have been
~33). Every corner oscillates in the wanted mode at every window; worst adjacent-phase error
0.66 deg (nominal code, 0.5 V).

- **Tuning covered at 129 of 135 corners.** Not covered, all at the low band edge, all bcs
  (MIM capacitance low) with a slow or typical NMOS at 0.9-1.0 V: code 3 (the most bank C) at
  VTUNE 0.3 V stays above 2.22 GHz by 23.8 MHz (ss_bcs_-40C_0.9V), 13.7 (sf_bcs_-40C_0.9V),
  11.1 (ss_bcs_27C_0.9V), 3.1 (tt_bcs_-40C_0.9V), 2.4 (sf_bcs_27C_0.9V) and 2.3 MHz
  (ss_bcs_-40C_1.0V). The varactor is an LV NMOS with Vgs = V(drain) - VTUNE: a high threshold
  (slow NMOS, cold) and a low supply leave it with less capacitance at VTUNE 0.3 V, on top of
  the low MIMs, so every code moves up. With the noisy start (the check above) ss_bcs_-40C_0.9V
  misses by 23.3 MHz and ss_bcs_-40C_1.0V by 0.8 MHz; tt_bcs_-40C_0.9V and sf_bcs_27C_0.9V
  (3.1 and 2.4 MHz) were not rerun, and their 0.3 V windows may read up to ~0.1 % (2.2 MHz)
  high, so they are marginal fails; the other two are clear.
- The other edges: the smallest high-edge margin is 37.5 MHz (ff_wcs_125C_1.1V: wcs MIMs, fast
  NMOS, hot, 1.1 V, the opposite end), the smallest overlap of adjacent codes 24.9 MHz
  (ss_wcs_-40C_1.1V, codes 1/2).
- **What would fix it** (not done today; limits unchanged): the band sits too high in the
  tuning range at the bcs/slow/cold/low-VDD end and too low at the wcs/fast/hot/1.1 V end. A
  uniform shift of the whole range down must be more than 23.8 MHz and less than 37.5 MHz:
  about 30 MHz (1.3 %, i.e. ~2.7 % more tank capacitance, e.g. C1 in `make size`) would cover
  every corner with only ~7 MHz at both edges. The robust fix is more span, not only a shift:
  each corner's slack (its range beyond the band, low plus high edge) is 206-325 MHz, but the
  range's low end moves by 216 MHz over the corners (2.027-2.244 GHz) and its high end by
  252 MHz (2.367-2.620 GHz), mostly through the MIMs (±10 %) and the varactor's threshold and
  bias; a third bank bit (or a larger MSB with the varactor grown to keep the
  overlaps above ~25 MHz) would give the margin, or a varactor biased so that its capacitance
  depends less on Vth at the range ends.
- **Kvco** (slope between the 0.3 and 0.7 V windows): code 0 330-472 MHz/V (1.43:1), code 1
  289-440 (1.52:1), code 2 244-442 (1.81:1), code 3 210-446 MHz/V (2.13:1 between
  ff_wcs_125C_1.1V and ss_bcs_125C_0.9V). The PLL's loop design (docs/pll.md) reads the CI
  corners' Kvco; the full spread is ~2:1 on code 3.
- **Settled stress above the LV rating at 22 corners, all at 1.1 V**: worst 1.792 V
  (ss_bcs_-40C_1.1V, M1 of core 4, |Vgd|; |Vds| 1.763 V), then sf_bcs_-40C_1.1V 1.776 V and
  ss_typ_-40C_1.1V 1.770 V; at 1.0 V the worst is 1.640 V, at 0.9 V 1.482 V. The CI corners'
  1.1 V extreme is ff (1.607 V settled), but the amplitude loop holds the drain peak near
  V_S + Vgs(MD) + Vth(MS), and with slow NMOS and cold both thresholds are high: the peak rises
  (A = 0.70 V per side at ss_bcs_-40C_1.1V against 0.49 V at ff_bcs_-40C_1.1V). The loop's
  reference V_S compensates temperature (rhigh over rsil) but not the process. A fix would
  take the threshold out of the regulated peak (V_S from a replica of MD and MS) or lower V_S
  for slow NMOS. With the noisy start this corner shows 1.778 V, settled and over the whole
  transient with its start-up (reports/corners_start_check.md).
- **Current per core above 10 mA at 25 corners** (cold and/or 1.1 V with slow NMOS), worst
  11.46 mA (ss_wcs_-40C_1.1V), same cause (a larger regulated swing). The customer's 10 mA is
  stated at 1.0 V: 9 corners at 1.0 V exceed it, all at -40 C (tt/ss/sf), worst 10.91 mA
  (sf_wcs_-40C_1.0V). The cheap start reads the current up to 0.14 mA above the noisy start
  (checked at eight corners), and ss_bcs_-40C_1.0V and ss_wcs_-40C_1.1V exceed 10 mA with the
  noisy start too (10.15 and 11.32 mA), so these are not an artefact of the start. The spec rows read the
  three CI corners only (reports/corner_tt/slow/fast.json, unchanged by the full set).
