# The PLL (issue 5): integer-N charge-pump PLL from a 40 MHz reference

> Limits quoted on this page are those in force when each section was written. Since issue 12 the table carries the customer's figures (8 mA per core, 2 deg over 40 samples, 200 ns, -115 dBc/Hz, 2.0 mm2): `spec/lo8_spec.yaml` is the only source, and `make spec` lists what is not met.

Blocks: `lo8_pfd`, `lo8_cp`, `lo8_lf`, `lo8_div`, `lo8_buf`, top `lo8_pll`; bench model
`lo8_vco_va` (Verilog-A). Code: `vuoct8/pll_design.py` (loop design), `pll_cp.py` (charge-pump
matching, planted fault), `pll_lock.py` (lock transients), `pll_tr.py` (buffer + divider bench,
current), `pll_tr_lock.py` (transistor-level loop). Make targets: `make help | grep -i pll`.

## Supplies

The oscillator runs from its 1.0 V regulator. Everything else (buffer, divider, PFD, charge
pump) runs from the 1.2 V rail: the sg13g2 standard cells are characterised at 1.2 V, and the
charge pump needs headroom on both sides of a control voltage that spans 0.3-0.7 V (PMOS source
+ switch above 0.7 V, NMOS switch + sink below 0.3 V: 0.5 V and 0.3 V). The buffer AC-couples
the oscillator's phases (DC at 1.0 V) so the two supplies never meet at DC.

## Loop design (`make pll-design` -> reports/pll_design.json, blocks/lo8_lf/netlist/lo8_lf.spice)

Third-order type-II loop, `L(s) = Icp Kvco Z(s) / (N s)` with `Z = (1 + s R C1) / (s (C1+C2)(1 + s R C1 C2/(C1+C2)))`.
Kvco and the channel plan are read at run time from `reports/corners_short.json` (the
oscillator's tuning report; another engineer may change it, so nothing is hard-coded).

Chosen values (the code's constants, `vuoct8/pll_design.py`):

| quantity | value | reason |
|---|---|---|
| fref | 40 MHz | customer |
| N | 56 / 57 / 58 (2.24 / 2.28 / 2.32 GHz) | channels in 2.22-2.33 GHz |
| Icp | 400 uA (10 uA bias x 40) | the tuning port's capacitance (below) sets C2; 100 uA only afforded fc ~0.6 MHz and ~2.3 us linear lock |
| Cvar | MEASURED at run time: the ring's tuning-port capacitance, large signal (TT, code of N = 58): 14.4 / 12.4 / 11.6 pF at VTUNE 0.35 / 0.45 / 0.55 V; 12.3 pF at the channels' lock voltages | `vtune_cap()`, reports/pll_design.json `vtune_cap` |
| C2 | drawn 1.0 pF (C2_MIN) + Cvar = C2_eff | |
| phase margin | 50 deg at the design Kvco (median over the channels) | 45-50 deg gave the fastest linear settling with C2_eff this large; 60 deg needs C1 ~ 230 pF |
| crossover fc | what Icp affords with C2_eff fixed: `wc = sqrt(Icp Kvco x / (N (b+1) C2_eff))`, capped at 2 MHz (fref/20); now 1.24 MHz | |
| R, C1 | with the tuning report of the resized ring (design Kvco 318 MHz/V): 4.04 kohm, 87.0 pF (18 cap_cmim squares of 56.7 um, ~4.8 pF each) | values in reports/pll_design.json `chosen` / `lf_measured` |
| start | filter precharged to 0.5 V | the benches' initial condition |

**The tuning port is part of the filter.** VTUNE is the drain/source of eight LV-nmos varactors
(w 360 um, l 0.5 um, ng 180 each); the previous design (Icp 100 uA, fc 2 MHz, PM 60, C2 0.98 pF,
C1 12.7 pF, R 25.1 k) left them out, and with ~14 pF in parallel with C2 its phase margin was
gone (tests/test_pll.py: the old filter with 14 pF on VC has PM < 30 deg): the transistor loop
rang (decay 0.5-0.65 per half-period) and did not lock within 2 us. Now `pll_design` measures
that capacitance on every run, from the ring's netlist in use (so it follows a resized tank):

- large signal (the design number): bench `blocks/lo8_pll/benches/lo8_vtune_cap_tran.spice`,
  the ring oscillating (tanks started by `.ic`, as in the lock bench), VTUNE a bench source with
  10 mV at 20 MHz added; C = quadrature current / (2 pi fm va), projected over 50-150 ns (two
  sine periods; the ring's own ripple current averages out). Three VTUNE points (0.35, 0.45,
  0.55 V), a quadratic fit C(v) for the design and for the behavioural model. ~30 s each, run
  as NPROC jobs.
- small signal, for comparison (`lo8_vtune_cap_ac.spice`, AC 1 MHz at the DC operating point,
  ring not oscillating): 19.2 / 18.3 / 16.6 / 12.1 / 4.8 pF at 0.3 / 0.4 / 0.5 / 0.6 / 0.7 V.
  The oscillating tank sweeps each varactor through its C-V curve every cycle, so the charge
  the loop sees per volt is the average: 13.7 pF at 0.45 V instead of 17.6 pF.

The filter is drawn from kit devices (rppd w = 1 um, cap_cmim squares of at most 5 pF for C1,
one for C2) and then **measured** by `blocks/lo8_lf/benches/lo8_lf_ac.spice`; the drawn sizes are
corrected by the measured ratio until within 0.5 %. Margins are re-evaluated with the measured
values plus Cvar (lowest, 11.6 pF, and highest, 15.8 pF, over the range) at every code and corner
Kvco of the tuning report (`margins_all`): PM >= 44.5 deg (fast corner, code 0, the highest
Kvco with the highest Cvar), fc 1.10-1.70 MHz. The channel plan
picks for each N the bank code that places it nearest VTUNE 0.5 V (TT: N=56, 57 on code 2, N=58
on code 1). Linear-model lock time (frequency within 100 ppm from the start at 0.5 V, no cycle
slips): 0.94 / 1.02 / 0.91 us for N = 56 / 57 / 58.

## Charge pump (`lo8_cp`) and matching (`make cp-mc`, CI `make cp-short`)

Main branch: PMOS source (PB) - PMOS switch - OUT - NMOS switch - NMOS sink (mirror of IBN, x40:
Icp = 400 uA). Replica branch: the same devices at a quarter of the size (x10 current) with the
switches held on; its node REP is forced to OUT's
voltage by a symmetrical OTA (PMOS pair, works over the whole 0.3-0.7 V input range; output
swings near both rails, which the first five-transistor version could not: at 0.3 V its output
stopped near 0.6 V and the mismatch reached 6.7 % at ff/-40 C/1.32 V). The OTA sets PB so that
the replica PMOS carries exactly the NMOS current at VC: the main up and down currents match at
every control voltage. Two details learned from the lock transients:

- current steering: when a command is off its current flows through a dummy switch into DUM,
  held at VC by a second (weak) unity-gain OTA, so SP/SN never collapse. With plain series
  switches the charge sharing at each edge gave a 400-600 ps static phase offset and kicks into
  PB and NB.
- the replica loop has two high-impedance nodes (PB, REP); REP sees RZ (rppd, 10 kohm) in series
  with CR so the loop crosses over with one integrator. Without it the loop rang at a few MHz.
  A cap_cmim on IBN filters the bias line.

Icp 400 uA (16 Dec, for the tuning port's capacitance): the main branch's devices are four times
the replica's (PMOS source m 32, switches and dummy switches m 4, NMOS sink m 40), the replica
and its amplifier unchanged (the replica sets the current density, the ratio is by device count);
the DUM buffer's output pair (XMBO2, XMBPO) is four times wider too, since it carries a full
pump current whenever only one command is on. Measured: Icp 395-434 uA over 0.3-0.7 V at TT;
mismatch 45 corners <= 0.16 %, 40 MC x 2 conditions 1.35 % (was 1.47 % at 100 uA).

Mismatch figure: DC sweep of OUT 0.3-0.7 V (bench source), up only and down only,
`(Iup - Idn) / ((Iup + Idn)/2)`, worst |.| over the range. Full run: 45 corners (MOS
tt/ss/ff/sf/fs x -40/27/125 C x 1.08/1.2/1.32 V) and 40 fixed-seed mismatch samples (setseed
1..40) at two conditions (tt 27 C 1.2 V; ss 125 C 1.08 V). CI: 5 corners and 8 samples.
The row `cp_mismatch` reads both reports and is judged at the worst.

Planted fault (`tests/faults/cp_pmos_mis_sized.patch`, planted by `make faults` =
tests/run_faults.py): the main PMOS source XMPS m = 32 -> 36 (12.5 % too wide) in a copy of the
tree; the CI form (`python -m vuoct8.pll_cp --short --samples 8`) runs in the copy and the spec is
judged on the copy's reports: cp_mismatch must go FAIL and no other row may flip to FAIL.

## PFD (`lo8_pfd`)

Two `sg13g2_dfrbp_1` (D at VDD) clocked by REF and DIV; `nand2` of the two Q's, through two
`dlygate4sd1` cells, resets both. The delay keeps both pump switches fully on for a few hundred
ps at zero phase error, so a phase error smaller than the switches' turn-on time still gives
net charge: no dead zone. Outputs UPB/UP and DN/DNB through `buf_2` cells (the steering needs
both polarities).

## Divider (`lo8_div`, `make pll-div` -> reports/pll_div.json, `make pll-div-slow` -> reports/pll_div_slow.json)

A /4/5 dual-modulus prescaler of our own in front of a stdcell program/swallow counter:
N = 4 P + S, P = 14, S = 0 / 1 / 2 for N = 56 / 57 / 58 (pins SA, SB as before: 56 = 0 1,
57 = 1 1, 58 = 1 0).

- Prescaler (the only part at 2.3 GHz): three TSPC flip-flops (Yuan-Svensson, 9 kit
  transistors each, l = 0.13 um) and two static gates of kit devices. Q1' = NOR(Q2, Q3),
  Q2' = Q1, Q3' = Q2 AND MC: /4 through 000 100 110 010, /5 through 000 100 110 011 001. A TSPC
  stage gives the complement of its input, so FF1 takes NOR(Q2, Q3) and gives Q1B, FF2 takes
  Q1B and gives Q2, FF3 takes NAND(Q2, MC) and gives Q3: one gate in every loop path. All eight
  states run into the cycle, so the prescaler needs no reset.
- Program counter: a 7-stage Johnson counter of `dfrbp_1` (14 states) clocked on Q2 falling
  (inv_1 + buf_4), at <= 583 MHz. The modulus decision (FF3 sampling MC while Q2 = 1) comes
  three clock periods after Q2 falls, so the counter's clk->Q and the decode have ~1.3 ns.
- Swallow decode (stdcells): MC = SA (s0 + NOT SB s1), s0 = NOT J0 NOT J6, s1 = J0 NOT J1
  (and2, and2, nor2b, a22oi, inv). The extra clock period of a /5 cycle falls after Q2's fall,
  i.e. in the counter state after the one that set MC; the count per 14 states is 4 x 14 + S.
  DIV = J0 (buf_2), 7 of 14 states high.

Bench `blocks/lo8_div/benches/lo8_div_tran.spice` (buffer driven by eight bench sinusoids at
N x 40 MHz, the oscillator's swing): ratio from two DIV edges (must be within 0.05 of N), duty,
currents, and one shift of the counter (J0 -> J1, 4 or 5 clock periods as expected: the counter
keeps up). `make pll-div` and `make pll-div-slow` exit 1 if any ratio is wrong.

| corner, clock | N | ratio | duty | counter shift, clocks (expected) | divider current |
|---|---|---|---|---|---|
| TT 27 C 1.2 V, 2.24 GHz | 56 | 55.993 | 0.499 | 3.97 (4) | 0.208 mA |
| TT 27 C 1.2 V, 2.28 GHz | 57 | 56.986 | 0.507 | 4.94 (5) | 0.213 mA |
| TT 27 C 1.2 V, 2.32 GHz | 58 | 58.013 | 0.516 | 4.97 (5) | 0.217 mA |
| ss 125 C 1.08 V (cap/res wcs), 2.32 GHz | 58 | 58.004 | 0.515 | 4.95 (5) | 0.188 mA |

The stdcell divider it replaces (a 29-stage Johnson counter of `dfrbp_1`, all at the full clock,
with an `a22oi` feedback; kept as the reference circuit `blocks/lo8_div/benches/lo8_div_stdcell_ref.spice`,
rerun by `make pll-div-stdcell-slow` -> reports/pll_div_stdcell_slow.json: ratio 122 from its high
time at 2.32 GHz, 100 s) divided right at TT but failed at the slow corner: one shift took 2.1
clock periods (clk->Q + setup of `dfrbp_1` > 431 ps), the ratio came out ~122. It was also 986 of
the transistor loop's ~1400 devices and 1.7 mA; the prescaler version is ~300 devices, 0.2 mA,
and made the transistor loop 2.3 times faster to simulate (below).

## Buffer (`lo8_buf`)

Eight identical units, one per phase (equal loading): cap_cmim coupling (8 x 8 um), a
self-biased inverter (rppd feedback from output to input), a second inverter, an `inv_4`. Only
unit 0 drives the divider (through a second `inv_4`); the others drive identical dummy cells.

## Behavioural lock (`make pll-lock-behav` 6 us, CI `pll-ci` 3 us)

`lo8_vco_va.va` (compiled by OpenVAF into build/pll): `f(v)` = quadratic fitted to the tuning
report for the channel's code, eight outputs `vcm + amp cos(2 pi phase - k pi/4)`, and the
divider as the ideal /N of the model's own phase (a separate Verilog-A counter of OUT0's edges
is not possible: OpenVAF has no analog events). The phase is kept as an offset from
`fnom t` so the simulator keeps its precision. PFD, charge pump and filter are transistor level.
Lock criterion (vuoct8/pll_lock.py): divided frequency over a 4-period gate within 100 ppm of
40 MHz and the phase error within 50 ps of its final value, both to the end of the run, time
measured from the first reference edge. Solver: KLU, trapezoidal, reltol 1e-4 (at the default 1e-3 the charge on C2 is accurate to ~0.4 mV, i.e. ~70 ppm of frequency per cycle: lock looked like +-400 ppm bursts), max step 0.1 ns (the divider
edge is ~0.4 ns wide, `sharp` = 20; at 0.2 ns its interpolated edge times carried ~10 ps of
numerical jitter, +-100 ppm in the 4-period reading: N = 57 read locked only at 3.6 us though
its phase had settled by 1.3 us; at 0.1 / 0.05 ns 1.450 / 1.475 us, at the same cost); the driver falls back to gear and then half the step if
ngspice stops with "timestep too small" and records the settings used.
The reference spur is estimated from the 40 MHz component of VC in lock (narrow-band FM:
`20 log10(Kvco Vm / (2 fref))`).

### Is the N = 58 lock robust? (`make pll-lock-behav-58` -> reports/pll_lock_behav_58{,_fine}.json)

N = 58 alone over 6 us, at the runs' maximum step (0.1 ns) and at half of it (0.05 ns); figures
from `lock_analysis` (after the lock point / the last microsecond), loop of the resized ring
(R 4.04 k, C1 87.0 pF, Cvar in C2 and in the model):

| max step | lock (phase settled) | 4-period reading after lock, rms | last us, max / rms | phase error p-p after lock | mean f error, locked tail |
|---|---|---|---|---|---|
| 0.1 ns | 1.425 us (1.20 us) | 12 ppm | 0.1 / 0.0 ppm | 10 ps | 2.1 ppm |
| 0.05 ns | 1.450 us (1.23 us) | 12 ppm | 2.4 / 0.8 ppm | 10 ps | 2.2 ppm |

All three channels (`make pll-lock-behav`, 6 us, 0.1 ns): 1.400 / 1.450 / 1.425 us for
N = 56 / 57 / 58 (phase settled 1.18 / 1.23 / 1.20 us), reference spur -83.9 dBc (worst, N = 57
at VC 0.58 V), PFD + CP 0.94 mA locked. CI (`pll-ci`) locks N = 58 over 3 us into its own
report, reports/pll_lock_behav_ci.json (1.425 us), so the all-channel report above is not
overwritten; the rows lock_time_behav and ref_spur take the worst of the two. The model now carries the tuning
port's capacitance C(v) (quadratic fit to the measured large-signal values, `cv0..cv2` in
`lo8_vco_va.va`, read from reports/pll_design.json by `vco_fit`), so the behavioural loop is the
transistor loop's loop: before, the model had no input capacitance and predicted a well-damped
1.43 us lock while the transistor loop rang.

## Transistor-level lock (`make pll-lock-tr`, CI `make pll-lock-tr-short` in `pll-ci`)

`lo8_pll` with the four-core ring at TT 27 C (ring 1.0 V, the rest 1.2 V), N = 58; bench
`blocks/lo8_pll/benches/lo8_pll_lock_tr.spice`, driver `vuoct8/pll_tr_lock.py`.

Start (stated, not a start-up claim): supplies DC from t = 0; the ring's tanks start charged to
the wanted eight-phase pattern (`.ic` OUTk = 1.0 V + 0.4 V cos(k 45 deg)); the loop filter
precharged to 0.5 V (both plates of C1 and C2, the middle of the 0.3-0.7 V control range, as in
the behavioural lock). The ring runs at full amplitude after ~5 ns, but VC is disturbed by the
ring's start (it couples through the varactors: 0.68 V average in the first 3 ns, then back near
0.5 V and a slow +30 mV drift that settles by ~35 ns), so the divider is held in reset until
36 ns and the reference starts 1.0 ns later, at the divider's first edge: the first phase error
is near zero and the following ones come from the frequency error. (The earlier bench started the
ring like lo8_ring_tran, from a supply ramp with trnoise: the ramp alone pumped VC up to ~1 V.)

### Benchmark: why it was slow, what the settings are

Measured with ngspice's `rusage` (counts do not depend on the machine's load; seconds do: this
machine was shared, load 8-11 on 8 cores):

| run | simulated | wall | time points accepted / rejected | Newton iterations | s per simulated ns |
|---|---|---|---|---|---|
| old bench: trnoise (5 ps) in the supply and at four outputs, gear, max step 5 ps | 20 ns | stopped | (step forced to 5 ps) | - | - |
| supply ramp with a 15 ns pwl noise kick instead, gear, max step 20 ps | 40 ns | 265 s | 7941 rows | - | 6.6 |
| .ic start, gear-2, max step 20 ps | 8 ns | 91 s | 1013 / 454 | 6286 | 11 |
| .ic start, trapezoidal, max step 20 ps | 8 ns | 51 s | 515 / 132 | 3455 | 6 |
| trapezoidal, trtol 7 (default), divider from 30 ns | 45 ns | 245 s | 2537 / 442 | 14855 | 5.4 |
| same, trtol 20 (the setting now) | 45 ns | 209 s | 2284 / 6 | 12486 | 4.6 |
| the full run, trtol 20, one thread | 2031 ns (partial) | 7372 s | - | - | 3.6 |
| 16 Dec, stdcell divider, trtol 20, max step 20 ps (the setting until then) | 50 ns | 219 s | 2535 / 3 | 13803 | 4.4 |
| same, max step 50 ps | 50 ns | 161 s | 1209 / 275 | 10173 | 3.2 |
| full run with the new loop, stdcell divider, max step 40 ps, one thread (stopped) | 287 ns | 11 min | - | - | 2.3 |
| full run, prescaler divider (now), max step 40 ps, one thread | see the result below | | | | ~1.0-1.3 |

(The 8 ns rows include the first ~5 ns of the .ic start, which is violent; s per ns there is not
the steady figure.)

Why it was slow: 92-95 % of the time is the matrix load (device evaluation, ~14 ms per Newton
iteration for the whole circuit, 5-6 iterations per time point), and 986 of the ~1400 devices
were the 29 `dfrbp_1` of the stdcell divider, all clocked at 2.3 GHz (the ring alone runs at
~0.5 s/ns). The time step is set by the oscillator and the clock edges; the trnoise sources of
the first bench forced 5 ps throughout, gear-2 rejected 31 % of its points. What changed on 16
Dec: (1) the divider is now the /4/5 prescaler (three TSPC flip-flops at the full rate) plus a
7-stage stdcell counter at f/4: ~300 devices instead of ~1000, 2.3 times faster per simulated ns
(first snapshot 287 ns: 4.8 min against 11 min, same machine, same settings); (2) the full run's
maximum step is 40 ps (20 ps: every point at the maximum; 50 ps: 19 % of the points rejected), the
CI short window keeps 20 ps. Settings: trapezoidal, KLU, `trtol=20`, tstep 5 ps, reltol 1e-3
(default), only REF, DIV, VC, OUT0 and two supply currents saved, no noise source (the ring is
started by `.ic`, not by noise). Still at transistor level throughout (ring, buffer, prescaler
and stdcell counter, PFD, CP, filter). One ngspice thread, as every run since issue 35
(vuoct8/spice.py); the run is bounded by its simulated window, never by seconds of wall time.
ngspice writes the waveforms so far every 250 ns (stop/write/resume), so a run that failed or
was stopped by a signal (kill, Ctrl-C) is analysed by `make pll-lock-tr-report` and reported as partial (complete =
0; a lock time only if the criterion, with its settled tail, holds up to the last snapshot). A
complete run that does not lock reports lock_time_us = inf, so the `lock_time` row FAILs.

### Result of the full run (reports/pll_lock_tr.json, .png): lock 0.60 us (TT, N = 58)

On the ring resized for the layout's wiring C (docs/handover.md) and the loop designed from its
measured tuning port (R 4.04 k, C1 87.0 pF, Cvar 12.3 pF): `make pll-lock-tr THREADS=4`, max step
20 ps, stopped after its 2.537 us snapshot (the session that ran it ended), analysed from disk by
`make pll-lock-tr-report` with the same criterion as a complete run (lock only if it holds, with a
settled tail of at least 10 reference periods, to the last snapshot): simulated 2.54 us in 3842 s
of wall (1.51 s per simulated ns, four threads, on a shared machine).

| what | value |
|---|---|
| start | filter precharged to 0.5 V; tanks `.ic` (0.4 V eight-phase pattern); divider released at 36 ns, reference from 37 ns; code 1 |
| ring before the reference (VC 0.5 V, tuning fit) | 2.334 GHz, +6040 ppm above 58 x 40 MHz |
| phase error | settled within 50 ps of its final value from 0.375 us |
| lock time (4-period frequency within 100 ppm and phase within 50 ps of its final value, to the end) | **0.600 us** from the first reference edge (row `lock_time`, limit 5 us: PASS) |
| after lock (1.9 us of tail) | 4-period reading max 88 ppm, rms 15 ppm (last us: max 21 ppm, rms 7 ppm); phase error -4.8 ps static, 5.8 ps p-p; mean frequency error over the tail +2.6 ppm |
| VC in lock | 0.509 V (plan from the tuning report: 0.460 V) |
| behavioural prediction, same channel | see pll_lock_behav.json (`make pll-lock-behav`, N = 58) |

The run before the resize (stdcell-counter divider, R 3.69 k, C1 99.8 pF, one thread, 3.04 us
snapshot) locked in 1.125 us with the VC 49 mV above its plan as well.

The VC offset (+49 mV, about 0.8 % of frequency) is the transistor ring running lower in the PLL
than in its tuning report: partly the buffer's load on the eight outputs (not in the ring bench),
partly numerical: the ring's simulated frequency depends on the maximum step (trapezoidal: with
the step forced to 20 ps the ring runs slower than at the ring benches' 5 ps). A first attempt
of this run at 40 ps maximum step (stopped at 2.04 us, not kept as a report) showed both effects:
its ring started ~4000 ppm BELOW the target at the same VC (20 ps: ~10000 ppm above), and since
the step then varied between the clock edges, the ring's numerical phase error varied too: the
4-period reading wandered +-300 ppm around lock (not locked by the criterion at 2.04 us). Hence
20 ps for the full run, as in the CI window (every point at the maximum step).

History (15 Dec, the loop before): Icp 100 uA, fc 2 MHz, PM 60 deg, C1 12.7 pF, C2 0.98 pF, the
tuning port left out. The partial run (2.03 us, stdcell divider, 3.6 s per simulated ns) pulled
in but rang: phase error -1.94, +0.98, -0.63, +0.31 ns at 0.30 / 0.85 / 1.37 / 1.92 us, decay
0.5-0.65 per half-period. The ~14 pF of the varactors in parallel with C2 = 0.98 pF took the
zero's phase lead away (tests/test_pll.py checks that this old filter with 14 pF on VC has less
than 30 deg of margin).

### CI: `pll-lock-tr-short` (in `pll-ci`)

Two single-thread runs side by side, N = 58, 55 ns of loop each (92 ns simulated): the bank
code one below the plan's (ring ~5 % above 58 x 40 MHz) and one above (~3 % below). For each the
ring frequency (OUT0 crossings) and VC (averaged over 3 ns, which removes the ring's ripple on VC)
are taken just before the reference starts and at the end; a side passes when the frequency error
shrank AND VC moved the way that corrects it (down from above, up from below), and the side
matches its expectation. Exit 1 otherwise (pll-ci fails); row `lock_pull_tr` (= 1) reads
`pll_lock_tr_short.pull_ok`, and tests/test_pll.py checks the report and, on synthetic
waveforms, that the check fails when the frequency or VC goes the wrong way.

Result (reports/pll_lock_tr_short.json, TT, N = 58, target 2.320 GHz):

| side | code | ring before the reference | at the end (55 ns later) | VC |
|---|---|---|---|---|
| above | 0 | 2.4553 GHz (+58300 ppm) | 2.4367 GHz (+50300 ppm) | 0.505 -> 0.458 V |
| below | 2 | 2.2606 GHz (-25600 ppm) | 2.2873 GHz (-14100 ppm) | 0.508 -> 0.583 V |

(16 Dec: Icp 400 uA, the new filter, the prescaler divider; the 15 Dec loop moved VC by 37 /
11 mV in the same window.)

Cost: each side 92 ns simulated; 16 Dec, prescaler divider: 128-132 s wall with both sides
side by side (two single-thread jobs) on this loaded machine; 303 s with the stdcell divider
the same day, 714-718 s on 15 Dec with both sides on one core.


## Results (TT unless stated; the reports are the source, numbers here as of the last run)

| what | result | report |
|---|---|---|
| tuning port (8 varactors) on VC | 14.5 / 13.7 / 12.4 pF large signal at 0.35 / 0.45 / 0.55 V (small signal at the DC point 18.8 / 17.6 / 15.0 pF) | pll_design.json `vtune_cap` |
| loop | Icp 400 uA, R 4.04 k, C1 87.0 pF, C2 1.0 pF + Cvar 12.3 pF; fc 1.24 MHz, PM 50 deg at the design Kvco; over all codes/corners and Cvar 11.6-15.8 pF: PM >= 44.5 deg, fc 1.10-1.70 MHz; linear lock <= 1.02 us | pll_design.json |
| CP mismatch, 45 corners | <= 0.16 % | pll_cp.json |
| CP mismatch, 40 MC x 2 conditions | worst 1.35 % -> cp_mismatch PASS (limit 5 %) | pll_cp.json |
| planted fault (PMOS m 32 -> 36) | 12.41 %, only cp_mismatch flips to FAIL | faults.json `cp_pmos_mis_sized` (before issue 37: pll_cp_fault.json) |
| behavioural lock (model with Cvar), 6 us, max step 0.1 ns | 1.400 / 1.450 / 1.425 us for N = 56 / 57 / 58; N = 58 at 0.1 and 0.05 ns step 1.425 / 1.450 us; CI (N = 58, 3 us) 1.425 us | pll_lock_behav.json, pll_lock_behav_58{,_fine}.json, pll_lock_behav_ci.json |
| reference spur (behavioural, from VC ripple) | -83.9 dBc (worst channel, N = 57) | pll_lock_behav.json |
| divider + buffer, TT | /55.993, /56.986, /58.013 at 2.24/2.28/2.32 GHz (one divided period each); 0.21 mA + 1.37 mA | pll_div.json |
| divider, slow corner (ss 125 C 1.08 V, cap/res wcs) | /58.004 at 2.32 GHz; /57.992 at 2.6 GHz (margin) | pll_div_slow.json, pll_div_slow_margin.json |
| transistor loop, short window (CI) | see the CI section | pll_lock_tr_short.json |
| transistor loop, full (ring + buffer + prescaler divider + PFD/CP/filter) | **lock 0.600 us** (partial run to 2.54 us, 1.9 us locked tail); 1.51 s per simulated ns (four threads) | pll_lock_tr.json, .png |
| PLL current | 2.53 mA (PFD+CP 0.93, divider 0.22, buffer 1.37) | pll_current.json |

Open points:

- The transistor lock is at TT only, one channel (N = 58) and one start (filter at 0.5 V). The
  channel plan comes from the ring's own tuning report: in the PLL the ring locks 49 mV higher
  on VC than planned (buffer load, and the simulator's step), well inside 0.3-0.7 V; the plan
  could take the buffer's load from a loaded tuning run.
- ref_spur is from the behavioural run (model VCO with Cvar, transistor PFD/CP/filter), not from
  the transistor oscillator.
- The extracted column (`make pex-pll`, 0.1 ns): with the VCO fitted to the extracted ring's
  tuning (the re-trimmed layout) every channel locks, 1.375 / 1.475 / 1.400 us for
  N = 56 / 57 / 58 (VC 0.43 / 0.55 / 0.43 V); the behavioural model there takes Cvar from the
  schematic ring's measurement. The transistor lock with the extracted ring is not run (issue 7).
- C1 is 87.0 pF of cap_cmim (18 squares of 56.7 um, ~0.06 mm2): the filter has no layout yet.
- The buffer's current (1.37 mA, eight units of which seven are dummies for equal loading) is now
  the largest item; its units are not yet sized for minimum power.

## CI cost (this shared machine, load 8-11 on 8 cores)

`make pll-ci NPROC=2` on 16 Dec: ~9 min of wall (14:47-14:56), of which pll_design 36 s (it now
measures the tuning port: three ring transients of 150 ns on NPROC jobs, +30 s), cp-short 8 s,
behavioural lock N = 58 3 us 125 s, the transistor short window 132 s (both sides side by side;
303 s with the stdcell divider: the prescaler divider has ~700 fewer devices). Net: the PLL's CI
part is faster than before (short window -170 s, design +30 s). `faults-pll` 17 s (unchanged; since issue 37 the fault is tests/faults/cp_pmos_mis_sized.patch in `make faults`).
