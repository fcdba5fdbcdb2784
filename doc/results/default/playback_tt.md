# Playback of the default set, tt

Made by `cornerwatch report` from the surfaces of the `make run` of commit 8642ff0 on 6 cores (taskset -c 2-7), 2026-12-20, with its report, mapping and sign-off run again at 214fdc9. Each figure is the worst error over points that no fit saw, in bound units (1.0 is 5 % or 2 ps, whichever is larger); an arc past 0.6 is not written.

| cell | arc | sense | points | worst | quantity | at | cell_rise | cell_fall | rise_transition | fall_transition | DR-4 case | failed playback points | fine step | status |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| BUFx2_ASAP7_75t_R | A->Y | positive | 640 | 0.10 | fall_transition | corner 0 (0.4 V, -40 C, 5 ps, 1.44 fF) | 0.04 | 0.04 | 0.08 | 0.10 | - | 0 | pass | passed |
| INVx1_ASAP7_75t_R | A->Y | negative | 640 | 0.23 | fall_transition | corner 6 (0.4 V, 125 C, 320 ps, 0.72 fF) | 0.14 | 0.15 | 0.21 | 0.23 | - | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_R | A->Y | negative | 640 | 0.20 | rise_transition | sobol 40 (0.495 V, 81.48 C, 139.9 ps, 2.133 fF) | 0.10 | 0.07 | 0.20 | 0.14 | - | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_R | B->Y | negative | 640 | 0.23 | rise_transition | sobol 34 (0.618 V, 53.14 C, 190.8 ps, 4.414 fF) | 0.16 | 0.11 | 0.23 | 0.17 | - | 0 | pass | passed |
| MAJIxp5_ASAP7_75t_R | B->Y | negative | 640 | 0.26 | fall_transition | sobol 44 (0.5 V, -31.23 C, 241.5 ps, 0.8385 fF) | 0.13 | 0.10 | 0.20 | 0.26 | - | 0 | pass | passed |
| MAJIxp5_ASAP7_75t_R | C->Y | negative | 528 | 0.28 | rise_transition | sobol 16 (0.494 V, 92.19 C, 133.6 ps, 1.084 fF) | 0.09 | 0.10 | 0.28 | 0.17 | - | 0 | pass | passed |
| MAJIxp5_ASAP7_75t_R | A->Y | negative | 640 | 0.26 | rise_transition | sobol 6 (0.556 V, -18.4 C, 172.5 ps, 1.92 fF) | 0.09 | 0.11 | 0.26 | 0.20 | - | 0 | pass | passed |
| BUFx2_ASAP7_75t_L | A->Y | positive | 384 | 0.07 | fall_transition | sobol 6 (0.501 V, 86.99 C, 54.74 ps, 7.149 fF) | 0.05 | 0.05 | 0.05 | 0.07 | - | 0 | pass | passed |
| INVx1_ASAP7_75t_L | A->Y | negative | 640 | 0.13 | cell_rise | sobol 25 (0.885 V, 107.6 C, 203.7 ps, 36.78 fF) | 0.13 | 0.10 | 0.11 | 0.11 | - | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_L | A->Y | negative | 624 | 0.15 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.36 fF) | 0.14 | 0.11 | 0.10 | 0.15 | - | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_L | B->Y | negative | 640 | 0.15 | fall_transition | corner 6 (0.4 V, 125 C, 320 ps, 0.36 fF) | 0.13 | 0.08 | 0.13 | 0.15 | - | 0 | pass | passed |
| AOI22xp5_ASAP7_75t_L | A1->Y | negative | 480 | 0.17 | fall_transition | sobol 25 (0.402 V, -19.17 C, 232.4 ps, 0.4775 fF) | 0.16 | 0.10 | 0.14 | 0.17 | 0.03 | 0 | pass | passed |
| AOI22xp5_ASAP7_75t_L | A2->Y | negative | 528 | 0.14 | rise_transition | sobol 38 (0.42 V, 89.41 C, 138.7 ps, 0.9129 fF) | 0.08 | 0.08 | 0.14 | 0.13 | 0.08 | 0 | pass | passed |
| AOI22xp5_ASAP7_75t_L | B2->Y | negative | 624 | 0.12 | cell_fall | sobol 20 (0.434 V, -31.43 C, 142.7 ps, 6.003 fF) | 0.10 | 0.12 | 0.09 | 0.11 | 0.04 | 0 | pass | passed |
| AOI22xp5_ASAP7_75t_L | B1->Y | negative | 528 | 0.14 | rise_transition | sobol 2 (0.558 V, -18.45 C, 150.6 ps, 3.472 fF) | 0.10 | 0.09 | 0.14 | 0.10 | 0.04 | 0 | pass | passed |
| BUFx2_ASAP7_75t_SL | A->Y | positive | 240 | 0.12 | fall_transition | sobol 23 (0.651 V, 111.8 C, 81.36 ps, 2.02 fF) | 0.11 | 0.10 | 0.10 | 0.12 | - | 0 | pass | passed |
| INVx1_ASAP7_75t_SL | A->Y | negative | 624 | 0.12 | cell_fall | sobol 42 (0.604 V, -26.92 C, 120.6 ps, 11.41 fF) | 0.10 | 0.12 | 0.11 | 0.11 | - | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_SL | A->Y | negative | 640 | 0.13 | fall_transition | sobol 43 (0.75 V, 97.54 C, 210.3 ps, 0.5534 fF) | 0.07 | 0.06 | 0.11 | 0.13 | - | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_SL | B->Y | negative | 640 | 0.15 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.36 fF) | 0.09 | 0.11 | 0.10 | 0.15 | - | 0 | pass | passed |
| XOR2xp5_ASAP7_75t_SL | A->Y:pos | positive | 640 | 0.36 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.36 fF) | 0.03 | 0.06 | 0.24 | 0.36 | - | 0 | pass | passed |
| XOR2xp5_ASAP7_75t_SL | A->Y:neg | negative | 640 | 0.15 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.36 fF) | 0.02 | 0.05 | 0.07 | 0.15 | - | 0 | pass | passed |
| XOR2xp5_ASAP7_75t_SL | B->Y:pos | positive | 624 | 0.50 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.36 fF) | 0.04 | 0.05 | 0.29 | 0.50 | - | 0 | pass | passed |
| XOR2xp5_ASAP7_75t_SL | B->Y:neg | negative | 624 | 0.16 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.36 fF) | 0.09 | 0.07 | 0.13 | 0.16 | - | 0 | pass | passed |
