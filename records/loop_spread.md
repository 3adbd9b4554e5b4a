# Phase margins over mismatch at tt

Typed by records/spread.py from `make loop-spread` on the commit e27cc7f. The loop bench simulates the schematic with the extracted ota_stage1, with all three probes in one closed copy of the macro.

| Row | Limit | Seeds | Mean | Sigma | Worst | Seeds outside the limit |
|---|---|---|---|---|---|---|
| pm_signal_seeds | at least 50 deg | 200 | 86.85 deg | 0.3194 deg | 85.98 deg | 0 |
| pm_cmfb1_seeds | at least 50 deg | 200 | 89.81 deg | 6.792 deg | 70.46 deg | 0 |
| pm_cmfb2_seeds | at least 50 deg | 200 | 70.84 deg | 0.5854 deg | 68.97 deg | 0 |
