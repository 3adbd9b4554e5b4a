# Integration runs

Typed by records/integration_runs.py from `make integration-runs` on the commit b4b5bfa. Every run simulates
ota_stage1 extracted and the other cells from their schematics.

## Through the pins

The pins bench at every corner, without mismatch and on the 8 locked seeds. Each cell
gives the figure without mismatch, then the range over the seeds. Square wave
is the mean of the last quarter of phase A less that of phase B, spike the largest
distance of either output from its last-quarter mean within a half period, and pair
settling the delay after an edge from which the mean of one sample in phase A and one in
the next phase B at the same delay stays within 1 mV.

Run: `signoff sim signoff/magpie_excitation.toml pins --corner tt,ss_cold,ss_hot,ff_cold,ff_hot,ff_hot_lowv --samples 8`.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | ff_hot_lowv |
|---|---|---|---|---|---|---|
| Gain (V/V) | 50.12; 50.1 to 50.15 | 50.1; 50.08 to 50.13 | 50.11; 50.08 to 50.13 | 50.14; 50.11 to 50.16 | 50.16; 50.13 to 50.18 | 50.13; 50.11 to 50.16 |
| Output CM from VDD/2 (mV) | 0.002237; 0.1844 to 3.835 | 0.04819; 0.2447 to 4.117 | 0.04261; 0.2442 to 4.022 | 0.01444; 0.1611 to 3.916 | 0.03221; 0.1497 to 3.879 | 0.06074; 0.1361 to 3.923 |
| Swing margin (mV) | 795.2; 780 to 794.4 | 753.5; 732.1 to 751.5 | 750.3; 737.2 to 750.3 | 843.7; 822.9 to 840 | 839.5; 823.9 to 838.1 | 749.2; 733.8 to 748.3 |
| Square wave (mV) | 0.01034; 1.545 to 58.44 | 0.5482; 8.843 to 67.29 | 0.006095; 2.262 to 42.38 | 0.01842; 0.6595 to 76.36 | 0.1459; 1.526 to 53.57 | 0.07249; 1.207 to 54.07 |
| Spike (mV) | 12.99; 13.86 to 41.12 | 12.04; 16.14 to 44.49 | 14.06; 15.29 to 34.73 | 10.75; 11.24 to 47.54 | 14.29; 15.36 to 40.1 | 13.24; 13.89 to 40.41 |
| Pair settling (ns) | 60; 59 to 61 | 79; 76 to 88 | 69; 64 to 76 | 50; 48 to 50 | 55; 54 to 63 | 57; 56 to 58 |
| Window closed (us) | 290.5; 281.9 to 294.8 | 214.7; 209.2 to 216.8 | 476.8; 461.1 to 484.3 | 206.6; 200.9 to 209.2 | 285.8; 277.6 to 289.6 | 295; 286.4 to 299.2 |
| Supply, without IREF (uA) | 257.1; 250.3 to 259.8 | 249.5; 241.8 to 252.6 | 256.1; 250 to 258.4 | 257.5; 249.6 to 260.7 | 262.9; 256.7 to 265.3 | 258.3; 252.2 to 260.6 |
| CLK load, charge of a rising edge over VDD (fF) | 24.06; 24.04 to 24.08 | 22.62; 22.6 to 22.65 | 23.82; 23.8 to 23.85 | 24.19; 24.18 to 24.22 | 25.27; 25.25 to 25.29 | 24.86; 24.84 to 24.88 |
| CLKB load, charge of a rising edge over VDD (fF) | 24.53; 24.51 to 24.58 | 23.04; 23.01 to 23.08 | 24.33; 24.3 to 24.37 | 24.64; 24.62 to 24.68 | 25.75; 25.73 to 25.79 | 25.34; 25.32 to 25.38 |

## IREF range

The short benches of the macro with IREF at 9 uA and 11 uA, without mismatch, at every corner.
Each row is judged at its own corners, and a row on seeds on its runs without mismatch only.

Run: `signoff sim signoff/magpie.toml fullscale offset supply noise ac loop ota --corner tt,ss_cold,ss_hot,ff_cold,ff_hot,ff_hot_lowv --samples 0 --at iref=9u,11u`.

| Row | Limit | Worst at 9 uA | Worst at 11 uA | Met |
|---|---|---|---|---|
| bandwidth | at least 10 kHz | 72.207 (ss_hot) | 86.648 (ss_hot) | yes |
| cascode_headroom | at least 200 mV | 358.41 (ss_hot) | 237.37 (ss_hot) | yes |
| folding_headroom | at least 350 mV | 476.13 (ff_cold) | 554.42 (ff_cold) | yes |
| function_corners | at least 47.7, at most 52.7 V/V | 50.096 (ss_cold) | 50.097 (ss_cold) | yes |
| function_typical | at least 49.2, at most 51.2 V/V | 50.123 (tt) | 50.123 (tt) | yes |
| noise | at most 20 nV/rtHz | 19.468 (ff_hot_lowv) | 18.924 (ff_hot_lowv) | yes |
| noise_lf | at most 80 nV | 73.806 (ff_hot_lowv) | 70.62 (ff_hot_lowv) | yes |
| noise_stretch | at most 12 nV/rtHz | 19.468 (ff_hot_lowv) | 18.924 (ff_hot_lowv) | no (stretch) |
| open_loop_gain | at least 90 dB | 94.562 (ss_hot) | 96.277 (ss_hot) | yes |
| pm_cmfb1 | at least 50 deg | 91.104 (ss_cold) | 76.59 (ss_hot) | yes |
| pm_cmfb2 | at least 50 deg | 68.36 (ss_cold) | 65.494 (ss_cold) | yes |
| pm_signal | at least 50 deg | 85.351 (ff_hot_lowv) | 85.522 (ff_hot_lowv) | yes |
| sink_headroom | at least 450 mV | 698.08 (ff_hot_lowv) | 720.71 (ff_hot_lowv) | yes |
| supply_current | at most 270 uA | 232.12 (tt) | 282.06 (tt) | no |
| tail_headroom | at least 150 mV | 350.18 (ss_cold) | 344.74 (ss_cold) | yes |

## Input common mode

The fullscale bench with its bridge excitation at 1.71 V and 1.89 V, so that the inputs sit at
0.855 V and 0.945 V, at every corner without mismatch. Each row is judged at its own corners.

Run: `signoff sim signoff/magpie.toml fullscale --corner tt,ss_cold,ss_hot,ff_cold,ff_hot,ff_hot_lowv --samples 0 --at exc0=1.71,1.89`.

| Row | Limit | Worst at 0.855 V | Worst at 0.945 V | Met |
|---|---|---|---|---|
| function_corners | at least 47.7, at most 52.7 V/V | 50.098 (ss_cold) | 50.099 (ss_cold) | yes |
| function_typical | at least 49.2, at most 51.2 V/V | 50.124 (tt) | 50.125 (tt) | yes |

Offset on the 8 locked seeds at tt, signed, at each bridge common mode:

| Seed | 0.855 V (uV) | 0.9 V (uV) | 0.945 V (uV) |
|---|---|---|---|
| 1 | +1.350 | +1.341 | +1.334 |
| 2 | -0.794 | -0.781 | -0.784 |
| 3 | +4.053 | +4.050 | +4.049 |
| 4 | -1.122 | -1.113 | -1.114 |
| 5 | -2.095 | -2.108 | -2.112 |
| 6 | -0.075 | -0.087 | -0.099 |
| 7 | +2.048 | +2.045 | +2.046 |
| 8 | +0.261 | +0.237 | +0.253 |

Run: `signoff sim signoff/magpie.toml offset --corner tt --samples 8 --at exc0=1.71,1.8,1.89`.

## In operation

The in_use bench powers the macro up through its pins as the pins bench does, applies +4 mV
from 600 us, and at 700 us changes the TRIM code or drives the input into overload for
100 us. Recovery is the time from the code change, or from the end of the overload, until
the one-period mean of the output difference stays within 0.1% of its level over the last
10 periods (1000 to 1100 us).

Run: `signoff sim records/diagnostics.toml in_use --corner tt,ss_cold --samples 0`.

At tt:

| Case | Output change (%) | Back within 0.1% (us) | Largest period mean off the end level (mV) | Ground CM off VCMI, peak (mV) | Tee closed after the event (us) | Least distance from a rail (mV) |
|---|---|---|---|---|---|---|
| TRIM 16 to 15 at +4 mV | -0.3995 | 10 | 0.1468 | 114.9 | 0 | 795.6 |
| TRIM 31 to 0 at +4 mV | -11.64 | 17.77 | 3.535 | 178.8 | 224.8 | 786.8 |
| 50 mV for 100 us, then +4 mV | 8.221e-06 | 26.73 | 1594 | 19.8 | 0 | -171.6 |
| 200 mV for 100 us, then +4 mV | 3.95e-06 | 26.73 | 1594 | 34.12 | 0 | -170.5 |

At ss_cold:

| Case | Output change (%) | Back within 0.1% (us) | Largest period mean off the end level (mV) | Ground CM off VCMI, peak (mV) | Tee closed after the event (us) | Least distance from a rail (mV) |
|---|---|---|---|---|---|---|
| TRIM 16 to 15 at +4 mV | -0.3985 | 10 | 0.1741 | 146 | 0 | 751.8 |
| TRIM 31 to 0 at +4 mV | -11.63 | 16.55 | 3.505 | 212.4 | 148.7 | 744.6 |
| 50 mV for 100 us, then +4 mV | -1.61e-06 | 26.49 | 1551 | 24.85 | 0 | -344.9 |
| 200 mV for 100 us, then +4 mV | -2.308e-06 | 26.48 | 1551 | 31.24 | 0 | -342.8 |
