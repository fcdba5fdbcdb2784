# Kit error medians by flavour and corner

Made by `cornerwatch histogram` from the sign-off report of sign-off of the whole set from its baseline files at 7e92a3b, 2026-12-21: the median of the relative error of every delay and slew table entry against the kit's table of the same corner.

| flavour | ff_0p77v_0c | ss_0p63v_100c | tt_0p70v_25c |
|---|---|---|---|
| R | 2.02 % (9660) | 3.54 % (8892) | 2.59 % (9424) |
| L | 1.58 % (7692) | 2.77 % (7980) | 2.01 % (8208) |
| SL | 1.55 % (8088) | 2.52 % (8768) | 1.89 % (8564) |
| all | 1.73 % (25440) | 2.94 % (25640) | 2.19 % (26196) |

Each cell gives the median and, in brackets, the number of entries.
