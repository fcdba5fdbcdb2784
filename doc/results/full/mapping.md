# Mapping of the full set

Made by `cornerwatch map` from the libraries of the full job's buffer family and mapping cells at 0c50f12, characterised from an empty cache on 8 cores. Yosys maps adder4_parity.v with `abc -liberty` and each library alone, and a SAT miter proves the mapped netlist equal to the RTL over the cells' Liberty functions.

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
