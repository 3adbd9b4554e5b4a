# Output swing and gain spread at tt

Typed by records/spread.py from `make swing-spread` on the commit e27cc7f. fullscale simulates the schematic with the extracted ota_stage1.

| Row | Limit | Seeds | Mean | Sigma | Worst | Seeds outside the limit |
|---|---|---|---|---|---|---|
| output_swing | at least 250 mV | 200 | 633.1 mV | 7.079 mV | 614.9 mV | 0 |
| function_typical | at least 49.2 V/V | 200 | 50.12 V/V | 0.02164 V/V | 50.05 V/V | 0 |
| function_typical | at most 51.2 V/V | 200 | 50.12 V/V | 0.02164 V/V | 50.17 V/V | 0 |
