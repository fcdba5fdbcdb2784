# Playback of the default set, ff

Made by `cornerwatch report` from the surfaces of the make run of commit 10e6c2e on 8 cores (2026-12-20). Each figure is the worst error over points that no fit saw, in bound units (1.0 is 5 % or 2 ps, whichever is larger); an arc past 0.6 is not written.

| cell | arc | sense | points | worst | quantity | at | cell_rise | cell_fall | rise_transition | fall_transition | fixed cases | failed playback points | fine step | status |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| BUFx2_ASAP7_75t_R | A->Y | positive | 384 | 0.15 | fall_transition | corner 6 (0.4 V, 125 C, 320 ps, 1.44 fF) | 0.11 | 0.12 | 0.13 | 0.15 | - | 0 | pass | passed |
| INVx1_ASAP7_75t_R | A->Y | negative | 576 | 0.28 | fall_transition | sobol 40 (0.481 V, 124.9 C, 145.4 ps, 9.096 fF) | 0.14 | 0.14 | 0.25 | 0.28 | DR-33a 0.08 | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_R | A->Y | negative | 528 | 0.29 | rise_transition | sobol 35 (0.606 V, -31.65 C, 295.2 ps, 3.88 fF) | 0.17 | 0.07 | 0.29 | 0.16 | - | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_R | B->Y | negative | 576 | 0.24 | rise_transition | sobol 20 (0.667 V, 52.15 C, 140.3 ps, 2.503 fF) | 0.19 | 0.13 | 0.24 | 0.20 | - | 0 | pass | passed |
| MAJIxp5_ASAP7_75t_R | B->Y | negative | 640 | 0.15 | rise_transition | sobol 41 (0.721 V, 68.53 C, 130.6 ps, 2.019 fF) | 0.15 | 0.11 | 0.15 | 0.12 | DR-33c 0.07 | 0 | pass | passed |
| MAJIxp5_ASAP7_75t_R | C->Y | negative | 432 | 0.16 | rise_transition | sobol 16 (0.494 V, 92.19 C, 133.6 ps, 1.084 fF) | 0.15 | 0.10 | 0.16 | 0.13 | DR-33c 0.05 | 0 | pass | passed |
| MAJIxp5_ASAP7_75t_R | A->Y | negative | 528 | 0.18 | fall_transition | sobol 17 (0.647 V, 93.31 C, 145.1 ps, 7.062 fF) | 0.18 | 0.17 | 0.18 | 0.18 | DR-33c 0.09 | 0 | pass | passed |
| BUFx2_ASAP7_75t_L | A->Y | positive | 288 | 0.14 | cell_fall | sobol 29 (0.53 V, -36.32 C, 225.1 ps, 9.248 fF) | 0.13 | 0.14 | 0.09 | 0.12 | - | 0 | pass | passed |
| INVx1_ASAP7_75t_L | A->Y | negative | 576 | 0.15 | rise_transition | sobol 28 (0.555 V, -22.86 C, 178.3 ps, 7.51 fF) | 0.09 | 0.08 | 0.15 | 0.12 | - | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_L | A->Y | negative | 528 | 0.16 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.36 fF) | 0.08 | 0.05 | 0.11 | 0.16 | DR-33b 0.03 | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_L | B->Y | negative | 640 | 0.14 | rise_transition | sobol 35 (0.599 V, 112.4 C, 59.87 ps, 0.8681 fF) | 0.14 | 0.12 | 0.14 | 0.11 | DR-33b 0.09 | 0 | pass | passed |
| AOI22xp5_ASAP7_75t_L | A1->Y | negative | 432 | 0.16 | fall_transition | sobol 14 (0.479 V, 115.3 C, 249.7 ps, 11.84 fF) | 0.08 | 0.07 | 0.09 | 0.16 | DR-4 0.04 | 0 | pass | passed |
| AOI22xp5_ASAP7_75t_L | A2->Y | negative | 384 | 0.37 | rise_transition | sobol 45 (0.601 V, 10.06 C, 317.3 ps, 3.813 fF) | 0.10 | 0.14 | 0.37 | 0.13 | DR-4 0.04 | 0 | pass | passed |
| AOI22xp5_ASAP7_75t_L | B2->Y | negative | 336 | 0.18 | fall_transition | sobol 19 (0.492 V, 84.23 C, 101.1 ps, 3.821 fF) | 0.15 | 0.17 | 0.17 | 0.18 | DR-4 0.14 | 0 | pass | passed |
| AOI22xp5_ASAP7_75t_L | B1->Y | negative | 640 | 0.12 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.36 fF) | 0.08 | 0.07 | 0.07 | 0.12 | DR-4 0.07 | 0 | pass | passed |
| BUFx2_ASAP7_75t_SL | A->Y | positive | 240 | 0.11 | cell_fall | sobol 28 (0.894 V, 18.55 C, 41.74 ps, 49.02 fF) | 0.07 | 0.11 | 0.09 | 0.08 | - | 0 | pass | passed |
| INVx1_ASAP7_75t_SL | A->Y | negative | 480 | 0.13 | rise_transition | sobol 30 (0.487 V, 40.78 C, 94.18 ps, 4.27 fF) | 0.06 | 0.10 | 0.13 | 0.09 | - | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_SL | A->Y | negative | 432 | 0.17 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.36 fF) | 0.12 | 0.08 | 0.13 | 0.17 | - | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_SL | B->Y | negative | 432 | 0.24 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.36 fF) | 0.07 | 0.09 | 0.16 | 0.24 | - | 0 | pass | passed |
| XOR2xp5_ASAP7_75t_SL | A->Y:pos | positive | 480 | 0.41 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.36 fF) | 0.05 | 0.07 | 0.30 | 0.41 | - | 0 | pass | passed |
| XOR2xp5_ASAP7_75t_SL | A->Y:neg | negative | 480 | 0.20 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.36 fF) | 0.10 | 0.04 | 0.11 | 0.20 | - | 0 | pass | passed |
| XOR2xp5_ASAP7_75t_SL | B->Y:pos | positive | 336 | 0.42 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.36 fF) | 0.08 | 0.05 | 0.24 | 0.42 | - | 0 | pass | passed |
| XOR2xp5_ASAP7_75t_SL | B->Y:neg | negative | 336 | 0.28 | cell_fall | sobol 28 (0.462 V, 49.37 C, 139.8 ps, 6.693 fF) | 0.19 | 0.28 | 0.15 | 0.18 | - | 0 | pass | passed |
