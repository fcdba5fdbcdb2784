# Playback of the full set, tt

Made by `cornerwatch report` from the surfaces of the whole set from the baselines at d157861. Each figure is the worst error over points that no fit saw, in bound units (1.0 is 5 % or 2 ps, whichever is larger); an arc past 0.6 is not written.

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
| AOI22xp33_ASAP7_75t_R | A1->Y | negative | 528 | 0.12 | cell_rise | corner 0 (0.4 V, -40 C, 5 ps, 0.36 fF) | 0.12 | 0.11 | 0.10 | 0.11 | DR-4 0.06 | 0 | pass | passed |
| AOI22xp33_ASAP7_75t_R | A2->Y | negative | 480 | 0.24 | cell_fall | sobol 28 (0.885 V, -5.568 C, 126.3 ps, 8.403 fF) | 0.19 | 0.24 | 0.17 | 0.17 | DR-4 0.09 | 0 | pass | passed |
| AOI22xp33_ASAP7_75t_R | B2->Y | negative | 640 | 0.22 | rise_transition | sobol 34 (0.687 V, 123.2 C, 154 ps, 1.257 fF) | 0.18 | 0.11 | 0.22 | 0.17 | DR-4 0.12 | 0 | pass | passed |
| AOI22xp33_ASAP7_75t_R | B1->Y | negative | 528 | 0.13 | rise_transition | sobol 34 (0.688 V, 13.63 C, 145 ps, 1.718 fF) | 0.11 | 0.08 | 0.13 | 0.08 | DR-4 0.08 | 0 | pass | passed |
| AOI22xp5_ASAP7_75t_R | A1->Y | negative | 528 | 0.13 | cell_rise | corner 0 (0.4 V, -40 C, 5 ps, 0.36 fF) | 0.13 | 0.11 | 0.11 | 0.12 | DR-4 0.07 | 0 | pass | passed |
| AOI22xp5_ASAP7_75t_R | A2->Y | negative | 624 | 0.20 | rise_transition | sobol 23 (0.81 V, 117.9 C, 60.85 ps, 0.8602 fF) | 0.14 | 0.15 | 0.20 | 0.15 | DR-4 0.02 | 0 | pass | passed |
| AOI22xp5_ASAP7_75t_R | B2->Y | negative | 640 | 0.17 | cell_rise | sobol 30 (0.408 V, 63.79 C, 97.17 ps, 3.967 fF) | 0.17 | 0.10 | 0.16 | 0.14 | DR-4 0.07 | 0 | pass | passed |
| AOI22xp5_ASAP7_75t_R | B1->Y | negative | 528 | 0.19 | rise_transition | sobol 27 (0.785 V, 6.094 C, 89.91 ps, 0.5501 fF) | 0.15 | 0.10 | 0.19 | 0.19 | DR-4 0.11 | 0 | pass | passed |
| AOI22x1_ASAP7_75t_R | B2->Y | negative | 640 | 0.17 | rise_transition | sobol 4 (0.655 V, 120.5 C, 72.91 ps, 2.391 fF) | 0.12 | 0.09 | 0.17 | 0.11 | DR-4 0.07 | 1 | pass | passed |
| AOI22x1_ASAP7_75t_R | B1->Y | negative | 480 | 0.21 | fall_transition | sobol 40 (0.457 V, 119.7 C, 218.5 ps, 3.477 fF) | 0.13 | 0.16 | 0.17 | 0.21 | DR-4 0.11 | 0 | pass | passed |
| AOI22x1_ASAP7_75t_R | A2->Y | negative | 640 | 0.25 | rise_transition | sobol 38 (0.751 V, 25.88 C, 111 ps, 5.453 fF) | 0.22 | 0.18 | 0.25 | 0.17 | DR-4 0.19 | 0 | pass | passed |
| AOI22x1_ASAP7_75t_R | A1->Y | negative | 624 | 0.13 | fall_transition | sobol 21 (0.601 V, 51.22 C, 75.66 ps, 2.96 fF) | 0.12 | 0.12 | 0.11 | 0.13 | DR-4 0.05 | 0 | pass | passed |
| AOI22xp33_ASAP7_75t_L | A1->Y | negative | 528 | 0.11 | rise_transition | DR-4 (0.459 V, 125 C, 253 ps, 1 fF) | 0.07 | 0.07 | 0.11 | 0.10 | DR-4 0.11 | 0 | pass | passed |
| AOI22xp33_ASAP7_75t_L | A2->Y | negative | 480 | 0.15 | fall_transition | sobol 24 (0.753 V, -22.69 C, 126.8 ps, 2.27 fF) | 0.09 | 0.07 | 0.12 | 0.15 | DR-4 0.04 | 0 | pass | passed |
| AOI22xp33_ASAP7_75t_L | B2->Y | negative | 528 | 0.19 | rise_transition | sobol 37 (0.762 V, 103.9 C, 102.9 ps, 1.115 fF) | 0.11 | 0.12 | 0.19 | 0.11 | DR-4 0.03 | 0 | pass | passed |
| AOI22xp33_ASAP7_75t_L | B1->Y | negative | 480 | 0.13 | fall_transition | corner 14 (0.9 V, 125 C, 320 ps, 0.36 fF) | 0.09 | 0.08 | 0.12 | 0.13 | DR-4 0.07 | 0 | pass | passed |
| AOI22xp5_ASAP7_75t_L | A1->Y | negative | 576 | 0.13 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.36 fF) | 0.12 | 0.07 | 0.08 | 0.13 | DR-4 0.02 | 0 | pass | passed |
| AOI22xp5_ASAP7_75t_L | A2->Y | negative | 384 | 0.26 | fall_transition | DR-4 (0.459 V, 125 C, 253 ps, 1 fF) | 0.11 | 0.13 | 0.22 | 0.26 | DR-4 0.26 | 0 | pass | passed |
| AOI22xp5_ASAP7_75t_L | B2->Y | negative | 528 | 0.14 | cell_fall | sobol 20 (0.434 V, -31.43 C, 142.7 ps, 6.003 fF) | 0.12 | 0.14 | 0.14 | 0.08 | DR-4 0.14 | 0 | pass | passed |
| AOI22xp5_ASAP7_75t_L | B1->Y | negative | 528 | 0.18 | rise_transition | sobol 24 (0.773 V, 4.48 C, 30.26 ps, 0.9123 fF) | 0.13 | 0.07 | 0.18 | 0.12 | DR-4 0.07 | 0 | pass | passed |
| AOI22x1_ASAP7_75t_L | B2->Y | negative | 528 | 0.09 | rise_transition | sobol 16 (0.789 V, 6.424 C, 150.9 ps, 5.876 fF) | 0.08 | 0.07 | 0.09 | 0.08 | DR-4 0.05 | 0 | pass | passed |
| AOI22x1_ASAP7_75t_L | B1->Y | negative | 480 | 0.13 | cell_rise | sobol 46 (0.561 V, 58.84 C, 242.2 ps, 9.77 fF) | 0.13 | 0.07 | 0.09 | 0.12 | DR-4 0.12 | 0 | pass | passed |
| AOI22x1_ASAP7_75t_L | A2->Y | negative | 480 | 0.17 | fall_transition | sobol 26 (0.614 V, 122.3 C, 50.66 ps, 2.053 fF) | 0.17 | 0.09 | 0.17 | 0.17 | DR-4 0.02 | 0 | pass | passed |
| AOI22x1_ASAP7_75t_L | A1->Y | negative | 528 | 0.17 | rise_transition | sobol 4 (0.461 V, -1.2 C, 179.7 ps, 2.157 fF) | 0.08 | 0.06 | 0.17 | 0.09 | DR-4 0.06 | 0 | pass | passed |
| AOI22xp33_ASAP7_75t_SL | A1->Y | negative | 336 | 0.10 | cell_fall | sobol 16 (0.695 V, -13.4 C, 245 ps, 1.539 fF) | 0.06 | 0.10 | 0.08 | 0.10 | DR-4 0.03 | 0 | pass | passed |
| AOI22xp33_ASAP7_75t_SL | A2->Y | negative | 432 | 0.13 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.36 fF) | 0.08 | 0.09 | 0.09 | 0.13 | DR-4 0.03 | 0 | pass | passed |
| AOI22xp33_ASAP7_75t_SL | B2->Y | negative | 432 | 0.18 | fall_transition | sobol 31 (0.79 V, 33.5 C, 36.37 ps, 0.6305 fF) | 0.07 | 0.09 | 0.14 | 0.18 | DR-4 0.04 | 0 | pass | passed |
| AOI22xp33_ASAP7_75t_SL | B1->Y | negative | 480 | 0.12 | fall_transition | corner 14 (0.9 V, 125 C, 320 ps, 0.36 fF) | 0.07 | 0.09 | 0.10 | 0.12 | DR-4 0.09 | 0 | pass | passed |
| AOI22xp5_ASAP7_75t_SL | A1->Y | negative | 432 | 0.15 | rise_transition | sobol 20 (0.708 V, -18.86 C, 161.7 ps, 0.4546 fF) | 0.08 | 0.05 | 0.15 | 0.13 | DR-4 0.01 | 0 | pass | passed |
| AOI22xp5_ASAP7_75t_SL | A2->Y | negative | 528 | 0.12 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.36 fF) | 0.05 | 0.06 | 0.06 | 0.12 | DR-4 0.03 | 0 | pass | passed |
| AOI22xp5_ASAP7_75t_SL | B2->Y | negative | 432 | 0.19 | rise_transition | sobol 10 (0.73 V, 5.06 C, 52.43 ps, 1.005 fF) | 0.11 | 0.08 | 0.19 | 0.11 | DR-4 0.03 | 0 | pass | passed |
| AOI22xp5_ASAP7_75t_SL | B1->Y | negative | 432 | 0.12 | cell_rise | sobol 9 (0.685 V, 118 C, 157.6 ps, 14.8 fF) | 0.12 | 0.10 | 0.09 | 0.12 | DR-4 0.03 | 0 | pass | passed |
| AOI22x1_ASAP7_75t_SL | B2->Y | negative | 384 | 0.14 | cell_fall | sobol 13 (0.538 V, 95.16 C, 111.9 ps, 13.24 fF) | 0.07 | 0.14 | 0.13 | 0.13 | DR-4 0.04 | 0 | pass | passed |
| AOI22x1_ASAP7_75t_SL | B1->Y | negative | 432 | 0.13 | fall_transition | sobol 6 (0.594 V, 96.73 C, 169.7 ps, 16.95 fF) | 0.08 | 0.11 | 0.12 | 0.13 | DR-4 0.02 | 0 | pass | passed |
| AOI22x1_ASAP7_75t_SL | A2->Y | negative | 480 | 0.13 | cell_rise | sobol 1 (0.696 V, 113.3 C, 96.4 ps, 9.86 fF) | 0.13 | 0.12 | 0.09 | 0.12 | DR-4 0.03 | 0 | pass | passed |
| AOI22x1_ASAP7_75t_SL | A1->Y | negative | 576 | 0.12 | fall_transition | sobol 31 (0.856 V, 88.74 C, 240.1 ps, 2.733 fF) | 0.10 | 0.06 | 0.12 | 0.12 | DR-4 0.06 | 0 | pass | passed |
| XOR2xp5_ASAP7_75t_R | A->Y:pos | positive | 528 | 0.12 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.36 fF) | 0.05 | 0.07 | 0.08 | 0.12 | - | 0 | pass | passed |
| XOR2xp5_ASAP7_75t_R | A->Y:neg | negative | 528 | 0.25 | rise_transition | sobol 34 (0.567 V, 39.09 C, 153.3 ps, 2.08 fF) | 0.15 | 0.10 | 0.25 | 0.09 | - | 0 | pass | passed |
| XOR2xp5_ASAP7_75t_R | B->Y:pos | positive | 528 | 0.13 | fall_transition | corner 14 (0.9 V, 125 C, 320 ps, 0.36 fF) | 0.05 | 0.07 | 0.09 | 0.13 | - | 0 | pass | passed |
| XOR2xp5_ASAP7_75t_R | B->Y:neg | negative | 528 | 0.17 | cell_fall | sobol 27 (0.737 V, 81.78 C, 166.2 ps, 15.81 fF) | 0.16 | 0.17 | 0.11 | 0.15 | - | 0 | pass | passed |
| XOR2x1_ASAP7_75t_R | A->Y:pos | positive | 528 | 0.20 | fall_transition | sobol 45 (0.489 V, -2.045 C, 170.4 ps, 2.48 fF) | 0.08 | 0.08 | 0.08 | 0.20 | - | 0 | pass | passed |
| XOR2x1_ASAP7_75t_R | A->Y:neg | negative | 528 | 0.21 | cell_rise | corner 0 (0.4 V, -40 C, 5 ps, 0.72 fF) | 0.21 | 0.14 | 0.10 | 0.15 | - | 0 | pass | passed |
| XOR2x1_ASAP7_75t_R | B->Y:pos | positive | 528 | 0.11 | fall_transition | corner 0 (0.4 V, -40 C, 5 ps, 0.72 fF) | 0.08 | 0.06 | 0.07 | 0.11 | - | 0 | pass | passed |
| XOR2x1_ASAP7_75t_R | B->Y:neg | negative | 528 | 0.20 | cell_rise | corner 0 (0.4 V, -40 C, 5 ps, 0.72 fF) | 0.20 | 0.15 | 0.16 | 0.16 | - | 0 | pass | passed |
| XOR2x2_ASAP7_75t_R | B->Y:pos | positive | 384 | 0.15 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 1.44 fF) | 0.12 | 0.12 | 0.12 | 0.15 | - | 0 | pass | passed |
| XOR2x2_ASAP7_75t_R | B->Y:neg | negative | 384 | 0.12 | cell_fall | corner 3 (0.4 V, -40 C, 320 ps, 92.16 fF) | 0.12 | 0.12 | 0.06 | 0.06 | - | 0 | pass | passed |
| XOR2x2_ASAP7_75t_R | A->Y:pos | positive | 384 | 0.10 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 1.44 fF) | 0.06 | 0.07 | 0.09 | 0.10 | - | 0 | pass | passed |
| XOR2x2_ASAP7_75t_R | A->Y:neg | negative | 384 | 0.09 | cell_fall | sobol 6 (0.514 V, 86.94 C, 80.43 ps, 2.33 fF) | 0.06 | 0.09 | 0.06 | 0.07 | - | 0 | pass | passed |
| XOR2xp5_ASAP7_75t_L | A->Y:pos | positive | 528 | 0.27 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.36 fF) | 0.04 | 0.04 | 0.16 | 0.27 | - | 0 | pass | passed |
| XOR2xp5_ASAP7_75t_L | A->Y:neg | negative | 528 | 0.15 | fall_transition | sobol 11 (0.426 V, -36.16 C, 247.4 ps, 4.637 fF) | 0.12 | 0.06 | 0.11 | 0.15 | - | 0 | pass | passed |
| XOR2xp5_ASAP7_75t_L | B->Y:pos | positive | 384 | 0.27 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.36 fF) | 0.06 | 0.07 | 0.16 | 0.27 | - | 0 | pass | passed |
| XOR2xp5_ASAP7_75t_L | B->Y:neg | negative | 384 | 0.20 | cell_fall | sobol 32 (0.511 V, -4.261 C, 98.88 ps, 6.147 fF) | 0.12 | 0.20 | 0.20 | 0.11 | - | 0 | pass | passed |
| XOR2x1_ASAP7_75t_L | A->Y:pos | positive | 576 | 0.23 | fall_transition | corner 6 (0.4 V, 125 C, 320 ps, 0.72 fF) | 0.04 | 0.04 | 0.15 | 0.23 | - | 0 | pass | passed |
| XOR2x1_ASAP7_75t_L | A->Y:neg | negative | 576 | 0.12 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.72 fF) | 0.06 | 0.06 | 0.09 | 0.12 | - | 0 | pass | passed |
| XOR2x1_ASAP7_75t_L | B->Y:pos | positive | 528 | 0.24 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.72 fF) | 0.05 | 0.05 | 0.17 | 0.24 | - | 0 | pass | passed |
| XOR2x1_ASAP7_75t_L | B->Y:neg | negative | 528 | 0.13 | cell_fall | sobol 18 (0.77 V, -32.93 C, 145.7 ps, 22.52 fF) | 0.08 | 0.13 | 0.13 | 0.13 | - | 0 | pass | passed |
| XOR2x2_ASAP7_75t_L | B->Y:pos | positive | 432 | 0.09 | cell_fall | sobol 11 (0.9 V, -20.14 C, 7.976 ps, 68.97 fF) | 0.06 | 0.09 | 0.05 | 0.06 | - | 0 | pass | passed |
| XOR2x2_ASAP7_75t_L | B->Y:neg | negative | 432 | 0.09 | cell_fall | sobol 4 (0.852 V, 116.2 C, 230 ps, 18.12 fF) | 0.06 | 0.09 | 0.02 | 0.03 | - | 0 | pass | passed |
| XOR2x2_ASAP7_75t_L | A->Y:pos | positive | 336 | 0.10 | fall_transition | sobol 33 (0.547 V, 53.85 C, 72.53 ps, 2.866 fF) | 0.08 | 0.06 | 0.05 | 0.10 | - | 0 | pass | passed |
| XOR2x2_ASAP7_75t_L | A->Y:neg | negative | 336 | 0.08 | cell_fall | sobol 22 (0.604 V, -35.67 C, 39.71 ps, 3.135 fF) | 0.04 | 0.08 | 0.04 | 0.05 | - | 0 | pass | passed |
| XOR2xp5_ASAP7_75t_SL | A->Y:pos | positive | 528 | 0.32 | fall_transition | corner 14 (0.9 V, 125 C, 320 ps, 0.36 fF) | 0.04 | 0.06 | 0.23 | 0.32 | - | 0 | pass | passed |
| XOR2xp5_ASAP7_75t_SL | A->Y:neg | negative | 528 | 0.22 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.36 fF) | 0.06 | 0.04 | 0.11 | 0.22 | - | 0 | pass | passed |
| XOR2xp5_ASAP7_75t_SL | B->Y:pos | positive | 528 | 0.44 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.36 fF) | 0.05 | 0.04 | 0.32 | 0.44 | - | 0 | pass | passed |
| XOR2xp5_ASAP7_75t_SL | B->Y:neg | negative | 528 | 0.17 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.36 fF) | 0.09 | 0.14 | 0.12 | 0.17 | - | 0 | pass | passed |
| XOR2x1_ASAP7_75t_SL | A->Y:pos | positive | 480 | 0.21 | rise_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.72 fF) | 0.04 | 0.04 | 0.21 | 0.16 | - | 0 | pass | passed |
| XOR2x1_ASAP7_75t_SL | A->Y:neg | negative | 480 | 0.10 | rise_transition | sobol 38 (0.803 V, 79.89 C, 63.63 ps, 3.299 fF) | 0.07 | 0.09 | 0.10 | 0.08 | - | 0 | pass | passed |
| XOR2x1_ASAP7_75t_SL | B->Y:pos | positive | 384 | 0.21 | fall_transition | sobol 15 (0.471 V, 15.13 C, 282.8 ps, 0.7651 fF) | 0.06 | 0.06 | 0.19 | 0.21 | - | 0 | pass | passed |
| XOR2x1_ASAP7_75t_SL | B->Y:neg | negative | 384 | 0.17 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.72 fF) | 0.09 | 0.16 | 0.17 | 0.17 | - | 0 | pass | passed |
| XOR2x2_ASAP7_75t_SL | B->Y:pos | positive | 336 | 0.06 | cell_rise | sobol 32 (0.521 V, -7.779 C, 200.7 ps, 3.505 fF) | 0.06 | 0.04 | 0.05 | 0.04 | - | 0 | pass | passed |
| XOR2x2_ASAP7_75t_SL | B->Y:neg | negative | 336 | 0.11 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 1.44 fF) | 0.04 | 0.07 | 0.07 | 0.11 | - | 0 | pass | passed |
| XOR2x2_ASAP7_75t_SL | A->Y:pos | positive | 288 | 0.11 | cell_rise | sobol 35 (0.785 V, 122.2 C, 255.9 ps, 7.216 fF) | 0.11 | 0.06 | 0.08 | 0.08 | - | 0 | pass | passed |
| XOR2x2_ASAP7_75t_SL | A->Y:neg | negative | 288 | 0.11 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 1.44 fF) | 0.04 | 0.09 | 0.06 | 0.11 | - | 0 | pass | passed |
| MAJIxp5_ASAP7_75t_R | B->Y | negative | 624 | 0.17 | rise_transition | sobol 41 (0.721 V, 68.53 C, 130.6 ps, 2.019 fF) | 0.09 | 0.12 | 0.17 | 0.14 | DR-33c 0.08 | 0 | pass | passed |
| MAJIxp5_ASAP7_75t_R | C->Y | negative | 528 | 0.17 | rise_transition | sobol 40 (0.45 V, 52.56 C, 231.2 ps, 0.9838 fF) | 0.13 | 0.12 | 0.17 | 0.12 | DR-33c 0.04 | 0 | pass | passed |
| MAJIxp5_ASAP7_75t_R | A->Y | negative | 640 | 0.26 | cell_fall | sobol 20 (0.878 V, -36.89 C, 227 ps, 13.77 fF) | 0.15 | 0.26 | 0.18 | 0.16 | DR-33c 0.04 | 0 | pass | passed |
| MAJx2_ASAP7_75t_R | A->Y | positive | 384 | 0.14 | fall_transition | corner 0 (0.4 V, -40 C, 5 ps, 1.44 fF) | 0.08 | 0.09 | 0.13 | 0.14 | - | 0 | pass | passed |
| MAJx2_ASAP7_75t_R | B->Y | positive | 480 | 0.28 | fall_transition | corner 6 (0.4 V, 125 C, 320 ps, 1.44 fF) | 0.07 | 0.08 | 0.18 | 0.28 | - | 0 | pass | passed |
| MAJx2_ASAP7_75t_R | C->Y | positive | 384 | 0.17 | fall_transition | sobol 25 (0.502 V, 104 C, 109.7 ps, 4.84 fF) | 0.08 | 0.10 | 0.12 | 0.17 | - | 0 | pass | passed |
| MAJx3_ASAP7_75t_R | A->Y | positive | 432 | 0.14 | fall_transition | sobol 33 (0.468 V, 75.9 C, 117.4 ps, 1.748 fF) | 0.09 | 0.09 | 0.12 | 0.14 | - | 0 | pass | passed |
| MAJx3_ASAP7_75t_R | B->Y | positive | 480 | 0.20 | fall_transition | sobol 26 (0.626 V, 19.22 C, 77.16 ps, 1.576 fF) | 0.10 | 0.07 | 0.10 | 0.20 | - | 0 | pass | passed |
| MAJx3_ASAP7_75t_R | C->Y | positive | 384 | 0.11 | cell_rise | corner 3 (0.4 V, -40 C, 320 ps, 92.16 fF) | 0.11 | 0.11 | 0.08 | 0.10 | - | 0 | pass | passed |
| MAJIxp5_ASAP7_75t_L | B->Y | negative | 480 | 0.22 | fall_transition | sobol 31 (0.48 V, 123.5 C, 60.3 ps, 0.9989 fF) | 0.10 | 0.13 | 0.20 | 0.22 | - | 0 | pass | passed |
| MAJIxp5_ASAP7_75t_L | C->Y | negative | 480 | 0.16 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.36 fF) | 0.14 | 0.15 | 0.11 | 0.16 | - | 0 | pass | passed |
| MAJIxp5_ASAP7_75t_L | A->Y | negative | 480 | 0.33 | rise_transition | sobol 27 (0.63 V, 123.3 C, 74.41 ps, 1.296 fF) | 0.13 | 0.17 | 0.33 | 0.18 | - | 0 | pass | passed |
| MAJx2_ASAP7_75t_L | A->Y | positive | 384 | 0.07 | rise_transition | sobol 34 (0.431 V, 50.2 C, 307.6 ps, 75.22 fF) | 0.06 | 0.06 | 0.07 | 0.06 | - | 0 | pass | passed |
| MAJx2_ASAP7_75t_L | B->Y | positive | 432 | 0.20 | fall_transition | sobol 33 (0.401 V, -13.91 C, 212.1 ps, 1.975 fF) | 0.07 | 0.07 | 0.10 | 0.20 | - | 0 | pass | passed |
| MAJx2_ASAP7_75t_L | C->Y | positive | 336 | 0.09 | fall_transition | sobol 11 (0.439 V, -27.22 C, 147.5 ps, 9.314 fF) | 0.09 | 0.06 | 0.06 | 0.09 | - | 0 | pass | passed |
| MAJx3_ASAP7_75t_L | A->Y | positive | 432 | 0.08 | fall_transition | sobol 31 (0.703 V, 101.8 C, 46.83 ps, 2.442 fF) | 0.05 | 0.04 | 0.06 | 0.08 | - | 0 | pass | passed |
| MAJx3_ASAP7_75t_L | B->Y | positive | 432 | 0.18 | rise_transition | sobol 19 (0.448 V, 104.8 C, 124.1 ps, 2.173 fF) | 0.08 | 0.07 | 0.18 | 0.12 | - | 0 | pass | passed |
| MAJx3_ASAP7_75t_L | C->Y | positive | 336 | 0.10 | fall_transition | sobol 17 (0.567 V, -31.88 C, 83.94 ps, 12.31 fF) | 0.08 | 0.05 | 0.07 | 0.10 | - | 0 | pass | passed |
| MAJIxp5_ASAP7_75t_SL | B->Y | negative | 528 | 0.15 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.36 fF) | 0.14 | 0.10 | 0.12 | 0.15 | - | 0 | pass | passed |
| MAJIxp5_ASAP7_75t_SL | C->Y | negative | 480 | 0.18 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.36 fF) | 0.07 | 0.07 | 0.07 | 0.18 | - | 0 | pass | passed |
| MAJIxp5_ASAP7_75t_SL | A->Y | negative | 480 | 0.18 | rise_transition | sobol 23 (0.425 V, 86.29 C, 97.49 ps, 0.7178 fF) | 0.09 | 0.09 | 0.18 | 0.12 | - | 0 | pass | passed |
| MAJx2_ASAP7_75t_SL | A->Y | positive | 336 | 0.07 | cell_rise | sobol 44 (0.445 V, -0.1929 C, 210.6 ps, 65.83 fF) | 0.07 | 0.05 | 0.07 | 0.06 | - | 0 | pass | passed |
| MAJx2_ASAP7_75t_SL | B->Y | positive | 336 | 0.18 | fall_transition | sobol 24 (0.496 V, -20.42 C, 59.22 ps, 9.703 fF) | 0.05 | 0.06 | 0.08 | 0.18 | - | 0 | pass | passed |
| MAJx2_ASAP7_75t_SL | C->Y | positive | 288 | 0.13 | rise_transition | sobol 11 (0.785 V, 55.04 C, 133.5 ps, 1.735 fF) | 0.10 | 0.05 | 0.13 | 0.11 | - | 0 | pass | passed |
| MAJx3_ASAP7_75t_SL | A->Y | positive | 336 | 0.10 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 1.44 fF) | 0.06 | 0.06 | 0.10 | 0.10 | - | 0 | pass | passed |
| MAJx3_ASAP7_75t_SL | B->Y | positive | 336 | 0.15 | fall_transition | sobol 18 (0.414 V, -4.898 C, 287.5 ps, 9.371 fF) | 0.04 | 0.04 | 0.15 | 0.15 | - | 0 | pass | passed |
| MAJx3_ASAP7_75t_SL | C->Y | positive | 336 | 0.09 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 1.44 fF) | 0.07 | 0.05 | 0.08 | 0.09 | - | 0 | pass | passed |
| FAx1_ASAP7_75t_R | A->CON | negative | 528 | 0.24 | cell_rise | sobol 19 (0.404 V, -35.04 C, 144.6 ps, 4.675 fF) | 0.24 | 0.13 | 0.11 | 0.15 | - | 4 | pass | passed |
| FAx1_ASAP7_75t_R | A->SN:pos | positive | 528 | 0.20 | cell_fall | sobol 19 (0.404 V, -35.04 C, 144.6 ps, 4.675 fF) | 0.18 | 0.20 | 0.12 | 0.07 | - | 4 | pass | passed |
| FAx1_ASAP7_75t_R | A->SN:neg | negative | 528 | 0.09 | fall_transition | sobol 17 (0.707 V, 26.21 C, 81.37 ps, 0.8058 fF) | 0.08 | 0.06 | 0.08 | 0.09 | - | 11 | pass | passed |
| FAx1_ASAP7_75t_R | B->CON | negative | 480 | 0.21 | cell_fall | sobol 46 (0.854 V, -7.434 C, 178.7 ps, 7.6 fF) | 0.18 | 0.21 | 0.12 | 0.14 | - | 5 | pass | passed |
| FAx1_ASAP7_75t_R | B->SN:pos | positive | 480 | 0.12 | cell_rise | sobol 4 (0.505 V, 18.7 C, 174.7 ps, 2.11 fF) | 0.12 | 0.07 | 0.08 | 0.11 | - | 5 | pass | passed |
| FAx1_ASAP7_75t_R | B->SN:neg | negative | 480 | 0.18 | cell_rise | sobol 24 (0.557 V, -15.46 C, 273.3 ps, 5.495 fF) | 0.18 | 0.07 | 0.11 | 0.10 | - | 13 | pass | passed |
| FAx1_ASAP7_75t_R | CI->CON | negative | 528 | 0.17 | rise_transition | corner 0 (0.4 V, -40 C, 5 ps, 0.72 fF) | 0.10 | 0.16 | 0.17 | 0.15 | - | 0 | pass | passed |
| FAx1_ASAP7_75t_R | CI->SN:pos | positive | 528 | 0.09 | fall_transition | corner 0 (0.4 V, -40 C, 5 ps, 0.72 fF) | 0.08 | 0.08 | 0.09 | 0.09 | - | 0 | pass | passed |
| FAx1_ASAP7_75t_R | CI->SN:neg | negative | 528 | 0.12 | rise_transition | sobol 41 (0.473 V, -6.434 C, 104.5 ps, 1.385 fF) | 0.11 | 0.11 | 0.12 | 0.11 | - | 13 | pass | passed |
| FAx1_ASAP7_75t_L | A->CON | negative | 432 | 0.14 | cell_rise | sobol 1 (0.448 V, -39.22 C, 261.7 ps, 9.418 fF) | 0.14 | 0.11 | 0.14 | 0.12 | - | 0 | pass | passed |
| FAx1_ASAP7_75t_L | A->SN:pos | positive | 432 | 0.16 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.72 fF) | 0.07 | 0.06 | 0.15 | 0.16 | - | 0 | pass | passed |
| FAx1_ASAP7_75t_L | A->SN:neg | negative | 432 | 0.20 | fall_transition | sobol 20 (0.729 V, 50.03 C, 67.16 ps, 1.974 fF) | 0.11 | 0.09 | 0.10 | 0.20 | - | 0 | pass | passed |
| FAx1_ASAP7_75t_L | B->CON | negative | 528 | 0.15 | rise_transition | sobol 31 (0.687 V, -19.71 C, 172.6 ps, 3.063 fF) | 0.14 | 0.12 | 0.15 | 0.12 | - | 0 | pass | passed |
| FAx1_ASAP7_75t_L | B->SN:pos | positive | 528 | 0.18 | fall_transition | corner 14 (0.9 V, 125 C, 320 ps, 0.72 fF) | 0.09 | 0.08 | 0.17 | 0.18 | - | 0 | pass | passed |
| FAx1_ASAP7_75t_L | B->SN:neg | negative | 528 | 0.12 | cell_rise | sobol 20 (0.889 V, 79.45 C, 301.5 ps, 12.62 fF) | 0.12 | 0.10 | 0.07 | 0.08 | - | 0 | pass | passed |
| FAx1_ASAP7_75t_L | CI->CON | negative | 528 | 0.14 | cell_rise | sobol 44 (0.829 V, -15.65 C, 216 ps, 11.22 fF) | 0.14 | 0.12 | 0.12 | 0.06 | - | 0 | pass | passed |
| FAx1_ASAP7_75t_L | CI->SN:pos | positive | 528 | 0.19 | rise_transition | corner 14 (0.9 V, 125 C, 320 ps, 0.72 fF) | 0.05 | 0.05 | 0.19 | 0.11 | - | 0 | pass | passed |
| FAx1_ASAP7_75t_L | CI->SN:neg | negative | 528 | 0.19 | rise_transition | sobol 3 (0.787 V, 68.71 C, 153.6 ps, 1.279 fF) | 0.09 | 0.14 | 0.19 | 0.10 | - | 0 | pass | passed |
| FAx1_ASAP7_75t_SL | A->CON | negative | 384 | 0.11 | cell_fall | sobol 43 (0.547 V, 8.035 C, 270.3 ps, 4.986 fF) | 0.09 | 0.11 | 0.11 | 0.07 | - | 0 | pass | passed |
| FAx1_ASAP7_75t_SL | A->SN:pos | positive | 384 | 0.19 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.72 fF) | 0.05 | 0.05 | 0.17 | 0.19 | - | 0 | pass | passed |
| FAx1_ASAP7_75t_SL | A->SN:neg | negative | 384 | 0.32 | cell_rise | corner 4 (0.4 V, 125 C, 5 ps, 0.72 fF) | 0.32 | 0.08 | 0.18 | 0.09 | - | 0 | pass | passed |
| FAx1_ASAP7_75t_SL | B->CON | negative | 336 | 0.17 | rise_transition | sobol 24 (0.414 V, 123.6 C, 171.9 ps, 2.046 fF) | 0.17 | 0.13 | 0.17 | 0.11 | - | 0 | pass | passed |
| FAx1_ASAP7_75t_SL | B->SN:pos | positive | 336 | 0.19 | fall_transition | corner 14 (0.9 V, 125 C, 320 ps, 0.72 fF) | 0.07 | 0.06 | 0.16 | 0.19 | - | 0 | pass | passed |
| FAx1_ASAP7_75t_SL | B->SN:neg | negative | 336 | 0.16 | rise_transition | sobol 24 (0.414 V, 123.6 C, 171.9 ps, 2.046 fF) | 0.09 | 0.08 | 0.16 | 0.10 | - | 0 | pass | passed |
| FAx1_ASAP7_75t_SL | CI->CON | negative | 480 | 0.17 | rise_transition | sobol 35 (0.576 V, -23.71 C, 97.3 ps, 0.8778 fF) | 0.08 | 0.07 | 0.17 | 0.17 | - | 0 | pass | passed |
| FAx1_ASAP7_75t_SL | CI->SN:pos | positive | 480 | 0.19 | fall_transition | corner 14 (0.9 V, 125 C, 320 ps, 0.72 fF) | 0.03 | 0.03 | 0.11 | 0.19 | - | 0 | pass | passed |
| FAx1_ASAP7_75t_SL | CI->SN:neg | negative | 480 | 0.16 | rise_transition | corner 14 (0.9 V, 125 C, 320 ps, 0.72 fF) | 0.08 | 0.09 | 0.16 | 0.13 | - | 0 | pass | passed |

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
| AOI22xp33_ASAP7_75t_R | A1 | 528 | 8 | 0.32, 0.21 | A21B20B10 A21B20B11 A21B21B10 | none |
| AOI22xp33_ASAP7_75t_R | A2 | 480 | 7 | 0.33, 0.30 | A11B20B10 A11B20B11 A11B21B10 | none |
| AOI22xp33_ASAP7_75t_R | B2 | 640 | 11 | 0.29, 0.24 | A10A20B11 A10A21B11 A11A20B11 | none |
| AOI22xp33_ASAP7_75t_R | B1 | 528 | 8 | 0.26, 0.36 | A10A20B21 A10A21B21 A11A20B21 | none |
| AOI22xp5_ASAP7_75t_R | A1 | 528 | 8 | 0.30, 0.23 | A21B20B10 A21B20B11 A21B21B10 | none |
| AOI22xp5_ASAP7_75t_R | A2 | 624 | 10 | 0.33, 0.30 | A11B20B10 A11B20B11 A11B21B10 | none |
| AOI22xp5_ASAP7_75t_R | B2 | 640 | 11 | 0.35, 0.23 | A10A20B11 A10A21B11 A11A20B11 | none |
| AOI22xp5_ASAP7_75t_R | B1 | 528 | 8 | 0.37, 0.33 | A10A20B21 A10A21B21 A11A20B21 | none |
| AOI22x1_ASAP7_75t_R | B2 | 640 | 11 | 0.33, 0.22 | B11A20A10 B11A20A11 B11A21A10 | none |
| AOI22x1_ASAP7_75t_R | B1 | 480 | 7 | 0.37, 0.19 | B21A20A10 B21A20A11 B21A21A10 | none |
| AOI22x1_ASAP7_75t_R | A2 | 640 | 11 | 0.32, 0.24 | B20B10A11 B20B11A11 B21B10A11 | none |
| AOI22x1_ASAP7_75t_R | A1 | 624 | 10 | 0.37, 0.30 | B20B10A21 B20B11A21 B21B10A21 | none |
| AOI22xp33_ASAP7_75t_L | A1 | 528 | 8 | 0.24, 0.20 | A21B20B10 A21B20B11 A21B21B10 | none |
| AOI22xp33_ASAP7_75t_L | A2 | 480 | 7 | 0.38, 0.22 | A11B20B10 A11B20B11 A11B21B10 | none |
| AOI22xp33_ASAP7_75t_L | B2 | 528 | 8 | 0.30, 0.29 | A10A20B11 A10A21B11 A11A20B11 | none |
| AOI22xp33_ASAP7_75t_L | B1 | 480 | 7 | 0.37, 0.33 | A10A20B21 A10A21B21 A11A20B21 | none |
| AOI22xp5_ASAP7_75t_L | A1 | 576 | 9 | 0.28, 0.21 | A21B20B10 A21B20B11 A21B21B10 | none |
| AOI22xp5_ASAP7_75t_L | A2 | 384 | 5 | 0.32, 0.29 | A11B20B10 A11B20B11 A11B21B10 | none |
| AOI22xp5_ASAP7_75t_L | B2 | 528 | 8 | 0.19, 0.20 | A10A20B11 A10A21B11 A11A20B11 | none |
| AOI22xp5_ASAP7_75t_L | B1 | 528 | 8 | 0.38, 0.25 | A10A20B21 A10A21B21 A11A20B21 | none |
| AOI22x1_ASAP7_75t_L | B2 | 528 | 8 | 0.33, 0.36 | B11A20A10 B11A20A11 B11A21A10 | none |
| AOI22x1_ASAP7_75t_L | B1 | 480 | 7 | 0.30, 0.34 | B21A20A10 B21A20A11 B21A21A10 | none |
| AOI22x1_ASAP7_75t_L | A2 | 480 | 7 | 0.37, 0.24 | B20B10A11 B20B11A11 B21B10A11 | none |
| AOI22x1_ASAP7_75t_L | A1 | 528 | 8 | 0.35, 0.30 | B20B10A21 B20B11A21 B21B10A21 | none |
| AOI22xp33_ASAP7_75t_SL | A1 | 336 | 4 | 0.36, 0.38 | A21B20B10 A21B20B11 A21B21B10 | none |
| AOI22xp33_ASAP7_75t_SL | A2 | 432 | 6 | 0.28, 0.35 | A11B20B10 A11B20B11 A11B21B10 | none |
| AOI22xp33_ASAP7_75t_SL | B2 | 432 | 6 | 0.35, 0.32 | A10A20B11 A10A21B11 A11A20B11 | none |
| AOI22xp33_ASAP7_75t_SL | B1 | 480 | 7 | 0.32, 0.30 | A10A20B21 A10A21B21 A11A20B21 | none |
| AOI22xp5_ASAP7_75t_SL | A1 | 432 | 6 | 0.35, 0.23 | A21B20B10 A21B20B11 A21B21B10 | none |
| AOI22xp5_ASAP7_75t_SL | A2 | 528 | 8 | 0.21, 0.33 | A11B20B10 A11B20B11 A11B21B10 | none |
| AOI22xp5_ASAP7_75t_SL | B2 | 432 | 6 | 0.32, 0.38 | A10A20B11 A10A21B11 A11A20B11 | none |
| AOI22xp5_ASAP7_75t_SL | B1 | 432 | 6 | 0.30, 0.23 | A10A20B21 A10A21B21 A11A20B21 | none |
| AOI22x1_ASAP7_75t_SL | B2 | 384 | 5 | 0.36, 0.40 | B11A20A10 B11A20A11 B11A21A10 | none |
| AOI22x1_ASAP7_75t_SL | B1 | 432 | 6 | 0.38, 0.18 | B21A20A10 B21A20A11 B21A21A10 | none |
| AOI22x1_ASAP7_75t_SL | A2 | 480 | 7 | 0.39, 0.26 | B20B10A11 B20B11A11 B21B10A11 | none |
| AOI22x1_ASAP7_75t_SL | A1 | 576 | 9 | 0.25, 0.24 | B20B10A21 B20B11A21 B21B10A21 | none |
| XOR2xp5_ASAP7_75t_R | A | 528 | 8 | 0.30, 0.17 | B0 B1 | none |
| XOR2xp5_ASAP7_75t_R | B | 528 | 8 | 0.35, 0.25 | A0 A1 | none |
| XOR2x1_ASAP7_75t_R | A | 528 | 8 | 0.39, 0.27 | B0 B1 | none |
| XOR2x1_ASAP7_75t_R | B | 528 | 8 | 0.36, 0.28 | A0 A1 | none |
| XOR2x2_ASAP7_75t_R | B | 384 | 5 | 0.35, 0.24 | A0 A1 | none |
| XOR2x2_ASAP7_75t_R | A | 384 | 5 | 0.37, 0.26 | B0 B1 | none |
| XOR2xp5_ASAP7_75t_L | A | 528 | 8 | 0.23, 0.22 | B0 B1 | none |
| XOR2xp5_ASAP7_75t_L | B | 384 | 5 | 0.37, 0.37 | A0 A1 | none |
| XOR2x1_ASAP7_75t_L | A | 576 | 9 | 0.25, 0.16 | B0 B1 | none |
| XOR2x1_ASAP7_75t_L | B | 528 | 8 | 0.26, 0.32 | A0 A1 | none |
| XOR2x2_ASAP7_75t_L | B | 432 | 6 | 0.17, 0.16 | A0 A1 | none |
| XOR2x2_ASAP7_75t_L | A | 336 | 4 | 0.33, 0.32 | B0 B1 | none |
| XOR2xp5_ASAP7_75t_SL | A | 528 | 8 | 0.26, 0.21 | B0 B1 | none |
| XOR2xp5_ASAP7_75t_SL | B | 528 | 8 | 0.31, 0.20 | A0 A1 | none |
| XOR2x1_ASAP7_75t_SL | A | 480 | 7 | 0.27, 0.27 | B0 B1 | none |
| XOR2x1_ASAP7_75t_SL | B | 384 | 5 | 0.35, 0.40 | A0 A1 | none |
| XOR2x2_ASAP7_75t_SL | B | 336 | 4 | 0.23, 0.23 | A0 A1 | none |
| XOR2x2_ASAP7_75t_SL | A | 288 | 3 | 0.30, 0.35 | B0 B1 | none |
| MAJIxp5_ASAP7_75t_R | B | 624 | 10 | 0.22, 0.24 | C0A1 C1A0 | none |
| MAJIxp5_ASAP7_75t_R | C | 528 | 8 | 0.34, 0.21 | B0A1 B1A0 | none |
| MAJIxp5_ASAP7_75t_R | A | 640 | 11 | 0.27, 0.31 | B0C1 B1C0 | none |
| MAJx2_ASAP7_75t_R | A | 384 | 5 | 0.28, 0.36 | B0C1 B1C0 | none |
| MAJx2_ASAP7_75t_R | B | 480 | 7 | 0.31, 0.33 | A0C1 A1C0 | none |
| MAJx2_ASAP7_75t_R | C | 384 | 5 | 0.31, 0.19 | A0B1 A1B0 | none |
| MAJx3_ASAP7_75t_R | A | 432 | 6 | 0.21, 0.35 | B0C1 B1C0 | none |
| MAJx3_ASAP7_75t_R | B | 480 | 7 | 0.38, 0.32 | A0C1 A1C0 | none |
| MAJx3_ASAP7_75t_R | C | 384 | 5 | 0.36, 0.23 | A0B1 A1B0 | none |
| MAJIxp5_ASAP7_75t_L | B | 480 | 7 | 0.31, 0.33 | C0A1 C1A0 | none |
| MAJIxp5_ASAP7_75t_L | C | 480 | 7 | 0.36, 0.26 | B0A1 B1A0 | none |
| MAJIxp5_ASAP7_75t_L | A | 480 | 7 | 0.36, 0.33 | B0C1 B1C0 | none |
| MAJx2_ASAP7_75t_L | A | 384 | 5 | 0.34, 0.27 | B0C1 B1C0 | none |
| MAJx2_ASAP7_75t_L | B | 432 | 6 | 0.29, 0.23 | A0C1 A1C0 | none |
| MAJx2_ASAP7_75t_L | C | 336 | 4 | 0.31, 0.22 | A0B1 A1B0 | none |
| MAJx3_ASAP7_75t_L | A | 432 | 6 | 0.30, 0.34 | B0C1 B1C0 | none |
| MAJx3_ASAP7_75t_L | B | 432 | 6 | 0.27, 0.31 | A0C1 A1C0 | none |
| MAJx3_ASAP7_75t_L | C | 336 | 4 | 0.39, 0.30 | A0B1 A1B0 | none |
| MAJIxp5_ASAP7_75t_SL | B | 528 | 8 | 0.38, 0.23 | C0A1 C1A0 | none |
| MAJIxp5_ASAP7_75t_SL | C | 480 | 7 | 0.31, 0.24 | B0A1 B1A0 | none |
| MAJIxp5_ASAP7_75t_SL | A | 480 | 7 | 0.38, 0.31 | B0C1 B1C0 | none |
| MAJx2_ASAP7_75t_SL | A | 336 | 4 | 0.30, 0.17 | B0C1 B1C0 | none |
| MAJx2_ASAP7_75t_SL | B | 336 | 4 | 0.31, 0.25 | A0C1 A1C0 | none |
| MAJx2_ASAP7_75t_SL | C | 288 | 3 | 0.39, 0.23 | A0B1 A1B0 | none |
| MAJx3_ASAP7_75t_SL | A | 336 | 4 | 0.38, 0.20 | B0C1 B1C0 | none |
| MAJx3_ASAP7_75t_SL | B | 336 | 4 | 0.27, 0.23 | A0C1 A1C0 | none |
| MAJx3_ASAP7_75t_SL | C | 336 | 4 | 0.33, 0.19 | A0B1 A1B0 | none |
| FAx1_ASAP7_75t_R | A | 528 | 8 | 0.39, 0.30 | B0CI1 B1CI0 B0CI0 B1CI1 | none |
| FAx1_ASAP7_75t_R | B | 480 | 7 | 0.35, 0.23 | A0CI1 A1CI0 A0CI0 A1CI1 | none |
| FAx1_ASAP7_75t_R | CI | 528 | 8 | 0.36, 0.29 | A0B1 A1B0 A0B0 A1B1 | none |
| FAx1_ASAP7_75t_L | A | 432 | 6 | 0.34, 0.32 | B0CI1 B1CI0 B0CI0 B1CI1 | none |
| FAx1_ASAP7_75t_L | B | 528 | 8 | 0.21, 0.21 | A0CI1 A1CI0 A0CI0 A1CI1 | none |
| FAx1_ASAP7_75t_L | CI | 528 | 8 | 0.37, 0.26 | A0B1 A1B0 A0B0 A1B1 | none |
| FAx1_ASAP7_75t_SL | A | 384 | 5 | 0.31, 0.34 | B0CI1 B1CI0 B0CI0 B1CI1 | none |
| FAx1_ASAP7_75t_SL | B | 336 | 4 | 0.37, 0.38 | A0CI1 A1CI0 A0CI0 A1CI1 | none |
| FAx1_ASAP7_75t_SL | CI | 480 | 7 | 0.27, 0.30 | A0B1 A1B0 A0B0 A1B1 | none |

| family | pins | side states | dropped | round runs saved |
|---|---|---|---|---|
| buffer | 21 | 21 | 0 | 0 |
| mapping | 9 | 9 | 0 | 0 |
| aoi22 | 36 | 108 | 0 | 0 |
| xor2 | 18 | 36 | 0 | 0 |
| majority | 27 | 54 | 0 | 0 |
| full_adder | 9 | 36 | 0 | 0 |

## Slowest side state

For each arc of more than one side state and each quantity, the states by the number of points where each is the slowest, over the first design and playback (where every state is simulated), with the range and median of supply, temperature, input slew and load over those points.

| cell | arc | quantity | slowest side state and where |
|---|---|---|---|
| AOI22xp33_ASAP7_75t_R | A1->Y | cell_rise | A21B21B10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.648 V, 46.06 C, 40.96 ps, 2.826 fF); A21B20B10 A21B20B11 nowhere |
| AOI22xp33_ASAP7_75t_R | A1->Y | cell_fall | A21B20B10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.648 V, 46.06 C, 40.96 ps, 2.826 fF); A21B20B11 A21B21B10 nowhere |
| AOI22xp33_ASAP7_75t_R | A1->Y | rise_transition | A21B21B10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.648 V, 46.06 C, 40.96 ps, 2.826 fF); A21B20B10 A21B20B11 nowhere |
| AOI22xp33_ASAP7_75t_R | A1->Y | fall_transition | A21B21B10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.648 V, 46.06 C, 40.96 ps, 2.826 fF); A21B20B10 A21B20B11 nowhere |
| AOI22xp33_ASAP7_75t_R | A2->Y | cell_rise | A11B21B10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.647 V, 44.93 C, 40.9 ps, 2.859 fF); A11B20B10 A11B20B11 nowhere |
| AOI22xp33_ASAP7_75t_R | A2->Y | cell_fall | A11B20B10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.647 V, 44.93 C, 40.9 ps, 2.859 fF); A11B20B11 A11B21B10 nowhere |
| AOI22xp33_ASAP7_75t_R | A2->Y | rise_transition | A11B21B10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.647 V, 44.93 C, 40.9 ps, 2.859 fF); A11B20B10 A11B20B11 nowhere |
| AOI22xp33_ASAP7_75t_R | A2->Y | fall_transition | A11B21B10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.647 V, 44.93 C, 40.9 ps, 2.859 fF); A11B20B10 A11B20B11 nowhere |
| AOI22xp33_ASAP7_75t_R | B2->Y | cell_rise | A10A21B11 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.649 V, 44.03 C, 40.85 ps, 2.86 fF); A10A20B11 A11A20B11 nowhere |
| AOI22xp33_ASAP7_75t_R | B2->Y | cell_fall | A10A21B11 at 204 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.643 V, 45.07 C, 37.99 ps, 2.981 fF); A10A20B11 at 5 points: 0.863 to 0.9 V, -40 to 125 C, 295.3 to 320 ps, 0.36 to 1.13 fF (median 0.895 V, 25 C, 307 ps, 0.3753 fF); A11A20B11 nowhere |
| AOI22xp33_ASAP7_75t_R | B2->Y | rise_transition | A10A21B11 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.649 V, 44.03 C, 40.85 ps, 2.86 fF); A10A20B11 A11A20B11 nowhere |
| AOI22xp33_ASAP7_75t_R | B2->Y | fall_transition | A10A21B11 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.649 V, 44.03 C, 40.85 ps, 2.86 fF); A10A20B11 A11A20B11 nowhere |
| AOI22xp33_ASAP7_75t_R | B1->Y | cell_rise | A10A21B21 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.65 V, 45.61 C, 40.61 ps, 2.852 fF); A10A20B21 A11A20B21 nowhere |
| AOI22xp33_ASAP7_75t_R | B1->Y | cell_fall | A10A21B21 at 204 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.642 V, 42.1 C, 38 ps, 2.966 fF); A10A20B21 at 5 points: 0.895 to 0.9 V, -40 to 125 C, 307 to 320 ps, 0.36 to 12.43 fF (median 0.9 V, 100 C, 315.4 ps, 0.3753 fF); A11A20B21 nowhere |
| AOI22xp33_ASAP7_75t_R | B1->Y | rise_transition | A10A21B21 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.65 V, 45.61 C, 40.61 ps, 2.852 fF); A10A20B21 A11A20B21 nowhere |
| AOI22xp33_ASAP7_75t_R | B1->Y | fall_transition | A10A21B21 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.65 V, 45.61 C, 40.61 ps, 2.852 fF); A10A20B21 A11A20B21 nowhere |
| AOI22xp5_ASAP7_75t_R | A1->Y | cell_rise | A21B21B10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.647 V, 43.97 C, 40.44 ps, 2.819 fF); A21B20B10 A21B20B11 nowhere |
| AOI22xp5_ASAP7_75t_R | A1->Y | cell_fall | A21B20B10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.647 V, 43.97 C, 40.44 ps, 2.819 fF); A21B20B11 A21B21B10 nowhere |
| AOI22xp5_ASAP7_75t_R | A1->Y | rise_transition | A21B21B10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.647 V, 43.97 C, 40.44 ps, 2.819 fF); A21B20B10 A21B20B11 nowhere |
| AOI22xp5_ASAP7_75t_R | A1->Y | fall_transition | A21B21B10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.647 V, 43.97 C, 40.44 ps, 2.819 fF); A21B20B10 A21B20B11 nowhere |
| AOI22xp5_ASAP7_75t_R | A2->Y | cell_rise | A11B21B10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.648 V, 42.81 C, 40.24 ps, 2.819 fF); A11B20B10 A11B20B11 nowhere |
| AOI22xp5_ASAP7_75t_R | A2->Y | cell_fall | A11B20B10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.648 V, 42.81 C, 40.24 ps, 2.819 fF); A11B20B11 A11B21B10 nowhere |
| AOI22xp5_ASAP7_75t_R | A2->Y | rise_transition | A11B21B10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.648 V, 42.81 C, 40.24 ps, 2.819 fF); A11B20B10 A11B20B11 nowhere |
| AOI22xp5_ASAP7_75t_R | A2->Y | fall_transition | A11B21B10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.648 V, 42.81 C, 40.24 ps, 2.819 fF); A11B20B10 A11B20B11 nowhere |
| AOI22xp5_ASAP7_75t_R | B2->Y | cell_rise | A10A21B11 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.65 V, 44.4 C, 40.59 ps, 2.878 fF); A10A20B11 A11A20B11 nowhere |
| AOI22xp5_ASAP7_75t_R | B2->Y | cell_fall | A10A21B11 at 206 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.647 V, 43.28 C, 38.73 ps, 2.983 fF); A10A20B11 at 3 points: 0.895 to 0.9 V, -40 to 125 C, 307 to 320 ps, 0.36 to 0.3753 fF (median 0.9 V, 125 C, 320 ps, 0.36 fF); A11A20B11 nowhere |
| AOI22xp5_ASAP7_75t_R | B2->Y | rise_transition | A10A21B11 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.65 V, 44.4 C, 40.59 ps, 2.878 fF); A10A20B11 A11A20B11 nowhere |
| AOI22xp5_ASAP7_75t_R | B2->Y | fall_transition | A10A21B11 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.65 V, 44.4 C, 40.59 ps, 2.878 fF); A10A20B11 A11A20B11 nowhere |
| AOI22xp5_ASAP7_75t_R | B1->Y | cell_rise | A10A21B21 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.648 V, 42.87 C, 40.49 ps, 2.804 fF); A10A20B21 A11A20B21 nowhere |
| AOI22xp5_ASAP7_75t_R | B1->Y | cell_fall | A10A21B21 at 202 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.639 V, 39.55 C, 37.46 ps, 2.847 fF); A10A20B21 at 7 points: 0.812 to 0.9 V, -40 to 125 C, 307 to 320 ps, 0.36 to 23.04 fF (median 0.895 V, 125 C, 316.7 ps, 0.3753 fF); A11A20B21 nowhere |
| AOI22xp5_ASAP7_75t_R | B1->Y | rise_transition | A10A21B21 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.648 V, 42.87 C, 40.49 ps, 2.804 fF); A10A20B21 A11A20B21 nowhere |
| AOI22xp5_ASAP7_75t_R | B1->Y | fall_transition | A10A21B21 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.648 V, 42.87 C, 40.49 ps, 2.804 fF); A10A20B21 A11A20B21 nowhere |
| AOI22x1_ASAP7_75t_R | B2->Y | cell_rise | B11A21A10 at 208 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.65 V, 45.11 C, 41 ps, 5.529 fF); B11A20A10 B11A20A11 nowhere |
| AOI22x1_ASAP7_75t_R | B2->Y | cell_fall | B11A20A10 at 208 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.65 V, 45.11 C, 41 ps, 5.529 fF); B11A20A11 B11A21A10 nowhere |
| AOI22x1_ASAP7_75t_R | B2->Y | rise_transition | B11A21A10 at 208 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.65 V, 45.11 C, 41 ps, 5.529 fF); B11A20A10 B11A20A11 nowhere |
| AOI22x1_ASAP7_75t_R | B2->Y | fall_transition | B11A21A10 at 208 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.65 V, 45.11 C, 41 ps, 5.529 fF); B11A20A10 B11A20A11 nowhere |
| AOI22x1_ASAP7_75t_R | B1->Y | cell_rise | B21A21A10 at 208 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.648 V, 45.58 C, 40.41 ps, 5.678 fF); B21A20A10 B21A20A11 nowhere |
| AOI22x1_ASAP7_75t_R | B1->Y | cell_fall | B21A20A10 at 208 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.648 V, 45.58 C, 40.41 ps, 5.678 fF); B21A20A11 B21A21A10 nowhere |
| AOI22x1_ASAP7_75t_R | B1->Y | rise_transition | B21A21A10 at 208 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.648 V, 45.58 C, 40.41 ps, 5.678 fF); B21A20A10 B21A20A11 nowhere |
| AOI22x1_ASAP7_75t_R | B1->Y | fall_transition | B21A21A10 at 208 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.648 V, 45.58 C, 40.41 ps, 5.678 fF); B21A20A10 B21A20A11 nowhere |
| AOI22x1_ASAP7_75t_R | A2->Y | cell_rise | B21B10A11 at 208 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.647 V, 45.89 C, 41.05 ps, 5.79 fF); B20B10A11 B20B11A11 nowhere |
| AOI22x1_ASAP7_75t_R | A2->Y | cell_fall | B21B10A11 at 204 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.644 V, 43.26 C, 39.36 ps, 6.093 fF); B20B10A11 at 4 points: 0.864 to 0.9 V, -40 to 125 C, 263.2 to 320 ps, 0.72 to 4.509 fF (median 0.897 V, 100 C, 313.5 ps, 0.7353 fF); B20B11A11 nowhere |
| AOI22x1_ASAP7_75t_R | A2->Y | rise_transition | B21B10A11 at 208 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.647 V, 45.89 C, 41.05 ps, 5.79 fF); B20B10A11 B20B11A11 nowhere |
| AOI22x1_ASAP7_75t_R | A2->Y | fall_transition | B21B10A11 at 208 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.647 V, 45.89 C, 41.05 ps, 5.79 fF); B20B10A11 B20B11A11 nowhere |
| AOI22x1_ASAP7_75t_R | A1->Y | cell_rise | B21B10A21 at 208 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.649 V, 44.22 C, 41.42 ps, 5.608 fF); B20B10A21 B20B11A21 nowhere |
| AOI22x1_ASAP7_75t_R | A1->Y | cell_fall | B21B10A21 at 200 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.639 V, 42.43 C, 37.27 ps, 5.908 fF); B20B10A21 at 7 points: 0.879 to 0.9 V, -40 to 125 C, 259.4 to 320 ps, 0.72 to 46.08 fF (median 0.895 V, 125 C, 307 ps, 0.7506 fF); B20B11A21 at 1 points: 0.4 to 0.4 V, -40 to -40 C, 320 to 320 ps, 0.72 to 0.72 fF (median 0.4 V, -40 C, 320 ps, 0.72 fF) |
| AOI22x1_ASAP7_75t_R | A1->Y | rise_transition | B21B10A21 at 208 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.649 V, 44.22 C, 41.42 ps, 5.608 fF); B20B10A21 B20B11A21 nowhere |
| AOI22x1_ASAP7_75t_R | A1->Y | fall_transition | B21B10A21 at 208 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.649 V, 44.22 C, 41.42 ps, 5.608 fF); B20B10A21 B20B11A21 nowhere |
| AOI22xp33_ASAP7_75t_L | A1->Y | cell_rise | A21B21B10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.647 V, 44.52 C, 40.62 ps, 2.861 fF); A21B20B10 A21B20B11 nowhere |
| AOI22xp33_ASAP7_75t_L | A1->Y | cell_fall | A21B20B10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.647 V, 44.52 C, 40.62 ps, 2.861 fF); A21B20B11 A21B21B10 nowhere |
| AOI22xp33_ASAP7_75t_L | A1->Y | rise_transition | A21B21B10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.647 V, 44.52 C, 40.62 ps, 2.861 fF); A21B20B10 A21B20B11 nowhere |
| AOI22xp33_ASAP7_75t_L | A1->Y | fall_transition | A21B21B10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.647 V, 44.52 C, 40.62 ps, 2.861 fF); A21B20B10 A21B20B11 nowhere |
| AOI22xp33_ASAP7_75t_L | A2->Y | cell_rise | A11B21B10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.649 V, 47.42 C, 40.3 ps, 2.844 fF); A11B20B10 A11B20B11 nowhere |
| AOI22xp33_ASAP7_75t_L | A2->Y | cell_fall | A11B20B10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.649 V, 47.42 C, 40.3 ps, 2.844 fF); A11B20B11 A11B21B10 nowhere |
| AOI22xp33_ASAP7_75t_L | A2->Y | rise_transition | A11B21B10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.649 V, 47.42 C, 40.3 ps, 2.844 fF); A11B20B10 A11B20B11 nowhere |
| AOI22xp33_ASAP7_75t_L | A2->Y | fall_transition | A11B21B10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.649 V, 47.42 C, 40.3 ps, 2.844 fF); A11B20B10 A11B20B11 nowhere |
| AOI22xp33_ASAP7_75t_L | B2->Y | cell_rise | A10A21B11 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.648 V, 42.63 C, 40.99 ps, 2.85 fF); A10A20B11 A11A20B11 nowhere |
| AOI22xp33_ASAP7_75t_L | B2->Y | cell_fall | A10A21B11 at 191 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.621 V, 39.65 C, 32.83 ps, 2.93 fF); A10A20B11 at 18 points: 0.711 to 0.9 V, -40 to 125 C, 115.2 to 320 ps, 0.36 to 23.04 fF (median 0.886 V, 52.23 C, 307 ps, 2.025 fF); A11A20B11 nowhere |
| AOI22xp33_ASAP7_75t_L | B2->Y | rise_transition | A10A21B11 at 208 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.65 V, 44.65 C, 40.06 ps, 2.89 fF); A11A20B11 at 1 points: 0.4 to 0.4 V, -40 to -40 C, 320 to 320 ps, 0.36 to 0.36 fF (median 0.4 V, -40 C, 320 ps, 0.36 fF); A10A20B11 nowhere |
| AOI22xp33_ASAP7_75t_L | B2->Y | fall_transition | A10A21B11 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.648 V, 42.63 C, 40.99 ps, 2.85 fF); A10A20B11 A11A20B11 nowhere |
| AOI22xp33_ASAP7_75t_L | B1->Y | cell_rise | A10A21B21 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.646 V, 42.69 C, 40.48 ps, 2.868 fF); A10A20B21 A11A20B21 nowhere |
| AOI22xp33_ASAP7_75t_L | B1->Y | cell_fall | A10A21B21 at 188 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.619 V, 35.2 C, 31.66 ps, 2.991 fF); A10A20B21 at 21 points: 0.64 to 0.9 V, -40 to 125 C, 105.9 to 320 ps, 0.36 to 23.04 fF (median 0.874 V, 75 C, 279.9 ps, 2.007 fF); A11A20B21 nowhere |
| AOI22xp33_ASAP7_75t_L | B1->Y | rise_transition | A10A21B21 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.646 V, 42.69 C, 40.48 ps, 2.868 fF); A10A20B21 A11A20B21 nowhere |
| AOI22xp33_ASAP7_75t_L | B1->Y | fall_transition | A10A21B21 at 208 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.645 V, 40.74 C, 40.16 ps, 2.905 fF); A10A20B21 at 1 points: 0.9 to 0.9 V, 125 to 125 C, 320 to 320 ps, 0.36 to 0.36 fF (median 0.9 V, 125 C, 320 ps, 0.36 fF); A11A20B21 nowhere |
| AOI22xp5_ASAP7_75t_L | A1->Y | cell_rise | A21B21B10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.648 V, 42.74 C, 40.08 ps, 2.825 fF); A21B20B10 A21B20B11 nowhere |
| AOI22xp5_ASAP7_75t_L | A1->Y | cell_fall | A21B20B10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.648 V, 42.74 C, 40.08 ps, 2.825 fF); A21B20B11 A21B21B10 nowhere |
| AOI22xp5_ASAP7_75t_L | A1->Y | rise_transition | A21B21B10 at 208 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.647 V, 40.88 C, 39.46 ps, 2.869 fF); A21B20B11 at 1 points: 0.9 to 0.9 V, 125 to 125 C, 320 to 320 ps, 0.36 to 0.36 fF (median 0.9 V, 125 C, 320 ps, 0.36 fF); A21B20B10 nowhere |
| AOI22xp5_ASAP7_75t_L | A1->Y | fall_transition | A21B21B10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.648 V, 42.74 C, 40.08 ps, 2.825 fF); A21B20B10 A21B20B11 nowhere |
| AOI22xp5_ASAP7_75t_L | A2->Y | cell_rise | A11B21B10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.647 V, 45.76 C, 40.8 ps, 2.8 fF); A11B20B10 A11B20B11 nowhere |
| AOI22xp5_ASAP7_75t_L | A2->Y | cell_fall | A11B20B10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.647 V, 45.76 C, 40.8 ps, 2.8 fF); A11B20B11 A11B21B10 nowhere |
| AOI22xp5_ASAP7_75t_L | A2->Y | rise_transition | A11B21B10 at 207 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.644 V, 40.82 C, 39.7 ps, 2.892 fF); A11B20B11 at 2 points: 0.895 to 0.9 V, 125 to 125 C, 307 to 320 ps, 0.36 to 0.3753 fF (median 0.897 V, 125 C, 313.5 ps, 0.3676 fF); A11B20B10 nowhere |
| AOI22xp5_ASAP7_75t_L | A2->Y | fall_transition | A11B21B10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.647 V, 45.76 C, 40.8 ps, 2.8 fF); A11B20B10 A11B20B11 nowhere |
| AOI22xp5_ASAP7_75t_L | B2->Y | cell_rise | A10A21B11 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.648 V, 43.68 C, 40.35 ps, 2.856 fF); A10A20B11 A11A20B11 nowhere |
| AOI22xp5_ASAP7_75t_L | B2->Y | cell_fall | A10A21B11 at 191 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.623 V, 37.7 C, 33.13 ps, 2.993 fF); A10A20B11 at 18 points: 0.693 to 0.9 V, -40 to 125 C, 93.51 to 320 ps, 0.36 to 23.04 fF (median 0.891 V, 56.9 C, 281.7 ps, 1.221 fF); A11A20B11 nowhere |
| AOI22xp5_ASAP7_75t_L | B2->Y | rise_transition | A10A21B11 at 207 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.652 V, 45.86 C, 39.87 ps, 2.914 fF); A11A20B11 at 2 points: 0.4 to 0.405 V, -40 to -40 C, 307 to 320 ps, 0.36 to 0.3753 fF (median 0.403 V, -40 C, 313.5 ps, 0.3676 fF); A10A20B11 nowhere |
| AOI22xp5_ASAP7_75t_L | B2->Y | fall_transition | A10A21B11 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.648 V, 43.68 C, 40.35 ps, 2.856 fF); A10A20B11 A11A20B11 nowhere |
| AOI22xp5_ASAP7_75t_L | B1->Y | cell_rise | A10A21B21 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.649 V, 46.21 C, 40.62 ps, 2.807 fF); A10A20B21 A11A20B21 nowhere |
| AOI22xp5_ASAP7_75t_L | B1->Y | cell_fall | A10A21B21 at 190 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.621 V, 36.16 C, 32.44 ps, 2.863 fF); A10A20B21 at 19 points: 0.717 to 0.9 V, -40 to 125 C, 105.8 to 320 ps, 0.36 to 23.04 fF (median 0.877 V, 75 C, 264.4 ps, 2.336 fF); A11A20B21 nowhere |
| AOI22xp5_ASAP7_75t_L | B1->Y | rise_transition | A10A21B21 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.649 V, 46.21 C, 40.62 ps, 2.807 fF); A10A20B21 A11A20B21 nowhere |
| AOI22xp5_ASAP7_75t_L | B1->Y | fall_transition | A10A21B21 at 207 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.646 V, 42.43 C, 39.97 ps, 2.919 fF); A10A20B21 at 2 points: 0.895 to 0.9 V, 125 to 125 C, 307 to 320 ps, 0.36 to 0.3753 fF (median 0.897 V, 125 C, 313.5 ps, 0.3676 fF); A11A20B21 nowhere |
| AOI22x1_ASAP7_75t_L | B2->Y | cell_rise | B11A21A10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.649 V, 44.22 C, 40.63 ps, 5.704 fF); B11A20A10 B11A20A11 nowhere |
| AOI22x1_ASAP7_75t_L | B2->Y | cell_fall | B11A20A10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.649 V, 44.22 C, 40.63 ps, 5.704 fF); B11A20A11 B11A21A10 nowhere |
| AOI22x1_ASAP7_75t_L | B2->Y | rise_transition | B11A21A10 at 208 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.647 V, 43.31 C, 39.88 ps, 5.741 fF); B11A20A11 at 1 points: 0.9 to 0.9 V, 125 to 125 C, 320 to 320 ps, 0.72 to 0.72 fF (median 0.9 V, 125 C, 320 ps, 0.72 fF); B11A20A10 nowhere |
| AOI22x1_ASAP7_75t_L | B2->Y | fall_transition | B11A21A10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.649 V, 44.22 C, 40.63 ps, 5.704 fF); B11A20A10 B11A20A11 nowhere |
| AOI22x1_ASAP7_75t_L | B1->Y | cell_rise | B21A21A10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.648 V, 47.07 C, 41.11 ps, 5.653 fF); B21A20A10 B21A20A11 nowhere |
| AOI22x1_ASAP7_75t_L | B1->Y | cell_fall | B21A20A10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.648 V, 47.07 C, 41.11 ps, 5.653 fF); B21A20A11 B21A21A10 nowhere |
| AOI22x1_ASAP7_75t_L | B1->Y | rise_transition | B21A21A10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.648 V, 47.07 C, 41.11 ps, 5.653 fF); B21A20A10 B21A20A11 nowhere |
| AOI22x1_ASAP7_75t_L | B1->Y | fall_transition | B21A21A10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.648 V, 47.07 C, 41.11 ps, 5.653 fF); B21A20A10 B21A20A11 nowhere |
| AOI22x1_ASAP7_75t_L | A2->Y | cell_rise | B21B10A11 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.649 V, 44.85 C, 40.35 ps, 5.736 fF); B20B10A11 B20B11A11 nowhere |
| AOI22x1_ASAP7_75t_L | A2->Y | cell_fall | B21B10A11 at 190 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.62 V, 34.86 C, 32.08 ps, 5.6 fF); B20B10A11 at 19 points: 0.661 to 0.9 V, -40 to 125 C, 155.8 to 320 ps, 0.72 to 46.08 fF (median 0.87 V, 75 C, 301.3 ps, 5.957 fF); B20B11A11 nowhere |
| AOI22x1_ASAP7_75t_L | A2->Y | rise_transition | B21B10A11 at 208 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.65 V, 46.81 C, 39.86 ps, 5.816 fF); B20B11A11 at 1 points: 0.4 to 0.4 V, -40 to -40 C, 320 to 320 ps, 0.72 to 0.72 fF (median 0.4 V, -40 C, 320 ps, 0.72 fF); B20B10A11 nowhere |
| AOI22x1_ASAP7_75t_L | A2->Y | fall_transition | B21B10A11 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.649 V, 44.85 C, 40.35 ps, 5.736 fF); B20B10A11 B20B11A11 nowhere |
| AOI22x1_ASAP7_75t_L | A1->Y | cell_rise | B21B10A21 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.649 V, 43.2 C, 41.08 ps, 5.691 fF); B20B10A21 B20B11A21 nowhere |
| AOI22x1_ASAP7_75t_L | A1->Y | cell_fall | B21B10A21 at 188 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.62 V, 32.69 C, 31.83 ps, 5.78 fF); B20B10A21 at 21 points: 0.642 to 0.9 V, -40 to 125 C, 140.8 to 320 ps, 0.72 to 46.08 fF (median 0.874 V, 75 C, 267.5 ps, 3.155 fF); B20B11A21 nowhere |
| AOI22x1_ASAP7_75t_L | A1->Y | rise_transition | B21B10A21 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.649 V, 43.2 C, 41.08 ps, 5.691 fF); B20B10A21 B20B11A21 nowhere |
| AOI22x1_ASAP7_75t_L | A1->Y | fall_transition | B21B10A21 at 207 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.644 V, 42.39 C, 38.89 ps, 5.779 fF); B20B10A21 at 2 points: 0.895 to 0.9 V, 125 to 125 C, 307 to 320 ps, 0.72 to 0.7506 fF (median 0.897 V, 125 C, 313.5 ps, 0.7353 fF); B20B11A21 nowhere |
| AOI22xp33_ASAP7_75t_SL | A1->Y | cell_rise | A21B21B10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.648 V, 43.57 C, 40.21 ps, 2.877 fF); A21B20B10 A21B20B11 nowhere |
| AOI22xp33_ASAP7_75t_SL | A1->Y | cell_fall | A21B20B10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.648 V, 43.57 C, 40.21 ps, 2.877 fF); A21B20B11 A21B21B10 nowhere |
| AOI22xp33_ASAP7_75t_SL | A1->Y | rise_transition | A21B21B10 at 205 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.646 V, 43.57 C, 37.71 ps, 2.915 fF); A21B20B11 at 4 points: 0.895 to 0.9 V, -40 to 125 C, 307 to 320 ps, 0.36 to 0.3753 fF (median 0.897 V, 42.5 C, 313.5 ps, 0.3676 fF); A21B20B10 nowhere |
| AOI22xp33_ASAP7_75t_SL | A1->Y | fall_transition | A21B21B10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.648 V, 43.57 C, 40.21 ps, 2.877 fF); A21B20B10 A21B20B11 nowhere |
| AOI22xp33_ASAP7_75t_SL | A2->Y | cell_rise | A11B21B10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.647 V, 42.86 C, 40.12 ps, 2.842 fF); A11B20B10 A11B20B11 nowhere |
| AOI22xp33_ASAP7_75t_SL | A2->Y | cell_fall | A11B20B10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.647 V, 42.86 C, 40.12 ps, 2.842 fF); A11B20B11 A11B21B10 nowhere |
| AOI22xp33_ASAP7_75t_SL | A2->Y | rise_transition | A11B21B10 at 205 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.645 V, 42.86 C, 39.3 ps, 3.032 fF); A11B20B11 at 4 points: 0.895 to 0.9 V, -40 to 125 C, 307 to 320 ps, 0.36 to 0.3753 fF (median 0.897 V, 42.5 C, 313.5 ps, 0.3676 fF); A11B20B10 nowhere |
| AOI22xp33_ASAP7_75t_SL | A2->Y | fall_transition | A11B21B10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.647 V, 42.86 C, 40.12 ps, 2.842 fF); A11B20B10 A11B20B11 nowhere |
| AOI22xp33_ASAP7_75t_SL | B2->Y | cell_rise | A10A21B11 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.649 V, 44.05 C, 40.99 ps, 2.836 fF); A10A20B11 A11A20B11 nowhere |
| AOI22xp33_ASAP7_75t_SL | B2->Y | cell_fall | A10A21B11 at 166 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.613 V, 25 C, 25.32 ps, 3.038 fF); A10A20B11 at 43 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.79 V, 75 C, 220.6 ps, 2.092 fF); A11A20B11 nowhere |
| AOI22xp33_ASAP7_75t_SL | B2->Y | rise_transition | A10A21B11 at 208 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.648 V, 43.12 C, 39.91 ps, 2.873 fF); A11A20B11 at 1 points: 0.9 to 0.9 V, 125 to 125 C, 320 to 320 ps, 0.36 to 0.36 fF (median 0.9 V, 125 C, 320 ps, 0.36 fF); A10A20B11 nowhere |
| AOI22xp33_ASAP7_75t_SL | B2->Y | fall_transition | A10A21B11 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.649 V, 44.05 C, 40.99 ps, 2.836 fF); A10A20B11 A11A20B11 nowhere |
| AOI22xp33_ASAP7_75t_SL | B1->Y | cell_rise | A10A21B21 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.65 V, 44.32 C, 40.55 ps, 2.851 fF); A10A20B21 A11A20B21 nowhere |
| AOI22xp33_ASAP7_75t_SL | B1->Y | cell_fall | A10A21B21 at 165 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.613 V, 25 C, 25.35 ps, 3.071 fF); A10A20B21 at 44 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.795 V, 84.01 C, 235.8 ps, 2.031 fF); A11A20B21 nowhere |
| AOI22xp33_ASAP7_75t_SL | B1->Y | rise_transition | A10A21B21 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.65 V, 44.32 C, 40.55 ps, 2.851 fF); A10A20B21 A11A20B21 nowhere |
| AOI22xp33_ASAP7_75t_SL | B1->Y | fall_transition | A10A21B21 at 204 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.641 V, 42.38 C, 37.77 ps, 2.992 fF); A10A20B21 at 5 points: 0.884 to 0.9 V, -40 to 125 C, 289 to 320 ps, 0.36 to 1.11 fF (median 0.895 V, 50 C, 307 ps, 0.3753 fF); A11A20B21 nowhere |
| AOI22xp5_ASAP7_75t_SL | A1->Y | cell_rise | A21B21B10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.649 V, 44.13 C, 40.76 ps, 2.837 fF); A21B20B10 A21B20B11 nowhere |
| AOI22xp5_ASAP7_75t_SL | A1->Y | cell_fall | A21B20B10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.649 V, 44.13 C, 40.76 ps, 2.837 fF); A21B20B11 A21B21B10 nowhere |
| AOI22xp5_ASAP7_75t_SL | A1->Y | rise_transition | A21B21B10 at 204 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.639 V, 45.17 C, 38.05 ps, 3.038 fF); A21B20B11 at 5 points: 0.878 to 0.9 V, -40 to 125 C, 287.5 to 320 ps, 0.36 to 0.752 fF (median 0.895 V, -40 C, 307 ps, 0.3753 fF); A21B20B10 nowhere |
| AOI22xp5_ASAP7_75t_SL | A1->Y | fall_transition | A21B21B10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.649 V, 44.13 C, 40.76 ps, 2.837 fF); A21B20B10 A21B20B11 nowhere |
| AOI22xp5_ASAP7_75t_SL | A2->Y | cell_rise | A11B21B10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.65 V, 45.49 C, 40.55 ps, 2.853 fF); A11B20B10 A11B20B11 nowhere |
| AOI22xp5_ASAP7_75t_SL | A2->Y | cell_fall | A11B20B10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.65 V, 45.49 C, 40.55 ps, 2.853 fF); A11B20B11 A11B21B10 nowhere |
| AOI22xp5_ASAP7_75t_SL | A2->Y | rise_transition | A11B21B10 at 205 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.643 V, 45.49 C, 39.54 ps, 3.052 fF); A11B20B11 at 4 points: 0.895 to 0.9 V, -40 to 125 C, 307 to 320 ps, 0.36 to 0.3753 fF (median 0.897 V, 42.5 C, 313.5 ps, 0.3676 fF); A11B20B10 nowhere |
| AOI22xp5_ASAP7_75t_SL | A2->Y | fall_transition | A11B21B10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.65 V, 45.49 C, 40.55 ps, 2.853 fF); A11B20B10 A11B20B11 nowhere |
| AOI22xp5_ASAP7_75t_SL | B2->Y | cell_rise | A10A21B11 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.646 V, 47.65 C, 40.63 ps, 2.816 fF); A10A20B11 A11A20B11 nowhere |
| AOI22xp5_ASAP7_75t_SL | B2->Y | cell_fall | A10A21B11 at 165 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.608 V, 29.39 C, 24.48 ps, 3.025 fF); A10A20B11 at 44 points: 0.4 to 0.9 V, -40 to 125 C, 79.06 to 320 ps, 0.36 to 23.04 fF (median 0.783 V, 62.5 C, 242.1 ps, 2.583 fF); A11A20B11 nowhere |
| AOI22xp5_ASAP7_75t_SL | B2->Y | rise_transition | A10A21B11 at 206 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.644 V, 44.66 C, 39.51 ps, 2.982 fF); A11A20B11 at 3 points: 0.895 to 0.9 V, -40 to 125 C, 307 to 320 ps, 0.36 to 0.3753 fF (median 0.9 V, 125 C, 320 ps, 0.36 fF); A10A20B11 nowhere |
| AOI22xp5_ASAP7_75t_SL | B2->Y | fall_transition | A10A21B11 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.646 V, 47.65 C, 40.63 ps, 2.816 fF); A10A20B11 A11A20B11 nowhere |
| AOI22xp5_ASAP7_75t_SL | B1->Y | cell_rise | A10A21B21 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.646 V, 43.93 C, 40.28 ps, 2.844 fF); A10A20B21 A11A20B21 nowhere |
| AOI22xp5_ASAP7_75t_SL | B1->Y | cell_fall | A10A21B21 at 159 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.608 V, 25 C, 22.73 ps, 3.054 fF); A10A20B21 at 50 points: 0.4 to 0.9 V, -40 to 125 C, 68.39 to 320 ps, 0.36 to 23.04 fF (median 0.741 V, 78.49 C, 209.8 ps, 1.975 fF); A11A20B21 nowhere |
| AOI22xp5_ASAP7_75t_SL | B1->Y | rise_transition | A10A21B21 at 205 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.643 V, 43.93 C, 39.3 ps, 3.004 fF); A10A20B21 at 3 points: 0.895 to 0.9 V, -40 to 125 C, 307 to 320 ps, 0.36 to 0.3753 fF (median 0.9 V, -40 C, 320 ps, 0.36 fF); A11A20B21 at 1 points: 0.895 to 0.895 V, 125 to 125 C, 307 to 307 ps, 0.3753 to 0.3753 fF (median 0.895 V, 125 C, 307 ps, 0.3753 fF) |
| AOI22xp5_ASAP7_75t_SL | B1->Y | fall_transition | A10A21B21 at 204 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.642 V, 42.87 C, 38.4 ps, 3.029 fF); A10A20B21 at 5 points: 0.852 to 0.9 V, -40 to 125 C, 172 to 320 ps, 0.36 to 0.5396 fF (median 0.895 V, 100 C, 307 ps, 0.3753 fF); A11A20B21 nowhere |
| AOI22x1_ASAP7_75t_SL | B2->Y | cell_rise | B11A21A10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.649 V, 43.77 C, 40.71 ps, 5.698 fF); B11A20A10 B11A20A11 nowhere |
| AOI22x1_ASAP7_75t_SL | B2->Y | cell_fall | B11A20A10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.649 V, 43.77 C, 40.71 ps, 5.698 fF); B11A20A11 B11A21A10 nowhere |
| AOI22x1_ASAP7_75t_SL | B2->Y | rise_transition | B11A21A10 at 204 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.639 V, 45.08 C, 37.63 ps, 6.184 fF); B11A20A11 at 5 points: 0.877 to 0.9 V, -40 to 125 C, 276.7 to 320 ps, 0.72 to 0.7506 fF (median 0.895 V, 25 C, 307 ps, 0.7499 fF); B11A20A10 nowhere |
| AOI22x1_ASAP7_75t_SL | B2->Y | fall_transition | B11A21A10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.649 V, 43.77 C, 40.71 ps, 5.698 fF); B11A20A10 B11A20A11 nowhere |
| AOI22x1_ASAP7_75t_SL | B1->Y | cell_rise | B21A21A10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.649 V, 44.47 C, 40.52 ps, 5.642 fF); B21A20A10 B21A20A11 nowhere |
| AOI22x1_ASAP7_75t_SL | B1->Y | cell_fall | B21A20A10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.649 V, 44.47 C, 40.52 ps, 5.642 fF); B21A20A11 B21A21A10 nowhere |
| AOI22x1_ASAP7_75t_SL | B1->Y | rise_transition | B21A21A10 at 204 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.642 V, 43.15 C, 37.9 ps, 6.002 fF); B21A20A11 at 5 points: 0.885 to 0.9 V, -40 to 125 C, 226.6 to 320 ps, 0.72 to 0.8465 fF (median 0.895 V, 75 C, 307 ps, 0.7506 fF); B21A20A10 nowhere |
| AOI22x1_ASAP7_75t_SL | B1->Y | fall_transition | B21A21A10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.649 V, 44.47 C, 40.52 ps, 5.642 fF); B21A20A10 B21A20A11 nowhere |
| AOI22x1_ASAP7_75t_SL | A2->Y | cell_rise | B21B10A11 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.648 V, 44.71 C, 40.32 ps, 5.614 fF); B20B10A11 B20B11A11 nowhere |
| AOI22x1_ASAP7_75t_SL | A2->Y | cell_fall | B21B10A11 at 164 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.616 V, 25 C, 24.09 ps, 5.986 fF); B20B10A11 at 45 points: 0.4 to 0.9 V, -40 to 125 C, 90.65 to 320 ps, 0.72 to 46.08 fF (median 0.771 V, 75 C, 233 ps, 4.542 fF); B20B11A11 nowhere |
| AOI22x1_ASAP7_75t_SL | A2->Y | rise_transition | B21B10A11 at 206 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.643 V, 41.17 C, 38.6 ps, 5.986 fF); B20B11A11 at 3 points: 0.895 to 0.9 V, -40 to 125 C, 307 to 320 ps, 0.72 to 0.7506 fF (median 0.9 V, 125 C, 320 ps, 0.72 fF); B20B10A11 nowhere |
| AOI22x1_ASAP7_75t_SL | A2->Y | fall_transition | B21B10A11 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.648 V, 44.71 C, 40.32 ps, 5.614 fF); B20B10A11 B20B11A11 nowhere |
| AOI22x1_ASAP7_75t_SL | A1->Y | cell_rise | B21B10A21 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.65 V, 46.01 C, 40.54 ps, 5.675 fF); B20B10A21 B20B11A21 nowhere |
| AOI22x1_ASAP7_75t_SL | A1->Y | cell_fall | B21B10A21 at 159 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.604 V, 31.46 C, 22.65 ps, 6.247 fF); B20B10A21 at 50 points: 0.4 to 0.9 V, -40 to 125 C, 55.81 to 320 ps, 0.72 to 46.08 fF (median 0.777 V, 50.89 C, 212.1 ps, 4.402 fF); B20B11A21 nowhere |
| AOI22x1_ASAP7_75t_SL | A1->Y | rise_transition | B21B10A21 at 206 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.644 V, 47.7 C, 38.62 ps, 5.986 fF); B20B10A21 at 2 points: 0.895 to 0.9 V, -40 to -40 C, 307 to 320 ps, 0.72 to 0.7506 fF (median 0.897 V, -40 C, 313.5 ps, 0.7353 fF); B20B11A21 at 1 points: 0.9 to 0.9 V, 125 to 125 C, 320 to 320 ps, 0.72 to 0.72 fF (median 0.9 V, 125 C, 320 ps, 0.72 fF) |
| AOI22x1_ASAP7_75t_SL | A1->Y | fall_transition | B21B10A21 at 203 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.641 V, 40.02 C, 38.04 ps, 6.074 fF); B20B10A21 at 6 points: 0.763 to 0.9 V, -40 to 125 C, 240.1 to 320 ps, 0.72 to 2.733 fF (median 0.895 V, 94.37 C, 307 ps, 0.7506 fF); B20B11A21 nowhere |
| MAJIxp5_ASAP7_75t_R | B->Y | cell_rise | C0A1 at 205 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.642 V, 40.79 C, 42.09 ps, 2.766 fF); C1A0 at 4 points: 0.895 to 0.9 V, -40 to 125 C, 5 to 5.212 ps, 22.1 to 23.04 fF (median 0.897 V, 42.5 C, 5.106 ps, 22.57 fF) |
| MAJIxp5_ASAP7_75t_R | B->Y | cell_fall | C1A0 at 196 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.654 V, 50 C, 40.06 ps, 2.694 fF); C0A1 at 13 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.411 V, -40 C, 132.8 ps, 22.1 fF) |
| MAJIxp5_ASAP7_75t_R | B->Y | rise_transition | C0A1 at 139 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.633 V, 50 C, 58.52 ps, 1.315 fF); C1A0 at 70 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.674 V, 25 C, 22.31 ps, 12.74 fF) |
| MAJIxp5_ASAP7_75t_R | B->Y | fall_transition | C1A0 at 155 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.642 V, 50 C, 58.52 ps, 1.47 fF); C0A1 at 54 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 2.551 to 23.04 fF (median 0.666 V, 0 C, 18.29 ps, 13.68 fF) |
| MAJIxp5_ASAP7_75t_R | C->Y | cell_rise | B1A0 at 122 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.659 V, 50 C, 61.05 ps, 6.162 fF); B0A1 at 87 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.629 V, 25 C, 14.46 ps, 1.137 fF) |
| MAJIxp5_ASAP7_75t_R | C->Y | cell_fall | B0A1 at 193 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.641 V, 35.14 C, 37.44 ps, 3.429 fF); B1A0 at 16 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 2.954 fF (median 0.829 V, 102.5 C, 249.7 ps, 0.5739 fF) |
| MAJIxp5_ASAP7_75t_R | C->Y | rise_transition | B0A1 at 157 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.629 V, 50 C, 43.82 ps, 1.523 fF); B1A0 at 52 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 6.506 to 23.04 fF (median 0.711 V, 23.88 C, 34.3 ps, 16.11 fF) |
| MAJIxp5_ASAP7_75t_R | C->Y | fall_transition | B1A0 at 149 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.641 V, 50 C, 42.08 ps, 1.408 fF); B0A1 at 60 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 4.958 to 23.04 fF (median 0.682 V, 19.91 C, 34.92 ps, 15.76 fF) |
| MAJIxp5_ASAP7_75t_R | A->Y | cell_rise | B1C0 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.647 V, 40.39 C, 40.26 ps, 2.864 fF); B0C1 nowhere |
| MAJIxp5_ASAP7_75t_R | A->Y | cell_fall | B0C1 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.647 V, 40.39 C, 40.26 ps, 2.864 fF); B1C0 nowhere |
| MAJIxp5_ASAP7_75t_R | A->Y | rise_transition | B0C1 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.647 V, 40.39 C, 40.26 ps, 2.864 fF); B1C0 nowhere |
| MAJIxp5_ASAP7_75t_R | A->Y | fall_transition | B1C0 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.647 V, 40.39 C, 40.26 ps, 2.864 fF); B0C1 nowhere |
| MAJx2_ASAP7_75t_R | A->Y | cell_rise | B0C1 at 150 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.729 V, 75 C, 46.49 ps, 10.49 fF); B1C0 at 58 points: 0.4 to 0.732 V, -40 to 75 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.483 V, -4.41 C, 32.08 ps, 14.02 fF) |
| MAJx2_ASAP7_75t_R | A->Y | cell_fall | B1C0 at 121 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.757 V, 24.71 C, 41.1 ps, 5.902 fF); B0C1 at 87 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.5 V, 72.14 C, 39.83 ps, 26.53 fF) |
| MAJx2_ASAP7_75t_R | A->Y | rise_transition | B1C0 at 158 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.684 V, 50 C, 43.59 ps, 6.411 fF); B0C1 at 50 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 9.977 to 92.16 fF (median 0.532 V, 25 C, 20.88 ps, 66.66 fF) |
| MAJx2_ASAP7_75t_R | A->Y | fall_transition | B0C1 at 183 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.679 V, 35.87 C, 42.18 ps, 8.526 fF); B1C0 at 25 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 27.03 to 92.16 fF (median 0.433 V, 50 C, 29.2 ps, 80.81 fF) |
| MAJx2_ASAP7_75t_R | B->Y | cell_rise | A0C1 at 192 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.674 V, 50 C, 36.33 ps, 11.75 fF); A1C0 at 16 points: 0.4 to 0.496 V, -40 to 25 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.416 V, -40 C, 86.54 ps, 8.122 fF) |
| MAJx2_ASAP7_75t_R | B->Y | cell_fall | A1C0 at 193 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.672 V, 50 C, 35.61 ps, 11.22 fF); A0C1 at 15 points: 0.4 to 0.501 V, -40 to 125 C, 19.32 to 320 ps, 1.44 to 92.16 fF (median 0.417 V, 0 C, 97.71 ps, 16.41 fF) |
| MAJx2_ASAP7_75t_R | B->Y | rise_transition | A1C0 at 119 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.695 V, 25 C, 48.66 ps, 5.295 fF); A0C1 at 89 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.554 V, 50 C, 33.91 ps, 37.04 fF) |
| MAJx2_ASAP7_75t_R | B->Y | fall_transition | A0C1 at 155 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.68 V, 39.6 C, 44.75 ps, 7.335 fF); A1C0 at 53 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.512 V, 50 C, 26.15 ps, 62.19 fF) |
| MAJx2_ASAP7_75t_R | C->Y | cell_rise | A1B0 at 116 points: 0.4 to 0.897 V, -40 to 125 C, 5.212 to 320 ps, 1.44 to 92.16 fF (median 0.64 V, 25 C, 51.13 ps, 9.104 fF); A0B1 at 92 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.665 V, 75 C, 14.6 ps, 17.93 fF) |
| MAJx2_ASAP7_75t_R | C->Y | cell_fall | A1B0 at 105 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.692 V, 50 C, 13.26 ps, 9.629 fF); A0B1 at 103 points: 0.4 to 0.897 V, -40 to 125 C, 7.881 to 320 ps, 1.44 to 92.16 fF (median 0.615 V, 25 C, 61.94 ps, 14.09 fF) |
| MAJx2_ASAP7_75t_R | C->Y | rise_transition | A0B1 at 189 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.628 V, 50 C, 32.25 ps, 13.67 fF); A1B0 at 19 points: 0.57 to 0.9 V, -40 to 125 C, 52.74 to 320 ps, 1.44 to 19.16 fF (median 0.82 V, 0 C, 236.2 ps, 3.871 fF) |
| MAJx2_ASAP7_75t_R | C->Y | fall_transition | A1B0 at 136 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.598 V, 75 C, 26.09 ps, 17.52 fF); A0B1 at 72 points: 0.4 to 0.9 V, -40 to 125 C, 5.212 to 320 ps, 1.44 to 92.16 fF (median 0.694 V, -15 C, 98.54 ps, 7.512 fF) |
| MAJx3_ASAP7_75t_R | A->Y | cell_rise | B0C1 at 153 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.721 V, 75 C, 46.24 ps, 8.911 fF); B1C0 at 55 points: 0.4 to 0.738 V, -40 to 75 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.491 V, -15 C, 29.69 ps, 22.51 fF) |
| MAJx3_ASAP7_75t_R | A->Y | cell_fall | B1C0 at 137 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.737 V, 25 C, 39.91 ps, 5.821 fF); B0C1 at 71 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.491 V, 75 C, 42.95 ps, 35.28 fF) |
| MAJx3_ASAP7_75t_R | A->Y | rise_transition | B1C0 at 190 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.678 V, 37.42 C, 38.95 ps, 9.371 fF); B0C1 at 18 points: 0.4 to 0.57 V, -40 to 125 C, 5 to 320 ps, 35.28 to 92.16 fF (median 0.409 V, 57.82 C, 56.13 ps, 87.26 fF) |
| MAJx3_ASAP7_75t_R | A->Y | fall_transition | B0C1 at 195 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.668 V, 43.71 C, 39.91 ps, 9.793 fF); B1C0 at 13 points: 0.4 to 0.498 V, -40 to 125 C, 5 to 320 ps, 50.1 to 92.16 fF (median 0.405 V, 38.78 C, 59.55 ps, 88.41 fF) |
| MAJx3_ASAP7_75t_R | B->Y | cell_rise | A0C1 at 196 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.665 V, 50 C, 35.17 ps, 11.59 fF); A1C0 at 12 points: 0.4 to 0.531 V, -40 to 50 C, 27.2 to 320 ps, 1.44 to 92.16 fF (median 0.412 V, -31.78 C, 159.1 ps, 12.22 fF) |
| MAJx3_ASAP7_75t_R | B->Y | cell_fall | A1C0 at 196 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.665 V, 45.58 C, 35.17 ps, 10.46 fF); A0C1 at 12 points: 0.4 to 0.505 V, -40 to 125 C, 22.54 to 320 ps, 1.44 to 92.16 fF (median 0.408 V, 23.54 C, 181.3 ps, 45.49 fF) |
| MAJx3_ASAP7_75t_R | B->Y | rise_transition | A1C0 at 134 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.675 V, 25 C, 41.39 ps, 8.562 fF); A0C1 at 74 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.568 V, 75 C, 27.8 ps, 39.13 fF) |
| MAJx3_ASAP7_75t_R | B->Y | fall_transition | A0C1 at 171 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.657 V, 35.82 C, 35.22 ps, 11.01 fF); A1C0 at 37 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.499 V, 50 C, 84.3 ps, 41.65 fF) |
| MAJx3_ASAP7_75t_R | C->Y | cell_rise | A1B0 at 130 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.653 V, 25 C, 49.36 ps, 9.896 fF); A0B1 at 78 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.622 V, 75 C, 14.34 ps, 14.35 fF) |
| MAJx3_ASAP7_75t_R | C->Y | cell_fall | A0B1 at 115 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.64 V, 45.27 C, 59.43 ps, 14.05 fF); A1B0 at 93 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.673 V, 34.49 C, 12.6 ps, 9.369 fF) |
| MAJx3_ASAP7_75t_R | C->Y | rise_transition | A0B1 at 180 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.615 V, 50 C, 32.36 ps, 11.84 fF); A1B0 at 28 points: 0.481 to 0.9 V, -40 to 125 C, 5.561 to 320 ps, 1.44 to 92.16 fF (median 0.77 V, -15 C, 204.9 ps, 8.822 fF) |
| MAJx3_ASAP7_75t_R | C->Y | fall_transition | A1B0 at 122 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.589 V, 75 C, 26.79 ps, 8.375 fF); A0B1 at 86 points: 0.405 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.714 V, 0 C, 79.86 ps, 16.34 fF) |
| MAJIxp5_ASAP7_75t_L | B->Y | cell_rise | C0A1 at 202 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.643 V, 42.93 C, 42.52 ps, 2.7 fF); C1A0 at 6 points: 0.649 to 0.9 V, -40 to 125 C, 5 to 7.803 ps, 19.13 to 23.04 fF (median 0.895 V, 41.19 C, 5.212 ps, 22.1 fF) |
| MAJIxp5_ASAP7_75t_L | B->Y | cell_fall | C1A0 at 201 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.649 V, 44.32 C, 42.84 ps, 2.692 fF); C0A1 at 7 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 7.642 ps, 21.46 to 23.04 fF (median 0.895 V, -40 C, 5.212 ps, 22.1 fF) |
| MAJIxp5_ASAP7_75t_L | B->Y | rise_transition | C0A1 at 143 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.633 V, 46.28 C, 54.84 ps, 1.469 fF); C1A0 at 65 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.676 V, 29.8 C, 22.08 ps, 13.35 fF) |
| MAJIxp5_ASAP7_75t_L | B->Y | fall_transition | C1A0 at 150 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.655 V, 50 C, 59.95 ps, 1.452 fF); C0A1 at 58 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 3.104 to 23.04 fF (median 0.646 V, 25 C, 18.16 ps, 14.32 fF) |
| MAJIxp5_ASAP7_75t_L | C->Y | cell_rise | B1A0 at 124 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.626 V, 29.04 C, 41.28 ps, 7.154 fF); B0A1 at 84 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.691 V, 50 C, 28.12 ps, 0.8948 fF) |
| MAJIxp5_ASAP7_75t_L | C->Y | cell_fall | B0A1 at 193 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.647 V, 33.09 C, 35.42 ps, 3.463 fF); B1A0 at 15 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 1.511 fF (median 0.666 V, 75 C, 239.3 ps, 0.5347 fF) |
| MAJIxp5_ASAP7_75t_L | C->Y | rise_transition | B0A1 at 159 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.624 V, 50 C, 40.37 ps, 1.647 fF); B1A0 at 49 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 7.534 to 23.04 fF (median 0.759 V, 5.994 C, 36.53 ps, 17.08 fF) |
| MAJIxp5_ASAP7_75t_L | C->Y | fall_transition | B1A0 at 146 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 10.66 fF (median 0.644 V, 48.08 C, 46.24 ps, 1.461 fF); B0A1 at 62 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.674 V, 25 C, 24.81 ps, 15.95 fF) |
| MAJIxp5_ASAP7_75t_L | A->Y | cell_rise | B1C0 at 208 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.649 V, 42.82 C, 40.15 ps, 2.883 fF); B0C1 nowhere |
| MAJIxp5_ASAP7_75t_L | A->Y | cell_fall | B0C1 at 208 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.649 V, 42.82 C, 40.15 ps, 2.883 fF); B1C0 nowhere |
| MAJIxp5_ASAP7_75t_L | A->Y | rise_transition | B0C1 at 208 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.649 V, 42.82 C, 40.15 ps, 2.883 fF); B1C0 nowhere |
| MAJIxp5_ASAP7_75t_L | A->Y | fall_transition | B1C0 at 208 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.649 V, 42.82 C, 40.15 ps, 2.883 fF); B0C1 nowhere |
| MAJx2_ASAP7_75t_L | A->Y | cell_rise | B0C1 at 172 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.697 V, 50.99 C, 45.76 ps, 9.851 fF); B1C0 at 36 points: 0.4 to 0.9 V, -40 to 50 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.46 V, -22.71 C, 17.33 ps, 20.79 fF) |
| MAJx2_ASAP7_75t_L | A->Y | cell_fall | B1C0 at 157 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.707 V, 25 C, 37.13 ps, 6.248 fF); B0C1 at 51 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 7.206 to 92.16 fF (median 0.471 V, 82.68 C, 46.13 ps, 45.77 fF) |
| MAJx2_ASAP7_75t_L | A->Y | rise_transition | B1C0 at 163 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.685 V, 50 C, 45.4 ps, 6.668 fF); B0C1 at 45 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 18.47 to 92.16 fF (median 0.508 V, 26.25 C, 21.75 ps, 69.29 fF) |
| MAJx2_ASAP7_75t_L | A->Y | fall_transition | B0C1 at 192 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.671 V, 42.45 C, 40.67 ps, 9.548 fF); B1C0 at 16 points: 0.4 to 0.602 V, -40 to 125 C, 5 to 320 ps, 45.77 to 92.16 fF (median 0.408 V, 30.4 C, 28.07 ps, 88.41 fF) |
| MAJx2_ASAP7_75t_L | B->Y | cell_rise | A0C1 at 208 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.649 V, 42.78 C, 39.99 ps, 11.51 fF); A1C0 nowhere |
| MAJx2_ASAP7_75t_L | B->Y | cell_fall | A1C0 at 208 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.649 V, 42.78 C, 39.99 ps, 11.51 fF); A0C1 nowhere |
| MAJx2_ASAP7_75t_L | B->Y | rise_transition | A1C0 at 119 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.675 V, 25 C, 74.64 ps, 7.324 fF); A0C1 at 89 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.586 V, 75 C, 17.68 ps, 28.08 fF) |
| MAJx2_ASAP7_75t_L | B->Y | fall_transition | A0C1 at 160 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.654 V, 29.55 C, 48.32 ps, 9.725 fF); A1C0 at 48 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.629 V, 53.74 C, 15.46 ps, 61.05 fF) |
| MAJx2_ASAP7_75t_L | C->Y | cell_rise | A0B1 at 109 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.676 V, 75 C, 66.8 ps, 18.96 fF); A1B0 at 99 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.617 V, 5.464 C, 31.31 ps, 7.661 fF) |
| MAJx2_ASAP7_75t_L | C->Y | cell_fall | A1B0 at 128 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.705 V, 50 C, 46.46 ps, 11.46 fF); A0B1 at 80 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.587 V, 10.67 C, 38.08 ps, 11.62 fF) |
| MAJx2_ASAP7_75t_L | C->Y | rise_transition | A0B1 at 188 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.632 V, 50 C, 31.94 ps, 13.57 fF); A1B0 at 20 points: 0.529 to 0.9 V, -40 to 125 C, 107.8 to 320 ps, 1.44 to 50.36 fF (median 0.766 V, 0 C, 236.2 ps, 4.786 fF) |
| MAJx2_ASAP7_75t_L | C->Y | fall_transition | A1B0 at 168 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.637 V, 50 C, 26.78 ps, 11.25 fF); A0B1 at 40 points: 0.4 to 0.9 V, -40 to 125 C, 9.202 to 320 ps, 1.44 to 92.16 fF (median 0.666 V, -14.45 C, 205.8 ps, 12.12 fF) |
| MAJx3_ASAP7_75t_L | A->Y | cell_rise | B0C1 at 174 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.701 V, 50 C, 45.48 ps, 9.506 fF); B1C0 at 34 points: 0.4 to 0.658 V, -40 to 50 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.458 V, -15.12 C, 20.77 ps, 24.02 fF) |
| MAJx3_ASAP7_75t_L | A->Y | cell_fall | B1C0 at 169 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.69 V, 25 C, 37.99 ps, 7.358 fF); B0C1 at 39 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 9.808 to 92.16 fF (median 0.461 V, 75 C, 58.09 ps, 57.24 fF) |
| MAJx3_ASAP7_75t_L | A->Y | rise_transition | B1C0 at 193 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.67 V, 41.84 C, 40.86 ps, 9.61 fF); B0C1 at 15 points: 0.4 to 0.516 V, -40 to 125 C, 5 to 320 ps, 38.52 to 92.16 fF (median 0.405 V, 48.26 C, 29.64 ps, 88.41 fF) |
| MAJx3_ASAP7_75t_L | A->Y | fall_transition | B0C1 at 202 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.661 V, 49.13 C, 40.33 ps, 10.89 fF); B1C0 at 6 points: 0.4 to 0.422 V, -40 to 125 C, 5 to 320 ps, 88.41 to 92.16 fF (median 0.403 V, -40 C, 68.63 ps, 90.36 fF) |
| MAJx3_ASAP7_75t_L | B->Y | cell_rise | A0C1 at 208 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.651 V, 40.97 C, 39.84 ps, 11.59 fF); A1C0 nowhere |
| MAJx3_ASAP7_75t_L | B->Y | cell_fall | A1C0 at 208 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.651 V, 40.97 C, 39.84 ps, 11.59 fF); A0C1 nowhere |
| MAJx3_ASAP7_75t_L | B->Y | rise_transition | A1C0 at 135 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.665 V, 25 C, 50.89 ps, 12.1 fF); A0C1 at 73 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.637 V, 86.12 C, 19.75 ps, 4.753 fF) |
| MAJx3_ASAP7_75t_L | B->Y | fall_transition | A0C1 at 166 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.628 V, 36.7 C, 43.41 ps, 15.02 fF); A1C0 at 42 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.733 V, 50 C, 20.54 ps, 3.031 fF) |
| MAJx3_ASAP7_75t_L | C->Y | cell_rise | A1B0 at 110 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.634 V, 8.011 C, 32.04 ps, 10.02 fF); A0B1 at 98 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.682 V, 75 C, 78.17 ps, 15.81 fF) |
| MAJx3_ASAP7_75t_L | C->Y | cell_fall | A1B0 at 117 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.695 V, 66.97 C, 67.18 ps, 9.521 fF); A0B1 at 91 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.617 V, 25 C, 33.05 ps, 13.24 fF) |
| MAJx3_ASAP7_75t_L | C->Y | rise_transition | A0B1 at 183 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.626 V, 50 C, 30.63 ps, 11.83 fF); A1B0 at 25 points: 0.501 to 0.9 V, -40 to 100 C, 84.81 to 320 ps, 1.44 to 92.16 fF (median 0.752 V, -14.38 C, 243.5 ps, 8.375 fF) |
| MAJx3_ASAP7_75t_L | C->Y | fall_transition | A1B0 at 165 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.642 V, 50 C, 33.05 ps, 8.271 fF); A0B1 at 43 points: 0.43 to 0.9 V, -40 to 100 C, 5 to 320 ps, 1.682 to 92.16 fF (median 0.679 V, -15 C, 138.2 ps, 22.61 fF) |
| MAJIxp5_ASAP7_75t_SL | B->Y | cell_rise | C0A1 at 200 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.642 V, 43.28 C, 43.42 ps, 2.629 fF); C1A0 at 8 points: 0.505 to 0.9 V, -40 to 125 C, 5 to 11.5 ps, 17.9 to 23.04 fF (median 0.869 V, 39.58 C, 5.212 ps, 21.67 fF) |
| MAJIxp5_ASAP7_75t_SL | B->Y | cell_fall | C1A0 at 201 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.65 V, 49.03 C, 43.26 ps, 2.647 fF); C0A1 at 7 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 8.413 ps, 21.24 to 23.04 fF (median 0.895 V, -40 C, 5.212 ps, 22.1 fF) |
| MAJIxp5_ASAP7_75t_SL | B->Y | rise_transition | C0A1 at 143 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.622 V, 50 C, 48.78 ps, 1.736 fF); C1A0 at 65 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.717 V, 25 C, 25.34 ps, 11.45 fF) |
| MAJIxp5_ASAP7_75t_SL | B->Y | fall_transition | C1A0 at 156 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.651 V, 50 C, 64.88 ps, 1.551 fF); C0A1 at 52 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 3.098 to 23.04 fF (median 0.632 V, 16.25 C, 13.87 ps, 13.54 fF) |
| MAJIxp5_ASAP7_75t_SL | C->Y | cell_rise | B1A0 at 110 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.3682 to 23.04 fF (median 0.648 V, 25 C, 26.15 ps, 7.77 fF); B0A1 at 98 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.655 V, 55.05 C, 80.07 ps, 0.9318 fF) |
| MAJIxp5_ASAP7_75t_SL | C->Y | cell_fall | B0A1 at 191 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.672 V, 40.84 C, 35.05 ps, 3.473 fF); B1A0 at 17 points: 0.4 to 0.716 V, -40 to 125 C, 5 to 320 ps, 0.36 to 4.308 fF (median 0.507 V, 50 C, 209.6 ps, 0.8662 fF) |
| MAJIxp5_ASAP7_75t_SL | C->Y | rise_transition | B0A1 at 161 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.632 V, 50 C, 43.75 ps, 1.627 fF); B1A0 at 47 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 8.017 to 23.04 fF (median 0.682 V, 23.68 C, 26.69 ps, 17.74 fF) |
| MAJIxp5_ASAP7_75t_SL | C->Y | fall_transition | B1A0 at 152 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 14.32 fF (median 0.65 V, 50 C, 45.16 ps, 1.507 fF); B0A1 at 56 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 6.18 to 23.04 fF (median 0.65 V, 25 C, 27.28 ps, 17.7 fF) |
| MAJIxp5_ASAP7_75t_SL | A->Y | cell_rise | B1C0 at 208 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.649 V, 42.75 C, 39.47 ps, 2.873 fF); B0C1 nowhere |
| MAJIxp5_ASAP7_75t_SL | A->Y | cell_fall | B0C1 at 208 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.649 V, 42.75 C, 39.47 ps, 2.873 fF); B1C0 nowhere |
| MAJIxp5_ASAP7_75t_SL | A->Y | rise_transition | B0C1 at 208 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.649 V, 42.75 C, 39.47 ps, 2.873 fF); B1C0 nowhere |
| MAJIxp5_ASAP7_75t_SL | A->Y | fall_transition | B1C0 at 208 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.649 V, 42.75 C, 39.47 ps, 2.873 fF); B0C1 nowhere |
| MAJx2_ASAP7_75t_SL | A->Y | cell_rise | B0C1 at 192 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.658 V, 50 C, 39.31 ps, 9.757 fF); B1C0 at 16 points: 0.4 to 0.9 V, -40 to 0 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.425 V, -40 C, 130.5 ps, 59.55 fF) |
| MAJx2_ASAP7_75t_SL | A->Y | cell_fall | B1C0 at 168 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.668 V, 25 C, 32.62 ps, 7.364 fF); B0C1 at 40 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 14.81 to 92.16 fF (median 0.514 V, 75 C, 125.5 ps, 53.8 fF) |
| MAJx2_ASAP7_75t_SL | A->Y | rise_transition | B1C0 at 187 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.666 V, 50 C, 44.29 ps, 8.932 fF); B0C1 at 21 points: 0.4 to 0.9 V, -40 to 112.5 C, 5 to 320 ps, 42.4 to 92.16 fF (median 0.468 V, -15 C, 19.96 ps, 73.34 fF) |
| MAJx2_ASAP7_75t_SL | A->Y | fall_transition | B0C1 at 205 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.654 V, 49.64 C, 41.24 ps, 10.87 fF); B1C0 at 3 points: 0.4 to 0.405 V, -40 to -40 C, 5 to 320 ps, 88.41 to 92.16 fF (median 0.4 V, -40 C, 5.212 ps, 92.16 fF) |
| MAJx2_ASAP7_75t_SL | B->Y | cell_rise | A0C1 at 208 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.65 V, 41.98 C, 40.47 ps, 11.44 fF); A1C0 nowhere |
| MAJx2_ASAP7_75t_SL | B->Y | cell_fall | A1C0 at 208 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.65 V, 41.98 C, 40.47 ps, 11.44 fF); A0C1 nowhere |
| MAJx2_ASAP7_75t_SL | B->Y | rise_transition | A1C0 at 129 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.672 V, 25 C, 79.22 ps, 8.679 fF); A0C1 at 79 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.619 V, 75 C, 11.77 ps, 22.41 fF) |
| MAJx2_ASAP7_75t_SL | B->Y | fall_transition | A0C1 at 163 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.653 V, 25.07 C, 61.52 ps, 11.34 fF); A1C0 at 45 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.604 V, 73.42 C, 9.154 ps, 27.56 fF) |
| MAJx2_ASAP7_75t_SL | C->Y | cell_rise | A0B1 at 136 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.629 V, 73.95 C, 41.75 ps, 14.92 fF); A1B0 at 72 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.723 V, 0 C, 35.19 ps, 6.827 fF) |
| MAJx2_ASAP7_75t_SL | C->Y | cell_fall | A1B0 at 152 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.65 V, 55.55 C, 48.23 ps, 10.81 fF); A0B1 at 56 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.651 V, 0 C, 28.92 ps, 13.37 fF) |
| MAJx2_ASAP7_75t_SL | C->Y | rise_transition | A0B1 at 195 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.66 V, 50 C, 33.31 ps, 12.73 fF); A1B0 at 13 points: 0.4 to 0.815 V, -40 to 75 C, 160 to 320 ps, 1.44 to 17.8 fF (median 0.567 V, -15 C, 255 ps, 3.454 fF) |
| MAJx2_ASAP7_75t_SL | C->Y | fall_transition | A1B0 at 192 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.654 V, 50 C, 32.99 ps, 11.59 fF); A0B1 at 16 points: 0.4 to 0.9 V, -40 to 50 C, 160 to 320 ps, 1.44 to 92.16 fF (median 0.608 V, -26.09 C, 265.5 ps, 12.29 fF) |
| MAJx3_ASAP7_75t_SL | A->Y | cell_rise | B0C1 at 198 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.656 V, 50 C, 40.51 ps, 10.5 fF); B1C0 at 10 points: 0.4 to 0.9 V, -40 to 0 C, 5 to 320 ps, 14.19 to 92.16 fF (median 0.432 V, -40 C, 99.15 ps, 88.41 fF) |
| MAJx3_ASAP7_75t_SL | A->Y | cell_fall | B1C0 at 183 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.663 V, 25 C, 37.83 ps, 8.55 fF); B0C1 at 25 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 27.71 to 92.16 fF (median 0.459 V, 100 C, 93.47 ps, 73.09 fF) |
| MAJx3_ASAP7_75t_SL | A->Y | rise_transition | B1C0 at 201 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.659 V, 48.1 C, 41.09 ps, 10.62 fF); B0C1 at 7 points: 0.4 to 0.472 V, -40 to 62.4 C, 5 to 320 ps, 61.52 to 92.16 fF (median 0.405 V, -40 C, 29.75 ps, 88.41 fF) |
| MAJx3_ASAP7_75t_SL | A->Y | fall_transition | B0C1 at 208 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.651 V, 41.59 C, 40.51 ps, 11.65 fF); B1C0 nowhere |
| MAJx3_ASAP7_75t_SL | B->Y | cell_rise | A0C1 at 208 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.649 V, 43.56 C, 39.76 ps, 11.51 fF); A1C0 nowhere |
| MAJx3_ASAP7_75t_SL | B->Y | cell_fall | A1C0 at 208 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.649 V, 43.56 C, 39.76 ps, 11.51 fF); A0C1 nowhere |
| MAJx3_ASAP7_75t_SL | B->Y | rise_transition | A1C0 at 134 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.659 V, 25 C, 57.75 ps, 15.49 fF); A0C1 at 74 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.635 V, 75 C, 15.01 ps, 4.184 fF) |
| MAJx3_ASAP7_75t_SL | B->Y | fall_transition | A0C1 at 159 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.652 V, 34.12 C, 56.49 ps, 18.54 fF); A1C0 at 49 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.641 V, 50 C, 12.4 ps, 2.823 fF) |
| MAJx3_ASAP7_75t_SL | C->Y | cell_rise | A0B1 at 127 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.624 V, 75 C, 48.3 ps, 13.31 fF); A1B0 at 81 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.713 V, 0 C, 27 ps, 9.504 fF) |
| MAJx3_ASAP7_75t_SL | C->Y | cell_fall | A1B0 at 132 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.624 V, 74.19 C, 57.9 ps, 13.21 fF); A0B1 at 76 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.706 V, 0 C, 22.43 ps, 8.763 fF) |
| MAJx3_ASAP7_75t_SL | C->Y | rise_transition | A0B1 at 191 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.649 V, 50 C, 32.03 ps, 12.22 fF); A1B0 at 17 points: 0.4 to 0.9 V, -40 to 52.42 C, 156.3 to 320 ps, 1.44 to 92.16 fF (median 0.677 V, -15 C, 260.7 ps, 9.23 fF) |
| MAJx3_ASAP7_75t_SL | C->Y | fall_transition | A1B0 at 199 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.652 V, 50 C, 37.45 ps, 10.64 fF); A0B1 at 9 points: 0.492 to 0.9 V, -40 to -11.33 C, 35.29 to 320 ps, 17.29 to 92.16 fF (median 0.557 V, -40 C, 230.5 ps, 37.2 fF) |
| FAx1_ASAP7_75t_R | A->CON | cell_rise | B1CI0 at 159 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.664 V, 50 C, 46.13 ps, 9.207 fF); B0CI1 at 41 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 6.685 fF (median 0.601 V, 50 C, 14.97 ps, 1.289 fF) |
| FAx1_ASAP7_75t_R | A->CON | cell_fall | B0CI1 at 182 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.659 V, 40.53 C, 40.13 ps, 7.049 fF); B1CI0 at 18 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 15.49 fF (median 0.639 V, 95.46 C, 95.49 ps, 1.179 fF) |
| FAx1_ASAP7_75t_R | A->CON | rise_transition | B0CI1 at 118 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 17.84 fF (median 0.643 V, 50 C, 41.7 ps, 2.086 fF); B1CI0 at 82 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 6.622 to 46.08 fF (median 0.683 V, 26.4 C, 39.63 ps, 23.9 fF) |
| FAx1_ASAP7_75t_R | A->CON | fall_transition | B1CI0 at 110 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 15.49 fF (median 0.644 V, 50 C, 44.34 ps, 1.912 fF); B0CI1 at 90 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 5.734 to 46.08 fF (median 0.672 V, 40.53 C, 38.44 ps, 21.66 fF) |
| FAx1_ASAP7_75t_R | A->SN:pos | cell_rise | B0CI1 at 200 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.659 V, 50 C, 40.13 ps, 5.765 fF); B1CI0 nowhere |
| FAx1_ASAP7_75t_R | A->SN:pos | cell_fall | B1CI0 at 200 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.659 V, 50 C, 40.13 ps, 5.765 fF); B0CI1 nowhere |
| FAx1_ASAP7_75t_R | A->SN:pos | rise_transition | B0CI1 at 182 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.661 V, 35.52 C, 35.48 ps, 7.153 fF); B1CI0 at 18 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 1.942 fF (median 0.546 V, 95.61 C, 243.8 ps, 0.8454 fF) |
| FAx1_ASAP7_75t_R | A->SN:pos | fall_transition | B1CI0 at 195 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.648 V, 50 C, 38.33 ps, 5.981 fF); B0CI1 at 5 points: 0.816 to 0.9 V, -40 to 125 C, 252.6 to 320 ps, 0.72 to 0.7506 fF (median 0.895 V, 125 C, 307 ps, 0.7332 fF) |
| FAx1_ASAP7_75t_R | A->SN:neg | cell_rise | B0CI0 at 173 points: 0.4 to 0.9 V, -28.72 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.653 V, 50 C, 39.85 ps, 5.796 fF); B1CI1 nowhere |
| FAx1_ASAP7_75t_R | A->SN:neg | cell_fall | B1CI1 at 173 points: 0.4 to 0.9 V, -28.72 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.653 V, 50 C, 39.85 ps, 5.796 fF); B0CI0 nowhere |
| FAx1_ASAP7_75t_R | A->SN:neg | rise_transition | B0CI0 at 173 points: 0.4 to 0.9 V, -28.72 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.653 V, 50 C, 39.85 ps, 5.796 fF); B1CI1 nowhere |
| FAx1_ASAP7_75t_R | A->SN:neg | fall_transition | B1CI1 at 173 points: 0.4 to 0.9 V, -28.72 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.653 V, 50 C, 39.85 ps, 5.796 fF); B0CI0 nowhere |
| FAx1_ASAP7_75t_R | B->CON | cell_rise | A0CI1 at 199 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.66 V, 50 C, 40.82 ps, 5.663 fF); A1CI0 nowhere |
| FAx1_ASAP7_75t_R | B->CON | cell_fall | A1CI0 at 198 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.662 V, 50 C, 40.27 ps, 5.731 fF); A0CI1 at 1 points: 0.405 to 0.405 V, -40 to -40 C, 307 to 307 ps, 0.7506 to 0.7506 fF (median 0.405 V, -40 C, 307 ps, 0.7506 fF) |
| FAx1_ASAP7_75t_R | B->CON | rise_transition | A0CI1 at 198 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.657 V, 50 C, 41.59 ps, 5.731 fF); A1CI0 at 1 points: 0.9 to 0.9 V, -40 to -40 C, 5 to 5 ps, 0.72 to 0.72 fF (median 0.9 V, -40 C, 5 ps, 0.72 fF) |
| FAx1_ASAP7_75t_R | B->CON | fall_transition | A1CI0 at 199 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.66 V, 50 C, 40.82 ps, 5.663 fF); A0CI1 nowhere |
| FAx1_ASAP7_75t_R | B->SN:pos | cell_rise | A1CI0 at 118 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.717 V, 70 C, 93.2 ps, 5.198 fF); A0CI1 at 81 points: 0.401 to 0.9 V, -40 to 125 C, 5 to 307 ps, 0.72 to 46.08 fF (median 0.568 V, 25 C, 13.86 ps, 6.553 fF) |
| FAx1_ASAP7_75t_R | B->SN:pos | cell_fall | A0CI1 at 123 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.741 V, 32.98 C, 76.49 ps, 3.985 fF); A1CI0 at 76 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 307 ps, 0.72 to 46.08 fF (median 0.514 V, 50 C, 18.43 ps, 13.93 fF) |
| FAx1_ASAP7_75t_R | B->SN:pos | rise_transition | A1CI0 at 116 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 15.61 fF (median 0.629 V, 50 C, 41.59 ps, 2.138 fF); A0CI1 at 83 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 6.041 to 46.08 fF (median 0.707 V, 50 C, 39.13 ps, 23.47 fF) |
| FAx1_ASAP7_75t_R | B->SN:pos | fall_transition | A1CI0 at 135 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.719 to 46.08 fF (median 0.651 V, 50 C, 39.13 ps, 12.24 fF); A0CI1 at 64 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 2.855 fF (median 0.68 V, 50 C, 42.69 ps, 1.13 fF) |
| FAx1_ASAP7_75t_R | B->SN:neg | cell_rise | A0CI0 at 171 points: 0.4 to 0.9 V, -19.77 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.652 V, 51.76 C, 40.82 ps, 5.663 fF); A1CI1 nowhere |
| FAx1_ASAP7_75t_R | B->SN:neg | cell_fall | A1CI1 at 170 points: 0.4 to 0.9 V, -19.77 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.654 V, 53.28 C, 40.27 ps, 5.731 fF); A0CI0 at 1 points: 0.613 to 0.613 V, 25 to 25 C, 298.6 to 298.6 ps, 0.7313 to 0.7313 fF (median 0.613 V, 25 C, 298.6 ps, 0.7313 fF) |
| FAx1_ASAP7_75t_R | B->SN:neg | rise_transition | A0CI0 at 171 points: 0.4 to 0.9 V, -19.77 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.652 V, 51.76 C, 40.82 ps, 5.663 fF); A1CI1 nowhere |
| FAx1_ASAP7_75t_R | B->SN:neg | fall_transition | A1CI1 at 171 points: 0.4 to 0.9 V, -19.77 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.652 V, 51.76 C, 40.82 ps, 5.663 fF); A0CI0 nowhere |
| FAx1_ASAP7_75t_R | CI->CON | cell_rise | A0B1 at 208 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.65 V, 43.55 C, 40.05 ps, 5.722 fF); A1B0 nowhere |
| FAx1_ASAP7_75t_R | CI->CON | cell_fall | A1B0 at 208 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.65 V, 43.55 C, 40.05 ps, 5.722 fF); A0B1 nowhere |
| FAx1_ASAP7_75t_R | CI->CON | rise_transition | A1B0 at 106 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 7.932 fF (median 0.634 V, 50 C, 44.15 ps, 1.716 fF); A0B1 at 102 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 4.236 to 46.08 fF (median 0.671 V, 31.84 C, 37.16 ps, 20.48 fF) |
| FAx1_ASAP7_75t_R | CI->CON | fall_transition | A1B0 at 121 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 2.661 to 46.08 fF (median 0.661 V, 50 C, 33.26 ps, 16.29 fF); A0B1 at 87 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 4.96 fF (median 0.641 V, 25 C, 48.91 ps, 1.385 fF) |
| FAx1_ASAP7_75t_R | CI->SN:pos | cell_rise | A1B0 at 208 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.65 V, 43.55 C, 40.05 ps, 5.722 fF); A0B1 nowhere |
| FAx1_ASAP7_75t_R | CI->SN:pos | cell_fall | A0B1 at 208 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.65 V, 43.55 C, 40.05 ps, 5.722 fF); A1B0 nowhere |
| FAx1_ASAP7_75t_R | CI->SN:pos | rise_transition | A1B0 at 205 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.644 V, 50 C, 38.64 ps, 6.135 fF); A0B1 at 3 points: 0.677 to 0.9 V, -40 to -40 C, 255.8 to 320 ps, 0.72 to 1.007 fF (median 0.895 V, -40 C, 307 ps, 0.7506 fF) |
| FAx1_ASAP7_75t_R | CI->SN:pos | fall_transition | A0B1 at 204 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.647 V, 50 C, 38.33 ps, 6.146 fF); A1B0 at 4 points: 0.595 to 0.9 V, -40 to -15 C, 255.8 to 320 ps, 0.72 to 1.377 fF (median 0.786 V, -40 C, 301.6 ps, 0.8788 fF) |
| FAx1_ASAP7_75t_R | CI->SN:neg | cell_rise | A0B0 at 171 points: 0.4 to 0.9 V, -21.15 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.651 V, 51.74 C, 40.38 ps, 5.831 fF); A1B1 nowhere |
| FAx1_ASAP7_75t_R | CI->SN:neg | cell_fall | A1B1 at 171 points: 0.4 to 0.9 V, -21.15 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.651 V, 51.74 C, 40.38 ps, 5.831 fF); A0B0 nowhere |
| FAx1_ASAP7_75t_R | CI->SN:neg | rise_transition | A0B0 at 171 points: 0.4 to 0.9 V, -21.15 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.651 V, 51.74 C, 40.38 ps, 5.831 fF); A1B1 nowhere |
| FAx1_ASAP7_75t_R | CI->SN:neg | fall_transition | A1B1 at 171 points: 0.4 to 0.9 V, -21.15 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.651 V, 51.74 C, 40.38 ps, 5.831 fF); A0B0 nowhere |
| FAx1_ASAP7_75t_L | A->CON | cell_rise | B1CI0 at 171 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.645 V, 41.64 C, 35.7 ps, 9.064 fF); B0CI1 at 37 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 7.199 fF (median 0.705 V, 50 C, 112.9 ps, 1.047 fF) |
| FAx1_ASAP7_75t_L | A->CON | cell_fall | B0CI1 at 188 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.647 V, 40.74 C, 36.15 ps, 7.297 fF); B1CI0 at 20 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 4.93 fF (median 0.69 V, 64.63 C, 230.3 ps, 1.013 fF) |
| FAx1_ASAP7_75t_L | A->CON | rise_transition | B0CI1 at 120 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 14.84 fF (median 0.629 V, 50 C, 47.98 ps, 2.048 fF); B1CI0 at 88 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 5.361 to 46.08 fF (median 0.675 V, 25 C, 31.67 ps, 23.77 fF) |
| FAx1_ASAP7_75t_L | A->CON | fall_transition | B1CI0 at 112 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 10.08 fF (median 0.635 V, 50 C, 45.96 ps, 1.915 fF); B0CI1 at 96 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.666 V, 26.39 C, 33.56 ps, 21.99 fF) |
| FAx1_ASAP7_75t_L | A->SN:pos | cell_rise | B0CI1 at 208 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.651 V, 42.3 C, 40.36 ps, 5.72 fF); B1CI0 nowhere |
| FAx1_ASAP7_75t_L | A->SN:pos | cell_fall | B1CI0 at 208 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.651 V, 42.3 C, 40.36 ps, 5.72 fF); B0CI1 nowhere |
| FAx1_ASAP7_75t_L | A->SN:pos | rise_transition | B0CI1 at 194 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.647 V, 36.27 C, 35.31 ps, 6.711 fF); B1CI0 at 14 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 1.945 fF (median 0.735 V, 123.2 C, 278.9 ps, 0.7506 fF) |
| FAx1_ASAP7_75t_L | A->SN:pos | fall_transition | B1CI0 at 200 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.642 V, 44.6 C, 36.15 ps, 6.214 fF); B0CI1 at 8 points: 0.634 to 0.9 V, -40 to 125 C, 163.9 to 320 ps, 0.72 to 1.319 fF (median 0.876 V, 6.382 C, 288 ps, 0.7638 fF) |
| FAx1_ASAP7_75t_L | A->SN:neg | cell_rise | B0CI0 at 208 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.651 V, 42.3 C, 40.36 ps, 5.72 fF); B1CI1 nowhere |
| FAx1_ASAP7_75t_L | A->SN:neg | cell_fall | B1CI1 at 208 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.651 V, 42.3 C, 40.36 ps, 5.72 fF); B0CI0 nowhere |
| FAx1_ASAP7_75t_L | A->SN:neg | rise_transition | B0CI0 at 208 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.651 V, 42.3 C, 40.36 ps, 5.72 fF); B1CI1 nowhere |
| FAx1_ASAP7_75t_L | A->SN:neg | fall_transition | B1CI1 at 208 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.651 V, 42.3 C, 40.36 ps, 5.72 fF); B0CI0 nowhere |
| FAx1_ASAP7_75t_L | B->CON | cell_rise | A0CI1 at 208 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.651 V, 42.58 C, 40.14 ps, 5.673 fF); A1CI0 nowhere |
| FAx1_ASAP7_75t_L | B->CON | cell_fall | A1CI0 at 208 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.651 V, 42.58 C, 40.14 ps, 5.673 fF); A0CI1 nowhere |
| FAx1_ASAP7_75t_L | B->CON | rise_transition | A0CI1 at 208 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.651 V, 42.58 C, 40.14 ps, 5.673 fF); A1CI0 nowhere |
| FAx1_ASAP7_75t_L | B->CON | fall_transition | A1CI0 at 208 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.651 V, 42.58 C, 40.14 ps, 5.673 fF); A0CI1 nowhere |
| FAx1_ASAP7_75t_L | B->SN:pos | cell_rise | A1CI0 at 155 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.679 V, 50 C, 76.19 ps, 4.648 fF); A0CI1 at 53 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 111.5 ps, 0.72 to 46.08 fF (median 0.54 V, 0 C, 10.54 ps, 13.67 fF) |
| FAx1_ASAP7_75t_L | B->SN:pos | cell_fall | A0CI1 at 172 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.654 V, 50 C, 57.03 ps, 3.881 fF); A1CI0 at 36 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.502 to 46.08 fF (median 0.586 V, 25 C, 12.16 ps, 33.48 fF) |
| FAx1_ASAP7_75t_L | B->SN:pos | rise_transition | A1CI0 at 112 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 11.17 fF (median 0.631 V, 50 C, 37.75 ps, 1.852 fF); A0CI1 at 96 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 4.856 to 46.08 fF (median 0.682 V, 26.85 C, 41.61 ps, 21.97 fF) |
| FAx1_ASAP7_75t_L | B->SN:pos | fall_transition | A1CI0 at 125 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.036 to 46.08 fF (median 0.643 V, 50 C, 41.9 ps, 15.35 fF); A0CI1 at 83 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 4.049 fF (median 0.654 V, 30.11 C, 37 ps, 1.34 fF) |
| FAx1_ASAP7_75t_L | B->SN:neg | cell_rise | A0CI0 at 208 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.651 V, 42.58 C, 40.14 ps, 5.673 fF); A1CI1 nowhere |
| FAx1_ASAP7_75t_L | B->SN:neg | cell_fall | A1CI1 at 208 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.651 V, 42.58 C, 40.14 ps, 5.673 fF); A0CI0 nowhere |
| FAx1_ASAP7_75t_L | B->SN:neg | rise_transition | A0CI0 at 206 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.649 V, 45.61 C, 39.04 ps, 5.869 fF); A1CI1 at 2 points: 0.895 to 0.9 V, -40 to -40 C, 307 to 320 ps, 0.72 to 0.7506 fF (median 0.897 V, -40 C, 313.5 ps, 0.7353 fF) |
| FAx1_ASAP7_75t_L | B->SN:neg | fall_transition | A1CI1 at 208 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.651 V, 42.58 C, 40.14 ps, 5.673 fF); A0CI0 nowhere |
| FAx1_ASAP7_75t_L | CI->CON | cell_rise | A0B1 at 208 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.65 V, 42.21 C, 39.72 ps, 5.754 fF); A1B0 nowhere |
| FAx1_ASAP7_75t_L | CI->CON | cell_fall | A1B0 at 208 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.65 V, 42.21 C, 39.72 ps, 5.754 fF); A0B1 nowhere |
| FAx1_ASAP7_75t_L | CI->CON | rise_transition | A0B1 at 109 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 3.828 to 46.08 fF (median 0.665 V, 28.53 C, 31.97 ps, 18.44 fF); A1B0 at 99 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 8.137 fF (median 0.627 V, 50 C, 49.28 ps, 1.577 fF) |
| FAx1_ASAP7_75t_L | CI->CON | fall_transition | A1B0 at 127 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.924 to 46.08 fF (median 0.658 V, 50 C, 32.08 ps, 14.88 fF); A0B1 at 81 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 5.85 fF (median 0.635 V, 25 C, 56.6 ps, 1.288 fF) |
| FAx1_ASAP7_75t_L | CI->SN:pos | cell_rise | A1B0 at 208 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.65 V, 42.21 C, 39.72 ps, 5.754 fF); A0B1 nowhere |
| FAx1_ASAP7_75t_L | CI->SN:pos | cell_fall | A0B1 at 208 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.65 V, 42.21 C, 39.72 ps, 5.754 fF); A1B0 nowhere |
| FAx1_ASAP7_75t_L | CI->SN:pos | rise_transition | A1B0 at 208 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.65 V, 42.21 C, 39.72 ps, 5.754 fF); A0B1 nowhere |
| FAx1_ASAP7_75t_L | CI->SN:pos | fall_transition | A0B1 at 205 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.65 V, 47.09 C, 38.38 ps, 5.85 fF); A1B0 at 3 points: 0.4 to 0.9 V, -40 to -40 C, 307 to 320 ps, 0.72 to 0.7506 fF (median 0.405 V, -40 C, 320 ps, 0.72 fF) |
| FAx1_ASAP7_75t_L | CI->SN:neg | cell_rise | A0B0 at 208 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.65 V, 42.21 C, 39.72 ps, 5.754 fF); A1B1 nowhere |
| FAx1_ASAP7_75t_L | CI->SN:neg | cell_fall | A1B1 at 208 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.65 V, 42.21 C, 39.72 ps, 5.754 fF); A0B0 nowhere |
| FAx1_ASAP7_75t_L | CI->SN:neg | rise_transition | A0B0 at 206 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.647 V, 40.41 C, 38.63 ps, 5.808 fF); A1B1 at 2 points: 0.895 to 0.9 V, 125 to 125 C, 307 to 320 ps, 0.72 to 0.7506 fF (median 0.897 V, 125 C, 313.5 ps, 0.7353 fF) |
| FAx1_ASAP7_75t_L | CI->SN:neg | fall_transition | A1B1 at 208 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.65 V, 42.21 C, 39.72 ps, 5.754 fF); A0B0 nowhere |
| FAx1_ASAP7_75t_SL | A->CON | cell_rise | B1CI0 at 166 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.657 V, 36.96 C, 27.56 ps, 9.592 fF); B0CI1 at 42 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 4.986 fF (median 0.639 V, 50 C, 149.1 ps, 1.212 fF) |
| FAx1_ASAP7_75t_SL | A->CON | cell_fall | B0CI1 at 190 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.674 V, 36.96 C, 34.74 ps, 7.028 fF); B1CI0 at 18 points: 0.4 to 0.76 V, -40 to 125 C, 5 to 320 ps, 0.72 to 4.986 fF (median 0.533 V, 50 C, 191.5 ps, 1.291 fF) |
| FAx1_ASAP7_75t_SL | A->CON | rise_transition | B0CI1 at 126 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 16.84 fF (median 0.639 V, 50 C, 48.23 ps, 2.151 fF); B1CI0 at 82 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 6.198 to 46.08 fF (median 0.674 V, 25 C, 33.2 ps, 26.01 fF) |
| FAx1_ASAP7_75t_SL | A->CON | fall_transition | B1CI0 at 116 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 10.11 fF (median 0.644 V, 49.75 C, 48.23 ps, 1.986 fF); B0CI1 at 92 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.028 to 46.08 fF (median 0.658 V, 26.45 C, 33.38 ps, 23.48 fF) |
| FAx1_ASAP7_75t_SL | A->SN:pos | cell_rise | B0CI1 at 208 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.649 V, 42.32 C, 39.79 ps, 5.745 fF); B1CI0 nowhere |
| FAx1_ASAP7_75t_SL | A->SN:pos | cell_fall | B1CI0 at 208 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.649 V, 42.32 C, 39.79 ps, 5.745 fF); B0CI1 nowhere |
| FAx1_ASAP7_75t_SL | A->SN:pos | rise_transition | B0CI1 at 193 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.646 V, 43.74 C, 33.57 ps, 6.82 fF); B1CI0 at 15 points: 0.4 to 0.9 V, -40 to 125 C, 132.1 to 320 ps, 0.72 to 1.4 fF (median 0.656 V, 36.51 C, 307 ps, 0.7506 fF) |
| FAx1_ASAP7_75t_SL | A->SN:pos | fall_transition | B1CI0 at 196 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.649 V, 46.62 C, 34.74 ps, 6.648 fF); B0CI1 at 12 points: 0.4 to 0.9 V, -40 to 125 C, 170.5 to 320 ps, 0.72 to 1.312 fF (median 0.669 V, -7.5 C, 307 ps, 0.7506 fF) |
| FAx1_ASAP7_75t_SL | A->SN:neg | cell_rise | B0CI0 at 208 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.649 V, 42.32 C, 39.79 ps, 5.745 fF); B1CI1 nowhere |
| FAx1_ASAP7_75t_SL | A->SN:neg | cell_fall | B1CI1 at 208 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.649 V, 42.32 C, 39.79 ps, 5.745 fF); B0CI0 nowhere |
| FAx1_ASAP7_75t_SL | A->SN:neg | rise_transition | B0CI0 at 204 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.644 V, 42.32 C, 38.54 ps, 6.099 fF); B1CI1 at 4 points: 0.895 to 0.9 V, -40 to 125 C, 307 to 320 ps, 0.72 to 0.7506 fF (median 0.897 V, 42.5 C, 313.5 ps, 0.7353 fF) |
| FAx1_ASAP7_75t_SL | A->SN:neg | fall_transition | B1CI1 at 208 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.649 V, 42.32 C, 39.79 ps, 5.745 fF); B0CI0 nowhere |
| FAx1_ASAP7_75t_SL | B->CON | cell_rise | A0CI1 at 208 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.649 V, 44.42 C, 39.6 ps, 5.74 fF); A1CI0 nowhere |
| FAx1_ASAP7_75t_SL | B->CON | cell_fall | A1CI0 at 208 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.649 V, 44.42 C, 39.6 ps, 5.74 fF); A0CI1 nowhere |
| FAx1_ASAP7_75t_SL | B->CON | rise_transition | A0CI1 at 206 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.646 V, 40.41 C, 38.24 ps, 5.936 fF); A1CI0 at 2 points: 0.895 to 0.9 V, 125 to 125 C, 307 to 320 ps, 0.72 to 0.7506 fF (median 0.897 V, 125 C, 313.5 ps, 0.7353 fF) |
| FAx1_ASAP7_75t_SL | B->CON | fall_transition | A1CI0 at 208 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.649 V, 44.42 C, 39.6 ps, 5.74 fF); A0CI1 nowhere |
| FAx1_ASAP7_75t_SL | B->SN:pos | cell_rise | A1CI0 at 178 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.661 V, 50 C, 56.94 ps, 4.884 fF); A0CI1 at 30 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 28.82 ps, 0.72 to 46.08 fF (median 0.553 V, -11.34 C, 7.56 ps, 26.03 fF) |
| FAx1_ASAP7_75t_SL | B->SN:pos | cell_fall | A0CI1 at 184 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.649 V, 50 C, 53.35 ps, 4.3 fF); A1CI0 at 24 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 28.82 ps, 16.28 to 46.08 fF (median 0.66 V, 12.5 C, 7.897 ps, 35.42 fF) |
| FAx1_ASAP7_75t_SL | B->SN:pos | rise_transition | A0CI1 at 106 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 4.841 to 46.08 fF (median 0.666 V, 31.49 C, 45.55 ps, 19.26 fF); A1CI0 at 102 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 6.225 fF (median 0.632 V, 49.12 C, 35.84 ps, 1.623 fF) |
| FAx1_ASAP7_75t_SL | B->SN:pos | fall_transition | A1CI0 at 125 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.666 V, 50 C, 56.66 ps, 15.27 fF); A0CI1 at 83 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 5.896 fF (median 0.632 V, 25 C, 26.26 ps, 1.412 fF) |
| FAx1_ASAP7_75t_SL | B->SN:neg | cell_rise | A0CI0 at 208 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.649 V, 44.42 C, 39.6 ps, 5.74 fF); A1CI1 nowhere |
| FAx1_ASAP7_75t_SL | B->SN:neg | cell_fall | A1CI1 at 208 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.649 V, 44.42 C, 39.6 ps, 5.74 fF); A0CI0 nowhere |
| FAx1_ASAP7_75t_SL | B->SN:neg | rise_transition | A0CI0 at 206 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.646 V, 40.41 C, 38.24 ps, 5.936 fF); A1CI1 at 2 points: 0.895 to 0.9 V, 125 to 125 C, 307 to 320 ps, 0.72 to 0.7506 fF (median 0.897 V, 125 C, 313.5 ps, 0.7353 fF) |
| FAx1_ASAP7_75t_SL | B->SN:neg | fall_transition | A1CI1 at 208 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.649 V, 44.42 C, 39.6 ps, 5.74 fF); A0CI0 nowhere |
| FAx1_ASAP7_75t_SL | CI->CON | cell_rise | A0B1 at 208 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.649 V, 44.76 C, 40.42 ps, 5.752 fF); A1B0 nowhere |
| FAx1_ASAP7_75t_SL | CI->CON | cell_fall | A1B0 at 208 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.649 V, 44.76 C, 40.42 ps, 5.752 fF); A0B1 nowhere |
| FAx1_ASAP7_75t_SL | CI->CON | rise_transition | A0B1 at 116 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 2.892 to 46.08 fF (median 0.662 V, 44.76 C, 32.61 ps, 17.08 fF); A1B0 at 92 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 6.75 fF (median 0.629 V, 37.5 C, 55.47 ps, 1.478 fF) |
| FAx1_ASAP7_75t_SL | CI->CON | fall_transition | A1B0 at 131 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.853 to 46.08 fF (median 0.655 V, 50 C, 30.98 ps, 14.24 fF); A0B1 at 77 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 4.533 fF (median 0.636 V, 25 C, 59.15 ps, 1.222 fF) |
| FAx1_ASAP7_75t_SL | CI->SN:pos | cell_rise | A1B0 at 208 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.649 V, 44.76 C, 40.42 ps, 5.752 fF); A0B1 nowhere |
| FAx1_ASAP7_75t_SL | CI->SN:pos | cell_fall | A0B1 at 208 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.649 V, 44.76 C, 40.42 ps, 5.752 fF); A1B0 nowhere |
| FAx1_ASAP7_75t_SL | CI->SN:pos | rise_transition | A1B0 at 203 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.646 V, 47.47 C, 36.45 ps, 6.256 fF); A0B1 at 5 points: 0.4 to 0.9 V, -40 to 125 C, 307 to 320 ps, 0.72 to 0.7506 fF (median 0.895 V, -40 C, 320 ps, 0.72 fF) |
| FAx1_ASAP7_75t_SL | CI->SN:pos | fall_transition | A0B1 at 201 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.647 V, 49.16 C, 35.77 ps, 6.331 fF); A1B0 at 7 points: 0.4 to 0.9 V, -40 to 125 C, 226.1 to 320 ps, 0.72 to 0.7608 fF (median 0.895 V, -40 C, 307 ps, 0.7506 fF) |
| FAx1_ASAP7_75t_SL | CI->SN:neg | cell_rise | A0B0 at 208 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.649 V, 44.76 C, 40.42 ps, 5.752 fF); A1B1 nowhere |
| FAx1_ASAP7_75t_SL | CI->SN:neg | cell_fall | A1B1 at 208 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.649 V, 44.76 C, 40.42 ps, 5.752 fF); A0B0 nowhere |
| FAx1_ASAP7_75t_SL | CI->SN:neg | rise_transition | A0B0 at 204 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.645 V, 44.76 C, 37.48 ps, 6.114 fF); A1B1 at 4 points: 0.895 to 0.9 V, -40 to 125 C, 307 to 320 ps, 0.72 to 0.7506 fF (median 0.897 V, 42.5 C, 313.5 ps, 0.7353 fF) |
| FAx1_ASAP7_75t_SL | CI->SN:neg | fall_transition | A1B1 at 208 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.649 V, 44.76 C, 40.42 ps, 5.752 fF); A0B0 nowhere |

## Operating points and dips

A run (one point on one side state) whose plain start fails (no operating point, an output more than 10 % of the supply off its rail, or a source past 1 mA) goes through its cell's start aids in a fixed order; one that no aid starts stays failed. A run of a file of format version 1 records only the warm start, as aid warm with the temperature that it came from. Failed runs are those of the fitted points, playback and the fine-step check. Pins with neither are not listed.

| cell | pin | failed runs | runs started by an aid | aids | runs that no aid started |
|---|---|---|---|---|---|
| NAND2xp5_ASAP7_75t_R | B | 1 | 0 | - | 0 |
| AOI22x1_ASAP7_75t_R | B2 | 2 | 9 | warm 25 9 | 2 |
| AOI22x1_ASAP7_75t_R | B1 | 2 | 13 | warm 25 13 | 2 |
| AOI22x1_ASAP7_75t_R | A2 | 3 | 12 | warm 25 12 | 2 |
| AOI22x1_ASAP7_75t_R | A1 | 8 | 19 | warm 25 19 | 8 |
| XOR2x1_ASAP7_75t_R | B | 0 | 1 | warm 25 1 | 0 |
| XOR2x2_ASAP7_75t_R | A | 0 | 1 | warm 25 1 | 0 |
| XOR2xp5_ASAP7_75t_SL | A | 1 | 0 | - | 0 |
| MAJx2_ASAP7_75t_R | B | 0 | 1 | warm 25 1 | 0 |
| MAJx3_ASAP7_75t_R | C | 0 | 2 | warm 25 1, warm 75 1 | 0 |
| FAx1_ASAP7_75t_R | A | 105 | 56 | warm 125 5, warm 25 37, warm 75 14 | 105 |
| FAx1_ASAP7_75t_R | B | 175 | 73 | warm 125 14, warm 25 39, warm 75 20 | 175 |
| FAx1_ASAP7_75t_R | CI | 128 | 59 | warm 125 9, warm 25 36, warm 75 14 | 128 |

An output dipped where it crossed a threshold and turned back before its edge; its delay and slew are taken at the last crossings. The deepest dip is in percent of the supply, from the output's starting level. Arcs with no dip, and arcs of runs that recorded none, are not listed.

| cell | arc | points | deepest dip (%) | at |
|---|---|---|---|---|
| XOR2xp5_ASAP7_75t_R | B->Y:pos | 10 | 14.4 | 0.4 V, -40 C, 5 ps, 0.36 fF |
| XOR2x1_ASAP7_75t_R | B->Y:pos | 10 | 14.9 | 0.4 V, -40 C, 5 ps, 0.72 fF |
| XOR2xp5_ASAP7_75t_L | B->Y:pos | 4 | 11.3 | 0.4 V, -40 C, 5 ps, 0.36 fF |
| XOR2x1_ASAP7_75t_L | B->Y:pos | 5 | 11.7 | 0.4 V, -40 C, 5 ps, 0.72 fF |
| FAx1_ASAP7_75t_R | A->SN:pos | 3 | 10.4 | 0.9 V, 125 C, 5 ps, 0.72 fF |
| FAx1_ASAP7_75t_R | CI->SN:pos | 93 | 19.7 | 0.9 V, 125 C, 5 ps, 0.72 fF |
| FAx1_ASAP7_75t_L | A->SN:pos | 2 | 10.2 | 0.603 V, 87.5 C, 5.06 ps, 0.7216 fF |
| FAx1_ASAP7_75t_L | CI->SN:pos | 80 | 20.1 | 0.9 V, 125 C, 5 ps, 0.72 fF |
| FAx1_ASAP7_75t_SL | A->SN:pos | 2 | 10.0 | 0.504 V, 12.5 C, 5.085 ps, 0.7263 fF |
| FAx1_ASAP7_75t_SL | CI->SN:pos | 66 | 19.5 | 0.653 V, 43.75 C, 5.155 ps, 0.728 fF |

## Sources

Each cell's surfaces come from `build/surfaces/` where it holds them, and from the committed baseline otherwise. An input that differs is one of the seven cache-key inputs of the run that made the surfaces, against this machine's.

| cell | process | source | run | commit | inputs that differ from this machine |
|---|---|---|---|---|---|
| BUFx2_ASAP7_75t_R | tt | baseline `baselines/full/tt/R/BUFx2_ASAP7_75t_R.npz` | full on tt at 2d8d10c59edc, 2026-12-21 05:16 UTC | 2d8d10c59edc | deck, measure |
| BUFx3_ASAP7_75t_R | tt | baseline `baselines/full/tt/R/BUFx3_ASAP7_75t_R.npz` | full on tt at 2d8d10c59edc, 2026-12-21 05:16 UTC | 2d8d10c59edc | deck, measure |
| BUFx4_ASAP7_75t_R | tt | baseline `baselines/full/tt/R/BUFx4_ASAP7_75t_R.npz` | full on tt at 2d8d10c59edc, 2026-12-21 05:16 UTC | 2d8d10c59edc | deck, measure |
| BUFx4f_ASAP7_75t_R | tt | baseline `baselines/full/tt/R/BUFx4f_ASAP7_75t_R.npz` | full on tt at 2d8d10c59edc, 2026-12-21 05:16 UTC | 2d8d10c59edc | deck, measure |
| BUFx5_ASAP7_75t_R | tt | baseline `baselines/full/tt/R/BUFx5_ASAP7_75t_R.npz` | full on tt at 2d8d10c59edc, 2026-12-21 05:16 UTC | 2d8d10c59edc | deck, measure |
| BUFx6f_ASAP7_75t_R | tt | baseline `baselines/full/tt/R/BUFx6f_ASAP7_75t_R.npz` | full on tt at 2d8d10c59edc, 2026-12-21 05:16 UTC | 2d8d10c59edc | deck, measure |
| BUFx8_ASAP7_75t_R | tt | baseline `baselines/full/tt/R/BUFx8_ASAP7_75t_R.npz` | full on tt at 2d8d10c59edc, 2026-12-21 05:16 UTC | 2d8d10c59edc | deck, measure |
| BUFx2_ASAP7_75t_L | tt | baseline `baselines/full/tt/L/BUFx2_ASAP7_75t_L.npz` | full on tt at 2d8d10c59edc, 2026-12-21 05:16 UTC | 2d8d10c59edc | deck, measure |
| BUFx3_ASAP7_75t_L | tt | baseline `baselines/full/tt/L/BUFx3_ASAP7_75t_L.npz` | full on tt at 2d8d10c59edc, 2026-12-21 05:16 UTC | 2d8d10c59edc | deck, measure |
| BUFx4_ASAP7_75t_L | tt | baseline `baselines/full/tt/L/BUFx4_ASAP7_75t_L.npz` | full on tt at 2d8d10c59edc, 2026-12-21 05:16 UTC | 2d8d10c59edc | deck, measure |
| BUFx4f_ASAP7_75t_L | tt | baseline `baselines/full/tt/L/BUFx4f_ASAP7_75t_L.npz` | full on tt at 2d8d10c59edc, 2026-12-21 05:16 UTC | 2d8d10c59edc | deck, measure |
| BUFx5_ASAP7_75t_L | tt | baseline `baselines/full/tt/L/BUFx5_ASAP7_75t_L.npz` | full on tt at 2d8d10c59edc, 2026-12-21 05:16 UTC | 2d8d10c59edc | deck, measure |
| BUFx6f_ASAP7_75t_L | tt | baseline `baselines/full/tt/L/BUFx6f_ASAP7_75t_L.npz` | full on tt at 2d8d10c59edc, 2026-12-21 05:16 UTC | 2d8d10c59edc | deck, measure |
| BUFx8_ASAP7_75t_L | tt | baseline `baselines/full/tt/L/BUFx8_ASAP7_75t_L.npz` | full on tt at 2d8d10c59edc, 2026-12-21 05:16 UTC | 2d8d10c59edc | deck, measure |
| BUFx2_ASAP7_75t_SL | tt | baseline `baselines/full/tt/SL/BUFx2_ASAP7_75t_SL.npz` | full on tt at 2d8d10c59edc, 2026-12-21 05:16 UTC | 2d8d10c59edc | deck, measure |
| BUFx3_ASAP7_75t_SL | tt | baseline `baselines/full/tt/SL/BUFx3_ASAP7_75t_SL.npz` | full on tt at 2d8d10c59edc, 2026-12-21 05:16 UTC | 2d8d10c59edc | deck, measure |
| BUFx4_ASAP7_75t_SL | tt | baseline `baselines/full/tt/SL/BUFx4_ASAP7_75t_SL.npz` | full on tt at 2d8d10c59edc, 2026-12-21 05:16 UTC | 2d8d10c59edc | deck, measure |
| BUFx4f_ASAP7_75t_SL | tt | baseline `baselines/full/tt/SL/BUFx4f_ASAP7_75t_SL.npz` | full on tt at 2d8d10c59edc, 2026-12-21 05:16 UTC | 2d8d10c59edc | deck, measure |
| BUFx5_ASAP7_75t_SL | tt | baseline `baselines/full/tt/SL/BUFx5_ASAP7_75t_SL.npz` | full on tt at 2d8d10c59edc, 2026-12-21 05:16 UTC | 2d8d10c59edc | deck, measure |
| BUFx6f_ASAP7_75t_SL | tt | baseline `baselines/full/tt/SL/BUFx6f_ASAP7_75t_SL.npz` | full on tt at 2d8d10c59edc, 2026-12-21 05:16 UTC | 2d8d10c59edc | deck, measure |
| BUFx8_ASAP7_75t_SL | tt | baseline `baselines/full/tt/SL/BUFx8_ASAP7_75t_SL.npz` | full on tt at 2d8d10c59edc, 2026-12-21 05:16 UTC | 2d8d10c59edc | deck, measure |
| INVx1_ASAP7_75t_R | tt | baseline `baselines/full/tt/R/INVx1_ASAP7_75t_R.npz` | full on tt at 2d8d10c59edc, 2026-12-21 05:16 UTC | 2d8d10c59edc | deck, measure |
| NAND2xp5_ASAP7_75t_R | tt | baseline `baselines/full/tt/R/NAND2xp5_ASAP7_75t_R.npz` | full on tt at 2d8d10c59edc, 2026-12-21 05:16 UTC | 2d8d10c59edc | deck, measure |
| INVx1_ASAP7_75t_L | tt | baseline `baselines/full/tt/L/INVx1_ASAP7_75t_L.npz` | full on tt at 2d8d10c59edc, 2026-12-21 05:16 UTC | 2d8d10c59edc | deck, measure |
| NAND2xp5_ASAP7_75t_L | tt | baseline `baselines/full/tt/L/NAND2xp5_ASAP7_75t_L.npz` | full on tt at 2d8d10c59edc, 2026-12-21 05:16 UTC | 2d8d10c59edc | deck, measure |
| INVx1_ASAP7_75t_SL | tt | baseline `baselines/full/tt/SL/INVx1_ASAP7_75t_SL.npz` | full on tt at 2d8d10c59edc, 2026-12-21 05:16 UTC | 2d8d10c59edc | deck, measure |
| NAND2xp5_ASAP7_75t_SL | tt | baseline `baselines/full/tt/SL/NAND2xp5_ASAP7_75t_SL.npz` | full on tt at 2d8d10c59edc, 2026-12-21 05:16 UTC | 2d8d10c59edc | deck, measure |
| AOI22xp33_ASAP7_75t_R | tt | baseline `baselines/full/tt/R/AOI22xp33_ASAP7_75t_R.npz` | full AOI22 family on tt at 7209d7b, 2026-12-21 | 7209d7bb42ba | deck, measure |
| AOI22xp5_ASAP7_75t_R | tt | baseline `baselines/full/tt/R/AOI22xp5_ASAP7_75t_R.npz` | full AOI22 family on tt at 7209d7b, 2026-12-21 | 7209d7bb42ba | deck, measure |
| AOI22x1_ASAP7_75t_R | tt | baseline `baselines/full/tt/R/AOI22x1_ASAP7_75t_R.npz` | full on tt at 066a1c5e8b84, 2026-12-21 21:13 UTC | 066a1c5e8b84 | deck, measure |
| AOI22xp33_ASAP7_75t_L | tt | baseline `baselines/full/tt/L/AOI22xp33_ASAP7_75t_L.npz` | full AOI22 family on tt at 7209d7b, 2026-12-21 | 7209d7bb42ba | deck, measure |
| AOI22xp5_ASAP7_75t_L | tt | baseline `baselines/full/tt/L/AOI22xp5_ASAP7_75t_L.npz` | full AOI22 family on tt at 7209d7b, 2026-12-21 | 7209d7bb42ba | deck, measure |
| AOI22x1_ASAP7_75t_L | tt | baseline `baselines/full/tt/L/AOI22x1_ASAP7_75t_L.npz` | full AOI22 family on tt at 7209d7b, 2026-12-21 | 7209d7bb42ba | deck, measure |
| AOI22xp33_ASAP7_75t_SL | tt | baseline `baselines/full/tt/SL/AOI22xp33_ASAP7_75t_SL.npz` | full AOI22 family on tt at 7209d7b, 2026-12-21 | 7209d7bb42ba | deck, measure |
| AOI22xp5_ASAP7_75t_SL | tt | baseline `baselines/full/tt/SL/AOI22xp5_ASAP7_75t_SL.npz` | full AOI22 family on tt at 7209d7b, 2026-12-21 | 7209d7bb42ba | deck, measure |
| AOI22x1_ASAP7_75t_SL | tt | baseline `baselines/full/tt/SL/AOI22x1_ASAP7_75t_SL.npz` | full AOI22 family on tt at 7209d7b, 2026-12-21 | 7209d7bb42ba | deck, measure |
| XOR2xp5_ASAP7_75t_R | tt | baseline `baselines/full/tt/R/XOR2xp5_ASAP7_75t_R.npz` | full on tt at 066a1c5e8b84, 2026-12-21 21:13 UTC | 066a1c5e8b84 | deck, measure |
| XOR2x1_ASAP7_75t_R | tt | baseline `baselines/full/tt/R/XOR2x1_ASAP7_75t_R.npz` | full on tt at 066a1c5e8b84, 2026-12-21 21:13 UTC | 066a1c5e8b84 | deck, measure |
| XOR2x2_ASAP7_75t_R | tt | baseline `baselines/full/tt/R/XOR2x2_ASAP7_75t_R.npz` | full on tt at 5581db3925ae, 2026-12-22 02:56 UTC | 5581db3925ae | deck, measure |
| XOR2xp5_ASAP7_75t_L | tt | baseline `baselines/full/tt/L/XOR2xp5_ASAP7_75t_L.npz` | full on tt at 066a1c5e8b84, 2026-12-21 21:13 UTC | 066a1c5e8b84 | deck, measure |
| XOR2x1_ASAP7_75t_L | tt | baseline `baselines/full/tt/L/XOR2x1_ASAP7_75t_L.npz` | full on tt at 066a1c5e8b84, 2026-12-21 21:13 UTC | 066a1c5e8b84 | deck, measure |
| XOR2x2_ASAP7_75t_L | tt | baseline `baselines/full/tt/L/XOR2x2_ASAP7_75t_L.npz` | full on tt at 5581db3925ae, 2026-12-22 02:56 UTC | 5581db3925ae | deck, measure |
| XOR2xp5_ASAP7_75t_SL | tt | baseline `baselines/full/tt/SL/XOR2xp5_ASAP7_75t_SL.npz` | full XOR2xp5 SL and MAJIxp5 R on tt at 668baaa, 2026-12-21 | 668baaa1aeb1 | deck, measure |
| XOR2x1_ASAP7_75t_SL | tt | baseline `baselines/full/tt/SL/XOR2x1_ASAP7_75t_SL.npz` | full XOR2 family, five cells, on tt at 67bdaa2, 2026-12-21 | 67bdaa270f69 | deck, measure |
| XOR2x2_ASAP7_75t_SL | tt | baseline `baselines/full/tt/SL/XOR2x2_ASAP7_75t_SL.npz` | full on tt at 5581db3925ae, 2026-12-22 02:56 UTC | 5581db3925ae | deck, measure |
| MAJIxp5_ASAP7_75t_R | tt | baseline `baselines/full/tt/R/MAJIxp5_ASAP7_75t_R.npz` | full XOR2xp5 SL and MAJIxp5 R on tt at 668baaa, 2026-12-21 | 668baaa1aeb1 | deck, measure |
| MAJx2_ASAP7_75t_R | tt | baseline `baselines/full/tt/R/MAJx2_ASAP7_75t_R.npz` | full on tt at 5581db3925ae, 2026-12-22 04:01 UTC | 5581db3925ae | deck, measure |
| MAJx3_ASAP7_75t_R | tt | baseline `baselines/full/tt/R/MAJx3_ASAP7_75t_R.npz` | full on tt at 5581db3925ae, 2026-12-22 04:01 UTC | 5581db3925ae | deck, measure |
| MAJIxp5_ASAP7_75t_L | tt | baseline `baselines/full/tt/L/MAJIxp5_ASAP7_75t_L.npz` | full on tt at 5581db3925ae, 2026-12-22 04:01 UTC | 5581db3925ae | deck, measure |
| MAJx2_ASAP7_75t_L | tt | baseline `baselines/full/tt/L/MAJx2_ASAP7_75t_L.npz` | full on tt at 5581db3925ae, 2026-12-22 04:01 UTC | 5581db3925ae | deck, measure |
| MAJx3_ASAP7_75t_L | tt | baseline `baselines/full/tt/L/MAJx3_ASAP7_75t_L.npz` | full on tt at 5581db3925ae, 2026-12-22 04:01 UTC | 5581db3925ae | deck, measure |
| MAJIxp5_ASAP7_75t_SL | tt | baseline `baselines/full/tt/SL/MAJIxp5_ASAP7_75t_SL.npz` | full on tt at 5581db3925ae, 2026-12-22 04:01 UTC | 5581db3925ae | deck, measure |
| MAJx2_ASAP7_75t_SL | tt | baseline `baselines/full/tt/SL/MAJx2_ASAP7_75t_SL.npz` | full on tt at 5581db3925ae, 2026-12-22 04:01 UTC | 5581db3925ae | deck, measure |
| MAJx3_ASAP7_75t_SL | tt | baseline `baselines/full/tt/SL/MAJx3_ASAP7_75t_SL.npz` | full on tt at 5581db3925ae, 2026-12-22 04:01 UTC | 5581db3925ae | deck, measure |
| FAx1_ASAP7_75t_R | tt | baseline `baselines/full/tt/R/FAx1_ASAP7_75t_R.npz` | full on tt at 7979a52812c1, 2026-12-22 09:26 UTC | 7979a52812c1 | deck, measure |
| FAx1_ASAP7_75t_L | tt | baseline `baselines/full/tt/L/FAx1_ASAP7_75t_L.npz` | full job FAx1 L on TT at b18d522 | b18d5221caa1 | deck, measure |
| FAx1_ASAP7_75t_SL | tt | baseline `baselines/full/tt/SL/FAx1_ASAP7_75t_SL.npz` | full job FAx1 SL on TT at 7211f03 | 7211f03884de | deck, measure |
