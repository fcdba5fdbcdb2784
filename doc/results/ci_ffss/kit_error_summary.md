# Kit error medians by flavour and corner

Made by `cornerwatch histogram` from the sign-off report of the clean-clone .ci/run of commit fb71ba5 on 2 cores (taskset -c 0,1), 2026-12-23: the median of the relative error of every delay and slew table entry against the kit's table of the same corner.

| flavour | ff_0p77v_0c | ss_0p63v_100c |
|---|---|---|
| R | 2.36 % (1720) | 3.74 % (1572) |
| L | 1.77 % (1544) | 2.86 % (1640) |
| SL | 1.63 % (1420) | 2.58 % (1528) |
| all | 1.97 % (4684) | 3.11 % (4740) |

Each cell gives the median and, in brackets, the number of entries.
