# Failed points of the full set run again, tt

Made by `cornerwatch replay` in cornerwatch replay at 0f2308a, 2026-12-21. Each point that a cell's surfaces record as failed is run again on every side state of its pin, where a run whose operating point fails starts from a warmer run's, and played back against those surfaces, in bound units (1.0 is 5 % or 2 ps, whichever is larger).

| cell | pin | points | runs started from a warmer point | points still failed | worst | at | surfaces of |
|---|---|---|---|---|---|---|---|
| NAND2xp5_ASAP7_75t_R | B | 1 | 1 | 0 | 0.01 | B->Y cell_rise at 0.594 V, 25 C, 123 ps, 0.5404 fF | full on tt at 2d8d10c59edc, 2026-12-21 05:16 UTC |
| XOR2xp5_ASAP7_75t_SL | A | 1 | 1 | 0 | 0.02 | A->Y:pos cell_rise at 0.831 V, 0 C, 54.73 ps, 1.057 fF | full XOR2xp5 SL and MAJIxp5 R on tt at 668baaa, 2026-12-21 |
