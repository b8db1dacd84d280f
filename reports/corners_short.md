# Corner table (nominal code, VTUNE 0.5 V) and tuning coverage

12 transients, 90 s each (one thread), 369 s wall with 3 jobs.

| corner | f GHz | I/core mA | adj err deg | mode | max dev V | codes f range GHz (VTUNE 0.3-0.7) | Kvco MHz/V (codes 0..3) | covered |
|---|---|---|---|---|---|---|---|---|
| tt | 2.2662 | 9.46 | 0.36 | ok | 1.576 | 0:2.388-2.550 1:2.292-2.433 2:2.209-2.336 3:2.137-2.251 | 404 353 316 285 | yes |
| slow | 2.2265 | 6.08 | 0.45 | ok | 1.241 | 0:2.350-2.534 1:2.242-2.413 2:2.146-2.312 | 461 427 414 - | NO |
| fast | 2.2934 | 8.37 | 0.28 | ok | 1.956 | 0:2.389-2.567 1:2.305-2.459 2:2.232-2.368 3:2.170-2.289 | 444 387 339 300 | yes |
