# Playback of the default set, ss

Made by `cornerwatch report` from the surfaces of the make run of commit 10e6c2e on 8 cores (2026-12-20). Each figure is the worst error over points that no fit saw, in bound units (1.0 is 5 % or 2 ps, whichever is larger); an arc past 0.6 is not written.

| cell | arc | sense | points | worst | quantity | at | cell_rise | cell_fall | rise_transition | fall_transition | fixed cases | failed playback points | fine step | status |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| BUFx2_ASAP7_75t_R | A->Y | positive | 480 | 0.12 | cell_fall | corner 3 (0.4 V, -40 C, 320 ps, 92.16 fF) | 0.09 | 0.12 | 0.10 | 0.11 | - | 0 | pass | passed |
| INVx1_ASAP7_75t_R | A->Y | negative | 640 | 0.15 | fall_transition | sobol 2 (0.652 V, 55.49 C, 129.8 ps, 2.696 fF) | 0.08 | 0.10 | 0.12 | 0.15 | DR-33a 0.03 | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_R | A->Y | negative | 576 | 0.20 | rise_transition | sobol 18 (0.748 V, 61.44 C, 95.22 ps, 2.416 fF) | 0.12 | 0.10 | 0.20 | 0.16 | - | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_R | B->Y | negative | 640 | 0.16 | fall_transition | sobol 34 (0.618 V, 53.14 C, 190.8 ps, 4.414 fF) | 0.09 | 0.12 | 0.15 | 0.16 | - | 0 | pass | passed |
| MAJIxp5_ASAP7_75t_R | B->Y | negative | 624 | 0.15 | rise_transition | sobol 8 (0.59 V, -18.11 C, 282.6 ps, 1.872 fF) | 0.11 | 0.11 | 0.15 | 0.13 | DR-33c 0.07 | 0 | pass | passed |
| MAJIxp5_ASAP7_75t_R | C->Y | negative | 432 | 0.16 | rise_transition | sobol 40 (0.45 V, 52.56 C, 231.2 ps, 0.9838 fF) | 0.13 | 0.12 | 0.16 | 0.13 | DR-33c 0.12 | 0 | pass | passed |
| MAJIxp5_ASAP7_75t_R | A->Y | negative | 576 | 0.20 | fall_transition | sobol 6 (0.556 V, -18.4 C, 172.5 ps, 1.92 fF) | 0.18 | 0.16 | 0.18 | 0.20 | DR-33c 0.05 | 0 | pass | passed |
| BUFx2_ASAP7_75t_L | A->Y | positive | 288 | 0.13 | fall_transition | sobol 33 (0.416 V, -31.45 C, 11.68 ps, 44.49 fF) | 0.10 | 0.11 | 0.09 | 0.13 | - | 0 | pass | passed |
| INVx1_ASAP7_75t_L | A->Y | negative | 480 | 0.20 | cell_fall | sobol 25 (0.885 V, 107.6 C, 203.7 ps, 36.78 fF) | 0.12 | 0.20 | 0.12 | 0.14 | - | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_L | A->Y | negative | 384 | 0.26 | rise_transition | sobol 18 (0.873 V, -7.894 C, 111.7 ps, 2.38 fF) | 0.18 | 0.11 | 0.26 | 0.18 | DR-33b 0.11 | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_L | B->Y | negative | 480 | 0.22 | fall_transition | sobol 35 (0.599 V, 112.4 C, 59.87 ps, 0.8681 fF) | 0.18 | 0.12 | 0.19 | 0.22 | DR-33b 0.21 | 0 | pass | passed |
| AOI22xp5_ASAP7_75t_L | A1->Y | negative | 432 | 0.14 | cell_fall | sobol 14 (0.479 V, 115.3 C, 249.7 ps, 11.84 fF) | 0.13 | 0.14 | 0.07 | 0.08 | DR-4 0.03 | 0 | pass | passed |
| AOI22xp5_ASAP7_75t_L | A2->Y | negative | 432 | 0.12 | cell_fall | sobol 16 (0.65 V, 100.4 C, 219.1 ps, 7.343 fF) | 0.08 | 0.12 | 0.10 | 0.08 | DR-4 0.06 | 0 | pass | passed |
| AOI22xp5_ASAP7_75t_L | B2->Y | negative | 480 | 0.15 | fall_transition | sobol 41 (0.684 V, 117.3 C, 175.4 ps, 2.972 fF) | 0.13 | 0.09 | 0.14 | 0.15 | DR-4 0.04 | 0 | pass | passed |
| AOI22xp5_ASAP7_75t_L | B1->Y | negative | 384 | 0.21 | fall_transition | DR-4 (0.459 V, 125 C, 253 ps, 1 fF) | 0.14 | 0.14 | 0.16 | 0.21 | DR-4 0.21 | 0 | pass | passed |
| BUFx2_ASAP7_75t_SL | A->Y | positive | 192 | 0.18 | fall_transition | sobol 21 (0.448 V, 80.97 C, 293.9 ps, 4.893 fF) | 0.12 | 0.13 | 0.08 | 0.18 | - | 0 | pass | passed |
| INVx1_ASAP7_75t_SL | A->Y | negative | 480 | 0.18 | cell_fall | sobol 14 (0.505 V, -11.37 C, 170.4 ps, 25.17 fF) | 0.09 | 0.18 | 0.12 | 0.15 | - | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_SL | A->Y | negative | 624 | 0.13 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.36 fF) | 0.12 | 0.07 | 0.07 | 0.13 | - | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_SL | B->Y | negative | 432 | 0.16 | cell_rise | sobol 1 (0.577 V, 25.95 C, 238.6 ps, 16 fF) | 0.16 | 0.10 | 0.10 | 0.10 | - | 0 | pass | passed |
| XOR2xp5_ASAP7_75t_SL | A->Y:pos | positive | 480 | 0.30 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.36 fF) | 0.03 | 0.04 | 0.24 | 0.30 | - | 0 | pass | passed |
| XOR2xp5_ASAP7_75t_SL | A->Y:neg | negative | 480 | 0.11 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.36 fF) | 0.07 | 0.04 | 0.10 | 0.11 | - | 0 | pass | passed |
| XOR2xp5_ASAP7_75t_SL | B->Y:pos | positive | 576 | 0.37 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.36 fF) | 0.05 | 0.03 | 0.21 | 0.37 | - | 0 | pass | passed |
| XOR2xp5_ASAP7_75t_SL | B->Y:neg | negative | 576 | 0.10 | rise_transition | sobol 33 (0.725 V, -11.04 C, 162.8 ps, 2.93 fF) | 0.06 | 0.10 | 0.10 | 0.07 | - | 0 | pass | passed |
