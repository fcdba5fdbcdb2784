# Failed points of the full set run again, ff

Made by `cornerwatch replay` in replay through the start ladder at d157861. Each point that a cell's surfaces record as failed is run again on every side state of its pin, where a run whose plain start fails goes through its cell's start aids in turn, and played back against those surfaces, in bound units (1.0 is 5 % or 2 ps, whichever is larger). A recorded failed run is one side state at one point; its outcome now is the plain start, the aid that started it, or failed with its last reason (listed below the table).

| cell | pin | points | recorded failed runs | now started by | still failed | points with a failed run | worst | at | surfaces of |
|---|---|---|---|---|---|---|---|---|---|
| AOI22x1_ASAP7_75t_R | A2 | 2 | 2 | warm 75 2 | 0 | 0 | 0.16 | A2->Y cell_rise at 0.4 V, -40 C, 5.024 ps, 9.849 fF | full on ff at 066a1c5e8b84, 2026-12-21 21:13 UTC |
| AOI22x1_ASAP7_75t_R | A1 | 5 | 5 | klu+shunt 3, warm 125 1, warm 75 1 | 0 | 0 | 0.16 | A1->Y cell_rise at 0.4 V, -40 C, 48.15 ps, 14.63 fF | full on ff at 066a1c5e8b84, 2026-12-21 21:13 UTC |
| AOI22x1_ASAP7_75t_R | B1 | 3 | 3 | klu+shunt 1, warm 75 2 | 0 | 0 | 0.03 | B1->Y rise_transition at 0.686 V, -40 C, 104.5 ps, 0.7287 fF | full on ff at 066a1c5e8b84, 2026-12-21 21:13 UTC |

Not characterised on ff, so not run again here: FAx1_ASAP7_75t_R.
