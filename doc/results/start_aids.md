# Start aids of the cold operating points, full set

Made by `cornerwatch start-aids` in start-aids at 9b1f787. The aids are the warm `.nodeset` start (the node voltages of the same run at 25, 75 or 125 C), `.option klu`, `.option rshunt=1e12`, both, and the DC continuation (the input swept from the supply to 0 V in a `dc` run from the held-high operating point, then `.ic` of every node at its end, in 50 steps). A start fails when its operating point does not converge, an output lies more than 10 % of the supply off the rail of its input state, or a supply or input source carries more than 1 mA.

## Recorded failed runs that each start converges

The runs that the cells' surfaces record as failed (one side state at one point), at most 100 a cell and model file, the first by supply, run again with each start alone; the count of runs that give a value.

| cell | process | recorded failed runs | tried | plain | warm | klu+shunt | shunt | klu | dc |
|---|---|---|---|---|---|---|---|---|---|
| AOI22x1_ASAP7_75t_R | tt | 15 | 15 | 0 | 11 | 14 | 12 | 14 | 0 |
| AOI22x1_ASAP7_75t_R | ss | 104 | 100 | 0 | 47 | 98 | 86 | 44 | 0 |
| AOI22x1_ASAP7_75t_R | ff | 10 | 10 | 0 | 6 | 10 | 8 | 10 | 0 |
| FAx1_ASAP7_75t_R | tt | 408 | 100 | 0 | 0 | 97 | 70 | 21 | 0 |
| MAJx2_ASAP7_75t_R | ss | 33 | 33 | 0 | 0 | 33 | 33 | 29 | 0 |
| MAJx3_ASAP7_75t_R | ss | 26 | 26 | 0 | 0 | 26 | 26 | 24 | 0 |
| AOI22xp33_ASAP7_75t_R | ss | 2 | 2 | 0 | 1 | 2 | 2 | 2 | 0 |
| AOI22xp5_ASAP7_75t_R | ss | 1 | 1 | 0 | 1 | 1 | 1 | 1 | 0 |
| NAND2xp5_ASAP7_75t_R | tt | 1 | 1 | 0 | 1 | 1 | 1 | 1 | 1 |
| XOR2x1_ASAP7_75t_R | ss | 1 | 1 | 0 | 1 | 1 | 1 | 1 | 1 |
| BUFx2_ASAP7_75t_L | ss | 1 | 1 | 0 | 1 | 1 | 1 | 1 | 0 |
| XOR2xp5_ASAP7_75t_SL | tt | 1 | 1 | 0 | 1 | 1 | 1 | 1 | 1 |

## Change of delay and slew where the plain start converges

At cold points of each cell (24 a cell, FAx1_ASAP7_75t_R 48; -40 C, 0.40 to 0.50 V, pin, side state, slew and load from a seed of the cell's name), on the model file where it records most failed runs, or on tt where it records none. Each aid's worst change of every output's delay and slew against the reference, in bound units (1.0 is 5 % or 2 ps, whichever is larger), over the points where the plain start and the aid converge (their count in brackets). The reference is the plain start's value, or, where two aids agree within 0.01 ps and the plain start lies further from their mean, that mean, and the plain start's distance from it is its ambiguity. An aid whose worst change is past 0.05 is left out of the cell's ladder.

| cell | process | cold points | plain converged | warm | klu+shunt | shunt | klu | dc | quantities with an aid-pair reference | aids kept |
|---|---|---|---|---|---|---|---|---|---|---|
| AOI22x1_ASAP7_75t_R | ss | 24 | 17 | 0.001 (16) | 0.017 (17) | 0.017 (17) | 0.001 (16) | 0.000 (10) | - | warm, klu+shunt, shunt, klu, dc |
| FAx1_ASAP7_75t_R | tt | 48 | 19 | 0.001 (19) | 0.051 (19) | 0.051 (19) | 0.002 (18) | 0.000 (6) | 1, worst 0.010 ps (SN rise_delay, B A0CI1 at 0.4281 V, 1.614 fF, 65.57 ps; reference of klu and warm) | warm, klu, dc |
| MAJx2_ASAP7_75t_R | ss | 24 | 24 | 0.002 (24) | 0.031 (24) | 0.031 (24) | 0.001 (24) | 0.000 (18) | - | warm, klu+shunt, shunt, klu, dc |
| MAJx3_ASAP7_75t_R | ss | 24 | 24 | 0.001 (24) | 0.055 (24) | 0.056 (24) | 0.004 (24) | 0.001 (18) | 3, worst 0.013 ps (Y rise_delay, A B1C0 at 0.4101 V, 27.05 fF, 9.353 ps; reference of dc and warm) | warm, klu, dc |
| AOI22xp33_ASAP7_75t_R | ss | 24 | 23 | 0.003 (23) | 0.030 (23) | 0.032 (23) | 0.002 (23) | 0.001 (17) | 1, worst 0.011 ps (Y fall_delay, A1 A21B20B11 at 0.4403 V, 3.595 fF, 235.4 ps; reference of dc and warm) | warm, klu+shunt, shunt, klu, dc |
| AOI22xp5_ASAP7_75t_R | ss | 24 | 24 | 0.001 (24) | 0.026 (24) | 0.028 (24) | 0.002 (24) | 0.003 (15) | - | warm, klu+shunt, shunt, klu, dc |
| NAND2xp5_ASAP7_75t_R | tt | 24 | 24 | 0.001 (24) | 0.025 (24) | 0.026 (24) | 0.001 (24) | 0.001 (19) | - | warm, klu+shunt, shunt, klu, dc |
| XOR2x1_ASAP7_75t_R | ss | 24 | 24 | 0.000 (24) | 0.020 (24) | 0.020 (24) | 0.001 (24) | 0.001 (19) | - | warm, klu+shunt, shunt, klu, dc |
| BUFx2_ASAP7_75t_L | ss | 24 | 24 | 0.000 (24) | 0.000 (24) | 0.000 (24) | 0.000 (24) | 0.000 (20) | - | warm, klu+shunt, shunt, klu, dc |
| XOR2xp5_ASAP7_75t_SL | tt | 24 | 24 | 0.000 (24) | 0.000 (24) | 0.000 (24) | 0.000 (24) | 0.000 (19) | - | warm, klu+shunt, shunt, klu, dc |

### Where each aid's worst change lies

| cell | aid | worst | quantity | aid (ps) | reference (ps) | run |
|---|---|---|---|---|---|---|
| AOI22x1_ASAP7_75t_R | warm | 0.001 | Y fall_slew | 60.170 | 60.173 | B2 B11A21A10 at 0.4695 V, -40 C, 57.12 ps, 1.986 fF |
| AOI22x1_ASAP7_75t_R | klu+shunt | 0.017 | Y fall_slew | 60.122 | 60.173 | B2 B11A21A10 at 0.4695 V, -40 C, 57.12 ps, 1.986 fF |
| AOI22x1_ASAP7_75t_R | shunt | 0.017 | Y fall_slew | 60.122 | 60.173 | B2 B11A21A10 at 0.4695 V, -40 C, 57.12 ps, 1.986 fF |
| AOI22x1_ASAP7_75t_R | klu | 0.001 | Y fall_slew | 184.355 | 184.360 | B1 B21A21A10 at 0.442 V, -40 C, 5.722 ps, 6.091 fF |
| AOI22x1_ASAP7_75t_R | dc | 0.000 | Y fall_delay | 117.194 | 117.191 | B1 B21A21A10 at 0.4702 V, -40 C, 18.35 ps, 8.678 fF |
| FAx1_ASAP7_75t_R | warm | 0.001 | CON fall_delay | 67.232 | 67.229 | A B1CI0 at 0.4234 V, -40 C, 23 ps, 0.8321 fF |
| FAx1_ASAP7_75t_R | klu+shunt | 0.051 | CON fall_delay | 105.789 | 106.060 | B A0CI1 at 0.4281 V, -40 C, 65.57 ps, 1.614 fF |
| FAx1_ASAP7_75t_R | shunt | 0.051 | CON fall_delay | 105.789 | 106.060 | B A0CI1 at 0.4281 V, -40 C, 65.57 ps, 1.614 fF |
| FAx1_ASAP7_75t_R | klu | 0.002 | CON fall_slew | 107.705 | 107.697 | B A0CI1 at 0.4281 V, -40 C, 65.57 ps, 1.614 fF |
| FAx1_ASAP7_75t_R | dc | 0.000 | CON fall_delay | 228.932 | 228.936 | B A0CI1 at 0.4417 V, -40 C, 107.1 ps, 7.056 fF |
| MAJx2_ASAP7_75t_R | warm | 0.002 | Y rise_delay | 253.578 | 253.602 | A B1C0 at 0.4172 V, -40 C, 153.8 ps, 4.524 fF |
| MAJx2_ASAP7_75t_R | klu+shunt | 0.031 | Y rise_delay | 83.838 | 83.969 | C A1B0 at 0.4914 V, -40 C, 20.01 ps, 3.224 fF |
| MAJx2_ASAP7_75t_R | shunt | 0.031 | Y rise_delay | 83.840 | 83.969 | C A1B0 at 0.4914 V, -40 C, 20.01 ps, 3.224 fF |
| MAJx2_ASAP7_75t_R | klu | 0.001 | Y rise_delay | 157.443 | 157.431 | A B1C0 at 0.425 V, -40 C, 6.735 ps, 3.666 fF |
| MAJx2_ASAP7_75t_R | dc | 0.000 | Y rise_delay | 349.527 | 349.521 | C A1B0 at 0.4294 V, -40 C, 54.21 ps, 19.44 fF |
| MAJx3_ASAP7_75t_R | warm | 0.001 | Y rise_delay | 285.444 | 285.462 | B A1C0 at 0.4043 V, -40 C, 10.91 ps, 7.416 fF |
| MAJx3_ASAP7_75t_R | klu+shunt | 0.055 | Y rise_delay | 284.680 | 285.462 | B A1C0 at 0.4043 V, -40 C, 10.91 ps, 7.416 fF |
| MAJx3_ASAP7_75t_R | shunt | 0.056 | Y rise_delay | 284.668 | 285.462 | B A1C0 at 0.4043 V, -40 C, 10.91 ps, 7.416 fF |
| MAJx3_ASAP7_75t_R | klu | 0.004 | Y rise_delay | 285.408 | 285.462 | B A1C0 at 0.4043 V, -40 C, 10.91 ps, 7.416 fF |
| MAJx3_ASAP7_75t_R | dc | 0.001 | Y rise_delay | 399.918 | 399.906 | A B1C0 at 0.4017 V, -40 C, 76.24 ps, 14.86 fF |
| AOI22xp33_ASAP7_75t_R | warm | 0.003 | Y fall_slew | 127.176 | 127.196 | A2 A11B21B10 at 0.418 V, -40 C, 109.7 ps, 0.8498 fF |
| AOI22xp33_ASAP7_75t_R | klu+shunt | 0.030 | Y fall_slew | 127.002 | 127.196 | A2 A11B21B10 at 0.418 V, -40 C, 109.7 ps, 0.8498 fF |
| AOI22xp33_ASAP7_75t_R | shunt | 0.032 | Y fall_slew | 126.990 | 127.196 | A2 A11B21B10 at 0.418 V, -40 C, 109.7 ps, 0.8498 fF |
| AOI22xp33_ASAP7_75t_R | klu | 0.002 | Y fall_delay | 51.840 | 51.836 | A1 A21B20B11 at 0.4931 V, -40 C, 72.29 ps, 0.3769 fF |
| AOI22xp33_ASAP7_75t_R | dc | 0.001 | Y fall_slew | 275.290 | 275.309 | B1 A10A21B21 at 0.4389 V, -40 C, 308.4 ps, 3.116 fF |
| AOI22xp5_ASAP7_75t_R | warm | 0.001 | Y fall_slew | 56.221 | 56.224 | A1 A21B21B10 at 0.4316 V, -40 C, 190.1 ps, 0.3764 fF |
| AOI22xp5_ASAP7_75t_R | klu+shunt | 0.026 | Y fall_slew | 56.151 | 56.224 | A1 A21B21B10 at 0.4316 V, -40 C, 190.1 ps, 0.3764 fF |
| AOI22xp5_ASAP7_75t_R | shunt | 0.028 | Y fall_slew | 56.145 | 56.224 | A1 A21B21B10 at 0.4316 V, -40 C, 190.1 ps, 0.3764 fF |
| AOI22xp5_ASAP7_75t_R | klu | 0.002 | Y fall_delay | 57.529 | 57.523 | A1 A21B20B11 at 0.4164 V, -40 C, 30.81 ps, 0.4049 fF |
| AOI22xp5_ASAP7_75t_R | dc | 0.003 | Y fall_slew | 56.214 | 56.224 | A1 A21B21B10 at 0.4316 V, -40 C, 190.1 ps, 0.3764 fF |
| NAND2xp5_ASAP7_75t_R | warm | 0.001 | Y fall_delay | 44.820 | 44.818 | A B1 at 0.4207 V, -40 C, 21.17 ps, 0.7267 fF |
| NAND2xp5_ASAP7_75t_R | klu+shunt | 0.025 | Y fall_delay | 45.580 | 45.637 | A B1 at 0.4202 V, -40 C, 17.66 ps, 0.8082 fF |
| NAND2xp5_ASAP7_75t_R | shunt | 0.026 | Y fall_delay | 45.578 | 45.637 | A B1 at 0.4202 V, -40 C, 17.66 ps, 0.8082 fF |
| NAND2xp5_ASAP7_75t_R | klu | 0.001 | Y fall_delay | 70.982 | 70.978 | A B1 at 0.4417 V, -40 C, 52.54 ps, 1.68 fF |
| NAND2xp5_ASAP7_75t_R | dc | 0.001 | Y fall_delay | 70.982 | 70.978 | A B1 at 0.4417 V, -40 C, 52.54 ps, 1.68 fF |
| XOR2x1_ASAP7_75t_R | warm | 0.000 | Y fall_slew | 68.716 | 68.717 | A B1 at 0.4341 V, -40 C, 293.8 ps, 1.233 fF |
| XOR2x1_ASAP7_75t_R | klu+shunt | 0.020 | Y fall_slew | 68.785 | 68.717 | A B1 at 0.4341 V, -40 C, 293.8 ps, 1.233 fF |
| XOR2x1_ASAP7_75t_R | shunt | 0.020 | Y fall_slew | 68.785 | 68.717 | A B1 at 0.4341 V, -40 C, 293.8 ps, 1.233 fF |
| XOR2x1_ASAP7_75t_R | klu | 0.001 | Y fall_slew | 68.719 | 68.717 | A B1 at 0.4341 V, -40 C, 293.8 ps, 1.233 fF |
| XOR2x1_ASAP7_75t_R | dc | 0.001 | Y fall_delay | 83.691 | 83.693 | A B1 at 0.4008 V, -40 C, 11.39 ps, 1.769 fF |
| BUFx2_ASAP7_75t_L | warm | 0.000 | Y fall_slew | 175.897 | 175.897 | A none at 0.4314 V, -40 C, 275.8 ps, 24.07 fF |
| BUFx2_ASAP7_75t_L | klu+shunt | 0.000 | Y rise_delay | 156.354 | 156.354 | A none at 0.4148 V, -40 C, 287.1 ps, 1.793 fF |
| BUFx2_ASAP7_75t_L | shunt | 0.000 | Y rise_delay | 156.354 | 156.354 | A none at 0.4148 V, -40 C, 287.1 ps, 1.793 fF |
| BUFx2_ASAP7_75t_L | klu | 0.000 | Y fall_delay | 298.259 | 298.259 | A none at 0.417 V, -40 C, 23.27 ps, 60.08 fF |
| BUFx2_ASAP7_75t_L | dc | 0.000 | Y fall_slew | 27.644 | 27.644 | A none at 0.4439 V, -40 C, 44.06 ps, 2.721 fF |
| XOR2xp5_ASAP7_75t_SL | warm | 0.000 | Y fall_delay | 14.675 | 14.675 | A B1 at 0.4555 V, -40 C, 14.25 ps, 0.9785 fF |
| XOR2xp5_ASAP7_75t_SL | klu+shunt | 0.000 | Y fall_delay | 14.675 | 14.675 | A B1 at 0.4555 V, -40 C, 14.25 ps, 0.9785 fF |
| XOR2xp5_ASAP7_75t_SL | shunt | 0.000 | Y fall_delay | 14.675 | 14.675 | A B1 at 0.4555 V, -40 C, 14.25 ps, 0.9785 fF |
| XOR2xp5_ASAP7_75t_SL | klu | 0.000 | Y fall_delay | 14.675 | 14.675 | A B1 at 0.4555 V, -40 C, 14.25 ps, 0.9785 fF |
| XOR2xp5_ASAP7_75t_SL | dc | 0.000 | Y fall_delay | 128.032 | 128.032 | A B1 at 0.4223 V, -40 C, 36.23 ps, 16.23 fF |
