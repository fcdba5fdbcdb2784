# Timed chain of the ci set

Made by `cornerwatch paths` from the libraries of the clean-clone .ci/run of commit a541225 on 2 cores (taskset -c 0,1), 2026-12-21. BUFx2 R drives a 10-segment RC ladder (1 kohm and 5 fF in all) into AOI22xp5 L A1, then XOR2xp5 SL A, MAJIxp5 R A and BUFx2 SL into 4 fF, from a 20 ps straight ramp. OpenSTA reads the libraries, the netlist and the wire's SPEF with A2 high, B1 and B2 low and MAJIxp5 B low and C high, and XOR2xp5 B low or high (the sense). ngspice runs the kit netlists at every sensitising combination of the AOI22 and MAJI side pins, and STA is compared with the slowest. The error is STA against ngspice in percent of ngspice; the bound is 10 % and the goal 5 %. The SDF column is a second OpenSTA session that reads the SDF written by the first instead of the SPEF.

## Path delays

| corner | XOR2 B | input edge | STA (ps) | ngspice slowest (ps) | error | slowest combination | spread of the others (ps) | SDF session (ps) | SDF minus SPEF (ps) |
|---|---|---|---|---|---|---|---|---|---|
| tt_0p70v_25c | low | rise | 97.231 | 92.094 | +5.58 % | u2_B1=0 u2_B2=0 u4_B=1 u4_C=0 | 1.45 | 97.231 | +0.0000 |
| tt_0p70v_25c | low | fall | 102.380 | 98.645 | +3.79 % | u2_B1=0 u2_B2=1 u4_B=0 u4_C=1 | 4.05 | 102.380 | +0.0001 |
| tt_0p70v_25c | high | rise | 91.760 | 88.106 | +4.15 % | u2_B1=0 u2_B2=0 u4_B=0 u4_C=1 | 1.28 | 91.760 | +0.0000 |
| tt_0p70v_25c | high | fall | 95.276 | 91.846 | +3.73 % | u2_B1=0 u2_B2=1 u4_B=1 u4_C=0 | 3.99 | 95.276 | +0.0000 |
| tt_0p45v_m40c | low | rise | 247.537 | 235.070 | +5.30 % | u2_B1=0 u2_B2=1 u4_B=1 u4_C=0 | 3.41 | 247.537 | +0.0000 |
| tt_0p45v_m40c | low | fall | 247.097 | 240.310 | +2.82 % | u2_B1=0 u2_B2=1 u4_B=0 u4_C=1 | 8.46 | 247.098 | +0.0001 |
| tt_0p45v_m40c | high | rise | 228.190 | 220.814 | +3.34 % | u2_B1=0 u2_B2=1 u4_B=0 u4_C=1 | 1.59 | 228.190 | +0.0000 |
| tt_0p45v_m40c | high | fall | 245.146 | 236.271 | +3.76 % | u2_B1=0 u2_B2=1 u4_B=1 u4_C=0 | 9.76 | 245.146 | +0.0002 |
| tt_0p45v_125c | low | rise | 200.504 | 190.471 | +5.27 % | u2_B1=0 u2_B2=0 u4_B=1 u4_C=0 | 2.06 | 200.504 | +0.0000 |
| tt_0p45v_125c | low | fall | 210.944 | 204.775 | +3.01 % | u2_B1=0 u2_B2=1 u4_B=0 u4_C=1 | 8.21 | 210.944 | +0.0000 |
| tt_0p45v_125c | high | rise | 190.438 | 184.675 | +3.12 % | u2_B1=0 u2_B2=0 u4_B=0 u4_C=1 | 2.72 | 190.438 | +0.0000 |
| tt_0p45v_125c | high | fall | 198.468 | 191.593 | +3.59 % | u2_B1=0 u2_B2=1 u4_B=1 u4_C=0 | 7.08 | 198.468 | +0.0000 |

Worst error +5.58 % (tt_0p70v_25c, XOR2 B low, input rise) against the bound of 10 % and the goal of 5 %.

## Stage delays

Each stage from both, in ps: OpenSTA's arc delay (u1 with its own output net, u2 without the wire), and ngspice's 50 % to 50 % delay between the stage's input and output nets in the slowest combination.

| corner | XOR2 B | input edge | u1 | wire | u2 | u3 | u4 | u5 |
|---|---|---|---|---|---|---|---|---|
| tt_0p70v_25c | low | rise | 30.16 / 29.55 | 3.20 / 3.43 | 14.65 / 13.94 | 14.22 / 13.33 | 15.59 / 12.46 | 19.41 / 19.38 |
| tt_0p70v_25c | low | fall | 30.58 / 30.09 | 3.17 / 3.32 | 18.23 / 17.38 | 17.52 / 16.50 | 13.70 / 12.20 | 19.18 / 19.16 |
| tt_0p70v_25c | high | rise | 30.16 / 29.55 | 3.20 / 3.43 | 14.65 / 13.87 | 10.87 / 9.38 | 13.70 / 12.69 | 19.18 / 19.17 |
| tt_0p70v_25c | high | fall | 30.58 / 30.09 | 3.17 / 3.32 | 18.23 / 17.50 | 8.30 / 7.36 | 15.59 / 14.16 | 19.41 / 19.42 |
| tt_0p45v_m40c | low | rise | 86.17 / 85.37 | 3.19 / 3.13 | 45.62 / 41.55 | 28.15 / 27.62 | 45.50 / 38.61 | 38.90 / 38.79 |
| tt_0p45v_m40c | low | fall | 88.86 / 88.27 | 3.17 / 3.10 | 51.04 / 48.85 | 32.54 / 30.14 | 35.19 / 33.28 | 36.30 / 36.66 |
| tt_0p45v_m40c | high | rise | 86.17 / 85.37 | 3.19 / 3.13 | 45.62 / 41.44 | 21.72 / 20.13 | 35.19 / 34.05 | 36.30 / 36.69 |
| tt_0p45v_m40c | high | fall | 88.86 / 88.27 | 3.17 / 3.10 | 51.04 / 49.11 | 17.67 / 15.11 | 45.50 / 41.61 | 38.90 / 39.06 |
| tt_0p45v_125c | low | rise | 66.62 / 66.17 | 3.21 / 3.32 | 34.08 / 32.63 | 25.81 / 23.91 | 35.22 / 28.80 | 35.55 / 35.64 |
| tt_0p45v_125c | low | fall | 70.33 / 70.05 | 3.21 / 3.24 | 38.39 / 36.61 | 31.87 / 29.88 | 32.65 / 29.96 | 34.49 / 35.04 |
| tt_0p45v_125c | high | rise | 66.62 / 66.17 | 3.21 / 3.32 | 34.08 / 32.47 | 19.38 / 16.49 | 32.65 / 31.15 | 34.49 / 35.07 |
| tt_0p45v_125c | high | fall | 70.33 / 70.05 | 3.21 / 3.24 | 38.39 / 36.89 | 15.76 / 13.63 | 35.22 / 31.98 | 35.55 / 35.81 |

## Slews

Each stage's output slew, in ps: OpenSTA's own, that of the arc the case enables at the same input slew and load (report_dcalc's driver waveform slew), and the 10 to 90 % time of the stage's output net in ngspice's slowest combination. OpenSTA gives a pin the largest slew of any arc into it, also of an arc the case disables (a `when` that the held side pin makes false, or an arc from a held side pin at its zero slew); no variable or command of OpenSTA 3.1.0 tried keeps it out (`sta_cond_default_arcs_enabled` 0 or 1, `set_logic_zero` for `set_case_analysis`; DR-44). The wire column is the slew at its far end.

| corner | XOR2 B | input edge | u1 | wire | u2 | u3 | u4 | u5 |
|---|---|---|---|---|---|---|---|---|
| tt_0p70v_25c | low | rise | 31.04 / 31.04 / 30.92 | 32.17 / - / 31.92 | 22.07 / 22.07 / 21.36 | 15.76 / 8.26 / 7.28 | 20.29 / 20.29 / 20.54 | 16.98 / 16.98 / 17.02 |
| tt_0p70v_25c | low | fall | 26.46 / 26.46 / 25.65 | 27.77 / - / 26.68 | 26.05 / 26.05 / 27.43 | 17.88 / 14.70 / 14.06 | 15.74 / 15.74 / 15.57 | 14.73 / 14.73 / 14.87 |
| tt_0p70v_25c | high | rise | 31.04 / 31.04 / 30.93 | 32.17 / - / 31.93 | 22.07 / 22.07 / 20.75 | 17.88 / 17.88 / 16.91 | 15.74 / 15.74 / 15.83 | 14.73 / 14.73 / 14.88 |
| tt_0p70v_25c | high | fall | 26.46 / 26.46 / 25.65 | 27.77 / - / 26.67 | 26.05 / 26.05 / 25.99 | 15.76 / 15.76 / 14.02 | 20.29 / 20.29 / 21.55 | 16.98 / 16.98 / 17.03 |
| tt_0p45v_m40c | low | rise | 88.75 / 88.75 / 82.79 | 89.10 / - / 83.11 | 34.89 / 34.89 / 36.79 | 18.81 / 10.37 / 9.20 | 52.65 / 52.07 / 53.53 | 24.61 / 24.61 / 24.97 |
| tt_0p45v_m40c | low | fall | 67.06 / 67.06 / 62.69 | 67.54 / - / 63.10 | 44.92 / 44.92 / 47.90 | 23.45 / 20.07 / 17.07 | 35.55 / 35.55 / 34.75 | 19.58 / 19.58 / 20.13 |
| tt_0p45v_m40c | high | rise | 88.75 / 88.75 / 82.79 | 89.10 / - / 83.11 | 34.89 / 34.89 / 35.67 | 23.45 / 23.45 / 20.78 | 35.55 / 35.55 / 34.93 | 19.58 / 19.58 / 20.13 |
| tt_0p45v_m40c | high | fall | 67.06 / 67.06 / 62.69 | 67.54 / - / 63.10 | 44.92 / 44.92 / 44.92 | 18.81 / 18.81 / 15.99 | 52.65 / 52.07 / 54.57 | 24.61 / 24.61 / 24.99 |
| tt_0p45v_125c | low | rise | 72.27 / 72.27 / 70.35 | 72.70 / - / 70.87 | 41.54 / 41.54 / 41.24 | 27.65 / 13.87 / 12.38 | 46.99 / 46.99 / 47.48 | 29.34 / 29.34 / 29.88 |
| tt_0p45v_125c | low | fall | 60.67 / 60.67 / 58.11 | 61.22 / - / 58.60 | 52.07 / 52.07 / 54.79 | 32.19 / 25.51 / 23.10 | 34.54 / 33.83 / 35.94 | 23.47 / 23.47 / 24.25 |
| tt_0p45v_125c | high | rise | 72.27 / 72.27 / 70.35 | 72.70 / - / 70.89 | 41.54 / 41.54 / 40.16 | 32.19 / 32.19 / 28.91 | 34.54 / 33.83 / 36.41 | 23.47 / 23.47 / 24.26 |
| tt_0p45v_125c | high | fall | 60.67 / 60.67 / 58.10 | 61.22 / - / 58.60 | 52.07 / 52.07 / 52.06 | 27.65 / 27.65 / 23.93 | 46.99 / 46.99 / 48.95 | 29.34 / 29.34 / 29.91 |

## Path delay with the enabled arcs' slews

A second OpenSTA timing in which, stage by stage from the path input, each output whose enabled arc gives another slew than OpenSTA's own is given that slew by `set_assigned_transition`, read from `report_dcalc` at the slews given before it; the path delay is OpenSTA's own report of that session, and the slew columns are the assigned session's (OpenSTA / ngspice). The bound stays on OpenSTA's own path delay above.

| corner | XOR2 B | input edge | STA (ps) | STA, enabled slews (ps) | ngspice slowest (ps) | error | error, enabled slews | slews assigned (ps) | slews u1 wire u2 u3 u4 u5 (ps) |
|---|---|---|---|---|---|---|---|---|---|
| tt_0p70v_25c | low | rise | 97.231 | 95.118 | 92.094 | +5.58 % | +3.28 % | u3/Y fall 8.26, u3/Y rise 14.70, u4/Y rise 19.52 | 31.04/30.92 32.17/31.92 22.07/21.36 8.26/7.28 19.52/20.54 16.96/17.02 |
| tt_0p70v_25c | low | fall | 102.380 | 101.390 | 98.645 | +3.79 % | +2.78 % | u3/Y fall 8.26, u3/Y rise 14.70, u4/Y rise 19.52 | 26.46/25.65 27.77/26.68 26.05/27.43 14.70/14.06 15.25/15.57 14.72/14.87 |
| tt_0p70v_25c | high | rise | 91.760 | 91.760 | 88.106 | +4.15 % | +4.15 % | none | 31.04/30.93 32.17/31.93 22.07/20.75 17.88/16.91 15.74/15.83 14.73/14.88 |
| tt_0p70v_25c | high | fall | 95.276 | 95.276 | 91.846 | +3.73 % | +3.73 % | none | 26.46/25.65 27.77/26.67 26.05/25.99 15.76/14.02 20.29/21.55 16.98/17.03 |
| tt_0p45v_m40c | low | rise | 247.537 | 244.076 | 235.070 | +5.30 % | +3.83 % | u3/Y fall 10.37, u3/Y rise 20.07, u4/Y rise 51.86 | 88.75/82.79 89.10/83.11 34.89/36.79 10.37/9.20 51.86/53.53 24.59/24.97 |
| tt_0p45v_m40c | low | fall | 247.097 | 245.726 | 240.310 | +2.82 % | +2.25 % | u3/Y fall 10.37, u3/Y rise 20.07, u4/Y rise 51.86 | 67.06/62.69 67.54/63.10 44.92/47.90 20.07/17.07 35.62/34.75 19.58/20.13 |
| tt_0p45v_m40c | high | rise | 228.190 | 228.190 | 220.814 | +3.34 % | +3.34 % | u4/Y rise 52.07 | 88.75/82.79 89.10/83.11 34.89/35.67 23.45/20.78 35.55/34.93 19.58/20.13 |
| tt_0p45v_m40c | high | fall | 245.146 | 245.002 | 236.271 | +3.76 % | +3.70 % | u4/Y rise 52.07 | 67.06/62.69 67.54/63.10 44.92/44.92 18.81/15.99 52.07/54.57 24.59/24.99 |
| tt_0p45v_125c | low | rise | 200.504 | 196.652 | 190.471 | +5.27 % | +3.25 % | u3/Y fall 13.87, u3/Y rise 25.51, u4/Y rise 46.32, u4/Y fall 33.32 | 72.27/70.35 72.70/70.87 41.54/41.24 13.87/12.38 46.32/47.48 29.31/29.88 |
| tt_0p45v_125c | low | fall | 210.944 | 208.416 | 204.775 | +3.01 % | +1.78 % | u3/Y fall 13.87, u3/Y rise 25.51, u4/Y rise 46.32, u4/Y fall 33.32 | 60.67/58.11 61.22/58.60 52.07/54.79 25.51/23.10 33.32/35.94 23.43/24.25 |
| tt_0p45v_125c | high | rise | 190.438 | 190.259 | 184.675 | +3.12 % | +3.02 % | u4/Y fall 33.83 | 72.27/70.35 72.70/70.89 41.54/40.16 32.19/28.91 33.83/36.41 23.45/24.26 |
| tt_0p45v_125c | high | fall | 198.468 | 198.468 | 191.593 | +3.59 % | +3.59 % | u4/Y fall 33.83 | 60.67/58.10 61.22/58.60 52.07/52.06 27.65/23.93 46.99/48.95 29.34/29.91 |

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
| BUFx2_ASAP7_75t_R | tt | surfaces `build/surfaces/tt/R/BUFx2_ASAP7_75t_R.json` | ci on tt at a5412253c979, 2026-12-21 16:53 UTC | a5412253c979 | none |
| AOI22xp5_ASAP7_75t_L | tt | surfaces `build/surfaces/tt/L/AOI22xp5_ASAP7_75t_L.json` | ci on tt at a5412253c979, 2026-12-21 16:53 UTC | a5412253c979 | none |
| XOR2xp5_ASAP7_75t_SL | tt | surfaces `build/surfaces/tt/SL/XOR2xp5_ASAP7_75t_SL.json` | ci on tt at a5412253c979, 2026-12-21 16:53 UTC | a5412253c979 | none |
| MAJIxp5_ASAP7_75t_R | tt | surfaces `build/surfaces/tt/R/MAJIxp5_ASAP7_75t_R.json` | ci on tt at a5412253c979, 2026-12-21 16:53 UTC | a5412253c979 | none |
| BUFx2_ASAP7_75t_SL | tt | surfaces `build/surfaces/tt/SL/BUFx2_ASAP7_75t_SL.json` | ci on tt at a5412253c979, 2026-12-21 16:53 UTC | a5412253c979 | none |

