# Baseline files of the full set

Written by `cornerwatch baseline` from the surfaces of the full job's repair run on tt at 066a1c5 (2026-12-21). Each file was read back and every table of the job's corners rebuilt on its stored grids; the largest difference from the run's own surfaces is given in ps and relative, and a surface that missed both 0.001 ps and 0.01% in float32 is kept in float64.

| cell | process | bytes | points a pin | largest difference (ps) | relative | float64 surfaces |
|---|---|---|---|---|---|---|
| AOI22x1_ASAP7_75t_R | tt | 114239 | B2 639 B1 478 A2 637 A1 616 | 3.38e-04 | 3.35e-07 | none |
| XOR2xp5_ASAP7_75t_R | tt | 79618 | A 528 B 528 | 6.53e-04 | 5.22e-07 | none |
| XOR2x1_ASAP7_75t_R | tt | 79437 | A 528 B 528 | 6.41e-04 | 5.15e-07 | none |
| XOR2xp5_ASAP7_75t_L | tt | 72101 | A 528 B 384 | 1.72e-04 | 3.39e-07 | none |
| XOR2x1_ASAP7_75t_L | tt | 82218 | A 576 B 528 | 2.11e-04 | 4.33e-07 | none |

| process | files | bytes |
|---|---|---|
| tt | 5 | 427613 |
