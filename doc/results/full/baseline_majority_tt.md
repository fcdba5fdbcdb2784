# Baseline files of the full set

Written by `cornerwatch baseline` from the surfaces of full majority family, eight cells, on tt at 5581db3, 2026-12-22. Each file was read back and every table of the job's corners rebuilt on its stored grids; the largest difference from the run's own surfaces is given in ps and relative, and a surface that missed both 0.001 ps and 0.01% in float32 is kept in float64.

| cell | process | bytes | points a pin | largest difference (ps) | relative | float64 surfaces |
|---|---|---|---|---|---|---|
| MAJx2_ASAP7_75t_R | tt | 61118 | A 384 B 480 C 384 | 5.73e-04 | 4.76e-07 | none |
| MAJx3_ASAP7_75t_R | tt | 62788 | A 432 B 480 C 384 | 1.71e-04 | 4.36e-07 | none |
| MAJIxp5_ASAP7_75t_L | tt | 66834 | B 480 C 480 A 480 | 1.86e-04 | 2.70e-07 | none |
| MAJx2_ASAP7_75t_L | tt | 57950 | A 384 B 432 C 336 | 1.81e-04 | 2.76e-07 | none |
| MAJx3_ASAP7_75t_L | tt | 59365 | A 432 B 432 C 336 | 7.43e-05 | 2.53e-07 | none |
| MAJIxp5_ASAP7_75t_SL | tt | 68401 | B 528 C 480 A 480 | 9.95e-05 | 2.27e-07 | none |
| MAJx2_ASAP7_75t_SL | tt | 51513 | A 336 B 336 C 288 | 1.09e-04 | 2.96e-07 | none |
| MAJx3_ASAP7_75t_SL | tt | 52773 | A 336 B 336 C 336 | 7.49e-05 | 2.76e-07 | none |

| process | files | bytes |
|---|---|---|
| tt | 8 | 480742 |
