# Timed chain of the full set

Not run for the full job's buffer family and mapping cells at 0c50f12, characterised from an empty cache on 8 cores: the job writes no AOI22xp5_ASAP7_75t_L, XOR2xp5_ASAP7_75t_SL, MAJIxp5_ASAP7_75t_R, and signoff/pending holds paths:full/chain.
