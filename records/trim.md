# Gain trim at 27 C typical

The trim bench applies +4 mV and -4 mV through the bench bridge at 27 C and 1.8 V, averages
20 chopper periods at each level, fits the gain, picks the code nearest 50.00 and measures
again with that code. The residual is the trimmed gain's error against 50.

| Seed | Code | Mid-code gain (V/V) | Trimmed gain (V/V) | Residual (%) |
|---|---|---|---|---|
| 1 | 15 | 50.1184 | 49.9190 | -0.1619 |
| 2 | 15 | 50.1165 | 49.9155 | -0.1690 |
| 3 | 15 | 50.1439 | 49.9433 | -0.1133 |
| 4 | 15 | 50.1083 | 49.9086 | -0.1829 |
| 5 | 15 | 50.1392 | 49.9388 | -0.1224 |
| 6 | 16 | 50.0993 | 50.0993 | +0.1986 |
| 7 | 16 | 50.0956 | 50.0956 | +0.1912 |
| 8 | 15 | 50.1184 | 49.9163 | -0.1675 |

Worst residual: +0.1986 % on seed 6.

Misses against 0.25 %: none.

Source: ota_stage1 extracted, the rest schematic, simulated.

Run: `make trim`, typed by records/trim.py on Fri Dec 25 11:40:21 UTC 2026 from the commit 0da3a93.
