# OTA operating point and open-loop gain spread at tt

Typed by records/spread.py from `signoff sim signoff/magpie.toml ota --corner tt --samples 200 -j 1 --out build/ota_spread (the commands of make ota-spread)` on the commit 4125e25 with uncommitted changes. The ota bench simulates the schematics of bias, cmfb1, ota_stage2 and cmfb2 with the extracted ota_stage1.

| Row | Limit | Seeds | Mean | Sigma | Worst | Seeds outside the limit |
|---|---|---|---|---|---|---|
| open_loop_gain | at least 90 dB | 200 | 97.9 dB | 0.2048 dB | 97.24 dB | 0 |
| o1_cm (no row) | - | 200 | 0.687 V | 0.0288 V | 0.8617 V | - |
| idd_ota_ua (no row) | - | 200 | 268.1 uA | 26.13 uA | 473.7 uA | - |
