# Corner table (nominal code, VTUNE 0.5 V) and tuning coverage

12 transients, 204 s each (one thread), 605 s wall with 5 jobs.

| corner | f GHz | I/core mA | adj err deg | mode | max dev V | codes f range GHz (VTUNE 0.3-0.7) | Kvco MHz/V (codes 0..3) | covered |
|---|---|---|---|---|---|---|---|---|
| tt | 2.2630 | 7.34 | 0.28 | ok | 1.445 | 0:2.386-2.556 1:2.286-2.440 2:2.200-2.343 3:2.121-2.261 | 428 387 360 350 | yes |
| slow | no oscillation | | | | | 0:2.312-2.549 | 600 808 - - | NO |
| fast | 2.3077 | 9.67 | 0.19 | ok | 1.978 | 0:2.425-2.572 1:2.334-2.465 2:2.256-2.373 3:2.188-2.294 | 369 326 294 267 | yes |
