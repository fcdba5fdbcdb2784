# Baseline files of the full set

Written by `cornerwatch baseline` from the surfaces of the full job's buffer family and mapping cells, characterised at 8ca2706 and fitted again from its cache at 2d8d10c (2026-12-21). Each file was read back and every table of the job's corners rebuilt on its stored grids; the largest difference from the run's own surfaces is given in ps and relative, and a surface that missed both 0.001 ps and 0.01% in float32 is kept in float64.

| cell | process | bytes | points a pin | largest difference (ps) | relative | float64 surfaces |
|---|---|---|---|---|---|---|
| BUFx2_ASAP7_75t_R | tt | 25082 | A 480 | 3.52e-04 | 2.98e-07 | none |
| BUFx3_ASAP7_75t_R | tt | 24963 | A 480 | 1.56e-04 | 4.56e-07 | none |
| BUFx4_ASAP7_75t_R | tt | 25016 | A 480 | 1.35e-04 | 2.00e-07 | none |
| BUFx4f_ASAP7_75t_R | tt | 26590 | A 528 | 4.37e-04 | 3.63e-07 | none |
| BUFx5_ASAP7_75t_R | tt | 28338 | A 576 | 1.29e-04 | 2.54e-07 | none |
| BUFx6f_ASAP7_75t_R | tt | 26619 | A 528 | 1.07e-04 | 2.76e-07 | none |
| BUFx8_ASAP7_75t_R | tt | 23500 | A 432 | 5.75e-04 | 4.66e-07 | none |
| BUFx2_ASAP7_75t_L | tt | 22067 | A 384 | 1.19e-04 | 2.85e-07 | none |
| BUFx3_ASAP7_75t_L | tt | 21982 | A 384 | 1.04e-04 | 3.81e-07 | none |
| BUFx4_ASAP7_75t_L | tt | 21971 | A 384 | 1.75e-04 | 2.58e-07 | none |
| BUFx4f_ASAP7_75t_L | tt | 20363 | A 336 | 9.71e-05 | 2.89e-07 | none |
| BUFx5_ASAP7_75t_L | tt | 23501 | A 432 | 7.78e-05 | 1.97e-07 | none |
| BUFx6f_ASAP7_75t_L | tt | 22031 | A 384 | 9.15e-05 | 2.48e-07 | none |
| BUFx8_ASAP7_75t_L | tt | 25074 | A 480 | 1.59e-04 | 3.39e-07 | none |
| BUFx2_ASAP7_75t_SL | tt | 20414 | A 336 | 1.14e-04 | 2.39e-07 | none |
| BUFx3_ASAP7_75t_SL | tt | 18860 | A 288 | 7.99e-05 | 3.58e-07 | none |
| BUFx4_ASAP7_75t_SL | tt | 20319 | A 336 | 7.00e-05 | 2.69e-07 | none |
| BUFx4f_ASAP7_75t_SL | tt | 20381 | A 336 | 1.12e-04 | 2.65e-07 | none |
| BUFx5_ASAP7_75t_SL | tt | 20282 | A 336 | 1.01e-04 | 2.67e-07 | none |
| BUFx6f_ASAP7_75t_SL | tt | 20372 | A 336 | 8.11e-05 | 2.92e-07 | none |
| BUFx8_ASAP7_75t_SL | tt | 18825 | A 288 | 1.58e-04 | 4.63e-07 | none |
| INVx1_ASAP7_75t_R | tt | 28513 | A 576 | 1.90e-04 | 2.50e-07 | none |
| NAND2xp5_ASAP7_75t_R | tt | 58740 | A 640 B 639 | 2.77e-04 | 3.09e-07 | none |
| INVx1_ASAP7_75t_L | tt | 26799 | A 528 | 1.45e-04 | 2.65e-07 | none |
| NAND2xp5_ASAP7_75t_L | tt | 52909 | A 576 B 528 | 1.77e-04 | 3.50e-07 | none |
| INVx1_ASAP7_75t_SL | tt | 23630 | A 432 | 1.10e-04 | 2.46e-07 | none |
| NAND2xp5_ASAP7_75t_SL | tt | 51126 | A 528 B 528 | 9.11e-05 | 5.41e-07 | none |
| BUFx2_ASAP7_75t_R | ss | 22040 | A 432 | 1.43e-04 | 3.62e-07 | none |
| BUFx3_ASAP7_75t_R | ss | 23628 | A 480 | 8.62e-05 | 2.59e-07 | none |
| BUFx4_ASAP7_75t_R | ss | 22176 | A 432 | 9.91e-05 | 1.77e-07 | none |
| BUFx4f_ASAP7_75t_R | ss | 22188 | A 432 | 6.61e-05 | 1.38e-07 | none |
| BUFx5_ASAP7_75t_R | ss | 26978 | A 576 | 5.21e-05 | 1.62e-07 | none |
| BUFx6f_ASAP7_75t_R | ss | 23530 | A 480 | 3.70e-05 | 1.57e-07 | none |
| BUFx8_ASAP7_75t_R | ss | 26942 | A 576 | 1.11e-04 | 2.73e-07 | none |
| BUFx2_ASAP7_75t_L | ss | 19099 | A 335 | 9.17e-05 | 1.87e-07 | none |
| BUFx3_ASAP7_75t_L | ss | 18991 | A 336 | 4.72e-05 | 1.75e-07 | none |
| BUFx4_ASAP7_75t_L | ss | 20558 | A 384 | 6.39e-05 | 2.33e-07 | none |
| BUFx4f_ASAP7_75t_L | ss | 19054 | A 336 | 1.31e-04 | 2.35e-07 | none |
| BUFx5_ASAP7_75t_L | ss | 23665 | A 480 | 9.43e-05 | 2.97e-07 | none |
| BUFx6f_ASAP7_75t_L | ss | 19023 | A 336 | 5.05e-05 | 1.62e-07 | none |
| BUFx8_ASAP7_75t_L | ss | 22142 | A 432 | 6.51e-05 | 1.48e-07 | none |
| BUFx2_ASAP7_75t_SL | ss | 19014 | A 336 | 8.86e-05 | 2.60e-07 | none |
| BUFx3_ASAP7_75t_SL | ss | 19017 | A 336 | 5.00e-05 | 1.71e-07 | none |
| BUFx4_ASAP7_75t_SL | ss | 17407 | A 288 | 9.98e-05 | 2.95e-07 | none |
| BUFx4f_ASAP7_75t_SL | ss | 20699 | A 384 | 1.13e-04 | 2.36e-07 | none |
| BUFx5_ASAP7_75t_SL | ss | 19017 | A 336 | 6.15e-05 | 2.08e-07 | none |
| BUFx6f_ASAP7_75t_SL | ss | 18960 | A 336 | 4.21e-05 | 1.69e-07 | none |
| BUFx8_ASAP7_75t_SL | ss | 18949 | A 336 | 5.79e-05 | 1.52e-07 | none |
| INVx1_ASAP7_75t_R | ss | 28713 | A 624 | 6.91e-05 | 1.81e-07 | none |
| NAND2xp5_ASAP7_75t_R | ss | 53616 | A 576 B 624 | 8.41e-05 | 2.56e-07 | none |
| INVx1_ASAP7_75t_L | ss | 28705 | A 624 | 1.01e-04 | 1.84e-07 | none |
| NAND2xp5_ASAP7_75t_L | ss | 48872 | A 480 B 576 | 6.53e-05 | 2.14e-07 | none |
| INVx1_ASAP7_75t_SL | ss | 22237 | A 432 | 9.08e-05 | 2.53e-07 | none |
| NAND2xp5_ASAP7_75t_SL | ss | 45567 | A 528 B 432 | 6.49e-05 | 7.07e-07 | none |
| BUFx2_ASAP7_75t_R | ff | 22015 | A 432 | 2.69e-05 | 1.47e-07 | none |
| BUFx3_ASAP7_75t_R | ff | 22019 | A 432 | 3.73e-05 | 2.06e-07 | none |
| BUFx4_ASAP7_75t_R | ff | 26958 | A 576 | 2.23e-05 | 1.51e-07 | none |
| BUFx4f_ASAP7_75t_R | ff | 22077 | A 432 | 4.98e-05 | 1.76e-07 | none |
| BUFx5_ASAP7_75t_R | ff | 25273 | A 528 | 2.45e-05 | 1.78e-07 | none |
| BUFx6f_ASAP7_75t_R | ff | 23585 | A 480 | 2.89e-05 | 1.70e-07 | none |
| BUFx8_ASAP7_75t_R | ff | 25269 | A 528 | 5.62e-05 | 1.79e-07 | none |
| BUFx2_ASAP7_75t_L | ff | 18975 | A 336 | 4.66e-05 | 3.24e-07 | none |
| BUFx3_ASAP7_75t_L | ff | 20558 | A 384 | 1.79e-05 | 1.62e-07 | none |
| BUFx4_ASAP7_75t_L | ff | 20572 | A 384 | 4.06e-05 | 1.55e-07 | none |
| BUFx4f_ASAP7_75t_L | ff | 20544 | A 384 | 7.60e-05 | 2.96e-07 | none |
| BUFx5_ASAP7_75t_L | ff | 20593 | A 384 | 3.44e-05 | 1.86e-07 | none |
| BUFx6f_ASAP7_75t_L | ff | 18965 | A 336 | 2.57e-05 | 1.61e-07 | none |
| BUFx8_ASAP7_75t_L | ff | 19029 | A 336 | 3.24e-05 | 1.38e-07 | none |
| BUFx2_ASAP7_75t_SL | ff | 17391 | A 288 | 6.65e-05 | 2.85e-07 | none |
| BUFx3_ASAP7_75t_SL | ff | 20523 | A 384 | 1.29e-05 | 1.19e-07 | none |
| BUFx4_ASAP7_75t_SL | ff | 20577 | A 384 | 4.31e-05 | 2.47e-07 | none |
| BUFx4f_ASAP7_75t_SL | ff | 18917 | A 336 | 3.54e-05 | 1.61e-07 | none |
| BUFx5_ASAP7_75t_SL | ff | 18902 | A 336 | 3.84e-05 | 1.96e-07 | none |
| BUFx6f_ASAP7_75t_SL | ff | 18878 | A 336 | 1.82e-05 | 1.23e-07 | none |
| BUFx8_ASAP7_75t_SL | ff | 18941 | A 336 | 3.20e-05 | 1.76e-07 | none |
| INVx1_ASAP7_75t_R | ff | 28718 | A 624 | 3.37e-05 | 1.41e-07 | none |
| NAND2xp5_ASAP7_75t_R | ff | 54129 | A 576 B 640 | 3.99e-05 | 2.33e-07 | none |
| INVx1_ASAP7_75t_L | ff | 27024 | A 576 | 6.03e-05 | 2.91e-07 | none |
| NAND2xp5_ASAP7_75t_L | ff | 47225 | A 528 B 480 | 3.89e-05 | 9.41e-07 | none |
| INVx1_ASAP7_75t_SL | ff | 25371 | A 528 | 3.38e-05 | 5.06e-07 | none |
| NAND2xp5_ASAP7_75t_SL | ff | 46872 | A 528 B 480 | 2.67e-05 | 4.76e-06 | none |

| process | files | bytes |
|---|---|---|
| tt | 27 | 718267 |
| ss | 27 | 670787 |
| ff | 27 | 669900 |
