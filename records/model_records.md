# Model records at tt

Typed by records/model_records.py from `make model-records` on the commit 280dab3, with the parameters that the model bench wrote in build/model_run/spec/model/tt/model_params.txt. Every figure here is a model figure: the real-number model in Icarus run with those parameters.

## Parameters

| Parameter | Value |
|---|---|
| Network, each side | 235 + 1 + 2 + 4 + 8 + 16 units in, 5 back, unit 19.84 fF |
| cp | 2.904 pF |
| a0 | 118.3 dB |
| settle | 0.1333 % |
| bw | 91.7 kHz |
| vos | 0.003461 uV |
| en_floor | 16.39 nV/rtHz |
| en_flicker at 100 Hz | 6.371 nV/rtHz |
| Gain at code 16 | 50.128 |

## Output spectrum

The model runs 1 s at code 16 with the bridge balanced, a step of 0.5 us and noise seed 1. The first 10 ms are left out, and the density is a Hann-windowed average of segments of 524288 points (3.81 Hz bins). doc/model_spectrum.png shows it.

| Figure | Value |
|---|---|
| Input-referred noise, 10 Hz to 1000 Hz | 0.537 uV rms |
| Mean output over whole periods, referred to the input | -0.0217 uV |

The amplitude of a harmonic in the record also holds the noise in a band of 1.01 Hz about it, which the last column gives from the density beside the line. A line below its noise reads mostly noise.

| Clock harmonic | Amplitude in the parameters | Amplitude in the record | Noise in that band |
|---|---|---|---|
| 1 | 4.4 uV | 4.37 uV | 0.797 uV |
| 2 | 0.156 uV | 0.559 uV | 0.495 uV |
| 3 | 0.654 uV | 0.976 uV | 0.356 uV |
| 4 | 0.0721 uV | 0.282 uV | 0.28 uV |
| 5 | 0.259 uV | 0.499 uV | 0.235 uV |
| 6 | 0.0451 uV | 0.108 uV | 0.207 uV |
| 7 | 0.145 uV | 0.471 uV | 0.188 uV |
| 8 | 0.0328 uV | 0.236 uV | 0.176 uV |
| 9 | 0.0975 uV | 0.0885 uV | 0.169 uV |

## Trim over 500 draws of the capacitor mismatch

A block simulation of 300 units of cap_mim_m3_1 (W = 3, L = 3, the netlist's unit) with the kit's mismatch switched on after the tt header reads a mean of 19.85 fF and a sigma of 0.152 %. Each draw gives every unit of both sides its own value with that sigma about the parameters' unit, then runs the trim procedure on the model: the gain at code 16, the code chosen from it, and the gain at that code. The draws run at a step of 100 ns with noise seed equal to the draw number.

| Residual gain error | Value |
|---|---|
| Mean | -0.0989 % |
| Sigma | 0.1035 % |
| Worst | -0.1998 % |
| Draws beyond 0.25 % | 0 |

| Code | Draws |
|---|---|
| 15 | 445 |
| 16 | 55 |

No draw is beyond 0.25 %.

Draws 1 to 5 were run again without noise, at 100 ns and at the bench's step of 10 ns. Every run chose the same code as the draw. The step moves their residuals by at most 1.4e-09 % and the noise by at most 0.023 %.

The 1 s record took 124 s of CPU and the draws 530 s, on 2 jobs.
