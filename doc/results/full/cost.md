# Cost of each characterisation

Written by `cornerwatch characterise`, one row a run and process. Core-hours are the CPU time of the characterising process and of its ngspice runs and fit workers; a run on a Dask cluster counts only the client's.

| process | cells by family | points simulated | points from cache | wall (s) | core-hours | where |
|---|---|---|---|---|---|---|
| tt | buffer 21, mapping 6 | 15377 | 0 | 571 | 1.08 | local pool |
| ss | buffer 21, mapping 6 | 15297 | 0 | 631 | 1.12 | local pool |
| ff | buffer 21, mapping 6 | 15266 | 0 | 598 | 1.03 | local pool |
