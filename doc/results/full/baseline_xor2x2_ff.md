# Baseline files of the full set

Written by `cornerwatch baseline` from the surfaces of full XOR2x2 on ff at 5581db3, 2026-12-22. Each file was read back and every table of the job's corners rebuilt on its stored grids; the largest difference from the run's own surfaces is given in ps and relative, and a surface that missed both 0.001 ps and 0.01% in float32 is kept in float64.

| cell | process | bytes | points a pin | largest difference (ps) | relative | float64 surfaces |
|---|---|---|---|---|---|---|
| XOR2x2_ASAP7_75t_R | ff | 69421 | B 384 A 480 | 4.64e-05 | 1.67e-07 | none |
| XOR2x2_ASAP7_75t_L | ff | 66729 | B 384 A 432 | 7.14e-05 | 2.84e-07 | none |
| XOR2x2_ASAP7_75t_SL | ff | 56596 | B 288 A 336 | 6.55e-05 | 3.22e-07 | none |

| process | files | bytes |
|---|---|---|
| ff | 3 | 192746 |
