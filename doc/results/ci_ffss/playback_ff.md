# Playback of the ci_ffss set, ff

Made by `cornerwatch report` from the surfaces of the clean-clone .ci/run of commit 1058100 on 2 cores (taskset -c 0,1), 2026-12-20. Each figure is the worst error over points that no fit saw, in bound units (1.0 is 5 % or 2 ps, whichever is larger); an arc past 0.6 is not written.

| cell | arc | sense | points | worst | quantity | at | cell_rise | cell_fall | rise_transition | fall_transition | fixed cases | failed playback points | fine step | status |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| BUFx2_ASAP7_75t_R | A->Y | positive | 320 | 0.11 | fall_transition | corner 0 (0.4 V, -40 C, 5 ps, 1.44 fF) | 0.07 | 0.09 | 0.11 | 0.11 | - | 0 | pass | passed |
| INVx1_ASAP7_75t_R | A->Y | negative | 320 | 0.41 | rise_transition | sobol 21 (0.759 V, -38.07 C, 159.2 ps, 9.873 fF) | 0.35 | 0.28 | 0.41 | 0.24 | DR-33a 0.17 | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_R | A->Y | negative | 320 | 0.36 | rise_transition | sobol 18 (0.748 V, 61.44 C, 95.22 ps, 2.416 fF) | 0.20 | 0.13 | 0.36 | 0.26 | - | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_R | B->Y | negative | 320 | 0.29 | fall_transition | sobol 20 (0.667 V, 52.15 C, 140.3 ps, 2.503 fF) | 0.27 | 0.22 | 0.26 | 0.29 | - | 0 | pass | passed |
| BUFx2_ASAP7_75t_L | A->Y | positive | 272 | 0.10 | cell_rise | sobol 22 (0.491 V, 47.52 C, 138.5 ps, 45.25 fF) | 0.10 | 0.09 | 0.07 | 0.09 | - | 0 | pass | passed |
| INVx1_ASAP7_75t_L | A->Y | negative | 320 | 0.21 | cell_rise | sobol 7 (0.475 V, 113.6 C, 96.16 ps, 7.29 fF) | 0.21 | 0.11 | 0.16 | 0.20 | - | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_L | A->Y | negative | 320 | 0.15 | cell_fall | sobol 21 (0.812 V, 116.3 C, 319.8 ps, 1.483 fF) | 0.11 | 0.15 | 0.10 | 0.14 | DR-33b 0.10 | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_L | B->Y | negative | 320 | 0.22 | cell_fall | sobol 23 (0.438 V, 43.14 C, 302.8 ps, 8.707 fF) | 0.18 | 0.22 | 0.19 | 0.11 | DR-33b 0.07 | 0 | pass | passed |
| BUFx2_ASAP7_75t_SL | A->Y | positive | 240 | 0.14 | fall_transition | sobol 21 (0.448 V, 80.97 C, 293.9 ps, 4.893 fF) | 0.11 | 0.09 | 0.10 | 0.14 | - | 0 | pass | passed |
| INVx1_ASAP7_75t_SL | A->Y | negative | 320 | 0.21 | cell_rise | sobol 14 (0.505 V, -11.37 C, 170.4 ps, 25.17 fF) | 0.21 | 0.15 | 0.17 | 0.13 | - | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_SL | A->Y | negative | 320 | 0.17 | rise_transition | sobol 4 (0.725 V, 24.29 C, 145.9 ps, 6.026 fF) | 0.07 | 0.08 | 0.17 | 0.14 | - | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_SL | B->Y | negative | 320 | 0.18 | rise_transition | sobol 4 (0.75 V, 118.6 C, 163.7 ps, 3.132 fF) | 0.10 | 0.14 | 0.18 | 0.17 | - | 0 | pass | passed |

## Stops and side states

A related pin stops at its cap or once the batches of 2 rounds in a row each miss the surfaces fitted before them by less than 0.4 bound units. The errors are those of its last 2 batches. A side state is dropped from the rounds after the first design where it was never the slowest and always more than 0.6 bound units under it; playback and the fine-step check run every state.

| cell | pin | points | rounds | batch errors | states kept | states dropped |
|---|---|---|---|---|---|---|
| BUFx2_ASAP7_75t_R | A | 320 | 8 | 0.63, 0.31 | none | none |
| INVx1_ASAP7_75t_R | A | 320 | 8 | 0.88, 0.47 | none | none |
| NAND2xp5_ASAP7_75t_R | A | 320 | 8 | 0.86, 1.29 | B1 | none |
| NAND2xp5_ASAP7_75t_R | B | 320 | 8 | 0.70, 1.48 | A1 | none |
| BUFx2_ASAP7_75t_L | A | 272 | 6 | 0.24, 0.29 | none | none |
| INVx1_ASAP7_75t_L | A | 320 | 8 | 0.83, 0.28 | none | none |
| NAND2xp5_ASAP7_75t_L | A | 320 | 8 | 0.33, 0.37 | B1 | none |
| NAND2xp5_ASAP7_75t_L | B | 320 | 8 | 0.65, 0.29 | A1 | none |
| BUFx2_ASAP7_75t_SL | A | 240 | 5 | 0.25, 0.31 | none | none |
| INVx1_ASAP7_75t_SL | A | 320 | 8 | 0.77, 0.31 | none | none |
| NAND2xp5_ASAP7_75t_SL | A | 320 | 8 | 0.25, 0.65 | B1 | none |
| NAND2xp5_ASAP7_75t_SL | B | 320 | 8 | 0.41, 0.60 | A1 | none |

| family | pins | side states | dropped | round runs saved |
|---|---|---|---|---|
| buffer | 3 | 3 | 0 | 0 |
| mapping | 9 | 9 | 0 | 0 |
