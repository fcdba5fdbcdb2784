# Interpolation of the ci_ffss libraries

Made by `cornerwatch report` from the figures that the liberty stage recorded for the clean-clone .ci/run of commit fb71ba5 on 2 cores (taskset -c 0,1), 2026-12-23. Each figure is the worst miss of bilinear interpolation against the surface at the midpoints of the grid's intervals and the centres of its cells, in bound units; the share is 0.2.

| library | worst | tables past the share |
|---|---|---|
| cornerwatch_L_ff_0p77v_0c | 0.193 | none |
| cornerwatch_L_ss_0p63v_100c | 0.190 | none |
| cornerwatch_R_ff_0p77v_0c | 0.170 | none |
| cornerwatch_R_ss_0p63v_100c | 0.189 | none |
| cornerwatch_SL_ff_0p77v_0c | 0.182 | none |
| cornerwatch_SL_ss_0p63v_100c | 0.194 | none |
