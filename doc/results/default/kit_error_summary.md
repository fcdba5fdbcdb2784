# Kit error medians by flavour and corner

Made by `cornerwatch histogram` from the sign-off report of the `make run` of commit 8642ff0 on 6 cores (taskset -c 2-7), 2026-12-20, with its report, mapping and sign-off run again at 214fdc9: the median of the relative error of every delay and slew table entry against the kit's table of the same corner.

| flavour | ff_0p77v_0c | ss_0p63v_100c | tt_0p70v_25c |
|---|---|---|---|
| R | 2.24 % (3144) | 3.53 % (3168) | 2.76 % (3096) |
| L | 1.72 % (3276) | 2.71 % (3420) | 2.14 % (3480) |
| SL | 1.66 % (1460) | 2.55 % (2912) | 1.93 % (2888) |
| all | 1.92 % (7880) | 2.88 % (9500) | 2.25 % (9464) |

Each cell gives the median and, in brackets, the number of entries.
