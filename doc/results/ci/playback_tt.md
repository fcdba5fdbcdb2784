# Playback of the ci set, tt

Made by `cornerwatch report` from the surfaces of the clean-clone .ci/run of commit fb71ba5 on 2 cores (taskset -c 0,1), 2026-12-23. Each figure is the worst error over points that no fit saw, in bound units (1.0 is 5 % or 2 ps, whichever is larger); an arc past 0.6 is not written.

| cell | arc | sense | points | worst | quantity | at | cell_rise | cell_fall | rise_transition | fall_transition | fixed cases | failed playback points | fine step | status |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| BUFx2_ASAP7_75t_R | A->Y | positive | 320 | 0.14 | cell_fall | corner 3 (0.4 V, -40 C, 320 ps, 92.16 fF) | 0.12 | 0.14 | 0.13 | 0.14 | - | 0 | pass | passed |
| INVx1_ASAP7_75t_R | A->Y | negative | 320 | 0.56 | rise_transition | sobol 21 (0.759 V, -38.07 C, 159.2 ps, 9.873 fF) | 0.23 | 0.15 | 0.56 | 0.26 | DR-33a 0.21 | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_R | A->Y | negative | 320 | 0.27 | rise_transition | sobol 18 (0.748 V, 61.44 C, 95.22 ps, 2.416 fF) | 0.22 | 0.15 | 0.27 | 0.17 | - | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_R | B->Y | negative | 320 | 0.25 | rise_transition | sobol 22 (0.403 V, 96.75 C, 43.42 ps, 0.7686 fF) | 0.21 | 0.20 | 0.25 | 0.22 | - | 0 | pass | passed |
| MAJIxp5_ASAP7_75t_R | B->Y | negative | 320 | 0.29 | cell_fall | sobol 15 (0.569 V, 105.5 C, 88.78 ps, 1.56 fF) | 0.17 | 0.29 | 0.20 | 0.21 | DR-33c 0.12 | 0 | pass | passed |
| MAJIxp5_ASAP7_75t_R | C->Y | negative | 320 | 0.41 | cell_rise | sobol 7 (0.4 V, -36.25 C, 152.3 ps, 8.573 fF) | 0.41 | 0.25 | 0.36 | 0.18 | DR-33c 0.10 | 0 | pass | passed |
| MAJIxp5_ASAP7_75t_R | A->Y | negative | 320 | 0.29 | cell_fall | sobol 20 (0.878 V, -36.89 C, 227 ps, 13.77 fF) | 0.20 | 0.29 | 0.27 | 0.20 | DR-33c 0.03 | 0 | pass | passed |
| BUFx2_ASAP7_75t_L | A->Y | positive | 304 | 0.08 | rise_transition | sobol 9 (0.469 V, -21.35 C, 14.52 ps, 2.713 fF) | 0.06 | 0.07 | 0.08 | 0.08 | - | 0 | pass | passed |
| INVx1_ASAP7_75t_L | A->Y | negative | 320 | 0.21 | cell_rise | sobol 11 (0.621 V, 83.8 C, 113.8 ps, 5.322 fF) | 0.21 | 0.14 | 0.12 | 0.12 | - | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_L | A->Y | negative | 320 | 0.14 | cell_fall | sobol 21 (0.812 V, 116.3 C, 319.8 ps, 1.483 fF) | 0.10 | 0.14 | 0.12 | 0.13 | DR-33b 0.09 | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_L | B->Y | negative | 320 | 0.35 | rise_transition | DR-33b (0.411 V, -26.37 C, 201.6 ps, 1.333 fF) | 0.18 | 0.14 | 0.35 | 0.22 | DR-33b 0.35 | 0 | pass | passed |
| AOI22xp5_ASAP7_75t_L | A1->Y | negative | 320 | 0.25 | cell_rise | sobol 23 (0.707 V, 16.96 C, 298.5 ps, 3.466 fF) | 0.25 | 0.10 | 0.17 | 0.20 | DR-4 0.07 | 0 | pass | passed |
| AOI22xp5_ASAP7_75t_L | A2->Y | negative | 320 | 0.17 | fall_transition | sobol 5 (0.552 V, 16.26 C, 61.39 ps, 1.805 fF) | 0.17 | 0.16 | 0.13 | 0.17 | DR-4 0.11 | 0 | pass | passed |
| AOI22xp5_ASAP7_75t_L | B2->Y | negative | 320 | 0.23 | cell_fall | sobol 20 (0.434 V, -31.43 C, 142.7 ps, 6.003 fF) | 0.22 | 0.23 | 0.16 | 0.14 | DR-4 0.11 | 0 | pass | passed |
| AOI22xp5_ASAP7_75t_L | B1->Y | negative | 320 | 0.17 | cell_rise | sobol 22 (0.491 V, -7.915 C, 39.97 ps, 13.14 fF) | 0.17 | 0.16 | 0.10 | 0.16 | DR-4 0.16 | 0 | pass | passed |
| BUFx2_ASAP7_75t_SL | A->Y | positive | 272 | 0.15 | fall_transition | sobol 21 (0.448 V, 80.97 C, 293.9 ps, 4.893 fF) | 0.07 | 0.07 | 0.09 | 0.15 | - | 0 | pass | passed |
| INVx1_ASAP7_75t_SL | A->Y | negative | 320 | 0.14 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.72 fF) | 0.09 | 0.08 | 0.12 | 0.14 | - | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_SL | A->Y | negative | 320 | 0.21 | cell_fall | sobol 15 (0.839 V, 113.7 C, 266.5 ps, 1.751 fF) | 0.10 | 0.21 | 0.17 | 0.12 | - | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_SL | B->Y | negative | 320 | 0.19 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.36 fF) | 0.09 | 0.09 | 0.16 | 0.19 | - | 0 | pass | passed |
| XOR2xp5_ASAP7_75t_SL | A->Y:pos | positive | 304 | 0.35 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.36 fF) | 0.05 | 0.08 | 0.23 | 0.35 | - | 0 | pass | passed |
| XOR2xp5_ASAP7_75t_SL | A->Y:neg | negative | 304 | 0.16 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.36 fF) | 0.07 | 0.16 | 0.10 | 0.16 | - | 0 | pass | passed |
| XOR2xp5_ASAP7_75t_SL | B->Y:pos | positive | 320 | 0.48 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.36 fF) | 0.05 | 0.04 | 0.31 | 0.48 | - | 0 | pass | passed |
| XOR2xp5_ASAP7_75t_SL | B->Y:neg | negative | 320 | 0.17 | rise_transition | sobol 3 (0.438 V, -12.06 C, 21.41 ps, 1.538 fF) | 0.09 | 0.09 | 0.17 | 0.17 | - | 0 | pass | passed |

## Stops and side states

A related pin stops at its cap or once the batches of 2 rounds in a row each miss the surfaces fitted before them by less than 0.4 bound units. The errors are those of its last 2 batches. A side state is dropped from the rounds after the first design where it was never the slowest and always more than 0.6 bound units under it; playback and the fine-step check run every state.

| cell | pin | points | rounds | batch errors | states kept | states dropped |
|---|---|---|---|---|---|---|
| BUFx2_ASAP7_75t_R | A | 320 | 8 | 0.33, 0.41 | none | none |
| INVx1_ASAP7_75t_R | A | 320 | 8 | 0.73, 0.60 | none | none |
| NAND2xp5_ASAP7_75t_R | A | 320 | 8 | 0.60, 0.37 | B1 | none |
| NAND2xp5_ASAP7_75t_R | B | 320 | 8 | 0.77, 0.64 | A1 | none |
| MAJIxp5_ASAP7_75t_R | B | 320 | 8 | 1.00, 0.90 | C0A1 C1A0 | none |
| MAJIxp5_ASAP7_75t_R | C | 320 | 8 | 0.63, 0.33 | B0A1 B1A0 | none |
| MAJIxp5_ASAP7_75t_R | A | 320 | 8 | 0.76, 0.66 | B0C1 B1C0 | none |
| BUFx2_ASAP7_75t_L | A | 304 | 7 | 0.25, 0.18 | none | none |
| INVx1_ASAP7_75t_L | A | 320 | 8 | 0.74, 0.27 | none | none |
| NAND2xp5_ASAP7_75t_L | A | 320 | 8 | 0.96, 0.38 | B1 | none |
| NAND2xp5_ASAP7_75t_L | B | 320 | 8 | 0.65, 0.33 | A1 | none |
| AOI22xp5_ASAP7_75t_L | A1 | 320 | 8 | 0.32, 0.24 | A21B20B10 A21B20B11 A21B21B10 | none |
| AOI22xp5_ASAP7_75t_L | A2 | 320 | 8 | 0.80, 0.29 | A11B20B10 A11B20B11 A11B21B10 | none |
| AOI22xp5_ASAP7_75t_L | B2 | 320 | 8 | 0.85, 0.58 | A10A20B11 A10A21B11 A11A20B11 | none |
| AOI22xp5_ASAP7_75t_L | B1 | 320 | 8 | 0.83, 0.60 | A10A20B21 A10A21B21 A11A20B21 | none |
| BUFx2_ASAP7_75t_SL | A | 272 | 6 | 0.37, 0.18 | none | none |
| INVx1_ASAP7_75t_SL | A | 320 | 8 | 0.34, 0.31 | none | none |
| NAND2xp5_ASAP7_75t_SL | A | 320 | 8 | 0.60, 0.18 | B1 | none |
| NAND2xp5_ASAP7_75t_SL | B | 320 | 8 | 0.64, 0.34 | A1 | none |
| XOR2xp5_ASAP7_75t_SL | A | 304 | 7 | 0.32, 0.38 | B0 B1 | none |
| XOR2xp5_ASAP7_75t_SL | B | 320 | 8 | 0.28, 0.28 | A0 A1 | none |

| family | pins | side states | dropped | round runs saved |
|---|---|---|---|---|
| buffer | 3 | 3 | 0 | 0 |
| mapping | 9 | 9 | 0 | 0 |
| majority | 3 | 6 | 0 | 0 |
| aoi22 | 4 | 12 | 0 | 0 |
| xor2 | 2 | 4 | 0 | 0 |

## Slowest side state

For each arc of more than one side state and each quantity, the states by the number of points where each is the slowest, over the first design and playback (where every state is simulated), with the range and median of supply, temperature, input slew and load over those points.

| cell | arc | quantity | slowest side state and where |
|---|---|---|---|
| MAJIxp5_ASAP7_75t_R | B->Y | cell_rise | C0A1 at 117 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.628 V, 38.46 C, 45.21 ps, 2.621 fF); C1A0 at 4 points: 0.895 to 0.9 V, -40 to 125 C, 5 to 5.212 ps, 22.1 to 23.04 fF (median 0.897 V, 42.5 C, 5.106 ps, 22.57 fF) |
| MAJIxp5_ASAP7_75t_R | B->Y | cell_fall | C1A0 at 108 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.658 V, 50 C, 40.95 ps, 2.524 fF); C0A1 at 13 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.411 V, -40 C, 132.8 ps, 22.1 fF) |
| MAJIxp5_ASAP7_75t_R | B->Y | rise_transition | C0A1 at 78 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.628 V, 47.56 C, 67.05 ps, 1.104 fF); C1A0 at 43 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.675 V, 26.66 C, 19.99 ps, 14.39 fF) |
| MAJIxp5_ASAP7_75t_R | B->Y | fall_transition | C1A0 at 93 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.648 V, 50 C, 63.53 ps, 1.47 fF); C0A1 at 28 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 4.579 to 23.04 fF (median 0.649 V, -15 C, 14 ps, 15.53 fF) |
| MAJIxp5_ASAP7_75t_R | C->Y | cell_rise | B1A0 at 69 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.659 V, 50 C, 66.3 ps, 7.128 fF); B0A1 at 52 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.625 V, 25 C, 13.64 ps, 0.8369 fF) |
| MAJIxp5_ASAP7_75t_R | C->Y | cell_fall | B0A1 at 110 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.629 V, 25 C, 37.83 ps, 3.488 fF); B1A0 at 11 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 2.954 fF (median 0.865 V, 109.4 C, 262.8 ps, 0.3753 fF) |
| MAJIxp5_ASAP7_75t_R | C->Y | rise_transition | B0A1 at 90 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.612 V, 50 C, 44.22 ps, 1.347 fF); B1A0 at 31 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 7.75 to 23.04 fF (median 0.767 V, 22.76 C, 33.88 ps, 18.6 fF) |
| MAJIxp5_ASAP7_75t_R | C->Y | fall_transition | B1A0 at 84 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.629 V, 50 C, 44.22 ps, 1.135 fF); B0A1 at 37 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 4.958 to 23.04 fF (median 0.703 V, 0 C, 33.88 ps, 18.6 fF) |
| MAJIxp5_ASAP7_75t_R | A->Y | cell_rise | B1C0 at 121 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.647 V, 40.39 C, 40.26 ps, 2.806 fF); B0C1 nowhere |
| MAJIxp5_ASAP7_75t_R | A->Y | cell_fall | B0C1 at 121 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.647 V, 40.39 C, 40.26 ps, 2.806 fF); B1C0 nowhere |
| MAJIxp5_ASAP7_75t_R | A->Y | rise_transition | B0C1 at 121 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.647 V, 40.39 C, 40.26 ps, 2.806 fF); B1C0 nowhere |
| MAJIxp5_ASAP7_75t_R | A->Y | fall_transition | B1C0 at 121 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.647 V, 40.39 C, 40.26 ps, 2.806 fF); B0C1 nowhere |
| AOI22xp5_ASAP7_75t_L | A1->Y | cell_rise | A21B21B10 at 121 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.648 V, 48.24 C, 40.08 ps, 2.774 fF); A21B20B10 A21B20B11 nowhere |
| AOI22xp5_ASAP7_75t_L | A1->Y | cell_fall | A21B20B10 at 121 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.648 V, 48.24 C, 40.08 ps, 2.774 fF); A21B20B11 A21B21B10 nowhere |
| AOI22xp5_ASAP7_75t_L | A1->Y | rise_transition | A21B21B10 at 120 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.644 V, 43.63 C, 39.46 ps, 2.843 fF); A21B20B11 at 1 points: 0.9 to 0.9 V, 125 to 125 C, 320 to 320 ps, 0.36 to 0.36 fF (median 0.9 V, 125 C, 320 ps, 0.36 fF); A21B20B10 nowhere |
| AOI22xp5_ASAP7_75t_L | A1->Y | fall_transition | A21B21B10 at 121 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.648 V, 48.24 C, 40.08 ps, 2.774 fF); A21B20B10 A21B20B11 nowhere |
| AOI22xp5_ASAP7_75t_L | A2->Y | cell_rise | A11B21B10 at 121 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.647 V, 50 C, 41.3 ps, 2.743 fF); A11B20B10 A11B20B11 nowhere |
| AOI22xp5_ASAP7_75t_L | A2->Y | cell_fall | A11B20B10 at 121 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.647 V, 50 C, 41.3 ps, 2.743 fF); A11B20B11 A11B21B10 nowhere |
| AOI22xp5_ASAP7_75t_L | A2->Y | rise_transition | A11B21B10 at 119 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.642 V, 36.45 C, 37.7 ps, 2.892 fF); A11B20B11 at 2 points: 0.895 to 0.9 V, 125 to 125 C, 307 to 320 ps, 0.36 to 0.3753 fF (median 0.897 V, 125 C, 313.5 ps, 0.3676 fF); A11B20B10 nowhere |
| AOI22xp5_ASAP7_75t_L | A2->Y | fall_transition | A11B21B10 at 121 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.647 V, 50 C, 41.3 ps, 2.743 fF); A11B20B10 A11B20B11 nowhere |
| AOI22xp5_ASAP7_75t_L | B2->Y | cell_rise | A10A21B11 at 121 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.648 V, 45.86 C, 41.75 ps, 2.856 fF); A10A20B11 A11A20B11 nowhere |
| AOI22xp5_ASAP7_75t_L | B2->Y | cell_fall | A10A21B11 at 109 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.617 V, 30.25 C, 32.43 ps, 2.914 fF); A10A20B11 at 12 points: 0.693 to 0.9 V, -40 to 125 C, 186.3 to 320 ps, 0.36 to 23.04 fF (median 0.895 V, 87.5 C, 307 ps, 1.984 fF); A11A20B11 nowhere |
| AOI22xp5_ASAP7_75t_L | B2->Y | rise_transition | A10A21B11 at 119 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.652 V, 50 C, 38.68 ps, 2.914 fF); A11A20B11 at 2 points: 0.4 to 0.405 V, -40 to -40 C, 307 to 320 ps, 0.36 to 0.3753 fF (median 0.403 V, -40 C, 313.5 ps, 0.3676 fF); A10A20B11 nowhere |
| AOI22xp5_ASAP7_75t_L | B2->Y | fall_transition | A10A21B11 at 121 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.648 V, 45.86 C, 41.75 ps, 2.856 fF); A10A20B11 A11A20B11 nowhere |
| AOI22xp5_ASAP7_75t_L | B1->Y | cell_rise | A10A21B21 at 121 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.646 V, 50 C, 41.57 ps, 2.744 fF); A10A20B21 A11A20B21 nowhere |
| AOI22xp5_ASAP7_75t_L | B1->Y | cell_fall | A10A21B21 at 108 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.611 V, 46.21 C, 31.5 ps, 2.902 fF); A10A20B21 at 13 points: 0.717 to 0.9 V, -40 to 125 C, 105.8 to 320 ps, 0.36 to 23.04 fF (median 0.895 V, 75 C, 307 ps, 2.336 fF); A11A20B21 nowhere |
| AOI22xp5_ASAP7_75t_L | B1->Y | rise_transition | A10A21B21 at 121 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.646 V, 50 C, 41.57 ps, 2.744 fF); A10A20B21 A11A20B21 nowhere |
| AOI22xp5_ASAP7_75t_L | B1->Y | fall_transition | A10A21B21 at 119 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.646 V, 42.43 C, 39.97 ps, 3.061 fF); A10A20B21 at 2 points: 0.895 to 0.9 V, 125 to 125 C, 307 to 320 ps, 0.36 to 0.3753 fF (median 0.897 V, 125 C, 313.5 ps, 0.3676 fF); A11A20B21 nowhere |

## Operating points and dips

A run (one point on one side state) whose plain start fails (no operating point, an output more than 10 % of the supply off its rail, or a source past 1 mA) goes through its cell's start aids in a fixed order; one that no aid starts stays failed. A run of a file of format version 1 records only the warm start, as aid warm with the temperature that it came from. Failed runs are those of the fitted points, playback and the fine-step check. Pins with neither are not listed.

| cell | pin | failed runs | runs started by an aid | aids | runs that no aid started |
|---|---|---|---|---|---|
| XOR2xp5_ASAP7_75t_SL | A | 0 | 1 | warm 25 1 | 0 |

An output dipped where it crossed a threshold and turned back before its edge; its delay and slew are taken at the last crossings. The deepest dip is in percent of the supply, from the output's starting level. Arcs with no dip, and arcs of runs that recorded none, are not listed.

No arc dipped.

## Sources

Each cell's surfaces come from `build/surfaces/` where it holds them, and from the committed baseline otherwise. An input that differs is one of the seven cache-key inputs of the run that made the surfaces, against this machine's.

| cell | process | source | run | commit | inputs that differ from this machine |
|---|---|---|---|---|---|
| BUFx2_ASAP7_75t_R | tt | surfaces `build/surfaces/tt/R/BUFx2_ASAP7_75t_R.json` | ci on tt at fb71ba54a53e, 2026-12-23 05:16 UTC | fb71ba54a53e | none |
| INVx1_ASAP7_75t_R | tt | surfaces `build/surfaces/tt/R/INVx1_ASAP7_75t_R.json` | ci on tt at fb71ba54a53e, 2026-12-23 05:16 UTC | fb71ba54a53e | none |
| NAND2xp5_ASAP7_75t_R | tt | surfaces `build/surfaces/tt/R/NAND2xp5_ASAP7_75t_R.json` | ci on tt at fb71ba54a53e, 2026-12-23 05:16 UTC | fb71ba54a53e | none |
| MAJIxp5_ASAP7_75t_R | tt | surfaces `build/surfaces/tt/R/MAJIxp5_ASAP7_75t_R.json` | ci on tt at fb71ba54a53e, 2026-12-23 05:16 UTC | fb71ba54a53e | none |
| BUFx2_ASAP7_75t_L | tt | surfaces `build/surfaces/tt/L/BUFx2_ASAP7_75t_L.json` | ci on tt at fb71ba54a53e, 2026-12-23 05:16 UTC | fb71ba54a53e | none |
| INVx1_ASAP7_75t_L | tt | surfaces `build/surfaces/tt/L/INVx1_ASAP7_75t_L.json` | ci on tt at fb71ba54a53e, 2026-12-23 05:16 UTC | fb71ba54a53e | none |
| NAND2xp5_ASAP7_75t_L | tt | surfaces `build/surfaces/tt/L/NAND2xp5_ASAP7_75t_L.json` | ci on tt at fb71ba54a53e, 2026-12-23 05:16 UTC | fb71ba54a53e | none |
| AOI22xp5_ASAP7_75t_L | tt | surfaces `build/surfaces/tt/L/AOI22xp5_ASAP7_75t_L.json` | ci on tt at fb71ba54a53e, 2026-12-23 05:16 UTC | fb71ba54a53e | none |
| BUFx2_ASAP7_75t_SL | tt | surfaces `build/surfaces/tt/SL/BUFx2_ASAP7_75t_SL.json` | ci on tt at fb71ba54a53e, 2026-12-23 05:16 UTC | fb71ba54a53e | none |
| INVx1_ASAP7_75t_SL | tt | surfaces `build/surfaces/tt/SL/INVx1_ASAP7_75t_SL.json` | ci on tt at fb71ba54a53e, 2026-12-23 05:16 UTC | fb71ba54a53e | none |
| NAND2xp5_ASAP7_75t_SL | tt | surfaces `build/surfaces/tt/SL/NAND2xp5_ASAP7_75t_SL.json` | ci on tt at fb71ba54a53e, 2026-12-23 05:16 UTC | fb71ba54a53e | none |
| XOR2xp5_ASAP7_75t_SL | tt | surfaces `build/surfaces/tt/SL/XOR2xp5_ASAP7_75t_SL.json` | ci on tt at fb71ba54a53e, 2026-12-23 05:16 UTC | fb71ba54a53e | none |
