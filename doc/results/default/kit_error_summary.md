# Kit error medians by flavour and corner

Made by `cornerwatch histogram` from the sign-off report of make run at 0c50f12 (characterisation, from an empty cache on 8 cores) and 1058100 (later stages): the median of the relative error of every delay and slew table entry against the kit's table of the same corner.

| flavour | ff_0p77v_0c | ss_0p63v_100c | tt_0p70v_25c |
|---|---|---|---|
| R | 2.22 % (3000) | 3.55 % (2732) | 2.77 % (2916) |
| L | 1.69 % (3100) | 2.73 % (3200) | 2.07 % (3332) |
| SL | 1.51 % (2544) | 2.50 % (2740) | 1.93 % (2660) |
| all | 1.81 % (8644) | 2.88 % (8672) | 2.23 % (8908) |

Each cell gives the median and, in brackets, the number of entries.
