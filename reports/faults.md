# Planted faults (tests/faults/, planted by tests/run_faults.py)

23 faults, the whole list; not caught: 0.

| fault | damages | check | verdict | control | s |
|---|---|---|---|---|---|
| [cp_l_past_tol](../tests/faults/cp_l_past_tol.patch) | lo8_cp XMPBI (pmos ng=1 m=1) L 1 um -> 1.005 um (+5 nm: twice our setup's tolerance, the 2.5 nm half-step of cdl.snap's 5 nm grid); the layout stays at 1 um | `lvs lo8_cp`: LVS mismatch (3 mismatching items; the kit's compare alone: mismatch; pin order ok) | caught | passes: LVS MATCH (0 mismatching items; the kit's compare alone: match; pin order ok) | 16 |
| [cp_pin_labels_swapped](../tests/faults/cp_pin_labels_swapped.py) | the texts of two pin labels swapped in the top cell lo8_cp of a copy of the built GDS (UP <-> DN, on their label layer x/25; every shape stays where it is): the steering dummy's switch input is labelled DN and the down switch's input UP | `lvs lo8_cp`: LVS mismatch (4 mismatching items; the kit's compare alone: mismatch; pin order ok) | caught | - | 14 |
| [cp_pmos_mis_sized](../tests/faults/cp_pmos_mis_sized.patch) | the charge pump's main up-current PMOS source XMPS 12.5 % too wide (m=32 -> m=36) | `spec cp_mismatch exact`: row cp_mismatch: STALE -> FAIL (12.410378039029567); rows flipped: cp_mismatch | caught | - | 40 |
| [cp_ports_swapped](../tests/faults/cp_ports_swapped.patch) | the .subckt line of lo8_cp with ports 5 and 6 swapped (UP DN -> DN UP): a parent placing the pump by position drives the down switch with UP and the current-steering dummy with DN; devices and their connections inside the pump are unchanged | `lvs lo8_cp`: LVS mismatch (1 mismatching items; the kit's compare alone: match; pin order: .SUBCKT lo8_cp ports ['VDD', 'VSS', 'IBN', 'UPB', 'DN', 'UP', 'DNB', 'OUT'] differ from the declared order ['VDD', 'VSS', 'IBN', 'UPB', 'UP', 'DN', 'DNB', 'OUT']: out of order at ['#5 DN (declared UP)', '#6 UP (declared DN)']) | caught | - | 14 |
| [cp_w_past_tol](../tests/faults/cp_w_past_tol.patch) | lo8_cp XMPBI (pmos ng=1 m=1) W 4 um -> 4.005 um (+5 nm: twice our setup's tolerance, the 2.5 nm half-step of cdl.snap's 5 nm grid); the layout stays at 4 um | `lvs lo8_cp`: LVS mismatch (3 mismatching items; the kit's compare alone: mismatch; pin order ok) | caught | passes: LVS MATCH (0 mismatching items; the kit's compare alone: match; pin order ok) | 14 |
| [cpc_cut](../tests/faults/cpc_cut.patch) | C_PC of core 1 cut to M = 0.1: its two coupling capacitors XCPP/XCPN become cap_cmim of 8.112 um a side, the side that vuoct8.design.cmim_side gives for 0.1 x C_CC (C_CC = 1 pF, 25.767 um a side, reports/sizing.json when this file was written); cores 2-4 unchanged | `spec adj_err_mc exact`: row adj_err_mc: STALE -> FAIL (107.39006938411467); rows flipped: adj_err_mc | caught | - | 347 |
| [crossover_removed](../tests/faults/crossover_removed.patch) | the 180-degree crossover 4->1 wired in phase: core 1 takes core 4's CN/CP on its IP/IN instead of CP/CN (the customer's crossover fault, netlist side) | `spec phase_order`: row phase_order: PASS -> FAIL (0.0); rows flipped: phase_order, adj_err_tt | caught | - | 288 |
| [layout_crossover_open](../tests/faults/layout_crossover_open.py) | the 180-degree crossover 4->1 opened: a 4 um gap cut across the longest router wire of net C4P (core 4's CP to core 1's IP; Metal3, 409 um long in today's build) | `lvs lo8_ring`: LVS mismatch (11 mismatching items; the kit's compare alone: mismatch; pin order ok) | caught | - | 42 |
| [layout_device_mis_sized](../tests/faults/layout_device_mis_sized.py) | a key device mis-sized: one finger of core 1's cross-coupled pair (cell lo8_ccpair_c1, the middle gate of its lowest row) made 5 nm longer (L), by a GatPoly box over the gate extending its left edge by 5 nm: one step of the 5 nm manufacturing grid, twice the 2.5 nm tolerance of our LVS setup | `lvs lo8_ring`: LVS mismatch (6 mismatching items; the kit's compare alone: mismatch; pin order ok) | caught | passes: LVS MATCH (0 mismatching items; the kit's compare alone: match; pin order ok) | 42 |
| [layout_net_open](../tests/faults/layout_net_open.py) | a net opened in the layout (the brief's generic "net opened", apart from the crossover): a 4 um gap cut across the longest router wire of the tuning net VTUNE (the trunk that carries it to the cores' varactors; Metal3, 413 um long in today's build) | `lvs lo8_ring`: LVS mismatch (9 mismatching items; the kit's compare alone: mismatch; pin order ok) | caught | - | 38 |
| [layout_net_short](../tests/faults/layout_net_short.py) | two nets shorted: a 2 x 1.4 um bridge on one router layer joins two neighbouring grid points of two different non-VSS nets (CORE1/BANK1/NB and BIAS/CL on Metal3 in today's build) | `lvs lo8_ring`: LVS mismatch (9 mismatching items; the kit's compare alone: mismatch; pin order ok) | caught | - | 39 |
| [layout_spacing_cut](../tests/faults/layout_spacing_cut.py) | a Metal3 space cut to 0.1 um: a floating 4 x 0.3 um Metal3 piece 0.1 um above a free Metal3 router run at least 20 um long (net CORE2/TP in today's build) | `drc lo8_ring metaln`: DRC 2 error(s) {'M3.b': 1, 'M3.e': 1} | caught | - | 11 |
| [layout_supply_neck](../tests/faults/layout_supply_neck.py) | a supply strap necked: the VSS TopMetal2 ground bus that joins the four tails' straps (10 um wide) cut down to 1 um over 4 um of its length, between core 1's and core 2's tail straps (x 17.5..21.5 um in today's build) | `current lo8_ring VSS TopMetal2`: current check: too thin: ['VSS TopMetal2'] (must be exactly VSS TopMetal2) | caught | - | 11 |
| [layout_thin_parallel](../tests/faults/layout_thin_parallel.py) | a thin VSS router wire (1.4 um, Metal3 or Metal4) stacked up onto a VSS TopMetal2 shape at a second point, away from its one attachment stack: 1.2 um pads from the wire's layer up to TopMetal2 and one via cut per level | `thin lo8_ring VSS`: thin-wire check: failing ['VSS'], VSS wires in parallel with the bus: 89 | caught | - | 14 |
| [ldo_cc_removed](../tests/faults/ldo_cc_removed.patch) | the regulator's compensation capacitor XCC (VOUT to the cascode node NC) removed | `spec ldo_pm exact`: row ldo_pm: STALE -> FAIL (0.8830000000000098); rows flipped: ldo_pm | caught | - | 132 |
| [pair_centroid_break](../tests/faults/pair_centroid_break.patch) | the cross-coupled pair's unit order (assemble.cc_block) A B A B instead of A B B A: the two devices' gate-area centroids 14.4 um apart in x (today's pair, 99.4 um wide) | `pair_rule centroid`: pair rule on lo8_ccpair_t: failing ['centroid'] (must be exactly centroid); centroid: $5 vs $8: dx=14.400 um dy=0.000 um (limit 0.010 um); dummies: 1 row(s), dummies at both ends; ring: closed p+ ring around the pair | caught | - | 4 |
| [pair_dummy_missing](../tests/faults/pair_dummy_missing.patch) | the right dummy of every MOS row (blocks.mos_block) left out: the pair's row ends in a device gate on the right | `pair_rule dummies`: pair rule on lo8_ccpair_t: failing ['dummies'] (must be exactly dummies); centroid: $5 vs $7: dx=0.000 um dy=0.000 um (limit 0.010 um); dummies: row y=0.00: right end gate at x=58.27 is $5, not a dummy; ring: closed p+ ring around the pair | caught | - | 4 |
| [pair_guard_ring_gap](../tests/faults/pair_guard_ring_gap.patch) | the guard ring of every MOS block (templates.ring) drawn without its right side: three sides of the p+ tap ring, so it encloses nothing | `pair_rule ring`: pair rule on lo8_ccpair_t: failing ['ring'] (must be exactly ring); centroid: $4 vs $8: dx=0.000 um dy=0.000 um (limit 0.010 um); dummies: 1 row(s), dummies at both ends; ring: no closed p+ ring encloses the pair gates | caught | - | 3 |
| [ring_l_past_tol](../tests/faults/ring_l_past_tol.patch) | lo8_bias XMCL (in the ring once, as BIAS/MCL, nmos ng=1) L 0.13 um -> 0.135 um (+5 nm: twice our setup's tolerance, the 2.5 nm half-step of cdl.snap's 5 nm grid); the layout stays at 0.13 um | `lvs lo8_ring`: LVS mismatch (4 mismatching items; the kit's compare alone: mismatch; pin order ok) | caught | passes: LVS MATCH (0 mismatching items; the kit's compare alone: match; pin order ok) | 39 |
| [ring_pin_labels_swapped](../tests/faults/ring_pin_labels_swapped.py) | the texts of two pin labels swapped in the top cell lo8_ring of a copy of the built GDS (IREF <-> VTUNE, on their label layer x/25; every shape stays where it is): the reference-current input is labelled VTUNE and the varactor control IREF | `lvs lo8_ring`: LVS mismatch (4 mismatching items; the kit's compare alone: mismatch; pin order ok) | caught | - | 40 |
| [ring_ports_swapped](../tests/faults/ring_ports_swapped.patch) | the .subckt line of lo8_ring with ports 3 and 4 swapped (IREF VTUNE -> VTUNE IREF): every parent that places the ring by position feeds the reference current into the varactors and VTUNE into the bias; devices and their connections inside the ring are unchanged | `lvs lo8_ring`: LVS mismatch (1 mismatching items; the kit's compare alone: match; pin order: .SUBCKT lo8_ring ports ['VDD', 'VSS', 'VTUNE', 'IREF', 'B0', 'B1', 'OUT0', 'OUT1', 'OUT2', 'OUT3', 'OUT4', 'OUT5', 'OUT6', 'OUT7'] differ from the declared order ['VDD', 'VSS', 'IREF', 'VTUNE', 'B0', 'B1', 'OUT0', 'OUT1', 'OUT2', 'OUT3', 'OUT4', 'OUT5', 'OUT6', 'OUT7']: out of order at ['#3 VTUNE (declared IREF)', '#4 IREF (declared VTUNE)']) | caught | - | 38 |
| [ring_w_past_tol](../tests/faults/ring_w_past_tol.patch) | lo8_bias XMCL (in the ring once, as BIAS/MCL, nmos ng=1) W 2 um -> 2.005 um (+5 nm: twice our setup's tolerance, the 2.5 nm half-step of cdl.snap's 5 nm grid); the layout stays at 2 um | `lvs lo8_ring`: LVS mismatch (4 mismatching items; the kit's compare alone: mismatch; pin order ok) | caught | passes: LVS MATCH (0 mismatching items; the kit's compare alone: match; pin order ok) | 39 |
| [tail_quartered](../tests/faults/tail_quartered.patch) | the tail devices M3/M4 of every core at a quarter of their width (w={tail_w} -> w={tail_w/4}; fingers unchanged) | `spec startup_09 exact`: row startup_09: STALE -> FAIL (inf); rows flipped: startup_09 | caught | - | 153 |
