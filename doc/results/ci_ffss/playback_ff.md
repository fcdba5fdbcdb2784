# Playback of the ci_ffss set, ff

Made by `cornerwatch report` from the surfaces of the clean-clone .ci/run of commit fb71ba5 on 2 cores (taskset -c 0,1), 2026-12-23. Each figure is the worst error over points that no fit saw, in bound units (1.0 is 5 % or 2 ps, whichever is larger); an arc past 0.6 is not written.

| cell | arc | sense | points | worst | quantity | at | cell_rise | cell_fall | rise_transition | fall_transition | fixed cases | failed playback points | fine step | status |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| BUFx2_ASAP7_75t_R | A->Y | positive | 320 | 0.13 | fall_transition | sobol 0 (0.432 V, -11.39 C, 63.46 ps, 6.811 fF) | 0.07 | 0.09 | 0.12 | 0.13 | - | 0 | pass | passed |
| INVx1_ASAP7_75t_R | A->Y | negative | 320 | 0.40 | rise_transition | sobol 21 (0.759 V, -38.07 C, 159.2 ps, 9.873 fF) | 0.34 | 0.28 | 0.40 | 0.25 | DR-33a 0.18 | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_R | A->Y | negative | 320 | 0.46 | rise_transition | sobol 16 (0.439 V, 85.42 C, 251.9 ps, 0.6294 fF) | 0.17 | 0.13 | 0.46 | 0.24 | - | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_R | B->Y | negative | 320 | 0.29 | fall_transition | sobol 20 (0.667 V, 52.15 C, 140.3 ps, 2.503 fF) | 0.27 | 0.22 | 0.26 | 0.29 | - | 0 | pass | passed |
| BUFx2_ASAP7_75t_L | A->Y | positive | 304 | 0.10 | fall_transition | sobol 6 (0.501 V, 86.99 C, 54.74 ps, 7.149 fF) | 0.09 | 0.09 | 0.05 | 0.10 | - | 0 | pass | passed |
| INVx1_ASAP7_75t_L | A->Y | negative | 320 | 0.21 | cell_rise | sobol 7 (0.475 V, 113.6 C, 96.16 ps, 7.29 fF) | 0.21 | 0.11 | 0.16 | 0.20 | - | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_L | A->Y | negative | 320 | 0.15 | cell_fall | sobol 21 (0.812 V, 116.3 C, 319.8 ps, 1.483 fF) | 0.10 | 0.15 | 0.10 | 0.14 | DR-33b 0.10 | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_L | B->Y | negative | 320 | 0.22 | cell_fall | sobol 23 (0.438 V, 43.14 C, 302.8 ps, 8.707 fF) | 0.18 | 0.22 | 0.19 | 0.10 | DR-33b 0.07 | 0 | pass | passed |
| BUFx2_ASAP7_75t_SL | A->Y | positive | 240 | 0.14 | fall_transition | sobol 21 (0.448 V, 80.97 C, 293.9 ps, 4.893 fF) | 0.09 | 0.08 | 0.11 | 0.14 | - | 0 | pass | passed |
| INVx1_ASAP7_75t_SL | A->Y | negative | 320 | 0.21 | rise_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.72 fF) | 0.20 | 0.15 | 0.21 | 0.18 | - | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_SL | A->Y | negative | 320 | 0.15 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.36 fF) | 0.08 | 0.10 | 0.14 | 0.15 | - | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_SL | B->Y | negative | 320 | 0.22 | rise_transition | sobol 4 (0.75 V, 118.6 C, 163.7 ps, 3.132 fF) | 0.11 | 0.13 | 0.22 | 0.17 | - | 0 | pass | passed |

## Stops and side states

A related pin stops at its cap or once the batches of 2 rounds in a row each miss the surfaces fitted before them by less than 0.4 bound units. The errors are those of its last 2 batches. A side state is dropped from the rounds after the first design where it was never the slowest and always more than 0.6 bound units under it; playback and the fine-step check run every state.

| cell | pin | points | rounds | batch errors | states kept | states dropped |
|---|---|---|---|---|---|---|
| BUFx2_ASAP7_75t_R | A | 320 | 8 | 0.63, 0.31 | none | none |
| INVx1_ASAP7_75t_R | A | 320 | 8 | 0.88, 0.43 | none | none |
| NAND2xp5_ASAP7_75t_R | A | 320 | 8 | 0.83, 1.16 | B1 | none |
| NAND2xp5_ASAP7_75t_R | B | 320 | 8 | 0.69, 1.48 | A1 | none |
| BUFx2_ASAP7_75t_L | A | 304 | 7 | 0.29, 0.30 | none | none |
| INVx1_ASAP7_75t_L | A | 320 | 8 | 0.83, 0.28 | none | none |
| NAND2xp5_ASAP7_75t_L | A | 320 | 8 | 0.33, 0.37 | B1 | none |
| NAND2xp5_ASAP7_75t_L | B | 320 | 8 | 0.65, 0.28 | A1 | none |
| BUFx2_ASAP7_75t_SL | A | 240 | 5 | 0.25, 0.28 | none | none |
| INVx1_ASAP7_75t_SL | A | 320 | 8 | 0.74, 0.40 | none | none |
| NAND2xp5_ASAP7_75t_SL | A | 320 | 8 | 0.34, 0.42 | B1 | none |
| NAND2xp5_ASAP7_75t_SL | B | 320 | 8 | 0.40, 0.56 | A1 | none |

| family | pins | side states | dropped | round runs saved |
|---|---|---|---|---|
| buffer | 3 | 3 | 0 | 0 |
| mapping | 9 | 9 | 0 | 0 |

## Slowest side state

For each arc of more than one side state and each quantity, the states by the number of points where each is the slowest, over the first design and playback (where every state is simulated), with the range and median of supply, temperature, input slew and load over those points.

| cell | arc | quantity | slowest side state and where |
|---|---|---|---|

## Operating points and dips

A run (one point on one side state) whose plain start fails (no operating point, an output more than 10 % of the supply off its rail, or a source past 1 mA) goes through its cell's start aids in a fixed order; one that no aid starts stays failed. A run of a file of format version 1 records only the warm start, as aid warm with the temperature that it came from. Failed runs are those of the fitted points, playback and the fine-step check. Pins with neither are not listed.

| cell | pin | failed runs | runs started by an aid | aids | runs that no aid started |
|---|---|---|---|---|---|

An output dipped where it crossed a threshold and turned back before its edge; its delay and slew are taken at the last crossings. The deepest dip is in percent of the supply, from the output's starting level. Arcs with no dip, and arcs of runs that recorded none, are not listed.

No arc dipped.

## Sources

Each cell's surfaces come from `build/surfaces/` where it holds them, and from the committed baseline otherwise. An input that differs is one of the seven cache-key inputs of the run that made the surfaces, against this machine's.

| cell | process | source | run | commit | inputs that differ from this machine |
|---|---|---|---|---|---|
| BUFx2_ASAP7_75t_R | ff | surfaces `build/surfaces/ff/R/BUFx2_ASAP7_75t_R.json` | ci_ffss on ff at fb71ba54a53e, 2026-12-23 05:45 UTC | fb71ba54a53e | none |
| INVx1_ASAP7_75t_R | ff | surfaces `build/surfaces/ff/R/INVx1_ASAP7_75t_R.json` | ci_ffss on ff at fb71ba54a53e, 2026-12-23 05:45 UTC | fb71ba54a53e | none |
| NAND2xp5_ASAP7_75t_R | ff | surfaces `build/surfaces/ff/R/NAND2xp5_ASAP7_75t_R.json` | ci_ffss on ff at fb71ba54a53e, 2026-12-23 05:45 UTC | fb71ba54a53e | none |
| BUFx2_ASAP7_75t_L | ff | surfaces `build/surfaces/ff/L/BUFx2_ASAP7_75t_L.json` | ci_ffss on ff at fb71ba54a53e, 2026-12-23 05:45 UTC | fb71ba54a53e | none |
| INVx1_ASAP7_75t_L | ff | surfaces `build/surfaces/ff/L/INVx1_ASAP7_75t_L.json` | ci_ffss on ff at fb71ba54a53e, 2026-12-23 05:45 UTC | fb71ba54a53e | none |
| NAND2xp5_ASAP7_75t_L | ff | surfaces `build/surfaces/ff/L/NAND2xp5_ASAP7_75t_L.json` | ci_ffss on ff at fb71ba54a53e, 2026-12-23 05:45 UTC | fb71ba54a53e | none |
| BUFx2_ASAP7_75t_SL | ff | surfaces `build/surfaces/ff/SL/BUFx2_ASAP7_75t_SL.json` | ci_ffss on ff at fb71ba54a53e, 2026-12-23 05:45 UTC | fb71ba54a53e | none |
| INVx1_ASAP7_75t_SL | ff | surfaces `build/surfaces/ff/SL/INVx1_ASAP7_75t_SL.json` | ci_ffss on ff at fb71ba54a53e, 2026-12-23 05:45 UTC | fb71ba54a53e | none |
| NAND2xp5_ASAP7_75t_SL | ff | surfaces `build/surfaces/ff/SL/NAND2xp5_ASAP7_75t_SL.json` | ci_ffss on ff at fb71ba54a53e, 2026-12-23 05:45 UTC | fb71ba54a53e | none |
