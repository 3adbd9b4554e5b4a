# OTA operating point and open-loop gain spread at ss_cold

Typed by records/spread.py from `make ota-spread` on the commit e27cc7f. The ota bench simulates the schematics of bias, cmfb1, ota_stage2 and cmfb2 with the extracted ota_stage1.

| Row | Limit | Seeds | Mean | Sigma | Worst | Seeds outside the limit |
|---|---|---|---|---|---|---|
| open_loop_gain | at least 90 dB | 200 | 98.19 dB | 0.1181 dB | 97.92 dB | 0 |
| cmfb1_range | at least 25 % | 200 | 46.75 % | 2.505 % | 38.68 % | 0 |
| o1_cm (no row) | - | 200 | 0.7966 V | 0.006956 V | 0.8186 V | - |
| idd_ota_ua (no row) | - | 200 | 248.1 uA | 4.176 uA | 262.2 uA | - |
