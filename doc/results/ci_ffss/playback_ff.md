# Playback of the ci_ffss set, ff

Made by `cornerwatch report` from the surfaces of the clean-clone .ci/run of commit 75698a0 on 2 cores (taskset -c 0,1), 2026-12-20. Each figure is the worst error over points that no fit saw, in bound units (1.0 is 5 % or 2 ps, whichever is larger); an arc past 0.6 is not written.

| cell | arc | sense | points | worst | quantity | at | cell_rise | cell_fall | rise_transition | fall_transition | fixed cases | failed playback points | fine step | status |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| BUFx2_ASAP7_75t_R | A->Y | positive | 304 | 0.14 | rise_transition | sobol 8 (0.493 V, 24.22 C, 18.16 ps, 2.131 fF) | 0.07 | 0.09 | 0.14 | 0.11 | - | 0 | pass | passed |
| INVx1_ASAP7_75t_R | A->Y | negative | 320 | 0.41 | rise_transition | sobol 21 (0.759 V, -38.07 C, 159.2 ps, 9.873 fF) | 0.35 | 0.28 | 0.41 | 0.24 | DR-33a 0.17 | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_R | A->Y | negative | 320 | 0.36 | rise_transition | sobol 18 (0.748 V, 61.44 C, 95.22 ps, 2.416 fF) | 0.20 | 0.13 | 0.36 | 0.26 | - | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_R | B->Y | negative | 320 | 0.29 | fall_transition | sobol 20 (0.667 V, 52.15 C, 140.3 ps, 2.503 fF) | 0.27 | 0.22 | 0.26 | 0.29 | - | 0 | pass | passed |
| BUFx2_ASAP7_75t_L | A->Y | positive | 240 | 0.11 | cell_fall | sobol 1 (0.43 V, 39.89 C, 146.8 ps, 5.88 fF) | 0.10 | 0.11 | 0.08 | 0.09 | - | 0 | pass | passed |
| INVx1_ASAP7_75t_L | A->Y | negative | 320 | 0.21 | cell_rise | sobol 7 (0.475 V, 113.6 C, 96.16 ps, 7.29 fF) | 0.21 | 0.11 | 0.16 | 0.20 | - | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_L | A->Y | negative | 320 | 0.15 | cell_fall | sobol 21 (0.812 V, 116.3 C, 319.8 ps, 1.483 fF) | 0.11 | 0.15 | 0.10 | 0.14 | DR-33b 0.10 | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_L | B->Y | negative | 320 | 0.22 | cell_fall | sobol 23 (0.438 V, 43.14 C, 302.8 ps, 8.707 fF) | 0.18 | 0.22 | 0.19 | 0.11 | DR-33b 0.07 | 0 | pass | passed |
| BUFx2_ASAP7_75t_SL | A->Y | positive | 176 | 0.14 | rise_transition | sobol 11 (0.787 V, 76.77 C, 62.51 ps, 3.56 fF) | 0.12 | 0.10 | 0.14 | 0.12 | - | 0 | pass | passed |
| INVx1_ASAP7_75t_SL | A->Y | negative | 320 | 0.21 | cell_rise | sobol 14 (0.505 V, -11.37 C, 170.4 ps, 25.17 fF) | 0.21 | 0.15 | 0.17 | 0.13 | - | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_SL | A->Y | negative | 320 | 0.17 | rise_transition | sobol 4 (0.725 V, 24.29 C, 145.9 ps, 6.026 fF) | 0.07 | 0.08 | 0.17 | 0.14 | - | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_SL | B->Y | negative | 320 | 0.18 | rise_transition | sobol 4 (0.75 V, 118.6 C, 163.7 ps, 3.132 fF) | 0.10 | 0.14 | 0.18 | 0.17 | - | 0 | pass | passed |
