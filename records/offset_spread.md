# Offset spread at tt

Typed by records/offset_spread.py from `make offset-spread` on the commit 1123ee6. The offset runs
simulate the schematic with the extracted ota_stage1, as every bench of the macro does.

| Figure | Value |
|---|---|
| Seeds | 200 |
| Mean | 0.00 uV |
| Sigma | 6.78 uV (target at most 15 uV, met) |
| Worst | -22.98 uV |
| Seeds above 60 uV | 0 |
| Limit over sigma | 8.85 |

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
| 1 | 1.56 | 4.48e-08 | 239 | -11.7 | -1.01e+03 | 1.34 | -25.2 | 0.0616 | 0.0106 | 6.11 | 3.91 |
| 2 | 1.56 | 4.21e-05 | 235 | -12 | -1.01e+03 | 1.12 | -21.4 | 0.0478 | 0.00694 | -2.02 | -1.29 |
| 3 | 1.56 | -7.15e-05 | 237 | -11.7 | -1.01e+03 | 1.23 | -24.7 | 0.0599 | 0.0103 | 4.79 | 3.06 |
| 4 | 1.56 | -0.000255 | 238 | -11.6 | -1.01e+03 | 1.3 | -26.6 | 0.0699 | 0.013 | -0.736 | -0.471 |
| 5 | 1.56 | -0.000233 | 231 | -11.4 | -1.01e+03 | 1.12 | -24.1 | 0.0604 | 0.0114 | -1.09 | -0.699 |
| 6 | 1.56 | 0.000223 | 235 | -11.6 | -1.01e+03 | 1.11 | -23.2 | 0.0551 | 0.00903 | 7.29 | 4.67 |
| 7 | 1.56 | -6.6e-05 | 228 | -12 | -1.01e+03 | 0.983 | -19.3 | 0.0428 | 0.00662 | 13 | 8.33 |
| 8 | 1.56 | -0.000152 | 237 | -11.7 | -1.01e+03 | 1.2 | -25.4 | 0.0636 | 0.0113 | 2.56 | 1.64 |
