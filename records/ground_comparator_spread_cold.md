# Ground comparator trip points at ss_cold

Typed by records/spread.py from `make comparator-spread` on the commit f9b0f34. The ground_comparator bench simulates the input_bias schematic alone, with the clock held and both grounds swept together around VCMI.

| Row | Limit | Seeds | Mean | Sigma | Worst | Seeds outside the limit |
|---|---|---|---|---|---|---|
| ground_trip_min | at least 4 mV | 200 | 8.248 mV | 1.491 mV | 4.876 mV | 0 |
| ground_trip_max | at most 18 mV | 200 | 10.55 mV | 1.578 mV | 15.13 mV | 0 |
| offset_mv (no row) | - | 200 | 0.193 mV | 1.394 mV | 3.872 mV | - |
| offset_abs_mv (no row) | - | 200 | 1.153 mV | 0.8027 mV | 3.872 mV | - |
