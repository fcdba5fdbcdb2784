# Temperature-inversion map of the ci set, tt

Made by `cornerwatch inversion` from the clean-clone `.ci/run` of commit 2f8703e on 2 cores (taskset -c 0,1), 2026-12-20. Each arc and output edge is sampled at 20 ps and the kit cell's fourth load index from 0.30 to 0.90 V at -40 C and 125 C, with a 1 ps maximum step and reltol 0.0001. g(V) = delay(125 C) - delay(-40 C). The line root comes from brentq on the line's spline, refined until |g| at the root over its slope is under 5 mV; the bisection root from ngspice, halving to 2 mV. The step check reruns the bisection root at 0.5 ps and reltol 1e-05, and gives the change of g over the slope (limit 5 mV). The 4-D roots come from the characterised surfaces, which cover 0.40 to 0.90 V only, at the fourth, the smallest and the largest load index.

| flavour | family | cell | arc | edge | load (fF) | line root (V) | bisection root (V) | difference (mV) | slope (ps/mV) | refine (mV) | step check (mV) | 4-D root (V) | 4-D at smallest load | 4-D at largest load | status |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| R | buffer | BUFx2_ASAP7_75t_R | A->Y | rise | 11.52 | 0.5437 | 0.5430 | 0.7 | 0.1086 | 0.01 | 0.03 | 0.544 | 0.593 | 0.532 | in the map |
| R | buffer | BUFx2_ASAP7_75t_R | A->Y | fall | 11.52 | 0.5327 | 0.5320 | 0.6 | 0.0967 | 0.06 | 0.04 | 0.533 | 0.573 | 0.515 | in the map |
| R | majority | MAJIxp5_ASAP7_75t_R | B->Y | rise | 2.88 | 0.5638 | 0.5635 | 0.3 | 0.0889 | 0.54 | - | 0.565 | 0.609 | 0.552 | step check not run |
| R | majority | MAJIxp5_ASAP7_75t_R | B->Y | fall | 2.88 | 0.5251 | 0.5247 | 0.4 | 0.0609 | 4.17 | - | 0.526 | 0.575 | 0.524 | step check not run |
| R | majority | MAJIxp5_ASAP7_75t_R | C->Y | rise | 2.88 | 0.5623 | 0.5617 | 0.6 | 0.0904 | 1.27 | - | 0.565 | 0.612 | 0.552 | step check not run |
| R | majority | MAJIxp5_ASAP7_75t_R | C->Y | fall | 2.88 | 0.5364 | 0.5359 | 0.5 | 0.0485 | 3.18 | - | 0.537 | 0.603 | 0.521 | step check not run |
| R | majority | MAJIxp5_ASAP7_75t_R | A->Y | rise | 2.88 | 0.5700 | 0.5695 | 0.5 | 0.0755 | 0.02 | 0.03 | 0.571 | 0.658 | 0.554 | in the map |
| R | majority | MAJIxp5_ASAP7_75t_R | A->Y | fall | 2.88 | 0.5365 | 0.5367 | 0.2 | 0.0490 | 0.07 | 0.04 | 0.538 | 0.634 | 0.524 | in the map |
| R | mapping | INVx1_ASAP7_75t_R | A->Y | rise | 5.76 | 0.5479 | 0.5477 | 0.2 | 0.0784 | 0.00 | 0.04 | 0.545 | 0.732 | 0.529 | in the map |
| R | mapping | INVx1_ASAP7_75t_R | A->Y | fall | 5.76 | 0.5318 | 0.5320 | 0.3 | 0.0429 | 0.11 | 0.05 | 0.526 | 0.725 | 0.511 | in the map |
| R | mapping | NAND2xp5_ASAP7_75t_R | A->Y | rise | 2.88 | 0.5517 | 0.5523 | 0.7 | 0.0606 | 0.01 | 0.05 | 0.555 | 0.687 | 0.534 | in the map |
| R | mapping | NAND2xp5_ASAP7_75t_R | A->Y | fall | 2.88 | 0.5455 | 0.5461 | 0.6 | 0.0404 | 0.01 | 0.02 | 0.545 | 0.726 | 0.523 | in the map |
| R | mapping | NAND2xp5_ASAP7_75t_R | B->Y | rise | 2.88 | 0.5530 | 0.5523 | 0.7 | 0.0590 | 0.01 | 0.05 | 0.556 | 0.738 | 0.535 | in the map |
| R | mapping | NAND2xp5_ASAP7_75t_R | B->Y | fall | 2.88 | 0.5445 | 0.5445 | 0.0 | 0.0414 | 0.02 | 0.05 | 0.547 | 0.740 | 0.527 | in the map |
| L | aoi22 | AOI22xp5_ASAP7_75t_L | A1->Y | rise | 2.88 | 0.5179 | 0.5180 | 0.1 | 0.0599 | 0.44 | 0.01 | 0.518 | 0.607 | 0.494 | in the map |
| L | aoi22 | AOI22xp5_ASAP7_75t_L | A1->Y | fall | 2.88 | 0.4884 | 0.4883 | 0.1 | 0.0307 | 0.09 | 0.02 | 0.486 | 0.614 | 0.460 | in the map (step check at 0.4888 V, where the root's own run failed) |
| L | aoi22 | AOI22xp5_ASAP7_75t_L | A2->Y | rise | 2.88 | 0.5176 | 0.5180 | 0.4 | 0.0600 | 0.46 | 0.02 | 0.516 | 0.603 | 0.494 | in the map |
| L | aoi22 | AOI22xp5_ASAP7_75t_L | A2->Y | fall | 2.88 | 0.4812 | 0.4805 | 0.8 | 0.0345 | 0.11 | 0.07 | 0.481 | 0.577 | 0.459 | in the map |
| L | aoi22 | AOI22xp5_ASAP7_75t_L | B2->Y | rise | 2.88 | 0.5184 | 0.5180 | 0.4 | 0.0601 | 0.02 | 0.04 | 0.518 | 0.584 | 0.494 | in the map |
| L | aoi22 | AOI22xp5_ASAP7_75t_L | B2->Y | fall | 2.88 | 0.4738 | 0.4742 | 0.4 | 0.0395 | 0.08 | 0.02 | 0.476 | 0.573 | 0.460 | in the map |
| L | aoi22 | AOI22xp5_ASAP7_75t_L | B1->Y | rise | 2.88 | 0.5189 | 0.5195 | 0.6 | 0.0600 | 0.02 | 0.05 | 0.521 | 0.613 | 0.496 | in the map |
| L | aoi22 | AOI22xp5_ASAP7_75t_L | B1->Y | fall | 2.88 | 0.4804 | 0.4805 | 0.1 | 0.0354 | 0.14 | 0.05 | 0.482 | 0.595 | 0.463 | in the map |
| L | buffer | BUFx2_ASAP7_75t_L | A->Y | rise | 11.52 | 0.4890 | 0.4883 | 0.7 | 0.0871 | 0.03 | 0.05 | 0.490 | 0.551 | 0.475 | in the map |
| L | buffer | BUFx2_ASAP7_75t_L | A->Y | fall | 11.52 | 0.4794 | 0.4789 | 0.5 | 0.0718 | 0.08 | 0.06 | 0.479 | 0.524 | 0.455 | in the map |
| L | mapping | INVx1_ASAP7_75t_L | A->Y | rise | 5.76 | 0.4964 | 0.4961 | 0.3 | 0.0612 | 0.02 | 0.05 | 0.497 | 0.670 | 0.477 | in the map |
| L | mapping | INVx1_ASAP7_75t_L | A->Y | fall | 5.76 | 0.4779 | 0.4773 | 0.6 | 0.0307 | 0.14 | 0.06 | 0.479 | 0.649 | 0.454 | in the map |
| L | mapping | NAND2xp5_ASAP7_75t_L | A->Y | rise | 2.88 | 0.5036 | 0.5039 | 0.3 | 0.0452 | 0.00 | 0.06 | 0.505 | 0.650 | 0.475 | in the map |
| L | mapping | NAND2xp5_ASAP7_75t_L | A->Y | fall | 2.88 | 0.5007 | 0.5008 | 0.1 | 0.0257 | 0.01 | 0.00 | 0.500 | 0.709 | 0.461 | in the map |
| L | mapping | NAND2xp5_ASAP7_75t_L | B->Y | rise | 2.88 | 0.5037 | 0.5039 | 0.2 | 0.0448 | 0.01 | 0.07 | 0.504 | 0.650 | 0.475 | in the map |
| L | mapping | NAND2xp5_ASAP7_75t_L | B->Y | fall | 2.88 | 0.4923 | 0.4930 | 0.7 | 0.0288 | 0.06 | 0.06 | 0.492 | 0.631 | 0.460 | in the map |
| SL | buffer | BUFx2_ASAP7_75t_SL | A->Y | rise | 11.52 | 0.4299 | 0.4305 | 0.6 | 0.0745 | 0.04 | 0.04 | 0.432 | 0.491 | 0.409 | in the map |
| SL | buffer | BUFx2_ASAP7_75t_SL | A->Y | fall | 11.52 | 0.4237 | 0.4242 | 0.5 | 0.0590 | 0.08 | 0.08 | 0.426 | 0.479 | none | in the map |
| SL | mapping | INVx1_ASAP7_75t_SL | A->Y | rise | 5.76 | 0.4406 | 0.4398 | 0.7 | 0.0500 | 0.04 | 0.06 | 0.445 | 0.605 | 0.411 | in the map |
| SL | mapping | INVx1_ASAP7_75t_SL | A->Y | fall | 5.76 | 0.4267 | 0.4273 | 0.7 | 0.0243 | 0.14 | 0.08 | 0.433 | 0.577 | none | in the map |
| SL | mapping | NAND2xp5_ASAP7_75t_SL | A->Y | rise | 2.88 | 0.4521 | 0.4523 | 0.3 | 0.0362 | 0.01 | 0.08 | 0.455 | 0.573 | 0.420 | in the map |
| SL | mapping | NAND2xp5_ASAP7_75t_SL | A->Y | fall | 2.88 | 0.4546 | 0.4539 | 0.7 | 0.0195 | 0.05 | 0.04 | 0.454 | 0.622 | 0.402 | in the map |
| SL | mapping | NAND2xp5_ASAP7_75t_SL | B->Y | rise | 2.88 | 0.4510 | 0.4508 | 0.2 | 0.0365 | 0.00 | 0.07 | 0.454 | 0.576 | 0.412 | in the map |
| SL | mapping | NAND2xp5_ASAP7_75t_SL | B->Y | fall | 2.88 | 0.4392 | 0.4398 | 0.7 | 0.0232 | 0.02 | 0.09 | 0.444 | 0.564 | none | in the map |
| SL | xor2 | XOR2xp5_ASAP7_75t_SL | A->Y:pos | rise | 2.88 | 0.4430 | 0.4430 | 0.1 | 0.0726 | 0.01 | 0.02 | 0.444 | 0.475 | 0.428 | in the map |
| SL | xor2 | XOR2xp5_ASAP7_75t_SL | A->Y:pos | fall | 2.88 | 0.4668 | 0.4664 | 0.4 | 0.0309 | 0.17 | 0.05 | 0.468 | 0.522 | 0.410 | in the map |
| SL | xor2 | XOR2xp5_ASAP7_75t_SL | A->Y:neg | rise | 2.88 | 0.4695 | 0.4695 | 0.0 | 0.0472 | 0.05 | 0.03 | 0.473 | 0.566 | 0.431 | in the map |
| SL | xor2 | XOR2xp5_ASAP7_75t_SL | A->Y:neg | fall | 2.88 | 0.4488 | 0.4492 | 0.4 | 0.0221 | 0.00 | 0.06 | 0.455 | 0.574 | 0.401 | in the map |
| SL | xor2 | XOR2xp5_ASAP7_75t_SL | B->Y:pos | rise | 2.88 | 0.4460 | 0.4461 | 0.1 | 0.0713 | 0.01 | 0.02 | 0.446 | 0.484 | 0.429 | in the map |
| SL | xor2 | XOR2xp5_ASAP7_75t_SL | B->Y:pos | fall | 2.88 | 0.4506 | 0.4508 | 0.2 | 0.0350 | 0.00 | 0.09 | 0.450 | 0.509 | 0.402 | in the map |
| SL | xor2 | XOR2xp5_ASAP7_75t_SL | B->Y:neg | rise | 2.88 | 0.4662 | 0.4664 | 0.2 | 0.0489 | 0.07 | 0.03 | 0.467 | 0.563 | 0.433 | in the map |
| SL | xor2 | XOR2xp5_ASAP7_75t_SL | B->Y:neg | fall | 2.88 | 0.4361 | 0.4367 | 0.7 | 0.0257 | 0.03 | 0.09 | 0.438 | 0.532 | none | in the map |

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
| BUFx2_ASAP7_75t_R | A->Y | rise | 128.77 | 60.94 | -52.7 % | 98.79 | 69.92 | -29.2 % |
| BUFx2_ASAP7_75t_R | A->Y | fall | 119.75 | 59.25 | -50.5 % | 97.50 | 66.39 | -31.9 % |
| INVx1_ASAP7_75t_R | A->Y | rise | 94.52 | 44.56 | -52.9 % | 70.72 | 50.83 | -28.1 % |
| INVx1_ASAP7_75t_R | A->Y | fall | 69.66 | 37.72 | -45.8 % | 59.71 | 40.67 | -31.9 % |
| NAND2xp5_ASAP7_75t_R | A->Y | rise | 79.46 | 38.71 | -51.3 % | 59.79 | 43.81 | -26.7 % |
| NAND2xp5_ASAP7_75t_R | A->Y | fall | 75.57 | 38.02 | -49.7 % | 62.90 | 41.33 | -34.3 % |
| NAND2xp5_ASAP7_75t_R | B->Y | rise | 78.68 | 37.92 | -51.8 % | 58.94 | 42.68 | -27.6 % |
| NAND2xp5_ASAP7_75t_R | B->Y | fall | 75.36 | 37.92 | -49.7 % | 62.49 | 41.06 | -34.3 % |
| MAJIxp5_ASAP7_75t_R | B->Y | rise | 124.78 | 56.25 | -54.9 % | 90.00 | 63.86 | -29.0 % |
| MAJIxp5_ASAP7_75t_R | B->Y | fall | 85.88 | 43.16 | -49.7 % | 73.29 | 47.37 | -35.4 % |
| MAJIxp5_ASAP7_75t_R | C->Y | rise | 118.98 | 55.07 | -53.7 % | 86.49 | 62.55 | -27.7 % |
| MAJIxp5_ASAP7_75t_R | C->Y | fall | 82.78 | 42.62 | -48.5 % | 69.78 | 46.59 | -33.2 % |
| MAJIxp5_ASAP7_75t_R | A->Y | rise | 116.50 | 53.23 | -54.3 % | 83.18 | 59.98 | -27.9 % |
| MAJIxp5_ASAP7_75t_R | A->Y | fall | 80.38 | 40.78 | -49.3 % | 67.55 | 44.64 | -33.9 % |
| BUFx2_ASAP7_75t_L | A->Y | rise | 70.46 | 45.56 | -35.3 % | 65.50 | 52.30 | -20.2 % |
| BUFx2_ASAP7_75t_L | A->Y | fall | 65.31 | 44.24 | -32.3 % | 62.46 | 49.18 | -21.3 % |
| INVx1_ASAP7_75t_L | A->Y | rise | 52.64 | 33.78 | -35.8 % | 48.16 | 38.58 | -19.9 % |
| INVx1_ASAP7_75t_L | A->Y | fall | 39.62 | 28.61 | -27.8 % | 38.49 | 31.03 | -19.4 % |
| NAND2xp5_ASAP7_75t_L | A->Y | rise | 45.20 | 29.62 | -34.5 % | 41.13 | 33.23 | -19.2 % |
| NAND2xp5_ASAP7_75t_L | A->Y | fall | 40.06 | 27.44 | -31.5 % | 37.96 | 29.68 | -21.8 % |
| NAND2xp5_ASAP7_75t_L | B->Y | rise | 44.42 | 28.74 | -35.3 % | 40.36 | 32.68 | -19.0 % |
| NAND2xp5_ASAP7_75t_L | B->Y | fall | 39.99 | 27.47 | -31.3 % | 38.15 | 29.96 | -21.5 % |
| AOI22xp5_ASAP7_75t_L | A1->Y | rise | 63.53 | 39.11 | -38.4 % | 55.95 | 45.08 | -19.4 % |
| AOI22xp5_ASAP7_75t_L | A1->Y | fall | 42.54 | 29.18 | -31.4 % | 40.82 | 31.78 | -22.1 % |
| AOI22xp5_ASAP7_75t_L | A2->Y | rise | 63.00 | 38.72 | -38.5 % | 55.44 | 44.47 | -19.8 % |
| AOI22xp5_ASAP7_75t_L | A2->Y | fall | 42.93 | 29.88 | -30.4 % | 41.45 | 32.60 | -21.3 % |
| AOI22xp5_ASAP7_75t_L | B2->Y | rise | 62.40 | 38.34 | -38.6 % | 54.70 | 43.83 | -19.9 % |
| AOI22xp5_ASAP7_75t_L | B2->Y | fall | 41.28 | 28.87 | -30.0 % | 40.07 | 31.77 | -20.7 % |
| AOI22xp5_ASAP7_75t_L | B1->Y | rise | 63.17 | 39.04 | -38.2 % | 55.42 | 44.37 | -19.9 % |
| AOI22xp5_ASAP7_75t_L | B1->Y | fall | 41.04 | 28.13 | -31.5 % | 39.58 | 30.89 | -21.9 % |
| BUFx2_ASAP7_75t_SL | A->Y | rise | 47.32 | 35.96 | -24.0 % | 48.59 | 41.72 | -14.1 % |
| BUFx2_ASAP7_75t_SL | A->Y | fall | 44.79 | 35.17 | -21.5 % | 46.03 | 39.46 | -14.3 % |
| INVx1_ASAP7_75t_SL | A->Y | rise | 35.50 | 26.98 | -24.0 % | 35.94 | 30.87 | -14.1 % |
| INVx1_ASAP7_75t_SL | A->Y | fall | 28.37 | 23.19 | -18.3 % | 28.84 | 25.10 | -13.0 % |
| NAND2xp5_ASAP7_75t_SL | A->Y | rise | 30.90 | 23.84 | -22.8 % | 30.82 | 26.90 | -12.7 % |
| NAND2xp5_ASAP7_75t_SL | A->Y | fall | 26.78 | 20.89 | -22.0 % | 26.69 | 22.76 | -14.7 % |
| NAND2xp5_ASAP7_75t_SL | B->Y | rise | 30.21 | 23.28 | -22.9 % | 30.18 | 26.15 | -13.3 % |
| NAND2xp5_ASAP7_75t_SL | B->Y | fall | 27.28 | 21.86 | -19.9 % | 27.51 | 23.64 | -14.1 % |
| XOR2xp5_ASAP7_75t_SL | A->Y:pos | rise | 48.86 | 36.18 | -25.9 % | 49.34 | 42.34 | -14.2 % |
| XOR2xp5_ASAP7_75t_SL | A->Y:pos | fall | 34.23 | 25.69 | -25.0 % | 33.64 | 28.91 | -14.0 % |
| XOR2xp5_ASAP7_75t_SL | A->Y:neg | rise | 40.27 | 29.18 | -27.5 % | 39.21 | 33.87 | -13.6 % |
| XOR2xp5_ASAP7_75t_SL | A->Y:neg | fall | 28.24 | 22.02 | -22.0 % | 28.27 | 24.23 | -14.3 % |
| XOR2xp5_ASAP7_75t_SL | B->Y:pos | rise | 48.17 | 35.31 | -26.7 % | 48.45 | 41.55 | -14.2 % |
| XOR2xp5_ASAP7_75t_SL | B->Y:pos | fall | 33.73 | 26.06 | -22.7 % | 33.71 | 29.03 | -13.9 % |
| XOR2xp5_ASAP7_75t_SL | B->Y:neg | rise | 39.73 | 28.66 | -27.9 % | 38.83 | 33.11 | -14.7 % |
| XOR2xp5_ASAP7_75t_SL | B->Y:neg | fall | 29.14 | 23.24 | -20.2 % | 29.46 | 25.16 | -14.6 % |
