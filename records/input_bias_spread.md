# Virtual-ground spread of input_bias at tt

Typed by records/spread.py from `make input-bias-spread` on the commit 8e8cb3f. vg_op simulates the schematic with the extracted ota_stage1, and slow_ramp the input_bias schematic alone.

| Row | Limit | Seeds | Mean | Sigma | Worst | Seeds outside the limit |
|---|---|---|---|---|---|---|
| vg_op_diff | at most 0.2 mV | 200 | 0.000198 mV | 0.0001721 mV | 0.0006131 mV | 0 |
| vg_op_vcmi | at most 2 mV | 200 | 0.0003018 mV | 0.0001109 mV | 0.0004578 mV | 0 |
| slow_ramp_vg_cm | at most 20 mV | 200 | 1.208 mV | 2.85 mV | 13.75 mV | 0 |
| slow_ramp_vg_diff | at most 0.5 mV | 200 | 0.01132 mV | 0.01207 mV | 0.061 mV | 0 |
