# Kit error medians by flavour and corner

Made by `cornerwatch histogram` from the sign-off report of the clean-clone .ci/run of commit 1058100 on 2 cores (taskset -c 0,1), 2026-12-20: the median of the relative error of every delay and slew table entry against the kit's table of the same corner.

| flavour | ff_0p77v_0c | ss_0p63v_100c |
|---|---|---|
| R | 2.36 % (1680) | 3.74 % (1572) |
| L | 1.76 % (1544) | 2.85 % (1596) |
| SL | 1.61 % (1420) | 2.60 % (1484) |
| all | 1.95 % (4644) | 3.13 % (4652) |

Each cell gives the median and, in brackets, the number of entries.
