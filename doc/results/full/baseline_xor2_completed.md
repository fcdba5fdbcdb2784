# Baseline files of the full set

Written by `cornerwatch baseline` from the surfaces of the XOR2 family's baseline files, completed from the whole set's libraries at 02b49b7 (2026-12-22). Each file was read back and every table of the job's corners rebuilt on its stored grids; the largest difference from the run's own surfaces is given in ps and relative, and a surface that missed both 0.001 ps and 0.01% in float32 is kept in float64. 19 files had been written before their cell was in any library and were given the grids and pin capacitance of the libraries written from them since, their surfaces kept as stored; their difference is that of the file before and after: XOR2xp5_ASAP7_75t_R on tt, XOR2x1_ASAP7_75t_R on tt, XOR2x2_ASAP7_75t_R on tt, XOR2xp5_ASAP7_75t_L on tt, XOR2x1_ASAP7_75t_L on tt, XOR2x2_ASAP7_75t_L on tt, XOR2x1_ASAP7_75t_SL on tt, XOR2x2_ASAP7_75t_SL on tt, XOR2x2_ASAP7_75t_R on ss, XOR2x2_ASAP7_75t_L on ss, XOR2x2_ASAP7_75t_SL on ss, XOR2xp5_ASAP7_75t_R on ff, XOR2x1_ASAP7_75t_R on ff, XOR2x2_ASAP7_75t_R on ff, XOR2xp5_ASAP7_75t_L on ff, XOR2x1_ASAP7_75t_L on ff, XOR2x2_ASAP7_75t_L on ff, XOR2x1_ASAP7_75t_SL on ff, XOR2x2_ASAP7_75t_SL on ff.

| cell | process | bytes | points a pin | largest difference (ps) | relative | float64 surfaces |
|---|---|---|---|---|---|---|
| XOR2xp5_ASAP7_75t_R | tt | 86003 | A 528 B 528 | 0.00e+00 | 0.00e+00 | none |
| XOR2x1_ASAP7_75t_R | tt | 85824 | A 528 B 528 | 0.00e+00 | 0.00e+00 | none |
| XOR2x2_ASAP7_75t_R | tt | 70627 | B 384 A 384 | 0.00e+00 | 0.00e+00 | none |
| XOR2xp5_ASAP7_75t_L | tt | 78523 | A 528 B 384 | 0.00e+00 | 0.00e+00 | none |
| XOR2x1_ASAP7_75t_L | tt | 88624 | A 576 B 528 | 0.00e+00 | 0.00e+00 | none |
| XOR2x2_ASAP7_75t_L | tt | 70619 | B 432 A 336 | 0.00e+00 | 0.00e+00 | none |
| XOR2x1_ASAP7_75t_SL | tt | 75705 | A 480 B 384 | 0.00e+00 | 0.00e+00 | none |
| XOR2x2_ASAP7_75t_SL | tt | 62949 | B 336 A 288 | 0.00e+00 | 0.00e+00 | none |
| XOR2x2_ASAP7_75t_R | ss | 66868 | B 384 A 384 | 0.00e+00 | 0.00e+00 | none |
| XOR2x2_ASAP7_75t_L | ss | 64077 | B 384 A 336 | 0.00e+00 | 0.00e+00 | none |
| XOR2x2_ASAP7_75t_SL | ss | 58721 | B 288 A 336 | 0.00e+00 | 0.00e+00 | none |
| XOR2xp5_ASAP7_75t_R | ff | 81818 | A 528 B 528 | 0.00e+00 | 0.00e+00 | none |
| XOR2x1_ASAP7_75t_R | ff | 81759 | A 528 B 528 | 0.00e+00 | 0.00e+00 | none |
| XOR2x2_ASAP7_75t_R | ff | 71558 | B 384 A 480 | 0.00e+00 | 0.00e+00 | none |
| XOR2xp5_ASAP7_75t_L | ff | 81743 | A 528 B 528 | 0.00e+00 | 0.00e+00 | none |
| XOR2x1_ASAP7_75t_L | ff | 84469 | A 576 B 528 | 0.00e+00 | 0.00e+00 | none |
| XOR2x2_ASAP7_75t_L | ff | 68849 | B 384 A 432 | 0.00e+00 | 0.00e+00 | none |
| XOR2x1_ASAP7_75t_SL | ff | 73839 | A 528 B 384 | 0.00e+00 | 0.00e+00 | none |
| XOR2x2_ASAP7_75t_SL | ff | 58710 | B 288 A 336 | 0.00e+00 | 0.00e+00 | none |

| process | files | bytes |
|---|---|---|
| tt | 8 | 618874 |
| ss | 3 | 189666 |
| ff | 8 | 602745 |
