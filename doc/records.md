# Model records

Written by `make records` (model/records.py) from the model bench of signoff/julvex.toml at each corner, run on commit aed16eb. Every figure here comes from the model, with the parameters that its block bench measured on the extracted amp and cmfb and read from the extracted core at that corner. None comes from a transistor run.

## Full scale

All nine pixels at weight +1 and one common input from vref - 0.4 V to vref + 0.4 V in 33 steps. The gain is the slope of the output against the ideal transfer, and the nonlinearity is what remains about the best straight line.

| corner | gain | offset (mV) | nonlinearity (mV) | largest error (mV) |
|---|---|---|---|---|
| tt | 0.98989 | -0.163 | 0.031 | 4.24 |
| ss_cold | 0.99035 | -0.119 | 0.020 | 4.00 |
| ff_hot | 0.98785 | -0.229 | 0.032 | 5.12 |

## Weight codes

Each code alone on each of the nine pixels, that pixel swept over the input range and the others at vref. The table gives the largest error of each code over the pixels and the range (mV).

| corner | -2 | -1 | 0 | +1 | +2 |
|---|---|---|---|---|---|
| tt | 0.939 | 0.542 | 0.163 | 0.542 | 0.939 |
| ss_cold | 0.879 | 0.492 | 0.119 | 0.492 | 0.879 |
| ff_hot | 1.148 | 0.677 | 0.229 | 0.677 | 1.148 |

## Failures

None: every error is within the 40 mV limit of the Sobel and full-scale outputs.
