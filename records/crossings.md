# Crossings of the specification's ranges

Typed by records/crossings.py from `make crossings`.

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
| bandwidth | min 10 | 74.52 kHz met | 70.3 kHz met | 75.13 kHz met | 70.97 kHz met | 58.29 kHz met | 57.1 kHz met |
| cascode_headroom | min 200 | 495.1 mV met | 527.7 mV met | 596.9 mV met | 426.9 mV met | 487.7 mV met | 485 mV met |
| ch1_phase | min 1 | 1 flag met | 1 flag met | 1 flag met | 1 flag met | 1 flag met | 1 flag met |
| ch1_resistance | max 300 | 148.7 ohm met | 25.01 ohm met | 43.22 ohm met | 49.64 ohm met | 93.27 ohm met | 49.94 ohm met |
| ch3_phase | min 1 | 1 flag met | 1 flag met | 1 flag met | 1 flag met | 1 flag met | 1 flag met |
| chopper_settling | max 0.2 | 0.1355 % met | 0.1475 % met | 0.1289 % met | 0.134 % met | 0.1257 % met | 0.1154 % met |
| folding_headroom | min 350 | 484.2 mV met | 648 mV met | 548.9 mV met | 581.9 mV met | 544.3 mV met | 580.8 mV met |
| function_corners | min 47.7 max 52.7 | 50.1 V/V met | 50.1 V/V met | 50.11 V/V met | 50.11 V/V met | 50.1 V/V met | 50.11 V/V met |
| function_typical | min 49.2 max 51.2 | 50.1 V/V met | 50.1 V/V met | 50.11 V/V met | 50.11 V/V met | 50.1 V/V met | 50.11 V/V met |
| noise | max 20 | 15.6 nV/rtHz met | 14.15 nV/rtHz met | 14.6 nV/rtHz met | 14.94 nV/rtHz met | 18.91 nV/rtHz met | 19.15 nV/rtHz met |
| noise_stretch | max 12 | 15.6 nV/rtHz stretch | 14.15 nV/rtHz stretch | 14.6 nV/rtHz stretch | 14.94 nV/rtHz stretch | 18.91 nV/rtHz stretch | 19.15 nV/rtHz stretch |
| open_loop_gain | min 90 | 99.18 dB met | 97.52 dB met | 98.57 dB met | 98.16 dB met | 96.44 dB met | 96.33 dB met |
| pm_cmfb1 | min 50 | 67.2 deg met | 83.84 deg met | 74.9 deg met | 76.54 deg met | 63.21 deg met | 65.05 deg met |
| pm_cmfb2 | min 50 | 80.85 deg met | 76.05 deg met | 79.64 deg met | 78.02 deg met | 81.73 deg met | 80.73 deg met |
| pm_signal | min 50 | 90.71 deg met | 94.07 deg met | 92.37 deg met | 92.15 deg met | 90.06 deg met | 90.29 deg met |
| powerup_pulse | min 100 max 600 | 125.9 us met | 221 us met | 147.7 us met | 193.4 us met | 280.1 us met | 232.8 us met |
| powerup_release | max 0.5 | 0.008 mV met | 0 mV met | 0 mV met | 0 mV met | 0 mV met | 0 mV met |
| sink_headroom | min 300 | 726.7 mV met | 710.3 mV met | 740.3 mV met | 697.1 mV met | 672 mV met | 638.8 mV met |
| tail_headroom | min 150 | 352.1 mV met | 470.8 mV met | 443.2 mV met | 379.5 mV met | 440.9 mV met | 464.7 mV met |

Views simulated: schematic.
Missed: none.
