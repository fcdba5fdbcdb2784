# Mapping of the ci set

Made by `cornerwatch map` from the libraries of the clean-clone .ci/run of commit 1058100 on 2 cores (taskset -c 0,1), 2026-12-20. Yosys maps adder4_parity.v with `abc -liberty` and each library alone, and a SAT miter proves the mapped netlist equal to the RTL over the cells' Liberty functions.

| library | status | cells | count | area (um2) |
|---|---|---|---|---|
| cornerwatch_R_tt_0p70v_25c | proved | INVx1_ASAP7_75t_R 21, MAJIxp5_ASAP7_75t_R 3, NAND2xp5_ASAP7_75t_R 43 | 67 | 3.7325 |
| cornerwatch_L_tt_0p70v_25c | proved | INVx1_ASAP7_75t_L 21, NAND2xp5_ASAP7_75t_L 46 | 67 | 3.6013 |
| cornerwatch_SL_tt_0p70v_25c | proved | INVx1_ASAP7_75t_SL 3, NAND2xp5_ASAP7_75t_SL 16, XOR2xp5_ASAP7_75t_SL 11 | 30 | 2.5078 |
| cornerwatch_R_tt_0p45v_m40c | proved | INVx1_ASAP7_75t_R 21, MAJIxp5_ASAP7_75t_R 3, NAND2xp5_ASAP7_75t_R 43 | 67 | 3.7325 |
| cornerwatch_L_tt_0p45v_m40c | proved | INVx1_ASAP7_75t_L 21, NAND2xp5_ASAP7_75t_L 46 | 67 | 3.6013 |
| cornerwatch_SL_tt_0p45v_m40c | proved | INVx1_ASAP7_75t_SL 3, NAND2xp5_ASAP7_75t_SL 16, XOR2xp5_ASAP7_75t_SL 11 | 30 | 2.5078 |
| cornerwatch_R_tt_0p45v_125c | proved | INVx1_ASAP7_75t_R 21, MAJIxp5_ASAP7_75t_R 3, NAND2xp5_ASAP7_75t_R 43 | 67 | 3.7325 |
| cornerwatch_L_tt_0p45v_125c | proved | INVx1_ASAP7_75t_L 21, NAND2xp5_ASAP7_75t_L 46 | 67 | 3.6013 |
| cornerwatch_SL_tt_0p45v_125c | proved | INVx1_ASAP7_75t_SL 3, NAND2xp5_ASAP7_75t_SL 16, XOR2xp5_ASAP7_75t_SL 11 | 30 | 2.5078 |
