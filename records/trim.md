# Gain trim at 27 C typical

The trim bench applies +4 mV and -4 mV through the bench bridge at 27 C and 1.8 V, averages
20 chopper periods at each level, fits the gain, picks the code nearest 50.00 and measures
again with that code. The residual is the trimmed gain's error against 50.

| Seed | Code | Mid-code gain (V/V) | Trimmed gain (V/V) | Residual (%) |
|---|---|---|---|---|
| 1 | 15 | 50.1119 | 49.9111 | -0.1778 |
| 2 | 15 | 50.1126 | 49.9116 | -0.1769 |
| 3 | 15 | 50.1233 | 49.9235 | -0.1530 |
| 4 | 15 | 50.1001 | 49.8999 | -0.2002 |
| 5 | 15 | 50.1493 | 49.9498 | -0.1003 |
| 6 | 15 | 50.1063 | 49.9088 | -0.1825 |
| 7 | 16 | 50.0986 | 50.0986 | +0.1972 |
| 8 | 15 | 50.1016 | 49.9040 | -0.1920 |

Worst residual: -0.2002 % on seed 4.

Misses against 0.25 %: none.

Source: ota_stage1 extracted, the rest schematic, simulated.

Run: `make trim`, typed by records/trim_record.py on Fri Dec 25 17:35:24 UTC 2026 from the commit cad8cb6 with uncommitted changes.
