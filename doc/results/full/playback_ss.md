# Playback of the full set, ss

Made by `cornerwatch report` from the surfaces of the full job's buffer family and mapping cells, characterised at 8ca2706 and fitted again from its cache at 2d8d10c (2026-12-21). Each figure is the worst error over points that no fit saw, in bound units (1.0 is 5 % or 2 ps, whichever is larger); an arc past 0.6 is not written.

| cell | arc | sense | points | worst | quantity | at | cell_rise | cell_fall | rise_transition | fall_transition | fixed cases | failed playback points | fine step | status |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| BUFx2_ASAP7_75t_R | A->Y | positive | 432 | 0.13 | cell_fall | corner 3 (0.4 V, -40 C, 320 ps, 92.16 fF) | 0.10 | 0.13 | 0.10 | 0.12 | - | 0 | pass | passed |
| BUFx3_ASAP7_75t_R | A->Y | positive | 480 | 0.11 | fall_transition | corner 0 (0.4 V, -40 C, 5 ps, 1.44 fF) | 0.06 | 0.07 | 0.10 | 0.11 | - | 0 | pass | passed |
| BUFx4_ASAP7_75t_R | A->Y | positive | 432 | 0.12 | fall_transition | sobol 39 (0.618 V, 61.52 C, 122.8 ps, 6.339 fF) | 0.07 | 0.08 | 0.11 | 0.12 | - | 0 | pass | passed |
| BUFx4f_ASAP7_75t_R | A->Y | positive | 432 | 0.10 | fall_transition | sobol 19 (0.449 V, -6.78 C, 5.291 ps, 41.35 fF) | 0.10 | 0.10 | 0.10 | 0.10 | - | 0 | pass | passed |
| BUFx5_ASAP7_75t_R | A->Y | positive | 576 | 0.08 | rise_transition | sobol 47 (0.422 V, 36.74 C, 55.15 ps, 23.43 fF) | 0.05 | 0.05 | 0.08 | 0.08 | - | 0 | pass | passed |
| BUFx6f_ASAP7_75t_R | A->Y | positive | 480 | 0.12 | fall_transition | corner 0 (0.4 V, -40 C, 5 ps, 2.88 fF) | 0.08 | 0.09 | 0.11 | 0.12 | - | 0 | pass | passed |
| BUFx8_ASAP7_75t_R | A->Y | positive | 576 | 0.11 | rise_transition | sobol 25 (0.407 V, -10.57 C, 130.3 ps, 39.46 fF) | 0.06 | 0.05 | 0.11 | 0.09 | - | 0 | pass | passed |
| BUFx2_ASAP7_75t_L | A->Y | positive | 336 | 0.11 | cell_fall | sobol 29 (0.53 V, -36.32 C, 225.1 ps, 9.248 fF) | 0.08 | 0.11 | 0.07 | 0.09 | - | 0 | pass | passed |
| BUFx3_ASAP7_75t_L | A->Y | positive | 336 | 0.16 | fall_transition | sobol 44 (0.419 V, 20.2 C, 134.1 ps, 6.498 fF) | 0.08 | 0.09 | 0.08 | 0.16 | - | 0 | pass | passed |
| BUFx4_ASAP7_75t_L | A->Y | positive | 384 | 0.16 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 2.88 fF) | 0.07 | 0.07 | 0.07 | 0.16 | - | 0 | pass | passed |
| BUFx4f_ASAP7_75t_L | A->Y | positive | 336 | 0.13 | rise_transition | sobol 43 (0.476 V, -30.15 C, 5.533 ps, 6.956 fF) | 0.08 | 0.10 | 0.13 | 0.10 | - | 0 | pass | passed |
| BUFx5_ASAP7_75t_L | A->Y | positive | 480 | 0.09 | fall_transition | sobol 27 (0.538 V, 111.4 C, 162.9 ps, 7.678 fF) | 0.05 | 0.04 | 0.08 | 0.09 | - | 0 | pass | passed |
| BUFx6f_ASAP7_75t_L | A->Y | positive | 336 | 0.08 | cell_fall | sobol 1 (0.514 V, -37.33 C, 210.8 ps, 4.353 fF) | 0.07 | 0.08 | 0.08 | 0.08 | - | 0 | pass | passed |
| BUFx8_ASAP7_75t_L | A->Y | positive | 432 | 0.10 | fall_transition | sobol 3 (0.473 V, 6.768 C, 136.6 ps, 7.77 fF) | 0.04 | 0.07 | 0.06 | 0.10 | - | 0 | pass | passed |
| BUFx2_ASAP7_75t_SL | A->Y | positive | 336 | 0.09 | fall_transition | sobol 21 (0.448 V, 80.97 C, 293.9 ps, 4.893 fF) | 0.05 | 0.07 | 0.07 | 0.09 | - | 0 | pass | passed |
| BUFx3_ASAP7_75t_SL | A->Y | positive | 336 | 0.07 | rise_transition | sobol 44 (0.819 V, 123.1 C, 189.4 ps, 2.907 fF) | 0.05 | 0.04 | 0.07 | 0.07 | - | 0 | pass | passed |
| BUFx4_ASAP7_75t_SL | A->Y | positive | 288 | 0.20 | fall_transition | sobol 8 (0.466 V, -39.33 C, 5.113 ps, 28.45 fF) | 0.13 | 0.14 | 0.15 | 0.20 | - | 0 | pass | passed |
| BUFx4f_ASAP7_75t_SL | A->Y | positive | 384 | 0.08 | cell_rise | sobol 26 (0.514 V, 17.34 C, 113.3 ps, 4.535 fF) | 0.08 | 0.06 | 0.06 | 0.06 | - | 0 | pass | passed |
| BUFx5_ASAP7_75t_SL | A->Y | positive | 336 | 0.09 | fall_transition | sobol 35 (0.4 V, 8.94 C, 25.04 ps, 52.49 fF) | 0.06 | 0.04 | 0.09 | 0.09 | - | 0 | pass | passed |
| BUFx6f_ASAP7_75t_SL | A->Y | positive | 336 | 0.07 | cell_fall | sobol 36 (0.569 V, 74.11 C, 36.84 ps, 2.961 fF) | 0.06 | 0.07 | 0.06 | 0.06 | - | 0 | pass | passed |
| BUFx8_ASAP7_75t_SL | A->Y | positive | 336 | 0.08 | rise_transition | corner 2 (0.4 V, -40 C, 320 ps, 5.76 fF) | 0.07 | 0.06 | 0.08 | 0.08 | - | 0 | pass | passed |
| INVx1_ASAP7_75t_R | A->Y | negative | 624 | 0.15 | fall_transition | sobol 2 (0.652 V, 55.49 C, 129.8 ps, 2.696 fF) | 0.08 | 0.10 | 0.12 | 0.15 | DR-33a 0.03 | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_R | A->Y | negative | 576 | 0.20 | rise_transition | sobol 18 (0.748 V, 61.44 C, 95.22 ps, 2.416 fF) | 0.12 | 0.10 | 0.20 | 0.16 | - | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_R | B->Y | negative | 624 | 0.16 | rise_transition | sobol 17 (0.476 V, -18.29 C, 218 ps, 0.392 fF) | 0.09 | 0.13 | 0.16 | 0.15 | - | 0 | pass | passed |
| INVx1_ASAP7_75t_L | A->Y | negative | 624 | 0.12 | cell_fall | sobol 33 (0.825 V, 45.28 C, 126.7 ps, 12.19 fF) | 0.08 | 0.12 | 0.08 | 0.11 | - | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_L | A->Y | negative | 480 | 0.19 | rise_transition | sobol 40 (0.428 V, -28.98 C, 222.2 ps, 2.168 fF) | 0.17 | 0.10 | 0.19 | 0.17 | DR-33b 0.07 | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_L | B->Y | negative | 576 | 0.25 | fall_transition | sobol 35 (0.599 V, 112.4 C, 59.87 ps, 0.8681 fF) | 0.13 | 0.09 | 0.15 | 0.25 | DR-33b 0.21 | 0 | pass | passed |
| INVx1_ASAP7_75t_SL | A->Y | negative | 432 | 0.18 | cell_fall | sobol 14 (0.505 V, -11.37 C, 170.4 ps, 25.17 fF) | 0.10 | 0.18 | 0.12 | 0.12 | - | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_SL | A->Y | negative | 528 | 0.19 | fall_transition | sobol 43 (0.75 V, 97.54 C, 210.3 ps, 0.5534 fF) | 0.15 | 0.09 | 0.14 | 0.19 | - | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_SL | B->Y | negative | 432 | 0.16 | cell_rise | sobol 1 (0.577 V, 25.95 C, 238.6 ps, 16 fF) | 0.16 | 0.10 | 0.10 | 0.10 | - | 0 | pass | passed |

## Stops and side states

A related pin stops at its cap or once the batches of 2 rounds in a row each miss the surfaces fitted before them by less than 0.4 bound units. The errors are those of its last 2 batches. A side state is dropped from the rounds after the first design where it was never the slowest and always more than 0.6 bound units under it; playback and the fine-step check run every state.

| cell | pin | points | rounds | batch errors | states kept | states dropped |
|---|---|---|---|---|---|---|
| BUFx2_ASAP7_75t_R | A | 432 | 6 | 0.33, 0.30 | none | none |
| BUFx3_ASAP7_75t_R | A | 480 | 7 | 0.27, 0.20 | none | none |
| BUFx4_ASAP7_75t_R | A | 432 | 6 | 0.21, 0.38 | none | none |
| BUFx4f_ASAP7_75t_R | A | 432 | 6 | 0.36, 0.30 | none | none |
| BUFx5_ASAP7_75t_R | A | 576 | 9 | 0.26, 0.27 | none | none |
| BUFx6f_ASAP7_75t_R | A | 480 | 7 | 0.22, 0.32 | none | none |
| BUFx8_ASAP7_75t_R | A | 576 | 9 | 0.21, 0.27 | none | none |
| BUFx2_ASAP7_75t_L | A | 336 | 4 | 0.40, 0.35 | none | none |
| BUFx3_ASAP7_75t_L | A | 336 | 4 | 0.39, 0.28 | none | none |
| BUFx4_ASAP7_75t_L | A | 384 | 5 | 0.32, 0.25 | none | none |
| BUFx4f_ASAP7_75t_L | A | 336 | 4 | 0.34, 0.29 | none | none |
| BUFx5_ASAP7_75t_L | A | 480 | 7 | 0.23, 0.12 | none | none |
| BUFx6f_ASAP7_75t_L | A | 336 | 4 | 0.31, 0.35 | none | none |
| BUFx8_ASAP7_75t_L | A | 432 | 6 | 0.29, 0.33 | none | none |
| BUFx2_ASAP7_75t_SL | A | 336 | 4 | 0.19, 0.16 | none | none |
| BUFx3_ASAP7_75t_SL | A | 336 | 4 | 0.34, 0.15 | none | none |
| BUFx4_ASAP7_75t_SL | A | 288 | 3 | 0.34, 0.39 | none | none |
| BUFx4f_ASAP7_75t_SL | A | 384 | 5 | 0.20, 0.17 | none | none |
| BUFx5_ASAP7_75t_SL | A | 336 | 4 | 0.30, 0.28 | none | none |
| BUFx6f_ASAP7_75t_SL | A | 336 | 4 | 0.28, 0.19 | none | none |
| BUFx8_ASAP7_75t_SL | A | 336 | 4 | 0.24, 0.28 | none | none |
| INVx1_ASAP7_75t_R | A | 624 | 10 | 0.35, 0.38 | none | none |
| NAND2xp5_ASAP7_75t_R | A | 576 | 9 | 0.22, 0.32 | B1 | none |
| NAND2xp5_ASAP7_75t_R | B | 624 | 10 | 0.33, 0.31 | A1 | none |
| INVx1_ASAP7_75t_L | A | 624 | 10 | 0.23, 0.20 | none | none |
| NAND2xp5_ASAP7_75t_L | A | 480 | 7 | 0.25, 0.25 | B1 | none |
| NAND2xp5_ASAP7_75t_L | B | 576 | 9 | 0.27, 0.33 | A1 | none |
| INVx1_ASAP7_75t_SL | A | 432 | 6 | 0.29, 0.30 | none | none |
| NAND2xp5_ASAP7_75t_SL | A | 528 | 8 | 0.30, 0.18 | B1 | none |
| NAND2xp5_ASAP7_75t_SL | B | 432 | 6 | 0.27, 0.32 | A1 | none |

| family | pins | side states | dropped | round runs saved |
|---|---|---|---|---|
| buffer | 21 | 21 | 0 | 0 |
| mapping | 9 | 9 | 0 | 0 |

## Sources

Each cell's surfaces come from `build/surfaces/` where it holds them, and from the committed baseline otherwise. An input that differs is one of the seven cache-key inputs of the run that made the surfaces, against this machine's.

| cell | process | source | run | commit | inputs that differ from this machine |
|---|---|---|---|---|---|
| BUFx2_ASAP7_75t_R | ss | surfaces `build/surfaces/ss/R/BUFx2_ASAP7_75t_R.json` | full on ss at 2d8d10c59edc, 2026-12-21 05:29 UTC | 2d8d10c59edc | none |
| BUFx3_ASAP7_75t_R | ss | surfaces `build/surfaces/ss/R/BUFx3_ASAP7_75t_R.json` | full on ss at 2d8d10c59edc, 2026-12-21 05:29 UTC | 2d8d10c59edc | none |
| BUFx4_ASAP7_75t_R | ss | surfaces `build/surfaces/ss/R/BUFx4_ASAP7_75t_R.json` | full on ss at 2d8d10c59edc, 2026-12-21 05:29 UTC | 2d8d10c59edc | none |
| BUFx4f_ASAP7_75t_R | ss | surfaces `build/surfaces/ss/R/BUFx4f_ASAP7_75t_R.json` | full on ss at 2d8d10c59edc, 2026-12-21 05:29 UTC | 2d8d10c59edc | none |
| BUFx5_ASAP7_75t_R | ss | surfaces `build/surfaces/ss/R/BUFx5_ASAP7_75t_R.json` | full on ss at 2d8d10c59edc, 2026-12-21 05:29 UTC | 2d8d10c59edc | none |
| BUFx6f_ASAP7_75t_R | ss | surfaces `build/surfaces/ss/R/BUFx6f_ASAP7_75t_R.json` | full on ss at 2d8d10c59edc, 2026-12-21 05:29 UTC | 2d8d10c59edc | none |
| BUFx8_ASAP7_75t_R | ss | surfaces `build/surfaces/ss/R/BUFx8_ASAP7_75t_R.json` | full on ss at 2d8d10c59edc, 2026-12-21 05:29 UTC | 2d8d10c59edc | none |
| BUFx2_ASAP7_75t_L | ss | surfaces `build/surfaces/ss/L/BUFx2_ASAP7_75t_L.json` | full on ss at 2d8d10c59edc, 2026-12-21 05:29 UTC | 2d8d10c59edc | none |
| BUFx3_ASAP7_75t_L | ss | surfaces `build/surfaces/ss/L/BUFx3_ASAP7_75t_L.json` | full on ss at 2d8d10c59edc, 2026-12-21 05:29 UTC | 2d8d10c59edc | none |
| BUFx4_ASAP7_75t_L | ss | surfaces `build/surfaces/ss/L/BUFx4_ASAP7_75t_L.json` | full on ss at 2d8d10c59edc, 2026-12-21 05:29 UTC | 2d8d10c59edc | none |
| BUFx4f_ASAP7_75t_L | ss | surfaces `build/surfaces/ss/L/BUFx4f_ASAP7_75t_L.json` | full on ss at 2d8d10c59edc, 2026-12-21 05:29 UTC | 2d8d10c59edc | none |
| BUFx5_ASAP7_75t_L | ss | surfaces `build/surfaces/ss/L/BUFx5_ASAP7_75t_L.json` | full on ss at 2d8d10c59edc, 2026-12-21 05:29 UTC | 2d8d10c59edc | none |
| BUFx6f_ASAP7_75t_L | ss | surfaces `build/surfaces/ss/L/BUFx6f_ASAP7_75t_L.json` | full on ss at 2d8d10c59edc, 2026-12-21 05:29 UTC | 2d8d10c59edc | none |
| BUFx8_ASAP7_75t_L | ss | surfaces `build/surfaces/ss/L/BUFx8_ASAP7_75t_L.json` | full on ss at 2d8d10c59edc, 2026-12-21 05:29 UTC | 2d8d10c59edc | none |
| BUFx2_ASAP7_75t_SL | ss | surfaces `build/surfaces/ss/SL/BUFx2_ASAP7_75t_SL.json` | full on ss at 2d8d10c59edc, 2026-12-21 05:29 UTC | 2d8d10c59edc | none |
| BUFx3_ASAP7_75t_SL | ss | surfaces `build/surfaces/ss/SL/BUFx3_ASAP7_75t_SL.json` | full on ss at 2d8d10c59edc, 2026-12-21 05:29 UTC | 2d8d10c59edc | none |
| BUFx4_ASAP7_75t_SL | ss | surfaces `build/surfaces/ss/SL/BUFx4_ASAP7_75t_SL.json` | full on ss at 2d8d10c59edc, 2026-12-21 05:29 UTC | 2d8d10c59edc | none |
| BUFx4f_ASAP7_75t_SL | ss | surfaces `build/surfaces/ss/SL/BUFx4f_ASAP7_75t_SL.json` | full on ss at 2d8d10c59edc, 2026-12-21 05:29 UTC | 2d8d10c59edc | none |
| BUFx5_ASAP7_75t_SL | ss | surfaces `build/surfaces/ss/SL/BUFx5_ASAP7_75t_SL.json` | full on ss at 2d8d10c59edc, 2026-12-21 05:29 UTC | 2d8d10c59edc | none |
| BUFx6f_ASAP7_75t_SL | ss | surfaces `build/surfaces/ss/SL/BUFx6f_ASAP7_75t_SL.json` | full on ss at 2d8d10c59edc, 2026-12-21 05:29 UTC | 2d8d10c59edc | none |
| BUFx8_ASAP7_75t_SL | ss | surfaces `build/surfaces/ss/SL/BUFx8_ASAP7_75t_SL.json` | full on ss at 2d8d10c59edc, 2026-12-21 05:29 UTC | 2d8d10c59edc | none |
| INVx1_ASAP7_75t_R | ss | surfaces `build/surfaces/ss/R/INVx1_ASAP7_75t_R.json` | full on ss at 2d8d10c59edc, 2026-12-21 05:29 UTC | 2d8d10c59edc | none |
| NAND2xp5_ASAP7_75t_R | ss | surfaces `build/surfaces/ss/R/NAND2xp5_ASAP7_75t_R.json` | full on ss at 2d8d10c59edc, 2026-12-21 05:29 UTC | 2d8d10c59edc | none |
| INVx1_ASAP7_75t_L | ss | surfaces `build/surfaces/ss/L/INVx1_ASAP7_75t_L.json` | full on ss at 2d8d10c59edc, 2026-12-21 05:29 UTC | 2d8d10c59edc | none |
| NAND2xp5_ASAP7_75t_L | ss | surfaces `build/surfaces/ss/L/NAND2xp5_ASAP7_75t_L.json` | full on ss at 2d8d10c59edc, 2026-12-21 05:29 UTC | 2d8d10c59edc | none |
| INVx1_ASAP7_75t_SL | ss | surfaces `build/surfaces/ss/SL/INVx1_ASAP7_75t_SL.json` | full on ss at 2d8d10c59edc, 2026-12-21 05:29 UTC | 2d8d10c59edc | none |
| NAND2xp5_ASAP7_75t_SL | ss | surfaces `build/surfaces/ss/SL/NAND2xp5_ASAP7_75t_SL.json` | full on ss at 2d8d10c59edc, 2026-12-21 05:29 UTC | 2d8d10c59edc | none |
