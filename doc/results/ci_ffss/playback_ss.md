# Playback of the ci_ffss set, ss

Made by `cornerwatch report` from the surfaces of the clean-clone .ci/run of commit 75698a0 on 2 cores (taskset -c 0,1), 2026-12-20. Each figure is the worst error over points that no fit saw, in bound units (1.0 is 5 % or 2 ps, whichever is larger); an arc past 0.6 is not written.

| cell | arc | sense | points | worst | quantity | at | cell_rise | cell_fall | rise_transition | fall_transition | fixed cases | failed playback points | fine step | status |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| BUFx2_ASAP7_75t_R | A->Y | positive | 240 | 0.21 | cell_fall | sobol 0 (0.432 V, -11.39 C, 63.46 ps, 6.811 fF) | 0.16 | 0.21 | 0.17 | 0.13 | - | 0 | pass | passed |
| INVx1_ASAP7_75t_R | A->Y | negative | 320 | 0.27 | fall_transition | sobol 2 (0.652 V, 55.49 C, 129.8 ps, 2.696 fF) | 0.19 | 0.22 | 0.26 | 0.27 | DR-33a 0.08 | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_R | A->Y | negative | 320 | 0.28 | rise_transition | sobol 18 (0.748 V, 61.44 C, 95.22 ps, 2.416 fF) | 0.26 | 0.17 | 0.28 | 0.15 | - | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_R | B->Y | negative | 320 | 0.30 | rise_transition | sobol 10 (0.585 V, 43.07 C, 86.28 ps, 0.5401 fF) | 0.22 | 0.15 | 0.30 | 0.29 | - | 0 | pass | passed |
| BUFx2_ASAP7_75t_L | A->Y | positive | 240 | 0.12 | cell_fall | sobol 0 (0.73 V, 112.9 C, 6.926 ps, 51.43 fF) | 0.08 | 0.12 | 0.09 | 0.07 | - | 0 | pass | passed |
| INVx1_ASAP7_75t_L | A->Y | negative | 320 | 0.15 | fall_transition | sobol 18 (0.666 V, 23.66 C, 129.1 ps, 1.477 fF) | 0.09 | 0.07 | 0.12 | 0.15 | - | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_L | A->Y | negative | 320 | 0.29 | rise_transition | DR-33b (0.411 V, -26.37 C, 201.6 ps, 1.333 fF) | 0.09 | 0.07 | 0.29 | 0.23 | DR-33b 0.29 | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_L | B->Y | negative | 320 | 0.22 | rise_transition | sobol 23 (0.438 V, 43.14 C, 302.8 ps, 8.707 fF) | 0.12 | 0.09 | 0.22 | 0.18 | DR-33b 0.18 | 0 | pass | passed |
| BUFx2_ASAP7_75t_SL | A->Y | positive | 208 | 0.18 | cell_fall | sobol 18 (0.525 V, -7.371 C, 54.43 ps, 9.477 fF) | 0.13 | 0.18 | 0.12 | 0.15 | - | 0 | pass | passed |
| INVx1_ASAP7_75t_SL | A->Y | negative | 320 | 0.16 | fall_transition | sobol 23 (0.685 V, 51.92 C, 151.9 ps, 6.962 fF) | 0.12 | 0.14 | 0.11 | 0.16 | - | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_SL | A->Y | negative | 320 | 0.14 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.36 fF) | 0.11 | 0.14 | 0.10 | 0.14 | - | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_SL | B->Y | negative | 320 | 0.16 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.36 fF) | 0.14 | 0.09 | 0.15 | 0.16 | - | 0 | pass | passed |
