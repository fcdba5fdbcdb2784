# Playback of the default set, ss

Made by `cornerwatch report` from the surfaces of the `make run` of commit 8642ff0 on 6 cores (taskset -c 2-7), 2026-12-20, with its report, mapping and sign-off run again at 214fdc9. Each figure is the worst error over points that no fit saw, in bound units (1.0 is 5 % or 2 ps, whichever is larger); an arc past 0.6 is not written.

| cell | arc | sense | points | worst | quantity | at | cell_rise | cell_fall | rise_transition | fall_transition | DR-4 case | failed playback points | fine step | status |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| BUFx2_ASAP7_75t_R | A->Y | positive | 432 | 0.13 | fall_transition | sobol 27 (0.528 V, 102.8 C, 196.5 ps, 4.948 fF) | 0.07 | 0.08 | 0.10 | 0.13 | - | 0 | pass | passed |
| INVx1_ASAP7_75t_R | A->Y | negative | 640 | 0.17 | rise_transition | sobol 0 (0.453 V, 108.9 C, 112.5 ps, 0.9 fF) | 0.08 | 0.10 | 0.17 | 0.17 | - | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_R | A->Y | negative | 640 | 0.18 | rise_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.36 fF) | 0.14 | 0.10 | 0.18 | 0.17 | - | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_R | B->Y | negative | 640 | 0.16 | rise_transition | sobol 44 (0.732 V, 123.3 C, 299.3 ps, 0.9137 fF) | 0.10 | 0.10 | 0.16 | 0.11 | - | 0 | pass | passed |
| MAJIxp5_ASAP7_75t_R | B->Y | negative | 640 | 0.16 | fall_transition | corner 6 (0.4 V, 125 C, 320 ps, 0.36 fF) | 0.09 | 0.11 | 0.14 | 0.16 | - | 0 | pass | passed |
| MAJIxp5_ASAP7_75t_R | C->Y | negative | 640 | 0.20 | cell_rise | sobol 7 (0.4 V, -36.25 C, 152.3 ps, 8.573 fF) | 0.20 | 0.15 | 0.15 | 0.15 | - | 0 | pass | passed |
| MAJIxp5_ASAP7_75t_R | A->Y | negative | 640 | 0.21 | fall_transition | sobol 37 (0.477 V, 72.16 C, 110.3 ps, 0.4511 fF) | 0.16 | 0.15 | 0.15 | 0.21 | - | 0 | pass | passed |
| BUFx2_ASAP7_75t_L | A->Y | positive | 576 | 0.05 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 1.44 fF) | 0.04 | 0.04 | 0.04 | 0.05 | - | 0 | pass | passed |
| INVx1_ASAP7_75t_L | A->Y | negative | 528 | 0.18 | cell_fall | sobol 25 (0.885 V, 107.6 C, 203.7 ps, 36.78 fF) | 0.14 | 0.18 | 0.16 | 0.15 | - | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_L | A->Y | negative | 576 | 0.19 | fall_transition | sobol 40 (0.428 V, -28.98 C, 222.2 ps, 2.168 fF) | 0.06 | 0.06 | 0.15 | 0.19 | - | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_L | B->Y | negative | 640 | 0.15 | fall_transition | sobol 41 (0.833 V, 120.4 C, 27.87 ps, 0.4995 fF) | 0.13 | 0.05 | 0.12 | 0.15 | - | 0 | pass | passed |
| AOI22xp5_ASAP7_75t_L | A1->Y | negative | 640 | 0.12 | fall_transition | sobol 25 (0.402 V, -19.17 C, 232.4 ps, 0.4775 fF) | 0.07 | 0.07 | 0.08 | 0.12 | 0.08 | 0 | pass | passed |
| AOI22xp5_ASAP7_75t_L | A2->Y | negative | 624 | 0.13 | fall_transition | DR-4 (0.459 V, 125 C, 253 ps, 1 fF) | 0.06 | 0.06 | 0.12 | 0.13 | 0.13 | 0 | pass | passed |
| AOI22xp5_ASAP7_75t_L | B2->Y | negative | 384 | 0.28 | rise_transition | sobol 3 (0.522 V, 45.86 C, 182 ps, 1.028 fF) | 0.15 | 0.19 | 0.28 | 0.21 | 0.21 | 0 | pass | passed |
| AOI22xp5_ASAP7_75t_L | B1->Y | negative | 640 | 0.13 | rise_transition | sobol 9 (0.465 V, 91.42 C, 194.6 ps, 0.4228 fF) | 0.04 | 0.10 | 0.13 | 0.12 | 0.12 | 0 | pass | passed |
| BUFx2_ASAP7_75t_SL | A->Y | positive | 336 | 0.11 | cell_fall | sobol 28 (0.894 V, 18.55 C, 41.74 ps, 49.02 fF) | 0.09 | 0.11 | 0.05 | 0.10 | - | 0 | pass | passed |
| INVx1_ASAP7_75t_SL | A->Y | negative | 640 | 0.14 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.72 fF) | 0.05 | 0.09 | 0.09 | 0.14 | - | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_SL | A->Y | negative | 640 | 0.14 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.36 fF) | 0.12 | 0.10 | 0.10 | 0.14 | - | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_SL | B->Y | negative | 432 | 0.15 | cell_rise | sobol 10 (0.431 V, 76.39 C, 126.2 ps, 2.453 fF) | 0.15 | 0.09 | 0.13 | 0.13 | - | 0 | pass | passed |
| XOR2xp5_ASAP7_75t_SL | A->Y:pos | positive | 576 | 0.37 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.36 fF) | 0.03 | 0.03 | 0.22 | 0.37 | - | 0 | pass | passed |
| XOR2xp5_ASAP7_75t_SL | A->Y:neg | negative | 576 | 0.10 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.36 fF) | 0.04 | 0.04 | 0.08 | 0.10 | - | 0 | pass | passed |
| XOR2xp5_ASAP7_75t_SL | B->Y:pos | positive | 432 | 0.39 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.36 fF) | 0.06 | 0.07 | 0.22 | 0.39 | - | 0 | pass | passed |
| XOR2xp5_ASAP7_75t_SL | B->Y:neg | negative | 432 | 0.20 | rise_transition | sobol 12 (0.428 V, 91.49 C, 96.75 ps, 0.7369 fF) | 0.09 | 0.13 | 0.20 | 0.12 | - | 0 | pass | passed |
