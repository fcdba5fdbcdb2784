# Failed points of the full set run again, ss

Made by `cornerwatch replay` in replay through the start ladder at d157861. Each point that a cell's surfaces record as failed is run again on every side state of its pin, where a run whose plain start fails goes through its cell's start aids in turn, and played back against those surfaces, in bound units (1.0 is 5 % or 2 ps, whichever is larger). A recorded failed run is one side state at one point; its outcome now is the plain start, the aid that started it, or failed with its last reason (listed below the table).

| cell | pin | points | recorded failed runs | now started by | still failed | points with a failed run | worst | at | surfaces of |
|---|---|---|---|---|---|---|---|---|---|
| AOI22x1_ASAP7_75t_R | B1 | 38 | 38 | klu+shunt 25, warm 125 6, warm 75 7 | 0 | 0 | 0.35 | B1->Y rise_transition at 0.456 V, -40 C, 298 ps, 1.87 fF | full on ss at 066a1c5e8b84, 2026-12-21 21:19 UTC |
| AOI22x1_ASAP7_75t_R | A2 | 20 | 20 | klu+shunt 5, warm 125 7, warm 75 8 | 0 | 0 | 0.19 | A2->Y rise_transition at 0.523 V, -34.53 C, 176 ps, 0.7207 fF | full on ss at 066a1c5e8b84, 2026-12-21 21:19 UTC |
| AOI22x1_ASAP7_75t_R | A1 | 36 | 36 | klu+shunt 21, warm 125 6, warm 75 9 | 0 | 0 | 0.36 | A1->Y rise_transition at 0.401 V, -36.09 C, 111.2 ps, 0.7573 fF | full on ss at 066a1c5e8b84, 2026-12-21 21:19 UTC |
| AOI22x1_ASAP7_75t_R | B2 | 10 | 10 | klu+shunt 3, warm 125 4, warm 25 1, warm 75 2 | 0 | 0 | 0.08 | B2->Y cell_rise at 0.48 V, -38.44 C, 144.9 ps, 0.7779 fF | full on ss at 066a1c5e8b84, 2026-12-21 21:19 UTC |
| MAJx2_ASAP7_75t_R | B | 12 | 12 | klu+shunt 12 | 0 | 0 | 0.21 | B->Y fall_transition at 0.894 V, -40 C, 36.82 ps, 7.466 fF | full on ss at 7979a52812c1, 2026-12-22 07:15 UTC |
| MAJx2_ASAP7_75t_R | C | 21 | 21 | klu+shunt 21 | 0 | 0 | 0.13 | C->Y cell_rise at 0.899 V, -40 C, 320 ps, 1.444 fF | full on ss at 7979a52812c1, 2026-12-22 07:15 UTC |
| MAJx3_ASAP7_75t_R | B | 17 | 17 | klu 15 | 2 | 2 | 0.16 | B->Y rise_transition at 0.9 V, -40 C, 7.373 ps, 3.62 fF | full on ss at 7979a52812c1, 2026-12-22 07:15 UTC |
| MAJx3_ASAP7_75t_R | C | 9 | 9 | klu 9 | 0 | 0 | 0.11 | C->Y fall_transition at 0.9 V, -40 C, 88.4 ps, 45.65 fF | full on ss at 7979a52812c1, 2026-12-22 07:15 UTC |
| AOI22xp33_ASAP7_75t_R | A2 | 2 | 2 | klu+shunt 1, warm 125 1 | 0 | 0 | 0.03 | A2->Y rise_transition at 0.471 V, -39.22 C, 138.4 ps, 17.26 fF | full on ss at 066a1c5e8b84, 2026-12-21 21:19 UTC |
| AOI22xp5_ASAP7_75t_R | A1 | 1 | 1 | warm 25 1 | 0 | 0 | 0.24 | A1->Y fall_transition at 0.4 V, -33.75 C, 207.3 ps, 0.9688 fF | full AOI22 family on ss at 7209d7b, 2026-12-21 |
| XOR2x1_ASAP7_75t_R | A | 1 | 1 | - | 1 | 1 | 0.00 | A->Y:neg rise_transition at 0.699 V, -38.44 C, 11 ps, 1.605 fF | full on ss at 5581db3925ae, 2026-12-22 02:56 UTC |
| BUFx2_ASAP7_75t_L | A | 1 | 1 | warm 25 1 | 0 | 0 | 0.06 | A->Y rise_transition at 0.515 V, -40 C, 6.783 ps, 11.8 fF | full on ss at 2d8d10c59edc, 2026-12-21 05:29 UTC |

Not characterised on ss, so not run again here: FAx1_ASAP7_75t_R.

## Recorded failed runs that still fail

| cell | pin | side state | at | last reason |
|---|---|---|---|---|
| MAJx3_ASAP7_75t_R | B | A0C1 | 0.8921 V, -40 C, 320 ps, 2.083 fF | dc: operating point failed or lies outside the rails |
| MAJx3_ASAP7_75t_R | B | A0C1 | 0.894 V, -40 C, 31.29 ps, 1.452 fF | dc: operating point failed or lies outside the rails |
| XOR2x1_ASAP7_75t_R | A | B0 | 0.6987 V, -38.44 C, 11 ps, 1.605 fF | transient ended at 18.1 ps of 677.6 ps (ngspice: tran simulation(s) aborted) |
