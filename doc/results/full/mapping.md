# Mapping of the full set

Made by `cornerwatch map` from the libraries of the whole set from the baselines at 0987561. Yosys maps adder4_parity.v with `abc -liberty` and each library alone, and a SAT miter proves the mapped netlist equal to the RTL over the cells' Liberty functions. ABC maps to single-output cells only: the last column names the library's multi-output cells, which ABC's log says it set aside.

| library | status | cells | count | area (um2) | set aside by ABC |
|---|---|---|---|---|---|
| cornerwatch_R_tt_0p70v_25c | proved | INVx1_ASAP7_75t_R 5, MAJIxp5_ASAP7_75t_R 3, MAJx2_ASAP7_75t_R 2, NAND2xp5_ASAP7_75t_R 5, XOR2xp5_ASAP7_75t_R 11 | 26 | 2.5223 | FAx1_ASAP7_75t_R |
| cornerwatch_L_tt_0p70v_25c | proved | INVx1_ASAP7_75t_L 5, MAJIxp5_ASAP7_75t_L 3, MAJx2_ASAP7_75t_L 2, NAND2xp5_ASAP7_75t_L 5, XOR2xp5_ASAP7_75t_L 11 | 26 | 2.5223 | FAx1_ASAP7_75t_L |
| cornerwatch_SL_tt_0p70v_25c | proved | INVx1_ASAP7_75t_SL 5, MAJIxp5_ASAP7_75t_SL 3, MAJx2_ASAP7_75t_SL 2, NAND2xp5_ASAP7_75t_SL 5, XOR2xp5_ASAP7_75t_SL 11 | 26 | 2.5223 | FAx1_ASAP7_75t_SL |
| cornerwatch_R_tt_0p45v_m40c | proved | INVx1_ASAP7_75t_R 5, MAJIxp5_ASAP7_75t_R 3, MAJx2_ASAP7_75t_R 2, NAND2xp5_ASAP7_75t_R 5, XOR2xp5_ASAP7_75t_R 11 | 26 | 2.5223 | FAx1_ASAP7_75t_R |
| cornerwatch_L_tt_0p45v_m40c | proved | INVx1_ASAP7_75t_L 5, MAJIxp5_ASAP7_75t_L 3, MAJx2_ASAP7_75t_L 2, NAND2xp5_ASAP7_75t_L 5, XOR2xp5_ASAP7_75t_L 11 | 26 | 2.5223 | FAx1_ASAP7_75t_L |
| cornerwatch_SL_tt_0p45v_m40c | proved | INVx1_ASAP7_75t_SL 5, MAJIxp5_ASAP7_75t_SL 3, MAJx2_ASAP7_75t_SL 2, NAND2xp5_ASAP7_75t_SL 5, XOR2xp5_ASAP7_75t_SL 11 | 26 | 2.5223 | FAx1_ASAP7_75t_SL |
| cornerwatch_R_tt_0p45v_125c | proved | INVx1_ASAP7_75t_R 5, MAJIxp5_ASAP7_75t_R 3, MAJx2_ASAP7_75t_R 2, NAND2xp5_ASAP7_75t_R 5, XOR2xp5_ASAP7_75t_R 11 | 26 | 2.5223 | FAx1_ASAP7_75t_R |
| cornerwatch_L_tt_0p45v_125c | proved | INVx1_ASAP7_75t_L 5, MAJIxp5_ASAP7_75t_L 3, MAJx2_ASAP7_75t_L 2, NAND2xp5_ASAP7_75t_L 5, XOR2xp5_ASAP7_75t_L 11 | 26 | 2.5223 | FAx1_ASAP7_75t_L |
| cornerwatch_SL_tt_0p45v_125c | proved | INVx1_ASAP7_75t_SL 5, MAJIxp5_ASAP7_75t_SL 3, MAJx2_ASAP7_75t_SL 2, NAND2xp5_ASAP7_75t_SL 5, XOR2xp5_ASAP7_75t_SL 11 | 26 | 2.5223 | FAx1_ASAP7_75t_SL |
| cornerwatch_R_ss_0p63v_100c | proved | INVx1_ASAP7_75t_R 5, MAJIxp5_ASAP7_75t_R 3, MAJx2_ASAP7_75t_R 2, NAND2xp5_ASAP7_75t_R 5, XOR2xp5_ASAP7_75t_R 11 | 26 | 2.5223 | none |
| cornerwatch_L_ss_0p63v_100c | proved | INVx1_ASAP7_75t_L 5, MAJIxp5_ASAP7_75t_L 3, MAJx2_ASAP7_75t_L 2, NAND2xp5_ASAP7_75t_L 5, XOR2xp5_ASAP7_75t_L 11 | 26 | 2.5223 | none |
| cornerwatch_SL_ss_0p63v_100c | proved | INVx1_ASAP7_75t_SL 5, MAJIxp5_ASAP7_75t_SL 3, MAJx2_ASAP7_75t_SL 2, NAND2xp5_ASAP7_75t_SL 5, XOR2xp5_ASAP7_75t_SL 11 | 26 | 2.5223 | none |
| cornerwatch_R_ff_0p77v_0c | proved | INVx1_ASAP7_75t_R 5, MAJIxp5_ASAP7_75t_R 3, MAJx2_ASAP7_75t_R 2, NAND2xp5_ASAP7_75t_R 5, XOR2xp5_ASAP7_75t_R 11 | 26 | 2.5223 | none |
| cornerwatch_L_ff_0p77v_0c | proved | INVx1_ASAP7_75t_L 5, MAJIxp5_ASAP7_75t_L 3, MAJx2_ASAP7_75t_L 2, NAND2xp5_ASAP7_75t_L 5, XOR2xp5_ASAP7_75t_L 11 | 26 | 2.5223 | none |
| cornerwatch_SL_ff_0p77v_0c | proved | INVx1_ASAP7_75t_SL 5, MAJIxp5_ASAP7_75t_SL 3, MAJx2_ASAP7_75t_SL 2, NAND2xp5_ASAP7_75t_SL 5, XOR2xp5_ASAP7_75t_SL 11 | 26 | 2.5223 | none |

## Sources

Each cell's surfaces come from `build/surfaces/` where it holds them, and from the committed baseline otherwise. An input that differs is one of the seven cache-key inputs of the run that made the surfaces, against this machine's.

| cell | process | source | run | commit | inputs that differ from this machine |
|---|---|---|---|---|---|
| BUFx2_ASAP7_75t_R | ff | baseline `baselines/full/ff/R/BUFx2_ASAP7_75t_R.npz` | full on ff at 2d8d10c59edc, 2026-12-21 05:40 UTC | 2d8d10c59edc | deck, measure |
| BUFx2_ASAP7_75t_R | ss | baseline `baselines/full/ss/R/BUFx2_ASAP7_75t_R.npz` | full on ss at 2d8d10c59edc, 2026-12-21 05:29 UTC | 2d8d10c59edc | deck, measure |
| BUFx2_ASAP7_75t_R | tt | baseline `baselines/full/tt/R/BUFx2_ASAP7_75t_R.npz` | full on tt at 2d8d10c59edc, 2026-12-21 05:16 UTC | 2d8d10c59edc | deck, measure |
| BUFx3_ASAP7_75t_R | ff | baseline `baselines/full/ff/R/BUFx3_ASAP7_75t_R.npz` | full on ff at 2d8d10c59edc, 2026-12-21 05:40 UTC | 2d8d10c59edc | deck, measure |
| BUFx3_ASAP7_75t_R | ss | baseline `baselines/full/ss/R/BUFx3_ASAP7_75t_R.npz` | full on ss at 2d8d10c59edc, 2026-12-21 05:29 UTC | 2d8d10c59edc | deck, measure |
| BUFx3_ASAP7_75t_R | tt | baseline `baselines/full/tt/R/BUFx3_ASAP7_75t_R.npz` | full on tt at 2d8d10c59edc, 2026-12-21 05:16 UTC | 2d8d10c59edc | deck, measure |
| BUFx4_ASAP7_75t_R | ff | baseline `baselines/full/ff/R/BUFx4_ASAP7_75t_R.npz` | full on ff at 2d8d10c59edc, 2026-12-21 05:40 UTC | 2d8d10c59edc | deck, measure |
| BUFx4_ASAP7_75t_R | ss | baseline `baselines/full/ss/R/BUFx4_ASAP7_75t_R.npz` | full on ss at 2d8d10c59edc, 2026-12-21 05:29 UTC | 2d8d10c59edc | deck, measure |
| BUFx4_ASAP7_75t_R | tt | baseline `baselines/full/tt/R/BUFx4_ASAP7_75t_R.npz` | full on tt at 2d8d10c59edc, 2026-12-21 05:16 UTC | 2d8d10c59edc | deck, measure |
| BUFx4f_ASAP7_75t_R | ff | baseline `baselines/full/ff/R/BUFx4f_ASAP7_75t_R.npz` | full on ff at 2d8d10c59edc, 2026-12-21 05:40 UTC | 2d8d10c59edc | deck, measure |
| BUFx4f_ASAP7_75t_R | ss | baseline `baselines/full/ss/R/BUFx4f_ASAP7_75t_R.npz` | full on ss at 2d8d10c59edc, 2026-12-21 05:29 UTC | 2d8d10c59edc | deck, measure |
| BUFx4f_ASAP7_75t_R | tt | baseline `baselines/full/tt/R/BUFx4f_ASAP7_75t_R.npz` | full on tt at 2d8d10c59edc, 2026-12-21 05:16 UTC | 2d8d10c59edc | deck, measure |
| BUFx5_ASAP7_75t_R | ff | baseline `baselines/full/ff/R/BUFx5_ASAP7_75t_R.npz` | full on ff at 2d8d10c59edc, 2026-12-21 05:40 UTC | 2d8d10c59edc | deck, measure |
| BUFx5_ASAP7_75t_R | ss | baseline `baselines/full/ss/R/BUFx5_ASAP7_75t_R.npz` | full on ss at 2d8d10c59edc, 2026-12-21 05:29 UTC | 2d8d10c59edc | deck, measure |
| BUFx5_ASAP7_75t_R | tt | baseline `baselines/full/tt/R/BUFx5_ASAP7_75t_R.npz` | full on tt at 2d8d10c59edc, 2026-12-21 05:16 UTC | 2d8d10c59edc | deck, measure |
| BUFx6f_ASAP7_75t_R | ff | baseline `baselines/full/ff/R/BUFx6f_ASAP7_75t_R.npz` | full on ff at 2d8d10c59edc, 2026-12-21 05:40 UTC | 2d8d10c59edc | deck, measure |
| BUFx6f_ASAP7_75t_R | ss | baseline `baselines/full/ss/R/BUFx6f_ASAP7_75t_R.npz` | full on ss at 2d8d10c59edc, 2026-12-21 05:29 UTC | 2d8d10c59edc | deck, measure |
| BUFx6f_ASAP7_75t_R | tt | baseline `baselines/full/tt/R/BUFx6f_ASAP7_75t_R.npz` | full on tt at 2d8d10c59edc, 2026-12-21 05:16 UTC | 2d8d10c59edc | deck, measure |
| BUFx8_ASAP7_75t_R | ff | baseline `baselines/full/ff/R/BUFx8_ASAP7_75t_R.npz` | full on ff at 2d8d10c59edc, 2026-12-21 05:40 UTC | 2d8d10c59edc | deck, measure |
| BUFx8_ASAP7_75t_R | ss | baseline `baselines/full/ss/R/BUFx8_ASAP7_75t_R.npz` | full on ss at 2d8d10c59edc, 2026-12-21 05:29 UTC | 2d8d10c59edc | deck, measure |
| BUFx8_ASAP7_75t_R | tt | baseline `baselines/full/tt/R/BUFx8_ASAP7_75t_R.npz` | full on tt at 2d8d10c59edc, 2026-12-21 05:16 UTC | 2d8d10c59edc | deck, measure |
| BUFx2_ASAP7_75t_L | ff | baseline `baselines/full/ff/L/BUFx2_ASAP7_75t_L.npz` | full on ff at 2d8d10c59edc, 2026-12-21 05:40 UTC | 2d8d10c59edc | deck, measure |
| BUFx2_ASAP7_75t_L | ss | baseline `baselines/full/ss/L/BUFx2_ASAP7_75t_L.npz` | full on ss at 2d8d10c59edc, 2026-12-21 05:29 UTC | 2d8d10c59edc | deck, measure |
| BUFx2_ASAP7_75t_L | tt | baseline `baselines/full/tt/L/BUFx2_ASAP7_75t_L.npz` | full on tt at 2d8d10c59edc, 2026-12-21 05:16 UTC | 2d8d10c59edc | deck, measure |
| BUFx3_ASAP7_75t_L | ff | baseline `baselines/full/ff/L/BUFx3_ASAP7_75t_L.npz` | full on ff at 2d8d10c59edc, 2026-12-21 05:40 UTC | 2d8d10c59edc | deck, measure |
| BUFx3_ASAP7_75t_L | ss | baseline `baselines/full/ss/L/BUFx3_ASAP7_75t_L.npz` | full on ss at 2d8d10c59edc, 2026-12-21 05:29 UTC | 2d8d10c59edc | deck, measure |
| BUFx3_ASAP7_75t_L | tt | baseline `baselines/full/tt/L/BUFx3_ASAP7_75t_L.npz` | full on tt at 2d8d10c59edc, 2026-12-21 05:16 UTC | 2d8d10c59edc | deck, measure |
| BUFx4_ASAP7_75t_L | ff | baseline `baselines/full/ff/L/BUFx4_ASAP7_75t_L.npz` | full on ff at 2d8d10c59edc, 2026-12-21 05:40 UTC | 2d8d10c59edc | deck, measure |
| BUFx4_ASAP7_75t_L | ss | baseline `baselines/full/ss/L/BUFx4_ASAP7_75t_L.npz` | full on ss at 2d8d10c59edc, 2026-12-21 05:29 UTC | 2d8d10c59edc | deck, measure |
| BUFx4_ASAP7_75t_L | tt | baseline `baselines/full/tt/L/BUFx4_ASAP7_75t_L.npz` | full on tt at 2d8d10c59edc, 2026-12-21 05:16 UTC | 2d8d10c59edc | deck, measure |
| BUFx4f_ASAP7_75t_L | ff | baseline `baselines/full/ff/L/BUFx4f_ASAP7_75t_L.npz` | full on ff at 2d8d10c59edc, 2026-12-21 05:40 UTC | 2d8d10c59edc | deck, measure |
| BUFx4f_ASAP7_75t_L | ss | baseline `baselines/full/ss/L/BUFx4f_ASAP7_75t_L.npz` | full on ss at 2d8d10c59edc, 2026-12-21 05:29 UTC | 2d8d10c59edc | deck, measure |
| BUFx4f_ASAP7_75t_L | tt | baseline `baselines/full/tt/L/BUFx4f_ASAP7_75t_L.npz` | full on tt at 2d8d10c59edc, 2026-12-21 05:16 UTC | 2d8d10c59edc | deck, measure |
| BUFx5_ASAP7_75t_L | ff | baseline `baselines/full/ff/L/BUFx5_ASAP7_75t_L.npz` | full on ff at 2d8d10c59edc, 2026-12-21 05:40 UTC | 2d8d10c59edc | deck, measure |
| BUFx5_ASAP7_75t_L | ss | baseline `baselines/full/ss/L/BUFx5_ASAP7_75t_L.npz` | full on ss at 2d8d10c59edc, 2026-12-21 05:29 UTC | 2d8d10c59edc | deck, measure |
| BUFx5_ASAP7_75t_L | tt | baseline `baselines/full/tt/L/BUFx5_ASAP7_75t_L.npz` | full on tt at 2d8d10c59edc, 2026-12-21 05:16 UTC | 2d8d10c59edc | deck, measure |
| BUFx6f_ASAP7_75t_L | ff | baseline `baselines/full/ff/L/BUFx6f_ASAP7_75t_L.npz` | full on ff at 2d8d10c59edc, 2026-12-21 05:40 UTC | 2d8d10c59edc | deck, measure |
| BUFx6f_ASAP7_75t_L | ss | baseline `baselines/full/ss/L/BUFx6f_ASAP7_75t_L.npz` | full on ss at 2d8d10c59edc, 2026-12-21 05:29 UTC | 2d8d10c59edc | deck, measure |
| BUFx6f_ASAP7_75t_L | tt | baseline `baselines/full/tt/L/BUFx6f_ASAP7_75t_L.npz` | full on tt at 2d8d10c59edc, 2026-12-21 05:16 UTC | 2d8d10c59edc | deck, measure |
| BUFx8_ASAP7_75t_L | ff | baseline `baselines/full/ff/L/BUFx8_ASAP7_75t_L.npz` | full on ff at 2d8d10c59edc, 2026-12-21 05:40 UTC | 2d8d10c59edc | deck, measure |
| BUFx8_ASAP7_75t_L | ss | baseline `baselines/full/ss/L/BUFx8_ASAP7_75t_L.npz` | full on ss at 2d8d10c59edc, 2026-12-21 05:29 UTC | 2d8d10c59edc | deck, measure |
| BUFx8_ASAP7_75t_L | tt | baseline `baselines/full/tt/L/BUFx8_ASAP7_75t_L.npz` | full on tt at 2d8d10c59edc, 2026-12-21 05:16 UTC | 2d8d10c59edc | deck, measure |
| BUFx2_ASAP7_75t_SL | ff | baseline `baselines/full/ff/SL/BUFx2_ASAP7_75t_SL.npz` | full on ff at 2d8d10c59edc, 2026-12-21 05:40 UTC | 2d8d10c59edc | deck, measure |
| BUFx2_ASAP7_75t_SL | ss | baseline `baselines/full/ss/SL/BUFx2_ASAP7_75t_SL.npz` | full on ss at 2d8d10c59edc, 2026-12-21 05:29 UTC | 2d8d10c59edc | deck, measure |
| BUFx2_ASAP7_75t_SL | tt | baseline `baselines/full/tt/SL/BUFx2_ASAP7_75t_SL.npz` | full on tt at 2d8d10c59edc, 2026-12-21 05:16 UTC | 2d8d10c59edc | deck, measure |
| BUFx3_ASAP7_75t_SL | ff | baseline `baselines/full/ff/SL/BUFx3_ASAP7_75t_SL.npz` | full on ff at 2d8d10c59edc, 2026-12-21 05:40 UTC | 2d8d10c59edc | deck, measure |
| BUFx3_ASAP7_75t_SL | ss | baseline `baselines/full/ss/SL/BUFx3_ASAP7_75t_SL.npz` | full on ss at 2d8d10c59edc, 2026-12-21 05:29 UTC | 2d8d10c59edc | deck, measure |
| BUFx3_ASAP7_75t_SL | tt | baseline `baselines/full/tt/SL/BUFx3_ASAP7_75t_SL.npz` | full on tt at 2d8d10c59edc, 2026-12-21 05:16 UTC | 2d8d10c59edc | deck, measure |
| BUFx4_ASAP7_75t_SL | ff | baseline `baselines/full/ff/SL/BUFx4_ASAP7_75t_SL.npz` | full on ff at 2d8d10c59edc, 2026-12-21 05:40 UTC | 2d8d10c59edc | deck, measure |
| BUFx4_ASAP7_75t_SL | ss | baseline `baselines/full/ss/SL/BUFx4_ASAP7_75t_SL.npz` | full on ss at 2d8d10c59edc, 2026-12-21 05:29 UTC | 2d8d10c59edc | deck, measure |
| BUFx4_ASAP7_75t_SL | tt | baseline `baselines/full/tt/SL/BUFx4_ASAP7_75t_SL.npz` | full on tt at 2d8d10c59edc, 2026-12-21 05:16 UTC | 2d8d10c59edc | deck, measure |
| BUFx4f_ASAP7_75t_SL | ff | baseline `baselines/full/ff/SL/BUFx4f_ASAP7_75t_SL.npz` | full on ff at 2d8d10c59edc, 2026-12-21 05:40 UTC | 2d8d10c59edc | deck, measure |
| BUFx4f_ASAP7_75t_SL | ss | baseline `baselines/full/ss/SL/BUFx4f_ASAP7_75t_SL.npz` | full on ss at 2d8d10c59edc, 2026-12-21 05:29 UTC | 2d8d10c59edc | deck, measure |
| BUFx4f_ASAP7_75t_SL | tt | baseline `baselines/full/tt/SL/BUFx4f_ASAP7_75t_SL.npz` | full on tt at 2d8d10c59edc, 2026-12-21 05:16 UTC | 2d8d10c59edc | deck, measure |
| BUFx5_ASAP7_75t_SL | ff | baseline `baselines/full/ff/SL/BUFx5_ASAP7_75t_SL.npz` | full on ff at 2d8d10c59edc, 2026-12-21 05:40 UTC | 2d8d10c59edc | deck, measure |
| BUFx5_ASAP7_75t_SL | ss | baseline `baselines/full/ss/SL/BUFx5_ASAP7_75t_SL.npz` | full on ss at 2d8d10c59edc, 2026-12-21 05:29 UTC | 2d8d10c59edc | deck, measure |
| BUFx5_ASAP7_75t_SL | tt | baseline `baselines/full/tt/SL/BUFx5_ASAP7_75t_SL.npz` | full on tt at 2d8d10c59edc, 2026-12-21 05:16 UTC | 2d8d10c59edc | deck, measure |
| BUFx6f_ASAP7_75t_SL | ff | baseline `baselines/full/ff/SL/BUFx6f_ASAP7_75t_SL.npz` | full on ff at 2d8d10c59edc, 2026-12-21 05:40 UTC | 2d8d10c59edc | deck, measure |
| BUFx6f_ASAP7_75t_SL | ss | baseline `baselines/full/ss/SL/BUFx6f_ASAP7_75t_SL.npz` | full on ss at 2d8d10c59edc, 2026-12-21 05:29 UTC | 2d8d10c59edc | deck, measure |
| BUFx6f_ASAP7_75t_SL | tt | baseline `baselines/full/tt/SL/BUFx6f_ASAP7_75t_SL.npz` | full on tt at 2d8d10c59edc, 2026-12-21 05:16 UTC | 2d8d10c59edc | deck, measure |
| BUFx8_ASAP7_75t_SL | ff | baseline `baselines/full/ff/SL/BUFx8_ASAP7_75t_SL.npz` | full on ff at 2d8d10c59edc, 2026-12-21 05:40 UTC | 2d8d10c59edc | deck, measure |
| BUFx8_ASAP7_75t_SL | ss | baseline `baselines/full/ss/SL/BUFx8_ASAP7_75t_SL.npz` | full on ss at 2d8d10c59edc, 2026-12-21 05:29 UTC | 2d8d10c59edc | deck, measure |
| BUFx8_ASAP7_75t_SL | tt | baseline `baselines/full/tt/SL/BUFx8_ASAP7_75t_SL.npz` | full on tt at 2d8d10c59edc, 2026-12-21 05:16 UTC | 2d8d10c59edc | deck, measure |
| INVx1_ASAP7_75t_R | ff | baseline `baselines/full/ff/R/INVx1_ASAP7_75t_R.npz` | full on ff at 2d8d10c59edc, 2026-12-21 05:40 UTC | 2d8d10c59edc | deck, measure |
| INVx1_ASAP7_75t_R | ss | baseline `baselines/full/ss/R/INVx1_ASAP7_75t_R.npz` | full on ss at 2d8d10c59edc, 2026-12-21 05:29 UTC | 2d8d10c59edc | deck, measure |
| INVx1_ASAP7_75t_R | tt | baseline `baselines/full/tt/R/INVx1_ASAP7_75t_R.npz` | full on tt at 2d8d10c59edc, 2026-12-21 05:16 UTC | 2d8d10c59edc | deck, measure |
| NAND2xp5_ASAP7_75t_R | ff | baseline `baselines/full/ff/R/NAND2xp5_ASAP7_75t_R.npz` | full on ff at 2d8d10c59edc, 2026-12-21 05:40 UTC | 2d8d10c59edc | deck, measure |
| NAND2xp5_ASAP7_75t_R | ss | baseline `baselines/full/ss/R/NAND2xp5_ASAP7_75t_R.npz` | full on ss at 2d8d10c59edc, 2026-12-21 05:29 UTC | 2d8d10c59edc | deck, measure |
| NAND2xp5_ASAP7_75t_R | tt | baseline `baselines/full/tt/R/NAND2xp5_ASAP7_75t_R.npz` | full on tt at 2d8d10c59edc, 2026-12-21 05:16 UTC | 2d8d10c59edc | deck, measure |
| INVx1_ASAP7_75t_L | ff | baseline `baselines/full/ff/L/INVx1_ASAP7_75t_L.npz` | full on ff at 2d8d10c59edc, 2026-12-21 05:40 UTC | 2d8d10c59edc | deck, measure |
| INVx1_ASAP7_75t_L | ss | baseline `baselines/full/ss/L/INVx1_ASAP7_75t_L.npz` | full on ss at 2d8d10c59edc, 2026-12-21 05:29 UTC | 2d8d10c59edc | deck, measure |
| INVx1_ASAP7_75t_L | tt | baseline `baselines/full/tt/L/INVx1_ASAP7_75t_L.npz` | full on tt at 2d8d10c59edc, 2026-12-21 05:16 UTC | 2d8d10c59edc | deck, measure |
| NAND2xp5_ASAP7_75t_L | ff | baseline `baselines/full/ff/L/NAND2xp5_ASAP7_75t_L.npz` | full on ff at 2d8d10c59edc, 2026-12-21 05:40 UTC | 2d8d10c59edc | deck, measure |
| NAND2xp5_ASAP7_75t_L | ss | baseline `baselines/full/ss/L/NAND2xp5_ASAP7_75t_L.npz` | full on ss at 2d8d10c59edc, 2026-12-21 05:29 UTC | 2d8d10c59edc | deck, measure |
| NAND2xp5_ASAP7_75t_L | tt | baseline `baselines/full/tt/L/NAND2xp5_ASAP7_75t_L.npz` | full on tt at 2d8d10c59edc, 2026-12-21 05:16 UTC | 2d8d10c59edc | deck, measure |
| INVx1_ASAP7_75t_SL | ff | baseline `baselines/full/ff/SL/INVx1_ASAP7_75t_SL.npz` | full on ff at 2d8d10c59edc, 2026-12-21 05:40 UTC | 2d8d10c59edc | deck, measure |
| INVx1_ASAP7_75t_SL | ss | baseline `baselines/full/ss/SL/INVx1_ASAP7_75t_SL.npz` | full on ss at 2d8d10c59edc, 2026-12-21 05:29 UTC | 2d8d10c59edc | deck, measure |
| INVx1_ASAP7_75t_SL | tt | baseline `baselines/full/tt/SL/INVx1_ASAP7_75t_SL.npz` | full on tt at 2d8d10c59edc, 2026-12-21 05:16 UTC | 2d8d10c59edc | deck, measure |
| NAND2xp5_ASAP7_75t_SL | ff | baseline `baselines/full/ff/SL/NAND2xp5_ASAP7_75t_SL.npz` | full on ff at 2d8d10c59edc, 2026-12-21 05:40 UTC | 2d8d10c59edc | deck, measure |
| NAND2xp5_ASAP7_75t_SL | ss | baseline `baselines/full/ss/SL/NAND2xp5_ASAP7_75t_SL.npz` | full on ss at 2d8d10c59edc, 2026-12-21 05:29 UTC | 2d8d10c59edc | deck, measure |
| NAND2xp5_ASAP7_75t_SL | tt | baseline `baselines/full/tt/SL/NAND2xp5_ASAP7_75t_SL.npz` | full on tt at 2d8d10c59edc, 2026-12-21 05:16 UTC | 2d8d10c59edc | deck, measure |
| AOI22xp33_ASAP7_75t_R | ff | baseline `baselines/full/ff/R/AOI22xp33_ASAP7_75t_R.npz` | full AOI22 family on ff at 7209d7b, 2026-12-21 | 7209d7bb42ba | deck, measure |
| AOI22xp33_ASAP7_75t_R | ss | baseline `baselines/full/ss/R/AOI22xp33_ASAP7_75t_R.npz` | full on ss at 066a1c5e8b84, 2026-12-21 21:19 UTC | 066a1c5e8b84 | none |
| AOI22xp33_ASAP7_75t_R | tt | baseline `baselines/full/tt/R/AOI22xp33_ASAP7_75t_R.npz` | full AOI22 family on tt at 7209d7b, 2026-12-21 | 7209d7bb42ba | deck, measure |
| AOI22xp5_ASAP7_75t_R | ff | baseline `baselines/full/ff/R/AOI22xp5_ASAP7_75t_R.npz` | full AOI22 family on ff at 7209d7b, 2026-12-21 | 7209d7bb42ba | deck, measure |
| AOI22xp5_ASAP7_75t_R | ss | baseline `baselines/full/ss/R/AOI22xp5_ASAP7_75t_R.npz` | full AOI22 family on ss at 7209d7b, 2026-12-21 | 7209d7bb42ba | deck, measure |
| AOI22xp5_ASAP7_75t_R | tt | baseline `baselines/full/tt/R/AOI22xp5_ASAP7_75t_R.npz` | full AOI22 family on tt at 7209d7b, 2026-12-21 | 7209d7bb42ba | deck, measure |
| AOI22x1_ASAP7_75t_R | ff | baseline `baselines/full/ff/R/AOI22x1_ASAP7_75t_R.npz` | full on ff at 066a1c5e8b84, 2026-12-21 21:13 UTC | 066a1c5e8b84 | none |
| AOI22x1_ASAP7_75t_R | ss | baseline `baselines/full/ss/R/AOI22x1_ASAP7_75t_R.npz` | full on ss at 066a1c5e8b84, 2026-12-21 21:19 UTC | 066a1c5e8b84 | none |
| AOI22x1_ASAP7_75t_R | tt | baseline `baselines/full/tt/R/AOI22x1_ASAP7_75t_R.npz` | full on tt at 066a1c5e8b84, 2026-12-21 21:13 UTC | 066a1c5e8b84 | none |
| AOI22xp33_ASAP7_75t_L | ff | baseline `baselines/full/ff/L/AOI22xp33_ASAP7_75t_L.npz` | full AOI22 family on ff at 7209d7b, 2026-12-21 | 7209d7bb42ba | deck, measure |
| AOI22xp33_ASAP7_75t_L | ss | baseline `baselines/full/ss/L/AOI22xp33_ASAP7_75t_L.npz` | full AOI22 family on ss at 7209d7b, 2026-12-21 | 7209d7bb42ba | deck, measure |
| AOI22xp33_ASAP7_75t_L | tt | baseline `baselines/full/tt/L/AOI22xp33_ASAP7_75t_L.npz` | full AOI22 family on tt at 7209d7b, 2026-12-21 | 7209d7bb42ba | deck, measure |
| AOI22xp5_ASAP7_75t_L | ff | baseline `baselines/full/ff/L/AOI22xp5_ASAP7_75t_L.npz` | full AOI22 family on ff at 7209d7b, 2026-12-21 | 7209d7bb42ba | deck, measure |
| AOI22xp5_ASAP7_75t_L | ss | baseline `baselines/full/ss/L/AOI22xp5_ASAP7_75t_L.npz` | full AOI22 family on ss at 7209d7b, 2026-12-21 | 7209d7bb42ba | deck, measure |
| AOI22xp5_ASAP7_75t_L | tt | baseline `baselines/full/tt/L/AOI22xp5_ASAP7_75t_L.npz` | full AOI22 family on tt at 7209d7b, 2026-12-21 | 7209d7bb42ba | deck, measure |
| AOI22x1_ASAP7_75t_L | ff | baseline `baselines/full/ff/L/AOI22x1_ASAP7_75t_L.npz` | full AOI22 family on ff at 7209d7b, 2026-12-21 | 7209d7bb42ba | deck, measure |
| AOI22x1_ASAP7_75t_L | ss | baseline `baselines/full/ss/L/AOI22x1_ASAP7_75t_L.npz` | full AOI22 family on ss at 7209d7b, 2026-12-21 | 7209d7bb42ba | deck, measure |
| AOI22x1_ASAP7_75t_L | tt | baseline `baselines/full/tt/L/AOI22x1_ASAP7_75t_L.npz` | full AOI22 family on tt at 7209d7b, 2026-12-21 | 7209d7bb42ba | deck, measure |
| AOI22xp33_ASAP7_75t_SL | ff | baseline `baselines/full/ff/SL/AOI22xp33_ASAP7_75t_SL.npz` | full AOI22 family on ff at 7209d7b, 2026-12-21 | 7209d7bb42ba | deck, measure |
| AOI22xp33_ASAP7_75t_SL | ss | baseline `baselines/full/ss/SL/AOI22xp33_ASAP7_75t_SL.npz` | full AOI22 family on ss at 7209d7b, 2026-12-21 | 7209d7bb42ba | deck, measure |
| AOI22xp33_ASAP7_75t_SL | tt | baseline `baselines/full/tt/SL/AOI22xp33_ASAP7_75t_SL.npz` | full AOI22 family on tt at 7209d7b, 2026-12-21 | 7209d7bb42ba | deck, measure |
| AOI22xp5_ASAP7_75t_SL | ff | baseline `baselines/full/ff/SL/AOI22xp5_ASAP7_75t_SL.npz` | full AOI22 family on ff at 7209d7b, 2026-12-21 | 7209d7bb42ba | deck, measure |
| AOI22xp5_ASAP7_75t_SL | ss | baseline `baselines/full/ss/SL/AOI22xp5_ASAP7_75t_SL.npz` | full AOI22 family on ss at 7209d7b, 2026-12-21 | 7209d7bb42ba | deck, measure |
| AOI22xp5_ASAP7_75t_SL | tt | baseline `baselines/full/tt/SL/AOI22xp5_ASAP7_75t_SL.npz` | full AOI22 family on tt at 7209d7b, 2026-12-21 | 7209d7bb42ba | deck, measure |
| AOI22x1_ASAP7_75t_SL | ff | baseline `baselines/full/ff/SL/AOI22x1_ASAP7_75t_SL.npz` | full AOI22 family on ff at 7209d7b, 2026-12-21 | 7209d7bb42ba | deck, measure |
| AOI22x1_ASAP7_75t_SL | ss | baseline `baselines/full/ss/SL/AOI22x1_ASAP7_75t_SL.npz` | full AOI22 family on ss at 7209d7b, 2026-12-21 | 7209d7bb42ba | deck, measure |
| AOI22x1_ASAP7_75t_SL | tt | baseline `baselines/full/tt/SL/AOI22x1_ASAP7_75t_SL.npz` | full AOI22 family on tt at 7209d7b, 2026-12-21 | 7209d7bb42ba | deck, measure |
| XOR2xp5_ASAP7_75t_R | ff | baseline `baselines/full/ff/R/XOR2xp5_ASAP7_75t_R.npz` | full on ff at 066a1c5e8b84, 2026-12-21 21:13 UTC | 066a1c5e8b84 | none |
| XOR2xp5_ASAP7_75t_R | ss | baseline `baselines/full/ss/R/XOR2xp5_ASAP7_75t_R.npz` | full on ss at 5581db3925ae, 2026-12-22 02:56 UTC | 5581db3925ae | none |
| XOR2xp5_ASAP7_75t_R | tt | baseline `baselines/full/tt/R/XOR2xp5_ASAP7_75t_R.npz` | full on tt at 066a1c5e8b84, 2026-12-21 21:13 UTC | 066a1c5e8b84 | none |
| XOR2x1_ASAP7_75t_R | ff | baseline `baselines/full/ff/R/XOR2x1_ASAP7_75t_R.npz` | full on ff at 066a1c5e8b84, 2026-12-21 21:13 UTC | 066a1c5e8b84 | none |
| XOR2x1_ASAP7_75t_R | ss | baseline `baselines/full/ss/R/XOR2x1_ASAP7_75t_R.npz` | full on ss at 5581db3925ae, 2026-12-22 02:56 UTC | 5581db3925ae | none |
| XOR2x1_ASAP7_75t_R | tt | baseline `baselines/full/tt/R/XOR2x1_ASAP7_75t_R.npz` | full on tt at 066a1c5e8b84, 2026-12-21 21:13 UTC | 066a1c5e8b84 | none |
| XOR2x2_ASAP7_75t_R | ff | baseline `baselines/full/ff/R/XOR2x2_ASAP7_75t_R.npz` | full on ff at 5581db3925ae, 2026-12-22 02:56 UTC | 5581db3925ae | none |
| XOR2x2_ASAP7_75t_R | ss | baseline `baselines/full/ss/R/XOR2x2_ASAP7_75t_R.npz` | full on ss at 5581db3925ae, 2026-12-22 02:56 UTC | 5581db3925ae | none |
| XOR2x2_ASAP7_75t_R | tt | baseline `baselines/full/tt/R/XOR2x2_ASAP7_75t_R.npz` | full on tt at 5581db3925ae, 2026-12-22 02:56 UTC | 5581db3925ae | none |
| XOR2xp5_ASAP7_75t_L | ff | baseline `baselines/full/ff/L/XOR2xp5_ASAP7_75t_L.npz` | full on ff at 066a1c5e8b84, 2026-12-21 21:13 UTC | 066a1c5e8b84 | none |
| XOR2xp5_ASAP7_75t_L | ss | baseline `baselines/full/ss/L/XOR2xp5_ASAP7_75t_L.npz` | full on ss at 5581db3925ae, 2026-12-22 02:56 UTC | 5581db3925ae | none |
| XOR2xp5_ASAP7_75t_L | tt | baseline `baselines/full/tt/L/XOR2xp5_ASAP7_75t_L.npz` | full on tt at 066a1c5e8b84, 2026-12-21 21:13 UTC | 066a1c5e8b84 | none |
| XOR2x1_ASAP7_75t_L | ff | baseline `baselines/full/ff/L/XOR2x1_ASAP7_75t_L.npz` | full on ff at 066a1c5e8b84, 2026-12-21 21:13 UTC | 066a1c5e8b84 | none |
| XOR2x1_ASAP7_75t_L | ss | baseline `baselines/full/ss/L/XOR2x1_ASAP7_75t_L.npz` | full on ss at 5581db3925ae, 2026-12-22 02:56 UTC | 5581db3925ae | none |
| XOR2x1_ASAP7_75t_L | tt | baseline `baselines/full/tt/L/XOR2x1_ASAP7_75t_L.npz` | full on tt at 066a1c5e8b84, 2026-12-21 21:13 UTC | 066a1c5e8b84 | none |
| XOR2x2_ASAP7_75t_L | ff | baseline `baselines/full/ff/L/XOR2x2_ASAP7_75t_L.npz` | full on ff at 5581db3925ae, 2026-12-22 02:56 UTC | 5581db3925ae | none |
| XOR2x2_ASAP7_75t_L | ss | baseline `baselines/full/ss/L/XOR2x2_ASAP7_75t_L.npz` | full on ss at 5581db3925ae, 2026-12-22 02:56 UTC | 5581db3925ae | none |
| XOR2x2_ASAP7_75t_L | tt | baseline `baselines/full/tt/L/XOR2x2_ASAP7_75t_L.npz` | full on tt at 5581db3925ae, 2026-12-22 02:56 UTC | 5581db3925ae | none |
| XOR2xp5_ASAP7_75t_SL | ff | baseline `baselines/full/ff/SL/XOR2xp5_ASAP7_75t_SL.npz` | full XOR2xp5 SL, MAJIxp5 R and XOR2x1 L on ff at 668baaa, 2026-12-21 | 668baaa1aeb1 | deck, measure |
| XOR2xp5_ASAP7_75t_SL | ss | baseline `baselines/full/ss/SL/XOR2xp5_ASAP7_75t_SL.npz` | full XOR2xp5 SL and MAJIxp5 R on ss at 668baaa, 2026-12-21 | 668baaa1aeb1 | deck, measure |
| XOR2xp5_ASAP7_75t_SL | tt | baseline `baselines/full/tt/SL/XOR2xp5_ASAP7_75t_SL.npz` | full XOR2xp5 SL and MAJIxp5 R on tt at 668baaa, 2026-12-21 | 668baaa1aeb1 | deck, measure |
| XOR2x1_ASAP7_75t_SL | ff | baseline `baselines/full/ff/SL/XOR2x1_ASAP7_75t_SL.npz` | full XOR2 family, four cells, on ff at 668baaa, 2026-12-21 | 668baaa1aeb1 | deck, measure |
| XOR2x1_ASAP7_75t_SL | ss | baseline `baselines/full/ss/SL/XOR2x1_ASAP7_75t_SL.npz` | full on ss at 5581db3925ae, 2026-12-22 02:56 UTC | 5581db3925ae | none |
| XOR2x1_ASAP7_75t_SL | tt | baseline `baselines/full/tt/SL/XOR2x1_ASAP7_75t_SL.npz` | full XOR2 family, five cells, on tt at 67bdaa2, 2026-12-21 | 67bdaa270f69 | deck, measure |
| XOR2x2_ASAP7_75t_SL | ff | baseline `baselines/full/ff/SL/XOR2x2_ASAP7_75t_SL.npz` | full on ff at 5581db3925ae, 2026-12-22 02:56 UTC | 5581db3925ae | none |
| XOR2x2_ASAP7_75t_SL | ss | baseline `baselines/full/ss/SL/XOR2x2_ASAP7_75t_SL.npz` | full on ss at 5581db3925ae, 2026-12-22 02:56 UTC | 5581db3925ae | none |
| XOR2x2_ASAP7_75t_SL | tt | baseline `baselines/full/tt/SL/XOR2x2_ASAP7_75t_SL.npz` | full on tt at 5581db3925ae, 2026-12-22 02:56 UTC | 5581db3925ae | none |
| MAJIxp5_ASAP7_75t_R | ff | baseline `baselines/full/ff/R/MAJIxp5_ASAP7_75t_R.npz` | full XOR2xp5 SL, MAJIxp5 R and XOR2x1 L on ff at 668baaa, 2026-12-21 | 668baaa1aeb1 | deck, measure |
| MAJIxp5_ASAP7_75t_R | ss | baseline `baselines/full/ss/R/MAJIxp5_ASAP7_75t_R.npz` | full XOR2xp5 SL and MAJIxp5 R on ss at 668baaa, 2026-12-21 | 668baaa1aeb1 | deck, measure |
| MAJIxp5_ASAP7_75t_R | tt | baseline `baselines/full/tt/R/MAJIxp5_ASAP7_75t_R.npz` | full XOR2xp5 SL and MAJIxp5 R on tt at 668baaa, 2026-12-21 | 668baaa1aeb1 | deck, measure |
| MAJx2_ASAP7_75t_R | ff | baseline `baselines/full/ff/R/MAJx2_ASAP7_75t_R.npz` | full on ff at 7979a52812c1, 2026-12-22 07:15 UTC | 7979a52812c1 | none |
| MAJx2_ASAP7_75t_R | ss | baseline `baselines/full/ss/R/MAJx2_ASAP7_75t_R.npz` | full on ss at 7979a52812c1, 2026-12-22 07:15 UTC | 7979a52812c1 | none |
| MAJx2_ASAP7_75t_R | tt | baseline `baselines/full/tt/R/MAJx2_ASAP7_75t_R.npz` | full on tt at 5581db3925ae, 2026-12-22 04:01 UTC | 5581db3925ae | none |
| MAJx3_ASAP7_75t_R | ff | baseline `baselines/full/ff/R/MAJx3_ASAP7_75t_R.npz` | full on ff at 7979a52812c1, 2026-12-22 07:15 UTC | 7979a52812c1 | none |
| MAJx3_ASAP7_75t_R | ss | baseline `baselines/full/ss/R/MAJx3_ASAP7_75t_R.npz` | full on ss at 7979a52812c1, 2026-12-22 07:15 UTC | 7979a52812c1 | none |
| MAJx3_ASAP7_75t_R | tt | baseline `baselines/full/tt/R/MAJx3_ASAP7_75t_R.npz` | full on tt at 5581db3925ae, 2026-12-22 04:01 UTC | 5581db3925ae | none |
| MAJIxp5_ASAP7_75t_L | ff | baseline `baselines/full/ff/L/MAJIxp5_ASAP7_75t_L.npz` | full on ff at 7979a52812c1, 2026-12-22 07:15 UTC | 7979a52812c1 | none |
| MAJIxp5_ASAP7_75t_L | ss | baseline `baselines/full/ss/L/MAJIxp5_ASAP7_75t_L.npz` | full on ss at 7979a52812c1, 2026-12-22 07:15 UTC | 7979a52812c1 | none |
| MAJIxp5_ASAP7_75t_L | tt | baseline `baselines/full/tt/L/MAJIxp5_ASAP7_75t_L.npz` | full on tt at 5581db3925ae, 2026-12-22 04:01 UTC | 5581db3925ae | none |
| MAJx2_ASAP7_75t_L | ff | baseline `baselines/full/ff/L/MAJx2_ASAP7_75t_L.npz` | full on ff at 7979a52812c1, 2026-12-22 07:15 UTC | 7979a52812c1 | none |
| MAJx2_ASAP7_75t_L | ss | baseline `baselines/full/ss/L/MAJx2_ASAP7_75t_L.npz` | full on ss at 7979a52812c1, 2026-12-22 07:15 UTC | 7979a52812c1 | none |
| MAJx2_ASAP7_75t_L | tt | baseline `baselines/full/tt/L/MAJx2_ASAP7_75t_L.npz` | full on tt at 5581db3925ae, 2026-12-22 04:01 UTC | 5581db3925ae | none |
| MAJx3_ASAP7_75t_L | ff | baseline `baselines/full/ff/L/MAJx3_ASAP7_75t_L.npz` | full on ff at 7979a52812c1, 2026-12-22 07:15 UTC | 7979a52812c1 | none |
| MAJx3_ASAP7_75t_L | ss | baseline `baselines/full/ss/L/MAJx3_ASAP7_75t_L.npz` | full on ss at 7979a52812c1, 2026-12-22 07:15 UTC | 7979a52812c1 | none |
| MAJx3_ASAP7_75t_L | tt | baseline `baselines/full/tt/L/MAJx3_ASAP7_75t_L.npz` | full on tt at 5581db3925ae, 2026-12-22 04:01 UTC | 5581db3925ae | none |
| MAJIxp5_ASAP7_75t_SL | ff | baseline `baselines/full/ff/SL/MAJIxp5_ASAP7_75t_SL.npz` | full on ff at 7979a52812c1, 2026-12-22 07:15 UTC | 7979a52812c1 | none |
| MAJIxp5_ASAP7_75t_SL | ss | baseline `baselines/full/ss/SL/MAJIxp5_ASAP7_75t_SL.npz` | full on ss at 7979a52812c1, 2026-12-22 07:15 UTC | 7979a52812c1 | none |
| MAJIxp5_ASAP7_75t_SL | tt | baseline `baselines/full/tt/SL/MAJIxp5_ASAP7_75t_SL.npz` | full on tt at 5581db3925ae, 2026-12-22 04:01 UTC | 5581db3925ae | none |
| MAJx2_ASAP7_75t_SL | ff | baseline `baselines/full/ff/SL/MAJx2_ASAP7_75t_SL.npz` | full on ff at 7979a52812c1, 2026-12-22 07:15 UTC | 7979a52812c1 | none |
| MAJx2_ASAP7_75t_SL | ss | baseline `baselines/full/ss/SL/MAJx2_ASAP7_75t_SL.npz` | full on ss at 7979a52812c1, 2026-12-22 07:15 UTC | 7979a52812c1 | none |
| MAJx2_ASAP7_75t_SL | tt | baseline `baselines/full/tt/SL/MAJx2_ASAP7_75t_SL.npz` | full on tt at 5581db3925ae, 2026-12-22 04:01 UTC | 5581db3925ae | none |
| MAJx3_ASAP7_75t_SL | ff | baseline `baselines/full/ff/SL/MAJx3_ASAP7_75t_SL.npz` | full on ff at 7979a52812c1, 2026-12-22 07:15 UTC | 7979a52812c1 | none |
| MAJx3_ASAP7_75t_SL | ss | baseline `baselines/full/ss/SL/MAJx3_ASAP7_75t_SL.npz` | full on ss at 7979a52812c1, 2026-12-22 07:15 UTC | 7979a52812c1 | none |
| MAJx3_ASAP7_75t_SL | tt | baseline `baselines/full/tt/SL/MAJx3_ASAP7_75t_SL.npz` | full on tt at 5581db3925ae, 2026-12-22 04:01 UTC | 5581db3925ae | none |
| FAx1_ASAP7_75t_R | ff | none | - | - | - |
| FAx1_ASAP7_75t_R | ss | none | - | - | - |
| FAx1_ASAP7_75t_R | tt | baseline `baselines/full/tt/R/FAx1_ASAP7_75t_R.npz` | full on tt at 7979a52812c1, 2026-12-22 09:26 UTC | 7979a52812c1 | none |
| FAx1_ASAP7_75t_L | ff | none | - | - | - |
| FAx1_ASAP7_75t_L | ss | none | - | - | - |
| FAx1_ASAP7_75t_L | tt | baseline `baselines/full/tt/L/FAx1_ASAP7_75t_L.npz` | full job FAx1 L on TT at b18d522 | b18d5221caa1 | none |
| FAx1_ASAP7_75t_SL | ff | none | - | - | - |
| FAx1_ASAP7_75t_SL | ss | none | - | - | - |
| FAx1_ASAP7_75t_SL | tt | baseline `baselines/full/tt/SL/FAx1_ASAP7_75t_SL.npz` | full job FAx1 SL on TT at 7211f03 | 7211f03884de | none |
