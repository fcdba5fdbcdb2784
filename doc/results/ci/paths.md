# Timed chain of the ci set

Made by `cornerwatch paths` from the libraries of the clean-clone .ci/run of commit 72f2ff2 on 2 cores (taskset -c 0,1), 2026-12-21. BUFx2 R drives a 10-segment RC ladder (1 kohm and 5 fF in all) into AOI22xp5 L A1, then XOR2xp5 SL A, MAJIxp5 R A and BUFx2 SL into 4 fF, from a 20 ps straight ramp. OpenSTA reads the libraries, the netlist and the wire's SPEF with A2 high, B1 and B2 low and MAJIxp5 B low and C high, and XOR2xp5 B low or high (the sense). ngspice runs the kit netlists at every sensitising combination of the AOI22 and MAJI side pins, and STA is compared with the slowest. The error is STA against ngspice in percent of ngspice; the bound is 10 % and the goal 5 %. The SDF column is a second OpenSTA session that reads the SDF written by the first instead of the SPEF.

## Path delays

| corner | XOR2 B | input edge | STA (ps) | ngspice slowest (ps) | error | slowest combination | spread of the others (ps) | SDF session (ps) | SDF minus SPEF (ps) |
|---|---|---|---|---|---|---|---|---|---|
| tt_0p70v_25c | low | rise | 97.233 | 92.094 | +5.58 % | u2_B1=0 u2_B2=0 u4_B=1 u4_C=0 | 1.45 | 97.233 | -0.0002 |
| tt_0p70v_25c | low | fall | 102.382 | 98.645 | +3.79 % | u2_B1=0 u2_B2=1 u4_B=0 u4_C=1 | 4.05 | 102.382 | +0.0001 |
| tt_0p70v_25c | high | rise | 91.762 | 88.106 | +4.15 % | u2_B1=0 u2_B2=0 u4_B=0 u4_C=1 | 1.28 | 91.761 | -0.0001 |
| tt_0p70v_25c | high | fall | 95.277 | 91.846 | +3.74 % | u2_B1=0 u2_B2=1 u4_B=1 u4_C=0 | 3.99 | 95.277 | +0.0000 |
| tt_0p45v_m40c | low | rise | 247.506 | 235.070 | +5.29 % | u2_B1=0 u2_B2=1 u4_B=1 u4_C=0 | 3.41 | 247.506 | +0.0001 |
| tt_0p45v_m40c | low | fall | 247.068 | 240.310 | +2.81 % | u2_B1=0 u2_B2=1 u4_B=0 u4_C=1 | 8.46 | 247.068 | -0.0001 |
| tt_0p45v_m40c | high | rise | 228.158 | 220.814 | +3.33 % | u2_B1=0 u2_B2=1 u4_B=0 u4_C=1 | 1.59 | 228.158 | +0.0001 |
| tt_0p45v_m40c | high | fall | 245.117 | 236.271 | +3.74 % | u2_B1=0 u2_B2=1 u4_B=1 u4_C=0 | 9.76 | 245.117 | +0.0000 |
| tt_0p45v_125c | low | rise | 200.511 | 190.471 | +5.27 % | u2_B1=0 u2_B2=0 u4_B=1 u4_C=0 | 2.06 | 200.511 | +0.0000 |
| tt_0p45v_125c | low | fall | 210.946 | 204.775 | +3.01 % | u2_B1=0 u2_B2=1 u4_B=0 u4_C=1 | 8.21 | 210.946 | +0.0000 |
| tt_0p45v_125c | high | rise | 190.445 | 184.675 | +3.12 % | u2_B1=0 u2_B2=0 u4_B=0 u4_C=1 | 2.72 | 190.445 | -0.0001 |
| tt_0p45v_125c | high | fall | 198.470 | 191.593 | +3.59 % | u2_B1=0 u2_B2=1 u4_B=1 u4_C=0 | 7.08 | 198.470 | +0.0001 |

Worst error +5.58 % (tt_0p70v_25c, XOR2 B low, input rise) against the bound of 10 % and the goal of 5 %.

## Stage delays

Each stage from both, in ps: OpenSTA's arc delay (u1 with its own output net, u2 without the wire), and ngspice's 50 % to 50 % delay between the stage's input and output nets in the slowest combination.

| corner | XOR2 B | input edge | u1 | wire | u2 | u3 | u4 | u5 |
|---|---|---|---|---|---|---|---|---|
| tt_0p70v_25c | low | rise | 30.16 / 29.55 | 3.20 / 3.43 | 14.65 / 13.94 | 14.22 / 13.33 | 15.59 / 12.46 | 19.41 / 19.38 |
| tt_0p70v_25c | low | fall | 30.58 / 30.09 | 3.17 / 3.32 | 18.23 / 17.38 | 17.52 / 16.50 | 13.70 / 12.20 | 19.18 / 19.16 |
| tt_0p70v_25c | high | rise | 30.16 / 29.55 | 3.20 / 3.43 | 14.65 / 13.87 | 10.87 / 9.38 | 13.70 / 12.69 | 19.18 / 19.17 |
| tt_0p70v_25c | high | fall | 30.58 / 30.09 | 3.17 / 3.32 | 18.23 / 17.50 | 8.30 / 7.36 | 15.59 / 14.16 | 19.41 / 19.42 |
| tt_0p45v_m40c | low | rise | 86.15 / 85.37 | 3.19 / 3.13 | 45.61 / 41.55 | 28.15 / 27.62 | 45.50 / 38.61 | 38.90 / 38.79 |
| tt_0p45v_m40c | low | fall | 88.84 / 88.27 | 3.17 / 3.10 | 51.03 / 48.85 | 32.54 / 30.14 | 35.19 / 33.28 | 36.30 / 36.66 |
| tt_0p45v_m40c | high | rise | 86.15 / 85.37 | 3.19 / 3.13 | 45.61 / 41.44 | 21.72 / 20.13 | 35.19 / 34.05 | 36.30 / 36.69 |
| tt_0p45v_m40c | high | fall | 88.84 / 88.27 | 3.17 / 3.10 | 51.03 / 49.11 | 17.67 / 15.11 | 45.50 / 41.61 | 38.90 / 39.06 |
| tt_0p45v_125c | low | rise | 66.63 / 66.17 | 3.21 / 3.32 | 34.08 / 32.63 | 25.81 / 23.91 | 35.22 / 28.80 | 35.55 / 35.64 |
| tt_0p45v_125c | low | fall | 70.34 / 70.05 | 3.21 / 3.24 | 38.39 / 36.61 | 31.87 / 29.88 | 32.65 / 29.96 | 34.49 / 35.04 |
| tt_0p45v_125c | high | rise | 66.63 / 66.17 | 3.21 / 3.32 | 34.08 / 32.47 | 19.38 / 16.49 | 32.65 / 31.15 | 34.49 / 35.07 |
| tt_0p45v_125c | high | fall | 70.34 / 70.05 | 3.21 / 3.24 | 38.39 / 36.89 | 15.76 / 13.63 | 35.22 / 31.98 | 35.55 / 35.81 |

## Every combination in ngspice

Path delay in ps of each combination of the AOI22 (B1, B2) and MAJI (B, C) side pins.

| corner | XOR2 B | side pins | input rise | input fall |
|---|---|---|---|---|
| tt_0p70v_25c | low | u2_B1=0 u2_B2=0 u4_B=0 u4_C=1 | 91.422 | 95.268 |
| tt_0p70v_25c | low | u2_B1=0 u2_B2=0 u4_B=1 u4_C=0 | 92.094 | 94.591 |
| tt_0p70v_25c | low | u2_B1=0 u2_B2=1 u4_B=0 u4_C=1 | 91.300 | 98.645 |
| tt_0p70v_25c | low | u2_B1=0 u2_B2=1 u4_B=1 u4_C=0 | 91.972 | 97.968 |
| tt_0p70v_25c | low | u2_B1=1 u2_B2=0 u4_B=0 u4_C=1 | 90.640 | 97.223 |
| tt_0p70v_25c | low | u2_B1=1 u2_B2=0 u4_B=1 u4_C=0 | 91.312 | 96.545 |
| tt_0p70v_25c | high | u2_B1=0 u2_B2=0 u4_B=0 u4_C=1 | 88.106 | 87.859 |
| tt_0p70v_25c | high | u2_B1=0 u2_B2=0 u4_B=1 u4_C=0 | 87.611 | 88.758 |
| tt_0p70v_25c | high | u2_B1=0 u2_B2=1 u4_B=0 u4_C=1 | 88.028 | 90.950 |
| tt_0p70v_25c | high | u2_B1=0 u2_B2=1 u4_B=1 u4_C=0 | 87.533 | 91.846 |
| tt_0p70v_25c | high | u2_B1=1 u2_B2=0 u4_B=0 u4_C=1 | 87.320 | 89.604 |
| tt_0p70v_25c | high | u2_B1=1 u2_B2=0 u4_B=1 u4_C=0 | 86.825 | 90.501 |
| tt_0p45v_m40c | low | u2_B1=0 u2_B2=0 u4_B=0 u4_C=1 | 232.677 | 233.014 |
| tt_0p45v_m40c | low | u2_B1=0 u2_B2=0 u4_B=1 u4_C=0 | 235.008 | 231.854 |
| tt_0p45v_m40c | low | u2_B1=0 u2_B2=1 u4_B=0 u4_C=1 | 232.736 | 240.310 |
| tt_0p45v_m40c | low | u2_B1=0 u2_B2=1 u4_B=1 u4_C=0 | 235.070 | 239.150 |
| tt_0p45v_m40c | low | u2_B1=1 u2_B2=0 u4_B=0 u4_C=1 | 231.661 | 237.978 |
| tt_0p45v_m40c | low | u2_B1=1 u2_B2=0 u4_B=1 u4_C=0 | 233.992 | 236.818 |
| tt_0p45v_m40c | high | u2_B1=0 u2_B2=0 u4_B=0 u4_C=1 | 220.719 | 226.510 |
| tt_0p45v_m40c | high | u2_B1=0 u2_B2=0 u4_B=1 u4_C=0 | 220.238 | 229.359 |
| tt_0p45v_m40c | high | u2_B1=0 u2_B2=1 u4_B=0 u4_C=1 | 220.814 | 233.415 |
| tt_0p45v_m40c | high | u2_B1=0 u2_B2=1 u4_B=1 u4_C=0 | 220.329 | 236.271 |
| tt_0p45v_m40c | high | u2_B1=1 u2_B2=0 u4_B=0 u4_C=1 | 219.702 | 231.108 |
| tt_0p45v_m40c | high | u2_B1=1 u2_B2=0 u4_B=1 u4_C=0 | 219.222 | 233.962 |
| tt_0p45v_125c | low | u2_B1=0 u2_B2=0 u4_B=0 u4_C=1 | 189.732 | 198.104 |
| tt_0p45v_125c | low | u2_B1=0 u2_B2=0 u4_B=1 u4_C=0 | 190.471 | 196.568 |
| tt_0p45v_125c | low | u2_B1=0 u2_B2=1 u4_B=0 u4_C=1 | 189.470 | 204.775 |
| tt_0p45v_125c | low | u2_B1=0 u2_B2=1 u4_B=1 u4_C=0 | 190.210 | 203.240 |
| tt_0p45v_125c | low | u2_B1=1 u2_B2=0 u4_B=0 u4_C=1 | 188.407 | 202.361 |
| tt_0p45v_125c | low | u2_B1=1 u2_B2=0 u4_B=1 u4_C=0 | 189.146 | 200.825 |
| tt_0p45v_125c | high | u2_B1=0 u2_B2=0 u4_B=0 u4_C=1 | 184.675 | 184.518 |
| tt_0p45v_125c | high | u2_B1=0 u2_B2=0 u4_B=1 u4_C=0 | 183.295 | 185.377 |
| tt_0p45v_125c | high | u2_B1=0 u2_B2=1 u4_B=0 u4_C=1 | 184.521 | 190.736 |
| tt_0p45v_125c | high | u2_B1=0 u2_B2=1 u4_B=1 u4_C=0 | 183.139 | 191.593 |
| tt_0p45v_125c | high | u2_B1=1 u2_B2=0 u4_B=0 u4_C=1 | 183.336 | 188.413 |
| tt_0p45v_125c | high | u2_B1=1 u2_B2=0 u4_B=1 u4_C=0 | 181.955 | 189.271 |

