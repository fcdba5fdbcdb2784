# Kit error medians by flavour and corner

Made by `cornerwatch histogram` from the sign-off report of the make run of commit 10e6c2e on 8 cores (2026-12-20) and its make signoff: the median of the relative error of every delay and slew table entry against the kit's table of the same corner.

| flavour | ff_0p77v_0c | ss_0p63v_100c | tt_0p70v_25c |
|---|---|---|---|
| R | 2.23 % (3040) | 3.54 % (2816) | 2.78 % (2916) |
| L | 1.71 % (3140) | 2.72 % (3160) | 2.09 % (3280) |
| SL | 1.52 % (2544) | 2.53 % (2820) | 1.92 % (2660) |
| all | 1.82 % (8724) | 2.89 % (8796) | 2.25 % (8856) |

Each cell gives the median and, in brackets, the number of entries.
