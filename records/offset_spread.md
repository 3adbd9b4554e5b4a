# Offset spread at tt

Typed by records/offset_spread.py from `make offset-spread` on the commit 7dbd2f6 with uncommitted changes. The offset runs
simulate the schematic with the extracted ota_stage1, as every bench of the macro does.

| Figure | Value |
|---|---|
| Seeds | 200 |
| Mean | -0.09 uV |
| Sigma | 2.83 uV (target at most 15 uV, met) |
| Worst | -9.65 uV |
| Seeds above 60 uV | 0 |
| Limit over sigma | 21.19 |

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
| 1 | 1.56 | 2.89e-05 | 230 | -12.1 | -1.01e+03 | 1.24 | -13.2 | 0.0214 | 0.00569 | -3.95 | -2.53 |
| 2 | 1.56 | -0.000429 | 230 | -12.3 | -1.01e+03 | 1.22 | -13.1 | 0.0209 | 0.0052 | 3.75 | 2.4 |
| 3 | 1.56 | -1.16e-05 | 230 | -12.4 | -1.01e+03 | 1.22 | -13.3 | 0.0218 | 0.00592 | 0.415 | 0.266 |
| 4 | 1.56 | 0.000463 | 230 | -11.7 | -1.01e+03 | 1.17 | -13.2 | 0.0219 | 0.0063 | -1.42 | -0.905 |
| 5 | 1.56 | -0.000504 | 228 | -11.7 | -1.01e+03 | 1.13 | -13.1 | 0.021 | 0.00543 | 2.45 | 1.57 |
| 6 | 1.56 | -3e-05 | 230 | -12 | -1.01e+03 | 1.16 | -13.1 | 0.0214 | 0.00564 | -3.13 | -2 |
| 7 | 1.56 | -1.18e-05 | 228 | -12.2 | -1.01e+03 | 1.15 | -12.9 | 0.0208 | 0.00561 | -2.89 | -1.85 |
| 8 | 1.56 | -0.000117 | 229 | -11.9 | -1.01e+03 | 1.17 | -13.3 | 0.0216 | 0.00571 | 0.265 | 0.17 |
