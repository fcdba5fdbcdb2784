# Temperature-inversion map of the full set, tt

Made by `cornerwatch inversion` from inversion through the start ladder at 5b93810. Each arc and output edge is sampled at 20 ps and the kit cell's fourth load index from 0.30 to 0.90 V at -40 C and 125 C, with a 1 ps maximum step and reltol 0.0001. g(V) = delay(125 C) - delay(-40 C). The line root comes from brentq on the line's spline, refined until |g| at the root over its slope is under 5 mV; the bisection root from ngspice, halving to 2 mV. The step check reruns the bisection root at 0.5 ps and reltol 1e-05, and gives the change of g over the slope (limit 5 mV). Where the finer run finds no operating point, every node of its transient's operating point is held at the standard run's converged voltages (.ic), and the status says so. The 4-D roots come from the characterised surfaces, which cover 0.40 to 0.90 V only, at the fourth, the smallest and the largest load index.

| flavour | family | cell | arc | edge | load (fF) | line root (V) | bisection root (V) | difference (mV) | slope (ps/mV) | refine (mV) | step check (mV) | 4-D root (V) | 4-D at smallest load | 4-D at largest load | status |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| R | aoi22 | AOI22x1_ASAP7_75t_R | B2->Y | rise | 5.76 | 0.5643 | 0.5643 | 0.0 | 0.0811 | 0.42 | 0.01 | 0.564 | 0.624 | 0.550 | in the map |
| R | aoi22 | AOI22x1_ASAP7_75t_R | B2->Y | fall | 5.76 | 0.5331 | 0.5331 | 0.0 | 0.0537 | 3.82 | 0.04 | 0.533 | 0.604 | 0.521 | in the map (the step check's operating point at reltol 1e-05 failed, so its transient started from the standard run's node voltages) |
| R | aoi22 | AOI22x1_ASAP7_75t_R | B1->Y | rise | 5.76 | - | - | - | - | - | - | 0.565 | 0.613 | 0.552 | no line: only 2 supplies have both delays |
| R | aoi22 | AOI22x1_ASAP7_75t_R | B1->Y | fall | 5.76 | - | - | - | - | - | - | 0.535 | 0.621 | 0.521 | no line: only 2 supplies have both delays |
| R | aoi22 | AOI22x1_ASAP7_75t_R | A2->Y | rise | 5.76 | 0.5692 | 0.5696 | 0.4 | 0.0776 | 0.02 | - | 0.570 | 0.653 | 0.551 | step check not run |
| R | aoi22 | AOI22x1_ASAP7_75t_R | A2->Y | fall | 5.76 | 0.5335 | - | - | 0.0536 | 1.11 | - | 0.534 | 0.631 | 0.520 | bisection trials in [0.5100, 0.5500] V all failed; no line or bisection root; step check not run |
| R | aoi22 | AOI22x1_ASAP7_75t_R | A1->Y | rise | 5.76 | - | - | - | - | - | - | 0.570 | 0.647 | 0.551 | no line: only 3 supplies have both delays |
| R | aoi22 | AOI22x1_ASAP7_75t_R | A1->Y | fall | 5.76 | - | - | - | - | - | - | 0.536 | 0.635 | 0.521 | no line: only 3 supplies have both delays |
| R | majority | MAJx2_ASAP7_75t_R | A->Y | rise | 11.52 | 0.5451 | 0.5445 | 0.6 | 0.1237 | 0.00 | 0.02 | 0.548 | 0.579 | 0.531 | in the map |
| R | majority | MAJx2_ASAP7_75t_R | A->Y | fall | 11.52 | 0.5324 | 0.5320 | 0.4 | 0.1356 | 0.18 | 0.02 | 0.535 | 0.578 | 0.516 | in the map |
| R | majority | MAJx2_ASAP7_75t_R | B->Y | rise | 11.52 | 0.5354 | 0.5352 | 0.3 | 0.1456 | 0.34 | 0.55 | 0.535 | 0.559 | 0.529 | in the map |
| R | majority | MAJx2_ASAP7_75t_R | B->Y | fall | 11.52 | 0.5313 | 0.5320 | 0.7 | 0.1454 | 0.77 | 0.02 | 0.532 | 0.563 | 0.514 | in the map (step check at 0.5325 V, where the root's own run failed) |
| R | majority | MAJx2_ASAP7_75t_R | C->Y | rise | 11.52 | 0.5390 | 0.5383 | 0.7 | 0.1268 | 0.20 | 0.02 | 0.539 | 0.581 | 0.530 | in the map (step check at 0.5388 V, where the root's own run failed) |
| R | majority | MAJx2_ASAP7_75t_R | C->Y | fall | 11.52 | 0.5295 | 0.5289 | 0.6 | 0.1429 | 0.16 | 0.01 | 0.530 | 0.563 | 0.514 | in the map |
| R | majority | MAJx3_ASAP7_75t_R | A->Y | rise | 11.52 | 0.5518 | 0.5523 | 0.6 | 0.0994 | 0.00 | 0.02 | 0.552 | 0.592 | 0.534 | in the map |
| R | majority | MAJx3_ASAP7_75t_R | A->Y | fall | 11.52 | 0.5405 | 0.5398 | 0.6 | 0.1196 | 0.54 | 0.02 | 0.542 | 0.580 | 0.520 | in the map |
| R | majority | MAJx3_ASAP7_75t_R | B->Y | rise | 11.52 | 0.5404 | 0.5399 | 0.5 | 0.1195 | 1.08 | - | 0.541 | 0.575 | 0.532 | step check not run |
| R | majority | MAJx3_ASAP7_75t_R | B->Y | fall | 11.52 | 0.5381 | 0.5387 | 0.7 | 0.1425 | 0.89 | 0.02 | 0.539 | 0.569 | 0.518 | in the map (step check at 0.5382 V, where the root's own run failed) |
| R | majority | MAJx3_ASAP7_75t_R | C->Y | rise | 11.52 | 0.5465 | - | - | 0.1002 | 0.20 | - | 0.547 | 0.597 | 0.531 | bisection did not close within 16 trials: [0.5442, 0.5479] V; no line or bisection root; step check not run |
| R | majority | MAJx3_ASAP7_75t_R | C->Y | fall | 11.52 | 0.5360 | - | - | 0.1412 | 27.56 | - | 0.537 | 0.570 | 0.516 | line refinement runs near 0.5360 V all failed in ngspice; bisection trials in [0.5317, 0.5385] V all failed; no line or bisection root; step check not run |

## Largest agreement error per flavour

| flavour | largest (mV) |
|---|---|
| R | 0.7 |

## Sign of the temperature coefficient at each corner supply

+ : delay grows with temperature; - : inverted, delay falls as temperature rises. From the line.

| cell | arc | edge | 0.45 V | 0.63 V | 0.70 V | 0.77 V |
|---|---|---|---|---|---|---|
| AOI22x1 | B2->Y | rise | R - | R + | R + | R + |
| AOI22x1 | B2->Y | fall | R - | R + | R + | R + |
| AOI22x1 | B1->Y | rise | R ? | R ? | R ? | R ? |
| AOI22x1 | B1->Y | fall | R ? | R ? | R ? | R ? |
| AOI22x1 | A2->Y | rise | R - | R + | R + | R + |
| AOI22x1 | A2->Y | fall | R - | R + | R + | R + |
| AOI22x1 | A1->Y | rise | R ? | R ? | R ? | R ? |
| AOI22x1 | A1->Y | fall | R ? | R ? | R ? | R ? |
| MAJx2 | A->Y | rise | R - | R + | R + | R + |
| MAJx2 | A->Y | fall | R - | R + | R + | R + |
| MAJx2 | B->Y | rise | R - | R + | R + | R + |
| MAJx2 | B->Y | fall | R - | R + | R + | R + |
| MAJx2 | C->Y | rise | R - | R + | R + | R + |
| MAJx2 | C->Y | fall | R - | R + | R + | R + |
| MAJx3 | A->Y | rise | R - | R + | R + | R + |
| MAJx3 | A->Y | fall | R - | R + | R + | R + |
| MAJx3 | B->Y | rise | R - | R + | R + | R + |
| MAJx3 | B->Y | fall | R - | R + | R + | R + |
| MAJx3 | C->Y | rise | R - | R + | R + | R + |
| MAJx3 | C->Y | fall | R - | R + | R + | R + |

## Linear derate from tt_0p70v_25c

One supply and one temperature factor, each the 4-D surface's relative slope at 0.70 V and 25 C, against the line's ngspice delays at 0.45 V.

| cell | arc | edge | delay at 0.45 V, -40 C (ps) | derated | error | delay at 0.45 V, 125 C (ps) | derated | error |
|---|---|---|---|---|---|---|---|---|
| AOI22x1_ASAP7_75t_R | B2->Y | rise | nan | 54.21 | +nan % | 85.14 | 61.99 | -27.2 % |
| AOI22x1_ASAP7_75t_R | B2->Y | fall | nan | 41.74 | +nan % | 68.65 | 45.63 | -33.5 % |
| AOI22x1_ASAP7_75t_R | B1->Y | rise | nan | 54.31 | +nan % | 85.31 | 61.86 | -27.5 % |
| AOI22x1_ASAP7_75t_R | B1->Y | fall | nan | 41.34 | +nan % | 68.25 | 45.20 | -33.8 % |
| AOI22x1_ASAP7_75t_R | A2->Y | rise | 117.63 | 53.68 | -54.4 % | 83.87 | 60.78 | -27.5 % |
| AOI22x1_ASAP7_75t_R | A2->Y | fall | 79.02 | 39.35 | -50.2 % | 66.11 | 43.17 | -34.7 % |
| AOI22x1_ASAP7_75t_R | A1->Y | rise | nan | 54.05 | +nan % | 84.01 | 60.77 | -27.7 % |
| AOI22x1_ASAP7_75t_R | A1->Y | fall | nan | 39.22 | +nan % | 65.69 | 43.15 | -34.3 % |
| MAJx2_ASAP7_75t_R | A->Y | rise | 151.17 | 70.13 | -53.6 % | 116.00 | 80.80 | -30.3 % |
| MAJx2_ASAP7_75t_R | A->Y | fall | 154.15 | 73.21 | -52.5 % | 123.70 | 83.09 | -32.8 % |
| MAJx2_ASAP7_75t_R | B->Y | rise | 156.46 | 73.24 | -53.2 % | 122.92 | 84.82 | -31.0 % |
| MAJx2_ASAP7_75t_R | B->Y | fall | 161.72 | 77.04 | -52.4 % | 129.58 | 88.13 | -32.0 % |
| MAJx2_ASAP7_75t_R | C->Y | rise | 152.11 | 72.18 | -52.5 % | 119.42 | 82.77 | -30.7 % |
| MAJx2_ASAP7_75t_R | C->Y | fall | 155.74 | 75.16 | -51.7 % | 126.04 | 85.94 | -31.8 % |
| MAJx3_ASAP7_75t_R | A->Y | rise | 140.76 | 66.71 | -52.6 % | 108.58 | 75.22 | -30.7 % |
| MAJx3_ASAP7_75t_R | A->Y | fall | 157.89 | 73.84 | -53.2 % | 123.58 | 83.88 | -32.1 % |
| MAJx3_ASAP7_75t_R | B->Y | rise | 146.01 | 69.63 | -52.3 % | 115.41 | 78.90 | -31.6 % |
| MAJx3_ASAP7_75t_R | B->Y | fall | 165.84 | 77.62 | -53.2 % | 129.73 | 88.85 | -31.5 % |
| MAJx3_ASAP7_75t_R | C->Y | rise | 141.56 | 68.43 | -51.7 % | 111.75 | 77.15 | -31.0 % |
| MAJx3_ASAP7_75t_R | C->Y | fall | 159.65 | 75.60 | -52.6 % | 126.12 | 86.60 | -31.3 % |
