# Playback of the ci_ffss set, ss

Made by `cornerwatch report` from the surfaces of the clean-clone `.ci/run` of commit 2f8703e on 2 cores (taskset -c 0,1), 2026-12-20. Each figure is the worst error over points that no fit saw, in bound units (1.0 is 5 % or 2 ps, whichever is larger); an arc past 0.6 is not written.

| cell | arc | sense | points | worst | quantity | at | cell_rise | cell_fall | rise_transition | fall_transition | DR-4 case | failed playback points | fine step | status |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| BUFx2_ASAP7_75t_R | A->Y | positive | 320 | 0.13 | rise_transition | sobol 11 (0.576 V, 81.94 C, 89.75 ps, 21.52 fF) | 0.11 | 0.13 | 0.13 | 0.10 | - | 0 | pass | passed |
| INVx1_ASAP7_75t_R | A->Y | negative | 320 | 0.40 | fall_transition | sobol 2 (0.652 V, 55.49 C, 129.8 ps, 2.696 fF) | 0.25 | 0.21 | 0.25 | 0.40 | - | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_R | A->Y | negative | 320 | 0.34 | fall_transition | sobol 16 (0.439 V, 85.42 C, 251.9 ps, 0.6294 fF) | 0.14 | 0.15 | 0.26 | 0.34 | - | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_R | B->Y | negative | 320 | 0.32 | fall_transition | sobol 17 (0.476 V, -18.29 C, 218 ps, 0.392 fF) | 0.24 | 0.21 | 0.20 | 0.32 | - | 0 | pass | passed |
| BUFx2_ASAP7_75t_L | A->Y | positive | 320 | 0.15 | fall_transition | sobol 1 (0.43 V, 39.89 C, 146.8 ps, 5.88 fF) | 0.09 | 0.06 | 0.08 | 0.15 | - | 0 | pass | passed |
| INVx1_ASAP7_75t_L | A->Y | negative | 320 | 0.36 | fall_transition | sobol 23 (0.523 V, 60.96 C, 247.1 ps, 2.576 fF) | 0.19 | 0.26 | 0.23 | 0.36 | - | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_L | A->Y | negative | 320 | 0.14 | rise_transition | sobol 14 (0.672 V, 10.02 C, 49.43 ps, 1.027 fF) | 0.12 | 0.12 | 0.14 | 0.08 | - | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_L | B->Y | negative | 320 | 0.32 | rise_transition | sobol 0 (0.519 V, 7.221 C, 222.7 ps, 1.726 fF) | 0.13 | 0.08 | 0.32 | 0.18 | - | 0 | pass | passed |
| BUFx2_ASAP7_75t_SL | A->Y | positive | 240 | 0.15 | cell_rise | sobol 21 (0.448 V, 80.97 C, 293.9 ps, 4.893 fF) | 0.15 | 0.08 | 0.07 | 0.09 | - | 0 | pass | passed |
| INVx1_ASAP7_75t_SL | A->Y | negative | 320 | 0.15 | fall_transition | sobol 23 (0.685 V, 51.92 C, 151.9 ps, 6.962 fF) | 0.10 | 0.09 | 0.11 | 0.15 | - | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_SL | A->Y | negative | 320 | 0.28 | rise_transition | sobol 10 (0.404 V, -17.57 C, 170.7 ps, 0.4984 fF) | 0.12 | 0.12 | 0.28 | 0.17 | - | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_SL | B->Y | negative | 320 | 0.15 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.36 fF) | 0.13 | 0.07 | 0.14 | 0.15 | - | 0 | pass | passed |
