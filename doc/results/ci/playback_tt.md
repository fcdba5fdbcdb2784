# Playback of the ci set, tt

Made by `cornerwatch report` from the surfaces of the clean-clone .ci/run of commit 1058100 on 2 cores (taskset -c 0,1), 2026-12-20. Each figure is the worst error over points that no fit saw, in bound units (1.0 is 5 % or 2 ps, whichever is larger); an arc past 0.6 is not written.

| cell | arc | sense | points | worst | quantity | at | cell_rise | cell_fall | rise_transition | fall_transition | fixed cases | failed playback points | fine step | status |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| BUFx2_ASAP7_75t_R | A->Y | positive | 320 | 0.15 | fall_transition | corner 0 (0.4 V, -40 C, 5 ps, 1.44 fF) | 0.12 | 0.14 | 0.13 | 0.15 | - | 0 | pass | passed |
| INVx1_ASAP7_75t_R | A->Y | negative | 320 | 0.56 | rise_transition | sobol 21 (0.759 V, -38.07 C, 159.2 ps, 9.873 fF) | 0.24 | 0.15 | 0.56 | 0.26 | DR-33a 0.21 | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_R | A->Y | negative | 320 | 0.27 | rise_transition | sobol 18 (0.748 V, 61.44 C, 95.22 ps, 2.416 fF) | 0.22 | 0.15 | 0.27 | 0.17 | - | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_R | B->Y | negative | 320 | 0.25 | rise_transition | sobol 22 (0.403 V, 96.75 C, 43.42 ps, 0.7686 fF) | 0.21 | 0.20 | 0.25 | 0.22 | - | 0 | pass | passed |
| MAJIxp5_ASAP7_75t_R | B->Y | negative | 320 | 0.27 | cell_fall | sobol 15 (0.569 V, 105.5 C, 88.78 ps, 1.56 fF) | 0.15 | 0.27 | 0.20 | 0.21 | DR-33c 0.12 | 0 | pass | passed |
| MAJIxp5_ASAP7_75t_R | C->Y | negative | 320 | 0.38 | cell_rise | sobol 7 (0.4 V, -36.25 C, 152.3 ps, 8.573 fF) | 0.38 | 0.23 | 0.37 | 0.15 | DR-33c 0.09 | 0 | pass | passed |
| MAJIxp5_ASAP7_75t_R | A->Y | negative | 320 | 0.30 | cell_fall | sobol 20 (0.878 V, -36.89 C, 227 ps, 13.77 fF) | 0.19 | 0.30 | 0.28 | 0.21 | DR-33c 0.14 | 0 | pass | passed |
| BUFx2_ASAP7_75t_L | A->Y | positive | 304 | 0.08 | rise_transition | sobol 9 (0.469 V, -21.35 C, 14.52 ps, 2.713 fF) | 0.06 | 0.07 | 0.08 | 0.07 | - | 0 | pass | passed |
| INVx1_ASAP7_75t_L | A->Y | negative | 320 | 0.17 | rise_transition | sobol 11 (0.621 V, 83.8 C, 113.8 ps, 5.322 fF) | 0.12 | 0.14 | 0.17 | 0.10 | - | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_L | A->Y | negative | 320 | 0.14 | cell_fall | sobol 21 (0.812 V, 116.3 C, 319.8 ps, 1.483 fF) | 0.10 | 0.14 | 0.12 | 0.13 | DR-33b 0.09 | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_L | B->Y | negative | 320 | 0.35 | rise_transition | DR-33b (0.411 V, -26.37 C, 201.6 ps, 1.333 fF) | 0.18 | 0.14 | 0.35 | 0.22 | DR-33b 0.35 | 0 | pass | passed |
| AOI22xp5_ASAP7_75t_L | A1->Y | negative | 320 | 0.16 | cell_rise | sobol 23 (0.707 V, 16.96 C, 298.5 ps, 3.466 fF) | 0.16 | 0.07 | 0.11 | 0.11 | DR-4 0.09 | 0 | pass | passed |
| AOI22xp5_ASAP7_75t_L | A2->Y | negative | 320 | 0.19 | cell_rise | sobol 6 (0.405 V, 52.11 C, 16.37 ps, 6.861 fF) | 0.19 | 0.16 | 0.16 | 0.15 | DR-4 0.14 | 0 | pass | passed |
| AOI22xp5_ASAP7_75t_L | B2->Y | negative | 320 | 0.23 | cell_fall | sobol 20 (0.434 V, -31.43 C, 142.7 ps, 6.003 fF) | 0.22 | 0.23 | 0.16 | 0.14 | DR-4 0.11 | 0 | pass | passed |
| AOI22xp5_ASAP7_75t_L | B1->Y | negative | 320 | 0.16 | cell_fall | sobol 22 (0.491 V, -7.915 C, 39.97 ps, 13.14 fF) | 0.14 | 0.16 | 0.10 | 0.12 | DR-4 0.15 | 0 | pass | passed |
| BUFx2_ASAP7_75t_SL | A->Y | positive | 272 | 0.14 | fall_transition | sobol 21 (0.448 V, 80.97 C, 293.9 ps, 4.893 fF) | 0.08 | 0.08 | 0.09 | 0.14 | - | 0 | pass | passed |
| INVx1_ASAP7_75t_SL | A->Y | negative | 320 | 0.13 | rise_transition | sobol 0 (0.766 V, 36.03 C, 127.4 ps, 0.8515 fF) | 0.07 | 0.10 | 0.13 | 0.12 | - | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_SL | A->Y | negative | 320 | 0.21 | cell_fall | sobol 15 (0.839 V, 113.7 C, 266.5 ps, 1.751 fF) | 0.10 | 0.21 | 0.17 | 0.12 | - | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_SL | B->Y | negative | 320 | 0.19 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.36 fF) | 0.09 | 0.08 | 0.15 | 0.19 | - | 0 | pass | passed |
| XOR2xp5_ASAP7_75t_SL | A->Y:pos | positive | 304 | 0.35 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.36 fF) | 0.05 | 0.08 | 0.23 | 0.35 | - | 0 | pass | passed |
| XOR2xp5_ASAP7_75t_SL | A->Y:neg | negative | 304 | 0.16 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.36 fF) | 0.07 | 0.16 | 0.10 | 0.16 | - | 0 | pass | passed |
| XOR2xp5_ASAP7_75t_SL | B->Y:pos | positive | 320 | 0.46 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.36 fF) | 0.06 | 0.05 | 0.31 | 0.46 | - | 0 | pass | passed |
| XOR2xp5_ASAP7_75t_SL | B->Y:neg | negative | 320 | 0.17 | fall_transition | sobol 6 (0.694 V, 100.1 C, 34.93 ps, 0.5651 fF) | 0.07 | 0.16 | 0.10 | 0.17 | - | 0 | pass | passed |

## Stops and side states

A related pin stops at its cap or once the batches of 2 rounds in a row each miss the surfaces fitted before them by less than 0.4 bound units. The errors are those of its last 2 batches. A side state is dropped from the rounds after the first design where it was never the slowest and always more than 0.6 bound units under it; playback and the fine-step check run every state.

| cell | pin | points | rounds | batch errors | states kept | states dropped |
|---|---|---|---|---|---|---|
| BUFx2_ASAP7_75t_R | A | 320 | 8 | 0.33, 0.41 | none | none |
| INVx1_ASAP7_75t_R | A | 320 | 8 | 0.73, 0.60 | none | none |
| NAND2xp5_ASAP7_75t_R | A | 320 | 8 | 0.60, 0.37 | B1 | none |
| NAND2xp5_ASAP7_75t_R | B | 320 | 8 | 0.77, 0.64 | A1 | none |
| MAJIxp5_ASAP7_75t_R | B | 320 | 8 | 1.00, 0.90 | C0A1 C1A0 | none |
| MAJIxp5_ASAP7_75t_R | C | 320 | 8 | 0.63, 0.32 | B0A1 B1A0 | none |
| MAJIxp5_ASAP7_75t_R | A | 320 | 8 | 0.61, 0.72 | B0C1 B1C0 | none |
| BUFx2_ASAP7_75t_L | A | 304 | 7 | 0.26, 0.18 | none | none |
| INVx1_ASAP7_75t_L | A | 320 | 8 | 0.79, 0.38 | none | none |
| NAND2xp5_ASAP7_75t_L | A | 320 | 8 | 0.96, 0.38 | B1 | none |
| NAND2xp5_ASAP7_75t_L | B | 320 | 8 | 0.65, 0.33 | A1 | none |
| AOI22xp5_ASAP7_75t_L | A1 | 320 | 8 | 0.41, 0.35 | A21B20B10 A21B20B11 A21B21B10 | none |
| AOI22xp5_ASAP7_75t_L | A2 | 320 | 8 | 0.48, 0.48 | A11B20B10 A11B20B11 A11B21B10 | none |
| AOI22xp5_ASAP7_75t_L | B2 | 320 | 8 | 0.85, 0.58 | A10A20B11 A10A21B11 A11A20B11 | none |
| AOI22xp5_ASAP7_75t_L | B1 | 320 | 8 | 0.68, 0.57 | A10A20B21 A10A21B21 A11A20B21 | none |
| BUFx2_ASAP7_75t_SL | A | 272 | 6 | 0.37, 0.19 | none | none |
| INVx1_ASAP7_75t_SL | A | 320 | 8 | 0.40, 0.57 | none | none |
| NAND2xp5_ASAP7_75t_SL | A | 320 | 8 | 0.60, 0.18 | B1 | none |
| NAND2xp5_ASAP7_75t_SL | B | 320 | 8 | 0.30, 0.39 | A1 | none |
| XOR2xp5_ASAP7_75t_SL | A | 304 | 7 | 0.32, 0.38 | B0 B1 | none |
| XOR2xp5_ASAP7_75t_SL | B | 320 | 8 | 0.29, 0.20 | A0 A1 | none |

| family | pins | side states | dropped | round runs saved |
|---|---|---|---|---|
| buffer | 3 | 3 | 0 | 0 |
| mapping | 9 | 9 | 0 | 0 |
| majority | 3 | 6 | 0 | 0 |
| aoi22 | 4 | 12 | 0 | 0 |
| xor2 | 2 | 4 | 0 | 0 |
