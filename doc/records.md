# Model records

Written by `make records` (model/records.py) from the model bench of signoff/julvex.toml at each corner, run on commit be61e08 with local changes. Every figure here comes from the model, with the parameters that its block bench measured on the extracted amp and cmfb and read from the extracted core at that corner. None comes from a transistor run.

## Full scale

All nine pixels at weight +1 and one common input from vref - 0.4 V to vref + 0.4 V in 33 steps. The gain is the slope of the output against the ideal transfer, and the nonlinearity is what remains about the best straight line.

| corner | gain | offset (mV) | nonlinearity (mV) | largest error (mV) |
|---|---|---|---|---|
| tt | 0.98645 | -0.178 | 0.020 | 5.62 |
| ss_cold | 0.98708 | -0.119 | 0.021 | 5.30 |
| ff_hot | 0.98434 | -0.264 | 0.024 | 6.55 |

## Weight codes

Each code alone on each of the nine pixels, that pixel swept over the input range and the others at vref. The table gives the largest error of each code over the pixels and the range (mV).

| corner | -2 | -1 | 0 | +1 | +2 |
|---|---|---|---|---|---|
| tt | 1.238 | 0.698 | 0.178 | 0.698 | 1.238 |
| ss_cold | 1.149 | 0.626 | 0.119 | 0.626 | 1.149 |
| ff_hot | 1.467 | 0.853 | 0.264 | 0.853 | 1.467 |

## Failures

None: every error is within the 40 mV limit of the Sobel and full-scale outputs.
