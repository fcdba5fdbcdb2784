# Baseline files of the full set

Written by `cornerwatch baseline` from the surfaces of the last characterisation. Each file was read back and every table of the job's corners rebuilt on its stored grids; the largest difference from the run's own surfaces is given in ps and relative, and a surface that missed both 0.001 ps and 0.01% in float32 is kept in float64.

| cell | process | bytes | points a pin | largest difference (ps) | relative | float64 surfaces |
|---|---|---|---|---|---|---|
| FAx1_ASAP7_75t_L | tt | 174846 | A 432 B 528 CI 528 | 8.24e-04 | 4.88e-07 | none |
| FAx1_ASAP7_75t_SL | tt | 154214 | A 384 B 336 CI 480 | 7.46e-04 | 4.71e-07 | none |

| process | files | bytes |
|---|---|---|
| tt | 2 | 329060 |
