# Corner table (nominal code, VTUNE 0.5 V) and tuning coverage

12 transients, 112 s each (one thread), 228 s wall with 8 jobs.

max dev V: largest |Vgs|, |Vds|, |Vgd| of any MOS over the whole transient (supply ramp and
start-up included); settled: from the first tuning window on.

| corner | f GHz | A V/side | I/core mA | adj err deg | mode | max dev V | settled V | codes f range GHz (VTUNE 0.3-0.7) | Kvco MHz/V (codes 0..3) | covered |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 2.2724 | 0.560 | 9.80 | 0.50 | ok | 1.563 | 1.563 | 0:2.391-2.561 1:2.294-2.443 2:2.211-2.343 3:2.138-2.258 | 426 372 331 299 | yes |
| slow | 2.2272 | 0.336 | 6.47 | 0.42 | ok | 1.267 | 1.267 | 0:2.354-2.532 1:2.245-2.409 2:2.148-2.306 3:2.063-2.217 | 445 411 396 384 | yes |
| fast | 2.2928 | 0.493 | 7.95 | 0.35 | ok | 1.627 | 1.592 | 0:2.373-2.582 1:2.291-2.473 2:2.220-2.379 3:2.158-2.299 | 522 454 399 353 | yes |
