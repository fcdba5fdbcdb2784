# Baseline files of the full set

Written by `cornerwatch baseline` from the surfaces of the full job's repair run on ff at 066a1c5 (2026-12-21). Each file was read back and every table of the job's corners rebuilt on its stored grids; the largest difference from the run's own surfaces is given in ps and relative, and a surface that missed both 0.001 ps and 0.01% in float32 is kept in float64.

| cell | process | bytes | points a pin | largest difference (ps) | relative | float64 surfaces |
|---|---|---|---|---|---|---|
| AOI22x1_ASAP7_75t_R | ff | 107468 | B2 576 B1 573 A2 638 A1 571 | 5.69e-05 | 2.41e-07 | none |
| XOR2xp5_ASAP7_75t_R | ff | 79649 | A 528 B 528 | 3.74e-05 | 2.04e-07 | none |
| XOR2x1_ASAP7_75t_R | ff | 79571 | A 528 B 528 | 5.30e-05 | 2.10e-07 | none |
| XOR2xp5_ASAP7_75t_L | ff | 79579 | A 528 B 528 | 4.06e-05 | 1.83e-07 | none |
| XOR2x1_ASAP7_75t_L | ff | 82307 | A 576 B 528 | 4.13e-05 | 1.85e-07 | none |

| process | files | bytes |
|---|---|---|
| ff | 5 | 428574 |
