# Playback of the default set, tt

Made by `cornerwatch report` from the surfaces of the make run of commit 10e6c2e on 8 cores (2026-12-20). Each figure is the worst error over points that no fit saw, in bound units (1.0 is 5 % or 2 ps, whichever is larger); an arc past 0.6 is not written.

| cell | arc | sense | points | worst | quantity | at | cell_rise | cell_fall | rise_transition | fall_transition | fixed cases | failed playback points | fine step | status |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| BUFx2_ASAP7_75t_R | A->Y | positive | 432 | 0.13 | fall_transition | corner 0 (0.4 V, -40 C, 5 ps, 1.44 fF) | 0.09 | 0.10 | 0.10 | 0.13 | - | 0 | pass | passed |
| INVx1_ASAP7_75t_R | A->Y | negative | 640 | 0.21 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.72 fF) | 0.16 | 0.16 | 0.16 | 0.21 | DR-33a 0.06 | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_R | A->Y | negative | 528 | 0.19 | rise_transition | sobol 35 (0.606 V, -31.65 C, 295.2 ps, 3.88 fF) | 0.16 | 0.07 | 0.19 | 0.15 | - | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_R | B->Y | negative | 624 | 0.17 | cell_rise | sobol 34 (0.618 V, 53.14 C, 190.8 ps, 4.414 fF) | 0.17 | 0.15 | 0.16 | 0.13 | - | 0 | pass | passed |
| MAJIxp5_ASAP7_75t_R | B->Y | negative | 480 | 0.21 | rise_transition | sobol 41 (0.721 V, 68.53 C, 130.6 ps, 2.019 fF) | 0.13 | 0.16 | 0.21 | 0.18 | DR-33c 0.13 | 0 | pass | passed |
| MAJIxp5_ASAP7_75t_R | C->Y | negative | 432 | 0.33 | fall_transition | sobol 12 (0.541 V, 81.34 C, 316.9 ps, 2.346 fF) | 0.21 | 0.12 | 0.21 | 0.33 | DR-33c 0.03 | 0 | pass | passed |
| MAJIxp5_ASAP7_75t_R | A->Y | negative | 480 | 0.27 | cell_fall | sobol 20 (0.878 V, -36.89 C, 227 ps, 13.77 fF) | 0.15 | 0.27 | 0.26 | 0.18 | DR-33c 0.08 | 0 | pass | passed |
| BUFx2_ASAP7_75t_L | A->Y | positive | 288 | 0.18 | cell_rise | sobol 33 (0.416 V, -31.45 C, 11.68 ps, 44.49 fF) | 0.18 | 0.12 | 0.09 | 0.12 | - | 0 | pass | passed |
| INVx1_ASAP7_75t_L | A->Y | negative | 336 | 0.25 | cell_rise | sobol 11 (0.621 V, 83.8 C, 113.8 ps, 5.322 fF) | 0.25 | 0.20 | 0.18 | 0.19 | - | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_L | A->Y | negative | 528 | 0.23 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.36 fF) | 0.12 | 0.12 | 0.20 | 0.23 | DR-33b 0.06 | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_L | B->Y | negative | 432 | 0.22 | rise_transition | sobol 35 (0.599 V, 112.4 C, 59.87 ps, 0.8681 fF) | 0.13 | 0.12 | 0.22 | 0.18 | DR-33b 0.06 | 0 | pass | passed |
| AOI22xp5_ASAP7_75t_L | A1->Y | negative | 336 | 0.23 | cell_rise | sobol 23 (0.707 V, 16.96 C, 298.5 ps, 3.466 fF) | 0.23 | 0.11 | 0.17 | 0.14 | DR-4 0.17 | 0 | pass | passed |
| AOI22xp5_ASAP7_75t_L | A2->Y | negative | 384 | 0.26 | fall_transition | DR-4 (0.459 V, 125 C, 253 ps, 1 fF) | 0.11 | 0.13 | 0.22 | 0.26 | DR-4 0.26 | 0 | pass | passed |
| AOI22xp5_ASAP7_75t_L | B2->Y | negative | 336 | 0.18 | fall_transition | sobol 4 (0.403 V, 6.9 C, 79.2 ps, 2.733 fF) | 0.15 | 0.18 | 0.16 | 0.18 | DR-4 0.16 | 0 | pass | passed |
| AOI22xp5_ASAP7_75t_L | B1->Y | negative | 432 | 0.17 | fall_transition | sobol 27 (0.867 V, 114.4 C, 183.5 ps, 10.27 fF) | 0.10 | 0.15 | 0.15 | 0.17 | DR-4 0.08 | 0 | pass | passed |
| BUFx2_ASAP7_75t_SL | A->Y | positive | 240 | 0.11 | fall_transition | sobol 35 (0.888 V, 64.9 C, 143.6 ps, 22.49 fF) | 0.09 | 0.10 | 0.10 | 0.11 | - | 0 | pass | passed |
| INVx1_ASAP7_75t_SL | A->Y | negative | 432 | 0.14 | cell_fall | sobol 29 (0.554 V, 52.88 C, 24.11 ps, 11.81 fF) | 0.08 | 0.14 | 0.12 | 0.11 | - | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_SL | A->Y | negative | 576 | 0.16 | fall_transition | sobol 43 (0.75 V, 97.54 C, 210.3 ps, 0.5534 fF) | 0.08 | 0.11 | 0.12 | 0.16 | - | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_SL | B->Y | negative | 384 | 0.21 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.36 fF) | 0.11 | 0.12 | 0.17 | 0.21 | - | 0 | pass | passed |
| XOR2xp5_ASAP7_75t_SL | A->Y:pos | positive | 640 | 0.32 | fall_transition | corner 14 (0.9 V, 125 C, 320 ps, 0.36 fF) | 0.04 | 0.06 | 0.23 | 0.32 | - | 0 | pass | passed |
| XOR2xp5_ASAP7_75t_SL | A->Y:neg | negative | 640 | 0.20 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.36 fF) | 0.06 | 0.04 | 0.10 | 0.20 | - | 0 | pass | passed |
| XOR2xp5_ASAP7_75t_SL | B->Y:pos | positive | 432 | 0.44 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.36 fF) | 0.05 | 0.03 | 0.28 | 0.44 | - | 0 | pass | passed |
| XOR2xp5_ASAP7_75t_SL | B->Y:neg | negative | 432 | 0.20 | cell_fall | sobol 5 (0.804 V, -23.44 C, 124 ps, 9.673 fF) | 0.10 | 0.20 | 0.15 | 0.16 | - | 0 | pass | passed |
