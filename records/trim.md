# Gain trim at 27 C typical

The trim bench applies +4 mV and -4 mV through the bench bridge at 27 C and 1.8 V, averages
20 chopper periods at each level, fits the gain, picks the code nearest 50.00 and measures
again with that code. The residual is the trimmed gain's error against 50.

| Seed | Code | Mid-code gain (V/V) | Trimmed gain (V/V) | Residual (%) |
|---|---|---|---|---|
| 1 | 15 | 50.1112 | 49.9108 | -0.1785 |
| 2 | 15 | 50.1148 | 49.9146 | -0.1708 |
| 3 | 15 | 50.1247 | 49.9240 | -0.1519 |
| 4 | 15 | 50.1005 | 49.9003 | -0.1994 |
| 5 | 15 | 50.1509 | 49.9508 | -0.0983 |
| 6 | 15 | 50.1100 | 49.9096 | -0.1808 |
| 7 | 16 | 50.0998 | 50.0998 | +0.1995 |
| 8 | 15 | 50.1054 | 49.9067 | -0.1867 |

Worst residual: +0.1995 % on seed 7.

Misses against 0.25 %: none.

Source: ota_stage1 extracted, the rest schematic, simulated.

Run: `make trim`, typed by records/trim_record.py on Sat Dec 26 12:23:47 UTC 2026 from the commit 77aaa9c.
