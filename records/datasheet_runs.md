# Datasheet runs at tt

Typed by records/datasheet_runs.py from `make datasheet-runs JOBS=8` on Sat Dec 26 15:12:00 UTC 2026, from the commit e6d0639.
Every run simulates ota_stage1 extracted, the rest schematic.
Offsets are signed, referred to the input through the mid-code gain as the offset bench does.

## Offset against the clock duty cycle

The duty cycle is the fraction of the period with CLK high (phase A). The slope is the
least-squares fit over the three points.

| Seed | 49 % (uV) | 50 % (uV) | 51 % (uV) | Slope (uV per %) | Ripple at 50 % (mV) | Ripple estimate (uV per %) |
|---|---|---|---|---|---|---|
| 1 | +9.44 | +1.34 | -6.87 | -8.16 | 37.8 | 7.52 |
| 2 | +4.95 | -0.78 | -6.59 | -5.77 | 26.9 | 5.35 |
| 3 | +5.06 | +4.05 | +3.03 | -1.02 | 4.9 | 0.98 |
| 4 | -1.25 | -1.11 | -0.98 | +0.14 | 0.7 | 0.14 |
| 5 | -6.57 | -2.11 | +2.43 | +4.50 | 21.1 | 4.20 |
| 6 | -6.10 | -0.09 | +6.03 | +6.07 | 28.6 | 5.70 |
| 7 | +3.04 | +2.05 | +1.03 | -1.01 | 4.8 | 0.95 |
| 8 | +8.99 | +0.24 | -8.60 | -8.80 | 42.0 | 8.36 |

The sensitivity is 5.44 uV per % of duty, rms over the 8 seeds, and -8.80 uV per %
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
| 1 | +1.328 | +1.337 | +1.365 | +0.009 |
| 2 | -0.784 | -0.786 | -0.801 | -0.004 |
| 3 | +4.064 | +4.045 | +4.037 | -0.006 |
| 4 | -1.123 | -1.116 | -1.115 | +0.002 |
| 5 | -2.087 | -2.107 | -2.125 | -0.009 |
| 6 | -0.086 | -0.072 | -0.116 | -0.009 |
| 7 | +2.046 | +2.042 | +2.063 | +0.005 |
| 8 | +0.229 | +0.233 | +0.227 | -0.001 |

The sensitivity is 0.006 uV per ns, rms over the 8 seeds, and -0.009 uV per ns at worst.
The 2 ns runs differ from the offset bench by up to 0.015 uV, though they set the same
edges through alter, so that is the resolution of these figures.

| Seed | Offset bench at 2 ns (uV) | offset_edges at 2 ns (uV) |
|---|---|---|
| 1 | +1.3410 | +1.3370 |
| 2 | -0.7808 | -0.7863 |
| 3 | +4.0495 | +4.0446 |
| 4 | -1.1129 | -1.1160 |
| 5 | -2.1082 | -2.1069 |
| 6 | -0.0869 | -0.0715 |
| 7 | +2.0454 | +2.0423 |
| 8 | +0.2373 | +0.2327 |

Run: `signoff sim records/diagnostics.toml offset_edges --corner tt --samples 8 -j 8 --out build/datasheet/edges`.

## Input resistance and the bridge arms

The differential input resistance comes from the mean input current of a chopping run
at 0 mV and at +10 mV: 902.7 kohm for a current step of 11.065 nA. A switched input capacitor of
5.02 pF per side at 100 kHz gives 1/(2 f Cin) = 996 kohm, and the run's
figure stands for 5.54 pF per side. The rest is the capacitance that CH1 switches
with Cin at CHP and CHN: the bottom plates, the switches and the wiring.

The bridge has four arms of rarm, so each input sees rarm/2 and the differential source is
rarm. The divider column is the 1 kohm gain scaled by (Rin + 1 kohm)/(Rin + rarm). The
settling column is exp(-T/2/tau) with tau = rarm/2 times Cin, the part of each half
period's charge that the source and Cin alone would leave undelivered.

| rarm | Gain (V/V) | Change from 1 kohm (%) | Divider (%) | Settling left |
|---|---|---|---|---|
| 350 ohm | 50.1568 | +0.0658 | +0.0720 | 0.0e+00 |
| 1 kohm | 50.1238 | +0.0000 | +0.0000 | 0.0e+00 |
| 3 kohm | 50.0152 | -0.2167 | -0.2208 | 4.2e-289 |
| 10 kohm | 49.6328 | -0.9796 | -0.9860 | 3.1e-87 |

At 10 kohm the run moves the gain by -0.980 % and the divider predicts -0.986 %.

Runs: `signoff sim signoff/magpie.toml fullscale --corner tt --samples 0 --at rarm=350,1k,3k,10k -j 8 --out build/datasheet/rarm` for the gains, and `signoff sim records/diagnostics.toml input_resistance gain_code noise_spectrum startup --corner tt --samples 0 -j 8 --out build/datasheet/single` for the input resistance
(benches/input_resistance.sp).

## Gain against trim code

The trim bench's measurement (+4 mV and -4 mV, 20 periods each, a gain fit) at each code, in
one ngspice run without mismatch. The ideal column scales the mid-code gain by
(235 + code)/(235 + 16).

| Code | Gain (V/V) | Ideal (V/V) | Difference (%) |
|---|---|---|---|
| 0 | 46.9342 | 46.9298 | +0.0093 |
| 4 | 47.7323 | 47.7286 | +0.0076 |
| 8 | 48.5304 | 48.5274 | +0.0061 |
| 12 | 49.3270 | 49.3262 | +0.0016 |
| 15 | 49.9248 | 49.9253 | -0.0011 |
| 16 | 50.1250 | 50.1250 | +0.0000 |
| 20 | 50.9224 | 50.9238 | -0.0027 |
| 24 | 51.7203 | 51.7226 | -0.0046 |
| 28 | 52.5176 | 52.5215 | -0.0073 |
| 31 | 53.1152 | 53.1206 | -0.0101 |

From code 0 to 31 the gain moves by 0.400 % per code on average.
The figures are in build/datasheet/gain_code.csv for doc/gain_code.png.

Run: `signoff sim records/diagnostics.toml input_resistance gain_code noise_spectrum startup --corner tt --samples 0 -j 8 --out build/datasheet/single` (benches/gain_code.py).

## Input-referred noise spectrum

A .noise estimate with the choppers held in phase A (the noise bench's fixture), 10 Hz to
1 MHz at 20 points per decade. The chopped noise is not simulated.

| Frequency | Noise (nV/rtHz) |
|---|---|
| 1 kHz | 94.66 |
| 100 kHz | 16.42 |

Run: `signoff sim records/diagnostics.toml input_resistance gain_code noise_spectrum startup --corner tt --samples 0 -j 8 --out build/datasheet/single` (benches/noise_spectrum.sp).

## Start-up

VDD ramps from 0 in 10 us with the clocks and +10 mV running (the startup bench).

| Figure | Value |
|---|---|
| Settled within 1 % and 20 mV of common mode | 31.5 us |
| Gain from the +10 mV and -10 mV plateaus | 50.1235 V/V |
| Virtual-ground difference on the +10 mV plateau | 0.0013 mV |

Run: `signoff sim records/diagnostics.toml input_resistance gain_code noise_spectrum startup --corner tt --samples 0 -j 8 --out build/datasheet/single`. The waveform is startup.txt in its run folder,
drawn in doc/startup.png.
