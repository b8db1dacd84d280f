# Hand-over (issue 7): extraction, LEF, Verilog-A view, datasheet

> Limits quoted on this page are those in force when each section was written. Since issue 12 the table carries the customer's figures (8 mA per core, 2 deg over 40 samples, 200 ns, -115 dBc/Hz, 2.0 mm2): `spec/lo8_spec.yaml` is the only source, and `make spec` lists what is not met.

Targets (mk/handover.mk): `make wiring`, `wiring-check`, `make pex`, `pex-kpex`, `pex-tt`, `pex-corners`, `pex-mc`, `pex-pn`, `pex-pll`,
`lef`, `lo-model`, `datasheet`. Code: `vuoct8/pex.py`, `vuoct8/lef.py`, `vuoct8/lo_model.py`,
`vuoct8/datasheet.py`; the extracted-netlist option lives in `vuoct8/ring.py` (`--netlist
extracted` of `vuoct8.tt`, `vuoct8.charz corners|mc|pn`, `vuoct8.pll_lock behav`).

## Order of a full hand-over run

    make layout            # build/layout/lo8_ring.{gds,cdl} + lo8_ring_nets.json (one point per routed net)
    make pex               # Magic -> build/pex/lo8_ring_pex.spice, reports/pex.json
    make pex-corners       # TT + both extremes with tuning -> reports/corner_*_pex.json, tt_pex.json
    make pex-mc pex-pn     # 8 fixed-seed MC samples, eq. (26) -> reports/mc_*_short_pex.json, pn_pex.json
    make pex-balance wiring-check   # C per tank node; is the sizing's wiring estimate still the layout's?
                           # (if not: make wiring size, then layout-trim and the runs above again)
    make pex-pll           # behavioural lock with the VCO fitted to the extracted tuning
    make lef lo-model      # blocks/lo8_ring/layout/lo8_ring.lef, blocks/lo8_lo_va/lo8_ring_va_params.spice
    make spec datasheet    # the table with both columns; docs/lo8_datasheet.md

Cost on this machine (shared, 2 jobs): `make pex` 20 s; `pex-corners` 19 min (188 s per run
against 84 s for the schematic: the extracted ring has 1335 more capacitors and 44 more nodes);
`pex-mc` 27 min (146 + 256 s per sample); `pex-pn`, `pex-pll` seconds.

## Extraction (`vuoct8/pex.py`)

* Tool: Magic 8.3 with the kit's `ihp-sg13g2.magicrc` (klayout-pex needs Python 3.12; the
  project's venv is 3.11 and Magic gives the same kit device calls, so Magic it is).
* The coils are not extracted: in a copy of the GDS every `inductor2` PCell instance is deleted
  (its TopMetal1 leads and via stacks below the PCell stay as wiring), each lead end is labelled
  with its net from the LVS netlist, and each coil comes back as our pi model
  (`blocks/lo8_ind`, subcircuit `inductor2`, parameters from the LVS netlist). So a coil's metal
  is counted once: its own C to the substrate and between turns are in the pi model.
* Every routed net is labelled with its schematic name (`build/layout/lo8_ring_nets.json`, one
  point per net, written by the layout build), so the extracted nodes keep the schematic's
  names (`CORE1/GP` -> `CORE1_GP`) and the benches' saves map one to one (`ring.pex_names`).
* Magic: `extract all`, `ext2spice cthresh 0` (every wiring C, to ground and coupling),
  fingers NOT merged by Magic (its merged area/perimeter values are wrong with M=); our writer
  merges parallel fingers into one device `w = sum, ng = count` as the schematic writes them and
  leaves `as/ad/ps/pd` to the kit model (the kit computes them for `ng` shared fingers, as for
  the schematic), so the difference between the two netlists is the wiring.
* Substrate = VSS (the p+ guard rings tie it there). 44 nodes that only capacitors reach
  (floating metal) get 1 Gohm to VSS for a DC path.
* Check (exit 1 on a difference): total MOS W per model and L, and the count of MIMs and
  resistors, against the LVS netlist. Now: 59 MOS (2771 fingers), 104 other devices, 16 coils,
  all equal to the schematic.
* Sanity run: `python -m vuoct8.pex --drop-caps` writes the same netlist without the wiring C
  (report `reports/pex_nocap.json`); `make pex-tt` on it gave 2.2691 GHz and 0.40 deg (schematic
  short TT: 2.2673 GHz, 0.30 deg): the extracted devices and the coil substitution reproduce
  the schematic; everything below is the wiring.
* Cross-check (`make pex-kpex`, reports/pex_kpex.json): klayout-pex 0.6.12, 2.5D engine, on
  the same prepared GDS (its own Python 3.12 venv in build/; 21 min on one thread). Per tank
  node it finds 0.75-1.00 of Magic's C (drains 340-395 fF against 445-521; C4P/C4N again the
  largest, 431/499 fF), total 12.2 pF against 13.1 pF. With kpex's numbers the drain tanks
  still get about +14 % C (about -7 % in frequency): the conclusions below hold with either tool.
* Resistance (`make pex-rc`, `make pex-rc-margin`, `vuoct8/pex_rc.py`, reports/pex_rc.json):
  Magic's `extresist` works when it is fed as its manual says: `extract do resistance`,
  `extract all`, `ext2sim`, then `extresist all` and `ext2spice extresist on` (the earlier try
  skipped ext2sim and got VDD only). It resolves 84 nets into 47058 resistors (the kit's
  Via1-4 at 9 ohm per cut, Metal1-5 88-110 mohm/sq, TopMetal1/2 18/11 mohm/sq). Too big to
  simulate with the ring (every MOS finger lands on its own node, so the 2771 fingers no longer
  merge), it is reduced by linear algebra to what the LC ring feels: the series resistance from
  each removed coil's lead to the net's device terminals shorted together (a lower bound of what
  the circulating current sees). A lead whose nearest network node is more than 5 um away is
  reported as not resolved (Magic lumps part of the net there) and gets no figure: now
  C1N, C1P, C2N.
  On the resized layout with the greedy stubs (before the re-trim of docs/layout.md; `make
  pex-rc`, `pex-rc-margin`, reports/pex_rc.json and tt_pexr.json were not rerun on the
  committed re-trimmed layout): drain tanks 1.15-1.31 ohm against w0 L = 27.5 ohm, resolved gate
  tanks 0.98-2.08 ohm. As a parallel loss beside the loaded tank that takes the worst drain's Q
  from 13.3 to 10.9: eq. (26) +1.7 dB, which the row (-133.1 extracted against -133)
  cannot absorb. The largest single drops are a 0.59 ohm strap to the MIM bank plate and via
  stacks of two to four cuts (4.5-9 ohm resistors) where tank routes change layer.
  Folded back as one lumped series R per resolved coil lead (`--write-netlist` ->
  build/pex/lo8_ring_pex_r.spice; VUOCT8_PEX_NETLIST selects it, reports `_pexr`), TT, 300 ns:
  lead R x 0.1: 2.2241 GHz, drain 0.519 V, 7.7 deg; x 0.5: 2.2232 GHz, 0.432 V,
  10.0 deg; x 1: 2.1993 GHz, 0.284 V, 12.5 deg (C-only extraction: 2.2234 GHz,
  0.534 V, 7.6 deg). The wiring R roughly halves the swing and costs 1 % of frequency: the tank
  routes need via arrays and straps sized for the tank current before the extracted rows can
  hold, and the start-up margin has to be re-checked with the R. On the layout before the
  resize three gate-tank leads were resolved with ~2.4 ohm and the lumped-R ring did not start
  at TT (an earlier run of this target). The supply IR drop is not reduced (Magic resolves VDD
  only partly: no network node within 36-93 um of two coil supply leads).

## What the extraction shows (reports/pex.json, corners_short_pex.md)

**Now: sized with the layout's wiring C (issue 7's blocking finding).** The layout's wiring C
is a design input: `make wiring` (vuoct8/wiring.py) takes the per-kind MEAN C of the extraction
(`reports/pex_balance.json`, `make pex-balance`: ground and coupling summed) into
`blocks/lo8_core/spec/lo8_core_wiring.json` (generated, committed, like `tank_trim.json`), and

* `make size` (vuoct8/design.py) counts it as a parasitic: drain wiring takes its share of C1
  from the fixed MIM, gate-tank wiring adds to Cx (C2 is solved for it), pair-gate wiring adds to
  the gate C of the coupling network; the bank nodes' wiring is in the bank's measured C (the
  cpar bench). Result: Cx 0.47 -> 1.03 pF, C2 8.40 -> 6.22 pF, the fixed C1 2.63 -> 1.29 pF per
  side (c2_w 74.8 -> 64.4 um, c1_w 20.9 -> 14.6 um); the coded model now lands within 0.1-1 % of
  the simulation (it was +1.9 % off without the wiring);
* the SCHEMATIC benches (ring transient, the core's tank-AC and start-up benches) put the same
  figures as bench-side capacitors to ground on the drains, gate-tank nodes, pair and tail
  gates, sources, R_PC's far side and the bank nodes (`{wire_caps}` in the bench, never an
  element of a block netlist; the extracted benches get none), so the schematic column carries
  the layout's load. Couplings between phases stay in the extracted column only.

What the wiring did to the oscillator besides the frequency (schematic with the estimate, before
any change): the tail-gate wiring (~0.1 pF each, behind R_b) lengthened the soft-start ramp and
cut the C_F class-C boost, the pair-gate wiring (~0.19 pF) the gate swing: TT swing 0.46 V at
180 ns (still rising; 0.52 V settled at 9.1 mA), eq. (26) short by ~0.8 dB, and the slow corner's
code 3 started at ~330 ns. Changed to hold the rows (docs/aac.md trade, tried on the TT bench with
a 360 ns envelope, `r_s_top` showed no effect since the loop is not active at TT): C_F 25 -> 36 fF
(the old C_F/(C_F + C_gs + C_wire) ratio), IREF 280 -> 300 uA, R_T 20.8 -> 13 kohm (a design
parameter now, `bias.r_t`). The slow corner's first tuning window moved 280 -> 460 ns and the MC
start-up bench 320 -> 400 ns (`charz.t_first`, `STARTUP_T`): code 3 at VTUNE 0.3 V (the most C)
was still growing at 360 ns.

Layout after the resize: the smaller MIM blocks changed the packing (band 148 um), so the stub
table was trimmed again. The greedy trim (stubs wherever the room was, equal sum of C) left
drain 517-564 fF (8.8 %), gate tank 395-455 fF (13.9 %), pair gate 191-205 fF (6.9 %) and 7.6 deg
at TT; it is the "before" column below. The committed table (`make layout-trim` with
`--fresh --iter 6 --damp 0.9 --reserved --phantom --halo --metric eff`, docs/layout.md "Symmetry"
and "Known state"): every core's own routes identical (core 1's too: the shared blocks are
obstacles in every column while the cores route), the tank nets one free track apart, stubs on
fixed isolated tracks (off other nets and blocks), the effective load (couplings weighted by the
partner's phase) made equal per side across the cores: drain 0.8 / 1.1 %, gate tank 0.6 / 7.7 %,
pair gate 9.6 / 15.6 % (P / N side; sum of C 11.4 / 15.8 / 19.6 %: the N drains carry the pair
gate's antiphase coupling in every core alike). 1639.8 x 1776.6 um, 2.91 mm2; DRC 0, LVS match,
pair rule, current density, five planted layout faults caught (then switches of the layout code; since issue 37 they are files in tests/faults/, planted by tests/run_faults.py). `make wiring-check`: drain mean
490 fF (+2.0 % on the sizing's 480 fF), pair gate 187 fF (-0.3 %), gate tank 391 fF (-8.5 %), the
inner nodes 7-25 % below the estimate (bank nodes most: the halo and the isolated stubs leave
less wiring there): exit 1, another size -> layout -> trim round is due (not run).

| | schematic + estimate (corners_short.md) | extracted (corners_short_pex.md) | extracted before the re-trim |
|---|---|---|---|
| TT f (code 2, 0.5 V) | 2.2505 GHz | 2.2601 GHz | 2.2234 GHz |
| TT adjacent error | 0.20 deg | 3.49 deg, right mode | 7.6 deg |
| TT swing, I/core | 0.563 V, 9.61 mA | 0.554 V, 9.71 mA | 0.534 V, 9.60 mA |
| eq. (26) | -133.4 dBc/Hz | -133.2 dBc/Hz | -133.1 dBc/Hz |
| fast: f, error, stress whole/settled | 2.2508 GHz, 0.28 deg, 1.631 / 1.607 V | 2.2583 GHz, 6.62 deg, 1.669 / 1.614 V | 2.2198 GHz, 11.9 deg, 1.676 / 1.635 V |
| slow: f, error | 2.2290 GHz, 0.34 deg, all four codes | 2.2370 GHz, 4.53 deg, all four codes | 2.1973 GHz, 8.2 deg; code 3 did not start by 460 ns |
| tuning covered tt / slow / fast | yes / yes / yes | yes / yes / yes | yes / NO / yes |
| MC, 8 samples: worst adjacent error / slowest start-up (slow corner) | 0.60 deg / 251 ns | 3.82 deg (2.91-3.82 over the 8 samples) / 245 ns, all start | 8.1 deg / 307 ns, all start |
| MC, 40 samples (`make mc`; extracted: `make pex-mc40`, reports/mc_phase_pex.json, mc_startup_pex.json) | 1.11 deg / 275 ns | 4.14 deg / 271 ns, all start | not run |

Still failing in the extracted column: the adjacent-phase error against the 1 deg design check
(TT 3.49 deg, worst corner fast 6.62 deg; the MC row, limit 5 deg, now passes at 3.82 deg) and
the fast corner's start-up stress (1.669 V against 1.65 V, settled 1.614 V; schematic 1.631 V).
`make spec`, extracted column: f_tt, f_model_err, gain_gd, phase_order, i_core, gate_peak,
adj_err_mc, startup_09, pn_1mhz, tuning and lock_time_behav (`make pex-pll`: N = 56/57/58 lock
with the VCO fitted to the extracted tuning, max step 0.1 ns, 1.375 / 1.475 / 1.400 us) pass; adj_err_tt and device_stress fail.
The schematic column passes every oscillator row with the wiring estimate in its benches.

Next for the phase error (with all wiring C dropped the extracted ring gave 0.49 deg,
`--drop-caps` above; the committed layout with every coupling C moved to ground 3.1 deg, with
its couplings as extracted 3.5-3.6 deg): room for the pair-gate stubs (15.6 % on the N side,
short of room inside the halo), C3N (7.7 %), the inner nodes (bank1 30 %), shields between tank
routes where the blocks' own Metal1-3 couple them, and core 1's amplitude-loop taps (OUT0-OUT4
43 fF against 17 fF in the other cores) mirrored on the other cores. Less wiring on the drains
and gate-tank nodes would also help: the varactor's gate fingers over its VTUNE straps (~155 fF
of each drain's ~490 fF).

The figures of the earlier layouts stay below for the record.

**Before (merged design: soft-start bias, cyclic column order, trimmed stubs):** drains 481-510
fF, gate-tank nodes 328-484 fF. TT 2.031 GHz in the right mode but 12.9 deg adjacent error; fast
2.047 GHz, 19.9 deg; slow does not oscillate; no corner covers the band; eq. (26) -132.3 dBc/Hz
(swing 0.45 V); no bank code reaches the PLL channels.

Wiring C per tank node (fF): drains OUT0..OUT7 445-521; gate-tank nodes C1P 297, C1N 354,
C2P 362, C2N 438, C3P 363, C3N 425, C4P 534, C4N 634. Largest partners of OUT0: VTUNE 157 fF
(the varactor's gate fingers over its VTUNE diffusion straps), VSS 137 fF. C4P-C4N couple
by 208 fF (the long parallel 4->1 crossover).

The drain tank resonates its 1.94 nH with about 2.5 pF per side, so 0.45-0.52 pF of wiring is
+18-20 % C, about -9 % in frequency. Measured on the extracted ring (short corner set):

| corner | f GHz | adj err deg | mode | tuning covered |
|---|---|---|---|---|
| tt | 2.0332 (schematic 2.2673) | 29.7 | wrong | no (codes 1.941-2.221 GHz) |
| slow | codes 1-3 do not oscillate | | | no |
| fast | 2.0395 | 26.2 | wrong | no |

Monte Carlo on the extracted ring (8 fixed seeds, `make pex-mc`): worst adjacent-phase error
22.8-24.6 deg in every sample (TT); at ss/wcs, 125 C, 0.9 V none of the 8 samples starts within
220 ns. Eq. (26) with the extracted swing (0.40 V/side against 0.55): -131.3 dBc/Hz. The
behavioural PLL lock (`make pex-pll`): no bank code reaches the channels 2.24-2.32 GHz, so no
channel locks (lock time +inf, reports/pll_lock_behav_pex.json).

Two separate causes, both for the layout/sizing owners (issues 3 and 6):
1. frequency: the sizing (`vuoct8/design.py`, "with measured parasitics") does not yet include
   the layout's wiring C; `reports/pex.json` `net_c_fF` gives it per tank node;
2. phase order: the four cores' tank nodes are loaded unequally (C4P/C4N +150-300 fF over the
   others, P/N of one core differ by up to 80 fF), i.e. the cores are detuned against each other
   by a few percent, more than the coupling holds; the crossover route is the largest term.

## LEF (`vuoct8/lef.py`, `make lef`)

Magic `lef write -hide` on the built GDS after the 14 pin labels are made ports in the
schematic's order with direction and use from docs/pins.md. Committed:
`blocks/lo8_ring/layout/lo8_ring.lef` (1639.85 x 1776.6 um, CLASS BLOCK, pins on Metal4 and
TopMetal2, obstructions on GatPoly..TopMetal2). `tests/test_lef.py` reads it into OpenROAD after
the kit's `sg13g2_tech.lef` and checks macro, size (against reports/layout.json), pins, their
direction/use and layers, obstructions; and that a LEF with a pin removed, a wrong direction or
a wrong size fails the check. The pins sit where the router labelled them (inside the macro,
under cut-outs of the Metal4 obstruction); edge pins for a tile are a layout (issue 6) item.

## Verilog-A view (`blocks/lo8_lo_va`, `vuoct8/lo_model.py`, `make lo-model`)

`lo8_ring_va`: the same 14 pins as lo8_ring. 1/f^2 linear in the bank code and quadratic in
VTUNE (an LC tank), eight outputs `vcm + amp cos(2 pi phase - lagk)`, supply current, IREF as a
resistor. Fitted (least squares) to the TT tuning windows of `reports/corner_tt_pex.json` when
it exists (else `corner_tt.json`); the card is `blocks/lo8_lo_va/lo8_ring_va_params.spice`.
The check compiles the model with OpenVAF and runs one ngspice transient with one instance
per characterised point: frequency within 0.5 % (now 0.29 % worst, extracted; 0.14 % schematic),
supply current within 1 %, each output's lag within 0.5 deg of the characterised lag.
`tests/test_lo_model.py` does the fit and the check, checks the committed card, and checks that
wrong parameters (bank or VTUNE term dropped, 2 % off in a0, 10 % off in current, one lag off
by 5 deg) fail. Not modelled: start-up, amplitude over corners, jitter. The PLL's lock bench
keeps its own `blocks/lo8_vco_va` (it holds the ideal divider, which OpenVAF cannot write as a
separate counter); `make pex-pll` fits that one to the extracted tuning.

## Datasheet (`vuoct8/datasheet.py`, `make datasheet`)

`docs/lo8_datasheet.md` and `docs/datasheet/*.png`, generated from reports/: summary
(schematic beside extracted), pinout (docs/pins.md + the LEF's pin shapes), the spec table
with customer / our limit / schematic / extracted columns, tuning curves (solid schematic,
dashed extracted), phase noise (eq. 26 lines and the trnoise fit), MC histograms, corner table,
layout picture, how to instantiate the block, its extracted netlist and the Verilog-A view.
`tests/test_datasheet.py` builds it in a temporary folder and checks sections, links, numbers
(the TT frequency of reports/tt.json, every spec row with its customer figure, the pins).

## Open

* Resistance: extracted and reduced to the tank series R (`make pex-rc`, above) and folded
  back only as one lumped R per coil lead (`make pex-rc-margin`); the supply IR drop is not
  reduced, and the extracted column of the spec table is still C-only.
* Phase noise on the extracted ring: `pn_pex` uses the extracted swing and frequency with the
  schematic core's tank Q and R (the tank AC bench cuts one schematic core); a tank bench on the
  extracted netlist is not written.
* The transistor-level PLL lock with the extracted ring, the CP on its own extracted layout
  (`pll_cp_pex`), `pll_current_pex`, `ldo_ring_pex`: not run (rows show NOT MEASURED).
