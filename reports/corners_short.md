# Corner table (nominal code, VTUNE 0.5 V) and tuning coverage

12 transients, 253 s each (one thread), 1524 s wall with 2 jobs.

max dev V: largest |Vgs|, |Vds|, |Vgd| of any MOS over the whole transient (supply ramp and
start-up included); settled: from the first tuning window on.

| corner | f GHz | A V/side | I/core mA | adj err deg | mode | max dev V | settled V | codes f range GHz (VTUNE 0.3-0.7) | Kvco MHz/V (codes 0..3) | covered |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 2.2672 | 0.558 | 9.37 | 0.38 | ok | 1.583 | 1.583 | 0:2.386-2.551 1:2.291-2.434 2:2.210-2.337 3:2.139-2.252 | 413 360 317 283 | yes |
| slow | 2.2282 | 0.322 | 6.28 | 0.48 | ok | 1.261 | 1.261 | 0:2.354-2.533 1:2.246-2.411 2:2.152-2.310 3:2.069-2.225 | 446 412 394 389 | yes |
| fast | 2.2745 | 0.432 | 6.27 | 0.54 | ok | 1.969 | 1.531 | 0:2.364-2.571 1:2.287-2.462 2:2.219-2.370 3:2.159-2.292 | 516 437 379 331 | yes |
