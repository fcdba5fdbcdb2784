# Temperature-inversion map of the default set, tt

Made by `cornerwatch inversion` from `make inversion` at commit 2f8703e on the surfaces of the `make run` of commit 8642ff0, its ngspice points read from that tree's cache of the same decks, 2026-12-20. Each arc and output edge is sampled at 20 ps and the kit cell's fourth load index from 0.30 to 0.90 V at -40 C and 125 C, with a 1 ps maximum step and reltol 0.0001. g(V) = delay(125 C) - delay(-40 C). The line root comes from brentq on the line's spline, refined until |g| at the root over its slope is under 5 mV; the bisection root from ngspice, halving to 2 mV. The step check reruns the bisection root at 0.5 ps and reltol 1e-05, and gives the change of g over the slope (limit 5 mV). The 4-D roots come from the characterised surfaces, which cover 0.40 to 0.90 V only, at the fourth, the smallest and the largest load index.

| flavour | family | cell | arc | edge | load (fF) | line root (V) | bisection root (V) | difference (mV) | slope (ps/mV) | refine (mV) | step check (mV) | 4-D root (V) | 4-D at smallest load | 4-D at largest load | status |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| R | buffer | BUFx2_ASAP7_75t_R | A->Y | rise | 11.52 | 0.5437 | 0.5430 | 0.7 | 0.1086 | 0.01 | 0.03 | 0.543 | 0.592 | 0.532 | in the map |
| R | buffer | BUFx2_ASAP7_75t_R | A->Y | fall | 11.52 | 0.5327 | 0.5320 | 0.6 | 0.0967 | 0.06 | 0.04 | 0.532 | 0.572 | 0.515 | in the map |
| R | majority | MAJIxp5_ASAP7_75t_R | B->Y | rise | 2.88 | 0.5638 | 0.5635 | 0.3 | 0.0889 | 0.54 | - | 0.564 | 0.608 | 0.552 | step check not run |
| R | majority | MAJIxp5_ASAP7_75t_R | B->Y | fall | 2.88 | 0.5251 | 0.5247 | 0.4 | 0.0609 | 4.17 | - | 0.526 | 0.561 | 0.522 | step check not run |
| R | majority | MAJIxp5_ASAP7_75t_R | C->Y | rise | 2.88 | 0.5623 | 0.5617 | 0.6 | 0.0904 | 1.27 | - | 0.563 | 0.604 | 0.552 | step check not run |
| R | majority | MAJIxp5_ASAP7_75t_R | C->Y | fall | 2.88 | 0.5364 | 0.5359 | 0.5 | 0.0485 | 3.18 | - | 0.538 | 0.600 | 0.523 | step check not run |
| R | majority | MAJIxp5_ASAP7_75t_R | A->Y | rise | 2.88 | 0.5700 | 0.5695 | 0.5 | 0.0755 | 0.02 | 0.03 | 0.570 | 0.645 | 0.552 | in the map |
| R | majority | MAJIxp5_ASAP7_75t_R | A->Y | fall | 2.88 | 0.5365 | 0.5367 | 0.2 | 0.0490 | 0.07 | 0.04 | 0.538 | 0.601 | 0.522 | in the map |
| R | mapping | INVx1_ASAP7_75t_R | A->Y | rise | 5.76 | 0.5479 | 0.5477 | 0.2 | 0.0784 | 0.00 | 0.04 | 0.548 | 0.746 | 0.531 | in the map |
| R | mapping | INVx1_ASAP7_75t_R | A->Y | fall | 5.76 | 0.5318 | 0.5320 | 0.3 | 0.0429 | 0.11 | 0.05 | 0.532 | 0.725 | 0.512 | in the map |
| R | mapping | NAND2xp5_ASAP7_75t_R | A->Y | rise | 2.88 | 0.5517 | 0.5523 | 0.7 | 0.0606 | 0.01 | 0.05 | 0.552 | 0.683 | 0.532 | in the map |
| R | mapping | NAND2xp5_ASAP7_75t_R | A->Y | fall | 2.88 | 0.5455 | 0.5461 | 0.6 | 0.0404 | 0.01 | 0.02 | 0.546 | 0.746 | 0.522 | in the map |
| R | mapping | NAND2xp5_ASAP7_75t_R | B->Y | rise | 2.88 | 0.5530 | 0.5523 | 0.7 | 0.0590 | 0.01 | 0.05 | 0.553 | 0.726 | 0.532 | in the map |
| R | mapping | NAND2xp5_ASAP7_75t_R | B->Y | fall | 2.88 | 0.5445 | 0.5445 | 0.0 | 0.0414 | 0.02 | 0.05 | 0.546 | 0.730 | 0.523 | in the map |
| L | aoi22 | AOI22xp5_ASAP7_75t_L | A1->Y | rise | 2.88 | 0.5179 | 0.5180 | 0.1 | 0.0599 | 0.44 | 0.01 | 0.517 | 0.607 | 0.494 | in the map |
| L | aoi22 | AOI22xp5_ASAP7_75t_L | A1->Y | fall | 2.88 | 0.4884 | 0.4883 | 0.1 | 0.0307 | 0.09 | 0.02 | 0.486 | 0.628 | 0.460 | in the map (step check at 0.4888 V, where the root's own run failed) |
| L | aoi22 | AOI22xp5_ASAP7_75t_L | A2->Y | rise | 2.88 | 0.5176 | 0.5180 | 0.4 | 0.0600 | 0.46 | 0.02 | 0.518 | 0.611 | 0.494 | in the map |
| L | aoi22 | AOI22xp5_ASAP7_75t_L | A2->Y | fall | 2.88 | 0.4812 | 0.4805 | 0.8 | 0.0345 | 0.11 | 0.07 | 0.480 | 0.577 | 0.459 | in the map |
| L | aoi22 | AOI22xp5_ASAP7_75t_L | B2->Y | rise | 2.88 | 0.5184 | 0.5180 | 0.4 | 0.0601 | 0.02 | 0.04 | 0.519 | 0.603 | 0.494 | in the map |
| L | aoi22 | AOI22xp5_ASAP7_75t_L | B2->Y | fall | 2.88 | 0.4738 | 0.4742 | 0.4 | 0.0395 | 0.08 | 0.02 | 0.471 | 0.568 | 0.458 | in the map |
| L | aoi22 | AOI22xp5_ASAP7_75t_L | B1->Y | rise | 2.88 | 0.5189 | 0.5195 | 0.6 | 0.0600 | 0.02 | 0.05 | 0.518 | 0.621 | 0.496 | in the map |
| L | aoi22 | AOI22xp5_ASAP7_75t_L | B1->Y | fall | 2.88 | 0.4804 | 0.4805 | 0.1 | 0.0354 | 0.14 | 0.05 | 0.481 | 0.586 | 0.462 | in the map |
| L | buffer | BUFx2_ASAP7_75t_L | A->Y | rise | 11.52 | 0.4890 | 0.4883 | 0.7 | 0.0871 | 0.03 | 0.05 | 0.489 | 0.551 | 0.474 | in the map |
| L | buffer | BUFx2_ASAP7_75t_L | A->Y | fall | 11.52 | 0.4794 | 0.4789 | 0.5 | 0.0718 | 0.08 | 0.06 | 0.479 | 0.532 | 0.454 | in the map |
| L | mapping | INVx1_ASAP7_75t_L | A->Y | rise | 5.76 | 0.4964 | 0.4961 | 0.3 | 0.0612 | 0.02 | 0.05 | 0.495 | 0.678 | 0.473 | in the map |
| L | mapping | INVx1_ASAP7_75t_L | A->Y | fall | 5.76 | 0.4779 | 0.4773 | 0.6 | 0.0307 | 0.14 | 0.06 | 0.476 | 0.661 | 0.449 | in the map |
| L | mapping | NAND2xp5_ASAP7_75t_L | A->Y | rise | 2.88 | 0.5036 | 0.5039 | 0.3 | 0.0452 | 0.00 | 0.06 | 0.503 | 0.647 | 0.474 | in the map |
| L | mapping | NAND2xp5_ASAP7_75t_L | A->Y | fall | 2.88 | 0.5007 | 0.5008 | 0.1 | 0.0257 | 0.01 | 0.00 | 0.499 | 0.712 | 0.460 | in the map |
| L | mapping | NAND2xp5_ASAP7_75t_L | B->Y | rise | 2.88 | 0.5037 | 0.5039 | 0.2 | 0.0448 | 0.01 | 0.07 | 0.505 | 0.659 | 0.474 | in the map |
| L | mapping | NAND2xp5_ASAP7_75t_L | B->Y | fall | 2.88 | 0.4923 | 0.4930 | 0.7 | 0.0288 | 0.06 | 0.06 | 0.492 | 0.650 | 0.458 | in the map |
| SL | buffer | BUFx2_ASAP7_75t_SL | A->Y | rise | 11.52 | 0.4299 | 0.4305 | 0.6 | 0.0745 | 0.04 | 0.04 | 0.432 | 0.493 | 0.410 | in the map |
| SL | buffer | BUFx2_ASAP7_75t_SL | A->Y | fall | 11.52 | 0.4237 | 0.4242 | 0.5 | 0.0590 | 0.08 | 0.08 | 0.424 | 0.482 | none | in the map |
| SL | mapping | INVx1_ASAP7_75t_SL | A->Y | rise | 5.76 | 0.4406 | 0.4398 | 0.7 | 0.0500 | 0.04 | 0.06 | 0.442 | 0.595 | 0.411 | in the map |
| SL | mapping | INVx1_ASAP7_75t_SL | A->Y | fall | 5.76 | 0.4267 | 0.4273 | 0.7 | 0.0243 | 0.14 | 0.08 | 0.427 | 0.583 | none | in the map |
| SL | mapping | NAND2xp5_ASAP7_75t_SL | A->Y | rise | 2.88 | 0.4521 | 0.4523 | 0.3 | 0.0362 | 0.01 | 0.08 | 0.453 | 0.573 | 0.415 | in the map |
| SL | mapping | NAND2xp5_ASAP7_75t_SL | A->Y | fall | 2.88 | 0.4546 | 0.4539 | 0.7 | 0.0195 | 0.05 | 0.04 | 0.455 | 0.625 | none | in the map |
| SL | mapping | NAND2xp5_ASAP7_75t_SL | B->Y | rise | 2.88 | 0.4510 | 0.4508 | 0.2 | 0.0365 | 0.00 | 0.07 | 0.452 | 0.582 | 0.413 | in the map |
| SL | mapping | NAND2xp5_ASAP7_75t_SL | B->Y | fall | 2.88 | 0.4392 | 0.4398 | 0.7 | 0.0232 | 0.02 | 0.09 | 0.442 | 0.580 | none | in the map |
| SL | xor2 | XOR2xp5_ASAP7_75t_SL | A->Y:pos | rise | 2.88 | 0.4430 | 0.4430 | 0.1 | 0.0726 | 0.01 | 0.02 | 0.443 | 0.474 | 0.427 | in the map |
| SL | xor2 | XOR2xp5_ASAP7_75t_SL | A->Y:pos | fall | 2.88 | 0.4668 | 0.4664 | 0.4 | 0.0309 | 0.17 | 0.05 | 0.467 | 0.517 | 0.406 | in the map |
| SL | xor2 | XOR2xp5_ASAP7_75t_SL | A->Y:neg | rise | 2.88 | 0.4695 | 0.4695 | 0.0 | 0.0472 | 0.05 | 0.03 | 0.469 | 0.560 | 0.432 | in the map |
| SL | xor2 | XOR2xp5_ASAP7_75t_SL | A->Y:neg | fall | 2.88 | 0.4488 | 0.4492 | 0.4 | 0.0221 | 0.00 | 0.06 | 0.450 | 0.573 | none | in the map |
| SL | xor2 | XOR2xp5_ASAP7_75t_SL | B->Y:pos | rise | 2.88 | 0.4460 | 0.4461 | 0.1 | 0.0713 | 0.01 | 0.02 | 0.446 | 0.482 | 0.427 | in the map |
| SL | xor2 | XOR2xp5_ASAP7_75t_SL | B->Y:pos | fall | 2.88 | 0.4506 | 0.4508 | 0.2 | 0.0350 | 0.00 | 0.09 | 0.450 | 0.500 | 0.402 | in the map |
| SL | xor2 | XOR2xp5_ASAP7_75t_SL | B->Y:neg | rise | 2.88 | 0.4662 | 0.4664 | 0.2 | 0.0489 | 0.07 | 0.03 | 0.466 | 0.561 | 0.431 | in the map |
| SL | xor2 | XOR2xp5_ASAP7_75t_SL | B->Y:neg | fall | 2.88 | 0.4361 | 0.4367 | 0.7 | 0.0257 | 0.03 | 0.09 | 0.434 | 0.545 | none | in the map |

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
| BUFx2_ASAP7_75t_R | A->Y | rise | 128.77 | 61.08 | -52.6 % | 98.79 | 69.86 | -29.3 % |
| BUFx2_ASAP7_75t_R | A->Y | fall | 119.75 | 59.30 | -50.5 % | 97.50 | 66.33 | -32.0 % |
| INVx1_ASAP7_75t_R | A->Y | rise | 94.52 | 44.62 | -52.8 % | 70.72 | 50.83 | -28.1 % |
| INVx1_ASAP7_75t_R | A->Y | fall | 69.66 | 37.84 | -45.7 % | 59.71 | 40.77 | -31.7 % |
| NAND2xp5_ASAP7_75t_R | A->Y | rise | 79.46 | 38.53 | -51.5 % | 59.79 | 43.56 | -27.1 % |
| NAND2xp5_ASAP7_75t_R | A->Y | fall | 75.57 | 38.19 | -49.5 % | 62.90 | 41.57 | -33.9 % |
| NAND2xp5_ASAP7_75t_R | B->Y | rise | 78.68 | 38.12 | -51.6 % | 58.94 | 42.68 | -27.6 % |
| NAND2xp5_ASAP7_75t_R | B->Y | fall | 75.36 | 38.10 | -49.4 % | 62.49 | 41.17 | -34.1 % |
| MAJIxp5_ASAP7_75t_R | B->Y | rise | 124.78 | 57.01 | -54.3 % | 90.00 | 64.90 | -27.9 % |
| MAJIxp5_ASAP7_75t_R | B->Y | fall | 85.88 | 43.66 | -49.2 % | 73.29 | 48.07 | -34.4 % |
| MAJIxp5_ASAP7_75t_R | C->Y | rise | 118.98 | 54.76 | -54.0 % | 86.49 | 62.56 | -27.7 % |
| MAJIxp5_ASAP7_75t_R | C->Y | fall | 82.78 | 42.75 | -48.4 % | 69.78 | 46.64 | -33.2 % |
| MAJIxp5_ASAP7_75t_R | A->Y | rise | 116.50 | 53.33 | -54.2 % | 83.18 | 60.01 | -27.9 % |
| MAJIxp5_ASAP7_75t_R | A->Y | fall | 80.38 | 40.96 | -49.0 % | 67.55 | 44.57 | -34.0 % |
| BUFx2_ASAP7_75t_L | A->Y | rise | 70.46 | 45.56 | -35.3 % | 65.50 | 52.38 | -20.0 % |
| BUFx2_ASAP7_75t_L | A->Y | fall | 65.31 | 44.15 | -32.4 % | 62.46 | 49.22 | -21.2 % |
| INVx1_ASAP7_75t_L | A->Y | rise | 52.64 | 33.91 | -35.6 % | 48.16 | 38.63 | -19.8 % |
| INVx1_ASAP7_75t_L | A->Y | fall | 39.62 | 28.67 | -27.6 % | 38.49 | 30.80 | -20.0 % |
| NAND2xp5_ASAP7_75t_L | A->Y | rise | 45.20 | 29.42 | -34.9 % | 41.13 | 33.19 | -19.3 % |
| NAND2xp5_ASAP7_75t_L | A->Y | fall | 40.06 | 27.32 | -31.8 % | 37.96 | 29.57 | -22.1 % |
| NAND2xp5_ASAP7_75t_L | B->Y | rise | 44.42 | 28.91 | -34.9 % | 40.36 | 32.73 | -18.9 % |
| NAND2xp5_ASAP7_75t_L | B->Y | fall | 39.99 | 27.59 | -31.0 % | 38.15 | 30.08 | -21.2 % |
| AOI22xp5_ASAP7_75t_L | A1->Y | rise | 63.53 | 39.39 | -38.0 % | 55.95 | 45.05 | -19.5 % |
| AOI22xp5_ASAP7_75t_L | A1->Y | fall | 42.54 | 29.36 | -31.0 % | 40.82 | 31.85 | -22.0 % |
| AOI22xp5_ASAP7_75t_L | A2->Y | rise | 63.00 | 38.73 | -38.5 % | 55.44 | 44.51 | -19.7 % |
| AOI22xp5_ASAP7_75t_L | A2->Y | fall | 42.93 | 29.97 | -30.2 % | 41.45 | 32.56 | -21.5 % |
| AOI22xp5_ASAP7_75t_L | B2->Y | rise | 62.40 | 38.45 | -38.4 % | 54.70 | 43.87 | -19.8 % |
| AOI22xp5_ASAP7_75t_L | B2->Y | fall | 41.28 | 28.68 | -30.5 % | 40.07 | 31.35 | -21.8 % |
| AOI22xp5_ASAP7_75t_L | B1->Y | rise | 63.17 | 39.09 | -38.1 % | 55.42 | 44.62 | -19.5 % |
| AOI22xp5_ASAP7_75t_L | B1->Y | fall | 41.04 | 28.24 | -31.2 % | 39.58 | 30.90 | -21.9 % |
| BUFx2_ASAP7_75t_SL | A->Y | rise | 47.32 | 35.98 | -24.0 % | 48.59 | 41.70 | -14.2 % |
| BUFx2_ASAP7_75t_SL | A->Y | fall | 44.79 | 35.19 | -21.4 % | 46.03 | 39.51 | -14.2 % |
| INVx1_ASAP7_75t_SL | A->Y | rise | 35.50 | 27.06 | -23.8 % | 35.94 | 30.85 | -14.2 % |
| INVx1_ASAP7_75t_SL | A->Y | fall | 28.37 | 23.22 | -18.2 % | 28.84 | 25.08 | -13.0 % |
| NAND2xp5_ASAP7_75t_SL | A->Y | rise | 30.90 | 23.74 | -23.2 % | 30.82 | 26.86 | -12.8 % |
| NAND2xp5_ASAP7_75t_SL | A->Y | fall | 26.78 | 20.86 | -22.1 % | 26.69 | 22.80 | -14.6 % |
| NAND2xp5_ASAP7_75t_SL | B->Y | rise | 30.21 | 23.12 | -23.5 % | 30.18 | 26.11 | -13.5 % |
| NAND2xp5_ASAP7_75t_SL | B->Y | fall | 27.28 | 21.65 | -20.6 % | 27.51 | 23.48 | -14.7 % |
| XOR2xp5_ASAP7_75t_SL | A->Y:pos | rise | 48.86 | 36.13 | -26.1 % | 49.34 | 42.26 | -14.3 % |
| XOR2xp5_ASAP7_75t_SL | A->Y:pos | fall | 34.23 | 25.60 | -25.2 % | 33.64 | 28.93 | -14.0 % |
| XOR2xp5_ASAP7_75t_SL | A->Y:neg | rise | 40.27 | 29.12 | -27.7 % | 39.21 | 33.61 | -14.3 % |
| XOR2xp5_ASAP7_75t_SL | A->Y:neg | fall | 28.24 | 21.94 | -22.3 % | 28.27 | 24.18 | -14.4 % |
| XOR2xp5_ASAP7_75t_SL | B->Y:pos | rise | 48.17 | 35.43 | -26.5 % | 48.45 | 41.61 | -14.1 % |
| XOR2xp5_ASAP7_75t_SL | B->Y:pos | fall | 33.73 | 25.98 | -23.0 % | 33.71 | 29.09 | -13.7 % |
| XOR2xp5_ASAP7_75t_SL | B->Y:neg | rise | 39.73 | 28.65 | -27.9 % | 38.83 | 33.21 | -14.5 % |
| XOR2xp5_ASAP7_75t_SL | B->Y:neg | fall | 29.14 | 23.30 | -20.0 % | 29.46 | 25.34 | -14.0 % |
