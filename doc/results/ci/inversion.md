# Temperature-inversion map of the ci set, tt

Made by `cornerwatch inversion` from the clean-clone .ci/run of commit 1058100 on 2 cores (taskset -c 0,1), 2026-12-20. Each arc and output edge is sampled at 20 ps and the kit cell's fourth load index from 0.30 to 0.90 V at -40 C and 125 C, with a 1 ps maximum step and reltol 0.0001. g(V) = delay(125 C) - delay(-40 C). The line root comes from brentq on the line's spline, refined until |g| at the root over its slope is under 5 mV; the bisection root from ngspice, halving to 2 mV. The step check reruns the bisection root at 0.5 ps and reltol 1e-05, and gives the change of g over the slope (limit 5 mV). Where the finer run finds no operating point, every node of its transient's operating point is held at the standard run's converged voltages (.ic), and the status says so. The 4-D roots come from the characterised surfaces, which cover 0.40 to 0.90 V only, at the fourth, the smallest and the largest load index.

| flavour | family | cell | arc | edge | load (fF) | line root (V) | bisection root (V) | difference (mV) | slope (ps/mV) | refine (mV) | step check (mV) | 4-D root (V) | 4-D at smallest load | 4-D at largest load | status |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| R | buffer | BUFx2_ASAP7_75t_R | A->Y | rise | 11.52 | 0.5437 | 0.5430 | 0.7 | 0.1086 | 0.01 | 0.03 | 0.545 | 0.583 | 0.531 | in the map |
| R | buffer | BUFx2_ASAP7_75t_R | A->Y | fall | 11.52 | 0.5327 | 0.5320 | 0.6 | 0.0967 | 0.06 | 0.04 | 0.536 | 0.568 | 0.515 | in the map |
| R | majority | MAJIxp5_ASAP7_75t_R | B->Y | rise | 2.88 | 0.5638 | 0.5635 | 0.3 | 0.0889 | 0.54 | 0.02 | 0.567 | 0.612 | 0.552 | in the map (the step check's operating point at reltol 1e-05 failed, so its transient started from the standard run's node voltages) |
| R | majority | MAJIxp5_ASAP7_75t_R | B->Y | fall | 2.88 | 0.5251 | 0.5247 | 0.4 | 0.0609 | 4.17 | 0.03 | 0.525 | 0.578 | 0.522 | in the map (the step check's operating point at reltol 1e-05 failed, so its transient started from the standard run's node voltages) |
| R | majority | MAJIxp5_ASAP7_75t_R | C->Y | rise | 2.88 | 0.5623 | 0.5617 | 0.6 | 0.0904 | 1.27 | 0.01 | 0.564 | 0.599 | 0.551 | in the map (step check at 0.5622 V, where the root's own run failed; the step check's operating point at reltol 1e-05 failed, so its transient started from the standard run's node voltages) |
| R | majority | MAJIxp5_ASAP7_75t_R | C->Y | fall | 2.88 | 0.5364 | 0.5359 | 0.5 | 0.0485 | 3.18 | 0.05 | 0.536 | 0.579 | 0.523 | in the map (the step check's operating point at reltol 1e-05 failed, so its transient started from the standard run's node voltages) |
| R | majority | MAJIxp5_ASAP7_75t_R | A->Y | rise | 2.88 | 0.5700 | 0.5695 | 0.5 | 0.0755 | 0.02 | 0.03 | 0.572 | 0.642 | 0.555 | in the map |
| R | majority | MAJIxp5_ASAP7_75t_R | A->Y | fall | 2.88 | 0.5365 | 0.5367 | 0.2 | 0.0490 | 0.07 | 0.04 | 0.541 | 0.612 | 0.523 | in the map |
| R | mapping | INVx1_ASAP7_75t_R | A->Y | rise | 5.76 | 0.5479 | 0.5477 | 0.2 | 0.0784 | 0.00 | 0.04 | 0.551 | 0.724 | 0.531 | in the map |
| R | mapping | INVx1_ASAP7_75t_R | A->Y | fall | 5.76 | 0.5318 | 0.5320 | 0.3 | 0.0429 | 0.11 | 0.05 | 0.532 | 0.697 | 0.511 | in the map |
| R | mapping | NAND2xp5_ASAP7_75t_R | A->Y | rise | 2.88 | 0.5517 | 0.5523 | 0.7 | 0.0606 | 0.01 | 0.05 | 0.550 | 0.688 | 0.533 | in the map |
| R | mapping | NAND2xp5_ASAP7_75t_R | A->Y | fall | 2.88 | 0.5455 | 0.5461 | 0.6 | 0.0404 | 0.01 | 0.02 | 0.541 | 0.740 | 0.523 | in the map |
| R | mapping | NAND2xp5_ASAP7_75t_R | B->Y | rise | 2.88 | 0.5530 | 0.5523 | 0.7 | 0.0590 | 0.01 | 0.05 | 0.552 | 0.724 | 0.531 | in the map |
| R | mapping | NAND2xp5_ASAP7_75t_R | B->Y | fall | 2.88 | 0.5445 | 0.5445 | 0.0 | 0.0414 | 0.02 | 0.05 | 0.544 | 0.731 | 0.519 | in the map |
| L | aoi22 | AOI22xp5_ASAP7_75t_L | A1->Y | rise | 2.88 | 0.5179 | 0.5180 | 0.1 | 0.0599 | 0.44 | 0.01 | 0.516 | 0.605 | 0.495 | in the map |
| L | aoi22 | AOI22xp5_ASAP7_75t_L | A1->Y | fall | 2.88 | 0.4884 | 0.4883 | 0.1 | 0.0307 | 0.09 | 0.02 | 0.486 | 0.621 | 0.461 | in the map (the step check's operating point at reltol 1e-05 failed, so its transient started from the standard run's node voltages) |
| L | aoi22 | AOI22xp5_ASAP7_75t_L | A2->Y | rise | 2.88 | 0.5176 | 0.5180 | 0.4 | 0.0600 | 0.46 | 0.02 | 0.516 | 0.615 | 0.497 | in the map |
| L | aoi22 | AOI22xp5_ASAP7_75t_L | A2->Y | fall | 2.88 | 0.4812 | 0.4805 | 0.8 | 0.0345 | 0.11 | 0.07 | 0.480 | 0.582 | 0.462 | in the map |
| L | aoi22 | AOI22xp5_ASAP7_75t_L | B2->Y | rise | 2.88 | 0.5184 | 0.5180 | 0.4 | 0.0601 | 0.02 | 0.04 | 0.518 | 0.580 | 0.492 | in the map |
| L | aoi22 | AOI22xp5_ASAP7_75t_L | B2->Y | fall | 2.88 | 0.4738 | 0.4742 | 0.4 | 0.0395 | 0.08 | 0.02 | 0.482 | 0.544 | 0.458 | in the map |
| L | aoi22 | AOI22xp5_ASAP7_75t_L | B1->Y | rise | 2.88 | 0.5189 | 0.5195 | 0.6 | 0.0600 | 0.02 | 0.05 | 0.519 | 0.620 | 0.496 | in the map |
| L | aoi22 | AOI22xp5_ASAP7_75t_L | B1->Y | fall | 2.88 | 0.4804 | 0.4805 | 0.1 | 0.0354 | 0.14 | 0.05 | 0.482 | 0.598 | 0.464 | in the map |
| L | buffer | BUFx2_ASAP7_75t_L | A->Y | rise | 11.52 | 0.4890 | 0.4883 | 0.7 | 0.0871 | 0.03 | 0.05 | 0.488 | 0.550 | 0.475 | in the map |
| L | buffer | BUFx2_ASAP7_75t_L | A->Y | fall | 11.52 | 0.4794 | 0.4789 | 0.5 | 0.0718 | 0.08 | 0.06 | 0.479 | 0.531 | 0.455 | in the map |
| L | mapping | INVx1_ASAP7_75t_L | A->Y | rise | 5.76 | 0.4964 | 0.4961 | 0.3 | 0.0612 | 0.02 | 0.05 | 0.499 | 0.678 | 0.475 | in the map |
| L | mapping | INVx1_ASAP7_75t_L | A->Y | fall | 5.76 | 0.4779 | 0.4773 | 0.6 | 0.0307 | 0.14 | 0.06 | 0.482 | 0.676 | 0.452 | in the map |
| L | mapping | NAND2xp5_ASAP7_75t_L | A->Y | rise | 2.88 | 0.5036 | 0.5039 | 0.3 | 0.0452 | 0.00 | 0.06 | 0.507 | 0.654 | 0.479 | in the map |
| L | mapping | NAND2xp5_ASAP7_75t_L | A->Y | fall | 2.88 | 0.5007 | 0.5008 | 0.1 | 0.0257 | 0.01 | 0.00 | 0.501 | 0.692 | 0.464 | in the map |
| L | mapping | NAND2xp5_ASAP7_75t_L | B->Y | rise | 2.88 | 0.5037 | 0.5039 | 0.2 | 0.0448 | 0.01 | 0.07 | 0.499 | 0.669 | 0.474 | in the map |
| L | mapping | NAND2xp5_ASAP7_75t_L | B->Y | fall | 2.88 | 0.4923 | 0.4930 | 0.7 | 0.0288 | 0.06 | 0.06 | 0.489 | 0.659 | 0.459 | in the map |
| SL | buffer | BUFx2_ASAP7_75t_SL | A->Y | rise | 11.52 | 0.4299 | 0.4305 | 0.6 | 0.0745 | 0.04 | 0.04 | 0.434 | 0.490 | 0.409 | in the map |
| SL | buffer | BUFx2_ASAP7_75t_SL | A->Y | fall | 11.52 | 0.4237 | 0.4242 | 0.5 | 0.0590 | 0.08 | 0.08 | 0.428 | 0.482 | none | in the map |
| SL | mapping | INVx1_ASAP7_75t_SL | A->Y | rise | 5.76 | 0.4406 | 0.4398 | 0.7 | 0.0500 | 0.04 | 0.06 | 0.444 | 0.583 | 0.410 | in the map |
| SL | mapping | INVx1_ASAP7_75t_SL | A->Y | fall | 5.76 | 0.4267 | 0.4273 | 0.7 | 0.0243 | 0.14 | 0.08 | 0.425 | 0.570 | none | in the map |
| SL | mapping | NAND2xp5_ASAP7_75t_SL | A->Y | rise | 2.88 | 0.4521 | 0.4523 | 0.3 | 0.0362 | 0.01 | 0.08 | 0.451 | 0.557 | 0.414 | in the map |
| SL | mapping | NAND2xp5_ASAP7_75t_SL | A->Y | fall | 2.88 | 0.4546 | 0.4539 | 0.7 | 0.0195 | 0.05 | 0.04 | 0.449 | 0.629 | none | in the map |
| SL | mapping | NAND2xp5_ASAP7_75t_SL | B->Y | rise | 2.88 | 0.4510 | 0.4508 | 0.2 | 0.0365 | 0.00 | 0.07 | 0.456 | 0.559 | 0.413 | in the map |
| SL | mapping | NAND2xp5_ASAP7_75t_SL | B->Y | fall | 2.88 | 0.4392 | 0.4398 | 0.7 | 0.0232 | 0.02 | 0.09 | 0.444 | 0.564 | none | in the map |
| SL | xor2 | XOR2xp5_ASAP7_75t_SL | A->Y:pos | rise | 2.88 | 0.4430 | 0.4430 | 0.1 | 0.0726 | 0.01 | 0.02 | 0.444 | 0.478 | 0.428 | in the map |
| SL | xor2 | XOR2xp5_ASAP7_75t_SL | A->Y:pos | fall | 2.88 | 0.4668 | 0.4664 | 0.4 | 0.0309 | 0.17 | 0.05 | 0.468 | 0.514 | 0.408 | in the map |
| SL | xor2 | XOR2xp5_ASAP7_75t_SL | A->Y:neg | rise | 2.88 | 0.4695 | 0.4695 | 0.0 | 0.0472 | 0.05 | 0.03 | 0.475 | 0.554 | 0.432 | in the map |
| SL | xor2 | XOR2xp5_ASAP7_75t_SL | A->Y:neg | fall | 2.88 | 0.4488 | 0.4492 | 0.4 | 0.0221 | 0.00 | 0.06 | 0.451 | 0.562 | 0.401 | in the map |
| SL | xor2 | XOR2xp5_ASAP7_75t_SL | B->Y:pos | rise | 2.88 | 0.4460 | 0.4461 | 0.1 | 0.0713 | 0.01 | 0.02 | 0.446 | 0.481 | 0.429 | in the map |
| SL | xor2 | XOR2xp5_ASAP7_75t_SL | B->Y:pos | fall | 2.88 | 0.4506 | 0.4508 | 0.2 | 0.0350 | 0.00 | 0.09 | 0.452 | 0.501 | 0.402 | in the map |
| SL | xor2 | XOR2xp5_ASAP7_75t_SL | B->Y:neg | rise | 2.88 | 0.4662 | 0.4664 | 0.2 | 0.0489 | 0.07 | 0.03 | 0.465 | 0.563 | 0.433 | in the map |
| SL | xor2 | XOR2xp5_ASAP7_75t_SL | B->Y:neg | fall | 2.88 | 0.4361 | 0.4367 | 0.7 | 0.0257 | 0.03 | 0.09 | 0.435 | 0.550 | none | in the map |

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
| BUFx2_ASAP7_75t_R | A->Y | rise | 128.77 | 60.90 | -52.7 % | 98.79 | 69.86 | -29.3 % |
| BUFx2_ASAP7_75t_R | A->Y | fall | 119.75 | 59.05 | -50.7 % | 97.50 | 66.17 | -32.1 % |
| INVx1_ASAP7_75t_R | A->Y | rise | 94.52 | 44.22 | -53.2 % | 70.72 | 50.23 | -29.0 % |
| INVx1_ASAP7_75t_R | A->Y | fall | 69.66 | 37.52 | -46.1 % | 59.71 | 40.39 | -32.4 % |
| NAND2xp5_ASAP7_75t_R | A->Y | rise | 79.46 | 38.45 | -51.6 % | 59.79 | 43.69 | -26.9 % |
| NAND2xp5_ASAP7_75t_R | A->Y | fall | 75.57 | 38.04 | -49.7 % | 62.90 | 41.47 | -34.1 % |
| NAND2xp5_ASAP7_75t_R | B->Y | rise | 78.68 | 38.11 | -51.6 % | 58.94 | 42.52 | -27.9 % |
| NAND2xp5_ASAP7_75t_R | B->Y | fall | 75.36 | 38.09 | -49.5 % | 62.49 | 41.02 | -34.4 % |
| MAJIxp5_ASAP7_75t_R | B->Y | rise | 124.78 | 56.18 | -55.0 % | 90.00 | 64.27 | -28.6 % |
| MAJIxp5_ASAP7_75t_R | B->Y | fall | 85.88 | 43.00 | -49.9 % | 73.29 | 47.42 | -35.3 % |
| MAJIxp5_ASAP7_75t_R | C->Y | rise | 118.98 | 54.78 | -54.0 % | 86.49 | 62.59 | -27.6 % |
| MAJIxp5_ASAP7_75t_R | C->Y | fall | 82.78 | 42.53 | -48.6 % | 69.78 | 46.37 | -33.5 % |
| MAJIxp5_ASAP7_75t_R | A->Y | rise | 116.50 | 53.20 | -54.3 % | 83.18 | 59.68 | -28.3 % |
| MAJIxp5_ASAP7_75t_R | A->Y | fall | 80.38 | 40.69 | -49.4 % | 67.55 | 44.40 | -34.3 % |
| BUFx2_ASAP7_75t_L | A->Y | rise | 70.46 | 45.75 | -35.1 % | 65.50 | 52.53 | -19.8 % |
| BUFx2_ASAP7_75t_L | A->Y | fall | 65.31 | 44.29 | -32.2 % | 62.46 | 49.22 | -21.2 % |
| INVx1_ASAP7_75t_L | A->Y | rise | 52.64 | 33.70 | -36.0 % | 48.16 | 38.92 | -19.2 % |
| INVx1_ASAP7_75t_L | A->Y | fall | 39.62 | 28.65 | -27.7 % | 38.49 | 31.11 | -19.2 % |
| NAND2xp5_ASAP7_75t_L | A->Y | rise | 45.20 | 29.49 | -34.8 % | 41.13 | 33.58 | -18.4 % |
| NAND2xp5_ASAP7_75t_L | A->Y | fall | 40.06 | 27.48 | -31.4 % | 37.96 | 29.78 | -21.5 % |
| NAND2xp5_ASAP7_75t_L | B->Y | rise | 44.42 | 28.91 | -34.9 % | 40.36 | 32.53 | -19.4 % |
| NAND2xp5_ASAP7_75t_L | B->Y | fall | 39.99 | 27.62 | -30.9 % | 38.15 | 29.88 | -21.7 % |
| AOI22xp5_ASAP7_75t_L | A1->Y | rise | 63.53 | 39.34 | -38.1 % | 55.95 | 45.25 | -19.1 % |
| AOI22xp5_ASAP7_75t_L | A1->Y | fall | 42.54 | 29.35 | -31.0 % | 40.82 | 31.93 | -21.8 % |
| AOI22xp5_ASAP7_75t_L | A2->Y | rise | 63.00 | 38.98 | -38.1 % | 55.44 | 44.87 | -19.1 % |
| AOI22xp5_ASAP7_75t_L | A2->Y | fall | 42.93 | 30.12 | -29.8 % | 41.45 | 32.72 | -21.1 % |
| AOI22xp5_ASAP7_75t_L | B2->Y | rise | 62.40 | 38.27 | -38.7 % | 54.70 | 43.62 | -20.3 % |
| AOI22xp5_ASAP7_75t_L | B2->Y | fall | 41.28 | 28.71 | -30.4 % | 40.07 | 31.32 | -21.8 % |
| AOI22xp5_ASAP7_75t_L | B1->Y | rise | 63.17 | 39.18 | -38.0 % | 55.42 | 44.30 | -20.1 % |
| AOI22xp5_ASAP7_75t_L | B1->Y | fall | 41.04 | 28.42 | -30.8 % | 39.58 | 31.01 | -21.6 % |
| BUFx2_ASAP7_75t_SL | A->Y | rise | 47.32 | 35.92 | -24.1 % | 48.59 | 41.62 | -14.3 % |
| BUFx2_ASAP7_75t_SL | A->Y | fall | 44.79 | 35.14 | -21.5 % | 46.03 | 39.48 | -14.2 % |
| INVx1_ASAP7_75t_SL | A->Y | rise | 35.50 | 26.88 | -24.3 % | 35.94 | 30.96 | -13.9 % |
| INVx1_ASAP7_75t_SL | A->Y | fall | 28.37 | 23.21 | -18.2 % | 28.84 | 25.14 | -12.8 % |
| NAND2xp5_ASAP7_75t_SL | A->Y | rise | 30.90 | 23.66 | -23.4 % | 30.82 | 26.84 | -12.9 % |
| NAND2xp5_ASAP7_75t_SL | A->Y | fall | 26.78 | 20.81 | -22.3 % | 26.69 | 22.96 | -14.0 % |
| NAND2xp5_ASAP7_75t_SL | B->Y | rise | 30.21 | 23.28 | -23.0 % | 30.18 | 26.12 | -13.4 % |
| NAND2xp5_ASAP7_75t_SL | B->Y | fall | 27.28 | 21.85 | -19.9 % | 27.51 | 23.63 | -14.1 % |
| XOR2xp5_ASAP7_75t_SL | A->Y:pos | rise | 48.86 | 36.20 | -25.9 % | 49.34 | 42.23 | -14.4 % |
| XOR2xp5_ASAP7_75t_SL | A->Y:pos | fall | 34.23 | 25.72 | -24.9 % | 33.64 | 28.83 | -14.3 % |
| XOR2xp5_ASAP7_75t_SL | A->Y:neg | rise | 40.27 | 29.03 | -27.9 % | 39.21 | 33.51 | -14.5 % |
| XOR2xp5_ASAP7_75t_SL | A->Y:neg | fall | 28.24 | 22.04 | -22.0 % | 28.27 | 24.17 | -14.5 % |
| XOR2xp5_ASAP7_75t_SL | B->Y:pos | rise | 48.17 | 35.39 | -26.5 % | 48.45 | 41.65 | -14.0 % |
| XOR2xp5_ASAP7_75t_SL | B->Y:pos | fall | 33.73 | 26.06 | -22.7 % | 33.71 | 29.10 | -13.7 % |
| XOR2xp5_ASAP7_75t_SL | B->Y:neg | rise | 39.73 | 28.86 | -27.4 % | 38.83 | 33.31 | -14.2 % |
| XOR2xp5_ASAP7_75t_SL | B->Y:neg | fall | 29.14 | 23.41 | -19.7 % | 29.46 | 25.28 | -14.2 % |
