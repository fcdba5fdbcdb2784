# Baseline files of the full set

Written by `cornerwatch baseline` from the surfaces of full XOR2 family on ss at 5581db3, 2026-12-22. Each file was read back and every table of the job's corners rebuilt on its stored grids; the largest difference from the run's own surfaces is given in ps and relative, and a surface that missed both 0.001 ps and 0.01% in float32 is kept in float64.

| cell | process | bytes | points a pin | largest difference (ps) | relative | float64 surfaces |
|---|---|---|---|---|---|---|
| XOR2xp5_ASAP7_75t_R | ss | 81777 | A 528 B 528 | 1.21e-04 | 2.50e-07 | none |
| XOR2x1_ASAP7_75t_R | ss | 87134 | A 528 B 624 | 1.25e-04 | 2.19e-07 | none |
| XOR2x2_ASAP7_75t_R | ss | 64725 | B 384 A 384 | 1.11e-04 | 1.64e-07 | none |
| XOR2xp5_ASAP7_75t_L | ss | 73949 | A 432 B 480 | 1.02e-04 | 2.64e-07 | none |
| XOR2x1_ASAP7_75t_L | ss | 81663 | A 528 B 528 | 1.28e-04 | 2.40e-07 | none |
| XOR2x2_ASAP7_75t_L | ss | 61945 | B 384 A 336 | 1.21e-04 | 2.20e-07 | none |
| XOR2x1_ASAP7_75t_SL | ss | 81678 | A 528 B 528 | 7.99e-05 | 2.66e-07 | none |
| XOR2x2_ASAP7_75t_SL | ss | 56589 | B 288 A 336 | 1.03e-04 | 3.78e-07 | none |

| process | files | bytes |
|---|---|---|
| ss | 8 | 589460 |
