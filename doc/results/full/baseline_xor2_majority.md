# Baseline files of the full set

Written by `cornerwatch baseline` from the surfaces of the full job's XOR2 and majority runs at 668baaa and 67bdaa2, 2026-12-21. Each file was read back and every table of the job's corners rebuilt on its stored grids; the largest difference from the run's own surfaces is given in ps and relative, and a surface that missed both 0.001 ps and 0.01% in float32 is kept in float64.

| cell | process | bytes | points a pin | largest difference (ps) | relative | float64 surfaces |
|---|---|---|---|---|---|---|
| XOR2xp5_ASAP7_75t_R | tt | 80227 | A 528 B 528 | 7.22e-04 | 5.78e-07 | none |
| XOR2x1_ASAP7_75t_R | tt | 84161 | A 528 B 576 | 5.16e-04 | 4.60e-07 | none |
| XOR2xp5_ASAP7_75t_L | tt | 79807 | A 528 B 528 | 1.65e-04 | 2.88e-07 | none |
| XOR2x1_ASAP7_75t_L | tt | 80003 | A 528 B 528 | 1.88e-04 | 3.02e-07 | none |
| XOR2xp5_ASAP7_75t_SL | tt | 85913 | A 528 B 528 | 1.27e-04 | 2.74e-07 | none |
| XOR2x1_ASAP7_75t_SL | tt | 69270 | A 480 B 384 | 1.12e-04 | 2.71e-07 | none |
| MAJIxp5_ASAP7_75t_R | tt | 84020 | B 624 C 528 A 640 | 3.82e-04 | 3.01e-07 | none |
| XOR2xp5_ASAP7_75t_SL | ss | 73684 | A 480 B 432 | 1.19e-04 | 2.63e-07 | none |
| MAJIxp5_ASAP7_75t_R | ss | 75342 | B 528 C 528 A 576 | 1.21e-04 | 1.79e-07 | none |
| XOR2xp5_ASAP7_75t_R | ff | 83258 | A 528 B 576 | 5.68e-05 | 2.29e-07 | none |
| XOR2x1_ASAP7_75t_R | ff | 83943 | A 528 B 576 | 4.97e-05 | 2.01e-07 | none |
| XOR2xp5_ASAP7_75t_L | ff | 79525 | A 528 B 528 | 3.69e-05 | 2.08e-07 | none |
| XOR2x1_ASAP7_75t_L | ff | 82566 | A 576 B 528 | 5.49e-05 | 2.33e-07 | none |
| XOR2xp5_ASAP7_75t_SL | ff | 73916 | A 528 B 384 | 5.05e-05 | 2.61e-07 | none |
| XOR2x1_ASAP7_75t_SL | ff | 71685 | A 528 B 384 | 6.18e-05 | 4.95e-07 | none |
| MAJIxp5_ASAP7_75t_R | ff | 78714 | B 576 C 528 A 624 | 6.66e-05 | 2.79e-07 | none |

| process | files | bytes |
|---|---|---|
| tt | 7 | 563401 |
| ss | 2 | 149026 |
| ff | 7 | 553607 |
