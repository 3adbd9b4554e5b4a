# Through the pins after a real power-up, at tt

Typed by records/spread.py from `make pins-spread` on the commit 40d0681. The pins bench simulates the schematic with the extracted ota_stage1, powered up through its pins from a 50 us supply ramp with no .ic on internal nodes.

| Row | Limit | Seeds | Mean | Sigma | Worst | Seeds outside the limit |
|---|---|---|---|---|---|---|
| pins_gain_seeds | at least 47.7 V/V | 200 | 50.12 V/V | 0.02158 V/V | 50.05 V/V | 0 |
| pins_gain_seeds | at most 52.7 V/V | 200 | 50.12 V/V | 0.02158 V/V | 50.17 V/V | 0 |
| pins_vout_cm_seeds | at most 50 mV | 200 | 3.06 mV | 2.331 mV | 10.54 mV | 0 |
| pins_swing_seeds | at least 250 mV | 200 | 779.7 mV | 10.43 mV | 751.8 mV | 0 |
| square_wave_mv (no row) | - | 200 | 52.31 mV | 38.14 mV | 170.9 mV | - |
| spike_mv (no row) | - | 200 | 38.23 mV | 18.36 mV | 95.26 mV | - |
| pair_settle_ns (no row) | - | 200 | 59.7 ns | 1.672 ns | 66 ns | - |
| window_us (no row) | - | 200 | 291.8 us | 4.535 us | 307.6 us | - |
