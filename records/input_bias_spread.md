# Virtual-ground spread of input_bias at tt

Typed by records/spread.py from `make input-bias-spread` on the commit f5ede08. vg_op simulates the schematic with the extracted ota_stage1, and slow_ramp the input_bias schematic alone.

| Row | Limit | Seeds | Mean | Sigma | Worst | Seeds outside the limit |
|---|---|---|---|---|---|---|
| vg_op_diff | at most 0.2 mV | 200 | 0.000198 mV | 0.0001774 mV | 0.0006017 mV | 0 |
| vg_op_vcmi | at most 2 mV | 200 | 0.0003121 mV | 9.432e-05 mV | 0.0004325 mV | 0 |
| slow_ramp_vg_cm | at most 20 mV | 200 | 0.1237 mV | 0.01874 mV | 0.176 mV | 0 |
| slow_ramp_vg_diff | at most 0.5 mV | 200 | 0.01465 mV | 0.01051 mV | 0.051 mV | 0 |
