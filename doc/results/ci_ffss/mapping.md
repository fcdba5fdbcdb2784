# Mapping of the ci_ffss set

Made by `cornerwatch map` from the libraries of the clean-clone .ci/run of commit 1058100 on 2 cores (taskset -c 0,1), 2026-12-20. Yosys maps adder4_parity.v with `abc -liberty` and each library alone, and a SAT miter proves the mapped netlist equal to the RTL over the cells' Liberty functions.

| library | status | cells | count | area (um2) |
|---|---|---|---|---|
| cornerwatch_R_ss_0p63v_100c | proved | INVx1_ASAP7_75t_R 21, NAND2xp5_ASAP7_75t_R 46 | 67 | 3.6013 |
| cornerwatch_L_ss_0p63v_100c | proved | INVx1_ASAP7_75t_L 21, NAND2xp5_ASAP7_75t_L 46 | 67 | 3.6013 |
| cornerwatch_SL_ss_0p63v_100c | proved | INVx1_ASAP7_75t_SL 21, NAND2xp5_ASAP7_75t_SL 46 | 67 | 3.6013 |
| cornerwatch_R_ff_0p77v_0c | proved | INVx1_ASAP7_75t_R 21, NAND2xp5_ASAP7_75t_R 46 | 67 | 3.6013 |
| cornerwatch_L_ff_0p77v_0c | proved | INVx1_ASAP7_75t_L 21, NAND2xp5_ASAP7_75t_L 46 | 67 | 3.6013 |
| cornerwatch_SL_ff_0p77v_0c | proved | INVx1_ASAP7_75t_SL 21, NAND2xp5_ASAP7_75t_SL 46 | 67 | 3.6013 |
