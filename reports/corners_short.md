# Corner table (nominal code, VTUNE 0.5 V) and tuning coverage

12 transients, 109 s each (one thread), 228 s wall with 8 jobs.

max dev V: largest |Vgs|, |Vds|, |Vgd| of any MOS over the whole transient (supply ramp and
start-up included); settled: from the first tuning window on.

| corner | f GHz | A V/side | I/core mA | adj err deg | mode | max dev V | settled V | codes f range GHz (VTUNE 0.3-0.7) | Kvco MHz/V (codes 0..3) | covered |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 2.2505 | 0.563 | 9.61 | 0.20 | ok | 1.558 | 1.558 | 0:2.341-2.498 1:2.264-2.404 2:2.191-2.318 3:2.130-2.248 | 392 351 318 295 | yes |
| slow | 2.2290 | 0.315 | 6.15 | 0.34 | ok | 1.228 | 1.228 | 0:2.330-2.509 1:2.233-2.407 2:2.138-2.315 3:2.072-2.246 | 446 436 444 434 | yes |
| fast | 2.2508 | 0.494 | 8.50 | 0.28 | ok | 1.631 | 1.607 | 0:2.309-2.490 1:2.246-2.408 2:2.186-2.331 3:2.138-2.269 | 453 405 361 328 | yes |
