# Corner table (nominal code, VTUNE 0.5 V) and tuning coverage

12 transients, 149 s each (one thread), 979 s wall with 2 jobs.

max dev V: largest |Vgs|, |Vds|, |Vgd| of any MOS over the whole transient (supply ramp and
start-up included); settled: from the first tuning window on.
IREF headroom V: VDD's average less the IREF pin's highest voltage over the nominal code's last window (spec row iref_headroom; measured whether or not the ring oscillates).

| corner | f GHz | A V/side | I/core mA | adj err deg | mode | IREF headroom V | max dev V | settled V | codes f range GHz (VTUNE 0.3-0.7) | Kvco MHz/V (codes 0..3) | covered |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 2.2487 | 0.327 | 6.10 | 0.17 | ok | 0.569 | 1.268 | 1.268 | 0:2.312-2.519 1:2.238-2.431 2:2.174-2.348 3:2.122-2.281 | 516 481 436 397 | yes |
| slow | 2.2422 | 0.254 | 5.77 | 0.25 | ok | 0.438 | 1.122 | 1.122 | 0:2.309-2.522 1:2.226-2.425 2:2.155-2.334 3:2.098-2.260 | 531 498 446 405 | yes |
| fast | 2.2563 | 0.405 | 6.62 | 0.27 | ok | 0.702 | 1.415 | 1.415 | 0:2.318-2.496 1:2.258-2.419 2:2.201-2.345 3:2.154-2.285 | 446 401 360 327 | yes |
