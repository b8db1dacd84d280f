# Floorplan study (make floorplan, run 20261218T094710Z-32086)

Each candidate's figures: the coils' K matrix over the image plane and its area (vuoct8/floorplan.py), one TT transient of the schematic ring with the coils' K lines (seed 1, window 220-260 ns, every crossing of the window averaged), eq. (26) from that run's swing and the AC tank of the candidate's sizing.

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

Chosen (the least area at <= 0.5 deg at TT): e; the best two (run at the CI extremes): e, f.

| candidate | corner | f GHz | worst adjacent error deg | right mode | drain amplitude V | core current mA |
|---|---|---|---|---|---|---|
| e | tt | 2.2437 | 0.40 | yes | 0.264 | 6.44 |
| e | slow | 2.2522 | 0.30 | yes | 0.167 | 5.83 |
| e | fast | 2.2321 | 0.47 | yes | 0.347 | 7.09 |
| f | tt | 2.2224 | 0.29 | yes | 0.208 | 5.85 |
| f | slow | - | - | NO | - | - |
| f | fast | 2.2522 | 0.27 | yes | 0.287 | 6.45 |

The chosen candidate over seeds 1, 2, 3 (220-260 ns) and seed 1 to 420 ns: worst 0.40, 0.35, 0.37 and 0.41 deg; the largest, 0.41 deg, is its figure.

The chosen candidate with the amplitude loop sensing every core (lo8_aac_all, a study netlist): tt 0.29 deg (links -0.11, +0.14, -0.29, +0.09, -0.23, +0.20, -0.09, +0.28), fast 0.31 deg (links -0.30, +0.15, -0.14, +0.31, -0.07, +0.23, -0.23, +0.06).

The ring's own floor (no coupling), TT, worst adjacent error deg per run:

- aac_all_tt_s1: 0.027 (one crossing: 0.229), links +0.027, -0.013, -0.024, -0.015, -0.012, -0.006, +0.019, +0.025
- aac_all_tt_s2: 0.039 (one crossing: 0.253), links -0.039, -0.033, +0.001, +0.018, +0.014, +0.036, +0.022, -0.020
- e_nok_tt_s1: 0.125 (one crossing: 0.206), links -0.046, -0.096, +0.007, +0.119, -0.025, -0.084, -0.000, +0.125
- f_nok_tt_s1: 0.150 (one crossing: 0.389), links -0.139, -0.150, -0.014, +0.138, +0.053, +0.025, +0.030, +0.058
- schematic_tt_s1: 0.179 (one crossing: 0.172), links -0.025, -0.127, -0.012, +0.139, -0.064, -0.121, +0.031, +0.179
- schematic_tt_s2: 0.169 (one crossing: 0.253), links -0.089, -0.151, +0.016, +0.169, -0.039, -0.081, +0.034, +0.141
- schematic_tt_s3: 0.188 (one crossing: 0.173), links -0.024, -0.131, -0.016, +0.144, -0.070, -0.142, +0.052, +0.188
- schematic_tt_s4: 0.161 (one crossing: 0.152), links -0.070, -0.136, -0.001, +0.161, -0.030, -0.078, +0.028, +0.126

The phase measure's scatter over the schematic's seeds (standard deviation per link, mean over the eight links): averaged crossings 0.020 deg (largest link 0.032), one crossing 0.082 deg (largest 0.121).

The proxy against the transients (11 runs): worst error ~ 299 deg x y-spread + 267 deg x x-spread (the searches ranked with 335 and 115); residuals +1.33, +0.25, -0.20, +0.06, +0.48, +0.35, +0.17, -3.21, +0.10, +0.20, +0.49 deg.

The coils (model, vuoct8/inductor.py):

| coil | L nH | Q | self-resonance GHz | with 50 % more C | coil C fF | tank C at 2.33 GHz fF | f shift if its C is 50 % high |
|---|---|---|---|---|---|---|---|
| today [25.5, 2.1, 232.06, 2] | 1.900 | 15.33 | 14.3 | 11.7 | 65.0 | 2456 | -0.66 % |
| e [8.0, 2.1, 123.98, 3] | 2.201 | 9.16 | 23.7 | 19.3 | 20.6 | 2120 | -0.24 % |
| f [20.0, 2.1, 174.24, 2] | 1.397 | 13.18 | 20.2 | 16.5 | 44.5 | 3340 | -0.33 % |
