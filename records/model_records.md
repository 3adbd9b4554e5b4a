# Model records

Typed by records/model_records.py from `make model-records` on the commit 961dacc, with the parameters that the model bench wrote in model_params.txt at tt, ss_cold and ff_hot under build/model_run. Every figure here is a model figure: the real-number model in Icarus run with those parameters.

## Parameter file

The same target wrote model/magpie_ccia_params.svh from those runs, with the figures of every corner. The gains below are the capacitor ratio of each code times (1 - 1/(A0·β) - settle), averaged over the two sides, as the model computes them.

| Corner | Gain at code 0 | Gain at code 15 | Gain at code 16 | Gain at code 31 | a0 | bw | vos | en_floor | vcm |
|---|---|---|---|---|---|---|---|---|---|
| tt | 46.935 | 49.930 | 50.130 | 53.126 | 123.2 dB | 97.83 kHz | 0.003469 uV | 16.42 nV/rtHz | 900 mV |
| ss_cold | 46.911 | 49.905 | 50.105 | 53.099 | 124.9 dB | 103.1 kHz | 0.004846 uV | 14.35 nV/rtHz | 855 mV |
| ff_hot | 46.944 | 49.940 | 50.140 | 53.136 | 120 dB | 92.49 kHz | 0.003351 uV | 19.02 nV/rtHz | 945 mV |

## Parameters at tt

The spectrum and the trim draws below run at tt.

| Parameter | Value |
|---|---|
| Network, each side | 235 + 1 + 2 + 4 + 8 + 16 units in, 5 back, unit 19.84 fF |
| cp | 2.961 pF |
| a0 | 123.2 dB |
| settle | 0.1333 % |
| bw | 97.83 kHz |
| vos | 0.003469 uV |
| en_floor | 16.42 nV/rtHz |
| en_flicker at 100 Hz | 2.314 nV/rtHz |
| Gain at code 16 | 50.13 |

## Output spectrum

The model runs 1 s at code 16 with the bridge balanced, a step of 0.5 us and noise seed 1. The first 10 ms are left out, and the density is a Hann-windowed average of segments of 524288 points (3.81 Hz bins). doc/model_spectrum.png shows it.

| Figure | Value |
|---|---|
| Input-referred noise, 10 Hz to 1000 Hz | 0.52 uV rms |
| Mean output over whole periods, referred to the input | 0.00338 uV |

The amplitude of a harmonic in the record also holds the noise in a band of 1.01 Hz about it, which the last column gives from the density beside the line. A line below its noise reads mostly noise.

| Clock harmonic | Amplitude in the parameters | Amplitude in the record | Noise in that band |
|---|---|---|---|
| 1 | 4.96 uV | 4.91 uV | 0.826 uV |
| 2 | 0.168 uV | 0.606 uV | 0.523 uV |
| 3 | 0.742 uV | 0.991 uV | 0.379 uV |
| 4 | 0.075 uV | 0.289 uV | 0.298 uV |
| 5 | 0.282 uV | 0.54 uV | 0.251 uV |
| 6 | 0.0431 uV | 0.108 uV | 0.221 uV |
| 7 | 0.151 uV | 0.446 uV | 0.201 uV |
| 8 | 0.0296 uV | 0.241 uV | 0.188 uV |
| 9 | 0.0967 uV | 0.181 uV | 0.181 uV |

## Trim over 500 draws of the capacitor mismatch

A block simulation of 300 units of cap_mim_m3_1 (W = 3, L = 3, the netlist's unit) with the kit's mismatch switched on after the tt header reads a mean of 19.85 fF and a sigma of 0.152 %. Each draw gives every unit of both sides its own value with that sigma about the parameters' unit, then runs the trim procedure on the model: the gain at code 16, the code chosen from it, and the gain at that code. The draws run at a step of 100 ns with noise seed equal to the draw number.

| Residual gain error | Value |
|---|---|
| Mean | -0.1009 % |
| Sigma | 0.0972 % |
| Worst | -0.1996 % |
| Draws beyond 0.25 % | 0 |

| Code | Draws |
|---|---|
| 15 | 453 |
| 16 | 47 |

No draw is beyond 0.25 %.

Draws 1 to 5 were run again without noise, at 100 ns and at the bench's step of 10 ns. Every run chose the same code as the draw. The step moves their residuals by at most 1.4e-09 % and the noise by at most 0.022 %.

The 1 s record took 125 s of CPU and the draws 487 s, on 3 jobs.
