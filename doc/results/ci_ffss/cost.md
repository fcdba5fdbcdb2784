# Cost of each characterisation

Written by `cornerwatch characterise`, one row a run and process. Core-hours are the CPU time of the characterising process and of its ngspice runs and fit workers; a run on a Dask cluster counts only the client's.

| process | cells by family | points simulated | points from cache | wall (s) | core-hours | where |
|---|---|---|---|---|---|---|
| ss | buffer 3, mapping 6 | 4287 | 0 | 208 | 0.11 | local pool |
| ff | buffer 3, mapping 6 | 4207 | 0 | 179 | 0.10 | local pool |
