# Playback of the full set, ss

Made by `cornerwatch report` from the surfaces of the whole set from its baseline files at 02b49b7, 2026-12-22. Each figure is the worst error over points that no fit saw, in bound units (1.0 is 5 % or 2 ps, whichever is larger); an arc past 0.6 is not written.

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
| AOI22xp33_ASAP7_75t_R | A1->Y | negative | 528 | 0.12 | cell_rise | corner 0 (0.4 V, -40 C, 5 ps, 0.36 fF) | 0.12 | 0.11 | 0.09 | 0.10 | DR-4 0.10 | 0 | pass | passed |
| AOI22xp33_ASAP7_75t_R | A2->Y | negative | 576 | 0.18 | fall_transition | sobol 16 (0.719 V, -30.02 C, 98.8 ps, 2.84 fF) | 0.15 | 0.16 | 0.14 | 0.18 | DR-4 0.09 | 0 | pass | passed |
| AOI22xp33_ASAP7_75t_R | B2->Y | negative | 480 | 0.22 | fall_transition | sobol 1 (0.854 V, -27.58 C, 60.67 ps, 0.7092 fF) | 0.20 | 0.16 | 0.19 | 0.22 | DR-4 0.11 | 0 | pass | passed |
| AOI22xp33_ASAP7_75t_R | B1->Y | negative | 528 | 0.15 | cell_fall | corner 0 (0.4 V, -40 C, 5 ps, 0.36 fF) | 0.14 | 0.15 | 0.13 | 0.13 | DR-4 0.13 | 0 | pass | passed |
| AOI22xp5_ASAP7_75t_R | A1->Y | negative | 528 | 0.16 | rise_transition | sobol 42 (0.712 V, 116 C, 68.21 ps, 0.8439 fF) | 0.12 | 0.10 | 0.16 | 0.11 | DR-4 0.11 | 0 | pass | passed |
| AOI22xp5_ASAP7_75t_R | A2->Y | negative | 576 | 0.14 | fall_transition | sobol 23 (0.81 V, 117.9 C, 60.85 ps, 0.8602 fF) | 0.13 | 0.14 | 0.10 | 0.14 | DR-4 0.09 | 0 | pass | passed |
| AOI22xp5_ASAP7_75t_R | B2->Y | negative | 576 | 0.17 | cell_rise | sobol 0 (0.817 V, 72.95 C, 190.1 ps, 11.99 fF) | 0.17 | 0.17 | 0.13 | 0.17 | DR-4 0.04 | 0 | pass | passed |
| AOI22xp5_ASAP7_75t_R | B1->Y | negative | 528 | 0.19 | rise_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.36 fF) | 0.15 | 0.13 | 0.19 | 0.15 | DR-4 0.06 | 0 | pass | passed |
| AOI22x1_ASAP7_75t_R | B2->Y | negative | 528 | 0.17 | rise_transition | sobol 31 (0.86 V, -8.701 C, 275.4 ps, 2.687 fF) | 0.12 | 0.10 | 0.17 | 0.16 | DR-4 0.07 | 0 | pass | passed |
| AOI22x1_ASAP7_75t_R | B1->Y | negative | 528 | 0.16 | fall_transition | sobol 40 (0.457 V, 119.7 C, 218.5 ps, 3.477 fF) | 0.12 | 0.11 | 0.12 | 0.16 | DR-4 0.06 | 2 | pass | passed |
| AOI22x1_ASAP7_75t_R | A2->Y | negative | 624 | 0.25 | fall_transition | sobol 33 (0.676 V, 123.6 C, 157.8 ps, 2.995 fF) | 0.15 | 0.14 | 0.24 | 0.25 | DR-4 0.05 | 0 | pass | passed |
| AOI22x1_ASAP7_75t_R | A1->Y | negative | 528 | 0.24 | cell_rise | sobol 36 (0.674 V, -36.73 C, 175.3 ps, 26.33 fF) | 0.24 | 0.15 | 0.16 | 0.11 | DR-4 0.06 | 2 | pass | passed |
| AOI22xp33_ASAP7_75t_L | A1->Y | negative | 432 | 0.15 | rise_transition | sobol 0 (0.712 V, 51.35 C, 210.1 ps, 0.4227 fF) | 0.12 | 0.11 | 0.15 | 0.13 | DR-4 0.03 | 0 | pass | passed |
| AOI22xp33_ASAP7_75t_L | A2->Y | negative | 432 | 0.16 | cell_fall | sobol 15 (0.672 V, 85.98 C, 155.4 ps, 7.248 fF) | 0.09 | 0.16 | 0.14 | 0.11 | DR-4 0.14 | 0 | pass | passed |
| AOI22xp33_ASAP7_75t_L | B2->Y | negative | 432 | 0.18 | rise_transition | sobol 1 (0.848 V, 119 C, 84.77 ps, 0.6919 fF) | 0.13 | 0.11 | 0.18 | 0.15 | DR-4 0.05 | 0 | pass | passed |
| AOI22xp33_ASAP7_75t_L | B1->Y | negative | 528 | 0.11 | rise_transition | sobol 46 (0.672 V, 81.21 C, 81.57 ps, 0.46 fF) | 0.09 | 0.05 | 0.11 | 0.09 | DR-4 0.09 | 0 | pass | passed |
| AOI22xp5_ASAP7_75t_L | A1->Y | negative | 528 | 0.11 | cell_fall | sobol 14 (0.479 V, 115.3 C, 249.7 ps, 11.84 fF) | 0.10 | 0.11 | 0.06 | 0.09 | DR-4 0.03 | 0 | pass | passed |
| AOI22xp5_ASAP7_75t_L | A2->Y | negative | 528 | 0.13 | cell_fall | sobol 42 (0.561 V, 119 C, 93.92 ps, 5.297 fF) | 0.06 | 0.13 | 0.06 | 0.08 | DR-4 0.06 | 0 | pass | passed |
| AOI22xp5_ASAP7_75t_L | B2->Y | negative | 480 | 0.15 | fall_transition | sobol 41 (0.684 V, 117.3 C, 175.4 ps, 2.972 fF) | 0.13 | 0.09 | 0.14 | 0.15 | DR-4 0.04 | 0 | pass | passed |
| AOI22xp5_ASAP7_75t_L | B1->Y | negative | 528 | 0.13 | fall_transition | sobol 27 (0.867 V, 114.4 C, 183.5 ps, 10.27 fF) | 0.12 | 0.10 | 0.11 | 0.13 | DR-4 0.11 | 0 | pass | passed |
| AOI22x1_ASAP7_75t_L | B2->Y | negative | 528 | 0.13 | rise_transition | sobol 16 (0.789 V, 6.424 C, 150.9 ps, 5.876 fF) | 0.09 | 0.10 | 0.13 | 0.09 | DR-4 0.09 | 0 | pass | passed |
| AOI22x1_ASAP7_75t_L | B1->Y | negative | 528 | 0.11 | rise_transition | sobol 37 (0.424 V, 32.87 C, 142.1 ps, 1.259 fF) | 0.08 | 0.07 | 0.11 | 0.10 | DR-4 0.04 | 0 | pass | passed |
| AOI22x1_ASAP7_75t_L | A2->Y | negative | 576 | 0.16 | fall_transition | sobol 1 (0.422 V, 11.69 C, 150.1 ps, 2.642 fF) | 0.06 | 0.11 | 0.07 | 0.16 | DR-4 0.03 | 0 | pass | passed |
| AOI22x1_ASAP7_75t_L | A1->Y | negative | 528 | 0.14 | fall_transition | sobol 20 (0.421 V, 35.32 C, 63.8 ps, 8.568 fF) | 0.09 | 0.10 | 0.10 | 0.14 | DR-4 0.08 | 0 | pass | passed |
| AOI22xp33_ASAP7_75t_SL | A1->Y | negative | 384 | 0.09 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.36 fF) | 0.09 | 0.06 | 0.09 | 0.09 | DR-4 0.05 | 0 | pass | passed |
| AOI22xp33_ASAP7_75t_SL | A2->Y | negative | 384 | 0.18 | rise_transition | sobol 2 (0.654 V, -1.107 C, 67.81 ps, 1.058 fF) | 0.10 | 0.11 | 0.18 | 0.12 | DR-4 0.15 | 0 | pass | passed |
| AOI22xp33_ASAP7_75t_SL | B2->Y | negative | 384 | 0.22 | rise_transition | sobol 40 (0.84 V, 70.46 C, 75.8 ps, 0.6624 fF) | 0.19 | 0.20 | 0.22 | 0.09 | DR-4 0.05 | 0 | pass | passed |
| AOI22xp33_ASAP7_75t_SL | B1->Y | negative | 480 | 0.15 | fall_transition | corner 10 (0.9 V, -40 C, 320 ps, 0.36 fF) | 0.10 | 0.06 | 0.12 | 0.15 | DR-4 0.03 | 0 | pass | passed |
| AOI22xp5_ASAP7_75t_SL | A1->Y | negative | 384 | 0.15 | fall_transition | sobol 34 (0.614 V, -8.294 C, 266.9 ps, 3.111 fF) | 0.10 | 0.07 | 0.06 | 0.15 | DR-4 0.01 | 0 | pass | passed |
| AOI22xp5_ASAP7_75t_SL | A2->Y | negative | 384 | 0.15 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.36 fF) | 0.08 | 0.11 | 0.12 | 0.15 | DR-4 0.05 | 0 | pass | passed |
| AOI22xp5_ASAP7_75t_SL | B2->Y | negative | 480 | 0.19 | rise_transition | sobol 43 (0.608 V, 49.69 C, 70.14 ps, 0.8092 fF) | 0.10 | 0.11 | 0.19 | 0.15 | DR-4 0.04 | 0 | pass | passed |
| AOI22xp5_ASAP7_75t_SL | B1->Y | negative | 528 | 0.16 | rise_transition | sobol 5 (0.899 V, 101.8 C, 68.39 ps, 1.059 fF) | 0.05 | 0.09 | 0.16 | 0.12 | DR-4 0.02 | 0 | pass | passed |
| AOI22x1_ASAP7_75t_SL | B2->Y | negative | 384 | 0.23 | fall_transition | sobol 6 (0.48 V, -23.87 C, 48.86 ps, 0.724 fF) | 0.18 | 0.13 | 0.15 | 0.23 | DR-4 0.06 | 0 | pass | passed |
| AOI22x1_ASAP7_75t_SL | B1->Y | negative | 432 | 0.08 | rise_transition | sobol 37 (0.432 V, -35.33 C, 68.07 ps, 10.33 fF) | 0.07 | 0.07 | 0.08 | 0.08 | DR-4 0.04 | 0 | pass | passed |
| AOI22x1_ASAP7_75t_SL | A2->Y | negative | 480 | 0.13 | fall_transition | sobol 10 (0.877 V, 27.42 C, 52.11 ps, 5.355 fF) | 0.10 | 0.10 | 0.13 | 0.13 | DR-4 0.06 | 0 | pass | passed |
| AOI22x1_ASAP7_75t_SL | A1->Y | negative | 384 | 0.16 | rise_transition | sobol 34 (0.463 V, 36.83 C, 308.5 ps, 4.442 fF) | 0.13 | 0.10 | 0.16 | 0.13 | DR-4 0.13 | 0 | pass | passed |
| XOR2xp5_ASAP7_75t_R | A->Y:pos | positive | 528 | 0.17 | fall_transition | sobol 37 (0.621 V, 123.6 C, 56.83 ps, 1.646 fF) | 0.06 | 0.08 | 0.06 | 0.17 | - | 0 | pass | passed |
| XOR2xp5_ASAP7_75t_R | A->Y:neg | negative | 528 | 0.19 | cell_rise | sobol 37 (0.621 V, 123.6 C, 56.83 ps, 1.646 fF) | 0.19 | 0.13 | 0.13 | 0.12 | - | 0 | pass | passed |
| XOR2xp5_ASAP7_75t_R | B->Y:pos | positive | 528 | 0.13 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.36 fF) | 0.08 | 0.07 | 0.07 | 0.13 | - | 0 | pass | passed |
| XOR2xp5_ASAP7_75t_R | B->Y:neg | negative | 528 | 0.20 | cell_rise | corner 0 (0.4 V, -40 C, 5 ps, 0.36 fF) | 0.20 | 0.17 | 0.14 | 0.14 | - | 0 | pass | passed |
| XOR2x1_ASAP7_75t_R | A->Y:pos | positive | 528 | 0.13 | fall_transition | corner 6 (0.4 V, 125 C, 320 ps, 0.72 fF) | 0.07 | 0.08 | 0.09 | 0.13 | - | 0 | pass | passed |
| XOR2x1_ASAP7_75t_R | A->Y:neg | negative | 528 | 0.14 | rise_transition | sobol 14 (0.562 V, 77.89 C, 65.91 ps, 0.7857 fF) | 0.13 | 0.10 | 0.14 | 0.13 | - | 0 | pass | passed |
| XOR2x1_ASAP7_75t_R | B->Y:pos | positive | 624 | 0.09 | fall_transition | corner 14 (0.9 V, 125 C, 320 ps, 0.72 fF) | 0.06 | 0.06 | 0.09 | 0.09 | - | 0 | pass | passed |
| XOR2x1_ASAP7_75t_R | B->Y:neg | negative | 624 | 0.21 | cell_rise | corner 0 (0.4 V, -40 C, 5 ps, 0.72 fF) | 0.21 | 0.19 | 0.18 | 0.12 | - | 0 | pass | passed |
| XOR2x2_ASAP7_75t_R | B->Y:pos | positive | 384 | 0.12 | fall_transition | sobol 22 (0.411 V, 88.31 C, 229.9 ps, 3.367 fF) | 0.11 | 0.10 | 0.12 | 0.12 | - | 0 | pass | passed |
| XOR2x2_ASAP7_75t_R | B->Y:neg | negative | 384 | 0.13 | cell_rise | sobol 1 (0.467 V, -32.48 C, 305.7 ps, 12.73 fF) | 0.13 | 0.11 | 0.06 | 0.07 | - | 0 | pass | passed |
| XOR2x2_ASAP7_75t_R | A->Y:pos | positive | 384 | 0.14 | fall_transition | sobol 34 (0.608 V, 113.3 C, 89.27 ps, 4.425 fF) | 0.12 | 0.13 | 0.08 | 0.14 | - | 0 | pass | passed |
| XOR2x2_ASAP7_75t_R | A->Y:neg | negative | 384 | 0.10 | cell_rise | sobol 41 (0.481 V, -3.799 C, 66.98 ps, 61.67 fF) | 0.10 | 0.09 | 0.06 | 0.06 | - | 0 | pass | passed |
| XOR2xp5_ASAP7_75t_L | A->Y:pos | positive | 432 | 0.26 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.36 fF) | 0.05 | 0.11 | 0.18 | 0.26 | - | 0 | pass | passed |
| XOR2xp5_ASAP7_75t_L | A->Y:neg | negative | 432 | 0.14 | rise_transition | sobol 25 (0.662 V, 0.7491 C, 138.4 ps, 1.851 fF) | 0.11 | 0.09 | 0.14 | 0.12 | - | 0 | pass | passed |
| XOR2xp5_ASAP7_75t_L | B->Y:pos | positive | 480 | 0.18 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.36 fF) | 0.05 | 0.05 | 0.12 | 0.18 | - | 0 | pass | passed |
| XOR2xp5_ASAP7_75t_L | B->Y:neg | negative | 480 | 0.15 | rise_transition | sobol 20 (0.604 V, 25.27 C, 129.3 ps, 0.4484 fF) | 0.08 | 0.10 | 0.15 | 0.13 | - | 0 | pass | passed |
| XOR2x1_ASAP7_75t_L | A->Y:pos | positive | 528 | 0.20 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.72 fF) | 0.04 | 0.04 | 0.11 | 0.20 | - | 0 | pass | passed |
| XOR2x1_ASAP7_75t_L | A->Y:neg | negative | 528 | 0.13 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.72 fF) | 0.09 | 0.07 | 0.08 | 0.13 | - | 0 | pass | passed |
| XOR2x1_ASAP7_75t_L | B->Y:pos | positive | 528 | 0.17 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.72 fF) | 0.06 | 0.05 | 0.14 | 0.17 | - | 0 | pass | passed |
| XOR2x1_ASAP7_75t_L | B->Y:neg | negative | 528 | 0.14 | rise_transition | sobol 2 (0.722 V, 30.31 C, 105.7 ps, 3.148 fF) | 0.08 | 0.09 | 0.14 | 0.09 | - | 0 | pass | passed |
| XOR2x2_ASAP7_75t_L | B->Y:pos | positive | 384 | 0.07 | fall_transition | sobol 41 (0.634 V, -23.21 C, 65.48 ps, 8.637 fF) | 0.05 | 0.06 | 0.06 | 0.07 | - | 0 | pass | passed |
| XOR2x2_ASAP7_75t_L | B->Y:neg | negative | 384 | 0.09 | cell_fall | sobol 19 (0.804 V, -1.763 C, 265.2 ps, 9.265 fF) | 0.04 | 0.09 | 0.04 | 0.04 | - | 0 | pass | passed |
| XOR2x2_ASAP7_75t_L | A->Y:pos | positive | 336 | 0.10 | fall_transition | sobol 33 (0.547 V, 53.85 C, 72.53 ps, 2.866 fF) | 0.06 | 0.05 | 0.07 | 0.10 | - | 0 | pass | passed |
| XOR2x2_ASAP7_75t_L | A->Y:neg | negative | 336 | 0.06 | rise_transition | sobol 30 (0.55 V, 24.72 C, 179.3 ps, 5.183 fF) | 0.04 | 0.06 | 0.06 | 0.05 | - | 0 | pass | passed |
| XOR2xp5_ASAP7_75t_SL | A->Y:pos | positive | 480 | 0.30 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.36 fF) | 0.03 | 0.04 | 0.24 | 0.30 | - | 0 | pass | passed |
| XOR2xp5_ASAP7_75t_SL | A->Y:neg | negative | 480 | 0.11 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.36 fF) | 0.07 | 0.04 | 0.10 | 0.11 | - | 0 | pass | passed |
| XOR2xp5_ASAP7_75t_SL | B->Y:pos | positive | 432 | 0.37 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.36 fF) | 0.08 | 0.04 | 0.20 | 0.37 | - | 0 | pass | passed |
| XOR2xp5_ASAP7_75t_SL | B->Y:neg | negative | 432 | 0.18 | rise_transition | sobol 40 (0.601 V, 120.7 C, 73.66 ps, 1.936 fF) | 0.12 | 0.13 | 0.18 | 0.11 | - | 0 | pass | passed |
| XOR2x1_ASAP7_75t_SL | A->Y:pos | positive | 528 | 0.23 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.72 fF) | 0.07 | 0.04 | 0.20 | 0.23 | - | 0 | pass | passed |
| XOR2x1_ASAP7_75t_SL | A->Y:neg | negative | 528 | 0.15 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.72 fF) | 0.09 | 0.05 | 0.06 | 0.15 | - | 0 | pass | passed |
| XOR2x1_ASAP7_75t_SL | B->Y:pos | positive | 528 | 0.25 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.72 fF) | 0.04 | 0.03 | 0.24 | 0.25 | - | 0 | pass | passed |
| XOR2x1_ASAP7_75t_SL | B->Y:neg | negative | 528 | 0.11 | rise_transition | sobol 13 (0.785 V, -6.345 C, 95.7 ps, 5.245 fF) | 0.07 | 0.08 | 0.11 | 0.10 | - | 0 | pass | passed |
| XOR2x2_ASAP7_75t_SL | B->Y:pos | positive | 288 | 0.17 | fall_transition | sobol 4 (0.601 V, -20.32 C, 312.4 ps, 9.517 fF) | 0.06 | 0.05 | 0.09 | 0.17 | - | 0 | pass | passed |
| XOR2x2_ASAP7_75t_SL | B->Y:neg | negative | 288 | 0.09 | cell_fall | sobol 8 (0.437 V, -9.568 C, 54.25 ps, 25.08 fF) | 0.05 | 0.09 | 0.04 | 0.08 | - | 0 | pass | passed |
| XOR2x2_ASAP7_75t_SL | A->Y:pos | positive | 336 | 0.07 | cell_rise | corner 14 (0.9 V, 125 C, 320 ps, 1.44 fF) | 0.07 | 0.05 | 0.05 | 0.06 | - | 0 | pass | passed |
| XOR2x2_ASAP7_75t_SL | A->Y:neg | negative | 336 | 0.09 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 1.44 fF) | 0.03 | 0.03 | 0.06 | 0.09 | - | 0 | pass | passed |
| MAJIxp5_ASAP7_75t_R | B->Y | negative | 528 | 0.16 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.36 fF) | 0.13 | 0.13 | 0.15 | 0.16 | DR-33c 0.04 | 0 | pass | passed |
| MAJIxp5_ASAP7_75t_R | C->Y | negative | 528 | 0.13 | fall_transition | sobol 40 (0.45 V, 52.56 C, 231.2 ps, 0.9838 fF) | 0.11 | 0.11 | 0.10 | 0.13 | DR-33c 0.05 | 0 | pass | passed |
| MAJIxp5_ASAP7_75t_R | A->Y | negative | 576 | 0.20 | fall_transition | sobol 6 (0.556 V, -18.4 C, 172.5 ps, 1.92 fF) | 0.18 | 0.16 | 0.18 | 0.20 | DR-33c 0.05 | 0 | pass | passed |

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
| AOI22xp33_ASAP7_75t_R | A1 | 528 | 8 | 0.30, 0.40 | A21B20B10 A21B20B11 A21B21B10 | none |
| AOI22xp33_ASAP7_75t_R | A2 | 576 | 9 | 0.28, 0.36 | A11B20B10 A11B20B11 A11B21B10 | none |
| AOI22xp33_ASAP7_75t_R | B2 | 480 | 7 | 0.38, 0.31 | A10A20B11 A10A21B11 A11A20B11 | none |
| AOI22xp33_ASAP7_75t_R | B1 | 528 | 8 | 0.24, 0.19 | A10A20B21 A10A21B21 A11A20B21 | none |
| AOI22xp5_ASAP7_75t_R | A1 | 528 | 8 | 0.33, 0.26 | A21B20B10 A21B20B11 A21B21B10 | none |
| AOI22xp5_ASAP7_75t_R | A2 | 576 | 9 | 0.37, 0.27 | A11B20B10 A11B20B11 A11B21B10 | none |
| AOI22xp5_ASAP7_75t_R | B2 | 576 | 9 | 0.38, 0.36 | A10A20B11 A10A21B11 A11A20B11 | none |
| AOI22xp5_ASAP7_75t_R | B1 | 528 | 8 | 0.33, 0.27 | A10A20B21 A10A21B21 A11A20B21 | none |
| AOI22x1_ASAP7_75t_R | B2 | 528 | 8 | 0.23, 0.30 | B11A20A10 B11A20A11 B11A21A10 | none |
| AOI22x1_ASAP7_75t_R | B1 | 528 | 8 | 0.20, 0.30 | B21A20A10 B21A20A11 B21A21A10 | none |
| AOI22x1_ASAP7_75t_R | A2 | 624 | 10 | 0.29, 0.25 | B20B10A11 B20B11A11 B21B10A11 | none |
| AOI22x1_ASAP7_75t_R | A1 | 528 | 8 | 0.37, 0.34 | B20B10A21 B20B11A21 B21B10A21 | none |
| AOI22xp33_ASAP7_75t_L | A1 | 432 | 6 | 0.32, 0.38 | A21B20B10 A21B20B11 A21B21B10 | none |
| AOI22xp33_ASAP7_75t_L | A2 | 432 | 6 | 0.25, 0.38 | A11B20B10 A11B20B11 A11B21B10 | none |
| AOI22xp33_ASAP7_75t_L | B2 | 432 | 6 | 0.33, 0.34 | A10A20B11 A10A21B11 A11A20B11 | none |
| AOI22xp33_ASAP7_75t_L | B1 | 528 | 8 | 0.28, 0.20 | A10A20B21 A10A21B21 A11A20B21 | none |
| AOI22xp5_ASAP7_75t_L | A1 | 528 | 8 | 0.37, 0.20 | A21B20B10 A21B20B11 A21B21B10 | none |
| AOI22xp5_ASAP7_75t_L | A2 | 528 | 8 | 0.24, 0.21 | A11B20B10 A11B20B11 A11B21B10 | none |
| AOI22xp5_ASAP7_75t_L | B2 | 480 | 7 | 0.39, 0.31 | A10A20B11 A10A21B11 A11A20B11 | none |
| AOI22xp5_ASAP7_75t_L | B1 | 528 | 8 | 0.30, 0.34 | A10A20B21 A10A21B21 A11A20B21 | none |
| AOI22x1_ASAP7_75t_L | B2 | 528 | 8 | 0.22, 0.22 | B11A20A10 B11A20A11 B11A21A10 | none |
| AOI22x1_ASAP7_75t_L | B1 | 528 | 8 | 0.27, 0.19 | B21A20A10 B21A20A11 B21A21A10 | none |
| AOI22x1_ASAP7_75t_L | A2 | 576 | 9 | 0.27, 0.19 | B20B10A11 B20B11A11 B21B10A11 | none |
| AOI22x1_ASAP7_75t_L | A1 | 528 | 8 | 0.33, 0.22 | B20B10A21 B20B11A21 B21B10A21 | none |
| AOI22xp33_ASAP7_75t_SL | A1 | 384 | 5 | 0.26, 0.25 | A21B20B10 A21B20B11 A21B21B10 | none |
| AOI22xp33_ASAP7_75t_SL | A2 | 384 | 5 | 0.32, 0.29 | A11B20B10 A11B20B11 A11B21B10 | none |
| AOI22xp33_ASAP7_75t_SL | B2 | 384 | 5 | 0.30, 0.34 | A10A20B11 A10A21B11 A11A20B11 | none |
| AOI22xp33_ASAP7_75t_SL | B1 | 480 | 7 | 0.26, 0.24 | A10A20B21 A10A21B21 A11A20B21 | none |
| AOI22xp5_ASAP7_75t_SL | A1 | 384 | 5 | 0.39, 0.27 | A21B20B10 A21B20B11 A21B21B10 | none |
| AOI22xp5_ASAP7_75t_SL | A2 | 384 | 5 | 0.39, 0.31 | A11B20B10 A11B20B11 A11B21B10 | none |
| AOI22xp5_ASAP7_75t_SL | B2 | 480 | 7 | 0.32, 0.39 | A10A20B11 A10A21B11 A11A20B11 | none |
| AOI22xp5_ASAP7_75t_SL | B1 | 528 | 8 | 0.19, 0.25 | A10A20B21 A10A21B21 A11A20B21 | none |
| AOI22x1_ASAP7_75t_SL | B2 | 384 | 5 | 0.38, 0.24 | B11A20A10 B11A20A11 B11A21A10 | none |
| AOI22x1_ASAP7_75t_SL | B1 | 432 | 6 | 0.37, 0.28 | B21A20A10 B21A20A11 B21A21A10 | none |
| AOI22x1_ASAP7_75t_SL | A2 | 480 | 7 | 0.38, 0.32 | B20B10A11 B20B11A11 B21B10A11 | none |
| AOI22x1_ASAP7_75t_SL | A1 | 384 | 5 | 0.37, 0.33 | B20B10A21 B20B11A21 B21B10A21 | none |
| XOR2xp5_ASAP7_75t_R | A | 528 | 8 | 0.36, 0.25 | B0 B1 | none |
| XOR2xp5_ASAP7_75t_R | B | 528 | 8 | 0.32, 0.31 | A0 A1 | none |
| XOR2x1_ASAP7_75t_R | A | 528 | 8 | 0.29, 0.23 | B0 B1 | none |
| XOR2x1_ASAP7_75t_R | B | 624 | 10 | 0.20, 0.28 | A0 A1 | none |
| XOR2x2_ASAP7_75t_R | B | 384 | 5 | 0.37, 0.27 | A0 A1 | none |
| XOR2x2_ASAP7_75t_R | A | 384 | 5 | 0.35, 0.32 | B0 B1 | none |
| XOR2xp5_ASAP7_75t_L | A | 432 | 6 | 0.25, 0.38 | B0 B1 | none |
| XOR2xp5_ASAP7_75t_L | B | 480 | 7 | 0.34, 0.32 | A0 A1 | none |
| XOR2x1_ASAP7_75t_L | A | 528 | 8 | 0.25, 0.24 | B0 B1 | none |
| XOR2x1_ASAP7_75t_L | B | 528 | 8 | 0.32, 0.30 | A0 A1 | none |
| XOR2x2_ASAP7_75t_L | B | 384 | 5 | 0.40, 0.26 | A0 A1 | none |
| XOR2x2_ASAP7_75t_L | A | 336 | 4 | 0.32, 0.26 | B0 B1 | none |
| XOR2xp5_ASAP7_75t_SL | A | 480 | 7 | 0.29, 0.25 | B0 B1 | none |
| XOR2xp5_ASAP7_75t_SL | B | 432 | 6 | 0.37, 0.29 | A0 A1 | none |
| XOR2x1_ASAP7_75t_SL | A | 528 | 8 | 0.20, 0.17 | B0 B1 | none |
| XOR2x1_ASAP7_75t_SL | B | 528 | 8 | 0.17, 0.21 | A0 A1 | none |
| XOR2x2_ASAP7_75t_SL | B | 288 | 3 | 0.35, 0.31 | A0 A1 | none |
| XOR2x2_ASAP7_75t_SL | A | 336 | 4 | 0.33, 0.32 | B0 B1 | none |
| MAJIxp5_ASAP7_75t_R | B | 528 | 8 | 0.24, 0.38 | C0A1 C1A0 | none |
| MAJIxp5_ASAP7_75t_R | C | 528 | 8 | 0.32, 0.21 | B0A1 B1A0 | none |
| MAJIxp5_ASAP7_75t_R | A | 576 | 9 | 0.39, 0.24 | B0C1 B1C0 | none |

| family | pins | side states | dropped | round runs saved |
|---|---|---|---|---|
| buffer | 21 | 21 | 0 | 0 |
| mapping | 9 | 9 | 0 | 0 |
| aoi22 | 36 | 108 | 0 | 0 |
| xor2 | 18 | 36 | 0 | 0 |
| majority | 3 | 6 | 0 | 0 |

## Slowest side state

For each arc of more than one side state and each quantity, the states by the number of points where each is the slowest, over the first design and playback (where every state is simulated), with the range and median of supply, temperature, input slew and load over those points.

| cell | arc | quantity | slowest side state and where |
|---|---|---|---|
| AOI22xp33_ASAP7_75t_R | A1->Y | cell_rise | A21B21B10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.65 V, 46.06 C, 40.39 ps, 2.872 fF); A21B20B10 A21B20B11 nowhere |
| AOI22xp33_ASAP7_75t_R | A1->Y | cell_fall | A21B20B10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.65 V, 46.06 C, 40.39 ps, 2.872 fF); A21B20B11 A21B21B10 nowhere |
| AOI22xp33_ASAP7_75t_R | A1->Y | rise_transition | A21B21B10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.65 V, 46.06 C, 40.39 ps, 2.872 fF); A21B20B10 A21B20B11 nowhere |
| AOI22xp33_ASAP7_75t_R | A1->Y | fall_transition | A21B21B10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.65 V, 46.06 C, 40.39 ps, 2.872 fF); A21B20B10 A21B20B11 nowhere |
| AOI22xp33_ASAP7_75t_R | A2->Y | cell_rise | A11B21B10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.648 V, 44.93 C, 40.44 ps, 2.84 fF); A11B20B10 A11B20B11 nowhere |
| AOI22xp33_ASAP7_75t_R | A2->Y | cell_fall | A11B20B10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.648 V, 44.93 C, 40.44 ps, 2.84 fF); A11B20B11 A11B21B10 nowhere |
| AOI22xp33_ASAP7_75t_R | A2->Y | rise_transition | A11B21B10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.648 V, 44.93 C, 40.44 ps, 2.84 fF); A11B20B10 A11B20B11 nowhere |
| AOI22xp33_ASAP7_75t_R | A2->Y | fall_transition | A11B21B10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.648 V, 44.93 C, 40.44 ps, 2.84 fF); A11B20B10 A11B20B11 nowhere |
| AOI22xp33_ASAP7_75t_R | B2->Y | cell_rise | A10A21B11 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.649 V, 44.03 C, 40.65 ps, 2.867 fF); A10A20B11 A11A20B11 nowhere |
| AOI22xp33_ASAP7_75t_R | B2->Y | cell_fall | A10A21B11 at 207 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.648 V, 40.63 C, 39.61 ps, 2.931 fF); A10A20B11 at 2 points: 0.895 to 0.9 V, 125 to 125 C, 307 to 320 ps, 0.36 to 0.3753 fF (median 0.897 V, 125 C, 313.5 ps, 0.3676 fF); A11A20B11 nowhere |
| AOI22xp33_ASAP7_75t_R | B2->Y | rise_transition | A10A21B11 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.649 V, 44.03 C, 40.65 ps, 2.867 fF); A10A20B11 A11A20B11 nowhere |
| AOI22xp33_ASAP7_75t_R | B2->Y | fall_transition | A10A21B11 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.649 V, 44.03 C, 40.65 ps, 2.867 fF); A10A20B11 A11A20B11 nowhere |
| AOI22xp33_ASAP7_75t_R | B1->Y | cell_rise | A10A21B21 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.65 V, 45.61 C, 40.61 ps, 2.869 fF); A10A20B21 A11A20B21 nowhere |
| AOI22xp33_ASAP7_75t_R | B1->Y | cell_fall | A10A21B21 at 204 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.648 V, 47.81 C, 38.49 ps, 3.015 fF); A10A20B21 at 3 points: 0.895 to 0.9 V, -40 to 125 C, 307 to 320 ps, 0.36 to 0.3753 fF (median 0.9 V, 125 C, 320 ps, 0.36 fF); A11A20B21 at 2 points: 0.4 to 0.4 V, -40 to -40 C, 5 to 320 ps, 0.36 to 0.36 fF (median 0.4 V, -40 C, 162.5 ps, 0.36 fF) |
| AOI22xp33_ASAP7_75t_R | B1->Y | rise_transition | A10A21B21 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.65 V, 45.61 C, 40.61 ps, 2.869 fF); A10A20B21 A11A20B21 nowhere |
| AOI22xp33_ASAP7_75t_R | B1->Y | fall_transition | A10A21B21 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.65 V, 45.61 C, 40.61 ps, 2.869 fF); A10A20B21 A11A20B21 nowhere |
| AOI22xp5_ASAP7_75t_R | A1->Y | cell_rise | A21B21B10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.649 V, 43.97 C, 40.19 ps, 2.834 fF); A21B20B10 A21B20B11 nowhere |
| AOI22xp5_ASAP7_75t_R | A1->Y | cell_fall | A21B20B10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.649 V, 43.97 C, 40.19 ps, 2.834 fF); A21B20B11 A21B21B10 nowhere |
| AOI22xp5_ASAP7_75t_R | A1->Y | rise_transition | A21B21B10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.649 V, 43.97 C, 40.19 ps, 2.834 fF); A21B20B10 A21B20B11 nowhere |
| AOI22xp5_ASAP7_75t_R | A1->Y | fall_transition | A21B21B10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.649 V, 43.97 C, 40.19 ps, 2.834 fF); A21B20B10 A21B20B11 nowhere |
| AOI22xp5_ASAP7_75t_R | A2->Y | cell_rise | A11B21B10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.648 V, 42.81 C, 40.65 ps, 2.849 fF); A11B20B10 A11B20B11 nowhere |
| AOI22xp5_ASAP7_75t_R | A2->Y | cell_fall | A11B20B10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.648 V, 42.81 C, 40.65 ps, 2.849 fF); A11B20B11 A11B21B10 nowhere |
| AOI22xp5_ASAP7_75t_R | A2->Y | rise_transition | A11B21B10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.648 V, 42.81 C, 40.65 ps, 2.849 fF); A11B20B10 A11B20B11 nowhere |
| AOI22xp5_ASAP7_75t_R | A2->Y | fall_transition | A11B21B10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.648 V, 42.81 C, 40.65 ps, 2.849 fF); A11B20B10 A11B20B11 nowhere |
| AOI22xp5_ASAP7_75t_R | B2->Y | cell_rise | A10A21B11 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.65 V, 44.4 C, 40.59 ps, 2.878 fF); A10A20B11 A11A20B11 nowhere |
| AOI22xp5_ASAP7_75t_R | B2->Y | cell_fall | A10A21B11 at 207 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.649 V, 42.17 C, 39.45 ps, 2.906 fF); A10A20B11 at 2 points: 0.895 to 0.9 V, 125 to 125 C, 307 to 320 ps, 0.36 to 0.3753 fF (median 0.897 V, 125 C, 313.5 ps, 0.3676 fF); A11A20B11 nowhere |
| AOI22xp5_ASAP7_75t_R | B2->Y | rise_transition | A10A21B11 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.65 V, 44.4 C, 40.59 ps, 2.878 fF); A10A20B11 A11A20B11 nowhere |
| AOI22xp5_ASAP7_75t_R | B2->Y | fall_transition | A10A21B11 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.65 V, 44.4 C, 40.59 ps, 2.878 fF); A10A20B11 A11A20B11 nowhere |
| AOI22xp5_ASAP7_75t_R | B1->Y | cell_rise | A10A21B21 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.648 V, 42.87 C, 40.71 ps, 2.878 fF); A10A20B21 A11A20B21 nowhere |
| AOI22xp5_ASAP7_75t_R | B1->Y | cell_fall | A10A21B21 at 204 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.65 V, 46.31 C, 39.13 ps, 3.017 fF); A11A20B21 at 3 points: 0.4 to 0.405 V, -40 to -40 C, 5.212 to 320 ps, 0.36 to 0.3753 fF (median 0.405 V, -40 C, 307 ps, 0.3753 fF); A10A20B21 at 2 points: 0.895 to 0.9 V, 125 to 125 C, 307 to 320 ps, 0.36 to 0.3753 fF (median 0.897 V, 125 C, 313.5 ps, 0.3676 fF) |
| AOI22xp5_ASAP7_75t_R | B1->Y | rise_transition | A10A21B21 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.648 V, 42.87 C, 40.71 ps, 2.878 fF); A10A20B21 A11A20B21 nowhere |
| AOI22xp5_ASAP7_75t_R | B1->Y | fall_transition | A10A21B21 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.648 V, 42.87 C, 40.71 ps, 2.878 fF); A10A20B21 A11A20B21 nowhere |
| AOI22x1_ASAP7_75t_R | B2->Y | cell_rise | B11A21A10 at 208 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.649 V, 45.11 C, 40.55 ps, 5.537 fF); B11A20A10 B11A20A11 nowhere |
| AOI22x1_ASAP7_75t_R | B2->Y | cell_fall | B11A20A10 at 208 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.649 V, 45.11 C, 40.55 ps, 5.537 fF); B11A20A11 B11A21A10 nowhere |
| AOI22x1_ASAP7_75t_R | B2->Y | rise_transition | B11A21A10 at 208 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.649 V, 45.11 C, 40.55 ps, 5.537 fF); B11A20A10 B11A20A11 nowhere |
| AOI22x1_ASAP7_75t_R | B2->Y | fall_transition | B11A21A10 at 208 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.649 V, 45.11 C, 40.55 ps, 5.537 fF); B11A20A10 B11A20A11 nowhere |
| AOI22x1_ASAP7_75t_R | B1->Y | cell_rise | B21A21A10 at 201 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.659 V, 50 C, 41.01 ps, 6.103 fF); B21A20A10 B21A20A11 nowhere |
| AOI22x1_ASAP7_75t_R | B1->Y | cell_fall | B21A20A10 at 201 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.659 V, 50 C, 41.01 ps, 6.103 fF); B21A20A11 B21A21A10 nowhere |
| AOI22x1_ASAP7_75t_R | B1->Y | rise_transition | B21A21A10 at 201 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.659 V, 50 C, 41.01 ps, 6.103 fF); B21A20A10 B21A20A11 nowhere |
| AOI22x1_ASAP7_75t_R | B1->Y | fall_transition | B21A21A10 at 201 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.659 V, 50 C, 41.01 ps, 6.103 fF); B21A20A10 B21A20A11 nowhere |
| AOI22x1_ASAP7_75t_R | A2->Y | cell_rise | B21B10A11 at 208 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.651 V, 45.89 C, 40.73 ps, 5.725 fF); B20B10A11 B20B11A11 nowhere |
| AOI22x1_ASAP7_75t_R | A2->Y | cell_fall | B21B10A11 at 206 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.648 V, 43.26 C, 39.99 ps, 5.882 fF); B20B10A11 at 2 points: 0.895 to 0.9 V, 125 to 125 C, 307 to 320 ps, 0.72 to 0.7506 fF (median 0.897 V, 125 C, 313.5 ps, 0.7353 fF); B20B11A11 nowhere |
| AOI22x1_ASAP7_75t_R | A2->Y | rise_transition | B21B10A11 at 208 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.651 V, 45.89 C, 40.73 ps, 5.725 fF); B20B10A11 B20B11A11 nowhere |
| AOI22x1_ASAP7_75t_R | A2->Y | fall_transition | B21B10A11 at 208 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.651 V, 45.89 C, 40.73 ps, 5.725 fF); B20B10A11 B20B11A11 nowhere |
| AOI22x1_ASAP7_75t_R | A1->Y | cell_rise | B21B10A21 at 198 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.664 V, 50 C, 40.88 ps, 5.961 fF); B20B10A21 B20B11A21 nowhere |
| AOI22x1_ASAP7_75t_R | A1->Y | cell_fall | B21B10A21 at 195 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.66 V, 50 C, 39.38 ps, 6.108 fF); B20B10A21 at 3 points: 0.88 to 0.9 V, 125 to 125 C, 241.3 to 320 ps, 0.72 to 0.9136 fF (median 0.895 V, 125 C, 307 ps, 0.7506 fF); B20B11A21 nowhere |
| AOI22x1_ASAP7_75t_R | A1->Y | rise_transition | B21B10A21 at 198 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.664 V, 50 C, 40.88 ps, 5.961 fF); B20B10A21 B20B11A21 nowhere |
| AOI22x1_ASAP7_75t_R | A1->Y | fall_transition | B21B10A21 at 198 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.664 V, 50 C, 40.88 ps, 5.961 fF); B20B10A21 B20B11A21 nowhere |
| AOI22xp33_ASAP7_75t_L | A1->Y | cell_rise | A21B21B10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.647 V, 44.52 C, 41.12 ps, 2.845 fF); A21B20B10 A21B20B11 nowhere |
| AOI22xp33_ASAP7_75t_L | A1->Y | cell_fall | A21B20B10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.647 V, 44.52 C, 41.12 ps, 2.845 fF); A21B20B11 A21B21B10 nowhere |
| AOI22xp33_ASAP7_75t_L | A1->Y | rise_transition | A21B21B10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.647 V, 44.52 C, 41.12 ps, 2.845 fF); A21B20B10 A21B20B11 nowhere |
| AOI22xp33_ASAP7_75t_L | A1->Y | fall_transition | A21B21B10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.647 V, 44.52 C, 41.12 ps, 2.845 fF); A21B20B10 A21B20B11 nowhere |
| AOI22xp33_ASAP7_75t_L | A2->Y | cell_rise | A11B21B10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.649 V, 47.42 C, 40.23 ps, 2.815 fF); A11B20B10 A11B20B11 nowhere |
| AOI22xp33_ASAP7_75t_L | A2->Y | cell_fall | A11B20B10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.649 V, 47.42 C, 40.23 ps, 2.815 fF); A11B20B11 A11B21B10 nowhere |
| AOI22xp33_ASAP7_75t_L | A2->Y | rise_transition | A11B21B10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.649 V, 47.42 C, 40.23 ps, 2.815 fF); A11B20B10 A11B20B11 nowhere |
| AOI22xp33_ASAP7_75t_L | A2->Y | fall_transition | A11B21B10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.649 V, 47.42 C, 40.23 ps, 2.815 fF); A11B20B10 A11B20B11 nowhere |
| AOI22xp33_ASAP7_75t_L | B2->Y | cell_rise | A10A21B11 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.649 V, 42.63 C, 40.06 ps, 2.82 fF); A10A20B11 A11A20B11 nowhere |
| AOI22xp33_ASAP7_75t_L | B2->Y | cell_fall | A10A21B11 at 197 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.633 V, 34.38 C, 34.47 ps, 3.036 fF); A10A20B11 at 12 points: 0.762 to 0.9 V, -40 to 125 C, 174.8 to 320 ps, 0.36 to 23.04 fF (median 0.894 V, 77.23 C, 307 ps, 0.5868 fF); A11A20B11 nowhere |
| AOI22xp33_ASAP7_75t_L | B2->Y | rise_transition | A10A21B11 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.649 V, 42.63 C, 40.06 ps, 2.82 fF); A10A20B11 A11A20B11 nowhere |
| AOI22xp33_ASAP7_75t_L | B2->Y | fall_transition | A10A21B11 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.649 V, 42.63 C, 40.06 ps, 2.82 fF); A10A20B11 A11A20B11 nowhere |
| AOI22xp33_ASAP7_75t_L | B1->Y | cell_rise | A10A21B21 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.648 V, 42.69 C, 40.55 ps, 2.845 fF); A10A20B21 A11A20B21 nowhere |
| AOI22xp33_ASAP7_75t_L | B1->Y | cell_fall | A10A21B21 at 193 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.629 V, 42.69 C, 33.88 ps, 2.897 fF); A10A20B21 at 16 points: 0.765 to 0.9 V, -40 to 125 C, 164.9 to 320 ps, 0.36 to 23.04 fF (median 0.89 V, 37.5 C, 307 ps, 1.382 fF); A11A20B21 nowhere |
| AOI22xp33_ASAP7_75t_L | B1->Y | rise_transition | A10A21B21 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.648 V, 42.69 C, 40.55 ps, 2.845 fF); A10A20B21 A11A20B21 nowhere |
| AOI22xp33_ASAP7_75t_L | B1->Y | fall_transition | A10A21B21 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.648 V, 42.69 C, 40.55 ps, 2.845 fF); A10A20B21 A11A20B21 nowhere |
| AOI22xp5_ASAP7_75t_L | A1->Y | cell_rise | A21B21B10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.649 V, 42.74 C, 40.73 ps, 2.825 fF); A21B20B10 A21B20B11 nowhere |
| AOI22xp5_ASAP7_75t_L | A1->Y | cell_fall | A21B20B10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.649 V, 42.74 C, 40.73 ps, 2.825 fF); A21B20B11 A21B21B10 nowhere |
| AOI22xp5_ASAP7_75t_L | A1->Y | rise_transition | A21B21B10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.649 V, 42.74 C, 40.73 ps, 2.825 fF); A21B20B10 A21B20B11 nowhere |
| AOI22xp5_ASAP7_75t_L | A1->Y | fall_transition | A21B21B10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.649 V, 42.74 C, 40.73 ps, 2.825 fF); A21B20B10 A21B20B11 nowhere |
| AOI22xp5_ASAP7_75t_L | A2->Y | cell_rise | A11B21B10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.647 V, 45.76 C, 41.03 ps, 2.822 fF); A11B20B10 A11B20B11 nowhere |
| AOI22xp5_ASAP7_75t_L | A2->Y | cell_fall | A11B20B10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.647 V, 45.76 C, 41.03 ps, 2.822 fF); A11B20B11 A11B21B10 nowhere |
| AOI22xp5_ASAP7_75t_L | A2->Y | rise_transition | A11B21B10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.647 V, 45.76 C, 41.03 ps, 2.822 fF); A11B20B10 A11B20B11 nowhere |
| AOI22xp5_ASAP7_75t_L | A2->Y | fall_transition | A11B21B10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.647 V, 45.76 C, 41.03 ps, 2.822 fF); A11B20B10 A11B20B11 nowhere |
| AOI22xp5_ASAP7_75t_L | B2->Y | cell_rise | A10A21B11 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.647 V, 43.68 C, 41.01 ps, 2.808 fF); A10A20B11 A11A20B11 nowhere |
| AOI22xp5_ASAP7_75t_L | B2->Y | cell_fall | A10A21B11 at 193 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.626 V, 37.7 C, 33.93 ps, 3.024 fF); A10A20B11 at 16 points: 0.729 to 0.9 V, -40 to 125 C, 153.4 to 320 ps, 0.36 to 23.04 fF (median 0.893 V, 62.5 C, 301.7 ps, 1.324 fF); A11A20B11 nowhere |
| AOI22xp5_ASAP7_75t_L | B2->Y | rise_transition | A10A21B11 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.647 V, 43.68 C, 41.01 ps, 2.808 fF); A10A20B11 A11A20B11 nowhere |
| AOI22xp5_ASAP7_75t_L | B2->Y | fall_transition | A10A21B11 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.647 V, 43.68 C, 41.01 ps, 2.808 fF); A10A20B11 A11A20B11 nowhere |
| AOI22xp5_ASAP7_75t_L | B1->Y | cell_rise | A10A21B21 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.648 V, 46.21 C, 40.15 ps, 2.837 fF); A10A20B21 A11A20B21 nowhere |
| AOI22xp5_ASAP7_75t_L | B1->Y | cell_fall | A10A21B21 at 191 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.622 V, 42.43 C, 32.76 ps, 2.837 fF); A10A20B21 at 18 points: 0.686 to 0.9 V, -40 to 125 C, 130.2 to 320 ps, 0.36 to 23.04 fF (median 0.87 V, 50.9 C, 265.9 ps, 2.771 fF); A11A20B21 nowhere |
| AOI22xp5_ASAP7_75t_L | B1->Y | rise_transition | A10A21B21 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.648 V, 46.21 C, 40.15 ps, 2.837 fF); A10A20B21 A11A20B21 nowhere |
| AOI22xp5_ASAP7_75t_L | B1->Y | fall_transition | A10A21B21 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.648 V, 46.21 C, 40.15 ps, 2.837 fF); A10A20B21 A11A20B21 nowhere |
| AOI22x1_ASAP7_75t_L | B2->Y | cell_rise | B11A21A10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.648 V, 44.22 C, 40.77 ps, 5.661 fF); B11A20A10 B11A20A11 nowhere |
| AOI22x1_ASAP7_75t_L | B2->Y | cell_fall | B11A20A10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.648 V, 44.22 C, 40.77 ps, 5.661 fF); B11A20A11 B11A21A10 nowhere |
| AOI22x1_ASAP7_75t_L | B2->Y | rise_transition | B11A21A10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.648 V, 44.22 C, 40.77 ps, 5.661 fF); B11A20A10 B11A20A11 nowhere |
| AOI22x1_ASAP7_75t_L | B2->Y | fall_transition | B11A21A10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.648 V, 44.22 C, 40.77 ps, 5.661 fF); B11A20A10 B11A20A11 nowhere |
| AOI22x1_ASAP7_75t_L | B1->Y | cell_rise | B21A21A10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.649 V, 47.07 C, 40.45 ps, 5.638 fF); B21A20A10 B21A20A11 nowhere |
| AOI22x1_ASAP7_75t_L | B1->Y | cell_fall | B21A20A10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.649 V, 47.07 C, 40.45 ps, 5.638 fF); B21A20A11 B21A21A10 nowhere |
| AOI22x1_ASAP7_75t_L | B1->Y | rise_transition | B21A21A10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.649 V, 47.07 C, 40.45 ps, 5.638 fF); B21A20A10 B21A20A11 nowhere |
| AOI22x1_ASAP7_75t_L | B1->Y | fall_transition | B21A21A10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.649 V, 47.07 C, 40.45 ps, 5.638 fF); B21A20A10 B21A20A11 nowhere |
| AOI22x1_ASAP7_75t_L | A2->Y | cell_rise | B21B10A11 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.649 V, 44.85 C, 40.14 ps, 5.737 fF); B20B10A11 B20B11A11 nowhere |
| AOI22x1_ASAP7_75t_L | A2->Y | cell_fall | B21B10A11 at 191 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.623 V, 32.52 C, 32.68 ps, 5.913 fF); B20B10A11 at 18 points: 0.713 to 0.9 V, -40 to 125 C, 143.2 to 320 ps, 0.72 to 46.08 fF (median 0.885 V, 82.62 C, 300.8 ps, 3.433 fF); B20B11A11 nowhere |
| AOI22x1_ASAP7_75t_L | A2->Y | rise_transition | B21B10A11 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.649 V, 44.85 C, 40.14 ps, 5.737 fF); B20B10A11 B20B11A11 nowhere |
| AOI22x1_ASAP7_75t_L | A2->Y | fall_transition | B21B10A11 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.649 V, 44.85 C, 40.14 ps, 5.737 fF); B20B10A11 B20B11A11 nowhere |
| AOI22x1_ASAP7_75t_L | A1->Y | cell_rise | B21B10A21 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.65 V, 43.2 C, 40.28 ps, 5.691 fF); B20B10A21 B20B11A21 nowhere |
| AOI22x1_ASAP7_75t_L | A1->Y | cell_fall | B21B10A21 at 191 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.621 V, 35.32 C, 32.76 ps, 5.921 fF); B20B10A21 at 18 points: 0.642 to 0.9 V, -40 to 125 C, 126.7 to 320 ps, 0.72 to 46.08 fF (median 0.891 V, 80.77 C, 297 ps, 3.607 fF); B20B11A21 nowhere |
| AOI22x1_ASAP7_75t_L | A1->Y | rise_transition | B21B10A21 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.65 V, 43.2 C, 40.28 ps, 5.691 fF); B20B10A21 B20B11A21 nowhere |
| AOI22x1_ASAP7_75t_L | A1->Y | fall_transition | B21B10A21 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.65 V, 43.2 C, 40.28 ps, 5.691 fF); B20B10A21 B20B11A21 nowhere |
| AOI22xp33_ASAP7_75t_SL | A1->Y | cell_rise | A21B21B10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.648 V, 43.57 C, 40.38 ps, 2.871 fF); A21B20B10 A21B20B11 nowhere |
| AOI22xp33_ASAP7_75t_SL | A1->Y | cell_fall | A21B20B10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.648 V, 43.57 C, 40.38 ps, 2.871 fF); A21B20B11 A21B21B10 nowhere |
| AOI22xp33_ASAP7_75t_SL | A1->Y | rise_transition | A21B21B10 at 207 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.647 V, 47.17 C, 39.44 ps, 2.882 fF); A21B20B11 at 2 points: 0.895 to 0.9 V, -40 to -40 C, 307 to 320 ps, 0.36 to 0.3753 fF (median 0.897 V, -40 C, 313.5 ps, 0.3676 fF); A21B20B10 nowhere |
| AOI22xp33_ASAP7_75t_SL | A1->Y | fall_transition | A21B21B10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.648 V, 43.57 C, 40.38 ps, 2.871 fF); A21B20B10 A21B20B11 nowhere |
| AOI22xp33_ASAP7_75t_SL | A2->Y | cell_rise | A11B21B10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.65 V, 42.86 C, 40.03 ps, 2.844 fF); A11B20B10 A11B20B11 nowhere |
| AOI22xp33_ASAP7_75t_SL | A2->Y | cell_fall | A11B20B10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.65 V, 42.86 C, 40.03 ps, 2.844 fF); A11B20B11 A11B21B10 nowhere |
| AOI22xp33_ASAP7_75t_SL | A2->Y | rise_transition | A11B21B10 at 207 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.645 V, 42.86 C, 39.3 ps, 2.969 fF); A11B20B11 at 2 points: 0.9 to 0.9 V, -40 to 125 C, 320 to 320 ps, 0.36 to 0.36 fF (median 0.9 V, 42.5 C, 320 ps, 0.36 fF); A11B20B10 nowhere |
| AOI22xp33_ASAP7_75t_SL | A2->Y | fall_transition | A11B21B10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.65 V, 42.86 C, 40.03 ps, 2.844 fF); A11B20B10 A11B20B11 nowhere |
| AOI22xp33_ASAP7_75t_SL | B2->Y | cell_rise | A10A21B11 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.65 V, 44.05 C, 40.01 ps, 2.855 fF); A10A20B11 A11A20B11 nowhere |
| AOI22xp33_ASAP7_75t_SL | B2->Y | cell_fall | A10A21B11 at 171 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.621 V, 26.54 C, 27.06 ps, 3.056 fF); A10A20B11 at 38 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.786 V, 86.99 C, 244.7 ps, 1.741 fF); A11A20B11 nowhere |
| AOI22xp33_ASAP7_75t_SL | B2->Y | rise_transition | A10A21B11 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.65 V, 44.05 C, 40.01 ps, 2.855 fF); A10A20B11 A11A20B11 nowhere |
| AOI22xp33_ASAP7_75t_SL | B2->Y | fall_transition | A10A21B11 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.65 V, 44.05 C, 40.01 ps, 2.855 fF); A10A20B11 A11A20B11 nowhere |
| AOI22xp33_ASAP7_75t_SL | B1->Y | cell_rise | A10A21B21 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.649 V, 44.32 C, 41.05 ps, 2.811 fF); A10A20B21 A11A20B21 nowhere |
| AOI22xp33_ASAP7_75t_SL | B1->Y | cell_fall | A10A21B21 at 168 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.619 V, 25 C, 26.09 ps, 3.038 fF); A10A20B21 at 41 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.779 V, 75 C, 249.1 ps, 1.889 fF); A11A20B21 nowhere |
| AOI22xp33_ASAP7_75t_SL | B1->Y | rise_transition | A10A21B21 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.649 V, 44.32 C, 41.05 ps, 2.811 fF); A10A20B21 A11A20B21 nowhere |
| AOI22xp33_ASAP7_75t_SL | B1->Y | fall_transition | A10A21B21 at 205 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.644 V, 44.32 C, 38.55 ps, 2.949 fF); A10A20B21 at 4 points: 0.895 to 0.9 V, -40 to 125 C, 307 to 320 ps, 0.36 to 0.3753 fF (median 0.897 V, 42.5 C, 313.5 ps, 0.3676 fF); A11A20B21 nowhere |
| AOI22xp5_ASAP7_75t_SL | A1->Y | cell_rise | A21B21B10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.646 V, 44.13 C, 40.75 ps, 2.798 fF); A21B20B10 A21B20B11 nowhere |
| AOI22xp5_ASAP7_75t_SL | A1->Y | cell_fall | A21B20B10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.646 V, 44.13 C, 40.75 ps, 2.798 fF); A21B20B11 A21B21B10 nowhere |
| AOI22xp5_ASAP7_75t_SL | A1->Y | rise_transition | A21B21B10 at 205 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.641 V, 44.13 C, 38.61 ps, 3.036 fF); A21B20B11 at 4 points: 0.895 to 0.9 V, -40 to 125 C, 307 to 320 ps, 0.36 to 0.3753 fF (median 0.897 V, 42.5 C, 313.5 ps, 0.3676 fF); A21B20B10 nowhere |
| AOI22xp5_ASAP7_75t_SL | A1->Y | fall_transition | A21B21B10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.646 V, 44.13 C, 40.75 ps, 2.798 fF); A21B20B10 A21B20B11 nowhere |
| AOI22xp5_ASAP7_75t_SL | A2->Y | cell_rise | A11B21B10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.648 V, 45.49 C, 40.44 ps, 2.853 fF); A11B20B10 A11B20B11 nowhere |
| AOI22xp5_ASAP7_75t_SL | A2->Y | cell_fall | A11B20B10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.648 V, 45.49 C, 40.44 ps, 2.853 fF); A11B20B11 A11B21B10 nowhere |
| AOI22xp5_ASAP7_75t_SL | A2->Y | rise_transition | A11B21B10 at 205 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.645 V, 45.49 C, 38.92 ps, 3.037 fF); A11B20B11 at 4 points: 0.895 to 0.9 V, -40 to 125 C, 307 to 320 ps, 0.36 to 0.3753 fF (median 0.897 V, 42.5 C, 313.5 ps, 0.3676 fF); A11B20B10 nowhere |
| AOI22xp5_ASAP7_75t_SL | A2->Y | fall_transition | A11B21B10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.648 V, 45.49 C, 40.44 ps, 2.853 fF); A11B20B10 A11B20B11 nowhere |
| AOI22xp5_ASAP7_75t_SL | B2->Y | cell_rise | A10A21B11 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.647 V, 47.65 C, 40.98 ps, 2.843 fF); A10A20B11 A11A20B11 nowhere |
| AOI22xp5_ASAP7_75t_SL | B2->Y | cell_fall | A10A21B11 at 172 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.622 V, 25 C, 26.35 ps, 3.234 fF); A10A20B11 at 37 points: 0.4 to 0.9 V, -40 to 125 C, 106.9 to 320 ps, 0.36 to 23.04 fF (median 0.78 V, 79.89 C, 255.1 ps, 1.608 fF); A11A20B11 nowhere |
| AOI22xp5_ASAP7_75t_SL | B2->Y | rise_transition | A10A21B11 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.647 V, 47.65 C, 40.98 ps, 2.843 fF); A10A20B11 A11A20B11 nowhere |
| AOI22xp5_ASAP7_75t_SL | B2->Y | fall_transition | A10A21B11 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.647 V, 47.65 C, 40.98 ps, 2.843 fF); A10A20B11 A11A20B11 nowhere |
| AOI22xp5_ASAP7_75t_SL | B1->Y | cell_rise | A10A21B21 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.649 V, 43.93 C, 40.28 ps, 2.872 fF); A10A20B21 A11A20B21 nowhere |
| AOI22xp5_ASAP7_75t_SL | B1->Y | cell_fall | A10A21B21 at 168 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.613 V, 26.27 C, 24.95 ps, 3.002 fF); A10A20B21 at 41 points: 0.4 to 0.9 V, -40 to 125 C, 68.39 to 320 ps, 0.36 to 23.04 fF (median 0.784 V, 75 C, 253 ps, 1.769 fF); A11A20B21 nowhere |
| AOI22xp5_ASAP7_75t_SL | B1->Y | rise_transition | A10A21B21 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.649 V, 43.93 C, 40.28 ps, 2.872 fF); A10A20B21 A11A20B21 nowhere |
| AOI22xp5_ASAP7_75t_SL | B1->Y | fall_transition | A10A21B21 at 204 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.642 V, 42.87 C, 38.57 ps, 3.002 fF); A10A20B21 at 5 points: 0.842 to 0.9 V, -40 to 125 C, 305.3 to 320 ps, 0.36 to 0.4843 fF (median 0.895 V, 50 C, 307 ps, 0.3753 fF); A11A20B21 nowhere |
| AOI22x1_ASAP7_75t_SL | B2->Y | cell_rise | B11A21A10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.648 V, 43.77 C, 40.93 ps, 5.65 fF); B11A20A10 B11A20A11 nowhere |
| AOI22x1_ASAP7_75t_SL | B2->Y | cell_fall | B11A20A10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.648 V, 43.77 C, 40.93 ps, 5.65 fF); B11A20A11 B11A21A10 nowhere |
| AOI22x1_ASAP7_75t_SL | B2->Y | rise_transition | B11A21A10 at 205 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.642 V, 43.77 C, 37.57 ps, 6.025 fF); B11A20A11 at 4 points: 0.895 to 0.9 V, -40 to 125 C, 307 to 320 ps, 0.72 to 0.7506 fF (median 0.897 V, 42.5 C, 313.5 ps, 0.7353 fF); B11A20A10 nowhere |
| AOI22x1_ASAP7_75t_SL | B2->Y | fall_transition | B11A21A10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.648 V, 43.77 C, 40.93 ps, 5.65 fF); B11A20A10 B11A20A11 nowhere |
| AOI22x1_ASAP7_75t_SL | B1->Y | cell_rise | B21A21A10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.648 V, 44.47 C, 40.53 ps, 5.739 fF); B21A20A10 B21A20A11 nowhere |
| AOI22x1_ASAP7_75t_SL | B1->Y | cell_fall | B21A20A10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.648 V, 44.47 C, 40.53 ps, 5.739 fF); B21A20A11 B21A21A10 nowhere |
| AOI22x1_ASAP7_75t_SL | B1->Y | rise_transition | B21A21A10 at 204 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.641 V, 45.08 C, 37.42 ps, 5.961 fF); B21A20A11 at 5 points: 0.887 to 0.9 V, -40 to 125 C, 290 to 320 ps, 0.72 to 0.8337 fF (median 0.895 V, 0 C, 307 ps, 0.7506 fF); B21A20A10 nowhere |
| AOI22x1_ASAP7_75t_SL | B1->Y | fall_transition | B21A21A10 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.648 V, 44.47 C, 40.53 ps, 5.739 fF); B21A20A10 B21A20A11 nowhere |
| AOI22x1_ASAP7_75t_SL | A2->Y | cell_rise | B21B10A11 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.649 V, 44.71 C, 40.53 ps, 5.583 fF); B20B10A11 B20B11A11 nowhere |
| AOI22x1_ASAP7_75t_SL | A2->Y | cell_fall | B21B10A11 at 174 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.622 V, 25 C, 27.13 ps, 6.403 fF); B20B10A11 at 35 points: 0.4 to 0.9 V, -40 to 125 C, 109.8 to 320 ps, 0.72 to 46.08 fF (median 0.782 V, 86.2 C, 255.6 ps, 3.977 fF); B20B11A11 nowhere |
| AOI22x1_ASAP7_75t_SL | A2->Y | rise_transition | B21B10A11 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.649 V, 44.71 C, 40.53 ps, 5.583 fF); B20B10A11 B20B11A11 nowhere |
| AOI22x1_ASAP7_75t_SL | A2->Y | fall_transition | B21B10A11 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.649 V, 44.71 C, 40.53 ps, 5.583 fF); B20B10A11 B20B11A11 nowhere |
| AOI22x1_ASAP7_75t_SL | A1->Y | cell_rise | B21B10A21 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.647 V, 46.01 C, 40.95 ps, 5.654 fF); B20B10A21 B20B11A21 nowhere |
| AOI22x1_ASAP7_75t_SL | A1->Y | cell_fall | B21B10A21 at 169 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.617 V, 25 C, 25.05 ps, 6.037 fF); B20B10A21 at 40 points: 0.4 to 0.9 V, -40 to 125 C, 97.64 to 320 ps, 0.72 to 46.08 fF (median 0.783 V, 75 C, 236.1 ps, 4.501 fF); B20B11A21 nowhere |
| AOI22x1_ASAP7_75t_SL | A1->Y | rise_transition | B21B10A21 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.647 V, 46.01 C, 40.95 ps, 5.654 fF); B20B10A21 B20B11A21 nowhere |
| AOI22x1_ASAP7_75t_SL | A1->Y | fall_transition | B21B10A21 at 205 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.72 to 46.08 fF (median 0.643 V, 46.01 C, 38.07 ps, 6.037 fF); B20B10A21 at 4 points: 0.895 to 0.9 V, -40 to 125 C, 307 to 320 ps, 0.72 to 0.7506 fF (median 0.897 V, 42.5 C, 313.5 ps, 0.7353 fF); B20B11A21 nowhere |
| MAJIxp5_ASAP7_75t_R | B->Y | cell_rise | C0A1 at 206 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.644 V, 39.63 C, 41.29 ps, 2.762 fF); C1A0 at 3 points: 0.895 to 0.9 V, -40 to 125 C, 5 to 5.212 ps, 22.1 to 23.04 fF (median 0.9 V, 125 C, 5 ps, 23.04 fF) |
| MAJIxp5_ASAP7_75t_R | B->Y | cell_fall | C1A0 at 197 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.655 V, 50 C, 39.8 ps, 2.766 fF); C0A1 at 12 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.421 V, -31.74 C, 143.7 ps, 22.1 fF) |
| MAJIxp5_ASAP7_75t_R | B->Y | rise_transition | C0A1 at 152 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.624 V, 50 C, 47 ps, 1.512 fF); C1A0 at 57 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.712 V, 25 C, 25.19 ps, 13.21 fF) |
| MAJIxp5_ASAP7_75t_R | B->Y | fall_transition | C1A0 at 162 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.637 V, 50 C, 55.1 ps, 1.602 fF); C0A1 at 47 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 4.59 to 23.04 fF (median 0.674 V, 0 C, 19.21 ps, 14.95 fF) |
| MAJIxp5_ASAP7_75t_R | C->Y | cell_rise | B1A0 at 114 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.653 V, 50 C, 69.41 ps, 6.758 fF); B0A1 at 95 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.638 V, 25 C, 14.47 ps, 1.229 fF) |
| MAJIxp5_ASAP7_75t_R | C->Y | cell_fall | B0A1 at 191 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.65 V, 25 C, 41.32 ps, 3.002 fF); B1A0 at 18 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.535 V, 125 C, 24.64 ps, 1.269 fF) |
| MAJIxp5_ASAP7_75t_R | C->Y | rise_transition | B0A1 at 170 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.619 V, 50 C, 43.92 ps, 1.841 fF); B1A0 at 39 points: 0.492 to 0.9 V, -40 to 125 C, 5 to 320 ps, 6.07 to 23.04 fF (median 0.752 V, 22.76 C, 34.72 ps, 17.57 fF) |
| MAJIxp5_ASAP7_75t_R | C->Y | fall_transition | B1A0 at 158 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.639 V, 50 C, 45.15 ps, 1.566 fF); B0A1 at 51 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 6.07 to 23.04 fF (median 0.702 V, 9.823 C, 27.31 ps, 16.35 fF) |
| MAJIxp5_ASAP7_75t_R | A->Y | cell_rise | B1C0 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.647 V, 40.39 C, 40.31 ps, 2.878 fF); B0C1 nowhere |
| MAJIxp5_ASAP7_75t_R | A->Y | cell_fall | B0C1 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.647 V, 40.39 C, 40.31 ps, 2.878 fF); B1C0 nowhere |
| MAJIxp5_ASAP7_75t_R | A->Y | rise_transition | B0C1 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.647 V, 40.39 C, 40.31 ps, 2.878 fF); B1C0 nowhere |
| MAJIxp5_ASAP7_75t_R | A->Y | fall_transition | B1C0 at 209 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.647 V, 40.39 C, 40.31 ps, 2.878 fF); B0C1 nowhere |

## Operating points and dips

A run (one point on one side state) whose operating point fails is started again from the node voltages of the same run at a warmer temperature; one that fails both ways stays failed. Failed runs are those of the fitted points, playback and the fine-step check. Pins with neither are not listed.

| cell | pin | failed runs | runs started from a warmer point | runs failed both ways |
|---|---|---|---|---|
| BUFx2_ASAP7_75t_L | A | 1 | - | - |
| AOI22xp33_ASAP7_75t_R | A1 | 0 | 2 | 0 |
| AOI22xp33_ASAP7_75t_R | A2 | 2 | 1 | 2 |
| AOI22xp33_ASAP7_75t_R | B1 | 0 | 1 | 0 |
| AOI22xp5_ASAP7_75t_R | A1 | 1 | - | - |
| AOI22x1_ASAP7_75t_R | B2 | 10 | 24 | 9 |
| AOI22x1_ASAP7_75t_R | B1 | 38 | 31 | 38 |
| AOI22x1_ASAP7_75t_R | A2 | 20 | 34 | 18 |
| AOI22x1_ASAP7_75t_R | A1 | 36 | 34 | 35 |
| XOR2x1_ASAP7_75t_R | A | 1 | 0 | 0 |
| XOR2x2_ASAP7_75t_R | B | 0 | 1 | 0 |
| XOR2x2_ASAP7_75t_R | A | 0 | 1 | 0 |

The runs of 36 cells recorded no warm starts (BUFx2_ASAP7_75t_R, BUFx3_ASAP7_75t_R, BUFx4_ASAP7_75t_R, BUFx4f_ASAP7_75t_R, BUFx5_ASAP7_75t_R, BUFx6f_ASAP7_75t_R, BUFx8_ASAP7_75t_R, BUFx2_ASAP7_75t_L, BUFx3_ASAP7_75t_L, BUFx4_ASAP7_75t_L, BUFx4f_ASAP7_75t_L, BUFx5_ASAP7_75t_L, BUFx6f_ASAP7_75t_L, BUFx8_ASAP7_75t_L, BUFx2_ASAP7_75t_SL, BUFx3_ASAP7_75t_SL, BUFx4_ASAP7_75t_SL, BUFx4f_ASAP7_75t_SL, BUFx5_ASAP7_75t_SL, BUFx6f_ASAP7_75t_SL, BUFx8_ASAP7_75t_SL, INVx1_ASAP7_75t_R, NAND2xp5_ASAP7_75t_R, INVx1_ASAP7_75t_L, NAND2xp5_ASAP7_75t_L, INVx1_ASAP7_75t_SL, NAND2xp5_ASAP7_75t_SL, AOI22xp5_ASAP7_75t_R, AOI22xp33_ASAP7_75t_L, AOI22xp5_ASAP7_75t_L, AOI22x1_ASAP7_75t_L, AOI22xp33_ASAP7_75t_SL, AOI22xp5_ASAP7_75t_SL, AOI22x1_ASAP7_75t_SL, XOR2xp5_ASAP7_75t_SL, MAJIxp5_ASAP7_75t_R); their failed points are counted, and - stands for the starts.

An output dipped where it crossed a threshold and turned back before its edge; its delay and slew are taken at the last crossings. The deepest dip is in percent of the supply, from the output's starting level. Arcs with no dip, and arcs of runs that recorded none, are not listed.

| cell | arc | points | deepest dip (%) | at |
|---|---|---|---|---|
| XOR2xp5_ASAP7_75t_R | B->Y:pos | 10 | 14.8 | 0.4 V, -40 C, 5 ps, 0.36 fF |
| XOR2x1_ASAP7_75t_R | B->Y:pos | 13 | 15.4 | 0.4 V, -40 C, 5 ps, 0.72 fF |
| XOR2xp5_ASAP7_75t_L | B->Y:pos | 7 | 12.2 | 0.4 V, -40 C, 5 ps, 0.36 fF |
| XOR2x1_ASAP7_75t_L | B->Y:pos | 9 | 12.7 | 0.4 V, 125 C, 5 ps, 0.72 fF |
| XOR2x1_ASAP7_75t_SL | B->Y:pos | 3 | 10.7 | 0.4 V, 125 C, 5 ps, 0.72 fF |

## Sources

Each cell's surfaces come from `build/surfaces/` where it holds them, and from the committed baseline otherwise. An input that differs is one of the seven cache-key inputs of the run that made the surfaces, against this machine's.

| cell | process | source | run | commit | inputs that differ from this machine |
|---|---|---|---|---|---|
| BUFx2_ASAP7_75t_R | ss | baseline `baselines/full/ss/R/BUFx2_ASAP7_75t_R.npz` | full on ss at 2d8d10c59edc, 2026-12-21 05:29 UTC | 2d8d10c59edc | deck, measure |
| BUFx3_ASAP7_75t_R | ss | baseline `baselines/full/ss/R/BUFx3_ASAP7_75t_R.npz` | full on ss at 2d8d10c59edc, 2026-12-21 05:29 UTC | 2d8d10c59edc | deck, measure |
| BUFx4_ASAP7_75t_R | ss | baseline `baselines/full/ss/R/BUFx4_ASAP7_75t_R.npz` | full on ss at 2d8d10c59edc, 2026-12-21 05:29 UTC | 2d8d10c59edc | deck, measure |
| BUFx4f_ASAP7_75t_R | ss | baseline `baselines/full/ss/R/BUFx4f_ASAP7_75t_R.npz` | full on ss at 2d8d10c59edc, 2026-12-21 05:29 UTC | 2d8d10c59edc | deck, measure |
| BUFx5_ASAP7_75t_R | ss | baseline `baselines/full/ss/R/BUFx5_ASAP7_75t_R.npz` | full on ss at 2d8d10c59edc, 2026-12-21 05:29 UTC | 2d8d10c59edc | deck, measure |
| BUFx6f_ASAP7_75t_R | ss | baseline `baselines/full/ss/R/BUFx6f_ASAP7_75t_R.npz` | full on ss at 2d8d10c59edc, 2026-12-21 05:29 UTC | 2d8d10c59edc | deck, measure |
| BUFx8_ASAP7_75t_R | ss | baseline `baselines/full/ss/R/BUFx8_ASAP7_75t_R.npz` | full on ss at 2d8d10c59edc, 2026-12-21 05:29 UTC | 2d8d10c59edc | deck, measure |
| BUFx2_ASAP7_75t_L | ss | baseline `baselines/full/ss/L/BUFx2_ASAP7_75t_L.npz` | full on ss at 2d8d10c59edc, 2026-12-21 05:29 UTC | 2d8d10c59edc | deck, measure |
| BUFx3_ASAP7_75t_L | ss | baseline `baselines/full/ss/L/BUFx3_ASAP7_75t_L.npz` | full on ss at 2d8d10c59edc, 2026-12-21 05:29 UTC | 2d8d10c59edc | deck, measure |
| BUFx4_ASAP7_75t_L | ss | baseline `baselines/full/ss/L/BUFx4_ASAP7_75t_L.npz` | full on ss at 2d8d10c59edc, 2026-12-21 05:29 UTC | 2d8d10c59edc | deck, measure |
| BUFx4f_ASAP7_75t_L | ss | baseline `baselines/full/ss/L/BUFx4f_ASAP7_75t_L.npz` | full on ss at 2d8d10c59edc, 2026-12-21 05:29 UTC | 2d8d10c59edc | deck, measure |
| BUFx5_ASAP7_75t_L | ss | baseline `baselines/full/ss/L/BUFx5_ASAP7_75t_L.npz` | full on ss at 2d8d10c59edc, 2026-12-21 05:29 UTC | 2d8d10c59edc | deck, measure |
| BUFx6f_ASAP7_75t_L | ss | baseline `baselines/full/ss/L/BUFx6f_ASAP7_75t_L.npz` | full on ss at 2d8d10c59edc, 2026-12-21 05:29 UTC | 2d8d10c59edc | deck, measure |
| BUFx8_ASAP7_75t_L | ss | baseline `baselines/full/ss/L/BUFx8_ASAP7_75t_L.npz` | full on ss at 2d8d10c59edc, 2026-12-21 05:29 UTC | 2d8d10c59edc | deck, measure |
| BUFx2_ASAP7_75t_SL | ss | baseline `baselines/full/ss/SL/BUFx2_ASAP7_75t_SL.npz` | full on ss at 2d8d10c59edc, 2026-12-21 05:29 UTC | 2d8d10c59edc | deck, measure |
| BUFx3_ASAP7_75t_SL | ss | baseline `baselines/full/ss/SL/BUFx3_ASAP7_75t_SL.npz` | full on ss at 2d8d10c59edc, 2026-12-21 05:29 UTC | 2d8d10c59edc | deck, measure |
| BUFx4_ASAP7_75t_SL | ss | baseline `baselines/full/ss/SL/BUFx4_ASAP7_75t_SL.npz` | full on ss at 2d8d10c59edc, 2026-12-21 05:29 UTC | 2d8d10c59edc | deck, measure |
| BUFx4f_ASAP7_75t_SL | ss | baseline `baselines/full/ss/SL/BUFx4f_ASAP7_75t_SL.npz` | full on ss at 2d8d10c59edc, 2026-12-21 05:29 UTC | 2d8d10c59edc | deck, measure |
| BUFx5_ASAP7_75t_SL | ss | baseline `baselines/full/ss/SL/BUFx5_ASAP7_75t_SL.npz` | full on ss at 2d8d10c59edc, 2026-12-21 05:29 UTC | 2d8d10c59edc | deck, measure |
| BUFx6f_ASAP7_75t_SL | ss | baseline `baselines/full/ss/SL/BUFx6f_ASAP7_75t_SL.npz` | full on ss at 2d8d10c59edc, 2026-12-21 05:29 UTC | 2d8d10c59edc | deck, measure |
| BUFx8_ASAP7_75t_SL | ss | baseline `baselines/full/ss/SL/BUFx8_ASAP7_75t_SL.npz` | full on ss at 2d8d10c59edc, 2026-12-21 05:29 UTC | 2d8d10c59edc | deck, measure |
| INVx1_ASAP7_75t_R | ss | baseline `baselines/full/ss/R/INVx1_ASAP7_75t_R.npz` | full on ss at 2d8d10c59edc, 2026-12-21 05:29 UTC | 2d8d10c59edc | deck, measure |
| NAND2xp5_ASAP7_75t_R | ss | baseline `baselines/full/ss/R/NAND2xp5_ASAP7_75t_R.npz` | full on ss at 2d8d10c59edc, 2026-12-21 05:29 UTC | 2d8d10c59edc | deck, measure |
| INVx1_ASAP7_75t_L | ss | baseline `baselines/full/ss/L/INVx1_ASAP7_75t_L.npz` | full on ss at 2d8d10c59edc, 2026-12-21 05:29 UTC | 2d8d10c59edc | deck, measure |
| NAND2xp5_ASAP7_75t_L | ss | baseline `baselines/full/ss/L/NAND2xp5_ASAP7_75t_L.npz` | full on ss at 2d8d10c59edc, 2026-12-21 05:29 UTC | 2d8d10c59edc | deck, measure |
| INVx1_ASAP7_75t_SL | ss | baseline `baselines/full/ss/SL/INVx1_ASAP7_75t_SL.npz` | full on ss at 2d8d10c59edc, 2026-12-21 05:29 UTC | 2d8d10c59edc | deck, measure |
| NAND2xp5_ASAP7_75t_SL | ss | baseline `baselines/full/ss/SL/NAND2xp5_ASAP7_75t_SL.npz` | full on ss at 2d8d10c59edc, 2026-12-21 05:29 UTC | 2d8d10c59edc | deck, measure |
| AOI22xp33_ASAP7_75t_R | ss | baseline `baselines/full/ss/R/AOI22xp33_ASAP7_75t_R.npz` | full on ss at 066a1c5e8b84, 2026-12-21 21:19 UTC | 066a1c5e8b84 | none |
| AOI22xp5_ASAP7_75t_R | ss | baseline `baselines/full/ss/R/AOI22xp5_ASAP7_75t_R.npz` | full AOI22 family on ss at 7209d7b, 2026-12-21 | 7209d7bb42ba | deck, measure |
| AOI22x1_ASAP7_75t_R | ss | baseline `baselines/full/ss/R/AOI22x1_ASAP7_75t_R.npz` | full on ss at 066a1c5e8b84, 2026-12-21 21:19 UTC | 066a1c5e8b84 | none |
| AOI22xp33_ASAP7_75t_L | ss | baseline `baselines/full/ss/L/AOI22xp33_ASAP7_75t_L.npz` | full AOI22 family on ss at 7209d7b, 2026-12-21 | 7209d7bb42ba | deck, measure |
| AOI22xp5_ASAP7_75t_L | ss | baseline `baselines/full/ss/L/AOI22xp5_ASAP7_75t_L.npz` | full AOI22 family on ss at 7209d7b, 2026-12-21 | 7209d7bb42ba | deck, measure |
| AOI22x1_ASAP7_75t_L | ss | baseline `baselines/full/ss/L/AOI22x1_ASAP7_75t_L.npz` | full AOI22 family on ss at 7209d7b, 2026-12-21 | 7209d7bb42ba | deck, measure |
| AOI22xp33_ASAP7_75t_SL | ss | baseline `baselines/full/ss/SL/AOI22xp33_ASAP7_75t_SL.npz` | full AOI22 family on ss at 7209d7b, 2026-12-21 | 7209d7bb42ba | deck, measure |
| AOI22xp5_ASAP7_75t_SL | ss | baseline `baselines/full/ss/SL/AOI22xp5_ASAP7_75t_SL.npz` | full AOI22 family on ss at 7209d7b, 2026-12-21 | 7209d7bb42ba | deck, measure |
| AOI22x1_ASAP7_75t_SL | ss | baseline `baselines/full/ss/SL/AOI22x1_ASAP7_75t_SL.npz` | full AOI22 family on ss at 7209d7b, 2026-12-21 | 7209d7bb42ba | deck, measure |
| XOR2xp5_ASAP7_75t_R | ss | baseline `baselines/full/ss/R/XOR2xp5_ASAP7_75t_R.npz` | full on ss at 5581db3925ae, 2026-12-22 02:56 UTC | 5581db3925ae | none |
| XOR2x1_ASAP7_75t_R | ss | baseline `baselines/full/ss/R/XOR2x1_ASAP7_75t_R.npz` | full on ss at 5581db3925ae, 2026-12-22 02:56 UTC | 5581db3925ae | none |
| XOR2x2_ASAP7_75t_R | ss | baseline `baselines/full/ss/R/XOR2x2_ASAP7_75t_R.npz` | full on ss at 5581db3925ae, 2026-12-22 02:56 UTC | 5581db3925ae | none |
| XOR2xp5_ASAP7_75t_L | ss | baseline `baselines/full/ss/L/XOR2xp5_ASAP7_75t_L.npz` | full on ss at 5581db3925ae, 2026-12-22 02:56 UTC | 5581db3925ae | none |
| XOR2x1_ASAP7_75t_L | ss | baseline `baselines/full/ss/L/XOR2x1_ASAP7_75t_L.npz` | full on ss at 5581db3925ae, 2026-12-22 02:56 UTC | 5581db3925ae | none |
| XOR2x2_ASAP7_75t_L | ss | baseline `baselines/full/ss/L/XOR2x2_ASAP7_75t_L.npz` | full on ss at 5581db3925ae, 2026-12-22 02:56 UTC | 5581db3925ae | none |
| XOR2xp5_ASAP7_75t_SL | ss | baseline `baselines/full/ss/SL/XOR2xp5_ASAP7_75t_SL.npz` | full XOR2xp5 SL and MAJIxp5 R on ss at 668baaa, 2026-12-21 | 668baaa1aeb1 | deck, measure |
| XOR2x1_ASAP7_75t_SL | ss | baseline `baselines/full/ss/SL/XOR2x1_ASAP7_75t_SL.npz` | full on ss at 5581db3925ae, 2026-12-22 02:56 UTC | 5581db3925ae | none |
| XOR2x2_ASAP7_75t_SL | ss | baseline `baselines/full/ss/SL/XOR2x2_ASAP7_75t_SL.npz` | full on ss at 5581db3925ae, 2026-12-22 02:56 UTC | 5581db3925ae | none |
| MAJIxp5_ASAP7_75t_R | ss | baseline `baselines/full/ss/R/MAJIxp5_ASAP7_75t_R.npz` | full XOR2xp5 SL and MAJIxp5 R on ss at 668baaa, 2026-12-21 | 668baaa1aeb1 | deck, measure |
