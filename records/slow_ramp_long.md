# Virtual grounds after a 100 ms supply ramp

Typed by records/slow_ramp_long.py from `make slow-ramp-long` on the commit 8e8cb3f. The slow_ramp bench ramps VDD from 0 over 100 ms with the clocks running from the start, and reads the virtual grounds of input_bias 2 ms after the ramp, without mismatch. The 10 ms rows allow 20 mV for vg_cm_err_mv (slow_ramp_vg_cm) and 0.5 mV for vg_diff_mv (slow_ramp_vg_diff).

| Corner | Process, supply, temperature, passives | vg_cm_err_mv | vg_diff_mv |
|---|---|---|---|
| tt | tt, 1.8 V, 27 C, passives typical | 1.85 | 0 |
| ss_cold | ss, 1.71 V, -40 C, passives high | 0.058 | 0 |
| ss_hot | ss, 1.71 V, 85 C, passives high | 0.108 | 0 |
| ff_cold | ff, 1.89 V, -40 C, passives low | 0.143 | 0 |
| ff_hot | ff, 1.89 V, 85 C, passives low | 4.549 | 0 |
| ff_hot_lowv | ff, 1.71 V, 85 C, passives low | 5.988 | 0 |

View simulated: schematic, input_bias alone.
Outside the 10 ms rows' limits: none.
