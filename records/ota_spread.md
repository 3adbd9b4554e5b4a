# OTA operating point and open-loop gain spread at tt

Typed by records/spread.py from `make ota-spread` on the commit e27cc7f. The ota bench simulates the schematics of bias, cmfb1, ota_stage2 and cmfb2 with the extracted ota_stage1.

| Row | Limit | Seeds | Mean | Sigma | Worst | Seeds outside the limit |
|---|---|---|---|---|---|---|
| open_loop_gain | at least 90 dB | 200 | 97.78 dB | 0.1043 dB | 97.54 dB | 0 |
| cmfb1_range | at least 25 % | 200 | 47.23 % | 2.12 % | 40.43 % | 0 |
| o1_cm (no row) | - | 200 | 0.7541 V | 0.006671 V | 0.7751 V | - |
| idd_ota_ua (no row) | - | 200 | 255 uA | 3.644 uA | 267.4 uA | - |

The OTA's supply current has a sigma of 1.43% of its mean, within the 3% that the bias is designed for.
