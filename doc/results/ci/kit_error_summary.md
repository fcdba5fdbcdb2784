# Kit error medians by flavour and corner

Made by `cornerwatch histogram` from the sign-off report of the clean-clone .ci/run of commit fb71ba5 on 2 cores (taskset -c 0,1), 2026-12-23: the median of the relative error of every delay and slew table entry against the kit's table of the same corner.

| flavour | tt_0p70v_25c |
|---|---|
| R | 2.81 % (2844) |
| L | 2.11 % (3248) |
| SL | 1.90 % (2708) |
| all | 2.23 % (8800) |

Each cell gives the median and, in brackets, the number of entries.
