# Phase margins over mismatch at tt

Typed by records/spread.py from `make loop-spread` on the commit 2ebc2d2 with uncommitted changes. The loop bench simulates the schematic with the extracted ota_stage1, with all three probes in one closed copy of the macro.

| Row | Limit | Seeds | Mean | Sigma | Worst | Seeds outside the limit |
|---|---|---|---|---|---|---|
| pm_signal_seeds | at least 50 deg | 200 | 86.81 deg | 0.3339 deg | 85.71 deg | 0 |
| pm_cmfb1_seeds | at least 50 deg | 200 | 90.08 deg | 6.553 deg | 67 deg | 0 |
| pm_cmfb2_seeds | at least 50 deg | 200 | 70.88 deg | 0.5713 deg | 69.52 deg | 0 |
