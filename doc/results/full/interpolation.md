# Interpolation of the full libraries

Made by `cornerwatch report` from the figures that the liberty stage recorded for the whole set from the baselines at 75c627c. Each figure is the worst miss of bilinear interpolation against the surface at the midpoints of the grid's intervals and the centres of its cells, in bound units; the share is 0.2.

| library | worst | tables past the share |
|---|---|---|
| cornerwatch_L_ff_0p77v_0c | 0.199 | none |
| cornerwatch_L_ss_0p63v_100c | 0.199 | none |
| cornerwatch_L_tt_0p45v_125c | 0.199 | none |
| cornerwatch_L_tt_0p45v_m40c | 0.199 | none |
| cornerwatch_L_tt_0p70v_25c | 0.199 | none |
| cornerwatch_R_ff_0p77v_0c | 0.199 | none |
| cornerwatch_R_ss_0p63v_100c | 0.200 | none |
| cornerwatch_R_tt_0p45v_125c | 0.198 | none |
| cornerwatch_R_tt_0p45v_m40c | 0.200 | none |
| cornerwatch_R_tt_0p70v_25c | 0.199 | none |
| cornerwatch_SL_ff_0p77v_0c | 0.199 | none |
| cornerwatch_SL_ss_0p63v_100c | 0.199 | none |
| cornerwatch_SL_tt_0p45v_125c | 0.198 | none |
| cornerwatch_SL_tt_0p45v_m40c | 0.200 | none |
| cornerwatch_SL_tt_0p70v_25c | 0.199 | none |
