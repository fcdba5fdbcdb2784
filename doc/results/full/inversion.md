# Temperature-inversion map of the full set, tt

Made by `cornerwatch inversion` from the whole set from the baselines at cd088a7. Each arc and output edge is sampled at 20 ps and the kit cell's fourth load index from 0.30 to 0.90 V at -40 C and 125 C, with a 1 ps maximum step and reltol 0.0001. g(V) = delay(125 C) - delay(-40 C). The line root comes from brentq on the line's spline, refined until |g| at the root over its slope is under 5 mV; the bisection root from ngspice, halving to 2 mV. The step check reruns the bisection root at 0.5 ps and reltol 1e-05, and gives the change of g over the slope (limit 5 mV). Where the finer run finds no operating point, every node of its transient's operating point is held at the standard run's converged voltages (.ic), and the status says so. The 4-D roots come from the characterised surfaces, which cover 0.40 to 0.90 V only, at the fourth, the smallest and the largest load index.

| flavour | family | cell | arc | edge | load (fF) | line root (V) | bisection root (V) | difference (mV) | slope (ps/mV) | refine (mV) | step check (mV) | 4-D root (V) | 4-D at smallest load | 4-D at largest load | status |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| R | aoi22 | AOI22x1_ASAP7_75t_R | B2->Y | rise | 5.76 | - | - | - | - | - | - | 0.564 | 0.624 | 0.550 | no line: only 3 supplies have both delays |
| R | aoi22 | AOI22x1_ASAP7_75t_R | B2->Y | fall | 5.76 | - | - | - | - | - | - | 0.533 | 0.604 | 0.521 | no line: only 3 supplies have both delays |
| R | aoi22 | AOI22x1_ASAP7_75t_R | B1->Y | rise | 5.76 | - | - | - | - | - | - | 0.565 | 0.613 | 0.552 | no line: only 0 supplies have both delays |
| R | aoi22 | AOI22x1_ASAP7_75t_R | B1->Y | fall | 5.76 | - | - | - | - | - | - | 0.535 | 0.621 | 0.521 | no line: only 0 supplies have both delays |
| R | aoi22 | AOI22x1_ASAP7_75t_R | A2->Y | rise | 5.76 | 0.5694 | - | - | 0.0769 | - | - | 0.570 | 0.653 | 0.551 | line refinement runs near 0.5694 V all failed in ngspice; bisection trials in [0.5650, 0.6000] V all failed; no line or bisection root; step check not run |
| R | aoi22 | AOI22x1_ASAP7_75t_R | A2->Y | fall | 5.76 | 0.5323 | - | - | 0.0518 | 14.74 | - | 0.534 | 0.631 | 0.520 | line root not known to 5 mV after 8 refinements (last 14.7 mV); bisection trials in [0.5100, 0.5500] V all failed; no line or bisection root; step check not run |
| R | aoi22 | AOI22x1_ASAP7_75t_R | A1->Y | rise | 5.76 | - | - | - | - | - | - | 0.570 | 0.647 | 0.551 | no line: only 0 supplies have both delays |
| R | aoi22 | AOI22x1_ASAP7_75t_R | A1->Y | fall | 5.76 | - | - | - | - | - | - | 0.536 | 0.635 | 0.521 | no line: only 0 supplies have both delays |
| R | aoi22 | AOI22xp33_ASAP7_75t_R | A1->Y | rise | 2.88 | 0.5594 | 0.5602 | 0.8 | 0.1219 | 0.16 | 0.00 | 0.560 | 0.602 | 0.551 | in the map (the step check's operating point at reltol 1e-05 failed, so its transient started from the standard run's node voltages) |
| R | aoi22 | AOI22xp33_ASAP7_75t_R | A1->Y | fall | 2.88 | 0.5298 | 0.5297 | 0.1 | 0.0777 | 0.38 | 0.01 | 0.530 | 0.587 | 0.521 | in the map (the step check's operating point at reltol 1e-05 failed, so its transient started from the standard run's node voltages) |
| R | aoi22 | AOI22xp33_ASAP7_75t_R | A2->Y | rise | 2.88 | 0.5596 | 0.5602 | 0.5 | 0.1220 | 0.20 | 0.00 | 0.559 | 0.612 | 0.551 | in the map |
| R | aoi22 | AOI22xp33_ASAP7_75t_R | A2->Y | fall | 2.88 | 0.5286 | 0.5289 | 0.3 | 0.0808 | 0.76 | 0.02 | 0.529 | 0.581 | 0.521 | in the map |
| R | aoi22 | AOI22xp33_ASAP7_75t_R | B2->Y | rise | 2.88 | 0.5629 | 0.5633 | 0.4 | 0.1182 | 0.00 | 0.02 | 0.563 | 0.623 | 0.551 | in the map |
| R | aoi22 | AOI22xp33_ASAP7_75t_R | B2->Y | fall | 2.88 | 0.5273 | 0.5273 | 0.0 | 0.0840 | 0.09 | 0.02 | 0.527 | 0.594 | 0.520 | in the map |
| R | aoi22 | AOI22xp33_ASAP7_75t_R | B1->Y | rise | 2.88 | 0.5627 | 0.5622 | 0.5 | 0.1185 | 0.05 | 0.02 | 0.563 | 0.608 | 0.552 | in the map (the step check's operating point at reltol 1e-05 failed, so its transient started from the standard run's node voltages) |
| R | aoi22 | AOI22xp33_ASAP7_75t_R | B1->Y | fall | 2.88 | 0.5284 | 0.5283 | 0.1 | 0.0818 | 0.28 | 0.00 | 0.529 | 0.613 | 0.521 | in the map (the step check's operating point at reltol 1e-05 failed, so its transient started from the standard run's node voltages) |
| R | aoi22 | AOI22xp5_ASAP7_75t_R | A1->Y | rise | 2.88 | 0.5641 | 0.5648 | 0.7 | 0.0808 | 0.01 | 0.01 | 0.565 | 0.629 | 0.551 | in the map (the step check's operating point at reltol 1e-05 failed, so its transient started from the standard run's node voltages) |
| R | aoi22 | AOI22xp5_ASAP7_75t_R | A1->Y | fall | 2.88 | 0.5351 | 0.5352 | 0.1 | 0.0484 | 0.12 | 0.03 | 0.535 | 0.631 | 0.521 | in the map (the step check's operating point at reltol 1e-05 failed, so its transient started from the standard run's node voltages) |
| R | aoi22 | AOI22xp5_ASAP7_75t_R | A2->Y | rise | 2.88 | 0.5646 | 0.5648 | 0.2 | 0.0804 | 0.02 | 0.00 | 0.564 | 0.631 | 0.552 | in the map |
| R | aoi22 | AOI22xp5_ASAP7_75t_R | A2->Y | fall | 2.88 | 0.5334 | 0.5336 | 0.2 | 0.0505 | 0.09 | 0.04 | 0.534 | 0.596 | 0.523 | in the map |
| R | aoi22 | AOI22xp5_ASAP7_75t_R | B2->Y | rise | 2.88 | 0.5696 | 0.5695 | 0.0 | 0.0756 | 0.00 | 0.03 | 0.571 | 0.649 | 0.552 | in the map |
| R | aoi22 | AOI22xp5_ASAP7_75t_R | B2->Y | fall | 2.88 | 0.5339 | 0.5336 | 0.3 | 0.0529 | 0.10 | 0.04 | 0.537 | 0.635 | 0.520 | in the map |
| R | aoi22 | AOI22xp5_ASAP7_75t_R | B1->Y | rise | 2.88 | 0.5691 | 0.5691 | 0.1 | 0.0760 | 0.01 | 0.04 | 0.570 | 0.631 | 0.551 | in the map (the step check's operating point at reltol 1e-05 failed, so its transient started from the standard run's node voltages) |
| R | aoi22 | AOI22xp5_ASAP7_75t_R | B1->Y | fall | 2.88 | 0.5356 | 0.5352 | 0.4 | 0.0509 | 0.07 | 0.01 | 0.536 | 0.650 | 0.520 | in the map (the step check's operating point at reltol 1e-05 failed, so its transient started from the standard run's node voltages) |
| R | buffer | BUFx2_ASAP7_75t_R | A->Y | rise | 11.52 | 0.5437 | 0.5430 | 0.7 | 0.1086 | 0.01 | 0.03 | 0.543 | 0.591 | 0.530 | in the map |
| R | buffer | BUFx2_ASAP7_75t_R | A->Y | fall | 11.52 | 0.5327 | 0.5320 | 0.6 | 0.0967 | 0.06 | 0.04 | 0.531 | 0.572 | 0.514 | in the map |
| R | buffer | BUFx3_ASAP7_75t_R | A->Y | rise | 11.52 | 0.5490 | 0.5492 | 0.2 | 0.0751 | 0.00 | 0.04 | 0.550 | 0.601 | 0.532 | in the map |
| R | buffer | BUFx3_ASAP7_75t_R | A->Y | fall | 11.52 | 0.5380 | 0.5383 | 0.3 | 0.0728 | 0.04 | 0.05 | 0.538 | 0.580 | 0.516 | in the map |
| R | buffer | BUFx4_ASAP7_75t_R | A->Y | rise | 23.04 | 0.5448 | 0.5445 | 0.3 | 0.1224 | 0.01 | 0.02 | 0.545 | 0.593 | 0.530 | in the map |
| R | buffer | BUFx4_ASAP7_75t_R | A->Y | fall | 23.04 | 0.5295 | 0.5289 | 0.6 | 0.1414 | 0.05 | 0.03 | 0.530 | 0.563 | 0.515 | in the map |
| R | buffer | BUFx4f_ASAP7_75t_R | A->Y | rise | 23.04 | 0.5432 | 0.5430 | 0.2 | 0.1075 | 0.02 | 0.03 | 0.543 | 0.584 | 0.532 | in the map |
| R | buffer | BUFx4f_ASAP7_75t_R | A->Y | fall | 23.04 | 0.5323 | 0.5320 | 0.2 | 0.0923 | 0.06 | 0.04 | 0.531 | 0.568 | 0.515 | in the map |
| R | buffer | BUFx5_ASAP7_75t_R | A->Y | rise | 23.04 | 0.5471 | 0.5477 | 0.5 | 0.0971 | 0.01 | 0.03 | 0.546 | 0.604 | 0.531 | in the map |
| R | buffer | BUFx5_ASAP7_75t_R | A->Y | fall | 23.04 | 0.5323 | 0.5320 | 0.3 | 0.1105 | 0.05 | 0.03 | 0.532 | 0.568 | 0.514 | in the map |
| R | buffer | BUFx6f_ASAP7_75t_R | A->Y | rise | 23.04 | 0.5486 | 0.5492 | 0.6 | 0.0737 | 0.01 | 0.05 | 0.548 | 0.610 | 0.532 | in the map |
| R | buffer | BUFx6f_ASAP7_75t_R | A->Y | fall | 23.04 | 0.5378 | 0.5383 | 0.5 | 0.0692 | 0.06 | 0.06 | 0.537 | 0.582 | 0.516 | in the map |
| R | buffer | BUFx8_ASAP7_75t_R | A->Y | rise | 46.08 | 0.5439 | 0.5445 | 0.6 | 0.1213 | 0.02 | 0.02 | 0.545 | 0.597 | 0.529 | in the map |
| R | buffer | BUFx8_ASAP7_75t_R | A->Y | fall | 46.08 | 0.5285 | 0.5289 | 0.4 | 0.1358 | 0.06 | 0.02 | 0.530 | 0.562 | 0.512 | in the map |
| R | full_adder | FAx1_ASAP7_75t_R | A->CON | rise | 5.76 | - | - | - | - | - | - | 0.555 | 0.572 | 0.552 | no line: only 0 supplies have both delays |
| R | full_adder | FAx1_ASAP7_75t_R | A->CON | fall | 5.76 | - | - | - | - | - | - | 0.527 | 0.552 | 0.523 | no line: only 0 supplies have both delays |
| R | full_adder | FAx1_ASAP7_75t_R | A->SN:pos | rise | 5.76 | - | - | - | - | - | - | 0.574 | 0.579 | 0.574 | no line: only 0 supplies have both delays |
| R | full_adder | FAx1_ASAP7_75t_R | A->SN:pos | fall | 5.76 | - | - | - | - | - | - | 0.561 | 0.562 | 0.562 | no line: only 0 supplies have both delays |
| R | full_adder | FAx1_ASAP7_75t_R | A->SN:neg | rise | 5.76 | - | - | - | - | - | - | 0.561 | 0.582 | 0.557 | no line: only 0 supplies have both delays |
| R | full_adder | FAx1_ASAP7_75t_R | A->SN:neg | fall | 5.76 | - | - | - | - | - | - | 0.521 | 0.523 | 0.523 | no line: only 0 supplies have both delays |
| R | full_adder | FAx1_ASAP7_75t_R | B->CON | rise | 5.76 | - | - | - | - | - | - | 0.556 | 0.578 | 0.551 | no line: only 0 supplies have both delays |
| R | full_adder | FAx1_ASAP7_75t_R | B->CON | fall | 5.76 | - | - | - | - | - | - | 0.521 | 0.534 | 0.521 | no line: only 0 supplies have both delays |
| R | full_adder | FAx1_ASAP7_75t_R | B->SN:pos | rise | 5.76 | - | - | - | - | - | - | 0.572 | 0.591 | 0.573 | no line: only 0 supplies have both delays |
| R | full_adder | FAx1_ASAP7_75t_R | B->SN:pos | fall | 5.76 | - | - | - | - | - | - | 0.559 | 0.561 | 0.561 | no line: only 0 supplies have both delays |
| R | full_adder | FAx1_ASAP7_75t_R | B->SN:neg | rise | 5.76 | - | - | - | - | - | - | 0.559 | 0.572 | 0.558 | no line: only 0 supplies have both delays |
| R | full_adder | FAx1_ASAP7_75t_R | B->SN:neg | fall | 5.76 | - | - | - | - | - | - | 0.529 | 0.552 | 0.527 | no line: only 0 supplies have both delays |
| R | full_adder | FAx1_ASAP7_75t_R | CI->CON | rise | 5.76 | - | - | - | - | - | - | 0.558 | 0.588 | 0.554 | no line: only 0 supplies have both delays |
| R | full_adder | FAx1_ASAP7_75t_R | CI->CON | fall | 5.76 | - | - | - | - | - | - | 0.527 | 0.555 | 0.524 | no line: only 0 supplies have both delays |
| R | full_adder | FAx1_ASAP7_75t_R | CI->SN:pos | rise | 5.76 | - | - | - | - | - | - | 0.572 | 0.579 | 0.576 | no line: only 0 supplies have both delays |
| R | full_adder | FAx1_ASAP7_75t_R | CI->SN:pos | fall | 5.76 | - | - | - | - | - | - | 0.562 | 0.573 | 0.564 | no line: only 0 supplies have both delays |
| R | full_adder | FAx1_ASAP7_75t_R | CI->SN:neg | rise | 5.76 | - | - | - | - | - | - | 0.562 | 0.584 | 0.561 | no line: only 0 supplies have both delays |
| R | full_adder | FAx1_ASAP7_75t_R | CI->SN:neg | fall | 5.76 | - | - | - | - | - | - | 0.524 | 0.536 | 0.528 | no line: only 0 supplies have both delays |
| R | majority | MAJIxp5_ASAP7_75t_R | B->Y | rise | 2.88 | 0.5638 | 0.5633 | 0.5 | 0.0886 | 0.35 | 0.03 | 0.565 | 0.604 | 0.552 | in the map (the step check's operating point at reltol 1e-05 failed, so its transient started from the standard run's node voltages) |
| R | majority | MAJIxp5_ASAP7_75t_R | B->Y | fall | 2.88 | 0.5251 | 0.5256 | 0.5 | 0.0612 | 3.74 | 0.03 | 0.527 | 0.563 | 0.524 | in the map |
| R | majority | MAJIxp5_ASAP7_75t_R | C->Y | rise | 2.88 | 0.5623 | 0.5617 | 0.6 | 0.0906 | 1.11 | 0.00 | 0.564 | 0.612 | 0.551 | in the map |
| R | majority | MAJIxp5_ASAP7_75t_R | C->Y | fall | 2.88 | 0.5364 | 0.5369 | 0.5 | 0.0484 | 2.59 | 0.04 | 0.537 | 0.600 | 0.522 | in the map |
| R | majority | MAJIxp5_ASAP7_75t_R | A->Y | rise | 2.88 | 0.5700 | 0.5695 | 0.5 | 0.0755 | 0.02 | 0.03 | 0.570 | 0.638 | 0.552 | in the map |
| R | majority | MAJIxp5_ASAP7_75t_R | A->Y | fall | 2.88 | 0.5365 | 0.5367 | 0.2 | 0.0490 | 0.07 | 0.04 | 0.537 | 0.618 | 0.521 | in the map |
| R | majority | MAJx2_ASAP7_75t_R | A->Y | rise | 11.52 | 0.5451 | 0.5445 | 0.6 | 0.1237 | 0.00 | 0.02 | 0.548 | 0.579 | 0.531 | in the map |
| R | majority | MAJx2_ASAP7_75t_R | A->Y | fall | 11.52 | 0.5324 | 0.5320 | 0.4 | 0.1356 | 0.18 | 0.02 | 0.535 | 0.578 | 0.516 | in the map |
| R | majority | MAJx2_ASAP7_75t_R | B->Y | rise | 11.52 | 0.5366 | - | - | 0.1460 | 39.87 | - | 0.535 | 0.559 | 0.529 | line refinement runs near 0.5366 V all failed in ngspice; bisection trials in [0.4000, 0.6000] V all failed; no line or bisection root; step check not run |
| R | majority | MAJx2_ASAP7_75t_R | B->Y | fall | 11.52 | 0.5313 | - | - | 0.1433 | 5.60 | - | 0.532 | 0.563 | 0.514 | line root not known to 5 mV after 8 refinements (last 5.6 mV); bisection trials in [0.4000, 0.6000] V all failed; no line or bisection root; step check not run |
| R | majority | MAJx2_ASAP7_75t_R | C->Y | rise | 11.52 | - | - | - | - | - | - | 0.539 | 0.581 | 0.530 | no line: no sign change on the 6 supplies with both delays, but 0.30, 0.35, 0.40, 0.45, 0.50, 0.55, 0.70 V have not, so no inversion is not shown |
| R | majority | MAJx2_ASAP7_75t_R | C->Y | fall | 11.52 | - | - | - | - | - | - | 0.530 | 0.563 | 0.514 | no line: no sign change on the 6 supplies with both delays, but 0.30, 0.35, 0.40, 0.45, 0.50, 0.55, 0.70 V have not, so no inversion is not shown |
| R | majority | MAJx3_ASAP7_75t_R | A->Y | rise | 11.52 | 0.5518 | 0.5523 | 0.6 | 0.0994 | 0.00 | 0.02 | 0.552 | 0.592 | 0.534 | in the map |
| R | majority | MAJx3_ASAP7_75t_R | A->Y | fall | 11.52 | 0.5405 | 0.5398 | 0.6 | 0.1196 | 0.54 | 0.02 | 0.542 | 0.580 | 0.520 | in the map |
| R | majority | MAJx3_ASAP7_75t_R | B->Y | rise | 11.52 | 0.5400 | - | - | 0.1144 | 8.75 | - | 0.541 | 0.575 | 0.532 | line root not known to 5 mV after 8 refinements (last 8.7 mV); bisection trials in [0.5380, 0.5500] V all failed; no line or bisection root; step check not run |
| R | majority | MAJx3_ASAP7_75t_R | B->Y | fall | 11.52 | 0.5372 | - | - | 0.1349 | 11.40 | - | 0.539 | 0.569 | 0.518 | line root not known to 5 mV after 8 refinements (last 11.4 mV); bisection trials in [0.5380, 0.5500] V all failed; no line or bisection root; step check not run |
| R | majority | MAJx3_ASAP7_75t_R | C->Y | rise | 11.52 | 0.5443 | - | - | 0.0894 | 17.66 | - | 0.547 | 0.597 | 0.531 | line root not known to 5 mV after 8 refinements (last 17.7 mV); bisection did not close within 16 trials: [0.5442, 0.5479] V; no line or bisection root; step check not run |
| R | majority | MAJx3_ASAP7_75t_R | C->Y | fall | 11.52 | 0.5269 | - | - | 0.1565 | - | - | 0.537 | 0.570 | 0.516 | line refinement runs near 0.5269 V all failed in ngspice; bisection trials in [0.5317, 0.5385] V all failed; no line or bisection root; step check not run |
| R | mapping | INVx1_ASAP7_75t_R | A->Y | rise | 5.76 | 0.5479 | 0.5477 | 0.2 | 0.0784 | 0.00 | 0.04 | 0.548 | 0.746 | 0.532 | in the map |
| R | mapping | INVx1_ASAP7_75t_R | A->Y | fall | 5.76 | 0.5318 | 0.5320 | 0.3 | 0.0429 | 0.11 | 0.05 | 0.534 | 0.717 | 0.514 | in the map |
| R | mapping | NAND2xp5_ASAP7_75t_R | A->Y | rise | 2.88 | 0.5517 | 0.5523 | 0.7 | 0.0607 | 0.01 | 0.05 | 0.552 | 0.677 | 0.532 | in the map |
| R | mapping | NAND2xp5_ASAP7_75t_R | A->Y | fall | 2.88 | 0.5455 | 0.5461 | 0.6 | 0.0405 | 0.02 | 0.02 | 0.546 | 0.747 | 0.523 | in the map |
| R | mapping | NAND2xp5_ASAP7_75t_R | B->Y | rise | 2.88 | 0.5530 | 0.5523 | 0.7 | 0.0590 | 0.01 | 0.05 | 0.553 | 0.720 | 0.533 | in the map |
| R | mapping | NAND2xp5_ASAP7_75t_R | B->Y | fall | 2.88 | 0.5445 | 0.5445 | 0.0 | 0.0414 | 0.02 | 0.05 | 0.545 | 0.718 | 0.523 | in the map |
| R | xor2 | XOR2x1_ASAP7_75t_R | A->Y:pos | rise | 5.76 | 0.5596 | 0.5602 | 0.6 | 0.0982 | 0.00 | 0.05 | 0.560 | 0.587 | 0.551 | in the map |
| R | xor2 | XOR2x1_ASAP7_75t_R | A->Y:pos | fall | 5.76 | 0.5506 | 0.5508 | 0.2 | 0.0797 | 0.02 | 0.00 | 0.551 | 0.586 | 0.522 | in the map |
| R | xor2 | XOR2x1_ASAP7_75t_R | A->Y:neg | rise | 5.76 | 0.5691 | 0.5695 | 0.4 | 0.0740 | 0.11 | 0.00 | 0.570 | 0.666 | 0.552 | in the map |
| R | xor2 | XOR2x1_ASAP7_75t_R | A->Y:neg | fall | 5.76 | 0.5415 | 0.5414 | 0.1 | 0.0431 | 0.06 | 0.02 | 0.544 | 0.709 | 0.521 | in the map |
| R | xor2 | XOR2x1_ASAP7_75t_R | B->Y:pos | rise | 5.76 | 0.5632 | 0.5633 | 0.1 | 0.0943 | 0.00 | 0.06 | 0.562 | 0.590 | 0.552 | in the map |
| R | xor2 | XOR2x1_ASAP7_75t_R | B->Y:pos | fall | 5.76 | 0.5548 | 0.5555 | 0.6 | 0.0785 | 0.01 | 0.04 | 0.554 | 0.592 | 0.524 | in the map |
| R | xor2 | XOR2x1_ASAP7_75t_R | B->Y:neg | rise | 5.76 | 0.5700 | 0.5695 | 0.5 | 0.0734 | 0.09 | 0.00 | 0.570 | 0.682 | 0.553 | in the map |
| R | xor2 | XOR2x1_ASAP7_75t_R | B->Y:neg | fall | 5.76 | 0.5394 | 0.5398 | 0.5 | 0.0452 | 0.07 | 0.04 | 0.540 | 0.676 | 0.522 | in the map |
| R | xor2 | XOR2x2_ASAP7_75t_R | B->Y:pos | rise | 11.52 | 0.5463 | 0.5461 | 0.2 | 0.1246 | 0.01 | 0.01 | 0.545 | 0.600 | 0.531 | in the map |
| R | xor2 | XOR2x2_ASAP7_75t_R | B->Y:pos | fall | 11.52 | 0.5371 | 0.5367 | 0.4 | 0.1301 | 0.18 | 0.00 | 0.535 | 0.581 | 0.515 | in the map |
| R | xor2 | XOR2x2_ASAP7_75t_R | B->Y:neg | rise | 11.52 | 0.5470 | 0.5477 | 0.6 | 0.1530 | 0.00 | 0.03 | 0.546 | 0.578 | 0.532 | in the map |
| R | xor2 | XOR2x2_ASAP7_75t_R | B->Y:neg | fall | 11.52 | 0.5405 | 0.5398 | 0.6 | 0.1073 | 0.04 | 0.00 | 0.539 | 0.572 | 0.515 | in the map |
| R | xor2 | XOR2x2_ASAP7_75t_R | A->Y:pos | rise | 11.52 | 0.5502 | 0.5508 | 0.5 | 0.1173 | 0.00 | 0.01 | 0.551 | 0.606 | 0.532 | in the map (the step check's operating point at reltol 1e-05 failed, so its transient started from the standard run's node voltages) |
| R | xor2 | XOR2x2_ASAP7_75t_R | A->Y:pos | fall | 11.52 | 0.5384 | 0.5383 | 0.1 | 0.1280 | 0.05 | 0.02 | 0.540 | 0.581 | 0.516 | in the map |
| R | xor2 | XOR2x2_ASAP7_75t_R | A->Y:neg | rise | 11.52 | 0.5465 | 0.5461 | 0.4 | 0.1430 | 0.24 | 0.04 | 0.546 | 0.577 | 0.531 | in the map |
| R | xor2 | XOR2x2_ASAP7_75t_R | A->Y:neg | fall | 11.52 | 0.5403 | 0.5398 | 0.5 | 0.1080 | 0.03 | 0.04 | 0.538 | 0.569 | 0.516 | in the map |
| R | xor2 | XOR2xp5_ASAP7_75t_R | A->Y:pos | rise | 2.88 | 0.5580 | 0.5586 | 0.6 | 0.1036 | 0.00 | 0.04 | 0.558 | 0.585 | 0.550 | in the map |
| R | xor2 | XOR2xp5_ASAP7_75t_R | A->Y:pos | fall | 2.88 | 0.5520 | 0.5523 | 0.4 | 0.0584 | 0.01 | 0.01 | 0.553 | 0.595 | 0.522 | in the map |
| R | xor2 | XOR2xp5_ASAP7_75t_R | A->Y:neg | rise | 2.88 | 0.5683 | 0.5680 | 0.3 | 0.0764 | 0.10 | 0.00 | 0.570 | 0.658 | 0.551 | in the map |
| R | xor2 | XOR2xp5_ASAP7_75t_R | A->Y:neg | fall | 2.88 | 0.5406 | 0.5398 | 0.7 | 0.0451 | 0.09 | 0.02 | 0.541 | 0.682 | 0.521 | in the map |
| R | xor2 | XOR2xp5_ASAP7_75t_R | B->Y:pos | rise | 2.88 | 0.5632 | 0.5633 | 0.1 | 0.0979 | 0.00 | 0.07 | 0.562 | 0.587 | 0.550 | in the map |
| R | xor2 | XOR2xp5_ASAP7_75t_R | B->Y:pos | fall | 2.88 | 0.5580 | 0.5586 | 0.6 | 0.0545 | 0.01 | 0.06 | 0.558 | 0.600 | 0.523 | in the map |
| R | xor2 | XOR2xp5_ASAP7_75t_R | B->Y:neg | rise | 2.88 | 0.5693 | 0.5695 | 0.2 | 0.0757 | 0.09 | 0.00 | 0.571 | 0.651 | 0.551 | in the map |
| R | xor2 | XOR2xp5_ASAP7_75t_R | B->Y:neg | fall | 2.88 | 0.5386 | 0.5383 | 0.3 | 0.0471 | 0.07 | 0.04 | 0.541 | 0.621 | 0.522 | in the map |
| L | aoi22 | AOI22x1_ASAP7_75t_L | B2->Y | rise | 5.76 | 0.5170 | 0.5164 | 0.6 | 0.0614 | 0.44 | 0.01 | 0.517 | 0.609 | 0.495 | in the map |
| L | aoi22 | AOI22x1_ASAP7_75t_L | B2->Y | fall | 5.76 | 0.4804 | 0.4805 | 0.0 | 0.0356 | 0.11 | 0.05 | 0.482 | 0.587 | 0.459 | in the map |
| L | aoi22 | AOI22x1_ASAP7_75t_L | B1->Y | rise | 5.76 | 0.5173 | 0.5180 | 0.7 | 0.0612 | 0.42 | 0.02 | 0.517 | 0.599 | 0.494 | in the map (the step check's operating point at reltol 1e-05 failed, so its transient started from the standard run's node voltages) |
| L | aoi22 | AOI22x1_ASAP7_75t_L | B1->Y | fall | 5.76 | 0.4874 | 0.4867 | 0.6 | 0.0316 | 0.07 | 0.01 | 0.491 | 0.622 | 0.459 | in the map (the step check's operating point at reltol 1e-05 failed, so its transient started from the standard run's node voltages) |
| L | aoi22 | AOI22x1_ASAP7_75t_L | A2->Y | rise | 5.76 | 0.5178 | 0.5180 | 0.2 | 0.0617 | 0.01 | 0.05 | 0.519 | 0.586 | 0.496 | in the map |
| L | aoi22 | AOI22x1_ASAP7_75t_L | A2->Y | fall | 5.76 | 0.4735 | 0.4742 | 0.7 | 0.0404 | 0.11 | 0.01 | 0.476 | 0.561 | 0.461 | in the map |
| L | aoi22 | AOI22x1_ASAP7_75t_L | A1->Y | rise | 5.76 | 0.5183 | 0.5180 | 0.4 | 0.0610 | 0.01 | 0.04 | 0.518 | 0.594 | 0.495 | in the map (the step check's operating point at reltol 1e-05 failed, so its transient started from the standard run's node voltages) |
| L | aoi22 | AOI22x1_ASAP7_75t_L | A1->Y | fall | 5.76 | 0.4799 | 0.4805 | 0.6 | 0.0360 | 0.09 | 0.04 | 0.480 | 0.596 | 0.461 | in the map (the step check's operating point at reltol 1e-05 failed, so its transient started from the standard run's node voltages) |
| L | aoi22 | AOI22xp33_ASAP7_75t_L | A1->Y | rise | 2.88 | 0.5092 | 0.5086 | 0.6 | 0.0935 | 0.27 | 0.01 | 0.510 | 0.582 | 0.492 | in the map |
| L | aoi22 | AOI22xp33_ASAP7_75t_L | A1->Y | fall | 2.88 | 0.4766 | 0.4773 | 0.8 | 0.0525 | 0.10 | 0.01 | 0.478 | 0.599 | 0.457 | in the map |
| L | aoi22 | AOI22xp33_ASAP7_75t_L | A2->Y | rise | 2.88 | 0.5089 | 0.5086 | 0.3 | 0.0937 | 0.28 | 0.00 | 0.509 | 0.589 | 0.495 | in the map |
| L | aoi22 | AOI22xp33_ASAP7_75t_L | A2->Y | fall | 2.88 | 0.4723 | 0.4727 | 0.4 | 0.0566 | 0.09 | 0.04 | 0.473 | 0.574 | 0.459 | in the map |
| L | aoi22 | AOI22xp33_ASAP7_75t_L | B2->Y | rise | 2.88 | 0.5094 | 0.5102 | 0.7 | 0.0956 | 0.01 | 0.03 | 0.510 | 0.580 | 0.493 | in the map |
| L | aoi22 | AOI22xp33_ASAP7_75t_L | B2->Y | fall | 2.88 | 0.4675 | 0.4680 | 0.5 | 0.0616 | 0.07 | 0.02 | 0.470 | 0.540 | 0.460 | in the map |
| L | aoi22 | AOI22xp33_ASAP7_75t_L | B1->Y | rise | 2.88 | 0.5099 | 0.5102 | 0.3 | 0.0953 | 0.01 | 0.02 | 0.509 | 0.572 | 0.494 | in the map |
| L | aoi22 | AOI22xp33_ASAP7_75t_L | B1->Y | fall | 2.88 | 0.4716 | 0.4711 | 0.5 | 0.0575 | 0.10 | 0.01 | 0.473 | 0.580 | 0.459 | in the map |
| L | aoi22 | AOI22xp5_ASAP7_75t_L | A1->Y | rise | 2.88 | 0.5179 | 0.5180 | 0.1 | 0.0599 | 0.44 | 0.01 | 0.518 | 0.604 | 0.495 | in the map |
| L | aoi22 | AOI22xp5_ASAP7_75t_L | A1->Y | fall | 2.88 | 0.4884 | 0.4883 | 0.1 | 0.0307 | 0.09 | 0.02 | 0.488 | 0.624 | 0.461 | in the map |
| L | aoi22 | AOI22xp5_ASAP7_75t_L | A2->Y | rise | 2.88 | 0.5176 | 0.5180 | 0.4 | 0.0600 | 0.45 | 0.02 | 0.517 | 0.614 | 0.493 | in the map |
| L | aoi22 | AOI22xp5_ASAP7_75t_L | A2->Y | fall | 2.88 | 0.4812 | 0.4805 | 0.8 | 0.0345 | 0.11 | 0.07 | 0.480 | 0.579 | 0.461 | in the map |
| L | aoi22 | AOI22xp5_ASAP7_75t_L | B2->Y | rise | 2.88 | 0.5184 | 0.5180 | 0.4 | 0.0601 | 0.02 | 0.04 | 0.516 | 0.609 | 0.494 | in the map |
| L | aoi22 | AOI22xp5_ASAP7_75t_L | B2->Y | fall | 2.88 | 0.4738 | 0.4742 | 0.4 | 0.0395 | 0.08 | 0.02 | 0.473 | 0.552 | 0.460 | in the map |
| L | aoi22 | AOI22xp5_ASAP7_75t_L | B1->Y | rise | 2.88 | 0.5189 | 0.5195 | 0.6 | 0.0600 | 0.02 | 0.05 | 0.518 | 0.621 | 0.494 | in the map |
| L | aoi22 | AOI22xp5_ASAP7_75t_L | B1->Y | fall | 2.88 | 0.4804 | 0.4805 | 0.1 | 0.0354 | 0.14 | 0.05 | 0.480 | 0.588 | 0.459 | in the map |
| L | buffer | BUFx2_ASAP7_75t_L | A->Y | rise | 11.52 | 0.4890 | 0.4883 | 0.7 | 0.0871 | 0.03 | 0.05 | 0.490 | 0.548 | 0.474 | in the map |
| L | buffer | BUFx2_ASAP7_75t_L | A->Y | fall | 11.52 | 0.4794 | 0.4789 | 0.5 | 0.0718 | 0.08 | 0.06 | 0.480 | 0.532 | 0.455 | in the map |
| L | buffer | BUFx3_ASAP7_75t_L | A->Y | rise | 11.52 | 0.4959 | 0.4961 | 0.2 | 0.0591 | 0.03 | 0.07 | 0.494 | 0.574 | 0.476 | in the map |
| L | buffer | BUFx3_ASAP7_75t_L | A->Y | fall | 11.52 | 0.4874 | 0.4867 | 0.7 | 0.0527 | 0.05 | 0.08 | 0.484 | 0.543 | 0.457 | in the map |
| L | buffer | BUFx4_ASAP7_75t_L | A->Y | rise | 23.04 | 0.4905 | 0.4898 | 0.7 | 0.0967 | 0.03 | 0.03 | 0.491 | 0.544 | 0.473 | in the map |
| L | buffer | BUFx4_ASAP7_75t_L | A->Y | fall | 23.04 | 0.4757 | 0.4758 | 0.0 | 0.1061 | 0.07 | 0.04 | 0.476 | 0.510 | 0.453 | in the map |
| L | buffer | BUFx4f_ASAP7_75t_L | A->Y | rise | 23.04 | 0.4883 | 0.4883 | 0.0 | 0.0865 | 0.04 | 0.05 | 0.491 | 0.552 | 0.476 | in the map |
| L | buffer | BUFx4f_ASAP7_75t_L | A->Y | fall | 23.04 | 0.4788 | 0.4789 | 0.1 | 0.0686 | 0.07 | 0.06 | 0.480 | 0.533 | 0.457 | in the map |
| L | buffer | BUFx5_ASAP7_75t_L | A->Y | rise | 23.04 | 0.4935 | 0.4930 | 0.5 | 0.0763 | 0.03 | 0.04 | 0.492 | 0.556 | 0.473 | in the map |
| L | buffer | BUFx5_ASAP7_75t_L | A->Y | fall | 23.04 | 0.4797 | 0.4789 | 0.8 | 0.0817 | 0.08 | 0.04 | 0.479 | 0.521 | 0.455 | in the map |
| L | buffer | BUFx6f_ASAP7_75t_L | A->Y | rise | 23.04 | 0.4953 | 0.4945 | 0.8 | 0.0580 | 0.03 | 0.07 | 0.494 | 0.564 | 0.476 | in the map |
| L | buffer | BUFx6f_ASAP7_75t_L | A->Y | fall | 23.04 | 0.4870 | 0.4867 | 0.3 | 0.0502 | 0.08 | 0.09 | 0.485 | 0.539 | 0.458 | in the map |
| L | buffer | BUFx8_ASAP7_75t_L | A->Y | rise | 46.08 | 0.4892 | 0.4898 | 0.7 | 0.0963 | 0.03 | 0.03 | 0.489 | 0.548 | 0.472 | in the map |
| L | buffer | BUFx8_ASAP7_75t_L | A->Y | fall | 46.08 | 0.4744 | 0.4742 | 0.2 | 0.1021 | 0.07 | 0.04 | 0.474 | 0.514 | 0.453 | in the map |
| L | full_adder | FAx1_ASAP7_75t_L | A->CON | rise | 5.76 | 0.5010 | 0.5008 | 0.2 | 0.1719 | 0.22 | - | 0.501 | 0.530 | 0.494 | step check not run |
| L | full_adder | FAx1_ASAP7_75t_L | A->CON | fall | 5.76 | 0.4729 | 0.4727 | 0.3 | 0.0787 | 0.13 | - | 0.472 | 0.547 | 0.461 | step check not run |
| L | full_adder | FAx1_ASAP7_75t_L | A->SN:pos | rise | 5.76 | 0.5227 | 0.5227 | 0.0 | 0.1925 | 0.00 | - | 0.522 | 0.540 | 0.518 | step check not run |
| L | full_adder | FAx1_ASAP7_75t_L | A->SN:pos | fall | 5.76 | 0.5087 | 0.5086 | 0.1 | 0.2669 | 0.30 | - | 0.508 | 0.516 | 0.507 | step check not run |
| L | full_adder | FAx1_ASAP7_75t_L | A->SN:neg | rise | 5.76 | 0.5040 | 0.5039 | 0.1 | 0.2222 | 0.31 | 0.00 | 0.504 | 0.537 | 0.496 | in the map (the step check's operating point at reltol 1e-05 failed, so its transient started from the standard run's node voltages) |
| L | full_adder | FAx1_ASAP7_75t_L | A->SN:neg | fall | 5.76 | 0.4605 | 0.4602 | 0.3 | 0.1411 | 0.10 | 0.00 | 0.460 | 0.482 | 0.459 | in the map (the step check's operating point at reltol 1e-05 failed, so its transient started from the standard run's node voltages) |
| L | full_adder | FAx1_ASAP7_75t_L | B->CON | rise | 5.76 | 0.5001 | 0.5008 | 0.7 | 0.1539 | 0.00 | - | 0.501 | 0.528 | 0.492 | step check not run |
| L | full_adder | FAx1_ASAP7_75t_L | B->CON | fall | 5.76 | 0.4602 | 0.4602 | 0.0 | 0.0982 | 0.05 | 0.02 | 0.462 | 0.482 | 0.458 | in the map (step check at 0.4597 V, where the root's own run failed) |
| L | full_adder | FAx1_ASAP7_75t_L | B->SN:pos | rise | 5.76 | 0.5184 | 0.5180 | 0.5 | 0.2075 | 0.01 | - | 0.518 | 0.535 | 0.518 | step check not run |
| L | full_adder | FAx1_ASAP7_75t_L | B->SN:pos | fall | 5.76 | 0.5055 | 0.5055 | 0.0 | 0.2886 | 0.01 | - | 0.506 | 0.511 | 0.506 | step check not run |
| L | full_adder | FAx1_ASAP7_75t_L | B->SN:neg | rise | 5.76 | - | - | - | - | - | - | 0.504 | 0.529 | 0.498 | no line: only 0 supplies have both delays |
| L | full_adder | FAx1_ASAP7_75t_L | B->SN:neg | fall | 5.76 | - | - | - | - | - | - | 0.469 | 0.534 | 0.460 | no line: only 0 supplies have both delays |
| L | full_adder | FAx1_ASAP7_75t_L | CI->CON | rise | 5.76 | 0.5037 | 0.5039 | 0.2 | 0.1431 | 0.02 | - | 0.504 | 0.545 | 0.493 | step check not run |
| L | full_adder | FAx1_ASAP7_75t_L | CI->CON | fall | 5.76 | 0.4674 | 0.4680 | 0.5 | 0.0861 | 0.08 | - | 0.470 | 0.511 | 0.459 | step check not run |
| L | full_adder | FAx1_ASAP7_75t_L | CI->SN:pos | rise | 5.76 | 0.5201 | 0.5195 | 0.5 | 0.1977 | 0.00 | - | 0.520 | 0.530 | 0.518 | step check not run |
| L | full_adder | FAx1_ASAP7_75t_L | CI->SN:pos | fall | 5.76 | 0.5082 | 0.5086 | 0.4 | 0.2999 | 0.94 | - | 0.509 | 0.524 | 0.507 | step check not run |
| L | full_adder | FAx1_ASAP7_75t_L | CI->SN:neg | rise | 5.76 | - | - | - | - | - | - | 0.505 | 0.535 | 0.498 | no line: only 1 supplies have both delays |
| L | full_adder | FAx1_ASAP7_75t_L | CI->SN:neg | fall | 5.76 | - | - | - | - | - | - | 0.462 | 0.485 | 0.459 | no line: only 1 supplies have both delays |
| L | majority | MAJIxp5_ASAP7_75t_L | B->Y | rise | 2.88 | 0.5127 | 0.5133 | 0.6 | 0.0702 | 0.00 | 0.04 | 0.513 | 0.557 | 0.492 | in the map |
| L | majority | MAJIxp5_ASAP7_75t_L | B->Y | fall | 2.88 | 0.4704 | 0.4711 | 0.7 | 0.0439 | 0.10 | 0.05 | 0.471 | 0.521 | 0.462 | in the map |
| L | majority | MAJIxp5_ASAP7_75t_L | C->Y | rise | 2.88 | 0.5131 | 0.5133 | 0.2 | 0.0679 | 0.10 | 0.02 | 0.513 | 0.582 | 0.495 | in the map |
| L | majority | MAJIxp5_ASAP7_75t_L | C->Y | fall | 2.88 | 0.4960 | 0.4961 | 0.1 | 0.0289 | 0.02 | 0.02 | 0.495 | 0.655 | 0.463 | in the map |
| L | majority | MAJIxp5_ASAP7_75t_L | A->Y | rise | 2.88 | 0.5193 | 0.5195 | 0.3 | 0.0599 | 0.02 | 0.05 | 0.523 | 0.610 | 0.497 | in the map |
| L | majority | MAJIxp5_ASAP7_75t_L | A->Y | fall | 2.88 | 0.4835 | 0.4836 | 0.1 | 0.0342 | 0.12 | 0.04 | 0.485 | 0.581 | 0.463 | in the map |
| L | majority | MAJx2_ASAP7_75t_L | A->Y | rise | 11.52 | 0.4904 | 0.4898 | 0.6 | 0.0985 | 0.02 | 0.03 | 0.491 | 0.538 | 0.473 | in the map |
| L | majority | MAJx2_ASAP7_75t_L | A->Y | fall | 11.52 | 0.4815 | 0.4820 | 0.5 | 0.0973 | 0.06 | 0.03 | 0.481 | 0.531 | 0.456 | in the map |
| L | majority | MAJx2_ASAP7_75t_L | B->Y | rise | 11.52 | 0.4795 | 0.4789 | 0.5 | 0.1189 | 0.12 | 0.03 | 0.478 | 0.515 | 0.470 | in the map |
| L | majority | MAJx2_ASAP7_75t_L | B->Y | fall | 11.52 | 0.4780 | 0.4773 | 0.7 | 0.1127 | 0.07 | 0.02 | 0.478 | 0.519 | 0.454 | in the map |
| L | majority | MAJx2_ASAP7_75t_L | C->Y | rise | 11.52 | 0.4882 | 0.4883 | 0.0 | 0.0958 | 0.01 | 0.00 | 0.488 | 0.554 | 0.472 | in the map |
| L | majority | MAJx2_ASAP7_75t_L | C->Y | fall | 11.52 | 0.4788 | 0.4789 | 0.1 | 0.1034 | 0.36 | 0.02 | 0.479 | 0.522 | 0.454 | in the map |
| L | majority | MAJx3_ASAP7_75t_L | A->Y | rise | 11.52 | 0.4990 | 0.4992 | 0.2 | 0.0770 | 0.00 | 0.04 | 0.499 | 0.547 | 0.474 | in the map |
| L | majority | MAJx3_ASAP7_75t_L | A->Y | fall | 11.52 | 0.4919 | 0.4914 | 0.5 | 0.0941 | 0.01 | 0.03 | 0.491 | 0.528 | 0.458 | in the map |
| L | majority | MAJx3_ASAP7_75t_L | B->Y | rise | 11.52 | 0.4856 | 0.4852 | 0.5 | 0.0939 | 0.30 | 0.03 | 0.487 | 0.526 | 0.472 | in the map (the step check's operating point at reltol 1e-05 failed, so its transient started from the standard run's node voltages) |
| L | majority | MAJx3_ASAP7_75t_L | B->Y | fall | 11.52 | 0.4859 | 0.4852 | 0.7 | 0.1092 | 0.05 | 0.02 | 0.487 | 0.519 | 0.458 | in the map (the step check's operating point at reltol 1e-05 failed, so its transient started from the standard run's node voltages) |
| L | majority | MAJx3_ASAP7_75t_L | C->Y | rise | 11.52 | 0.4989 | 0.4992 | 0.3 | 0.0718 | 0.00 | 0.01 | 0.496 | 0.565 | 0.476 | in the map |
| L | majority | MAJx3_ASAP7_75t_L | C->Y | fall | 11.52 | 0.4875 | 0.4867 | 0.8 | 0.1034 | 0.80 | 0.01 | 0.485 | 0.523 | 0.459 | in the map |
| L | mapping | INVx1_ASAP7_75t_L | A->Y | rise | 5.76 | 0.4964 | 0.4961 | 0.3 | 0.0612 | 0.02 | 0.05 | 0.498 | 0.680 | 0.473 | in the map |
| L | mapping | INVx1_ASAP7_75t_L | A->Y | fall | 5.76 | 0.4779 | 0.4773 | 0.6 | 0.0307 | 0.14 | 0.06 | 0.484 | 0.664 | 0.451 | in the map |
| L | mapping | NAND2xp5_ASAP7_75t_L | A->Y | rise | 2.88 | 0.5036 | 0.5039 | 0.3 | 0.0452 | 0.00 | 0.06 | 0.504 | 0.646 | 0.474 | in the map |
| L | mapping | NAND2xp5_ASAP7_75t_L | A->Y | fall | 2.88 | 0.5007 | 0.5008 | 0.1 | 0.0258 | 0.01 | 0.00 | 0.500 | 0.711 | 0.460 | in the map |
| L | mapping | NAND2xp5_ASAP7_75t_L | B->Y | rise | 2.88 | 0.5037 | 0.5039 | 0.2 | 0.0448 | 0.01 | 0.07 | 0.504 | 0.638 | 0.474 | in the map |
| L | mapping | NAND2xp5_ASAP7_75t_L | B->Y | fall | 2.88 | 0.4923 | 0.4930 | 0.7 | 0.0288 | 0.06 | 0.06 | 0.493 | 0.642 | 0.458 | in the map |
| L | xor2 | XOR2x1_ASAP7_75t_L | A->Y:pos | rise | 5.76 | 0.5055 | 0.5055 | 0.1 | 0.0783 | 0.02 | 0.02 | 0.505 | 0.546 | 0.492 | in the map |
| L | xor2 | XOR2x1_ASAP7_75t_L | A->Y:pos | fall | 5.76 | 0.5062 | 0.5070 | 0.8 | 0.0540 | 0.30 | 0.02 | 0.507 | 0.547 | 0.464 | in the map |
| L | xor2 | XOR2x1_ASAP7_75t_L | A->Y:neg | rise | 5.76 | 0.5226 | 0.5227 | 0.0 | 0.0555 | 0.30 | 0.02 | 0.522 | 0.644 | 0.495 | in the map |
| L | xor2 | XOR2x1_ASAP7_75t_L | A->Y:neg | fall | 5.76 | 0.4958 | 0.4961 | 0.3 | 0.0275 | 0.02 | 0.03 | 0.496 | 0.662 | 0.460 | in the map |
| L | xor2 | XOR2x1_ASAP7_75t_L | B->Y:pos | rise | 5.76 | 0.5091 | 0.5086 | 0.5 | 0.0755 | 0.00 | 0.01 | 0.510 | 0.555 | 0.491 | in the map |
| L | xor2 | XOR2x1_ASAP7_75t_L | B->Y:pos | fall | 5.76 | 0.5039 | 0.5039 | 0.0 | 0.0595 | 0.01 | 0.06 | 0.505 | 0.541 | 0.463 | in the map |
| L | xor2 | XOR2x1_ASAP7_75t_L | B->Y:neg | rise | 5.76 | 0.5220 | 0.5227 | 0.6 | 0.0558 | 0.07 | 0.01 | 0.524 | 0.653 | 0.492 | in the map |
| L | xor2 | XOR2x1_ASAP7_75t_L | B->Y:neg | fall | 5.76 | 0.4878 | 0.4883 | 0.5 | 0.0311 | 0.06 | 0.06 | 0.491 | 0.625 | 0.457 | in the map |
| L | xor2 | XOR2x2_ASAP7_75t_L | B->Y:pos | rise | 11.52 | 0.4946 | 0.4945 | 0.1 | 0.0944 | 0.00 | 0.00 | 0.495 | 0.562 | 0.474 | in the map |
| L | xor2 | XOR2x2_ASAP7_75t_L | B->Y:pos | fall | 11.52 | 0.4875 | 0.4883 | 0.7 | 0.0940 | 0.24 | 0.01 | 0.488 | 0.537 | 0.457 | in the map |
| L | xor2 | XOR2x2_ASAP7_75t_L | B->Y:neg | rise | 11.52 | 0.4934 | 0.4930 | 0.5 | 0.1195 | 0.01 | 0.05 | 0.494 | 0.530 | 0.475 | in the map |
| L | xor2 | XOR2x2_ASAP7_75t_L | B->Y:neg | fall | 11.52 | 0.4893 | 0.4898 | 0.6 | 0.0773 | 0.06 | 0.04 | 0.489 | 0.532 | 0.456 | in the map |
| L | xor2 | XOR2x2_ASAP7_75t_L | A->Y:pos | rise | 11.52 | 0.4984 | 0.4977 | 0.7 | 0.0898 | 0.01 | 0.01 | 0.499 | 0.573 | 0.476 | in the map |
| L | xor2 | XOR2x2_ASAP7_75t_L | A->Y:pos | fall | 11.52 | 0.4857 | 0.4852 | 0.6 | 0.0965 | 0.05 | 0.03 | 0.486 | 0.538 | 0.457 | in the map |
| L | xor2 | XOR2x2_ASAP7_75t_L | A->Y:neg | rise | 11.52 | 0.4920 | 0.4914 | 0.6 | 0.1209 | 0.02 | 0.07 | 0.494 | 0.531 | 0.475 | in the map |
| L | xor2 | XOR2x2_ASAP7_75t_L | A->Y:neg | fall | 11.52 | 0.4850 | 0.4852 | 0.2 | 0.0826 | 0.06 | 0.07 | 0.487 | 0.522 | 0.456 | in the map |
| L | xor2 | XOR2xp5_ASAP7_75t_L | A->Y:pos | rise | 2.88 | 0.5033 | 0.5039 | 0.6 | 0.0833 | 0.01 | 0.02 | 0.503 | 0.535 | 0.492 | in the map |
| L | xor2 | XOR2xp5_ASAP7_75t_L | A->Y:pos | fall | 2.88 | 0.5116 | 0.5117 | 0.1 | 0.0380 | 0.10 | 0.05 | 0.510 | 0.573 | 0.464 | in the map |
| L | xor2 | XOR2xp5_ASAP7_75t_L | A->Y:neg | rise | 2.88 | 0.5214 | 0.5211 | 0.3 | 0.0575 | 0.27 | 0.02 | 0.520 | 0.627 | 0.494 | in the map |
| L | xor2 | XOR2xp5_ASAP7_75t_L | A->Y:neg | fall | 2.88 | 0.4942 | 0.4945 | 0.3 | 0.0288 | 0.03 | 0.02 | 0.492 | 0.655 | 0.461 | in the map |
| L | xor2 | XOR2xp5_ASAP7_75t_L | B->Y:pos | rise | 2.88 | 0.5081 | 0.5086 | 0.5 | 0.0797 | 0.01 | 0.01 | 0.508 | 0.544 | 0.492 | in the map |
| L | xor2 | XOR2xp5_ASAP7_75t_L | B->Y:pos | fall | 2.88 | 0.5085 | 0.5086 | 0.1 | 0.0407 | 0.01 | 0.10 | 0.506 | 0.559 | 0.462 | in the map |
| L | xor2 | XOR2xp5_ASAP7_75t_L | B->Y:neg | rise | 2.88 | 0.5206 | 0.5211 | 0.5 | 0.0580 | 0.02 | 0.01 | 0.520 | 0.624 | 0.494 | in the map |
| L | xor2 | XOR2xp5_ASAP7_75t_L | B->Y:neg | fall | 2.88 | 0.4865 | 0.4867 | 0.2 | 0.0325 | 0.09 | 0.05 | 0.485 | 0.605 | 0.460 | in the map |
| SL | aoi22 | AOI22x1_ASAP7_75t_SL | B2->Y | rise | 5.76 | 0.4658 | 0.4664 | 0.6 | 0.0502 | 0.23 | 0.03 | 0.469 | 0.548 | 0.432 | in the map |
| SL | aoi22 | AOI22x1_ASAP7_75t_SL | B2->Y | fall | 5.76 | 0.4278 | 0.4273 | 0.5 | 0.0287 | 0.08 | 0.09 | 0.431 | 0.517 | none | in the map |
| SL | aoi22 | AOI22x1_ASAP7_75t_SL | B1->Y | rise | 5.76 | 0.4668 | 0.4664 | 0.4 | 0.0496 | 0.20 | 0.03 | 0.466 | 0.553 | 0.431 | in the map |
| SL | aoi22 | AOI22x1_ASAP7_75t_SL | B1->Y | fall | 5.76 | 0.4397 | 0.4398 | 0.2 | 0.0247 | 0.01 | 0.04 | 0.441 | 0.549 | none | in the map |
| SL | aoi22 | AOI22x1_ASAP7_75t_SL | A2->Y | rise | 5.76 | 0.4593 | 0.4586 | 0.7 | 0.0532 | 0.03 | 0.05 | 0.461 | 0.524 | 0.433 | in the map |
| SL | aoi22 | AOI22x1_ASAP7_75t_SL | A2->Y | fall | 5.76 | 0.4236 | 0.4242 | 0.6 | 0.0287 | 0.13 | 0.02 | 0.431 | 0.476 | none | in the map |
| SL | aoi22 | AOI22x1_ASAP7_75t_SL | A1->Y | rise | 5.76 | 0.4606 | 0.4602 | 0.4 | 0.0525 | 0.02 | 0.05 | 0.460 | 0.539 | 0.431 | in the map |
| SL | aoi22 | AOI22x1_ASAP7_75t_SL | A1->Y | fall | 5.76 | 0.4358 | 0.4352 | 0.6 | 0.0242 | 0.00 | 0.05 | 0.438 | 0.514 | none | in the map |
| SL | aoi22 | AOI22xp33_ASAP7_75t_SL | A1->Y | rise | 2.88 | 0.4548 | 0.4555 | 0.7 | 0.0775 | 0.10 | 0.01 | 0.458 | 0.532 | 0.432 | in the map |
| SL | aoi22 | AOI22xp33_ASAP7_75t_SL | A1->Y | fall | 2.88 | 0.4241 | 0.4242 | 0.1 | 0.0412 | 0.09 | 0.02 | 0.427 | 0.528 | none | in the map |
| SL | aoi22 | AOI22xp33_ASAP7_75t_SL | A2->Y | rise | 2.88 | 0.4541 | 0.4539 | 0.2 | 0.0779 | 0.09 | 0.01 | 0.458 | 0.531 | 0.432 | in the map |
| SL | aoi22 | AOI22xp33_ASAP7_75t_SL | A2->Y | fall | 2.88 | 0.4167 | 0.4164 | 0.3 | 0.0458 | 0.11 | 0.04 | 0.423 | 0.489 | none | in the map |
| SL | aoi22 | AOI22xp33_ASAP7_75t_SL | B2->Y | rise | 2.88 | 0.4499 | 0.4492 | 0.7 | 0.0825 | 0.00 | 0.03 | 0.453 | 0.523 | 0.432 | in the map |
| SL | aoi22 | AOI22xp33_ASAP7_75t_SL | B2->Y | fall | 2.88 | 0.4154 | 0.4148 | 0.5 | 0.0448 | 0.15 | 0.03 | 0.415 | 0.475 | none | in the map |
| SL | aoi22 | AOI22xp33_ASAP7_75t_SL | B1->Y | rise | 2.88 | 0.4507 | 0.4508 | 0.1 | 0.0821 | 0.00 | 0.03 | 0.453 | 0.516 | 0.431 | in the map |
| SL | aoi22 | AOI22xp33_ASAP7_75t_SL | B1->Y | fall | 2.88 | 0.4229 | 0.4227 | 0.3 | 0.0402 | 0.14 | 0.01 | 0.428 | 0.513 | none | in the map |
| SL | aoi22 | AOI22xp5_ASAP7_75t_SL | A1->Y | rise | 2.88 | 0.4676 | 0.4680 | 0.4 | 0.0487 | 0.21 | 0.03 | 0.467 | 0.558 | 0.433 | in the map |
| SL | aoi22 | AOI22xp5_ASAP7_75t_SL | A1->Y | fall | 2.88 | 0.4413 | 0.4414 | 0.1 | 0.0236 | 0.08 | 0.07 | 0.444 | 0.549 | none | in the map |
| SL | aoi22 | AOI22xp5_ASAP7_75t_SL | A2->Y | rise | 2.88 | 0.4666 | 0.4664 | 0.2 | 0.0489 | 0.22 | 0.02 | 0.467 | 0.550 | 0.432 | in the map |
| SL | aoi22 | AOI22xp5_ASAP7_75t_SL | A2->Y | fall | 2.88 | 0.4291 | 0.4289 | 0.2 | 0.0276 | 0.12 | 0.09 | 0.430 | 0.519 | none | in the map |
| SL | aoi22 | AOI22xp5_ASAP7_75t_SL | B2->Y | rise | 2.88 | 0.4600 | 0.4602 | 0.1 | 0.0518 | 0.03 | 0.05 | 0.459 | 0.524 | 0.432 | in the map |
| SL | aoi22 | AOI22xp5_ASAP7_75t_SL | B2->Y | fall | 2.88 | 0.4238 | 0.4242 | 0.4 | 0.0280 | 0.22 | 0.04 | 0.426 | 0.465 | none | in the map |
| SL | aoi22 | AOI22xp5_ASAP7_75t_SL | B1->Y | rise | 2.88 | 0.4613 | 0.4617 | 0.4 | 0.0515 | 0.03 | 0.05 | 0.462 | 0.539 | 0.432 | in the map |
| SL | aoi22 | AOI22xp5_ASAP7_75t_SL | B1->Y | fall | 2.88 | 0.4362 | 0.4367 | 0.5 | 0.0236 | 0.21 | 0.01 | 0.439 | 0.520 | none | in the map |
| SL | buffer | BUFx2_ASAP7_75t_SL | A->Y | rise | 11.52 | 0.4299 | 0.4305 | 0.6 | 0.0745 | 0.04 | 0.04 | 0.430 | 0.490 | 0.411 | in the map |
| SL | buffer | BUFx2_ASAP7_75t_SL | A->Y | fall | 11.52 | 0.4237 | 0.4242 | 0.5 | 0.0590 | 0.08 | 0.08 | 0.425 | 0.484 | none | in the map |
| SL | buffer | BUFx3_ASAP7_75t_SL | A->Y | rise | 11.52 | 0.4385 | 0.4383 | 0.2 | 0.0500 | 0.00 | 0.04 | 0.441 | 0.497 | 0.411 | in the map |
| SL | buffer | BUFx3_ASAP7_75t_SL | A->Y | fall | 11.52 | 0.4335 | 0.4336 | 0.1 | 0.0428 | 0.03 | 0.11 | 0.436 | 0.493 | none | in the map |
| SL | buffer | BUFx4_ASAP7_75t_SL | A->Y | rise | 23.04 | 0.4322 | 0.4320 | 0.2 | 0.0826 | 0.03 | 0.03 | 0.435 | 0.482 | 0.412 | in the map |
| SL | buffer | BUFx4_ASAP7_75t_SL | A->Y | fall | 23.04 | 0.4195 | 0.4195 | 0.0 | 0.0865 | 0.07 | 0.04 | 0.422 | 0.456 | none | in the map |
| SL | buffer | BUFx4f_ASAP7_75t_SL | A->Y | rise | 23.04 | 0.4289 | 0.4289 | 0.0 | 0.0740 | 0.05 | 0.03 | 0.430 | 0.487 | 0.409 | in the map |
| SL | buffer | BUFx4f_ASAP7_75t_SL | A->Y | fall | 23.04 | 0.4228 | 0.4227 | 0.1 | 0.0565 | 0.08 | 0.08 | 0.424 | 0.475 | none | in the map |
| SL | buffer | BUFx5_ASAP7_75t_SL | A->Y | rise | 23.04 | 0.4356 | 0.4352 | 0.5 | 0.0650 | 0.04 | 0.04 | 0.436 | 0.483 | 0.409 | in the map |
| SL | buffer | BUFx5_ASAP7_75t_SL | A->Y | fall | 23.04 | 0.4244 | 0.4242 | 0.2 | 0.0663 | 0.06 | 0.06 | 0.426 | 0.463 | none | in the map |
| SL | buffer | BUFx6f_ASAP7_75t_SL | A->Y | rise | 23.04 | 0.4378 | 0.4383 | 0.5 | 0.0488 | 0.04 | 0.02 | 0.438 | 0.493 | 0.410 | in the map |
| SL | buffer | BUFx6f_ASAP7_75t_SL | A->Y | fall | 23.04 | 0.4330 | 0.4336 | 0.6 | 0.0407 | 0.07 | 0.11 | 0.433 | 0.480 | none | in the map |
| SL | buffer | BUFx8_ASAP7_75t_SL | A->Y | rise | 46.08 | 0.4304 | 0.4305 | 0.1 | 0.0824 | 0.03 | 0.04 | 0.431 | 0.483 | 0.408 | in the map |
| SL | buffer | BUFx8_ASAP7_75t_SL | A->Y | fall | 46.08 | 0.4180 | 0.4180 | 0.0 | 0.0834 | 0.07 | 0.05 | 0.419 | 0.459 | none | in the map |
| SL | full_adder | FAx1_ASAP7_75t_SL | A->CON | rise | 5.76 | 0.4470 | 0.4477 | 0.6 | 0.0928 | 0.57 | 0.01 | 0.448 | 0.499 | 0.434 | in the map |
| SL | full_adder | FAx1_ASAP7_75t_SL | A->CON | fall | 5.76 | 0.4210 | 0.4211 | 0.1 | 0.0608 | 0.04 | 0.01 | 0.422 | 0.522 | none | in the map |
| SL | full_adder | FAx1_ASAP7_75t_SL | A->SN:pos | rise | 5.76 | 0.4641 | 0.4648 | 0.8 | 0.1698 | 0.03 | 0.00 | 0.465 | 0.492 | 0.459 | in the map |
| SL | full_adder | FAx1_ASAP7_75t_SL | A->SN:pos | fall | 5.76 | 0.4512 | 0.4508 | 0.4 | 0.1816 | 0.21 | 0.00 | 0.451 | 0.472 | 0.446 | in the map |
| SL | full_adder | FAx1_ASAP7_75t_SL | A->SN:neg | rise | 5.76 | 0.4354 | 0.4352 | 0.2 | 0.2055 | 0.08 | 0.00 | 0.436 | 0.478 | 0.434 | in the map |
| SL | full_adder | FAx1_ASAP7_75t_SL | A->SN:neg | fall | 5.76 | 0.4003 | 0.4008 | 0.5 | 0.1169 | 0.00 | 0.00 | none | 0.452 | none | in the map |
| SL | full_adder | FAx1_ASAP7_75t_SL | B->CON | rise | 5.76 | 0.4403 | 0.4398 | 0.4 | 0.1337 | 0.01 | 0.02 | 0.444 | 0.470 | 0.431 | in the map |
| SL | full_adder | FAx1_ASAP7_75t_SL | B->CON | fall | 5.76 | 0.4029 | 0.4023 | 0.6 | 0.0798 | 0.04 | 0.02 | 0.407 | 0.439 | none | in the map |
| SL | full_adder | FAx1_ASAP7_75t_SL | B->SN:pos | rise | 5.76 | 0.4549 | 0.4555 | 0.5 | 0.1939 | 0.02 | 0.02 | 0.458 | 0.461 | 0.459 | in the map |
| SL | full_adder | FAx1_ASAP7_75t_SL | B->SN:pos | fall | 5.76 | 0.4457 | 0.4461 | 0.4 | 0.2527 | 0.08 | 0.01 | 0.449 | 0.450 | 0.446 | in the map |
| SL | full_adder | FAx1_ASAP7_75t_SL | B->SN:neg | rise | 5.76 | 0.4450 | 0.4461 | 1.1 | 0.1772 | 0.11 | 0.00 | 0.447 | 0.486 | 0.436 | in the map |
| SL | full_adder | FAx1_ASAP7_75t_SL | B->SN:neg | fall | 5.76 | 0.4084 | 0.4086 | 0.2 | 0.1042 | 0.06 | 0.01 | 0.411 | 0.491 | none | in the map |
| SL | full_adder | FAx1_ASAP7_75t_SL | CI->CON | rise | 5.76 | 0.4449 | 0.4445 | 0.4 | 0.1221 | 0.01 | 0.02 | 0.446 | 0.486 | 0.434 | in the map |
| SL | full_adder | FAx1_ASAP7_75t_SL | CI->CON | fall | 5.76 | 0.4106 | 0.4102 | 0.4 | 0.0701 | 0.08 | 0.03 | 0.412 | 0.464 | none | in the map |
| SL | full_adder | FAx1_ASAP7_75t_SL | CI->SN:pos | rise | 5.76 | 0.4594 | 0.4602 | 0.7 | 0.1777 | 0.02 | 0.01 | 0.459 | 0.470 | 0.459 | in the map |
| SL | full_adder | FAx1_ASAP7_75t_SL | CI->SN:pos | fall | 5.76 | 0.4469 | 0.4477 | 0.8 | 0.2431 | 0.00 | 0.01 | 0.446 | 0.457 | 0.446 | in the map |
| SL | full_adder | FAx1_ASAP7_75t_SL | CI->SN:neg | rise | 5.76 | 0.4428 | 0.4430 | 0.2 | 0.1892 | 0.01 | 0.01 | 0.443 | 0.469 | 0.436 | in the map |
| SL | full_adder | FAx1_ASAP7_75t_SL | CI->SN:neg | fall | 5.76 | 0.3985 | 0.3992 | 0.8 | 0.1229 | 0.02 | 0.01 | none | 0.439 | none | in the map |
| SL | majority | MAJIxp5_ASAP7_75t_SL | B->Y | rise | 2.88 | 0.4558 | 0.4555 | 0.3 | 0.0599 | 0.02 | 0.05 | 0.457 | 0.504 | 0.431 | in the map |
| SL | majority | MAJIxp5_ASAP7_75t_SL | B->Y | fall | 2.88 | 0.4190 | 0.4195 | 0.6 | 0.0345 | 0.09 | 0.05 | 0.422 | 0.479 | none | in the map |
| SL | majority | MAJIxp5_ASAP7_75t_SL | C->Y | rise | 2.88 | 0.4678 | 0.4680 | 0.1 | 0.0473 | 0.68 | 0.02 | 0.465 | 0.551 | 0.437 | in the map |
| SL | majority | MAJIxp5_ASAP7_75t_SL | C->Y | fall | 2.88 | 0.4574 | 0.4570 | 0.4 | 0.0211 | 0.03 | 0.01 | 0.458 | 0.598 | 0.404 | in the map |
| SL | majority | MAJIxp5_ASAP7_75t_SL | A->Y | rise | 2.88 | 0.4632 | 0.4633 | 0.0 | 0.0508 | 0.02 | 0.05 | 0.465 | 0.538 | 0.436 | in the map |
| SL | majority | MAJIxp5_ASAP7_75t_SL | A->Y | fall | 2.88 | 0.4320 | 0.4320 | 0.0 | 0.0273 | 0.12 | 0.08 | 0.433 | 0.520 | none | in the map |
| SL | majority | MAJx2_ASAP7_75t_SL | A->Y | rise | 11.52 | 0.4292 | 0.4289 | 0.3 | 0.0870 | 0.03 | 0.04 | 0.430 | 0.478 | 0.409 | in the map |
| SL | majority | MAJx2_ASAP7_75t_SL | A->Y | fall | 11.52 | 0.4272 | 0.4273 | 0.1 | 0.0805 | 0.02 | 0.04 | 0.427 | 0.474 | none | in the map |
| SL | majority | MAJx2_ASAP7_75t_SL | B->Y | rise | 11.52 | 0.4200 | 0.4195 | 0.5 | 0.0993 | 0.05 | 0.03 | 0.421 | 0.456 | 0.406 | in the map |
| SL | majority | MAJx2_ASAP7_75t_SL | B->Y | fall | 11.52 | 0.4212 | 0.4211 | 0.1 | 0.0945 | 0.06 | 0.03 | 0.424 | 0.463 | none | in the map |
| SL | majority | MAJx2_ASAP7_75t_SL | C->Y | rise | 11.52 | 0.4307 | 0.4305 | 0.2 | 0.0819 | 0.07 | 0.01 | 0.430 | 0.499 | 0.409 | in the map |
| SL | majority | MAJx2_ASAP7_75t_SL | C->Y | fall | 11.52 | 0.4288 | 0.4289 | 0.1 | 0.0783 | 0.52 | 0.02 | 0.430 | 0.478 | none | in the map |
| SL | majority | MAJx3_ASAP7_75t_SL | A->Y | rise | 11.52 | 0.4395 | 0.4398 | 0.4 | 0.0675 | 0.06 | 0.04 | 0.440 | 0.482 | 0.409 | in the map |
| SL | majority | MAJx3_ASAP7_75t_SL | A->Y | fall | 11.52 | 0.4369 | 0.4367 | 0.2 | 0.0776 | 0.02 | 0.04 | 0.440 | 0.473 | none | in the map |
| SL | majority | MAJx3_ASAP7_75t_SL | B->Y | rise | 11.52 | 0.4288 | 0.4289 | 0.1 | 0.0770 | 0.05 | 0.03 | 0.430 | 0.464 | 0.410 | in the map |
| SL | majority | MAJx3_ASAP7_75t_SL | B->Y | fall | 11.52 | 0.4306 | 0.4305 | 0.1 | 0.0901 | 0.04 | 0.03 | 0.432 | 0.464 | none | in the map |
| SL | majority | MAJx3_ASAP7_75t_SL | C->Y | rise | 11.52 | 0.4439 | 0.4445 | 0.7 | 0.0609 | 0.03 | 0.00 | 0.443 | 0.503 | 0.411 | in the map |
| SL | majority | MAJx3_ASAP7_75t_SL | C->Y | fall | 11.52 | 0.4387 | 0.4383 | 0.4 | 0.0787 | 0.90 | 0.02 | 0.437 | 0.479 | none | in the map |
| SL | mapping | INVx1_ASAP7_75t_SL | A->Y | rise | 5.76 | 0.4406 | 0.4398 | 0.7 | 0.0500 | 0.04 | 0.06 | 0.441 | 0.579 | 0.411 | in the map |
| SL | mapping | INVx1_ASAP7_75t_SL | A->Y | fall | 5.76 | 0.4267 | 0.4273 | 0.7 | 0.0243 | 0.14 | 0.08 | 0.427 | 0.569 | none | in the map |
| SL | mapping | NAND2xp5_ASAP7_75t_SL | A->Y | rise | 2.88 | 0.4521 | 0.4523 | 0.3 | 0.0362 | 0.01 | 0.08 | 0.454 | 0.571 | 0.415 | in the map |
| SL | mapping | NAND2xp5_ASAP7_75t_SL | A->Y | fall | 2.88 | 0.4546 | 0.4539 | 0.7 | 0.0195 | 0.05 | 0.04 | 0.458 | 0.619 | none | in the map |
| SL | mapping | NAND2xp5_ASAP7_75t_SL | B->Y | rise | 2.88 | 0.4510 | 0.4508 | 0.2 | 0.0365 | 0.00 | 0.07 | 0.453 | 0.579 | 0.412 | in the map |
| SL | mapping | NAND2xp5_ASAP7_75t_SL | B->Y | fall | 2.88 | 0.4392 | 0.4398 | 0.7 | 0.0232 | 0.02 | 0.09 | 0.444 | 0.576 | none | in the map |
| SL | xor2 | XOR2x1_ASAP7_75t_SL | A->Y:pos | rise | 5.76 | 0.4468 | 0.4461 | 0.7 | 0.0660 | 0.02 | 0.01 | 0.449 | 0.488 | 0.430 | in the map |
| SL | xor2 | XOR2x1_ASAP7_75t_SL | A->Y:pos | fall | 5.76 | 0.4553 | 0.4555 | 0.2 | 0.0466 | 0.10 | 0.05 | 0.457 | 0.492 | 0.407 | in the map |
| SL | xor2 | XOR2x1_ASAP7_75t_SL | A->Y:neg | rise | 5.76 | 0.4712 | 0.4711 | 0.1 | 0.0454 | 0.06 | 0.03 | 0.474 | 0.576 | 0.433 | in the map |
| SL | xor2 | XOR2x1_ASAP7_75t_SL | A->Y:neg | fall | 5.76 | 0.4506 | 0.4508 | 0.1 | 0.0213 | 0.00 | 0.07 | 0.455 | 0.586 | 0.401 | in the map |
| SL | xor2 | XOR2x1_ASAP7_75t_SL | B->Y:pos | rise | 5.76 | 0.4493 | 0.4492 | 0.0 | 0.0653 | 0.00 | 0.02 | 0.450 | 0.493 | 0.430 | in the map |
| SL | xor2 | XOR2x1_ASAP7_75t_SL | B->Y:pos | fall | 5.76 | 0.4435 | 0.4430 | 0.5 | 0.0530 | 0.01 | 0.06 | 0.444 | 0.481 | 0.403 | in the map |
| SL | xor2 | XOR2x1_ASAP7_75t_SL | B->Y:neg | rise | 5.76 | 0.4686 | 0.4680 | 0.6 | 0.0467 | 0.07 | 0.03 | 0.469 | 0.572 | 0.434 | in the map |
| SL | xor2 | XOR2x1_ASAP7_75t_SL | B->Y:neg | fall | 5.76 | 0.4375 | 0.4367 | 0.7 | 0.0246 | 0.09 | 0.10 | 0.438 | 0.542 | 0.402 | in the map |
| SL | xor2 | XOR2x2_ASAP7_75t_SL | B->Y:pos | rise | 11.52 | 0.4369 | 0.4367 | 0.2 | 0.0804 | 0.02 | 0.02 | 0.439 | 0.502 | 0.411 | in the map |
| SL | xor2 | XOR2x2_ASAP7_75t_SL | B->Y:pos | fall | 11.52 | 0.4360 | 0.4367 | 0.7 | 0.0749 | 0.06 | 0.03 | 0.438 | 0.488 | none | in the map |
| SL | xor2 | XOR2x2_ASAP7_75t_SL | B->Y:neg | rise | 11.52 | 0.4339 | 0.4336 | 0.3 | 0.1036 | 0.03 | 0.05 | 0.436 | 0.470 | 0.411 | in the map |
| SL | xor2 | XOR2x2_ASAP7_75t_SL | B->Y:neg | fall | 11.52 | 0.4346 | 0.4352 | 0.5 | 0.0636 | 0.05 | 0.04 | 0.439 | 0.481 | none | in the map |
| SL | xor2 | XOR2x2_ASAP7_75t_SL | A->Y:pos | rise | 11.52 | 0.4394 | 0.4398 | 0.4 | 0.0784 | 0.01 | 0.03 | 0.442 | 0.499 | 0.411 | in the map |
| SL | xor2 | XOR2x2_ASAP7_75t_SL | A->Y:pos | fall | 11.52 | 0.4298 | 0.4305 | 0.7 | 0.0802 | 0.05 | 0.04 | 0.431 | 0.475 | none | in the map |
| SL | xor2 | XOR2x2_ASAP7_75t_SL | A->Y:neg | rise | 11.52 | 0.4324 | 0.4320 | 0.3 | 0.1043 | 0.04 | 0.04 | 0.435 | 0.469 | 0.410 | in the map |
| SL | xor2 | XOR2x2_ASAP7_75t_SL | A->Y:neg | fall | 11.52 | 0.4264 | 0.4258 | 0.7 | 0.0697 | 0.06 | 0.05 | 0.429 | 0.465 | none | in the map |
| SL | xor2 | XOR2xp5_ASAP7_75t_SL | A->Y:pos | rise | 2.88 | 0.4430 | 0.4430 | 0.1 | 0.0726 | 0.01 | 0.02 | 0.444 | 0.476 | 0.427 | in the map |
| SL | xor2 | XOR2xp5_ASAP7_75t_SL | A->Y:pos | fall | 2.88 | 0.4668 | 0.4664 | 0.4 | 0.0309 | 0.17 | 0.05 | 0.468 | 0.523 | 0.406 | in the map |
| SL | xor2 | XOR2xp5_ASAP7_75t_SL | A->Y:neg | rise | 2.88 | 0.4695 | 0.4695 | 0.0 | 0.0472 | 0.05 | 0.04 | 0.471 | 0.568 | 0.432 | in the map |
| SL | xor2 | XOR2xp5_ASAP7_75t_SL | A->Y:neg | fall | 2.88 | 0.4488 | 0.4492 | 0.4 | 0.0221 | 0.00 | 0.06 | 0.453 | 0.574 | none | in the map |
| SL | xor2 | XOR2xp5_ASAP7_75t_SL | B->Y:pos | rise | 2.88 | 0.4460 | 0.4461 | 0.1 | 0.0713 | 0.01 | 0.02 | 0.446 | 0.477 | 0.428 | in the map |
| SL | xor2 | XOR2xp5_ASAP7_75t_SL | B->Y:pos | fall | 2.88 | 0.4506 | 0.4508 | 0.2 | 0.0350 | 0.00 | 0.09 | 0.451 | 0.499 | 0.402 | in the map |
| SL | xor2 | XOR2xp5_ASAP7_75t_SL | B->Y:neg | rise | 2.88 | 0.4662 | 0.4664 | 0.2 | 0.0489 | 0.07 | 0.03 | 0.467 | 0.561 | 0.432 | in the map |
| SL | xor2 | XOR2xp5_ASAP7_75t_SL | B->Y:neg | fall | 2.88 | 0.4361 | 0.4367 | 0.7 | 0.0257 | 0.03 | 0.09 | 0.435 | 0.542 | none | in the map |

## Largest agreement error per flavour

| flavour | largest (mV) |
|---|---|
| R | 0.8 |
| L | 0.8 |
| SL | 1.1 |

## Sign of the temperature coefficient at each corner supply

+ : delay grows with temperature; - : inverted, delay falls as temperature rises. From the line.

| cell | arc | edge | 0.45 V | 0.63 V | 0.70 V | 0.77 V |
|---|---|---|---|---|---|---|
| BUFx2 | A->Y | rise | R - L - SL + (flavours disagree) | R + L + SL + | R + L + SL + | R + L + SL + |
| BUFx2 | A->Y | fall | R - L - SL + (flavours disagree) | R + L + SL + | R + L + SL + | R + L + SL + |
| BUFx3 | A->Y | rise | R - L - SL + (flavours disagree) | R + L + SL + | R + L + SL + | R + L + SL + |
| BUFx3 | A->Y | fall | R - L - SL + (flavours disagree) | R + L + SL + | R + L + SL + | R + L + SL + |
| BUFx4 | A->Y | rise | R - L - SL + (flavours disagree) | R + L + SL + | R + L + SL + | R + L + SL + |
| BUFx4 | A->Y | fall | R - L - SL + (flavours disagree) | R + L + SL + | R + L + SL + | R + L + SL + |
| BUFx4f | A->Y | rise | R - L - SL + (flavours disagree) | R + L + SL + | R + L + SL + | R + L + SL + |
| BUFx4f | A->Y | fall | R - L - SL + (flavours disagree) | R + L + SL + | R + L + SL + | R + L + SL + |
| BUFx5 | A->Y | rise | R - L - SL + (flavours disagree) | R + L + SL + | R + L + SL + | R + L + SL + |
| BUFx5 | A->Y | fall | R - L - SL + (flavours disagree) | R + L + SL + | R + L + SL + | R + L + SL + |
| BUFx6f | A->Y | rise | R - L - SL + (flavours disagree) | R + L + SL + | R + L + SL + | R + L + SL + |
| BUFx6f | A->Y | fall | R - L - SL + (flavours disagree) | R + L + SL + | R + L + SL + | R + L + SL + |
| BUFx8 | A->Y | rise | R - L - SL + (flavours disagree) | R + L + SL + | R + L + SL + | R + L + SL + |
| BUFx8 | A->Y | fall | R - L - SL + (flavours disagree) | R + L + SL + | R + L + SL + | R + L + SL + |
| INVx1 | A->Y | rise | R - L - SL + (flavours disagree) | R + L + SL + | R + L + SL + | R + L + SL + |
| INVx1 | A->Y | fall | R - L - SL + (flavours disagree) | R + L + SL + | R + L + SL + | R + L + SL + |
| NAND2xp5 | A->Y | rise | R - L - SL - | R + L + SL + | R + L + SL + | R + L + SL + |
| NAND2xp5 | A->Y | fall | R - L - SL - | R + L + SL + | R + L + SL + | R + L + SL + |
| NAND2xp5 | B->Y | rise | R - L - SL - | R + L + SL + | R + L + SL + | R + L + SL + |
| NAND2xp5 | B->Y | fall | R - L - SL + (flavours disagree) | R + L + SL + | R + L + SL + | R + L + SL + |
| AOI22xp33 | A1->Y | rise | R - L - SL - | R + L + SL + | R + L + SL + | R + L + SL + |
| AOI22xp33 | A1->Y | fall | R - L - SL + (flavours disagree) | R + L + SL + | R + L + SL + | R + L + SL + |
| AOI22xp33 | A2->Y | rise | R - L - SL - | R + L + SL + | R + L + SL + | R + L + SL + |
| AOI22xp33 | A2->Y | fall | R - L - SL + (flavours disagree) | R + L + SL + | R + L + SL + | R + L + SL + |
| AOI22xp33 | B2->Y | rise | R - L - SL + (flavours disagree) | R + L + SL + | R + L + SL + | R + L + SL + |
| AOI22xp33 | B2->Y | fall | R - L - SL + (flavours disagree) | R + L + SL + | R + L + SL + | R + L + SL + |
| AOI22xp33 | B1->Y | rise | R - L - SL - | R + L + SL + | R + L + SL + | R + L + SL + |
| AOI22xp33 | B1->Y | fall | R - L - SL + (flavours disagree) | R + L + SL + | R + L + SL + | R + L + SL + |
| AOI22xp5 | A1->Y | rise | R - L - SL - | R + L + SL + | R + L + SL + | R + L + SL + |
| AOI22xp5 | A1->Y | fall | R - L - SL + (flavours disagree) | R + L + SL + | R + L + SL + | R + L + SL + |
| AOI22xp5 | A2->Y | rise | R - L - SL - | R + L + SL + | R + L + SL + | R + L + SL + |
| AOI22xp5 | A2->Y | fall | R - L - SL + (flavours disagree) | R + L + SL + | R + L + SL + | R + L + SL + |
| AOI22xp5 | B2->Y | rise | R - L - SL - | R + L + SL + | R + L + SL + | R + L + SL + |
| AOI22xp5 | B2->Y | fall | R - L - SL + (flavours disagree) | R + L + SL + | R + L + SL + | R + L + SL + |
| AOI22xp5 | B1->Y | rise | R - L - SL - | R + L + SL + | R + L + SL + | R + L + SL + |
| AOI22xp5 | B1->Y | fall | R - L - SL + (flavours disagree) | R + L + SL + | R + L + SL + | R + L + SL + |
| AOI22x1 | B2->Y | rise | R ? L - SL - (flavours disagree) | R ? L + SL + (flavours disagree) | R ? L + SL + (flavours disagree) | R ? L + SL + (flavours disagree) |
| AOI22x1 | B2->Y | fall | R ? L - SL + (flavours disagree) | R ? L + SL + (flavours disagree) | R ? L + SL + (flavours disagree) | R ? L + SL + (flavours disagree) |
| AOI22x1 | B1->Y | rise | R ? L - SL - (flavours disagree) | R ? L + SL + (flavours disagree) | R ? L + SL + (flavours disagree) | R ? L + SL + (flavours disagree) |
| AOI22x1 | B1->Y | fall | R ? L - SL + (flavours disagree) | R ? L + SL + (flavours disagree) | R ? L + SL + (flavours disagree) | R ? L + SL + (flavours disagree) |
| AOI22x1 | A2->Y | rise | R - L - SL - | R + L + SL + | R + L + SL + | R + L + SL + |
| AOI22x1 | A2->Y | fall | R - L - SL + (flavours disagree) | R + L + SL + | R + L + SL + | R + L + SL + |
| AOI22x1 | A1->Y | rise | R ? L - SL - (flavours disagree) | R ? L + SL + (flavours disagree) | R ? L + SL + (flavours disagree) | R ? L + SL + (flavours disagree) |
| AOI22x1 | A1->Y | fall | R ? L - SL + (flavours disagree) | R ? L + SL + (flavours disagree) | R ? L + SL + (flavours disagree) | R ? L + SL + (flavours disagree) |
| XOR2xp5 | A->Y:pos | rise | R - L - SL + (flavours disagree) | R + L + SL + | R + L + SL + | R + L + SL + |
| XOR2xp5 | A->Y:pos | fall | R - L - SL - | R + L + SL + | R + L + SL + | R + L + SL + |
| XOR2xp5 | A->Y:neg | rise | R - L - SL - | R + L + SL + | R + L + SL + | R + L + SL + |
| XOR2xp5 | A->Y:neg | fall | R - L - SL + (flavours disagree) | R + L + SL + | R + L + SL + | R + L + SL + |
| XOR2xp5 | B->Y:pos | rise | R - L - SL + (flavours disagree) | R + L + SL + | R + L + SL + | R + L + SL + |
| XOR2xp5 | B->Y:pos | fall | R - L - SL - | R + L + SL + | R + L + SL + | R + L + SL + |
| XOR2xp5 | B->Y:neg | rise | R - L - SL - | R + L + SL + | R + L + SL + | R + L + SL + |
| XOR2xp5 | B->Y:neg | fall | R - L - SL + (flavours disagree) | R + L + SL + | R + L + SL + | R + L + SL + |
| XOR2x1 | A->Y:pos | rise | R - L - SL + (flavours disagree) | R + L + SL + | R + L + SL + | R + L + SL + |
| XOR2x1 | A->Y:pos | fall | R - L - SL - | R + L + SL + | R + L + SL + | R + L + SL + |
| XOR2x1 | A->Y:neg | rise | R - L - SL - | R + L + SL + | R + L + SL + | R + L + SL + |
| XOR2x1 | A->Y:neg | fall | R - L - SL - | R + L + SL + | R + L + SL + | R + L + SL + |
| XOR2x1 | B->Y:pos | rise | R - L - SL + (flavours disagree) | R + L + SL + | R + L + SL + | R + L + SL + |
| XOR2x1 | B->Y:pos | fall | R - L - SL + (flavours disagree) | R + L + SL + | R + L + SL + | R + L + SL + |
| XOR2x1 | B->Y:neg | rise | R - L - SL - | R + L + SL + | R + L + SL + | R + L + SL + |
| XOR2x1 | B->Y:neg | fall | R - L - SL + (flavours disagree) | R + L + SL + | R + L + SL + | R + L + SL + |
| XOR2x2 | B->Y:pos | rise | R - L - SL + (flavours disagree) | R + L + SL + | R + L + SL + | R + L + SL + |
| XOR2x2 | B->Y:pos | fall | R - L - SL + (flavours disagree) | R + L + SL + | R + L + SL + | R + L + SL + |
| XOR2x2 | B->Y:neg | rise | R - L - SL + (flavours disagree) | R + L + SL + | R + L + SL + | R + L + SL + |
| XOR2x2 | B->Y:neg | fall | R - L - SL + (flavours disagree) | R + L + SL + | R + L + SL + | R + L + SL + |
| XOR2x2 | A->Y:pos | rise | R - L - SL + (flavours disagree) | R + L + SL + | R + L + SL + | R + L + SL + |
| XOR2x2 | A->Y:pos | fall | R - L - SL + (flavours disagree) | R + L + SL + | R + L + SL + | R + L + SL + |
| XOR2x2 | A->Y:neg | rise | R - L - SL + (flavours disagree) | R + L + SL + | R + L + SL + | R + L + SL + |
| XOR2x2 | A->Y:neg | fall | R - L - SL + (flavours disagree) | R + L + SL + | R + L + SL + | R + L + SL + |
| MAJIxp5 | B->Y | rise | R - L - SL - | R + L + SL + | R + L + SL + | R + L + SL + |
| MAJIxp5 | B->Y | fall | R - L - SL + (flavours disagree) | R + L + SL + | R + L + SL + | R + L + SL + |
| MAJIxp5 | C->Y | rise | R - L - SL - | R + L + SL + | R + L + SL + | R + L + SL + |
| MAJIxp5 | C->Y | fall | R - L - SL - | R + L + SL + | R + L + SL + | R + L + SL + |
| MAJIxp5 | A->Y | rise | R - L - SL - | R + L + SL + | R + L + SL + | R + L + SL + |
| MAJIxp5 | A->Y | fall | R - L - SL + (flavours disagree) | R + L + SL + | R + L + SL + | R + L + SL + |
| MAJx2 | A->Y | rise | R - L - SL + (flavours disagree) | R + L + SL + | R + L + SL + | R + L + SL + |
| MAJx2 | A->Y | fall | R - L - SL + (flavours disagree) | R + L + SL + | R + L + SL + | R + L + SL + |
| MAJx2 | B->Y | rise | R - L - SL + (flavours disagree) | R + L + SL + | R + L + SL + | R + L + SL + |
| MAJx2 | B->Y | fall | R - L - SL + (flavours disagree) | R + L + SL + | R + L + SL + | R + L + SL + |
| MAJx2 | C->Y | rise | R ? L - SL + (flavours disagree) | R ? L + SL + (flavours disagree) | R ? L + SL + (flavours disagree) | R ? L + SL + (flavours disagree) |
| MAJx2 | C->Y | fall | R ? L - SL + (flavours disagree) | R ? L + SL + (flavours disagree) | R ? L + SL + (flavours disagree) | R ? L + SL + (flavours disagree) |
| MAJx3 | A->Y | rise | R - L - SL + (flavours disagree) | R + L + SL + | R + L + SL + | R + L + SL + |
| MAJx3 | A->Y | fall | R - L - SL + (flavours disagree) | R + L + SL + | R + L + SL + | R + L + SL + |
| MAJx3 | B->Y | rise | R - L - SL + (flavours disagree) | R + L + SL + | R + L + SL + | R + L + SL + |
| MAJx3 | B->Y | fall | R - L - SL + (flavours disagree) | R + L + SL + | R + L + SL + | R + L + SL + |
| MAJx3 | C->Y | rise | R - L - SL + (flavours disagree) | R + L + SL + | R + L + SL + | R + L + SL + |
| MAJx3 | C->Y | fall | R - L - SL + (flavours disagree) | R + L + SL + | R + L + SL + | R + L + SL + |
| FAx1 | A->CON | rise | R ? L - SL + (flavours disagree) | R ? L + SL + (flavours disagree) | R ? L + SL + (flavours disagree) | R ? L + SL + (flavours disagree) |
| FAx1 | A->CON | fall | R ? L - SL + (flavours disagree) | R ? L + SL + (flavours disagree) | R ? L + SL + (flavours disagree) | R ? L + SL + (flavours disagree) |
| FAx1 | A->SN:pos | rise | R ? L - SL - (flavours disagree) | R ? L + SL + (flavours disagree) | R ? L + SL + (flavours disagree) | R ? L + SL + (flavours disagree) |
| FAx1 | A->SN:pos | fall | R ? L - SL - (flavours disagree) | R ? L + SL + (flavours disagree) | R ? L + SL + (flavours disagree) | R ? L + SL + (flavours disagree) |
| FAx1 | A->SN:neg | rise | R ? L - SL + (flavours disagree) | R ? L + SL + (flavours disagree) | R ? L + SL + (flavours disagree) | R ? L + SL + (flavours disagree) |
| FAx1 | A->SN:neg | fall | R ? L - SL + (flavours disagree) | R ? L + SL + (flavours disagree) | R ? L + SL + (flavours disagree) | R ? L + SL + (flavours disagree) |
| FAx1 | B->CON | rise | R ? L - SL + (flavours disagree) | R ? L + SL + (flavours disagree) | R ? L + SL + (flavours disagree) | R ? L + SL + (flavours disagree) |
| FAx1 | B->CON | fall | R ? L - SL + (flavours disagree) | R ? L + SL + (flavours disagree) | R ? L + SL + (flavours disagree) | R ? L + SL + (flavours disagree) |
| FAx1 | B->SN:pos | rise | R ? L - SL - (flavours disagree) | R ? L + SL + (flavours disagree) | R ? L + SL + (flavours disagree) | R ? L + SL + (flavours disagree) |
| FAx1 | B->SN:pos | fall | R ? L - SL + (flavours disagree) | R ? L + SL + (flavours disagree) | R ? L + SL + (flavours disagree) | R ? L + SL + (flavours disagree) |
| FAx1 | B->SN:neg | rise | R ? L ? SL + (flavours disagree) | R ? L ? SL + (flavours disagree) | R ? L ? SL + (flavours disagree) | R ? L ? SL + (flavours disagree) |
| FAx1 | B->SN:neg | fall | R ? L ? SL + (flavours disagree) | R ? L ? SL + (flavours disagree) | R ? L ? SL + (flavours disagree) | R ? L ? SL + (flavours disagree) |
| FAx1 | CI->CON | rise | R ? L - SL + (flavours disagree) | R ? L + SL + (flavours disagree) | R ? L + SL + (flavours disagree) | R ? L + SL + (flavours disagree) |
| FAx1 | CI->CON | fall | R ? L - SL + (flavours disagree) | R ? L + SL + (flavours disagree) | R ? L + SL + (flavours disagree) | R ? L + SL + (flavours disagree) |
| FAx1 | CI->SN:pos | rise | R ? L - SL - (flavours disagree) | R ? L + SL + (flavours disagree) | R ? L + SL + (flavours disagree) | R ? L + SL + (flavours disagree) |
| FAx1 | CI->SN:pos | fall | R ? L - SL + (flavours disagree) | R ? L + SL + (flavours disagree) | R ? L + SL + (flavours disagree) | R ? L + SL + (flavours disagree) |
| FAx1 | CI->SN:neg | rise | R ? L ? SL + (flavours disagree) | R ? L ? SL + (flavours disagree) | R ? L ? SL + (flavours disagree) | R ? L ? SL + (flavours disagree) |
| FAx1 | CI->SN:neg | fall | R ? L ? SL + (flavours disagree) | R ? L ? SL + (flavours disagree) | R ? L ? SL + (flavours disagree) | R ? L ? SL + (flavours disagree) |

## Linear derate from tt_0p70v_25c

One supply and one temperature factor, each the 4-D surface's relative slope at 0.70 V and 25 C, against the line's ngspice delays at 0.45 V.

| cell | arc | edge | delay at 0.45 V, -40 C (ps) | derated | error | delay at 0.45 V, 125 C (ps) | derated | error |
|---|---|---|---|---|---|---|---|---|
| BUFx2_ASAP7_75t_R | A->Y | rise | 128.77 | 60.96 | -52.7 % | 98.79 | 69.69 | -29.4 % |
| BUFx2_ASAP7_75t_R | A->Y | fall | 119.75 | 59.26 | -50.5 % | 97.50 | 66.22 | -32.1 % |
| BUFx3_ASAP7_75t_R | A->Y | rise | 100.82 | 49.44 | -51.0 % | 77.81 | 55.57 | -28.6 % |
| BUFx3_ASAP7_75t_R | A->Y | fall | 98.12 | 49.18 | -49.9 % | 79.27 | 54.51 | -31.2 % |
| BUFx4_ASAP7_75t_R | A->Y | rise | 152.52 | 72.78 | -52.3 % | 117.83 | 82.72 | -29.8 % |
| BUFx4_ASAP7_75t_R | A->Y | fall | 154.01 | 74.10 | -51.9 % | 124.03 | 84.33 | -32.0 % |
| BUFx4f_ASAP7_75t_R | A->Y | rise | 125.77 | 59.55 | -52.7 % | 96.45 | 68.33 | -29.2 % |
| BUFx4f_ASAP7_75t_R | A->Y | fall | 115.36 | 57.48 | -50.2 % | 94.30 | 64.16 | -32.0 % |
| BUFx5_ASAP7_75t_R | A->Y | rise | 126.96 | 61.62 | -51.5 % | 98.22 | 69.48 | -29.3 % |
| BUFx5_ASAP7_75t_R | A->Y | fall | 128.20 | 62.53 | -51.2 % | 103.21 | 70.56 | -31.6 % |
| BUFx6f_ASAP7_75t_R | A->Y | rise | 98.03 | 48.31 | -50.7 % | 75.69 | 54.30 | -28.3 % |
| BUFx6f_ASAP7_75t_R | A->Y | fall | 94.35 | 47.89 | -49.2 % | 76.55 | 52.95 | -30.8 % |
| BUFx8_ASAP7_75t_R | A->Y | rise | 148.30 | 71.17 | -52.0 % | 114.67 | 80.77 | -29.6 % |
| BUFx8_ASAP7_75t_R | A->Y | fall | 147.70 | 71.72 | -51.4 % | 119.57 | 81.47 | -31.9 % |
| BUFx2_ASAP7_75t_L | A->Y | rise | 70.46 | 45.62 | -35.3 % | 65.50 | 52.38 | -20.0 % |
| BUFx2_ASAP7_75t_L | A->Y | fall | 65.31 | 44.27 | -32.2 % | 62.46 | 49.23 | -21.2 % |
| BUFx3_ASAP7_75t_L | A->Y | rise | 55.95 | 37.02 | -33.8 % | 51.76 | 41.94 | -19.0 % |
| BUFx3_ASAP7_75t_L | A->Y | fall | 54.05 | 36.75 | -32.0 % | 51.19 | 40.84 | -20.2 % |
| BUFx4_ASAP7_75t_L | A->Y | rise | 83.29 | 54.29 | -34.8 % | 77.50 | 61.74 | -20.3 % |
| BUFx4_ASAP7_75t_L | A->Y | fall | 82.87 | 54.72 | -34.0 % | 79.31 | 61.95 | -21.9 % |
| BUFx4f_ASAP7_75t_L | A->Y | rise | 69.01 | 44.70 | -35.2 % | 64.21 | 51.51 | -19.8 % |
| BUFx4f_ASAP7_75t_L | A->Y | fall | 63.22 | 43.03 | -31.9 % | 60.58 | 48.01 | -20.8 % |
| BUFx5_ASAP7_75t_L | A->Y | rise | 69.93 | 45.96 | -34.3 % | 64.91 | 52.02 | -19.9 % |
| BUFx5_ASAP7_75t_L | A->Y | fall | 69.58 | 46.28 | -33.5 % | 66.30 | 52.17 | -21.3 % |
| BUFx6f_ASAP7_75t_L | A->Y | rise | 54.66 | 36.46 | -33.3 % | 50.62 | 41.23 | -18.6 % |
| BUFx6f_ASAP7_75t_L | A->Y | fall | 52.34 | 35.97 | -31.3 % | 49.66 | 39.74 | -20.0 % |
| BUFx8_ASAP7_75t_L | A->Y | rise | 81.45 | 53.35 | -34.5 % | 75.94 | 60.79 | -19.9 % |
| BUFx8_ASAP7_75t_L | A->Y | fall | 80.01 | 53.18 | -33.5 % | 76.81 | 60.30 | -21.5 % |
| BUFx2_ASAP7_75t_SL | A->Y | rise | 47.32 | 36.00 | -23.9 % | 48.59 | 41.75 | -14.1 % |
| BUFx2_ASAP7_75t_SL | A->Y | fall | 44.79 | 35.24 | -21.3 % | 46.03 | 39.57 | -14.0 % |
| BUFx3_ASAP7_75t_SL | A->Y | rise | 37.98 | 29.21 | -23.1 % | 38.50 | 33.39 | -13.3 % |
| BUFx3_ASAP7_75t_SL | A->Y | fall | 37.14 | 29.19 | -21.4 % | 37.76 | 32.63 | -13.6 % |
| BUFx4_ASAP7_75t_SL | A->Y | rise | 56.22 | 43.12 | -23.3 % | 57.49 | 49.44 | -14.0 % |
| BUFx4_ASAP7_75t_SL | A->Y | fall | 55.92 | 43.31 | -22.6 % | 57.95 | 49.30 | -14.9 % |
| BUFx4f_ASAP7_75t_SL | A->Y | rise | 46.44 | 35.35 | -23.9 % | 47.75 | 41.00 | -14.1 % |
| BUFx4f_ASAP7_75t_SL | A->Y | fall | 43.61 | 34.44 | -21.0 % | 44.83 | 38.63 | -13.8 % |
| BUFx5_ASAP7_75t_SL | A->Y | rise | 47.45 | 36.77 | -22.5 % | 48.28 | 41.92 | -13.2 % |
| BUFx5_ASAP7_75t_SL | A->Y | fall | 47.23 | 36.84 | -22.0 % | 48.60 | 41.65 | -14.3 % |
| BUFx6f_ASAP7_75t_SL | A->Y | rise | 37.25 | 28.67 | -23.0 % | 37.79 | 32.77 | -13.3 % |
| BUFx6f_ASAP7_75t_SL | A->Y | fall | 36.23 | 28.62 | -21.0 % | 36.83 | 31.94 | -13.3 % |
| BUFx8_ASAP7_75t_SL | A->Y | rise | 55.29 | 42.71 | -22.7 % | 56.66 | 48.95 | -13.6 % |
| BUFx8_ASAP7_75t_SL | A->Y | fall | 54.42 | 42.50 | -21.9 % | 56.44 | 48.18 | -14.6 % |
| INVx1_ASAP7_75t_R | A->Y | rise | 94.52 | 44.49 | -52.9 % | 70.72 | 50.62 | -28.4 % |
| INVx1_ASAP7_75t_R | A->Y | fall | 69.66 | 37.69 | -45.9 % | 59.71 | 40.69 | -31.9 % |
| NAND2xp5_ASAP7_75t_R | A->Y | rise | 79.46 | 38.64 | -51.4 % | 59.79 | 43.69 | -26.9 % |
| NAND2xp5_ASAP7_75t_R | A->Y | fall | 75.57 | 38.24 | -49.4 % | 62.90 | 41.50 | -34.0 % |
| NAND2xp5_ASAP7_75t_R | B->Y | rise | 78.68 | 37.73 | -52.0 % | 58.94 | 42.74 | -27.5 % |
| NAND2xp5_ASAP7_75t_R | B->Y | fall | 75.36 | 37.77 | -49.9 % | 62.49 | 41.10 | -34.2 % |
| INVx1_ASAP7_75t_L | A->Y | rise | 52.64 | 33.80 | -35.8 % | 48.16 | 38.63 | -19.8 % |
| INVx1_ASAP7_75t_L | A->Y | fall | 39.62 | 28.68 | -27.6 % | 38.49 | 30.92 | -19.7 % |
| NAND2xp5_ASAP7_75t_L | A->Y | rise | 45.20 | 29.50 | -34.7 % | 41.13 | 33.18 | -19.3 % |
| NAND2xp5_ASAP7_75t_L | A->Y | fall | 40.06 | 27.35 | -31.7 % | 37.96 | 29.62 | -22.0 % |
| NAND2xp5_ASAP7_75t_L | B->Y | rise | 44.42 | 28.60 | -35.6 % | 40.36 | 32.43 | -19.6 % |
| NAND2xp5_ASAP7_75t_L | B->Y | fall | 39.99 | 27.40 | -31.5 % | 38.15 | 29.90 | -21.6 % |
| INVx1_ASAP7_75t_SL | A->Y | rise | 35.50 | 27.07 | -23.8 % | 35.94 | 30.87 | -14.1 % |
| INVx1_ASAP7_75t_SL | A->Y | fall | 28.37 | 23.28 | -17.9 % | 28.84 | 25.14 | -12.9 % |
| NAND2xp5_ASAP7_75t_SL | A->Y | rise | 30.90 | 23.75 | -23.1 % | 30.82 | 26.88 | -12.8 % |
| NAND2xp5_ASAP7_75t_SL | A->Y | fall | 26.78 | 20.98 | -21.7 % | 26.69 | 22.86 | -14.4 % |
| NAND2xp5_ASAP7_75t_SL | B->Y | rise | 30.21 | 23.21 | -23.2 % | 30.18 | 26.22 | -13.1 % |
| NAND2xp5_ASAP7_75t_SL | B->Y | fall | 27.28 | 21.77 | -20.2 % | 27.51 | 23.63 | -14.1 % |
| AOI22xp33_ASAP7_75t_R | A1->Y | rise | 159.87 | 71.89 | -55.0 % | 115.28 | 83.11 | -27.9 % |
| AOI22xp33_ASAP7_75t_R | A1->Y | fall | 108.60 | 53.93 | -50.3 % | 91.40 | 59.61 | -34.8 % |
| AOI22xp33_ASAP7_75t_R | A2->Y | rise | nan | 71.37 | +nan % | 115.11 | 82.58 | -28.3 % |
| AOI22xp33_ASAP7_75t_R | A2->Y | fall | nan | 54.06 | +nan % | 91.79 | 59.61 | -35.0 % |
| AOI22xp33_ASAP7_75t_R | B2->Y | rise | 159.99 | 71.23 | -55.5 % | 113.91 | 81.75 | -28.2 % |
| AOI22xp33_ASAP7_75t_R | B2->Y | fall | 106.93 | 52.22 | -51.2 % | 89.50 | 58.15 | -35.0 % |
| AOI22xp33_ASAP7_75t_R | B1->Y | rise | 160.61 | 71.44 | -55.5 % | 114.58 | 82.47 | -28.0 % |
| AOI22xp33_ASAP7_75t_R | B1->Y | fall | 106.90 | 52.00 | -51.4 % | 89.51 | 57.99 | -35.2 % |
| AOI22xp5_ASAP7_75t_R | A1->Y | rise | 116.06 | 53.78 | -53.7 % | 84.27 | 61.34 | -27.2 % |
| AOI22xp5_ASAP7_75t_R | A1->Y | fall | 79.71 | 40.78 | -48.8 % | 67.41 | 44.38 | -34.2 % |
| AOI22xp5_ASAP7_75t_R | A2->Y | rise | 115.91 | 53.20 | -54.1 % | 83.88 | 60.68 | -27.7 % |
| AOI22xp5_ASAP7_75t_R | A2->Y | fall | 80.04 | 40.79 | -49.0 % | 67.63 | 44.55 | -34.1 % |
| AOI22xp5_ASAP7_75t_R | B2->Y | rise | 115.66 | 52.83 | -54.3 % | 82.48 | 59.42 | -28.0 % |
| AOI22xp5_ASAP7_75t_R | B2->Y | fall | 77.72 | 38.79 | -50.1 % | 65.02 | 42.76 | -34.2 % |
| AOI22xp5_ASAP7_75t_R | B1->Y | rise | 116.29 | 53.63 | -53.9 % | 83.20 | 60.19 | -27.7 % |
| AOI22xp5_ASAP7_75t_R | B1->Y | fall | 77.70 | 38.72 | -50.2 % | 65.07 | 42.69 | -34.4 % |
| AOI22x1_ASAP7_75t_R | B2->Y | rise | nan | 54.21 | +nan % | 85.14 | 61.99 | -27.2 % |
| AOI22x1_ASAP7_75t_R | B2->Y | fall | nan | 41.74 | +nan % | 68.65 | 45.63 | -33.5 % |
| AOI22x1_ASAP7_75t_R | B1->Y | rise | nan | 54.31 | +nan % | 85.31 | 61.86 | -27.5 % |
| AOI22x1_ASAP7_75t_R | B1->Y | fall | nan | 41.34 | +nan % | 68.25 | 45.20 | -33.8 % |
| AOI22x1_ASAP7_75t_R | A2->Y | rise | 117.63 | 53.68 | -54.4 % | 83.87 | 60.78 | -27.5 % |
| AOI22x1_ASAP7_75t_R | A2->Y | fall | 79.02 | 39.35 | -50.2 % | 66.11 | 43.17 | -34.7 % |
| AOI22x1_ASAP7_75t_R | A1->Y | rise | nan | 54.05 | +nan % | 84.01 | 60.77 | -27.7 % |
| AOI22x1_ASAP7_75t_R | A1->Y | fall | nan | 39.22 | +nan % | 65.69 | 43.15 | -34.3 % |
| AOI22xp33_ASAP7_75t_L | A1->Y | rise | 85.75 | 51.87 | -39.5 % | 75.96 | 60.68 | -20.1 % |
| AOI22xp33_ASAP7_75t_L | A1->Y | fall | 56.67 | 38.40 | -32.2 % | 54.84 | 42.44 | -22.6 % |
| AOI22xp33_ASAP7_75t_L | A2->Y | rise | 85.39 | 51.43 | -39.8 % | 75.62 | 60.36 | -20.2 % |
| AOI22xp33_ASAP7_75t_L | A2->Y | fall | 57.15 | 38.99 | -31.8 % | 55.57 | 43.26 | -22.2 % |
| AOI22xp33_ASAP7_75t_L | B2->Y | rise | 84.94 | 51.45 | -39.4 % | 75.04 | 59.43 | -20.8 % |
| AOI22xp33_ASAP7_75t_L | B2->Y | fall | 55.61 | 38.16 | -31.4 % | 54.32 | 42.20 | -22.3 % |
| AOI22xp33_ASAP7_75t_L | B1->Y | rise | 85.66 | 51.98 | -39.3 % | 75.68 | 60.11 | -20.6 % |
| AOI22xp33_ASAP7_75t_L | B1->Y | fall | 55.35 | 37.48 | -32.3 % | 53.80 | 41.53 | -22.8 % |
| AOI22xp5_ASAP7_75t_L | A1->Y | rise | 63.53 | 39.37 | -38.0 % | 55.95 | 45.17 | -19.3 % |
| AOI22xp5_ASAP7_75t_L | A1->Y | fall | 42.54 | 29.32 | -31.1 % | 40.82 | 31.83 | -22.0 % |
| AOI22xp5_ASAP7_75t_L | A2->Y | rise | 63.00 | 38.68 | -38.6 % | 55.44 | 44.67 | -19.4 % |
| AOI22xp5_ASAP7_75t_L | A2->Y | fall | 42.93 | 29.94 | -30.3 % | 41.45 | 32.75 | -21.0 % |
| AOI22xp5_ASAP7_75t_L | B2->Y | rise | 62.40 | 38.29 | -38.6 % | 54.70 | 43.65 | -20.2 % |
| AOI22xp5_ASAP7_75t_L | B2->Y | fall | 41.28 | 28.70 | -30.5 % | 40.07 | 31.40 | -21.6 % |
| AOI22xp5_ASAP7_75t_L | B1->Y | rise | 63.17 | 38.97 | -38.3 % | 55.42 | 44.30 | -20.1 % |
| AOI22xp5_ASAP7_75t_L | B1->Y | fall | 41.04 | 28.14 | -31.4 % | 39.58 | 30.86 | -22.0 % |
| AOI22x1_ASAP7_75t_L | B2->Y | rise | 63.90 | 39.08 | -38.8 % | 56.26 | 45.00 | -20.0 % |
| AOI22x1_ASAP7_75t_L | B2->Y | fall | 43.55 | 30.22 | -30.6 % | 42.08 | 32.88 | -21.9 % |
| AOI22x1_ASAP7_75t_L | B1->Y | rise | 64.28 | 39.67 | -38.3 % | 56.64 | 45.44 | -19.8 % |
| AOI22x1_ASAP7_75t_L | B1->Y | fall | 43.05 | 29.61 | -31.2 % | 41.34 | 32.20 | -22.1 % |
| AOI22x1_ASAP7_75t_L | A2->Y | rise | 63.40 | 39.00 | -38.5 % | 55.61 | 44.39 | -20.2 % |
| AOI22x1_ASAP7_75t_L | A2->Y | fall | 41.92 | 29.14 | -30.5 % | 40.71 | 31.84 | -21.8 % |
| AOI22x1_ASAP7_75t_L | A1->Y | rise | 63.76 | 39.45 | -38.1 % | 55.97 | 44.81 | -19.9 % |
| AOI22x1_ASAP7_75t_L | A1->Y | fall | 41.41 | 28.45 | -31.3 % | 39.96 | 31.11 | -22.1 % |
| AOI22xp33_ASAP7_75t_SL | A1->Y | rise | 54.76 | 39.62 | -27.7 % | 54.38 | 46.70 | -14.1 % |
| AOI22xp33_ASAP7_75t_SL | A1->Y | fall | 37.98 | 29.77 | -21.6 % | 38.85 | 32.99 | -15.1 % |
| AOI22xp33_ASAP7_75t_SL | A2->Y | rise | 54.35 | 39.20 | -27.9 % | 54.03 | 46.12 | -14.6 % |
| AOI22xp33_ASAP7_75t_SL | A2->Y | fall | 38.87 | 30.72 | -21.0 % | 40.02 | 33.89 | -15.3 % |
| AOI22xp33_ASAP7_75t_SL | B2->Y | rise | 54.20 | 39.48 | -27.2 % | 54.21 | 46.07 | -15.0 % |
| AOI22xp33_ASAP7_75t_SL | B2->Y | fall | 37.94 | 30.04 | -20.8 % | 39.08 | 33.23 | -15.0 % |
| AOI22xp33_ASAP7_75t_SL | B1->Y | rise | 54.82 | 40.07 | -26.9 % | 54.76 | 46.81 | -14.5 % |
| AOI22xp33_ASAP7_75t_SL | B1->Y | fall | 37.19 | 29.01 | -22.0 % | 38.06 | 32.37 | -15.0 % |
| AOI22xp5_ASAP7_75t_SL | A1->Y | rise | 41.07 | 29.99 | -27.0 % | 40.10 | 34.71 | -13.4 % |
| AOI22xp5_ASAP7_75t_SL | A1->Y | fall | 28.73 | 22.47 | -21.8 % | 28.92 | 24.79 | -14.3 % |
| AOI22xp5_ASAP7_75t_SL | A2->Y | rise | 40.52 | 29.36 | -27.5 % | 39.60 | 34.18 | -13.7 % |
| AOI22xp5_ASAP7_75t_SL | A2->Y | fall | 29.55 | 23.58 | -20.2 % | 30.03 | 25.86 | -13.9 % |
| AOI22xp5_ASAP7_75t_SL | B2->Y | rise | 40.27 | 29.78 | -26.0 % | 39.70 | 33.97 | -14.4 % |
| AOI22xp5_ASAP7_75t_SL | B2->Y | fall | 28.46 | 22.77 | -20.0 % | 29.04 | 24.87 | -14.3 % |
| AOI22xp5_ASAP7_75t_SL | B1->Y | rise | 40.96 | 30.41 | -25.8 % | 40.32 | 34.83 | -13.6 % |
| AOI22xp5_ASAP7_75t_SL | B1->Y | fall | 27.73 | 21.67 | -21.9 % | 28.02 | 23.96 | -14.5 % |
| AOI22x1_ASAP7_75t_SL | B2->Y | rise | 41.08 | 29.91 | -27.2 % | 40.19 | 34.64 | -13.8 % |
| AOI22x1_ASAP7_75t_SL | B2->Y | fall | 29.98 | 24.08 | -19.7 % | 30.51 | 26.18 | -14.2 % |
| AOI22x1_ASAP7_75t_SL | B1->Y | rise | 41.55 | 30.25 | -27.2 % | 40.60 | 35.11 | -13.5 % |
| AOI22x1_ASAP7_75t_SL | B1->Y | fall | 29.09 | 22.81 | -21.6 % | 29.33 | 25.16 | -14.2 % |
| AOI22x1_ASAP7_75t_SL | A2->Y | rise | 40.89 | 30.16 | -26.2 % | 40.36 | 34.59 | -14.3 % |
| AOI22x1_ASAP7_75t_SL | A2->Y | fall | 28.89 | 23.32 | -19.3 % | 29.49 | 25.41 | -13.8 % |
| AOI22x1_ASAP7_75t_SL | A1->Y | rise | 41.34 | 30.50 | -26.2 % | 40.74 | 34.91 | -14.3 % |
| AOI22x1_ASAP7_75t_SL | A1->Y | fall | 27.99 | 21.90 | -21.8 % | 28.30 | 24.19 | -14.5 % |
| XOR2xp5_ASAP7_75t_R | A->Y:pos | rise | 140.64 | 64.96 | -53.8 % | 103.60 | 73.90 | -28.7 % |
| XOR2xp5_ASAP7_75t_R | A->Y:pos | fall | 94.94 | 46.85 | -50.7 % | 75.17 | 51.68 | -31.2 % |
| XOR2xp5_ASAP7_75t_R | A->Y:neg | rise | 116.01 | 53.20 | -54.1 % | 83.45 | 60.38 | -27.6 % |
| XOR2xp5_ASAP7_75t_R | A->Y:neg | fall | 79.22 | 40.19 | -49.3 % | 66.37 | 43.69 | -34.2 % |
| XOR2xp5_ASAP7_75t_R | B->Y:pos | rise | 140.38 | 64.48 | -54.1 % | 102.17 | 73.15 | -28.4 % |
| XOR2xp5_ASAP7_75t_R | B->Y:pos | fall | 94.17 | 45.64 | -51.5 % | 73.26 | 49.92 | -31.9 % |
| XOR2xp5_ASAP7_75t_R | B->Y:neg | rise | 115.88 | 52.52 | -54.7 % | 82.97 | 59.76 | -28.0 % |
| XOR2xp5_ASAP7_75t_R | B->Y:neg | fall | 79.60 | 40.28 | -49.4 % | 66.65 | 43.97 | -34.0 % |
| XOR2x1_ASAP7_75t_R | A->Y:pos | rise | 136.94 | 63.61 | -53.6 % | 100.78 | 72.03 | -28.5 % |
| XOR2x1_ASAP7_75t_R | A->Y:pos | fall | 120.66 | 57.44 | -52.4 % | 93.75 | 64.45 | -31.3 % |
| XOR2x1_ASAP7_75t_R | A->Y:neg | rise | 113.88 | 52.35 | -54.0 % | 81.95 | 59.20 | -27.8 % |
| XOR2x1_ASAP7_75t_R | A->Y:neg | fall | 77.47 | 39.46 | -49.1 % | 64.92 | 42.81 | -34.1 % |
| XOR2x1_ASAP7_75t_R | B->Y:pos | rise | 136.87 | 63.59 | -53.5 % | 100.03 | 71.76 | -28.3 % |
| XOR2x1_ASAP7_75t_R | B->Y:pos | fall | 119.92 | 56.12 | -53.2 % | 91.92 | 62.60 | -31.9 % |
| XOR2x1_ASAP7_75t_R | B->Y:neg | rise | 113.68 | 51.54 | -54.7 % | 81.45 | 58.56 | -28.1 % |
| XOR2x1_ASAP7_75t_R | B->Y:neg | fall | 77.77 | 39.43 | -49.3 % | 65.12 | 42.94 | -34.1 % |
| XOR2x2_ASAP7_75t_R | B->Y:pos | rise | 157.45 | 73.01 | -53.6 % | 120.80 | 83.55 | -30.8 % |
| XOR2x2_ASAP7_75t_R | B->Y:pos | fall | 157.16 | 75.20 | -52.2 % | 125.14 | 85.13 | -32.0 % |
| XOR2x2_ASAP7_75t_R | B->Y:neg | rise | 190.25 | 87.57 | -54.0 % | 144.41 | 100.25 | -30.6 % |
| XOR2x2_ASAP7_75t_R | B->Y:neg | fall | 148.41 | 72.11 | -51.4 % | 119.58 | 80.46 | -32.7 % |
| XOR2x2_ASAP7_75t_R | A->Y:pos | rise | 156.49 | 72.01 | -54.0 % | 119.06 | 82.10 | -31.0 % |
| XOR2x2_ASAP7_75t_R | A->Y:pos | fall | 157.38 | 74.79 | -52.5 % | 124.62 | 84.64 | -32.1 % |
| XOR2x2_ASAP7_75t_R | A->Y:neg | rise | 189.52 | 86.90 | -54.1 % | 144.01 | 99.44 | -31.0 % |
| XOR2x2_ASAP7_75t_R | A->Y:neg | fall | 147.26 | 71.04 | -51.8 % | 118.22 | 79.10 | -33.1 % |
| XOR2xp5_ASAP7_75t_L | A->Y:pos | rise | 75.24 | 47.11 | -37.4 % | 67.87 | 54.31 | -20.0 % |
| XOR2xp5_ASAP7_75t_L | A->Y:pos | fall | 51.63 | 34.04 | -34.1 % | 47.44 | 37.55 | -20.8 % |
| XOR2xp5_ASAP7_75t_L | A->Y:neg | rise | 62.79 | 38.44 | -38.8 % | 54.93 | 43.98 | -19.9 % |
| XOR2xp5_ASAP7_75t_L | A->Y:neg | fall | 42.02 | 28.76 | -31.6 % | 40.06 | 31.22 | -22.1 % |
| XOR2xp5_ASAP7_75t_L | B->Y:pos | rise | 74.79 | 46.48 | -37.9 % | 66.83 | 53.58 | -19.8 % |
| XOR2xp5_ASAP7_75t_L | B->Y:pos | fall | 50.60 | 33.39 | -34.0 % | 46.45 | 36.75 | -20.9 % |
| XOR2xp5_ASAP7_75t_L | B->Y:neg | rise | 62.26 | 37.91 | -39.1 % | 54.47 | 43.28 | -20.6 % |
| XOR2xp5_ASAP7_75t_L | B->Y:neg | fall | 42.48 | 29.43 | -30.7 % | 40.77 | 31.77 | -22.1 % |
| XOR2x1_ASAP7_75t_L | A->Y:pos | rise | 73.43 | 46.41 | -36.8 % | 66.10 | 53.16 | -19.6 % |
| XOR2x1_ASAP7_75t_L | A->Y:pos | fall | 64.20 | 40.93 | -36.2 % | 58.80 | 45.99 | -21.8 % |
| XOR2x1_ASAP7_75t_L | A->Y:neg | rise | 61.75 | 38.04 | -38.4 % | 53.96 | 43.47 | -19.4 % |
| XOR2x1_ASAP7_75t_L | A->Y:neg | fall | 41.19 | 28.16 | -31.6 % | 39.23 | 30.63 | -21.9 % |
| XOR2x1_ASAP7_75t_L | B->Y:pos | rise | 73.38 | 46.08 | -37.2 % | 65.63 | 52.88 | -19.4 % |
| XOR2x1_ASAP7_75t_L | B->Y:pos | fall | 63.22 | 40.30 | -36.3 % | 57.85 | 45.11 | -22.0 % |
| XOR2x1_ASAP7_75t_L | B->Y:neg | rise | 61.15 | 37.08 | -39.4 % | 53.42 | 42.58 | -20.3 % |
| XOR2x1_ASAP7_75t_L | B->Y:neg | fall | 41.56 | 28.68 | -31.0 % | 39.86 | 31.25 | -21.6 % |
| XOR2x2_ASAP7_75t_L | B->Y:pos | rise | 83.46 | 52.64 | -36.9 % | 76.98 | 60.54 | -21.4 % |
| XOR2x2_ASAP7_75t_L | B->Y:pos | fall | 84.04 | 54.31 | -35.4 % | 79.00 | 61.75 | -21.8 % |
| XOR2x2_ASAP7_75t_L | B->Y:neg | rise | 101.17 | 64.28 | -36.5 % | 93.25 | 74.04 | -20.6 % |
| XOR2x2_ASAP7_75t_L | B->Y:neg | fall | 78.70 | 51.90 | -34.1 % | 74.25 | 58.11 | -21.7 % |
| XOR2x2_ASAP7_75t_L | A->Y:pos | rise | 82.67 | 51.91 | -37.2 % | 75.75 | 59.58 | -21.4 % |
| XOR2x2_ASAP7_75t_L | A->Y:pos | fall | 83.91 | 54.48 | -35.1 % | 78.99 | 61.68 | -21.9 % |
| XOR2x2_ASAP7_75t_L | A->Y:neg | rise | 100.31 | 63.67 | -36.5 % | 92.65 | 73.55 | -20.6 % |
| XOR2x2_ASAP7_75t_L | A->Y:neg | fall | 78.01 | 51.93 | -33.4 % | 73.93 | 58.32 | -21.1 % |
| XOR2xp5_ASAP7_75t_SL | A->Y:pos | rise | 48.86 | 36.13 | -26.0 % | 49.34 | 42.18 | -14.5 % |
| XOR2xp5_ASAP7_75t_SL | A->Y:pos | fall | 34.23 | 25.65 | -25.1 % | 33.64 | 28.97 | -13.9 % |
| XOR2xp5_ASAP7_75t_SL | A->Y:neg | rise | 40.27 | 29.15 | -27.6 % | 39.21 | 33.58 | -14.4 % |
| XOR2xp5_ASAP7_75t_SL | A->Y:neg | fall | 28.24 | 21.95 | -22.3 % | 28.27 | 24.18 | -14.5 % |
| XOR2xp5_ASAP7_75t_SL | B->Y:pos | rise | 48.17 | 35.45 | -26.4 % | 48.45 | 41.60 | -14.1 % |
| XOR2xp5_ASAP7_75t_SL | B->Y:pos | fall | 33.73 | 26.13 | -22.5 % | 33.71 | 29.13 | -13.6 % |
| XOR2xp5_ASAP7_75t_SL | B->Y:neg | rise | 39.73 | 28.72 | -27.7 % | 38.83 | 33.18 | -14.6 % |
| XOR2xp5_ASAP7_75t_SL | B->Y:neg | fall | 29.14 | 23.23 | -20.3 % | 29.46 | 25.30 | -14.1 % |
| XOR2x1_ASAP7_75t_SL | A->Y:pos | rise | 47.78 | 35.56 | -25.6 % | 47.99 | 41.22 | -14.1 % |
| XOR2x1_ASAP7_75t_SL | A->Y:pos | fall | 41.71 | 30.78 | -26.2 % | 41.45 | 35.20 | -15.1 % |
| XOR2x1_ASAP7_75t_SL | A->Y:neg | rise | 39.65 | 28.74 | -27.5 % | 38.52 | 32.98 | -14.4 % |
| XOR2x1_ASAP7_75t_SL | A->Y:neg | fall | 27.70 | 21.68 | -21.7 % | 27.69 | 23.80 | -14.1 % |
| XOR2x1_ASAP7_75t_SL | B->Y:pos | rise | 47.53 | 35.29 | -25.8 % | 47.58 | 41.11 | -13.6 % |
| XOR2x1_ASAP7_75t_SL | B->Y:pos | fall | 41.25 | 31.23 | -24.3 % | 41.58 | 35.37 | -14.9 % |
| XOR2x1_ASAP7_75t_SL | B->Y:neg | rise | 39.04 | 28.24 | -27.7 % | 38.04 | 32.70 | -14.0 % |
| XOR2x1_ASAP7_75t_SL | B->Y:neg | fall | 28.52 | 22.74 | -20.3 % | 28.80 | 24.78 | -14.0 % |
| XOR2x2_ASAP7_75t_SL | B->Y:pos | rise | 54.48 | 40.43 | -25.8 % | 55.42 | 47.07 | -15.1 % |
| XOR2x2_ASAP7_75t_SL | B->Y:pos | fall | 55.52 | 41.86 | -24.6 % | 56.46 | 47.95 | -15.1 % |
| XOR2x2_ASAP7_75t_SL | B->Y:neg | rise | 66.77 | 50.06 | -25.0 % | 68.23 | 58.43 | -14.4 % |
| XOR2x2_ASAP7_75t_SL | B->Y:neg | fall | 52.23 | 39.58 | -24.2 % | 53.09 | 45.06 | -15.1 % |
| XOR2x2_ASAP7_75t_SL | A->Y:pos | rise | 53.74 | 39.80 | -25.9 % | 54.50 | 46.28 | -15.1 % |
| XOR2x2_ASAP7_75t_SL | A->Y:pos | fall | 55.74 | 42.64 | -23.5 % | 57.11 | 48.53 | -15.0 % |
| XOR2x2_ASAP7_75t_SL | A->Y:neg | rise | 66.05 | 49.45 | -25.1 % | 67.64 | 57.90 | -14.4 % |
| XOR2x2_ASAP7_75t_SL | A->Y:neg | fall | 52.29 | 40.22 | -23.1 % | 53.64 | 45.67 | -14.9 % |
| MAJIxp5_ASAP7_75t_R | B->Y | rise | 124.78 | 56.82 | -54.5 % | 90.00 | 65.09 | -27.7 % |
| MAJIxp5_ASAP7_75t_R | B->Y | fall | 85.88 | 43.45 | -49.4 % | 73.29 | 48.20 | -34.2 % |
| MAJIxp5_ASAP7_75t_R | C->Y | rise | 118.98 | 54.64 | -54.1 % | 86.49 | 62.62 | -27.6 % |
| MAJIxp5_ASAP7_75t_R | C->Y | fall | 82.78 | 42.76 | -48.3 % | 69.78 | 46.73 | -33.0 % |
| MAJIxp5_ASAP7_75t_R | A->Y | rise | 116.50 | 53.36 | -54.2 % | 83.18 | 60.01 | -27.9 % |
| MAJIxp5_ASAP7_75t_R | A->Y | fall | 80.38 | 40.91 | -49.1 % | 67.55 | 44.49 | -34.1 % |
| MAJx2_ASAP7_75t_R | A->Y | rise | 151.17 | 70.13 | -53.6 % | 116.00 | 80.80 | -30.3 % |
| MAJx2_ASAP7_75t_R | A->Y | fall | 154.15 | 73.21 | -52.5 % | 123.70 | 83.09 | -32.8 % |
| MAJx2_ASAP7_75t_R | B->Y | rise | nan | 73.24 | +nan % | 122.92 | 84.82 | -31.0 % |
| MAJx2_ASAP7_75t_R | B->Y | fall | nan | 77.04 | +nan % | 129.58 | 88.13 | -32.0 % |
| MAJx2_ASAP7_75t_R | C->Y | rise | nan | 72.18 | +nan % | 119.42 | 82.77 | -30.7 % |
| MAJx2_ASAP7_75t_R | C->Y | fall | nan | 75.16 | +nan % | 126.04 | 85.94 | -31.8 % |
| MAJx3_ASAP7_75t_R | A->Y | rise | 140.76 | 66.71 | -52.6 % | 108.58 | 75.22 | -30.7 % |
| MAJx3_ASAP7_75t_R | A->Y | fall | 157.89 | 73.84 | -53.2 % | 123.58 | 83.88 | -32.1 % |
| MAJx3_ASAP7_75t_R | B->Y | rise | 146.01 | 69.63 | -52.3 % | 115.41 | 78.90 | -31.6 % |
| MAJx3_ASAP7_75t_R | B->Y | fall | 165.84 | 77.62 | -53.2 % | 129.73 | 88.85 | -31.5 % |
| MAJx3_ASAP7_75t_R | C->Y | rise | 141.56 | 68.43 | -51.7 % | 111.75 | 77.15 | -31.0 % |
| MAJx3_ASAP7_75t_R | C->Y | fall | 159.65 | 75.60 | -52.6 % | 126.12 | 86.60 | -31.3 % |
| MAJIxp5_ASAP7_75t_L | B->Y | rise | 67.70 | 41.63 | -38.5 % | 59.85 | 47.72 | -20.3 % |
| MAJIxp5_ASAP7_75t_L | B->Y | fall | 45.89 | 31.81 | -30.7 % | 44.79 | 35.12 | -21.6 % |
| MAJIxp5_ASAP7_75t_L | C->Y | rise | 64.80 | 39.85 | -38.5 % | 57.20 | 46.16 | -19.3 % |
| MAJIxp5_ASAP7_75t_L | C->Y | fall | 44.63 | 30.76 | -31.1 % | 42.56 | 33.45 | -21.4 % |
| MAJIxp5_ASAP7_75t_L | A->Y | rise | 63.08 | 39.13 | -38.0 % | 55.26 | 44.58 | -19.3 % |
| MAJIxp5_ASAP7_75t_L | A->Y | fall | 43.01 | 30.03 | -30.2 % | 41.41 | 32.85 | -20.7 % |
| MAJx2_ASAP7_75t_L | A->Y | rise | 81.18 | 51.79 | -36.2 % | 75.32 | 59.73 | -20.7 % |
| MAJx2_ASAP7_75t_L | A->Y | fall | 82.29 | 53.72 | -34.7 % | 78.08 | 60.87 | -22.0 % |
| MAJx2_ASAP7_75t_L | B->Y | rise | 84.11 | 53.88 | -35.9 % | 79.41 | 62.57 | -21.2 % |
| MAJx2_ASAP7_75t_L | B->Y | fall | 86.81 | 56.12 | -35.4 % | 82.63 | 64.23 | -22.3 % |
| MAJx2_ASAP7_75t_L | C->Y | rise | 82.17 | 52.68 | -35.9 % | 76.87 | 60.33 | -21.5 % |
| MAJx2_ASAP7_75t_L | C->Y | fall | 84.23 | 55.11 | -34.6 % | 80.29 | 62.89 | -21.7 % |
| MAJx3_ASAP7_75t_L | A->Y | rise | 75.52 | 48.74 | -35.5 % | 69.59 | 55.48 | -20.3 % |
| MAJx3_ASAP7_75t_L | A->Y | fall | 83.65 | 53.30 | -36.3 % | 77.75 | 60.67 | -22.0 % |
| MAJx3_ASAP7_75t_L | B->Y | rise | 78.44 | 51.17 | -34.8 % | 73.63 | 58.35 | -20.7 % |
| MAJx3_ASAP7_75t_L | B->Y | fall | 88.24 | 56.16 | -36.4 % | 82.64 | 64.39 | -22.1 % |
| MAJx3_ASAP7_75t_L | C->Y | rise | 76.49 | 49.68 | -35.0 % | 70.96 | 56.05 | -21.0 % |
| MAJx3_ASAP7_75t_L | C->Y | fall | 85.43 | 54.57 | -36.1 % | 80.11 | 62.60 | -21.9 % |
| MAJIxp5_ASAP7_75t_SL | B->Y | rise | 43.74 | 32.01 | -26.8 % | 43.37 | 36.96 | -14.8 % |
| MAJIxp5_ASAP7_75t_SL | B->Y | fall | 31.54 | 25.18 | -20.2 % | 32.37 | 27.57 | -14.8 % |
| MAJIxp5_ASAP7_75t_SL | C->Y | rise | 41.77 | 30.49 | -27.0 % | 40.82 | 35.50 | -13.0 % |
| MAJIxp5_ASAP7_75t_SL | C->Y | fall | 30.18 | 23.70 | -21.5 % | 30.02 | 25.86 | -13.9 % |
| MAJIxp5_ASAP7_75t_SL | A->Y | rise | 40.81 | 30.27 | -25.8 % | 40.07 | 34.59 | -13.7 % |
| MAJIxp5_ASAP7_75t_SL | A->Y | fall | 29.55 | 23.63 | -20.0 % | 29.97 | 25.78 | -14.0 % |
| MAJx2_ASAP7_75t_SL | A->Y | rise | 53.88 | 40.81 | -24.3 % | 55.41 | 47.53 | -14.2 % |
| MAJx2_ASAP7_75t_SL | A->Y | fall | 54.90 | 42.17 | -23.2 % | 56.42 | 48.06 | -14.8 % |
| MAJx2_ASAP7_75t_SL | B->Y | rise | 56.00 | 42.57 | -24.0 % | 58.31 | 49.75 | -14.7 % |
| MAJx2_ASAP7_75t_SL | B->Y | fall | 57.84 | 44.15 | -23.7 % | 59.96 | 50.76 | -15.3 % |
| MAJx2_ASAP7_75t_SL | C->Y | rise | 54.40 | 40.82 | -25.0 % | 55.75 | 47.43 | -14.9 % |
| MAJx2_ASAP7_75t_SL | C->Y | fall | 56.24 | 42.70 | -24.1 % | 57.66 | 49.00 | -15.0 % |
| MAJx3_ASAP7_75t_SL | A->Y | rise | 50.26 | 38.32 | -23.8 % | 50.92 | 43.72 | -14.1 % |
| MAJx3_ASAP7_75t_SL | A->Y | fall | 54.81 | 41.36 | -24.5 % | 55.72 | 47.39 | -14.9 % |
| MAJx3_ASAP7_75t_SL | B->Y | rise | 52.41 | 40.09 | -23.5 % | 53.78 | 46.17 | -14.2 % |
| MAJx3_ASAP7_75t_SL | B->Y | fall | 57.80 | 43.52 | -24.7 % | 59.29 | 50.31 | -15.1 % |
| MAJx3_ASAP7_75t_SL | C->Y | rise | 50.79 | 38.28 | -24.6 % | 51.14 | 43.78 | -14.4 % |
| MAJx3_ASAP7_75t_SL | C->Y | fall | 56.02 | 41.90 | -25.2 % | 56.85 | 48.33 | -15.0 % |
| FAx1_ASAP7_75t_R | A->CON | rise | nan | 96.17 | +nan % | 156.91 | 112.63 | -28.2 % |
| FAx1_ASAP7_75t_R | A->CON | fall | nan | 72.41 | +nan % | 124.25 | 80.78 | -35.0 % |
| FAx1_ASAP7_75t_R | A->SN:pos | rise | nan | 204.46 | +nan % | 337.90 | 227.62 | -32.6 % |
| FAx1_ASAP7_75t_R | A->SN:pos | fall | nan | 222.69 | +nan % | 383.21 | 254.65 | -33.5 % |
| FAx1_ASAP7_75t_R | A->SN:neg | rise | nan | 134.66 | +nan % | 221.85 | 158.15 | -28.7 % |
| FAx1_ASAP7_75t_R | A->SN:neg | fall | nan | 97.14 | +nan % | 175.88 | 110.78 | -37.0 % |
| FAx1_ASAP7_75t_R | B->CON | rise | nan | 97.92 | +nan % | 160.53 | 114.13 | -28.9 % |
| FAx1_ASAP7_75t_R | B->CON | fall | nan | 73.11 | +nan % | 127.54 | 82.05 | -35.7 % |
| FAx1_ASAP7_75t_R | B->SN:pos | rise | nan | 201.22 | +nan % | 337.36 | 225.04 | -33.3 % |
| FAx1_ASAP7_75t_R | B->SN:pos | fall | nan | 219.61 | +nan % | 383.14 | 252.13 | -34.2 % |
| FAx1_ASAP7_75t_R | B->SN:neg | rise | nan | 135.02 | +nan % | 223.33 | 159.14 | -28.7 % |
| FAx1_ASAP7_75t_R | B->SN:neg | fall | nan | 97.03 | +nan % | 174.40 | 110.23 | -36.8 % |
| FAx1_ASAP7_75t_R | CI->CON | rise | nan | 95.23 | +nan % | 155.12 | 110.61 | -28.7 % |
| FAx1_ASAP7_75t_R | CI->CON | fall | nan | 71.29 | +nan % | 123.07 | 79.58 | -35.3 % |
| FAx1_ASAP7_75t_R | CI->SN:pos | rise | nan | 202.74 | +nan % | 336.51 | 225.96 | -32.9 % |
| FAx1_ASAP7_75t_R | CI->SN:pos | fall | nan | 220.59 | +nan % | 379.95 | 251.30 | -33.9 % |
| FAx1_ASAP7_75t_R | CI->SN:neg | rise | nan | 137.22 | +nan % | 226.04 | 160.57 | -29.0 % |
| FAx1_ASAP7_75t_R | CI->SN:neg | fall | nan | 97.99 | +nan % | 177.50 | 111.51 | -37.2 % |
| FAx1_ASAP7_75t_L | A->CON | rise | 115.43 | 69.40 | -39.9 % | 103.31 | 82.34 | -20.3 % |
| FAx1_ASAP7_75t_L | A->CON | fall | 77.00 | 51.87 | -32.6 % | 74.73 | 57.73 | -22.8 % |
| FAx1_ASAP7_75t_L | A->SN:pos | rise | 232.71 | 142.65 | -38.7 % | 205.93 | 161.00 | -21.8 % |
| FAx1_ASAP7_75t_L | A->SN:pos | fall | 258.34 | 151.01 | -41.5 % | 230.12 | 175.27 | -23.8 % |
| FAx1_ASAP7_75t_L | A->SN:neg | rise | 163.01 | 95.08 | -41.7 % | 144.42 | 113.44 | -21.5 % |
| FAx1_ASAP7_75t_L | A->SN:neg | fall | 104.43 | 67.94 | -34.9 % | 102.78 | 77.39 | -24.7 % |
| FAx1_ASAP7_75t_L | B->CON | rise | 118.21 | 70.59 | -40.3 % | 105.81 | 83.89 | -20.7 % |
| FAx1_ASAP7_75t_L | B->CON | fall | 77.96 | 52.72 | -32.4 % | 76.86 | 59.43 | -22.7 % |
| FAx1_ASAP7_75t_L | B->SN:pos | rise | 230.98 | 139.92 | -39.4 % | 204.99 | 159.63 | -22.1 % |
| FAx1_ASAP7_75t_L | B->SN:pos | fall | 257.46 | 149.74 | -41.8 % | 229.86 | 174.42 | -24.1 % |
| FAx1_ASAP7_75t_L | B->SN:neg | rise | nan | 95.34 | +nan % | 144.91 | 115.03 | -20.6 % |
| FAx1_ASAP7_75t_L | B->SN:neg | fall | nan | 67.44 | +nan % | 101.52 | 76.67 | -24.5 % |
| FAx1_ASAP7_75t_L | CI->CON | rise | 114.81 | 69.19 | -39.7 % | 102.11 | 80.99 | -20.7 % |
| FAx1_ASAP7_75t_L | CI->CON | fall | 76.03 | 51.61 | -32.1 % | 74.23 | 57.37 | -22.7 % |
| FAx1_ASAP7_75t_L | CI->SN:pos | rise | 231.35 | 142.44 | -38.4 % | 205.34 | 160.71 | -21.7 % |
| FAx1_ASAP7_75t_L | CI->SN:pos | fall | 256.69 | 150.21 | -41.5 % | 228.39 | 173.11 | -24.2 % |
| FAx1_ASAP7_75t_L | CI->SN:neg | rise | nan | 97.34 | +nan % | 146.97 | 115.88 | -21.2 % |
| FAx1_ASAP7_75t_L | CI->SN:neg | fall | nan | 69.15 | +nan % | 103.90 | 78.56 | -24.4 % |
| FAx1_ASAP7_75t_SL | A->CON | rise | 73.71 | 53.38 | -27.6 % | 73.97 | 63.62 | -14.0 % |
| FAx1_ASAP7_75t_SL | A->CON | fall | 51.65 | 40.38 | -21.8 % | 53.04 | 45.04 | -15.1 % |
| FAx1_ASAP7_75t_SL | A->SN:pos | rise | 147.03 | 107.26 | -27.1 % | 144.37 | 123.46 | -14.5 % |
| FAx1_ASAP7_75t_SL | A->SN:pos | fall | 156.91 | 111.26 | -29.1 % | 156.69 | 131.16 | -16.3 % |
| FAx1_ASAP7_75t_SL | A->SN:neg | rise | 101.35 | 71.82 | -29.1 % | 104.01 | 86.68 | -16.7 % |
| FAx1_ASAP7_75t_SL | A->SN:neg | fall | 68.30 | 52.61 | -23.0 % | 72.05 | 60.05 | -16.7 % |
| FAx1_ASAP7_75t_SL | B->CON | rise | 75.29 | 54.51 | -27.6 % | 76.48 | 65.08 | -14.9 % |
| FAx1_ASAP7_75t_SL | B->CON | fall | 52.83 | 41.46 | -21.5 % | 55.32 | 46.79 | -15.4 % |
| FAx1_ASAP7_75t_SL | B->SN:pos | rise | 145.42 | 105.94 | -27.1 % | 144.43 | 122.91 | -14.9 % |
| FAx1_ASAP7_75t_SL | B->SN:pos | fall | 156.22 | 110.54 | -29.2 % | 157.28 | 130.73 | -16.9 % |
| FAx1_ASAP7_75t_SL | B->SN:neg | rise | 101.78 | 71.80 | -29.5 % | 102.63 | 87.44 | -14.8 % |
| FAx1_ASAP7_75t_SL | B->SN:neg | fall | 67.58 | 51.42 | -23.9 % | 70.60 | 58.71 | -16.8 % |
| FAx1_ASAP7_75t_SL | CI->CON | rise | 73.13 | 53.12 | -27.4 % | 73.72 | 62.97 | -14.6 % |
| FAx1_ASAP7_75t_SL | CI->CON | fall | 51.46 | 40.71 | -20.9 % | 53.43 | 45.53 | -14.8 % |
| FAx1_ASAP7_75t_SL | CI->SN:pos | rise | 146.64 | 107.54 | -26.7 % | 144.84 | 123.72 | -14.6 % |
| FAx1_ASAP7_75t_SL | CI->SN:pos | fall | 155.61 | 110.54 | -29.0 % | 156.35 | 129.84 | -17.0 % |
| FAx1_ASAP7_75t_SL | CI->SN:neg | rise | 103.60 | 73.74 | -28.8 % | 104.89 | 89.01 | -15.1 % |
| FAx1_ASAP7_75t_SL | CI->SN:neg | fall | 69.28 | 53.46 | -22.8 % | 73.29 | 61.22 | -16.5 % |
