# Failed points of the full set run again, ss

Made by `cornerwatch replay` in cornerwatch replay at 0f2308a, 2026-12-21. Each point that a cell's surfaces record as failed is run again on every side state of its pin, where a run whose operating point fails starts from a warmer run's, and played back against those surfaces, in bound units (1.0 is 5 % or 2 ps, whichever is larger).

| cell | pin | points | runs started from a warmer point | points still failed | worst | at | surfaces of |
|---|---|---|---|---|---|---|---|
| AOI22xp5_ASAP7_75t_R | A1 | 1 | 1 | 0 | 0.24 | A1->Y fall_transition at 0.4 V, -33.75 C, 207.3 ps, 0.9688 fF | full AOI22 family on ss at 7209d7b, 2026-12-21 |
| BUFx2_ASAP7_75t_L | A | 1 | 1 | 0 | 0.06 | A->Y rise_transition at 0.515 V, -40 C, 6.783 ps, 11.8 fF | full on ss at 2d8d10c59edc, 2026-12-21 05:29 UTC |
| AOI22xp33_ASAP7_75t_R | A2 | 2 | 2 | 1 | 0.01 | A2->Y cell_fall at 0.745 V, -21.25 C, 5.064 ps, 0.8179 fF | full on ss at 066a1c5e8b84, 2026-12-21 21:19 UTC |
