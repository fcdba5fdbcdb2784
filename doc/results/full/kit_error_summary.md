# Kit error medians by flavour and corner

Made by `cornerwatch histogram` from the sign-off report of sign-off of the full job with XOR2xp5 SL and MAJIxp5 R at 668baaa, 2026-12-21: the median of the relative error of every delay and slew table entry against the kit's table of the same corner.

| flavour | ff_0p77v_0c | ss_0p63v_100c | tt_0p70v_25c |
|---|---|---|---|
| R | 2.02 % (9620) | 3.55 % (7404) | 2.59 % (9420) |
| L | 1.58 % (7692) | 2.77 % (7980) | 2.01 % (8208) |
| SL | 1.55 % (8088) | 2.52 % (8768) | 1.89 % (8564) |
| all | 1.74 % (25400) | 2.90 % (24152) | 2.19 % (26192) |

Each cell gives the median and, in brackets, the number of entries.
