# Datasheet runs at tt

Typed by records/datasheet_runs.py from `make datasheet-runs JOBS=3` on Fri Dec 25 12:24:38 UTC 2026, from the commit 956209a.
Every run simulates ota_stage1 extracted, the rest schematic.
Offsets are signed, referred to the input through the mid-code gain as the offset bench does.

## Offset against the clock duty cycle

The duty cycle is the fraction of the period with CLK high (phase A). The slope is the
least-squares fit over the three points.

| Seed | 49 % (uV) | 50 % (uV) | 51 % (uV) | Slope (uV per %) | Ripple at 50 % (mV) | Ripple estimate (uV per %) |
|---|---|---|---|---|---|---|
| 1 | +7.42 | -1.17 | -9.84 | -8.63 | 39.3 | 7.82 |
| 2 | -12.28 | -1.70 | +9.01 | +10.65 | 48.9 | 9.74 |
| 3 | -2.95 | +1.93 | +6.85 | +4.90 | 22.6 | 4.50 |
| 4 | -19.37 | -10.08 | -0.70 | +9.34 | 43.4 | 8.65 |
| 5 | -12.38 | -5.67 | +1.12 | +6.75 | 31.6 | 6.30 |
| 6 | +11.65 | -1.86 | -15.50 | -13.57 | 62.6 | 12.48 |
| 7 | -2.86 | -7.40 | -12.00 | -4.57 | 21.5 | 4.28 |
| 8 | +3.47 | +8.53 | +13.65 | +5.09 | 23.6 | 4.70 |

The sensitivity is 8.48 uV per % of duty, rms over the 8 seeds, and -13.57 uV per %
at worst. Its sign follows each seed's own chopped offset. That offset leaves a square
wave on the outputs (the ripple), and 1 % more of one phase leaves 2 % of its half
amplitude in the mean. The estimate column is that, ripple/2 times 2 % over the mid-code
gain of 50.2, and it ignores the chopper spikes, which the peak-to-peak ripple includes.

Run: `signoff sim signoff/magpie.toml offset --corner tt --samples 8 --at duty=0.49,0.5,0.51 -j 3 --out build/datasheet/duty`.

## Offset against the clock edges

Both clocks get the same rise and fall time, and the half-level crossings stay where
they are. The run at 2 ns repeats the offset bench, and the second table compares the two.

| Seed | 1 ns (uV) | 2 ns (uV) | 5 ns (uV) | Slope (uV per ns) |
|---|---|---|---|---|
| 1 | -1.135 | -1.170 | -1.057 | +0.024 |
| 2 | -1.736 | -1.698 | -1.753 | -0.007 |
| 3 | +1.924 | +1.927 | +1.932 | +0.002 |
| 4 | -10.077 | -10.075 | -10.063 | +0.004 |
| 5 | -5.657 | -5.670 | -5.693 | -0.009 |
| 6 | -1.796 | -1.861 | -1.849 | -0.009 |
| 7 | -7.381 | -7.406 | -7.414 | -0.007 |
| 8 | +8.513 | +8.530 | +8.516 | -0.000 |

The sensitivity is 0.010 uV per ns, rms over the 8 seeds, and +0.024 uV per ns at worst.
The 2 ns runs differ from the offset bench by up to 0.005 uV, though they set the same
edges through alter, so that is the resolution of these figures.

| Seed | Offset bench at 2 ns (uV) | offset_edges at 2 ns (uV) |
|---|---|---|
| 1 | -1.1654 | -1.1696 |
| 2 | -1.7033 | -1.6979 |
| 3 | +1.9255 | +1.9265 |
| 4 | -10.0785 | -10.0750 |
| 5 | -5.6716 | -5.6696 |
| 6 | -1.8560 | -1.8612 |
| 7 | -7.4032 | -7.4064 |
| 8 | +8.5291 | +8.5304 |

Run: `signoff sim records/diagnostics.toml offset_edges --corner tt --samples 8 -j 3 --out build/datasheet/edges`.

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
| 350 ohm | 50.1548 | +0.0692 | +0.0720 | 0.0e+00 |
| 1 kohm | 50.1201 | +0.0000 | +0.0000 | 0.0e+00 |
| 3 kohm | 50.0126 | -0.2145 | -0.2208 | 4.2e-289 |
| 10 kohm | 49.6281 | -0.9816 | -0.9861 | 3.1e-87 |

At 10 kohm the run moves the gain by -0.982 % and the divider predicts -0.986 %.

Runs: `signoff sim signoff/magpie.toml fullscale --corner tt --samples 0 --at rarm=350,1k,3k,10k -j 3 --out build/datasheet/rarm` for the gains, and `signoff sim records/diagnostics.toml input_resistance gain_code noise_spectrum startup --corner tt --samples 0 -j 3 --out build/datasheet/single` for the input resistance
(benches/input_resistance.sp).

## Gain against trim code

The trim bench's measurement (+4 mV and -4 mV, 20 periods each, a gain fit) at each code, in
one ngspice run without mismatch. The ideal column scales the mid-code gain by
(235 + code)/(235 + 16).

| Code | Gain (V/V) | Ideal (V/V) | Difference (%) |
|---|---|---|---|
| 0 | 46.9290 | 46.9271 | +0.0041 |
| 4 | 47.7281 | 47.7259 | +0.0047 |
| 8 | 48.5218 | 48.5246 | -0.0057 |
| 12 | 49.3239 | 49.3234 | +0.0011 |
| 15 | 49.9217 | 49.9224 | -0.0014 |
| 16 | 50.1221 | 50.1221 | +0.0000 |
| 20 | 50.9195 | 50.9209 | -0.0027 |
| 24 | 51.7171 | 51.7197 | -0.0048 |
| 28 | 52.5146 | 52.5184 | -0.0072 |
| 31 | 53.1119 | 53.1175 | -0.0105 |

From code 0 to 31 the gain moves by 0.400 % per code on average.
The figures are in build/datasheet/gain_code.csv for doc/gain_code.png.

Run: `signoff sim records/diagnostics.toml input_resistance gain_code noise_spectrum startup --corner tt --samples 0 -j 3 --out build/datasheet/single` (benches/gain_code.py).

## Input-referred noise spectrum

A .noise estimate with the choppers held in phase A (the noise bench's fixture), 10 Hz to
1 MHz at 20 points per decade. The chopped noise is not simulated.

| Frequency | Noise (nV/rtHz) |
|---|---|
| 1 kHz | 94.41 |
| 100 kHz | 16.39 |

Run: `signoff sim records/diagnostics.toml input_resistance gain_code noise_spectrum startup --corner tt --samples 0 -j 3 --out build/datasheet/single` (benches/noise_spectrum.sp).

## Start-up

VDD ramps from 0 in 10 us with the clocks and +10 mV running (the startup bench).

| Figure | Value |
|---|---|
| Settled within 1 % and 20 mV of common mode | 36.7 us |
| Gain from the +10 mV and -10 mV plateaus | 50.1210 V/V |
| Virtual-ground difference on the +10 mV plateau | 0.0025 mV |

Run: `signoff sim records/diagnostics.toml input_resistance gain_code noise_spectrum startup --corner tt --samples 0 -j 3 --out build/datasheet/single`. The waveform is startup.txt in its run folder,
drawn in doc/startup.png.
