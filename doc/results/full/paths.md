# Timed chain of the full set

Not run for the last characterisation: the job writes no XOR2xp5_ASAP7_75t_SL, MAJIxp5_ASAP7_75t_R, and signoff/pending holds paths:full/chain.
