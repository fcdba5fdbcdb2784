# Timed chain of the ci set

Made by `cornerwatch paths` from the libraries of the clean-clone .ci/run of commit fb71ba5 on 2 cores (taskset -c 0,1), 2026-12-23. BUFx2 R drives a 10-segment RC ladder (1 kohm and 5 fF in all) into AOI22xp5 L A1, then XOR2xp5 SL A, MAJIxp5 R A and BUFx2 SL into 4 fF, from a 20 ps straight ramp. OpenSTA reads the libraries, the netlist and the wire's SPEF with A2 high, B1 and B2 low and MAJIxp5 B low and C high, and XOR2xp5 B low or high (the sense). ngspice runs the kit netlists at every sensitising combination of the AOI22 and MAJI side pins, and STA is compared with the slowest. The error is STA against ngspice in percent of ngspice; the bound is 10 % and the goal 5 %. The SDF column is a second OpenSTA session that reads the SDF written by the first instead of the SPEF.

## Path delays

| corner | XOR2 B | input edge | STA (ps) | ngspice slowest (ps) | error | slowest combination | spread of the others (ps) | SDF session (ps) | SDF minus SPEF (ps) |
|---|---|---|---|---|---|---|---|---|---|
| tt_0p70v_25c | low | rise | 97.321 | 92.094 | +5.68 % | u2_B1=0 u2_B2=0 u4_B=1 u4_C=0 | 1.45 | 97.321 | -0.0001 |
| tt_0p70v_25c | low | fall | 102.448 | 98.645 | +3.85 % | u2_B1=0 u2_B2=1 u4_B=0 u4_C=1 | 4.05 | 102.448 | +0.0000 |
| tt_0p70v_25c | high | rise | 91.825 | 88.106 | +4.22 % | u2_B1=0 u2_B2=0 u4_B=0 u4_C=1 | 1.28 | 91.825 | +0.0001 |
| tt_0p70v_25c | high | fall | 95.362 | 91.846 | +3.83 % | u2_B1=0 u2_B2=1 u4_B=1 u4_C=0 | 3.99 | 95.362 | -0.0001 |
| tt_0p45v_m40c | low | rise | 247.653 | 235.070 | +5.35 % | u2_B1=0 u2_B2=1 u4_B=1 u4_C=0 | 3.41 | 247.653 | +0.0000 |
| tt_0p45v_m40c | low | fall | 247.219 | 240.310 | +2.88 % | u2_B1=0 u2_B2=1 u4_B=0 u4_C=1 | 8.46 | 247.219 | +0.0001 |
| tt_0p45v_m40c | high | rise | 228.272 | 220.814 | +3.38 % | u2_B1=0 u2_B2=1 u4_B=0 u4_C=1 | 1.59 | 228.272 | +0.0001 |
| tt_0p45v_m40c | high | fall | 245.297 | 236.271 | +3.82 % | u2_B1=0 u2_B2=1 u4_B=1 u4_C=0 | 9.76 | 245.298 | +0.0001 |
| tt_0p45v_125c | low | rise | 200.460 | 190.471 | +5.24 % | u2_B1=0 u2_B2=0 u4_B=1 u4_C=0 | 2.06 | 200.460 | -0.0001 |
| tt_0p45v_125c | low | fall | 210.837 | 204.775 | +2.96 % | u2_B1=0 u2_B2=1 u4_B=0 u4_C=1 | 8.21 | 210.837 | +0.0000 |
| tt_0p45v_125c | high | rise | 190.402 | 184.675 | +3.10 % | u2_B1=0 u2_B2=0 u4_B=0 u4_C=1 | 2.72 | 190.402 | -0.0001 |
| tt_0p45v_125c | high | fall | 198.345 | 191.593 | +3.52 % | u2_B1=0 u2_B2=1 u4_B=1 u4_C=0 | 7.08 | 198.345 | +0.0000 |

Worst error +5.68 % (tt_0p70v_25c, XOR2 B low, input rise) against the bound of 10 % and the goal of 5 %.

## Stage delays

Each stage from both, in ps: OpenSTA's arc delay (u1 with its own output net, u2 without the wire), and ngspice's 50 % to 50 % delay between the stage's input and output nets in the slowest combination.

| corner | XOR2 B | input edge | u1 | wire | u2 | u3 | u4 | u5 |
|---|---|---|---|---|---|---|---|---|
| tt_0p70v_25c | low | rise | 30.16 / 29.55 | 3.20 / 3.43 | 14.66 / 13.94 | 14.23 / 13.33 | 15.65 / 12.46 | 19.42 / 19.38 |
| tt_0p70v_25c | low | fall | 30.58 / 30.09 | 3.17 / 3.32 | 18.25 / 17.38 | 17.52 / 16.50 | 13.74 / 12.20 | 19.19 / 19.16 |
| tt_0p70v_25c | high | rise | 30.16 / 29.55 | 3.20 / 3.43 | 14.66 / 13.87 | 10.87 / 9.38 | 13.74 / 12.69 | 19.19 / 19.17 |
| tt_0p70v_25c | high | fall | 30.58 / 30.09 | 3.17 / 3.32 | 18.25 / 17.50 | 8.30 / 7.36 | 15.65 / 14.16 | 19.42 / 19.42 |
| tt_0p45v_m40c | low | rise | 86.19 / 85.37 | 3.19 / 3.13 | 45.59 / 41.55 | 28.17 / 27.62 | 45.60 / 38.61 | 38.91 / 38.79 |
| tt_0p45v_m40c | low | fall | 88.88 / 88.27 | 3.17 / 3.10 | 51.06 / 48.85 | 32.55 / 30.14 | 35.25 / 33.28 | 36.31 / 36.66 |
| tt_0p45v_m40c | high | rise | 86.19 / 85.37 | 3.19 / 3.13 | 45.59 / 41.44 | 21.75 / 20.13 | 35.25 / 34.05 | 36.31 / 36.69 |
| tt_0p45v_m40c | high | fall | 88.88 / 88.27 | 3.17 / 3.10 | 51.06 / 49.11 | 17.68 / 15.11 | 45.60 / 41.61 | 38.91 / 39.06 |
| tt_0p45v_125c | low | rise | 66.63 / 66.17 | 3.21 / 3.32 | 34.08 / 32.63 | 25.81 / 23.91 | 35.18 / 28.80 | 35.54 / 35.64 |
| tt_0p45v_125c | low | fall | 70.34 / 70.05 | 3.21 / 3.24 | 38.31 / 36.61 | 31.88 / 29.88 | 32.63 / 29.96 | 34.47 / 35.04 |
| tt_0p45v_125c | high | rise | 66.63 / 66.17 | 3.21 / 3.32 | 34.08 / 32.47 | 19.38 / 16.49 | 32.63 / 31.15 | 34.47 / 35.07 |
| tt_0p45v_125c | high | fall | 70.34 / 70.05 | 3.21 / 3.24 | 38.31 / 36.89 | 15.77 / 13.63 | 35.18 / 31.98 | 35.54 / 35.81 |

## Slews

Each stage's output slew, in ps: OpenSTA's own, that of the arc the case enables at the same input slew and load (report_dcalc's driver waveform slew), and the 10 to 90 % time of the stage's output net in ngspice's slowest combination. OpenSTA gives a pin the largest slew of any arc into it, also of an arc the case disables (a `when` that the held side pin makes false, or an arc from a held side pin at its zero slew); no variable or command of OpenSTA 3.1.0 tried keeps it out (`sta_cond_default_arcs_enabled` 0 or 1, `set_logic_zero` for `set_case_analysis`; DR-44). The wire column is the slew at its far end.

| corner | XOR2 B | input edge | u1 | wire | u2 | u3 | u4 | u5 |
|---|---|---|---|---|---|---|---|---|
| tt_0p70v_25c | low | rise | 31.04 / 31.04 / 30.92 | 32.17 / - / 31.92 | 22.08 / 22.08 / 21.36 | 15.76 / 8.26 / 7.28 | 20.41 / 20.41 / 20.54 | 16.98 / 16.98 / 17.02 |
| tt_0p70v_25c | low | fall | 26.47 / 26.47 / 25.65 | 27.77 / - / 26.68 | 26.06 / 26.06 / 27.43 | 17.89 / 14.70 / 14.06 | 15.79 / 15.79 / 15.57 | 14.72 / 14.72 / 14.87 |
| tt_0p70v_25c | high | rise | 31.04 / 31.04 / 30.93 | 32.17 / - / 31.93 | 22.08 / 22.08 / 20.75 | 17.89 / 17.89 / 16.91 | 15.79 / 15.79 / 15.83 | 14.72 / 14.72 / 14.88 |
| tt_0p70v_25c | high | fall | 26.47 / 26.47 / 25.65 | 27.77 / - / 26.67 | 26.06 / 26.06 / 25.99 | 15.76 / 15.76 / 14.02 | 20.41 / 20.41 / 21.55 | 16.98 / 16.98 / 17.03 |
| tt_0p45v_m40c | low | rise | 88.74 / 88.74 / 82.79 | 89.08 / - / 83.11 | 34.98 / 34.98 / 36.79 | 18.81 / 10.37 / 9.20 | 52.65 / 52.12 / 53.53 | 24.61 / 24.61 / 24.97 |
| tt_0p45v_m40c | low | fall | 67.06 / 67.06 / 62.69 | 67.54 / - / 63.10 | 44.97 / 44.97 / 47.90 | 23.45 / 20.08 / 17.07 | 35.59 / 35.59 / 34.75 | 19.58 / 19.58 / 20.13 |
| tt_0p45v_m40c | high | rise | 88.74 / 88.74 / 82.79 | 89.08 / - / 83.11 | 34.98 / 34.98 / 35.67 | 23.45 / 23.45 / 20.78 | 35.59 / 35.59 / 34.93 | 19.58 / 19.58 / 20.13 |
| tt_0p45v_m40c | high | fall | 67.06 / 67.06 / 62.69 | 67.54 / - / 63.10 | 44.97 / 44.97 / 44.92 | 18.81 / 18.81 / 15.99 | 52.65 / 52.12 / 54.57 | 24.61 / 24.61 / 24.99 |
| tt_0p45v_125c | low | rise | 72.28 / 72.28 / 70.35 | 72.71 / - / 70.87 | 41.49 / 41.49 / 41.24 | 27.68 / 13.87 / 12.38 | 46.97 / 46.97 / 47.48 | 29.35 / 29.35 / 29.88 |
| tt_0p45v_125c | low | fall | 60.68 / 60.68 / 58.11 | 61.23 / - / 58.60 | 52.15 / 52.15 / 54.79 | 32.17 / 25.52 / 23.10 | 34.51 / 33.82 / 35.94 | 23.47 / 23.47 / 24.25 |
| tt_0p45v_125c | high | rise | 72.28 / 72.28 / 70.35 | 72.71 / - / 70.89 | 41.49 / 41.49 / 40.16 | 32.17 / 32.17 / 28.91 | 34.51 / 33.82 / 36.41 | 23.47 / 23.47 / 24.26 |
| tt_0p45v_125c | high | fall | 60.68 / 60.68 / 58.10 | 61.23 / - / 58.60 | 52.15 / 52.15 / 52.06 | 27.68 / 27.68 / 23.93 | 46.97 / 46.97 / 48.95 | 29.35 / 29.35 / 29.91 |

## Path delay with the enabled arcs' slews

A second OpenSTA timing in which, stage by stage from the path input, each output whose enabled arc gives another slew than OpenSTA's own is given that slew by `set_assigned_transition`, read from `report_dcalc` at the slews given before it; the path delay is OpenSTA's own report of that session, and the slew columns are the assigned session's (OpenSTA / ngspice). The bound stays on OpenSTA's own path delay above.

| corner | XOR2 B | input edge | STA (ps) | STA, enabled slews (ps) | ngspice slowest (ps) | error | error, enabled slews | slews assigned (ps) | slews u1 wire u2 u3 u4 u5 (ps) |
|---|---|---|---|---|---|---|---|---|---|
| tt_0p70v_25c | low | rise | 97.321 | 95.214 | 92.094 | +5.68 % | +3.39 % | u3/Y fall 8.26, u3/Y rise 14.70, u4/Y rise 19.67 | 31.04/30.92 32.17/31.92 22.08/21.36 8.26/7.28 19.67/20.54 16.95/17.02 |
| tt_0p70v_25c | low | fall | 102.448 | 101.458 | 98.645 | +3.85 % | +2.85 % | u3/Y fall 8.26, u3/Y rise 14.70, u4/Y rise 19.67 | 26.47/25.65 27.77/26.68 26.06/27.43 14.70/14.06 15.31/15.57 14.71/14.87 |
| tt_0p70v_25c | high | rise | 91.825 | 91.825 | 88.106 | +4.22 % | +4.22 % | none | 31.04/30.93 32.17/31.93 22.08/20.75 17.89/16.91 15.79/15.83 14.72/14.88 |
| tt_0p70v_25c | high | fall | 95.362 | 95.362 | 91.846 | +3.83 % | +3.83 % | none | 26.47/25.65 27.77/26.67 26.06/25.99 15.76/14.02 20.41/21.55 16.98/17.03 |
| tt_0p45v_m40c | low | rise | 247.653 | 244.216 | 235.070 | +5.35 % | +3.89 % | u3/Y fall 10.37, u3/Y rise 20.08, u4/Y rise 51.96 | 88.74/82.79 89.08/83.11 34.98/36.79 10.37/9.20 51.96/53.53 24.60/24.97 |
| tt_0p45v_m40c | low | fall | 247.219 | 245.862 | 240.310 | +2.88 % | +2.31 % | u3/Y fall 10.37, u3/Y rise 20.08, u4/Y rise 51.96 | 67.06/62.69 67.54/63.10 44.97/47.90 20.08/17.07 35.67/34.75 19.58/20.13 |
| tt_0p45v_m40c | high | rise | 228.272 | 228.272 | 220.814 | +3.38 % | +3.38 % | u4/Y rise 52.12 | 88.74/82.79 89.08/83.11 34.98/35.67 23.45/20.78 35.59/34.93 19.58/20.13 |
| tt_0p45v_m40c | high | fall | 245.297 | 245.166 | 236.271 | +3.82 % | +3.76 % | u4/Y rise 52.12 | 67.06/62.69 67.54/63.10 44.97/44.92 18.81/15.99 52.12/54.57 24.60/24.99 |
| tt_0p45v_125c | low | rise | 200.460 | 196.620 | 190.471 | +5.24 % | +3.23 % | u3/Y fall 13.87, u3/Y rise 25.52, u4/Y rise 46.29, u4/Y fall 33.32 | 72.28/70.35 72.71/70.87 41.49/41.24 13.87/12.38 46.29/47.48 29.32/29.88 |
| tt_0p45v_125c | low | fall | 210.837 | 208.321 | 204.775 | +2.96 % | +1.73 % | u3/Y fall 13.87, u3/Y rise 25.52, u4/Y rise 46.29, u4/Y fall 33.32 | 60.68/58.11 61.23/58.60 52.15/54.79 25.52/23.10 33.32/35.94 23.43/24.25 |
| tt_0p45v_125c | high | rise | 190.402 | 190.229 | 184.675 | +3.10 % | +3.01 % | u4/Y fall 33.82 | 72.28/70.35 72.71/70.89 41.49/40.16 32.17/28.91 33.82/36.41 23.45/24.26 |
| tt_0p45v_125c | high | fall | 198.345 | 198.345 | 191.593 | +3.52 % | +3.52 % | u4/Y fall 33.82 | 60.68/58.10 61.23/58.60 52.15/52.06 27.68/23.93 46.97/48.95 29.35/29.91 |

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

## Sources

Each cell's surfaces come from `build/surfaces/` where it holds them, and from the committed baseline otherwise. An input that differs is one of the seven cache-key inputs of the run that made the surfaces, against this machine's.

| cell | process | source | run | commit | inputs that differ from this machine |
|---|---|---|---|---|---|
| BUFx2_ASAP7_75t_R | tt | surfaces `build/surfaces/tt/R/BUFx2_ASAP7_75t_R.json` | ci on tt at fb71ba54a53e, 2026-12-23 05:16 UTC | fb71ba54a53e | none |
| AOI22xp5_ASAP7_75t_L | tt | surfaces `build/surfaces/tt/L/AOI22xp5_ASAP7_75t_L.json` | ci on tt at fb71ba54a53e, 2026-12-23 05:16 UTC | fb71ba54a53e | none |
| XOR2xp5_ASAP7_75t_SL | tt | surfaces `build/surfaces/tt/SL/XOR2xp5_ASAP7_75t_SL.json` | ci on tt at fb71ba54a53e, 2026-12-23 05:16 UTC | fb71ba54a53e | none |
| MAJIxp5_ASAP7_75t_R | tt | surfaces `build/surfaces/tt/R/MAJIxp5_ASAP7_75t_R.json` | ci on tt at fb71ba54a53e, 2026-12-23 05:16 UTC | fb71ba54a53e | none |
| BUFx2_ASAP7_75t_SL | tt | surfaces `build/surfaces/tt/SL/BUFx2_ASAP7_75t_SL.json` | ci on tt at fb71ba54a53e, 2026-12-23 05:16 UTC | fb71ba54a53e | none |

