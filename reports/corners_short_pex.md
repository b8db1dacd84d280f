# Corner table (nominal code, VTUNE 0.5 V) and tuning coverage

12 transients, 158 s each (one thread), 514 s wall with 4 jobs.

max dev V: largest |Vgs|, |Vds|, |Vgd| of any MOS over the whole transient (supply ramp and
start-up included); settled: from the first tuning window on.

| corner | f GHz | A V/side | I/core mA | adj err deg | mode | max dev V | settled V | codes f range GHz (VTUNE 0.3-0.7) | Kvco MHz/V (codes 0..3) | covered |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 2.2600 | 0.554 | 9.71 | 3.49 | ok | 1.568 | 1.568 | 0:2.352-2.515 1:2.273-2.418 2:2.199-2.329 3:2.139-2.259 | 408 363 325 299 | yes |
| slow | 2.2370 | 0.309 | 6.23 | 4.53 | ok | 1.229 | 1.229 | 0:2.341-2.523 1:2.242-2.419 2:2.146-2.324 3:2.080-2.251 | 455 441 446 428 | yes |
| fast | 2.2583 | 0.477 | 8.48 | 6.71 | ok | 1.669 | 1.613 | 0:2.317-2.505 1:2.255-2.421 2:2.194-2.341 3:2.147-2.279 | 469 414 367 331 | yes |
