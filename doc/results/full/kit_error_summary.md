# Kit error medians by flavour and corner

Made by `cornerwatch histogram` from the sign-off report of the whole set from the baselines at 0987561: the median of the relative error of every delay and slew table entry against the kit's table of the same corner.

| flavour | ff_0p77v_0c | ss_0p63v_100c | tt_0p70v_25c |
|---|---|---|---|
| R | 1.92 % (14912) | 3.68 % (13956) | 2.64 % (17608) |
| L | 1.49 % (13484) | 2.85 % (14188) | 2.01 % (17468) |
| SL | 1.49 % (12456) | 2.56 % (13592) | 1.88 % (15924) |
| all | 1.63 % (40852) | 3.09 % (41736) | 2.19 % (51000) |

Each cell gives the median and, in brackets, the number of entries.
