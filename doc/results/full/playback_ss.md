# Playback of the full set, ss

Made by `cornerwatch report` from the surfaces of the whole set from the baselines at d157861. Each figure is the worst error over points that no fit saw, in bound units (1.0 is 5 % or 2 ps, whichever is larger); an arc past 0.6 is not written.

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
| MAJx2_ASAP7_75t_R | A->Y | positive | 480 | 0.13 | fall_transition | corner 6 (0.4 V, 125 C, 320 ps, 1.44 fF) | 0.09 | 0.11 | 0.10 | 0.13 | - | 0 | pass | passed |
| MAJx2_ASAP7_75t_R | B->Y | positive | 528 | 0.14 | fall_transition | corner 6 (0.4 V, 125 C, 320 ps, 1.44 fF) | 0.09 | 0.08 | 0.12 | 0.14 | - | 2 | pass | passed |
| MAJx2_ASAP7_75t_R | C->Y | positive | 384 | 0.14 | cell_fall | corner 3 (0.4 V, -40 C, 320 ps, 92.16 fF) | 0.10 | 0.14 | 0.08 | 0.10 | - | 4 | pass | passed |
| MAJx3_ASAP7_75t_R | A->Y | positive | 480 | 0.18 | fall_transition | sobol 5 (0.526 V, 62.09 C, 183.6 ps, 5.492 fF) | 0.08 | 0.07 | 0.12 | 0.18 | - | 0 | pass | passed |
| MAJx3_ASAP7_75t_R | B->Y | positive | 480 | 0.22 | fall_transition | sobol 3 (0.714 V, 90.92 C, 75.13 ps, 4.496 fF) | 0.08 | 0.08 | 0.11 | 0.22 | - | 0 | pass | passed |
| MAJx3_ASAP7_75t_R | C->Y | positive | 432 | 0.13 | fall_transition | sobol 18 (0.459 V, 105.1 C, 239.9 ps, 2.294 fF) | 0.08 | 0.10 | 0.11 | 0.13 | - | 0 | pass | passed |
| MAJIxp5_ASAP7_75t_L | B->Y | negative | 576 | 0.19 | fall_transition | sobol 24 (0.412 V, -35.5 C, 130.5 ps, 0.4493 fF) | 0.08 | 0.10 | 0.17 | 0.19 | - | 0 | pass | passed |
| MAJIxp5_ASAP7_75t_L | C->Y | negative | 480 | 0.13 | fall_transition | sobol 5 (0.877 V, 105 C, 240.7 ps, 0.3732 fF) | 0.09 | 0.08 | 0.11 | 0.13 | - | 0 | pass | passed |
| MAJIxp5_ASAP7_75t_L | A->Y | negative | 576 | 0.12 | fall_transition | sobol 38 (0.809 V, -20.16 C, 93.52 ps, 2.448 fF) | 0.07 | 0.08 | 0.12 | 0.12 | - | 0 | pass | passed |
| MAJx2_ASAP7_75t_L | A->Y | positive | 480 | 0.07 | cell_rise | sobol 45 (0.454 V, -18.65 C, 7.443 ps, 19.98 fF) | 0.07 | 0.06 | 0.06 | 0.06 | - | 0 | pass | passed |
| MAJx2_ASAP7_75t_L | B->Y | positive | 432 | 0.12 | fall_transition | sobol 25 (0.489 V, 14.81 C, 149.1 ps, 6.493 fF) | 0.06 | 0.04 | 0.09 | 0.12 | - | 0 | pass | passed |
| MAJx2_ASAP7_75t_L | C->Y | positive | 432 | 0.07 | fall_transition | sobol 40 (0.619 V, 111.7 C, 85.15 ps, 1.717 fF) | 0.04 | 0.05 | 0.04 | 0.07 | - | 0 | pass | passed |
| MAJx3_ASAP7_75t_L | A->Y | positive | 384 | 0.11 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 1.44 fF) | 0.06 | 0.05 | 0.07 | 0.11 | - | 0 | pass | passed |
| MAJx3_ASAP7_75t_L | B->Y | positive | 432 | 0.19 | fall_transition | sobol 19 (0.448 V, 104.8 C, 124.1 ps, 2.173 fF) | 0.09 | 0.06 | 0.13 | 0.19 | - | 0 | pass | passed |
| MAJx3_ASAP7_75t_L | C->Y | positive | 384 | 0.09 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 1.44 fF) | 0.06 | 0.06 | 0.06 | 0.09 | - | 0 | pass | passed |
| MAJIxp5_ASAP7_75t_SL | B->Y | negative | 528 | 0.12 | fall_transition | sobol 9 (0.595 V, 76.47 C, 33.25 ps, 0.8566 fF) | 0.09 | 0.10 | 0.08 | 0.12 | - | 0 | pass | passed |
| MAJIxp5_ASAP7_75t_SL | C->Y | negative | 384 | 0.17 | rise_transition | sobol 45 (0.413 V, 26.26 C, 172.4 ps, 2.221 fF) | 0.14 | 0.10 | 0.17 | 0.15 | - | 0 | pass | passed |
| MAJIxp5_ASAP7_75t_SL | A->Y | negative | 384 | 0.16 | rise_transition | sobol 23 (0.425 V, 86.29 C, 97.49 ps, 0.7178 fF) | 0.13 | 0.10 | 0.16 | 0.14 | - | 0 | pass | passed |
| MAJx2_ASAP7_75t_SL | A->Y | positive | 288 | 0.09 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 1.44 fF) | 0.05 | 0.08 | 0.07 | 0.09 | - | 0 | pass | passed |
| MAJx2_ASAP7_75t_SL | B->Y | positive | 336 | 0.15 | fall_transition | sobol 24 (0.496 V, -20.42 C, 59.22 ps, 9.703 fF) | 0.06 | 0.05 | 0.08 | 0.15 | - | 0 | pass | passed |
| MAJx2_ASAP7_75t_SL | C->Y | positive | 336 | 0.09 | rise_transition | sobol 11 (0.785 V, 55.04 C, 133.5 ps, 1.735 fF) | 0.06 | 0.06 | 0.09 | 0.06 | - | 0 | pass | passed |
| MAJx3_ASAP7_75t_SL | A->Y | positive | 384 | 0.11 | fall_transition | sobol 13 (0.493 V, 47.52 C, 117.3 ps, 7.526 fF) | 0.05 | 0.04 | 0.07 | 0.11 | - | 0 | pass | passed |
| MAJx3_ASAP7_75t_SL | B->Y | positive | 384 | 0.14 | fall_transition | sobol 21 (0.514 V, 100.1 C, 80.54 ps, 4.683 fF) | 0.05 | 0.04 | 0.08 | 0.14 | - | 0 | pass | passed |
| MAJx3_ASAP7_75t_SL | C->Y | positive | 384 | 0.07 | fall_transition | sobol 24 (0.798 V, -37.79 C, 88.33 ps, 13.72 fF) | 0.06 | 0.05 | 0.07 | 0.07 | - | 0 | pass | passed |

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
| MAJx2_ASAP7_75t_R | A | 480 | 7 | 0.35, 0.24 | B0C1 B1C0 | none |
| MAJx2_ASAP7_75t_R | B | 528 | 8 | 0.38, 0.32 | A0C1 A1C0 | none |
| MAJx2_ASAP7_75t_R | C | 384 | 5 | 0.30, 0.24 | A0B1 A1B0 | none |
| MAJx3_ASAP7_75t_R | A | 480 | 7 | 0.29, 0.30 | B0C1 B1C0 | none |
| MAJx3_ASAP7_75t_R | B | 480 | 7 | 0.33, 0.35 | A0C1 A1C0 | none |
| MAJx3_ASAP7_75t_R | C | 432 | 6 | 0.19, 0.35 | A0B1 A1B0 | none |
| MAJIxp5_ASAP7_75t_L | B | 576 | 9 | 0.28, 0.24 | C0A1 C1A0 | none |
| MAJIxp5_ASAP7_75t_L | C | 480 | 7 | 0.38, 0.20 | B0A1 B1A0 | none |
| MAJIxp5_ASAP7_75t_L | A | 576 | 9 | 0.28, 0.25 | B0C1 B1C0 | none |
| MAJx2_ASAP7_75t_L | A | 480 | 7 | 0.28, 0.26 | B0C1 B1C0 | none |
| MAJx2_ASAP7_75t_L | B | 432 | 6 | 0.26, 0.29 | A0C1 A1C0 | none |
| MAJx2_ASAP7_75t_L | C | 432 | 6 | 0.13, 0.30 | A0B1 A1B0 | none |
| MAJx3_ASAP7_75t_L | A | 384 | 5 | 0.39, 0.22 | B0C1 B1C0 | none |
| MAJx3_ASAP7_75t_L | B | 432 | 6 | 0.34, 0.23 | A0C1 A1C0 | none |
| MAJx3_ASAP7_75t_L | C | 384 | 5 | 0.26, 0.26 | A0B1 A1B0 | none |
| MAJIxp5_ASAP7_75t_SL | B | 528 | 8 | 0.25, 0.14 | C0A1 C1A0 | none |
| MAJIxp5_ASAP7_75t_SL | C | 384 | 5 | 0.37, 0.37 | B0A1 B1A0 | none |
| MAJIxp5_ASAP7_75t_SL | A | 384 | 5 | 0.33, 0.38 | B0C1 B1C0 | none |
| MAJx2_ASAP7_75t_SL | A | 288 | 3 | 0.35, 0.37 | B0C1 B1C0 | none |
| MAJx2_ASAP7_75t_SL | B | 336 | 4 | 0.33, 0.21 | A0C1 A1C0 | none |
| MAJx2_ASAP7_75t_SL | C | 336 | 4 | 0.38, 0.15 | A0B1 A1B0 | none |
| MAJx3_ASAP7_75t_SL | A | 384 | 5 | 0.16, 0.18 | B0C1 B1C0 | none |
| MAJx3_ASAP7_75t_SL | B | 384 | 5 | 0.29, 0.27 | A0C1 A1C0 | none |
| MAJx3_ASAP7_75t_SL | C | 384 | 5 | 0.23, 0.14 | A0B1 A1B0 | none |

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
| MAJx2_ASAP7_75t_R | A->Y | cell_rise | B0C1 at 149 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.733 V, 75 C, 45.45 ps, 11.04 fF); B1C0 at 59 points: 0.4 to 0.723 V, -40 to 75 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.492 V, -5.895 C, 33.31 ps, 14.5 fF) |
| MAJx2_ASAP7_75t_R | A->Y | cell_fall | B0C1 at 104 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.51 V, 62.2 C, 40.34 ps, 21.47 fF); B1C0 at 104 points: 0.485 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.783 V, 20.87 C, 39.83 ps, 5.732 fF) |
| MAJx2_ASAP7_75t_R | A->Y | rise_transition | B1C0 at 145 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 47.47 fF (median 0.682 V, 42.65 C, 42.29 ps, 5.544 fF); B0C1 at 63 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 14.95 to 92.16 fF (median 0.572 V, 27.7 C, 39.61 ps, 63.12 fF) |
| MAJx2_ASAP7_75t_R | A->Y | fall_transition | B0C1 at 172 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.681 V, 36.88 C, 43.36 ps, 7.499 fF); B1C0 at 36 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 19.85 to 92.16 fF (median 0.484 V, 48.94 C, 24.05 ps, 78.11 fF) |
| MAJx2_ASAP7_75t_R | B->Y | cell_rise | A0C1 at 192 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.656 V, 50 C, 36.5 ps, 11.16 fF); A1C0 at 10 points: 0.4 to 0.514 V, -40 to 50 C, 62.17 to 320 ps, 1.44 to 92.16 fF (median 0.409 V, -40 C, 191.2 ps, 4.305 fF) |
| MAJx2_ASAP7_75t_R | B->Y | cell_fall | A1C0 at 187 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.662 V, 50 C, 34.35 ps, 10.64 fF); A0C1 at 15 points: 0.4 to 0.506 V, -40 to 100 C, 33.22 to 320 ps, 1.44 to 92.16 fF (median 0.42 V, 0 C, 142 ps, 12.53 fF) |
| MAJx2_ASAP7_75t_R | B->Y | rise_transition | A1C0 at 103 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.694 V, 25 C, 63.16 ps, 4.363 fF); A0C1 at 99 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.573 V, 60.33 C, 26.51 ps, 30.88 fF) |
| MAJx2_ASAP7_75t_R | B->Y | fall_transition | A0C1 at 145 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.67 V, 36.99 C, 49.77 ps, 6.395 fF); A1C0 at 57 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.522 V, 70 C, 26.51 ps, 54.68 fF) |
| MAJx2_ASAP7_75t_R | C->Y | cell_rise | A1B0 at 102 points: 0.4 to 0.899 V, -40 to 125 C, 9.347 to 320 ps, 1.44 to 92.16 fF (median 0.658 V, 25 C, 65.94 ps, 8.494 fF); A0B1 at 97 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.59 V, 75 C, 14.38 ps, 16.35 fF) |
| MAJx2_ASAP7_75t_R | C->Y | cell_fall | A0B1 at 100 points: 0.4 to 0.899 V, -40 to 125 C, 11.49 to 320 ps, 1.44 to 92.16 fF (median 0.62 V, 26.52 C, 71.33 ps, 13.72 fF); A1B0 at 99 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.669 V, 50 C, 12.64 ps, 8.437 fF) |
| MAJx2_ASAP7_75t_R | C->Y | rise_transition | A0B1 at 191 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.63 V, 50 C, 37.34 ps, 11.96 fF); A1B0 at 8 points: 0.613 to 0.9 V, -40 to 125 C, 111 to 320 ps, 1.44 to 19.16 fF (median 0.829 V, -15 C, 271.1 ps, 2.938 fF) |
| MAJx2_ASAP7_75t_R | C->Y | fall_transition | A1B0 at 148 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.603 V, 70.48 C, 28.5 ps, 16.62 fF); A0B1 at 51 points: 0.4 to 0.893 V, -40 to 125 C, 5.55 to 320 ps, 1.44 to 46.52 fF (median 0.69 V, 0 C, 111 ps, 6.412 fF) |
| MAJx3_ASAP7_75t_R | A->Y | cell_rise | B0C1 at 152 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.728 V, 75 C, 42.74 ps, 9.312 fF); B1C0 at 56 points: 0.4 to 0.701 V, -40 to 75 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.489 V, -15 C, 32.91 ps, 19.2 fF) |
| MAJx3_ASAP7_75t_R | A->Y | cell_fall | B1C0 at 115 points: 0.405 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.775 V, 25 C, 40.96 ps, 5.81 fF); B0C1 at 93 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.514 V, 60.34 C, 37.6 ps, 27.61 fF) |
| MAJx3_ASAP7_75t_R | A->Y | rise_transition | B1C0 at 179 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.682 V, 42.47 C, 42.1 ps, 8.122 fF); B0C1 at 29 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 27.61 to 92.16 fF (median 0.463 V, 50 C, 25.25 ps, 79.74 fF) |
| MAJx3_ASAP7_75t_R | A->Y | fall_transition | B0C1 at 194 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.669 V, 43.09 C, 37.52 ps, 9.698 fF); B1C0 at 14 points: 0.4 to 0.498 V, -40 to 125 C, 5 to 320 ps, 50.1 to 92.16 fF (median 0.405 V, 52.22 C, 136.3 ps, 88.41 fF) |
| MAJx3_ASAP7_75t_R | B->Y | cell_rise | A0C1 at 190 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.656 V, 50 C, 35.21 ps, 11.54 fF); A1C0 at 11 points: 0.4 to 0.523 V, -40 to 22.08 C, 30.51 to 320 ps, 1.44 to 92.16 fF (median 0.414 V, -40 C, 174.4 ps, 8.872 fF) |
| MAJx3_ASAP7_75t_R | B->Y | cell_fall | A1C0 at 188 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.659 V, 50 C, 33.75 ps, 10.55 fF); A0C1 at 13 points: 0.4 to 0.503 V, -40 to 125 C, 37.55 to 320 ps, 1.44 to 92.16 fF (median 0.414 V, 22.08 C, 174.4 ps, 28.71 fF) |
| MAJx3_ASAP7_75t_R | B->Y | rise_transition | A1C0 at 120 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.675 V, 25 C, 47.18 ps, 7.271 fF); A0C1 at 81 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.567 V, 72.06 C, 25.74 ps, 35.31 fF) |
| MAJx3_ASAP7_75t_R | B->Y | fall_transition | A0C1 at 164 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.659 V, 45.58 C, 38.5 ps, 9.807 fF); A1C0 at 37 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.485 V, 52.88 C, 51.7 ps, 40.16 fF) |
| MAJx3_ASAP7_75t_R | C->Y | cell_rise | A1B0 at 111 points: 0.4 to 0.898 V, -40 to 125 C, 9.086 to 320 ps, 1.44 to 92.16 fF (median 0.658 V, 25 C, 67.46 ps, 10.95 fF); A0B1 at 92 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.599 V, 71.79 C, 11.68 ps, 15.73 fF) |
| MAJx3_ASAP7_75t_R | C->Y | cell_fall | A1B0 at 102 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.656 V, 50 C, 12.55 ps, 9.573 fF); A0B1 at 101 points: 0.4 to 0.898 V, -40 to 125 C, 9.086 to 320 ps, 1.44 to 92.16 fF (median 0.625 V, 45.27 C, 76.28 ps, 13.55 fF) |
| MAJx3_ASAP7_75t_R | C->Y | rise_transition | A0B1 at 192 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.626 V, 50 C, 36.32 ps, 12.74 fF); A1B0 at 11 points: 0.698 to 0.9 V, -40 to 125 C, 158.5 to 320 ps, 1.44 to 88.41 fF (median 0.837 V, 15.26 C, 303.6 ps, 5.691 fF) |
| MAJx3_ASAP7_75t_R | C->Y | fall_transition | A1B0 at 142 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.599 V, 75 C, 33.01 ps, 11.32 fF); A0B1 at 61 points: 0.405 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.715 V, -15 C, 83.38 ps, 12.6 fF) |
| MAJIxp5_ASAP7_75t_L | B->Y | cell_rise | C0A1 at 204 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.647 V, 42.93 C, 42.01 ps, 2.816 fF); C1A0 at 4 points: 0.895 to 0.9 V, -40 to 125 C, 5 to 5.212 ps, 22.1 to 23.04 fF (median 0.897 V, 42.5 C, 5.106 ps, 22.57 fF) |
| MAJIxp5_ASAP7_75t_L | B->Y | cell_fall | C1A0 at 201 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.649 V, 44.32 C, 42.84 ps, 2.676 fF); C0A1 at 7 points: 0.533 to 0.9 V, -40 to 125 C, 5 to 24.42 ps, 20.1 to 23.04 fF (median 0.895 V, 25 C, 5.212 ps, 22.1 fF) |
| MAJIxp5_ASAP7_75t_L | B->Y | rise_transition | C0A1 at 153 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.644 V, 50 C, 45.15 ps, 1.58 fF); C1A0 at 55 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.676 V, 25 C, 27.81 ps, 14.64 fF) |
| MAJIxp5_ASAP7_75t_L | B->Y | fall_transition | C1A0 at 157 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.655 V, 50 C, 51.27 ps, 1.58 fF); C0A1 at 51 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 4.262 to 23.04 fF (median 0.639 V, 25 C, 20.4 ps, 16.47 fF) |
| MAJIxp5_ASAP7_75t_L | C->Y | cell_rise | B1A0 at 121 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.638 V, 35.13 C, 47.63 ps, 7.256 fF); B0A1 at 87 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.691 V, 50 C, 19.07 ps, 0.9811 fF) |
| MAJIxp5_ASAP7_75t_L | C->Y | cell_fall | B0A1 at 187 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.638 V, 25 C, 35.42 ps, 3.542 fF); B1A0 at 21 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 4.383 fF (median 0.732 V, 75 C, 231.1 ps, 0.6479 fF) |
| MAJIxp5_ASAP7_75t_L | C->Y | rise_transition | B0A1 at 162 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.638 V, 50 C, 42.73 ps, 1.672 fF); B1A0 at 46 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 8.129 to 23.04 fF (median 0.713 V, 0 C, 32.04 ps, 17.64 fF) |
| MAJIxp5_ASAP7_75t_L | C->Y | fall_transition | B1A0 at 156 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 22.1 fF (median 0.645 V, 50 C, 46.03 ps, 1.552 fF); B0A1 at 52 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 7.545 to 23.04 fF (median 0.68 V, 19.15 C, 24.52 ps, 17.64 fF) |
| MAJIxp5_ASAP7_75t_L | A->Y | cell_rise | B1C0 at 208 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.652 V, 42.82 C, 39.87 ps, 2.9 fF); B0C1 nowhere |
| MAJIxp5_ASAP7_75t_L | A->Y | cell_fall | B0C1 at 208 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.652 V, 42.82 C, 39.87 ps, 2.9 fF); B1C0 nowhere |
| MAJIxp5_ASAP7_75t_L | A->Y | rise_transition | B0C1 at 208 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.652 V, 42.82 C, 39.87 ps, 2.9 fF); B1C0 nowhere |
| MAJIxp5_ASAP7_75t_L | A->Y | fall_transition | B1C0 at 208 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.652 V, 42.82 C, 39.87 ps, 2.9 fF); B0C1 nowhere |
| MAJx2_ASAP7_75t_L | A->Y | cell_rise | B0C1 at 174 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.698 V, 50.1 C, 45.24 ps, 10.86 fF); B1C0 at 34 points: 0.4 to 0.643 V, -40 to 25 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.463 V, -22.71 C, 20.4 ps, 17.89 fF) |
| MAJx2_ASAP7_75t_L | A->Y | cell_fall | B1C0 at 141 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.719 V, 25 C, 36.03 ps, 5.542 fF); B0C1 at 67 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 4.006 to 92.16 fF (median 0.499 V, 75 C, 47.49 ps, 38.22 fF) |
| MAJx2_ASAP7_75t_L | A->Y | rise_transition | B1C0 at 159 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.678 V, 43.22 C, 43.05 ps, 6.305 fF); B0C1 at 49 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 18.47 to 92.16 fF (median 0.513 V, 39.37 C, 21.75 ps, 69.05 fF) |
| MAJx2_ASAP7_75t_L | A->Y | fall_transition | B0C1 at 183 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.67 V, 41.69 C, 42.76 ps, 8.621 fF); B1C0 at 25 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 46.19 to 92.16 fF (median 0.462 V, 50 C, 17.8 ps, 88.41 fF) |
| MAJx2_ASAP7_75t_L | B->Y | cell_rise | A0C1 at 207 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.652 V, 43.75 C, 40.15 ps, 11.72 fF); A1C0 at 1 points: 0.462 to 0.462 V, -40 to -40 C, 18.13 to 18.13 ps, 9.955 to 9.955 fF (median 0.462 V, -40 C, 18.13 ps, 9.955 fF) |
| MAJx2_ASAP7_75t_L | B->Y | cell_fall | A1C0 at 208 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.65 V, 42.78 C, 39.86 ps, 11.53 fF); A0C1 nowhere |
| MAJx2_ASAP7_75t_L | B->Y | rise_transition | A0C1 at 104 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.598 V, 74.27 C, 18.36 ps, 25.76 fF); A1C0 at 104 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.681 V, 25 C, 78.55 ps, 6.358 fF) |
| MAJx2_ASAP7_75t_L | B->Y | fall_transition | A0C1 at 156 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.654 V, 29.55 C, 50.27 ps, 8.709 fF); A1C0 at 52 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.633 V, 53.74 C, 16.89 ps, 62.33 fF) |
| MAJx2_ASAP7_75t_L | C->Y | cell_rise | A0B1 at 121 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.692 V, 75 C, 35.3 ps, 17.39 fF); A1B0 at 87 points: 0.4 to 0.898 V, -40 to 125 C, 5.212 to 320 ps, 1.44 to 92.16 fF (median 0.598 V, 0 C, 41.64 ps, 7.661 fF) |
| MAJx2_ASAP7_75t_L | C->Y | cell_fall | A1B0 at 135 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.703 V, 50 C, 22.63 ps, 11.4 fF); A0B1 at 73 points: 0.4 to 0.898 V, -40 to 125 C, 13.55 to 320 ps, 1.44 to 92.16 fF (median 0.571 V, 25 C, 48.83 ps, 13.69 fF) |
| MAJx2_ASAP7_75t_L | C->Y | rise_transition | A0B1 at 192 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.635 V, 43.4 C, 33.81 ps, 13.84 fF); A1B0 at 16 points: 0.571 to 0.9 V, -40 to 125 C, 173.8 to 320 ps, 1.44 to 16.91 fF (median 0.772 V, 34.26 C, 272.5 ps, 4.008 fF) |
| MAJx2_ASAP7_75t_L | C->Y | fall_transition | A1B0 at 185 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.634 V, 50 C, 32.9 ps, 13.26 fF); A0B1 at 23 points: 0.405 to 0.9 V, -40 to 100 C, 12.93 to 320 ps, 1.44 to 46.32 fF (median 0.728 V, -15 C, 226.9 ps, 6.889 fF) |
| MAJx3_ASAP7_75t_L | A->Y | cell_rise | B0C1 at 177 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.696 V, 50 C, 41.46 ps, 9.647 fF); B1C0 at 31 points: 0.4 to 0.6 V, -40 to 48.26 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.439 V, -26.37 C, 27.72 ps, 22.74 fF) |
| MAJx3_ASAP7_75t_L | A->Y | cell_fall | B1C0 at 158 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.711 V, 25 C, 37.11 ps, 6.683 fF); B0C1 at 50 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 5.156 to 92.16 fF (median 0.48 V, 75 C, 48.32 ps, 44.42 fF) |
| MAJx3_ASAP7_75t_L | A->Y | rise_transition | B1C0 at 186 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.681 V, 43.64 C, 40.67 ps, 8.899 fF); B0C1 at 22 points: 0.4 to 0.595 V, -40 to 125 C, 5 to 320 ps, 31.33 to 92.16 fF (median 0.42 V, 36.63 C, 25.8 ps, 82.49 fF) |
| MAJx3_ASAP7_75t_L | A->Y | fall_transition | B0C1 at 201 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.663 V, 45.45 C, 40.49 ps, 10.73 fF); B1C0 at 7 points: 0.4 to 0.405 V, -40 to 125 C, 5 to 320 ps, 88.41 to 92.16 fF (median 0.4 V, -40 C, 5.212 ps, 92.16 fF) |
| MAJx3_ASAP7_75t_L | B->Y | cell_rise | A0C1 at 207 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.652 V, 42.55 C, 38.88 ps, 11.56 fF); A1C0 at 1 points: 0.402 to 0.402 V, -15 to -15 C, 44.37 to 44.37 ps, 5.436 to 5.436 fF (median 0.402 V, -15 C, 44.37 ps, 5.436 fF) |
| MAJx3_ASAP7_75t_L | B->Y | cell_fall | A1C0 at 206 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.654 V, 37.22 C, 39.69 ps, 11.07 fF); A0C1 at 2 points: 0.402 to 0.406 V, 53.12 to 75 C, 34.33 to 76.81 ps, 22.03 to 86.97 fF (median 0.404 V, 64.06 C, 55.57 ps, 54.5 fF) |
| MAJx3_ASAP7_75t_L | B->Y | rise_transition | A1C0 at 112 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.662 V, 18.86 C, 59.82 ps, 10.27 fF); A0C1 at 96 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.631 V, 76.11 C, 19.96 ps, 17.4 fF) |
| MAJx3_ASAP7_75t_L | B->Y | fall_transition | A0C1 at 162 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.633 V, 36.7 C, 42.61 ps, 14.01 fF); A1C0 at 46 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.714 V, 50 C, 22.41 ps, 3.72 fF) |
| MAJx3_ASAP7_75t_L | C->Y | cell_rise | A0B1 at 114 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.698 V, 75 C, 54.75 ps, 16.9 fF); A1B0 at 94 points: 0.4 to 0.888 V, -40 to 125 C, 6.462 to 320 ps, 1.44 to 92.16 fF (median 0.613 V, 3.211 C, 35.66 ps, 9.548 fF) |
| MAJx3_ASAP7_75t_L | C->Y | cell_fall | A1B0 at 123 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.689 V, 50 C, 21.46 ps, 9.633 fF); A0B1 at 85 points: 0.4 to 0.896 V, -40 to 125 C, 9.844 to 320 ps, 1.44 to 92.16 fF (median 0.602 V, 25 C, 49.39 ps, 13.79 fF) |
| MAJx3_ASAP7_75t_L | C->Y | rise_transition | A0B1 at 196 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.634 V, 50 C, 34.22 ps, 12.12 fF); A1B0 at 12 points: 0.561 to 0.9 V, -40 to 50 C, 155.8 to 320 ps, 1.44 to 92.16 fF (median 0.786 V, -27.5 C, 280.8 ps, 6.93 fF) |
| MAJx3_ASAP7_75t_L | C->Y | fall_transition | A1B0 at 173 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.65 V, 50 C, 31.03 ps, 8.705 fF); A0B1 at 35 points: 0.454 to 0.9 V, -40 to 78.98 C, 9.124 to 320 ps, 2.931 to 92.16 fF (median 0.66 V, -15 C, 156.4 ps, 21.82 fF) |
| MAJIxp5_ASAP7_75t_SL | B->Y | cell_rise | C0A1 at 202 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.643 V, 46.64 C, 42.91 ps, 2.688 fF); C1A0 at 6 points: 0.568 to 0.9 V, -40 to 125 C, 5 to 9.656 ps, 18.39 to 23.04 fF (median 0.895 V, 27.57 C, 5.212 ps, 22.54 fF) |
| MAJIxp5_ASAP7_75t_SL | B->Y | cell_fall | C1A0 at 201 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.648 V, 50 C, 43.26 ps, 2.668 fF); C0A1 at 7 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 9.656 ps, 17.01 to 23.04 fF (median 0.791 V, -40 C, 5.212 ps, 22.97 fF) |
| MAJIxp5_ASAP7_75t_SL | B->Y | rise_transition | C0A1 at 151 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.635 V, 50 C, 46.6 ps, 1.829 fF); C1A0 at 57 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.683 V, 25 C, 29.04 ps, 13.83 fF) |
| MAJIxp5_ASAP7_75t_SL | B->Y | fall_transition | C1A0 at 163 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.663 V, 50 C, 55.09 ps, 1.678 fF); C0A1 at 45 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 5.48 to 23.04 fF (median 0.625 V, 25 C, 16.7 ps, 15.7 fF) |
| MAJIxp5_ASAP7_75t_SL | C->Y | cell_rise | B1A0 at 107 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.3753 to 23.04 fF (median 0.651 V, 25 C, 31.48 ps, 8.26 fF); B0A1 at 101 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.638 V, 50 C, 65.89 ps, 1.003 fF) |
| MAJIxp5_ASAP7_75t_SL | C->Y | cell_fall | B0A1 at 195 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.66 V, 40.84 C, 37.08 ps, 3.404 fF); B1A0 at 13 points: 0.4 to 0.8 V, -40 to 125 C, 5 to 320 ps, 0.36 to 1.797 fF (median 0.507 V, 75 C, 209.6 ps, 0.4936 fF) |
| MAJIxp5_ASAP7_75t_SL | C->Y | rise_transition | B0A1 at 165 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.629 V, 50 C, 42.71 ps, 1.755 fF); B1A0 at 43 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 7.684 to 23.04 fF (median 0.718 V, 0 C, 30.52 ps, 17.78 fF) |
| MAJIxp5_ASAP7_75t_SL | C->Y | fall_transition | B1A0 at 158 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.639 V, 50 C, 44.01 ps, 1.599 fF); B0A1 at 50 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 7.684 to 23.04 fF (median 0.682 V, 24.34 C, 27.68 ps, 17.72 fF) |
| MAJIxp5_ASAP7_75t_SL | A->Y | cell_rise | B1C0 at 208 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.649 V, 42.75 C, 39.82 ps, 2.893 fF); B0C1 nowhere |
| MAJIxp5_ASAP7_75t_SL | A->Y | cell_fall | B0C1 at 206 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.648 V, 44.81 C, 39.05 ps, 2.973 fF); B1C0 at 2 points: 0.895 to 0.9 V, -40 to -40 C, 307 to 320 ps, 0.36 to 0.3753 fF (median 0.897 V, -40 C, 313.5 ps, 0.3676 fF) |
| MAJIxp5_ASAP7_75t_SL | A->Y | rise_transition | B0C1 at 208 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.649 V, 42.75 C, 39.82 ps, 2.893 fF); B1C0 nowhere |
| MAJIxp5_ASAP7_75t_SL | A->Y | fall_transition | B1C0 at 208 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 0.36 to 23.04 fF (median 0.649 V, 42.75 C, 39.82 ps, 2.893 fF); B0C1 nowhere |
| MAJx2_ASAP7_75t_SL | A->Y | cell_rise | B0C1 at 192 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.664 V, 50 C, 39.29 ps, 9.801 fF); B1C0 at 16 points: 0.4 to 0.9 V, -40 to -15 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.428 V, -40 C, 121.6 ps, 56.58 fF) |
| MAJx2_ASAP7_75t_SL | A->Y | cell_fall | B1C0 at 153 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.685 V, 25 C, 31.09 ps, 6.117 fF); B0C1 at 55 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 7.521 to 92.16 fF (median 0.512 V, 62.17 C, 92.53 ps, 50.28 fF) |
| MAJx2_ASAP7_75t_SL | A->Y | rise_transition | B1C0 at 179 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.666 V, 50 C, 44.29 ps, 8.18 fF); B0C1 at 29 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 36.17 to 92.16 fF (median 0.512 V, 0 C, 22.14 ps, 73.37 fF) |
| MAJx2_ASAP7_75t_SL | A->Y | fall_transition | B0C1 at 198 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.664 V, 49.82 C, 41.34 ps, 10.06 fF); B1C0 at 10 points: 0.4 to 0.599 V, -40 to 125 C, 5 to 320 ps, 74.3 to 92.16 fF (median 0.411 V, -20 C, 28.41 ps, 88.41 fF) |
| MAJx2_ASAP7_75t_SL | B->Y | cell_rise | A0C1 at 208 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.651 V, 41.98 C, 39.64 ps, 11.56 fF); A1C0 nowhere |
| MAJx2_ASAP7_75t_SL | B->Y | cell_fall | A1C0 at 208 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.651 V, 41.98 C, 39.64 ps, 11.56 fF); A0C1 nowhere |
| MAJx2_ASAP7_75t_SL | B->Y | rise_transition | A1C0 at 108 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.664 V, 25 C, 99.68 ps, 8.714 fF); A0C1 at 100 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.638 V, 71.3 C, 13.09 ps, 19 fF) |
| MAJx2_ASAP7_75t_SL | B->Y | fall_transition | A0C1 at 152 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.658 V, 25 C, 68.73 ps, 10.91 fF); A1C0 at 56 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.638 V, 73.75 C, 11.09 ps, 31.62 fF) |
| MAJx2_ASAP7_75t_SL | C->Y | cell_rise | A0B1 at 151 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.656 V, 60.64 C, 41.32 ps, 15.19 fF); A1B0 at 57 points: 0.4 to 0.9 V, -40 to 125 C, 7.388 to 320 ps, 1.44 to 92.16 fF (median 0.638 V, 0 C, 36.71 ps, 7.067 fF) |
| MAJx2_ASAP7_75t_SL | C->Y | cell_fall | A1B0 at 170 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.665 V, 51.08 C, 46.68 ps, 11.15 fF); A0B1 at 38 points: 0.4 to 0.9 V, -40 to 75 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.551 V, -2.168 C, 28.8 ps, 12.24 fF) |
| MAJx2_ASAP7_75t_SL | C->Y | rise_transition | A0B1 at 198 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.654 V, 50 C, 35.29 ps, 12.69 fF); A1B0 at 10 points: 0.4 to 0.782 V, -40 to 75 C, 208.5 to 320 ps, 1.44 to 18.42 fF (median 0.631 V, -15 C, 267.5 ps, 5.212 fF) |
| MAJx2_ASAP7_75t_SL | C->Y | fall_transition | A1B0 at 199 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.659 V, 50 C, 36.22 ps, 12.45 fF); A0B1 at 9 points: 0.4 to 0.694 V, -40 to 0 C, 161.6 to 320 ps, 1.44 to 18.42 fF (median 0.573 V, -15 C, 246.7 ps, 5.995 fF) |
| MAJx3_ASAP7_75t_SL | A->Y | cell_rise | B0C1 at 195 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.659 V, 50 C, 40.06 ps, 10.14 fF); B1C0 at 13 points: 0.4 to 0.9 V, -40 to 0 C, 5 to 320 ps, 9.374 to 92.16 fF (median 0.45 V, -40 C, 18.83 ps, 44 fF) |
| MAJx3_ASAP7_75t_SL | A->Y | cell_fall | B1C0 at 167 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.673 V, 25 C, 34.3 ps, 7.083 fF); B0C1 at 41 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 15.14 to 92.16 fF (median 0.506 V, 75 C, 78.51 ps, 60.53 fF) |
| MAJx3_ASAP7_75t_SL | A->Y | rise_transition | B1C0 at 199 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.66 V, 48.1 C, 40.06 ps, 10.52 fF); B0C1 at 9 points: 0.4 to 0.506 V, -40 to 62.4 C, 5 to 320 ps, 57.89 to 92.16 fF (median 0.405 V, -15 C, 27.83 ps, 88.41 fF) |
| MAJx3_ASAP7_75t_SL | A->Y | fall_transition | B0C1 at 208 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.65 V, 41.59 C, 39.48 ps, 11.62 fF); B1C0 nowhere |
| MAJx3_ASAP7_75t_SL | B->Y | cell_rise | A0C1 at 208 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.65 V, 43.56 C, 39.78 ps, 11.56 fF); A1C0 nowhere |
| MAJx3_ASAP7_75t_SL | B->Y | cell_fall | A1C0 at 208 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.65 V, 43.56 C, 39.78 ps, 11.56 fF); A0C1 nowhere |
| MAJx3_ASAP7_75t_SL | B->Y | rise_transition | A1C0 at 106 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.662 V, 25 C, 74.74 ps, 12.49 fF); A0C1 at 102 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.617 V, 64.81 C, 16.09 ps, 8.227 fF) |
| MAJx3_ASAP7_75t_SL | B->Y | fall_transition | A0C1 at 150 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.643 V, 25 C, 66.03 ps, 16.25 fF); A1C0 at 58 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.659 V, 75 C, 11.72 ps, 3.465 fF) |
| MAJx3_ASAP7_75t_SL | C->Y | cell_rise | A0B1 at 141 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.643 V, 65.99 C, 47.03 ps, 14.19 fF); A1B0 at 67 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.654 V, -13.9 C, 31.61 ps, 6.938 fF) |
| MAJx3_ASAP7_75t_SL | C->Y | cell_fall | A1B0 at 151 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.66 V, 52.42 C, 55.7 ps, 11.17 fF); A0B1 at 57 points: 0.4 to 0.9 V, -40 to 100 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.622 V, 0 C, 25.54 ps, 12.73 fF) |
| MAJx3_ASAP7_75t_SL | C->Y | rise_transition | A0B1 at 202 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.648 V, 50 C, 37.73 ps, 12.37 fF); A1B0 at 6 points: 0.455 to 0.826 V, -40 to 25 C, 155.2 to 310.9 ps, 2.371 to 36.95 fF (median 0.677 V, -8.564 C, 256.8 ps, 7.968 fF) |
| MAJx3_ASAP7_75t_SL | C->Y | fall_transition | A1B0 at 199 points: 0.4 to 0.9 V, -40 to 125 C, 5 to 320 ps, 1.44 to 92.16 fF (median 0.648 V, 50 C, 35.78 ps, 10.74 fF); A0B1 at 9 points: 0.455 to 0.9 V, -40 to 0 C, 89.86 to 320 ps, 9.859 to 92.16 fF (median 0.656 V, -34.24 C, 248.5 ps, 58.01 fF) |

## Operating points and dips

A run (one point on one side state) whose plain start fails (no operating point, an output more than 10 % of the supply off its rail, or a source past 1 mA) goes through its cell's start aids in a fixed order; one that no aid starts stays failed. A run of a file of format version 1 records only the warm start, as aid warm with the temperature that it came from. Failed runs are those of the fitted points, playback and the fine-step check. Pins with neither are not listed.

| cell | pin | failed runs | runs started by an aid | aids | runs that no aid started |
|---|---|---|---|---|---|
| BUFx2_ASAP7_75t_L | A | 1 | 0 | - | 0 |
| AOI22xp33_ASAP7_75t_R | A1 | 0 | 2 | warm 25 2 | 0 |
| AOI22xp33_ASAP7_75t_R | A2 | 2 | 1 | warm 25 1 | 2 |
| AOI22xp33_ASAP7_75t_R | B1 | 0 | 1 | warm 25 1 | 0 |
| AOI22xp5_ASAP7_75t_R | A1 | 1 | 0 | - | 0 |
| AOI22x1_ASAP7_75t_R | B2 | 10 | 24 | warm 25 24 | 9 |
| AOI22x1_ASAP7_75t_R | B1 | 38 | 31 | warm 25 31 | 38 |
| AOI22x1_ASAP7_75t_R | A2 | 20 | 34 | warm 25 34 | 18 |
| AOI22x1_ASAP7_75t_R | A1 | 36 | 34 | warm 25 34 | 35 |
| XOR2x1_ASAP7_75t_R | A | 1 | 0 | - | 0 |
| XOR2x2_ASAP7_75t_R | B | 0 | 1 | warm 25 1 | 0 |
| XOR2x2_ASAP7_75t_R | A | 0 | 1 | warm 25 1 | 0 |
| MAJx2_ASAP7_75t_R | B | 12 | 6 | warm 125 1, warm 25 5 | 12 |
| MAJx2_ASAP7_75t_R | C | 21 | 5 | warm 25 3, warm 75 2 | 21 |
| MAJx3_ASAP7_75t_R | B | 17 | 14 | warm 125 3, warm 25 10, warm 75 1 | 17 |
| MAJx3_ASAP7_75t_R | C | 9 | 8 | warm 25 6, warm 75 2 | 9 |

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
| AOI22xp33_ASAP7_75t_R | ss | baseline `baselines/full/ss/R/AOI22xp33_ASAP7_75t_R.npz` | full on ss at 066a1c5e8b84, 2026-12-21 21:19 UTC | 066a1c5e8b84 | deck, measure |
| AOI22xp5_ASAP7_75t_R | ss | baseline `baselines/full/ss/R/AOI22xp5_ASAP7_75t_R.npz` | full AOI22 family on ss at 7209d7b, 2026-12-21 | 7209d7bb42ba | deck, measure |
| AOI22x1_ASAP7_75t_R | ss | baseline `baselines/full/ss/R/AOI22x1_ASAP7_75t_R.npz` | full on ss at 066a1c5e8b84, 2026-12-21 21:19 UTC | 066a1c5e8b84 | deck, measure |
| AOI22xp33_ASAP7_75t_L | ss | baseline `baselines/full/ss/L/AOI22xp33_ASAP7_75t_L.npz` | full AOI22 family on ss at 7209d7b, 2026-12-21 | 7209d7bb42ba | deck, measure |
| AOI22xp5_ASAP7_75t_L | ss | baseline `baselines/full/ss/L/AOI22xp5_ASAP7_75t_L.npz` | full AOI22 family on ss at 7209d7b, 2026-12-21 | 7209d7bb42ba | deck, measure |
| AOI22x1_ASAP7_75t_L | ss | baseline `baselines/full/ss/L/AOI22x1_ASAP7_75t_L.npz` | full AOI22 family on ss at 7209d7b, 2026-12-21 | 7209d7bb42ba | deck, measure |
| AOI22xp33_ASAP7_75t_SL | ss | baseline `baselines/full/ss/SL/AOI22xp33_ASAP7_75t_SL.npz` | full AOI22 family on ss at 7209d7b, 2026-12-21 | 7209d7bb42ba | deck, measure |
| AOI22xp5_ASAP7_75t_SL | ss | baseline `baselines/full/ss/SL/AOI22xp5_ASAP7_75t_SL.npz` | full AOI22 family on ss at 7209d7b, 2026-12-21 | 7209d7bb42ba | deck, measure |
| AOI22x1_ASAP7_75t_SL | ss | baseline `baselines/full/ss/SL/AOI22x1_ASAP7_75t_SL.npz` | full AOI22 family on ss at 7209d7b, 2026-12-21 | 7209d7bb42ba | deck, measure |
| XOR2xp5_ASAP7_75t_R | ss | baseline `baselines/full/ss/R/XOR2xp5_ASAP7_75t_R.npz` | full on ss at 5581db3925ae, 2026-12-22 02:56 UTC | 5581db3925ae | deck, measure |
| XOR2x1_ASAP7_75t_R | ss | baseline `baselines/full/ss/R/XOR2x1_ASAP7_75t_R.npz` | full on ss at 5581db3925ae, 2026-12-22 02:56 UTC | 5581db3925ae | deck, measure |
| XOR2x2_ASAP7_75t_R | ss | baseline `baselines/full/ss/R/XOR2x2_ASAP7_75t_R.npz` | full on ss at 5581db3925ae, 2026-12-22 02:56 UTC | 5581db3925ae | deck, measure |
| XOR2xp5_ASAP7_75t_L | ss | baseline `baselines/full/ss/L/XOR2xp5_ASAP7_75t_L.npz` | full on ss at 5581db3925ae, 2026-12-22 02:56 UTC | 5581db3925ae | deck, measure |
| XOR2x1_ASAP7_75t_L | ss | baseline `baselines/full/ss/L/XOR2x1_ASAP7_75t_L.npz` | full on ss at 5581db3925ae, 2026-12-22 02:56 UTC | 5581db3925ae | deck, measure |
| XOR2x2_ASAP7_75t_L | ss | baseline `baselines/full/ss/L/XOR2x2_ASAP7_75t_L.npz` | full on ss at 5581db3925ae, 2026-12-22 02:56 UTC | 5581db3925ae | deck, measure |
| XOR2xp5_ASAP7_75t_SL | ss | baseline `baselines/full/ss/SL/XOR2xp5_ASAP7_75t_SL.npz` | full XOR2xp5 SL and MAJIxp5 R on ss at 668baaa, 2026-12-21 | 668baaa1aeb1 | deck, measure |
| XOR2x1_ASAP7_75t_SL | ss | baseline `baselines/full/ss/SL/XOR2x1_ASAP7_75t_SL.npz` | full on ss at 5581db3925ae, 2026-12-22 02:56 UTC | 5581db3925ae | deck, measure |
| XOR2x2_ASAP7_75t_SL | ss | baseline `baselines/full/ss/SL/XOR2x2_ASAP7_75t_SL.npz` | full on ss at 5581db3925ae, 2026-12-22 02:56 UTC | 5581db3925ae | deck, measure |
| MAJIxp5_ASAP7_75t_R | ss | baseline `baselines/full/ss/R/MAJIxp5_ASAP7_75t_R.npz` | full XOR2xp5 SL and MAJIxp5 R on ss at 668baaa, 2026-12-21 | 668baaa1aeb1 | deck, measure |
| MAJx2_ASAP7_75t_R | ss | baseline `baselines/full/ss/R/MAJx2_ASAP7_75t_R.npz` | full on ss at 7979a52812c1, 2026-12-22 07:15 UTC | 7979a52812c1 | deck, measure |
| MAJx3_ASAP7_75t_R | ss | baseline `baselines/full/ss/R/MAJx3_ASAP7_75t_R.npz` | full on ss at 7979a52812c1, 2026-12-22 07:15 UTC | 7979a52812c1 | deck, measure |
| MAJIxp5_ASAP7_75t_L | ss | baseline `baselines/full/ss/L/MAJIxp5_ASAP7_75t_L.npz` | full on ss at 7979a52812c1, 2026-12-22 07:15 UTC | 7979a52812c1 | deck, measure |
| MAJx2_ASAP7_75t_L | ss | baseline `baselines/full/ss/L/MAJx2_ASAP7_75t_L.npz` | full on ss at 7979a52812c1, 2026-12-22 07:15 UTC | 7979a52812c1 | deck, measure |
| MAJx3_ASAP7_75t_L | ss | baseline `baselines/full/ss/L/MAJx3_ASAP7_75t_L.npz` | full on ss at 7979a52812c1, 2026-12-22 07:15 UTC | 7979a52812c1 | deck, measure |
| MAJIxp5_ASAP7_75t_SL | ss | baseline `baselines/full/ss/SL/MAJIxp5_ASAP7_75t_SL.npz` | full on ss at 7979a52812c1, 2026-12-22 07:15 UTC | 7979a52812c1 | deck, measure |
| MAJx2_ASAP7_75t_SL | ss | baseline `baselines/full/ss/SL/MAJx2_ASAP7_75t_SL.npz` | full on ss at 7979a52812c1, 2026-12-22 07:15 UTC | 7979a52812c1 | deck, measure |
| MAJx3_ASAP7_75t_SL | ss | baseline `baselines/full/ss/SL/MAJx3_ASAP7_75t_SL.npz` | full on ss at 7979a52812c1, 2026-12-22 07:15 UTC | 7979a52812c1 | deck, measure |
