# Kit error medians by flavour and corner

Made by `cornerwatch histogram` from the sign-off report of the full job's AOI22 family characterised at 7209d7b (2026-12-21) beside the buffer family and mapping cells from their baseline files: the median of the relative error of every delay and slew table entry against the kit's table of the same corner.

| flavour | ff_0p77v_0c | ss_0p63v_100c | tt_0p70v_25c |
|---|---|---|---|
| R | 2.01 % (8340) | 3.57 % (6244) | 2.60 % (8144) |
| L | 1.58 % (7692) | 2.77 % (7980) | 2.01 % (8208) |
| SL | 1.60 % (6920) | 2.54 % (7600) | 1.93 % (7396) |
| all | 1.74 % (22952) | 2.90 % (21824) | 2.20 % (23748) |

Each cell gives the median and, in brackets, the number of entries.
