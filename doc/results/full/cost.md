# Cost of each characterisation

Written by `cornerwatch characterise`, one row a run and process. Core-hours are the CPU time of the characterising process and of its ngspice runs and fit workers; a run on a Dask cluster counts only the client's.

| process | cells by family | points simulated | points from cache | wall (s) | core-hours | where |
|---|---|---|---|---|---|---|
| tt | buffer 21, mapping 6 | 15473 | 0 | 1078 | 2.10 | local pool |
| ss | buffer 21, mapping 6 | 15292 | 0 | 1221 | 2.25 | local pool |
| ff | buffer 21, mapping 6 | 15266 | 0 | 1359 | 2.38 | local pool |
| tt | buffer 21, mapping 6 | 0 | 15473 | 744 | 1.24 | local pool |
| ss | buffer 21, mapping 6 | 0 | 15292 | 701 | 1.19 | local pool |
| ff | buffer 21, mapping 6 | 0 | 15266 | 731 | 1.23 | local pool |
| tt | aoi22 9 | 62316 | 0 | 10050 | 7.49 | local pool |
| ss | aoi22 9 | 60468 | 0 | 10112 | 7.58 | local pool |
| ff | aoi22 9 | 61784 | 0 | 9496 | 6.95 | local pool |
| tt | xor2 1, majority 1 | 3955 | 2404 | 1743 | 1.12 | local pool |
| ss | xor2 1, majority 1 | 3828 | 1925 | 1791 | 0.94 | local pool |
| ff | xor2 2, majority 1 | 4283 | 4131 | 1892 | 1.38 | local pool |
| tt | xor2 5 | 6850 | 4824 | 3569 | 2.46 | local pool |
| ff | xor2 4 | 6395 | 3078 | 3475 | 2.21 | local pool |
| tt | aoi22 1, xor2 4 | 17377 | 0 | 5015 | 3.74 | local pool |
| ss | aoi22 2 | 14614 | 392 | 5624 | 2.94 | local pool |
| ff | aoi22 1, xor2 4 | 17539 | 0 | 7503 | 3.57 | local pool |
| tt | xor2 3 | 5102 | 0 | 4101 | 1.56 | local pool |
| ss | xor2 8 | 16773 | 0 | 5136 | 4.83 | local pool |
| ff | xor2 3 | 5392 | 0 | 4325 | 1.67 | local pool |
| tt | majority 8 | 16996 | 5720 | 5408 | 4.87 | local pool |
