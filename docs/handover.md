# Hand-over (issue 7): extraction, LEF, Verilog-A view, datasheet

Targets (mk/handover.mk): `make pex`, `pex-kpex`, `pex-tt`, `pex-corners`, `pex-mc`, `pex-pn`, `pex-pll`,
`lef`, `lo-model`, `datasheet`. Code: `vuoct8/pex.py`, `vuoct8/lef.py`, `vuoct8/lo_model.py`,
`vuoct8/datasheet.py`; the extracted-netlist option lives in `vuoct8/ring.py` (`--netlist
extracted` of `vuoct8.tt`, `vuoct8.charz corners|mc|pn`, `vuoct8.pll_lock behav`).

## Order of a full hand-over run

    make layout            # build/layout/lo8_ring.{gds,cdl} + lo8_ring_nets.json (one point per routed net)
    make pex               # Magic -> build/pex/lo8_ring_pex.spice, reports/pex.json
    make pex-corners       # TT + both extremes with tuning -> reports/corner_*_pex.json, tt_pex.json
    make pex-mc pex-pn     # 8 fixed-seed MC samples, eq. (26) -> reports/mc_*_short_pex.json, pn_pex.json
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
* Resistance (`make pex-rc`, `vuoct8/pex_rc.py`, reports/pex_rc.json): Magic's `extresist`
  works when it is fed as its manual says: `extract do resistance`, `extract all`, `ext2sim`,
  then `extresist all` and `ext2spice extresist on` (the earlier try skipped ext2sim and got VDD
  only). It resolves 84 nets into 50 k resistors (the kit's Via1-4 at 9 ohm per cut, Metal1-5
  88-110 mohm/sq, TopMetal1/2 18/11 mohm/sq). Too big to simulate with the ring (every MOS
  finger lands on its own node, so 2771 fingers no longer merge), it is reduced by linear
  algebra to what the LC ring feels: the series resistance from each removed coil's lead to the
  net's device terminals shorted together (a lower bound of what the circulating current sees).
  On the merged layout: drain tanks 1.16-1.39 ohm against w0 L = 27.7 ohm, gate tanks
  0.98-2.39 ohm (the P sides about 2.4, the N sides 1.0). As a parallel loss beside the
  loaded tank (R_side 124 ohm) that takes Q from 13.1 to 10.7 on the worst drain: eq. (26)
  +1.8 dB, which the row (-133.1 against -133) cannot absorb. Where it goes: the largest
  single drops are via stacks of two to four cuts (4.5-9 ohm resistors) at the points where a
  tank route changes layer, and a 0.6 ohm strap to the MIM bank plate: the layout's RF paths
  need via arrays sized for the tank current, and the P-side gate-tank routes are 2.4x the
  N-side ones. Folded in as one lumped series R per coil lead (`python -m vuoct8.pex_rc
  --write-netlist` -> build/pex/lo8_ring_pex_r.spice; `make pex-rc-tt`, `make pex-rc-margin`,
  the choice travels in VUOCT8_PEX_NETLIST): at TT the C-only extracted ring oscillates
  (2.031 GHz, 260 ns form), with the lead R it does not (260 ns; and 300 ns at x 1 and x 0.5),
  with x 0.1 it does (2.031 GHz, drain 0.42 V): the extracted ring's start-up margin is smaller
  than half of the lead R it has. So before any resizing for the wiring C can hold, the tank
  routes need via arrays and widths sized for the tank current, and the start-up margin
  (gm against the loaded tank) must be re-checked with the extracted R. The supply IR drop is not reduced (Magic resolves
  VDD only partly: no network node within 36-93 um of two coil supply leads).

## What the extraction shows (reports/pex.json, corners_short_pex.md)

**Now (merged design: soft-start bias, cyclic column order, trimmed stubs; `make pex`,
`pex-corners`, `pex-mc`, `pex-pn`, `pex-pll`, `pex-balance` rerun on it):** drains 481-510 fF,
gate-tank nodes 328-484 fF (C3P 328 against C2P 484: the stub table `tank_trim.json` was
trimmed on the layout before the soft-start devices widened the band, so the balance it bought
is gone and has to be trimmed again, `make layout-trim`). TT 2.031 GHz in the right mode but
12.9 deg adjacent error; fast 2.047 GHz, 19.9 deg; slow does not oscillate; no corner covers the
band; the 8 MC samples at TT are not all in the right mode and none starts at the slow corner;
eq. (26) -132.3 dBc/Hz (swing 0.45 V); no bank code reaches the PLL channels. The earlier
figures below are of the first layout and stay for the record.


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
`blocks/lo8_ring/layout/lo8_ring.lef` (3401.4 x 1020.3 um, CLASS BLOCK, pins on Metal4 and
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

* Resistance: extracted and reduced to the tank series R (`make pex-rc`, above), not yet in
  the netlist the extracted benches run, and the supply IR drop not reduced.
* Phase noise on the extracted ring: `pn_pex` uses the extracted swing and frequency with the
  schematic core's tank Q and R (the tank AC bench cuts one schematic core); a tank bench on the
  extracted netlist is not written.
* The transistor-level PLL lock with the extracted ring, the CP on its own extracted layout
  (`pll_cp_pex`), `pll_current_pex`, `ldo_ring_pex`: not run (rows show NOT MEASURED).
