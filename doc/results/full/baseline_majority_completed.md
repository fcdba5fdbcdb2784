# Baseline files of the full set

Written by `cornerwatch baseline` from the surfaces of whole set from its baseline files at 7979a52 with the majority family, 2026-12-22. Each file was read back and every table of the job's corners rebuilt on its stored grids; the largest difference from the run's own surfaces is given in ps and relative, and a surface that missed both 0.001 ps and 0.01% in float32 is kept in float64. 24 files had been written before their cell was in any library and were given the grids and pin capacitance of the libraries written from them since, their surfaces kept as stored; their difference is that of the file before and after: MAJx2_ASAP7_75t_R on tt, MAJx3_ASAP7_75t_R on tt, MAJIxp5_ASAP7_75t_L on tt, MAJx2_ASAP7_75t_L on tt, MAJx3_ASAP7_75t_L on tt, MAJIxp5_ASAP7_75t_SL on tt, MAJx2_ASAP7_75t_SL on tt, MAJx3_ASAP7_75t_SL on tt, MAJx2_ASAP7_75t_R on ss, MAJx3_ASAP7_75t_R on ss, MAJIxp5_ASAP7_75t_L on ss, MAJx2_ASAP7_75t_L on ss, MAJx3_ASAP7_75t_L on ss, MAJIxp5_ASAP7_75t_SL on ss, MAJx2_ASAP7_75t_SL on ss, MAJx3_ASAP7_75t_SL on ss, MAJx2_ASAP7_75t_R on ff, MAJx3_ASAP7_75t_R on ff, MAJIxp5_ASAP7_75t_L on ff, MAJx2_ASAP7_75t_L on ff, MAJx3_ASAP7_75t_L on ff, MAJIxp5_ASAP7_75t_SL on ff, MAJx2_ASAP7_75t_SL on ff, MAJx3_ASAP7_75t_SL on ff.

| cell | process | bytes | points a pin | largest difference (ps) | relative | float64 surfaces |
|---|---|---|---|---|---|---|
| MAJx2_ASAP7_75t_R | tt | 66062 | A 384 B 480 C 384 | 0.00e+00 | 0.00e+00 | none |
| MAJx3_ASAP7_75t_R | tt | 67729 | A 432 B 480 C 384 | 0.00e+00 | 0.00e+00 | none |
| MAJIxp5_ASAP7_75t_L | tt | 72036 | B 480 C 480 A 480 | 0.00e+00 | 0.00e+00 | none |
| MAJx2_ASAP7_75t_L | tt | 62914 | A 384 B 432 C 336 | 0.00e+00 | 0.00e+00 | none |
| MAJx3_ASAP7_75t_L | tt | 64339 | A 432 B 432 C 336 | 0.00e+00 | 0.00e+00 | none |
| MAJIxp5_ASAP7_75t_SL | tt | 73619 | B 528 C 480 A 480 | 0.00e+00 | 0.00e+00 | none |
| MAJx2_ASAP7_75t_SL | tt | 56486 | A 336 B 336 C 288 | 0.00e+00 | 0.00e+00 | none |
| MAJx3_ASAP7_75t_SL | tt | 57733 | A 336 B 336 C 336 | 0.00e+00 | 0.00e+00 | none |
| MAJx2_ASAP7_75t_R | ss | 69606 | A 480 B 518 C 367 | 0.00e+00 | 0.00e+00 | none |
| MAJx3_ASAP7_75t_R | ss | 69579 | A 480 B 463 C 423 | 0.00e+00 | 0.00e+00 | none |
| MAJIxp5_ASAP7_75t_L | ss | 75201 | B 576 C 480 A 576 | 0.00e+00 | 0.00e+00 | none |
| MAJx2_ASAP7_75t_L | ss | 65956 | A 480 B 432 C 432 | 0.00e+00 | 0.00e+00 | none |
| MAJx3_ASAP7_75t_L | ss | 61442 | A 384 B 432 C 384 | 0.00e+00 | 0.00e+00 | none |
| MAJIxp5_ASAP7_75t_SL | ss | 64274 | B 528 C 384 A 384 | 0.00e+00 | 0.00e+00 | none |
| MAJx2_ASAP7_75t_SL | ss | 53221 | A 288 B 336 C 336 | 0.00e+00 | 0.00e+00 | none |
| MAJx3_ASAP7_75t_SL | ss | 59579 | A 384 B 384 C 384 | 0.00e+00 | 0.00e+00 | none |
| MAJx2_ASAP7_75t_R | ff | 70917 | A 480 B 576 C 432 | 0.00e+00 | 0.00e+00 | none |
| MAJx3_ASAP7_75t_R | ff | 74005 | A 576 B 624 C 384 | 0.00e+00 | 0.00e+00 | none |
| MAJIxp5_ASAP7_75t_L | ff | 73659 | B 528 C 576 A 480 | 0.00e+00 | 0.00e+00 | none |
| MAJx2_ASAP7_75t_L | ff | 59706 | A 384 B 432 C 336 | 0.00e+00 | 0.00e+00 | none |
| MAJx3_ASAP7_75t_L | ff | 65582 | A 480 B 432 C 432 | 0.00e+00 | 0.00e+00 | none |
| MAJIxp5_ASAP7_75t_SL | ff | 67004 | B 480 C 432 A 480 | 0.00e+00 | 0.00e+00 | none |
| MAJx2_ASAP7_75t_SL | ff | 57757 | A 336 B 432 C 336 | 0.00e+00 | 0.00e+00 | none |
| MAJx3_ASAP7_75t_SL | ff | 54543 | A 288 B 384 C 336 | 0.00e+00 | 0.00e+00 | none |

| process | files | bytes |
|---|---|---|
| tt | 8 | 520918 |
| ss | 8 | 518858 |
| ff | 8 | 523173 |
