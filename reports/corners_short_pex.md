# Corner table (nominal code, VTUNE 0.5 V) and tuning coverage

12 transients, 98 s each (one thread), 597 s wall with 2 jobs.

max dev V: largest |Vgs|, |Vds|, |Vgd| of any MOS over the whole transient (supply ramp and
start-up included); settled: from the first tuning window on.

| corner | f GHz | A V/side | I/core mA | adj err deg | mode | max dev V | settled V | codes f range GHz (VTUNE 0.3-0.7) | Kvco MHz/V (codes 0..3) | covered |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 2.0311 | 0.452 | 9.09 | 12.90 | ok | 1.432 | 1.432 | 0:2.082-2.209 1:2.022-2.151 2:1.967-2.090 | 317 320 307 - | NO |
| slow | no oscillation | | | | | | |  | - - - - | NO |
| fast | 2.0472 | 0.440 | 8.97 | 19.94 | ok | 1.624 | 1.600 | 0:2.094-2.225 1:2.050-2.172 2:2.003-2.115 3:1.968-2.071 | 328 303 279 259 | NO |
