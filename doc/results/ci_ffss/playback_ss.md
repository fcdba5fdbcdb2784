# Playback of the ci_ffss set, ss

Made by `cornerwatch report` from the surfaces of the clean-clone .ci/run of commit 1058100 on 2 cores (taskset -c 0,1), 2026-12-20. Each figure is the worst error over points that no fit saw, in bound units (1.0 is 5 % or 2 ps, whichever is larger); an arc past 0.6 is not written.

| cell | arc | sense | points | worst | quantity | at | cell_rise | cell_fall | rise_transition | fall_transition | fixed cases | failed playback points | fine step | status |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| BUFx2_ASAP7_75t_R | A->Y | positive | 320 | 0.16 | cell_fall | corner 3 (0.4 V, -40 C, 320 ps, 92.16 fF) | 0.09 | 0.16 | 0.11 | 0.13 | - | 0 | pass | passed |
| INVx1_ASAP7_75t_R | A->Y | negative | 320 | 0.27 | fall_transition | sobol 2 (0.652 V, 55.49 C, 129.8 ps, 2.696 fF) | 0.19 | 0.22 | 0.26 | 0.27 | DR-33a 0.08 | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_R | A->Y | negative | 320 | 0.28 | rise_transition | sobol 18 (0.748 V, 61.44 C, 95.22 ps, 2.416 fF) | 0.26 | 0.17 | 0.28 | 0.15 | - | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_R | B->Y | negative | 320 | 0.30 | rise_transition | sobol 10 (0.585 V, 43.07 C, 86.28 ps, 0.5401 fF) | 0.22 | 0.15 | 0.30 | 0.29 | - | 0 | pass | passed |
| BUFx2_ASAP7_75t_L | A->Y | positive | 320 | 0.12 | cell_fall | sobol 0 (0.73 V, 112.9 C, 6.926 ps, 51.43 fF) | 0.07 | 0.12 | 0.06 | 0.05 | - | 0 | pass | passed |
| INVx1_ASAP7_75t_L | A->Y | negative | 320 | 0.15 | fall_transition | sobol 18 (0.666 V, 23.66 C, 129.1 ps, 1.477 fF) | 0.09 | 0.07 | 0.12 | 0.15 | - | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_L | A->Y | negative | 320 | 0.29 | rise_transition | DR-33b (0.411 V, -26.37 C, 201.6 ps, 1.333 fF) | 0.09 | 0.07 | 0.29 | 0.23 | DR-33b 0.29 | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_L | B->Y | negative | 320 | 0.22 | rise_transition | sobol 23 (0.438 V, 43.14 C, 302.8 ps, 8.707 fF) | 0.12 | 0.09 | 0.22 | 0.18 | DR-33b 0.18 | 0 | pass | passed |
| BUFx2_ASAP7_75t_SL | A->Y | positive | 272 | 0.09 | fall_transition | sobol 23 (0.651 V, 111.8 C, 81.36 ps, 2.02 fF) | 0.08 | 0.05 | 0.09 | 0.09 | - | 0 | pass | passed |
| INVx1_ASAP7_75t_SL | A->Y | negative | 320 | 0.16 | fall_transition | sobol 23 (0.685 V, 51.92 C, 151.9 ps, 6.962 fF) | 0.12 | 0.14 | 0.11 | 0.16 | - | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_SL | A->Y | negative | 320 | 0.14 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.36 fF) | 0.11 | 0.14 | 0.10 | 0.14 | - | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_SL | B->Y | negative | 320 | 0.16 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.36 fF) | 0.14 | 0.09 | 0.15 | 0.16 | - | 0 | pass | passed |

## Stops and side states

A related pin stops at its cap or once the batches of 2 rounds in a row each miss the surfaces fitted before them by less than 0.4 bound units. The errors are those of its last 2 batches. A side state is dropped from the rounds after the first design where it was never the slowest and always more than 0.6 bound units under it; playback and the fine-step check run every state.

| cell | pin | points | rounds | batch errors | states kept | states dropped |
|---|---|---|---|---|---|---|
| BUFx2_ASAP7_75t_R | A | 320 | 8 | 0.68, 0.68 | none | none |
| INVx1_ASAP7_75t_R | A | 320 | 8 | 0.70, 0.71 | none | none |
| NAND2xp5_ASAP7_75t_R | A | 320 | 8 | 0.78, 0.84 | B1 | none |
| NAND2xp5_ASAP7_75t_R | B | 320 | 8 | 0.82, 0.39 | A1 | none |
| BUFx2_ASAP7_75t_L | A | 320 | 8 | 0.22, 0.14 | none | none |
| INVx1_ASAP7_75t_L | A | 320 | 8 | 0.56, 0.93 | none | none |
| NAND2xp5_ASAP7_75t_L | A | 320 | 8 | 0.49, 0.60 | B1 | none |
| NAND2xp5_ASAP7_75t_L | B | 320 | 8 | 0.36, 0.34 | A1 | none |
| BUFx2_ASAP7_75t_SL | A | 272 | 6 | 0.39, 0.26 | none | none |
| INVx1_ASAP7_75t_SL | A | 320 | 8 | 0.53, 0.32 | none | none |
| NAND2xp5_ASAP7_75t_SL | A | 320 | 8 | 0.66, 0.40 | B1 | none |
| NAND2xp5_ASAP7_75t_SL | B | 320 | 8 | 0.52, 0.20 | A1 | none |

| family | pins | side states | dropped | round runs saved |
|---|---|---|---|---|
| buffer | 3 | 3 | 0 | 0 |
| mapping | 9 | 9 | 0 | 0 |
