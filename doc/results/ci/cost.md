# Cost of each characterisation

Written by `cornerwatch characterise`, one row a run and process. Core-hours are the CPU time of the characterising process and of its ngspice runs and fit workers; a run on a Dask cluster counts only the client's.

| process | cells by family | points simulated | points from cache | wall (s) | core-hours | where |
|---|---|---|---|---|---|---|
| tt | buffer 3, mapping 6, majority 1, aoi22 1, xor2 1 | 12210 | 0 | 664 | 0.36 | local pool |
