# Temperature-inversion map of the default set, tt

Made by `cornerwatch inversion` from the make run of commit 10e6c2e on 8 cores (2026-12-20). Each arc and output edge is sampled at 20 ps and the kit cell's fourth load index from 0.30 to 0.90 V at -40 C and 125 C, with a 1 ps maximum step and reltol 0.0001. g(V) = delay(125 C) - delay(-40 C). The line root comes from brentq on the line's spline, refined until |g| at the root over its slope is under 5 mV; the bisection root from ngspice, halving to 2 mV. The step check reruns the bisection root at 0.5 ps and reltol 1e-05, and gives the change of g over the slope (limit 5 mV). Where the finer run finds no operating point, every node of its transient's operating point is held at the standard run's converged voltages (.ic), and the status says so. The 4-D roots come from the characterised surfaces, which cover 0.40 to 0.90 V only, at the fourth, the smallest and the largest load index.

| flavour | family | cell | arc | edge | load (fF) | line root (V) | bisection root (V) | difference (mV) | slope (ps/mV) | refine (mV) | step check (mV) | 4-D root (V) | 4-D at smallest load | 4-D at largest load | status |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| R | buffer | BUFx2_ASAP7_75t_R | A->Y | rise | 11.52 | 0.5437 | 0.5430 | 0.7 | 0.1086 | 0.01 | 0.03 | 0.542 | 0.590 | 0.530 | in the map |
| R | buffer | BUFx2_ASAP7_75t_R | A->Y | fall | 11.52 | 0.5327 | 0.5320 | 0.6 | 0.0967 | 0.06 | 0.04 | 0.531 | 0.572 | 0.514 | in the map |
| R | majority | MAJIxp5_ASAP7_75t_R | B->Y | rise | 2.88 | 0.5638 | 0.5635 | 0.3 | 0.0889 | 0.54 | 0.02 | 0.565 | 0.602 | 0.552 | in the map (the step check's operating point at reltol 1e-05 failed, so its transient started from the standard run's node voltages) |
| R | majority | MAJIxp5_ASAP7_75t_R | B->Y | fall | 2.88 | 0.5251 | 0.5247 | 0.4 | 0.0609 | 4.17 | 0.03 | 0.527 | 0.557 | 0.524 | in the map (the step check's operating point at reltol 1e-05 failed, so its transient started from the standard run's node voltages) |
| R | majority | MAJIxp5_ASAP7_75t_R | C->Y | rise | 2.88 | 0.5623 | 0.5617 | 0.6 | 0.0904 | 1.27 | 0.01 | 0.563 | 0.611 | 0.552 | in the map (step check at 0.5622 V, where the root's own run failed; the step check's operating point at reltol 1e-05 failed, so its transient started from the standard run's node voltages) |
| R | majority | MAJIxp5_ASAP7_75t_R | C->Y | fall | 2.88 | 0.5364 | 0.5359 | 0.5 | 0.0485 | 3.18 | 0.05 | 0.535 | 0.606 | 0.521 | in the map (the step check's operating point at reltol 1e-05 failed, so its transient started from the standard run's node voltages) |
| R | majority | MAJIxp5_ASAP7_75t_R | A->Y | rise | 2.88 | 0.5700 | 0.5695 | 0.5 | 0.0755 | 0.02 | 0.03 | 0.571 | 0.639 | 0.552 | in the map |
| R | majority | MAJIxp5_ASAP7_75t_R | A->Y | fall | 2.88 | 0.5365 | 0.5367 | 0.2 | 0.0490 | 0.07 | 0.04 | 0.536 | 0.625 | 0.521 | in the map |
| R | mapping | INVx1_ASAP7_75t_R | A->Y | rise | 5.76 | 0.5479 | 0.5477 | 0.2 | 0.0784 | 0.00 | 0.04 | 0.549 | 0.749 | 0.531 | in the map |
| R | mapping | INVx1_ASAP7_75t_R | A->Y | fall | 5.76 | 0.5318 | 0.5320 | 0.3 | 0.0429 | 0.11 | 0.05 | 0.534 | 0.721 | 0.513 | in the map |
| R | mapping | NAND2xp5_ASAP7_75t_R | A->Y | rise | 2.88 | 0.5517 | 0.5523 | 0.7 | 0.0606 | 0.01 | 0.05 | 0.552 | 0.674 | 0.532 | in the map |
| R | mapping | NAND2xp5_ASAP7_75t_R | A->Y | fall | 2.88 | 0.5455 | 0.5461 | 0.6 | 0.0404 | 0.01 | 0.02 | 0.546 | 0.745 | 0.523 | in the map |
| R | mapping | NAND2xp5_ASAP7_75t_R | B->Y | rise | 2.88 | 0.5530 | 0.5523 | 0.7 | 0.0590 | 0.01 | 0.05 | 0.553 | 0.720 | 0.533 | in the map |
| R | mapping | NAND2xp5_ASAP7_75t_R | B->Y | fall | 2.88 | 0.5445 | 0.5445 | 0.0 | 0.0414 | 0.02 | 0.05 | 0.545 | 0.718 | 0.523 | in the map |
| L | aoi22 | AOI22xp5_ASAP7_75t_L | A1->Y | rise | 2.88 | 0.5179 | 0.5180 | 0.1 | 0.0599 | 0.44 | 0.01 | 0.515 | 0.596 | 0.494 | in the map |
| L | aoi22 | AOI22xp5_ASAP7_75t_L | A1->Y | fall | 2.88 | 0.4884 | 0.4883 | 0.1 | 0.0307 | 0.09 | 0.02 | 0.485 | 0.599 | 0.462 | in the map (the step check's operating point at reltol 1e-05 failed, so its transient started from the standard run's node voltages) |
| L | aoi22 | AOI22xp5_ASAP7_75t_L | A2->Y | rise | 2.88 | 0.5176 | 0.5180 | 0.4 | 0.0600 | 0.46 | 0.02 | 0.517 | 0.614 | 0.493 | in the map |
| L | aoi22 | AOI22xp5_ASAP7_75t_L | A2->Y | fall | 2.88 | 0.4812 | 0.4805 | 0.8 | 0.0345 | 0.11 | 0.07 | 0.480 | 0.579 | 0.461 | in the map |
| L | aoi22 | AOI22xp5_ASAP7_75t_L | B2->Y | rise | 2.88 | 0.5184 | 0.5180 | 0.4 | 0.0601 | 0.02 | 0.04 | 0.524 | 0.593 | 0.498 | in the map |
| L | aoi22 | AOI22xp5_ASAP7_75t_L | B2->Y | fall | 2.88 | 0.4738 | 0.4742 | 0.4 | 0.0395 | 0.08 | 0.02 | 0.487 | 0.551 | 0.459 | in the map |
| L | aoi22 | AOI22xp5_ASAP7_75t_L | B1->Y | rise | 2.88 | 0.5189 | 0.5195 | 0.6 | 0.0600 | 0.02 | 0.05 | 0.517 | 0.621 | 0.494 | in the map |
| L | aoi22 | AOI22xp5_ASAP7_75t_L | B1->Y | fall | 2.88 | 0.4804 | 0.4805 | 0.1 | 0.0354 | 0.14 | 0.05 | 0.480 | 0.588 | 0.461 | in the map |
| L | buffer | BUFx2_ASAP7_75t_L | A->Y | rise | 11.52 | 0.4890 | 0.4883 | 0.7 | 0.0871 | 0.03 | 0.05 | 0.492 | 0.549 | 0.475 | in the map |
| L | buffer | BUFx2_ASAP7_75t_L | A->Y | fall | 11.52 | 0.4794 | 0.4789 | 0.5 | 0.0718 | 0.08 | 0.06 | 0.482 | 0.531 | 0.458 | in the map |
| L | mapping | INVx1_ASAP7_75t_L | A->Y | rise | 5.76 | 0.4964 | 0.4961 | 0.3 | 0.0612 | 0.02 | 0.05 | 0.497 | 0.669 | 0.474 | in the map |
| L | mapping | INVx1_ASAP7_75t_L | A->Y | fall | 5.76 | 0.4779 | 0.4773 | 0.6 | 0.0307 | 0.14 | 0.06 | 0.478 | 0.660 | 0.452 | in the map |
| L | mapping | NAND2xp5_ASAP7_75t_L | A->Y | rise | 2.88 | 0.5036 | 0.5039 | 0.3 | 0.0452 | 0.00 | 0.06 | 0.504 | 0.649 | 0.474 | in the map |
| L | mapping | NAND2xp5_ASAP7_75t_L | A->Y | fall | 2.88 | 0.5007 | 0.5008 | 0.1 | 0.0257 | 0.01 | 0.00 | 0.500 | 0.710 | 0.460 | in the map |
| L | mapping | NAND2xp5_ASAP7_75t_L | B->Y | rise | 2.88 | 0.5037 | 0.5039 | 0.2 | 0.0448 | 0.01 | 0.07 | 0.506 | 0.637 | 0.475 | in the map |
| L | mapping | NAND2xp5_ASAP7_75t_L | B->Y | fall | 2.88 | 0.4923 | 0.4930 | 0.7 | 0.0288 | 0.06 | 0.06 | 0.494 | 0.637 | 0.459 | in the map |
| SL | buffer | BUFx2_ASAP7_75t_SL | A->Y | rise | 11.52 | 0.4299 | 0.4305 | 0.6 | 0.0745 | 0.04 | 0.04 | 0.429 | 0.490 | 0.408 | in the map |
| SL | buffer | BUFx2_ASAP7_75t_SL | A->Y | fall | 11.52 | 0.4237 | 0.4242 | 0.5 | 0.0590 | 0.08 | 0.08 | 0.424 | 0.484 | none | in the map |
| SL | mapping | INVx1_ASAP7_75t_SL | A->Y | rise | 5.76 | 0.4406 | 0.4398 | 0.7 | 0.0500 | 0.04 | 0.06 | 0.441 | 0.579 | 0.411 | in the map |
| SL | mapping | INVx1_ASAP7_75t_SL | A->Y | fall | 5.76 | 0.4267 | 0.4273 | 0.7 | 0.0243 | 0.14 | 0.08 | 0.427 | 0.568 | none | in the map |
| SL | mapping | NAND2xp5_ASAP7_75t_SL | A->Y | rise | 2.88 | 0.4521 | 0.4523 | 0.3 | 0.0362 | 0.01 | 0.08 | 0.454 | 0.567 | 0.415 | in the map |
| SL | mapping | NAND2xp5_ASAP7_75t_SL | A->Y | fall | 2.88 | 0.4546 | 0.4539 | 0.7 | 0.0195 | 0.05 | 0.04 | 0.458 | 0.619 | none | in the map |
| SL | mapping | NAND2xp5_ASAP7_75t_SL | B->Y | rise | 2.88 | 0.4510 | 0.4508 | 0.2 | 0.0365 | 0.00 | 0.07 | 0.453 | 0.582 | 0.412 | in the map |
| SL | mapping | NAND2xp5_ASAP7_75t_SL | B->Y | fall | 2.88 | 0.4392 | 0.4398 | 0.7 | 0.0232 | 0.02 | 0.09 | 0.444 | 0.578 | none | in the map |
| SL | xor2 | XOR2xp5_ASAP7_75t_SL | A->Y:pos | rise | 2.88 | 0.4430 | 0.4430 | 0.1 | 0.0726 | 0.01 | 0.02 | 0.444 | 0.477 | 0.427 | in the map |
| SL | xor2 | XOR2xp5_ASAP7_75t_SL | A->Y:pos | fall | 2.88 | 0.4668 | 0.4664 | 0.4 | 0.0309 | 0.17 | 0.05 | 0.466 | 0.521 | 0.406 | in the map |
| SL | xor2 | XOR2xp5_ASAP7_75t_SL | A->Y:neg | rise | 2.88 | 0.4695 | 0.4695 | 0.0 | 0.0472 | 0.05 | 0.03 | 0.470 | 0.562 | 0.432 | in the map |
| SL | xor2 | XOR2xp5_ASAP7_75t_SL | A->Y:neg | fall | 2.88 | 0.4488 | 0.4492 | 0.4 | 0.0221 | 0.00 | 0.06 | 0.451 | 0.570 | none | in the map |
| SL | xor2 | XOR2xp5_ASAP7_75t_SL | B->Y:pos | rise | 2.88 | 0.4460 | 0.4461 | 0.1 | 0.0713 | 0.01 | 0.02 | 0.446 | 0.478 | 0.428 | in the map |
| SL | xor2 | XOR2xp5_ASAP7_75t_SL | B->Y:pos | fall | 2.88 | 0.4506 | 0.4508 | 0.2 | 0.0350 | 0.00 | 0.09 | 0.451 | 0.501 | 0.402 | in the map |
| SL | xor2 | XOR2xp5_ASAP7_75t_SL | B->Y:neg | rise | 2.88 | 0.4662 | 0.4664 | 0.2 | 0.0489 | 0.07 | 0.03 | 0.466 | 0.558 | 0.432 | in the map |
| SL | xor2 | XOR2xp5_ASAP7_75t_SL | B->Y:neg | fall | 2.88 | 0.4361 | 0.4367 | 0.7 | 0.0257 | 0.03 | 0.09 | 0.433 | 0.539 | none | in the map |

## Largest agreement error per flavour

| flavour | largest (mV) |
|---|---|
| R | 0.7 |
| L | 0.8 |
| SL | 0.7 |

## Sign of the temperature coefficient at each corner supply

+ : delay grows with temperature; - : inverted, delay falls as temperature rises. From the line.

| cell | arc | edge | 0.45 V | 0.63 V | 0.70 V | 0.77 V |
|---|---|---|---|---|---|---|
| BUFx2 | A->Y | rise | R - L - SL + (flavours disagree) | R + L + SL + | R + L + SL + | R + L + SL + |
| BUFx2 | A->Y | fall | R - L - SL + (flavours disagree) | R + L + SL + | R + L + SL + | R + L + SL + |
| INVx1 | A->Y | rise | R - L - SL + (flavours disagree) | R + L + SL + | R + L + SL + | R + L + SL + |
| INVx1 | A->Y | fall | R - L - SL + (flavours disagree) | R + L + SL + | R + L + SL + | R + L + SL + |
| NAND2xp5 | A->Y | rise | R - L - SL - | R + L + SL + | R + L + SL + | R + L + SL + |
| NAND2xp5 | A->Y | fall | R - L - SL - | R + L + SL + | R + L + SL + | R + L + SL + |
| NAND2xp5 | B->Y | rise | R - L - SL - | R + L + SL + | R + L + SL + | R + L + SL + |
| NAND2xp5 | B->Y | fall | R - L - SL + (flavours disagree) | R + L + SL + | R + L + SL + | R + L + SL + |
| MAJIxp5 | B->Y | rise | R - | R + | R + | R + |
| MAJIxp5 | B->Y | fall | R - | R + | R + | R + |
| MAJIxp5 | C->Y | rise | R - | R + | R + | R + |
| MAJIxp5 | C->Y | fall | R - | R + | R + | R + |
| MAJIxp5 | A->Y | rise | R - | R + | R + | R + |
| MAJIxp5 | A->Y | fall | R - | R + | R + | R + |
| AOI22xp5 | A1->Y | rise | L - | L + | L + | L + |
| AOI22xp5 | A1->Y | fall | L - | L + | L + | L + |
| AOI22xp5 | A2->Y | rise | L - | L + | L + | L + |
| AOI22xp5 | A2->Y | fall | L - | L + | L + | L + |
| AOI22xp5 | B2->Y | rise | L - | L + | L + | L + |
| AOI22xp5 | B2->Y | fall | L - | L + | L + | L + |
| AOI22xp5 | B1->Y | rise | L - | L + | L + | L + |
| AOI22xp5 | B1->Y | fall | L - | L + | L + | L + |
| XOR2xp5 | A->Y:pos | rise | SL + | SL + | SL + | SL + |
| XOR2xp5 | A->Y:pos | fall | SL - | SL + | SL + | SL + |
| XOR2xp5 | A->Y:neg | rise | SL - | SL + | SL + | SL + |
| XOR2xp5 | A->Y:neg | fall | SL + | SL + | SL + | SL + |
| XOR2xp5 | B->Y:pos | rise | SL + | SL + | SL + | SL + |
| XOR2xp5 | B->Y:pos | fall | SL - | SL + | SL + | SL + |
| XOR2xp5 | B->Y:neg | rise | SL - | SL + | SL + | SL + |
| XOR2xp5 | B->Y:neg | fall | SL + | SL + | SL + | SL + |

## Linear derate from tt_0p70v_25c

One supply and one temperature factor, each the 4-D surface's relative slope at 0.70 V and 25 C, against the line's ngspice delays at 0.45 V.

| cell | arc | edge | delay at 0.45 V, -40 C (ps) | derated | error | delay at 0.45 V, 125 C (ps) | derated | error |
|---|---|---|---|---|---|---|---|---|
| BUFx2_ASAP7_75t_R | A->Y | rise | 128.77 | 60.92 | -52.7 % | 98.79 | 69.68 | -29.5 % |
| BUFx2_ASAP7_75t_R | A->Y | fall | 119.75 | 59.22 | -50.5 % | 97.50 | 66.20 | -32.1 % |
| INVx1_ASAP7_75t_R | A->Y | rise | 94.52 | 44.45 | -53.0 % | 70.72 | 50.60 | -28.5 % |
| INVx1_ASAP7_75t_R | A->Y | fall | 69.66 | 37.67 | -45.9 % | 59.71 | 40.64 | -31.9 % |
| NAND2xp5_ASAP7_75t_R | A->Y | rise | 79.46 | 38.65 | -51.4 % | 59.79 | 43.52 | -27.2 % |
| NAND2xp5_ASAP7_75t_R | A->Y | fall | 75.57 | 38.22 | -49.4 % | 62.90 | 41.40 | -34.2 % |
| NAND2xp5_ASAP7_75t_R | B->Y | rise | 78.68 | 37.72 | -52.1 % | 58.94 | 42.74 | -27.5 % |
| NAND2xp5_ASAP7_75t_R | B->Y | fall | 75.36 | 37.77 | -49.9 % | 62.49 | 41.10 | -34.2 % |
| MAJIxp5_ASAP7_75t_R | B->Y | rise | 124.78 | 56.95 | -54.4 % | 90.00 | 64.82 | -28.0 % |
| MAJIxp5_ASAP7_75t_R | B->Y | fall | 85.88 | 43.59 | -49.2 % | 73.29 | 47.78 | -34.8 % |
| MAJIxp5_ASAP7_75t_R | C->Y | rise | 118.98 | 54.88 | -53.9 % | 86.49 | 62.70 | -27.5 % |
| MAJIxp5_ASAP7_75t_R | C->Y | fall | 82.78 | 42.83 | -48.3 % | 69.78 | 46.68 | -33.1 % |
| MAJIxp5_ASAP7_75t_R | A->Y | rise | 116.50 | 53.44 | -54.1 % | 83.18 | 59.84 | -28.1 % |
| MAJIxp5_ASAP7_75t_R | A->Y | fall | 80.38 | 41.14 | -48.8 % | 67.55 | 44.53 | -34.1 % |
| BUFx2_ASAP7_75t_L | A->Y | rise | 70.46 | 45.76 | -35.1 % | 65.50 | 52.39 | -20.0 % |
| BUFx2_ASAP7_75t_L | A->Y | fall | 65.31 | 44.40 | -32.0 % | 62.46 | 49.17 | -21.3 % |
| INVx1_ASAP7_75t_L | A->Y | rise | 52.64 | 33.60 | -36.2 % | 48.16 | 38.63 | -19.8 % |
| INVx1_ASAP7_75t_L | A->Y | fall | 39.62 | 28.62 | -27.8 % | 38.49 | 31.22 | -18.9 % |
| NAND2xp5_ASAP7_75t_L | A->Y | rise | 45.20 | 29.52 | -34.7 % | 41.13 | 33.20 | -19.3 % |
| NAND2xp5_ASAP7_75t_L | A->Y | fall | 40.06 | 27.37 | -31.7 % | 37.96 | 29.61 | -22.0 % |
| NAND2xp5_ASAP7_75t_L | B->Y | rise | 44.42 | 28.52 | -35.8 % | 40.36 | 32.28 | -20.0 % |
| NAND2xp5_ASAP7_75t_L | B->Y | fall | 39.99 | 27.42 | -31.4 % | 38.15 | 29.85 | -21.8 % |
| AOI22xp5_ASAP7_75t_L | A1->Y | rise | 63.53 | 39.47 | -37.9 % | 55.95 | 45.27 | -19.1 % |
| AOI22xp5_ASAP7_75t_L | A1->Y | fall | 42.54 | 29.50 | -30.7 % | 40.82 | 31.97 | -21.7 % |
| AOI22xp5_ASAP7_75t_L | A2->Y | rise | 63.00 | 38.68 | -38.6 % | 55.44 | 44.67 | -19.4 % |
| AOI22xp5_ASAP7_75t_L | A2->Y | fall | 42.93 | 29.94 | -30.3 % | 41.45 | 32.75 | -21.0 % |
| AOI22xp5_ASAP7_75t_L | B2->Y | rise | 62.40 | 38.33 | -38.6 % | 54.70 | 43.44 | -20.6 % |
| AOI22xp5_ASAP7_75t_L | B2->Y | fall | 41.28 | 28.82 | -30.2 % | 40.07 | 31.53 | -21.3 % |
| AOI22xp5_ASAP7_75t_L | B1->Y | rise | 63.17 | 39.01 | -38.2 % | 55.42 | 44.36 | -20.0 % |
| AOI22xp5_ASAP7_75t_L | B1->Y | fall | 41.04 | 28.22 | -31.2 % | 39.58 | 30.92 | -21.9 % |
| BUFx2_ASAP7_75t_SL | A->Y | rise | 47.32 | 36.09 | -23.7 % | 48.59 | 41.70 | -14.2 % |
| BUFx2_ASAP7_75t_SL | A->Y | fall | 44.79 | 35.33 | -21.1 % | 46.03 | 39.48 | -14.2 % |
| INVx1_ASAP7_75t_SL | A->Y | rise | 35.50 | 27.07 | -23.8 % | 35.94 | 30.87 | -14.1 % |
| INVx1_ASAP7_75t_SL | A->Y | fall | 28.37 | 23.28 | -17.9 % | 28.84 | 25.14 | -12.8 % |
| NAND2xp5_ASAP7_75t_SL | A->Y | rise | 30.90 | 23.77 | -23.1 % | 30.82 | 26.88 | -12.8 % |
| NAND2xp5_ASAP7_75t_SL | A->Y | fall | 26.78 | 20.96 | -21.7 % | 26.69 | 22.87 | -14.3 % |
| NAND2xp5_ASAP7_75t_SL | B->Y | rise | 30.21 | 23.25 | -23.0 % | 30.18 | 26.18 | -13.3 % |
| NAND2xp5_ASAP7_75t_SL | B->Y | fall | 27.28 | 21.81 | -20.0 % | 27.51 | 23.64 | -14.1 % |
| XOR2xp5_ASAP7_75t_SL | A->Y:pos | rise | 48.86 | 36.16 | -26.0 % | 49.34 | 42.22 | -14.4 % |
| XOR2xp5_ASAP7_75t_SL | A->Y:pos | fall | 34.23 | 25.65 | -25.0 % | 33.64 | 28.96 | -13.9 % |
| XOR2xp5_ASAP7_75t_SL | A->Y:neg | rise | 40.27 | 29.13 | -27.7 % | 39.21 | 33.58 | -14.3 % |
| XOR2xp5_ASAP7_75t_SL | A->Y:neg | fall | 28.24 | 22.04 | -22.0 % | 28.27 | 24.29 | -14.0 % |
| XOR2xp5_ASAP7_75t_SL | B->Y:pos | rise | 48.17 | 35.48 | -26.3 % | 48.45 | 41.53 | -14.3 % |
| XOR2xp5_ASAP7_75t_SL | B->Y:pos | fall | 33.73 | 26.07 | -22.7 % | 33.71 | 29.14 | -13.6 % |
| XOR2xp5_ASAP7_75t_SL | B->Y:neg | rise | 39.73 | 28.83 | -27.4 % | 38.83 | 33.25 | -14.4 % |
| XOR2xp5_ASAP7_75t_SL | B->Y:neg | fall | 29.14 | 23.34 | -19.9 % | 29.46 | 25.30 | -14.1 % |
