# Cost of each characterisation

Written by `cornerwatch characterise` or `cornerwatch cost` from `cost.json` beside it, one row a run and process. Core-hours are the CPU time of the characterising process and of its ngspice runs and fit workers; a run on a Dask cluster counts only the client's and has no split.

| run | process | cells by family | points simulated | points from cache | wall (s) | core-hours | where |
|---|---|---|---|---|---|---|---|
| ci_ffss on ss at fb71ba54a53e, 2026-12-23 05:40 UTC | ss | buffer 3, mapping 6 | 4287 | 0 | 280 | 0.15 | local pool |
| ci_ffss on ff at fb71ba54a53e, 2026-12-23 05:45 UTC | ff | buffer 3, mapping 6 | 4239 | 0 | 257 | 0.13 | local pool |

## Split by stage

Core-seconds of each stage. An ngspice run is counted by its own outcome, and a deck's CPU time is shared equally among its points. Decks and measurement is the Python time of writing decks, keying the cache and reading the raw files. Overhead is the characterising process's CPU outside its timed stages, with the fit workers' outside their fits.

| run | process | ngspice, plain start | ngspice, start aids and reruns | ngspice, failed runs | decks and measurement | kernel searches | weight solves | batch choice and stop test | playback and step check | overhead | total | total / ngspice |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ci_ffss on ss at fb71ba54a53e, 2026-12-23 05:40 UTC | ss | 427 | 0 | 0 | 11 | 56 | 3 | 23 | 0 | 5 | 526 | 1.23 (within 1.3) |
| ci_ffss on ff at fb71ba54a53e, 2026-12-23 05:45 UTC | ff | 387 | 0 | 0 | 11 | 57 | 3 | 22 | 0 | 4 | 484 | 1.25 (within 1.3) |

## ngspice runs by stage

| run | process | ngspice, plain start (mean) | ngspice, start aids and reruns (mean) | ngspice, failed runs (mean) | from cache |
|---|---|---|---|---|---|
| ci_ffss on ss at fb71ba54a53e, 2026-12-23 05:40 UTC | ss | 4287 (0.10 s) | 0 | 0 | 0 |
| ci_ffss on ff at fb71ba54a53e, 2026-12-23 05:45 UTC | ff | 4239 (0.09 s) | 0 | 0 | 0 |
