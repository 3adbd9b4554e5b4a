# magpie-bridge

magpie-bridge is a chopper-stabilised, capacitively coupled instrumentation amplifier (CCIA)
for the bridge-sensor channel of an industrial pressure transmitter. It is a SKY130 hard
macro with a gain of 50, a 5-bit production gain trim and a chopped noise floor below
20 nV/rtHz. The bridge signal is chopped at the input, coupled through the input capacitors
onto the virtual grounds of a two-stage OTA, demodulated inside the first stage at its
folding nodes, and fed back through chopped 100 fF capacitors. The gain is the ratio of the
input to the feedback capacitance, so it is set by MIM matching and trimmed with TRIM[4:0].

Every analog block is drawn at transistor level in xschem with the kit's devices, and the
two levels above them (`ota`, `magpie_ccia`) are hand-written SPICE. ota_stage1 is also
drawn in Magic, but the macro's benches still simulate its schematic, so every figure in
the table of results comes from the schematic.

## Block diagram

```
             CH1              Cin (235 + code units)         OTA                          load
 VINP ─500Ω─┬─[4 lvt TG]─ CHP ──||──┬── VGP ──┐  stage 1: folded cascode      stage 2:   ┌─ VOUTP ─ 2 pF
 VINN ─500Ω─┘            CHN ──||──┼── VGN ──┼─► CH2 at the folding nodes ─► Miller CS ─┤
                                    │         │   CMFB1                      CMFB2      └─ VOUTN ─ 2 pF
                    input_bias ─────┘         │                                              │
                    (pseudo-resistors to VCMI,└──||── FBP/FBN ──[4 lvt TG] CH3 ◄─────────────┘
                     power-up pulse)             Cfb = 5 units
```

CH1 and CH2 pass straight while CLK is high (phase A) and CH3 crosses, because the path
from VGP to VOUTP is non-inverting. In phase B all three swap. `bias` makes every bias from
IREF with mirrors built of unit fingers, and a resistor divider gives VCM (VDD/2) and VCMI
(0.6 VDD).

| Pin | Direction | Description |
|---|---|---|
| VINP, VINN | in | Bridge outputs, up to ±10 mV differential at 0.9 V common mode |
| VOUTP, VOUTN | out | Outputs at VDD/2 common mode, 2 pF ADC load each |
| CLK, CLKB | in | 100 kHz chopper clock and its complement |
| IREF | in | 10 uA bias current, sunk by the macro |
| TRIM4 ... TRIM0 | in | Static gain-trim code, TRIM4 is the MSB |
| VDD, VSS | supply | 1.71 V to 1.89 V, -40 C to 85 C |

The SPICE port order of `magpie_ccia` is
`VINP VINN VOUTP VOUTN CLK CLKB IREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS`.

## Results

Each row is judged by `signoff` at the corners of signoff/magpie.limits.toml (tt, ss_cold,
ss_hot, ff_cold, ff_hot), with 8 fixed mismatch seeds where the row says so. The value is
the worst over those runs. Rows after `model_gain` are the project's own, kept from the
design review. The last three are the power-up cases C1 and C2 of the review, which are
not fixed yet and stand in signoff/pending with their figures.

<!-- results: begin -->
Typed by tools/results_table.py from the table of signoff run signoff/magpie.toml (signoff 1.6c), 2026-12-25, on the tree of the commit that adds this table.

| Row | Limit | Value | Corner | View | Status |
|---|---|---|---|---|---|
| function_typical | at least 49.2, at most 51.2 V/V | 50.106 V/V | tt | schematic | met on the schematic |
| function_corners | at least 47.7, at most 52.7 V/V | 50.083 V/V | ss_hot | schematic | met on the schematic |
| gain_error_trimmed | at most 0.25 % | 0.1752 % | tt sample 1 | schematic | met on the schematic |
| gain_error_corners | at most 1.5 % | 0.1901 % | tt | schematic | met on the schematic |
| offset | at most 60 uV | 55.501 uV | ff_hot sample 8 | schematic | met on the schematic |
| offset_stretch | at most 15 uV | 55.501 uV | ff_hot sample 8 | schematic | missed on the schematic (stretch) |
| noise | at most 20 nV/rtHz | 18.957 nV/rtHz | ff_hot | schematic | met on the schematic |
| noise_stretch | at most 12 nV/rtHz | 18.957 nV/rtHz | ff_hot | schematic | missed on the schematic (stretch) |
| supply_current | at most 270 uA | 255.82 uA | tt | schematic | met on the schematic |
| pm_signal | at least 50 deg | 90.606 deg | ff_hot | schematic | met on the schematic |
| pm_cmfb1 | at least 50 deg | 65.847 deg | ff_hot | schematic | met on the schematic |
| pm_cmfb2 | at least 50 deg | 78.799 deg | ss_cold | schematic | met on the schematic |
| bandwidth | at least 10 kHz | 52.659 kHz | ss_hot | schematic | met on the schematic |
| startup | at most 1000 us | 27.818 us | ss_hot | schematic | met on the schematic |
| model_gain | at most 0.3 % | not measured | - | none | not measured |
| ch1_resistance | at most 300 ohm | 148.66 ohm | ss_cold | schematic | met on the schematic |
| chopper_settling | at most 0.2 % | 0.18474 % | ss_cold | schematic | met on the schematic |
| ch1_phase | at least 1 flag | 1 flag | tt | schematic | met on the schematic |
| ch3_phase | at least 1 flag | 1 flag | tt | schematic | met on the schematic |
| powerup_pulse | at least 100, at most 600 us | 152.73 us | ff_cold | schematic | met on the schematic |
| powerup_release | at most 0.5 mV | 0 mV | tt | schematic | met on the schematic |
| folding_headroom | at least 350 mV | 519.67 mV | ff_cold | schematic | met on the schematic |
| cascode_headroom | at least 200 mV | 368.05 mV | ss_hot | schematic | met on the schematic |
| sink_headroom | at least 300 mV | 649.29 mV | ff_hot | schematic | met on the schematic |
| tail_headroom | at least 150 mV | 351.38 mV | ss_cold | schematic | met on the schematic |
| open_loop_gain | at least 90 dB | 94.529 dB | ss_hot | schematic | met on the schematic |
| slow_ramp_vg_cm | at most 20 mV | 795.26 mV | ss_cold | schematic | missed on the schematic |
| slow_ramp_vg_diff | at most 0.5 mV | 15.716 mV | ss_cold | schematic | missed on the schematic |
| late_clock_vg | at most 0.5 mV | 1.5124 mV | ff_hot | schematic | missed on the schematic |
<!-- results: end -->

The stretch rows are missed: 12 nV/rtHz of noise is probably out of reach with an nfet_01v8
pair, whose 1/f noise alone is 12.8 nV/rtHz at tt after the noise gain (pair_1f_nv of the
noise bench in the same run). The offset in that run came mostly from the unchopped pfet
cascodes, whose mismatch stepped the folding nodes at every CH2 edge and reached the
virtual grounds through the pair's gate-drain overlap (Design failures, "Offset of the
unchopped cascodes"). Since then the pair has nfet cascodes before CH2. The model row is
not measured, because the model is not built yet. The whole list of what is still open is
signoff/pending.

## Layout of ota_stage1

ota_stage1 is drawn by layout/ota_stage1.tcl, a Magic script that places the kit's own
device generators and joins their terminals with straight wires. `make layout` writes
build/layout/ota_stage1.gds, and layout/ota_stage1.png shows the cell. Each group is one
row of unit cells with a dummy at each end, inside its own guard ring: a p-tap ring round
the nfets and an n-well tie round the pfets. The device stripes are metal1, each row's
buses run across it in metal2, and vertical metal3 tracks on both sides join the rows. The
left tracks mirror the right ones (VGP and VGN, DP and DN, FP and FN, CP and CN, O1P and
O1N), so both halves see the same neighbours. The clock inverters sit right above the CH2
switches, so the clock tracks are short, stay in the middle, far from the input pair, and
cross no other row. In the switch row the FP and FN buses share one height, mirrored about
the centre, and GA and GB each have a mirrored pair of tracks.

| Group, bottom to top | Devices | Unit | Order |
|---|---|---|---|
| tail | M3 | 8 fingers of 5/1 | two units |
| input pair | M1 (A), M2 (B) | 5 fingers of 20/0.5 | ABBA five times |
| pair cascodes | M18 (A), M19 (B) | 5 fingers of 20/0.5 | ABBAABBAAB |
| folding sources | M4 (A), M5 (B) | 3 fingers of 3/3 | ABBA three times |
| CH2 switches | M6 to M9 | 4 fingers of 4/0.35 | M6 M8 M9 M7, mirrored about the centre |
| clock inverters | M10 to M13 | one finger | two rows, GA inverter left, GB right |
| cascodes | M14 (A), M15 (B) | 2 fingers of 10/8 | two rows, ABBAABBA under BAABBAAB |
| sinks | M16, M17 upper, M20, M21 lower | 20/20 | M16 M21 M17 M20 |

The units, their order and the track lists are parameters at the top of the script. The
pair cascodes have five units each, so their row cannot be a true common centroid, and its
two centroids are 0.2 units apart.

signoff/ota_stage1.toml judges the drawn cell alone: DRC, LVS and one row, the
differential charge that one CH2 clock edge leaves on VGP and VGN (benches/ch2_charge.sp).
The bench drives the whole OTA with its bias and both CMFB loops, loads each virtual ground
with 5.1 pF to a node held at VCMI, and switches CLK and CLKB with 2 ns edges through
50 ohm. It also prints the peak step of FP after an edge and the time it takes to settle
within 1% of it, and these two are not judged. The planted fault
tests/faults/ch2_clock_by_vgp.patch moves the CLK pin to the bottom edge beside the inputs,
so the CLK track runs down next to the VGP track.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| ch2_charge, at most 0.1 fC | 1.7e-9 fC | 3.6e-9 fC | 4.6e-9 fC |
| ch2_charge with the fault | 2.81 fC | 2.63 fC | 2.97 fC |
| fold_peak_mv | 9.9 mV | 5.5 mV | 12.9 mV |
| fold_settle_ns | 2.3 ns | 16.0 ns | 2.2 ns |

Every figure above comes from the extracted layout in `signoff run
signoff/ota_stage1.toml`, which ends in SIGNOFF PASS with zero DRC errors, LVS matched and
an area of 29,352 um2 (187.5 by 156.5 um). The macro's configuration does not use the
layout yet, because the noise bench reads the input pair's noise by device name and the
extracted netlist renumbers its devices.

## Running it

Two commands do all the set-up on a fresh machine of this kind (ngspice, xschem and
signoff are part of it). The first builds the netlists and runs the macro at tt with
+10 mV and then -10 mV through the bench bridge, and prints `gain = 50.106` (the
function_typical figure of the run above):

```
make demo
```

The second installs what the tests need, builds everything from source, runs the unit
tests of the measurement code, runs `signoff run` on every configuration in signoff/ and
prints signoff/pending:

```
.ci/run
```

It fails when a test fails or a verdict is SIGNOFF FAIL or SIGNOFF ERROR. The whole
sign-off run of the table above took about 2.5 minutes on 8 cores.

## Sign-off

The project needs `signoff`, the sign-off command of this machine (`signoff help`). Only a
last line of SIGNOFF PASS is signed off. The run above ends in SIGNOFF OPEN: every locked
row that has its bench is met, and what remains (the model, the layout of ota_stage1, two
planted faults, the two power-up cases, make trim, the datasheet and the run at the
crossings of the ranges) is listed in signoff/pending.

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | Leaf cells, xschem schematics and symbols |
| layout/ | Magic script of the ota_stage1 layout, and its picture |
| spice/ | `ota` and `magpie_ccia`, hand-written SPICE |
| benches/ | ngspice decks, the bench fixtures and the Python trim and start-up measurements |
| magpie/ | Measurement code: records, period averages, gain fit, code choice, settling, loop figures |
| tests/ | pytest tests, their inputs in tests/cases/, and planted faults in tests/faults/ |
| tools/ | Generators: the capacitor network schematic and the table above |
| signoff/ | Locked limits, the configuration and the pending list |
| doc/ | Design review and design failures |
