# Playback of the default set, ss

Made by `cornerwatch report` from the surfaces of make run at 0c50f12 (characterisation, from an empty cache on 8 cores) and 1058100 (later stages). Each figure is the worst error over points that no fit saw, in bound units (1.0 is 5 % or 2 ps, whichever is larger); an arc past 0.6 is not written.

| cell | arc | sense | points | worst | quantity | at | cell_rise | cell_fall | rise_transition | fall_transition | fixed cases | failed playback points | fine step | status |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| BUFx2_ASAP7_75t_R | A->Y | positive | 432 | 0.13 | cell_fall | corner 3 (0.4 V, -40 C, 320 ps, 92.16 fF) | 0.10 | 0.13 | 0.10 | 0.12 | - | 0 | pass | passed |
| INVx1_ASAP7_75t_R | A->Y | negative | 624 | 0.15 | fall_transition | sobol 2 (0.652 V, 55.49 C, 129.8 ps, 2.696 fF) | 0.08 | 0.10 | 0.12 | 0.15 | DR-33a 0.03 | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_R | A->Y | negative | 576 | 0.20 | rise_transition | sobol 18 (0.748 V, 61.44 C, 95.22 ps, 2.416 fF) | 0.12 | 0.10 | 0.20 | 0.16 | - | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_R | B->Y | negative | 624 | 0.16 | rise_transition | sobol 17 (0.476 V, -18.29 C, 218 ps, 0.392 fF) | 0.09 | 0.13 | 0.16 | 0.15 | - | 0 | pass | passed |
| MAJIxp5_ASAP7_75t_R | B->Y | negative | 528 | 0.16 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.36 fF) | 0.13 | 0.13 | 0.15 | 0.16 | DR-33c 0.04 | 0 | pass | passed |
| MAJIxp5_ASAP7_75t_R | C->Y | negative | 528 | 0.13 | fall_transition | sobol 40 (0.45 V, 52.56 C, 231.2 ps, 0.9838 fF) | 0.11 | 0.11 | 0.10 | 0.13 | DR-33c 0.05 | 0 | pass | passed |
| MAJIxp5_ASAP7_75t_R | A->Y | negative | 576 | 0.20 | fall_transition | sobol 6 (0.556 V, -18.4 C, 172.5 ps, 1.92 fF) | 0.18 | 0.16 | 0.18 | 0.20 | DR-33c 0.05 | 0 | pass | passed |
| BUFx2_ASAP7_75t_L | A->Y | positive | 336 | 0.11 | cell_fall | sobol 29 (0.53 V, -36.32 C, 225.1 ps, 9.248 fF) | 0.08 | 0.11 | 0.07 | 0.09 | - | 0 | pass | passed |
| INVx1_ASAP7_75t_L | A->Y | negative | 528 | 0.14 | fall_transition | sobol 47 (0.459 V, 122.4 C, 153.6 ps, 0.9685 fF) | 0.08 | 0.13 | 0.12 | 0.14 | - | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_L | A->Y | negative | 480 | 0.19 | rise_transition | sobol 40 (0.428 V, -28.98 C, 222.2 ps, 2.168 fF) | 0.17 | 0.10 | 0.19 | 0.17 | DR-33b 0.07 | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_L | B->Y | negative | 576 | 0.25 | fall_transition | sobol 35 (0.599 V, 112.4 C, 59.87 ps, 0.8681 fF) | 0.13 | 0.09 | 0.15 | 0.25 | DR-33b 0.21 | 0 | pass | passed |
| AOI22xp5_ASAP7_75t_L | A1->Y | negative | 528 | 0.11 | cell_fall | sobol 14 (0.479 V, 115.3 C, 249.7 ps, 11.84 fF) | 0.10 | 0.11 | 0.06 | 0.09 | DR-4 0.03 | 0 | pass | passed |
| AOI22xp5_ASAP7_75t_L | A2->Y | negative | 528 | 0.13 | cell_fall | sobol 42 (0.561 V, 119 C, 93.92 ps, 5.297 fF) | 0.06 | 0.13 | 0.06 | 0.08 | DR-4 0.06 | 0 | pass | passed |
| AOI22xp5_ASAP7_75t_L | B2->Y | negative | 480 | 0.15 | fall_transition | sobol 41 (0.684 V, 117.3 C, 175.4 ps, 2.972 fF) | 0.13 | 0.09 | 0.14 | 0.15 | DR-4 0.04 | 0 | pass | passed |
| AOI22xp5_ASAP7_75t_L | B1->Y | negative | 528 | 0.13 | fall_transition | sobol 27 (0.867 V, 114.4 C, 183.5 ps, 10.27 fF) | 0.12 | 0.10 | 0.11 | 0.13 | DR-4 0.11 | 0 | pass | passed |
| BUFx2_ASAP7_75t_SL | A->Y | positive | 336 | 0.09 | fall_transition | sobol 21 (0.448 V, 80.97 C, 293.9 ps, 4.893 fF) | 0.05 | 0.07 | 0.07 | 0.09 | - | 0 | pass | passed |
| INVx1_ASAP7_75t_SL | A->Y | negative | 432 | 0.18 | cell_fall | sobol 14 (0.505 V, -11.37 C, 170.4 ps, 25.17 fF) | 0.10 | 0.18 | 0.12 | 0.12 | - | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_SL | A->Y | negative | 528 | 0.19 | fall_transition | sobol 43 (0.75 V, 97.54 C, 210.3 ps, 0.5534 fF) | 0.15 | 0.09 | 0.14 | 0.19 | - | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_SL | B->Y | negative | 432 | 0.16 | cell_rise | sobol 1 (0.577 V, 25.95 C, 238.6 ps, 16 fF) | 0.16 | 0.10 | 0.10 | 0.10 | - | 0 | pass | passed |
| XOR2xp5_ASAP7_75t_SL | A->Y:pos | positive | 480 | 0.30 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.36 fF) | 0.03 | 0.04 | 0.24 | 0.30 | - | 0 | pass | passed |
| XOR2xp5_ASAP7_75t_SL | A->Y:neg | negative | 480 | 0.11 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.36 fF) | 0.07 | 0.04 | 0.10 | 0.11 | - | 0 | pass | passed |
| XOR2xp5_ASAP7_75t_SL | B->Y:pos | positive | 432 | 0.37 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.36 fF) | 0.08 | 0.04 | 0.20 | 0.37 | - | 0 | pass | passed |
| XOR2xp5_ASAP7_75t_SL | B->Y:neg | negative | 432 | 0.18 | rise_transition | sobol 40 (0.601 V, 120.7 C, 73.66 ps, 1.936 fF) | 0.12 | 0.13 | 0.18 | 0.11 | - | 0 | pass | passed |

## Stops and side states

A related pin stops at its cap or once the batches of 2 rounds in a row each miss the surfaces fitted before them by less than 0.4 bound units. The errors are those of its last 2 batches. A side state is dropped from the rounds after the first design where it was never the slowest and always more than 0.6 bound units under it; playback and the fine-step check run every state.

| cell | pin | points | rounds | batch errors | states kept | states dropped |
|---|---|---|---|---|---|---|
| BUFx2_ASAP7_75t_R | A | 432 | 6 | 0.33, 0.21 | none | none |
| INVx1_ASAP7_75t_R | A | 624 | 10 | 0.35, 0.38 | none | none |
| NAND2xp5_ASAP7_75t_R | A | 576 | 9 | 0.22, 0.32 | B1 | none |
| NAND2xp5_ASAP7_75t_R | B | 624 | 10 | 0.33, 0.31 | A1 | none |
| MAJIxp5_ASAP7_75t_R | B | 528 | 8 | 0.24, 0.38 | C0A1 C1A0 | none |
| MAJIxp5_ASAP7_75t_R | C | 528 | 8 | 0.32, 0.21 | B0A1 B1A0 | none |
| MAJIxp5_ASAP7_75t_R | A | 576 | 9 | 0.39, 0.24 | B0C1 B1C0 | none |
| BUFx2_ASAP7_75t_L | A | 336 | 4 | 0.40, 0.35 | none | none |
| INVx1_ASAP7_75t_L | A | 528 | 8 | 0.27, 0.28 | none | none |
| NAND2xp5_ASAP7_75t_L | A | 480 | 7 | 0.25, 0.25 | B1 | none |
| NAND2xp5_ASAP7_75t_L | B | 576 | 9 | 0.27, 0.33 | A1 | none |
| AOI22xp5_ASAP7_75t_L | A1 | 528 | 8 | 0.37, 0.20 | A21B20B10 A21B20B11 A21B21B10 | none |
| AOI22xp5_ASAP7_75t_L | A2 | 528 | 8 | 0.24, 0.21 | A11B20B10 A11B20B11 A11B21B10 | none |
| AOI22xp5_ASAP7_75t_L | B2 | 480 | 7 | 0.39, 0.31 | A10A20B11 A10A21B11 A11A20B11 | none |
| AOI22xp5_ASAP7_75t_L | B1 | 528 | 8 | 0.30, 0.34 | A10A20B21 A10A21B21 A11A20B21 | none |
| BUFx2_ASAP7_75t_SL | A | 336 | 4 | 0.19, 0.16 | none | none |
| INVx1_ASAP7_75t_SL | A | 432 | 6 | 0.29, 0.30 | none | none |
| NAND2xp5_ASAP7_75t_SL | A | 528 | 8 | 0.30, 0.18 | B1 | none |
| NAND2xp5_ASAP7_75t_SL | B | 432 | 6 | 0.27, 0.32 | A1 | none |
| XOR2xp5_ASAP7_75t_SL | A | 480 | 7 | 0.29, 0.25 | B0 B1 | none |
| XOR2xp5_ASAP7_75t_SL | B | 432 | 6 | 0.37, 0.29 | A0 A1 | none |

| family | pins | side states | dropped | round runs saved |
|---|---|---|---|---|
| buffer | 3 | 3 | 0 | 0 |
| mapping | 9 | 9 | 0 | 0 |
| majority | 3 | 6 | 0 | 0 |
| aoi22 | 4 | 12 | 0 | 0 |
| xor2 | 2 | 4 | 0 | 0 |
