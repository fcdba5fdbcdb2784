# Cost of each characterisation

Written by `cornerwatch characterise` or `cornerwatch cost` from `cost.json` beside it, one row a run and process. Core-hours are the CPU time of the characterising process and of its ngspice runs and fit workers; a run on a Dask cluster counts only the client's and has no split.

| run | process | cells by family | points simulated | points from cache | wall (s) | core-hours | where |
|---|---|---|---|---|---|---|---|
| ci on tt at fb71ba54a53e, 2026-12-23 05:16 UTC | tt | buffer 3, mapping 6, majority 1, aoi22 1, xor2 1 | 12208 | 1 | 842 | 0.45 | local pool |

## Split by stage

Core-seconds of each stage. An ngspice run is counted by its own outcome, and a deck's CPU time is shared equally among its points. Decks and measurement is the Python time of writing decks, keying the cache and reading the raw files. Overhead is the characterising process's CPU outside its timed stages, with the fit workers' outside their fits.

| run | process | ngspice, plain start | ngspice, start aids and reruns | ngspice, failed runs | decks and measurement | kernel searches | weight solves | batch choice and stop test | playback and step check | overhead | total | total / ngspice |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ci on tt at fb71ba54a53e, 2026-12-23 05:16 UTC | tt | 1466 | 2 | 2 | 27 | 94 | 4 | 32 | 0 | 8 | 1635 | 1.11 (within 1.3) |

## ngspice runs by stage

| run | process | ngspice, plain start (mean) | ngspice, start aids and reruns (mean) | ngspice, failed runs (mean) | from cache |
|---|---|---|---|---|---|
| ci on tt at fb71ba54a53e, 2026-12-23 05:16 UTC | tt | 12191 (0.12 s) | 9 (0.26 s) | 8 (0.22 s) | 1 |
