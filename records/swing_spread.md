# Output swing and gain spread at tt

Typed by records/spread.py from `make swing-spread` on the commit 579a4e3. fullscale simulates the schematic with the extracted ota_stage1.

| Row | Limit | Seeds | Mean | Sigma | Worst | Seeds outside the limit |
|---|---|---|---|---|---|---|
| output_swing | at least 250 mV | 200 | 632.8 mV | 9.79 mV | 535.6 mV | 0 |
| function_typical | at least 49.2 V/V | 200 | 50.12 V/V | 0.02143 V/V | 50.07 V/V | 0 |
| function_typical | at most 51.2 V/V | 200 | 50.12 V/V | 0.02143 V/V | 50.17 V/V | 0 |
