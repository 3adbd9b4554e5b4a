# Crossings of the specification's ranges

Typed by records/crossings.py from `make crossings` on the commit 7dbd2f6 with uncommitted changes.

| Corner | Process, supply, temperature, passives |
|---|---|
| ss_cold_lowp | ss, 1.71 V, -40 C, passives low |
| ff_cold_highp | ff, 1.89 V, -40 C, passives high |
| ss_cold_highv | ss, 1.89 V, -40 C, passives typical |
| ff_cold_lowv | ff, 1.71 V, -40 C, passives typical |
| ss_hot_lowp | ss, 1.71 V, 85 C, passives low |
| ff_hot_lowv | ff, 1.71 V, 85 C, passives low |

| Row | Limit | ss_cold_lowp | ff_cold_highp | ss_cold_highv | ff_cold_lowv | ss_hot_lowp | ff_hot_lowv |
|---|---|---|---|---|---|---|---|
| bandwidth | min 10 | 117.9 kHz met | 104.9 kHz met | 112.7 kHz met | 112 kHz met | 89.98 kHz met | 91.33 kHz met |
| cascode_headroom | min 200 | 445.2 mV met | 497.8 mV met | 556.1 mV met | 387 mV met | 411.4 mV met | 412.8 mV met |
| ch1_phase | min 1 | 1 flag met | 1 flag met | 1 flag met | 1 flag met | 1 flag met | 1 flag met |
| ch1_resistance | max 300 | 148.7 ohm met | 25.01 ohm met | 43.22 ohm met | 49.64 ohm met | 93.27 ohm met | 49.94 ohm met |
| ch3_phase | min 1 | 1 flag met | 1 flag met | 1 flag met | 1 flag met | 1 flag met | 1 flag met |
| chopper_settling | max 0.2 | 0.1355 % met | 0.1475 % met | 0.1289 % met | 0.134 % met | 0.1257 % met | 0.1154 % met |
| folding_headroom | min 350 | 467.7 mV met | 630 mV met | 530.5 mV met | 566.2 mV met | 543 mV met | 584.8 mV met |
| function_corners | min 47.7 max 52.7 | 50.12 V/V met | 50.12 V/V met | 50.12 V/V met | 50.13 V/V met | 50.13 V/V met | 50.13 V/V met |
| function_typical | min 49.2 max 51.2 | 50.12 V/V met | 50.12 V/V met | 50.12 V/V met | 50.13 V/V met | 50.13 V/V met | 50.13 V/V met |
| noise | max 20 | 15.94 nV/rtHz met | 14.3 nV/rtHz met | 14.9 nV/rtHz met | 15.12 nV/rtHz met | 18.96 nV/rtHz met | 19.09 nV/rtHz met |
| noise_lf | max 80 | 61.49 nV met | 54.8 nV met | 57.08 nV met | 58.15 nV met | 71.24 nV met | 71.76 nV met |
| noise_stretch | max 12 | 15.94 nV/rtHz stretch | 14.3 nV/rtHz stretch | 14.9 nV/rtHz stretch | 15.12 nV/rtHz stretch | 18.96 nV/rtHz stretch | 19.09 nV/rtHz stretch |
| open_loop_gain | min 90 | 100 dB met | 98.46 dB met | 99.27 dB met | 99.25 dB met | 97.23 dB met | 97.42 dB met |
| pm_cmfb1 | min 50 | 106.2 deg met | 69.79 deg met | 93.68 deg met | 77.9 deg met | 97.24 deg met | 97.76 deg met |
| pm_cmfb2 | min 50 | 72.09 deg met | 63.68 deg met | 68.08 deg met | 67.31 deg met | 77.04 deg met | 76.03 deg met |
| pm_signal | min 50 | 86.54 deg met | 89.71 deg met | 88.01 deg met | 87.92 deg met | 85.35 deg met | 85.42 deg met |
| powerup_pulse | min 100 max 600 | 109.9 us met | 216.2 us met | 129.1 us met | 189.8 us met | 281.4 us met | 238.5 us met |
| powerup_release | max 0.5 | 0.019 mV met | 0 mV met | 0.001 mV met | 0 mV met | 0 mV met | 0 mV met |
| sink_headroom | min 450 | 794.8 mV met | 760.4 mV met | 801.5 mV met | 754.7 mV met | 752.5 mV met | 709.8 mV met |
| tail_headroom | min 150 | 346.6 mV met | 466.7 mV met | 438 mV met | 375.1 mV met | 436.2 mV met | 464.6 mV met |
| vg_op_diff | max 0.2 | 4.301e-09 mV met | 4.067e-06 mV met | 1.635e-09 mV met | 3.679e-05 mV met | 3.338e-05 mV met | 2.301e-05 mV met |
| vg_op_vcmi | max 2 | 0.0001158 mV met | 0.0001488 mV met | 0.000128 mV met | 5.041e-05 mV met | 2.651e-05 mV met | 1.962e-05 mV met |

Views simulated: schematic, with ota_stage1 extracted wherever a bench holds it.
Missed: none.
