# Playback of the full set, tt

Made by `cornerwatch report` from the surfaces of the full job's buffer family and mapping cells, characterised at 8ca2706 and fitted again from its cache at 2d8d10c (2026-12-21). Each figure is the worst error over points that no fit saw, in bound units (1.0 is 5 % or 2 ps, whichever is larger); an arc past 0.6 is not written.

| cell | arc | sense | points | worst | quantity | at | cell_rise | cell_fall | rise_transition | fall_transition | fixed cases | failed playback points | fine step | status |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| BUFx2_ASAP7_75t_R | A->Y | positive | 480 | 0.10 | rise_transition | sobol 30 (0.656 V, -19.37 C, 169.1 ps, 2.019 fF) | 0.07 | 0.09 | 0.10 | 0.09 | - | 0 | pass | passed |
| BUFx3_ASAP7_75t_R | A->Y | positive | 480 | 0.11 | fall_transition | corner 0 (0.4 V, -40 C, 5 ps, 1.44 fF) | 0.06 | 0.08 | 0.10 | 0.11 | - | 0 | pass | passed |
| BUFx4_ASAP7_75t_R | A->Y | positive | 480 | 0.11 | fall_transition | corner 1 (0.4 V, -40 C, 5 ps, 184.3 fF) | 0.07 | 0.06 | 0.09 | 0.11 | - | 0 | pass | passed |
| BUFx4f_ASAP7_75t_R | A->Y | positive | 528 | 0.09 | fall_transition | corner 0 (0.4 V, -40 C, 5 ps, 2.88 fF) | 0.05 | 0.07 | 0.06 | 0.09 | - | 0 | pass | passed |
| BUFx5_ASAP7_75t_R | A->Y | positive | 576 | 0.10 | cell_fall | corner 3 (0.4 V, -40 C, 320 ps, 184.3 fF) | 0.09 | 0.10 | 0.07 | 0.09 | - | 0 | pass | passed |
| BUFx6f_ASAP7_75t_R | A->Y | positive | 528 | 0.14 | fall_transition | corner 0 (0.4 V, -40 C, 5 ps, 2.88 fF) | 0.09 | 0.09 | 0.14 | 0.14 | - | 0 | pass | passed |
| BUFx8_ASAP7_75t_R | A->Y | positive | 432 | 0.13 | fall_transition | corner 6 (0.4 V, 125 C, 320 ps, 5.76 fF) | 0.09 | 0.09 | 0.10 | 0.13 | - | 0 | pass | passed |
| BUFx2_ASAP7_75t_L | A->Y | positive | 384 | 0.09 | fall_transition | sobol 34 (0.539 V, 109.7 C, 42.51 ps, 1.563 fF) | 0.06 | 0.06 | 0.07 | 0.09 | - | 0 | pass | passed |
| BUFx3_ASAP7_75t_L | A->Y | positive | 384 | 0.09 | fall_transition | sobol 44 (0.419 V, 20.2 C, 134.1 ps, 6.498 fF) | 0.05 | 0.06 | 0.06 | 0.09 | - | 0 | pass | passed |
| BUFx4_ASAP7_75t_L | A->Y | positive | 384 | 0.11 | fall_transition | sobol 38 (0.413 V, -35.04 C, 112.8 ps, 34.49 fF) | 0.06 | 0.07 | 0.11 | 0.11 | - | 0 | pass | passed |
| BUFx4f_ASAP7_75t_L | A->Y | positive | 336 | 0.09 | cell_rise | sobol 33 (0.671 V, -22.42 C, 243.9 ps, 4.454 fF) | 0.09 | 0.07 | 0.06 | 0.08 | - | 0 | pass | passed |
| BUFx5_ASAP7_75t_L | A->Y | positive | 432 | 0.07 | rise_transition | sobol 8 (0.442 V, 6.271 C, 10.47 ps, 12.14 fF) | 0.04 | 0.05 | 0.07 | 0.07 | - | 0 | pass | passed |
| BUFx6f_ASAP7_75t_L | A->Y | positive | 384 | 0.06 | rise_transition | sobol 26 (0.619 V, 99.94 C, 88.19 ps, 3.114 fF) | 0.05 | 0.05 | 0.06 | 0.05 | - | 0 | pass | passed |
| BUFx8_ASAP7_75t_L | A->Y | positive | 480 | 0.08 | fall_transition | sobol 20 (0.429 V, 124.4 C, 146.9 ps, 145.6 fF) | 0.05 | 0.08 | 0.06 | 0.08 | - | 0 | pass | passed |
| BUFx2_ASAP7_75t_SL | A->Y | positive | 336 | 0.08 | fall_transition | sobol 21 (0.448 V, 80.97 C, 293.9 ps, 4.893 fF) | 0.05 | 0.04 | 0.06 | 0.08 | - | 0 | pass | passed |
| BUFx3_ASAP7_75t_SL | A->Y | positive | 288 | 0.09 | cell_rise | sobol 9 (0.404 V, -32.86 C, 9.693 ps, 25 fF) | 0.09 | 0.07 | 0.06 | 0.08 | - | 0 | pass | passed |
| BUFx4_ASAP7_75t_SL | A->Y | positive | 336 | 0.14 | rise_transition | sobol 8 (0.466 V, -39.33 C, 5.113 ps, 28.45 fF) | 0.07 | 0.09 | 0.14 | 0.12 | - | 0 | pass | passed |
| BUFx4f_ASAP7_75t_SL | A->Y | positive | 336 | 0.08 | rise_transition | sobol 39 (0.885 V, 120.7 C, 188.6 ps, 7.435 fF) | 0.07 | 0.07 | 0.08 | 0.06 | - | 0 | pass | passed |
| BUFx5_ASAP7_75t_SL | A->Y | positive | 336 | 0.10 | cell_rise | sobol 39 (0.583 V, -24.12 C, 257.2 ps, 3.582 fF) | 0.10 | 0.03 | 0.06 | 0.07 | - | 0 | pass | passed |
| BUFx6f_ASAP7_75t_SL | A->Y | positive | 336 | 0.09 | cell_fall | sobol 21 (0.884 V, 30.21 C, 8.481 ps, 110.3 fF) | 0.08 | 0.09 | 0.05 | 0.05 | - | 0 | pass | passed |
| BUFx8_ASAP7_75t_SL | A->Y | positive | 288 | 0.10 | fall_transition | sobol 11 (0.886 V, -27.82 C, 84.8 ps, 41.76 fF) | 0.08 | 0.07 | 0.09 | 0.10 | - | 0 | pass | passed |
| INVx1_ASAP7_75t_R | A->Y | negative | 576 | 0.23 | rise_transition | sobol 42 (0.75 V, 50.84 C, 100.4 ps, 16.53 fF) | 0.17 | 0.19 | 0.23 | 0.20 | DR-33a 0.08 | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_R | A->Y | negative | 640 | 0.18 | rise_transition | sobol 2 (0.733 V, 115 C, 136.7 ps, 4.357 fF) | 0.15 | 0.08 | 0.18 | 0.12 | - | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_R | B->Y | negative | 640 | 0.17 | cell_rise | sobol 34 (0.618 V, 53.14 C, 190.8 ps, 4.414 fF) | 0.17 | 0.15 | 0.16 | 0.13 | - | 0 | pass | passed |
| INVx1_ASAP7_75t_L | A->Y | negative | 528 | 0.13 | rise_transition | sobol 45 (0.678 V, 69.88 C, 92.09 ps, 3.182 fF) | 0.12 | 0.10 | 0.13 | 0.12 | - | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_L | A->Y | negative | 576 | 0.23 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.36 fF) | 0.09 | 0.13 | 0.16 | 0.23 | DR-33b 0.06 | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_L | B->Y | negative | 528 | 0.22 | rise_transition | sobol 35 (0.599 V, 112.4 C, 59.87 ps, 0.8681 fF) | 0.11 | 0.08 | 0.22 | 0.16 | DR-33b 0.08 | 0 | pass | passed |
| INVx1_ASAP7_75t_SL | A->Y | negative | 432 | 0.14 | cell_fall | sobol 29 (0.554 V, 52.88 C, 24.11 ps, 11.81 fF) | 0.08 | 0.14 | 0.12 | 0.11 | - | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_SL | A->Y | negative | 528 | 0.18 | fall_transition | sobol 43 (0.75 V, 97.54 C, 210.3 ps, 0.5534 fF) | 0.07 | 0.11 | 0.12 | 0.18 | - | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_SL | B->Y | negative | 528 | 0.15 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.36 fF) | 0.15 | 0.07 | 0.12 | 0.15 | - | 0 | pass | passed |

## Stops and side states

A related pin stops at its cap or once the batches of 2 rounds in a row each miss the surfaces fitted before them by less than 0.4 bound units. The errors are those of its last 2 batches. A side state is dropped from the rounds after the first design where it was never the slowest and always more than 0.6 bound units under it; playback and the fine-step check run every state.

| cell | pin | points | rounds | batch errors | states kept | states dropped |
|---|---|---|---|---|---|---|
| BUFx2_ASAP7_75t_R | A | 480 | 7 | 0.36, 0.30 | none | none |
| BUFx3_ASAP7_75t_R | A | 480 | 7 | 0.26, 0.33 | none | none |
| BUFx4_ASAP7_75t_R | A | 480 | 7 | 0.31, 0.32 | none | none |
| BUFx4f_ASAP7_75t_R | A | 528 | 8 | 0.25, 0.29 | none | none |
| BUFx5_ASAP7_75t_R | A | 576 | 9 | 0.33, 0.21 | none | none |
| BUFx6f_ASAP7_75t_R | A | 528 | 8 | 0.27, 0.20 | none | none |
| BUFx8_ASAP7_75t_R | A | 432 | 6 | 0.29, 0.28 | none | none |
| BUFx2_ASAP7_75t_L | A | 384 | 5 | 0.38, 0.16 | none | none |
| BUFx3_ASAP7_75t_L | A | 384 | 5 | 0.23, 0.18 | none | none |
| BUFx4_ASAP7_75t_L | A | 384 | 5 | 0.25, 0.37 | none | none |
| BUFx4f_ASAP7_75t_L | A | 336 | 4 | 0.33, 0.27 | none | none |
| BUFx5_ASAP7_75t_L | A | 432 | 6 | 0.21, 0.21 | none | none |
| BUFx6f_ASAP7_75t_L | A | 384 | 5 | 0.33, 0.30 | none | none |
| BUFx8_ASAP7_75t_L | A | 480 | 7 | 0.32, 0.12 | none | none |
| BUFx2_ASAP7_75t_SL | A | 336 | 4 | 0.33, 0.32 | none | none |
| BUFx3_ASAP7_75t_SL | A | 288 | 3 | 0.37, 0.28 | none | none |
| BUFx4_ASAP7_75t_SL | A | 336 | 4 | 0.30, 0.28 | none | none |
| BUFx4f_ASAP7_75t_SL | A | 336 | 4 | 0.27, 0.39 | none | none |
| BUFx5_ASAP7_75t_SL | A | 336 | 4 | 0.31, 0.12 | none | none |
| BUFx6f_ASAP7_75t_SL | A | 336 | 4 | 0.39, 0.20 | none | none |
| BUFx8_ASAP7_75t_SL | A | 288 | 3 | 0.34, 0.39 | none | none |
| INVx1_ASAP7_75t_R | A | 576 | 9 | 0.31, 0.38 | none | none |
| NAND2xp5_ASAP7_75t_R | A | 640 | 11 | 0.36, 0.20 | B1 | none |
| NAND2xp5_ASAP7_75t_R | B | 640 | 11 | 0.23, 0.22 | A1 | none |
| INVx1_ASAP7_75t_L | A | 528 | 8 | 0.31, 0.24 | none | none |
| NAND2xp5_ASAP7_75t_L | A | 576 | 9 | 0.28, 0.23 | B1 | none |
| NAND2xp5_ASAP7_75t_L | B | 528 | 8 | 0.30, 0.24 | A1 | none |
| INVx1_ASAP7_75t_SL | A | 432 | 6 | 0.33, 0.39 | none | none |
| NAND2xp5_ASAP7_75t_SL | A | 528 | 8 | 0.26, 0.24 | B1 | none |
| NAND2xp5_ASAP7_75t_SL | B | 528 | 8 | 0.27, 0.20 | A1 | none |

| family | pins | side states | dropped | round runs saved |
|---|---|---|---|---|
| buffer | 21 | 21 | 0 | 0 |
| mapping | 9 | 9 | 0 | 0 |

## Sources

Each cell's surfaces come from `build/surfaces/` where it holds them, and from the committed baseline otherwise. An input that differs is one of the seven cache-key inputs of the run that made the surfaces, against this machine's.

| cell | process | source | run | commit | inputs that differ from this machine |
|---|---|---|---|---|---|
| BUFx2_ASAP7_75t_R | tt | surfaces `build/surfaces/tt/R/BUFx2_ASAP7_75t_R.json` | full on tt at 2d8d10c59edc, 2026-12-21 05:16 UTC | 2d8d10c59edc | none |
| BUFx3_ASAP7_75t_R | tt | surfaces `build/surfaces/tt/R/BUFx3_ASAP7_75t_R.json` | full on tt at 2d8d10c59edc, 2026-12-21 05:16 UTC | 2d8d10c59edc | none |
| BUFx4_ASAP7_75t_R | tt | surfaces `build/surfaces/tt/R/BUFx4_ASAP7_75t_R.json` | full on tt at 2d8d10c59edc, 2026-12-21 05:16 UTC | 2d8d10c59edc | none |
| BUFx4f_ASAP7_75t_R | tt | surfaces `build/surfaces/tt/R/BUFx4f_ASAP7_75t_R.json` | full on tt at 2d8d10c59edc, 2026-12-21 05:16 UTC | 2d8d10c59edc | none |
| BUFx5_ASAP7_75t_R | tt | surfaces `build/surfaces/tt/R/BUFx5_ASAP7_75t_R.json` | full on tt at 2d8d10c59edc, 2026-12-21 05:16 UTC | 2d8d10c59edc | none |
| BUFx6f_ASAP7_75t_R | tt | surfaces `build/surfaces/tt/R/BUFx6f_ASAP7_75t_R.json` | full on tt at 2d8d10c59edc, 2026-12-21 05:16 UTC | 2d8d10c59edc | none |
| BUFx8_ASAP7_75t_R | tt | surfaces `build/surfaces/tt/R/BUFx8_ASAP7_75t_R.json` | full on tt at 2d8d10c59edc, 2026-12-21 05:16 UTC | 2d8d10c59edc | none |
| BUFx2_ASAP7_75t_L | tt | surfaces `build/surfaces/tt/L/BUFx2_ASAP7_75t_L.json` | full on tt at 2d8d10c59edc, 2026-12-21 05:16 UTC | 2d8d10c59edc | none |
| BUFx3_ASAP7_75t_L | tt | surfaces `build/surfaces/tt/L/BUFx3_ASAP7_75t_L.json` | full on tt at 2d8d10c59edc, 2026-12-21 05:16 UTC | 2d8d10c59edc | none |
| BUFx4_ASAP7_75t_L | tt | surfaces `build/surfaces/tt/L/BUFx4_ASAP7_75t_L.json` | full on tt at 2d8d10c59edc, 2026-12-21 05:16 UTC | 2d8d10c59edc | none |
| BUFx4f_ASAP7_75t_L | tt | surfaces `build/surfaces/tt/L/BUFx4f_ASAP7_75t_L.json` | full on tt at 2d8d10c59edc, 2026-12-21 05:16 UTC | 2d8d10c59edc | none |
| BUFx5_ASAP7_75t_L | tt | surfaces `build/surfaces/tt/L/BUFx5_ASAP7_75t_L.json` | full on tt at 2d8d10c59edc, 2026-12-21 05:16 UTC | 2d8d10c59edc | none |
| BUFx6f_ASAP7_75t_L | tt | surfaces `build/surfaces/tt/L/BUFx6f_ASAP7_75t_L.json` | full on tt at 2d8d10c59edc, 2026-12-21 05:16 UTC | 2d8d10c59edc | none |
| BUFx8_ASAP7_75t_L | tt | surfaces `build/surfaces/tt/L/BUFx8_ASAP7_75t_L.json` | full on tt at 2d8d10c59edc, 2026-12-21 05:16 UTC | 2d8d10c59edc | none |
| BUFx2_ASAP7_75t_SL | tt | surfaces `build/surfaces/tt/SL/BUFx2_ASAP7_75t_SL.json` | full on tt at 2d8d10c59edc, 2026-12-21 05:16 UTC | 2d8d10c59edc | none |
| BUFx3_ASAP7_75t_SL | tt | surfaces `build/surfaces/tt/SL/BUFx3_ASAP7_75t_SL.json` | full on tt at 2d8d10c59edc, 2026-12-21 05:16 UTC | 2d8d10c59edc | none |
| BUFx4_ASAP7_75t_SL | tt | surfaces `build/surfaces/tt/SL/BUFx4_ASAP7_75t_SL.json` | full on tt at 2d8d10c59edc, 2026-12-21 05:16 UTC | 2d8d10c59edc | none |
| BUFx4f_ASAP7_75t_SL | tt | surfaces `build/surfaces/tt/SL/BUFx4f_ASAP7_75t_SL.json` | full on tt at 2d8d10c59edc, 2026-12-21 05:16 UTC | 2d8d10c59edc | none |
| BUFx5_ASAP7_75t_SL | tt | surfaces `build/surfaces/tt/SL/BUFx5_ASAP7_75t_SL.json` | full on tt at 2d8d10c59edc, 2026-12-21 05:16 UTC | 2d8d10c59edc | none |
| BUFx6f_ASAP7_75t_SL | tt | surfaces `build/surfaces/tt/SL/BUFx6f_ASAP7_75t_SL.json` | full on tt at 2d8d10c59edc, 2026-12-21 05:16 UTC | 2d8d10c59edc | none |
| BUFx8_ASAP7_75t_SL | tt | surfaces `build/surfaces/tt/SL/BUFx8_ASAP7_75t_SL.json` | full on tt at 2d8d10c59edc, 2026-12-21 05:16 UTC | 2d8d10c59edc | none |
| INVx1_ASAP7_75t_R | tt | surfaces `build/surfaces/tt/R/INVx1_ASAP7_75t_R.json` | full on tt at 2d8d10c59edc, 2026-12-21 05:16 UTC | 2d8d10c59edc | none |
| NAND2xp5_ASAP7_75t_R | tt | surfaces `build/surfaces/tt/R/NAND2xp5_ASAP7_75t_R.json` | full on tt at 2d8d10c59edc, 2026-12-21 05:16 UTC | 2d8d10c59edc | none |
| INVx1_ASAP7_75t_L | tt | surfaces `build/surfaces/tt/L/INVx1_ASAP7_75t_L.json` | full on tt at 2d8d10c59edc, 2026-12-21 05:16 UTC | 2d8d10c59edc | none |
| NAND2xp5_ASAP7_75t_L | tt | surfaces `build/surfaces/tt/L/NAND2xp5_ASAP7_75t_L.json` | full on tt at 2d8d10c59edc, 2026-12-21 05:16 UTC | 2d8d10c59edc | none |
| INVx1_ASAP7_75t_SL | tt | surfaces `build/surfaces/tt/SL/INVx1_ASAP7_75t_SL.json` | full on tt at 2d8d10c59edc, 2026-12-21 05:16 UTC | 2d8d10c59edc | none |
| NAND2xp5_ASAP7_75t_SL | tt | surfaces `build/surfaces/tt/SL/NAND2xp5_ASAP7_75t_SL.json` | full on tt at 2d8d10c59edc, 2026-12-21 05:16 UTC | 2d8d10c59edc | none |
