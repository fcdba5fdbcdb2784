# Playback of the full set, ff

Made by `cornerwatch report` from the surfaces of the full job's buffer family and mapping cells, characterised at 8ca2706 and fitted again from its cache at 2d8d10c (2026-12-21). Each figure is the worst error over points that no fit saw, in bound units (1.0 is 5 % or 2 ps, whichever is larger); an arc past 0.6 is not written.

| cell | arc | sense | points | worst | quantity | at | cell_rise | cell_fall | rise_transition | fall_transition | fixed cases | failed playback points | fine step | status |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| BUFx2_ASAP7_75t_R | A->Y | positive | 432 | 0.12 | fall_transition | corner 6 (0.4 V, 125 C, 320 ps, 1.44 fF) | 0.08 | 0.09 | 0.10 | 0.12 | - | 0 | pass | passed |
| BUFx3_ASAP7_75t_R | A->Y | positive | 432 | 0.32 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 1.44 fF) | 0.08 | 0.09 | 0.25 | 0.32 | - | 0 | pass | passed |
| BUFx4_ASAP7_75t_R | A->Y | positive | 576 | 0.13 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 2.88 fF) | 0.11 | 0.08 | 0.10 | 0.13 | - | 0 | pass | passed |
| BUFx4f_ASAP7_75t_R | A->Y | positive | 432 | 0.14 | cell_rise | sobol 35 (0.41 V, -21.55 C, 207.6 ps, 23.6 fF) | 0.14 | 0.13 | 0.06 | 0.09 | - | 0 | pass | passed |
| BUFx5_ASAP7_75t_R | A->Y | positive | 528 | 0.14 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 2.88 fF) | 0.13 | 0.11 | 0.13 | 0.14 | - | 0 | pass | passed |
| BUFx6f_ASAP7_75t_R | A->Y | positive | 480 | 0.24 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 2.88 fF) | 0.07 | 0.08 | 0.12 | 0.24 | - | 0 | pass | passed |
| BUFx8_ASAP7_75t_R | A->Y | positive | 528 | 0.10 | fall_transition | corner 0 (0.4 V, -40 C, 5 ps, 5.76 fF) | 0.07 | 0.08 | 0.08 | 0.10 | - | 0 | pass | passed |
| BUFx2_ASAP7_75t_L | A->Y | positive | 336 | 0.14 | fall_transition | sobol 6 (0.501 V, 86.99 C, 54.74 ps, 7.149 fF) | 0.08 | 0.07 | 0.08 | 0.14 | - | 0 | pass | passed |
| BUFx3_ASAP7_75t_L | A->Y | positive | 384 | 0.08 | cell_fall | corner 0 (0.4 V, -40 C, 5 ps, 1.44 fF) | 0.06 | 0.08 | 0.08 | 0.07 | - | 0 | pass | passed |
| BUFx4_ASAP7_75t_L | A->Y | positive | 384 | 0.10 | cell_fall | corner 0 (0.4 V, -40 C, 5 ps, 2.88 fF) | 0.08 | 0.10 | 0.09 | 0.09 | - | 0 | pass | passed |
| BUFx4f_ASAP7_75t_L | A->Y | positive | 384 | 0.07 | cell_fall | corner 0 (0.4 V, -40 C, 5 ps, 2.88 fF) | 0.06 | 0.07 | 0.04 | 0.05 | - | 0 | pass | passed |
| BUFx5_ASAP7_75t_L | A->Y | positive | 384 | 0.09 | cell_fall | corner 0 (0.4 V, -40 C, 5 ps, 2.88 fF) | 0.06 | 0.09 | 0.07 | 0.07 | - | 0 | pass | passed |
| BUFx6f_ASAP7_75t_L | A->Y | positive | 336 | 0.13 | rise_transition | sobol 1 (0.514 V, -37.33 C, 210.8 ps, 4.353 fF) | 0.09 | 0.09 | 0.13 | 0.09 | - | 0 | pass | passed |
| BUFx8_ASAP7_75t_L | A->Y | positive | 336 | 0.09 | fall_transition | sobol 32 (0.548 V, 47.9 C, 112.1 ps, 24.71 fF) | 0.08 | 0.09 | 0.08 | 0.09 | - | 0 | pass | passed |
| BUFx2_ASAP7_75t_SL | A->Y | positive | 288 | 0.10 | rise_transition | corner 2 (0.4 V, -40 C, 320 ps, 1.44 fF) | 0.07 | 0.07 | 0.10 | 0.07 | - | 0 | pass | passed |
| BUFx3_ASAP7_75t_SL | A->Y | positive | 384 | 0.08 | fall_transition | sobol 33 (0.481 V, -24.9 C, 24.23 ps, 3.49 fF) | 0.05 | 0.05 | 0.08 | 0.08 | - | 0 | pass | passed |
| BUFx4_ASAP7_75t_SL | A->Y | positive | 384 | 0.12 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 2.88 fF) | 0.07 | 0.07 | 0.11 | 0.12 | - | 0 | pass | passed |
| BUFx4f_ASAP7_75t_SL | A->Y | positive | 336 | 0.11 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 2.88 fF) | 0.07 | 0.05 | 0.09 | 0.11 | - | 0 | pass | passed |
| BUFx5_ASAP7_75t_SL | A->Y | positive | 336 | 0.12 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 2.88 fF) | 0.08 | 0.05 | 0.11 | 0.12 | - | 0 | pass | passed |
| BUFx6f_ASAP7_75t_SL | A->Y | positive | 336 | 0.09 | rise_transition | corner 2 (0.4 V, -40 C, 320 ps, 2.88 fF) | 0.07 | 0.04 | 0.09 | 0.09 | - | 0 | pass | passed |
| BUFx8_ASAP7_75t_SL | A->Y | positive | 336 | 0.16 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 5.76 fF) | 0.06 | 0.07 | 0.12 | 0.16 | - | 0 | pass | passed |
| INVx1_ASAP7_75t_R | A->Y | negative | 624 | 0.24 | rise_transition | sobol 21 (0.759 V, -38.07 C, 159.2 ps, 9.873 fF) | 0.14 | 0.14 | 0.24 | 0.15 | DR-33a 0.08 | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_R | A->Y | negative | 576 | 0.28 | rise_transition | sobol 35 (0.606 V, -31.65 C, 295.2 ps, 3.88 fF) | 0.17 | 0.07 | 0.28 | 0.16 | - | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_R | B->Y | negative | 640 | 0.16 | rise_transition | sobol 24 (0.79 V, 79.88 C, 65.94 ps, 3.597 fF) | 0.14 | 0.12 | 0.16 | 0.16 | - | 0 | pass | passed |
| INVx1_ASAP7_75t_L | A->Y | negative | 576 | 0.15 | rise_transition | sobol 28 (0.555 V, -22.86 C, 178.3 ps, 7.51 fF) | 0.09 | 0.08 | 0.15 | 0.12 | - | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_L | A->Y | negative | 528 | 0.16 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.36 fF) | 0.08 | 0.05 | 0.11 | 0.16 | DR-33b 0.03 | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_L | B->Y | negative | 480 | 0.23 | rise_transition | sobol 27 (0.566 V, 80.05 C, 111.7 ps, 2.344 fF) | 0.13 | 0.11 | 0.23 | 0.19 | DR-33b 0.12 | 0 | pass | passed |
| INVx1_ASAP7_75t_SL | A->Y | negative | 528 | 0.12 | rise_transition | sobol 30 (0.487 V, 40.78 C, 94.18 ps, 4.27 fF) | 0.08 | 0.09 | 0.12 | 0.09 | - | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_SL | A->Y | negative | 528 | 0.20 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.36 fF) | 0.08 | 0.06 | 0.16 | 0.20 | - | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_SL | B->Y | negative | 480 | 0.24 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.36 fF) | 0.07 | 0.09 | 0.15 | 0.24 | - | 0 | pass | passed |

## Stops and side states

A related pin stops at its cap or once the batches of 2 rounds in a row each miss the surfaces fitted before them by less than 0.4 bound units. The errors are those of its last 2 batches. A side state is dropped from the rounds after the first design where it was never the slowest and always more than 0.6 bound units under it; playback and the fine-step check run every state.

| cell | pin | points | rounds | batch errors | states kept | states dropped |
|---|---|---|---|---|---|---|
| BUFx2_ASAP7_75t_R | A | 432 | 6 | 0.34, 0.29 | none | none |
| BUFx3_ASAP7_75t_R | A | 432 | 6 | 0.34, 0.21 | none | none |
| BUFx4_ASAP7_75t_R | A | 576 | 9 | 0.30, 0.32 | none | none |
| BUFx4f_ASAP7_75t_R | A | 432 | 6 | 0.25, 0.31 | none | none |
| BUFx5_ASAP7_75t_R | A | 528 | 8 | 0.36, 0.24 | none | none |
| BUFx6f_ASAP7_75t_R | A | 480 | 7 | 0.31, 0.29 | none | none |
| BUFx8_ASAP7_75t_R | A | 528 | 8 | 0.31, 0.25 | none | none |
| BUFx2_ASAP7_75t_L | A | 336 | 4 | 0.31, 0.36 | none | none |
| BUFx3_ASAP7_75t_L | A | 384 | 5 | 0.31, 0.22 | none | none |
| BUFx4_ASAP7_75t_L | A | 384 | 5 | 0.34, 0.24 | none | none |
| BUFx4f_ASAP7_75t_L | A | 384 | 5 | 0.21, 0.16 | none | none |
| BUFx5_ASAP7_75t_L | A | 384 | 5 | 0.28, 0.29 | none | none |
| BUFx6f_ASAP7_75t_L | A | 336 | 4 | 0.29, 0.37 | none | none |
| BUFx8_ASAP7_75t_L | A | 336 | 4 | 0.29, 0.20 | none | none |
| BUFx2_ASAP7_75t_SL | A | 288 | 3 | 0.27, 0.35 | none | none |
| BUFx3_ASAP7_75t_SL | A | 384 | 5 | 0.33, 0.16 | none | none |
| BUFx4_ASAP7_75t_SL | A | 384 | 5 | 0.19, 0.19 | none | none |
| BUFx4f_ASAP7_75t_SL | A | 336 | 4 | 0.26, 0.21 | none | none |
| BUFx5_ASAP7_75t_SL | A | 336 | 4 | 0.39, 0.17 | none | none |
| BUFx6f_ASAP7_75t_SL | A | 336 | 4 | 0.36, 0.16 | none | none |
| BUFx8_ASAP7_75t_SL | A | 336 | 4 | 0.33, 0.33 | none | none |
| INVx1_ASAP7_75t_R | A | 624 | 10 | 0.32, 0.22 | none | none |
| NAND2xp5_ASAP7_75t_R | A | 576 | 9 | 0.34, 0.24 | B1 | none |
| NAND2xp5_ASAP7_75t_R | B | 640 | 11 | 0.38, 0.20 | A1 | none |
| INVx1_ASAP7_75t_L | A | 576 | 9 | 0.30, 0.17 | none | none |
| NAND2xp5_ASAP7_75t_L | A | 528 | 8 | 0.28, 0.22 | B1 | none |
| NAND2xp5_ASAP7_75t_L | B | 480 | 7 | 0.39, 0.31 | A1 | none |
| INVx1_ASAP7_75t_SL | A | 528 | 8 | 0.31, 0.23 | none | none |
| NAND2xp5_ASAP7_75t_SL | A | 528 | 8 | 0.34, 0.20 | B1 | none |
| NAND2xp5_ASAP7_75t_SL | B | 480 | 7 | 0.33, 0.23 | A1 | none |

| family | pins | side states | dropped | round runs saved |
|---|---|---|---|---|
| buffer | 21 | 21 | 0 | 0 |
| mapping | 9 | 9 | 0 | 0 |

## Sources

Each cell's surfaces come from `build/surfaces/` where it holds them, and from the committed baseline otherwise. An input that differs is one of the seven cache-key inputs of the run that made the surfaces, against this machine's.

| cell | process | source | run | commit | inputs that differ from this machine |
|---|---|---|---|---|---|
| BUFx2_ASAP7_75t_R | ff | surfaces `build/surfaces/ff/R/BUFx2_ASAP7_75t_R.json` | full on ff at 2d8d10c59edc, 2026-12-21 05:40 UTC | 2d8d10c59edc | none |
| BUFx3_ASAP7_75t_R | ff | surfaces `build/surfaces/ff/R/BUFx3_ASAP7_75t_R.json` | full on ff at 2d8d10c59edc, 2026-12-21 05:40 UTC | 2d8d10c59edc | none |
| BUFx4_ASAP7_75t_R | ff | surfaces `build/surfaces/ff/R/BUFx4_ASAP7_75t_R.json` | full on ff at 2d8d10c59edc, 2026-12-21 05:40 UTC | 2d8d10c59edc | none |
| BUFx4f_ASAP7_75t_R | ff | surfaces `build/surfaces/ff/R/BUFx4f_ASAP7_75t_R.json` | full on ff at 2d8d10c59edc, 2026-12-21 05:40 UTC | 2d8d10c59edc | none |
| BUFx5_ASAP7_75t_R | ff | surfaces `build/surfaces/ff/R/BUFx5_ASAP7_75t_R.json` | full on ff at 2d8d10c59edc, 2026-12-21 05:40 UTC | 2d8d10c59edc | none |
| BUFx6f_ASAP7_75t_R | ff | surfaces `build/surfaces/ff/R/BUFx6f_ASAP7_75t_R.json` | full on ff at 2d8d10c59edc, 2026-12-21 05:40 UTC | 2d8d10c59edc | none |
| BUFx8_ASAP7_75t_R | ff | surfaces `build/surfaces/ff/R/BUFx8_ASAP7_75t_R.json` | full on ff at 2d8d10c59edc, 2026-12-21 05:40 UTC | 2d8d10c59edc | none |
| BUFx2_ASAP7_75t_L | ff | surfaces `build/surfaces/ff/L/BUFx2_ASAP7_75t_L.json` | full on ff at 2d8d10c59edc, 2026-12-21 05:40 UTC | 2d8d10c59edc | none |
| BUFx3_ASAP7_75t_L | ff | surfaces `build/surfaces/ff/L/BUFx3_ASAP7_75t_L.json` | full on ff at 2d8d10c59edc, 2026-12-21 05:40 UTC | 2d8d10c59edc | none |
| BUFx4_ASAP7_75t_L | ff | surfaces `build/surfaces/ff/L/BUFx4_ASAP7_75t_L.json` | full on ff at 2d8d10c59edc, 2026-12-21 05:40 UTC | 2d8d10c59edc | none |
| BUFx4f_ASAP7_75t_L | ff | surfaces `build/surfaces/ff/L/BUFx4f_ASAP7_75t_L.json` | full on ff at 2d8d10c59edc, 2026-12-21 05:40 UTC | 2d8d10c59edc | none |
| BUFx5_ASAP7_75t_L | ff | surfaces `build/surfaces/ff/L/BUFx5_ASAP7_75t_L.json` | full on ff at 2d8d10c59edc, 2026-12-21 05:40 UTC | 2d8d10c59edc | none |
| BUFx6f_ASAP7_75t_L | ff | surfaces `build/surfaces/ff/L/BUFx6f_ASAP7_75t_L.json` | full on ff at 2d8d10c59edc, 2026-12-21 05:40 UTC | 2d8d10c59edc | none |
| BUFx8_ASAP7_75t_L | ff | surfaces `build/surfaces/ff/L/BUFx8_ASAP7_75t_L.json` | full on ff at 2d8d10c59edc, 2026-12-21 05:40 UTC | 2d8d10c59edc | none |
| BUFx2_ASAP7_75t_SL | ff | surfaces `build/surfaces/ff/SL/BUFx2_ASAP7_75t_SL.json` | full on ff at 2d8d10c59edc, 2026-12-21 05:40 UTC | 2d8d10c59edc | none |
| BUFx3_ASAP7_75t_SL | ff | surfaces `build/surfaces/ff/SL/BUFx3_ASAP7_75t_SL.json` | full on ff at 2d8d10c59edc, 2026-12-21 05:40 UTC | 2d8d10c59edc | none |
| BUFx4_ASAP7_75t_SL | ff | surfaces `build/surfaces/ff/SL/BUFx4_ASAP7_75t_SL.json` | full on ff at 2d8d10c59edc, 2026-12-21 05:40 UTC | 2d8d10c59edc | none |
| BUFx4f_ASAP7_75t_SL | ff | surfaces `build/surfaces/ff/SL/BUFx4f_ASAP7_75t_SL.json` | full on ff at 2d8d10c59edc, 2026-12-21 05:40 UTC | 2d8d10c59edc | none |
| BUFx5_ASAP7_75t_SL | ff | surfaces `build/surfaces/ff/SL/BUFx5_ASAP7_75t_SL.json` | full on ff at 2d8d10c59edc, 2026-12-21 05:40 UTC | 2d8d10c59edc | none |
| BUFx6f_ASAP7_75t_SL | ff | surfaces `build/surfaces/ff/SL/BUFx6f_ASAP7_75t_SL.json` | full on ff at 2d8d10c59edc, 2026-12-21 05:40 UTC | 2d8d10c59edc | none |
| BUFx8_ASAP7_75t_SL | ff | surfaces `build/surfaces/ff/SL/BUFx8_ASAP7_75t_SL.json` | full on ff at 2d8d10c59edc, 2026-12-21 05:40 UTC | 2d8d10c59edc | none |
| INVx1_ASAP7_75t_R | ff | surfaces `build/surfaces/ff/R/INVx1_ASAP7_75t_R.json` | full on ff at 2d8d10c59edc, 2026-12-21 05:40 UTC | 2d8d10c59edc | none |
| NAND2xp5_ASAP7_75t_R | ff | surfaces `build/surfaces/ff/R/NAND2xp5_ASAP7_75t_R.json` | full on ff at 2d8d10c59edc, 2026-12-21 05:40 UTC | 2d8d10c59edc | none |
| INVx1_ASAP7_75t_L | ff | surfaces `build/surfaces/ff/L/INVx1_ASAP7_75t_L.json` | full on ff at 2d8d10c59edc, 2026-12-21 05:40 UTC | 2d8d10c59edc | none |
| NAND2xp5_ASAP7_75t_L | ff | surfaces `build/surfaces/ff/L/NAND2xp5_ASAP7_75t_L.json` | full on ff at 2d8d10c59edc, 2026-12-21 05:40 UTC | 2d8d10c59edc | none |
| INVx1_ASAP7_75t_SL | ff | surfaces `build/surfaces/ff/SL/INVx1_ASAP7_75t_SL.json` | full on ff at 2d8d10c59edc, 2026-12-21 05:40 UTC | 2d8d10c59edc | none |
| NAND2xp5_ASAP7_75t_SL | ff | surfaces `build/surfaces/ff/SL/NAND2xp5_ASAP7_75t_SL.json` | full on ff at 2d8d10c59edc, 2026-12-21 05:40 UTC | 2d8d10c59edc | none |
