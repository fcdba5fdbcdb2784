# Failed points of the full set run again, tt

Made by `cornerwatch replay` in replay through the start ladder at d157861. Each point that a cell's surfaces record as failed is run again on every side state of its pin, where a run whose plain start fails goes through its cell's start aids in turn, and played back against those surfaces, in bound units (1.0 is 5 % or 2 ps, whichever is larger). A recorded failed run is one side state at one point; its outcome now is the plain start, the aid that started it, or failed with its last reason (listed below the table).

| cell | pin | points | recorded failed runs | now started by | still failed | points with a failed run | worst | at | surfaces of |
|---|---|---|---|---|---|---|---|---|---|
| FAx1_ASAP7_75t_R | A | 60 | 105 | klu 22 | 83 | 53 | 0.24 | A->CON cell_rise at 0.404 V, -35.04 C, 144.6 ps, 4.675 fF | full on tt at 7979a52812c1, 2026-12-22 09:26 UTC |
| FAx1_ASAP7_75t_R | B | 110 | 175 | dc 1, klu 37 | 137 | 90 | 0.31 | B->SN:neg cell_fall at 0.641 V, -29.06 C, 320 ps, 0.7375 fF | full on tt at 7979a52812c1, 2026-12-22 09:26 UTC |
| FAx1_ASAP7_75t_R | CI | 86 | 128 | klu 21 | 107 | 69 | 0.23 | CI->SN:neg fall_transition at 0.467 V, -27.6 C, 24.98 ps, 44.73 fF | full on tt at 7979a52812c1, 2026-12-22 09:26 UTC |
| AOI22x1_ASAP7_75t_R | B1 | 2 | 2 | klu+shunt 1, warm 75 1 | 0 | 0 | 0.13 | B1->Y cell_fall at 0.423 V, -40 C, 70.26 ps, 3.493 fF | full on tt at 066a1c5e8b84, 2026-12-21 21:13 UTC |
| AOI22x1_ASAP7_75t_R | A2 | 3 | 3 | warm 25 1, warm 75 2 | 0 | 0 | 0.09 | A2->Y fall_transition at 0.512 V, -40 C, 316 ps, 27.72 fF | full on tt at 066a1c5e8b84, 2026-12-21 21:13 UTC |
| AOI22x1_ASAP7_75t_R | A1 | 8 | 8 | klu+shunt 2, warm 125 1, warm 75 5 | 0 | 0 | 0.52 | A1->Y rise_transition at 0.4 V, -40 C, 100.3 ps, 0.7211 fF | full on tt at 066a1c5e8b84, 2026-12-21 21:13 UTC |
| AOI22x1_ASAP7_75t_R | B2 | 2 | 2 | klu+shunt 1, warm 125 1 | 0 | 0 | 0.03 | B2->Y rise_transition at 0.517 V, -39.95 C, 5.586 ps, 34.37 fF | full on tt at 066a1c5e8b84, 2026-12-21 21:13 UTC |
| NAND2xp5_ASAP7_75t_R | B | 1 | 1 | warm 75 1 | 0 | 0 | 0.01 | B->Y cell_rise at 0.594 V, 25 C, 123 ps, 0.5404 fF | full on tt at 2d8d10c59edc, 2026-12-21 05:16 UTC |
| XOR2xp5_ASAP7_75t_SL | A | 1 | 1 | warm 25 1 | 0 | 0 | 0.02 | A->Y:pos cell_rise at 0.831 V, 0 C, 54.73 ps, 1.057 fF | full XOR2xp5 SL and MAJIxp5 R on tt at 668baaa, 2026-12-21 |

## Recorded failed runs that still fail

| cell | pin | side state | at | last reason |
|---|---|---|---|---|
| FAx1_ASAP7_75t_R | A | B0CI0 | 0.4 V, -40 C, 5 ps, 0.72 fF | dc: operating point failed or lies outside the rails: the DC continuation stopped at 0.032 V |
| FAx1_ASAP7_75t_R | A | B0CI0 | 0.4 V, -40 C, 5 ps, 46.08 fF | dc: operating point failed or lies outside the rails: the DC continuation stopped at 0.032 V |
| FAx1_ASAP7_75t_R | A | B0CI0 | 0.4 V, -40 C, 320 ps, 0.72 fF | dc: operating point failed or lies outside the rails: the DC continuation stopped at 0.032 V |
| FAx1_ASAP7_75t_R | A | B0CI0 | 0.4 V, -40 C, 320 ps, 46.08 fF | dc: operating point failed or lies outside the rails: the DC continuation stopped at 0.032 V |
| FAx1_ASAP7_75t_R | A | B0CI0 | 0.4004 V, -30.62 C, 11.62 ps, 1.254 fF | dc: operating point failed or lies outside the rails: the DC continuation stopped at 0.02402 V |
| FAx1_ASAP7_75t_R | A | B0CI0 | 0.4014 V, -27.5 C, 29.12 ps, 35.04 fF | dc: operating point failed or lies outside the rails: the DC continuation stopped at 0.008028 V |
| FAx1_ASAP7_75t_R | A | B0CI0 | 0.405 V, -40 C, 5.212 ps, 0.7506 fF | dc: operating point failed or lies outside the rails: the DC continuation stopped at 0.0567 V |
| FAx1_ASAP7_75t_R | A | B0CI0 | 0.405 V, -40 C, 5.212 ps, 44.2 fF | dc: operating point failed or lies outside the rails: the DC continuation stopped at 0.0567 V |
| FAx1_ASAP7_75t_R | A | B0CI0 | 0.405 V, -40 C, 307 ps, 0.7506 fF | dc: operating point failed or lies outside the rails: the DC continuation stopped at 0.0567 V |
| FAx1_ASAP7_75t_R | A | B0CI0 | 0.405 V, -40 C, 307 ps, 44.2 fF | dc: operating point failed or lies outside the rails: the DC continuation stopped at 0.0567 V |
| FAx1_ASAP7_75t_R | A | B0CI0 | 0.4181 V, -27.5 C, 299.6 ps, 0.7247 fF | dc: operating point failed or lies outside the rails: the DC continuation stopped at 0.01672 V |
| FAx1_ASAP7_75t_R | A | B0CI0 | 0.4299 V, -40 C, 192.3 ps, 1.394 fF | dc: operating point failed or lies outside the rails: the DC continuation stopped at 0.0344 V |
| FAx1_ASAP7_75t_R | A | B0CI0 | 0.4586 V, -40 C, 12.17 ps, 2.721 fF | dc: operating point failed or lies outside the rails: the DC continuation stopped at 0.04586 V |
| FAx1_ASAP7_75t_R | A | B0CI0 | 0.4686 V, -40 C, 17.65 ps, 16.59 fF | dc: operating point failed or lies outside the rails: the DC continuation stopped at 0.02812 V |
| FAx1_ASAP7_75t_R | A | B0CI0 | 0.4698 V, -33.75 C, 305.9 ps, 46.05 fF | dc: operating point failed or lies outside the rails: the DC continuation stopped at 0.01879 V |
| FAx1_ASAP7_75t_R | A | B0CI0 | 0.4968 V, -40 C, 62.82 ps, 14.4 fF | dc: operating point failed or lies outside the rails: the DC continuation stopped at 0.04968 V |
| FAx1_ASAP7_75t_R | A | B0CI0 | 0.5397 V, -33.75 C, 67.95 ps, 0.7896 fF | dc: operating point failed or lies outside the rails: the DC continuation stopped at 0.02159 V |
| FAx1_ASAP7_75t_R | A | B0CI0 | 0.5419 V, -40 C, 29.24 ps, 5.274 fF | dc: operating point failed or lies outside the rails: the DC continuation stopped at 0.03251 V |
| FAx1_ASAP7_75t_R | A | B0CI0 | 0.5759 V, -40 C, 104 ps, 0.7674 fF | dc: operating point failed or lies outside the rails: the DC continuation stopped at 0.04607 V |
| FAx1_ASAP7_75t_R | A | B0CI0 | 0.597 V, -40 C, 116.4 ps, 7.859 fF | dc: operating point failed or lies outside the rails: the DC continuation stopped at 0.03582 V |
| FAx1_ASAP7_75t_R | A | B0CI0 | 0.6031 V, -34.7 C, 5.917 ps, 44.15 fF | dc: operating point failed or lies outside the rails: the DC continuation stopped at 0.04825 V |
| FAx1_ASAP7_75t_R | A | B0CI0 | 0.6314 V, -40 C, 7.366 ps, 32.42 fF | dc: operating point failed or lies outside the rails: the DC continuation stopped at 0.05051 V |
| FAx1_ASAP7_75t_R | A | B0CI0 | 0.6711 V, -40 C, 5.24 ps, 15.79 fF | dc: operating point failed or lies outside the rails: the DC continuation stopped at 0.04026 V |
| FAx1_ASAP7_75t_R | A | B0CI0 | 0.6976 V, -40 C, 157.9 ps, 18.38 fF | dc: operating point failed or lies outside the rails: the DC continuation stopped at 0.05581 V |
| FAx1_ASAP7_75t_R | A | B0CI0 | 0.7256 V, -40 C, 87.12 ps, 2.991 fF | dc: operating point failed or lies outside the rails: the DC continuation stopped at 0.05805 V |
| FAx1_ASAP7_75t_R | A | B0CI0 | 0.7517 V, -40 C, 36.01 ps, 1.542 fF | dc: operating point failed or lies outside the rails: the DC continuation stopped at 0.0451 V |
| FAx1_ASAP7_75t_R | A | B0CI0 | 0.8008 V, -40 C, 51 ps, 33.39 fF | dc: operating point failed or lies outside the rails: the DC continuation stopped at 0.06407 V |
| FAx1_ASAP7_75t_R | A | B0CI0 | 0.8367 V, -40 C, 21.08 ps, 8.145 fF | dc: operating point failed or lies outside the rails: the DC continuation stopped at 0.0502 V |
| FAx1_ASAP7_75t_R | A | B0CI0 | 0.84 V, -40 C, 8.97 ps, 0.7886 fF | dc: operating point failed or lies outside the rails: the DC continuation stopped at 0.0504 V |
| FAx1_ASAP7_75t_R | A | B0CI0 | 0.8435 V, -27.89 C, 277.5 ps, 42.6 fF | dc: operating point failed or lies outside the rails: the DC continuation stopped at 0.01687 V |
| FAx1_ASAP7_75t_R | A | B0CI0 | 0.8763 V, -40 C, 270.2 ps, 5.475 fF | dc: operating point failed or lies outside the rails: the DC continuation stopped at 0.03505 V |
| FAx1_ASAP7_75t_R | A | B0CI0 | 0.891 V, -27.89 C, 44.65 ps, 1.378 fF | dc: operating point failed or lies outside the rails: the DC continuation stopped at 0.01782 V |
| FAx1_ASAP7_75t_R | A | B0CI0 | 0.895 V, -40 C, 5.212 ps, 0.7506 fF | dc: operating point failed or lies outside the rails: the DC continuation stopped at 0.0358 V |
| FAx1_ASAP7_75t_R | A | B0CI0 | 0.895 V, -40 C, 5.212 ps, 44.2 fF | dc: operating point failed or lies outside the rails: the DC continuation stopped at 0.0358 V |
| FAx1_ASAP7_75t_R | A | B0CI0 | 0.895 V, -40 C, 307 ps, 0.7506 fF | dc: operating point failed or lies outside the rails: the DC continuation stopped at 0.0358 V |
| FAx1_ASAP7_75t_R | A | B0CI0 | 0.895 V, -40 C, 307 ps, 44.2 fF | dc: operating point failed or lies outside the rails: the DC continuation stopped at 0.0358 V |
| FAx1_ASAP7_75t_R | A | B0CI0 | 0.8951 V, -30.89 C, 58.87 ps, 1.431 fF | dc: operating point failed or lies outside the rails: the DC continuation stopped at 0.0179 V |
| FAx1_ASAP7_75t_R | A | B0CI0 | 0.8989 V, -27.5 C, 57.57 ps, 0.7699 fF | dc: operating point failed or lies outside the rails: the DC continuation stopped at 0.01798 V |
| FAx1_ASAP7_75t_R | A | B0CI0 | 0.9 V, -40 C, 5 ps, 0.72 fF | dc: operating point failed or lies outside the rails: the DC continuation stopped at 0.054 V |
| FAx1_ASAP7_75t_R | A | B0CI0 | 0.9 V, -40 C, 5 ps, 46.08 fF | dc: operating point failed or lies outside the rails: the DC continuation stopped at 0.054 V |
| FAx1_ASAP7_75t_R | A | B0CI0 | 0.9 V, -40 C, 320 ps, 0.72 fF | dc: operating point failed or lies outside the rails: the DC continuation stopped at 0.054 V |
| FAx1_ASAP7_75t_R | A | B0CI0 | 0.9 V, -40 C, 320 ps, 46.08 fF | dc: operating point failed or lies outside the rails: the DC continuation stopped at 0.054 V |
| FAx1_ASAP7_75t_R | A | B1CI0 | 0.5419 V, -40 C, 29.24 ps, 5.274 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | A | B1CI0 | 0.8763 V, -40 C, 270.2 ps, 5.475 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | A | B1CI1 | 0.4 V, -40 C, 5 ps, 0.72 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | A | B1CI1 | 0.4 V, -40 C, 5 ps, 46.08 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | A | B1CI1 | 0.4 V, -40 C, 320 ps, 0.72 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | A | B1CI1 | 0.4 V, -40 C, 320 ps, 46.08 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | A | B1CI1 | 0.4003 V, -29.06 C, 81.43 ps, 31.47 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | A | B1CI1 | 0.4004 V, -30.62 C, 11.62 ps, 1.254 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | A | B1CI1 | 0.4024 V, -30.62 C, 5.003 ps, 0.9823 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | A | B1CI1 | 0.4043 V, -35.04 C, 144.6 ps, 4.675 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | A | B1CI1 | 0.405 V, -40 C, 5.212 ps, 0.7506 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | A | B1CI1 | 0.405 V, -40 C, 5.212 ps, 44.2 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | A | B1CI1 | 0.405 V, -40 C, 307 ps, 0.7506 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | A | B1CI1 | 0.405 V, -40 C, 307 ps, 44.2 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | A | B1CI1 | 0.4171 V, -27.11 C, 140.5 ps, 0.7523 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | A | B1CI1 | 0.4299 V, -40 C, 192.3 ps, 1.394 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | A | B1CI1 | 0.442 V, -23.59 C, 205.8 ps, 35.56 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | A | B1CI1 | 0.4564 V, -25.16 C, 48.83 ps, 13.22 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | A | B1CI1 | 0.4586 V, -40 C, 12.17 ps, 2.721 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | A | B1CI1 | 0.4603 V, -33.75 C, 5.073 ps, 2.727 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | A | B1CI1 | 0.4686 V, -40 C, 17.65 ps, 16.59 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | A | B1CI1 | 0.4698 V, -33.75 C, 305.9 ps, 46.05 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | A | B1CI1 | 0.4968 V, -40 C, 62.82 ps, 14.4 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | A | B1CI1 | 0.6976 V, -40 C, 157.9 ps, 18.38 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | A | B1CI1 | 0.7256 V, -40 C, 87.12 ps, 2.991 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | A | B1CI1 | 0.7517 V, -40 C, 36.01 ps, 1.542 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | A | B1CI1 | 0.8 V, -28.28 C, 11.48 ps, 1.468 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | A | B1CI1 | 0.8008 V, -40 C, 51 ps, 33.39 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | A | B1CI1 | 0.8367 V, -40 C, 21.08 ps, 8.145 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | A | B1CI1 | 0.8373 V, -25.94 C, 67.62 ps, 39.58 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | A | B1CI1 | 0.84 V, -40 C, 8.97 ps, 0.7886 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | A | B1CI1 | 0.8702 V, -27.5 C, 285.7 ps, 37.34 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | A | B1CI1 | 0.8763 V, -40 C, 270.2 ps, 5.475 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | A | B1CI1 | 0.891 V, -27.89 C, 44.65 ps, 1.378 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | A | B1CI1 | 0.895 V, -40 C, 5.212 ps, 0.7506 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | A | B1CI1 | 0.895 V, -40 C, 5.212 ps, 44.2 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | A | B1CI1 | 0.895 V, -40 C, 307 ps, 0.7506 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | A | B1CI1 | 0.895 V, -40 C, 307 ps, 44.2 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | A | B1CI1 | 0.8982 V, -28.87 C, 62.15 ps, 2.844 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | A | B1CI1 | 0.9 V, -40 C, 5 ps, 46.08 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | A | B1CI1 | 0.9 V, -40 C, 320 ps, 46.08 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | B | A0CI0 | 0.4 V, -40 C, 5 ps, 0.72 fF | dc: operating point failed or lies outside the rails: the DC continuation stopped at 0.088 V |
| FAx1_ASAP7_75t_R | B | A0CI0 | 0.4 V, -40 C, 5 ps, 46.08 fF | dc: operating point failed or lies outside the rails: the DC continuation stopped at 0.088 V |
| FAx1_ASAP7_75t_R | B | A0CI0 | 0.4 V, -40 C, 320 ps, 0.72 fF | dc: operating point failed or lies outside the rails: the DC continuation stopped at 0.088 V |
| FAx1_ASAP7_75t_R | B | A0CI0 | 0.4 V, -40 C, 320 ps, 46.08 fF | dc: operating point failed or lies outside the rails: the DC continuation stopped at 0.088 V |
| FAx1_ASAP7_75t_R | B | A0CI0 | 0.4006 V, -27.5 C, 131.4 ps, 0.8341 fF | dc: operating point failed or lies outside the rails: the DC continuation stopped at 0.008012 V |
| FAx1_ASAP7_75t_R | B | A0CI0 | 0.4045 V, -33.75 C, 26.86 ps, 7.513 fF | dc: operating point failed or lies outside the rails: the DC continuation stopped at 0.04854 V |
| FAx1_ASAP7_75t_R | B | A0CI0 | 0.405 V, -40 C, 5.212 ps, 0.7506 fF | dc: operating point failed or lies outside the rails: the DC continuation stopped at 0.1458 V |
| FAx1_ASAP7_75t_R | B | A0CI0 | 0.405 V, -40 C, 5.212 ps, 44.2 fF | dc: operating point failed or lies outside the rails: the DC continuation stopped at 0.1458 V |
| FAx1_ASAP7_75t_R | B | A0CI0 | 0.405 V, -40 C, 307 ps, 0.7506 fF | dc: operating point failed or lies outside the rails: the DC continuation stopped at 0.1458 V |
| FAx1_ASAP7_75t_R | B | A0CI0 | 0.405 V, -40 C, 307 ps, 44.2 fF | dc: operating point failed or lies outside the rails: the DC continuation stopped at 0.1458 V |
| FAx1_ASAP7_75t_R | B | A0CI0 | 0.4145 V, -40 C, 8.21 ps, 1.081 fF | dc: operating point failed or lies outside the rails: the DC continuation stopped at 0.09119 V |
| FAx1_ASAP7_75t_R | B | A0CI0 | 0.426 V, -30.62 C, 12.21 ps, 43 fF | dc: operating point failed or lies outside the rails: the DC continuation stopped at 0.03408 V |
| FAx1_ASAP7_75t_R | B | A0CI0 | 0.4307 V, -27.6 C, 60.02 ps, 0.7727 fF | dc: operating point failed or lies outside the rails: the DC continuation stopped at 0.01723 V |
| FAx1_ASAP7_75t_R | B | A0CI0 | 0.4363 V, -40 C, 50 ps, 4.599 fF | dc: operating point failed or lies outside the rails: the DC continuation stopped at 0.2443 V |
| FAx1_ASAP7_75t_R | B | A0CI0 | 0.4684 V, -33.75 C, 38.95 ps, 0.9378 fF | dc: operating point failed or lies outside the rails: the DC continuation stopped at 0.04684 V |
| FAx1_ASAP7_75t_R | B | A0CI0 | 0.4754 V, -40 C, 25.34 ps, 35.43 fF | dc: operating point failed or lies outside the rails: the DC continuation stopped at 0.04754 V |
| FAx1_ASAP7_75t_R | B | A0CI0 | 0.5003 V, -40 C, 250.2 ps, 6.242 fF | dc: operating point failed or lies outside the rails: the DC continuation stopped at 0.1801 V |
| FAx1_ASAP7_75t_R | B | A0CI0 | 0.5471 V, -40 C, 17.38 ps, 1.598 fF | dc: operating point failed or lies outside the rails: the DC continuation stopped at 0.06565 V |
| FAx1_ASAP7_75t_R | B | A0CI0 | 0.5848 V, -40 C, 188.9 ps, 3.118 fF | dc: operating point failed or lies outside the rails: the DC continuation stopped at 0.1638 V |
| FAx1_ASAP7_75t_R | B | A0CI0 | 0.6082 V, -40 C, 11.23 ps, 18.48 fF | dc: operating point failed or lies outside the rails: the DC continuation stopped at 0.07299 V |
| FAx1_ASAP7_75t_R | B | A0CI0 | 0.6489 V, -40 C, 70.54 ps, 11.94 fF | dc: operating point failed or lies outside the rails: the DC continuation stopped at 0.07786 V |
| FAx1_ASAP7_75t_R | B | A0CI0 | 0.6506 V, -40 C, 6.324 ps, 3.218 fF | dc: operating point failed or lies outside the rails: the DC continuation stopped at 0.1041 V |
| FAx1_ASAP7_75t_R | B | A0CI0 | 0.6645 V, -40 C, 109.2 ps, 0.8925 fF | dc: operating point failed or lies outside the rails: the DC continuation stopped at 0.3588 V |
| FAx1_ASAP7_75t_R | B | A0CI0 | 0.6714 V, -30.04 C, 7.963 ps, 0.7906 fF | dc: operating point failed or lies outside the rails: the DC continuation stopped at 0.01343 V |
| FAx1_ASAP7_75t_R | B | A0CI0 | 0.6717 V, -33.75 C, 302.2 ps, 1.293 fF | dc: operating point failed or lies outside the rails: the DC continuation stopped at 0.05374 V |
| FAx1_ASAP7_75t_R | B | A0CI0 | 0.6732 V, -26.72 C, 42.85 ps, 2.309 fF | dc: operating point failed or lies outside the rails: the DC continuation stopped at 0.01346 V |
| FAx1_ASAP7_75t_R | B | A0CI0 | 0.6917 V, -27.7 C, 138.6 ps, 1.192 fF | dc: operating point failed or lies outside the rails: the DC continuation stopped at 0.01383 V |
| FAx1_ASAP7_75t_R | B | A0CI0 | 0.6924 V, -40 C, 64.39 ps, 1.761 fF | dc: operating point failed or lies outside the rails: the DC continuation stopped at 0.1662 V |
| FAx1_ASAP7_75t_R | B | A0CI0 | 0.7025 V, -31.41 C, 16.28 ps, 2.866 fF | dc: operating point failed or lies outside the rails: the DC continuation stopped at 0.01405 V |
| FAx1_ASAP7_75t_R | B | A0CI0 | 0.7525 V, -40 C, 190.8 ps, 16.79 fF | dc: operating point failed or lies outside the rails: the DC continuation stopped at 0.1354 V |
| FAx1_ASAP7_75t_R | B | A0CI0 | 0.7993 V, -40 C, 22.38 ps, 4.758 fF | dc: operating point failed or lies outside the rails: the DC continuation stopped at 0.06394 V |
| FAx1_ASAP7_75t_R | B | A0CI0 | 0.8248 V, -40 C, 145.5 ps, 1.193 fF | dc: operating point failed or lies outside the rails: the DC continuation stopped at 0.1155 V |
| FAx1_ASAP7_75t_R | B | A0CI0 | 0.8643 V, -40 C, 8.565 ps, 6.041 fF | dc: operating point failed or lies outside the rails: the DC continuation stopped at 0.05186 V |
| FAx1_ASAP7_75t_R | B | A0CI0 | 0.8747 V, -30.62 C, 318.8 ps, 45.72 fF | dc: operating point failed or lies outside the rails: the DC continuation stopped at 0.03499 V |
| FAx1_ASAP7_75t_R | B | A0CI0 | 0.8808 V, -28.28 C, 290.8 ps, 2.821 fF | dc: operating point failed or lies outside the rails: the DC continuation stopped at 0.01762 V |
| FAx1_ASAP7_75t_R | B | A0CI0 | 0.885 V, -40 C, 90.27 ps, 32.13 fF | dc: operating point failed or lies outside the rails: the DC continuation stopped at 0.531 V |
| FAx1_ASAP7_75t_R | B | A0CI0 | 0.8881 V, -40 C, 57.16 ps, 0.8689 fF | dc: operating point failed or lies outside the rails: the DC continuation stopped at 0.5151 V |
| FAx1_ASAP7_75t_R | B | A0CI0 | 0.895 V, -40 C, 5.212 ps, 0.7506 fF | dc: operating point failed or lies outside the rails: the DC continuation stopped at 0.5907 V |
| FAx1_ASAP7_75t_R | B | A0CI0 | 0.895 V, -40 C, 5.212 ps, 44.2 fF | dc: operating point failed or lies outside the rails: the DC continuation stopped at 0.5907 V |
| FAx1_ASAP7_75t_R | B | A0CI0 | 0.895 V, -40 C, 307 ps, 0.7506 fF | dc: operating point failed or lies outside the rails: the DC continuation stopped at 0.5907 V |
| FAx1_ASAP7_75t_R | B | A0CI0 | 0.895 V, -40 C, 307 ps, 44.2 fF | dc: operating point failed or lies outside the rails: the DC continuation stopped at 0.5907 V |
| FAx1_ASAP7_75t_R | B | A0CI0 | 0.8994 V, -33.75 C, 5.597 ps, 0.7563 fF | dc: operating point failed or lies outside the rails: the DC continuation stopped at 0.5756 V |
| FAx1_ASAP7_75t_R | B | A0CI0 | 0.8998 V, -40 C, 8.782 ps, 22.26 fF | dc: operating point failed or lies outside the rails: the DC continuation stopped at 0.6118 V |
| FAx1_ASAP7_75t_R | B | A0CI0 | 0.9 V, -40 C, 5 ps, 0.72 fF | dc: operating point failed or lies outside the rails: the DC continuation stopped at 0.036 V |
| FAx1_ASAP7_75t_R | B | A0CI0 | 0.9 V, -40 C, 5 ps, 46.08 fF | dc: operating point failed or lies outside the rails: the DC continuation stopped at 0.036 V |
| FAx1_ASAP7_75t_R | B | A0CI0 | 0.9 V, -40 C, 320 ps, 0.72 fF | dc: operating point failed or lies outside the rails: the DC continuation stopped at 0.036 V |
| FAx1_ASAP7_75t_R | B | A0CI0 | 0.9 V, -40 C, 320 ps, 46.08 fF | dc: operating point failed or lies outside the rails: the DC continuation stopped at 0.036 V |
| FAx1_ASAP7_75t_R | B | A1CI0 | 0.5003 V, -40 C, 250.2 ps, 6.242 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | B | A1CI0 | 0.5471 V, -40 C, 17.38 ps, 1.598 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | B | A1CI0 | 0.6082 V, -40 C, 11.23 ps, 18.48 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | B | A1CI1 | 0.4 V, -40 C, 5 ps, 0.72 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | B | A1CI1 | 0.4 V, -40 C, 5 ps, 46.08 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | B | A1CI1 | 0.4 V, -40 C, 320 ps, 0.72 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | B | A1CI1 | 0.4 V, -40 C, 320 ps, 46.08 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | B | A1CI1 | 0.4007 V, -28.28 C, 5.453 ps, 22.57 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | B | A1CI1 | 0.4038 V, -40 C, 314.7 ps, 0.7216 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | B | A1CI1 | 0.4045 V, -33.75 C, 26.86 ps, 7.513 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | B | A1CI1 | 0.405 V, -40 C, 5.212 ps, 0.7506 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | B | A1CI1 | 0.405 V, -40 C, 5.212 ps, 44.2 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | B | A1CI1 | 0.405 V, -40 C, 307 ps, 0.7506 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | B | A1CI1 | 0.405 V, -40 C, 307 ps, 44.2 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | B | A1CI1 | 0.408 V, -30.62 C, 42.75 ps, 17.79 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | B | A1CI1 | 0.4145 V, -40 C, 8.21 ps, 1.081 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | B | A1CI1 | 0.4211 V, -30.23 C, 91.91 ps, 18.79 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | B | A1CI1 | 0.426 V, -30.62 C, 12.21 ps, 43 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | B | A1CI1 | 0.4284 V, -24.38 C, 156.1 ps, 2.136 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | B | A1CI1 | 0.4307 V, -27.6 C, 60.02 ps, 0.7727 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | B | A1CI1 | 0.4363 V, -40 C, 50 ps, 4.599 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | B | A1CI1 | 0.439 V, -25.94 C, 148 ps, 0.8437 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | B | A1CI1 | 0.4425 V, -28.67 C, 5.055 ps, 4.553 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | B | A1CI1 | 0.4542 V, -27.89 C, 133.3 ps, 14.8 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | B | A1CI1 | 0.4684 V, -33.75 C, 38.95 ps, 0.9378 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | B | A1CI1 | 0.4754 V, -40 C, 25.34 ps, 35.43 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | B | A1CI1 | 0.4828 V, -27.5 C, 316.8 ps, 0.7275 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | B | A1CI1 | 0.4829 V, -25.35 C, 54.37 ps, 6.104 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | B | A1CI1 | 0.4842 V, -28.87 C, 275.8 ps, 13.27 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | B | A1CI1 | 0.5003 V, -40 C, 250.2 ps, 6.242 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | B | A1CI1 | 0.5168 V, -27.6 C, 53.51 ps, 45.69 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | B | A1CI1 | 0.5203 V, -27.7 C, 7.494 ps, 1.65 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | B | A1CI1 | 0.5211 V, -31.02 C, 23.92 ps, 36.66 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | B | A1CI1 | 0.5252 V, -33.75 C, 150.3 ps, 0.7382 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | B | A1CI1 | 0.5301 V, -29.06 C, 291.3 ps, 12.05 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | B | A1CI1 | 0.5346 V, -24.57 C, 30.89 ps, 2.255 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | B | A1CI1 | 0.5365 V, -24.09 C, 30.98 ps, 3.212 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | B | A1CI1 | 0.5378 V, -22.81 C, 142.9 ps, 45.89 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | B | A1CI1 | 0.5471 V, -40 C, 17.38 ps, 1.598 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | B | A1CI1 | 0.5499 V, -25.55 C, 15.69 ps, 7.871 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | B | A1CI1 | 0.5603 V, -29.26 C, 34.55 ps, 44.69 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | B | A1CI1 | 0.5824 V, -25.16 C, 19.74 ps, 1.81 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | B | A1CI1 | 0.5848 V, -40 C, 188.9 ps, 3.118 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | B | A1CI1 | 0.5925 V, -22.03 C, 50.22 ps, 2.414 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | B | A1CI1 | 0.5936 V, -36.21 C, 6.016 ps, 24.99 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | B | A1CI1 | 0.5988 V, -30.62 C, 313.2 ps, 1.141 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | B | A1CI1 | 0.6082 V, -40 C, 11.23 ps, 18.48 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | B | A1CI1 | 0.6101 V, -29.06 C, 196.3 ps, 0.8345 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | B | A1CI1 | 0.6128 V, -27.89 C, 296.3 ps, 12.01 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | B | A1CI1 | 0.6223 V, -29.06 C, 49.77 ps, 45.84 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | B | A1CI1 | 0.6327 V, -32.19 C, 101.5 ps, 46.02 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | B | A1CI1 | 0.6327 V, -29.06 C, 48.07 ps, 45.87 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | B | A1CI1 | 0.6489 V, -40 C, 70.54 ps, 11.94 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | B | A1CI1 | 0.6498 V, -27.3 C, 5.234 ps, 3.055 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | B | A1CI1 | 0.6505 V, -27.55 C, 14.6 ps, 18.83 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | B | A1CI1 | 0.6506 V, -40 C, 6.324 ps, 3.218 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | B | A1CI1 | 0.6645 V, -40 C, 109.2 ps, 0.8925 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | B | A1CI1 | 0.6704 V, -24.77 C, 306.6 ps, 15.7 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | B | A1CI1 | 0.6717 V, -33.75 C, 302.2 ps, 1.293 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | B | A1CI1 | 0.6732 V, -26.72 C, 42.85 ps, 2.309 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | B | A1CI1 | 0.6835 V, -27.7 C, 43.63 ps, 44.12 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | B | A1CI1 | 0.6859 V, -38.59 C, 100.5 ps, 4.412 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | B | A1CI1 | 0.6917 V, -27.7 C, 138.6 ps, 1.192 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | B | A1CI1 | 0.6924 V, -40 C, 64.39 ps, 1.761 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | B | A1CI1 | 0.7025 V, -31.41 C, 16.28 ps, 2.866 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | B | A1CI1 | 0.7154 V, -40 C, 32.43 ps, 11.58 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | B | A1CI1 | 0.7459 V, -29.45 C, 312.9 ps, 43.04 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | B | A1CI1 | 0.7484 V, -27.89 C, 78.99 ps, 1.776 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | B | A1CI1 | 0.7525 V, -40 C, 190.8 ps, 16.79 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | B | A1CI1 | 0.7895 V, -24.38 C, 133.3 ps, 0.7472 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | B | A1CI1 | 0.7993 V, -40 C, 22.38 ps, 4.758 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | B | A1CI1 | 0.8096 V, -33.75 C, 5.027 ps, 0.7203 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | B | A1CI1 | 0.8248 V, -40 C, 145.5 ps, 1.193 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | B | A1CI1 | 0.8643 V, -40 C, 8.565 ps, 6.041 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | B | A1CI1 | 0.8808 V, -28.28 C, 290.8 ps, 2.821 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | B | A1CI1 | 0.8834 V, -29.84 C, 243.7 ps, 1.301 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | B | A1CI1 | 0.885 V, -40 C, 90.27 ps, 32.13 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | B | A1CI1 | 0.8881 V, -40 C, 57.16 ps, 0.8689 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | B | A1CI1 | 0.895 V, -40 C, 5.212 ps, 0.7506 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | B | A1CI1 | 0.895 V, -40 C, 5.212 ps, 44.2 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | B | A1CI1 | 0.895 V, -40 C, 307 ps, 0.7506 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | B | A1CI1 | 0.895 V, -40 C, 307 ps, 44.2 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | B | A1CI1 | 0.8959 V, -32.12 C, 21.61 ps, 12.57 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | B | A1CI1 | 0.8962 V, -40 C, 283.1 ps, 1.482 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | B | A1CI1 | 0.8994 V, -33.75 C, 5.597 ps, 0.7563 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | B | A1CI1 | 0.8998 V, -40 C, 8.782 ps, 22.26 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | B | A1CI1 | 0.9 V, -40 C, 5 ps, 0.72 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | B | A1CI1 | 0.9 V, -40 C, 5 ps, 46.08 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | B | A1CI1 | 0.9 V, -40 C, 320 ps, 0.72 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | B | A1CI1 | 0.9 V, -40 C, 320 ps, 46.08 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | CI | A0B0 | 0.4 V, -40 C, 5 ps, 0.72 fF | dc: operating point failed or lies outside the rails: the DC continuation stopped at 0.224 V |
| FAx1_ASAP7_75t_R | CI | A0B0 | 0.4 V, -40 C, 5 ps, 46.08 fF | dc: operating point failed or lies outside the rails: the DC continuation stopped at 0.224 V |
| FAx1_ASAP7_75t_R | CI | A0B0 | 0.4 V, -40 C, 320 ps, 0.72 fF | dc: operating point failed or lies outside the rails: the DC continuation stopped at 0.224 V |
| FAx1_ASAP7_75t_R | CI | A0B0 | 0.4 V, -40 C, 320 ps, 46.08 fF | dc: operating point failed or lies outside the rails: the DC continuation stopped at 0.224 V |
| FAx1_ASAP7_75t_R | CI | A0B0 | 0.4001 V, -33.75 C, 318.4 ps, 1.091 fF | dc: operating point failed or lies outside the rails: the DC continuation stopped at 0.2081 V |
| FAx1_ASAP7_75t_R | CI | A0B0 | 0.405 V, -40 C, 5.212 ps, 0.7506 fF | dc: operating point failed or lies outside the rails: the DC continuation stopped at 0.2268 V |
| FAx1_ASAP7_75t_R | CI | A0B0 | 0.405 V, -40 C, 5.212 ps, 44.2 fF | dc: operating point failed or lies outside the rails: the DC continuation stopped at 0.2268 V |
| FAx1_ASAP7_75t_R | CI | A0B0 | 0.405 V, -40 C, 307 ps, 0.7506 fF | dc: operating point failed or lies outside the rails: the DC continuation stopped at 0.2268 V |
| FAx1_ASAP7_75t_R | CI | A0B0 | 0.405 V, -40 C, 307 ps, 44.2 fF | dc: operating point failed or lies outside the rails: the DC continuation stopped at 0.2268 V |
| FAx1_ASAP7_75t_R | CI | A0B0 | 0.4075 V, -40 C, 30.23 ps, 1.659 fF | dc: operating point failed or lies outside the rails: the DC continuation stopped at 0.2038 V |
| FAx1_ASAP7_75t_R | CI | A0B0 | 0.455 V, -40 C, 224 ps, 2.082 fF | dc: operating point failed or lies outside the rails: the DC continuation stopped at 0.2639 V |
| FAx1_ASAP7_75t_R | CI | A0B0 | 0.4657 V, -40 C, 46.99 ps, 17.79 fF | dc: operating point failed or lies outside the rails: the DC continuation stopped at 0.2701 V |
| FAx1_ASAP7_75t_R | CI | A0B0 | 0.5131 V, -33.75 C, 5.05 ps, 6.499 fF | dc: operating point failed or lies outside the rails: the DC continuation stopped at 0.2463 V |
| FAx1_ASAP7_75t_R | CI | A0B0 | 0.5177 V, -30.83 C, 7.464 ps, 0.7672 fF | dc: operating point failed or lies outside the rails: the DC continuation stopped at 0.2589 V |
| FAx1_ASAP7_75t_R | CI | A0B0 | 0.5219 V, -40 C, 6.189 ps, 14.15 fF | dc: operating point failed or lies outside the rails: the DC continuation stopped at 0.2714 V |
| FAx1_ASAP7_75t_R | CI | A0B0 | 0.5469 V, -40 C, 18.76 ps, 8.01 fF | dc: operating point failed or lies outside the rails: the DC continuation stopped at 0.2734 V |
| FAx1_ASAP7_75t_R | CI | A0B0 | 0.5656 V, -40 C, 160.9 ps, 30.43 fF | dc: operating point failed or lies outside the rails: the DC continuation stopped at 0.3054 V |
| FAx1_ASAP7_75t_R | CI | A0B0 | 0.606 V, -40 C, 96.66 ps, 3.553 fF | dc: operating point failed or lies outside the rails: the DC continuation stopped at 0.3394 V |
| FAx1_ASAP7_75t_R | CI | A0B0 | 0.6271 V, -27.51 C, 30.41 ps, 9.425 fF | dc: operating point failed or lies outside the rails: the DC continuation stopped at 0.3136 V |
| FAx1_ASAP7_75t_R | CI | A0B0 | 0.6292 V, -35.89 C, 139.4 ps, 43.26 fF | dc: operating point failed or lies outside the rails: the DC continuation stopped at 0.3146 V |
| FAx1_ASAP7_75t_R | CI | A0B0 | 0.6315 V, -40 C, 11.36 ps, 0.9412 fF | dc: operating point failed or lies outside the rails: the DC continuation stopped at 0.3536 V |
| FAx1_ASAP7_75t_R | CI | A0B0 | 0.661 V, -37.45 C, 19.74 ps, 5.402 fF | dc: operating point failed or lies outside the rails: the DC continuation stopped at 0.3437 V |
| FAx1_ASAP7_75t_R | CI | A0B0 | 0.6771 V, -40 C, 255.8 ps, 1.007 fF | dc: operating point failed or lies outside the rails: the DC continuation stopped at 0.3656 V |
| FAx1_ASAP7_75t_R | CI | A0B0 | 0.6805 V, -28.28 C, 8.057 ps, 3.736 fF | dc: operating point failed or lies outside the rails: the DC continuation stopped at 0.2722 V |
| FAx1_ASAP7_75t_R | CI | A0B0 | 0.6855 V, -40 C, 34.53 ps, 3.813 fF | dc: operating point failed or lies outside the rails: the DC continuation stopped at 0.4113 V |
| FAx1_ASAP7_75t_R | CI | A0B0 | 0.743 V, -40 C, 7.04 ps, 28.62 fF | dc: operating point failed or lies outside the rails: the DC continuation stopped at 0.4755 V |
| FAx1_ASAP7_75t_R | CI | A0B0 | 0.7446 V, -40 C, 53.46 ps, 7.539 fF | dc: operating point failed or lies outside the rails: the DC continuation stopped at 0.3723 V |
| FAx1_ASAP7_75t_R | CI | A0B0 | 0.7852 V, -40 C, 141.1 ps, 13.31 fF | dc: operating point failed or lies outside the rails: the DC continuation stopped at 0.4397 V |
| FAx1_ASAP7_75t_R | CI | A0B0 | 0.8273 V, -40 C, 16.46 ps, 16.74 fF | dc: operating point failed or lies outside the rails: the DC continuation stopped at 0.4798 V |
| FAx1_ASAP7_75t_R | CI | A0B0 | 0.8521 V, -40 C, 10.01 ps, 2.228 fF | dc: operating point failed or lies outside the rails: the DC continuation stopped at 0.392 V |
| FAx1_ASAP7_75t_R | CI | A0B0 | 0.8854 V, -40 C, 85.14 ps, 1.78 fF | dc: operating point failed or lies outside the rails: the DC continuation stopped at 0.5843 V |
| FAx1_ASAP7_75t_R | CI | A0B0 | 0.895 V, -40 C, 5.212 ps, 0.7506 fF | dc: operating point failed or lies outside the rails: the DC continuation stopped at 0.4117 V |
| FAx1_ASAP7_75t_R | CI | A0B0 | 0.895 V, -40 C, 5.212 ps, 44.2 fF | dc: operating point failed or lies outside the rails: the DC continuation stopped at 0.4117 V |
| FAx1_ASAP7_75t_R | CI | A0B0 | 0.895 V, -40 C, 307 ps, 0.7506 fF | dc: operating point failed or lies outside the rails: the DC continuation stopped at 0.4117 V |
| FAx1_ASAP7_75t_R | CI | A0B0 | 0.895 V, -40 C, 307 ps, 44.2 fF | dc: operating point failed or lies outside the rails: the DC continuation stopped at 0.4117 V |
| FAx1_ASAP7_75t_R | CI | A0B0 | 0.9 V, -25.94 C, 19.67 ps, 4.689 fF | dc: operating point failed or lies outside the rails: the DC continuation stopped at 0.414 V |
| FAx1_ASAP7_75t_R | CI | A0B0 | 0.9 V, -40 C, 5 ps, 0.72 fF | dc: operating point failed or lies outside the rails: the DC continuation stopped at 0.396 V |
| FAx1_ASAP7_75t_R | CI | A0B0 | 0.9 V, -40 C, 5 ps, 46.08 fF | dc: operating point failed or lies outside the rails: the DC continuation stopped at 0.396 V |
| FAx1_ASAP7_75t_R | CI | A0B0 | 0.9 V, -40 C, 320 ps, 0.72 fF | dc: operating point failed or lies outside the rails: the DC continuation stopped at 0.396 V |
| FAx1_ASAP7_75t_R | CI | A0B0 | 0.9 V, -40 C, 320 ps, 46.08 fF | dc: operating point failed or lies outside the rails: the DC continuation stopped at 0.396 V |
| FAx1_ASAP7_75t_R | CI | A1B1 | 0.4 V, -40 C, 5 ps, 0.72 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | CI | A1B1 | 0.4 V, -40 C, 5 ps, 46.08 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | CI | A1B1 | 0.4 V, -40 C, 320 ps, 0.72 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | CI | A1B1 | 0.4 V, -40 C, 320 ps, 46.08 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | CI | A1B1 | 0.4001 V, -33.75 C, 318.4 ps, 1.091 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | CI | A1B1 | 0.405 V, -40 C, 5.212 ps, 0.7506 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | CI | A1B1 | 0.405 V, -40 C, 5.212 ps, 44.2 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | CI | A1B1 | 0.405 V, -40 C, 307 ps, 0.7506 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | CI | A1B1 | 0.405 V, -40 C, 307 ps, 44.2 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | CI | A1B1 | 0.4054 V, -30.62 C, 103.6 ps, 1.417 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | CI | A1B1 | 0.4075 V, -40 C, 30.23 ps, 1.659 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | CI | A1B1 | 0.4189 V, -27.5 C, 319.7 ps, 2.159 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | CI | A1B1 | 0.4199 V, -24.38 C, 11.21 ps, 17.68 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | CI | A1B1 | 0.4477 V, -33.75 C, 319.1 ps, 0.8143 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | CI | A1B1 | 0.455 V, -40 C, 224 ps, 2.082 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | CI | A1B1 | 0.4556 V, -22.42 C, 283.5 ps, 6.463 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | CI | A1B1 | 0.4657 V, -40 C, 46.99 ps, 17.79 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | CI | A1B1 | 0.4687 V, -26.72 C, 35.04 ps, 44.51 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | CI | A1B1 | 0.4822 V, -25.55 C, 78.3 ps, 29 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | CI | A1B1 | 0.4846 V, -29.06 C, 14.05 ps, 7.568 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | CI | A1B1 | 0.5131 V, -33.75 C, 5.05 ps, 6.499 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | CI | A1B1 | 0.5177 V, -30.83 C, 7.464 ps, 0.7672 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | CI | A1B1 | 0.5219 V, -40 C, 6.189 ps, 14.15 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | CI | A1B1 | 0.5234 V, -27.89 C, 7.019 ps, 5.783 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | CI | A1B1 | 0.529 V, -27.5 C, 5.837 ps, 1.231 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | CI | A1B1 | 0.5332 V, -29.07 C, 73.62 ps, 2.383 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | CI | A1B1 | 0.5411 V, -27.55 C, 8.666 ps, 0.7201 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | CI | A1B1 | 0.5469 V, -40 C, 18.76 ps, 8.01 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | CI | A1B1 | 0.5656 V, -40 C, 160.9 ps, 30.43 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | CI | A1B1 | 0.5681 V, -27.5 C, 247.3 ps, 0.7253 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | CI | A1B1 | 0.5722 V, -27.5 C, 161.7 ps, 8.04 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | CI | A1B1 | 0.588 V, -27.5 C, 294.1 ps, 5.954 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | CI | A1B1 | 0.606 V, -40 C, 96.66 ps, 3.553 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | CI | A1B1 | 0.6271 V, -27.51 C, 30.41 ps, 9.425 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | CI | A1B1 | 0.6292 V, -35.89 C, 139.4 ps, 43.26 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | CI | A1B1 | 0.6315 V, -40 C, 11.36 ps, 0.9412 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | CI | A1B1 | 0.661 V, -37.45 C, 19.74 ps, 5.402 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | CI | A1B1 | 0.6719 V, -27.5 C, 298.5 ps, 45.83 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | CI | A1B1 | 0.6771 V, -40 C, 255.8 ps, 1.007 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | CI | A1B1 | 0.6833 V, -26.72 C, 319.9 ps, 12.93 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | CI | A1B1 | 0.6834 V, -24.38 C, 12.81 ps, 45.26 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | CI | A1B1 | 0.6855 V, -40 C, 34.53 ps, 3.813 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | CI | A1B1 | 0.7217 V, -33.75 C, 20.23 ps, 0.7339 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | CI | A1B1 | 0.7327 V, -28.28 C, 152.9 ps, 3.581 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | CI | A1B1 | 0.743 V, -40 C, 7.04 ps, 28.62 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | CI | A1B1 | 0.7446 V, -40 C, 53.46 ps, 7.539 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | CI | A1B1 | 0.7533 V, -26.21 C, 13.66 ps, 19.08 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | CI | A1B1 | 0.7534 V, -27.5 C, 6.444 ps, 1.377 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | CI | A1B1 | 0.7711 V, -27.52 C, 5.32 ps, 27.95 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | CI | A1B1 | 0.7851 V, -29.06 C, 8.887 ps, 35.19 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | CI | A1B1 | 0.7852 V, -40 C, 141.1 ps, 13.31 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | CI | A1B1 | 0.7889 V, -27.89 C, 7.94 ps, 43.67 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | CI | A1B1 | 0.8089 V, -24.77 C, 317.8 ps, 41.83 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | CI | A1B1 | 0.8273 V, -40 C, 16.46 ps, 16.74 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | CI | A1B1 | 0.8521 V, -40 C, 10.01 ps, 2.228 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | CI | A1B1 | 0.8791 V, -30.62 C, 37.99 ps, 23.91 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | CI | A1B1 | 0.8854 V, -40 C, 85.14 ps, 1.78 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | CI | A1B1 | 0.895 V, -40 C, 5.212 ps, 0.7506 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | CI | A1B1 | 0.895 V, -40 C, 5.212 ps, 44.2 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | CI | A1B1 | 0.895 V, -40 C, 307 ps, 0.7506 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | CI | A1B1 | 0.895 V, -40 C, 307 ps, 44.2 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | CI | A1B1 | 0.8951 V, -28.28 C, 89.18 ps, 0.7409 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | CI | A1B1 | 0.8999 V, -30.62 C, 192.5 ps, 2.038 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | CI | A1B1 | 0.9 V, -40 C, 5 ps, 0.72 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | CI | A1B1 | 0.9 V, -40 C, 5 ps, 46.08 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | CI | A1B1 | 0.9 V, -40 C, 320 ps, 0.72 fF | dc: operating point failed or lies outside the rails |
| FAx1_ASAP7_75t_R | CI | A1B1 | 0.9 V, -40 C, 320 ps, 46.08 fF | dc: operating point failed or lies outside the rails |
