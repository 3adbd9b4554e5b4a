# OTA operating point and open-loop gain spread at ss_cold

Typed by records/spread.py from `signoff sim signoff/magpie.toml ota --corner ss_cold --samples 200 -j 1 --out build/ota_spread_cold (the commands of make ota-spread)` on the commit 4125e25 with uncommitted changes. The ota bench simulates the schematics of bias, cmfb1, ota_stage2 and cmfb2 with the extracted ota_stage1.

| Row | Limit | Seeds | Mean | Sigma | Worst | Seeds outside the limit |
|---|---|---|---|---|---|---|
| open_loop_gain | at least 90 dB | 200 | 97.88 dB | 5.536 dB | 20.04 dB | 1 |
| o1_cm (no row) | - | 200 | 0.7391 V | 0.05236 V | 1.338 V | - |
| idd_ota_ua (no row) | - | 200 | 259.4 uA | 35.94 uA | 572.7 uA | - |
