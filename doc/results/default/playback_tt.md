# Playback of the default set, tt

Made by `cornerwatch report` from the surfaces of make run at 0c50f12 (characterisation, from an empty cache on 8 cores) and 1058100 (later stages). Each figure is the worst error over points that no fit saw, in bound units (1.0 is 5 % or 2 ps, whichever is larger); an arc past 0.6 is not written.

| cell | arc | sense | points | worst | quantity | at | cell_rise | cell_fall | rise_transition | fall_transition | fixed cases | failed playback points | fine step | status |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| BUFx2_ASAP7_75t_R | A->Y | positive | 480 | 0.10 | rise_transition | sobol 30 (0.656 V, -19.37 C, 169.1 ps, 2.019 fF) | 0.07 | 0.09 | 0.10 | 0.09 | - | 0 | pass | passed |
| INVx1_ASAP7_75t_R | A->Y | negative | 576 | 0.23 | rise_transition | sobol 42 (0.75 V, 50.84 C, 100.4 ps, 16.53 fF) | 0.17 | 0.19 | 0.23 | 0.20 | DR-33a 0.08 | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_R | A->Y | negative | 640 | 0.18 | rise_transition | sobol 2 (0.733 V, 115 C, 136.7 ps, 4.357 fF) | 0.15 | 0.08 | 0.18 | 0.12 | - | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_R | B->Y | negative | 640 | 0.17 | cell_rise | sobol 34 (0.618 V, 53.14 C, 190.8 ps, 4.414 fF) | 0.17 | 0.15 | 0.16 | 0.13 | - | 0 | pass | passed |
| MAJIxp5_ASAP7_75t_R | B->Y | negative | 624 | 0.17 | rise_transition | sobol 41 (0.721 V, 68.53 C, 130.6 ps, 2.019 fF) | 0.09 | 0.12 | 0.17 | 0.14 | DR-33c 0.08 | 0 | pass | passed |
| MAJIxp5_ASAP7_75t_R | C->Y | negative | 528 | 0.17 | rise_transition | sobol 40 (0.45 V, 52.56 C, 231.2 ps, 0.9838 fF) | 0.13 | 0.12 | 0.17 | 0.12 | DR-33c 0.04 | 0 | pass | passed |
| MAJIxp5_ASAP7_75t_R | A->Y | negative | 640 | 0.26 | cell_fall | sobol 20 (0.878 V, -36.89 C, 227 ps, 13.77 fF) | 0.15 | 0.26 | 0.18 | 0.16 | DR-33c 0.04 | 0 | pass | passed |
| BUFx2_ASAP7_75t_L | A->Y | positive | 384 | 0.09 | fall_transition | sobol 34 (0.539 V, 109.7 C, 42.51 ps, 1.563 fF) | 0.06 | 0.06 | 0.07 | 0.09 | - | 0 | pass | passed |
| INVx1_ASAP7_75t_L | A->Y | negative | 528 | 0.13 | rise_transition | sobol 45 (0.678 V, 69.88 C, 92.09 ps, 3.182 fF) | 0.12 | 0.10 | 0.13 | 0.12 | - | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_L | A->Y | negative | 576 | 0.23 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.36 fF) | 0.11 | 0.12 | 0.20 | 0.23 | DR-33b 0.06 | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_L | B->Y | negative | 528 | 0.22 | rise_transition | sobol 35 (0.599 V, 112.4 C, 59.87 ps, 0.8681 fF) | 0.11 | 0.08 | 0.22 | 0.16 | DR-33b 0.08 | 0 | pass | passed |
| AOI22xp5_ASAP7_75t_L | A1->Y | negative | 576 | 0.13 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.36 fF) | 0.12 | 0.07 | 0.08 | 0.13 | DR-4 0.02 | 0 | pass | passed |
| AOI22xp5_ASAP7_75t_L | A2->Y | negative | 384 | 0.26 | fall_transition | DR-4 (0.459 V, 125 C, 253 ps, 1 fF) | 0.11 | 0.13 | 0.22 | 0.26 | DR-4 0.26 | 0 | pass | passed |
| AOI22xp5_ASAP7_75t_L | B2->Y | negative | 528 | 0.14 | cell_fall | sobol 20 (0.434 V, -31.43 C, 142.7 ps, 6.003 fF) | 0.12 | 0.14 | 0.14 | 0.08 | DR-4 0.14 | 0 | pass | passed |
| AOI22xp5_ASAP7_75t_L | B1->Y | negative | 528 | 0.18 | rise_transition | sobol 24 (0.773 V, 4.48 C, 30.26 ps, 0.9123 fF) | 0.13 | 0.07 | 0.18 | 0.12 | DR-4 0.07 | 0 | pass | passed |
| BUFx2_ASAP7_75t_SL | A->Y | positive | 336 | 0.08 | fall_transition | sobol 21 (0.448 V, 80.97 C, 293.9 ps, 4.893 fF) | 0.05 | 0.04 | 0.06 | 0.08 | - | 0 | pass | passed |
| INVx1_ASAP7_75t_SL | A->Y | negative | 432 | 0.14 | cell_fall | sobol 29 (0.554 V, 52.88 C, 24.11 ps, 11.81 fF) | 0.08 | 0.14 | 0.12 | 0.11 | - | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_SL | A->Y | negative | 528 | 0.18 | fall_transition | sobol 43 (0.75 V, 97.54 C, 210.3 ps, 0.5534 fF) | 0.07 | 0.11 | 0.12 | 0.18 | - | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_SL | B->Y | negative | 528 | 0.15 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.36 fF) | 0.15 | 0.07 | 0.12 | 0.15 | - | 0 | pass | passed |
| XOR2xp5_ASAP7_75t_SL | A->Y:pos | positive | 528 | 0.32 | fall_transition | corner 14 (0.9 V, 125 C, 320 ps, 0.36 fF) | 0.04 | 0.06 | 0.23 | 0.32 | - | 0 | pass | passed |
| XOR2xp5_ASAP7_75t_SL | A->Y:neg | negative | 528 | 0.22 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.36 fF) | 0.06 | 0.04 | 0.11 | 0.22 | - | 0 | pass | passed |
| XOR2xp5_ASAP7_75t_SL | B->Y:pos | positive | 528 | 0.44 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.36 fF) | 0.05 | 0.04 | 0.32 | 0.44 | - | 0 | pass | passed |
| XOR2xp5_ASAP7_75t_SL | B->Y:neg | negative | 528 | 0.17 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.36 fF) | 0.09 | 0.14 | 0.12 | 0.17 | - | 0 | pass | passed |

## Stops and side states

A related pin stops at its cap or once the batches of 2 rounds in a row each miss the surfaces fitted before them by less than 0.4 bound units. The errors are those of its last 2 batches. A side state is dropped from the rounds after the first design where it was never the slowest and always more than 0.6 bound units under it; playback and the fine-step check run every state.

| cell | pin | points | rounds | batch errors | states kept | states dropped |
|---|---|---|---|---|---|---|
| BUFx2_ASAP7_75t_R | A | 480 | 7 | 0.36, 0.30 | none | none |
| INVx1_ASAP7_75t_R | A | 576 | 9 | 0.31, 0.38 | none | none |
| NAND2xp5_ASAP7_75t_R | A | 640 | 11 | 0.36, 0.20 | B1 | none |
| NAND2xp5_ASAP7_75t_R | B | 640 | 11 | 0.23, 0.22 | A1 | none |
| MAJIxp5_ASAP7_75t_R | B | 624 | 10 | 0.22, 0.24 | C0A1 C1A0 | none |
| MAJIxp5_ASAP7_75t_R | C | 528 | 8 | 0.34, 0.21 | B0A1 B1A0 | none |
| MAJIxp5_ASAP7_75t_R | A | 640 | 11 | 0.27, 0.31 | B0C1 B1C0 | none |
| BUFx2_ASAP7_75t_L | A | 384 | 5 | 0.38, 0.16 | none | none |
| INVx1_ASAP7_75t_L | A | 528 | 8 | 0.31, 0.24 | none | none |
| NAND2xp5_ASAP7_75t_L | A | 576 | 9 | 0.28, 0.25 | B1 | none |
| NAND2xp5_ASAP7_75t_L | B | 528 | 8 | 0.30, 0.24 | A1 | none |
| AOI22xp5_ASAP7_75t_L | A1 | 576 | 9 | 0.28, 0.21 | A21B20B10 A21B20B11 A21B21B10 | none |
| AOI22xp5_ASAP7_75t_L | A2 | 384 | 5 | 0.32, 0.29 | A11B20B10 A11B20B11 A11B21B10 | none |
| AOI22xp5_ASAP7_75t_L | B2 | 528 | 8 | 0.19, 0.20 | A10A20B11 A10A21B11 A11A20B11 | none |
| AOI22xp5_ASAP7_75t_L | B1 | 528 | 8 | 0.38, 0.25 | A10A20B21 A10A21B21 A11A20B21 | none |
| BUFx2_ASAP7_75t_SL | A | 336 | 4 | 0.33, 0.32 | none | none |
| INVx1_ASAP7_75t_SL | A | 432 | 6 | 0.33, 0.39 | none | none |
| NAND2xp5_ASAP7_75t_SL | A | 528 | 8 | 0.26, 0.24 | B1 | none |
| NAND2xp5_ASAP7_75t_SL | B | 528 | 8 | 0.27, 0.20 | A1 | none |
| XOR2xp5_ASAP7_75t_SL | A | 528 | 8 | 0.26, 0.21 | B0 B1 | none |
| XOR2xp5_ASAP7_75t_SL | B | 528 | 8 | 0.31, 0.19 | A0 A1 | none |

| family | pins | side states | dropped | round runs saved |
|---|---|---|---|---|
| buffer | 3 | 3 | 0 | 0 |
| mapping | 9 | 9 | 0 | 0 |
| majority | 3 | 6 | 0 | 0 |
| aoi22 | 4 | 12 | 0 | 0 |
| xor2 | 2 | 4 | 0 | 0 |
