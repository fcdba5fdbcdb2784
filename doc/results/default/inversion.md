# Temperature-inversion map of the default set, tt

Made by `cornerwatch inversion` from make run at 0c50f12 (characterisation, from an empty cache on 8 cores) and 1058100 (later stages). Each arc and output edge is sampled at 20 ps and the kit cell's fourth load index from 0.30 to 0.90 V at -40 C and 125 C, with a 1 ps maximum step and reltol 0.0001. g(V) = delay(125 C) - delay(-40 C). The line root comes from brentq on the line's spline, refined until |g| at the root over its slope is under 5 mV; the bisection root from ngspice, halving to 2 mV. The step check reruns the bisection root at 0.5 ps and reltol 1e-05, and gives the change of g over the slope (limit 5 mV). Where the finer run finds no operating point, every node of its transient's operating point is held at the standard run's converged voltages (.ic), and the status says so. The 4-D roots come from the characterised surfaces, which cover 0.40 to 0.90 V only, at the fourth, the smallest and the largest load index.

| flavour | family | cell | arc | edge | load (fF) | line root (V) | bisection root (V) | difference (mV) | slope (ps/mV) | refine (mV) | step check (mV) | 4-D root (V) | 4-D at smallest load | 4-D at largest load | status |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| R | buffer | BUFx2_ASAP7_75t_R | A->Y | rise | 11.52 | 0.5437 | 0.5430 | 0.7 | 0.1086 | 0.01 | 0.03 | 0.543 | 0.591 | 0.530 | in the map |
| R | buffer | BUFx2_ASAP7_75t_R | A->Y | fall | 11.52 | 0.5327 | 0.5320 | 0.6 | 0.0967 | 0.06 | 0.04 | 0.531 | 0.572 | 0.514 | in the map |
| R | majority | MAJIxp5_ASAP7_75t_R | B->Y | rise | 2.88 | 0.5638 | 0.5635 | 0.3 | 0.0889 | 0.54 | 0.02 | 0.565 | 0.604 | 0.552 | in the map (the step check's operating point at reltol 1e-05 failed, so its transient started from the standard run's node voltages) |
| R | majority | MAJIxp5_ASAP7_75t_R | B->Y | fall | 2.88 | 0.5251 | 0.5247 | 0.4 | 0.0609 | 4.17 | 0.03 | 0.527 | 0.563 | 0.524 | in the map (the step check's operating point at reltol 1e-05 failed, so its transient started from the standard run's node voltages) |
| R | majority | MAJIxp5_ASAP7_75t_R | C->Y | rise | 2.88 | 0.5623 | 0.5617 | 0.6 | 0.0904 | 1.27 | 0.01 | 0.564 | 0.612 | 0.551 | in the map (step check at 0.5622 V, where the root's own run failed; the step check's operating point at reltol 1e-05 failed, so its transient started from the standard run's node voltages) |
| R | majority | MAJIxp5_ASAP7_75t_R | C->Y | fall | 2.88 | 0.5364 | 0.5359 | 0.5 | 0.0485 | 3.18 | 0.05 | 0.537 | 0.600 | 0.522 | in the map (the step check's operating point at reltol 1e-05 failed, so its transient started from the standard run's node voltages) |
| R | majority | MAJIxp5_ASAP7_75t_R | A->Y | rise | 2.88 | 0.5700 | 0.5695 | 0.5 | 0.0755 | 0.02 | 0.03 | 0.570 | 0.638 | 0.552 | in the map |
| R | majority | MAJIxp5_ASAP7_75t_R | A->Y | fall | 2.88 | 0.5365 | 0.5367 | 0.2 | 0.0490 | 0.07 | 0.04 | 0.537 | 0.618 | 0.521 | in the map |
| R | mapping | INVx1_ASAP7_75t_R | A->Y | rise | 5.76 | 0.5479 | 0.5477 | 0.2 | 0.0784 | 0.00 | 0.04 | 0.548 | 0.746 | 0.532 | in the map |
| R | mapping | INVx1_ASAP7_75t_R | A->Y | fall | 5.76 | 0.5318 | 0.5320 | 0.3 | 0.0429 | 0.11 | 0.05 | 0.534 | 0.717 | 0.514 | in the map |
| R | mapping | NAND2xp5_ASAP7_75t_R | A->Y | rise | 2.88 | 0.5517 | 0.5523 | 0.7 | 0.0606 | 0.01 | 0.05 | 0.552 | 0.677 | 0.532 | in the map |
| R | mapping | NAND2xp5_ASAP7_75t_R | A->Y | fall | 2.88 | 0.5455 | 0.5461 | 0.6 | 0.0404 | 0.01 | 0.02 | 0.546 | 0.747 | 0.523 | in the map |
| R | mapping | NAND2xp5_ASAP7_75t_R | B->Y | rise | 2.88 | 0.5530 | 0.5523 | 0.7 | 0.0590 | 0.01 | 0.05 | 0.553 | 0.720 | 0.533 | in the map |
| R | mapping | NAND2xp5_ASAP7_75t_R | B->Y | fall | 2.88 | 0.5445 | 0.5445 | 0.0 | 0.0414 | 0.02 | 0.05 | 0.545 | 0.718 | 0.523 | in the map |
| L | aoi22 | AOI22xp5_ASAP7_75t_L | A1->Y | rise | 2.88 | 0.5179 | 0.5180 | 0.1 | 0.0599 | 0.44 | 0.01 | 0.518 | 0.604 | 0.495 | in the map |
| L | aoi22 | AOI22xp5_ASAP7_75t_L | A1->Y | fall | 2.88 | 0.4884 | 0.4883 | 0.1 | 0.0307 | 0.09 | 0.02 | 0.488 | 0.624 | 0.461 | in the map (the step check's operating point at reltol 1e-05 failed, so its transient started from the standard run's node voltages) |
| L | aoi22 | AOI22xp5_ASAP7_75t_L | A2->Y | rise | 2.88 | 0.5176 | 0.5180 | 0.4 | 0.0600 | 0.46 | 0.02 | 0.517 | 0.614 | 0.493 | in the map |
| L | aoi22 | AOI22xp5_ASAP7_75t_L | A2->Y | fall | 2.88 | 0.4812 | 0.4805 | 0.8 | 0.0345 | 0.11 | 0.07 | 0.480 | 0.579 | 0.461 | in the map |
| L | aoi22 | AOI22xp5_ASAP7_75t_L | B2->Y | rise | 2.88 | 0.5184 | 0.5180 | 0.4 | 0.0601 | 0.02 | 0.04 | 0.516 | 0.609 | 0.494 | in the map |
| L | aoi22 | AOI22xp5_ASAP7_75t_L | B2->Y | fall | 2.88 | 0.4738 | 0.4742 | 0.4 | 0.0395 | 0.08 | 0.02 | 0.473 | 0.552 | 0.460 | in the map |
| L | aoi22 | AOI22xp5_ASAP7_75t_L | B1->Y | rise | 2.88 | 0.5189 | 0.5195 | 0.6 | 0.0600 | 0.02 | 0.05 | 0.518 | 0.621 | 0.494 | in the map |
| L | aoi22 | AOI22xp5_ASAP7_75t_L | B1->Y | fall | 2.88 | 0.4804 | 0.4805 | 0.1 | 0.0354 | 0.14 | 0.05 | 0.480 | 0.588 | 0.459 | in the map |
| L | buffer | BUFx2_ASAP7_75t_L | A->Y | rise | 11.52 | 0.4890 | 0.4883 | 0.7 | 0.0871 | 0.03 | 0.05 | 0.490 | 0.548 | 0.474 | in the map |
| L | buffer | BUFx2_ASAP7_75t_L | A->Y | fall | 11.52 | 0.4794 | 0.4789 | 0.5 | 0.0718 | 0.08 | 0.06 | 0.480 | 0.532 | 0.455 | in the map |
| L | mapping | INVx1_ASAP7_75t_L | A->Y | rise | 5.76 | 0.4964 | 0.4961 | 0.3 | 0.0612 | 0.02 | 0.05 | 0.498 | 0.680 | 0.473 | in the map |
| L | mapping | INVx1_ASAP7_75t_L | A->Y | fall | 5.76 | 0.4779 | 0.4773 | 0.6 | 0.0307 | 0.14 | 0.06 | 0.484 | 0.664 | 0.451 | in the map |
| L | mapping | NAND2xp5_ASAP7_75t_L | A->Y | rise | 2.88 | 0.5036 | 0.5039 | 0.3 | 0.0452 | 0.00 | 0.06 | 0.504 | 0.646 | 0.474 | in the map |
| L | mapping | NAND2xp5_ASAP7_75t_L | A->Y | fall | 2.88 | 0.5007 | 0.5008 | 0.1 | 0.0257 | 0.01 | 0.00 | 0.500 | 0.711 | 0.459 | in the map |
| L | mapping | NAND2xp5_ASAP7_75t_L | B->Y | rise | 2.88 | 0.5037 | 0.5039 | 0.2 | 0.0448 | 0.01 | 0.07 | 0.504 | 0.638 | 0.474 | in the map |
| L | mapping | NAND2xp5_ASAP7_75t_L | B->Y | fall | 2.88 | 0.4923 | 0.4930 | 0.7 | 0.0288 | 0.06 | 0.06 | 0.493 | 0.642 | 0.458 | in the map |
| SL | buffer | BUFx2_ASAP7_75t_SL | A->Y | rise | 11.52 | 0.4299 | 0.4305 | 0.6 | 0.0745 | 0.04 | 0.04 | 0.430 | 0.490 | 0.411 | in the map |
| SL | buffer | BUFx2_ASAP7_75t_SL | A->Y | fall | 11.52 | 0.4237 | 0.4242 | 0.5 | 0.0590 | 0.08 | 0.08 | 0.425 | 0.484 | none | in the map |
| SL | mapping | INVx1_ASAP7_75t_SL | A->Y | rise | 5.76 | 0.4406 | 0.4398 | 0.7 | 0.0500 | 0.04 | 0.06 | 0.441 | 0.579 | 0.411 | in the map |
| SL | mapping | INVx1_ASAP7_75t_SL | A->Y | fall | 5.76 | 0.4267 | 0.4273 | 0.7 | 0.0243 | 0.14 | 0.08 | 0.427 | 0.568 | none | in the map |
| SL | mapping | NAND2xp5_ASAP7_75t_SL | A->Y | rise | 2.88 | 0.4521 | 0.4523 | 0.3 | 0.0362 | 0.01 | 0.08 | 0.454 | 0.571 | 0.415 | in the map |
| SL | mapping | NAND2xp5_ASAP7_75t_SL | A->Y | fall | 2.88 | 0.4546 | 0.4539 | 0.7 | 0.0195 | 0.05 | 0.04 | 0.458 | 0.619 | none | in the map |
| SL | mapping | NAND2xp5_ASAP7_75t_SL | B->Y | rise | 2.88 | 0.4510 | 0.4508 | 0.2 | 0.0365 | 0.00 | 0.07 | 0.453 | 0.579 | 0.412 | in the map |
| SL | mapping | NAND2xp5_ASAP7_75t_SL | B->Y | fall | 2.88 | 0.4392 | 0.4398 | 0.7 | 0.0232 | 0.02 | 0.09 | 0.444 | 0.576 | none | in the map |
| SL | xor2 | XOR2xp5_ASAP7_75t_SL | A->Y:pos | rise | 2.88 | 0.4430 | 0.4430 | 0.1 | 0.0726 | 0.01 | 0.02 | 0.444 | 0.476 | 0.427 | in the map |
| SL | xor2 | XOR2xp5_ASAP7_75t_SL | A->Y:pos | fall | 2.88 | 0.4668 | 0.4664 | 0.4 | 0.0309 | 0.17 | 0.05 | 0.468 | 0.523 | 0.406 | in the map |
| SL | xor2 | XOR2xp5_ASAP7_75t_SL | A->Y:neg | rise | 2.88 | 0.4695 | 0.4695 | 0.0 | 0.0472 | 0.05 | 0.03 | 0.471 | 0.568 | 0.432 | in the map |
| SL | xor2 | XOR2xp5_ASAP7_75t_SL | A->Y:neg | fall | 2.88 | 0.4488 | 0.4492 | 0.4 | 0.0221 | 0.00 | 0.06 | 0.453 | 0.574 | none | in the map |
| SL | xor2 | XOR2xp5_ASAP7_75t_SL | B->Y:pos | rise | 2.88 | 0.4460 | 0.4461 | 0.1 | 0.0713 | 0.01 | 0.02 | 0.446 | 0.477 | 0.428 | in the map |
| SL | xor2 | XOR2xp5_ASAP7_75t_SL | B->Y:pos | fall | 2.88 | 0.4506 | 0.4508 | 0.2 | 0.0350 | 0.00 | 0.09 | 0.451 | 0.499 | 0.402 | in the map |
| SL | xor2 | XOR2xp5_ASAP7_75t_SL | B->Y:neg | rise | 2.88 | 0.4662 | 0.4664 | 0.2 | 0.0489 | 0.07 | 0.03 | 0.467 | 0.561 | 0.432 | in the map |
| SL | xor2 | XOR2xp5_ASAP7_75t_SL | B->Y:neg | fall | 2.88 | 0.4361 | 0.4367 | 0.7 | 0.0257 | 0.03 | 0.09 | 0.435 | 0.542 | none | in the map |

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
| BUFx2_ASAP7_75t_R | A->Y | rise | 128.77 | 60.96 | -52.7 % | 98.79 | 69.69 | -29.4 % |
| BUFx2_ASAP7_75t_R | A->Y | fall | 119.75 | 59.26 | -50.5 % | 97.50 | 66.22 | -32.1 % |
| INVx1_ASAP7_75t_R | A->Y | rise | 94.52 | 44.49 | -52.9 % | 70.72 | 50.62 | -28.4 % |
| INVx1_ASAP7_75t_R | A->Y | fall | 69.66 | 37.69 | -45.9 % | 59.71 | 40.69 | -31.9 % |
| NAND2xp5_ASAP7_75t_R | A->Y | rise | 79.46 | 38.64 | -51.4 % | 59.79 | 43.69 | -26.9 % |
| NAND2xp5_ASAP7_75t_R | A->Y | fall | 75.57 | 38.24 | -49.4 % | 62.90 | 41.50 | -34.0 % |
| NAND2xp5_ASAP7_75t_R | B->Y | rise | 78.68 | 37.73 | -52.0 % | 58.94 | 42.74 | -27.5 % |
| NAND2xp5_ASAP7_75t_R | B->Y | fall | 75.36 | 37.77 | -49.9 % | 62.49 | 41.10 | -34.2 % |
| MAJIxp5_ASAP7_75t_R | B->Y | rise | 124.78 | 56.82 | -54.5 % | 90.00 | 65.09 | -27.7 % |
| MAJIxp5_ASAP7_75t_R | B->Y | fall | 85.88 | 43.45 | -49.4 % | 73.29 | 48.20 | -34.2 % |
| MAJIxp5_ASAP7_75t_R | C->Y | rise | 118.98 | 54.64 | -54.1 % | 86.49 | 62.62 | -27.6 % |
| MAJIxp5_ASAP7_75t_R | C->Y | fall | 82.78 | 42.76 | -48.3 % | 69.78 | 46.73 | -33.0 % |
| MAJIxp5_ASAP7_75t_R | A->Y | rise | 116.50 | 53.36 | -54.2 % | 83.18 | 60.01 | -27.9 % |
| MAJIxp5_ASAP7_75t_R | A->Y | fall | 80.38 | 40.91 | -49.1 % | 67.55 | 44.49 | -34.1 % |
| BUFx2_ASAP7_75t_L | A->Y | rise | 70.46 | 45.62 | -35.3 % | 65.50 | 52.38 | -20.0 % |
| BUFx2_ASAP7_75t_L | A->Y | fall | 65.31 | 44.27 | -32.2 % | 62.46 | 49.23 | -21.2 % |
| INVx1_ASAP7_75t_L | A->Y | rise | 52.64 | 33.80 | -35.8 % | 48.16 | 38.63 | -19.8 % |
| INVx1_ASAP7_75t_L | A->Y | fall | 39.62 | 28.68 | -27.6 % | 38.49 | 30.92 | -19.7 % |
| NAND2xp5_ASAP7_75t_L | A->Y | rise | 45.20 | 29.51 | -34.7 % | 41.13 | 33.19 | -19.3 % |
| NAND2xp5_ASAP7_75t_L | A->Y | fall | 40.06 | 27.35 | -31.7 % | 37.96 | 29.63 | -21.9 % |
| NAND2xp5_ASAP7_75t_L | B->Y | rise | 44.42 | 28.60 | -35.6 % | 40.36 | 32.43 | -19.6 % |
| NAND2xp5_ASAP7_75t_L | B->Y | fall | 39.99 | 27.40 | -31.5 % | 38.15 | 29.90 | -21.6 % |
| AOI22xp5_ASAP7_75t_L | A1->Y | rise | 63.53 | 39.37 | -38.0 % | 55.95 | 45.17 | -19.3 % |
| AOI22xp5_ASAP7_75t_L | A1->Y | fall | 42.54 | 29.32 | -31.1 % | 40.82 | 31.83 | -22.0 % |
| AOI22xp5_ASAP7_75t_L | A2->Y | rise | 63.00 | 38.68 | -38.6 % | 55.44 | 44.67 | -19.4 % |
| AOI22xp5_ASAP7_75t_L | A2->Y | fall | 42.93 | 29.94 | -30.3 % | 41.45 | 32.75 | -21.0 % |
| AOI22xp5_ASAP7_75t_L | B2->Y | rise | 62.40 | 38.29 | -38.6 % | 54.70 | 43.65 | -20.2 % |
| AOI22xp5_ASAP7_75t_L | B2->Y | fall | 41.28 | 28.70 | -30.5 % | 40.07 | 31.40 | -21.6 % |
| AOI22xp5_ASAP7_75t_L | B1->Y | rise | 63.17 | 38.97 | -38.3 % | 55.42 | 44.30 | -20.1 % |
| AOI22xp5_ASAP7_75t_L | B1->Y | fall | 41.04 | 28.14 | -31.4 % | 39.58 | 30.86 | -22.0 % |
| BUFx2_ASAP7_75t_SL | A->Y | rise | 47.32 | 36.00 | -23.9 % | 48.59 | 41.75 | -14.1 % |
| BUFx2_ASAP7_75t_SL | A->Y | fall | 44.79 | 35.24 | -21.3 % | 46.03 | 39.57 | -14.0 % |
| INVx1_ASAP7_75t_SL | A->Y | rise | 35.50 | 27.07 | -23.8 % | 35.94 | 30.87 | -14.1 % |
| INVx1_ASAP7_75t_SL | A->Y | fall | 28.37 | 23.28 | -17.9 % | 28.84 | 25.14 | -12.8 % |
| NAND2xp5_ASAP7_75t_SL | A->Y | rise | 30.90 | 23.75 | -23.1 % | 30.82 | 26.88 | -12.8 % |
| NAND2xp5_ASAP7_75t_SL | A->Y | fall | 26.78 | 20.98 | -21.7 % | 26.69 | 22.86 | -14.4 % |
| NAND2xp5_ASAP7_75t_SL | B->Y | rise | 30.21 | 23.21 | -23.2 % | 30.18 | 26.22 | -13.1 % |
| NAND2xp5_ASAP7_75t_SL | B->Y | fall | 27.28 | 21.77 | -20.2 % | 27.51 | 23.63 | -14.1 % |
| XOR2xp5_ASAP7_75t_SL | A->Y:pos | rise | 48.86 | 36.13 | -26.0 % | 49.34 | 42.18 | -14.5 % |
| XOR2xp5_ASAP7_75t_SL | A->Y:pos | fall | 34.23 | 25.65 | -25.1 % | 33.64 | 28.97 | -13.9 % |
| XOR2xp5_ASAP7_75t_SL | A->Y:neg | rise | 40.27 | 29.15 | -27.6 % | 39.21 | 33.58 | -14.4 % |
| XOR2xp5_ASAP7_75t_SL | A->Y:neg | fall | 28.24 | 21.95 | -22.3 % | 28.27 | 24.18 | -14.5 % |
| XOR2xp5_ASAP7_75t_SL | B->Y:pos | rise | 48.17 | 35.45 | -26.4 % | 48.45 | 41.60 | -14.1 % |
| XOR2xp5_ASAP7_75t_SL | B->Y:pos | fall | 33.73 | 26.13 | -22.5 % | 33.71 | 29.13 | -13.6 % |
| XOR2xp5_ASAP7_75t_SL | B->Y:neg | rise | 39.73 | 28.72 | -27.7 % | 38.83 | 33.18 | -14.6 % |
| XOR2xp5_ASAP7_75t_SL | B->Y:neg | fall | 29.14 | 23.23 | -20.3 % | 29.46 | 25.30 | -14.1 % |
