# Playback of the default set, ff

Made by `cornerwatch report` from the surfaces of the `make run` of commit 8642ff0 on 6 cores (taskset -c 2-7), 2026-12-20, with its report, mapping and sign-off run again at 214fdc9. Each figure is the worst error over points that no fit saw, in bound units (1.0 is 5 % or 2 ps, whichever is larger); an arc past 0.6 is not written.

| cell | arc | sense | points | worst | quantity | at | cell_rise | cell_fall | rise_transition | fall_transition | DR-4 case | failed playback points | fine step | status |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| BUFx2_ASAP7_75t_R | A->Y | positive | 640 | 0.10 | fall_transition | corner 0 (0.4 V, -40 C, 5 ps, 1.44 fF) | 0.05 | 0.06 | 0.10 | 0.10 | - | 0 | pass | passed |
| INVx1_ASAP7_75t_R | A->Y | negative | 640 | 0.25 | cell_rise | sobol 40 (0.481 V, 124.9 C, 145.4 ps, 9.096 fF) | 0.25 | 0.16 | 0.19 | 0.18 | - | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_R | A->Y | negative | 640 | 0.20 | rise_transition | sobol 35 (0.606 V, -31.65 C, 295.2 ps, 3.88 fF) | 0.13 | 0.06 | 0.20 | 0.17 | - | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_R | B->Y | negative | 640 | 0.27 | fall_transition | sobol 41 (0.412 V, 12.87 C, 186.5 ps, 1.222 fF) | 0.10 | 0.10 | 0.22 | 0.27 | - | 0 | pass | passed |
| MAJIxp5_ASAP7_75t_R | B->Y | negative | 640 | 0.22 | rise_transition | sobol 44 (0.5 V, -31.23 C, 241.5 ps, 0.8385 fF) | 0.15 | 0.14 | 0.22 | 0.13 | - | 0 | pass | passed |
| MAJIxp5_ASAP7_75t_R | C->Y | negative | 640 | 0.18 | fall_transition | sobol 40 (0.45 V, 52.56 C, 231.2 ps, 0.9838 fF) | 0.13 | 0.09 | 0.13 | 0.18 | - | 0 | pass | passed |
| MAJIxp5_ASAP7_75t_R | A->Y | negative | 640 | 0.22 | fall_transition | sobol 34 (0.435 V, -21.69 C, 123 ps, 0.9845 fF) | 0.15 | 0.13 | 0.19 | 0.22 | - | 0 | pass | passed |
| BUFx2_ASAP7_75t_L | A->Y | positive | 384 | 0.13 | fall_transition | sobol 29 (0.53 V, -36.32 C, 225.1 ps, 9.248 fF) | 0.07 | 0.10 | 0.11 | 0.13 | - | 0 | pass | passed |
| INVx1_ASAP7_75t_L | A->Y | negative | 640 | 0.14 | cell_fall | sobol 36 (0.616 V, 38.76 C, 313.6 ps, 19.92 fF) | 0.13 | 0.14 | 0.13 | 0.11 | - | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_L | A->Y | negative | 640 | 0.16 | rise_transition | sobol 30 (0.705 V, -36.62 C, 184.1 ps, 3.459 fF) | 0.06 | 0.09 | 0.16 | 0.14 | - | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_L | B->Y | negative | 576 | 0.13 | cell_rise | sobol 21 (0.667 V, 117 C, 71.03 ps, 4.729 fF) | 0.13 | 0.12 | 0.11 | 0.10 | - | 0 | pass | passed |
| AOI22xp5_ASAP7_75t_L | A1->Y | negative | 640 | 0.20 | fall_transition | sobol 25 (0.402 V, -19.17 C, 232.4 ps, 0.4775 fF) | 0.08 | 0.09 | 0.10 | 0.20 | 0.04 | 0 | pass | passed |
| AOI22xp5_ASAP7_75t_L | A2->Y | negative | 480 | 0.14 | fall_transition | sobol 25 (0.429 V, -19.62 C, 100.9 ps, 1.057 fF) | 0.07 | 0.12 | 0.12 | 0.14 | 0.07 | 0 | pass | passed |
| AOI22xp5_ASAP7_75t_L | B2->Y | negative | 624 | 0.14 | cell_fall | sobol 20 (0.434 V, -31.43 C, 142.7 ps, 6.003 fF) | 0.11 | 0.14 | 0.10 | 0.09 | 0.06 | 0 | pass | passed |
| AOI22xp5_ASAP7_75t_L | B1->Y | negative | 576 | 0.11 | rise_transition | sobol 45 (0.53 V, 121.6 C, 265.6 ps, 1.928 fF) | 0.09 | 0.07 | 0.11 | 0.11 | 0.03 | 0 | pass | passed |
| BUFx2_ASAP7_75t_SL | A->Y | positive | 240 | 0.10 | rise_transition | corner 2 (0.4 V, -40 C, 320 ps, 1.44 fF) | 0.09 | 0.07 | 0.10 | 0.08 | - | 0 | pass | passed |
| INVx1_ASAP7_75t_SL | A->Y | negative | 576 | 0.18 | rise_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.72 fF) | 0.05 | 0.07 | 0.18 | 0.13 | - | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_SL | A->Y | negative | 640 | 0.21 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.36 fF) | 0.06 | 0.05 | 0.17 | 0.21 | - | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_SL | B->Y | negative | 640 | 0.17 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.36 fF) | 0.05 | 0.09 | 0.11 | 0.17 | - | 0 | pass | passed |
| XOR2xp5_ASAP7_75t_SL | A->Y:pos | positive | 640 | 0.64 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.36 fF) | 0.04 | 0.03 | 0.34 | 0.64 | - | 0 | pass | missed |
| XOR2xp5_ASAP7_75t_SL | A->Y:neg | negative | 640 | 0.22 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.36 fF) | 0.05 | 0.09 | 0.13 | 0.22 | - | 0 | pass | passed |
| XOR2xp5_ASAP7_75t_SL | B->Y:pos | positive | 640 | 0.62 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.36 fF) | 0.04 | 0.04 | 0.28 | 0.62 | - | 0 | pass | missed |
| XOR2xp5_ASAP7_75t_SL | B->Y:neg | negative | 640 | 0.25 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.36 fF) | 0.04 | 0.09 | 0.14 | 0.25 | - | 0 | pass | passed |
