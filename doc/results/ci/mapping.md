# Mapping of the ci set

Made by `cornerwatch map` from the libraries of the clean-clone .ci/run of commit fb71ba5 on 2 cores (taskset -c 0,1), 2026-12-23. Yosys maps adder4_parity.v with `abc -liberty` and each library alone, and a SAT miter proves the mapped netlist equal to the RTL over the cells' Liberty functions. ABC maps to single-output cells only: the last column names the library's multi-output cells, which ABC's log says it set aside.

| library | status | cells | count | area (um2) | set aside by ABC |
|---|---|---|---|---|---|
| cornerwatch_R_tt_0p70v_25c | proved | INVx1_ASAP7_75t_R 21, MAJIxp5_ASAP7_75t_R 3, NAND2xp5_ASAP7_75t_R 43 | 67 | 3.7325 | none |
| cornerwatch_L_tt_0p70v_25c | proved | INVx1_ASAP7_75t_L 21, NAND2xp5_ASAP7_75t_L 46 | 67 | 3.6013 | none |
| cornerwatch_SL_tt_0p70v_25c | proved | INVx1_ASAP7_75t_SL 3, NAND2xp5_ASAP7_75t_SL 16, XOR2xp5_ASAP7_75t_SL 11 | 30 | 2.5078 | none |
| cornerwatch_R_tt_0p45v_m40c | proved | INVx1_ASAP7_75t_R 21, MAJIxp5_ASAP7_75t_R 3, NAND2xp5_ASAP7_75t_R 43 | 67 | 3.7325 | none |
| cornerwatch_L_tt_0p45v_m40c | proved | INVx1_ASAP7_75t_L 21, NAND2xp5_ASAP7_75t_L 46 | 67 | 3.6013 | none |
| cornerwatch_SL_tt_0p45v_m40c | proved | INVx1_ASAP7_75t_SL 3, NAND2xp5_ASAP7_75t_SL 16, XOR2xp5_ASAP7_75t_SL 11 | 30 | 2.5078 | none |
| cornerwatch_R_tt_0p45v_125c | proved | INVx1_ASAP7_75t_R 21, MAJIxp5_ASAP7_75t_R 3, NAND2xp5_ASAP7_75t_R 43 | 67 | 3.7325 | none |
| cornerwatch_L_tt_0p45v_125c | proved | INVx1_ASAP7_75t_L 21, NAND2xp5_ASAP7_75t_L 46 | 67 | 3.6013 | none |
| cornerwatch_SL_tt_0p45v_125c | proved | INVx1_ASAP7_75t_SL 3, NAND2xp5_ASAP7_75t_SL 16, XOR2xp5_ASAP7_75t_SL 11 | 30 | 2.5078 | none |

## Sources

Each cell's surfaces come from `build/surfaces/` where it holds them, and from the committed baseline otherwise. An input that differs is one of the seven cache-key inputs of the run that made the surfaces, against this machine's.

| cell | process | source | run | commit | inputs that differ from this machine |
|---|---|---|---|---|---|
| BUFx2_ASAP7_75t_R | tt | surfaces `build/surfaces/tt/R/BUFx2_ASAP7_75t_R.json` | ci on tt at fb71ba54a53e, 2026-12-23 05:16 UTC | fb71ba54a53e | none |
| INVx1_ASAP7_75t_R | tt | surfaces `build/surfaces/tt/R/INVx1_ASAP7_75t_R.json` | ci on tt at fb71ba54a53e, 2026-12-23 05:16 UTC | fb71ba54a53e | none |
| NAND2xp5_ASAP7_75t_R | tt | surfaces `build/surfaces/tt/R/NAND2xp5_ASAP7_75t_R.json` | ci on tt at fb71ba54a53e, 2026-12-23 05:16 UTC | fb71ba54a53e | none |
| MAJIxp5_ASAP7_75t_R | tt | surfaces `build/surfaces/tt/R/MAJIxp5_ASAP7_75t_R.json` | ci on tt at fb71ba54a53e, 2026-12-23 05:16 UTC | fb71ba54a53e | none |
| BUFx2_ASAP7_75t_L | tt | surfaces `build/surfaces/tt/L/BUFx2_ASAP7_75t_L.json` | ci on tt at fb71ba54a53e, 2026-12-23 05:16 UTC | fb71ba54a53e | none |
| INVx1_ASAP7_75t_L | tt | surfaces `build/surfaces/tt/L/INVx1_ASAP7_75t_L.json` | ci on tt at fb71ba54a53e, 2026-12-23 05:16 UTC | fb71ba54a53e | none |
| NAND2xp5_ASAP7_75t_L | tt | surfaces `build/surfaces/tt/L/NAND2xp5_ASAP7_75t_L.json` | ci on tt at fb71ba54a53e, 2026-12-23 05:16 UTC | fb71ba54a53e | none |
| AOI22xp5_ASAP7_75t_L | tt | surfaces `build/surfaces/tt/L/AOI22xp5_ASAP7_75t_L.json` | ci on tt at fb71ba54a53e, 2026-12-23 05:16 UTC | fb71ba54a53e | none |
| BUFx2_ASAP7_75t_SL | tt | surfaces `build/surfaces/tt/SL/BUFx2_ASAP7_75t_SL.json` | ci on tt at fb71ba54a53e, 2026-12-23 05:16 UTC | fb71ba54a53e | none |
| INVx1_ASAP7_75t_SL | tt | surfaces `build/surfaces/tt/SL/INVx1_ASAP7_75t_SL.json` | ci on tt at fb71ba54a53e, 2026-12-23 05:16 UTC | fb71ba54a53e | none |
| NAND2xp5_ASAP7_75t_SL | tt | surfaces `build/surfaces/tt/SL/NAND2xp5_ASAP7_75t_SL.json` | ci on tt at fb71ba54a53e, 2026-12-23 05:16 UTC | fb71ba54a53e | none |
| XOR2xp5_ASAP7_75t_SL | tt | surfaces `build/surfaces/tt/SL/XOR2xp5_ASAP7_75t_SL.json` | ci on tt at fb71ba54a53e, 2026-12-23 05:16 UTC | fb71ba54a53e | none |
