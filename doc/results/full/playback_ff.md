# Playback of the full set, ff

Made by `cornerwatch report` from the surfaces of the whole set from the baselines at d157861. Each figure is the worst error over points that no fit saw, in bound units (1.0 is 5 % or 2 ps, whichever is larger); an arc past 0.6 is not written.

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
| AOI22xp33_ASAP7_75t_R | A1->Y | negative | 528 | 0.15 | fall_transition | sobol 16 (0.587 V, -33.89 C, 208.6 ps, 1.775 fF) | 0.13 | 0.12 | 0.10 | 0.15 | DR-4 0.04 | 0 | pass | passed |
| AOI22xp33_ASAP7_75t_R | A2->Y | negative | 576 | 0.22 | rise_transition | DR-4 (0.459 V, 125 C, 253 ps, 1 fF) | 0.11 | 0.10 | 0.22 | 0.17 | DR-4 0.22 | 0 | pass | passed |
| AOI22xp33_ASAP7_75t_R | B2->Y | negative | 576 | 0.16 | rise_transition | sobol 1 (0.854 V, -27.58 C, 60.67 ps, 0.7092 fF) | 0.11 | 0.08 | 0.16 | 0.12 | DR-4 0.05 | 0 | pass | passed |
| AOI22xp33_ASAP7_75t_R | B1->Y | negative | 576 | 0.19 | rise_transition | sobol 26 (0.742 V, -9.402 C, 210.6 ps, 0.5427 fF) | 0.10 | 0.09 | 0.19 | 0.09 | DR-4 0.03 | 0 | pass | passed |
| AOI22xp5_ASAP7_75t_R | A1->Y | negative | 528 | 0.20 | rise_transition | sobol 9 (0.775 V, -26.14 C, 119.5 ps, 1.763 fF) | 0.12 | 0.09 | 0.20 | 0.13 | DR-4 0.03 | 0 | pass | passed |
| AOI22xp5_ASAP7_75t_R | A2->Y | negative | 576 | 0.18 | cell_fall | sobol 27 (0.671 V, 88.65 C, 198 ps, 9.485 fF) | 0.14 | 0.18 | 0.12 | 0.15 | DR-4 0.05 | 0 | pass | passed |
| AOI22xp5_ASAP7_75t_R | B2->Y | negative | 576 | 0.19 | rise_transition | sobol 45 (0.556 V, 7.868 C, 109.6 ps, 0.6501 fF) | 0.11 | 0.14 | 0.19 | 0.14 | DR-4 0.17 | 0 | pass | passed |
| AOI22xp5_ASAP7_75t_R | B1->Y | negative | 576 | 0.14 | rise_transition | sobol 7 (0.722 V, -39.79 C, 64.13 ps, 0.9584 fF) | 0.12 | 0.11 | 0.14 | 0.12 | DR-4 0.03 | 0 | pass | passed |
| AOI22x1_ASAP7_75t_R | B2->Y | negative | 576 | 0.15 | rise_transition | sobol 6 (0.509 V, 58.31 C, 318.4 ps, 1.516 fF) | 0.12 | 0.10 | 0.15 | 0.10 | DR-4 0.12 | 0 | pass | passed |
| AOI22x1_ASAP7_75t_R | B1->Y | negative | 576 | 0.12 | cell_rise | corner 0 (0.4 V, -40 C, 5 ps, 0.72 fF) | 0.12 | 0.07 | 0.10 | 0.10 | DR-4 0.06 | 0 | pass | passed |
| AOI22x1_ASAP7_75t_R | A2->Y | negative | 640 | 0.21 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.72 fF) | 0.16 | 0.12 | 0.15 | 0.21 | DR-4 0.09 | 0 | pass | passed |
| AOI22x1_ASAP7_75t_R | A1->Y | negative | 576 | 0.15 | rise_transition | sobol 33 (0.423 V, 114.5 C, 284.7 ps, 6.074 fF) | 0.13 | 0.11 | 0.15 | 0.13 | DR-4 0.13 | 0 | pass | passed |
| AOI22xp33_ASAP7_75t_L | A1->Y | negative | 576 | 0.14 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.36 fF) | 0.09 | 0.11 | 0.07 | 0.14 | DR-4 0.06 | 0 | pass | passed |
| AOI22xp33_ASAP7_75t_L | A2->Y | negative | 480 | 0.15 | fall_transition | sobol 4 (0.785 V, 2.823 C, 283.8 ps, 1.263 fF) | 0.10 | 0.12 | 0.10 | 0.15 | DR-4 0.11 | 0 | pass | passed |
| AOI22xp33_ASAP7_75t_L | B2->Y | negative | 432 | 0.20 | rise_transition | sobol 1 (0.848 V, 119 C, 84.77 ps, 0.6919 fF) | 0.18 | 0.12 | 0.20 | 0.15 | DR-4 0.14 | 0 | pass | passed |
| AOI22xp33_ASAP7_75t_L | B1->Y | negative | 480 | 0.16 | rise_transition | sobol 10 (0.815 V, 42.69 C, 98.01 ps, 1.846 fF) | 0.14 | 0.06 | 0.16 | 0.14 | DR-4 0.03 | 0 | pass | passed |
| AOI22xp5_ASAP7_75t_L | A1->Y | negative | 384 | 0.20 | cell_fall | sobol 38 (0.412 V, 106.3 C, 61.01 ps, 2.434 fF) | 0.19 | 0.20 | 0.10 | 0.15 | DR-4 0.07 | 0 | pass | passed |
| AOI22xp5_ASAP7_75t_L | A2->Y | negative | 624 | 0.12 | fall_transition | sobol 13 (0.615 V, -32.56 C, 36.85 ps, 0.5807 fF) | 0.06 | 0.07 | 0.10 | 0.12 | DR-4 0.02 | 0 | pass | passed |
| AOI22xp5_ASAP7_75t_L | B2->Y | negative | 576 | 0.16 | rise_transition | sobol 32 (0.598 V, 35.51 C, 97.21 ps, 0.4599 fF) | 0.08 | 0.15 | 0.16 | 0.10 | DR-4 0.01 | 0 | pass | passed |
| AOI22xp5_ASAP7_75t_L | B1->Y | negative | 576 | 0.12 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.36 fF) | 0.07 | 0.08 | 0.10 | 0.12 | DR-4 0.06 | 0 | pass | passed |
| AOI22x1_ASAP7_75t_L | B2->Y | negative | 432 | 0.19 | rise_transition | sobol 30 (0.441 V, -27.84 C, 143.9 ps, 3.246 fF) | 0.09 | 0.12 | 0.19 | 0.15 | DR-4 0.04 | 0 | pass | passed |
| AOI22x1_ASAP7_75t_L | B1->Y | negative | 480 | 0.13 | rise_transition | sobol 6 (0.599 V, 52.17 C, 84.75 ps, 2.865 fF) | 0.10 | 0.11 | 0.13 | 0.12 | DR-4 0.06 | 0 | pass | passed |
| AOI22x1_ASAP7_75t_L | A2->Y | negative | 528 | 0.19 | rise_transition | sobol 47 (0.757 V, 37.21 C, 35.45 ps, 1.415 fF) | 0.10 | 0.12 | 0.19 | 0.14 | DR-4 0.10 | 0 | pass | passed |
| AOI22x1_ASAP7_75t_L | A1->Y | negative | 528 | 0.21 | rise_transition | sobol 4 (0.461 V, -1.2 C, 179.7 ps, 2.157 fF) | 0.10 | 0.07 | 0.21 | 0.09 | DR-4 0.09 | 0 | pass | passed |
| AOI22xp33_ASAP7_75t_SL | A1->Y | negative | 336 | 0.17 | fall_transition | sobol 21 (0.647 V, 49.82 C, 183.1 ps, 0.6325 fF) | 0.12 | 0.10 | 0.17 | 0.17 | DR-4 0.06 | 0 | pass | passed |
| AOI22xp33_ASAP7_75t_SL | A2->Y | negative | 432 | 0.17 | fall_transition | sobol 27 (0.514 V, 42.86 C, 85.59 ps, 0.9139 fF) | 0.07 | 0.11 | 0.10 | 0.17 | DR-4 0.07 | 0 | pass | passed |
| AOI22xp33_ASAP7_75t_SL | B2->Y | negative | 480 | 0.13 | rise_transition | sobol 42 (0.509 V, 85.76 C, 167.3 ps, 1.128 fF) | 0.07 | 0.10 | 0.13 | 0.13 | DR-4 0.10 | 0 | pass | passed |
| AOI22xp33_ASAP7_75t_SL | B1->Y | negative | 432 | 0.10 | fall_transition | sobol 10 (0.775 V, -5.69 C, 88.99 ps, 1.148 fF) | 0.09 | 0.05 | 0.09 | 0.10 | DR-4 0.09 | 0 | pass | passed |
| AOI22xp5_ASAP7_75t_SL | A1->Y | negative | 384 | 0.22 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.36 fF) | 0.11 | 0.07 | 0.12 | 0.22 | DR-4 0.01 | 0 | pass | passed |
| AOI22xp5_ASAP7_75t_SL | A2->Y | negative | 384 | 0.14 | rise_transition | sobol 19 (0.472 V, 3.004 C, 158.9 ps, 1.642 fF) | 0.08 | 0.09 | 0.14 | 0.13 | DR-4 0.04 | 0 | pass | passed |
| AOI22xp5_ASAP7_75t_SL | B2->Y | negative | 576 | 0.12 | cell_fall | corner 2 (0.4 V, -40 C, 320 ps, 0.36 fF) | 0.06 | 0.12 | 0.08 | 0.12 | DR-4 0.05 | 0 | pass | passed |
| AOI22xp5_ASAP7_75t_SL | B1->Y | negative | 432 | 0.17 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.36 fF) | 0.08 | 0.08 | 0.13 | 0.17 | DR-4 0.11 | 0 | pass | passed |
| AOI22x1_ASAP7_75t_SL | B2->Y | negative | 480 | 0.09 | cell_fall | sobol 41 (0.509 V, 111.4 C, 75.31 ps, 23.15 fF) | 0.05 | 0.09 | 0.09 | 0.09 | DR-4 0.06 | 0 | pass | passed |
| AOI22x1_ASAP7_75t_SL | B1->Y | negative | 384 | 0.20 | fall_transition | sobol 31 (0.891 V, -16.97 C, 159.9 ps, 15.67 fF) | 0.09 | 0.10 | 0.17 | 0.20 | DR-4 0.06 | 0 | pass | passed |
| AOI22x1_ASAP7_75t_SL | A2->Y | negative | 432 | 0.23 | rise_transition | sobol 25 (0.757 V, 96.09 C, 37.38 ps, 1.119 fF) | 0.12 | 0.12 | 0.23 | 0.17 | DR-4 0.10 | 0 | pass | passed |
| AOI22x1_ASAP7_75t_SL | A1->Y | negative | 480 | 0.18 | rise_transition | sobol 34 (0.463 V, 36.83 C, 308.5 ps, 4.442 fF) | 0.12 | 0.07 | 0.18 | 0.14 | DR-4 0.06 | 0 | pass | passed |
| XOR2xp5_ASAP7_75t_R | A->Y:pos | positive | 528 | 0.10 | rise_transition | corner 6 (0.4 V, 125 C, 320 ps, 0.36 fF) | 0.06 | 0.06 | 0.10 | 0.08 | - | 0 | pass | passed |
| XOR2xp5_ASAP7_75t_R | A->Y:neg | negative | 528 | 0.15 | fall_transition | sobol 34 (0.567 V, 39.09 C, 153.3 ps, 2.08 fF) | 0.12 | 0.10 | 0.13 | 0.15 | - | 0 | pass | passed |
| XOR2xp5_ASAP7_75t_R | B->Y:pos | positive | 528 | 0.30 | fall_transition | corner 6 (0.4 V, 125 C, 320 ps, 0.36 fF) | 0.06 | 0.05 | 0.12 | 0.30 | - | 0 | pass | passed |
| XOR2xp5_ASAP7_75t_R | B->Y:neg | negative | 528 | 0.17 | rise_transition | sobol 2 (0.409 V, 37.28 C, 172.1 ps, 7.27 fF) | 0.15 | 0.12 | 0.17 | 0.16 | - | 0 | pass | passed |
| XOR2x1_ASAP7_75t_R | A->Y:pos | positive | 528 | 0.16 | fall_transition | corner 6 (0.4 V, 125 C, 320 ps, 0.72 fF) | 0.10 | 0.08 | 0.09 | 0.16 | - | 0 | pass | passed |
| XOR2x1_ASAP7_75t_R | A->Y:neg | negative | 528 | 0.23 | cell_rise | corner 0 (0.4 V, -40 C, 5 ps, 0.72 fF) | 0.23 | 0.12 | 0.12 | 0.14 | - | 0 | pass | passed |
| XOR2x1_ASAP7_75t_R | B->Y:pos | positive | 528 | 0.21 | fall_transition | sobol 29 (0.429 V, 26.65 C, 227.6 ps, 1.71 fF) | 0.06 | 0.05 | 0.09 | 0.21 | - | 0 | pass | passed |
| XOR2x1_ASAP7_75t_R | B->Y:neg | negative | 528 | 0.21 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.72 fF) | 0.19 | 0.13 | 0.16 | 0.21 | - | 0 | pass | passed |
| XOR2x2_ASAP7_75t_R | B->Y:pos | positive | 384 | 0.17 | rise_transition | sobol 41 (0.402 V, -23.48 C, 105.3 ps, 8.257 fF) | 0.10 | 0.10 | 0.17 | 0.13 | - | 0 | pass | passed |
| XOR2x2_ASAP7_75t_R | B->Y:neg | negative | 384 | 0.09 | cell_fall | corner 0 (0.4 V, -40 C, 5 ps, 1.44 fF) | 0.08 | 0.09 | 0.05 | 0.05 | - | 0 | pass | passed |
| XOR2x2_ASAP7_75t_R | A->Y:pos | positive | 480 | 0.12 | fall_transition | corner 0 (0.4 V, -40 C, 5 ps, 1.44 fF) | 0.09 | 0.07 | 0.07 | 0.12 | - | 0 | pass | passed |
| XOR2x2_ASAP7_75t_R | A->Y:neg | negative | 480 | 0.10 | cell_rise | sobol 41 (0.481 V, -3.799 C, 66.98 ps, 61.67 fF) | 0.10 | 0.08 | 0.05 | 0.06 | - | 0 | pass | passed |
| XOR2xp5_ASAP7_75t_L | A->Y:pos | positive | 528 | 0.34 | fall_transition | corner 6 (0.4 V, 125 C, 320 ps, 0.36 fF) | 0.05 | 0.05 | 0.17 | 0.34 | - | 0 | pass | passed |
| XOR2xp5_ASAP7_75t_L | A->Y:neg | negative | 528 | 0.20 | rise_transition | sobol 36 (0.458 V, 49.49 C, 164.2 ps, 1.378 fF) | 0.07 | 0.06 | 0.20 | 0.20 | - | 0 | pass | passed |
| XOR2xp5_ASAP7_75t_L | B->Y:pos | positive | 528 | 0.30 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.36 fF) | 0.04 | 0.03 | 0.13 | 0.30 | - | 0 | pass | passed |
| XOR2xp5_ASAP7_75t_L | B->Y:neg | negative | 528 | 0.15 | fall_transition | sobol 29 (0.895 V, 58.52 C, 71.46 ps, 3.042 fF) | 0.12 | 0.14 | 0.12 | 0.15 | - | 0 | pass | passed |
| XOR2x1_ASAP7_75t_L | A->Y:pos | positive | 576 | 0.26 | fall_transition | corner 6 (0.4 V, 125 C, 320 ps, 0.72 fF) | 0.03 | 0.04 | 0.20 | 0.26 | - | 0 | pass | passed |
| XOR2x1_ASAP7_75t_L | A->Y:neg | negative | 576 | 0.20 | rise_transition | sobol 40 (0.648 V, -27.63 C, 92.15 ps, 5.959 fF) | 0.07 | 0.04 | 0.20 | 0.14 | - | 0 | pass | passed |
| XOR2x1_ASAP7_75t_L | B->Y:pos | positive | 528 | 0.28 | rise_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.72 fF) | 0.08 | 0.07 | 0.28 | 0.26 | - | 0 | pass | passed |
| XOR2x1_ASAP7_75t_L | B->Y:neg | negative | 528 | 0.21 | cell_fall | sobol 9 (0.894 V, 109.6 C, 44.25 ps, 18.88 fF) | 0.11 | 0.21 | 0.11 | 0.12 | - | 0 | pass | passed |
| XOR2x2_ASAP7_75t_L | B->Y:pos | positive | 384 | 0.07 | cell_fall | corner 0 (0.4 V, -40 C, 5 ps, 1.44 fF) | 0.07 | 0.07 | 0.05 | 0.04 | - | 0 | pass | passed |
| XOR2x2_ASAP7_75t_L | B->Y:neg | negative | 384 | 0.12 | cell_fall | sobol 4 (0.852 V, 116.2 C, 230 ps, 18.12 fF) | 0.06 | 0.12 | 0.03 | 0.04 | - | 0 | pass | passed |
| XOR2x2_ASAP7_75t_L | A->Y:pos | positive | 432 | 0.10 | cell_rise | sobol 26 (0.481 V, -13.8 C, 6.225 ps, 15.34 fF) | 0.10 | 0.07 | 0.08 | 0.08 | - | 0 | pass | passed |
| XOR2x2_ASAP7_75t_L | A->Y:neg | negative | 432 | 0.09 | cell_rise | sobol 26 (0.481 V, -13.8 C, 6.225 ps, 15.34 fF) | 0.09 | 0.08 | 0.06 | 0.05 | - | 0 | pass | passed |
| XOR2xp5_ASAP7_75t_SL | A->Y:pos | positive | 528 | 0.37 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.36 fF) | 0.04 | 0.07 | 0.29 | 0.37 | - | 0 | pass | passed |
| XOR2xp5_ASAP7_75t_SL | A->Y:neg | negative | 528 | 0.21 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.36 fF) | 0.09 | 0.05 | 0.13 | 0.21 | - | 0 | pass | passed |
| XOR2xp5_ASAP7_75t_SL | B->Y:pos | positive | 384 | 0.43 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.36 fF) | 0.07 | 0.04 | 0.25 | 0.43 | - | 0 | pass | passed |
| XOR2xp5_ASAP7_75t_SL | B->Y:neg | negative | 384 | 0.18 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.36 fF) | 0.09 | 0.14 | 0.12 | 0.18 | - | 0 | pass | passed |
| XOR2x1_ASAP7_75t_SL | A->Y:pos | positive | 528 | 0.31 | rise_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.72 fF) | 0.02 | 0.03 | 0.31 | 0.29 | - | 0 | pass | passed |
| XOR2x1_ASAP7_75t_SL | A->Y:neg | negative | 528 | 0.22 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.72 fF) | 0.04 | 0.05 | 0.15 | 0.22 | - | 0 | pass | passed |
| XOR2x1_ASAP7_75t_SL | B->Y:pos | positive | 384 | 0.31 | rise_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.72 fF) | 0.05 | 0.03 | 0.31 | 0.30 | - | 0 | pass | passed |
| XOR2x1_ASAP7_75t_SL | B->Y:neg | negative | 384 | 0.21 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.72 fF) | 0.07 | 0.10 | 0.17 | 0.21 | - | 0 | pass | passed |
| XOR2x2_ASAP7_75t_SL | B->Y:pos | positive | 288 | 0.15 | rise_transition | sobol 4 (0.601 V, -20.32 C, 312.4 ps, 9.517 fF) | 0.09 | 0.11 | 0.15 | 0.11 | - | 0 | pass | passed |
| XOR2x2_ASAP7_75t_SL | B->Y:neg | negative | 288 | 0.10 | cell_rise | sobol 4 (0.601 V, -20.32 C, 312.4 ps, 9.517 fF) | 0.10 | 0.08 | 0.10 | 0.10 | - | 0 | pass | passed |
| XOR2x2_ASAP7_75t_SL | A->Y:pos | positive | 336 | 0.12 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 1.44 fF) | 0.11 | 0.05 | 0.11 | 0.12 | - | 0 | pass | passed |
| XOR2x2_ASAP7_75t_SL | A->Y:neg | negative | 336 | 0.18 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 1.44 fF) | 0.04 | 0.04 | 0.13 | 0.18 | - | 0 | pass | passed |
| MAJIxp5_ASAP7_75t_R | B->Y | negative | 576 | 0.22 | rise_transition | sobol 34 (0.867 V, 15.33 C, 300.8 ps, 3.069 fF) | 0.15 | 0.13 | 0.22 | 0.13 | DR-33c 0.10 | 0 | pass | passed |
| MAJIxp5_ASAP7_75t_R | C->Y | negative | 528 | 0.16 | cell_rise | sobol 7 (0.4 V, -36.25 C, 152.3 ps, 8.573 fF) | 0.16 | 0.09 | 0.15 | 0.12 | DR-33c 0.04 | 0 | pass | passed |
| MAJIxp5_ASAP7_75t_R | A->Y | negative | 624 | 0.20 | fall_transition | sobol 17 (0.647 V, 93.31 C, 145.1 ps, 7.062 fF) | 0.16 | 0.17 | 0.17 | 0.20 | DR-33c 0.08 | 0 | pass | passed |
| MAJx2_ASAP7_75t_R | A->Y | positive | 480 | 0.13 | fall_transition | corner 0 (0.4 V, -40 C, 5 ps, 1.44 fF) | 0.10 | 0.10 | 0.10 | 0.13 | - | 0 | pass | passed |
| MAJx2_ASAP7_75t_R | B->Y | positive | 576 | 0.18 | fall_transition | sobol 28 (0.638 V, 36.99 C, 205.2 ps, 1.699 fF) | 0.08 | 0.07 | 0.13 | 0.18 | - | 0 | pass | passed |
| MAJx2_ASAP7_75t_R | C->Y | positive | 432 | 0.11 | rise_transition | corner 2 (0.4 V, -40 C, 320 ps, 1.44 fF) | 0.08 | 0.08 | 0.11 | 0.10 | - | 0 | pass | passed |
| MAJx3_ASAP7_75t_R | A->Y | positive | 576 | 0.15 | fall_transition | corner 0 (0.4 V, -40 C, 5 ps, 1.44 fF) | 0.06 | 0.06 | 0.09 | 0.15 | - | 0 | pass | passed |
| MAJx3_ASAP7_75t_R | B->Y | positive | 624 | 0.16 | rise_transition | sobol 29 (0.539 V, 85.03 C, 139.6 ps, 3.463 fF) | 0.06 | 0.04 | 0.16 | 0.13 | - | 0 | pass | passed |
| MAJx3_ASAP7_75t_R | C->Y | positive | 384 | 0.14 | fall_transition | corner 0 (0.4 V, -40 C, 5 ps, 1.44 fF) | 0.08 | 0.10 | 0.10 | 0.14 | - | 0 | pass | passed |
| MAJIxp5_ASAP7_75t_L | B->Y | negative | 528 | 0.17 | cell_rise | sobol 46 (0.721 V, -27.6 C, 194.5 ps, 7.469 fF) | 0.17 | 0.06 | 0.15 | 0.15 | - | 0 | pass | passed |
| MAJIxp5_ASAP7_75t_L | C->Y | negative | 576 | 0.13 | rise_transition | sobol 28 (0.519 V, -12.04 C, 212.5 ps, 2.32 fF) | 0.11 | 0.06 | 0.13 | 0.11 | - | 0 | pass | passed |
| MAJIxp5_ASAP7_75t_L | A->Y | negative | 480 | 0.14 | fall_transition | corner 6 (0.4 V, 125 C, 320 ps, 0.36 fF) | 0.13 | 0.12 | 0.14 | 0.14 | - | 0 | pass | passed |
| MAJx2_ASAP7_75t_L | A->Y | positive | 384 | 0.09 | fall_transition | sobol 10 (0.516 V, 55.08 C, 103.8 ps, 1.661 fF) | 0.05 | 0.06 | 0.07 | 0.09 | - | 0 | pass | passed |
| MAJx2_ASAP7_75t_L | B->Y | positive | 432 | 0.13 | rise_transition | sobol 38 (0.478 V, 81.59 C, 43.04 ps, 3.256 fF) | 0.05 | 0.05 | 0.13 | 0.12 | - | 0 | pass | passed |
| MAJx2_ASAP7_75t_L | C->Y | positive | 336 | 0.10 | fall_transition | sobol 11 (0.439 V, -27.22 C, 147.5 ps, 9.314 fF) | 0.06 | 0.07 | 0.06 | 0.10 | - | 0 | pass | passed |
| MAJx3_ASAP7_75t_L | A->Y | positive | 480 | 0.09 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 1.44 fF) | 0.06 | 0.04 | 0.08 | 0.09 | - | 0 | pass | passed |
| MAJx3_ASAP7_75t_L | B->Y | positive | 432 | 0.29 | fall_transition | sobol 19 (0.448 V, 104.8 C, 124.1 ps, 2.173 fF) | 0.06 | 0.05 | 0.10 | 0.29 | - | 0 | pass | passed |
| MAJx3_ASAP7_75t_L | C->Y | positive | 432 | 0.09 | rise_transition | corner 2 (0.4 V, -40 C, 320 ps, 1.44 fF) | 0.07 | 0.07 | 0.09 | 0.08 | - | 0 | pass | passed |
| MAJIxp5_ASAP7_75t_SL | B->Y | negative | 480 | 0.17 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.36 fF) | 0.08 | 0.13 | 0.16 | 0.17 | - | 0 | pass | passed |
| MAJIxp5_ASAP7_75t_SL | C->Y | negative | 432 | 0.14 | cell_fall | sobol 27 (0.739 V, 36.97 C, 286.4 ps, 5.487 fF) | 0.10 | 0.14 | 0.13 | 0.08 | - | 0 | pass | passed |
| MAJIxp5_ASAP7_75t_SL | A->Y | negative | 480 | 0.21 | cell_fall | sobol 7 (0.44 V, 62.27 C, 173.9 ps, 15.63 fF) | 0.10 | 0.21 | 0.14 | 0.14 | - | 0 | pass | passed |
| MAJx2_ASAP7_75t_SL | A->Y | positive | 336 | 0.12 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 1.44 fF) | 0.08 | 0.12 | 0.11 | 0.12 | - | 0 | pass | passed |
| MAJx2_ASAP7_75t_SL | B->Y | positive | 432 | 0.15 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 1.44 fF) | 0.06 | 0.03 | 0.10 | 0.15 | - | 0 | pass | passed |
| MAJx2_ASAP7_75t_SL | C->Y | positive | 336 | 0.09 | rise_transition | corner 6 (0.4 V, 125 C, 320 ps, 1.44 fF) | 0.04 | 0.04 | 0.09 | 0.07 | - | 0 | pass | passed |
| MAJx3_ASAP7_75t_SL | A->Y | positive | 288 | 0.14 | rise_transition | corner 2 (0.4 V, -40 C, 320 ps, 1.44 fF) | 0.06 | 0.05 | 0.14 | 0.10 | - | 0 | pass | passed |
| MAJx3_ASAP7_75t_SL | B->Y | positive | 384 | 0.11 | rise_transition | sobol 12 (0.743 V, -1.115 C, 72.24 ps, 3.319 fF) | 0.05 | 0.07 | 0.11 | 0.09 | - | 0 | pass | passed |
| MAJx3_ASAP7_75t_SL | C->Y | positive | 336 | 0.14 | fall_transition | sobol 13 (0.487 V, 52.42 C, 253 ps, 9.574 fF) | 0.04 | 0.04 | 0.05 | 0.14 | - | 0 | pass | passed |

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
| AOI22xp33_ASAP7_75t_R | A1 | 528 | 8 | 0.35, 0.34 | A21B20B10 A21B20B11 A21B21B10 | none |
| AOI22xp33_ASAP7_75t_R | A2 | 576 | 9 | 0.31, 0.23 | A11B20B10 A11B20B11 A11B21B10 | none |
| AOI22xp33_ASAP7_75t_R | B2 | 576 | 9 | 0.35, 0.35 | A10A20B11 A10A21B11 A11A20B11 | none |
| AOI22xp33_ASAP7_75t_R | B1 | 576 | 9 | 0.39, 0.33 | A10A20B21 A10A21B21 A11A20B21 | none |
| AOI22xp5_ASAP7_75t_R | A1 | 528 | 8 | 0.30, 0.23 | A21B20B10 A21B20B11 A21B21B10 | none |
| AOI22xp5_ASAP7_75t_R | A2 | 576 | 9 | 0.31, 0.26 | A11B20B10 A11B20B11 A11B21B10 | none |
| AOI22xp5_ASAP7_75t_R | B2 | 576 | 9 | 0.35, 0.29 | A10A20B11 A10A21B11 A11A20B11 | none |
| AOI22xp5_ASAP7_75t_R | B1 | 576 | 9 | 0.38, 0.39 | A10A20B21 A10A21B21 A11A20B21 | none |
| AOI22x1_ASAP7_75t_R | B2 | 576 | 9 | 0.33, 0.29 | B11A20A10 B11A20A11 B11A21A10 | none |
| AOI22x1_ASAP7_75t_R | B1 | 576 | 9 | 0.25, 0.20 | B21A20A10 B21A20A11 B21A21A10 | none |
| AOI22x1_ASAP7_75t_R | A2 | 640 | 11 | 0.55, 0.23 | B20B10A11 B20B11A11 B21B10A11 | none |
| AOI22x1_ASAP7_75t_R | A1 | 576 | 9 | 0.34, 0.31 | B20B10A21 B20B11A21 B21B10A21 | none |
| AOI22xp33_ASAP7_75t_L | A1 | 576 | 9 | 0.24, 0.20 | A21B20B10 A21B20B11 A21B21B10 | none |
| AOI22xp33_ASAP7_75t_L | A2 | 480 | 7 | 0.36, 0.19 | A11B20B10 A11B20B11 A11B21B10 | none |
| AOI22xp33_ASAP7_75t_L | B2 | 432 | 6 | 0.35, 0.36 | A10A20B11 A10A21B11 A11A20B11 | none |
| AOI22xp33_ASAP7_75t_L | B1 | 480 | 7 | 0.38, 0.27 | A10A20B21 A10A21B21 A11A20B21 | none |
| AOI22xp5_ASAP7_75t_L | A1 | 384 | 5 | 0.35, 0.34 | A21B20B10 A21B20B11 A21B21B10 | none |
| AOI22xp5_ASAP7_75t_L | A2 | 624 | 10 | 0.17, 0.17 | A11B20B10 A11B20B11 A11B21B10 | none |
| AOI22xp5_ASAP7_75t_L | B2 | 576 | 9 | 0.27, 0.25 | A10A20B11 A10A21B11 A11A20B11 | none |
| AOI22xp5_ASAP7_75t_L | B1 | 576 | 9 | 0.20, 0.17 | A10A20B21 A10A21B21 A11A20B21 | none |
| AOI22x1_ASAP7_75t_L | B2 | 432 | 6 | 0.34, 0.27 | B11A20A10 B11A20A11 B11A21A10 | none |
| AOI22x1_ASAP7_75t_L | B1 | 480 | 7 | 0.36, 0.24 | B21A20A10 B21A20A11 B21A21A10 | none |
| AOI22x1_ASAP7_75t_L | A2 | 528 | 8 | 0.28, 0.33 | B20B10A11 B20B11A11 B21B10A11 | none |
| AOI22x1_ASAP7_75t_L | A1 | 528 | 8 | 0.25, 0.23 | B20B10A21 B20B11A21 B21B10A21 | none |
| AOI22xp33_ASAP7_75t_SL | A1 | 336 | 4 | 0.35, 0.28 | A21B20B10 A21B20B11 A21B21B10 | none |
| AOI22xp33_ASAP7_75t_SL | A2 | 432 | 6 | 0.32, 0.37 | A11B20B10 A11B20B11 A11B21B10 | none |
| AOI22xp33_ASAP7_75t_SL | B2 | 480 | 7 | 0.32, 0.20 | A10A20B11 A10A21B11 A11A20B11 | none |
| AOI22xp33_ASAP7_75t_SL | B1 | 432 | 6 | 0.33, 0.20 | A10A20B21 A10A21B21 A11A20B21 | none |
| AOI22xp5_ASAP7_75t_SL | A1 | 384 | 5 | 0.36, 0.27 | A21B20B10 A21B20B11 A21B21B10 | none |
| AOI22xp5_ASAP7_75t_SL | A2 | 384 | 5 | 0.32, 0.27 | A11B20B10 A11B20B11 A11B21B10 | none |
| AOI22xp5_ASAP7_75t_SL | B2 | 576 | 9 | 0.25, 0.16 | A10A20B11 A10A21B11 A11A20B11 | none |
| AOI22xp5_ASAP7_75t_SL | B1 | 432 | 6 | 0.34, 0.40 | A10A20B21 A10A21B21 A11A20B21 | none |
| AOI22x1_ASAP7_75t_SL | B2 | 480 | 7 | 0.37, 0.18 | B11A20A10 B11A20A11 B11A21A10 | none |
| AOI22x1_ASAP7_75t_SL | B1 | 384 | 5 | 0.38, 0.34 | B21A20A10 B21A20A11 B21A21A10 | none |
| AOI22x1_ASAP7_75t_SL | A2 | 432 | 6 | 0.35, 0.34 | B20B10A11 B20B11A11 B21B10A11 | none |
| AOI22x1_ASAP7_75t_SL | A1 | 480 | 7 | 0.25, 0.35 | B20B10A21 B20B11A21 B21B10A21 | none |
| XOR2xp5_ASAP7_75t_R | A | 528 | 8 | 0.34, 0.19 | B0 B1 | none |
| XOR2xp5_ASAP7_75t_R | B | 528 | 8 | 0.40, 0.36 | A0 A1 | none |
| XOR2x1_ASAP7_75t_R | A | 528 | 8 | 0.36, 0.30 | B0 B1 | none |
| XOR2x1_ASAP7_75t_R | B | 528 | 8 | 0.33, 0.34 | A0 A1 | none |
| XOR2x2_ASAP7_75t_R | B | 384 | 5 | 0.21, 0.37 | A0 A1 | none |
| XOR2x2_ASAP7_75t_R | A | 480 | 7 | 0.31, 0.19 | B0 B1 | none |
| XOR2xp5_ASAP7_75t_L | A | 528 | 8 | 0.22, 0.16 | B0 B1 | none |
| XOR2xp5_ASAP7_75t_L | B | 528 | 8 | 0.34, 0.24 | A0 A1 | none |
| XOR2x1_ASAP7_75t_L | A | 576 | 9 | 0.31, 0.19 | B0 B1 | none |
| XOR2x1_ASAP7_75t_L | B | 528 | 8 | 0.28, 0.31 | A0 A1 | none |
| XOR2x2_ASAP7_75t_L | B | 384 | 5 | 0.26, 0.15 | A0 A1 | none |
| XOR2x2_ASAP7_75t_L | A | 432 | 6 | 0.28, 0.23 | B0 B1 | none |
| XOR2xp5_ASAP7_75t_SL | A | 528 | 8 | 0.30, 0.22 | B0 B1 | none |
| XOR2xp5_ASAP7_75t_SL | B | 384 | 5 | 0.38, 0.27 | A0 A1 | none |
| XOR2x1_ASAP7_75t_SL | A | 528 | 8 | 0.28, 0.28 | B0 B1 | none |
| XOR2x1_ASAP7_75t_SL | B | 384 | 5 | 0.39, 0.38 | A0 A1 | none |
| XOR2x2_ASAP7_75t_SL | B | 288 | 3 | 0.36, 0.34 | A0 A1 | none |
| XOR2x2_ASAP7_75t_SL | A | 336 | 4 | 0.36, 0.25 | B0 B1 | none |
| MAJIxp5_ASAP7_75t_R | B | 576 | 9 | 0.31, 0.33 | C0A1 C1A0 | none |
| MAJIxp5_ASAP7_75t_R | C | 528 | 8 | 0.19, 0.22 | B0A1 B1A0 | none |
| MAJIxp5_ASAP7_75t_R | A | 624 | 10 | 0.30, 0.26 | B0C1 B1C0 | none |
| MAJx2_ASAP7_75t_R | A | 480 | 7 | 0.35, 0.25 | B0C1 B1C0 | none |
| MAJx2_ASAP7_75t_R | B | 576 | 9 | 0.34, 0.24 | A0C1 A1C0 | none |
| MAJx2_ASAP7_75t_R | C | 432 | 6 | 0.33, 0.27 | A0B1 A1B0 | none |
| MAJx3_ASAP7_75t_R | A | 576 | 9 | 0.25, 0.20 | B0C1 B1C0 | none |
| MAJx3_ASAP7_75t_R | B | 624 | 10 | 0.29, 0.31 | A0C1 A1C0 | none |
| MAJx3_ASAP7_75t_R | C | 384 | 5 | 0.40, 0.33 | A0B1 A1B0 | none |
| MAJIxp5_ASAP7_75t_L | B | 528 | 8 | 0.32, 0.26 | C0A1 C1A0 | none |
| MAJIxp5_ASAP7_75t_L | C | 576 | 9 | 0.28, 0.31 | B0A1 B1A0 | none |
| MAJIxp5_ASAP7_75t_L | A | 480 | 7 | 0.37, 0.27 | B0C1 B1C0 | none |
| MAJx2_ASAP7_75t_L | A | 384 | 5 | 0.22, 0.18 | B0C1 B1C0 | none |
| MAJx2_ASAP7_75t_L | B | 432 | 6 | 0.28, 0.20 | A0C1 A1C0 | none |
| MAJx2_ASAP7_75t_L | C | 336 | 4 | 0.28, 0.22 | A0B1 A1B0 | none |
| MAJx3_ASAP7_75t_L | A | 480 | 7 | 0.38, 0.16 | B0C1 B1C0 | none |
| MAJx3_ASAP7_75t_L | B | 432 | 6 | 0.25, 0.37 | A0C1 A1C0 | none |
| MAJx3_ASAP7_75t_L | C | 432 | 6 | 0.17, 0.15 | A0B1 A1B0 | none |
| MAJIxp5_ASAP7_75t_SL | B | 480 | 7 | 0.40, 0.27 | C0A1 C1A0 | none |
| MAJIxp5_ASAP7_75t_SL | C | 432 | 6 | 0.29, 0.32 | B0A1 B1A0 | none |
| MAJIxp5_ASAP7_75t_SL | A | 480 | 7 | 0.38, 0.32 | B0C1 B1C0 | none |
| MAJx2_ASAP7_75t_SL | A | 336 | 4 | 0.28, 0.21 | B0C1 B1C0 | none |
| MAJx2_ASAP7_75t_SL | B | 432 | 6 | 0.19, 0.15 | A0C1 A1C0 | none |
| MAJx2_ASAP7_75t_SL | C | 336 | 4 | 0.16, 0.24 | A0B1 A1B0 | none |
| MAJx3_ASAP7_75t_SL | A | 288 | 3 | 0.40, 0.31 | B0C1 B1C0 | none |
| MAJx3_ASAP7_75t_SL | B | 384 | 5 | 0.29, 0.22 | A0C1 A1C0 | none |
| MAJx3_ASAP7_75t_SL | C | 336 | 4 | 0.30, 0.29 | A0B1 A1B0 | none |

| family | pins | side states | dropped | round runs saved |
|---|---|---|---|---|
| buffer | 21 | 21 | 0 | 0 |
| mapping | 9 | 9 | 0 | 0 |
| aoi22 | 36 | 108 | 0 | 0 |
| xor2 | 18 | 36 | 0 | 0 |
| majority | 27 | 54 | 0 | 0 |

## Slowest side state

For each arc of more than one side state and each quantity, the states by the number of points where each is the slowest, over the first design and playback (where every state is simulated), with the range and median of supply, temperature, input slew and load over those points.

| cell | arc | quantity | slowest side state and where |
|---|---|---|---|
| AOI22xp33_ASAP7_75t_R | A1->Y | cell_rise | A21B21B10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.648 V, 46.06 C, 40.73 ps, 2.812 fF); A21B20B10 A21B20B11 nowhere |
| AOI22xp33_ASAP7_75t_R | A1->Y | cell_fall | A21B20B10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.648 V, 46.06 C, 40.73 ps, 2.812 fF); A21B20B11 A21B21B10 nowhere |
| AOI22xp33_ASAP7_75t_R | A1->Y | rise_transition | A21B21B10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.648 V, 46.06 C, 40.73 ps, 2.812 fF); A21B20B10 A21B20B11 nowhere |
| AOI22xp33_ASAP7_75t_R | A1->Y | fall_transition | A21B21B10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.648 V, 46.06 C, 40.73 ps, 2.812 fF); A21B20B10 A21B20B11 nowhere |
| AOI22xp33_ASAP7_75t_R | A2->Y | cell_rise | A11B21B10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.648 V, 44.93 C, 40.11 ps, 2.84 fF); A11B20B10 A11B20B11 nowhere |
| AOI22xp33_ASAP7_75t_R | A2->Y | cell_fall | A11B20B10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.648 V, 44.93 C, 40.11 ps, 2.84 fF); A11B20B11 A11B21B10 nowhere |
| AOI22xp33_ASAP7_75t_R | A2->Y | rise_transition | A11B21B10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.648 V, 44.93 C, 40.11 ps, 2.84 fF); A11B20B10 A11B20B11 nowhere |
| AOI22xp33_ASAP7_75t_R | A2->Y | fall_transition | A11B21B10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.648 V, 44.93 C, 40.11 ps, 2.84 fF); A11B20B10 A11B20B11 nowhere |
| AOI22xp33_ASAP7_75t_R | B2->Y | cell_rise | A10A21B11 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.649 V, 44.03 C, 40.55 ps, 2.812 fF); A10A20B11 A11A20B11 nowhere |
| AOI22xp33_ASAP7_75t_R | B2->Y | cell_fall | A10A21B11 at 203 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.642 V, 40.63 C, 37.7 ps, 2.971 fF); A10A20B11 at 6 points: 0.794 to 0.9 V, -40 to 125 C, 254.6 to 320 ps, 0.36 to 23.04 fF (median 0.897 V, 112.5 C, 313.5 ps, 0.3753 fF); A11A20B11 nowhere |
| AOI22xp33_ASAP7_75t_R | B2->Y | rise_transition | A10A21B11 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.649 V, 44.03 C, 40.55 ps, 2.812 fF); A10A20B11 A11A20B11 nowhere |
| AOI22xp33_ASAP7_75t_R | B2->Y | fall_transition | A10A21B11 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.649 V, 44.03 C, 40.55 ps, 2.812 fF); A10A20B11 A11A20B11 nowhere |
| AOI22xp33_ASAP7_75t_R | B1->Y | cell_rise | A10A21B21 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.65 V, 45.61 C, 40.61 ps, 2.824 fF); A10A20B21 A11A20B21 nowhere |
| AOI22xp33_ASAP7_75t_R | B1->Y | cell_fall | A10A21B21 at 201 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.638 V, 36.56 C, 36.26 ps, 2.974 fF); A10A20B21 at 8 points: 0.825 to 0.9 V, -40 to 125 C, 217.4 to 320 ps, 0.36 to 23.04 fF (median 0.895 V, 113 C, 307 ps, 0.8672 fF); A11A20B21 nowhere |
| AOI22xp33_ASAP7_75t_R | B1->Y | rise_transition | A10A21B21 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.65 V, 45.61 C, 40.61 ps, 2.824 fF); A10A20B21 A11A20B21 nowhere |
| AOI22xp33_ASAP7_75t_R | B1->Y | fall_transition | A10A21B21 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.65 V, 45.61 C, 40.61 ps, 2.824 fF); A10A20B21 A11A20B21 nowhere |
| AOI22xp5_ASAP7_75t_R | A1->Y | cell_rise | A21B21B10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.647 V, 43.97 C, 40.43 ps, 2.855 fF); A21B20B10 A21B20B11 nowhere |
| AOI22xp5_ASAP7_75t_R | A1->Y | cell_fall | A21B20B10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.647 V, 43.97 C, 40.43 ps, 2.855 fF); A21B20B11 A21B21B10 nowhere |
| AOI22xp5_ASAP7_75t_R | A1->Y | rise_transition | A21B21B10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.647 V, 43.97 C, 40.43 ps, 2.855 fF); A21B20B10 A21B20B11 nowhere |
| AOI22xp5_ASAP7_75t_R | A1->Y | fall_transition | A21B21B10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.647 V, 43.97 C, 40.43 ps, 2.855 fF); A21B20B10 A21B20B11 nowhere |
| AOI22xp5_ASAP7_75t_R | A2->Y | cell_rise | A11B21B10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.648 V, 42.81 C, 40.57 ps, 2.855 fF); A11B20B10 A11B20B11 nowhere |
| AOI22xp5_ASAP7_75t_R | A2->Y | cell_fall | A11B20B10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.648 V, 42.81 C, 40.57 ps, 2.855 fF); A11B20B11 A11B21B10 nowhere |
| AOI22xp5_ASAP7_75t_R | A2->Y | rise_transition | A11B21B10 at 208 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.648 V, 46.07 C, 40.15 ps, 2.902 fF); A11B20B10 at 1 points: 0.651 to 0.651 V, -15 to -15 C, 187.9 to 187.9 ps, 0.3757 to 0.3757 fF (median 0.651 V, -15 C, 187.9 ps, 0.3757 fF); A11B20B11 nowhere |
| AOI22xp5_ASAP7_75t_R | A2->Y | fall_transition | A11B21B10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.648 V, 42.81 C, 40.57 ps, 2.855 fF); A11B20B10 A11B20B11 nowhere |
| AOI22xp5_ASAP7_75t_R | B2->Y | cell_rise | A10A21B11 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.65 V, 44.4 C, 40.52 ps, 2.878 fF); A10A20B11 A11A20B11 nowhere |
| AOI22xp5_ASAP7_75t_R | B2->Y | cell_fall | A10A21B11 at 202 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.64 V, 40.93 C, 37.49 ps, 2.94 fF); A10A20B11 at 7 points: 0.842 to 0.9 V, -40 to 125 C, 272.9 to 320 ps, 0.36 to 23.04 fF (median 0.895 V, 125 C, 307 ps, 0.3753 fF); A11A20B11 nowhere |
| AOI22xp5_ASAP7_75t_R | B2->Y | rise_transition | A10A21B11 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.65 V, 44.4 C, 40.52 ps, 2.878 fF); A10A20B11 A11A20B11 nowhere |
| AOI22xp5_ASAP7_75t_R | B2->Y | fall_transition | A10A21B11 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.65 V, 44.4 C, 40.52 ps, 2.878 fF); A10A20B11 A11A20B11 nowhere |
| AOI22xp5_ASAP7_75t_R | B1->Y | cell_rise | A10A21B21 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.648 V, 42.87 C, 40.3 ps, 2.847 fF); A10A20B21 A11A20B21 nowhere |
| AOI22xp5_ASAP7_75t_R | B1->Y | cell_fall | A10A21B21 at 201 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.638 V, 38.52 C, 36.47 ps, 2.948 fF); A10A20B21 at 8 points: 0.841 to 0.9 V, -40 to 125 C, 254.4 to 320 ps, 0.36 to 23.04 fF (median 0.895 V, 125 C, 307 ps, 0.5096 fF); A11A20B21 nowhere |
| AOI22xp5_ASAP7_75t_R | B1->Y | rise_transition | A10A21B21 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.648 V, 42.87 C, 40.3 ps, 2.847 fF); A10A20B21 A11A20B21 nowhere |
| AOI22xp5_ASAP7_75t_R | B1->Y | fall_transition | A10A21B21 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.648 V, 42.87 C, 40.3 ps, 2.847 fF); A10A20B21 A11A20B21 nowhere |
| AOI22x1_ASAP7_75t_R | B2->Y | cell_rise | B11A21A10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.649 V, 44.64 C, 40.67 ps, 5.587 fF); B11A20A10 B11A20A11 nowhere |
| AOI22x1_ASAP7_75t_R | B2->Y | cell_fall | B11A20A10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.649 V, 44.64 C, 40.67 ps, 5.587 fF); B11A20A11 B11A21A10 nowhere |
| AOI22x1_ASAP7_75t_R | B2->Y | rise_transition | B11A21A10 at 208 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.649 V, 45.11 C, 40.03 ps, 5.767 fF); B11A20A10 at 1 points: 0.653 to 0.653 V, -40 to -40 C, 237.8 to 237.8 ps, 0.9544 to 0.9544 fF (median 0.653 V, -40 C, 237.8 ps, 0.9544 fF); B11A20A11 nowhere |
| AOI22x1_ASAP7_75t_R | B2->Y | fall_transition | B11A21A10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.649 V, 44.64 C, 40.67 ps, 5.587 fF); B11A20A10 B11A20A11 nowhere |
| AOI22x1_ASAP7_75t_R | B1->Y | cell_rise | B21A21A10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.648 V, 43.95 C, 40.6 ps, 5.753 fF); B21A20A10 B21A20A11 nowhere |
| AOI22x1_ASAP7_75t_R | B1->Y | cell_fall | B21A20A10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.648 V, 43.95 C, 40.6 ps, 5.753 fF); B21A20A11 B21A21A10 nowhere |
| AOI22x1_ASAP7_75t_R | B1->Y | rise_transition | B21A21A10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.648 V, 43.95 C, 40.6 ps, 5.753 fF); B21A20A10 B21A20A11 nowhere |
| AOI22x1_ASAP7_75t_R | B1->Y | fall_transition | B21A21A10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.648 V, 43.95 C, 40.6 ps, 5.753 fF); B21A20A10 B21A20A11 nowhere |
| AOI22x1_ASAP7_75t_R | A2->Y | cell_rise | B21B10A11 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.65 V, 44.89 C, 40.34 ps, 5.669 fF); B20B10A11 B20B11A11 nowhere |
| AOI22x1_ASAP7_75t_R | A2->Y | cell_fall | B21B10A11 at 202 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.637 V, 40.73 C, 37.02 ps, 5.956 fF); B20B10A11 at 7 points: 0.828 to 0.9 V, -40 to 125 C, 235.5 to 320 ps, 0.72 to 46.08 fF (median 0.895 V, 125 C, 307 ps, 0.7506 fF); B20B11A11 nowhere |
| AOI22x1_ASAP7_75t_R | A2->Y | rise_transition | B21B10A11 at 208 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.65 V, 45.89 C, 40.05 ps, 5.745 fF); B20B11A11 at 1 points: 0.465 to 0.465 V, 25 to 25 C, 154.6 to 154.6 ps, 0.962 to 0.962 fF (median 0.465 V, 25 C, 154.6 ps, 0.962 fF); B20B10A11 nowhere |
| AOI22x1_ASAP7_75t_R | A2->Y | fall_transition | B21B10A11 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.65 V, 44.89 C, 40.34 ps, 5.669 fF); B20B10A11 B20B11A11 nowhere |
| AOI22x1_ASAP7_75t_R | A1->Y | cell_rise | B21B10A21 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.649 V, 43.2 C, 40.71 ps, 5.638 fF); B20B10A21 B20B11A21 nowhere |
| AOI22x1_ASAP7_75t_R | A1->Y | cell_fall | B21B10A21 at 199 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.634 V, 39.68 C, 35.82 ps, 6.073 fF); B20B10A21 at 10 points: 0.818 to 0.9 V, -40 to 125 C, 178.1 to 320 ps, 0.72 to 46.08 fF (median 0.895 V, 112.5 C, 307 ps, 2.119 fF); B20B11A21 nowhere |
| AOI22x1_ASAP7_75t_R | A1->Y | rise_transition | B21B10A21 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.649 V, 43.2 C, 40.71 ps, 5.638 fF); B20B10A21 B20B11A21 nowhere |
| AOI22x1_ASAP7_75t_R | A1->Y | fall_transition | B21B10A21 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.649 V, 43.2 C, 40.71 ps, 5.638 fF); B20B10A21 B20B11A21 nowhere |
| AOI22xp33_ASAP7_75t_L | A1->Y | cell_rise | A21B21B10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.649 V, 44.52 C, 41.28 ps, 2.819 fF); A21B20B10 A21B20B11 nowhere |
| AOI22xp33_ASAP7_75t_L | A1->Y | cell_fall | A21B20B10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.649 V, 44.52 C, 41.28 ps, 2.819 fF); A21B20B11 A21B21B10 nowhere |
| AOI22xp33_ASAP7_75t_L | A1->Y | rise_transition | A21B21B10 at 207 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.643 V, 39.03 C, 39.71 ps, 2.945 fF); A21B20B11 at 2 points: 0.895 to 0.9 V, 125 to 125 C, 307 to 320 ps, 0.36 to 0.3753 fF (median 0.897 V, 125 C, 313.5 ps, 0.3676 fF); A21B20B10 nowhere |
| AOI22xp33_ASAP7_75t_L | A1->Y | fall_transition | A21B21B10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.649 V, 44.52 C, 41.28 ps, 2.819 fF); A21B20B10 A21B20B11 nowhere |
| AOI22xp33_ASAP7_75t_L | A2->Y | cell_rise | A11B21B10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.649 V, 47.42 C, 40.1 ps, 2.805 fF); A11B20B10 A11B20B11 nowhere |
| AOI22xp33_ASAP7_75t_L | A2->Y | cell_fall | A11B20B10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.649 V, 47.42 C, 40.1 ps, 2.805 fF); A11B20B11 A11B21B10 nowhere |
| AOI22xp33_ASAP7_75t_L | A2->Y | rise_transition | A11B21B10 at 207 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.649 V, 40.59 C, 39.27 ps, 2.898 fF); A11B20B11 at 2 points: 0.895 to 0.9 V, 125 to 125 C, 307 to 320 ps, 0.36 to 0.3753 fF (median 0.897 V, 125 C, 313.5 ps, 0.3676 fF); A11B20B10 nowhere |
| AOI22xp33_ASAP7_75t_L | A2->Y | fall_transition | A11B21B10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.649 V, 47.42 C, 40.1 ps, 2.805 fF); A11B20B10 A11B20B11 nowhere |
| AOI22xp33_ASAP7_75t_L | B2->Y | cell_rise | A10A21B11 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.649 V, 42.63 C, 41.22 ps, 2.827 fF); A10A20B11 A11A20B11 nowhere |
| AOI22xp33_ASAP7_75t_L | B2->Y | cell_fall | A10A21B11 at 192 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.624 V, 37.02 C, 32.9 ps, 2.98 fF); A10A20B11 at 17 points: 0.708 to 0.9 V, -40 to 125 C, 149.2 to 320 ps, 0.36 to 23.04 fF (median 0.893 V, 54.46 C, 307 ps, 1.947 fF); A11A20B11 nowhere |
| AOI22xp33_ASAP7_75t_L | B2->Y | rise_transition | A10A21B11 at 207 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.654 V, 46.66 C, 39.92 ps, 2.92 fF); A11A20B11 at 2 points: 0.4 to 0.405 V, -40 to -40 C, 307 to 320 ps, 0.36 to 0.3753 fF (median 0.403 V, -40 C, 313.5 ps, 0.3676 fF); A10A20B11 nowhere |
| AOI22xp33_ASAP7_75t_L | B2->Y | fall_transition | A10A21B11 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.649 V, 42.63 C, 41.22 ps, 2.827 fF); A10A20B11 A11A20B11 nowhere |
| AOI22xp33_ASAP7_75t_L | B1->Y | cell_rise | A10A21B21 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.648 V, 42.69 C, 40.97 ps, 2.815 fF); A10A20B21 A11A20B21 nowhere |
| AOI22xp33_ASAP7_75t_L | B1->Y | cell_fall | A10A21B21 at 185 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.614 V, 38.78 C, 29.87 ps, 2.928 fF); A10A20B21 at 24 points: 0.7 to 0.9 V, -40 to 125 C, 107.5 to 320 ps, 0.36 to 23.04 fF (median 0.862 V, 50 C, 249 ps, 2.208 fF); A11A20B21 nowhere |
| AOI22xp33_ASAP7_75t_L | B1->Y | rise_transition | A10A21B21 at 208 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.65 V, 44.24 C, 40.35 ps, 2.871 fF); A11A20B21 at 1 points: 0.4 to 0.4 V, -40 to -40 C, 320 to 320 ps, 0.36 to 0.36 fF (median 0.4 V, -40 C, 320 ps, 0.36 fF); A10A20B21 nowhere |
| AOI22xp33_ASAP7_75t_L | B1->Y | fall_transition | A10A21B21 at 207 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.646 V, 38.78 C, 39.74 ps, 2.928 fF); A10A20B21 at 2 points: 0.895 to 0.9 V, 125 to 125 C, 307 to 320 ps, 0.36 to 0.3753 fF (median 0.897 V, 125 C, 313.5 ps, 0.3676 fF); A11A20B21 nowhere |
| AOI22xp5_ASAP7_75t_L | A1->Y | cell_rise | A21B21B10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.649 V, 42.74 C, 40.33 ps, 2.87 fF); A21B20B10 A21B20B11 nowhere |
| AOI22xp5_ASAP7_75t_L | A1->Y | cell_fall | A21B20B10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.649 V, 42.74 C, 40.33 ps, 2.87 fF); A21B20B11 A21B21B10 nowhere |
| AOI22xp5_ASAP7_75t_L | A1->Y | rise_transition | A21B21B10 at 206 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.645 V, 40.88 C, 38.48 ps, 2.914 fF); A21B20B11 at 3 points: 0.895 to 0.9 V, -40 to 125 C, 307 to 320 ps, 0.36 to 0.3753 fF (median 0.9 V, 125 C, 320 ps, 0.36 fF); A21B20B10 nowhere |
| AOI22xp5_ASAP7_75t_L | A1->Y | fall_transition | A21B21B10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.649 V, 42.74 C, 40.33 ps, 2.87 fF); A21B20B10 A21B20B11 nowhere |
| AOI22xp5_ASAP7_75t_L | A2->Y | cell_rise | A11B21B10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.648 V, 45.76 C, 40.88 ps, 2.789 fF); A11B20B10 A11B20B11 nowhere |
| AOI22xp5_ASAP7_75t_L | A2->Y | cell_fall | A11B20B10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.648 V, 45.76 C, 40.88 ps, 2.789 fF); A11B20B11 A11B21B10 nowhere |
| AOI22xp5_ASAP7_75t_L | A2->Y | rise_transition | A11B21B10 at 207 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.643 V, 40.82 C, 39.21 ps, 2.891 fF); A11B20B11 at 2 points: 0.895 to 0.9 V, 125 to 125 C, 307 to 320 ps, 0.36 to 0.3753 fF (median 0.897 V, 125 C, 313.5 ps, 0.3676 fF); A11B20B10 nowhere |
| AOI22xp5_ASAP7_75t_L | A2->Y | fall_transition | A11B21B10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.648 V, 45.76 C, 40.88 ps, 2.789 fF); A11B20B10 A11B20B11 nowhere |
| AOI22xp5_ASAP7_75t_L | B2->Y | cell_rise | A10A21B11 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.647 V, 43.68 C, 40.57 ps, 2.848 fF); A10A20B11 A11A20B11 nowhere |
| AOI22xp5_ASAP7_75t_L | B2->Y | cell_fall | A10A21B11 at 187 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.617 V, 37.7 C, 31.69 ps, 2.982 fF); A10A20B11 at 22 points: 0.656 to 0.9 V, -40 to 125 C, 132.9 to 320 ps, 0.36 to 23.04 fF (median 0.844 V, 56.9 C, 282.8 ps, 1.904 fF); A11A20B11 nowhere |
| AOI22xp5_ASAP7_75t_L | B2->Y | rise_transition | A10A21B11 at 207 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.652 V, 45.86 C, 39.9 ps, 2.895 fF); A11A20B11 at 2 points: 0.4 to 0.405 V, -40 to -40 C, 307 to 320 ps, 0.36 to 0.3753 fF (median 0.403 V, -40 C, 313.5 ps, 0.3676 fF); A10A20B11 nowhere |
| AOI22xp5_ASAP7_75t_L | B2->Y | fall_transition | A10A21B11 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.647 V, 43.68 C, 40.57 ps, 2.848 fF); A10A20B11 A11A20B11 nowhere |
| AOI22xp5_ASAP7_75t_L | B1->Y | cell_rise | A10A21B21 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.649 V, 46.21 C, 40.88 ps, 2.85 fF); A10A20B21 A11A20B21 nowhere |
| AOI22xp5_ASAP7_75t_L | B1->Y | cell_fall | A10A21B21 at 187 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.616 V, 38.94 C, 30.93 ps, 2.85 fF); A10A20B21 at 22 points: 0.678 to 0.9 V, -40 to 125 C, 134.1 to 320 ps, 0.36 to 23.04 fF (median 0.86 V, 63.4 C, 265.6 ps, 2.447 fF); A11A20B21 nowhere |
| AOI22xp5_ASAP7_75t_L | B1->Y | rise_transition | A10A21B21 at 207 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.653 V, 50 C, 39.97 ps, 2.949 fF); A11A20B21 at 2 points: 0.4 to 0.405 V, -40 to -40 C, 307 to 320 ps, 0.36 to 0.3753 fF (median 0.403 V, -40 C, 313.5 ps, 0.3676 fF); A10A20B21 nowhere |
| AOI22xp5_ASAP7_75t_L | B1->Y | fall_transition | A10A21B21 at 207 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.646 V, 42.43 C, 39.97 ps, 2.949 fF); A10A20B21 at 2 points: 0.895 to 0.9 V, 125 to 125 C, 307 to 320 ps, 0.36 to 0.3753 fF (median 0.897 V, 125 C, 313.5 ps, 0.3676 fF); A11A20B21 nowhere |
| AOI22x1_ASAP7_75t_L | B2->Y | cell_rise | B11A21A10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.647 V, 44.22 C, 40.02 ps, 5.681 fF); B11A20A10 B11A20A11 nowhere |
| AOI22x1_ASAP7_75t_L | B2->Y | cell_fall | B11A20A10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.647 V, 44.22 C, 40.02 ps, 5.681 fF); B11A20A11 B11A21A10 nowhere |
| AOI22x1_ASAP7_75t_L | B2->Y | rise_transition | B11A21A10 at 207 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.644 V, 42.39 C, 39.79 ps, 5.876 fF); B11A20A11 at 2 points: 0.895 to 0.9 V, 125 to 125 C, 307 to 320 ps, 0.72 to 0.7506 fF (median 0.897 V, 125 C, 313.5 ps, 0.7353 fF); B11A20A10 nowhere |
| AOI22x1_ASAP7_75t_L | B2->Y | fall_transition | B11A21A10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.647 V, 44.22 C, 40.02 ps, 5.681 fF); B11A20A10 B11A20A11 nowhere |
| AOI22x1_ASAP7_75t_L | B1->Y | cell_rise | B21A21A10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.65 V, 47.07 C, 40.63 ps, 5.581 fF); B21A20A10 B21A20A11 nowhere |
| AOI22x1_ASAP7_75t_L | B1->Y | cell_fall | B21A20A10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.65 V, 47.07 C, 40.63 ps, 5.581 fF); B21A20A11 B21A21A10 nowhere |
| AOI22x1_ASAP7_75t_L | B1->Y | rise_transition | B21A21A10 at 207 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.647 V, 40.25 C, 39.88 ps, 5.905 fF); B21A20A11 at 2 points: 0.895 to 0.9 V, 125 to 125 C, 307 to 320 ps, 0.72 to 0.7506 fF (median 0.897 V, 125 C, 313.5 ps, 0.7353 fF); B21A20A10 nowhere |
| AOI22x1_ASAP7_75t_L | B1->Y | fall_transition | B21A21A10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.65 V, 47.07 C, 40.63 ps, 5.581 fF); B21A20A10 B21A20A11 nowhere |
| AOI22x1_ASAP7_75t_L | A2->Y | cell_rise | B21B10A11 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.649 V, 44.85 C, 40.35 ps, 5.737 fF); B20B10A11 B20B11A11 nowhere |
| AOI22x1_ASAP7_75t_L | A2->Y | cell_fall | B21B10A11 at 185 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.614 V, 30.08 C, 30.48 ps, 6.08 fF); B20B10A11 at 24 points: 0.632 to 0.9 V, -40 to 125 C, 100.3 to 320 ps, 0.72 to 46.08 fF (median 0.855 V, 75 C, 270.1 ps, 3.785 fF); B20B11A11 nowhere |
| AOI22x1_ASAP7_75t_L | A2->Y | rise_transition | B21B10A11 at 207 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.651 V, 48.76 C, 39.51 ps, 5.887 fF); B20B11A11 at 2 points: 0.4 to 0.405 V, -40 to -40 C, 307 to 320 ps, 0.72 to 0.7506 fF (median 0.403 V, -40 C, 313.5 ps, 0.7353 fF); B20B10A11 nowhere |
| AOI22x1_ASAP7_75t_L | A2->Y | fall_transition | B21B10A11 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.649 V, 44.85 C, 40.35 ps, 5.737 fF); B20B10A11 B20B11A11 nowhere |
| AOI22x1_ASAP7_75t_L | A1->Y | cell_rise | B21B10A21 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.647 V, 43.2 C, 40.84 ps, 5.691 fF); B20B10A21 B20B11A21 nowhere |
| AOI22x1_ASAP7_75t_L | A1->Y | cell_fall | B21B10A21 at 184 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.615 V, 32.69 C, 30.46 ps, 6.462 fF); B20B10A21 at 25 points: 0.64 to 0.9 V, -40 to 125 C, 109.6 to 320 ps, 0.72 to 46.08 fF (median 0.846 V, 75 C, 267.5 ps, 2.47 fF); B20B11A21 nowhere |
| AOI22x1_ASAP7_75t_L | A1->Y | rise_transition | B21B10A21 at 208 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.649 V, 46.12 C, 40 ps, 5.735 fF); B20B11A21 at 1 points: 0.4 to 0.4 V, -40 to -40 C, 320 to 320 ps, 0.72 to 0.72 fF (median 0.4 V, -40 C, 320 ps, 0.72 fF); B20B10A21 nowhere |
| AOI22x1_ASAP7_75t_L | A1->Y | fall_transition | B21B10A21 at 207 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.645 V, 42.39 C, 39.16 ps, 5.779 fF); B20B10A21 at 2 points: 0.895 to 0.9 V, 125 to 125 C, 307 to 320 ps, 0.72 to 0.7506 fF (median 0.897 V, 125 C, 313.5 ps, 0.7353 fF); B20B11A21 nowhere |
| AOI22xp33_ASAP7_75t_SL | A1->Y | cell_rise | A21B21B10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.647 V, 43.57 C, 40.38 ps, 2.855 fF); A21B20B10 A21B20B11 nowhere |
| AOI22xp33_ASAP7_75t_SL | A1->Y | cell_fall | A21B20B10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.647 V, 43.57 C, 40.38 ps, 2.855 fF); A21B20B11 A21B21B10 nowhere |
| AOI22xp33_ASAP7_75t_SL | A1->Y | rise_transition | A21B21B10 at 203 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.641 V, 43.57 C, 36.7 ps, 3.044 fF); A21B20B11 at 6 points: 0.75 to 0.9 V, -40 to 125 C, 221.7 to 320 ps, 0.36 to 0.5254 fF (median 0.895 V, 17.5 C, 307 ps, 0.3753 fF); A21B20B10 nowhere |
| AOI22xp33_ASAP7_75t_SL | A1->Y | fall_transition | A21B21B10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.647 V, 43.57 C, 40.38 ps, 2.855 fF); A21B20B10 A21B20B11 nowhere |
| AOI22xp33_ASAP7_75t_SL | A2->Y | cell_rise | A11B21B10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.65 V, 42.86 C, 40.06 ps, 2.854 fF); A11B20B10 A11B20B11 nowhere |
| AOI22xp33_ASAP7_75t_SL | A2->Y | cell_fall | A11B20B10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.65 V, 42.86 C, 40.06 ps, 2.854 fF); A11B20B11 A11B21B10 nowhere |
| AOI22xp33_ASAP7_75t_SL | A2->Y | rise_transition | A11B21B10 at 204 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.642 V, 41.88 C, 38.68 ps, 3.027 fF); A11B20B11 at 5 points: 0.794 to 0.9 V, -40 to 125 C, 210.2 to 320 ps, 0.36 to 0.3798 fF (median 0.895 V, 100 C, 307 ps, 0.3753 fF); A11B20B10 nowhere |
| AOI22xp33_ASAP7_75t_SL | A2->Y | fall_transition | A11B21B10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.65 V, 42.86 C, 40.06 ps, 2.854 fF); A11B20B10 A11B20B11 nowhere |
| AOI22xp33_ASAP7_75t_SL | B2->Y | cell_rise | A10A21B11 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.649 V, 44.05 C, 40.4 ps, 2.836 fF); A10A20B11 A11A20B11 nowhere |
| AOI22xp33_ASAP7_75t_SL | B2->Y | cell_fall | A10A21B11 at 160 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.616 V, 25 C, 23.77 ps, 3.119 fF); A10A20B11 at 49 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.752 V, 75 C, 227.8 ps, 1.832 fF); A11A20B11 nowhere |
| AOI22xp33_ASAP7_75t_SL | B2->Y | rise_transition | A10A21B11 at 205 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.646 V, 44.05 C, 37.92 ps, 2.996 fF); A11A20B11 at 4 points: 0.895 to 0.9 V, -40 to 125 C, 307 to 320 ps, 0.36 to 0.3753 fF (median 0.897 V, 42.5 C, 313.5 ps, 0.3676 fF); A10A20B11 nowhere |
| AOI22xp33_ASAP7_75t_SL | B2->Y | fall_transition | A10A21B11 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.649 V, 44.05 C, 40.4 ps, 2.836 fF); A10A20B11 A11A20B11 nowhere |
| AOI22xp33_ASAP7_75t_SL | B1->Y | cell_rise | A10A21B21 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.649 V, 44.32 C, 41.09 ps, 2.825 fF); A10A20B21 A11A20B21 nowhere |
| AOI22xp33_ASAP7_75t_SL | B1->Y | cell_fall | A10A21B21 at 155 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.6 V, 25 C, 22.09 ps, 3.066 fF); A10A20B21 at 54 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.748 V, 72.59 C, 204.9 ps, 2.162 fF); A11A20B21 nowhere |
| AOI22xp33_ASAP7_75t_SL | B1->Y | rise_transition | A10A21B21 at 205 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.646 V, 44.32 C, 37.56 ps, 2.903 fF); A10A20B21 at 2 points: 0.895 to 0.9 V, -40 to -40 C, 307 to 320 ps, 0.36 to 0.3753 fF (median 0.897 V, -40 C, 313.5 ps, 0.3676 fF); A11A20B21 at 2 points: 0.895 to 0.9 V, 125 to 125 C, 307 to 320 ps, 0.36 to 0.3753 fF (median 0.897 V, 125 C, 313.5 ps, 0.3676 fF) |
| AOI22xp33_ASAP7_75t_SL | B1->Y | fall_transition | A10A21B21 at 203 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.641 V, 44.32 C, 37.51 ps, 3.066 fF); A10A20B21 at 6 points: 0.883 to 0.9 V, -40 to 125 C, 147.2 to 320 ps, 0.36 to 0.6544 fF (median 0.895 V, 50 C, 307 ps, 0.3753 fF); A11A20B21 nowhere |
| AOI22xp5_ASAP7_75t_SL | A1->Y | cell_rise | A21B21B10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.65 V, 44.13 C, 41.12 ps, 2.867 fF); A21B20B10 A21B20B11 nowhere |
| AOI22xp5_ASAP7_75t_SL | A1->Y | cell_fall | A21B20B10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.65 V, 44.13 C, 41.12 ps, 2.867 fF); A21B20B11 A21B21B10 nowhere |
| AOI22xp5_ASAP7_75t_SL | A1->Y | rise_transition | A21B21B10 at 203 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.638 V, 46.22 C, 37.64 ps, 3.061 fF); A21B20B11 at 6 points: 0.829 to 0.9 V, -40 to 125 C, 174.4 to 320 ps, 0.36 to 0.6899 fF (median 0.895 V, -4.938 C, 307 ps, 0.3753 fF); A21B20B10 nowhere |
| AOI22xp5_ASAP7_75t_SL | A1->Y | fall_transition | A21B21B10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.65 V, 44.13 C, 41.12 ps, 2.867 fF); A21B20B10 A21B20B11 nowhere |
| AOI22xp5_ASAP7_75t_SL | A2->Y | cell_rise | A11B21B10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.65 V, 45.49 C, 40.63 ps, 2.853 fF); A11B20B10 A11B20B11 nowhere |
| AOI22xp5_ASAP7_75t_SL | A2->Y | cell_fall | A11B20B10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.65 V, 45.49 C, 40.63 ps, 2.853 fF); A11B20B11 A11B21B10 nowhere |
| AOI22xp5_ASAP7_75t_SL | A2->Y | rise_transition | A11B21B10 at 202 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.644 V, 47.42 C, 37.5 ps, 3.096 fF); A11B20B11 at 5 points: 0.772 to 0.9 V, -40 to 125 C, 281.3 to 320 ps, 0.36 to 0.5756 fF (median 0.895 V, 116.3 C, 307 ps, 0.3753 fF); A11B20B10 at 2 points: 0.4 to 0.405 V, -40 to -40 C, 307 to 320 ps, 0.36 to 0.3753 fF (median 0.403 V, -40 C, 313.5 ps, 0.3676 fF) |
| AOI22xp5_ASAP7_75t_SL | A2->Y | fall_transition | A11B21B10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.65 V, 45.49 C, 40.63 ps, 2.853 fF); A11B20B10 A11B20B11 nowhere |
| AOI22xp5_ASAP7_75t_SL | B2->Y | cell_rise | A10A21B11 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.648 V, 47.65 C, 40.85 ps, 2.847 fF); A10A20B11 A11A20B11 nowhere |
| AOI22xp5_ASAP7_75t_SL | B2->Y | cell_fall | A10A21B11 at 157 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.608 V, 26.7 C, 22.23 ps, 3.087 fF); A10A20B11 at 52 points: 0.4 to 0.9 V, -40 to 125 C, 69.51 to 320 ps, 0.36 to 23.04 fF (median 0.761 V, 75 C, 226.3 ps, 2.532 fF); A11A20B11 nowhere |
| AOI22xp5_ASAP7_75t_SL | B2->Y | rise_transition | A10A21B11 at 205 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.643 V, 47.65 C, 39.15 ps, 3.037 fF); A11A20B11 at 4 points: 0.895 to 0.9 V, -40 to 125 C, 307 to 320 ps, 0.36 to 0.3753 fF (median 0.897 V, 42.5 C, 313.5 ps, 0.3676 fF); A10A20B11 nowhere |
| AOI22xp5_ASAP7_75t_SL | B2->Y | fall_transition | A10A21B11 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.648 V, 47.65 C, 40.85 ps, 2.847 fF); A10A20B11 A11A20B11 nowhere |
| AOI22xp5_ASAP7_75t_SL | B1->Y | cell_rise | A10A21B21 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.649 V, 43.93 C, 40.28 ps, 2.79 fF); A10A20B21 A11A20B21 nowhere |
| AOI22xp5_ASAP7_75t_SL | B1->Y | cell_fall | A10A21B21 at 156 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.607 V, 25 C, 21.46 ps, 3.31 fF); A10A20B21 at 53 points: 0.4 to 0.9 V, -40 to 125 C, 48.59 to 320 ps, 0.36 to 23.04 fF (median 0.743 V, 75 C, 219.5 ps, 1.622 fF); A11A20B21 nowhere |
| AOI22xp5_ASAP7_75t_SL | B1->Y | rise_transition | A10A21B21 at 205 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.642 V, 43.93 C, 39.3 ps, 3.004 fF); A10A20B21 at 2 points: 0.895 to 0.9 V, -40 to -40 C, 307 to 320 ps, 0.36 to 0.3753 fF (median 0.897 V, -40 C, 313.5 ps, 0.3676 fF); A11A20B21 at 2 points: 0.895 to 0.9 V, 125 to 125 C, 307 to 320 ps, 0.36 to 0.3753 fF (median 0.897 V, 125 C, 313.5 ps, 0.3676 fF) |
| AOI22xp5_ASAP7_75t_SL | B1->Y | fall_transition | A10A21B21 at 204 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.642 V, 42.87 C, 38.83 ps, 3.019 fF); A10A20B21 at 5 points: 0.799 to 0.9 V, -40 to 125 C, 193.3 to 320 ps, 0.36 to 0.3753 fF (median 0.895 V, 50 C, 307 ps, 0.3751 fF); A11A20B21 nowhere |
| AOI22x1_ASAP7_75t_SL | B2->Y | cell_rise | B11A21A10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.646 V, 43.77 C, 41.23 ps, 5.605 fF); B11A20A10 B11A20A11 nowhere |
| AOI22x1_ASAP7_75t_SL | B2->Y | cell_fall | B11A20A10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.646 V, 43.77 C, 41.23 ps, 5.605 fF); B11A20A11 B11A21A10 nowhere |
| AOI22x1_ASAP7_75t_SL | B2->Y | rise_transition | B11A21A10 at 202 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.642 V, 45.08 C, 37.4 ps, 6.344 fF); B11A20A11 at 5 points: 0.89 to 0.9 V, -40 to 125 C, 221.9 to 320 ps, 0.72 to 0.978 fF (median 0.895 V, 125 C, 307 ps, 0.7506 fF); B11A20A10 at 2 points: 0.4 to 0.405 V, -40 to -40 C, 307 to 320 ps, 0.72 to 0.7506 fF (median 0.403 V, -40 C, 313.5 ps, 0.7353 fF) |
| AOI22x1_ASAP7_75t_SL | B2->Y | fall_transition | B11A21A10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.646 V, 43.77 C, 41.23 ps, 5.605 fF); B11A20A10 B11A20A11 nowhere |
| AOI22x1_ASAP7_75t_SL | B1->Y | cell_rise | B21A21A10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.649 V, 44.47 C, 40.53 ps, 5.667 fF); B21A20A10 B21A20A11 nowhere |
| AOI22x1_ASAP7_75t_SL | B1->Y | cell_fall | B21A20A10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.649 V, 44.47 C, 40.53 ps, 5.667 fF); B21A20A11 B21A21A10 nowhere |
| AOI22x1_ASAP7_75t_SL | B1->Y | rise_transition | B21A21A10 at 204 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.642 V, 43.15 C, 37.45 ps, 5.914 fF); B21A20A11 at 5 points: 0.871 to 0.9 V, -40 to 125 C, 303 to 320 ps, 0.72 to 1.274 fF (median 0.895 V, 75 C, 307 ps, 0.7506 fF); B21A20A10 nowhere |
| AOI22x1_ASAP7_75t_SL | B1->Y | fall_transition | B21A21A10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.649 V, 44.47 C, 40.53 ps, 5.667 fF); B21A20A10 B21A20A11 nowhere |
| AOI22x1_ASAP7_75t_SL | A2->Y | cell_rise | B21B10A11 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.646 V, 44.71 C, 40.63 ps, 5.627 fF); B20B10A11 B20B11A11 nowhere |
| AOI22x1_ASAP7_75t_SL | A2->Y | cell_fall | B21B10A11 at 160 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.609 V, 25 C, 22.69 ps, 6.04 fF); B20B10A11 at 49 points: 0.4 to 0.9 V, -40 to 125 C, 76.5 to 320 ps, 0.72 to 46.08 fF (median 0.766 V, 75 C, 217.4 ps, 4.988 fF); B20B11A11 nowhere |
| AOI22x1_ASAP7_75t_SL | A2->Y | rise_transition | B21B10A11 at 205 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.641 V, 44.71 C, 38.07 ps, 6.1 fF); B20B11A11 at 4 points: 0.895 to 0.9 V, -40 to 125 C, 307 to 320 ps, 0.72 to 0.7506 fF (median 0.897 V, 42.5 C, 313.5 ps, 0.7353 fF); B20B10A11 nowhere |
| AOI22x1_ASAP7_75t_SL | A2->Y | fall_transition | B21B10A11 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.646 V, 44.71 C, 40.63 ps, 5.627 fF); B20B10A11 B20B11A11 nowhere |
| AOI22x1_ASAP7_75t_SL | A1->Y | cell_rise | B21B10A21 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.648 V, 46.01 C, 40.09 ps, 5.657 fF); B20B10A21 B20B11A21 nowhere |
| AOI22x1_ASAP7_75t_SL | A1->Y | cell_fall | B21B10A21 at 153 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.6 V, 28.35 C, 21.02 ps, 6.32 fF); B20B10A21 at 56 points: 0.4 to 0.9 V, -40 to 125 C, 53.89 to 320 ps, 0.72 to 46.08 fF (median 0.759 V, 54.73 C, 208.5 ps, 4.694 fF); B20B11A21 nowhere |
| AOI22x1_ASAP7_75t_SL | A1->Y | rise_transition | B21B10A21 at 205 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.643 V, 46.01 C, 38.26 ps, 6.037 fF); B20B10A21 at 2 points: 0.895 to 0.9 V, -40 to -40 C, 307 to 320 ps, 0.72 to 0.7506 fF (median 0.897 V, -40 C, 313.5 ps, 0.7353 fF); B20B11A21 at 2 points: 0.895 to 0.9 V, 125 to 125 C, 307 to 320 ps, 0.72 to 0.7506 fF (median 0.897 V, 125 C, 313.5 ps, 0.7353 fF) |
| AOI22x1_ASAP7_75t_SL | A1->Y | fall_transition | B21B10A21 at 202 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.641 V, 43.01 C, 37.49 ps, 6.227 fF); B20B10A21 at 7 points: 0.8 to 0.9 V, -40 to 125 C, 240.1 to 320 ps, 0.72 to 2.733 fF (median 0.895 V, 88.74 C, 307 ps, 0.7506 fF); B20B11A21 nowhere |
| MAJIxp5_ASAP7_75t_R | B->Y | cell_rise | C0A1 at 204 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.641 V, 41.94 C, 42.42 ps, 2.713 fF); C1A0 at 5 points: 0.744 to 0.9 V, -40 to 125 C, 5 to 5.359 ps, 22.1 to 23.04 fF (median 0.895 V, -40 C, 5.212 ps, 22.32 fF) |
| MAJIxp5_ASAP7_75t_R | B->Y | cell_fall | C1A0 at 191 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.66 V, 50 C, 41.03 ps, 2.618 fF); C0A1 at 18 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.447 V, -40 C, 20.48 ps, 22.1 fF) |
| MAJIxp5_ASAP7_75t_R | B->Y | rise_transition | C0A1 at 125 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.639 V, 45.12 C, 77.38 ps, 1.092 fF); C1A0 at 84 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.677 V, 28.39 C, 20.75 ps, 10.22 fF) |
| MAJIxp5_ASAP7_75t_R | B->Y | fall_transition | C1A0 at 140 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.649 V, 50 C, 73.6 ps, 1.247 fF); C0A1 at 69 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 2.066 to 23.04 fF (median 0.632 V, 25 C, 20.54 ps, 12.51 fF) |
| MAJIxp5_ASAP7_75t_R | C->Y | cell_rise | B1A0 at 137 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.646 V, 48.42 C, 47.7 ps, 6.078 fF); B0A1 at 72 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 10.16 fF (median 0.667 V, 30.02 C, 15.89 ps, 1.07 fF) |
| MAJIxp5_ASAP7_75t_R | C->Y | cell_fall | B0A1 at 191 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.634 V, 30.84 C, 36.02 ps, 3.569 fF); B1A0 at 18 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 3.121 fF (median 0.816 V, 100 C, 234.2 ps, 0.7367 fF) |
| MAJIxp5_ASAP7_75t_R | C->Y | rise_transition | B0A1 at 149 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.629 V, 50 C, 43.72 ps, 1.4 fF); B1A0 at 60 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 4.957 to 23.04 fF (median 0.704 V, 23.88 C, 33.72 ps, 15.49 fF) |
| MAJIxp5_ASAP7_75t_R | C->Y | fall_transition | B1A0 at 145 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 11.7 fF (median 0.642 V, 50 C, 47.7 ps, 1.392 fF); B0A1 at 64 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.67 V, 19.91 C, 27.69 ps, 15.49 fF) |
| MAJIxp5_ASAP7_75t_R | A->Y | cell_rise | B1C0 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.649 V, 40.39 C, 40.57 ps, 2.864 fF); B0C1 nowhere |
| MAJIxp5_ASAP7_75t_R | A->Y | cell_fall | B0C1 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.649 V, 40.39 C, 40.57 ps, 2.864 fF); B1C0 nowhere |
| MAJIxp5_ASAP7_75t_R | A->Y | rise_transition | B0C1 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.649 V, 40.39 C, 40.57 ps, 2.864 fF); B1C0 nowhere |
| MAJIxp5_ASAP7_75t_R | A->Y | fall_transition | B1C0 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.649 V, 40.39 C, 40.57 ps, 2.864 fF); B0C1 nowhere |
| MAJx2_ASAP7_75t_R | A->Y | cell_rise | B0C1 at 156 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.725 V, 70.52 C, 48.37 ps, 10.72 fF); B1C0 at 52 points: 0.4 to 0.721 V, -40 to 75 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.476 V, -10.92 C, 26.11 ps, 14.42 fF) |
| MAJx2_ASAP7_75t_R | A->Y | cell_fall | B1C0 at 137 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.738 V, 25 C, 36.47 ps, 6.444 fF); B0C1 at 71 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.481 V, 75 C, 44.31 ps, 28.9 fF) |
| MAJx2_ASAP7_75t_R | A->Y | rise_transition | B1C0 at 166 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.692 V, 36.88 C, 44.09 ps, 6.976 fF); B0C1 at 42 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 25.83 to 92.16 fF (median 0.498 V, 48.94 C, 34.46 ps, 70.16 fF) |
| MAJx2_ASAP7_75t_R | A->Y | fall_transition | B0C1 at 189 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.675 V, 47.89 C, 41.1 ps, 9.247 fF); B1C0 at 19 points: 0.4 to 0.654 V, -40 to 125 C, 5 to 320 ps, 28.54 to 92.16 fF (median 0.409 V, 25 C, 36.09 ps, 88.13 fF) |
| MAJx2_ASAP7_75t_R | B->Y | cell_rise | A0C1 at 192 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.674 V, 50 C, 36.82 ps, 12.14 fF); A1C0 at 16 points: 0.4 to 0.523 V, -40 to 25 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.417 V, -39.15 C, 65.49 ps, 4.549 fF) |
| MAJx2_ASAP7_75t_R | B->Y | cell_fall | A1C0 at 193 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.673 V, 45.84 C, 36.31 ps, 11.21 fF); A0C1 at 15 points: 0.4 to 0.527 V, -40 to 125 C, 21.56 to 320 ps, 1.44 to 92.16 fF (median 0.412 V, 20 C, 72.88 ps, 19.24 fF) |
| MAJx2_ASAP7_75t_R | B->Y | rise_transition | A1C0 at 138 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.682 V, 28.98 C, 46.95 ps, 6.485 fF); A0C1 at 70 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.548 V, 50 C, 29.3 ps, 43.31 fF) |
| MAJx2_ASAP7_75t_R | B->Y | fall_transition | A0C1 at 166 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.677 V, 34.64 C, 41.3 ps, 8.796 fF); A1C0 at 42 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.495 V, 50 C, 29.3 ps, 62.68 fF) |
| MAJx2_ASAP7_75t_R | C->Y | cell_rise | A1B0 at 130 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.636 V, 25 C, 40.96 ps, 10.23 fF); A0B1 at 78 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.688 V, 75 C, 39.74 ps, 18.51 fF) |
| MAJx2_ASAP7_75t_R | C->Y | cell_fall | A0B1 at 114 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.62 V, 25.43 C, 47.73 ps, 12.66 fF); A1B0 at 94 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.709 V, 50 C, 15.6 ps, 9.765 fF) |
| MAJx2_ASAP7_75t_R | C->Y | rise_transition | A0B1 at 182 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.614 V, 48.65 C, 28.95 ps, 14.19 fF); A1B0 at 26 points: 0.528 to 0.9 V, -40 to 125 C, 54.96 to 320 ps, 1.44 to 25.21 fF (median 0.795 V, 7.125 C, 214.9 ps, 4.01 fF) |
| MAJx2_ASAP7_75t_R | C->Y | fall_transition | A1B0 at 126 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.596 V, 75 C, 24.15 ps, 18.15 fF); A0B1 at 82 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.706 V, -1.787 C, 90.68 ps, 7.752 fF) |
| MAJx3_ASAP7_75t_R | A->Y | cell_rise | B0C1 at 155 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.721 V, 69.33 C, 42.5 ps, 9.454 fF); B1C0 at 53 points: 0.4 to 0.72 V, -40 to 75 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.479 V, -14.05 C, 31.79 ps, 22.93 fF) |
| MAJx3_ASAP7_75t_R | A->Y | cell_fall | B1C0 at 156 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.699 V, 25 C, 40.02 ps, 6.599 fF); B0C1 at 52 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 4.458 to 92.16 fF (median 0.481 V, 75 C, 42.76 ps, 46.54 fF) |
| MAJx3_ASAP7_75t_R | A->Y | rise_transition | B1C0 at 190 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.676 V, 46.84 C, 40.02 ps, 9.444 fF); B0C1 at 18 points: 0.4 to 0.57 V, -40 to 125 C, 5 to 320 ps, 32.08 to 92.16 fF (median 0.409 V, 31.89 C, 38.99 ps, 81.99 fF) |
| MAJx3_ASAP7_75t_R | A->Y | fall_transition | B0C1 at 199 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.665 V, 43.71 C, 38.99 ps, 10.23 fF); B1C0 at 9 points: 0.4 to 0.433 V, -40 to 125 C, 5 to 320 ps, 66.58 to 92.16 fF (median 0.405 V, -15 C, 228.6 ps, 88.41 fF) |
| MAJx3_ASAP7_75t_R | B->Y | cell_rise | A0C1 at 193 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.671 V, 50 C, 37.94 ps, 11.84 fF); A1C0 at 15 points: 0.4 to 0.553 V, -40 to 25 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.416 V, -40 C, 59.44 ps, 4.209 fF) |
| MAJx3_ASAP7_75t_R | B->Y | cell_fall | A1C0 at 194 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.669 V, 47.47 C, 34.6 ps, 10.88 fF); A0C1 at 14 points: 0.4 to 0.501 V, -40 to 100 C, 16.26 to 320 ps, 1.44 to 92.16 fF (median 0.413 V, 0 C, 134.3 ps, 32.49 fF) |
| MAJx3_ASAP7_75t_R | B->Y | rise_transition | A1C0 at 152 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.663 V, 26.89 C, 38.55 ps, 9.72 fF); A0C1 at 56 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.537 V, 50 C, 52.92 ps, 35.13 fF) |
| MAJx3_ASAP7_75t_R | B->Y | fall_transition | A0C1 at 171 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.649 V, 35.82 C, 33.74 ps, 11.84 fF); A1C0 at 37 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.687 V, 50 C, 129.6 ps, 6.348 fF) |
| MAJx3_ASAP7_75t_R | C->Y | cell_rise | A1B0 at 145 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.644 V, 25 C, 38.76 ps, 10.99 fF); A0B1 at 63 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.673 V, 75 C, 55.67 ps, 14.69 fF) |
| MAJx3_ASAP7_75t_R | C->Y | cell_fall | A0B1 at 127 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.64 V, 38.35 C, 44.64 ps, 16.5 fF); A1B0 at 81 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.676 V, 50 C, 21.18 ps, 7.221 fF) |
| MAJx3_ASAP7_75t_R | C->Y | rise_transition | A0B1 at 154 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.597 V, 59.3 C, 29.93 ps, 12.8 fF); A1B0 at 54 points: 0.449 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.737 V, -15 C, 114.8 ps, 8.798 fF) |
| MAJx3_ASAP7_75t_R | C->Y | fall_transition | A1B0 at 106 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.558 V, 75 C, 24.49 ps, 7.475 fF); A0B1 at 102 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.708 V, 0 C, 72.11 ps, 14.53 fF) |
| MAJIxp5_ASAP7_75t_L | B->Y | cell_rise | C0A1 at 201 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.647 V, 38.34 C, 42.84 ps, 2.62 fF); C1A0 at 7 points: 0.582 to 0.9 V, -40 to 125 C, 5 to 15.59 ps, 19.45 to 23.04 fF (median 0.895 V, 57.38 C, 5.212 ps, 22.1 fF) |
| MAJIxp5_ASAP7_75t_L | B->Y | cell_fall | C1A0 at 199 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.653 V, 44.32 C, 43.39 ps, 2.555 fF); C0A1 at 9 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 8.07 ps, 16.28 to 23.04 fF (median 0.649 V, -15 C, 5.212 ps, 22.1 fF) |
| MAJIxp5_ASAP7_75t_L | B->Y | rise_transition | C0A1 at 129 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.637 V, 46.28 C, 62.78 ps, 1.269 fF); C1A0 at 79 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.683 V, 29.8 C, 20.1 ps, 11.12 fF) |
| MAJIxp5_ASAP7_75t_L | B->Y | fall_transition | C1A0 at 143 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.657 V, 50 C, 72.07 ps, 1.332 fF); C0A1 at 65 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.739 to 23.04 fF (median 0.649 V, 25 C, 15.59 ps, 12.26 fF) |
| MAJIxp5_ASAP7_75t_L | C->Y | cell_rise | B1A0 at 136 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.641 V, 48.08 C, 34.85 ps, 6.479 fF); B0A1 at 72 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 9.921 fF (median 0.66 V, 27.94 C, 69.65 ps, 0.8989 fF) |
| MAJIxp5_ASAP7_75t_L | C->Y | cell_fall | B0A1 at 184 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.641 V, 34.11 C, 31.86 ps, 3.846 fF); B1A0 at 24 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 3.58 fF (median 0.694 V, 61.4 C, 201.7 ps, 0.6465 fF) |
| MAJIxp5_ASAP7_75t_L | C->Y | rise_transition | B0A1 at 147 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 9.921 fF (median 0.642 V, 46.17 C, 44.5 ps, 1.424 fF); B1A0 at 61 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 6.914 to 23.04 fF (median 0.681 V, 25 C, 30.49 ps, 16.63 fF) |
| MAJIxp5_ASAP7_75t_L | C->Y | fall_transition | B1A0 at 139 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 9.828 fF (median 0.647 V, 50 C, 50.76 ps, 1.349 fF); B0A1 at 69 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.679 V, 25 C, 25.25 ps, 14.81 fF) |
| MAJIxp5_ASAP7_75t_L | A->Y | cell_rise | B1C0 at 208 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.649 V, 42.82 C, 40.07 ps, 2.892 fF); B0C1 nowhere |
| MAJIxp5_ASAP7_75t_L | A->Y | cell_fall | B0C1 at 208 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.649 V, 42.82 C, 40.07 ps, 2.892 fF); B1C0 nowhere |
| MAJIxp5_ASAP7_75t_L | A->Y | rise_transition | B0C1 at 208 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.649 V, 42.82 C, 40.07 ps, 2.892 fF); B1C0 nowhere |
| MAJIxp5_ASAP7_75t_L | A->Y | fall_transition | B1C0 at 208 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.649 V, 42.82 C, 40.07 ps, 2.892 fF); B0C1 nowhere |
| MAJx2_ASAP7_75t_L | A->Y | cell_rise | B0C1 at 176 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.693 V, 50 C, 45.17 ps, 10.67 fF); B1C0 at 32 points: 0.4 to 0.653 V, -40 to 50 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.453 V, -16.82 C, 16.33 ps, 17.87 fF) |
| MAJx2_ASAP7_75t_L | A->Y | cell_fall | B1C0 at 167 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.691 V, 25 C, 38.52 ps, 7.41 fF); B0C1 at 41 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 5.993 to 92.16 fF (median 0.478 V, 82.68 C, 48.49 ps, 41.13 fF) |
| MAJx2_ASAP7_75t_L | A->Y | rise_transition | B1C0 at 180 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.684 V, 27.97 C, 42.54 ps, 8.231 fF); B0C1 at 28 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 33.03 to 92.16 fF (median 0.466 V, 57.86 C, 28.09 ps, 76.85 fF) |
| MAJx2_ASAP7_75t_L | A->Y | fall_transition | B0C1 at 196 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.666 V, 46.61 C, 40.8 ps, 9.979 fF); B1C0 at 12 points: 0.4 to 0.513 V, -40 to 125 C, 5 to 320 ps, 71.07 to 92.16 fF (median 0.405 V, 5.302 C, 12.57 ps, 88.41 fF) |
| MAJx2_ASAP7_75t_L | B->Y | cell_rise | A0C1 at 206 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.654 V, 46.46 C, 40.41 ps, 11.51 fF); A1C0 at 2 points: 0.427 to 0.466 V, -40 to -40 C, 7.365 to 17.76 ps, 2.771 to 12.25 fF (median 0.447 V, -40 C, 12.56 ps, 7.512 fF) |
| MAJx2_ASAP7_75t_L | B->Y | cell_fall | A1C0 at 208 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.652 V, 42.78 C, 39.85 ps, 11.51 fF); A0C1 nowhere |
| MAJx2_ASAP7_75t_L | B->Y | rise_transition | A1C0 at 145 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.668 V, 25 C, 57.46 ps, 8.383 fF); A0C1 at 63 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.526 V, 75 C, 17.68 ps, 46.34 fF) |
| MAJx2_ASAP7_75t_L | B->Y | fall_transition | A0C1 at 171 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.654 V, 43.75 C, 44.56 ps, 10.81 fF); A1C0 at 37 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.65 V, 35.6 C, 14.04 ps, 43.4 fF) |
| MAJx2_ASAP7_75t_L | C->Y | cell_rise | A1B0 at 111 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.63 V, 0 C, 27.42 ps, 8.245 fF); A0B1 at 97 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.665 V, 75 C, 82.22 ps, 16.27 fF) |
| MAJx2_ASAP7_75t_L | C->Y | cell_fall | A1B0 at 110 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.669 V, 50 C, 78.15 ps, 11.37 fF); A0B1 at 98 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.62 V, 25 C, 28.87 ps, 11.71 fF) |
| MAJx2_ASAP7_75t_L | C->Y | rise_transition | A0B1 at 174 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.632 V, 50 C, 27.07 ps, 14.19 fF); A1B0 at 34 points: 0.422 to 0.9 V, -40 to 125 C, 79.39 to 320 ps, 1.44 to 92.16 fF (median 0.728 V, 0 C, 200.7 ps, 5.828 fF) |
| MAJx2_ASAP7_75t_L | C->Y | fall_transition | A1B0 at 155 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.648 V, 50 C, 24.69 ps, 11.33 fF); A0B1 at 53 points: 0.4 to 0.9 V, -40 to 125 C, 5.664 to 320 ps, 1.44 to 92.16 fF (median 0.651 V, -15 C, 166.9 ps, 12.18 fF) |
| MAJx3_ASAP7_75t_L | A->Y | cell_rise | B0C1 at 182 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.69 V, 50 C, 42.28 ps, 9.652 fF); B1C0 at 26 points: 0.4 to 0.573 V, -40 to 48.26 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.429 V, -32.67 C, 18.44 ps, 32.11 fF) |
| MAJx3_ASAP7_75t_L | A->Y | cell_fall | B1C0 at 183 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.676 V, 25 C, 40.86 ps, 8.426 fF); B0C1 at 25 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 25.37 to 92.16 fF (median 0.455 V, 91.61 C, 29.64 ps, 73.01 fF) |
| MAJx3_ASAP7_75t_L | A->Y | rise_transition | B1C0 at 198 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.665 V, 46.85 C, 40.74 ps, 10.04 fF); B0C1 at 10 points: 0.4 to 0.509 V, -40 to 125 C, 5 to 320 ps, 69.26 to 92.16 fF (median 0.405 V, -7.5 C, 12.74 ps, 88.41 fF) |
| MAJx3_ASAP7_75t_L | A->Y | fall_transition | B0C1 at 208 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.65 V, 43.64 C, 39.94 ps, 11.53 fF); B1C0 nowhere |
| MAJx3_ASAP7_75t_L | B->Y | cell_rise | A0C1 at 207 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.652 V, 42.55 C, 40.51 ps, 11.67 fF); A1C0 at 1 points: 0.438 to 0.438 V, -40 to -40 C, 23.17 to 23.17 ps, 2.057 to 2.057 fF (median 0.438 V, -40 C, 23.17 ps, 2.057 fF) |
| MAJx3_ASAP7_75t_L | B->Y | cell_fall | A1C0 at 208 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.649 V, 40.97 C, 39.74 ps, 11.43 fF); A0C1 nowhere |
| MAJx3_ASAP7_75t_L | B->Y | rise_transition | A1C0 at 148 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.654 V, 25 C, 45.36 ps, 12.74 fF); A0C1 at 60 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.627 V, 77.61 C, 18.74 ps, 3.883 fF) |
| MAJx3_ASAP7_75t_L | B->Y | fall_transition | A0C1 at 166 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.635 V, 40.97 C, 37.45 ps, 15.35 fF); A1C0 at 42 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.721 V, 42.52 C, 83.73 ps, 3.149 fF) |
| MAJx3_ASAP7_75t_L | C->Y | cell_rise | A1B0 at 125 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.63 V, 20.65 C, 26.26 ps, 10.55 fF); A0B1 at 83 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.682 V, 75.95 C, 103.1 ps, 16.05 fF) |
| MAJx3_ASAP7_75t_L | C->Y | cell_fall | A0B1 at 113 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.666 V, 25 C, 26.96 ps, 12.3 fF); A1B0 at 95 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.631 V, 55.23 C, 91.56 ps, 9.428 fF) |
| MAJx3_ASAP7_75t_L | C->Y | rise_transition | A0B1 at 160 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.622 V, 50 C, 28.21 ps, 10.87 fF); A1B0 at 48 points: 0.486 to 0.9 V, -40 to 125 C, 5.212 to 320 ps, 1.44 to 92.16 fF (median 0.734 V, -15 C, 174.8 ps, 15.15 fF) |
| MAJx3_ASAP7_75t_L | C->Y | fall_transition | A1B0 at 153 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.636 V, 60.74 C, 32.2 ps, 7.549 fF); A0B1 at 55 points: 0.413 to 0.9 V, -40 to 125 C, 5 to 320 ps, 2.212 to 92.16 fF (median 0.67 V, -14.38 C, 104.9 ps, 24.18 fF) |
| MAJIxp5_ASAP7_75t_SL | B->Y | cell_rise | C0A1 at 202 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.643 V, 43.28 C, 42.67 ps, 2.684 fF); C1A0 at 6 points: 0.505 to 0.9 V, -40 to 125 C, 5 to 11.5 ps, 20.35 to 23.04 fF (median 0.895 V, 37.02 C, 5.212 ps, 22.1 fF) |
| MAJIxp5_ASAP7_75t_SL | B->Y | cell_fall | C1A0 at 202 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.647 V, 46.64 C, 42.67 ps, 2.684 fF); C0A1 at 6 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 5.212 ps, 22.1 to 23.04 fF (median 0.895 V, -40 C, 5.106 ps, 22.57 fF) |
| MAJIxp5_ASAP7_75t_SL | B->Y | rise_transition | C0A1 at 134 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.637 V, 37.27 C, 56.67 ps, 1.752 fF); C1A0 at 74 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.692 V, 46.64 C, 22.41 ps, 9.867 fF) |
| MAJIxp5_ASAP7_75t_SL | B->Y | fall_transition | C1A0 at 154 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.652 V, 50 C, 71.52 ps, 1.49 fF); C0A1 at 54 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 123.7 ps, 2.65 to 23.04 fF (median 0.634 V, 25 C, 12.89 ps, 12.69 fF) |
| MAJIxp5_ASAP7_75t_SL | C->Y | cell_rise | B1A0 at 131 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.652 V, 25 C, 25.18 ps, 6.427 fF); B0A1 at 77 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.639 V, 50 C, 86.4 ps, 0.9606 fF) |
| MAJIxp5_ASAP7_75t_SL | C->Y | cell_fall | B0A1 at 193 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.667 V, 40.84 C, 33.29 ps, 3.473 fF); B1A0 at 15 points: 0.4 to 0.749 V, -40 to 125 C, 86.4 to 320 ps, 0.36 to 9.724 fF (median 0.562 V, 50 C, 209.6 ps, 0.662 fF) |
| MAJIxp5_ASAP7_75t_SL | C->Y | rise_transition | B0A1 at 152 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.628 V, 50 C, 44.1 ps, 1.5 fF); B1A0 at 56 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 5.467 to 23.04 fF (median 0.696 V, 25 C, 33.25 ps, 15.83 fF) |
| MAJIxp5_ASAP7_75t_SL | C->Y | fall_transition | B1A0 at 142 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 11.97 fF (median 0.643 V, 50 C, 47.33 ps, 1.318 fF); B0A1 at 66 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 4.626 to 23.04 fF (median 0.658 V, 25 C, 27.57 ps, 15.65 fF) |
| MAJIxp5_ASAP7_75t_SL | A->Y | cell_rise | B1C0 at 208 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.65 V, 42.75 C, 39.82 ps, 2.881 fF); B0C1 nowhere |
| MAJIxp5_ASAP7_75t_SL | A->Y | cell_fall | B0C1 at 208 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.65 V, 42.75 C, 39.82 ps, 2.881 fF); B1C0 nowhere |
| MAJIxp5_ASAP7_75t_SL | A->Y | rise_transition | B0C1 at 208 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.65 V, 42.75 C, 39.82 ps, 2.881 fF); B1C0 nowhere |
| MAJIxp5_ASAP7_75t_SL | A->Y | fall_transition | B1C0 at 208 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.65 V, 42.75 C, 39.82 ps, 2.881 fF); B0C1 nowhere |
| MAJx2_ASAP7_75t_SL | A->Y | cell_rise | B0C1 at 195 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.659 V, 50 C, 39.27 ps, 9.769 fF); B1C0 at 13 points: 0.4 to 0.9 V, -40 to 0 C, 5 to 320 ps, 12.1 to 92.16 fF (median 0.421 V, -40 C, 188.6 ps, 64.86 fF) |
| MAJx2_ASAP7_75t_SL | A->Y | cell_fall | B1C0 at 183 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.656 V, 25 C, 32.04 ps, 8.706 fF); B0C1 at 25 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 20.82 to 92.16 fF (median 0.55 V, 100 C, 124.6 ps, 57.01 fF) |
| MAJx2_ASAP7_75t_SL | A->Y | rise_transition | B1C0 at 194 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.669 V, 50 C, 42.3 ps, 9.653 fF); B0C1 at 14 points: 0.4 to 0.624 V, -40 to 100 C, 5 to 320 ps, 36.01 to 92.16 fF (median 0.433 V, -0.09644 C, 26.9 ps, 76.1 fF) |
| MAJx2_ASAP7_75t_SL | A->Y | fall_transition | B0C1 at 206 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.653 V, 48.21 C, 41.13 ps, 11.22 fF); B1C0 at 2 points: 0.4 to 0.405 V, -40 to -40 C, 5 to 5.212 ps, 88.41 to 92.16 fF (median 0.403 V, -40 C, 5.106 ps, 90.28 fF) |
| MAJx2_ASAP7_75t_SL | B->Y | cell_rise | A0C1 at 208 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.649 V, 41.98 C, 39.73 ps, 11.48 fF); A1C0 nowhere |
| MAJx2_ASAP7_75t_SL | B->Y | cell_fall | A1C0 at 208 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.649 V, 41.98 C, 39.73 ps, 11.48 fF); A0C1 nowhere |
| MAJx2_ASAP7_75t_SL | B->Y | rise_transition | A1C0 at 149 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.653 V, 25 C, 61.71 ps, 10.3 fF); A0C1 at 59 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.628 V, 92.27 C, 11.01 ps, 21.11 fF) |
| MAJx2_ASAP7_75t_SL | B->Y | fall_transition | A0C1 at 177 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.653 V, 25.07 C, 52.54 ps, 12.32 fF); A1C0 at 31 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.543 V, 75 C, 9.326 ps, 3.317 fF) |
| MAJx2_ASAP7_75t_SL | C->Y | cell_rise | A0B1 at 119 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.614 V, 75 C, 41.17 ps, 13.79 fF); A1B0 at 89 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.71 V, 0 C, 36.73 ps, 8.743 fF) |
| MAJx2_ASAP7_75t_SL | C->Y | cell_fall | A1B0 at 126 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.623 V, 73.95 C, 57.21 ps, 10.31 fF); A0B1 at 82 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.723 V, 0.1293 C, 19.42 ps, 13.69 fF) |
| MAJx2_ASAP7_75t_SL | C->Y | rise_transition | A0B1 at 185 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.653 V, 50 C, 30.45 ps, 12.27 fF); A1B0 at 23 points: 0.4 to 0.9 V, -40 to 100 C, 131.4 to 320 ps, 1.44 to 92.16 fF (median 0.642 V, -11.21 C, 250.5 ps, 7.002 fF) |
| MAJx2_ASAP7_75t_SL | C->Y | fall_transition | A1B0 at 191 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.665 V, 50 C, 32.09 ps, 10.82 fF); A0B1 at 17 points: 0.4 to 0.9 V, -40 to 72.9 C, 71.46 to 320 ps, 1.44 to 92.16 fF (median 0.577 V, -19.6 C, 250.5 ps, 21.02 fF) |
| MAJx3_ASAP7_75t_SL | A->Y | cell_rise | B0C1 at 196 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.659 V, 50 C, 40.34 ps, 10.11 fF); B1C0 at 12 points: 0.4 to 0.9 V, -40 to -15 C, 5 to 320 ps, 15.02 to 92.16 fF (median 0.43 V, -40 C, 39.58 ps, 72.79 fF) |
| MAJx3_ASAP7_75t_SL | A->Y | cell_fall | B1C0 at 197 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.656 V, 25 C, 36.9 ps, 10.23 fF); B0C1 at 11 points: 0.4 to 0.9 V, 62.4 to 125 C, 5 to 320 ps, 44.57 to 92.16 fF (median 0.406 V, 125 C, 277.3 ps, 88.41 fF) |
| MAJx3_ASAP7_75t_SL | A->Y | rise_transition | B1C0 at 206 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.655 V, 45.02 C, 41.2 ps, 11.35 fF); B0C1 at 2 points: 0.4 to 0.405 V, -40 to -40 C, 5 to 5.212 ps, 88.41 to 92.16 fF (median 0.403 V, -40 C, 5.106 ps, 90.28 fF) |
| MAJx3_ASAP7_75t_SL | A->Y | fall_transition | B0C1 at 208 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.651 V, 41.59 C, 40.34 ps, 11.65 fF); B1C0 nowhere |
| MAJx3_ASAP7_75t_SL | B->Y | cell_rise | A0C1 at 208 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.65 V, 43.56 C, 40.23 ps, 11.45 fF); A1C0 nowhere |
| MAJx3_ASAP7_75t_SL | B->Y | cell_fall | A1C0 at 208 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.65 V, 43.56 C, 40.23 ps, 11.45 fF); A0C1 nowhere |
| MAJx3_ASAP7_75t_SL | B->Y | rise_transition | A1C0 at 146 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.65 V, 25 C, 51.91 ps, 16.18 fF); A0C1 at 62 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.648 V, 75 C, 12.97 ps, 2.969 fF) |
| MAJx3_ASAP7_75t_SL | B->Y | fall_transition | A0C1 at 169 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.646 V, 40.93 C, 49.83 ps, 17.49 fF); A1C0 at 39 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.66 V, 46.18 C, 9.32 ps, 2.304 fF) |
| MAJx3_ASAP7_75t_SL | C->Y | cell_rise | A0B1 at 104 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.601 V, 75 C, 51.79 ps, 11.26 fF); A1B0 at 104 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.733 V, 0 C, 28.49 ps, 12.09 fF) |
| MAJx3_ASAP7_75t_SL | C->Y | cell_fall | A1B0 at 110 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.585 V, 51.21 C, 65.62 ps, 13.56 fF); A0B1 at 98 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.747 V, 25 C, 22.08 ps, 9.831 fF) |
| MAJx3_ASAP7_75t_SL | C->Y | rise_transition | A0B1 at 185 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.653 V, 50 C, 30.36 ps, 11.8 fF); A1B0 at 23 points: 0.4 to 0.9 V, -40 to 88.97 C, 57.94 to 320 ps, 1.44 to 92.16 fF (median 0.62 V, -15 C, 262.8 ps, 10.88 fF) |
| MAJx3_ASAP7_75t_SL | C->Y | fall_transition | A1B0 at 190 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.652 V, 50 C, 36.19 ps, 9.79 fF); A0B1 at 18 points: 0.401 to 0.9 V, -40 to 52.42 C, 5 to 320 ps, 6.198 to 92.16 fF (median 0.617 V, -37.12 C, 153.1 ps, 57.2 fF) |

## Operating points and dips

A run (one point on one side state) whose plain start fails (no operating point, an output more than 10 % of the supply off its rail, or a source past 1 mA) goes through its cell's start aids in a fixed order; one that no aid starts stays failed. A run of a file of format version 1 records only the warm start, as aid warm with the temperature that it came from. Failed runs are those of the fitted points, playback and the fine-step check. Pins with neither are not listed.

| cell | pin | failed runs | runs started by an aid | aids | runs that no aid started |
|---|---|---|---|---|---|
| AOI22x1_ASAP7_75t_R | B2 | 0 | 3 | warm 25 3 | 0 |
| AOI22x1_ASAP7_75t_R | B1 | 3 | 6 | warm 25 6 | 2 |
| AOI22x1_ASAP7_75t_R | A2 | 2 | 5 | warm 25 5 | 2 |
| AOI22x1_ASAP7_75t_R | A1 | 5 | 6 | warm 25 6 | 5 |
| XOR2x2_ASAP7_75t_R | A | 0 | 2 | warm 25 2 | 0 |
| MAJx2_ASAP7_75t_R | B | 0 | 2 | warm 25 2 | 0 |
| MAJx2_ASAP7_75t_R | C | 0 | 1 | warm 25 1 | 0 |

An output dipped where it crossed a threshold and turned back before its edge; its delay and slew are taken at the last crossings. The deepest dip is in percent of the supply, from the output's starting level. Arcs with no dip, and arcs of runs that recorded none, are not listed.

| cell | arc | points | deepest dip (%) | at |
|---|---|---|---|---|
| XOR2xp5_ASAP7_75t_R | B->Y:pos | 7 | 13.9 | 0.4 V, -40 C, 5 ps, 0.36 fF |
| XOR2x1_ASAP7_75t_R | B->Y:pos | 7 | 14.2 | 0.4 V, -40 C, 5 ps, 0.72 fF |
| XOR2xp5_ASAP7_75t_L | B->Y:pos | 1 | 10.3 | 0.4 V, -40 C, 5 ps, 0.36 fF |
| XOR2x1_ASAP7_75t_L | B->Y:pos | 3 | 10.7 | 0.4 V, -40 C, 5 ps, 0.72 fF |

## Sources

Each cell's surfaces come from `build/surfaces/` where it holds them, and from the committed baseline otherwise. An input that differs is one of the seven cache-key inputs of the run that made the surfaces, against this machine's.

| cell | process | source | run | commit | inputs that differ from this machine |
|---|---|---|---|---|---|
| BUFx2_ASAP7_75t_R | ff | baseline `baselines/full/ff/R/BUFx2_ASAP7_75t_R.npz` | full on ff at 2d8d10c59edc, 2026-12-21 05:40 UTC | 2d8d10c59edc | deck, measure |
| BUFx3_ASAP7_75t_R | ff | baseline `baselines/full/ff/R/BUFx3_ASAP7_75t_R.npz` | full on ff at 2d8d10c59edc, 2026-12-21 05:40 UTC | 2d8d10c59edc | deck, measure |
| BUFx4_ASAP7_75t_R | ff | baseline `baselines/full/ff/R/BUFx4_ASAP7_75t_R.npz` | full on ff at 2d8d10c59edc, 2026-12-21 05:40 UTC | 2d8d10c59edc | deck, measure |
| BUFx4f_ASAP7_75t_R | ff | baseline `baselines/full/ff/R/BUFx4f_ASAP7_75t_R.npz` | full on ff at 2d8d10c59edc, 2026-12-21 05:40 UTC | 2d8d10c59edc | deck, measure |
| BUFx5_ASAP7_75t_R | ff | baseline `baselines/full/ff/R/BUFx5_ASAP7_75t_R.npz` | full on ff at 2d8d10c59edc, 2026-12-21 05:40 UTC | 2d8d10c59edc | deck, measure |
| BUFx6f_ASAP7_75t_R | ff | baseline `baselines/full/ff/R/BUFx6f_ASAP7_75t_R.npz` | full on ff at 2d8d10c59edc, 2026-12-21 05:40 UTC | 2d8d10c59edc | deck, measure |
| BUFx8_ASAP7_75t_R | ff | baseline `baselines/full/ff/R/BUFx8_ASAP7_75t_R.npz` | full on ff at 2d8d10c59edc, 2026-12-21 05:40 UTC | 2d8d10c59edc | deck, measure |
| BUFx2_ASAP7_75t_L | ff | baseline `baselines/full/ff/L/BUFx2_ASAP7_75t_L.npz` | full on ff at 2d8d10c59edc, 2026-12-21 05:40 UTC | 2d8d10c59edc | deck, measure |
| BUFx3_ASAP7_75t_L | ff | baseline `baselines/full/ff/L/BUFx3_ASAP7_75t_L.npz` | full on ff at 2d8d10c59edc, 2026-12-21 05:40 UTC | 2d8d10c59edc | deck, measure |
| BUFx4_ASAP7_75t_L | ff | baseline `baselines/full/ff/L/BUFx4_ASAP7_75t_L.npz` | full on ff at 2d8d10c59edc, 2026-12-21 05:40 UTC | 2d8d10c59edc | deck, measure |
| BUFx4f_ASAP7_75t_L | ff | baseline `baselines/full/ff/L/BUFx4f_ASAP7_75t_L.npz` | full on ff at 2d8d10c59edc, 2026-12-21 05:40 UTC | 2d8d10c59edc | deck, measure |
| BUFx5_ASAP7_75t_L | ff | baseline `baselines/full/ff/L/BUFx5_ASAP7_75t_L.npz` | full on ff at 2d8d10c59edc, 2026-12-21 05:40 UTC | 2d8d10c59edc | deck, measure |
| BUFx6f_ASAP7_75t_L | ff | baseline `baselines/full/ff/L/BUFx6f_ASAP7_75t_L.npz` | full on ff at 2d8d10c59edc, 2026-12-21 05:40 UTC | 2d8d10c59edc | deck, measure |
| BUFx8_ASAP7_75t_L | ff | baseline `baselines/full/ff/L/BUFx8_ASAP7_75t_L.npz` | full on ff at 2d8d10c59edc, 2026-12-21 05:40 UTC | 2d8d10c59edc | deck, measure |
| BUFx2_ASAP7_75t_SL | ff | baseline `baselines/full/ff/SL/BUFx2_ASAP7_75t_SL.npz` | full on ff at 2d8d10c59edc, 2026-12-21 05:40 UTC | 2d8d10c59edc | deck, measure |
| BUFx3_ASAP7_75t_SL | ff | baseline `baselines/full/ff/SL/BUFx3_ASAP7_75t_SL.npz` | full on ff at 2d8d10c59edc, 2026-12-21 05:40 UTC | 2d8d10c59edc | deck, measure |
| BUFx4_ASAP7_75t_SL | ff | baseline `baselines/full/ff/SL/BUFx4_ASAP7_75t_SL.npz` | full on ff at 2d8d10c59edc, 2026-12-21 05:40 UTC | 2d8d10c59edc | deck, measure |
| BUFx4f_ASAP7_75t_SL | ff | baseline `baselines/full/ff/SL/BUFx4f_ASAP7_75t_SL.npz` | full on ff at 2d8d10c59edc, 2026-12-21 05:40 UTC | 2d8d10c59edc | deck, measure |
| BUFx5_ASAP7_75t_SL | ff | baseline `baselines/full/ff/SL/BUFx5_ASAP7_75t_SL.npz` | full on ff at 2d8d10c59edc, 2026-12-21 05:40 UTC | 2d8d10c59edc | deck, measure |
| BUFx6f_ASAP7_75t_SL | ff | baseline `baselines/full/ff/SL/BUFx6f_ASAP7_75t_SL.npz` | full on ff at 2d8d10c59edc, 2026-12-21 05:40 UTC | 2d8d10c59edc | deck, measure |
| BUFx8_ASAP7_75t_SL | ff | baseline `baselines/full/ff/SL/BUFx8_ASAP7_75t_SL.npz` | full on ff at 2d8d10c59edc, 2026-12-21 05:40 UTC | 2d8d10c59edc | deck, measure |
| INVx1_ASAP7_75t_R | ff | baseline `baselines/full/ff/R/INVx1_ASAP7_75t_R.npz` | full on ff at 2d8d10c59edc, 2026-12-21 05:40 UTC | 2d8d10c59edc | deck, measure |
| NAND2xp5_ASAP7_75t_R | ff | baseline `baselines/full/ff/R/NAND2xp5_ASAP7_75t_R.npz` | full on ff at 2d8d10c59edc, 2026-12-21 05:40 UTC | 2d8d10c59edc | deck, measure |
| INVx1_ASAP7_75t_L | ff | baseline `baselines/full/ff/L/INVx1_ASAP7_75t_L.npz` | full on ff at 2d8d10c59edc, 2026-12-21 05:40 UTC | 2d8d10c59edc | deck, measure |
| NAND2xp5_ASAP7_75t_L | ff | baseline `baselines/full/ff/L/NAND2xp5_ASAP7_75t_L.npz` | full on ff at 2d8d10c59edc, 2026-12-21 05:40 UTC | 2d8d10c59edc | deck, measure |
| INVx1_ASAP7_75t_SL | ff | baseline `baselines/full/ff/SL/INVx1_ASAP7_75t_SL.npz` | full on ff at 2d8d10c59edc, 2026-12-21 05:40 UTC | 2d8d10c59edc | deck, measure |
| NAND2xp5_ASAP7_75t_SL | ff | baseline `baselines/full/ff/SL/NAND2xp5_ASAP7_75t_SL.npz` | full on ff at 2d8d10c59edc, 2026-12-21 05:40 UTC | 2d8d10c59edc | deck, measure |
| AOI22xp33_ASAP7_75t_R | ff | baseline `baselines/full/ff/R/AOI22xp33_ASAP7_75t_R.npz` | full AOI22 family on ff at 7209d7b, 2026-12-21 | 7209d7bb42ba | deck, measure |
| AOI22xp5_ASAP7_75t_R | ff | baseline `baselines/full/ff/R/AOI22xp5_ASAP7_75t_R.npz` | full AOI22 family on ff at 7209d7b, 2026-12-21 | 7209d7bb42ba | deck, measure |
| AOI22x1_ASAP7_75t_R | ff | baseline `baselines/full/ff/R/AOI22x1_ASAP7_75t_R.npz` | full on ff at 066a1c5e8b84, 2026-12-21 21:13 UTC | 066a1c5e8b84 | deck, measure |
| AOI22xp33_ASAP7_75t_L | ff | baseline `baselines/full/ff/L/AOI22xp33_ASAP7_75t_L.npz` | full AOI22 family on ff at 7209d7b, 2026-12-21 | 7209d7bb42ba | deck, measure |
| AOI22xp5_ASAP7_75t_L | ff | baseline `baselines/full/ff/L/AOI22xp5_ASAP7_75t_L.npz` | full AOI22 family on ff at 7209d7b, 2026-12-21 | 7209d7bb42ba | deck, measure |
| AOI22x1_ASAP7_75t_L | ff | baseline `baselines/full/ff/L/AOI22x1_ASAP7_75t_L.npz` | full AOI22 family on ff at 7209d7b, 2026-12-21 | 7209d7bb42ba | deck, measure |
| AOI22xp33_ASAP7_75t_SL | ff | baseline `baselines/full/ff/SL/AOI22xp33_ASAP7_75t_SL.npz` | full AOI22 family on ff at 7209d7b, 2026-12-21 | 7209d7bb42ba | deck, measure |
| AOI22xp5_ASAP7_75t_SL | ff | baseline `baselines/full/ff/SL/AOI22xp5_ASAP7_75t_SL.npz` | full AOI22 family on ff at 7209d7b, 2026-12-21 | 7209d7bb42ba | deck, measure |
| AOI22x1_ASAP7_75t_SL | ff | baseline `baselines/full/ff/SL/AOI22x1_ASAP7_75t_SL.npz` | full AOI22 family on ff at 7209d7b, 2026-12-21 | 7209d7bb42ba | deck, measure |
| XOR2xp5_ASAP7_75t_R | ff | baseline `baselines/full/ff/R/XOR2xp5_ASAP7_75t_R.npz` | full on ff at 066a1c5e8b84, 2026-12-21 21:13 UTC | 066a1c5e8b84 | deck, measure |
| XOR2x1_ASAP7_75t_R | ff | baseline `baselines/full/ff/R/XOR2x1_ASAP7_75t_R.npz` | full on ff at 066a1c5e8b84, 2026-12-21 21:13 UTC | 066a1c5e8b84 | deck, measure |
| XOR2x2_ASAP7_75t_R | ff | baseline `baselines/full/ff/R/XOR2x2_ASAP7_75t_R.npz` | full on ff at 5581db3925ae, 2026-12-22 02:56 UTC | 5581db3925ae | deck, measure |
| XOR2xp5_ASAP7_75t_L | ff | baseline `baselines/full/ff/L/XOR2xp5_ASAP7_75t_L.npz` | full on ff at 066a1c5e8b84, 2026-12-21 21:13 UTC | 066a1c5e8b84 | deck, measure |
| XOR2x1_ASAP7_75t_L | ff | baseline `baselines/full/ff/L/XOR2x1_ASAP7_75t_L.npz` | full on ff at 066a1c5e8b84, 2026-12-21 21:13 UTC | 066a1c5e8b84 | deck, measure |
| XOR2x2_ASAP7_75t_L | ff | baseline `baselines/full/ff/L/XOR2x2_ASAP7_75t_L.npz` | full on ff at 5581db3925ae, 2026-12-22 02:56 UTC | 5581db3925ae | deck, measure |
| XOR2xp5_ASAP7_75t_SL | ff | baseline `baselines/full/ff/SL/XOR2xp5_ASAP7_75t_SL.npz` | full XOR2xp5 SL, MAJIxp5 R and XOR2x1 L on ff at 668baaa, 2026-12-21 | 668baaa1aeb1 | deck, measure |
| XOR2x1_ASAP7_75t_SL | ff | baseline `baselines/full/ff/SL/XOR2x1_ASAP7_75t_SL.npz` | full XOR2 family, four cells, on ff at 668baaa, 2026-12-21 | 668baaa1aeb1 | deck, measure |
| XOR2x2_ASAP7_75t_SL | ff | baseline `baselines/full/ff/SL/XOR2x2_ASAP7_75t_SL.npz` | full on ff at 5581db3925ae, 2026-12-22 02:56 UTC | 5581db3925ae | deck, measure |
| MAJIxp5_ASAP7_75t_R | ff | baseline `baselines/full/ff/R/MAJIxp5_ASAP7_75t_R.npz` | full XOR2xp5 SL, MAJIxp5 R and XOR2x1 L on ff at 668baaa, 2026-12-21 | 668baaa1aeb1 | deck, measure |
| MAJx2_ASAP7_75t_R | ff | baseline `baselines/full/ff/R/MAJx2_ASAP7_75t_R.npz` | full on ff at 7979a52812c1, 2026-12-22 07:15 UTC | 7979a52812c1 | deck, measure |
| MAJx3_ASAP7_75t_R | ff | baseline `baselines/full/ff/R/MAJx3_ASAP7_75t_R.npz` | full on ff at 7979a52812c1, 2026-12-22 07:15 UTC | 7979a52812c1 | deck, measure |
| MAJIxp5_ASAP7_75t_L | ff | baseline `baselines/full/ff/L/MAJIxp5_ASAP7_75t_L.npz` | full on ff at 7979a52812c1, 2026-12-22 07:15 UTC | 7979a52812c1 | deck, measure |
| MAJx2_ASAP7_75t_L | ff | baseline `baselines/full/ff/L/MAJx2_ASAP7_75t_L.npz` | full on ff at 7979a52812c1, 2026-12-22 07:15 UTC | 7979a52812c1 | deck, measure |
| MAJx3_ASAP7_75t_L | ff | baseline `baselines/full/ff/L/MAJx3_ASAP7_75t_L.npz` | full on ff at 7979a52812c1, 2026-12-22 07:15 UTC | 7979a52812c1 | deck, measure |
| MAJIxp5_ASAP7_75t_SL | ff | baseline `baselines/full/ff/SL/MAJIxp5_ASAP7_75t_SL.npz` | full on ff at 7979a52812c1, 2026-12-22 07:15 UTC | 7979a52812c1 | deck, measure |
| MAJx2_ASAP7_75t_SL | ff | baseline `baselines/full/ff/SL/MAJx2_ASAP7_75t_SL.npz` | full on ff at 7979a52812c1, 2026-12-22 07:15 UTC | 7979a52812c1 | deck, measure |
| MAJx3_ASAP7_75t_SL | ff | baseline `baselines/full/ff/SL/MAJx3_ASAP7_75t_SL.npz` | full on ff at 7979a52812c1, 2026-12-22 07:15 UTC | 7979a52812c1 | deck, measure |
