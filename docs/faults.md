# Planted faults (issue 37)

A planted fault is a deliberate test bug. Since issue 37 every one is a file in `tests/faults/`
(controls in `tests/faults/controls/`), and the product holds none: no switch, option or branch
in `vuoct8/`, `blocks/`, `mk/` or the Makefile plants one (`tests/test_faults.py::
test_no_fault_switch_in_the_product` reads every Python module's names, arguments, keywords and
strings, every Makefile line outside comments and every block file, and fails on one; its twin
`test_the_fault_grep_sees_a_switch` plants each kind of switch in a scratch module and requires
the grep to see it).

`make faults` runs `tests/run_faults.py`: each file is applied to a copy in its own run folder
(`build/faults/<name>/`), the check its header names runs there, and the check must fail.
CI runs the whole list on every `make test` (the step `faults`, after the measurements it is
judged against); a fault not caught, a patch that no longer applies, a script that finds no
place to plant, a command or a check that fails to run stops CI. The verdicts are
`reports/faults.json` (one entry a file) and `reports/faults.md`; the spec table reads each
`caught` in its rows `fault_*`.

## The files

Each file opens with the lines the runner parses:

    # DELIBERATE TEST BUG: a planted fault, not part of the design. tests/run_faults.py applies ...
    # damages: what it changes, with numbers
    # must fail: which check must fail, and why
    # check: <kind> <args>
    # run: <command>            (spec checks: the bench to rerun in the copy)
    # control: controls/<file>  (where there is one: the same check must pass on it)
    # hunks: <N>                (a .patch: how many hunks it holds; since issue 38)

Any other `# key:` line in the header is an error (a misspelt `control:` or `run:` would
otherwise drop the control or a command silently). A `.patch` whose hunk count differs from
its `hunks:` line is refused: `git apply` takes a patch cut short at a file or hunk boundary
without a word and would plant half the fault (`tests/test_garbled_inputs.py`).

A `.patch` is a unified diff that `git apply` takes at the root of a copy of the tracked tree
(with this run's `reports/`); a `.py` is a KLayout script `python <script> <in.gds> <out.gds>
<build_dir>` that edits a copy of the design's GDS.

| file | damages | check |
|---|---|---|
| cpc_cut.patch | C_PC of core 1 cut to 0.1 C_CC (customer) | `spec adj_err_mc exact`: one fixed-seed TT phase sample |
| crossover_removed.patch | the crossover 4->1 wired in phase (customer, netlist side) | `spec phase_order`: the CI form of the TT transient |
| tail_quartered.patch | M3/M4 of every core at a quarter of their width (customer) | `spec startup_09 exact`: one fixed-seed sample, slow corner, 0.9 V |
| cp_pmos_mis_sized.patch | the pump's XMPS m 32 -> 36 (customer) | `spec cp_mismatch exact`: the pump's CI form |
| ldo_cc_removed.patch | the regulator's compensation capacitor removed | `spec ldo_pm exact`: the regulator's loop-gain/PSRR bench (`ldo --short --part loop`) |
| layout_crossover_open.py | 4 um cut across the crossover's longest wire, C4P (customer, layout side; the brief's "net opened") | `lvs lo8_ring` |
| layout_net_open.py | 4 um cut across the tuning net's longest wire, VTUNE (the brief's "net opened", apart from the crossover) | `lvs lo8_ring` |
| layout_net_short.py | two adjacent wires of two nets bridged on one layer | `lvs lo8_ring` |
| layout_spacing_cut.py | a floating Metal3 piece 0.1 um from a Metal3 run | `drc lo8_ring metaln` |
| layout_device_mis_sized.py | one finger of core 1's cross pair 5 nm longer (twice the LVS setup's 2.5 nm tolerance; control: the same gate box at its own size) | `lvs lo8_ring` |
| layout_supply_neck.py | the VSS TopMetal2 ground bus necked to 1 um | `current lo8_ring VSS TopMetal2` |
| layout_thin_parallel.py | a thin VSS wire stacked onto the VSS TopMetal2 at a second point | `thin lo8_ring VSS` |
| pair_centroid_break.patch | the pair drawn A B A B (layout code) | `pair_rule centroid` |
| pair_guard_ring_gap.patch | the tap ring's right side left out (layout code) | `pair_rule ring` |
| pair_dummy_missing.patch | the row's right dummy left out (layout code) | `pair_rule dummies` |
| ring_w_past_tol.patch, ring_l_past_tol.patch | lo8_bias XMCL W or L +5 nm (twice the tolerance; control +1.25 nm) | `lvs lo8_ring` |
| cp_w_past_tol.patch, cp_l_past_tol.patch | lo8_cp XMPBI W or L +5 nm (control +1.25 nm) | `lvs lo8_cp` |
| ring_ports_swapped.patch, cp_ports_swapped.patch | two ports swapped in the `.subckt` line (IREF/VTUNE, UP/DN) | `lvs`: our pin-order check |
| ring_pin_labels_swapped.py, cp_pin_labels_swapped.py | the same two pin labels swapped in the GDS | `lvs` |

The tolerance the size faults are set against is in [docs/layout.md](layout.md#lvs-tolerance)
(measured: the kit compares MOS W/L, cmim area/perimeter and rppd w/l to 1e-6 relative and the
coil's w/s/d to 5 %; our CDL snaps schematic sizes to the 5 nm grid, so a schematic change
below 2.5 nm is rounded away).

## How each kind of check is judged

- `spec <row> [exact]`: the `run:` commands run in the patched copy (the copy's own code and
  netlists; its reports are stamped against the copy, so none can ever count for the design);
  the table is then judged on the copy's reports (`spec.evaluate(root=copy)`). Caught: the row
  FAILs and it did not on the design, or it failed there already and the fault moves a figure
  further past the limit (`caught_by_row`, `sources_moved`); with `exact`, no other row may
  flip to FAIL. A row the design already fails at +inf cannot be moved: such a fault is
  "masked", a listed miss whose row stays in the unmet list (none is today).
- `lvs <top>`: `vuoct8.layout.check.lvs` (the kit's deck and our pin-order check) must not
  match. A patch's LVS netlist is regenerated in the copy from the patched netlists (the
  layout's `..._DUM` dummy lines taken from the design's LVS netlist) and compared with the
  design's unpatched GDS; a script's GDS is compared with the design's LVS netlist.
- `drc <top> [table]`: the kit's DRC deck (the one table named) must report an error.
- `current` / `thin`: our current-density and thin-wire checks must fail on exactly the net
  (and layer) named, nothing else.
- `pair_rule <item>`: the pair built alone in the patched copy (`python -m
  vuoct8.layout.build`) must fail exactly that item of our pair rule.

The runner's own gates are in `tests/test_faults.py`: a header without a key or its first
line, a patch that does not apply or changes nothing, a script that plants nothing, a run
command or check that fails, and a control that fails its check each make the fault
not caught; each judge fails one item just past its limit while the rest pass.

## What it costs, and the runs

The spec faults rerun one Monte Carlo sample each (phase, start-up), the TT transient, the
pump's CI form and the regulator's loop bench; the LVS faults one LVS each (a control one more).
- `make test` on a clean clone of a29842b (eight cores, 8 jobs): the step `faults` took 104 s
  wall, 488 s of CPU; all 22 caught, every control passed (before layout_net_open was added).
- The committed `reports/faults.json` / `faults.md`: `make faults` in this checkout after the CI
  forms were copied back, run 20261218T140444Z-4377, 102.3 s on eight jobs: all 23 caught,
  every control passed (a control two faults name runs once). Its longest items: cpc_cut 97 s, crossover_removed 80 s, tail_quartered 54-57 s,
  ldo_cc_removed 48 s; an LVS of the ring 13-16 s, of the pump 5-6 s.
- The two-core CI time with this list: docs/ci.md, "Since issue 37".

In the spec faults the design's own rows cp_mismatch, adj_err_mc, startup_09 and ldo_pm read
STALE (their long runs, the 40-sample and full-corner reports, were not rerun since the
measuring code changed: issues 40, 42 and 44 rerun them); a fault is caught there when its row
FAILs in the copy (`caught_by_row`: a row that does not fail on the design and fails with the
fault).
