# Baseline files of the full set

Written by `cornerwatch baseline` from the surfaces of full XOR2x2 on tt at 5581db3, 2026-12-22. Each file was read back and every table of the job's corners rebuilt on its stored grids; the largest difference from the run's own surfaces is given in ps and relative, and a surface that missed both 0.001 ps and 0.01% in float32 is kept in float64.

| cell | process | bytes | points a pin | largest difference (ps) | relative | float64 surfaces |
|---|---|---|---|---|---|---|
| XOR2x2_ASAP7_75t_R | tt | 64352 | B 384 A 384 | 2.71e-04 | 3.29e-07 | none |
| XOR2x2_ASAP7_75t_L | tt | 64322 | B 432 A 336 | 2.16e-04 | 3.20e-07 | none |
| XOR2x2_ASAP7_75t_SL | tt | 56658 | B 336 A 288 | 1.36e-04 | 2.96e-07 | none |

| process | files | bytes |
|---|---|---|
| tt | 3 | 185332 |
