# CI time

The customer's table holds CI to 60 minutes on a two-core machine (row `ci_time`); we hold it
to 45 (row `ci_time_ours`), and a CI run past 120 minutes does not land. Both rows read
`reports/ci_2core.json`, written by `make ci-2core` (`tools/ci_2core.py`): a clean clone of
HEAD runs `bash .ci/run` under `taskset -c 0,1` and `/usr/bin/time -v`, with `CI=true` and an
empty `HOME`. The report records the commit, the cores the run saw (`nproc` inside the pinned
run), wall and CPU seconds, each `make test` step's wall and CPU seconds (bash's `time` around
each step), each oscillator bench's runs, CPU and simulated time (the clone's
`reports/speed.json`), the pytest line and the exit status. It is stamped with the digest of
every design set, so it is stale for any other design; a run that ended red, was killed or
lacks its time summary is partial and never a pass of either row, however fast.

## Before issue 35

Issue 35 quotes a clean clone of 854dffc, `bash .ci/run` pinned to two cores with an empty
`HOME`: 52:39 of wall, 92 minutes of CPU; `ci-osc` 2156 s (the tuning corners 632, 8 phase
samples 409, 8 start-up samples about 810), `pll-ci` 215, `faults-osc` 172, `layout-ci` 165,
`ldo-ci` 104, the other faults 89, `handover-ci` 7, pytest 236. The landing CI of that commit
took 3985 s on eight cores. These figures are the issue's; no report of that run is in the tree.

## Profile on two cores

`make ci-2core` started 03:34 UTC on 18 December 2026 on commit 3e8befe (its log parsed again at 05:16 UTC to stamp the report with the design the run ended on, so the stamp has no run id), 2 cores (CPUs 0-1), Python 3.11.7: wall 5996.0 s, CPU 10124.73 s, exit 2; pytest: 2 failed, 966 passed, 1 warning in 602.50s (0:10:02).

| step | wall s | CPU s |
|---|---:|---:|
| ci-osc | 3483 | 6550.0 |
| layout-ci | 423 | 615.31 |
| ldo-ci | 287 | 566.77 |
| pll-ci | 538 | 811.15 |
| faults-osc | 352 | 590.95 |
| faults-layout | 159 | 158.11 |
| faults-ldo | 67 | 124.43 |
| faults-pll | 23 | 34.55 |
| handover-ci | 19 | 19.23 |
| pytest | 605 | 614.98 |
| make test in all | 5960 | |

| bench (ci-osc) | runs | jobs | wall s | CPU s | simulated ns | CPU s per simulated ns |
|---|---:|---:|---:|---:|---:|---:|
| corners_short | 12 | 2 | 750 | 1399 | 1506 | 0.929 |
| mc_phase_short | 8 | 2 | 882 | 1762 | 1440 | 1.224 |
| mc_startup_short | 8 | 2 | 1077 | 2132 | 1760 | 1.211 |
| trend | 5 | 2 | 750 | 1260 | 900 | 1.400 |

The run ended red: two tests failed. `test_ldo.py::test_fault_caught` asserted that the
design's regulator row passes or is partial, while the regulator's long run (not part of CI)
read stale after this issue's changes to the digest and the measuring code; it now reads that
long run as the other long-run tests do (`long_report`: a stale long run is an unmet row, and
the row's status then says so). `test_main_job.py` found the clean clone's unmet list (the
committed reports, written before this issue) different from the run's own: the reports of
this run are committed since (369d0c3). The steps' times are those of the CI as it stands.

For comparison, issue 35 quotes the 2-core run of 854dffc on the machine it was measured on
(see "Before issue 35"): its `layout-ci` and `ldo-ci` took 165 and 104 s, where this run, on
this machine, took 423 and 287 s for the same steps (what they simulate did not change): this
machine runs those steps 2.6 to 2.8 times slower.

## Where the time went, and what changed

Costs measured on this machine (issue 35's session), one ngspice thread a run:

- **A ring transient costs by the nanosecond it oscillates.** The noisy-ramp benches spend
  their first ~85 ns with the bias coming up and no oscillation (few iterations at the bench's
  10 ps step), then about 1.3 s of CPU per oscillating nanosecond: a 30 ns run from the
  operating point, oscillating throughout, took 41 s alone (`make jobs-throughput`), 30858
  Newton iterations over 6307 accepted and 2711 rejected time points (the same deck with
  `rusage all`, a scratch run). The rejected points come from the circuit itself: with the
  bench noise scaled to zero the counts were the same (30794 / 6304 / 2743).
- **The slow corner's tuning runs waited 460 ns** for the first window (a margin from the ring
  of before issue 25, which reached its swing at ~330 ns there); since issue 25's bias every
  start-up sample at ss/wcs/125 C/0.9 V reaches 90 % of its swing by 90 ns. The first window
  of the noisy start now ends at the start-up row's limit, 200 ns, at every corner
  (`charz.T_FIRST_RAMP`).
- **The three codes other than the nominal one** give only their tuning range, yet each ran
  the whole noisy start (200 ns, 110 of them oscillating). They now start from the operating
  point, as the full set does (`charz.cheap_start`), with the first window ending at 70 ns
  (`charz.T_FIRST_OP_CI`): 84 ns a run. The cheap start's f settles with VBT (time constant
  15-20 ns): settling runs (scratch, `charz.settle_run`, VTUNE 0.3 V held 120 ns) at tt,
  slow and fast, code 0, read f 0.20 / 0.14 / 0.03 % above its value at 115 ns in the full set's
  first window (ten periods from 25 ns) and 0.02 / 0.03 / 0.00 % from 60 ns. The nominal code
  keeps the noisy ramp: its run gives the corner's start-up, whole-transient stress and every
  figure.
- **The start-up samples ran 400 ns** while the row needs the limit (200 ns) plus the window
  that measures the final swing (20 ns): the run now stops at 220 ns (`charz.STARTUP_T`). A
  sample that has not reached 90 % of its swing by 200 ns still fails the row.

All three are held by `reports/bench_compare.json` (`make bench-compare`,
`vuoct8/bench_compare.py`, tests/test_bench_compare.py): the old and the new form on the same
seeds, every figure within the issue's tolerances (f 0.1 %, adjacent-phase error 0.1 deg,
start-up 5 ns, current 1 %, swing 2 %; ours: stress and IREF headroom 1 %). Its run
(20261218T030400Z-19264, `make bench-compare REUSE=1`: 22 tuning runs whose decks were the same
text were read back from the first comparison run of the same session, 02:10-02:38 UTC) found
69 comparisons within their tolerances:

- tuning windows, 3 corners x 4 codes: the new form within 0.026 % of the old in f (largest
  +0.0256 %, slow code 0 at VTUNE 0.3 V; the nominal code at tt and fast is the same deck in
  both forms and ran once);
- the nominal code at the slow corner (200 against 460 ns): adjacent-phase error 0.300 -> 0.284
  deg, current -0.03 %, swing -0.10 %, whole-transient stress 1.1247 -> 1.1225 V;
- start-up, 8 samples, 220 against 400 ns: every sample 0.44-0.45 ns earlier (87.7 against
  88.1 ns for seed 1), since the final swing measured at 200-220 ns is 0.22-0.28 % below the
  one at 375-400 ns; the IREF headroom within 0.03 %;
- cost of the compared benches: 3307 CPU-s against 7116 in the old form (6 jobs side by side).

Measured and **not adopted**:

- the cheap start with the full set's first window (ten periods from 25 ns) for the other
  codes: up to 0.198 % above the noisy start (tt code 0, VTUNE 0.3 V), past the 0.1 %
  tolerance (the report's `candidate_cheap_start`). The full set (`make corners`) still
  measures there; issue 40 reruns it;
- a shorter phase-error bench (stop at 140 or 120 ns instead of 180 ns, window 20 ns): the
  worst adjacent-phase error of seeds 1-3 moved by up to 0.16 deg (scratch runs), past the
  0.1 deg tolerance: the error wanders with the bench noise from window to window;
- `method=trap` instead of gear on the 8 phase samples (scratch runs): about 40 % less CPU,
  but f 0.10 % higher (2.2514 against 2.2491 GHz, seed 1) and the worst adjacent-phase error
  up to 0.24 deg apart (seed 1: 1.255 against 1.495 deg), both past their tolerances;
  `reltol=2e-3` (25 % fewer iterations on the 30 ns run) was not compared;
- the noise file at a 50 ps spacing instead of 10 ps: the same cost (31120 against 30858
  iterations for the 30 ns run; scratch run), so nothing to gain.

No sample count was cut: CI runs the same 8 phase and 8 start-up samples, the three CI corners
with all four codes, every planted fault and the hand-over checks.

## Why the budget is not met on this machine {#budget}

On this machine the CI on two cores took 99.9 minutes (the run above): past our 45 and the
customer's 60, so both rows `ci_time` and `ci_time_ours` stand in the unmet list with that
figure. What the figures say:

- The oscillator's CI form alone took 3483 s of wall on two cores (6550 CPU-s): tuning 750 s,
  8 phase samples 882 s, 8 start-up samples 1077 s, the trend's 5 points 750 s. Every one of
  these runs is a ring transient, at 0.9-1.4 CPU-s per simulated ns here (1.3 s per ns while
  the ring oscillates). Issue 35 quotes 0.4 s per ns "on a quiet core" of the machine it was
  measured on; the layout and regulator steps above ran 2.6-2.8 times slower here. On that
  machine this CI would take about 37 minutes (5996 s / 2.7) if every step scaled alike (an
  estimate, not a run).
- What this issue changed cut the compared benches from 7116 to 3307 CPU-s (same seeds, same
  figures within tolerance). What is left cannot be cut by the same means: the phase-error
  benches (the 8 samples and the trend, 3022 CPU-s together) measure a figure that wanders by
  0.1-0.2 deg with the position of its 20 ns window (seeds 1-3, windows 20 and 40 ns apart) and
  with the integration method (trap against gear, up to 0.24 deg), so no shorter run or other
  solver setting can be held to the issue's 0.1 deg; the start-up samples already stop at the
  limit plus the final-swing window; the tuning runs already start from the operating point
  where the figure allows it.
- The steps other than the oscillator's took 2473 s of wall here (layout 423, regulator 287,
  PLL 538, faults 601, hand-over 19, pytest 605); this issue changed none of their benches
  but the start-up fault's run, which stops at 220 ns as the start-up bench does.

What would meet the budget, each for an issue of its own: a sample count cut where a long
run holds the row (once issue 40 has rerun the 40-sample Monte Carlo runs, the CI set of 8
phase and 8 start-up samples could shrink, the README saying so); a tolerance for the phase
error set from its own repeatability, which would let the trend and the phase samples run
shorter or under trap (about 40 % less CPU, but f then moves 0.10 %, at the 0.1 % limit); or a
faster machine.

## Job count

`make jobs-throughput` (`vuoct8/throughput.py`, run 20261218T024430Z-17174, this machine with 8 cores; the load average before each batch, 2.4-4.1 from runs winding down, is in the report): N copies of one 30 ns ring transient (TT, started from the operating point, so it oscillates throughout) start together, one thread each.

| jobs | wall s | s a run (mean) | a run against one alone | ring transients a minute |
|---:|---:|---:|---:|---:|
| 1 | 40.9 | 40.9 | 1.00 | 1.47 |
| 2 | 42.1 | 41.9 | 1.02 | 2.85 |
| 4 | 41.9 | 41.4 | 1.01 | 5.73 |
| 6 | 52.7 | 46.5 | 1.14 | 6.83 |
| 8 | 58.5 | 54.6 | 1.34 | 8.21 |

The throughput rose with every job up to eight, the whole machine: a run among eight took 1.34 times as long as alone, so eight runs side by side still finish 5.6 times sooner than one after another. Earlier sessions saw a run among eight take three times as long as alone (the shared notes "SG13G2 flow facts, measured on the machines the project runs on", section ngspice); a first pass of this measurement in this session, while two helpers installed packages and ran tests, gave 6.67 runs a minute at eight jobs against 7.05 at six (scratch run, not kept). On a quiet machine the contention is small. The job count is one run a core (the cores this process may use: `nproc` in make, `os.sched_getaffinity` in Python, so `taskset -c 0,1` gives 2), at most JOBS_MAX = 8 (`Makefile`, `vuoct8/parallel.py`), the largest count measured.

## One thread a run, no limit in seconds

Every ngspice run is single-threaded (`vuoct8/spice.py` pins `num_threads=1` and
`OMP_NUM_THREADS=1`, with no parameter to raise it): thread counts made results and times
depend on the machine, and parallel runs use the cores better. No run has a limit in seconds:
a run is bounded by its simulated time and steps, written in its deck; a run that fails is
reported failed, never rerun with other settings (`pll_lock behav` used to rerun a failed
channel with gear and a halved step: removed). Magic, OpenROAD and KLayout runs have no
time-out either; CI's own limit is the bound.

## The digest and the Python version

`vuoct8/report.py` digests a Python file as a canonical form of its syntax tree of its own
(class names and fields, without empty fields, docstrings or positions): `ast.dump`'s text
differs between Python 3.11 and 3.13, so under the other Python every report read stale.
`tests/test_digest.py` computes every digest under the venv's 3.11 and under
`/usr/bin/python3.13` and fails if one differs (or if either Python is missing).

Checked in this session (scratch runs, not committed): two fresh clones of 3e8befe, one with
`python3` the pyenv 3.11.7, one with only `/usr/bin/python3` (3.13.5) on `PATH`; in each,
`tools/setup.sh` made `.venv` from that Python and `make` (the main job) ended with exit 0,
f 2.2507 GHz at TT in both, and the same unmet list, row by row, from `make` and from `make
unmet` (73 rows then: the committed reports were those of before this issue).

**Eight cores, Python 3.13 alone.** A clean clone of 369d0c3 (the reports of the two-core run
committed, test_ldo's fault test mended), `bash .ci/run` with `CI=true`, an empty `HOME` and a
`PATH` whose only `python3` is `/usr/bin/python3` (3.13.5), all eight cores (scratch run of this
session, started 05:16 UTC; its log is not committed): green, 968 passed and 0 failed, wall
49:49, CPU 9519 s; steps ci-osc 1164 s, layout-ci 236, ldo-ci 128, pll-ci 457, faults-osc 189,
faults-layout 134, faults-ldo 48, faults-pll 15, handover-ci 18, pytest 572. So CI on eight
cores took half the two-core run's wall; it is still past the budget, since pytest, the layout
and the PLL's transistor windows run on one or two cores whatever the machine has. The commits
after 369d0c3 change documentation, the spec table's `by` fields and a comment, no design file
(the design digest is the same).

## Since issue 36

* The ring bench's phase measure averages every crossing of the window (the bench prints each
  output's mean crossing time to 12 digits; `vuoct8/ring.py averaged_lags`): a few hundred
  more `meas` lines in each ring run, no more simulated time. Every oscillator report of the CI
  forms was rerun for it (`make test` on a clean clone of df8a2b1, eight cores, four jobs; not
  timed as a CI run).
* `tests/test_floorplan.py` runs one ring transient of its own (the chosen floorplan's TT run,
  260 ns, one thread) to hold the study's figure against it, and rebuilds that candidate's K
  matrix: about 4 minutes more of pytest on one core.
* `make ci-2core` on a clean clone of 97d3c0d (run 20261218T082647Z-31258, 08:26-09:09 UTC on
  18 December 2026): **green, 2568 s = 42.8 min** on two cores (995 passed), within our 45 and
  the customer's 60 minutes; rows ci_time and ci_time_ours are met. Per step (wall s): ci-osc
  1355, layout-ci 168, ldo-ci 115, pll-ci 224, faults-osc 127, faults-layout 66, faults-ldo 25,
  faults-pll 8, handover-ci 7, pytest 454 (`python tools/ci_2core.py profile`).
* What changed against issue 35's 99.9 minutes is mostly the machine, not the work: the same
  steps ran about 2.5 times faster this time (ci-osc's ring transients took 0.40-0.52 CPU-s per
  simulated ns against about 1.3 in issue 35's run; layout-ci 168 s against 423, ldo-ci 115
  against 287, on unchanged code). #budget's analysis of a slow machine stands: on a machine
  as slow as issue 35's the same CI would take about 100 minutes again. The margin to 45
  minutes is 2.2 minutes.
* After a reorganisation of `vuoct8/floorplan.py` (no change to what it computes; the floorplan
  code is in this report's digest, so the run above went stale), `make ci-2core` on a clean clone
  of 0597e66 (run 20261218T100533Z-582, 10:05-10:52 UTC): **green, 2699.95 s = 45.0 min**, 0.05 s inside our 45
  minutes, within the customer's 60. Per step (wall s): ci-osc 1406, layout-ci 172, ldo-ci 122,
  pll-ci 232, faults-osc 132, faults-layout 80, faults-ldo 27, faults-pll 9, handover-ci 7,
  pytest 494. Every step ran a few per cent slower than at 97d3c0d on the same work: the
  machine's spread alone spans our budget's margin, so the row ci_time_ours is met by a hair,
  and a slower day will fail it.

## Since issue 37

* The planted faults are files (`tests/faults/`, 23 of them, docs/faults.md) planted by one
  runner, `tests/run_faults.py`, in one CI step `faults` (was faults-osc, faults-layout,
  faults-ldo, faults-pll). The step reruns one Monte Carlo sample for the C_PC and tail faults,
  the TT transient for the crossover, the pump's CI form, the regulator's loop bench alone
  (`ldo --short --part loop`), and one LVS per layout fault (11 of the ring, 6 of the pump, with
  the controls), one DRC table, the current and pair checks.
* `make ci-2core` on a clean clone of dfb00b0 (run 20261218T125722Z-12509, 12:57-13:44 UTC on
  18 December 2026): **green (1082 passed), 2830.04 s = 47.2 min** on two cores: within the
  customer's 60, past our 45. Per step (wall s): ci-osc 1370, layout-ci 178, ldo-ci 122, pll-ci
  252, faults 366 (627.5 s user CPU), handover-ci 7, pytest 516. Against 0597e66's run the four
  old fault steps took 248 s; the list is now longer (LVS sizes and ports, a net open, the pair
  rule's three) and the fault step 118 s longer.
* pytest ran on one core: `CPU s ~ wall s` (499 of 494 s at 0597e66) while the other core
  idled; its two longest files, the main job's clone (`tests/test_main_job.py`, ~165 s: `make`
  with its TT transient) and the floorplan's ring run (`tests/test_floorplan.py`, ~215 s), ran
  one after the other. Since then the unit tests run on JOBS workers with pytest-xdist
  (`-n $(JOBS) --dist loadfile`: each file whole on one worker, so a file's fixtures and its
  order stay as they were). Measured here on two CPUs (`taskset -c 2,3`, the same checkout,
  while nothing else ran): 280 s against 516 s in the run above. The fault step's controls now
  run once each however many faults name them (two controls were run twice).
* The CI recipe (Makefile, mk/*.mk, .ci/run, requirements.txt, tools/setup.sh,
  tools/ci_2core.py) is now a design set of its own, `ci`, in every report of ALL_SETS
  (ci_2core, datasheet): a CI time measured under another recipe reads stale, as dfb00b0's does
  now.
* `make ci-2core` on a clean clone of 0c22bd8 (pytest on two workers, controls once; run
  20261218T141215Z-9826, 14:12-14:57 UTC on 18 December 2026): **green (1082 passed), 2694.3 s
  = 44.9 min** on two cores, 5.7 s inside our 45 minutes, within the customer's 60; rows
  ci_time and ci_time_ours are met. Per step (wall s): ci-osc 1441, layout-ci 198, ldo-ci 126,
  pll-ci 245, faults 368 (653.8 s CPU), handover-ci 8, pytest 288 (546.3 s CPU: both cores
  busy). Every measuring step ran 2-11 % slower than in dfb00b0's run an hour before (ci-osc
  1441 against 1370 s on the same ring benches), so the pytest saving (228 s) was mostly eaten
  by the machine's spread: the margin is as thin as issue 36's, and a slower hour fails the row.
  Not tried: judging the spec faults in the runner's main process while the workers run (the
  design's own table, ~15-20 s, is computed before the pool starts), and one extraction shared
  by the four LVS runs of the ring's netlist patches (the kit's run_lvs.py re-extracts each time).

## Since issue 38

* The unit tests grew by issue 38's files (`tests/README.md`): `test_worst_orders_osc.py`,
  `test_worst_orders_ldo_pll.py`, `test_garbled_inputs.py` (pure Python, 2-6 s each when run
  alone on two CPUs while they were written), `test_layout_gates.py` (two runs of the kit's DRC
  deck, Metal1 table, on a GDS of a few lines: about 17 s alone on two CPUs) and
  `test_readme_lists.py` (under a second).
* `layout-ci` runs in the background beside `ldo-ci` and `pll-ci` (`CI_BESIDE` in the
  Makefile; its output is printed when it ends): on two cores each of the three left a core
  idle for minutes (at 0c22bd8: layout-ci 198 s of wall for 303 s of CPU, pll-ci 245 for 363,
  the PLL's one-channel lock alone on one core).
* `make ci-2core` on a clean clone of ff86d21 (run 20261218T223945Z-6553, 22:38-00:37 UTC on
  18-19 December 2026): **red, 7110 s = 118.5 min** on two cores (1412 passed, 1 failed), past
  the customer's 60 and our 45 minutes: rows ci_time and ci_time_ours FAIL. Per step (wall s):
  ci-osc 3920, ldo-ci 595 and pll-ci 799 in sequence with layout-ci 820 beside them, faults
  944, handover-ci 21, pytest 784. The failed test was the main job's (`test_main_job.py`):
  the committed `datasheet.json` had been written before the CI recipe changed (the recipe is
  a design set of the datasheet's digest), so the clean clone's `make` read it stale while the
  CI's own table, after handover-ci rewrote it, did not. The reports of that clone's run were
  committed after it (ec63998), so the committed set is the design's again.
* The machine, not the work, took most of the time: this session's machine ran the oscillator
  benches at 1.19 (tuning corners), 1.59 (phase samples), 1.00 (start-up samples) and 1.63
  (trend) CPU-s per simulated ns against 0.41, 0.55, 0.46 and 0.55 in 0c22bd8's run of the
  same benches (issue 37), so ci-osc took 3920 s against 1441 (2.72 times). Scaled by that
  factor, 0c22bd8's three measuring steps in sequence (569 s) would take about 1548 s here;
  with layout-ci beside they took 1394 s. Its pytest (288 s) would take about 783 s; with issue
  38's tests it took 784 s. These two comparisons are estimates from one run on each machine,
  not a measurement on one machine.
* During the last 13 minutes of that run (its pytest step) `make layout-core` and `make
  layout-cp` ran on CPUs 4-7 of the same machine; the two-core run's own CPUs were 0 and 1.
* Not measured this session: a two-core run on a machine as fast as issue 37's; a run of
  ec63998 on two cores. `bash .ci/run` on a clean clone of ec63998 on the eight cores of this
  machine (CI=true, empty HOME, 00:40-01:43 UTC): green, 1413 passed, 0 failed, 23 of 23
  faults caught, unmet 51; `make test` 3693 s (ci-osc to 01:13, ldo-ci 240 and pll-ci 562 s with
  layout-ci 405 s beside, pytest 667 s).
