# Corner table (nominal code, VTUNE 0.5 V) and tuning coverage

12 transients, 160 s each (one thread), 965 s wall with 2 jobs.

max dev V: largest |Vgs|, |Vds|, |Vgd| of any MOS over the whole transient (supply ramp and
start-up included); settled: from the first tuning window on.

| corner | f GHz | A V/side | I/core mA | adj err deg | mode | max dev V | settled V | codes f range GHz (VTUNE 0.3-0.7) | Kvco MHz/V (codes 0..3) | covered |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 2.2234 | 0.534 | 9.60 | 7.62 | ok | 1.560 | 1.560 | 0:2.308-2.465 1:2.231-2.372 2:2.163-2.291 3:2.105-2.224 | 393 352 320 298 | yes |
| slow | 2.1973 | 0.264 | 5.90 | 8.22 | ok | 1.197 | 1.197 | 0:2.293-2.474 1:2.194-2.375 2:2.110-2.289 | 452 452 447 - | NO |
| fast | 2.2198 | 0.454 | 8.60 | 11.90 | ok | 1.676 | 1.635 | 0:2.278-2.455 1:2.215-2.374 2:2.160-2.302 3:2.114-2.242 | 443 397 354 320 | yes |
