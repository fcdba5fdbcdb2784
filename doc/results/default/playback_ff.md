# Playback of the default set, ff

Made by `cornerwatch report` from the surfaces of make run at 0c50f12 (characterisation, from an empty cache on 8 cores) and 1058100 (later stages). Each figure is the worst error over points that no fit saw, in bound units (1.0 is 5 % or 2 ps, whichever is larger); an arc past 0.6 is not written.

| cell | arc | sense | points | worst | quantity | at | cell_rise | cell_fall | rise_transition | fall_transition | fixed cases | failed playback points | fine step | status |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| BUFx2_ASAP7_75t_R | A->Y | positive | 432 | 0.12 | fall_transition | corner 6 (0.4 V, 125 C, 320 ps, 1.44 fF) | 0.08 | 0.09 | 0.10 | 0.12 | - | 0 | pass | passed |
| INVx1_ASAP7_75t_R | A->Y | negative | 624 | 0.24 | rise_transition | sobol 21 (0.759 V, -38.07 C, 159.2 ps, 9.873 fF) | 0.14 | 0.14 | 0.24 | 0.15 | DR-33a 0.08 | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_R | A->Y | negative | 576 | 0.28 | rise_transition | sobol 35 (0.606 V, -31.65 C, 295.2 ps, 3.88 fF) | 0.17 | 0.07 | 0.28 | 0.16 | - | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_R | B->Y | negative | 640 | 0.16 | rise_transition | sobol 24 (0.79 V, 79.88 C, 65.94 ps, 3.597 fF) | 0.14 | 0.12 | 0.16 | 0.16 | - | 0 | pass | passed |
| MAJIxp5_ASAP7_75t_R | B->Y | negative | 576 | 0.22 | rise_transition | sobol 41 (0.721 V, 68.53 C, 130.6 ps, 2.019 fF) | 0.16 | 0.13 | 0.22 | 0.13 | DR-33c 0.10 | 0 | pass | passed |
| MAJIxp5_ASAP7_75t_R | C->Y | negative | 528 | 0.16 | cell_rise | sobol 7 (0.4 V, -36.25 C, 152.3 ps, 8.573 fF) | 0.16 | 0.09 | 0.15 | 0.12 | DR-33c 0.04 | 0 | pass | passed |
| MAJIxp5_ASAP7_75t_R | A->Y | negative | 624 | 0.20 | fall_transition | sobol 17 (0.647 V, 93.31 C, 145.1 ps, 7.062 fF) | 0.16 | 0.17 | 0.17 | 0.20 | DR-33c 0.08 | 0 | pass | passed |
| BUFx2_ASAP7_75t_L | A->Y | positive | 336 | 0.14 | fall_transition | sobol 6 (0.501 V, 86.99 C, 54.74 ps, 7.149 fF) | 0.08 | 0.07 | 0.08 | 0.14 | - | 0 | pass | passed |
| INVx1_ASAP7_75t_L | A->Y | negative | 576 | 0.15 | rise_transition | sobol 28 (0.555 V, -22.86 C, 178.3 ps, 7.51 fF) | 0.09 | 0.08 | 0.15 | 0.12 | - | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_L | A->Y | negative | 528 | 0.16 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.36 fF) | 0.08 | 0.05 | 0.11 | 0.16 | DR-33b 0.03 | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_L | B->Y | negative | 480 | 0.23 | rise_transition | sobol 27 (0.566 V, 80.05 C, 111.7 ps, 2.344 fF) | 0.13 | 0.11 | 0.23 | 0.19 | DR-33b 0.12 | 0 | pass | passed |
| AOI22xp5_ASAP7_75t_L | A1->Y | negative | 384 | 0.20 | cell_fall | sobol 38 (0.412 V, 106.3 C, 61.01 ps, 2.434 fF) | 0.19 | 0.20 | 0.10 | 0.15 | DR-4 0.07 | 0 | pass | passed |
| AOI22xp5_ASAP7_75t_L | A2->Y | negative | 624 | 0.12 | fall_transition | sobol 13 (0.615 V, -32.56 C, 36.85 ps, 0.5807 fF) | 0.06 | 0.07 | 0.10 | 0.12 | DR-4 0.02 | 0 | pass | passed |
| AOI22xp5_ASAP7_75t_L | B2->Y | negative | 576 | 0.16 | rise_transition | sobol 32 (0.598 V, 35.51 C, 97.21 ps, 0.4599 fF) | 0.08 | 0.15 | 0.16 | 0.10 | DR-4 0.01 | 0 | pass | passed |
| AOI22xp5_ASAP7_75t_L | B1->Y | negative | 576 | 0.12 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.36 fF) | 0.07 | 0.08 | 0.10 | 0.12 | DR-4 0.06 | 0 | pass | passed |
| BUFx2_ASAP7_75t_SL | A->Y | positive | 288 | 0.10 | rise_transition | corner 2 (0.4 V, -40 C, 320 ps, 1.44 fF) | 0.07 | 0.07 | 0.10 | 0.07 | - | 0 | pass | passed |
| INVx1_ASAP7_75t_SL | A->Y | negative | 528 | 0.12 | rise_transition | sobol 30 (0.487 V, 40.78 C, 94.18 ps, 4.27 fF) | 0.08 | 0.09 | 0.12 | 0.09 | - | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_SL | A->Y | negative | 528 | 0.20 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.36 fF) | 0.08 | 0.06 | 0.16 | 0.20 | - | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_SL | B->Y | negative | 480 | 0.24 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.36 fF) | 0.07 | 0.09 | 0.15 | 0.24 | - | 0 | pass | passed |
| XOR2xp5_ASAP7_75t_SL | A->Y:pos | positive | 528 | 0.37 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.36 fF) | 0.04 | 0.07 | 0.29 | 0.37 | - | 0 | pass | passed |
| XOR2xp5_ASAP7_75t_SL | A->Y:neg | negative | 528 | 0.21 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.36 fF) | 0.09 | 0.05 | 0.13 | 0.21 | - | 0 | pass | passed |
| XOR2xp5_ASAP7_75t_SL | B->Y:pos | positive | 384 | 0.43 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.36 fF) | 0.07 | 0.04 | 0.25 | 0.43 | - | 0 | pass | passed |
| XOR2xp5_ASAP7_75t_SL | B->Y:neg | negative | 384 | 0.18 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.36 fF) | 0.09 | 0.14 | 0.12 | 0.18 | - | 0 | pass | passed |

## Stops and side states

A related pin stops at its cap or once the batches of 2 rounds in a row each miss the surfaces fitted before them by less than 0.4 bound units. The errors are those of its last 2 batches. A side state is dropped from the rounds after the first design where it was never the slowest and always more than 0.6 bound units under it; playback and the fine-step check run every state.

| cell | pin | points | rounds | batch errors | states kept | states dropped |
|---|---|---|---|---|---|---|
| BUFx2_ASAP7_75t_R | A | 432 | 6 | 0.34, 0.29 | none | none |
| INVx1_ASAP7_75t_R | A | 624 | 10 | 0.32, 0.22 | none | none |
| NAND2xp5_ASAP7_75t_R | A | 576 | 9 | 0.34, 0.24 | B1 | none |
| NAND2xp5_ASAP7_75t_R | B | 640 | 11 | 0.38, 0.20 | A1 | none |
| MAJIxp5_ASAP7_75t_R | B | 576 | 9 | 0.30, 0.32 | C0A1 C1A0 | none |
| MAJIxp5_ASAP7_75t_R | C | 528 | 8 | 0.19, 0.22 | B0A1 B1A0 | none |
| MAJIxp5_ASAP7_75t_R | A | 624 | 10 | 0.30, 0.26 | B0C1 B1C0 | none |
| BUFx2_ASAP7_75t_L | A | 336 | 4 | 0.31, 0.36 | none | none |
| INVx1_ASAP7_75t_L | A | 576 | 9 | 0.30, 0.17 | none | none |
| NAND2xp5_ASAP7_75t_L | A | 528 | 8 | 0.28, 0.22 | B1 | none |
| NAND2xp5_ASAP7_75t_L | B | 480 | 7 | 0.39, 0.31 | A1 | none |
| AOI22xp5_ASAP7_75t_L | A1 | 384 | 5 | 0.35, 0.34 | A21B20B10 A21B20B11 A21B21B10 | none |
| AOI22xp5_ASAP7_75t_L | A2 | 624 | 10 | 0.17, 0.17 | A11B20B10 A11B20B11 A11B21B10 | none |
| AOI22xp5_ASAP7_75t_L | B2 | 576 | 9 | 0.27, 0.25 | A10A20B11 A10A21B11 A11A20B11 | none |
| AOI22xp5_ASAP7_75t_L | B1 | 576 | 9 | 0.20, 0.17 | A10A20B21 A10A21B21 A11A20B21 | none |
| BUFx2_ASAP7_75t_SL | A | 288 | 3 | 0.27, 0.35 | none | none |
| INVx1_ASAP7_75t_SL | A | 528 | 8 | 0.31, 0.23 | none | none |
| NAND2xp5_ASAP7_75t_SL | A | 528 | 8 | 0.34, 0.20 | B1 | none |
| NAND2xp5_ASAP7_75t_SL | B | 480 | 7 | 0.33, 0.23 | A1 | none |
| XOR2xp5_ASAP7_75t_SL | A | 528 | 8 | 0.30, 0.22 | B0 B1 | none |
| XOR2xp5_ASAP7_75t_SL | B | 384 | 5 | 0.38, 0.27 | A0 A1 | none |

| family | pins | side states | dropped | round runs saved |
|---|---|---|---|---|
| buffer | 3 | 3 | 0 | 0 |
| mapping | 9 | 9 | 0 | 0 |
| majority | 3 | 6 | 0 | 0 |
| aoi22 | 4 | 12 | 0 | 0 |
| xor2 | 2 | 4 | 0 | 0 |
