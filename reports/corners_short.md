# Corner table (nominal code, VTUNE 0.5 V) and tuning coverage

12 transients, 84 s each (one thread), 139 s wall with 8 jobs.

max dev V: largest |Vgs|, |Vds|, |Vgd| of any MOS over the whole transient (supply ramp and
start-up included); settled: from the first tuning window on.

| corner | f GHz | A V/side | I/core mA | adj err deg | mode | max dev V | settled V | codes f range GHz (VTUNE 0.3-0.7) | Kvco MHz/V (codes 0..3) | covered |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 2.2673 | 0.554 | 9.41 | 0.30 | ok | 1.580 | 1.580 | 0:2.386-2.553 1:2.291-2.436 2:2.210-2.337 3:2.138-2.253 | 416 362 318 286 | yes |
| slow | 2.2276 | 0.311 | 6.19 | 0.39 | ok | 1.251 | 1.251 | 0:2.354-2.534 1:2.245-2.413 2:2.150-2.311 3:2.070-2.225 | 452 419 402 389 | yes |
| fast | 2.2745 | 0.428 | 6.35 | 0.62 | ok | 1.971 | 1.528 | 0:2.365-2.572 1:2.286-2.462 2:2.219-2.371 3:2.159-2.292 | 516 442 379 333 | yes |
