# Ground comparator trip points at tt

Typed by records/spread.py from `make comparator-spread` on the commit f9b0f34. The ground_comparator bench simulates the input_bias schematic alone, with the clock held and both grounds swept together around VCMI.

| Row | Limit | Seeds | Mean | Sigma | Worst | Seeds outside the limit |
|---|---|---|---|---|---|---|
| ground_trip_min | at least 4 mV | 200 | 10.04 mV | 1.494 mV | 6.628 mV | 0 |
| ground_trip_max | at most 18 mV | 200 | 12.34 mV | 1.579 mV | 16.99 mV | 0 |
| offset_mv (no row) | - | 200 | 0.185 mV | 1.392 mV | 3.867 mV | - |
| offset_abs_mv (no row) | - | 200 | 1.152 mV | 0.7998 mV | 3.867 mV | - |
