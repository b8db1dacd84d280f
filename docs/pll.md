# The PLL (issue 5): integer-N charge-pump PLL from a 40 MHz reference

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
| Icp | 100 uA (10 uA bias x 10) | caps stay under ~15 pF; sink/source overdrive fits 0.3 V headroom |
| crossover fc | 2 MHz (fref/20) | continuous-time model valid (< fref/10), lock well inside 5 us |
| phase margin | 60 deg at the design Kvco (median over the channels, 360 MHz/V at TT) | |
| R, C1, C2 | from fc and PM (b = C1/C2 = 12.9); with the tuning report of 16 Dec (Kvco 317 MHz/V): 24.3 kohm, 12.2 pF, 0.94 pF | formulas in the module docstring; values in reports/pll_design.json `chosen` / `lf_measured` |
| start | filter precharged to 0.5 V | the bench's initial condition |

The filter is drawn from kit devices (rppd w = 1 um, four cap_cmim squares for C1, one for C2)
and then **measured** by `blocks/lo8_lf/benches/lo8_lf_ac.spice`; the drawn sizes are corrected
by the measured ratio until within 0.5 %. Margins are re-evaluated with the measured values at
every code and corner Kvco of the tuning report (`margins_all`, `pm_min_deg`, `fc_range_hz`).
The channel plan picks for each N the bank code that places it nearest VTUNE 0.5 V (TT: N=56, 57
on code 2, N=58 on code 1). Linear-model lock time (frequency
within 100 ppm from the start at 0.5 V, no cycle slips) is about 1 us for the worst channel.

## Charge pump (`lo8_cp`) and matching (`make cp-mc`, CI `make cp-short`)

Main branch: PMOS source (PB) - PMOS switch - OUT - NMOS switch - NMOS sink (mirror of IBN).
Replica branch: the same devices with the switches held on; its node REP is forced to OUT's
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

Mismatch figure: DC sweep of OUT 0.3-0.7 V (bench source), up only and down only,
`(Iup - Idn) / ((Iup + Idn)/2)`, worst |.| over the range. Full run: 45 corners (MOS
tt/ss/ff/sf/fs x -40/27/125 C x 1.08/1.2/1.32 V) and 40 fixed-seed mismatch samples (setseed
1..40) at two conditions (tt 27 C 1.2 V; ss 125 C 1.08 V). CI: 5 corners and 8 samples.
The row `cp_mismatch` reads both reports and is judged at the worst.

Planted fault (`make faults-pll`): the main PMOS source XMPS m = 8 -> 9 (12.5 % too wide) in a
copy of the netlist; the fault's report replaces both pll_cp reports in a copy of reports/ and
the spec is evaluated: cp_mismatch must go FAIL and no other row may change.

## PFD (`lo8_pfd`)

Two `sg13g2_dfrbp_1` (D at VDD) clocked by REF and DIV; `nand2` of the two Q's, through two
`dlygate4sd1` cells, resets both. The delay keeps both pump switches fully on for a few hundred
ps at zero phase error, so a phase error smaller than the switches' turn-on time still gives
net charge: no dead zone. Outputs UPB/UP and DN/DNB through `buf_2` cells (the steering needs
both polarities).

## Divider (`lo8_div`, `python -m vuoct8.pll_tr div` -> reports/pll_div.json)

A Johnson counter of 29 `dfrbp_1` clocked together by one `buf_16`; the feedback into the first
stage is one `a22oi_1`: `D0 = NOT((Q28 AND SA) OR (Q27 AND SB))` gives /56 (SA=0, SB=1), /57
(1, 1: the NOR of the last two stages skips one state) and /58 (1, 0). Every flip-flop toggles
at f/N, the only logic in a 2.3 GHz path is one gate. The first version had `mux2 + nor2` in
that path: at 2.28 GHz, TT, it divided by 58 instead of 57 (its logic was right: 57.007 at
500 MHz), which is why the feedback is a single complex gate. No divider stage of our own was
needed at TT; the slow corner is not yet run (`python -m vuoct8.pll_tr div --corner slow`).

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
measured from the first reference edge. Solver: KLU, trapezoidal, reltol 1e-4 (at the default 1e-3 the charge on C2 is accurate to ~0.4 mV, i.e. ~70 ppm of frequency per cycle: lock looked like +-400 ppm bursts), max step 0.2 ns (the divider
edge is ~0.4 ns wide, `sharp` = 20); the driver falls back to gear and then half the step if
ngspice stops with "timestep too small" and records the settings used.
The reference spur is estimated from the 40 MHz component of VC in lock (narrow-band FM:
`20 log10(Kvco Vm / (2 fref))`).

## Transistor-level lock (`make pll-lock-tr`, CI `make pll-lock-tr-short`)

`lo8_pll` with the four-core ring at TT (N = 58, code from the channel plan), the ring started
from a noisy supply ramp (as its own bench), divider held in reset until 95 ns, reference from
100 ns. The short form runs 150 ns of loop and checks that the frequency moves toward N x fref
and VC moves the matching way (`pull_ok`). The full run is a benchmark (wall time and settings
in reports/pll_lock_tr.json).

## Results (TT unless stated; the reports are the source, numbers here as of the last run)

| what | result | report |
|---|---|---|
| loop | fc 2.0 MHz, PM 60 deg at the design Kvco; linear lock <= 1.0 us | pll_design.json |
| CP mismatch, 45 corners | <= 0.16 % | pll_cp.json |
| CP mismatch, 40 MC x 2 conditions | worst 1.47 % (sigma 0.67 % at TT) -> cp_mismatch PASS (limit 5 %) | pll_cp.json |
| planted fault (PMOS m 8 -> 9) | 12.65 %, only cp_mismatch flips PASS -> FAIL | pll_cp_fault.json |
| behavioural lock N = 56/57/58 | 1.45 / 1.38 / 2.33 us (CI run, 3 us; the 6 us run before the last tuning-report change: 1.45 / 1.80 / 1.60 us); N = 58 keeps a +-50-90 ppm wobble of the 4-period gate after lock, close to the 100 ppm line | pll_lock_behav.json, .png |
| reference spur (behavioural, from VC ripple) | about -70 dBc | pll_lock_behav.json |
| divider + buffer | /56.000, /57.007, /58.000 at 2.24/2.28/2.32 GHz; 1.7 mA + 1.3 mA | pll_div.json |
| PLL current | 3.4 mA (PFD+CP 0.40, divider 1.70, buffer 1.32) | pll_current.json |

Open points:

- lock_time (transistor oscillator): NOT MEASURED. The transistor loop (ring + 29-flop divider
  + buffer + PFD/CP) runs at the 5 ps step forced by the bench noise sources. The short window
  (`make pll-lock-tr-short`: 200 ns simulated, 100 ns of loop, one thread) had not finished after
  26 min on two cores of this shared machine (load 9-13 on 8 cores) and was stopped, so neither
  the pull direction nor the benchmark exist yet, and the short window is not part of `pll-ci`.
  Untried speed-ups: noise sources only during start-up (pwl-gated trnoise) so the step can grow
  once the ring runs, several threads, a lighter divider bench model for the benchmark.
- ref_spur is from the behavioural run (model VCO, transistor PFD/CP/filter), not the
  transistor oscillator.
- The divider is verified at TT only; the slow corner run (`python -m vuoct8.pll_tr div
  --corner slow`) is still to do, and with it the question of an own first divide stage.
- The buffer's current (1.3 mA, eight units of which seven are dummies for equal loading) is the
  largest single item after the divider; its units are not yet sized for minimum power.

## CI cost (taskset -c 0,1 on this shared machine, load 9-13 on 8 cores)

`pll-ci` = pll_design (5 s) + cp-short (25 s) + behavioural lock, three channels, 3 us (719 s);
`faults-pll` 17 s. About 12.5 min, over the 10 min budget: the behavioural runs take ~220-440 s
each on a loaded core. If the budget must hold, run one channel in CI (`--n 58`) and the three in
`make pll-lock-behav`.
