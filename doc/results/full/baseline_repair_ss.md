# Baseline files of the full set

Written by `cornerwatch baseline` from the surfaces of the full job's repair run on ss at 066a1c5 (2026-12-21). Each file was read back and every table of the job's corners rebuilt on its stored grids; the largest difference from the run's own surfaces is given in ps and relative, and a surface that missed both 0.001 ps and 0.01% in float32 is kept in float64.

| cell | process | bytes | points a pin | largest difference (ps) | relative | float64 surfaces |
|---|---|---|---|---|---|---|
| AOI22xp33_ASAP7_75t_R | ss | 97034 | A1 528 A2 574 B2 480 B1 528 | 1.93e-04 | 2.02e-07 | none |
| AOI22x1_ASAP7_75t_R | ss | 112114 | B2 518 B1 492 A2 604 A1 494 | 1.76e-04 | 2.63e-07 | none |

| process | files | bytes |
|---|---|---|
| ss | 2 | 209148 |
