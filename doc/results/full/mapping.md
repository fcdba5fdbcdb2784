# Mapping of the full set

Made by `cornerwatch map` from the libraries of the full job's buffer family and mapping cells, characterised at 8ca2706 and fitted again from its cache at 2d8d10c (2026-12-21). Yosys maps adder4_parity.v with `abc -liberty` and each library alone, and a SAT miter proves the mapped netlist equal to the RTL over the cells' Liberty functions.

| library | status | cells | count | area (um2) |
|---|---|---|---|---|
| cornerwatch_R_tt_0p70v_25c | proved | INVx1_ASAP7_75t_R 21, NAND2xp5_ASAP7_75t_R 46 | 67 | 3.6013 |
| cornerwatch_L_tt_0p70v_25c | proved | INVx1_ASAP7_75t_L 21, NAND2xp5_ASAP7_75t_L 46 | 67 | 3.6013 |
| cornerwatch_SL_tt_0p70v_25c | proved | INVx1_ASAP7_75t_SL 21, NAND2xp5_ASAP7_75t_SL 46 | 67 | 3.6013 |
| cornerwatch_R_tt_0p45v_m40c | proved | INVx1_ASAP7_75t_R 21, NAND2xp5_ASAP7_75t_R 46 | 67 | 3.6013 |
| cornerwatch_L_tt_0p45v_m40c | proved | INVx1_ASAP7_75t_L 21, NAND2xp5_ASAP7_75t_L 46 | 67 | 3.6013 |
| cornerwatch_SL_tt_0p45v_m40c | proved | INVx1_ASAP7_75t_SL 21, NAND2xp5_ASAP7_75t_SL 46 | 67 | 3.6013 |
| cornerwatch_R_tt_0p45v_125c | proved | INVx1_ASAP7_75t_R 21, NAND2xp5_ASAP7_75t_R 46 | 67 | 3.6013 |
| cornerwatch_L_tt_0p45v_125c | proved | INVx1_ASAP7_75t_L 21, NAND2xp5_ASAP7_75t_L 46 | 67 | 3.6013 |
| cornerwatch_SL_tt_0p45v_125c | proved | INVx1_ASAP7_75t_SL 21, NAND2xp5_ASAP7_75t_SL 46 | 67 | 3.6013 |
| cornerwatch_R_ss_0p63v_100c | proved | INVx1_ASAP7_75t_R 21, NAND2xp5_ASAP7_75t_R 46 | 67 | 3.6013 |
| cornerwatch_L_ss_0p63v_100c | proved | INVx1_ASAP7_75t_L 21, NAND2xp5_ASAP7_75t_L 46 | 67 | 3.6013 |
| cornerwatch_SL_ss_0p63v_100c | proved | INVx1_ASAP7_75t_SL 21, NAND2xp5_ASAP7_75t_SL 46 | 67 | 3.6013 |
| cornerwatch_R_ff_0p77v_0c | proved | INVx1_ASAP7_75t_R 21, NAND2xp5_ASAP7_75t_R 46 | 67 | 3.6013 |
| cornerwatch_L_ff_0p77v_0c | proved | INVx1_ASAP7_75t_L 21, NAND2xp5_ASAP7_75t_L 46 | 67 | 3.6013 |
| cornerwatch_SL_ff_0p77v_0c | proved | INVx1_ASAP7_75t_SL 21, NAND2xp5_ASAP7_75t_SL 46 | 67 | 3.6013 |

## Sources

Each cell's surfaces come from `build/surfaces/` where it holds them, and from the committed baseline otherwise. An input that differs is one of the seven cache-key inputs of the run that made the surfaces, against this machine's.

| cell | process | source | run | commit | inputs that differ from this machine |
|---|---|---|---|---|---|
| BUFx2_ASAP7_75t_R | ff | surfaces `build/surfaces/ff/R/BUFx2_ASAP7_75t_R.json` | full on ff at 2d8d10c59edc, 2026-12-21 05:40 UTC | 2d8d10c59edc | none |
| BUFx2_ASAP7_75t_R | ss | surfaces `build/surfaces/ss/R/BUFx2_ASAP7_75t_R.json` | full on ss at 2d8d10c59edc, 2026-12-21 05:29 UTC | 2d8d10c59edc | none |
| BUFx2_ASAP7_75t_R | tt | surfaces `build/surfaces/tt/R/BUFx2_ASAP7_75t_R.json` | full on tt at 2d8d10c59edc, 2026-12-21 05:16 UTC | 2d8d10c59edc | none |
| BUFx3_ASAP7_75t_R | ff | surfaces `build/surfaces/ff/R/BUFx3_ASAP7_75t_R.json` | full on ff at 2d8d10c59edc, 2026-12-21 05:40 UTC | 2d8d10c59edc | none |
| BUFx3_ASAP7_75t_R | ss | surfaces `build/surfaces/ss/R/BUFx3_ASAP7_75t_R.json` | full on ss at 2d8d10c59edc, 2026-12-21 05:29 UTC | 2d8d10c59edc | none |
| BUFx3_ASAP7_75t_R | tt | surfaces `build/surfaces/tt/R/BUFx3_ASAP7_75t_R.json` | full on tt at 2d8d10c59edc, 2026-12-21 05:16 UTC | 2d8d10c59edc | none |
| BUFx4_ASAP7_75t_R | ff | surfaces `build/surfaces/ff/R/BUFx4_ASAP7_75t_R.json` | full on ff at 2d8d10c59edc, 2026-12-21 05:40 UTC | 2d8d10c59edc | none |
| BUFx4_ASAP7_75t_R | ss | surfaces `build/surfaces/ss/R/BUFx4_ASAP7_75t_R.json` | full on ss at 2d8d10c59edc, 2026-12-21 05:29 UTC | 2d8d10c59edc | none |
| BUFx4_ASAP7_75t_R | tt | surfaces `build/surfaces/tt/R/BUFx4_ASAP7_75t_R.json` | full on tt at 2d8d10c59edc, 2026-12-21 05:16 UTC | 2d8d10c59edc | none |
| BUFx4f_ASAP7_75t_R | ff | surfaces `build/surfaces/ff/R/BUFx4f_ASAP7_75t_R.json` | full on ff at 2d8d10c59edc, 2026-12-21 05:40 UTC | 2d8d10c59edc | none |
| BUFx4f_ASAP7_75t_R | ss | surfaces `build/surfaces/ss/R/BUFx4f_ASAP7_75t_R.json` | full on ss at 2d8d10c59edc, 2026-12-21 05:29 UTC | 2d8d10c59edc | none |
| BUFx4f_ASAP7_75t_R | tt | surfaces `build/surfaces/tt/R/BUFx4f_ASAP7_75t_R.json` | full on tt at 2d8d10c59edc, 2026-12-21 05:16 UTC | 2d8d10c59edc | none |
| BUFx5_ASAP7_75t_R | ff | surfaces `build/surfaces/ff/R/BUFx5_ASAP7_75t_R.json` | full on ff at 2d8d10c59edc, 2026-12-21 05:40 UTC | 2d8d10c59edc | none |
| BUFx5_ASAP7_75t_R | ss | surfaces `build/surfaces/ss/R/BUFx5_ASAP7_75t_R.json` | full on ss at 2d8d10c59edc, 2026-12-21 05:29 UTC | 2d8d10c59edc | none |
| BUFx5_ASAP7_75t_R | tt | surfaces `build/surfaces/tt/R/BUFx5_ASAP7_75t_R.json` | full on tt at 2d8d10c59edc, 2026-12-21 05:16 UTC | 2d8d10c59edc | none |
| BUFx6f_ASAP7_75t_R | ff | surfaces `build/surfaces/ff/R/BUFx6f_ASAP7_75t_R.json` | full on ff at 2d8d10c59edc, 2026-12-21 05:40 UTC | 2d8d10c59edc | none |
| BUFx6f_ASAP7_75t_R | ss | surfaces `build/surfaces/ss/R/BUFx6f_ASAP7_75t_R.json` | full on ss at 2d8d10c59edc, 2026-12-21 05:29 UTC | 2d8d10c59edc | none |
| BUFx6f_ASAP7_75t_R | tt | surfaces `build/surfaces/tt/R/BUFx6f_ASAP7_75t_R.json` | full on tt at 2d8d10c59edc, 2026-12-21 05:16 UTC | 2d8d10c59edc | none |
| BUFx8_ASAP7_75t_R | ff | surfaces `build/surfaces/ff/R/BUFx8_ASAP7_75t_R.json` | full on ff at 2d8d10c59edc, 2026-12-21 05:40 UTC | 2d8d10c59edc | none |
| BUFx8_ASAP7_75t_R | ss | surfaces `build/surfaces/ss/R/BUFx8_ASAP7_75t_R.json` | full on ss at 2d8d10c59edc, 2026-12-21 05:29 UTC | 2d8d10c59edc | none |
| BUFx8_ASAP7_75t_R | tt | surfaces `build/surfaces/tt/R/BUFx8_ASAP7_75t_R.json` | full on tt at 2d8d10c59edc, 2026-12-21 05:16 UTC | 2d8d10c59edc | none |
| BUFx2_ASAP7_75t_L | ff | surfaces `build/surfaces/ff/L/BUFx2_ASAP7_75t_L.json` | full on ff at 2d8d10c59edc, 2026-12-21 05:40 UTC | 2d8d10c59edc | none |
| BUFx2_ASAP7_75t_L | ss | surfaces `build/surfaces/ss/L/BUFx2_ASAP7_75t_L.json` | full on ss at 2d8d10c59edc, 2026-12-21 05:29 UTC | 2d8d10c59edc | none |
| BUFx2_ASAP7_75t_L | tt | surfaces `build/surfaces/tt/L/BUFx2_ASAP7_75t_L.json` | full on tt at 2d8d10c59edc, 2026-12-21 05:16 UTC | 2d8d10c59edc | none |
| BUFx3_ASAP7_75t_L | ff | surfaces `build/surfaces/ff/L/BUFx3_ASAP7_75t_L.json` | full on ff at 2d8d10c59edc, 2026-12-21 05:40 UTC | 2d8d10c59edc | none |
| BUFx3_ASAP7_75t_L | ss | surfaces `build/surfaces/ss/L/BUFx3_ASAP7_75t_L.json` | full on ss at 2d8d10c59edc, 2026-12-21 05:29 UTC | 2d8d10c59edc | none |
| BUFx3_ASAP7_75t_L | tt | surfaces `build/surfaces/tt/L/BUFx3_ASAP7_75t_L.json` | full on tt at 2d8d10c59edc, 2026-12-21 05:16 UTC | 2d8d10c59edc | none |
| BUFx4_ASAP7_75t_L | ff | surfaces `build/surfaces/ff/L/BUFx4_ASAP7_75t_L.json` | full on ff at 2d8d10c59edc, 2026-12-21 05:40 UTC | 2d8d10c59edc | none |
| BUFx4_ASAP7_75t_L | ss | surfaces `build/surfaces/ss/L/BUFx4_ASAP7_75t_L.json` | full on ss at 2d8d10c59edc, 2026-12-21 05:29 UTC | 2d8d10c59edc | none |
| BUFx4_ASAP7_75t_L | tt | surfaces `build/surfaces/tt/L/BUFx4_ASAP7_75t_L.json` | full on tt at 2d8d10c59edc, 2026-12-21 05:16 UTC | 2d8d10c59edc | none |
| BUFx4f_ASAP7_75t_L | ff | surfaces `build/surfaces/ff/L/BUFx4f_ASAP7_75t_L.json` | full on ff at 2d8d10c59edc, 2026-12-21 05:40 UTC | 2d8d10c59edc | none |
| BUFx4f_ASAP7_75t_L | ss | surfaces `build/surfaces/ss/L/BUFx4f_ASAP7_75t_L.json` | full on ss at 2d8d10c59edc, 2026-12-21 05:29 UTC | 2d8d10c59edc | none |
| BUFx4f_ASAP7_75t_L | tt | surfaces `build/surfaces/tt/L/BUFx4f_ASAP7_75t_L.json` | full on tt at 2d8d10c59edc, 2026-12-21 05:16 UTC | 2d8d10c59edc | none |
| BUFx5_ASAP7_75t_L | ff | surfaces `build/surfaces/ff/L/BUFx5_ASAP7_75t_L.json` | full on ff at 2d8d10c59edc, 2026-12-21 05:40 UTC | 2d8d10c59edc | none |
| BUFx5_ASAP7_75t_L | ss | surfaces `build/surfaces/ss/L/BUFx5_ASAP7_75t_L.json` | full on ss at 2d8d10c59edc, 2026-12-21 05:29 UTC | 2d8d10c59edc | none |
| BUFx5_ASAP7_75t_L | tt | surfaces `build/surfaces/tt/L/BUFx5_ASAP7_75t_L.json` | full on tt at 2d8d10c59edc, 2026-12-21 05:16 UTC | 2d8d10c59edc | none |
| BUFx6f_ASAP7_75t_L | ff | surfaces `build/surfaces/ff/L/BUFx6f_ASAP7_75t_L.json` | full on ff at 2d8d10c59edc, 2026-12-21 05:40 UTC | 2d8d10c59edc | none |
| BUFx6f_ASAP7_75t_L | ss | surfaces `build/surfaces/ss/L/BUFx6f_ASAP7_75t_L.json` | full on ss at 2d8d10c59edc, 2026-12-21 05:29 UTC | 2d8d10c59edc | none |
| BUFx6f_ASAP7_75t_L | tt | surfaces `build/surfaces/tt/L/BUFx6f_ASAP7_75t_L.json` | full on tt at 2d8d10c59edc, 2026-12-21 05:16 UTC | 2d8d10c59edc | none |
| BUFx8_ASAP7_75t_L | ff | surfaces `build/surfaces/ff/L/BUFx8_ASAP7_75t_L.json` | full on ff at 2d8d10c59edc, 2026-12-21 05:40 UTC | 2d8d10c59edc | none |
| BUFx8_ASAP7_75t_L | ss | surfaces `build/surfaces/ss/L/BUFx8_ASAP7_75t_L.json` | full on ss at 2d8d10c59edc, 2026-12-21 05:29 UTC | 2d8d10c59edc | none |
| BUFx8_ASAP7_75t_L | tt | surfaces `build/surfaces/tt/L/BUFx8_ASAP7_75t_L.json` | full on tt at 2d8d10c59edc, 2026-12-21 05:16 UTC | 2d8d10c59edc | none |
| BUFx2_ASAP7_75t_SL | ff | surfaces `build/surfaces/ff/SL/BUFx2_ASAP7_75t_SL.json` | full on ff at 2d8d10c59edc, 2026-12-21 05:40 UTC | 2d8d10c59edc | none |
| BUFx2_ASAP7_75t_SL | ss | surfaces `build/surfaces/ss/SL/BUFx2_ASAP7_75t_SL.json` | full on ss at 2d8d10c59edc, 2026-12-21 05:29 UTC | 2d8d10c59edc | none |
| BUFx2_ASAP7_75t_SL | tt | surfaces `build/surfaces/tt/SL/BUFx2_ASAP7_75t_SL.json` | full on tt at 2d8d10c59edc, 2026-12-21 05:16 UTC | 2d8d10c59edc | none |
| BUFx3_ASAP7_75t_SL | ff | surfaces `build/surfaces/ff/SL/BUFx3_ASAP7_75t_SL.json` | full on ff at 2d8d10c59edc, 2026-12-21 05:40 UTC | 2d8d10c59edc | none |
| BUFx3_ASAP7_75t_SL | ss | surfaces `build/surfaces/ss/SL/BUFx3_ASAP7_75t_SL.json` | full on ss at 2d8d10c59edc, 2026-12-21 05:29 UTC | 2d8d10c59edc | none |
| BUFx3_ASAP7_75t_SL | tt | surfaces `build/surfaces/tt/SL/BUFx3_ASAP7_75t_SL.json` | full on tt at 2d8d10c59edc, 2026-12-21 05:16 UTC | 2d8d10c59edc | none |
| BUFx4_ASAP7_75t_SL | ff | surfaces `build/surfaces/ff/SL/BUFx4_ASAP7_75t_SL.json` | full on ff at 2d8d10c59edc, 2026-12-21 05:40 UTC | 2d8d10c59edc | none |
| BUFx4_ASAP7_75t_SL | ss | surfaces `build/surfaces/ss/SL/BUFx4_ASAP7_75t_SL.json` | full on ss at 2d8d10c59edc, 2026-12-21 05:29 UTC | 2d8d10c59edc | none |
| BUFx4_ASAP7_75t_SL | tt | surfaces `build/surfaces/tt/SL/BUFx4_ASAP7_75t_SL.json` | full on tt at 2d8d10c59edc, 2026-12-21 05:16 UTC | 2d8d10c59edc | none |
| BUFx4f_ASAP7_75t_SL | ff | surfaces `build/surfaces/ff/SL/BUFx4f_ASAP7_75t_SL.json` | full on ff at 2d8d10c59edc, 2026-12-21 05:40 UTC | 2d8d10c59edc | none |
| BUFx4f_ASAP7_75t_SL | ss | surfaces `build/surfaces/ss/SL/BUFx4f_ASAP7_75t_SL.json` | full on ss at 2d8d10c59edc, 2026-12-21 05:29 UTC | 2d8d10c59edc | none |
| BUFx4f_ASAP7_75t_SL | tt | surfaces `build/surfaces/tt/SL/BUFx4f_ASAP7_75t_SL.json` | full on tt at 2d8d10c59edc, 2026-12-21 05:16 UTC | 2d8d10c59edc | none |
| BUFx5_ASAP7_75t_SL | ff | surfaces `build/surfaces/ff/SL/BUFx5_ASAP7_75t_SL.json` | full on ff at 2d8d10c59edc, 2026-12-21 05:40 UTC | 2d8d10c59edc | none |
| BUFx5_ASAP7_75t_SL | ss | surfaces `build/surfaces/ss/SL/BUFx5_ASAP7_75t_SL.json` | full on ss at 2d8d10c59edc, 2026-12-21 05:29 UTC | 2d8d10c59edc | none |
| BUFx5_ASAP7_75t_SL | tt | surfaces `build/surfaces/tt/SL/BUFx5_ASAP7_75t_SL.json` | full on tt at 2d8d10c59edc, 2026-12-21 05:16 UTC | 2d8d10c59edc | none |
| BUFx6f_ASAP7_75t_SL | ff | surfaces `build/surfaces/ff/SL/BUFx6f_ASAP7_75t_SL.json` | full on ff at 2d8d10c59edc, 2026-12-21 05:40 UTC | 2d8d10c59edc | none |
| BUFx6f_ASAP7_75t_SL | ss | surfaces `build/surfaces/ss/SL/BUFx6f_ASAP7_75t_SL.json` | full on ss at 2d8d10c59edc, 2026-12-21 05:29 UTC | 2d8d10c59edc | none |
| BUFx6f_ASAP7_75t_SL | tt | surfaces `build/surfaces/tt/SL/BUFx6f_ASAP7_75t_SL.json` | full on tt at 2d8d10c59edc, 2026-12-21 05:16 UTC | 2d8d10c59edc | none |
| BUFx8_ASAP7_75t_SL | ff | surfaces `build/surfaces/ff/SL/BUFx8_ASAP7_75t_SL.json` | full on ff at 2d8d10c59edc, 2026-12-21 05:40 UTC | 2d8d10c59edc | none |
| BUFx8_ASAP7_75t_SL | ss | surfaces `build/surfaces/ss/SL/BUFx8_ASAP7_75t_SL.json` | full on ss at 2d8d10c59edc, 2026-12-21 05:29 UTC | 2d8d10c59edc | none |
| BUFx8_ASAP7_75t_SL | tt | surfaces `build/surfaces/tt/SL/BUFx8_ASAP7_75t_SL.json` | full on tt at 2d8d10c59edc, 2026-12-21 05:16 UTC | 2d8d10c59edc | none |
| INVx1_ASAP7_75t_R | ff | surfaces `build/surfaces/ff/R/INVx1_ASAP7_75t_R.json` | full on ff at 2d8d10c59edc, 2026-12-21 05:40 UTC | 2d8d10c59edc | none |
| INVx1_ASAP7_75t_R | ss | surfaces `build/surfaces/ss/R/INVx1_ASAP7_75t_R.json` | full on ss at 2d8d10c59edc, 2026-12-21 05:29 UTC | 2d8d10c59edc | none |
| INVx1_ASAP7_75t_R | tt | surfaces `build/surfaces/tt/R/INVx1_ASAP7_75t_R.json` | full on tt at 2d8d10c59edc, 2026-12-21 05:16 UTC | 2d8d10c59edc | none |
| NAND2xp5_ASAP7_75t_R | ff | surfaces `build/surfaces/ff/R/NAND2xp5_ASAP7_75t_R.json` | full on ff at 2d8d10c59edc, 2026-12-21 05:40 UTC | 2d8d10c59edc | none |
| NAND2xp5_ASAP7_75t_R | ss | surfaces `build/surfaces/ss/R/NAND2xp5_ASAP7_75t_R.json` | full on ss at 2d8d10c59edc, 2026-12-21 05:29 UTC | 2d8d10c59edc | none |
| NAND2xp5_ASAP7_75t_R | tt | surfaces `build/surfaces/tt/R/NAND2xp5_ASAP7_75t_R.json` | full on tt at 2d8d10c59edc, 2026-12-21 05:16 UTC | 2d8d10c59edc | none |
| INVx1_ASAP7_75t_L | ff | surfaces `build/surfaces/ff/L/INVx1_ASAP7_75t_L.json` | full on ff at 2d8d10c59edc, 2026-12-21 05:40 UTC | 2d8d10c59edc | none |
| INVx1_ASAP7_75t_L | ss | surfaces `build/surfaces/ss/L/INVx1_ASAP7_75t_L.json` | full on ss at 2d8d10c59edc, 2026-12-21 05:29 UTC | 2d8d10c59edc | none |
| INVx1_ASAP7_75t_L | tt | surfaces `build/surfaces/tt/L/INVx1_ASAP7_75t_L.json` | full on tt at 2d8d10c59edc, 2026-12-21 05:16 UTC | 2d8d10c59edc | none |
| NAND2xp5_ASAP7_75t_L | ff | surfaces `build/surfaces/ff/L/NAND2xp5_ASAP7_75t_L.json` | full on ff at 2d8d10c59edc, 2026-12-21 05:40 UTC | 2d8d10c59edc | none |
| NAND2xp5_ASAP7_75t_L | ss | surfaces `build/surfaces/ss/L/NAND2xp5_ASAP7_75t_L.json` | full on ss at 2d8d10c59edc, 2026-12-21 05:29 UTC | 2d8d10c59edc | none |
| NAND2xp5_ASAP7_75t_L | tt | surfaces `build/surfaces/tt/L/NAND2xp5_ASAP7_75t_L.json` | full on tt at 2d8d10c59edc, 2026-12-21 05:16 UTC | 2d8d10c59edc | none |
| INVx1_ASAP7_75t_SL | ff | surfaces `build/surfaces/ff/SL/INVx1_ASAP7_75t_SL.json` | full on ff at 2d8d10c59edc, 2026-12-21 05:40 UTC | 2d8d10c59edc | none |
| INVx1_ASAP7_75t_SL | ss | surfaces `build/surfaces/ss/SL/INVx1_ASAP7_75t_SL.json` | full on ss at 2d8d10c59edc, 2026-12-21 05:29 UTC | 2d8d10c59edc | none |
| INVx1_ASAP7_75t_SL | tt | surfaces `build/surfaces/tt/SL/INVx1_ASAP7_75t_SL.json` | full on tt at 2d8d10c59edc, 2026-12-21 05:16 UTC | 2d8d10c59edc | none |
| NAND2xp5_ASAP7_75t_SL | ff | surfaces `build/surfaces/ff/SL/NAND2xp5_ASAP7_75t_SL.json` | full on ff at 2d8d10c59edc, 2026-12-21 05:40 UTC | 2d8d10c59edc | none |
| NAND2xp5_ASAP7_75t_SL | ss | surfaces `build/surfaces/ss/SL/NAND2xp5_ASAP7_75t_SL.json` | full on ss at 2d8d10c59edc, 2026-12-21 05:29 UTC | 2d8d10c59edc | none |
| NAND2xp5_ASAP7_75t_SL | tt | surfaces `build/surfaces/tt/SL/NAND2xp5_ASAP7_75t_SL.json` | full on tt at 2d8d10c59edc, 2026-12-21 05:16 UTC | 2d8d10c59edc | none |
