# Baseline files of the full set

Written by `cornerwatch baseline` from the surfaces of full majority family, eight cells, on ff at 7979a52. Each file was read back and every table of the job's corners rebuilt on its stored grids; the largest difference from the run's own surfaces is given in ps and relative, and a surface that missed both 0.001 ps and 0.01% in float32 is kept in float64.

| cell | process | bytes | points a pin | largest difference (ps) | relative | float64 surfaces |
|---|---|---|---|---|---|---|
| MAJx2_ASAP7_75t_R | ff | 69229 | A 480 B 576 C 432 | 5.59e-05 | 1.98e-07 | none |
| MAJx3_ASAP7_75t_R | ff | 72316 | A 576 B 624 C 384 | 3.97e-05 | 4.19e-07 | none |
| MAJIxp5_ASAP7_75t_L | ff | 71890 | B 528 C 576 A 480 | 4.56e-05 | 2.39e-07 | none |
| MAJx2_ASAP7_75t_L | ff | 58029 | A 384 B 432 C 336 | 3.05e-05 | 1.40e-07 | none |
| MAJx3_ASAP7_75t_L | ff | 63910 | A 480 B 432 C 432 | 2.47e-05 | 2.04e-07 | none |
| MAJIxp5_ASAP7_75t_SL | ff | 65247 | B 480 C 432 A 480 | 3.38e-05 | 7.24e-06 | none |
| MAJx2_ASAP7_75t_SL | ff | 56083 | A 336 B 432 C 336 | 5.84e-05 | 2.47e-07 | none |
| MAJx3_ASAP7_75t_SL | ff | 52866 | A 288 B 384 C 336 | 2.70e-05 | 1.73e-07 | none |

| process | files | bytes |
|---|---|---|
| ff | 8 | 509570 |
