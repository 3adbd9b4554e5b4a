# Crossings of the specification's ranges

Typed by records/crossings.py from `make crossings` on the commit fbddff5.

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
| bandwidth | min 10 | 110.7 kHz met | 97.84 kHz met | 104.6 kHz met | 104.8 kHz met | 84.46 kHz met | 85.98 kHz met |
| cascode_headroom | min 200 | 486.8 mV met | 526.3 mV met | 586.8 mV met | 425.2 mV met | 480.5 mV met | 483.1 mV met |
| ch1_phase | min 1 | 1 flag met | 1 flag met | 1 flag met | 1 flag met | 1 flag met | 1 flag met |
| ch1_resistance | max 300 | 148.7 ohm met | 25.01 ohm met | 43.22 ohm met | 49.64 ohm met | 93.27 ohm met | 49.94 ohm met |
| ch3_phase | min 1 | 1 flag met | 1 flag met | 1 flag met | 1 flag met | 1 flag met | 1 flag met |
| chopper_settling | max 0.2 | 0.1355 % met | 0.1475 % met | 0.1289 % met | 0.134 % met | 0.1257 % met | 0.1154 % met |
| folding_headroom | min 350 | 478.5 mV met | 652.7 mV met | 543.7 mV met | 587 mV met | 538.9 mV met | 585.9 mV met |
| function_corners | min 47.7 max 52.7 | 50.12 V/V met | 50.12 V/V met | 50.12 V/V met | 50.13 V/V met | 50.12 V/V met | 50.13 V/V met |
| function_typical | min 49.2 max 51.2 | 50.12 V/V met | 50.12 V/V met | 50.12 V/V met | 50.13 V/V met | 50.12 V/V met | 50.13 V/V met |
| noise | max 20 | 15.97 nV/rtHz met | 14.33 nV/rtHz met | 14.93 nV/rtHz met | 15.15 nV/rtHz met | 19.02 nV/rtHz met | 19.15 nV/rtHz met |
| noise_stretch | max 12 | 15.97 nV/rtHz stretch | 14.33 nV/rtHz stretch | 14.93 nV/rtHz stretch | 15.15 nV/rtHz stretch | 19.02 nV/rtHz stretch | 19.15 nV/rtHz stretch |
| open_loop_gain | min 90 | 100.2 dB met | 98.56 dB met | 99.42 dB met | 99.34 dB met | 97.41 dB met | 97.51 dB met |
| pm_cmfb1 | min 50 | 58.79 deg met | 72.3 deg met | 67 deg met | 64.8 deg met | 53.83 deg met | 53.54 deg met |
| pm_cmfb2 | min 50 | 83 deg met | 79.65 deg met | 82.51 deg met | 80.85 deg met | 83.49 deg met | 82.4 deg met |
| pm_signal | min 50 | 91.58 deg met | 95.41 deg met | 93.85 deg met | 92.75 deg met | 90.28 deg met | 89.97 deg met |
| powerup_pulse | min 100 max 600 | 109.9 us met | 216.2 us met | 129.1 us met | 189.8 us met | 281.4 us met | 238.5 us met |
| powerup_release | max 0.5 | 0.019 mV met | 0 mV met | 0.001 mV met | 0 mV met | 0 mV met | 0 mV met |
| sink_headroom | min 300 | 740.6 mV met | 707.6 mV met | 755.5 mV met | 694.3 mV met | 684.5 mV met | 636 mV met |
| tail_headroom | min 150 | 347 mV met | 467 mV met | 438.4 mV met | 375.3 mV met | 436.6 mV met | 464.8 mV met |
| vg_op_diff | max 0.2 | 3.978e-09 mV met | 3.881e-06 mV met | 1.11e-09 mV met | 6.614e-05 mV met | 6.848e-05 mV met | 2.588e-05 mV met |
| vg_op_vcmi | max 2 | 0.0001158 mV met | 0.0001377 mV met | 0.000128 mV met | 0.0001357 mV met | 4.685e-05 mV met | 2.599e-05 mV met |

Views simulated: schematic, with ota_stage1 extracted wherever a bench holds it.
Missed: none.
