# Kit error medians by flavour and corner

Made by `cornerwatch histogram` from the sign-off report of the full job's buffer family and mapping cells, characterised at 8ca2706 and fitted again from its cache at 2d8d10c (2026-12-21): the median of the relative error of every delay and slew table entry against the kit's table of the same corner.

| flavour | ff_0p77v_0c | ss_0p63v_100c | tt_0p70v_25c |
|---|---|---|---|
| R | 2.08 % (3344) | 3.87 % (3112) | 2.88 % (3264) |
| L | 1.52 % (2924) | 3.05 % (3264) | 2.17 % (3288) |
| SL | 1.32 % (2748) | 2.62 % (3084) | 1.87 % (2920) |
| all | 1.64 % (9016) | 3.30 % (9460) | 2.25 % (9472) |

Each cell gives the median and, in brackets, the number of entries.
