# Kit error medians by flavour and corner

Made by `cornerwatch histogram` from the sign-off report of the clean-clone `.ci/run` of commit 2f8703e on 2 cores (taskset -c 0,1), 2026-12-20: the median of the relative error of every delay and slew table entry against the kit's table of the same corner.

| flavour | ff_0p77v_0c | ss_0p63v_100c |
|---|---|---|
| R | 2.37 % (1288) | 3.67 % (1788) |
| L | 1.75 % (1624) | 2.80 % (1772) |
| SL | 1.73 % (1620) | 2.55 % (1704) |
| all | 1.94 % (4532) | 3.04 % (5264) |

Each cell gives the median and, in brackets, the number of entries.
