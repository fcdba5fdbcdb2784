# Mapping of the ci_ffss set

Made by `cornerwatch map` from the libraries of the clean-clone .ci/run of commit fb71ba5 on 2 cores (taskset -c 0,1), 2026-12-23. Yosys maps adder4_parity.v with `abc -liberty` and each library alone, and a SAT miter proves the mapped netlist equal to the RTL over the cells' Liberty functions. ABC maps to single-output cells only: the last column names the library's multi-output cells, which ABC's log says it set aside.

| library | status | cells | count | area (um2) | set aside by ABC |
|---|---|---|---|---|---|
| cornerwatch_R_ss_0p63v_100c | proved | INVx1_ASAP7_75t_R 21, NAND2xp5_ASAP7_75t_R 46 | 67 | 3.6013 | none |
| cornerwatch_L_ss_0p63v_100c | proved | INVx1_ASAP7_75t_L 21, NAND2xp5_ASAP7_75t_L 46 | 67 | 3.6013 | none |
| cornerwatch_SL_ss_0p63v_100c | proved | INVx1_ASAP7_75t_SL 21, NAND2xp5_ASAP7_75t_SL 46 | 67 | 3.6013 | none |
| cornerwatch_R_ff_0p77v_0c | proved | INVx1_ASAP7_75t_R 21, NAND2xp5_ASAP7_75t_R 46 | 67 | 3.6013 | none |
| cornerwatch_L_ff_0p77v_0c | proved | INVx1_ASAP7_75t_L 21, NAND2xp5_ASAP7_75t_L 46 | 67 | 3.6013 | none |
| cornerwatch_SL_ff_0p77v_0c | proved | INVx1_ASAP7_75t_SL 21, NAND2xp5_ASAP7_75t_SL 46 | 67 | 3.6013 | none |

## Sources

Each cell's surfaces come from `build/surfaces/` where it holds them, and from the committed baseline otherwise. An input that differs is one of the seven cache-key inputs of the run that made the surfaces, against this machine's.

| cell | process | source | run | commit | inputs that differ from this machine |
|---|---|---|---|---|---|
| BUFx2_ASAP7_75t_R | ff | surfaces `build/surfaces/ff/R/BUFx2_ASAP7_75t_R.json` | ci_ffss on ff at fb71ba54a53e, 2026-12-23 05:45 UTC | fb71ba54a53e | none |
| BUFx2_ASAP7_75t_R | ss | surfaces `build/surfaces/ss/R/BUFx2_ASAP7_75t_R.json` | ci_ffss on ss at fb71ba54a53e, 2026-12-23 05:40 UTC | fb71ba54a53e | none |
| INVx1_ASAP7_75t_R | ff | surfaces `build/surfaces/ff/R/INVx1_ASAP7_75t_R.json` | ci_ffss on ff at fb71ba54a53e, 2026-12-23 05:45 UTC | fb71ba54a53e | none |
| INVx1_ASAP7_75t_R | ss | surfaces `build/surfaces/ss/R/INVx1_ASAP7_75t_R.json` | ci_ffss on ss at fb71ba54a53e, 2026-12-23 05:40 UTC | fb71ba54a53e | none |
| NAND2xp5_ASAP7_75t_R | ff | surfaces `build/surfaces/ff/R/NAND2xp5_ASAP7_75t_R.json` | ci_ffss on ff at fb71ba54a53e, 2026-12-23 05:45 UTC | fb71ba54a53e | none |
| NAND2xp5_ASAP7_75t_R | ss | surfaces `build/surfaces/ss/R/NAND2xp5_ASAP7_75t_R.json` | ci_ffss on ss at fb71ba54a53e, 2026-12-23 05:40 UTC | fb71ba54a53e | none |
| BUFx2_ASAP7_75t_L | ff | surfaces `build/surfaces/ff/L/BUFx2_ASAP7_75t_L.json` | ci_ffss on ff at fb71ba54a53e, 2026-12-23 05:45 UTC | fb71ba54a53e | none |
| BUFx2_ASAP7_75t_L | ss | surfaces `build/surfaces/ss/L/BUFx2_ASAP7_75t_L.json` | ci_ffss on ss at fb71ba54a53e, 2026-12-23 05:40 UTC | fb71ba54a53e | none |
| INVx1_ASAP7_75t_L | ff | surfaces `build/surfaces/ff/L/INVx1_ASAP7_75t_L.json` | ci_ffss on ff at fb71ba54a53e, 2026-12-23 05:45 UTC | fb71ba54a53e | none |
| INVx1_ASAP7_75t_L | ss | surfaces `build/surfaces/ss/L/INVx1_ASAP7_75t_L.json` | ci_ffss on ss at fb71ba54a53e, 2026-12-23 05:40 UTC | fb71ba54a53e | none |
| NAND2xp5_ASAP7_75t_L | ff | surfaces `build/surfaces/ff/L/NAND2xp5_ASAP7_75t_L.json` | ci_ffss on ff at fb71ba54a53e, 2026-12-23 05:45 UTC | fb71ba54a53e | none |
| NAND2xp5_ASAP7_75t_L | ss | surfaces `build/surfaces/ss/L/NAND2xp5_ASAP7_75t_L.json` | ci_ffss on ss at fb71ba54a53e, 2026-12-23 05:40 UTC | fb71ba54a53e | none |
| BUFx2_ASAP7_75t_SL | ff | surfaces `build/surfaces/ff/SL/BUFx2_ASAP7_75t_SL.json` | ci_ffss on ff at fb71ba54a53e, 2026-12-23 05:45 UTC | fb71ba54a53e | none |
| BUFx2_ASAP7_75t_SL | ss | surfaces `build/surfaces/ss/SL/BUFx2_ASAP7_75t_SL.json` | ci_ffss on ss at fb71ba54a53e, 2026-12-23 05:40 UTC | fb71ba54a53e | none |
| INVx1_ASAP7_75t_SL | ff | surfaces `build/surfaces/ff/SL/INVx1_ASAP7_75t_SL.json` | ci_ffss on ff at fb71ba54a53e, 2026-12-23 05:45 UTC | fb71ba54a53e | none |
| INVx1_ASAP7_75t_SL | ss | surfaces `build/surfaces/ss/SL/INVx1_ASAP7_75t_SL.json` | ci_ffss on ss at fb71ba54a53e, 2026-12-23 05:40 UTC | fb71ba54a53e | none |
| NAND2xp5_ASAP7_75t_SL | ff | surfaces `build/surfaces/ff/SL/NAND2xp5_ASAP7_75t_SL.json` | ci_ffss on ff at fb71ba54a53e, 2026-12-23 05:45 UTC | fb71ba54a53e | none |
| NAND2xp5_ASAP7_75t_SL | ss | surfaces `build/surfaces/ss/SL/NAND2xp5_ASAP7_75t_SL.json` | ci_ffss on ss at fb71ba54a53e, 2026-12-23 05:40 UTC | fb71ba54a53e | none |
