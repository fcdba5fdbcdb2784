# Baseline files of the full set

Written by `cornerwatch baseline` from the surfaces of full FAx1 R on tt at 7979a52. Each file was read back and every table of the job's corners rebuilt on its stored grids; the largest difference from the run's own surfaces is given in ps and relative, and a surface that missed both 0.001 ps and 0.01% in float32 is kept in float64.

| cell | process | bytes | points a pin | largest difference (ps) | relative | float64 surfaces |
|---|---|---|---|---|---|---|
| FAx1_ASAP7_75t_R | tt | 191835 | A 524 B 476 CI 528 | 2.36e-03 | 6.30e-07 | none |

| process | files | bytes |
|---|---|---|
| tt | 1 | 191835 |
