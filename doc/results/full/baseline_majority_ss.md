# Baseline files of the full set

Written by `cornerwatch baseline` from the surfaces of full majority family, eight cells, on ss at 7979a52. Each file was read back and every table of the job's corners rebuilt on its stored grids; the largest difference from the run's own surfaces is given in ps and relative, and a surface that missed both 0.001 ps and 0.01% in float32 is kept in float64.

| cell | process | bytes | points a pin | largest difference (ps) | relative | float64 surfaces |
|---|---|---|---|---|---|---|
| MAJx2_ASAP7_75t_R | ss | 67901 | A 480 B 518 C 367 | 9.97e-05 | 1.82e-07 | none |
| MAJx3_ASAP7_75t_R | ss | 67883 | A 480 B 463 C 423 | 9.78e-05 | 2.34e-07 | none |
| MAJIxp5_ASAP7_75t_L | ss | 73422 | B 576 C 480 A 576 | 7.97e-05 | 2.30e-07 | none |
| MAJx2_ASAP7_75t_L | ss | 64260 | A 480 B 432 C 432 | 7.25e-05 | 1.57e-07 | none |
| MAJx3_ASAP7_75t_L | ss | 59761 | A 384 B 432 C 384 | 5.36e-05 | 1.95e-07 | none |
| MAJIxp5_ASAP7_75t_SL | ss | 62492 | B 528 C 384 A 384 | 5.61e-05 | 2.62e-07 | none |
| MAJx2_ASAP7_75t_SL | ss | 51533 | A 288 B 336 C 336 | 5.69e-05 | 2.22e-07 | none |
| MAJx3_ASAP7_75t_SL | ss | 57888 | A 384 B 384 C 384 | 5.71e-05 | 2.88e-07 | none |

| process | files | bytes |
|---|---|---|
| ss | 8 | 505140 |
