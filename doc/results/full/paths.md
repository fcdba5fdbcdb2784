# Timed chain of the full set

Not run for the full job's buffer family and mapping cells, characterised at 8ca2706 and fitted again from its cache at 2d8d10c (2026-12-21): the job writes no AOI22xp5_ASAP7_75t_L, XOR2xp5_ASAP7_75t_SL, MAJIxp5_ASAP7_75t_R, and signoff/pending holds paths:full/chain.
