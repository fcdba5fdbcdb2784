# Baseline files of the full set

Written by `cornerwatch baseline` from the surfaces of the full job's AOI22 family characterised at 7209d7b (2026-12-21) beside the buffer family and mapping cells from their baseline files. Each file was read back and every table of the job's corners rebuilt on its stored grids; the largest difference from the run's own surfaces is given in ps and relative, and a surface that missed both 0.001 ps and 0.01% in float32 is kept in float64.

| cell | process | bytes | points a pin | largest difference (ps) | relative | float64 surfaces |
|---|---|---|---|---|---|---|
| AOI22xp33_ASAP7_75t_R | tt | 103254 | A1 528 A2 480 B2 640 B1 528 | 7.69e-04 | 4.23e-07 | none |
| AOI22xp5_ASAP7_75t_R | tt | 107961 | A1 528 A2 624 B2 640 B1 528 | 4.85e-04 | 3.88e-07 | none |
| AOI22x1_ASAP7_75t_R | tt | 114530 | B2 566 B1 605 A2 627 A1 595 | 4.14e-04 | 3.31e-07 | none |
| AOI22xp33_ASAP7_75t_L | tt | 97937 | A1 528 A2 480 B2 528 B1 480 | 3.85e-04 | 3.72e-07 | none |
| AOI22xp5_ASAP7_75t_L | tt | 98509 | A1 576 A2 384 B2 528 B1 528 | 1.71e-04 | 3.42e-07 | none |
| AOI22x1_ASAP7_75t_L | tt | 98268 | B2 528 B1 480 A2 480 A1 528 | 1.44e-04 | 3.47e-07 | none |
| AOI22xp33_ASAP7_75t_SL | tt | 87176 | A1 336 A2 432 B2 432 B1 480 | 1.94e-04 | 4.47e-07 | none |
| AOI22xp5_ASAP7_75t_SL | tt | 92263 | A1 432 A2 528 B2 432 B1 432 | 1.19e-04 | 5.45e-07 | none |
| AOI22x1_ASAP7_75t_SL | tt | 94083 | B2 384 B1 432 A2 480 A1 576 | 1.12e-04 | 3.56e-05 | none |
| AOI22xp33_ASAP7_75t_R | ss | 91320 | A1 525 A2 478 B2 480 B1 527 | 2.71e-04 | 2.72e-07 | none |
| AOI22xp5_ASAP7_75t_R | ss | 100136 | A1 527 A2 576 B2 576 B1 528 | 1.19e-04 | 2.58e-07 | none |
| AOI22x1_ASAP7_75t_R | ss | 111802 | B2 538 B1 494 A2 575 A1 545 | 1.13e-04 | 1.95e-07 | none |
| AOI22xp33_ASAP7_75t_L | ss | 87304 | A1 432 A2 432 B2 432 B1 528 | 1.70e-04 | 3.16e-07 | none |
| AOI22xp5_ASAP7_75t_L | ss | 95125 | A1 528 A2 528 B2 480 B1 528 | 1.23e-04 | 2.31e-07 | none |
| AOI22x1_ASAP7_75t_L | ss | 98486 | B2 528 B1 528 A2 576 A1 528 | 9.25e-05 | 2.31e-07 | none |
| AOI22xp33_ASAP7_75t_SL | ss | 81259 | A1 384 A2 384 B2 384 B1 480 | 1.23e-04 | 2.70e-07 | none |
| AOI22xp5_ASAP7_75t_SL | ss | 85995 | A1 384 A2 384 B2 480 B1 528 | 9.83e-05 | 2.27e-07 | none |
| AOI22x1_ASAP7_75t_SL | ss | 83003 | B2 384 B1 432 A2 480 A1 384 | 1.50e-04 | 3.23e-07 | none |
| AOI22xp33_ASAP7_75t_R | ff | 101841 | A1 528 A2 576 B2 576 B1 576 | 7.97e-05 | 1.99e-07 | none |
| AOI22xp5_ASAP7_75t_R | ff | 101812 | A1 528 A2 576 B2 576 B1 576 | 5.59e-05 | 2.64e-07 | none |
| AOI22x1_ASAP7_75t_R | ff | 106321 | B2 569 B1 522 A2 617 A1 628 | 4.77e-05 | 2.17e-07 | none |
| AOI22xp33_ASAP7_75t_L | ff | 92528 | A1 576 A2 480 B2 432 B1 480 | 7.67e-05 | 2.18e-07 | none |
| AOI22xp5_ASAP7_75t_L | ff | 99058 | A1 384 A2 624 B2 576 B1 576 | 6.29e-05 | 4.06e-07 | none |
| AOI22x1_ASAP7_75t_L | ff | 92521 | B2 432 B1 480 A2 528 A1 528 | 4.53e-05 | 1.97e-07 | none |
| AOI22xp33_ASAP7_75t_SL | ff | 82887 | A1 336 A2 432 B2 480 B1 432 | 5.77e-05 | 1.46e-06 | none |
| AOI22xp5_ASAP7_75t_SL | ff | 86435 | A1 384 A2 384 B2 576 B1 432 | 4.96e-05 | 3.77e-07 | none |
| AOI22x1_ASAP7_75t_SL | ff | 86293 | B2 480 B1 384 A2 432 A1 480 | 3.79e-05 | 2.02e-07 | none |

| process | files | bytes |
|---|---|---|
| tt | 9 | 893981 |
| ss | 9 | 834430 |
| ff | 9 | 849696 |
