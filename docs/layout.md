# Layout (issue 6)

> Limits quoted on this page are those in force when each section was written. Since issue 12 the table carries the customer's figures (8 mA per core, 2 deg over 40 samples, 200 ns, -115 dBc/Hz, 2.0 mm2): `spec/lo8_spec.yaml` is the only source, and `make spec` lists what is not met.

`make layout` builds the eight-phase LO `lo8_ring` (four cores, bias, amplitude loop) as a GDS
in `build/layout/` (never committed), with its LVS netlist, and writes `reports/layout.json`
(bounding box, area, device count, our pair rule) and `reports/layout.png`. `make drc` and
`make lvs` run the kit's own decks on it; `make layout-ci` is the CI form (build, pair rule,
LVS, current density, DRC). The planted layout faults are not in the product: they live in
`tests/faults/`, one file each, and `tests/run_faults.py` applies them (section "Checks").
`make layout-core` does the same for one unit core alone (`reports/layout_lo8_core.json`),
`make layout-cp` for the charge pump `lo8_cp` alone (`reports/layout_lo8_cp.json`), `make
layout-current` runs our current-density check on the ring.

## What is generated from what

Nothing in the layout is typed by hand: `vuoct8/layout/cdl.py` reads every
`blocks/*/netlist/*.spice` (the `*_params.spice` files first), evaluates the parameter
expressions as ngspice does, flattens the hierarchy below the top and gives the device list.
The same list makes

* the LVS netlist (`build/layout/<top>.cdl`): `M`/`C`/`R`/`L` device lines in the forms the kit's
  deck reads (`L... LA LB sub inductor w= s= d= nr_r=`, `R... a b sub rppd|rhigh|rsil`, polarised
  `cap_cmim` with its top plate first). Lengths are snapped to the kit's 5 nm grid (the deck
  compares cmim and resistor sizes to 1e-6 of their value, see "LVS tolerance and pin order"
  below, and the DRC rejects off-grid shapes); the snap moves
  a size by at most 2.5 nm (e.g. c1_w 20.728 -> 20.730 um). The layout's dummies are added as
  devices with every terminal on the tie net (the deck does not purge them);
* the layout (`vuoct8/layout/assemble.py`): two identical MOS devices of even finger count
  become one common-centroid row A B B A (each split in halves); the other MOS share rows by type
  and length; each cmim, resistor and inductor2 is its own block. A changed size, a new device
  or a new block (the amplitude loop `lo8_aac` joined this way) propagates with the next build.

## Technology and templates (`vuoct8/layout/tech.py`, `templates.py`, `blocks.py`)

* Layers, GDS numbers and the pin/label purposes (x/2 shapes, x/25 texts); rule values are read
  from the kit's PCell rule table `sg13g2_tech.json` (the numbers of `SG13G2_os_layout_rules.pdf`).
* laygo2 0.6.9 is the layout database: every cell is a `laygo2.object.database.Design` of
  `Rect`, `Text`, `Instance` and `VirtualInstance` objects; kit devices are `Instance`s of library
  `SG13_dev` whose parameters the exporter (`canvas.py`, klayout.db, not gdspy) passes to the kit
  PCell; a `VirtualInstance` (a template's instance) becomes one cell per variant; a routing
  wire is its centre line plus laygo2's extensions.
* Grids (`tech.py`): laygo2 `PlacementGrid`s (10 nm inside the templates; 0.6 um for the MOS
  units in a row, the channel-track pitch; 2 um for the blocks, the router pitch, so every block
  terminal lands on a routing track) and one laygo2 `RoutingGrid` per adjacent metal pair
  Metal1/Metal2 .. TopMetal1/TopMetal2 (`tech.routing_grids()`: pitch `tech.PITCH`, wire width
  the larger of `tech.WIRE` and the via pad, half-width extensions, the preferred direction of
  each metal: Metal1/3/5 and TopMetal2 horizontal) whose via map holds our via template of that
  pair (`tech.via_template`: the cut array at the kit's size, space, the 3x3-array space and
  enclosure, with both pads).
* Templates (laygo2 `UserDefinedTemplate`s: bbox, pins, generate -> `VirtualInstance`):
  `templates.NMOSTemplate` / `PMOSTemplate` (the MOS unit below, one cell per w/l/ng/dummy side,
  pins G/D/S on its Metal2 stubs, placed with `PlacementGrid.place` on the track grid) and, per
  block, `blocks.BlockTemplate` of kind `nmos_row` / `pmos_row` (a row of MOS units with dummies,
  channels and its tap ring), `cmim`, `rppd` (and `rhigh`/`rsil`), `inductor2` (the kit PCell
  with our leads); pins are the block's Metal4 terminals on the router grid. The top places each
  block's template instance with `PlacementGrid.place` at grid coordinates; the router draws its
  wires with `RoutingGrid.route` and its layer changes with `RoutingGrid.via` (the Metal3/Metal4
  grid; a wire against its layer's preferred direction on the same grid with the roles swapped).
  Not through laygo2: inside a MOS row the Metal2 stubs and the (multi-track) Metal3 channel
  buses are drawn directly on the 0.6 um track grid, and the supply via stacks (tail stacks,
  coil leads, TopMetal2 attachments) are `Canvas.via` arrays over a box.
* MOS unit: the kit `nmos`/`pmos` PCell is the device; finger pitch, stripe and poly positions
  are read from the PCell. Our straps: a poly gate bar with contacts and a Metal1 bar over the
  fingers' top ends, source stripes down to a Metal1 bar, Via1 + a Metal2 plate on the drains.
  Its terminals leave as Metal2 stubs on a 0.6 um track grid into Metal3 channel buses (drains
  and sources two tracks wide).
* Dummy: the same PCell, every stripe and the gate tied to the guard ring.
* Guard ring: closed p+ substrate ring (Activ, pSD, Cont, Metal1) for nmos rows; n+ ring in an
  NWell for pmos rows (tied to VDD).
* cmim (bottom plate tab on Metal5, top plate tab on TopMetal1 through TopVia1), rppd/rhigh/rsil
  (ends led on Metal2; longer than 150 um they lie on their side), inductor2 (TopMetal1 leads
  extended to a TopVia1/Via4/Via3 stack): kit PCells with our terminals on the router grid.

## Placement and routing

The ring (and a unit core) is a floorplan of coil columns (`assemble.tank_top`): each core is a
column of its four inductor2 coils, two above and two below one horizontal band; the drain-tank
coils (a lead on VDD) sit next to the band with their leads pointing into it (the lower one
mirrored), the gate-tank coils outside them with their leads in the 16 um gap between the two
coils of each half. Columns are 412 um apart (the 398.3 um octagons 13.7 um apart, so their
nofill regions never merge: GFil.i allows 400 um); the coils' geometry is the netlist's.
Every circuit block (cores, banks, bias, amplitude loop) is packed (`assemble.pack`, a raster at
the 2 um router pitch) into the free area: the band and the corners between the octagons, off
every octagon by 3 um and out of every lead zone, 8 um apart, largest first, each at the free
place nearest its core's column centre; tail blocks stay in the band clear of the VDD buses.
The band is the lowest (2 um steps) that packs all blocks: 156 um for lo8_ring, giving about
1.65 x 1.78 mm (`reports/layout.json`; a 4 x 4 coil array alone is 1.63 x 1.63 mm).
A grid router (`router.py`, A* on Metal3/Metal4, 2 um pitch, 1.4 um wires, via arrays, keep-outs
over every coil's octagon, so wires use the corners and the gaps) connects every net, the
crossover C4P/C4N from core 4 to core 1 included. A router wire may run beside a block terminal
of its own net that sits a few nm off the 2 um grid (seen: B0 along a bank row's Metal3 bus,
a 30 nm gap, M3.b, once the tank MIMs shrank and the packing changed); `assemble.gap_fill`
closes such same-net gaps narrower than the Metal3/4 space with a filler over the common
length after routing.

### Symmetry for the N-phase ring (equal loading of the tank nodes)

The phases are only right if the four cores are tuned alike; the wiring C on their tank nodes
(drains OUT<k>, gate-tank nodes C<k>P/N, pair gates) is part of the tuning. So:

* Column order (`assemble.ring_order`): the ring 1 -> 2 -> 3 -> 4 -> 1 is folded onto the line
  of columns as 1 2 4 3, so the links are 1, 2, 1, 2 column pitches long (was 1, 1, 1, 3: the
  4 -> 1 crossover was three pitches).
* The same block places in every core: the shared blocks (bias, amplitude loop) are built apart
  from the cores, so each core's column is built from the same device list; block i of every
  core is packed at the same place relative to its column (the raster position must be free in
  all four columns at once), then the shared blocks.
* The same routes in every core: a net of one core (plus at most two blocks elsewhere: the link
  C<k> to the next core's R_PC, OUT0/OUT4 to the amplitude loop) is routed first inside its core's
  column slice (the router's search window), in the same order in every core; the part that
  leaves the core (the link, the amplitude loop's input) is added afterwards from that tree.
  The shared blocks (bias, amplitude loop) and the two supply attachment stacks sit in core 1's
  column; without more, core 1's routes detour round them (without stubs CORE1/GN 199 fF
  against 133-142 fF in the other cores). With `--phantom` (a trim option, below; the committed
  table uses it) their shapes are also obstacles at the same place of every other column while
  the cores' own nets route (`route_all(phantom=...)`, lifted before the other nets route), and
  every core's own wiring is identical, core 1's included (pair gates 165-199 fF without stubs;
  the rest of the spread is the amplitude loop's taps and the links).
* What still differs (the links' length, the global nets B0/B1/VTUNE/VBG/VBT/VDD/VSS running
  past P and N differently, the amplitude loop on OUT0/OUT4, P blocks against N blocks) is
  trimmed with dummy wire: open-ended stubs on the routing grid on the lighter nodes of each
  kind, with the extraction in the loop (`make layout-trim`, `vuoct8/layout/trim.py`: build,
  Magic, C per node, stub length += damp (target - C) / g_n with g_n the measured fF per um of
  that node's stub (secant between iterations, 0.04-0.2, 0.07 until measured), target the
  largest C a node of that kind (or side, below) has without its stub; the loop keeps the best
  table when it does not converge). The table is `blocks/lo8_ring/layout/tank_trim.json` (a
  generated design input, read by every build); the stubs are kept out of the router's net
  record, so the planted open still cuts a real wire of C4P.
  - Options of `python -m vuoct8.layout.trim` (written into the table as its `method`, which
    every build follows; a table without one gets greedy stubs, no phantom obstacles, no halo).
    The committed table was made with `--fresh --iter 6 --damp 0.9 --reserved --phantom --halo
    --metric eff`. Measured results: "Known state" below.
  - Fixed tracks (`--reserved`: `router.reserve`, `router.stub_reserved`): before any stub is drawn, every
    trimmed node gets its tracks, in a fixed order (drains, gate-tank nodes, pair gates, inner
    nodes; up to `assemble.RESERVE_UM` per kind), whatever the table says; a stub is a prefix of
    its node's tracks. A length change therefore moves no other stub (the old loop re-placed
    every stub on each build and swung). A track keeps two free tracks to any other net on its
    layer, crosses no other net on the other router layer and stays off every circuit block
    (their MIM plates on Metal5/TopMetal1 and Metal1/2 lie above and below the router's layers),
    so a stub's C goes to the substrate, not to another phase. Before that rule stubs ran
    4 um from other nets and under MIM plates: OUT2 to C3P 59 fF, C3N to OUT3 53 fF (core 3's
    gate-tank node on core 4's drain), 386 fF of coupling between cores against 275 fF with
    the isolated tracks.
  - Signal halo (`--halo`): the router keeps the tank nets (every node `trim_nets` lists) one
    free track apart from each other on each layer (`Router.set_halo`; the supplies and bias
    nets may still run beside them, as shields); where no such path exists inside the core's
    window the net takes a track beside another signal net rather than leave its window
    (seven gate-tank routes do). Without stubs it lowers the signal-to-signal coupling from
    1808 to 1582 fF within the cores and from 254 to 194 fF between cores (most of the
    within-core coupling is inside the blocks, out of the router's reach).
  - What is made equal (`--metric`): the sum of C per node (`c`) counts a coupling to a node
    that swings in phase (a drain and its own gate-tank node, 1 deg apart) as a full load,
    though it draws almost no current, and a P-N coupling once, though it loads twice. The
    effective load (`eff`; `balance.c_eff`): each coupling to a node of known phase
    and amplitude (OUT<j>, C<k>P/N, pair and tail gates, IPR/INR, bank NA/NB) weighted by
    1 - A_b/A_a cos(phi_b - phi_a), others by 1. By that measure the P and N drains of EVERY
    core differ alike (the pair gate's wiring couples 28 fF to the P drain, 47 fF to the N drain,
    both in antiphase), so with `eff` each side is made equal across the cores and the common
    P/N offset is left.
* `make pex-balance` (`vuoct8/layout/balance.py`) writes the per-node C (ground + coupling) of
  the extraction, its spread across the eight nodes of a kind and the P/N difference of each
  core to `reports/pex_balance.json`, and beside them the effective load per node and its
  spread (`c_eff_fF`, `eff_spread_pct`) and the coupling between the nodes of different cores
  per pair of cores (`cross_core_fF`). Pins are Metal4 labels on the pin purpose at one
terminal of each pin net (VDD also on a TopMetal2 supply bus, VSS on the TopMetal2 ground bus).

Supply: the drain tanks' VDD leads land with TopVia2 arrays on two TopMetal2 buses (one per
row, along the band's edges, about 8 um wide), joined by an 8 um TopMetal2 strap at the left
edge. Each tail block has a 9-track Metal3 VSS bus, a Metal3 -> TopMetal2 via stack over all of
it and a 10 um TopMetal2 strap to a 10 um TopMetal2 ground bus across the band. These coil leads
and tail buses are NOT routed by the router; every other VDD/VSS terminal (bias, switches,
inverters, rings) is routed as one tree per net that hangs from a single Metal4 -> TopMetal2
attachment stack on its bus, so no core current divides into the thin wires.
## The coils' magnetic coupling (issue 24)

The sixteen inductor2 coils (25.5 / 2.1 / 232.06 um, 2 turns, 338 um outer diameter) sit in
four columns of four, 412 um apart (74 um between the outlines of neighbouring columns); the
columns hold, from the left, cores 1, 2, 4, 3 (`ring_order`), each column its core's L2N, L1N
(mirrored, lower half), L1P, L2P (upper half). Until this issue nothing coupled them.

How it is computed (`make pex`):

* Each coil's centre line through the PCell (`vuoct8/coils.py`: turns, crossings, leads down
  to the block's via stack), placed with its transformation from the GDS, mirrors included
  (`vuoct8/coil_coupling.py::placed_coils`).
* Every pair's mutual inductance by Neumann's integral in closed form over straight segments,
  8 filaments across the width (`vuoct8/coupling.py`; its tests hold it to quadrature,
  Maxwell's coaxial circles, Grover's filaments and square loop, and the sign under a mirror
  or a terminal swap).
* Two environments, as a bracket: free space, and over the image of the conducting plane
  296.5 um below TopMetal2 (the plane IHP's own EM model of its coil puts under the 280 um
  substrate). **The extracted netlist carries the image-plane factors**: the coils' own L is
  computed over the same plane (it is what the measured coil saw; docs/inductor.md), so self
  and mutual terms share one environment, and here it is also the larger |k| (the pessimistic
  end). `build/pex/lo8_ring_pex_free.spice` carries the free-space ones (`make pex-tt-free`).
* One K line per pair with |k| > 1e-4 inside the extracted subckt (114 of 120 pairs over the
  plane, 118 in free space), k = M / sqrt(L_i L_j) with each coil's L oriented LA -> LB (the
  dot on LA). Each coil is written as its L (`L_COIL_<device>`) plus `inductor2_rc`, because
  ngspice couples only inductors named at the K line's own level.
* `reports/coil_coupling.json` (the M table in pH, the k tables, the strongest pairs, each
  coil's placement) and `reports/coil_coupling.png` (the k tables as heat maps).

What couples (k over the plane / free space):

| pair | k |
|---|---|
| same row, adjacent columns (e.g. CORE1/L2P - CORE2/L2P) | -0.0253 / -0.0226 |
| one core's L1P and L2P (its upper half, 78 um apart) | -0.0198 / -0.0169 |
| same row, two columns apart | -0.0021 / -0.0021 |
| three columns apart | -0.0004 / -0.0006 |

So each core couples about as strongly into its layout neighbours' coils as into its own
other tank. Cores 1-2, 2-4 and 4-3 share a column edge; 2-4 are not ring neighbours.

Its effect, extracted (runs named in each report's provenance; TT 260 ns, one transient each):

| run | the K lines | f (GHz) | worst adjacent error (deg) | right mode | run id |
|---|---|---|---|---|---|
| TT, no K (attribution run `none`) | none (the extraction as before this issue) | 2.2559 | 9.67 | yes | 20261217T150117Z-29404 |
| TT (`make pex-corners`) | over the plane (the netlist) | 2.2530 | 19.20 | yes | 20261217T150117Z-29403 |
| TT (`make pex-tt-free`) | free space | 2.2547 | 17.52 | yes | 20261217T150117Z-29406 |
| slow: ss, 125 C, 0.9 V (`make pex-corners`) | over the plane | no oscillation | - | - | 20261217T150117Z-29403 |
| fast: ff, -40 C, 1.1 V (`make pex-corners`) | over the plane | 2.2600 | 31.71 | no | 20261217T150117Z-29403 |
| 8 Monte Carlo samples, TT (`make pex-mc`) | over the plane | - | 20.38 (worst sample) | - | 20261217T150117Z-29402 |

Which pairs and which ring links carry the error (`make pex-coil-attribution`,
`reports/coil_attribution.json`: the extracted TT with subsets of the K lines; adjacent
errors of the links OUT0->OUT1 ... OUT7->OUT0, the last through the crossover):

| subset | OUT0->OUT1 | OUT1->OUT2 | OUT2->OUT3 | OUT3->OUT4 | OUT4->OUT5 | OUT5->OUT6 | OUT6->OUT7 | OUT7->OUT0 | worst |
|---|---|---|---|---|---|---|---|---|---|
| `none`: no K line: the extraction without coupling | +6.0 | -5.1 | +1.7 | -2.9 | +7.8 | -1.7 | -9.7 | +4.0 | 9.7 |
| `all`: every K line (as make pex writes it) | +0.0 | -10.4 | -0.2 | +11.3 | +1.0 | -7.0 | -13.9 | +19.2 | 19.2 |
| `intra_core`: only pairs within one core | +5.7 | -5.1 | +2.0 | -3.0 | +7.8 | -1.8 | -9.8 | +4.1 | 9.8 |
| `inter_core`: only pairs of two cores | +0.1 | -10.7 | -0.6 | +11.8 | +0.9 | -7.1 | -13.9 | +19.4 | 19.4 |
| `cores_12`: only pairs between CORE1 and CORE2 (ring neighbours, adjacent columns) | -1.3 | +7.6 | +3.8 | -10.9 | +1.2 | +10.4 | -7.1 | -3.6 | 10.9 |
| `cores_13`: only pairs between CORE1 and CORE3 (not ring neighbours, 3 columns apart) | +5.9 | -5.1 | +1.7 | -2.9 | +7.7 | -1.7 | -9.7 | +4.0 | 9.7 |
| `cores_14`: only pairs between CORE1 and CORE4 (ring neighbours, 2 columns apart) | +5.3 | -5.2 | +2.1 | -2.5 | +7.2 | -1.9 | -9.4 | +4.3 | 9.4 |
| `cores_23`: only pairs between CORE2 and CORE3 (ring neighbours, 2 columns apart) | +5.6 | -5.4 | +2.2 | -2.8 | +7.4 | -2.0 | -9.2 | +4.1 | 9.2 |
| `cores_24`: only pairs between CORE2 and CORE4 (not ring neighbours, adjacent columns) | +5.5 | -13.0 | +0.2 | +7.8 | +5.8 | -9.3 | -11.5 | +14.5 | 14.5 |
| `cores_34`: only pairs between CORE3 and CORE4 (ring neighbours, adjacent columns) | +9.6 | -13.4 | -3.7 | +7.8 | +10.3 | -9.5 | -17.3 | +16.2 | 17.3 |

Run 20261217T150117Z-29404. What it shows:

* Without K lines the extracted TT now reads 9.7 deg (3.49 deg before this issue): `make size`
  re-sized C1 and C2 for the segment-sum L, so the MIM blocks changed size, the packer placed
  them anew and the stub table of issue 23 (`tank_trim.json`) no longer fits (`make pex-balance`:
  gate-tank C 341-443 fF). The trim was not redone here.
* The coupling inside a core changes nothing (9.8 deg); between cores it doubles the
  error (19.4 deg; every K line: 19.2 deg).
* The pairs that carry it are the cores that sit side by side, ring neighbours or not: 3-4
  (17.3 deg), 2-4 (14.5 deg, not neighbours in the ring) and 1-2 (10.9 deg). Ring neighbours two
  columns apart (1-4, 2-3) and 1-3 add nothing (k about 0.002 and below).
* With every K line the worst links are OUT7->OUT0 (+19.2 deg: core 4 into core 1 through the
  crossover), OUT6->OUT7 (-13.9 deg: core 3 into core 4), OUT3->OUT4 (+11.3 deg) and
  OUT1->OUT2 (-10.4 deg: core 2 into core 3).
* So the error follows the floorplan, not the ring: a neighbour's coil a column away
  (k = -0.025) injects about as much as the designed C_PC path. The floorplan study of issue 36
  (below, "Floorplan study") chose the placement with this model in the loop.

## Floorplan study (issue 36) {#floorplan-study}

`make floorplan` (`vuoct8/floorplan.py`) places the sixteen coils of each candidate floorplan,
computes their K matrix, estimates the area and runs the schematic ring with the coupling; it
writes `reports/floorplan.json` and the tables of `reports/floorplan.md`, quoted below. Every
figure on this page that the study made comes from its run 20261218T094710Z-32086 (eight cores here,
eight jobs, 28 transients, one thread each). Its first run, 20261218T080140Z-29108 (five jobs), gave
the same figures to the last digit; the code was reorganised between them without a change of
what it computes, which made the first report stale.

How each candidate is judged:

* **Placement.** Each coil is the kit's inductor2 with our leads (ending 10.4 um below the
  PCell, as today's coil block draws them), placed by a transformation as in a GDS. The
  keep-out is the PCell's no-fill octagon (flat to flat: the outer diameter plus 60 um; GFil.i
  allows no merged region over 400 x 400 um, so octagons never touch): neighbouring octagons
  keep today's 13.7 um, a gate-tank coil sits 17.7 um beyond its drain-tank coil (today's lead
  gap). `fp.grid()` with its defaults is today's layout: `tests/test_floorplan.py` compares every
  coil's transformation and centre line with the GDS that `make layout` builds.
* **K.** vuoct8/coil_coupling.py's Neumann sums over the coils' centre lines (8 filaments across
  the width) over the image of the conducting plane 296.5 um below, normalised by each coil's
  element L: the same K lines `make pex` writes.
* **Area.** The box of the no-fill octagons, with the room the circuit blocks need: their
  area in today's layout (139 block instances of `build/layout/lo8_ring.gds`, each grown by
  half the packer's 8 um spacing: 0.250 mm2, 0.162 mm2 without the spacing) goes into a band
  between the rows (grid; its height is that area over the array's width, no credit for the
  corners between the octagons that the packer also fills), into the centre octagon (spokes)
  or into a central cross (the quarter-turn grid, `quad_band`); every box then grows by 10 um
  a side for a routing channel round the array (today's box is 19.1 um wider than its coils').
  Supply and ground buses and the links between cores are inside those allowances, as in
  today's layout; they are not estimated apart. Check of the estimator on today's floorplan:
  2.980 mm2 (1654.3 x 1801.5 um, band 152.9 um) against the drawn box of 2.937 mm2 (+1.5 %; `test_area_estimate_within_10pct_of_the_drawn_box`).
* **Phase error.** The schematic ring with the coils taken out of lo8_core (lo8_core_k) and
  placed at the ring's level as their L plus `inductor2_rc`, with one K line per pair
  (|k| > 1e-4): the circuit is the schematic's plus the coupling (the same ring without K lines
  is the schematic ring, `test_study_ring_without_k_is_the_schematic`). One TT transient
  (nominal code, VTUNE 0.5 V, noisy supply ramp, seed 1, 10 ps steps, window 220-260 ns, every
  crossing of the window averaged: below). The two smallest candidates within 0.5 deg also run
  at the CI extremes (slow: ss/wcs, 125 C, 0.9 V; fast: ff/bcs, -40 C, 1.1 V), and the chosen one
  on two more seeds and to 420 ns.
* **Electrical cost.** Each coil's core is sized by `design.size` (the committed design with
  the coil changed; the 3-turn coil with one more replica unit in the bias, `rep_n` 17), its
  tank run in the AC tank bench (Q, R per side; df/f for 1 pF more on each drain, beside the
  sizing model's), and eq. (26) taken with each candidate's own TT swing. The current "at
  today's swing" scales the run's core current by today's swing over its own (the amplitude
  loop holds each sizing at its own swing): an estimate, not a run.

Candidates: (a) today's grid; (b) eight spokes, half-core h on spoke h, L1 inside, L2 outside,
leads to the centre: a turn by one spoke carries OUTh's coils onto OUTh+1's, OUT7's onto
OUT0's (the crossover included), each core's P and N halves on opposite spokes; (b4) a 4 x 4
grid around a central cross that a quarter turn carries onto itself with OUTh -> OUTh+2
(quadrant I holds half-cores 0 and 1, each core's N half sits in the quadrant opposite its P
half, every coil turned by a multiple of 90 degrees: drawable with the kit's PCell, which a
45-degree spoke is not, its vias would be diamonds); (c) today's grid with the column order,
the P/N rows and each column's mirror chosen by the proxy below; (d) today's grid with 150 um
gaps; (e) a 3-turn coil of w 8 um at the PCell's smallest d (2.18 nH by the segment sum,
Q 9.2) on the quarter-turn grid, on eight spokes and on today's grid; (f) a 2-turn coil of
w 20 um at its smallest d (1.37 nH, Q 13.2; more capacitance for the same frequency) likewise.

The proxy (a ranking only): a coupling M_ab from coil b puts j w M_ab I_b in series with coil
a; the part in phase with a's own voltage mistunes a's tank (x), the part in quadrature draws
or hands over energy (y), each weighted by the coil's share of the tank's energy
(L1 1/(1+G^2), L2 G^2/(1+G^2), G = 1.35). What sets the phase error is how x and y differ
between the half-cores: a floorplan the ring's symmetry maps onto itself makes them equal.
`search_grid` (3072 assignments of today's grid) and `search_quad` (1280 of the quarter-turn
grid: the drain-tank coils' leads face the central cross, the gate-tank coils' the cross or
the array's edge, no lead faces a neighbouring coil across the 13.7 um gap) rank by
335 deg x (y spread) + 115 deg x (x spread), weights read off as error over spread of
scratch transients of this session (today's grid, the 150 um grid and the quarter-turn grid of today's coil ranked by
y alone; not in the report); the study fits them again on its own runs (below).

### The table (reports/floorplan.md, run 20261218T094710Z-32086)

| candidate | coil | area mm2 | max abs k, ring neighbours | max abs k, others | proxy y / x spread (1e-3) | f GHz | worst adjacent error deg (TT) | right mode | drain amplitude V | core current mA | current at today's swing mA | eq. (26) dBc/Hz at 1 MHz | df/f per pF on each drain, AC (model) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| a: today's grid (cores 1 2 4 3 in columns), today's coil | today | 2.980 | 0.0253 | 0.0253 | 48.417 / 1.362 | 2.2477 | 16.19 | yes | 0.324 | 6.15 | 6.15 | -128.3 | -5.72 % (-5.58 %) |
| b: eight spokes, today's coil | today | 5.841 | 0.0187 | 0.0018 | 0.000 / 0.000 | 2.2362 | 0.25 | yes | 0.333 | 6.11 | 5.95 | -128.6 | -5.72 % (-5.58 %) |
| b4: 4 x 4 grid a quarter turn maps onto itself (OUTh -> OUTh+2), today's coil | today | 2.988 | 0.0253 | 0.0115 | 0.473 / 1.123 | 2.2425 | 0.25 | yes | 0.329 | 6.11 | 6.01 | -128.4 | -5.72 % (-5.58 %) |
| c: today's grid, columns 1-2-3-4, P/N rows swapped in columns [3, 4], columns [1, 4] mirrored (the proxy's best) | today | 2.980 | 0.0253 | 0.0253 | 25.729 / 13.828 | 2.2101 | 11.45 | yes | 0.336 | 6.17 | 5.94 | -128.8 | -5.72 % (-5.58 %) |
| d: today's grid, 150 um between columns and between rows | today | 4.253 | 0.0092 | 0.0092 | 18.291 / 0.466 | 2.2490 | 6.08 | yes | 0.328 | 6.13 | 6.06 | -128.4 | -5.72 % (-5.58 %) |
| e: 4 x 4 quarter-turn grid, smaller coil (3 turns, w 8 um) | e | 1.298 | 0.0154 | 0.0028 | 0.010 / 0.199 | 2.2437 | 0.40 | yes | 0.264 | 6.44 | 7.90 | -123.7 | -6.65 % (-6.36 %) |
| e_spokes: eight spokes, smaller coil (3 turns, w 8 um) | e | 2.520 | 0.0076 | 0.0007 | 0.000 / 0.000 | 2.2451 | 0.17 | yes | 0.264 | 6.44 | 7.90 | -123.7 | -6.65 % (-6.36 %) |
| e_grid: today's grid arrangement, smaller coil (3 turns, w 8 um) | e | 1.295 | 0.0154 | 0.0154 | 28.920 / 1.041 | 2.2513 | 5.73 | yes | 0.260 | 6.45 | 8.02 | -123.6 | -6.65 % (-6.36 %) |
| f: 4 x 4 quarter-turn grid, smaller coil (2 turns, w 20 um, 1.37 nH) | f | 2.033 | 0.0202 | 0.0071 | 0.010 / 0.687 | 2.2224 | 0.29 | yes | 0.208 | 5.85 | 9.12 | -125.3 | -4.43 % (-4.30 %) |
| f_spokes: eight spokes, smaller coil (2 turns, w 20 um, 1.37 nH) | f | 3.809 | 0.0150 | 0.0017 | 0.000 / 0.000 | 2.2214 | 0.20 | yes | 0.208 | 5.85 | 9.10 | -125.3 | -4.43 % (-4.30 %) |
| f_grid: today's grid arrangement, smaller coil (2 turns, w 20 um, 1.37 nH) | f | 2.028 | 0.0202 | 0.0202 | 37.784 / 1.211 | 2.2288 | 12.12 | yes | 0.203 | 5.87 | 9.36 | -125.1 | -4.43 % (-4.30 %) |

At the CI extremes, the two smallest candidates within 0.5 deg at TT:

| candidate | corner | f GHz | worst adjacent error deg | right mode | drain amplitude V | core current mA |
|---|---|---|---|---|---|---|
| e | tt | 2.2437 | 0.40 | yes | 0.264 | 6.44 |
| e | slow | 2.2522 | 0.30 | yes | 0.167 | 5.83 |
| e | fast | 2.2321 | 0.47 | yes | 0.347 | 7.09 |
| f | tt | 2.2224 | 0.29 | yes | 0.208 | 5.85 |
| f | slow | - | - | NO | - | - |
| f | fast | 2.2522 | 0.27 | yes | 0.287 | 6.45 |


"NO" at f's slow corner: the ring did not oscillate (no figure), the start-up the scratch study
also lost with a coil near 1.3 nH.

### What the study shows

* **The error follows the floorplan's symmetry, not the coupling's size.** Today's grid (a)
  reads 16.2 deg with K (the schematic ring without K: 0.16-0.19 deg). Wider gaps shrink k
  from 0.025 to 0.009 and the error only to 6.1 deg at 4.25 mm2 (d); the best re-assignment of
  today's grid by the proxy (columns, P/N rows, mirrors) gives 11.5 deg (c). Floorplans the
  ring's symmetry maps onto itself keep k between ring neighbours at 0.008-0.025 and read
  0.17-0.41 deg: eight spokes 0.25 (b, today's coil), 0.17 (e_spokes), 0.20 (f_spokes); the
  quarter-turn grid 0.25 (b4), 0.40 (e), 0.29 (f). The same small coils on today's grid
  arrangement read 5.7 (e_grid) and 12.1 deg (f_grid).
* **The quarter-turn grid** makes every second half-core alike; what is left is the even
  half-cores against the odd ones, which the assignment search drives to a y spread of
  1e-5 (e) and 5e-4 (b4). In a scratch run of this session (not in the report), the first
  assignment the search found for today's coil by y alone, before x entered the ranking, left
  an x spread of 0.049 and read 5.7 deg, every link alternating +-5.5 deg (the even cores
  mistuned against the odd ones): both parts of the proxy matter.
* **The proxy against the transients:** worst error = 299 deg x (y spread) + 267 deg x (x
  spread) over the eleven candidates, residuals within +-0.5 deg except today's grid (+1.3)
  and e_grid (-3.2 deg): good enough to rank, not to predict a figure.
* **Area:** eight spokes waste the box's corners (5.84 mm2 with today's coil, 2.52 with the
  3-turn coil); the quarter-turn grid is as compact as a grid (2.99 mm2 with today's coil, 1.30
  with the 3-turn coil, 2.03 with the 1.37 nH coil).
* **Electrical cost of the smaller coils** (their own sizing, AC tank, eq. (26) at each run's
  swing): the 3-turn coil's tank has a loaded Q of 7.3 against 11.8 and R 78 against 106 ohm a
  side; with one more replica unit in the bias (`rep_n` 17) the ring draws 6.44 mA a core at
  TT (6.15 today) at a swing of 0.264 V (0.324 today), eq. (26) -123.7 dBc/Hz (-128.3 today;
  the limit is -115), 7.9 mA a core if held at today's swing. The 1.37 nH coil holds 0.21 V at
  5.85 mA (9.1 mA at today's swing), -125.3 dBc/Hz, and does not start at the slow corner.
  One pF on each drain moves the tank by -6.7 % (3-turn coil), -5.7 % (today), -4.4 % (1.37 nH):
  the bank and the varactor tune the 3-turn coil's tank slightly further. The tuning span
  itself (four codes by VTUNE 0.3-0.7 V at the corners) was not run for any candidate: that
  is the tuning issue's, on the chosen sizing.
* **The 3-turn coil's self-resonance** (our model has been held against IHP's measured coil of
  two turns only, docs/inductor.md; no public measurement of a 3-turn SG13G2 coil was used):
  the model puts it at 23.7 GHz, ten times the band's top. Were the coil's capacitance 50 %
  higher than modelled, it would sit at 19.3 GHz, and the coil's equivalent 20.6 fF against the
  tank's 2120 fF at 2.33 GHz would move the tank by -0.24 % (a fraction of one bank step, which
  the tuning covers); its loss term (f/f_srf)^2 goes from 0.010 to 0.015 of Q. So an error of
  50 % does not matter here.

### Decision

**The layout issue draws the quarter-turn grid (e) with the 3-turn coil; the tuning issue
sizes around it.**

* Coil: inductor2 w 8 um, s 2.1 um, d 123.98 um (the PCell's smallest), nr_r 3: 2.18 nH by the
  segment sum (2.20 nH, Q 9.2 at 2.3 GHz by the model), no-fill octagon 240.4 um.
* Floorplan: a 4 x 4 array of slots 254.1 um apart around a central cross 116.3 um wide, in a
  box of 1.14 x 1.14 mm with the routing channel: 1.30 mm2 for the ring (coils, blocks,
  routes), so 2.0 mm2 is reachable with 0.70 mm2 left for the regulator and the PLL. Quadrant I
  (upper right) holds half-cores 0 and 1 (OUT0: core 1's P half; OUT1: core 2's P half); each
  quarter turn anticlockwise carries half-core h onto h + 2 (quadrant II: OUT2, OUT3; III: OUT4,
  OUT5, i.e. the N halves of cores 1 and 2; IV: OUT6, OUT7). In quadrant I (slot 0 next to the
  cross's centre, slot 1 beside it along x, slot 2 along y, slot 3 at the corner; turn q: the
  PCell turned by q x 90 degrees anticlockwise, leads down at q = 0; m: mirrored first):
  OUT0's L1 in slot 0 (q 3, m), leads to the cross; OUT0's L2 in slot 3 (q 2, m), leads to
  the top edge; OUT1's L1 in slot 2 (q 3), leads to the cross; OUT1's L2 in slot 1 (q 0), leads
  to the cross (`reports/floorplan.json` candidates.e.how and .placements hold every coil's
  transformation; `fp.quad_grid` rebuilds it).
* Phase error with the coupling: 0.35-0.41 deg at TT over three seeds and the 420 ns run
  (0.41 the figure), 0.30 deg slow, 0.47 deg fast: within 0.5 deg, with little margin at the
  fast corner. With the amplitude loop sensing every core: 0.29 deg at TT and 0.31 deg fast.
* The trade-off in figures: the smallest area at <= 0.5 deg is 1.30 mm2 (e); the best error
  at <= 2.0 mm2 is the same candidate's 0.40 deg at TT (f, 2.03 mm2, is just over). With
  today's coil the smallest area at 0.5 deg is 2.99 mm2 (b4, 0.25 deg), the size of today's
  layout. The 3-turn coil costs 4.6 dB of eq. (26) (-123.7 dBc/Hz, 8.7 dB inside the limit)
  and 20 % of the swing at 5 % more current.

What the layout and tuning issues must carry:

* each core's P and N halves sit in opposite quadrants: its pair and tank capacitors belong in
  the middle of the cross, with drain wires of roughly 200-450 um to each side; they must be
  alike for all four cores (the quarter turn does that if the blocks are turned with the coils),
  and the extraction must hold it;
* OUT0's L2 leads face the array's edge: its node reaches the core by a wire round the coil
  (inside the routing channel); quarter turns repeat it for OUT2, OUT4, OUT6;
* the study ring has the schematic's wiring estimate, not the drawn wiring: the extracted
  layout decides (issue 41);
* the fast corner's 0.47 deg leaves 0.03 deg; sensing every core in the amplitude loop took it
  to 0.31 deg here and is the first thing to adopt (issue 40's sizing);
* the coil's Q and the swing: the tuning issue re-sizes the bias for the 3-turn coil (here
  `rep_n` 17) and checks the current at the worst corner (8 mA a core).

### The sizing defects (item 5)

* `inductor._d_for_l` judged its range on the current-sheet L (about 9 % high) before it had
  measured the segment-sum ratio, so a coil whose smallest d already gave more than the target
  by the current sheet but less by the segment sum was rejected (w 8, s 2.1, nr_r 3 at 2.3 nH:
  None, now d 129.02 um, 2.3002 nH). Each bound is now judged with the ratio measured there
  (`test_d_for_l_judges_its_range_with_the_segment_sum`, which fails on the old code). The
  full search at 1 nH now finds 14/2.1/126.62/2 (Q 9.94) that the old code skipped.
* `design.sized_params` rounded MP2's finger count while its width followed `i_vbt`, so a
  finger left the 24 um unit (an op run of lo8_bias: a 20.8 um finger carries 109 uA where a
  24 um one carries 95 uA). MP2 is now whole unit fingers (`test_mp2_is_whole_unit_fingers`,
  failing on the old code); today's design writes the same 48 um, 2 fingers.

### The phase measure and the ring's own floor (item 6)

* The bench measured each output's phase from one rising crossing; ngspice prints a `meas`
  result with 7 digits, 0.1 ps at 160 ns, so every phase also stepped in 0.08 deg. It now
  averages each output's first n rising crossings after the window's start (n = the whole
  periods of the window less one: 43 in the CI form's 20 ns, 88 in 40 ns) and prints the means
  with 12 digits (`lo8_ring_tran.spice`, `lo8_ring_tune_op.spice`, `ring.averaged_lags`); a
  crossing not found is an error, never a figure. The one-crossing figure is kept beside it
  (`adj_err_1x_deg`). Scatter over four seeds of the schematic ring (TT, 220-260 ns): 0.020 deg
  a link on average, 0.032 deg at most, against 0.082 and 0.121 deg for one crossing
  (`test_phase_measure_scatter_below_005_deg`; `tests/test_phase_measure.py` holds the two
  measures of one run within 0.35 deg of each other and checks the averaging on drawn crossings).
* The floor without coupling is the amplitude loop's: the schematic ring reads 0.16-0.19 deg
  over four seeds, the same pattern each time: the two links into core 1 (OUT3 -> OUT4, the
  crossover, and OUT7 -> OUT0) +0.13 to +0.19 deg, the two into core 3 -0.08 to -0.15 deg, the
  two into core 2 -0.02 to -0.09 deg. With the loop sensing every core (a study netlist,
  lo8_aac_all: eight followers of a quarter width into one peak node) it reads 0.027 and 0.039
  deg: sensing every core removes the floor. The product's loop still senses core 1.
* With the coupling, runs of one candidate from different seeds differ by about 0.1 deg a link
  (the bench noise's size does not matter: a quarter of it gave the same figure, 0.31 against
  0.32 deg, in a scratch run of this session on an earlier assignment of e; the state the start
  leaves does), so the chosen candidate's figure is the worst of three seeds and a run to
  420 ns.

## Checks

* `vuoct8/layout/rules.py` -- our rule on every `lo8_ccpair*` cell: (1) the gate-area centroids
  of the two pair devices coincide within one placement-grid step; (2) each row holding pair gates
  starts and ends with a dummy gate (a gate on the tap's net); (3) a closed p+ ring (one polygon
  with a hole) encloses every pair gate. Connectivity (poly..Metal3) is extracted with
  klayout.db. `tests/test_layout_rules.py` builds the pair block (`build.pair()`, also
  `python -m vuoct8.layout.build <out.gds>`) and checks that all three items pass with their
  measured details; the bad pairs are planted faults (below).
* DRC: `run_drc.py --no_density` (the deck split over the available cores); every marker is
  counted from the result databases.
* LVS: `run_lvs.py` exits 0 on a mismatch, so the verdict is the lvsdb cross-reference walked
  (every circuit, net, device, pin pair a match, paired pins of the same name, no error entry
  in the lvsdb) and the log's "Netlists match" together, and our pin-order check (next
  section): `match` is the kit's verdict (`kit_match`) and ours (`pin_order_ok`).
* Current density (`vuoct8/layout/current.py`, part of `layout-ci`): the supply nets are
  extracted with klayout.db (Metal1..TopMetal2 and vias, from the pin labels, each coil's own
  IND outline cut out since no devices are extracted). J_max per layer from the kit's process
  specification (`libs.doc/doc/SG13G2_os_process_spec.pdf`, current-density table JMAXM1..M7,
  JMAXVIA..): Metal1 1, Metal2..Metal5 2, TopMetal1 15, TopMetal2 16 mA/um; Via3/Via4 0.4,
  TopVia1 1.4, TopVia2 10 mA per cut. Judged: every TopMetal2 shape of VDD/VSS against the whole
  supply current `i_supply` (reports/tt.json), every TopMetal1 shape against one core's
  `i_core_max`; inside each tail block's ring every Metal3..Metal5 VSS shape against
  `i_core_max` (w >= I/J_max, a klayout width check) and the via stack's cut count
  (n >= I/I_max). The thin wires (router wires of VDD/VSS to the bias, switch, inverter blocks
  and rings): first checked to hang from their one attachment stack (with that stack's cuts
  removed, no router wire of the net may still be joined to the TopMetal2 bus; else a path in
  parallel with the bus could carry core current); then each branch carries at most the current
  that does not flow through the drain tanks, `i_other = i_supply - sum(i_core)` (1.03 mA at TT),
  and every Metal3..Metal5 VDD/VSS shape outside the tail rings must be >= i_other / J_max wide
  (0.52 um; the wires are 1.4 um). `tests/test_layout_current.py` plants a too-thin path, a thin
  wire stacked onto the bus at a second point (parallel path) and a too-high current.
* Planted faults: files in `tests/faults/` (controls in `tests/faults/controls/`), never a switch
  of the product; `tests/run_faults.py` applies each to a copy of the built GDS or of the tree
  and requires the check named in the file's `# check:` line to fail (a control's to pass).
  Each file's first lines say what it damages and why the check must fail. The GDS ones are
  KLayout scripts (`python <script> <in.gds> <out.gds> build/layout`) that find their place in
  the GDS and in the build's records (`<top>_route.json`, the router's wires in nm on its grid;
  `_supply.json`, the tails' straps; `_thin.json`, the thin supply wires and their one
  attachment stack) and exit 1 when they find none: `layout_crossover_open.py` (4 um cut across
  C4P's longest wire: LVS), `layout_net_short.py` (two neighbouring wires of two non-VSS nets
  bridged: LVS), `layout_spacing_cut.py` (a floating Metal3 piece 0.1 um above a free router
  run: the DRC deck's `metaln` table only, for time), `layout_device_mis_sized.py` (one finger
  of core 1's cross pair 5 nm longer, one step of the 5 nm grid, by a GatPoly box in the top
  cell: LVS; its control `controls/layout_device_own_size.py`, the same box at the gate's own
  size, must match), `layout_supply_neck.py` (the VSS TopMetal2 ground bus cut to 1 um between
  core 1's and core 2's tail straps: the current check, on VSS TopMetal2 only),
  `layout_thin_parallel.py` (a thin VSS router wire stacked up onto VSS TopMetal2 at a second
  point: the thin-wire check, on VSS only). The pair ones are patches of the layout code, built
  with `python -m vuoct8.layout.build` and judged by the pair rule: `pair_centroid_break.patch`
  (A B A B: centroid), `pair_guard_ring_gap.patch` (the tap ring's right side left out: ring),
  `pair_dummy_missing.patch` (the right dummy left out: dummies). Their verdicts go to
  `reports/faults.json`, not to `reports/layout.json`.

## LVS tolerance and pin order (issue 37) {#lvs-tolerance}

What our LVS (`vuoct8/layout/check.py::lvs`: the kit's deck, judged from its lvsdb and log,
and our pin-order check) lets through. Read from the kit's LVS scripts (kit 0.3.0, paths below
under `libs.tech/klayout/tech/lvs/`) and KLayout's comparer, then measured by `make
lvs-tolerance` (`vuoct8/layout/lvs_tolerance.py`) -> `reports/lvs_tolerance.json`, run
**20261218T120858Z-22589** (its provenance `run`): 108 LVS runs of the built ring and charge
pump (KLayout 0.30.8, two runs side by side, 497.5 s in all; one ring LVS 10.8-15.8 s, one
charge-pump LVS 4.3-5.5 s). Each run is one LVS of the design's own GDS against a CDL with one
device parameter moved: either a copy of the generated CDL edited (values written with 12
significant digits, so steps down to 1e-7 reach the deck), or a copy of the tracked tree with
one simulation netlist edited and the CDL regenerated there by the copy's own `cdl.py` (the
layout's dummy lines, which assemble.py adds and the netlists do not hold, carried over from
the design's CDL). Only increases were run for MOS, cmim and rppd (the comparer's rule, below, is the same
both ways to within tol^2/2); the inductor both ways.

### Device sizes

| device | compared | tolerance | where it comes from | measured flip (CDL edit, relative) |
|---|---|---|---|---|
| sg13_lv_nmos/pmos | W (x M), L; ng is not read | 1e-6 of the mean of the two values | no compare rule in the kit for MOS: `rule_decks/mos_extraction.lvs` lines 35 and 61 use KLayout's `mos4` class; `rule_decks/custom_reader.lvs` lines 551-555 set W and L from the CDL; KLayout's default comparer (its source `src/db/db/dbDeviceClass.cc`, `default_relative_tolerance = 1e-6`, on the class's primary parameters W and L; read in a 2023 copy of the source, the flips measured with 0.30.8 agree) | W and L: 1e-6 matches, 1.5e-6 mismatches (ring MBIAS/MCL, 2 um x 0.13 um; pump MMPBI, 4 um x 1 um) |
| cap_cmim | A = w l and P = 2(w + l) (w, l are not primary) | 1e-6 (the default) | `rule_decks/custom_mim_extractor.lvs` lines 36-39 (w, l secondary; A, P primary), `rule_decks/custom_reader.lvs` lines 618-619 (A, P from the CDL's w, l) | w: 1e-6 matches, 1.5e-6 mismatches (ring CBIAS/CRD 10 um; pump CCB 30 um) |
| rppd (and rhigh, rsil: the same class) | w, l, ps, b, m | 1e-6 (the default) | `rule_decks/custom_devices.lvs` lines 58-59 (all primary, no compare rule), `rule_decks/custom_reader.lvs` lines 633-637 | w and l: 1e-6 matches, 1.5e-6 mismatches (ring RBIAS/RT 0.5 x 6.055 um; pump RRZ 1 x 41 um) |
| inductor2 (class `inductor`) | w, s, d; nr_r | w, s, d: 5 % of the mean; nr_r: 1e-6 | `rule_decks/custom_devices.lvs` lines 84-89 (`EqualDeviceParameters` 0.05 on w, s, d) | d: +4 % and +5 % match, +6 % mismatches; -4 % matches, -5 % and -6 % mismatch (ring LCORE1/L1P, d = 232.06 um) |

"Of the mean": KLayout accepts |a - b| <= 1e-6 x (|a| + |b|)/2, so a relative step r of the
schematic value passes while r <= tol / (1 - tol/2) upwards and r <= tol / (1 + tol/2)
downwards: for the coil's 5 % that is +5.13 % and -4.88 %, which is why +5 % passes and -5 %
fails. (The kit's only other tolerance, 1 % on diode A and P, `rule_decks/custom_devices.lvs`
lines 140-144, concerns no device of ours.)

### Our setup's tolerance on a schematic change

The LVS never sees the simulation netlists (`blocks/*/netlist/*.spice`) directly: `cdl.snap`
rounds every w, l, s, d to the 5 nm grid before the CDL is written, and `cdl._fmt` prints 6
significant digits, which loses nothing for a snapped size below 1 mm. So a netlist change
below 2.5 nm is rounded away, and one above it moves the CDL by a whole 5 nm step. A 5 nm step
is at least 5e-6 of any size below 1 mm, past the kit's 1e-6, so for MOS W and L, cmim w and l
and resistor w and l **our setup's tolerance on a schematic change is the snap: +-2.5 nm
absolute**; for inductor2's w, s and d the kit's 5 % is the larger and holds. Measured (same
run): a change of 1.25 nm or 2.4 nm matches (the regenerated CDL equals the design's), 3 nm or
5 nm mismatches (the CDL carries the next 5 nm step), for W and for L of the ring's lo8_bias
XMCL (2 um x 0.13 um) and the pump's XMPBI (4 um x 1 um). A change of exactly 2.5 nm was not
run: Python's round-half-to-even on the float quotient decides it.

Not measured, inferred: a change drawn in the layout is on the GDS's 1 nm grid, which is above
1e-6 of every device width below 1 mm (our widest, the pump's MMPS, has W = 640 um in 64 fingers:
1 nm is 1.6e-6 of it), so the kit's rule catches any drawn change of a single device's size.

### Pin order

A parent places a block by position, so the order of the top's `.subckt` line is part of its
interface. The kit's deck pairs the top cell's pins by name and, in strict port mode (the
default, `sg13g2.lvs` lines 487-494: `compare && flag_missing_ports`), fails when a layout pin
and its schematic partner have different names; it never reads the order. Measured: with IREF
and VTUNE swapped in the ring's `.subckt` line (or UP and DN in the pump's), the kit's verdict is
a match.

Our check (`check.pin_check`, called by `check.lvs`): one declared port order per laid-out top
in `vuoct8/layout/ports.py` (lo8_ring, lo8_core, lo8_cp; docs/pins.md describes the pins, and
`vuoct8/lef.py` writes the LEF's pins in the same order); the CDL's `.SUBCKT <top>` line must
list exactly that order, and the texts on the metals' pin-label purpose (x/25) in the GDS's top
cell itself must be exactly that set. Names compare case-blind (SPICE names are). A CDL the
check cannot read (no `.SUBCKT <top>` line, two of them, a token on it that is not a plain port
name, a `+` continuation before any statement) or a top with no declared order is a mismatch,
never a pass. The result keeps its keys (`match`, `log_match`, `mismatches`, `n_mismatches`,
`devices`, `nets`, `seconds`) and adds `kit_match`, `pin_order_ok` and `pin_order` (declared,
CDL and GDS lists, problems); the pin-order problems come first in `mismatches`.
`tests/test_lvs_pins.py` holds the check on synthetic CDL text and small GDS files.

Two pin labels swapped in the GDS keep the label set, so our check passes them; the kit's
flag_missing_ports catches them ("Port mismatch 'DN' vs. 'UP'"). KLayout's comparer itself pairs
the two pins by topology and marks every net and pin pair a match, so before issue 37 our walk
of the cross-reference named nothing and only the log made the verdict. Now a pin pair with two
different names, and every error entry of the lvsdb (which klayout.db's Python API does not
expose: read from the file's text), is named in `mismatches`, and a "don't match" in the log
with nothing named becomes an item of its own.

### Planted faults (tests/faults)

Patch files apply to a copy of the tree (`git apply` from the root; the CDL is then regenerated
from the copy and checked against the design's unpatched GDS); the two scripts edit a copy of
the built GDS. `tests/run_faults.py` (`make faults`, every CI run) plants them with the rest of
the list ([docs/faults.md](faults.md)) and writes the verdicts to `reports/faults.json`. Before
the runner was merged each was applied by hand (a scratch script calling
`lvs_tolerance.tree_copy` / `regen_cdl` and `check.lvs`, one LVS at a time, on the layouts built
from this tree):

| file | what | verdict | kit | pin order | LVS s |
|---|---|---|---|---|---|
| ring_w_past_tol.patch | lo8_bias XMCL W 2 -> 2.005 um | mismatch | mismatch | ok | 10.9 |
| ring_l_past_tol.patch | XMCL L 0.13 -> 0.135 um | mismatch | mismatch | ok | 13.1 |
| controls/ring_wl_within_tol.patch | XMCL W and L +1.25 nm | match | match | ok | 13.1 |
| cp_w_past_tol.patch | lo8_cp XMPBI W 4 -> 4.005 um | mismatch | mismatch | ok | 4.5 |
| cp_l_past_tol.patch | XMPBI L 1 -> 1.005 um | mismatch | mismatch | ok | 5.2 |
| controls/cp_wl_within_tol.patch | XMPBI W and L +1.25 nm | match | match | ok | 4.4 |
| ring_ports_swapped.patch | `.subckt lo8_ring`: IREF <-> VTUNE | mismatch | **match** | fails | 11.4 |
| cp_ports_swapped.patch | `.subckt lo8_cp`: UP <-> DN | mismatch | **match** | fails | 4.5 |
| ring_pin_labels_swapped.py | GDS top-cell labels IREF <-> VTUNE | mismatch | mismatch (ports) | ok | 12.8 |
| cp_pin_labels_swapped.py | GDS top-cell labels UP <-> DN | mismatch | mismatch (ports) | ok | 4.5 |

The port swaps are caught by our pin-order check alone, as they should be; the size faults and
the label swaps by the kit.

## Known state

* Since issue 36 (above, "Floorplan study"): the drawn layout is still today's grid; the study
  chose the quarter-turn grid with a 3-turn coil (1.30 mm2 estimated, 0.41 deg at TT with the
  coils' K in the schematic ring), which the layout issue draws.
* Since issue 24 (above, "The coils' magnetic coupling"): the coils couple through K lines in
  the extraction, and the caps were re-sized for the segment-sum L. The extracted TT reads
  19.2 deg (9.7 deg without the K lines), the fast corner runs in the wrong mode and the slow
  corner does not oscillate; the tank-node figures below are those of issue 23's layout.
* DRC 0 on the kit's full deck (no density), LVS match (179 device pairs, stubs included), pair rule, current
  density (TopMetal paths, tail stacks, thin wires) pass. The planted layout faults (issue 37:
  `tests/faults/`, judged into `reports/faults.json`) were each caught by hand on this GDS
  (18 Dec 2026; LVS runs 14-17 s, DRC `metaln` 3.7 s, current check 3.8 s each), then by the
  runner with the whole list (`make faults`, run 20261218T140444Z-4377: 23 of 23 caught, every
  control matched).
* Area (spec row `area`, limit 3.0 mm2): 1639.8 x 1776.6 um = 2.91 mm2 (band 148 um since the
  resize for the wiring C shrank C1/C2; 1645.4 x 1776.6 um before the phantom routes, 1645.4 x
  1784.6 um, 2.94 mm2, with the 156 um band; the stubs stay inside the outline of the placed
  blocks). Hand estimate: sixteen
  398.3 um coil boxes are 2.54 mm2; with the 13.7 um column gaps and 16 um gaps a 4 x 4 array
  is 1.63 x 1.63 mm = 2.65 mm2, leaving about 0.35 mm2 (a band of about 200 um) for every
  circuit block (0.14 mm2 of block area, plus 8 um routing space each). The packer needs a
  164 um band; the width grows by 5.6 um for one router wire round the left coil column.
* Tank-node balance (`make pex` + `make pex-balance`, `reports/pex_balance.json`; TT transient of
  the extracted ring `make pex-tt`, `reports/tt_pex.json`). NOT yet at the target (2 % and well
  under 1 deg):

  | layout | drain C fF | gate-tank C fF | pex-tt f / adjacent error |
  |---|---|---|---|
  | old (handover) | 444-521 | 297-634 | 2.033 GHz, 29.7 deg, wrong mode |
  | laygo2 floorplan as merged | 406-510 | 290-394 | 2.067 GHz, 6.7 deg |
  | + cyclic order, same places and routes per core | 386-477 | 280-376 | 2.066 GHz, 7.4 deg |
  | + stubs on the tank nodes only (drain 0.4 %, gate tank 0.9 %, pair gate 6 % spread) | 479-481 | 396-400 | 2.045 GHz, 5.5 deg |
  | + stubs on the inner nodes too, one free track to other nets (6 loop runs, damping 0.8) | 485-495 (2.0 %) | 386-423 (9.1 %) | 2.036 GHz, 3.4 deg |
  | + 3 more loop runs, damping 0.5 (committed table) | 482-494 (2.3 %) | 394-425 (7.5 %) | 2.035 GHz, 2.0 deg, right mode |
  | resized for the wiring C (smaller C1/C2 MIMs, band 148 um, new packing), trim redone from no stubs, per-node stub gain, best of 6 runs | 517-564 (8.8 %) | 395-455 (13.9 %) | 2.223 GHz, 7.6 deg, right mode (pex-corners TT) |
  | + phantom routes, tank nets one track apart (halo), stubs on fixed isolated tracks, equal effective load per side (committed table; below) | 462-518 (11.4 %) | 367-428 (15.8 %) | 2.2601 GHz, 3.49 deg, right mode (pex-corners TT; fast 6.62, slow 4.53 deg) |

  State after the resize for the wiring C, greedy stubs (docs/handover.md): drain 8.8 / 4.0 %, gate
  tank 13.9 / 9.7 % (C3P 395 fF the light one, C4P 455 fF), pair gate 6.9 / 3.3 % (reports/
  pex_balance.json). The resize changed every MIM block, so the packer placed the blocks anew and
  the earlier table (2.3 / 7.5 %) no longer fitted; six loop runs from no stubs reached 9-14 % and
  then swung (runs 4 and 7 of the tries went to 29-70 %: stubs of one node take the room and the
  neighbourhood of the next). Before the resize: drain 2.3 / 2.2 %, gate tank 7.5 / 7.0 %. The
  loop does not converge (a stub moves its
  neighbours' C and the next run places the stubs elsewhere). That state is the first row of the
  table below; the committed layout is now its last row.

  Diagnostics on the tank-only-trimmed extraction (hand-edited copies of the netlist, not a
  target): every coupling C moved to ground (same C per node) gave 2.8 deg; all wiring C
  dropped (as `python -m vuoct8.pex --drop-caps`) 2.269 GHz and 0.49 deg. So the remaining error
  is the wiring: the couplings between nodes of different phases (about half) and the C
  imbalance of the small inner nodes (pair gates, tail gates, IPR/INR, bank nodes) that the
  trim loop does not yet bring within 2 % (it oscillates: a stub moves its neighbours' C).
  The equal wiring C (about 490 fF per drain node, 410 fF per gate-tank node, 170 fF per pair
  gate) lowers the frequency by about 9 %: a sizing matter for the oscillator (issue 3).

  After the resize, the trim options (`--phantom --reserved --halo --metric`; builds,
  extractions and TT transients run for this; TT figures one transient each, 260 ns,
  `vuoct8.tt --netlist extracted`; the last row is the committed layout, its TT figure from
  `make pex-corners`):

  | variant | C spread drain / gate tank / pair gate (sum of C) | effective load spread per side (P / N): drain, gate tank, pair gate | cross-core coupling | TT f / adjacent error |
  |---|---|---|---|---|
  | before (greedy stubs, committed until this table) | 8.8 / 13.9 / 6.9 % | 5.7 / 9.7, 11.2 / 10.4, 15.9 / 5.5 % | 328 fF | 2.223 GHz, 7.6 deg |
  | phantom, no stubs | 31.3 / 34.6 / 18.8 % | | | not run |
  | phantom, reserved tracks one free track from other nets, equal sum of C (8 loop runs) | 0.2 / 6.3 / 2.3 % (C1P short of room) | 23.0 / 7.1, 11.4 / 6.8, 7.2 / 5.4 % | 386 fF | 2.227 GHz, 10.7 deg |
  | the same netlist, couplings between cores moved to ground | | | 0 | 2.228 GHz, 7.4 deg |
  | ... and C1P +25 fF to ground (the gate-tank spread closed) | | | 0 | 2.227 GHz, 7.8 deg |
  | phantom, isolated reserved tracks (two free tracks, no crossing, off every block), equal effective load, iteration 3 of the loop | 12.4 / 15.7 / 10.5 % | 7.7 / 11.2, 7.3 / 9.9, 2.3 / 4.9 % | 275 fF | 2.242 GHz, 8.1 deg |
  | the same, equal effective load per side (converged at iteration 3: the N drains are short of room) | 13.6 / 8.7 / 15.6 % | 4.9 / 11.1, 2.0 / 4.2, 2.4 / 4.9 % | 275 fF | 2.243 GHz, 9.2 deg |
  | the same netlist, EVERY coupling C moved to ground (same C per node) | | | 0 | 2.259 GHz, 3.0 deg |
  | phantom, halo (tank nets one free track apart), isolated reserved tracks, equal effective load per side, 6 loop runs from no stubs (committed table) | 11.4 / 15.8 / 19.6 % | 0.8 / 1.1, 0.6 / 7.7, 9.6 / 15.6 % (C3N and the pair gates short of room) | 222 fF | 2.2612 GHz, 3.60 deg (one transient); pex-corners TT: 2.2601 GHz, 3.49 deg |
  | the same netlist, every coupling C moved to ground | | | 0 | 2.2607 GHz, 3.10 deg |

  On the layout before (greedy stubs; copies of its netlist, TT, 260 ns): every coupling
  C moved to ground 5.3 deg; only the couplings between two tank nodes (both of known phase)
  5.9 deg; only those inside a core 8.1 deg; only those from tank nodes to the shared bias nets
  (VBG, VBT, IREF, the amplitude loop's and the bias block's nodes) 7.1 deg (all against 7.6).

  What this shows: (1) the phantom obstacles make core 1's own routes the same as the other
  cores' (pair gates 165-199 fF without stubs, before 133-199 fF); (2) stubs on reserved tracks
  converge (drain 0.2 %); (3) equal C per node, by either measure, does not give equal phases:
  the same layout with its couplings grounded gives 3.0 deg against 9.2 deg, so the couplings
  between signal nodes (within a core as much as between cores: grounding only the
  cross-core ones gave 7.4 deg) set most of the error, and stubs cannot trim a coupling.
  (4) The stubs that reached equal C ran beside other nets and under MIM plates and added
  their own couplings (OUT2-C3P 59 fF); isolated tracks remove that but give a stub only about
  0.02-0.04 fF/um, so the N drains (core 1's OUT4 carries the amplitude loop's taps: OUT0-OUT4
  43 fF against 17 fF in the other cores) cannot be matched in the room there is.
  (5) Keeping the tank routes apart (halo) and every stub off other nets and blocks, with the
  effective load made equal per side, brought the error from 7.6 to 3.6 deg (3.1 with every
  coupling grounded: what is left is mostly the pair gates' and C3N's C, short of room, and
  the inner nodes). The sum-of-C spreads of that layout are LARGER than before (drain 11.4 %
  against 8.8 %: the N drains carry the pair gate's antiphase coupling, 47 against 28 fF, which
  the effective load counts twice and the sum once; the P/N offset is the same in every core
  and left). Next: shields (VSS tracks) between tank routes inside the blocks' reach, room for
  the pair-gate stubs, and core 1's amplitude-loop taps mirrored on the other cores (OUT0-OUT4
  43 fF against 17 fF).
* The coils' nofill octagons (398.3 um) stay separate (13.7 um and 16 um apart), so GFil.i
  (max 400 x 400 um merged GatPoly:nofill) holds without a waiver.
* Current: the supply into the drain tanks (all of `i_supply`, 38.65 mA at TT in `reports/tt.json`)
  runs on the two TopMetal2 VDD buses along the band with TopVia2 arrays onto every VDD coil
  lead; the return through each tail's stack and TopMetal2 strap to the ground bus (VSS pin).
  The thin VDD/VSS router trees hang from one attachment stack each and carry at most
  i_supply - sum(i_core) = 1.03 mA (checked, see Checks). Not judged: Metal1/Metal2 inside the
  blocks (each carries its block's own current only).
* Charge pump `lo8_cp` (`make layout-cp`): generated from `blocks/lo8_cp/netlist/lo8_cp.spice`
  as the ring is, on the same templates (MOS units, tap rings, rows, cmim, rppd; shelf
  placement on the 2 um PlacementGrid, no coils); MOS rows are grouped by type, length AND
  bulk, so the amplifiers' pmos pairs on TL / TB get their own n+ ring and NWell tied to that
  net. A MOS unit with one long gate (ng=1, l=2u) gets its gate bar stretched over its gate
  track, and a single-contact gate bar is widened to 0.4 um (Metal1 minimum area M1.d). No pair
  rule applies (no lo8_ccpair cell). 181 x 203 um, LVS match (39), DRC 0. Not in CI: a run takes
  about 3.4 min on two cores (build 6 s, LVS 18 s, DRC 174 s, mostly the deck's fixed cost);
  `tests/test_layout_cp.py` checks the wells from the netlist and the last report.
* Not laid out: the loop blocks other than the charge pump (not part of lo8_ring).
