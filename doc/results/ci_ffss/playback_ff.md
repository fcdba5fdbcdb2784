# Playback of the ci_ffss set, ff

Made by `cornerwatch report` from the surfaces of the clean-clone `.ci/run` of commit 2f8703e on 2 cores (taskset -c 0,1), 2026-12-20. Each figure is the worst error over points that no fit saw, in bound units (1.0 is 5 % or 2 ps, whichever is larger); an arc past 0.6 is not written.

| cell | arc | sense | points | worst | quantity | at | cell_rise | cell_fall | rise_transition | fall_transition | DR-4 case | failed playback points | fine step | status |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| BUFx2_ASAP7_75t_R | A->Y | positive | 320 | 0.21 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 1.44 fF) | 0.14 | 0.11 | 0.19 | 0.21 | - | 0 | pass | passed |
| INVx1_ASAP7_75t_R | A->Y | negative | 320 | 0.93 | rise_transition | sobol 0 (0.453 V, 108.9 C, 112.5 ps, 0.9 fF) | 0.40 | 0.35 | 0.93 | 0.52 | - | 0 | pass | missed |
| NAND2xp5_ASAP7_75t_R | A->Y | negative | 320 | 0.43 | rise_transition | sobol 18 (0.748 V, 61.44 C, 95.22 ps, 2.416 fF) | 0.18 | 0.16 | 0.43 | 0.18 | - | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_R | B->Y | negative | 320 | 0.37 | rise_transition | sobol 20 (0.667 V, 52.15 C, 140.3 ps, 2.503 fF) | 0.27 | 0.23 | 0.37 | 0.36 | - | 0 | pass | passed |
| BUFx2_ASAP7_75t_L | A->Y | positive | 240 | 0.23 | fall_transition | sobol 1 (0.43 V, 39.89 C, 146.8 ps, 5.88 fF) | 0.20 | 0.20 | 0.09 | 0.23 | - | 0 | pass | passed |
| INVx1_ASAP7_75t_L | A->Y | negative | 320 | 0.32 | rise_transition | sobol 0 (0.402 V, 5.2 C, 232.3 ps, 10.51 fF) | 0.23 | 0.14 | 0.32 | 0.26 | - | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_L | A->Y | negative | 320 | 0.13 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.36 fF) | 0.07 | 0.11 | 0.13 | 0.13 | - | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_L | B->Y | negative | 320 | 0.21 | rise_transition | sobol 14 (0.839 V, -39.57 C, 271 ps, 3.596 fF) | 0.16 | 0.20 | 0.21 | 0.15 | - | 0 | pass | passed |
| BUFx2_ASAP7_75t_SL | A->Y | positive | 272 | 0.11 | rise_transition | corner 2 (0.4 V, -40 C, 320 ps, 1.44 fF) | 0.05 | 0.06 | 0.11 | 0.08 | - | 0 | pass | passed |
| INVx1_ASAP7_75t_SL | A->Y | negative | 320 | 0.22 | rise_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.72 fF) | 0.21 | 0.13 | 0.22 | 0.21 | - | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_SL | A->Y | negative | 320 | 0.19 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.36 fF) | 0.08 | 0.13 | 0.19 | 0.19 | - | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_SL | B->Y | negative | 320 | 0.26 | fall_transition | sobol 17 (0.53 V, -13.71 C, 58.25 ps, 1.952 fF) | 0.08 | 0.13 | 0.11 | 0.26 | - | 0 | pass | passed |
