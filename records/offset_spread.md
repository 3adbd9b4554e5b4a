# Offset spread at tt

Typed by records/offset_spread.py from `make offset-spread` on the commit e27cc7f. The offset runs
simulate the schematic with the extracted ota_stage1, as every bench of the macro does.

| Figure | Value |
|---|---|
| Seeds | 200 |
| Mean | 0.14 uV |
| Sigma | 3.15 uV (target at most 15 uV, met) |
| Worst | -9.01 uV |
| Seeds above 60 uV | 0 |
| Limit over sigma | 19.06 |

## Split of the eight locked seeds

Figures of the split bench at tt, on the schematic, because it reads devices by name.
The schematic draws its own mismatch sample, so these seeds are not those of the offset
runs above. static_uv is the seed's static unchopped offset at the input (half the
difference of the held-phase operating points in phase A and phase B), and static_vg_uv
the same at the virtual grounds. Each shift_GROUP_uv is the virtual-ground shift, in uV,
for a 1 mV gate step on one device of that group with the choppers held. noise_gain is
the factor from the virtual grounds to the input.

| Seed | noise_gain | shift_cmfb1_uv | shift_folding_uv | shift_pair_cascode_uv | shift_pair_uv | shift_pfet_cascode_uv | shift_sink_uv | shift_stage2_uv | shift_switch_uv | static_uv | static_vg_uv |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 1.57 | -3.6e-05 | 231 | -12.1 | -1.01e+03 | 1.24 | -13.2 | 0.0214 | 0.00556 | 1.27 | 0.807 |
| 2 | 1.57 | 0.000388 | 231 | -12.3 | -1.01e+03 | 1.21 | -13.1 | 0.0216 | 0.0058 | -1.2 | -0.766 |
| 3 | 1.57 | -1.44e-05 | 230 | -12.3 | -1.01e+03 | 1.2 | -13.2 | 0.0215 | 0.00574 | 2.82 | 1.79 |
| 4 | 1.57 | 0.000463 | 229 | -11.7 | -1.01e+03 | 1.19 | -13.3 | 0.0226 | 0.00649 | -4.54 | -2.89 |
| 5 | 1.57 | 5.59e-05 | 227 | -11.7 | -1.01e+03 | 1.13 | -13.1 | 0.0214 | 0.00598 | 3.59 | 2.29 |
| 6 | 1.57 | -5.81e-05 | 230 | -12 | -1.01e+03 | 1.16 | -13 | 0.0209 | 0.00551 | -1.58 | -1 |
| 7 | 1.57 | 0.000264 | 227 | -12.2 | -1.01e+03 | 1.15 | -12.8 | 0.0211 | 0.00593 | -4.07 | -2.59 |
| 8 | 1.57 | -5.47e-06 | 229 | -11.9 | -1.01e+03 | 1.18 | -13.2 | 0.0216 | 0.00581 | 1.05 | 0.669 |
