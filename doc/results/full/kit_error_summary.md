# Kit error medians by flavour and corner

Made by `cornerwatch histogram` from the sign-off report of sign-off of the whole set from its baseline files at 02b49b7, 2026-12-22: the median of the relative error of every delay and slew table entry against the kit's table of the same corner.

| flavour | ff_0p77v_0c | ss_0p63v_100c | tt_0p70v_25c |
|---|---|---|---|
| R | 1.95 % (13288) | 3.65 % (12472) | 2.63 % (13168) |
| L | 1.51 % (10920) | 2.84 % (11512) | 1.98 % (11724) |
| SL | 1.48 % (10068) | 2.53 % (10924) | 1.86 % (10572) |
| all | 1.67 % (34276) | 3.07 % (34908) | 2.20 % (35464) |

Each cell gives the median and, in brackets, the number of entries.
