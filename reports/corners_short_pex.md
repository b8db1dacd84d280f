# Corner table (nominal code, VTUNE 0.5 V) and tuning coverage

12 transients, 188 s each (one thread), 1134 s wall with 2 jobs.

max dev V: largest |Vgs|, |Vds|, |Vgd| of any MOS over the whole transient (supply ramp and
start-up included); settled: from the first tuning window on.

| corner | f GHz | A V/side | I/core mA | adj err deg | mode | max dev V | settled V | codes f range GHz (VTUNE 0.3-0.7) | Kvco MHz/V (codes 0..3) | covered |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 2.0332 | 0.402 | 9.07 | 29.66 | WRONG | 1.528 | 1.528 | 0:2.095-2.221 1:2.044-2.158 2:1.982-2.091 3:1.941-2.044 | 315 285 273 258 | NO |
| slow | no oscillation | | | | | | | 0:2.060-2.209 | 373 - - - | NO |
| fast | 2.0395 | 0.301 | 7.51 | 26.15 | WRONG | 1.769 | 1.467 | 0:2.098-2.235 1:2.067-2.178 2:2.002-2.118 3:1.970-2.074 | 343 277 289 261 | NO |
