# Timed chains of the full set

Made by `cornerwatch paths` from the libraries of the whole set from the baselines at cd088a7. The error is STA against ngspice in percent of ngspice; the bound is 10 % and the goal 5 %. The SDF column is a second OpenSTA session that reads the SDF written by the first instead of the SPEF.

## Five-stage chain

BUFx2 R drives a 10-segment RC ladder (1 kohm and 5 fF in all) into AOI22xp5 L A1, then XOR2xp5 SL A, MAJIxp5 R A and BUFx2 SL into 4 fF, from a 20 ps straight ramp. OpenSTA reads the libraries, the netlist and the wire's SPEF with A2 high, B1 and B2 low and MAJIxp5 B low and C high, and XOR2xp5 B low or high (the sense). ngspice runs the kit netlists at every sensitising combination of the AOI22 and MAJI side pins, and STA is compared with the slowest.

### Path delays

| corner | XOR2 B | input edge | STA (ps) | ngspice slowest (ps) | error | slowest combination | spread of the others (ps) | SDF session (ps) | SDF minus SPEF (ps) |
|---|---|---|---|---|---|---|---|---|---|
| tt_0p70v_25c | low | rise | 97.075 | 92.094 | +5.41 % | u2_B1=0 u2_B2=0 u4_B=1 u4_C=0 | 1.45 | 97.075 | +0.0000 |
| tt_0p70v_25c | low | fall | 102.206 | 98.645 | +3.61 % | u2_B1=0 u2_B2=1 u4_B=0 u4_C=1 | 4.05 | 102.206 | +0.0000 |
| tt_0p70v_25c | high | rise | 91.504 | 88.106 | +3.86 % | u2_B1=0 u2_B2=0 u4_B=0 u4_C=1 | 1.28 | 91.504 | -0.0001 |
| tt_0p70v_25c | high | fall | 95.121 | 91.846 | +3.57 % | u2_B1=0 u2_B2=1 u4_B=1 u4_C=0 | 3.99 | 95.121 | +0.0000 |
| tt_0p45v_m40c | low | rise | 247.327 | 235.070 | +5.21 % | u2_B1=0 u2_B2=1 u4_B=1 u4_C=0 | 3.41 | 247.327 | +0.0000 |
| tt_0p45v_m40c | low | fall | 246.523 | 240.310 | +2.59 % | u2_B1=0 u2_B2=1 u4_B=0 u4_C=1 | 8.46 | 246.523 | -0.0001 |
| tt_0p45v_m40c | high | rise | 227.794 | 220.814 | +3.16 % | u2_B1=0 u2_B2=1 u4_B=0 u4_C=1 | 1.59 | 227.794 | +0.0000 |
| tt_0p45v_m40c | high | fall | 244.700 | 236.271 | +3.57 % | u2_B1=0 u2_B2=1 u4_B=1 u4_C=0 | 9.76 | 244.700 | -0.0001 |
| tt_0p45v_125c | low | rise | 200.679 | 190.471 | +5.36 % | u2_B1=0 u2_B2=0 u4_B=1 u4_C=0 | 2.06 | 200.679 | -0.0002 |
| tt_0p45v_125c | low | fall | 211.344 | 204.775 | +3.21 % | u2_B1=0 u2_B2=1 u4_B=0 u4_C=1 | 8.21 | 211.344 | +0.0000 |
| tt_0p45v_125c | high | rise | 190.708 | 184.675 | +3.27 % | u2_B1=0 u2_B2=0 u4_B=0 u4_C=1 | 2.72 | 190.708 | -0.0001 |
| tt_0p45v_125c | high | fall | 198.753 | 191.593 | +3.74 % | u2_B1=0 u2_B2=1 u4_B=1 u4_C=0 | 7.08 | 198.753 | -0.0001 |
| ss_0p63v_100c | low | rise | 139.775 | 132.929 | +5.15 % | u2_B1=0 u2_B2=0 u4_B=1 u4_C=0 | 1.60 | 139.775 | +0.0000 |
| ss_0p63v_100c | low | fall | 147.101 | 142.100 | +3.52 % | u2_B1=0 u2_B2=1 u4_B=0 u4_C=1 | 5.75 | 147.101 | +0.0001 |
| ss_0p63v_100c | high | rise | 131.507 | 126.872 | +3.65 % | u2_B1=0 u2_B2=0 u4_B=0 u4_C=1 | 1.68 | 131.507 | +0.0000 |
| ss_0p63v_100c | high | fall | 136.964 | 132.231 | +3.58 % | u2_B1=0 u2_B2=1 u4_B=1 u4_C=0 | 5.26 | 136.964 | +0.0002 |
| ff_0p77v_0c | low | rise | 73.213 | 69.368 | +5.54 % | u2_B1=0 u2_B2=0 u4_B=1 u4_C=0 | 1.38 | 73.213 | +0.0000 |
| ff_0p77v_0c | low | fall | 77.696 | 74.731 | +3.97 % | u2_B1=0 u2_B2=1 u4_B=0 u4_C=1 | 3.24 | 77.696 | +0.0001 |
| ff_0p77v_0c | high | rise | 69.444 | 66.721 | +4.08 % | u2_B1=0 u2_B2=0 u4_B=0 u4_C=1 | 1.23 | 69.444 | +0.0001 |
| ff_0p77v_0c | high | fall | 71.811 | 69.319 | +3.59 % | u2_B1=0 u2_B2=1 u4_B=1 u4_C=0 | 3.22 | 71.811 | +0.0001 |

Worst error +5.54 % (ff_0p77v_0c, XOR2 B low, input rise) against the bound of 10 % and the goal of 5 %.

### Stage delays

Each stage from both, in ps: OpenSTA's arc delay (u1 with its own output net, u2 without the wire), and ngspice's 50 % to 50 % delay between the stage's input and output nets in the slowest combination.

| corner | XOR2 B | input edge | u1 | wire | u2 | u3 | u4 | u5 |
|---|---|---|---|---|---|---|---|---|
| tt_0p70v_25c | low | rise | 30.07 / 29.55 | 3.20 / 3.43 | 14.63 / 13.94 | 14.27 / 13.33 | 15.53 / 12.46 | 19.39 / 19.38 |
| tt_0p70v_25c | low | fall | 30.50 / 30.09 | 3.17 / 3.32 | 18.23 / 17.38 | 17.53 / 16.50 | 13.64 / 12.20 | 19.14 / 19.16 |
| tt_0p70v_25c | high | rise | 30.07 / 29.55 | 3.20 / 3.43 | 14.63 / 13.87 | 10.84 / 9.38 | 13.64 / 12.69 | 19.14 / 19.17 |
| tt_0p70v_25c | high | fall | 30.50 / 30.09 | 3.17 / 3.32 | 18.23 / 17.50 | 8.31 / 7.36 | 15.53 / 14.16 | 19.39 / 19.42 |
| tt_0p45v_m40c | low | rise | 86.08 / 85.37 | 3.19 / 3.13 | 45.46 / 41.55 | 28.17 / 27.62 | 45.32 / 38.61 | 39.12 / 38.79 |
| tt_0p45v_m40c | low | fall | 88.66 / 88.27 | 3.17 / 3.10 | 50.82 / 48.85 | 32.50 / 30.14 | 35.09 / 33.28 | 36.28 / 36.66 |
| tt_0p45v_m40c | high | rise | 86.08 / 85.37 | 3.19 / 3.13 | 45.46 / 41.44 | 21.69 / 20.13 | 35.09 / 34.05 | 36.28 / 36.69 |
| tt_0p45v_m40c | high | fall | 88.66 / 88.27 | 3.17 / 3.10 | 50.82 / 49.11 | 17.61 / 15.11 | 45.32 / 41.61 | 39.12 / 39.06 |
| tt_0p45v_125c | low | rise | 66.75 / 66.17 | 3.21 / 3.32 | 34.23 / 32.63 | 25.77 / 23.91 | 35.18 / 28.80 | 35.53 / 35.64 |
| tt_0p45v_125c | low | fall | 70.47 / 70.05 | 3.21 / 3.24 | 38.64 / 36.61 | 31.88 / 29.88 | 32.62 / 29.96 | 34.53 / 35.04 |
| tt_0p45v_125c | high | rise | 66.75 / 66.17 | 3.21 / 3.32 | 34.23 / 32.47 | 19.37 / 16.49 | 32.62 / 31.15 | 34.53 / 35.07 |
| tt_0p45v_125c | high | fall | 70.47 / 70.05 | 3.21 / 3.24 | 38.64 / 36.89 | 15.72 / 13.63 | 35.18 / 31.98 | 35.53 / 35.81 |
| ss_0p63v_100c | low | rise | 43.90 / 43.37 | 3.20 / 3.34 | 21.45 / 20.55 | 20.27 / 18.87 | 23.04 / 18.64 | 27.93 / 28.15 |
| ss_0p63v_100c | low | fall | 44.91 / 44.55 | 3.18 / 3.27 | 26.12 / 24.79 | 25.19 / 23.57 | 20.40 / 18.33 | 27.29 / 27.59 |
| ss_0p63v_100c | high | rise | 43.90 / 43.37 | 3.20 / 3.34 | 21.45 / 20.43 | 15.27 / 13.05 | 20.40 / 19.06 | 27.29 / 27.61 |
| ss_0p63v_100c | high | fall | 44.91 / 44.55 | 3.18 / 3.27 | 26.12 / 24.96 | 11.78 / 10.33 | 23.04 / 20.88 | 27.93 / 28.23 |
| ff_0p77v_0c | low | rise | 22.05 / 21.57 | 3.20 / 3.52 | 10.97 / 10.47 | 10.94 / 10.19 | 11.50 / 9.09 | 14.55 / 14.53 |
| ff_0p77v_0c | low | fall | 22.46 / 22.00 | 3.16 / 3.40 | 13.67 / 13.06 | 13.57 / 12.74 | 10.23 / 9.07 | 14.60 / 14.47 |
| ff_0p77v_0c | high | rise | 22.05 / 21.57 | 3.20 / 3.52 | 10.97 / 10.41 | 8.39 / 7.29 | 10.23 / 9.45 | 14.60 / 14.47 |
| ff_0p77v_0c | high | fall | 22.46 / 22.00 | 3.16 / 3.40 | 13.67 / 13.14 | 6.47 / 5.75 | 11.50 / 10.48 | 14.55 / 14.56 |

### Slews

Each stage's output slew, in ps: OpenSTA's own, that of the arc the case enables at the same input slew and load (report_dcalc's driver waveform slew), and the 10 to 90 % time of the stage's output net in ngspice's slowest combination. OpenSTA gives a pin the largest slew of any arc into it, also of an arc the case disables (a `when` that the held side pin makes false, or an arc from a held side pin at its zero slew); no variable or command of OpenSTA 3.1.0 tried keeps it out (`sta_cond_default_arcs_enabled` 0 or 1, `set_logic_zero` for `set_case_analysis`; DR-44). The wire column is the slew at its far end.

| corner | XOR2 B | input edge | u1 | wire | u2 | u3 | u4 | u5 |
|---|---|---|---|---|---|---|---|---|
| tt_0p70v_25c | low | rise | 31.00 / 31.00 / 30.92 | 32.12 / - / 31.92 | 22.04 / 22.04 / 21.36 | 15.74 / 8.22 / 7.28 | 20.43 / 20.43 / 20.54 | 16.90 / 16.90 / 17.02 |
| tt_0p70v_25c | low | fall | 26.46 / 26.46 / 25.65 | 27.76 / - / 26.68 | 26.02 / 26.02 / 27.43 | 17.80 / 14.67 / 14.06 | 15.77 / 15.77 / 15.57 | 14.67 / 14.67 / 14.87 |
| tt_0p70v_25c | high | rise | 31.00 / 31.00 / 30.93 | 32.12 / - / 31.93 | 22.04 / 22.04 / 20.75 | 17.80 / 17.80 / 16.91 | 15.77 / 15.77 / 15.83 | 14.67 / 14.67 / 14.88 |
| tt_0p70v_25c | high | fall | 26.46 / 26.46 / 25.65 | 27.76 / - / 26.67 | 26.02 / 26.02 / 25.99 | 15.74 / 15.74 / 14.02 | 20.43 / 20.43 / 21.55 | 16.90 / 16.90 / 17.03 |
| tt_0p45v_m40c | low | rise | 88.46 / 88.46 / 82.79 | 88.80 / - / 83.11 | 34.77 / 34.77 / 36.79 | 18.76 / 10.38 / 9.20 | 53.12 / 51.81 / 53.53 | 24.61 / 24.61 / 24.97 |
| tt_0p45v_m40c | low | fall | 66.77 / 66.77 / 62.69 | 67.25 / - / 63.10 | 44.64 / 44.64 / 47.90 | 23.44 / 20.09 / 17.07 | 35.41 / 35.41 / 34.75 | 19.52 / 19.52 / 20.13 |
| tt_0p45v_m40c | high | rise | 88.46 / 88.46 / 82.79 | 88.80 / - / 83.11 | 34.77 / 34.77 / 35.67 | 23.44 / 23.44 / 20.78 | 35.41 / 35.41 / 34.93 | 19.52 / 19.52 / 20.13 |
| tt_0p45v_m40c | high | fall | 66.77 / 66.77 / 62.69 | 67.25 / - / 63.10 | 44.64 / 44.64 / 44.92 | 18.76 / 18.76 / 15.99 | 53.12 / 51.81 / 54.57 | 24.61 / 24.61 / 24.99 |
| tt_0p45v_125c | low | rise | 72.13 / 72.13 / 70.35 | 72.56 / - / 70.87 | 41.36 / 41.36 / 41.24 | 27.56 / 13.86 / 12.38 | 46.81 / 46.81 / 47.48 | 29.42 / 29.42 / 29.88 |
| tt_0p45v_125c | low | fall | 60.70 / 60.70 / 58.11 | 61.24 / - / 58.60 | 51.79 / 51.79 / 54.79 | 32.19 / 25.51 / 23.10 | 34.45 / 33.69 / 35.94 | 23.54 / 23.54 / 24.25 |
| tt_0p45v_125c | high | rise | 72.13 / 72.13 / 70.35 | 72.56 / - / 70.89 | 41.36 / 41.36 / 40.16 | 32.19 / 32.19 / 28.91 | 34.45 / 33.69 / 36.41 | 23.54 / 23.54 / 24.26 |
| tt_0p45v_125c | high | fall | 60.70 / 60.70 / 58.10 | 61.24 / - / 58.60 | 51.79 / 51.79 / 52.06 | 27.56 / 27.56 / 23.93 | 46.81 / 46.81 / 48.95 | 29.42 / 29.42 / 29.91 |
| ss_0p63v_100c | low | rise | 49.06 / 49.06 / 48.64 | 49.74 / - / 49.30 | 31.27 / 31.27 / 30.46 | 22.38 / 11.74 / 10.52 | 31.61 / 31.61 / 32.33 | 25.33 / 25.33 / 25.52 |
| ss_0p63v_100c | low | fall | 39.62 / 39.62 / 38.34 | 40.47 / - / 39.03 | 38.63 / 38.63 / 40.82 | 26.39 / 21.47 / 20.63 | 22.68 / 22.68 / 23.02 | 20.72 / 20.72 / 21.11 |
| ss_0p63v_100c | high | rise | 49.06 / 49.06 / 48.65 | 49.74 / - / 49.32 | 31.27 / 31.27 / 29.59 | 26.39 / 26.39 / 24.89 | 22.68 / 22.68 / 23.43 | 20.72 / 20.72 / 21.11 |
| ss_0p63v_100c | high | fall | 39.62 / 39.62 / 38.33 | 40.47 / - / 39.03 | 38.63 / 38.63 / 38.64 | 22.38 / 22.38 / 19.97 | 31.61 / 31.61 / 33.71 | 25.33 / 25.33 / 25.54 |
| ff_0p77v_0c | low | rise | 21.74 / 21.74 / 22.06 | 23.41 / - / 23.49 | 18.14 / 18.14 / 17.46 | 13.14 / 6.66 / 5.85 | 15.40 / 15.40 / 14.83 | 12.68 / 12.68 / 12.70 |
| ff_0p77v_0c | low | fall | 19.48 / 19.48 / 19.21 | 21.31 / - / 20.64 | 20.40 / 20.40 / 21.42 | 14.47 / 11.62 / 11.22 | 12.88 / 12.88 / 12.23 | 11.48 / 11.48 / 11.57 |
| ff_0p77v_0c | high | rise | 21.74 / 21.74 / 22.06 | 23.41 / - / 23.50 | 18.14 / 18.14 / 17.03 | 14.47 / 14.47 / 13.80 | 12.88 / 12.88 / 12.47 | 11.48 / 11.48 / 11.58 |
| ff_0p77v_0c | high | fall | 19.48 / 19.48 / 19.21 | 21.31 / - / 20.64 | 20.40 / 20.40 / 20.41 | 13.14 / 13.14 / 11.90 | 15.40 / 15.40 / 15.75 | 12.68 / 12.68 / 12.71 |

### Path delay with the enabled arcs' slews

A second OpenSTA timing in which, stage by stage from the path input, each output whose enabled arc gives another slew than OpenSTA's own is given that slew by `set_assigned_transition`, read from `report_dcalc` at the slews given before it; the path delay is OpenSTA's own report of that session, and the slew columns are the assigned session's (OpenSTA / ngspice). The bound stays on OpenSTA's own path delay above.

| corner | XOR2 B | input edge | STA (ps) | STA, enabled slews (ps) | ngspice slowest (ps) | error | error, enabled slews | slews assigned (ps) | slews u1 wire u2 u3 u4 u5 (ps) |
|---|---|---|---|---|---|---|---|---|---|
| tt_0p70v_25c | low | rise | 97.075 | 95.032 | 92.094 | +5.41 % | +3.19 % | u3/Y fall 8.22, u3/Y rise 14.67, u4/Y rise 19.66 | 31.00/30.92 32.12/31.92 22.04/21.36 8.22/7.28 19.66/20.54 16.88/17.02 |
| tt_0p70v_25c | low | fall | 102.206 | 101.247 | 98.645 | +3.61 % | +2.64 % | u3/Y fall 8.22, u3/Y rise 14.67, u4/Y rise 19.66 | 26.46/25.65 27.76/26.68 26.02/27.43 14.67/14.06 15.32/15.57 14.66/14.87 |
| tt_0p70v_25c | high | rise | 91.504 | 91.504 | 88.106 | +3.86 % | +3.86 % | none | 31.00/30.93 32.12/31.93 22.04/20.75 17.80/16.91 15.77/15.83 14.67/14.88 |
| tt_0p70v_25c | high | fall | 95.121 | 95.121 | 91.846 | +3.57 % | +3.57 % | none | 26.46/25.65 27.76/26.67 26.02/25.99 15.74/14.02 20.43/21.55 16.90/17.03 |
| tt_0p45v_m40c | low | rise | 247.327 | 243.693 | 235.070 | +5.21 % | +3.67 % | u3/Y fall 10.38, u3/Y rise 20.09, u4/Y rise 51.76 | 88.46/82.79 88.80/83.11 34.77/36.79 10.38/9.20 51.76/53.53 24.58/24.97 |
| tt_0p45v_m40c | low | fall | 246.523 | 245.115 | 240.310 | +2.59 % | +2.00 % | u3/Y fall 10.38, u3/Y rise 20.09, u4/Y rise 51.76 | 66.77/62.69 67.25/63.10 44.64/47.90 20.09/17.07 35.44/34.75 19.52/20.13 |
| tt_0p45v_m40c | high | rise | 227.794 | 227.794 | 220.814 | +3.16 % | +3.16 % | u4/Y rise 51.81 | 88.46/82.79 88.80/83.11 34.77/35.67 23.44/20.78 35.41/34.93 19.52/20.13 |
| tt_0p45v_m40c | high | fall | 244.700 | 244.376 | 236.271 | +3.57 % | +3.43 % | u4/Y rise 51.81 | 66.77/62.69 67.25/63.10 44.64/44.92 18.76/15.99 51.81/54.57 24.59/24.99 |
| tt_0p45v_125c | low | rise | 200.679 | 196.956 | 190.471 | +5.36 % | +3.41 % | u3/Y fall 13.86, u3/Y rise 25.51, u4/Y fall 33.29 | 72.13/70.35 72.56/70.87 41.36/41.24 13.86/12.38 46.38/47.48 29.40/29.88 |
| tt_0p45v_125c | low | fall | 211.344 | 208.827 | 204.775 | +3.21 % | +1.98 % | u3/Y fall 13.86, u3/Y rise 25.51, u4/Y fall 33.29 | 60.70/58.11 61.24/58.60 51.79/54.79 25.51/23.10 33.29/35.94 23.51/24.25 |
| tt_0p45v_125c | high | rise | 190.708 | 190.519 | 184.675 | +3.27 % | +3.16 % | u4/Y fall 33.69 | 72.13/70.35 72.56/70.89 41.36/40.16 32.19/28.91 33.69/36.41 23.52/24.26 |
| tt_0p45v_125c | high | fall | 198.753 | 198.753 | 191.593 | +3.74 % | +3.74 % | u4/Y fall 33.69 | 60.70/58.10 61.24/58.60 51.79/52.06 27.56/23.93 46.81/48.95 29.42/29.91 |
| ss_0p63v_100c | low | rise | 139.775 | 137.112 | 132.929 | +5.15 % | +3.15 % | u3/Y fall 11.74, u3/Y rise 21.47, u4/Y rise 30.84, u4/Y fall 21.77 | 49.06/48.64 49.74/49.30 31.27/30.46 11.74/10.52 30.84/32.33 25.30/25.52 |
| ss_0p63v_100c | low | fall | 147.101 | 145.497 | 142.100 | +3.52 % | +2.39 % | u3/Y fall 11.74, u3/Y rise 21.47, u4/Y rise 30.84, u4/Y fall 21.77 | 39.62/38.34 40.47/39.03 38.63/40.82 21.47/20.63 21.77/23.02 20.68/21.11 |
| ss_0p63v_100c | high | rise | 131.507 | 131.507 | 126.872 | +3.65 % | +3.65 % | none | 49.06/48.65 49.74/49.32 31.27/29.59 26.39/24.89 22.68/23.43 20.72/21.11 |
| ss_0p63v_100c | high | fall | 136.964 | 136.964 | 132.231 | +3.58 % | +3.58 % | none | 39.62/38.33 40.47/39.03 38.63/38.64 22.38/19.97 31.61/33.71 25.33/25.54 |
| ff_0p77v_0c | low | rise | 73.213 | 71.490 | 69.368 | +5.54 % | +3.06 % | u3/Y fall 6.66, u3/Y rise 11.62 | 21.74/22.06 23.41/23.49 18.14/17.46 6.66/5.85 14.58/14.83 12.66/12.70 |
| ff_0p77v_0c | low | fall | 77.696 | 76.901 | 74.731 | +3.97 % | +2.90 % | u3/Y fall 6.66, u3/Y rise 11.62 | 19.48/19.21 21.31/20.64 20.40/21.42 11.62/11.22 12.30/12.23 11.46/11.57 |
| ff_0p77v_0c | high | rise | 69.444 | 69.444 | 66.721 | +4.08 % | +4.08 % | none | 21.74/22.06 23.41/23.50 18.14/17.03 14.47/13.80 12.88/12.47 11.48/11.58 |
| ff_0p77v_0c | high | fall | 71.811 | 71.811 | 69.319 | +3.59 % | +3.59 % | none | 19.48/19.21 21.31/20.64 20.40/20.41 13.14/11.90 15.40/15.75 12.68/12.71 |

### Every combination in ngspice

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
| ss_0p63v_100c | low | u2_B1=0 u2_B2=0 u4_B=0 u4_C=1 | 132.296 | 137.233 |
| ss_0p63v_100c | low | u2_B1=0 u2_B2=0 u4_B=1 u4_C=0 | 132.929 | 136.352 |
| ss_0p63v_100c | low | u2_B1=0 u2_B2=1 u4_B=0 u4_C=1 | 132.186 | 142.100 |
| ss_0p63v_100c | low | u2_B1=0 u2_B2=1 u4_B=1 u4_C=0 | 132.819 | 141.220 |
| ss_0p63v_100c | low | u2_B1=1 u2_B2=0 u4_B=0 u4_C=1 | 131.326 | 140.241 |
| ss_0p63v_100c | low | u2_B1=1 u2_B2=0 u4_B=1 u4_C=0 | 131.959 | 139.362 |
| ss_0p63v_100c | high | u2_B1=0 u2_B2=0 u4_B=0 u4_C=1 | 126.872 | 126.973 |
| ss_0p63v_100c | high | u2_B1=0 u2_B2=0 u4_B=1 u4_C=0 | 126.174 | 127.776 |
| ss_0p63v_100c | high | u2_B1=0 u2_B2=1 u4_B=0 u4_C=1 | 126.824 | 131.432 |
| ss_0p63v_100c | high | u2_B1=0 u2_B2=1 u4_B=1 u4_C=0 | 126.126 | 132.231 |
| ss_0p63v_100c | high | u2_B1=1 u2_B2=0 u4_B=0 u4_C=1 | 125.889 | 129.671 |
| ss_0p63v_100c | high | u2_B1=1 u2_B2=0 u4_B=1 u4_C=0 | 125.191 | 130.472 |
| ff_0p77v_0c | low | u2_B1=0 u2_B2=0 u4_B=0 u4_C=1 | 68.721 | 72.101 |
| ff_0p77v_0c | low | u2_B1=0 u2_B2=0 u4_B=1 u4_C=0 | 69.368 | 71.493 |
| ff_0p77v_0c | low | u2_B1=0 u2_B2=1 u4_B=0 u4_C=1 | 68.552 | 74.731 |
| ff_0p77v_0c | low | u2_B1=0 u2_B2=1 u4_B=1 u4_C=0 | 69.198 | 74.124 |
| ff_0p77v_0c | low | u2_B1=1 u2_B2=0 u4_B=0 u4_C=1 | 67.983 | 73.511 |
| ff_0p77v_0c | low | u2_B1=1 u2_B2=0 u4_B=1 u4_C=0 | 68.629 | 72.903 |
| ff_0p77v_0c | high | u2_B1=0 u2_B2=0 u4_B=0 u4_C=1 | 66.721 | 66.094 |
| ff_0p77v_0c | high | u2_B1=0 u2_B2=0 u4_B=1 u4_C=0 | 66.238 | 66.920 |
| ff_0p77v_0c | high | u2_B1=0 u2_B2=1 u4_B=0 u4_C=1 | 66.588 | 68.497 |
| ff_0p77v_0c | high | u2_B1=0 u2_B2=1 u4_B=1 u4_C=0 | 66.105 | 69.319 |
| ff_0p77v_0c | high | u2_B1=1 u2_B2=0 u4_B=0 u4_C=1 | 65.979 | 67.349 |
| ff_0p77v_0c | high | u2_B1=1 u2_B2=0 u4_B=1 u4_C=0 | 65.496 | 68.173 |


## Adder chain

BUFx2 R drives a 10-segment RC ladder (1 kohm and 5 fF in all) into AOI22xp5 L A1, then XOR2xp5 SL A, MAJIxp5 R A, FAx1 L A to SN and BUFx2 SL into 4 fF, from a 20 ps straight ramp. OpenSTA reads the libraries, the netlist and the wire's SPEF with A2 high, B1 and B2 low, MAJIxp5 B low and C high and 2 fF on FAx1 CON, and in each sense XOR2xp5 B low or high and FAx1 B low with CI high (B and CI differ) or low (they agree). ngspice runs the kit netlists at every sensitising combination of the AOI22 and MAJI side pins and at both FAx1 side states of the sense, (B, CI) of (0, 1) and (1, 0) where they differ and (0, 0) and (1, 1) where they agree, and STA is compared with the slowest.

The adder chain is not timed at ss_0p63v_100c, ff_0p77v_0c (ss_0p63v_100c: no library of ss_0p63v_100c holds FAx1_ASAP7_75t_L, which has no surfaces on ss; ff_0p77v_0c: no library of ff_0p77v_0c holds FAx1_ASAP7_75t_L, which has no surfaces on ff), and signoff/pending holds paths:full/adder/ff_0p77v_0c, paths:full/adder/ss_0p63v_100c.

### Path delays

| corner | sense | input edge | STA (ps) | ngspice slowest (ps) | error | slowest combination | spread of the others (ps) | SDF session (ps) | SDF minus SPEF (ps) |
|---|---|---|---|---|---|---|---|---|---|
| tt_0p70v_25c | XOR2 B low, FAx1 B and CI differ | rise | 139.637 | 145.507 | -4.03 % | u2_B1=0 u2_B2=0 u4_B=1 u4_C=0 u5_B=0 u5_CI=1 | 5.63 | 139.637 | -0.0001 |
| tt_0p70v_25c | XOR2 B low, FAx1 B and CI differ | fall | 143.960 | 152.975 | -5.89 % | u2_B1=0 u2_B2=1 u4_B=0 u4_C=1 u5_B=1 u5_CI=0 | 7.61 | 143.960 | +0.0001 |
| tt_0p70v_25c | XOR2 B low, FAx1 B and CI agree | rise | 127.244 | 121.412 | +4.80 % | u2_B1=0 u2_B2=0 u4_B=1 u4_C=0 u5_B=1 u5_CI=1 | 6.58 | 127.244 | +0.0000 |
| tt_0p70v_25c | XOR2 B low, FAx1 B and CI agree | fall | 132.528 | 128.472 | +3.16 % | u2_B1=0 u2_B2=1 u4_B=0 u4_C=1 u5_B=0 u5_CI=0 | 9.80 | 132.528 | -0.0001 |
| tt_0p70v_25c | XOR2 B high, FAx1 B and CI differ | rise | 133.258 | 142.757 | -6.65 % | u2_B1=0 u2_B2=0 u4_B=0 u4_C=1 u5_B=1 u5_CI=0 | 5.02 | 133.258 | +0.0000 |
| tt_0p70v_25c | XOR2 B high, FAx1 B and CI differ | fall | 137.683 | 145.305 | -5.25 % | u2_B1=0 u2_B2=1 u4_B=1 u4_C=0 u5_B=0 u5_CI=1 | 8.12 | 137.683 | +0.0000 |
| tt_0p70v_25c | XOR2 B high, FAx1 B and CI agree | rise | 121.826 | 119.508 | +1.94 % | u2_B1=0 u2_B2=0 u4_B=0 u4_C=1 u5_B=0 u5_CI=0 | 8.11 | 121.826 | -0.0001 |
| tt_0p70v_25c | XOR2 B high, FAx1 B and CI agree | fall | 125.290 | 120.051 | +4.36 % | u2_B1=0 u2_B2=1 u4_B=1 u4_C=0 u5_B=1 u5_CI=1 | 8.31 | 125.290 | +0.0000 |
| tt_0p45v_m40c | XOR2 B low, FAx1 B and CI differ | rise | 364.414 | 377.700 | -3.52 % | u2_B1=0 u2_B2=1 u4_B=1 u4_C=0 u5_B=0 u5_CI=1 | 11.45 | 364.414 | +0.0001 |
| tt_0p45v_m40c | XOR2 B low, FAx1 B and CI differ | fall | 350.957 | 380.765 | -7.83 % | u2_B1=0 u2_B2=1 u4_B=0 u4_C=1 u5_B=1 u5_CI=0 | 14.66 | 350.957 | -0.0001 |
| tt_0p45v_m40c | XOR2 B low, FAx1 B and CI agree | rise | 331.400 | 316.250 | +4.79 % | u2_B1=0 u2_B2=1 u4_B=1 u4_C=0 u5_B=1 u5_CI=1 | 9.46 | 331.400 | +0.0000 |
| tt_0p45v_m40c | XOR2 B low, FAx1 B and CI agree | fall | 327.271 | 317.799 | +2.98 % | u2_B1=0 u2_B2=1 u4_B=0 u4_C=1 u5_B=0 u5_CI=0 | 21.30 | 327.271 | -0.0001 |
| tt_0p45v_m40c | XOR2 B high, FAx1 B and CI differ | rise | 332.228 | 363.464 | -8.59 % | u2_B1=0 u2_B2=1 u4_B=0 u4_C=1 u5_B=1 u5_CI=0 | 8.88 | 332.228 | +0.0001 |
| tt_0p45v_m40c | XOR2 B high, FAx1 B and CI differ | fall | 361.786 | 377.787 | -4.24 % | u2_B1=0 u2_B2=1 u4_B=1 u4_C=0 u5_B=0 u5_CI=1 | 18.18 | 361.786 | +0.0000 |
| tt_0p45v_m40c | XOR2 B high, FAx1 B and CI agree | rise | 308.542 | 301.548 | +2.32 % | u2_B1=0 u2_B2=1 u4_B=0 u4_C=1 u5_B=0 u5_CI=0 | 14.31 | 308.542 | +0.0001 |
| tt_0p45v_m40c | XOR2 B high, FAx1 B and CI agree | fall | 328.772 | 315.156 | +4.32 % | u2_B1=0 u2_B2=1 u4_B=1 u4_C=0 u5_B=1 u5_CI=1 | 17.06 | 328.772 | -0.0002 |
| tt_0p45v_125c | XOR2 B low, FAx1 B and CI differ | rise | 295.599 | 306.708 | -3.62 % | u2_B1=0 u2_B2=0 u4_B=1 u4_C=0 u5_B=0 u5_CI=1 | 8.45 | 295.599 | -0.0001 |
| tt_0p45v_125c | XOR2 B low, FAx1 B and CI differ | fall | 302.956 | 324.608 | -6.67 % | u2_B1=0 u2_B2=1 u4_B=0 u4_C=1 u5_B=1 u5_CI=0 | 14.52 | 302.956 | +0.0001 |
| tt_0p45v_125c | XOR2 B low, FAx1 B and CI agree | rise | 269.542 | 257.881 | +4.52 % | u2_B1=0 u2_B2=0 u4_B=1 u4_C=0 u5_B=1 u5_CI=1 | 12.14 | 269.542 | +0.0000 |
| tt_0p45v_125c | XOR2 B low, FAx1 B and CI agree | fall | 278.765 | 269.597 | +3.40 % | u2_B1=0 u2_B2=1 u4_B=0 u4_C=1 u5_B=0 u5_CI=0 | 19.72 | 278.765 | +0.0000 |
| tt_0p45v_125c | XOR2 B high, FAx1 B and CI differ | rise | 282.321 | 304.655 | -7.33 % | u2_B1=0 u2_B2=0 u4_B=0 u4_C=1 u5_B=1 u5_CI=0 | 9.08 | 282.321 | +0.0000 |
| tt_0p45v_125c | XOR2 B high, FAx1 B and CI differ | fall | 293.674 | 308.511 | -4.81 % | u2_B1=0 u2_B2=1 u4_B=1 u4_C=0 u5_B=0 u5_CI=1 | 13.71 | 293.674 | +0.0000 |
| tt_0p45v_125c | XOR2 B high, FAx1 B and CI agree | rise | 258.130 | 252.296 | +2.31 % | u2_B1=0 u2_B2=0 u4_B=0 u4_C=1 u5_B=0 u5_CI=0 | 16.90 | 258.130 | -0.0001 |
| tt_0p45v_125c | XOR2 B high, FAx1 B and CI agree | fall | 267.616 | 256.634 | +4.28 % | u2_B1=0 u2_B2=1 u4_B=1 u4_C=0 u5_B=1 u5_CI=1 | 14.51 | 267.616 | +0.0001 |

Worst error -8.59 % (tt_0p45v_m40c, XOR2 B high, FAx1 B and CI differ, input rise) against the bound of 10 % and the goal of 5 %.

### Stage delays

Each stage from both, in ps: OpenSTA's arc delay (u1 with its own output net, u2 without the wire), and ngspice's 50 % to 50 % delay between the stage's input and output nets in the slowest combination.

| corner | sense | input edge | u1 | wire | u2 | u3 | u4 | u5 | u6 |
|---|---|---|---|---|---|---|---|---|---|
| tt_0p70v_25c | XOR2 B low, FAx1 B and CI differ | rise | 30.07 / 29.55 | 3.20 / 3.43 | 14.63 / 13.94 | 14.27 / 13.38 | 25.58 / 24.03 | 31.25 / 41.47 | 20.65 / 19.71 |
| tt_0p70v_25c | XOR2 B low, FAx1 B and CI differ | fall | 30.50 / 30.09 | 3.17 / 3.32 | 18.23 / 17.41 | 17.53 / 16.58 | 21.26 / 21.09 | 32.19 / 44.74 | 21.08 / 19.75 |
| tt_0p70v_25c | XOR2 B low, FAx1 B and CI agree | rise | 30.07 / 29.55 | 3.20 / 3.43 | 14.63 / 13.94 | 14.27 / 13.38 | 25.58 / 23.03 | 18.42 / 17.08 | 21.08 / 21.00 |
| tt_0p70v_25c | XOR2 B low, FAx1 B and CI agree | fall | 30.50 / 30.09 | 3.17 / 3.32 | 18.23 / 17.41 | 17.53 / 16.58 | 21.26 / 20.32 | 21.19 / 19.84 | 20.65 / 20.93 |
| tt_0p70v_25c | XOR2 B high, FAx1 B and CI differ | rise | 30.07 / 29.55 | 3.20 / 3.43 | 14.63 / 13.87 | 10.84 / 9.45 | 21.26 / 21.73 | 32.19 / 44.97 | 21.08 / 19.75 |
| tt_0p70v_25c | XOR2 B high, FAx1 B and CI differ | fall | 30.50 / 30.09 | 3.17 / 3.32 | 18.23 / 17.53 | 8.31 / 7.41 | 25.58 / 25.97 | 31.25 / 41.29 | 20.65 / 19.71 |
| tt_0p70v_25c | XOR2 B high, FAx1 B and CI agree | rise | 30.07 / 29.55 | 3.20 / 3.43 | 14.63 / 13.87 | 10.84 / 9.44 | 21.26 / 21.07 | 21.19 / 21.13 | 20.65 / 21.01 |
| tt_0p70v_25c | XOR2 B high, FAx1 B and CI agree | fall | 30.50 / 30.09 | 3.17 / 3.32 | 18.23 / 17.53 | 8.31 / 7.41 | 25.58 / 24.66 | 18.42 / 16.20 | 21.08 / 20.85 |
| tt_0p45v_m40c | XOR2 B low, FAx1 B and CI differ | rise | 86.08 / 85.37 | 3.19 / 3.13 | 45.46 / 41.55 | 28.17 / 27.70 | 75.46 / 71.61 | 87.41 / 113.52 | 38.65 / 34.82 |
| tt_0p45v_m40c | XOR2 B low, FAx1 B and CI differ | fall | 88.66 / 88.27 | 3.17 / 3.10 | 50.82 / 48.94 | 32.50 / 30.28 | 54.67 / 54.95 | 83.82 / 120.78 | 37.32 / 34.44 |
| tt_0p45v_m40c | XOR2 B low, FAx1 B and CI agree | rise | 86.08 / 85.37 | 3.19 / 3.13 | 45.46 / 41.55 | 28.17 / 27.69 | 75.46 / 69.58 | 55.72 / 51.72 | 37.32 / 37.20 |
| tt_0p45v_m40c | XOR2 B low, FAx1 B and CI agree | fall | 88.66 / 88.27 | 3.17 / 3.10 | 50.82 / 48.94 | 32.50 / 30.27 | 54.67 / 53.40 | 58.81 / 55.38 | 38.65 / 38.42 |
| tt_0p45v_m40c | XOR2 B high, FAx1 B and CI differ | rise | 86.08 / 85.37 | 3.19 / 3.13 | 45.46 / 41.44 | 21.69 / 20.27 | 54.67 / 55.91 | 83.82 / 122.91 | 37.32 / 34.43 |
| tt_0p45v_m40c | XOR2 B high, FAx1 B and CI differ | fall | 88.66 / 88.27 | 3.17 / 3.10 | 50.82 / 49.18 | 17.61 / 15.23 | 75.46 / 74.85 | 87.41 / 112.32 | 38.65 / 34.82 |
| tt_0p45v_m40c | XOR2 B high, FAx1 B and CI agree | rise | 86.08 / 85.37 | 3.19 / 3.13 | 45.46 / 41.44 | 21.69 / 20.27 | 54.67 / 54.74 | 58.81 / 58.02 | 38.65 / 38.58 |
| tt_0p45v_m40c | XOR2 B high, FAx1 B and CI agree | fall | 88.66 / 88.27 | 3.17 / 3.10 | 50.82 / 49.18 | 17.61 / 15.23 | 75.46 / 72.26 | 55.72 / 50.09 | 37.32 / 37.01 |
| tt_0p45v_125c | XOR2 B low, FAx1 B and CI differ | rise | 66.75 / 66.17 | 3.21 / 3.32 | 34.23 / 32.63 | 25.77 / 23.98 | 58.59 / 55.53 | 68.75 / 90.01 | 38.30 / 35.06 |
| tt_0p45v_125c | XOR2 B low, FAx1 B and CI differ | fall | 70.47 / 70.05 | 3.21 / 3.24 | 38.64 / 36.61 | 31.88 / 30.02 | 50.98 / 50.96 | 69.83 / 98.57 | 37.95 / 35.15 |
| tt_0p45v_125c | XOR2 B low, FAx1 B and CI agree | rise | 66.75 / 66.17 | 3.21 / 3.32 | 34.23 / 32.63 | 25.77 / 23.98 | 58.59 / 53.90 | 43.04 / 40.26 | 37.95 / 37.62 |
| tt_0p45v_125c | XOR2 B low, FAx1 B and CI agree | fall | 70.47 / 70.05 | 3.21 / 3.24 | 38.64 / 36.61 | 31.88 / 30.02 | 50.98 / 49.20 | 45.30 / 42.10 | 38.30 / 38.38 |
| tt_0p45v_125c | XOR2 B high, FAx1 B and CI differ | rise | 66.75 / 66.17 | 3.21 / 3.32 | 34.23 / 32.47 | 19.37 / 16.62 | 50.98 / 52.34 | 69.83 / 98.58 | 37.95 / 35.15 |
| tt_0p45v_125c | XOR2 B high, FAx1 B and CI differ | fall | 70.47 / 70.05 | 3.21 / 3.24 | 38.64 / 36.89 | 15.72 / 13.71 | 58.59 / 59.41 | 68.75 / 90.15 | 38.30 / 35.06 |
| tt_0p45v_125c | XOR2 B high, FAx1 B and CI agree | rise | 66.75 / 66.17 | 3.21 / 3.32 | 34.23 / 32.47 | 19.37 / 16.62 | 50.98 / 51.07 | 45.30 / 44.08 | 38.30 / 38.58 |
| tt_0p45v_125c | XOR2 B high, FAx1 B and CI agree | fall | 70.47 / 70.05 | 3.21 / 3.24 | 38.64 / 36.89 | 15.72 / 13.71 | 58.59 / 56.66 | 43.04 / 38.61 | 37.95 / 37.48 |

### Slews

Each stage's output slew, in ps: OpenSTA's own, that of the arc the case enables at the same input slew and load (report_dcalc's driver waveform slew), and the 10 to 90 % time of the stage's output net in ngspice's slowest combination. OpenSTA gives a pin the largest slew of any arc into it, also of an arc the case disables (a `when` that the held side pin makes false, or an arc from a held side pin at its zero slew); no variable or command of OpenSTA 3.1.0 tried keeps it out (`sta_cond_default_arcs_enabled` 0 or 1, `set_logic_zero` for `set_case_analysis`; DR-44). The wire column is the slew at its far end.

| corner | sense | input edge | u1 | wire | u2 | u3 | u4 | u5 | u6 |
|---|---|---|---|---|---|---|---|---|---|
| tt_0p70v_25c | XOR2 B low, FAx1 B and CI differ | rise | 31.00 / 31.00 / 30.92 | 32.12 / - / 31.92 | 22.04 / 22.04 / 21.36 | 15.74 / 8.22 / 7.15 | 40.52 / 40.52 / 42.70 | 30.21 / 21.40 / 25.75 | 17.23 / 17.23 / 17.07 |
| tt_0p70v_25c | XOR2 B low, FAx1 B and CI differ | fall | 26.46 / 26.46 / 25.65 | 27.76 / - / 26.68 | 26.02 / 26.02 / 27.43 | 17.80 / 14.67 / 12.86 | 29.93 / 29.93 / 32.50 | 25.46 / 18.12 / 21.82 | 15.00 / 15.00 / 14.95 |
| tt_0p70v_25c | XOR2 B low, FAx1 B and CI agree | rise | 31.00 / 31.00 / 30.92 | 32.12 / - / 31.92 | 22.04 / 22.04 / 21.36 | 15.74 / 8.22 / 7.15 | 40.52 / 40.52 / 43.54 | 25.46 / 25.46 / 27.25 | 15.00 / 15.00 / 15.22 |
| tt_0p70v_25c | XOR2 B low, FAx1 B and CI agree | fall | 26.46 / 26.46 / 25.65 | 27.76 / - / 26.68 | 26.02 / 26.02 / 27.43 | 17.80 / 14.67 / 12.89 | 29.93 / 29.93 / 30.64 | 30.21 / 30.21 / 32.67 | 17.23 / 17.23 / 17.31 |
| tt_0p70v_25c | XOR2 B high, FAx1 B and CI differ | rise | 31.00 / 31.00 / 30.93 | 32.12 / - / 31.93 | 22.04 / 22.04 / 20.76 | 17.80 / 17.80 / 15.55 | 29.93 / 29.93 / 32.52 | 25.46 / 18.12 / 21.79 | 15.00 / 15.00 / 14.95 |
| tt_0p70v_25c | XOR2 B high, FAx1 B and CI differ | fall | 26.46 / 26.46 / 25.65 | 27.76 / - / 26.68 | 26.02 / 26.02 / 26.01 | 15.74 / 15.74 / 13.51 | 40.52 / 40.52 / 43.51 | 30.21 / 21.40 / 25.76 | 17.23 / 17.23 / 17.07 |
| tt_0p70v_25c | XOR2 B high, FAx1 B and CI agree | rise | 31.00 / 31.00 / 30.93 | 32.12 / - / 31.93 | 22.04 / 22.04 / 20.76 | 17.80 / 17.80 / 15.59 | 29.93 / 29.93 / 32.25 | 30.21 / 30.21 / 33.50 | 17.23 / 17.23 / 17.33 |
| tt_0p70v_25c | XOR2 B high, FAx1 B and CI agree | fall | 26.46 / 26.46 / 25.65 | 27.76 / - / 26.68 | 26.02 / 26.02 / 26.01 | 15.74 / 15.74 / 13.53 | 40.52 / 40.52 / 42.14 | 25.46 / 25.46 / 26.25 | 15.00 / 15.00 / 15.18 |
| tt_0p45v_m40c | XOR2 B low, FAx1 B and CI differ | rise | 88.46 / 88.46 / 82.79 | 88.80 / - / 83.11 | 34.77 / 34.77 / 36.79 | 18.76 / 10.38 / 9.22 | 107.15 / 104.98 / 109.49 | 51.22 / 35.45 / 42.85 | 24.57 / 24.57 / 24.59 |
| tt_0p45v_m40c | XOR2 B low, FAx1 B and CI differ | fall | 66.77 / 66.77 / 62.70 | 67.25 / - / 63.11 | 44.64 / 44.64 / 47.89 | 23.44 / 20.09 / 16.95 | 69.08 / 69.08 / 72.30 | 38.48 / 26.66 / 32.88 | 19.54 / 19.54 / 19.93 |
| tt_0p45v_m40c | XOR2 B low, FAx1 B and CI agree | rise | 88.46 / 88.46 / 82.79 | 88.80 / - / 83.11 | 34.77 / 34.77 / 36.79 | 18.76 / 10.38 / 9.22 | 107.15 / 104.98 / 106.77 | 38.48 / 38.48 / 41.67 | 19.54 / 19.54 / 20.26 |
| tt_0p45v_m40c | XOR2 B low, FAx1 B and CI agree | fall | 66.77 / 66.77 / 62.70 | 67.25 / - / 63.11 | 44.64 / 44.64 / 47.89 | 23.44 / 20.09 / 16.95 | 69.08 / 69.08 / 67.77 | 51.22 / 51.22 / 57.42 | 24.57 / 24.57 / 24.97 |
| tt_0p45v_m40c | XOR2 B high, FAx1 B and CI differ | rise | 88.46 / 88.46 / 82.79 | 88.80 / - / 83.11 | 34.77 / 34.77 / 35.66 | 23.44 / 23.44 / 20.63 | 69.08 / 69.08 / 72.96 | 38.48 / 26.66 / 32.83 | 19.54 / 19.54 / 19.93 |
| tt_0p45v_m40c | XOR2 B high, FAx1 B and CI differ | fall | 66.77 / 66.77 / 62.70 | 67.25 / - / 63.11 | 44.64 / 44.64 / 44.92 | 18.76 / 18.76 / 15.99 | 107.15 / 104.98 / 110.11 | 51.22 / 35.45 / 42.89 | 24.57 / 24.57 / 24.59 |
| tt_0p45v_m40c | XOR2 B high, FAx1 B and CI agree | rise | 88.46 / 88.46 / 82.79 | 88.80 / - / 83.11 | 34.77 / 34.77 / 35.67 | 23.44 / 23.44 / 20.63 | 69.08 / 69.08 / 69.82 | 51.22 / 51.22 / 58.16 | 24.57 / 24.57 / 24.99 |
| tt_0p45v_m40c | XOR2 B high, FAx1 B and CI agree | fall | 66.77 / 66.77 / 62.70 | 67.25 / - / 63.11 | 44.64 / 44.64 / 44.92 | 18.76 / 18.76 / 15.99 | 107.15 / 104.98 / 104.86 | 38.48 / 38.48 / 41.12 | 19.54 / 19.54 / 20.24 |
| tt_0p45v_125c | XOR2 B low, FAx1 B and CI differ | rise | 72.13 / 72.13 / 70.35 | 72.56 / - / 70.87 | 41.36 / 41.36 / 41.24 | 27.56 / 13.86 / 12.29 | 93.04 / 92.75 / 96.44 | 62.32 / 41.01 / 51.05 | 30.11 / 30.11 / 29.71 |
| tt_0p45v_125c | XOR2 B low, FAx1 B and CI differ | fall | 60.70 / 60.70 / 58.11 | 61.24 / - / 58.60 | 51.79 / 51.79 / 54.79 | 32.19 / 25.51 / 22.21 | 68.56 / 66.82 / 72.32 | 49.54 / 33.57 / 43.45 | 24.19 / 24.19 / 24.21 |
| tt_0p45v_125c | XOR2 B low, FAx1 B and CI agree | rise | 72.13 / 72.13 / 70.35 | 72.56 / - / 70.87 | 41.36 / 41.36 / 41.24 | 27.56 / 13.86 / 12.29 | 93.04 / 92.75 / 98.46 | 49.54 / 49.54 / 53.58 | 24.19 / 24.19 / 24.91 |
| tt_0p45v_125c | XOR2 B low, FAx1 B and CI agree | fall | 60.70 / 60.70 / 58.11 | 61.24 / - / 58.60 | 51.79 / 51.79 / 54.79 | 32.19 / 25.51 / 22.23 | 68.56 / 66.82 / 69.17 | 62.32 / 62.32 / 67.19 | 30.11 / 30.11 / 30.58 |
| tt_0p45v_125c | XOR2 B high, FAx1 B and CI differ | rise | 72.13 / 72.13 / 70.36 | 72.56 / - / 70.89 | 41.36 / 41.36 / 40.16 | 32.19 / 32.19 / 27.84 | 68.56 / 66.82 / 72.63 | 49.54 / 33.57 / 43.45 | 24.19 / 24.19 / 24.22 |
| tt_0p45v_125c | XOR2 B high, FAx1 B and CI differ | fall | 60.70 / 60.70 / 58.10 | 61.24 / - / 58.60 | 51.79 / 51.79 / 52.10 | 27.56 / 27.56 / 23.51 | 93.04 / 92.75 / 97.98 | 62.32 / 41.01 / 51.07 | 30.11 / 30.11 / 29.71 |
| tt_0p45v_125c | XOR2 B high, FAx1 B and CI agree | rise | 72.13 / 72.13 / 70.36 | 72.56 / - / 70.89 | 41.36 / 41.36 / 40.16 | 32.19 / 32.19 / 27.87 | 68.56 / 66.82 / 71.77 | 62.32 / 62.32 / 68.75 | 30.11 / 30.11 / 30.64 |
| tt_0p45v_125c | XOR2 B high, FAx1 B and CI agree | fall | 60.70 / 60.70 / 58.10 | 61.24 / - / 58.60 | 51.79 / 51.79 / 52.10 | 27.56 / 27.56 / 23.52 | 93.04 / 92.75 / 96.34 | 49.54 / 49.54 / 52.74 | 24.19 / 24.19 / 24.87 |

### Path delay with the enabled arcs' slews

A second OpenSTA timing in which, stage by stage from the path input, each output whose enabled arc gives another slew than OpenSTA's own is given that slew by `set_assigned_transition`, read from `report_dcalc` at the slews given before it; the path delay is OpenSTA's own report of that session, and the slew columns are the assigned session's (OpenSTA / ngspice). The bound stays on OpenSTA's own path delay above.

| corner | sense | input edge | STA (ps) | STA, enabled slews (ps) | ngspice slowest (ps) | error | error, enabled slews | slews assigned (ps) | slews u1 wire u2 u3 u4 u5 u6 (ps) |
|---|---|---|---|---|---|---|---|---|---|
| tt_0p70v_25c | XOR2 B low, FAx1 B and CI differ | rise | 139.637 | 136.560 | 145.507 | -4.03 % | -6.15 % | u3/Y fall 8.22, u3/Y rise 14.67, u5/SN rise 21.40, u5/SN fall 18.12 | 31.00/30.92 32.12/31.92 22.04/21.36 8.22/7.15 40.37/42.70 21.40/25.75 16.93/17.07 |
| tt_0p70v_25c | XOR2 B low, FAx1 B and CI differ | fall | 143.960 | 141.646 | 152.975 | -5.89 % | -7.41 % | u3/Y fall 8.22, u3/Y rise 14.67, u5/SN rise 21.40, u5/SN fall 18.12 | 26.46/25.65 27.76/26.68 26.02/27.43 14.67/12.86 29.78/32.50 18.12/21.82 14.72/14.95 |
| tt_0p70v_25c | XOR2 B low, FAx1 B and CI agree | rise | 127.244 | 125.299 | 121.412 | +4.80 % | +3.20 % | u3/Y fall 8.22, u3/Y rise 14.67 | 31.00/30.92 32.12/31.92 22.04/21.36 8.22/7.15 40.37/43.54 25.43/27.25 15.00/15.22 |
| tt_0p70v_25c | XOR2 B low, FAx1 B and CI agree | fall | 132.528 | 131.641 | 128.472 | +3.16 % | +2.47 % | u3/Y fall 8.22, u3/Y rise 14.67 | 26.46/25.65 27.76/26.68 26.02/27.43 14.67/12.89 29.78/30.64 30.19/32.67 17.23/17.31 |
| tt_0p70v_25c | XOR2 B high, FAx1 B and CI differ | rise | 133.258 | 131.827 | 142.757 | -6.65 % | -7.66 % | u5/SN fall 18.12, u5/SN rise 21.40 | 31.00/30.93 32.12/31.93 22.04/20.76 17.80/15.55 29.93/32.52 18.12/21.79 14.72/14.95 |
| tt_0p70v_25c | XOR2 B high, FAx1 B and CI differ | fall | 137.683 | 136.546 | 145.305 | -5.25 % | -6.03 % | u5/SN fall 18.12, u5/SN rise 21.40 | 26.46/25.65 27.76/26.68 26.02/26.01 15.74/13.51 40.52/43.51 21.40/25.76 16.93/17.07 |
| tt_0p70v_25c | XOR2 B high, FAx1 B and CI agree | rise | 121.826 | 121.826 | 119.508 | +1.94 % | +1.94 % | none | 31.00/30.93 32.12/31.93 22.04/20.76 17.80/15.59 29.93/32.25 30.21/33.50 17.23/17.33 |
| tt_0p70v_25c | XOR2 B high, FAx1 B and CI agree | fall | 125.290 | 125.290 | 120.051 | +4.36 % | +4.36 % | none | 26.46/25.65 27.76/26.68 26.02/26.01 15.74/13.53 40.52/42.14 25.46/26.25 15.00/15.18 |
| tt_0p45v_m40c | XOR2 B low, FAx1 B and CI differ | rise | 364.414 | 356.280 | 377.700 | -3.52 % | -5.67 % | u3/Y fall 10.38, u3/Y rise 20.09, u4/Y rise 104.99, u5/SN rise 35.45, u5/SN fall 26.66 | 88.46/82.79 88.80/83.11 34.77/36.79 10.38/9.22 104.99/109.49 35.45/42.85 24.27/24.59 |
| tt_0p45v_m40c | XOR2 B low, FAx1 B and CI differ | fall | 350.957 | 345.473 | 380.765 | -7.83 % | -9.27 % | u3/Y fall 10.38, u3/Y rise 20.09, u4/Y rise 104.99, u5/SN rise 35.45, u5/SN fall 26.66 | 66.77/62.70 67.25/63.11 44.64/47.89 20.09/16.95 69.08/72.30 26.66/32.88 19.49/19.93 |
| tt_0p45v_m40c | XOR2 B low, FAx1 B and CI agree | rise | 331.400 | 327.325 | 316.250 | +4.79 % | +3.50 % | u3/Y fall 10.38, u3/Y rise 20.09, u4/Y rise 104.99 | 88.46/82.79 88.80/83.11 34.77/36.79 10.38/9.22 104.99/106.77 38.21/41.67 19.54/20.26 |
| tt_0p45v_m40c | XOR2 B low, FAx1 B and CI agree | fall | 327.271 | 325.810 | 317.799 | +2.98 % | +2.52 % | u3/Y fall 10.38, u3/Y rise 20.09, u4/Y rise 104.99 | 66.77/62.70 67.25/63.11 44.64/47.89 20.09/16.95 69.08/67.77 51.22/57.42 24.57/24.97 |
| tt_0p45v_m40c | XOR2 B high, FAx1 B and CI differ | rise | 332.228 | 328.205 | 363.464 | -8.59 % | -9.70 % | u4/Y rise 104.98, u5/SN fall 26.66, u5/SN rise 35.45 | 88.46/82.79 88.80/83.11 34.77/35.66 23.44/20.63 69.08/72.96 26.66/32.83 19.49/19.93 |
| tt_0p45v_m40c | XOR2 B high, FAx1 B and CI differ | fall | 361.786 | 357.038 | 377.787 | -4.24 % | -5.49 % | u4/Y rise 104.98, u5/SN fall 26.66, u5/SN rise 35.45 | 66.77/62.70 67.25/63.11 44.64/44.92 18.76/15.99 104.98/110.11 35.45/42.89 24.27/24.59 |
| tt_0p45v_m40c | XOR2 B high, FAx1 B and CI agree | rise | 308.542 | 308.542 | 301.548 | +2.32 % | +2.32 % | u4/Y rise 104.98 | 88.46/82.79 88.80/83.11 34.77/35.67 23.44/20.63 69.08/69.82 51.22/58.16 24.57/24.99 |
| tt_0p45v_m40c | XOR2 B high, FAx1 B and CI agree | fall | 328.772 | 328.082 | 315.156 | +4.32 % | +4.10 % | u4/Y rise 104.98 | 66.77/62.70 67.25/63.11 44.64/44.92 18.76/15.99 104.98/104.86 38.20/41.12 19.54/20.24 |
| tt_0p45v_125c | XOR2 B low, FAx1 B and CI differ | rise | 295.599 | 287.945 | 306.708 | -3.62 % | -6.12 % | u3/Y fall 13.86, u3/Y rise 25.51, u4/Y rise 92.87, u4/Y fall 66.83, u5/SN rise 41.00, u5/SN fall 33.55 | 72.13/70.35 72.56/70.87 41.36/41.24 13.86/12.29 92.87/96.44 41.00/51.05 29.16/29.71 |
| tt_0p45v_125c | XOR2 B low, FAx1 B and CI differ | fall | 302.956 | 296.753 | 324.608 | -6.67 % | -8.58 % | u3/Y fall 13.86, u3/Y rise 25.51, u4/Y rise 92.87, u4/Y fall 66.83, u5/SN rise 41.00, u5/SN fall 33.55 | 60.70/58.11 61.24/58.60 51.79/54.79 25.51/22.21 66.83/72.32 33.55/43.45 23.52/24.21 |
| tt_0p45v_125c | XOR2 B low, FAx1 B and CI agree | rise | 269.542 | 265.711 | 257.881 | +4.52 % | +3.04 % | u3/Y fall 13.86, u3/Y rise 25.51, u4/Y rise 92.87, u4/Y fall 66.83 | 72.13/70.35 72.56/70.87 41.36/41.24 13.86/12.29 92.87/98.46 49.50/53.58 24.19/24.91 |
| tt_0p45v_125c | XOR2 B low, FAx1 B and CI agree | fall | 278.765 | 276.197 | 269.597 | +3.40 % | +2.45 % | u3/Y fall 13.86, u3/Y rise 25.51, u4/Y rise 92.87, u4/Y fall 66.83 | 60.70/58.11 61.24/58.60 51.79/54.79 25.51/22.23 66.83/69.17 61.97/67.19 30.09/30.58 |
| tt_0p45v_125c | XOR2 B high, FAx1 B and CI differ | rise | 282.321 | 278.334 | 304.655 | -7.33 % | -8.64 % | u4/Y fall 66.82, u4/Y rise 92.75, u5/SN fall 33.55, u5/SN rise 41.00 | 72.13/70.36 72.56/70.89 41.36/40.16 32.19/27.84 66.82/72.63 33.55/43.45 23.52/24.22 |
| tt_0p45v_125c | XOR2 B high, FAx1 B and CI differ | fall | 293.674 | 289.792 | 308.511 | -4.81 % | -6.07 % | u4/Y fall 66.82, u4/Y rise 92.75, u5/SN fall 33.55, u5/SN rise 41.00 | 60.70/58.10 61.24/58.60 51.79/52.10 27.56/23.51 92.75/97.98 41.00/51.07 29.16/29.71 |
| tt_0p45v_125c | XOR2 B high, FAx1 B and CI agree | rise | 258.130 | 257.778 | 252.296 | +2.31 % | +2.17 % | u4/Y fall 66.82, u4/Y rise 92.75 | 72.13/70.36 72.56/70.89 41.36/40.16 32.19/27.87 66.82/71.77 61.96/68.75 30.09/30.64 |
| tt_0p45v_125c | XOR2 B high, FAx1 B and CI agree | fall | 267.616 | 267.554 | 256.634 | +4.28 % | +4.26 % | u4/Y fall 66.82, u4/Y rise 92.75 | 60.70/58.10 61.24/58.60 51.79/52.10 27.56/23.52 92.75/96.34 49.48/52.74 24.19/24.87 |

### Every combination in ngspice

Path delay in ps of each combination of the AOI22 (B1, B2), MAJI (B, C) and FAx1 (B, CI) side pins.

| corner | sense | side pins | input rise | input fall |
|---|---|---|---|---|
| tt_0p70v_25c | XOR2 B low, FAx1 B and CI differ | u2_B1=0 u2_B2=0 u4_B=0 u4_C=1 u5_B=0 u5_CI=1 | 144.892 | 146.004 |
| tt_0p70v_25c | XOR2 B low, FAx1 B and CI differ | u2_B1=0 u2_B2=0 u4_B=0 u4_C=1 u5_B=1 u5_CI=0 | 140.663 | 149.592 |
| tt_0p70v_25c | XOR2 B low, FAx1 B and CI differ | u2_B1=0 u2_B2=0 u4_B=1 u4_C=0 u5_B=0 u5_CI=1 | 145.507 | 145.368 |
| tt_0p70v_25c | XOR2 B low, FAx1 B and CI differ | u2_B1=0 u2_B2=0 u4_B=1 u4_C=0 u5_B=1 u5_CI=0 | 141.259 | 148.950 |
| tt_0p70v_25c | XOR2 B low, FAx1 B and CI differ | u2_B1=0 u2_B2=1 u4_B=0 u4_C=1 u5_B=0 u5_CI=1 | 144.772 | 149.386 |
| tt_0p70v_25c | XOR2 B low, FAx1 B and CI differ | u2_B1=0 u2_B2=1 u4_B=0 u4_C=1 u5_B=1 u5_CI=0 | 140.542 | 152.975 |
| tt_0p70v_25c | XOR2 B low, FAx1 B and CI differ | u2_B1=0 u2_B2=1 u4_B=1 u4_C=0 u5_B=0 u5_CI=1 | 145.386 | 148.750 |
| tt_0p70v_25c | XOR2 B low, FAx1 B and CI differ | u2_B1=0 u2_B2=1 u4_B=1 u4_C=0 u5_B=1 u5_CI=0 | 141.139 | 152.333 |
| tt_0p70v_25c | XOR2 B low, FAx1 B and CI differ | u2_B1=1 u2_B2=0 u4_B=0 u4_C=1 u5_B=0 u5_CI=1 | 144.110 | 147.963 |
| tt_0p70v_25c | XOR2 B low, FAx1 B and CI differ | u2_B1=1 u2_B2=0 u4_B=0 u4_C=1 u5_B=1 u5_CI=0 | 139.880 | 151.552 |
| tt_0p70v_25c | XOR2 B low, FAx1 B and CI differ | u2_B1=1 u2_B2=0 u4_B=1 u4_C=0 u5_B=0 u5_CI=1 | 144.724 | 147.327 |
| tt_0p70v_25c | XOR2 B low, FAx1 B and CI differ | u2_B1=1 u2_B2=0 u4_B=1 u4_C=0 u5_B=1 u5_CI=0 | 140.477 | 150.910 |
| tt_0p70v_25c | XOR2 B low, FAx1 B and CI agree | u2_B1=0 u2_B2=0 u4_B=0 u4_C=1 u5_B=0 u5_CI=0 | 115.617 | 125.090 |
| tt_0p70v_25c | XOR2 B low, FAx1 B and CI agree | u2_B1=0 u2_B2=0 u4_B=0 u4_C=1 u5_B=1 u5_CI=1 | 120.753 | 119.406 |
| tt_0p70v_25c | XOR2 B low, FAx1 B and CI agree | u2_B1=0 u2_B2=0 u4_B=1 u4_C=0 u5_B=0 u5_CI=0 | 116.372 | 124.403 |
| tt_0p70v_25c | XOR2 B low, FAx1 B and CI agree | u2_B1=0 u2_B2=0 u4_B=1 u4_C=0 u5_B=1 u5_CI=1 | 121.412 | 118.670 |
| tt_0p70v_25c | XOR2 B low, FAx1 B and CI agree | u2_B1=0 u2_B2=1 u4_B=0 u4_C=1 u5_B=0 u5_CI=0 | 115.496 | 128.472 |
| tt_0p70v_25c | XOR2 B low, FAx1 B and CI agree | u2_B1=0 u2_B2=1 u4_B=0 u4_C=1 u5_B=1 u5_CI=1 | 120.633 | 122.789 |
| tt_0p70v_25c | XOR2 B low, FAx1 B and CI agree | u2_B1=0 u2_B2=1 u4_B=1 u4_C=0 u5_B=0 u5_CI=0 | 116.252 | 127.785 |
| tt_0p70v_25c | XOR2 B low, FAx1 B and CI agree | u2_B1=0 u2_B2=1 u4_B=1 u4_C=0 u5_B=1 u5_CI=1 | 121.292 | 122.053 |
| tt_0p70v_25c | XOR2 B low, FAx1 B and CI agree | u2_B1=1 u2_B2=0 u4_B=0 u4_C=1 u5_B=0 u5_CI=0 | 114.834 | 127.049 |
| tt_0p70v_25c | XOR2 B low, FAx1 B and CI agree | u2_B1=1 u2_B2=0 u4_B=0 u4_C=1 u5_B=1 u5_CI=1 | 119.971 | 121.366 |
| tt_0p70v_25c | XOR2 B low, FAx1 B and CI agree | u2_B1=1 u2_B2=0 u4_B=1 u4_C=0 u5_B=0 u5_CI=0 | 115.590 | 126.362 |
| tt_0p70v_25c | XOR2 B low, FAx1 B and CI agree | u2_B1=1 u2_B2=0 u4_B=1 u4_C=0 u5_B=1 u5_CI=1 | 120.630 | 120.630 |
| tt_0p70v_25c | XOR2 B high, FAx1 B and CI differ | u2_B1=0 u2_B2=0 u4_B=0 u4_C=1 u5_B=0 u5_CI=1 | 139.002 | 141.370 |
| tt_0p70v_25c | XOR2 B high, FAx1 B and CI differ | u2_B1=0 u2_B2=0 u4_B=0 u4_C=1 u5_B=1 u5_CI=0 | 142.757 | 137.181 |
| tt_0p70v_25c | XOR2 B high, FAx1 B and CI differ | u2_B1=0 u2_B2=0 u4_B=1 u4_C=0 u5_B=0 u5_CI=1 | 138.526 | 142.199 |
| tt_0p70v_25c | XOR2 B high, FAx1 B and CI differ | u2_B1=0 u2_B2=0 u4_B=1 u4_C=0 u5_B=1 u5_CI=0 | 142.277 | 137.995 |
| tt_0p70v_25c | XOR2 B high, FAx1 B and CI differ | u2_B1=0 u2_B2=1 u4_B=0 u4_C=1 u5_B=0 u5_CI=1 | 138.931 | 144.474 |
| tt_0p70v_25c | XOR2 B high, FAx1 B and CI differ | u2_B1=0 u2_B2=1 u4_B=0 u4_C=1 u5_B=1 u5_CI=0 | 142.686 | 140.282 |
| tt_0p70v_25c | XOR2 B high, FAx1 B and CI differ | u2_B1=0 u2_B2=1 u4_B=1 u4_C=0 u5_B=0 u5_CI=1 | 138.454 | 145.305 |
| tt_0p70v_25c | XOR2 B high, FAx1 B and CI differ | u2_B1=0 u2_B2=1 u4_B=1 u4_C=0 u5_B=1 u5_CI=0 | 142.206 | 141.098 |
| tt_0p70v_25c | XOR2 B high, FAx1 B and CI differ | u2_B1=1 u2_B2=0 u4_B=0 u4_C=1 u5_B=0 u5_CI=1 | 138.216 | 143.127 |
| tt_0p70v_25c | XOR2 B high, FAx1 B and CI differ | u2_B1=1 u2_B2=0 u4_B=0 u4_C=1 u5_B=1 u5_CI=0 | 141.970 | 138.935 |
| tt_0p70v_25c | XOR2 B high, FAx1 B and CI differ | u2_B1=1 u2_B2=0 u4_B=1 u4_C=0 u5_B=0 u5_CI=1 | 137.740 | 143.957 |
| tt_0p70v_25c | XOR2 B high, FAx1 B and CI differ | u2_B1=1 u2_B2=0 u4_B=1 u4_C=0 u5_B=1 u5_CI=0 | 141.491 | 139.752 |
| tt_0p70v_25c | XOR2 B high, FAx1 B and CI agree | u2_B1=0 u2_B2=0 u4_B=0 u4_C=1 u5_B=0 u5_CI=0 | 119.508 | 111.745 |
| tt_0p70v_25c | XOR2 B high, FAx1 B and CI agree | u2_B1=0 u2_B2=0 u4_B=0 u4_C=1 u5_B=1 u5_CI=1 | 112.759 | 116.075 |
| tt_0p70v_25c | XOR2 B high, FAx1 B and CI agree | u2_B1=0 u2_B2=0 u4_B=1 u4_C=0 u5_B=0 u5_CI=0 | 118.967 | 112.711 |
| tt_0p70v_25c | XOR2 B high, FAx1 B and CI agree | u2_B1=0 u2_B2=0 u4_B=1 u4_C=0 u5_B=1 u5_CI=1 | 112.182 | 116.948 |
| tt_0p70v_25c | XOR2 B high, FAx1 B and CI agree | u2_B1=0 u2_B2=1 u4_B=0 u4_C=1 u5_B=0 u5_CI=0 | 119.436 | 114.848 |
| tt_0p70v_25c | XOR2 B high, FAx1 B and CI agree | u2_B1=0 u2_B2=1 u4_B=0 u4_C=1 u5_B=1 u5_CI=1 | 112.688 | 119.176 |
| tt_0p70v_25c | XOR2 B high, FAx1 B and CI agree | u2_B1=0 u2_B2=1 u4_B=1 u4_C=0 u5_B=0 u5_CI=0 | 118.895 | 115.816 |
| tt_0p70v_25c | XOR2 B high, FAx1 B and CI agree | u2_B1=0 u2_B2=1 u4_B=1 u4_C=0 u5_B=1 u5_CI=1 | 112.110 | 120.051 |
| tt_0p70v_25c | XOR2 B high, FAx1 B and CI agree | u2_B1=1 u2_B2=0 u4_B=0 u4_C=1 u5_B=0 u5_CI=0 | 118.722 | 113.501 |
| tt_0p70v_25c | XOR2 B high, FAx1 B and CI agree | u2_B1=1 u2_B2=0 u4_B=0 u4_C=1 u5_B=1 u5_CI=1 | 111.973 | 117.830 |
| tt_0p70v_25c | XOR2 B high, FAx1 B and CI agree | u2_B1=1 u2_B2=0 u4_B=1 u4_C=0 u5_B=0 u5_CI=0 | 118.181 | 114.469 |
| tt_0p70v_25c | XOR2 B high, FAx1 B and CI agree | u2_B1=1 u2_B2=0 u4_B=1 u4_C=0 u5_B=1 u5_CI=1 | 111.396 | 118.704 |
| tt_0p45v_m40c | XOR2 B low, FAx1 B and CI differ | u2_B1=0 u2_B2=0 u4_B=0 u4_C=1 u5_B=0 u5_CI=1 | 377.112 | 367.020 |
| tt_0p45v_m40c | XOR2 B low, FAx1 B and CI differ | u2_B1=0 u2_B2=0 u4_B=0 u4_C=1 u5_B=1 u5_CI=0 | 367.271 | 373.446 |
| tt_0p45v_m40c | XOR2 B low, FAx1 B and CI differ | u2_B1=0 u2_B2=0 u4_B=1 u4_C=0 u5_B=0 u5_CI=1 | 377.629 | 366.102 |
| tt_0p45v_m40c | XOR2 B low, FAx1 B and CI differ | u2_B1=0 u2_B2=0 u4_B=1 u4_C=0 u5_B=1 u5_CI=0 | 367.732 | 372.569 |
| tt_0p45v_m40c | XOR2 B low, FAx1 B and CI differ | u2_B1=0 u2_B2=1 u4_B=0 u4_C=1 u5_B=0 u5_CI=1 | 377.182 | 374.336 |
| tt_0p45v_m40c | XOR2 B low, FAx1 B and CI differ | u2_B1=0 u2_B2=1 u4_B=0 u4_C=1 u5_B=1 u5_CI=0 | 367.340 | 380.765 |
| tt_0p45v_m40c | XOR2 B low, FAx1 B and CI differ | u2_B1=0 u2_B2=1 u4_B=1 u4_C=0 u5_B=0 u5_CI=1 | 377.700 | 373.418 |
| tt_0p45v_m40c | XOR2 B low, FAx1 B and CI differ | u2_B1=0 u2_B2=1 u4_B=1 u4_C=0 u5_B=1 u5_CI=0 | 367.801 | 379.888 |
| tt_0p45v_m40c | XOR2 B low, FAx1 B and CI differ | u2_B1=1 u2_B2=0 u4_B=0 u4_C=1 u5_B=0 u5_CI=1 | 376.097 | 372.005 |
| tt_0p45v_m40c | XOR2 B low, FAx1 B and CI differ | u2_B1=1 u2_B2=0 u4_B=0 u4_C=1 u5_B=1 u5_CI=0 | 366.255 | 378.434 |
| tt_0p45v_m40c | XOR2 B low, FAx1 B and CI differ | u2_B1=1 u2_B2=0 u4_B=1 u4_C=0 u5_B=0 u5_CI=1 | 376.614 | 371.087 |
| tt_0p45v_m40c | XOR2 B low, FAx1 B and CI differ | u2_B1=1 u2_B2=0 u4_B=1 u4_C=0 u5_B=1 u5_CI=0 | 366.714 | 377.557 |
| tt_0p45v_m40c | XOR2 B low, FAx1 B and CI agree | u2_B1=0 u2_B2=0 u4_B=0 u4_C=1 u5_B=0 u5_CI=0 | 307.807 | 310.482 |
| tt_0p45v_m40c | XOR2 B low, FAx1 B and CI agree | u2_B1=0 u2_B2=0 u4_B=0 u4_C=1 u5_B=1 u5_CI=1 | 315.059 | 297.621 |
| tt_0p45v_m40c | XOR2 B low, FAx1 B and CI agree | u2_B1=0 u2_B2=0 u4_B=1 u4_C=0 u5_B=0 u5_CI=0 | 309.197 | 309.354 |
| tt_0p45v_m40c | XOR2 B low, FAx1 B and CI agree | u2_B1=0 u2_B2=0 u4_B=1 u4_C=0 u5_B=1 u5_CI=1 | 316.198 | 296.496 |
| tt_0p45v_m40c | XOR2 B low, FAx1 B and CI agree | u2_B1=0 u2_B2=1 u4_B=0 u4_C=1 u5_B=0 u5_CI=0 | 307.877 | 317.799 |
| tt_0p45v_m40c | XOR2 B low, FAx1 B and CI agree | u2_B1=0 u2_B2=1 u4_B=0 u4_C=1 u5_B=1 u5_CI=1 | 315.132 | 304.941 |
| tt_0p45v_m40c | XOR2 B low, FAx1 B and CI agree | u2_B1=0 u2_B2=1 u4_B=1 u4_C=0 u5_B=0 u5_CI=0 | 309.269 | 316.670 |
| tt_0p45v_m40c | XOR2 B low, FAx1 B and CI agree | u2_B1=0 u2_B2=1 u4_B=1 u4_C=0 u5_B=1 u5_CI=1 | 316.250 | 303.816 |
| tt_0p45v_m40c | XOR2 B low, FAx1 B and CI agree | u2_B1=1 u2_B2=0 u4_B=0 u4_C=1 u5_B=0 u5_CI=0 | 306.793 | 315.468 |
| tt_0p45v_m40c | XOR2 B low, FAx1 B and CI agree | u2_B1=1 u2_B2=0 u4_B=0 u4_C=1 u5_B=1 u5_CI=1 | 314.053 | 302.609 |
| tt_0p45v_m40c | XOR2 B low, FAx1 B and CI agree | u2_B1=1 u2_B2=0 u4_B=1 u4_C=0 u5_B=0 u5_CI=0 | 308.182 | 314.339 |
| tt_0p45v_m40c | XOR2 B low, FAx1 B and CI agree | u2_B1=1 u2_B2=0 u4_B=1 u4_C=0 u5_B=1 u5_CI=1 | 315.166 | 301.484 |
| tt_0p45v_m40c | XOR2 B high, FAx1 B and CI differ | u2_B1=0 u2_B2=0 u4_B=0 u4_C=1 u5_B=0 u5_CI=1 | 355.756 | 368.966 |
| tt_0p45v_m40c | XOR2 B high, FAx1 B and CI differ | u2_B1=0 u2_B2=0 u4_B=0 u4_C=1 u5_B=1 u5_CI=0 | 363.352 | 359.611 |
| tt_0p45v_m40c | XOR2 B high, FAx1 B and CI differ | u2_B1=0 u2_B2=0 u4_B=1 u4_C=0 u5_B=0 u5_CI=1 | 355.595 | 370.815 |
| tt_0p45v_m40c | XOR2 B high, FAx1 B and CI differ | u2_B1=0 u2_B2=0 u4_B=1 u4_C=0 u5_B=1 u5_CI=0 | 363.301 | 361.414 |
| tt_0p45v_m40c | XOR2 B high, FAx1 B and CI differ | u2_B1=0 u2_B2=1 u4_B=0 u4_C=1 u5_B=0 u5_CI=1 | 355.866 | 375.935 |
| tt_0p45v_m40c | XOR2 B high, FAx1 B and CI differ | u2_B1=0 u2_B2=1 u4_B=0 u4_C=1 u5_B=1 u5_CI=0 | 363.464 | 366.574 |
| tt_0p45v_m40c | XOR2 B high, FAx1 B and CI differ | u2_B1=0 u2_B2=1 u4_B=1 u4_C=0 u5_B=0 u5_CI=1 | 355.706 | 377.787 |
| tt_0p45v_m40c | XOR2 B high, FAx1 B and CI differ | u2_B1=0 u2_B2=1 u4_B=1 u4_C=0 u5_B=1 u5_CI=0 | 363.406 | 368.381 |
| tt_0p45v_m40c | XOR2 B high, FAx1 B and CI differ | u2_B1=1 u2_B2=0 u4_B=0 u4_C=1 u5_B=0 u5_CI=1 | 354.739 | 373.623 |
| tt_0p45v_m40c | XOR2 B high, FAx1 B and CI differ | u2_B1=1 u2_B2=0 u4_B=0 u4_C=1 u5_B=1 u5_CI=0 | 362.334 | 364.262 |
| tt_0p45v_m40c | XOR2 B high, FAx1 B and CI differ | u2_B1=1 u2_B2=0 u4_B=1 u4_C=0 u5_B=0 u5_CI=1 | 354.580 | 375.475 |
| tt_0p45v_m40c | XOR2 B high, FAx1 B and CI differ | u2_B1=1 u2_B2=0 u4_B=1 u4_C=0 u5_B=1 u5_CI=0 | 362.282 | 366.069 |
| tt_0p45v_m40c | XOR2 B high, FAx1 B and CI agree | u2_B1=0 u2_B2=0 u4_B=0 u4_C=1 u5_B=0 u5_CI=0 | 301.438 | 298.101 |
| tt_0p45v_m40c | XOR2 B high, FAx1 B and CI agree | u2_B1=0 u2_B2=0 u4_B=0 u4_C=1 u5_B=1 u5_CI=1 | 288.579 | 305.948 |
| tt_0p45v_m40c | XOR2 B high, FAx1 B and CI agree | u2_B1=0 u2_B2=0 u4_B=1 u4_C=0 u5_B=0 u5_CI=0 | 301.003 | 300.531 |
| tt_0p45v_m40c | XOR2 B high, FAx1 B and CI agree | u2_B1=0 u2_B2=0 u4_B=1 u4_C=0 u5_B=1 u5_CI=1 | 288.255 | 308.189 |
| tt_0p45v_m40c | XOR2 B high, FAx1 B and CI agree | u2_B1=0 u2_B2=1 u4_B=0 u4_C=1 u5_B=0 u5_CI=0 | 301.548 | 305.068 |
| tt_0p45v_m40c | XOR2 B high, FAx1 B and CI agree | u2_B1=0 u2_B2=1 u4_B=0 u4_C=1 u5_B=1 u5_CI=1 | 288.689 | 312.911 |
| tt_0p45v_m40c | XOR2 B high, FAx1 B and CI agree | u2_B1=0 u2_B2=1 u4_B=1 u4_C=0 u5_B=0 u5_CI=0 | 301.109 | 307.502 |
| tt_0p45v_m40c | XOR2 B high, FAx1 B and CI agree | u2_B1=0 u2_B2=1 u4_B=1 u4_C=0 u5_B=1 u5_CI=1 | 288.364 | 315.156 |
| tt_0p45v_m40c | XOR2 B high, FAx1 B and CI agree | u2_B1=1 u2_B2=0 u4_B=0 u4_C=1 u5_B=0 u5_CI=0 | 300.421 | 302.756 |
| tt_0p45v_m40c | XOR2 B high, FAx1 B and CI agree | u2_B1=1 u2_B2=0 u4_B=0 u4_C=1 u5_B=1 u5_CI=1 | 287.557 | 310.600 |
| tt_0p45v_m40c | XOR2 B high, FAx1 B and CI agree | u2_B1=1 u2_B2=0 u4_B=1 u4_C=0 u5_B=0 u5_CI=0 | 299.984 | 305.189 |
| tt_0p45v_m40c | XOR2 B high, FAx1 B and CI agree | u2_B1=1 u2_B2=0 u4_B=1 u4_C=0 u5_B=1 u5_CI=1 | 287.239 | 312.844 |
| tt_0p45v_125c | XOR2 B low, FAx1 B and CI differ | u2_B1=0 u2_B2=0 u4_B=0 u4_C=1 u5_B=0 u5_CI=1 | 306.437 | 311.453 |
| tt_0p45v_125c | XOR2 B low, FAx1 B and CI differ | u2_B1=0 u2_B2=0 u4_B=0 u4_C=1 u5_B=1 u5_CI=0 | 299.582 | 317.932 |
| tt_0p45v_125c | XOR2 B low, FAx1 B and CI differ | u2_B1=0 u2_B2=0 u4_B=1 u4_C=0 u5_B=0 u5_CI=1 | 306.708 | 310.091 |
| tt_0p45v_125c | XOR2 B low, FAx1 B and CI differ | u2_B1=0 u2_B2=0 u4_B=1 u4_C=0 u5_B=1 u5_CI=0 | 299.808 | 316.560 |
| tt_0p45v_125c | XOR2 B low, FAx1 B and CI differ | u2_B1=0 u2_B2=1 u4_B=0 u4_C=1 u5_B=0 u5_CI=1 | 306.180 | 318.129 |
| tt_0p45v_125c | XOR2 B low, FAx1 B and CI differ | u2_B1=0 u2_B2=1 u4_B=0 u4_C=1 u5_B=1 u5_CI=0 | 299.325 | 324.608 |
| tt_0p45v_125c | XOR2 B low, FAx1 B and CI differ | u2_B1=0 u2_B2=1 u4_B=1 u4_C=0 u5_B=0 u5_CI=1 | 306.452 | 316.767 |
| tt_0p45v_125c | XOR2 B low, FAx1 B and CI differ | u2_B1=0 u2_B2=1 u4_B=1 u4_C=0 u5_B=1 u5_CI=0 | 299.552 | 323.237 |
| tt_0p45v_125c | XOR2 B low, FAx1 B and CI differ | u2_B1=1 u2_B2=0 u4_B=0 u4_C=1 u5_B=0 u5_CI=1 | 305.111 | 315.714 |
| tt_0p45v_125c | XOR2 B low, FAx1 B and CI differ | u2_B1=1 u2_B2=0 u4_B=0 u4_C=1 u5_B=1 u5_CI=0 | 298.256 | 322.193 |
| tt_0p45v_125c | XOR2 B low, FAx1 B and CI differ | u2_B1=1 u2_B2=0 u4_B=1 u4_C=0 u5_B=0 u5_CI=1 | 305.382 | 314.352 |
| tt_0p45v_125c | XOR2 B low, FAx1 B and CI differ | u2_B1=1 u2_B2=0 u4_B=1 u4_C=0 u5_B=1 u5_CI=0 | 298.482 | 320.822 |
| tt_0p45v_125c | XOR2 B low, FAx1 B and CI agree | u2_B1=0 u2_B2=0 u4_B=0 u4_C=1 u5_B=0 u5_CI=0 | 247.067 | 262.919 |
| tt_0p45v_125c | XOR2 B low, FAx1 B and CI agree | u2_B1=0 u2_B2=0 u4_B=0 u4_C=1 u5_B=1 u5_CI=1 | 257.368 | 251.472 |
| tt_0p45v_125c | XOR2 B low, FAx1 B and CI agree | u2_B1=0 u2_B2=0 u4_B=1 u4_C=0 u5_B=0 u5_CI=0 | 247.726 | 261.379 |
| tt_0p45v_125c | XOR2 B low, FAx1 B and CI agree | u2_B1=0 u2_B2=0 u4_B=1 u4_C=0 u5_B=1 u5_CI=1 | 257.881 | 249.876 |
| tt_0p45v_125c | XOR2 B low, FAx1 B and CI agree | u2_B1=0 u2_B2=1 u4_B=0 u4_C=1 u5_B=0 u5_CI=0 | 246.810 | 269.597 |
| tt_0p45v_125c | XOR2 B low, FAx1 B and CI agree | u2_B1=0 u2_B2=1 u4_B=0 u4_C=1 u5_B=1 u5_CI=1 | 257.111 | 258.150 |
| tt_0p45v_125c | XOR2 B low, FAx1 B and CI agree | u2_B1=0 u2_B2=1 u4_B=1 u4_C=0 u5_B=0 u5_CI=0 | 247.470 | 268.057 |
| tt_0p45v_125c | XOR2 B low, FAx1 B and CI agree | u2_B1=0 u2_B2=1 u4_B=1 u4_C=0 u5_B=1 u5_CI=1 | 257.625 | 256.552 |
| tt_0p45v_125c | XOR2 B low, FAx1 B and CI agree | u2_B1=1 u2_B2=0 u4_B=0 u4_C=1 u5_B=0 u5_CI=0 | 245.741 | 267.182 |
| tt_0p45v_125c | XOR2 B low, FAx1 B and CI agree | u2_B1=1 u2_B2=0 u4_B=0 u4_C=1 u5_B=1 u5_CI=1 | 256.042 | 255.735 |
| tt_0p45v_125c | XOR2 B low, FAx1 B and CI agree | u2_B1=1 u2_B2=0 u4_B=1 u4_C=0 u5_B=0 u5_CI=0 | 246.400 | 265.642 |
| tt_0p45v_125c | XOR2 B low, FAx1 B and CI agree | u2_B1=1 u2_B2=0 u4_B=1 u4_C=0 u5_B=1 u5_CI=1 | 256.555 | 254.137 |
| tt_0p45v_125c | XOR2 B high, FAx1 B and CI differ | u2_B1=0 u2_B2=0 u4_B=0 u4_C=1 u5_B=0 u5_CI=1 | 298.157 | 301.887 |
| tt_0p45v_125c | XOR2 B high, FAx1 B and CI differ | u2_B1=0 u2_B2=0 u4_B=0 u4_C=1 u5_B=1 u5_CI=0 | 304.655 | 294.797 |
| tt_0p45v_125c | XOR2 B high, FAx1 B and CI differ | u2_B1=0 u2_B2=0 u4_B=1 u4_C=0 u5_B=0 u5_CI=1 | 296.916 | 302.248 |
| tt_0p45v_125c | XOR2 B high, FAx1 B and CI differ | u2_B1=0 u2_B2=0 u4_B=1 u4_C=0 u5_B=1 u5_CI=0 | 303.409 | 295.116 |
| tt_0p45v_125c | XOR2 B high, FAx1 B and CI differ | u2_B1=0 u2_B2=1 u4_B=0 u4_C=1 u5_B=0 u5_CI=1 | 298.014 | 308.146 |
| tt_0p45v_125c | XOR2 B high, FAx1 B and CI differ | u2_B1=0 u2_B2=1 u4_B=0 u4_C=1 u5_B=1 u5_CI=0 | 304.513 | 301.053 |
| tt_0p45v_125c | XOR2 B high, FAx1 B and CI differ | u2_B1=0 u2_B2=1 u4_B=1 u4_C=0 u5_B=0 u5_CI=1 | 296.772 | 308.511 |
| tt_0p45v_125c | XOR2 B high, FAx1 B and CI differ | u2_B1=0 u2_B2=1 u4_B=1 u4_C=0 u5_B=1 u5_CI=0 | 303.265 | 301.376 |
| tt_0p45v_125c | XOR2 B high, FAx1 B and CI differ | u2_B1=1 u2_B2=0 u4_B=0 u4_C=1 u5_B=0 u5_CI=1 | 296.817 | 305.817 |
| tt_0p45v_125c | XOR2 B high, FAx1 B and CI differ | u2_B1=1 u2_B2=0 u4_B=0 u4_C=1 u5_B=1 u5_CI=0 | 303.314 | 298.725 |
| tt_0p45v_125c | XOR2 B high, FAx1 B and CI differ | u2_B1=1 u2_B2=0 u4_B=1 u4_C=0 u5_B=0 u5_CI=1 | 295.576 | 306.181 |
| tt_0p45v_125c | XOR2 B high, FAx1 B and CI differ | u2_B1=1 u2_B2=0 u4_B=1 u4_C=0 u5_B=1 u5_CI=0 | 302.068 | 299.046 |
| tt_0p45v_125c | XOR2 B high, FAx1 B and CI agree | u2_B1=0 u2_B2=0 u4_B=0 u4_C=1 u5_B=0 u5_CI=0 | 252.296 | 242.120 |
| tt_0p45v_125c | XOR2 B high, FAx1 B and CI agree | u2_B1=0 u2_B2=0 u4_B=0 u4_C=1 u5_B=1 u5_CI=1 | 238.220 | 249.753 |
| tt_0p45v_125c | XOR2 B high, FAx1 B and CI agree | u2_B1=0 u2_B2=0 u4_B=1 u4_C=0 u5_B=0 u5_CI=0 | 250.869 | 242.872 |
| tt_0p45v_125c | XOR2 B high, FAx1 B and CI agree | u2_B1=0 u2_B2=0 u4_B=1 u4_C=0 u5_B=1 u5_CI=1 | 236.733 | 250.369 |
| tt_0p45v_125c | XOR2 B high, FAx1 B and CI agree | u2_B1=0 u2_B2=1 u4_B=0 u4_C=1 u5_B=0 u5_CI=0 | 252.153 | 248.379 |
| tt_0p45v_125c | XOR2 B high, FAx1 B and CI agree | u2_B1=0 u2_B2=1 u4_B=0 u4_C=1 u5_B=1 u5_CI=1 | 238.077 | 256.014 |
| tt_0p45v_125c | XOR2 B high, FAx1 B and CI agree | u2_B1=0 u2_B2=1 u4_B=1 u4_C=0 u5_B=0 u5_CI=0 | 250.725 | 249.134 |
| tt_0p45v_125c | XOR2 B high, FAx1 B and CI agree | u2_B1=0 u2_B2=1 u4_B=1 u4_C=0 u5_B=1 u5_CI=1 | 236.589 | 256.634 |
| tt_0p45v_125c | XOR2 B high, FAx1 B and CI agree | u2_B1=1 u2_B2=0 u4_B=0 u4_C=1 u5_B=0 u5_CI=0 | 250.955 | 246.050 |
| tt_0p45v_125c | XOR2 B high, FAx1 B and CI agree | u2_B1=1 u2_B2=0 u4_B=0 u4_C=1 u5_B=1 u5_CI=1 | 236.879 | 253.685 |
| tt_0p45v_125c | XOR2 B high, FAx1 B and CI agree | u2_B1=1 u2_B2=0 u4_B=1 u4_C=0 u5_B=0 u5_CI=0 | 249.529 | 246.805 |
| tt_0p45v_125c | XOR2 B high, FAx1 B and CI agree | u2_B1=1 u2_B2=0 u4_B=1 u4_C=0 u5_B=1 u5_CI=1 | 235.393 | 254.304 |

The operating point of 10 cases failed at its corner, and each such part of a case (held, with the input held high, or transient, from its start with the input low) was started from the node voltages of the same part at a warmer temperature, as characterisation starts a point: tt_0p45v_m40c, XOR2 B low, FAx1 B and CI agree, u2_B1=0 u2_B2=0 u4_B=0 u4_C=1 u5_B=1 u5_CI=1 (held from 25 C); tt_0p45v_m40c, XOR2 B low, FAx1 B and CI agree, u2_B1=0 u2_B2=0 u4_B=1 u4_C=0 u5_B=1 u5_CI=1 (held from 25 C); tt_0p45v_m40c, XOR2 B low, FAx1 B and CI agree, u2_B1=0 u2_B2=1 u4_B=0 u4_C=1 u5_B=1 u5_CI=1 (held from 25 C); tt_0p45v_m40c, XOR2 B low, FAx1 B and CI agree, u2_B1=1 u2_B2=0 u4_B=0 u4_C=1 u5_B=1 u5_CI=1 (held from 25 C); tt_0p45v_m40c, XOR2 B low, FAx1 B and CI agree, u2_B1=1 u2_B2=0 u4_B=1 u4_C=0 u5_B=1 u5_CI=1 (held from 25 C); tt_0p45v_m40c, XOR2 B high, FAx1 B and CI agree, u2_B1=0 u2_B2=0 u4_B=0 u4_C=1 u5_B=1 u5_CI=1 (transient from 25 C); tt_0p45v_m40c, XOR2 B high, FAx1 B and CI agree, u2_B1=0 u2_B2=0 u4_B=1 u4_C=0 u5_B=1 u5_CI=1 (transient from 25 C); tt_0p45v_m40c, XOR2 B high, FAx1 B and CI agree, u2_B1=0 u2_B2=1 u4_B=0 u4_C=1 u5_B=1 u5_CI=1 (transient from 25 C); tt_0p45v_m40c, XOR2 B high, FAx1 B and CI agree, u2_B1=0 u2_B2=1 u4_B=1 u4_C=0 u5_B=1 u5_CI=1 (transient from 25 C); tt_0p45v_m40c, XOR2 B high, FAx1 B and CI agree, u2_B1=1 u2_B2=0 u4_B=1 u4_C=0 u5_B=1 u5_CI=1 (transient from 25 C).

## Sources

Each cell's surfaces come from `build/surfaces/` where it holds them, and from the committed baseline otherwise. An input that differs is one of the seven cache-key inputs of the run that made the surfaces, against this machine's.

| cell | process | source | run | commit | inputs that differ from this machine |
|---|---|---|---|---|---|
| BUFx2_ASAP7_75t_R | ff | baseline `baselines/full/ff/R/BUFx2_ASAP7_75t_R.npz` | full on ff at 2d8d10c59edc, 2026-12-21 05:40 UTC | 2d8d10c59edc | deck, measure |
| BUFx2_ASAP7_75t_R | ss | baseline `baselines/full/ss/R/BUFx2_ASAP7_75t_R.npz` | full on ss at 2d8d10c59edc, 2026-12-21 05:29 UTC | 2d8d10c59edc | deck, measure |
| BUFx2_ASAP7_75t_R | tt | baseline `baselines/full/tt/R/BUFx2_ASAP7_75t_R.npz` | full on tt at 2d8d10c59edc, 2026-12-21 05:16 UTC | 2d8d10c59edc | deck, measure |
| AOI22xp5_ASAP7_75t_L | ff | baseline `baselines/full/ff/L/AOI22xp5_ASAP7_75t_L.npz` | full AOI22 family on ff at 7209d7b, 2026-12-21 | 7209d7bb42ba | deck, measure |
| AOI22xp5_ASAP7_75t_L | ss | baseline `baselines/full/ss/L/AOI22xp5_ASAP7_75t_L.npz` | full AOI22 family on ss at 7209d7b, 2026-12-21 | 7209d7bb42ba | deck, measure |
| AOI22xp5_ASAP7_75t_L | tt | baseline `baselines/full/tt/L/AOI22xp5_ASAP7_75t_L.npz` | full AOI22 family on tt at 7209d7b, 2026-12-21 | 7209d7bb42ba | deck, measure |
| XOR2xp5_ASAP7_75t_SL | ff | baseline `baselines/full/ff/SL/XOR2xp5_ASAP7_75t_SL.npz` | full XOR2xp5 SL, MAJIxp5 R and XOR2x1 L on ff at 668baaa, 2026-12-21 | 668baaa1aeb1 | deck, measure |
| XOR2xp5_ASAP7_75t_SL | ss | baseline `baselines/full/ss/SL/XOR2xp5_ASAP7_75t_SL.npz` | full XOR2xp5 SL and MAJIxp5 R on ss at 668baaa, 2026-12-21 | 668baaa1aeb1 | deck, measure |
| XOR2xp5_ASAP7_75t_SL | tt | baseline `baselines/full/tt/SL/XOR2xp5_ASAP7_75t_SL.npz` | full XOR2xp5 SL and MAJIxp5 R on tt at 668baaa, 2026-12-21 | 668baaa1aeb1 | deck, measure |
| MAJIxp5_ASAP7_75t_R | ff | baseline `baselines/full/ff/R/MAJIxp5_ASAP7_75t_R.npz` | full XOR2xp5 SL, MAJIxp5 R and XOR2x1 L on ff at 668baaa, 2026-12-21 | 668baaa1aeb1 | deck, measure |
| MAJIxp5_ASAP7_75t_R | ss | baseline `baselines/full/ss/R/MAJIxp5_ASAP7_75t_R.npz` | full XOR2xp5 SL and MAJIxp5 R on ss at 668baaa, 2026-12-21 | 668baaa1aeb1 | deck, measure |
| MAJIxp5_ASAP7_75t_R | tt | baseline `baselines/full/tt/R/MAJIxp5_ASAP7_75t_R.npz` | full XOR2xp5 SL and MAJIxp5 R on tt at 668baaa, 2026-12-21 | 668baaa1aeb1 | deck, measure |
| BUFx2_ASAP7_75t_SL | ff | baseline `baselines/full/ff/SL/BUFx2_ASAP7_75t_SL.npz` | full on ff at 2d8d10c59edc, 2026-12-21 05:40 UTC | 2d8d10c59edc | deck, measure |
| BUFx2_ASAP7_75t_SL | ss | baseline `baselines/full/ss/SL/BUFx2_ASAP7_75t_SL.npz` | full on ss at 2d8d10c59edc, 2026-12-21 05:29 UTC | 2d8d10c59edc | deck, measure |
| BUFx2_ASAP7_75t_SL | tt | baseline `baselines/full/tt/SL/BUFx2_ASAP7_75t_SL.npz` | full on tt at 2d8d10c59edc, 2026-12-21 05:16 UTC | 2d8d10c59edc | deck, measure |
| FAx1_ASAP7_75t_L | ff | none | - | - | - |
| FAx1_ASAP7_75t_L | ss | none | - | - | - |
| FAx1_ASAP7_75t_L | tt | baseline `baselines/full/tt/L/FAx1_ASAP7_75t_L.npz` | full job FAx1 L on TT at b18d522 | b18d5221caa1 | none |

