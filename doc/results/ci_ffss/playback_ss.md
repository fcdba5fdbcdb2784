# Playback of the ci_ffss set, ss

Made by `cornerwatch report` from the surfaces of the clean-clone .ci/run of commit fb71ba5 on 2 cores (taskset -c 0,1), 2026-12-23. Each figure is the worst error over points that no fit saw, in bound units (1.0 is 5 % or 2 ps, whichever is larger); an arc past 0.6 is not written.

| cell | arc | sense | points | worst | quantity | at | cell_rise | cell_fall | rise_transition | fall_transition | fixed cases | failed playback points | fine step | status |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| BUFx2_ASAP7_75t_R | A->Y | positive | 320 | 0.15 | rise_transition | sobol 2 (0.886 V, 34.07 C, 243.3 ps, 2.683 fF) | 0.07 | 0.08 | 0.15 | 0.13 | - | 0 | pass | passed |
| INVx1_ASAP7_75t_R | A->Y | negative | 320 | 0.27 | fall_transition | sobol 2 (0.652 V, 55.49 C, 129.8 ps, 2.696 fF) | 0.18 | 0.22 | 0.25 | 0.27 | DR-33a 0.08 | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_R | A->Y | negative | 320 | 0.29 | rise_transition | sobol 18 (0.748 V, 61.44 C, 95.22 ps, 2.416 fF) | 0.26 | 0.17 | 0.29 | 0.15 | - | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_R | B->Y | negative | 320 | 0.30 | rise_transition | sobol 10 (0.585 V, 43.07 C, 86.28 ps, 0.5401 fF) | 0.22 | 0.15 | 0.30 | 0.29 | - | 0 | pass | passed |
| BUFx2_ASAP7_75t_L | A->Y | positive | 320 | 0.12 | cell_fall | sobol 0 (0.73 V, 112.9 C, 6.926 ps, 51.43 fF) | 0.07 | 0.12 | 0.07 | 0.06 | - | 0 | pass | passed |
| INVx1_ASAP7_75t_L | A->Y | negative | 320 | 0.15 | fall_transition | sobol 18 (0.666 V, 23.66 C, 129.1 ps, 1.477 fF) | 0.09 | 0.08 | 0.13 | 0.15 | - | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_L | A->Y | negative | 320 | 0.24 | fall_transition | DR-33b (0.411 V, -26.37 C, 201.6 ps, 1.333 fF) | 0.09 | 0.09 | 0.23 | 0.24 | DR-33b 0.24 | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_L | B->Y | negative | 320 | 0.25 | fall_transition | DR-33b (0.411 V, -26.37 C, 201.6 ps, 1.333 fF) | 0.22 | 0.13 | 0.20 | 0.25 | DR-33b 0.25 | 0 | pass | passed |
| BUFx2_ASAP7_75t_SL | A->Y | positive | 272 | 0.12 | fall_transition | sobol 23 (0.651 V, 111.8 C, 81.36 ps, 2.02 fF) | 0.08 | 0.05 | 0.10 | 0.12 | - | 0 | pass | passed |
| INVx1_ASAP7_75t_SL | A->Y | negative | 320 | 0.17 | fall_transition | corner 6 (0.4 V, 125 C, 320 ps, 0.72 fF) | 0.13 | 0.16 | 0.12 | 0.17 | - | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_SL | A->Y | negative | 320 | 0.14 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.36 fF) | 0.11 | 0.14 | 0.10 | 0.14 | - | 0 | pass | passed |
| NAND2xp5_ASAP7_75t_SL | B->Y | negative | 320 | 0.16 | fall_transition | corner 2 (0.4 V, -40 C, 320 ps, 0.36 fF) | 0.14 | 0.09 | 0.15 | 0.16 | - | 0 | pass | passed |

## Stops and side states

A related pin stops at its cap or once the batches of 2 rounds in a row each miss the surfaces fitted before them by less than 0.4 bound units. The errors are those of its last 2 batches. A side state is dropped from the rounds after the first design where it was never the slowest and always more than 0.6 bound units under it; playback and the fine-step check run every state.

| cell | pin | points | rounds | batch errors | states kept | states dropped |
|---|---|---|---|---|---|---|
| BUFx2_ASAP7_75t_R | A | 320 | 8 | 0.43, 0.22 | none | none |
| INVx1_ASAP7_75t_R | A | 320 | 8 | 0.70, 0.71 | none | none |
| NAND2xp5_ASAP7_75t_R | A | 320 | 8 | 0.78, 0.84 | B1 | none |
| NAND2xp5_ASAP7_75t_R | B | 320 | 8 | 0.82, 0.39 | A1 | none |
| BUFx2_ASAP7_75t_L | A | 320 | 8 | 0.22, 0.12 | none | none |
| INVx1_ASAP7_75t_L | A | 320 | 8 | 0.56, 0.94 | none | none |
| NAND2xp5_ASAP7_75t_L | A | 320 | 8 | 0.71, 0.49 | B1 | none |
| NAND2xp5_ASAP7_75t_L | B | 320 | 8 | 0.50, 0.29 | A1 | none |
| BUFx2_ASAP7_75t_SL | A | 272 | 6 | 0.39, 0.25 | none | none |
| INVx1_ASAP7_75t_SL | A | 320 | 8 | 0.79, 0.25 | none | none |
| NAND2xp5_ASAP7_75t_SL | A | 320 | 8 | 0.66, 0.40 | B1 | none |
| NAND2xp5_ASAP7_75t_SL | B | 320 | 8 | 0.52, 0.20 | A1 | none |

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
| BUFx2_ASAP7_75t_R | ss | surfaces `build/surfaces/ss/R/BUFx2_ASAP7_75t_R.json` | ci_ffss on ss at fb71ba54a53e, 2026-12-23 05:40 UTC | fb71ba54a53e | none |
| INVx1_ASAP7_75t_R | ss | surfaces `build/surfaces/ss/R/INVx1_ASAP7_75t_R.json` | ci_ffss on ss at fb71ba54a53e, 2026-12-23 05:40 UTC | fb71ba54a53e | none |
| NAND2xp5_ASAP7_75t_R | ss | surfaces `build/surfaces/ss/R/NAND2xp5_ASAP7_75t_R.json` | ci_ffss on ss at fb71ba54a53e, 2026-12-23 05:40 UTC | fb71ba54a53e | none |
| BUFx2_ASAP7_75t_L | ss | surfaces `build/surfaces/ss/L/BUFx2_ASAP7_75t_L.json` | ci_ffss on ss at fb71ba54a53e, 2026-12-23 05:40 UTC | fb71ba54a53e | none |
| INVx1_ASAP7_75t_L | ss | surfaces `build/surfaces/ss/L/INVx1_ASAP7_75t_L.json` | ci_ffss on ss at fb71ba54a53e, 2026-12-23 05:40 UTC | fb71ba54a53e | none |
| NAND2xp5_ASAP7_75t_L | ss | surfaces `build/surfaces/ss/L/NAND2xp5_ASAP7_75t_L.json` | ci_ffss on ss at fb71ba54a53e, 2026-12-23 05:40 UTC | fb71ba54a53e | none |
| BUFx2_ASAP7_75t_SL | ss | surfaces `build/surfaces/ss/SL/BUFx2_ASAP7_75t_SL.json` | ci_ffss on ss at fb71ba54a53e, 2026-12-23 05:40 UTC | fb71ba54a53e | none |
| INVx1_ASAP7_75t_SL | ss | surfaces `build/surfaces/ss/SL/INVx1_ASAP7_75t_SL.json` | ci_ffss on ss at fb71ba54a53e, 2026-12-23 05:40 UTC | fb71ba54a53e | none |
| NAND2xp5_ASAP7_75t_SL | ss | surfaces `build/surfaces/ss/SL/NAND2xp5_ASAP7_75t_SL.json` | ci_ffss on ss at fb71ba54a53e, 2026-12-23 05:40 UTC | fb71ba54a53e | none |
