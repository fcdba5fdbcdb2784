# Interpolation of the ci libraries

Made by `cornerwatch report` from the figures that the liberty stage recorded for the clean-clone .ci/run of commit fb71ba5 on 2 cores (taskset -c 0,1), 2026-12-23. Each figure is the worst miss of bilinear interpolation against the surface at the midpoints of the grid's intervals and the centres of its cells, in bound units; the share is 0.2.

| library | worst | tables past the share |
|---|---|---|
| cornerwatch_L_tt_0p45v_125c | 0.199 | none |
| cornerwatch_L_tt_0p45v_m40c | 0.196 | none |
| cornerwatch_L_tt_0p70v_25c | 0.200 | none |
| cornerwatch_R_tt_0p45v_125c | 0.188 | none |
| cornerwatch_R_tt_0p45v_m40c | 0.195 | none |
| cornerwatch_R_tt_0p70v_25c | 0.192 | none |
| cornerwatch_SL_tt_0p45v_125c | 0.194 | none |
| cornerwatch_SL_tt_0p45v_m40c | 0.193 | none |
| cornerwatch_SL_tt_0p70v_25c | 0.195 | none |
