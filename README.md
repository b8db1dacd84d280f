# vuoct8 -- an eight-phase 2.22-2.33 GHz LO on IHP SG13G2

Four capacitively coupled LC cores with dual tanks and adaptive bias feedback (after Jiang,
Noori, Dai, IEEE TMTT 2018), sized from the paper's equations and simulated with the kit's
models in ngspice. Needs: the IHP SG13G2 kit at `$PDK_ROOT/ihp-sg13g2` (whatever `$PDK`
says), ngspice on PATH, Python 3.10+, and `../shared` beside the clone (`make refs` copies the
reference documents that `../shared/references/SHA256SUMS` lists into `docs/references/` and
checks each copy; the customer's brief is found through `../shared/brief/SHA256SUMS`).

## Two commands

    make          # set up (.venv), size the core, simulate the ring at TT, print the spec table;
                  # its results go to build/main/ (the committed reports are left as they are:
                  # `git status` stays empty, tests/test_main_job.py)
    make test     # set up, then the CI run: every block's short form, all planted faults, the
                  # hand-over checks, unit tests; ends with the spec table and the unmet list

`make help` lists every target. Parallel runs take their job count from `nproc`.
`make unmet` prints the unmet list alone; `make release` refuses while it holds a row.

## The specification table and the unmet list

`spec/lo8_spec.yaml` is the only source of limits. A row of the customer's brief
(the document `../shared/brief/SHA256SUMS` lists) carries the brief's words verbatim (`customer`), the
brief's figure exactly (`limit`, `unit`) and its conditions (`at`); `tests/test_brief.py`
parses the brief and fails if any of them differs. A tighter check of ours is its own row,
marked `ours` with its reason. `make spec` (vuoct8/spec.py) judges every row in both columns,
schematic and extracted, and ends with `unmet: N`: one line per row and column that is not a
PASS, with its limit, figure, corner and source. A column is

- FAIL when a counted figure is past the limit (a partial run's figure already past it too:
  the items that failed cannot mend a worst);
- NOT MEASURED when a report or key it reads is missing;
- STALE when a report has no design digest, or one that differs from the design in use: the
  netlists and benches, and the Python that fills the benches and turns their waveforms into
  figures (each set's entry modules and the vuoct8 modules they import; a Python file as its
  syntax tree without docstrings, so a reworded comment stales nothing). The digest was checked
  to be the same under Python 3.11 and 3.13 (`tests/test_digest.py`). `vuoct8/report.py`
  stamps every report when it is written; a section written by one step of a flow (the
  layout's DRC, LVS, rules, current density) carries its own stamp; a report computed from
  others is stale as soon as one of them is not fresh now (a planted fault's run writes its
  reports in its own patched copy of the tree: stamped against that copy, they are never read
  as the design's);
- PARTIAL when the run says it did not complete: a transient stopped early, or a bench,
  corner or sample that failed, did not oscillate or lacks a measurement (named in the
  source; one NaN-aware worst function, `vuoct8/worst.py`, serves every summary);
- INVALID for NaN, None, text, a boolean (a flag is written 1 or 0), a count that is not a
  non-negative whole number, or an inf on the passing side (+inf past a max, "never", fails);
- OFF CONDITIONS when the sources do not show they ran where the row says
  (`vuoct8/spec_sources.py`: "every corner" reads the full corner set, "40 samples" a
  40-sample run, the start-up row a run at 0.9 V, ss, 125 C, and each report's recorded
  conditions match the row's `at`);
- NOT BUILT for a figure that has no bench yet (Phase 2, the extracted charge pump, the
  transistor lock on the extracted core, the whole LO laid out as one macro).

`make spec` exits non-zero only on a judging error (a malformed table: the table has a
schema, a YAML error names its line and column; an unreadable report). CI passes while the
list holds rows; no release is cut while it holds any. Each source says "this run" (written by
this `make` invocation) or "committed" (a report in the tree whose digest matches).

## Where things are

- `spec/lo8_spec.yaml` -- the specification table (the only source of limits); `make spec`
  prints it against the measured results (schematic column, and the extracted column from
  `reports/*_pex.json`) and writes `reports/spec.json` (`build/main/spec.json` under `make`).
- `blocks/<cell>/{netlist,benches,layout,spec}` -- one folder per block: `lo8_ring` (the
  LO; its LEF in `layout/`), `lo8_core` (unit core), `lo8_bias` (with the soft start),
  `lo8_aac` (amplitude loop), `lo8_ind` (our inductor2 model), `lo8_ldo` (regulator), the PLL
  blocks `lo8_{pfd,cp,lf,div,buf,pll}`, and the Verilog-A views `lo8_vco_va` (PLL bench VCO)
  and `lo8_lo_va` (the LO's model for users).
- `vuoct8/` -- the Python: `theory/` (the paper's equations), `inductor.py`, `design.py`
  (`make size`), `ring.py`, `tt.py`, `charz.py` (benches), `ldo.py`, `pll_*.py`, `layout/`
  (laygo2 technology, templates, router, checks, flow), `pex.py`, `lef.py`, `lo_model.py`,
  `datasheet.py`, `spec.py`; `bench_compare.py` (a CI bench against its old form, `make
  bench-compare`), `throughput.py` (runs a minute against the job count, `make
  jobs-throughput`), `parallel.py` (the job count); `tools/ci_2core.py` (`make ci-2core`).
- `docs/` -- `theory.md`, `inductor.md`, `hand-analysis.md` (the limits and their reasons),
  `aac.md` (amplitude loop and soft start), `ldo.md`, `pll.md`, `layout.md`, `handover.md`
  (extraction, LEF, model, datasheet), `pins.md`, `faults.md` (the planted faults), `ci.md` (CI time: the profile, the job
  count, the benches made cheaper and how they were compared), and the generated
  `lo8_datasheet.md`.
- `reports/` -- generated results and plots (committed small views, regenerated by `make test`
  and the long-run targets; `make` writes to `build/main/` instead).
- `tests/` -- the unit tests (`make test` runs them last), and the planted faults: one file each
  in `tests/faults/` (patches and KLayout scripts, each opening with its "deliberate test bug"
  lines), planted in copies by `tests/run_faults.py` (`make faults`; `docs/faults.md`). The
  product holds no fault switch. `tests/README.md` lists, for each worst value the table judges,
  each check over several items and each gate, the tests that hold it (issue 38).

## State of the work

`make unmet` is the state of the work: every figure below names the run that made it, and
counts only while `make spec` says so. Since issue 23 the design digest covers the Python that
measures as well as the netlists and benches, so every report written before it reads STALE.
Issue 23's session reran the CI forms (`make test`), the layouts (ring, core, charge pump, with
the planted layout faults), the extraction with the extracted CI forms (TT and both extremes,
8 Monte Carlo samples, eq. (26)), the regulator's full set (ss/wcs/-40 C still does not
converge: its rows are unmet, `docs/ldo.md`), the charge pump's 40 samples and the
behavioural lock; the full corner set, the 40-sample Monte Carlo runs (schematic and
extracted), the regulator-fed ring, the transistor lock and the two-core CI timing were not
rerun and stand in the unmet list as stale until the issues that take them (25, 24, 30) rerun
them. The paragraphs below are the earlier sessions' and quote the figures of those runs.

Since issue 35 every report written before it reads STALE: the digest has a new form (the
same under Python 3.11 and 3.13) and the measuring code changed (one thread a run, no limit in
seconds, one read path, the CI benches' simulated time). The CI forms, planted faults and
hand-over checks were rerun by `make ci-2core` on 3e8befe and their reports committed
(369d0c3; unmet 53). The long runs were not rerun, and the unmet list names the open issue
that reruns each: the full corner set, the 135 points, both 40-sample Monte Carlo runs (issue
40); the extracted benches and the LO's layout (41); the charge pump's layout and 40 samples
(42); the PLL's long forms and the transistor lock (43); the regulator's full set and the
regulator-fed ring (44). The whole LO as one macro (issue 19 then) and Phase 2 have no open
issue.

Issue 36 (`docs/layout.md#floorplan-study`): `make floorplan` places the sixteen coils of
eleven candidate floorplans, computes their K matrices and areas, and runs the schematic ring
with the coupling (run 20261218T094710Z-32086, `reports/floorplan.md`). Today's grid reads
16.2 deg of adjacent-phase error with the coils' K; floorplans that the ring's symmetry maps
onto itself read 0.17-0.41 deg. The decision: a 4 x 4 grid that a quarter turn carries onto
itself, with 3-turn 8 um coils, about 1.30 mm2 for the ring, 0.41 deg at TT (worst of four
runs), 0.30 slow, 0.47 fast, at 4.6 dB more eq. (26) phase noise than today's coil
(-123.7 dBc/Hz). The layout issue draws it (41), the tuning issue sizes around it (40). The
ring bench now averages every crossing of its window (scatter 0.02 deg a link against
0.08 deg for one crossing), the CI forms were rerun on it and their reports committed; the
ring's floor without coupling (0.17 deg) is the amplitude loop sensing core 1 alone (0.03 deg
when it senses every core, a study netlist). `_d_for_l` and MP2's fingers were mended. The
long runs stay stale for issue 40, the extracted ones for 41.

Issue 37 (`docs/faults.md`): the planted faults are files in `tests/faults/` (23: the
customer's four, the crossover, a net opened, a net shorted, a spacing cut and a device
mis-sized in the layout, the current-density and pair-rule faults, the regulator's compensation,
one device's W and L past the LVS tolerance in the ring and the pump, two ports swapped in the
`.subckt` line and in the pin labels), planted by `tests/run_faults.py` in copies; the product
holds no fault switch (a test reads it for one). LVS now sees pin order (a declared port order
per block, `vuoct8/layout/ports.py`) and its size tolerance is measured (`make lvs-tolerance`,
`docs/layout.md#lvs-tolerance`: the kit compares MOS W/L, cmim and rppd sizes to 1e-6 relative,
the coils to 5 %; our CDL's 5 nm snap makes a schematic change below 2.5 nm invisible). The
device fault is one finger 5 nm longer (was 40 nm). `make faults`, run 20261218T140444Z-4377:
23 of 23 caught, every control matched. CI on two cores (`make ci-2core`, clean clone of
0c22bd8, run 20261218T141215Z-9826): green in 44.9 minutes (2694.3 s), 5.7 s inside our 45; the
unit tests now run on JOBS workers (pytest-xdist), which paid for the longer fault list
(`docs/ci.md`, "Since issue 37"). Removing the switches changed measuring code, so the
long runs read STALE again: the full corner set, the 135 points and both 40-sample Monte Carlo
runs are the tuning issue's (40), the regulator's full set its issue's (44), the pump's 40
samples issue 42's; the unmet list names each.

Issue 38 (`tests/README.md`): every worst value the table judges or the datasheet prints is
tested on unequal inputs in both orders (`tests/test_worst_orders_osc.py`,
`tests/test_worst_orders_ldo_pll.py`); every check over several items has a case where one
item alone is just past its limit (tuning edges, current per core at 1.0 V, the eight pairs
with the wrap, start-up samples, the pump's mismatch over VCTRL and samples, device stress, a
Metal1 rule by one database unit, one LVS port, one net's current density); every gate is fed
its input removed and garbled (`tests/test_garbled_inputs.py`, `tests/test_layout_gates.py`).
Those tests found gates that passed or crashed on bad input, mended: the fault runner exited 0
on no fault file, ignored a misspelt header key and applied a patch cut at a file boundary
(patches now carry `# hunks: N`); `spice.parse_meas` read `85ns` as 85 and a cut exponent as
its mantissa; a failed measure in the ring bench ended a whole corner set or Monte Carlo run
with a traceback; `tt` and `trend` wrote a ring that did not oscillate as a complete report;
the current-density check passed a layout whose VDD label was renamed and rounded the width a
current needs to the nearest nm instead of up. The CI forms were rerun on the mended code
(make test, run 20261218T212153Z-18061; the same figures to 1e-9 but the behavioural lock's
spur, -85.16 against -85.39 dBc, whose loop filter's values differ at 1e-15 between
machines), and layout-core and layout-cp (LVS match, DRC 0). CI on two cores: `make ci-2core`
on a clean clone of ff86d21 (run 20261218T223945Z-6553) was red (a committed report written
before the CI recipe changed; recommitted since) in 118.5 minutes on a machine that ran the
ring benches 2.7 times slower than issue 37's (`docs/ci.md`, "Since issue 38"): rows ci_time
and ci_time_ours FAIL with it.

CI time since issue 36: `make ci-2core` on a clean clone of 97d3c0d ran green in 42.8 minutes
on two cores, and on 0597e66 (the same work, floorplan code reorganised) in 45.0 minutes
(2699.95 s, 0.05 s inside our budget; `reports/ci_2core.json`); the same steps ran about 2.5
times faster than in issue 35's run on this machine kind (`docs/ci.md`, "Since issue 36"), so
whether our 45 minutes hold depends on the machine's day.

CI time (issue 35, `docs/ci.md`): `make ci-2core` runs a clean clone of HEAD under `taskset -c
0,1` with an empty `HOME` and records the commit, the cores, wall and CPU seconds per step and
per oscillator bench (`reports/ci_2core.json`; rows ci_time and ci_time_ours, stale for any
other design). On this machine the clean clone of 3e8befe took 99.9 minutes on two cores
(`make ci-2core`, 03:34-05:14 UTC on 18 December 2026; red then, by two tests fixed since):
past both the customer's 60 and our 45, so the rows ci_time and ci_time_ours stand in the
unmet list; `docs/ci.md#budget` says why and what would meet them. On all eight cores, with
Python 3.13 as the only `python3`, a clean clone of 369d0c3 ran green in 49:49 (`docs/ci.md`). The CI benches changed
only in simulated time: the slow corner's first
tuning window ends at 200 ns (was 460 ns) and the start-up samples stop at 220 ns (was 400
ns), and the three codes other than the nominal one start from the operating point (first
window at 70 ns), all compared with their old forms on the same seeds (`reports/bench_compare.json`, every
figure within the issue's tolerances); no sample count was cut (CI still runs the three CI
corners with four codes, 8 phase and 8 start-up samples, every planted fault and the
hand-over checks). Every ngspice run is single-threaded and no run has a limit in seconds.
The job count is one run a core, at most 8 (`reports/jobs_throughput.json`). The design
digest is the same under Python 3.11 and 3.13 (`tests/test_digest.py`); fresh clones under
either print the same unmet list (`docs/ci.md`, checked on 3.11.7 and 3.13.5).

Since issue 12 the rows carry the customer's figures (8 mA per core at 1.0 V at the worst
corner, 2 degrees over 40 samples, 200 ns start-up, -115 dBc/Hz, 2.0 mm2): the current, the
start-up, the area, the tuning at every corner, the device stress and the extracted phase error
are not met and stand in the unmet list with their figures (the redesign is issues 15-20).
The figures below are those of the runs named; `make spec` says which still count.

- Milestone 1 (issue 2): resolved.
- Oscillator (issue 3, `make ci-osc`, `corners`, `mc`, `pn`, `pn-trnoise`,
  `speed`): sized with the layout's wiring C (bench-side estimate in the schematic benches); a
  soft start of the tail bias (`docs/aac.md`) keeps the fast-corner stress at 1.631 V (rating
  1.65 V). Against the customer's table: 9.61 mA per core at TT and 10.91 mA at the worst corner
  at 1.0 V (limit 8 mA), eq. (26) -133.4 dBc/Hz (limit -115: 18 dB to spend). Bench noise is drawn by numpy from a fixed seed (ngspice's trnoise
  ignores `setseed`), so Monte Carlo and the transient phase noise repeat. 40-sample MC:
  1.11 deg worst adjacent error (limit 2), slowest start-up 275 ns at ss/125 C/0.9 V (limit
  200 ns: not met). Both repeated in issue 12's session on this design. Transient phase
  noise (`docs/pn_trnoise.md`) 1.5-3 dB below eq. (26). Full corner set (`make corners`, 135
  corners x 4 codes, ~1.5 h wall with 5 jobs): its tuning runs start from the DC operating
  point with an eight-phase drive of the tanks (not a start-up claim; checked against the
  noisy start by `make corners-startcheck`, `docs/aac.md#cheap-start`). Tuning covers the band
  at 129 of 135 corners; the six others (bcs MIMs, slow/typical NMOS, 0.9-1.0 V) miss 2.22 GHz
  by 2.3-23.8 MHz, while the settled M1 stress exceeds 1.65 V at 22 corners at 1.1 V (worst
  1.79 V) and the current per core exceeds 10 mA at 25 (9 of them at 1.0 V, all -40 C; worst
  11.5 mA): open, with the fixes
  named in `docs/aac.md`. The rows `tuning`, `device_stress` and `i_core` read the full set
  (repeated in issue 12's session: the same 129 of 135, 1.792 V, 10.91 mA at 1.0 V), so all
  three FAIL and stand in the unmet list.
- Regulator (issue 4, `make ldo-ci`, `ldo`, `ldo-ring`, `ldo-options`): cascode
  compensation, 2.4 nF of MOS decoupling and a ripple feed-forward into the pass gate whose gain
  is a resistor ratio (constant-gm bias; `docs/ldo.md`, "Full-corner PSRR"). The rows are judged
  over the CI form (TT, slow, fast, hot, 8 MC) and the committed full run (45 corners x 3 rails,
  40 MC): PSRR at the 1.2 V rail now holds at all 45 conditions (worst -31.5 dB at 1 MHz,
  -21.0 dB at 40 MHz); the ring through the regulator pushes -1.06 MHz/V (-1.09 in the run
  before: its trnoise is not yet drawn from a fixed seed, issue 13), settled by a check that
  now resolves below its limit. Open: line regulation
  23.5 mV at fs/-40 C (row FAIL), one DC operating point of the full run that does not converge
  (ss/wcs/-40 C).
- PLL (issue 5, `make pll-ci`, `cp-mc`, `pll-lock-behav`, `pll-lock-behav-58`, `pll-lock-tr`,
  `pll-lock-tr-report`, `pll-div`, `pll-div-slow`): the loop is designed with the
  varactors' capacitance on VC measured from the oscillating ring (12.3 pF; pump 400 uA, R
  4.04 k, C1 87 pF); a divider of our own (TSPC /4/5 prescaler in front of a stdcell counter)
  divides right at ss/125 C/1.08 V; the transistor-level loop (ring, buffer, divider, PFD, CP,
  filter) reached lock in 0.60 us at TT, N = 58, in a run stopped at 2.54 of its 5.3 us
  (`reports/pll_lock_tr.json`, `make pll-lock-tr`): a partial run, so the row lock_time is
  unmet until a run reaches its end.
  Behavioural lock (Verilog-A VCO with the tuning port's C, transistor PFD/CP/filter, 0.1 ns
  step): 1.400 / 1.450 / 1.425 us for N = 56 / 57 / 58; CI locks N = 58 into its own report
  and runs a transistor short window from both sides.
- Layout (issue 6, `make layout-ci`, `layout`, `drc`, `lvs`, `layout-cp`, `layout-trim`): placed and routed on our laygo2 grids and templates; cores in a cyclic
  column order, identical routes per core (core 1's too), tank nets one track apart, dummy
  stubs on fixed isolated tracks trimmed to equal effective load; 2.91 mm2 (limit 2.0: not
  met); DRC 0 (full deck, no density), LVS match (182 devices), pair rule and current density
  (thin wires included) pass; six planted faults caught (a key device mis-sized since issue
  12: one cross-pair finger 40 nm longer, LVS mismatch against a matching control). The
  charge-pump layout (`make layout-cp`, LVS match, DRC 0) is not in CI (3.5 min); its report,
  repeated in issue 12's session, feeds the DRC and LVS rows.
- Hand-over (issue 7, `make wiring`, `pex`, `pex-rc`, `pex-rc-margin`, `pex-corners`, `pex-mc`,
  `pex-pn`, `pex-pll`, `pex-balance`, `lef`, `lo-model`, `datasheet`; `docs/handover.md`): Magic
  extraction with the coils as our pi model, the extracted column in the spec table, LEF read
  back by OpenROAD, Verilog-A LO model, generated datasheet. The tank is now sized with the
  layout's wiring C (`blocks/lo8_core/spec/lo8_core_wiring.json`, from the extraction; the
  schematic benches carry it as a bench-side estimate): the extracted ring runs at 2.260 GHz
  and passes f, phase order, eq. (26) and the tuning at the three CI corners; against the
  customer's table its MC phase error (4.14 deg worst over 40 fixed-seed samples, `make
  pex-mc40`; limit 2) and start-up (270 ns, limit 200) are not met;
  its adjacent-phase error is 3.5 deg at TT (6.6 deg fast, 4.5 slow; was 7.6 / 11.9 / 8.2 before the re-trim, docs/layout.md), still
  above the 1 deg design check (the couplings between tank nodes, and the pair gates' C, short
  of room for stubs), and the fast corner's stress is 1.669 V (1.614 settled). Resistance
  extraction (`make pex-rc`, on the layout before the re-trim): 1.15-1.31 ohm between each
  drain coil's lead and its devices, which, folded back as a lumped R, halves the extracted
  swing: the tank routes' via stacks must grow.