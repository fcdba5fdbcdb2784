# Playback of the ci set, tt

Made by `cornerwatch report` from the surfaces of the clean-clone `.ci/run` of commit 2f8703e on 2 cores (taskset -c 0,1), 2026-12-20. Each figure is the worst error over points that no fit saw, in bound units (1.0 is 5 % or 2 ps, whichever is larger); an arc past 0.6 is not written.

| cell | arc | sense | points | worst | quantity | at | cell_rise | cell_fall | rise_transition | fall_transition | DR-4 case | failed playback points | fine step | status |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| BUFx2_ASAP7_75t_R | A->Y | positive | 320 | 0.16 | fall_transition | corner 0 (0.4 V, -40 C, 5 ps, 1.44 fF) | 0.10 | 0.10 | 0.12 | 0.16 | - | 0 | pass | passed |
| INVx1_ASAP7_75t_R | A->Y | negative | 320 | 0.24 | cell_rise | sobol 14 (0.84 V, 67.03 C, 83.61 ps, 12.64 fF) | 0.24 | 0.14 | 0.21 | 0.22 | - | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_R | A->Y | negative | 320 | 0.31 | rise_transition | sobol 16 (0.439 V, 85.42 C, 251.9 ps, 0.6294 fF) | 0.30 | 0.14 | 0.31 | 0.21 | - | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_R | B->Y | negative | 320 | 0.34 | rise_transition | sobol 17 (0.476 V, -18.29 C, 218 ps, 0.392 fF) | 0.27 | 0.17 | 0.34 | 0.27 | - | 0 | pass | passed |
| MAJIxp5_ASAP7_75t_R | B->Y | negative | 320 | 0.22 | fall_transition | sobol 20 (0.401 V, 11.49 C, 159.8 ps, 1.065 fF) | 0.14 | 0.17 | 0.21 | 0.22 | - | 0 | pass | passed |
| MAJIxp5_ASAP7_75t_R | C->Y | negative | 320 | 0.22 | rise_transition | sobol 9 (0.693 V, 20.72 C, 113.7 ps, 0.8083 fF) | 0.17 | 0.18 | 0.22 | 0.20 | - | 0 | pass | passed |
| MAJIxp5_ASAP7_75t_R | A->Y | negative | 320 | 0.30 | rise_transition | sobol 6 (0.556 V, -18.4 C, 172.5 ps, 1.92 fF) | 0.22 | 0.20 | 0.30 | 0.23 | - | 0 | pass | passed |
| BUFx2_ASAP7_75t_L | A->Y | positive | 320 | 0.12 | fall_transition | sobol 1 (0.43 V, 39.89 C, 146.8 ps, 5.88 fF) | 0.08 | 0.11 | 0.05 | 0.12 | - | 0 | pass | passed |
| INVx1_ASAP7_75t_L | A->Y | negative | 320 | 0.30 | fall_transition | sobol 23 (0.523 V, 60.96 C, 247.1 ps, 2.576 fF) | 0.27 | 0.28 | 0.19 | 0.30 | - | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_L | A->Y | negative | 320 | 0.15 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.36 fF) | 0.09 | 0.10 | 0.14 | 0.15 | - | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_L | B->Y | negative | 320 | 0.20 | fall_transition | sobol 20 (0.525 V, 11.91 C, 37.45 ps, 0.8171 fF) | 0.14 | 0.20 | 0.16 | 0.20 | - | 0 | pass | passed |
| AOI22xp5_ASAP7_75t_L | A1->Y | negative | 320 | 0.24 | cell_rise | sobol 23 (0.707 V, 16.96 C, 298.5 ps, 3.466 fF) | 0.24 | 0.20 | 0.19 | 0.20 | 0.16 | 0 | pass | passed |
| AOI22xp5_ASAP7_75t_L | A2->Y | negative | 320 | 0.17 | cell_rise | sobol 6 (0.405 V, 52.11 C, 16.37 ps, 6.861 fF) | 0.17 | 0.13 | 0.16 | 0.13 | 0.16 | 0 | pass | passed |
| AOI22xp5_ASAP7_75t_L | B2->Y | negative | 320 | 0.20 | fall_transition | DR-4 (0.459 V, 125 C, 253 ps, 1 fF) | 0.17 | 0.19 | 0.19 | 0.20 | 0.20 | 0 | pass | passed |
| AOI22xp5_ASAP7_75t_L | B1->Y | negative | 320 | 0.38 | rise_transition | sobol 14 (0.448 V, -32.81 C, 71.24 ps, 0.8704 fF) | 0.14 | 0.11 | 0.38 | 0.15 | 0.14 | 0 | pass | passed |
| BUFx2_ASAP7_75t_SL | A->Y | positive | 304 | 0.13 | fall_transition | sobol 21 (0.448 V, 80.97 C, 293.9 ps, 4.893 fF) | 0.05 | 0.04 | 0.08 | 0.13 | - | 0 | pass | passed |
| INVx1_ASAP7_75t_SL | A->Y | negative | 320 | 0.16 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.72 fF) | 0.16 | 0.13 | 0.14 | 0.16 | - | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_SL | A->Y | negative | 320 | 0.27 | rise_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.36 fF) | 0.08 | 0.09 | 0.27 | 0.21 | - | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_SL | B->Y | negative | 320 | 0.16 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.36 fF) | 0.08 | 0.09 | 0.14 | 0.16 | - | 0 | pass | passed |
| XOR2xp5_ASAP7_75t_SL | A->Y:pos | positive | 320 | 0.36 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.36 fF) | 0.07 | 0.07 | 0.22 | 0.36 | - | 0 | pass | passed |
| XOR2xp5_ASAP7_75t_SL | A->Y:neg | negative | 320 | 0.21 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.36 fF) | 0.13 | 0.13 | 0.14 | 0.21 | - | 0 | pass | passed |
| XOR2xp5_ASAP7_75t_SL | B->Y:pos | positive | 320 | 0.50 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.36 fF) | 0.06 | 0.04 | 0.30 | 0.50 | - | 0 | pass | passed |
| XOR2xp5_ASAP7_75t_SL | B->Y:neg | negative | 320 | 0.24 | rise_transition | sobol 11 (0.505 V, 13.29 C, 146.9 ps, 0.4074 fF) | 0.09 | 0.09 | 0.24 | 0.17 | - | 0 | pass | passed |
