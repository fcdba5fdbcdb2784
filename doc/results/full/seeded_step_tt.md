# Step check of points started from a warmer one, full set, tt

Made by `cornerwatch seeded-step` in seeded-step of FAx1 on TT at 0987561. For each related pin whose surfaces record a run that started from a warmer operating point, the run of lowest supply (then coldest, smallest slew and load) is simulated again at the characterisation step and at 0.1 ps, each with no cache and each started from a warmer point again, and every output delay and slew is compared with the fine-step check's limit (0.5 % or 0.2 ps, whichever is larger). A run that converges cold is not a check of the seeded start and is said so.

| cell | pin | run | step (ps) | quantity nearest its limit (step / fine, ps) | difference / limit (ps) | status | surfaces of |
|---|---|---|---|---|---|---|---|
| FAx1_ASAP7_75t_R | A | B0CI0 at 0.4003 V, -29.06 C, 81.43 ps, 31.47 fF | 2.54 / 0.1 | SN fall_delay 1233.696 / 1233.707 | 0.010 / 6.169 | passed | full on tt at 7979a52812c1, 2026-12-22 09:26 UTC |
| FAx1_ASAP7_75t_R | B | A1CI1 at 0.4003 V, -22.81 C, 152.8 ps, 43.91 fF | 4 / 0.1 | SN fall_delay 2541.082 / 2541.065 | 0.017 / 12.705 | passed | full on tt at 7979a52812c1, 2026-12-22 09:26 UTC |
| FAx1_ASAP7_75t_R | CI | A1B1 at 0.4005 V, -16.56 C, 317.9 ps, 0.8482 fF | 4 / 0.1 | SN rise_slew 123.738 / 123.649 | 0.089 / 0.618 | passed | full on tt at 7979a52812c1, 2026-12-22 09:26 UTC |
