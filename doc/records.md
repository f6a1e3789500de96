# Model records

Made by `python3 model/records.py build/records --doc doc/records.md --reuse` from the model's parameters at each corner, which the model bench made with `signoff sim` on the extracted core (`make records` runs both). The figures are the model's, not the transistors'. Each channel is a record of 4096 points of a 0.15 to 1.6 V ramp at 2 MS/s, with seeded noise drawn from the density fitted to .noise (an estimate, since the simulator's devices are silent in transient). Every channel carries ch0's path parameters, so the channels differ in their noise draw only.

| corner | channel | gain error (%) | offset (mV) | INL with noise (mV) | INL without noise (mV) |
|---|---|---|---|---|---|
| tt | 0 | 0.0004 | -0.283 | 0.0600 | 0.0019 |
| tt | 1 | 0.0006 | -0.285 | 0.0582 | 0.0019 |
| tt | 2 | 0.0009 | -0.287 | 0.0530 | 0.0019 |
| tt | 3 | 0.0009 | -0.287 | 0.0529 | 0.0019 |
| tt | 4 | 0.0007 | -0.286 | 0.0554 | 0.0019 |
| tt | 5 | 0.0004 | -0.283 | 0.0562 | 0.0019 |
| tt | 6 | 0.0005 | -0.284 | 0.0657 | 0.0019 |
| tt | 7 | 0.0004 | -0.283 | 0.0552 | 0.0019 |
| tt | 8 | 0.0004 | -0.283 | 0.0596 | 0.0019 |
| slow_cold | 0 | 0.0005 | -0.245 | 0.0560 | 0.0010 |
| slow_cold | 1 | 0.0004 | -0.243 | 0.0573 | 0.0010 |
| slow_cold | 2 | 0.0007 | -0.247 | 0.0567 | 0.0010 |
| slow_cold | 3 | 0.0006 | -0.245 | 0.0555 | 0.0010 |
| slow_cold | 4 | 0.0010 | -0.249 | 0.0530 | 0.0010 |
| slow_cold | 5 | 0.0006 | -0.245 | 0.0518 | 0.0010 |
| slow_cold | 6 | 0.0009 | -0.248 | 0.0721 | 0.0010 |
| slow_cold | 7 | 0.0011 | -0.250 | 0.0525 | 0.0010 |
| slow_cold | 8 | 0.0004 | -0.243 | 0.0527 | 0.0010 |
| fast_hot | 0 | 0.0002 | -0.368 | 0.0718 | 0.0048 |
| fast_hot | 1 | 0.0000 | -0.366 | 0.0747 | 0.0048 |
| fast_hot | 2 | 0.0008 | -0.373 | 0.0686 | 0.0048 |
| fast_hot | 3 | 0.0002 | -0.368 | 0.0716 | 0.0048 |
| fast_hot | 4 | 0.0003 | -0.369 | 0.0793 | 0.0048 |
| fast_hot | 5 | 0.0006 | -0.371 | 0.0738 | 0.0048 |
| fast_hot | 6 | 0.0007 | -0.372 | 0.0681 | 0.0048 |
| fast_hot | 7 | 0.0009 | -0.374 | 0.0648 | 0.0048 |
| fast_hot | 8 | 0.0003 | -0.369 | 0.0713 | 0.0048 |
