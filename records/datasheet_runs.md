# Datasheet runs at tt

Typed by records/datasheet_runs.py from `make datasheet-runs JOBS=8` on Fri Dec 25 17:26:00 UTC 2026, from the commit 7dbd2f6 with uncommitted changes.
Every run simulates ota_stage1 extracted, the rest schematic.
Offsets are signed, referred to the input through the mid-code gain as the offset bench does.

## Offset against the clock duty cycle

The duty cycle is the fraction of the period with CLK high (phase A). The slope is the
least-squares fit over the three points.

| Seed | 49 % (uV) | 50 % (uV) | 51 % (uV) | Slope (uV per %) | Ripple at 50 % (mV) | Ripple estimate (uV per %) |
|---|---|---|---|---|---|---|
| 1 | +19.00 | +3.07 | -13.04 | -16.02 | 74.4 | 14.82 |
| 2 | -6.67 | -2.16 | +2.40 | +4.53 | 21.1 | 4.20 |
| 3 | -0.19 | -0.98 | -1.78 | -0.80 | 4.0 | 0.79 |
| 4 | -3.31 | -0.70 | +1.93 | +2.62 | 12.2 | 2.42 |
| 5 | -14.15 | -3.13 | +8.02 | +11.09 | 52.3 | 10.42 |
| 6 | -1.08 | +0.53 | +2.16 | +1.62 | 7.7 | 1.54 |
| 7 | -0.17 | -3.54 | -6.94 | -3.39 | 15.9 | 3.18 |
| 8 | -12.93 | -1.28 | +10.52 | +11.72 | 54.9 | 10.93 |

The sensitivity is 8.36 uV per % of duty, rms over the 8 seeds, and -16.02 uV per %
at worst. Its sign follows each seed's own chopped offset. That offset leaves a square
wave on the outputs (the ripple), and 1 % more of one phase leaves 2 % of its half
amplitude in the mean. The estimate column is that, ripple/2 times 2 % over the mid-code
gain of 50.2, and it ignores the chopper spikes, which the peak-to-peak ripple includes.

Run: `signoff sim signoff/magpie.toml offset --corner tt --samples 8 --at duty=0.49,0.5,0.51 -j 8 --out build/datasheet/duty`.

## Offset against the clock edges

Both clocks get the same rise and fall time, and the half-level crossings stay where
they are. The run at 2 ns repeats the offset bench, and the second table compares the two.

| Seed | 1 ns (uV) | 2 ns (uV) | 5 ns (uV) | Slope (uV per ns) |
|---|---|---|---|---|
| 1 | +3.053 | +3.053 | +3.078 | +0.007 |
| 2 | -2.178 | -2.157 | -2.181 | -0.002 |
| 3 | -0.952 | -0.979 | -0.989 | -0.008 |
| 4 | -0.713 | -0.703 | -0.711 | -0.000 |
| 5 | -3.117 | -3.127 | -3.117 | +0.001 |
| 6 | +0.550 | +0.530 | +0.528 | -0.005 |
| 7 | -3.512 | -3.542 | -3.554 | -0.009 |
| 8 | -1.283 | -1.266 | -1.236 | +0.011 |

The sensitivity is 0.007 uV per ns, rms over the 8 seeds, and +0.011 uV per ns at worst.
The 2 ns runs differ from the offset bench by up to 0.013 uV, though they set the same
edges through alter, so that is the resolution of these figures.

| Seed | Offset bench at 2 ns (uV) | offset_edges at 2 ns (uV) |
|---|---|---|
| 1 | +3.0665 | +3.0534 |
| 2 | -2.1595 | -2.1574 |
| 3 | -0.9771 | -0.9789 |
| 4 | -0.7027 | -0.7033 |
| 5 | -3.1344 | -3.1271 |
| 6 | +0.5271 | +0.5304 |
| 7 | -3.5377 | -3.5422 |
| 8 | -1.2769 | -1.2656 |

Run: `signoff sim records/diagnostics.toml offset_edges --corner tt --samples 8 -j 8 --out build/datasheet/edges`.

## Input resistance and the bridge arms

The differential input resistance comes from the mean input current of a chopping run
at 0 mV and at +10 mV: 902.7 kohm for a current step of 11.066 nA. A switched input capacitor of
5.02 pF per side at 100 kHz gives 1/(2 f Cin) = 996 kohm, and the run's
figure stands for 5.54 pF per side. The rest is the capacitance that CH1 switches
with Cin at CHP and CHN: the bottom plates, the switches and the wiring.

The bridge has four arms of rarm, so each input sees rarm/2 and the differential source is
rarm. The divider column is the 1 kohm gain scaled by (Rin + 1 kohm)/(Rin + rarm). The
settling column is exp(-T/2/tau) with tau = rarm/2 times Cin, the part of each half
period's charge that the source and Cin alone would leave undelivered.

| rarm | Gain (V/V) | Change from 1 kohm (%) | Divider (%) | Settling left |
|---|---|---|---|---|
| 350 ohm | 50.1566 | +0.0668 | +0.0720 | 0.0e+00 |
| 1 kohm | 50.1231 | +0.0000 | +0.0000 | 0.0e+00 |
| 3 kohm | 50.0122 | -0.2213 | -0.2208 | 4.2e-289 |
| 10 kohm | 49.6318 | -0.9802 | -0.9861 | 3.1e-87 |

At 10 kohm the run moves the gain by -0.980 % and the divider predicts -0.986 %.

Runs: `signoff sim signoff/magpie.toml fullscale --corner tt --samples 0 --at rarm=350,1k,3k,10k -j 8 --out build/datasheet/rarm` for the gains, and `signoff sim records/diagnostics.toml input_resistance gain_code noise_spectrum startup --corner tt --samples 0 -j 8 --out build/datasheet/single` for the input resistance
(benches/input_resistance.sp).

## Gain against trim code

The trim bench's measurement (+4 mV and -4 mV, 20 periods each, a gain fit) at each code, in
one ngspice run without mismatch. The ideal column scales the mid-code gain by
(235 + code)/(235 + 16).

| Code | Gain (V/V) | Ideal (V/V) | Difference (%) |
|---|---|---|---|
| 0 | 46.9320 | 46.9293 | +0.0058 |
| 4 | 47.7295 | 47.7281 | +0.0030 |
| 8 | 48.5277 | 48.5269 | +0.0017 |
| 12 | 49.3261 | 49.3257 | +0.0009 |
| 15 | 49.9239 | 49.9248 | -0.0016 |
| 16 | 50.1245 | 50.1245 | +0.0000 |
| 20 | 50.9219 | 50.9233 | -0.0026 |
| 24 | 51.7194 | 51.7221 | -0.0051 |
| 28 | 52.5168 | 52.5209 | -0.0078 |
| 31 | 53.1142 | 53.1200 | -0.0108 |

From code 0 to 31 the gain moves by 0.400 % per code on average.
The figures are in build/datasheet/gain_code.csv for doc/gain_code.png.

Run: `signoff sim records/diagnostics.toml input_resistance gain_code noise_spectrum startup --corner tt --samples 0 -j 8 --out build/datasheet/single` (benches/gain_code.py).

## Input-referred noise spectrum

A .noise estimate with the choppers held in phase A (the noise bench's fixture), 10 Hz to
1 MHz at 20 points per decade. The chopped noise is not simulated.

| Frequency | Noise (nV/rtHz) |
|---|---|
| 1 kHz | 94.24 |
| 100 kHz | 16.35 |

Run: `signoff sim records/diagnostics.toml input_resistance gain_code noise_spectrum startup --corner tt --samples 0 -j 8 --out build/datasheet/single` (benches/noise_spectrum.sp).

## Start-up

VDD ramps from 0 in 10 us with the clocks and +10 mV running (the startup bench).

| Figure | Value |
|---|---|
| Settled within 1 % and 20 mV of common mode | 31.3 us |
| Gain from the +10 mV and -10 mV plateaus | 50.1232 V/V |
| Virtual-ground difference on the +10 mV plateau | 0.0000 mV |

Run: `signoff sim records/diagnostics.toml input_resistance gain_code noise_spectrum startup --corner tt --samples 0 -j 8 --out build/datasheet/single`. The waveform is startup.txt in its run folder,
drawn in doc/startup.png.
