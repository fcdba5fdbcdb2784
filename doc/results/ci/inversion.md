# Temperature-inversion map of the ci set, tt

Made by `cornerwatch inversion` from the clean-clone .ci/run of commit fb71ba5 on 2 cores (taskset -c 0,1), 2026-12-23. Each arc and output edge is sampled at 20 ps and the kit cell's fourth load index from 0.30 to 0.90 V at -40 C and 125 C, with a 1 ps maximum step and reltol 0.0001. g(V) = delay(125 C) - delay(-40 C). The line root comes from brentq on the line's spline, refined until |g| at the root over its slope is under 5 mV; the bisection root from ngspice, halving to 2 mV. The step check reruns the bisection root at 0.5 ps and reltol 1e-05, and gives the change of g over the slope (limit 5 mV). Where the finer run finds no operating point, every node of its transient's operating point is held at the standard run's converged voltages (.ic), and the status says so. The 4-D roots come from the characterised surfaces, which cover 0.40 to 0.90 V only, at the fourth, the smallest and the largest load index.

| flavour | family | cell | arc | edge | load (fF) | line root (V) | bisection root (V) | difference (mV) | slope (ps/mV) | refine (mV) | step check (mV) | 4-D root (V) | 4-D at smallest load | 4-D at largest load | status |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| R | buffer | BUFx2_ASAP7_75t_R | A->Y | rise | 11.52 | 0.5437 | 0.5430 | 0.7 | 0.1086 | 0.01 | 0.03 | 0.545 | 0.583 | 0.531 | in the map |
| R | buffer | BUFx2_ASAP7_75t_R | A->Y | fall | 11.52 | 0.5327 | 0.5320 | 0.6 | 0.0967 | 0.06 | 0.04 | 0.536 | 0.568 | 0.515 | in the map |
| R | majority | MAJIxp5_ASAP7_75t_R | B->Y | rise | 2.88 | 0.5638 | 0.5633 | 0.5 | 0.0886 | 0.35 | 0.03 | 0.567 | 0.613 | 0.552 | in the map (the step check's operating point at reltol 1e-05 failed, so its transient started from the standard run's node voltages) |
| R | majority | MAJIxp5_ASAP7_75t_R | B->Y | fall | 2.88 | 0.5251 | 0.5256 | 0.5 | 0.0612 | 3.74 | 0.03 | 0.526 | 0.578 | 0.522 | in the map |
| R | majority | MAJIxp5_ASAP7_75t_R | C->Y | rise | 2.88 | 0.5623 | 0.5617 | 0.6 | 0.0906 | 1.11 | 0.00 | 0.564 | 0.601 | 0.551 | in the map |
| R | majority | MAJIxp5_ASAP7_75t_R | C->Y | fall | 2.88 | 0.5364 | 0.5369 | 0.5 | 0.0484 | 2.59 | 0.04 | 0.536 | 0.578 | 0.522 | in the map |
| R | majority | MAJIxp5_ASAP7_75t_R | A->Y | rise | 2.88 | 0.5700 | 0.5695 | 0.5 | 0.0755 | 0.02 | 0.03 | 0.571 | 0.634 | 0.554 | in the map |
| R | majority | MAJIxp5_ASAP7_75t_R | A->Y | fall | 2.88 | 0.5365 | 0.5367 | 0.2 | 0.0490 | 0.07 | 0.04 | 0.539 | 0.595 | 0.523 | in the map |
| R | mapping | INVx1_ASAP7_75t_R | A->Y | rise | 5.76 | 0.5479 | 0.5477 | 0.2 | 0.0784 | 0.00 | 0.04 | 0.551 | 0.724 | 0.531 | in the map |
| R | mapping | INVx1_ASAP7_75t_R | A->Y | fall | 5.76 | 0.5318 | 0.5320 | 0.3 | 0.0429 | 0.11 | 0.05 | 0.532 | 0.698 | 0.511 | in the map |
| R | mapping | NAND2xp5_ASAP7_75t_R | A->Y | rise | 2.88 | 0.5517 | 0.5523 | 0.7 | 0.0607 | 0.01 | 0.05 | 0.550 | 0.688 | 0.533 | in the map |
| R | mapping | NAND2xp5_ASAP7_75t_R | A->Y | fall | 2.88 | 0.5455 | 0.5461 | 0.6 | 0.0405 | 0.02 | 0.02 | 0.541 | 0.740 | 0.523 | in the map |
| R | mapping | NAND2xp5_ASAP7_75t_R | B->Y | rise | 2.88 | 0.5530 | 0.5523 | 0.7 | 0.0590 | 0.01 | 0.05 | 0.552 | 0.724 | 0.531 | in the map |
| R | mapping | NAND2xp5_ASAP7_75t_R | B->Y | fall | 2.88 | 0.5445 | 0.5445 | 0.0 | 0.0414 | 0.02 | 0.05 | 0.544 | 0.730 | 0.519 | in the map |
| L | aoi22 | AOI22xp5_ASAP7_75t_L | A1->Y | rise | 2.88 | 0.5179 | 0.5180 | 0.1 | 0.0599 | 0.44 | 0.01 | 0.515 | 0.599 | 0.495 | in the map |
| L | aoi22 | AOI22xp5_ASAP7_75t_L | A1->Y | fall | 2.88 | 0.4884 | 0.4883 | 0.1 | 0.0307 | 0.09 | 0.02 | 0.484 | 0.608 | 0.462 | in the map |
| L | aoi22 | AOI22xp5_ASAP7_75t_L | A2->Y | rise | 2.88 | 0.5176 | 0.5180 | 0.4 | 0.0600 | 0.45 | 0.02 | 0.518 | 0.607 | 0.496 | in the map |
| L | aoi22 | AOI22xp5_ASAP7_75t_L | A2->Y | fall | 2.88 | 0.4812 | 0.4805 | 0.8 | 0.0345 | 0.11 | 0.07 | 0.485 | 0.598 | 0.461 | in the map |
| L | aoi22 | AOI22xp5_ASAP7_75t_L | B2->Y | rise | 2.88 | 0.5184 | 0.5180 | 0.4 | 0.0601 | 0.02 | 0.04 | 0.518 | 0.580 | 0.492 | in the map |
| L | aoi22 | AOI22xp5_ASAP7_75t_L | B2->Y | fall | 2.88 | 0.4738 | 0.4742 | 0.4 | 0.0395 | 0.08 | 0.02 | 0.482 | 0.544 | 0.458 | in the map |
| L | aoi22 | AOI22xp5_ASAP7_75t_L | B1->Y | rise | 2.88 | 0.5189 | 0.5195 | 0.6 | 0.0600 | 0.02 | 0.05 | 0.520 | 0.620 | 0.498 | in the map |
| L | aoi22 | AOI22xp5_ASAP7_75t_L | B1->Y | fall | 2.88 | 0.4804 | 0.4805 | 0.1 | 0.0354 | 0.14 | 0.05 | 0.482 | 0.593 | 0.464 | in the map |
| L | buffer | BUFx2_ASAP7_75t_L | A->Y | rise | 11.52 | 0.4890 | 0.4883 | 0.7 | 0.0871 | 0.03 | 0.05 | 0.488 | 0.552 | 0.473 | in the map |
| L | buffer | BUFx2_ASAP7_75t_L | A->Y | fall | 11.52 | 0.4794 | 0.4789 | 0.5 | 0.0718 | 0.08 | 0.06 | 0.479 | 0.531 | 0.454 | in the map |
| L | mapping | INVx1_ASAP7_75t_L | A->Y | rise | 5.76 | 0.4964 | 0.4961 | 0.3 | 0.0612 | 0.02 | 0.05 | 0.499 | 0.670 | 0.474 | in the map |
| L | mapping | INVx1_ASAP7_75t_L | A->Y | fall | 5.76 | 0.4779 | 0.4773 | 0.6 | 0.0307 | 0.14 | 0.06 | 0.479 | 0.656 | 0.452 | in the map |
| L | mapping | NAND2xp5_ASAP7_75t_L | A->Y | rise | 2.88 | 0.5036 | 0.5039 | 0.3 | 0.0452 | 0.00 | 0.06 | 0.507 | 0.654 | 0.480 | in the map |
| L | mapping | NAND2xp5_ASAP7_75t_L | A->Y | fall | 2.88 | 0.5007 | 0.5008 | 0.1 | 0.0258 | 0.01 | 0.00 | 0.501 | 0.692 | 0.464 | in the map |
| L | mapping | NAND2xp5_ASAP7_75t_L | B->Y | rise | 2.88 | 0.5037 | 0.5039 | 0.2 | 0.0448 | 0.01 | 0.07 | 0.499 | 0.669 | 0.474 | in the map |
| L | mapping | NAND2xp5_ASAP7_75t_L | B->Y | fall | 2.88 | 0.4923 | 0.4930 | 0.7 | 0.0288 | 0.06 | 0.06 | 0.489 | 0.660 | 0.459 | in the map |
| SL | buffer | BUFx2_ASAP7_75t_SL | A->Y | rise | 11.52 | 0.4299 | 0.4305 | 0.6 | 0.0745 | 0.04 | 0.04 | 0.434 | 0.494 | 0.410 | in the map |
| SL | buffer | BUFx2_ASAP7_75t_SL | A->Y | fall | 11.52 | 0.4237 | 0.4242 | 0.5 | 0.0590 | 0.08 | 0.08 | 0.428 | 0.483 | none | in the map |
| SL | mapping | INVx1_ASAP7_75t_SL | A->Y | rise | 5.76 | 0.4406 | 0.4398 | 0.7 | 0.0500 | 0.04 | 0.06 | 0.442 | 0.583 | 0.411 | in the map |
| SL | mapping | INVx1_ASAP7_75t_SL | A->Y | fall | 5.76 | 0.4267 | 0.4273 | 0.7 | 0.0243 | 0.14 | 0.08 | 0.425 | 0.571 | none | in the map |
| SL | mapping | NAND2xp5_ASAP7_75t_SL | A->Y | rise | 2.88 | 0.4521 | 0.4523 | 0.3 | 0.0362 | 0.01 | 0.08 | 0.450 | 0.557 | 0.414 | in the map |
| SL | mapping | NAND2xp5_ASAP7_75t_SL | A->Y | fall | 2.88 | 0.4546 | 0.4539 | 0.7 | 0.0195 | 0.05 | 0.04 | 0.449 | 0.629 | none | in the map |
| SL | mapping | NAND2xp5_ASAP7_75t_SL | B->Y | rise | 2.88 | 0.4510 | 0.4508 | 0.2 | 0.0365 | 0.00 | 0.07 | 0.455 | 0.589 | 0.413 | in the map |
| SL | mapping | NAND2xp5_ASAP7_75t_SL | B->Y | fall | 2.88 | 0.4392 | 0.4398 | 0.7 | 0.0232 | 0.02 | 0.09 | 0.445 | 0.573 | none | in the map |
| SL | xor2 | XOR2xp5_ASAP7_75t_SL | A->Y:pos | rise | 2.88 | 0.4430 | 0.4430 | 0.1 | 0.0726 | 0.01 | 0.02 | 0.444 | 0.478 | 0.428 | in the map |
| SL | xor2 | XOR2xp5_ASAP7_75t_SL | A->Y:pos | fall | 2.88 | 0.4668 | 0.4664 | 0.4 | 0.0309 | 0.17 | 0.05 | 0.468 | 0.514 | 0.408 | in the map |
| SL | xor2 | XOR2xp5_ASAP7_75t_SL | A->Y:neg | rise | 2.88 | 0.4695 | 0.4695 | 0.0 | 0.0472 | 0.05 | 0.04 | 0.474 | 0.554 | 0.432 | in the map |
| SL | xor2 | XOR2xp5_ASAP7_75t_SL | A->Y:neg | fall | 2.88 | 0.4488 | 0.4492 | 0.4 | 0.0221 | 0.00 | 0.06 | 0.451 | 0.562 | 0.401 | in the map |
| SL | xor2 | XOR2xp5_ASAP7_75t_SL | B->Y:pos | rise | 2.88 | 0.4460 | 0.4461 | 0.1 | 0.0713 | 0.01 | 0.02 | 0.447 | 0.480 | 0.428 | in the map |
| SL | xor2 | XOR2xp5_ASAP7_75t_SL | B->Y:pos | fall | 2.88 | 0.4506 | 0.4508 | 0.2 | 0.0350 | 0.00 | 0.09 | 0.454 | 0.515 | 0.401 | in the map |
| SL | xor2 | XOR2xp5_ASAP7_75t_SL | B->Y:neg | rise | 2.88 | 0.4662 | 0.4664 | 0.2 | 0.0489 | 0.07 | 0.03 | 0.468 | 0.562 | 0.433 | in the map |
| SL | xor2 | XOR2xp5_ASAP7_75t_SL | B->Y:neg | fall | 2.88 | 0.4361 | 0.4367 | 0.7 | 0.0257 | 0.03 | 0.09 | 0.435 | 0.537 | none | in the map |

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
| BUFx2_ASAP7_75t_R | A->Y | rise | 128.77 | 60.90 | -52.7 % | 98.79 | 69.90 | -29.2 % |
| BUFx2_ASAP7_75t_R | A->Y | fall | 119.75 | 59.06 | -50.7 % | 97.50 | 66.21 | -32.1 % |
| INVx1_ASAP7_75t_R | A->Y | rise | 94.52 | 44.25 | -53.2 % | 70.72 | 50.27 | -28.9 % |
| INVx1_ASAP7_75t_R | A->Y | fall | 69.66 | 37.56 | -46.1 % | 59.71 | 40.43 | -32.3 % |
| NAND2xp5_ASAP7_75t_R | A->Y | rise | 79.46 | 38.46 | -51.6 % | 59.79 | 43.70 | -26.9 % |
| NAND2xp5_ASAP7_75t_R | A->Y | fall | 75.57 | 38.06 | -49.6 % | 62.90 | 41.48 | -34.1 % |
| NAND2xp5_ASAP7_75t_R | B->Y | rise | 78.68 | 38.10 | -51.6 % | 58.94 | 42.50 | -27.9 % |
| NAND2xp5_ASAP7_75t_R | B->Y | fall | 75.36 | 38.09 | -49.5 % | 62.49 | 41.02 | -34.4 % |
| MAJIxp5_ASAP7_75t_R | B->Y | rise | 124.78 | 56.16 | -55.0 % | 90.00 | 64.32 | -28.5 % |
| MAJIxp5_ASAP7_75t_R | B->Y | fall | 85.88 | 42.98 | -50.0 % | 73.29 | 47.42 | -35.3 % |
| MAJIxp5_ASAP7_75t_R | C->Y | rise | 118.98 | 54.84 | -53.9 % | 86.49 | 62.62 | -27.6 % |
| MAJIxp5_ASAP7_75t_R | C->Y | fall | 82.78 | 42.54 | -48.6 % | 69.78 | 46.38 | -33.5 % |
| MAJIxp5_ASAP7_75t_R | A->Y | rise | 116.50 | 53.21 | -54.3 % | 83.18 | 59.69 | -28.2 % |
| MAJIxp5_ASAP7_75t_R | A->Y | fall | 80.38 | 40.73 | -49.3 % | 67.55 | 44.44 | -34.2 % |
| BUFx2_ASAP7_75t_L | A->Y | rise | 70.46 | 45.74 | -35.1 % | 65.50 | 52.54 | -19.8 % |
| BUFx2_ASAP7_75t_L | A->Y | fall | 65.31 | 44.31 | -32.2 % | 62.46 | 49.21 | -21.2 % |
| INVx1_ASAP7_75t_L | A->Y | rise | 52.64 | 33.57 | -36.2 % | 48.16 | 38.68 | -19.7 % |
| INVx1_ASAP7_75t_L | A->Y | fall | 39.62 | 28.56 | -27.9 % | 38.49 | 30.99 | -19.5 % |
| NAND2xp5_ASAP7_75t_L | A->Y | rise | 45.20 | 29.50 | -34.7 % | 41.13 | 33.58 | -18.4 % |
| NAND2xp5_ASAP7_75t_L | A->Y | fall | 40.06 | 27.46 | -31.5 % | 37.96 | 29.79 | -21.5 % |
| NAND2xp5_ASAP7_75t_L | B->Y | rise | 44.42 | 28.92 | -34.9 % | 40.36 | 32.55 | -19.4 % |
| NAND2xp5_ASAP7_75t_L | B->Y | fall | 39.99 | 27.63 | -30.9 % | 38.15 | 29.90 | -21.6 % |
| AOI22xp5_ASAP7_75t_L | A1->Y | rise | 63.53 | 39.28 | -38.2 % | 55.95 | 45.16 | -19.3 % |
| AOI22xp5_ASAP7_75t_L | A1->Y | fall | 42.54 | 29.36 | -31.0 % | 40.82 | 31.87 | -21.9 % |
| AOI22xp5_ASAP7_75t_L | A2->Y | rise | 63.00 | 39.01 | -38.1 % | 55.44 | 44.65 | -19.5 % |
| AOI22xp5_ASAP7_75t_L | A2->Y | fall | 42.93 | 30.16 | -29.7 % | 41.45 | 32.66 | -21.2 % |
| AOI22xp5_ASAP7_75t_L | B2->Y | rise | 62.40 | 38.29 | -38.6 % | 54.70 | 43.63 | -20.3 % |
| AOI22xp5_ASAP7_75t_L | B2->Y | fall | 41.28 | 28.72 | -30.4 % | 40.07 | 31.33 | -21.8 % |
| AOI22xp5_ASAP7_75t_L | B1->Y | rise | 63.17 | 39.15 | -38.0 % | 55.42 | 44.35 | -20.0 % |
| AOI22xp5_ASAP7_75t_L | B1->Y | fall | 41.04 | 28.28 | -31.1 % | 39.58 | 31.04 | -21.6 % |
| BUFx2_ASAP7_75t_SL | A->Y | rise | 47.32 | 35.86 | -24.2 % | 48.59 | 41.60 | -14.4 % |
| BUFx2_ASAP7_75t_SL | A->Y | fall | 44.79 | 35.11 | -21.6 % | 46.03 | 39.46 | -14.3 % |
| INVx1_ASAP7_75t_SL | A->Y | rise | 35.50 | 26.91 | -24.2 % | 35.94 | 30.83 | -14.2 % |
| INVx1_ASAP7_75t_SL | A->Y | fall | 28.37 | 23.26 | -18.0 % | 28.84 | 25.15 | -12.8 % |
| NAND2xp5_ASAP7_75t_SL | A->Y | rise | 30.90 | 23.66 | -23.4 % | 30.82 | 26.84 | -12.9 % |
| NAND2xp5_ASAP7_75t_SL | A->Y | fall | 26.78 | 20.81 | -22.3 % | 26.69 | 22.96 | -14.0 % |
| NAND2xp5_ASAP7_75t_SL | B->Y | rise | 30.21 | 23.27 | -23.0 % | 30.18 | 26.13 | -13.4 % |
| NAND2xp5_ASAP7_75t_SL | B->Y | fall | 27.28 | 21.82 | -20.0 % | 27.51 | 23.64 | -14.1 % |
| XOR2xp5_ASAP7_75t_SL | A->Y:pos | rise | 48.86 | 36.22 | -25.9 % | 49.34 | 42.22 | -14.4 % |
| XOR2xp5_ASAP7_75t_SL | A->Y:pos | fall | 34.23 | 25.74 | -24.8 % | 33.64 | 28.86 | -14.2 % |
| XOR2xp5_ASAP7_75t_SL | A->Y:neg | rise | 40.27 | 29.04 | -27.9 % | 39.21 | 33.51 | -14.5 % |
| XOR2xp5_ASAP7_75t_SL | A->Y:neg | fall | 28.24 | 22.04 | -21.9 % | 28.27 | 24.16 | -14.5 % |
| XOR2xp5_ASAP7_75t_SL | B->Y:pos | rise | 48.17 | 35.45 | -26.4 % | 48.45 | 41.69 | -13.9 % |
| XOR2xp5_ASAP7_75t_SL | B->Y:pos | fall | 33.73 | 26.17 | -22.4 % | 33.71 | 29.16 | -13.5 % |
| XOR2xp5_ASAP7_75t_SL | B->Y:neg | rise | 39.73 | 28.76 | -27.6 % | 38.83 | 33.37 | -14.1 % |
| XOR2xp5_ASAP7_75t_SL | B->Y:neg | fall | 29.14 | 23.20 | -20.4 % | 29.46 | 25.22 | -14.4 % |
