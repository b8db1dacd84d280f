# inductor2 pi model at f0 = 2.3 GHz

Python formulas vs ngspice AC of `blocks/lo8_ind/netlist/lo8_ind.spice`. SE: LA with LB and SUB grounded; diff: LA-LB with SUB grounded.

| w | s | d | nr_r | d_out um | R_dc ohm | R(f0) ohm | L_se nH py/sp | Q_se py/sp | L_diff nH py/sp | Q_diff py/sp | SRF_se GHz py/sp |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 18.0 | 5.0 | 359.3 | 1 | 395.3 | 0.824 | 1.190 | 1.000 / 1.000 | 11.78 / 11.78 | 0.999 / 0.999 | 11.94 / 11.94 | 44.9 / 44.9 |
| 27.0 | 2.1 | 233.18 | 2 | 345.4 | 0.987 | 1.384 | 2.001 / 2.001 | 16.88 / 16.88 | 1.990 / 1.990 | 18.25 / 18.25 | 13.5 / 13.5 |
