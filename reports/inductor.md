# inductor2 pi model at f0 = 2.3 GHz

Python formulas vs ngspice AC of `blocks/lo8_ind/netlist/lo8_ind.spice`. SE: LA with LB and SUB grounded; diff: LA-LB with SUB grounded.

| w | s | d | nr_r | d_out um | R_dc ohm | R(f0) ohm | L_se nH py/sp | Q_se py/sp | L_diff nH py/sp | Q_diff py/sp | SRF_se GHz py/sp |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 27.0 | 2.1 | 233.1 | 2 | 345.3 | 0.987 | 1.383 | 2.000 / 2.000 | 16.88 / 16.88 | 1.989 / 1.989 | 18.25 / 18.25 | 13.5 / 13.5 |
