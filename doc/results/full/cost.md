# Cost of each characterisation

Written by `cornerwatch characterise` or `cornerwatch cost` from `cost.json` beside it, one row a run and process. Core-hours are the CPU time of the characterising process and of its ngspice runs and fit workers; a run on a Dask cluster counts only the client's and has no split.

| run | process | cells by family | points simulated | points from cache | wall (s) | core-hours | where |
|---|---|---|---|---|---|---|---|
| earlier run, no split recorded | tt | buffer 21, mapping 6 | 15473 | 0 | 1078 | 2.10 | local pool |
| earlier run, no split recorded | ss | buffer 21, mapping 6 | 15292 | 0 | 1221 | 2.25 | local pool |
| earlier run, no split recorded | ff | buffer 21, mapping 6 | 15266 | 0 | 1359 | 2.38 | local pool |
| earlier run, no split recorded | tt | buffer 21, mapping 6 | 0 | 15473 | 744 | 1.24 | local pool |
| earlier run, no split recorded | ss | buffer 21, mapping 6 | 0 | 15292 | 701 | 1.19 | local pool |
| earlier run, no split recorded | ff | buffer 21, mapping 6 | 0 | 15266 | 731 | 1.23 | local pool |
| earlier run, no split recorded | tt | aoi22 9 | 62316 | 0 | 10050 | 7.49 | local pool |
| earlier run, no split recorded | ss | aoi22 9 | 60468 | 0 | 10112 | 7.58 | local pool |
| earlier run, no split recorded | ff | aoi22 9 | 61784 | 0 | 9496 | 6.95 | local pool |
| earlier run, no split recorded | tt | xor2 1, majority 1 | 3955 | 2404 | 1743 | 1.12 | local pool |
| earlier run, no split recorded | ss | xor2 1, majority 1 | 3828 | 1925 | 1791 | 0.94 | local pool |
| earlier run, no split recorded | ff | xor2 2, majority 1 | 4283 | 4131 | 1892 | 1.38 | local pool |
| earlier run, no split recorded | tt | xor2 5 | 6850 | 4824 | 3569 | 2.46 | local pool |
| earlier run, no split recorded | ff | xor2 4 | 6395 | 3078 | 3475 | 2.21 | local pool |
| earlier run, no split recorded | tt | aoi22 1, xor2 4 | 17377 | 0 | 5015 | 3.74 | local pool |
| earlier run, no split recorded | ss | aoi22 2 | 14614 | 392 | 5624 | 2.94 | local pool |
| earlier run, no split recorded | ff | aoi22 1, xor2 4 | 17539 | 0 | 7503 | 3.57 | local pool |
| earlier run, no split recorded | tt | xor2 3 | 5102 | 0 | 4101 | 1.56 | local pool |
| earlier run, no split recorded | ss | xor2 8 | 16773 | 0 | 5136 | 4.83 | local pool |
| earlier run, no split recorded | ff | xor2 3 | 5392 | 0 | 4325 | 1.67 | local pool |
| earlier run, no split recorded | tt | majority 8 | 16996 | 5720 | 5408 | 4.87 | local pool |
| CI sample on tt at ff3462a, empty cache, 2 workers | tt | buffer 3, mapping 6, majority 1, aoi22 1, xor2 1 | 12208 | 1 | 1478 | 1.08 | local pool |
| CI sample on tt at b091b7d, empty cache, 2 workers | tt | buffer 3, mapping 6, majority 1, aoi22 1, xor2 1 | 12208 | 1 | 1140 | 0.61 | local pool |
| CI sample on tt at 13d5556, empty cache, 3 workers | tt | buffer 3, mapping 6, majority 1, aoi22 1, xor2 1 | 12208 | 1 | 905 | 0.55 | local pool |
| CI sample on ss and ff at b091b7d, empty cache, 2 workers | ss | buffer 3, mapping 6 | 4287 | 0 | 366 | 0.19 | local pool |
| CI sample on ss and ff at b091b7d, empty cache, 2 workers | ff | buffer 3, mapping 6 | 4239 | 0 | 296 | 0.16 | local pool |
| CI sample on ss and ff at 13d5556, empty cache, 2 workers | ss | buffer 3, mapping 6 | 4287 | 0 | 459 | 0.14 | local pool |
| CI sample on ss and ff at 13d5556, empty cache, 2 workers | ff | buffer 3, mapping 6 | 4239 | 0 | 270 | 0.14 | local pool |
| FAx1 R pin A on tt at 68444c0, empty cache, pins A | tt | full_adder 1 | 3792 | 79 | 2375 | 3.18 | local pool |
| FAx1 R pin A on tt at fa90f72, empty cache, pins A | tt | full_adder 1 | 3792 | 79 | 2459 | 3.20 | local pool |
| FAx1 R pin A on tt at cc31283, empty cache, pins A | tt | full_adder 1 | 3792 | 79 | 1944 | 2.76 | local pool |

## Split by stage

Core-seconds of each stage. An ngspice run is counted by its own outcome, and a deck's CPU time is shared equally among its points. Decks and measurement is the Python time of writing decks, keying the cache and reading the raw files. Overhead is the characterising process's CPU outside its timed stages, with the fit workers' outside their fits.

| run | process | ngspice, plain start | ngspice, start aids and reruns | ngspice, failed runs | decks and measurement | kernel searches | weight solves | batch choice and stop test | playback and step check | overhead | total | total / ngspice |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| CI sample on tt at ff3462a, empty cache, 2 workers | tt | 1755 | 4 | 2 | 34 | 368 | 8 | 1711 | 0 | 10 | 3895 | 2.21 (past 1.3) |
| CI sample on tt at b091b7d, empty cache, 2 workers | tt | 1715 | 4 | 2 | 33 | 402 | 8 | 37 | 0 | 9 | 2212 | 1.29 (within 1.3) |
| CI sample on tt at 13d5556, empty cache, 3 workers | tt | 1782 | 3 | 2 | 35 | 113 | 8 | 36 | 0 | 10 | 1993 | 1.12 (within 1.3) |
| CI sample on ss and ff at b091b7d, empty cache, 2 workers | ss | 453 | 0 | 0 | 12 | 198 | 6 | 23 | 0 | 5 | 700 | 1.54 (past 1.3) |
| CI sample on ss and ff at b091b7d, empty cache, 2 workers | ff | 337 | 0 | 0 | 11 | 190 | 6 | 19 | 0 | 3 | 567 | 1.68 (past 1.3) |
| CI sample on ss and ff at 13d5556, empty cache, 2 workers | ss | 414 | 0 | 0 | 12 | 59 | 5 | 23 | 0 | 6 | 519 | 1.25 (within 1.3) |
| CI sample on ss and ff at 13d5556, empty cache, 2 workers | ff | 389 | 0 | 0 | 12 | 64 | 6 | 21 | 0 | 4 | 498 | 1.28 (within 1.3) |
| FAx1 R pin A on tt at 68444c0, empty cache, pins A | tt | 3271 | 1299 | 6303 | 35 | 207 | 22 | 306 | 0 | 4 | 11450 | 1.05 (within 1.3) |
| FAx1 R pin A on tt at fa90f72, empty cache, pins A | tt | 3384 | 1419 | 6478 | 34 | 182 | 12 | 10 | 0 | 4 | 11526 | 1.02 (within 1.3) |
| FAx1 R pin A on tt at cc31283, empty cache, pins A | tt | 3083 | 1178 | 5585 | 33 | 44 | 12 | 9 | 0 | 4 | 9951 | 1.01 (within 1.3) |

## ngspice runs by stage

| run | process | ngspice, plain start (mean) | ngspice, start aids and reruns (mean) | ngspice, failed runs (mean) | from cache |
|---|---|---|---|---|---|
| CI sample on tt at ff3462a, empty cache, 2 workers | tt | 12191 (0.14 s) | 9 (0.40 s) | 8 (0.30 s) | 1 |
| CI sample on tt at b091b7d, empty cache, 2 workers | tt | 12191 (0.14 s) | 9 (0.41 s) | 8 (0.24 s) | 1 |
| CI sample on tt at 13d5556, empty cache, 3 workers | tt | 12191 (0.15 s) | 9 (0.32 s) | 8 (0.27 s) | 1 |
| CI sample on ss and ff at b091b7d, empty cache, 2 workers | ss | 4287 (0.11 s) | 0 | 0 | 0 |
| CI sample on ss and ff at b091b7d, empty cache, 2 workers | ff | 4239 (0.08 s) | 0 | 0 | 0 |
| CI sample on ss and ff at 13d5556, empty cache, 2 workers | ss | 4287 (0.10 s) | 0 | 0 | 0 |
| CI sample on ss and ff at 13d5556, empty cache, 2 workers | ff | 4239 (0.09 s) | 0 | 0 | 0 |
| FAx1 R pin A on tt at 68444c0, empty cache, pins A | tt | 2143 (1.53 s) | 684 (1.90 s) | 965 (6.53 s) | 79 |
| FAx1 R pin A on tt at fa90f72, empty cache, pins A | tt | 2143 (1.58 s) | 684 (2.07 s) | 965 (6.71 s) | 79 |
| FAx1 R pin A on tt at cc31283, empty cache, pins A | tt | 2143 (1.44 s) | 684 (1.72 s) | 965 (5.79 s) | 79 |
