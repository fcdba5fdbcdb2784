# Playback of the ci set, tt

Made by `cornerwatch report` from the surfaces of the clean-clone `.ci/run` of commit 98e358f on 2 cores (taskset -c 0,1), 2026-12-19. Each figure is the worst error over points that no fit saw, in bound units (1.0 is 5 % or 2 ps, whichever is larger); an arc past 0.6 is not written.

| cell | arc | sense | points | worst | quantity | at | cell_rise | cell_fall | rise_transition | fall_transition | DR-4 case | failed playback points | fine step | status |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| BUFx2_ASAP7_75t_R | A->Y | positive | 272 | 0.42 | cell_rise | corner 3 (0.4 V, -40 C, 320 ps, 92.16 fF) | 0.42 | 0.31 | 0.31 | 0.38 | - | 0 | pass | passed |
| AOI22xp5_ASAP7_75t_L | A1->Y | negative | 320 | 0.58 | rise_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.36 fF) | 0.38 | 0.13 | 0.58 | 0.53 | 0.16 | 0 | pass | passed |
| AOI22xp5_ASAP7_75t_L | A2->Y | negative | 320 | 0.55 | rise_transition | sobol 7 (0.736 V, -26.88 C, 290.1 ps, 0.7967 fF) | 0.17 | 0.35 | 0.55 | 0.42 | 0.22 | 0 | pass | passed |
| AOI22xp5_ASAP7_75t_L | B2->Y | negative | 320 | 0.55 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.36 fF) | 0.37 | 0.22 | 0.27 | 0.55 | 0.08 | 0 | pass | passed |
| AOI22xp5_ASAP7_75t_L | B1->Y | negative | 320 | 0.52 | fall_transition | corner 14 (0.9 V, 125 C, 320 ps, 0.36 fF) | 0.35 | 0.18 | 0.32 | 0.52 | 0.13 | 0 | pass | passed |
