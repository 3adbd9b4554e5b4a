# magpie-bridge

magpie-bridge is a chopper-stabilised, capacitively coupled instrumentation amplifier (CCIA)
for the bridge-sensor channel of an industrial pressure transmitter. It is a SKY130 hard
macro with a gain of 50, a 5-bit production gain trim and a chopped noise floor below
20 nV/rtHz. The bridge signal is chopped at the input, coupled through the input capacitors
onto the virtual grounds of a two-stage OTA, demodulated inside the first stage at its
folding nodes, and fed back through chopped 100 fF capacitors. The gain is the ratio of the
input to the feedback capacitance, so it is set by MIM matching and trimmed with TRIM[4:0].

Every analog block is drawn at transistor level in xschem with the kit's devices, and the
two levels above them (`ota`, `magpie_ccia`) are hand-written SPICE. The first stage,
ota_stage1, is also drawn in Magic, and every bench of the macro simulates its extracted
netlist together with the schematics of the other eight cells. The View column of the
table of results says which view each figure comes from.

The datasheet for the engineer who places the macro on a chip is doc/datasheet.md: pins,
operating conditions, the trim procedure, every row with its source, the main curves and
the area.

## Block diagram

```
             CH1              Cin (235 + code units)         OTA                          load
 VINP ─500Ω─┬─[4 lvt TG]─ CHP ──||──┬── VGP ──┐  stage 1: folded cascode      stage 2:   ┌─ VOUTP ─ 2 pF
 VINN ─500Ω─┘            CHN ──||──┼── VGN ──┼─► CH2 at the folding nodes ─► Miller CS ─┤
                                    │         │   CMFB1                      CMFB2      └─ VOUTN ─ 2 pF
                    input_bias ─────┘         │                                              │
                    (pseudo-resistors to VCMI,└──||── FBP/FBN ──[4 lvt TG] CH3 ◄─────────────┘
                     clock-timed power-up)       Cfb = 5 units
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

## The first stage and the virtual grounds

The input pair (1000/0.5 um per side, 80 uA, weak inversion) drives the folding nodes FP and
FN through nfet cascodes of 500/0.5 um, whose gate VBNC comes from a replica in `bias`.
The cascodes sit before CH2, so their own mismatch is chopped, and they hold the pair's
drains still while CH2 hands each folding node from one pfet cascode to the other. Without
them the small step between CP and CN at every CH2 edge went through the pair's gate-drain
overlap onto the virtual grounds and became most of the offset. The pfet cascodes and the
nfet sinks after CH2 are not chopped, so their mismatch stays offset and their 1/f noise
stays at the signal. Each sink is a stack of four 20/20 um units (20/80) on a static gate,
VBNS, and carries 5 uA, so its 1/f noise power is about an eighth of the two-unit sink at
10 uA that it replaces.

The sinks take a fixed current, so the stage-1 common mode is held at the folding sources
instead. CMFB1 compares O1P and O1N with VREF1 in two lvt nfet pairs and copies the current
of the O1 side into VFOLD, the gate of the folding sources. VFOLD is a diode of two 3/3
units fed by a static 12 uA, so the folding sources carry nine times what the copy leaves.
A higher O1 common mode takes more of the diode current away and lowers the folding current.
With the sense pairs balanced, the folding sources can move by about ±23 uA either way,
about ten times the σ of the folding-source and tail mismatch that they must absorb. At
power-up, with O1 at ground, the sense current is zero and the folding current is at its
largest, so the loop starts from either end. The startup bench, which ramps VDD from 0
and drives the macro through its pins alone, settles within 34 us at every corner. The sense tails copy a reference that is held
at their own Vds by a replica of the sense device. VREF1 is the Vgs of a 2/2 replica of the
6/2 stage-2 nfet at 5 uA, so the stage-2 current follows the replica, and at gm/Id near 10
it moves by only about 1% per mV of CMFB1 error. Every IREF copy (tail, references, static
feeds, CMFB2 tail) is built from the same 10/2 unit, which gives about 1% of current per σ.
The folding sources and the static feed M10 sit inside the CMFB1 loop, so their ratios need
not be exact, and the other mirrors copy their reference at L = 2 or longer, the CMFB1 tails
at their reference's own Vds. VBPF now feeds only small replica gates, so CB1 (1.8 pF of MIM) gives
its cascoded diode a dominant pole, and the kick bench, a 5% step of IREF with the choppers
held, checks that every bias node and both common modes settle (bias_ring).

| Leg, tt, held-phase operating point | Current |
|---|---|
| Folding sources, 2 x (78.5 pair side + 5.2 sink) | 2 x 83.7 uA |
| CMFB1: sense tails 2 x 2.6, tail reference 2.6, VFOLD diode 9.4 and copy 2.6, VBNS stack 2.6 | 22.4 uA |
| Stage 2, 2 x 13.9 | 27.8 uA |
| CMFB2 tail | 9.4 uA |
| Bias: VBPF 4.6, VBPC 9.9, VREF1 replica 4.6, VBNC replica 2.5, VCMI follower 4.6 | 26.2 uA |
| VCM and VCMI divider, input_bias, clock buffers (the remainder) | 2.3 uA |
| Total into VDD, IREF's 10 uA not included | 255.6 uA |

The table comes from `signoff sim records/diagnostics.toml currents --schematic --corner
tt`, which reads every leg by device name at the held-phase operating point. With the
clocks running the supply bench reads about 0.5 uA more.

Nothing but gigaohm pseudo-resistors sets the DC of VGP and VGN, so input_bias also has a
power-up mode. A charge pump on CLK and CLKB tells it that the clock runs. At the first
clock edges a window opens in which a T-switch ties each virtual ground to VCMI through a
few megohms, for a timed 145 to 413 us over the corners (powerup_pulse). A clock that stops
clears the timer and leaves the switch open, so the held-clock noise, loop and ac benches
see no extra noise from it. While the switch is open its middle node is tied to VCMI, so
no off device on a virtual ground has more than microvolts across it.

Once the window has closed, events in use can still move the grounds: bridge excitation
switched on after the clock steps the input common mode by 0.9 V, and a pulsed bridge
steps it down and up again. Only leakage would bring the grounds back, over minutes. So
input_bias also has a ground comparator. Two weak-inversion pairs compare the average of
VGP and VGN with VS, a switched-capacitor copy of VCMI with a time constant of 0.75 ms. Each
pair has one 1/5 device on each ground and two on VS, and a 4:3 mirror sets its trip at
n·UT·ln(4/3) from VS, 9.1 to 13.5 mV over the corners. While the grounds sit outside that
window after a window has run out, the comparator re-arms the timer, and the new window
ties the grounds to VCMI again until they agree to well under a millivolt. VS is tied to
VCMI while the tee is closed, so it starts from VCMI at every release. Because VS filters
the supply, ripple inside 1.71 to 1.89 V cannot trip the comparator, and the grounds do
not follow VCMI while the tee is open. A window that opens while the supply carries ripple
is another matter: the grounds follow VCMI's ripple through the closed tee, and windows
repeat until one ends near the ripple's mean (ripple_rearm in signoff/pending, and Design
failures, "Windows re-armed by supply ripple"). The comparator adds four small gates to each ground
and 0.08 nV/rtHz to the noise at ff_hot_lowv.

When stage 1 leaves its range anyway, for instance in the microseconds before the tee has
pulled the grounds back, the stage-1 outputs rise towards VDD and CMFB2 would turn the
stage-2 loads fully on. A clamp in cmfb2 holds VBP2 up once a replica of a load finger
(four 4/1 fingers in series, a quarter of its current) passes a reference copy of IREF, so
the loads carry at most about twice their normal current (stage2_bound).

## Results

Each row is judged by `signoff` at the corners of the locked limits (tt, ss_cold, ss_hot,
ff_cold, ff_hot) and at the project's own corner ff_hot_lowv (ff, 1.71 V, 85 C, passives
low), with 8 fixed mismatch seeds where the row says so (30 for offset_spread and
supply_spread). The value is the worst over those runs. Rows after `model_gain` are the
project's own, kept from the design review. excitation_late, supply_events and the pins rows
are judged in signoff/magpie_excitation.toml beside the rest, and ch2_charge is the one row of
the drawn ota_stage1 alone. The pins rows come from the pins bench, which drives the macro
through its pins alone from a 50 us supply ramp with no .ic on internal nodes: IREF and the
trim code follow the ramp, the clocks start at 60 us, a bridge of 1 kohm arms sits on VDD,
and +4 mV and then -4 mV are applied from 600 us. The window had closed at least 115 us
before that at every corner and seed, and the bench fails a run where it closes later than
500 us.

<!-- results: begin -->
Typed by tools/results_table.py from the tables of .ci/run on a clean clone of 05f0b0f (signoff 1.6c), 2026-12-26.

| Row | Limit | Value | Corner | View | Status |
|---|---|---|---|---|---|
| function_typical | at least 49.2, at most 51.2 V/V | 50.124 V/V | tt | schematic, ota_stage1 extracted | met on the schematic |
| function_corners | at least 47.7, at most 52.7 V/V | 50.096 V/V | ss_cold | schematic, ota_stage1 extracted | met on the schematic |
| gain_error_trimmed | at most 0.25 % | 0.1995 % | tt sample 7 | schematic, ota_stage1 extracted | met on the schematic |
| gain_error_corners | at most 1.5 % | 0.1954 % | ss_cold | schematic, ota_stage1 extracted | met on the schematic |
| offset | at most 60 uV | 4.6218 uV | ff_cold sample 3 | schematic, ota_stage1 extracted | met on the schematic |
| offset_stretch | at most 15 uV | 4.6218 uV | ff_cold sample 3 | schematic, ota_stage1 extracted | met on the schematic (stretch) |
| noise | at most 20 nV/rtHz | 19.175 nV/rtHz | ff_hot_lowv | schematic, ota_stage1 extracted | met on the schematic |
| noise_stretch | at most 12 nV/rtHz | 19.175 nV/rtHz | ff_hot_lowv | schematic, ota_stage1 extracted | missed on the schematic (stretch) |
| supply_current | at most 270 uA | 257.12 uA | tt | schematic, ota_stage1 extracted | met on the schematic |
| pm_signal | at least 50 deg | 85.439 deg | ff_hot_lowv | schematic, ota_stage1 extracted | met on the schematic |
| pm_cmfb1 | at least 50 deg | 83.961 deg | ss_cold | schematic, ota_stage1 extracted | met on the schematic |
| pm_cmfb2 | at least 50 deg | 66.945 deg | ss_cold | schematic, ota_stage1 extracted | met on the schematic |
| bandwidth | at least 10 kHz | 79.635 kHz | ss_hot | schematic, ota_stage1 extracted | met on the schematic |
| startup | at most 1000 us | 41.891 us | ff_cold | schematic, ota_stage1 extracted | met on the schematic |
| model_gain | at most 0.3 % | 0.0114 % | tt | model, against the transistors (schematic, ota_stage1 extracted) | met on the schematic |
| offset_lowv | at most 60 uV | 4.3288 uV | ff_hot_lowv sample 3 | schematic, ota_stage1 extracted | met on the schematic |
| offset_spread | at least -60, at most 60 uV | -7.9673 uV | tt, 3sigma of 30 samples | schematic, ota_stage1 extracted | met on the schematic |
| output_swing | at least 250 mV | 581.36 mV | ff_hot_lowv sample 6 | schematic, ota_stage1 extracted | met on the schematic |
| ch1_resistance | at most 300 ohm | 148.66 ohm | ss_cold | schematic | met on the schematic |
| chopper_settling | at most 0.2 % | 0.18474 % | ss_cold | schematic | met on the schematic |
| ch1_phase | at least 1 flag | 1 flag | tt | schematic | met on the schematic |
| ch3_phase | at least 1 flag | 1 flag | tt | schematic | met on the schematic |
| powerup_pulse | at least 100, at most 600 us | 141.68 us | ff_cold | schematic | met on the schematic |
| powerup_release | at most 0.5 mV | 0.001 mV | ss_cold | schematic | met on the schematic |
| folding_headroom | at least 350 mV | 515.58 mV | ff_cold | schematic, ota_stage1 extracted | met on the schematic |
| cascode_headroom | at least 200 mV | 296.39 mV | ss_hot | schematic, ota_stage1 extracted | met on the schematic |
| sink_headroom | at least 450 mV | 709.78 mV | ff_hot_lowv | schematic, ota_stage1 extracted | met on the schematic |
| tail_headroom | at least 150 mV | 347.34 mV | ss_cold | schematic, ota_stage1 extracted | met on the schematic |
| open_loop_gain | at least 90 dB | 95.471 dB | ss_hot | schematic, ota_stage1 extracted | met on the schematic |
| cmfb1_range | at least 25 % | 38.676 % | ss_cold sample 1 | schematic, ota_stage1 extracted | met on the schematic |
| supply_spread | at most 290 uA | 269.48 uA | tt, 3sigma of 30 samples | schematic, ota_stage1 extracted | met on the schematic |
| pm_signal_seeds | at least 50 deg | 84.919 deg | ff_hot_lowv sample 8 | schematic, ota_stage1 extracted | met on the schematic |
| pm_cmfb1_seeds | at least 50 deg | 81.16 deg | ss_hot sample 6 | schematic, ota_stage1 extracted | met on the schematic |
| pm_cmfb2_seeds | at least 50 deg | 66.189 deg | ss_cold sample 1 | schematic, ota_stage1 extracted | met on the schematic |
| bias_ring | at most 1 mV | 5.9788e-06 mV | ss_hot | schematic, ota_stage1 extracted | met on the schematic |
| noise_lf | at most 80 nV | 72.077 nV | ff_hot_lowv | schematic, ota_stage1 extracted | met on the schematic |
| slow_ramp_vg_cm | at most 20 mV | 5.0315 mV | ff_hot sample 4 | schematic | met on the schematic |
| slow_ramp_vg_diff | at most 0.5 mV | 0.056 mV | ff_hot_lowv sample 8 | schematic | met on the schematic |
| late_clock_vg | at most 0.5 mV | 0.017347 mV | ff_hot | schematic, ota_stage1 extracted | met on the schematic |
| slow_ramp_50_vg_cm | at most 20 mV | 12.812 mV | ff_hot_lowv ramp=50m | schematic | met on the schematic |
| supply_ripple | at most 0 us | 0 us | tt | schematic, ota_stage1 extracted | met on the schematic |
| ground_trip_min | at least 4 mV | 6.376 mV | ff_cold sample 5 | schematic | met on the schematic |
| ground_trip_max | at most 18 mV | 16.614 mV | ss_hot sample 1 | schematic | met on the schematic |
| stage2_bound | at most 2.2 A/A | 1.991 A/A | ff_cold | schematic, ota_stage1 extracted | met on the schematic |
| vg_op_diff | at most 0.2 mV | 0.00061313 mV | tt sample 3 | schematic, ota_stage1 extracted | met on the schematic |
| vg_op_vcmi | at most 2 mV | 0.00040248 mV | tt sample 3 | schematic, ota_stage1 extracted | met on the schematic |
| trim_step_max | at most 0.5 % | 0.4255 % | tt | model, against the transistors (schematic, ota_stage1 extracted) | met on the schematic |
| trim_step_min | at least 0.2 % | 0.3774 % | tt | model, against the transistors (schematic, ota_stage1 extracted) | met on the schematic |
| excitation_late | at most 0.25 % | 0.0030174 % | tt | schematic, ota_stage1 extracted | met on the schematic |
| supply_events | at most 115 % | 100.33 % | ff_hot | schematic, ota_stage1 extracted | met on the schematic |
| pins_gain | at least 47.7, at most 52.7 V/V | 50.103 V/V | ss_cold | schematic, ota_stage1 extracted | met on the schematic |
| pins_gain_seeds | at least 47.7, at most 52.7 V/V | 50.099 V/V | tt sample 7 | schematic, ota_stage1 extracted | met on the schematic |
| pins_vout_cm | at most 50 mV | 0.06074 mV | ff_hot_lowv | schematic, ota_stage1 extracted | met on the schematic |
| pins_vout_cm_seeds | at most 50 mV | 3.8352 mV | tt sample 1 | schematic, ota_stage1 extracted | met on the schematic |
| pins_swing | at least 250 mV | 749.17 mV | ff_hot_lowv | schematic, ota_stage1 extracted | met on the schematic |
| pins_swing_seeds | at least 250 mV | 779.96 mV | tt sample 8 | schematic, ota_stage1 extracted | met on the schematic |
| ch2_charge | at most 0.1 fC | 1.13e-08 fC | ss_cold | extracted | met |
<!-- results: end -->

The noise stretch row is missed. 12 nV/rtHz is probably out of reach with an nfet_01v8
pair, whose 1/f noise alone is 12.9 nV/rtHz at tt after the noise gain (pair_1f_nv of
`make noise-share`, on the schematic). The offset stretch row is met on the eight locked
seeds at every corner, and at tt by all 200 seeds of the offset spread below, the worst at
9.01 uV. Over seeds at the other corners it was not run. The offset that is left comes from
the sinks and pfet cascodes after CH2, which are not chopped.

The model row comes from the model bench. It takes every parameter of the model from block simulations of the same run (the
MIM units counted in the netlist, the OTA's gain and input capacitance, the held-phase
bandwidth and noise, a chopping run for offset and ripple, the settling of the switches
bench), trims the transistors at 27 C and runs the model at their code. At tt the
transistors trim to code 15 with a gain of 49.925, and the model reads 49.930 at that
code, 0.011% apart against the 0.3% of model_gain. The model's trim steps run from
0.377% to 0.426%, which trim_step_max and trim_step_min hold.

The bias redesign aimed at 262 uA of supply current at tt, 60 degrees of pm_cmfb1 and
19 nV/rtHz of noise at every corner. The supply current reads 256.1 uA and pm_cmfb1 at
least 83.5 degrees (81.6 degrees over the eight seeds, 67.0 degrees at worst over the 200
seeds of the loop spread below). The noise read 19.09 nV/rtHz at
ff_hot_lowv, 0.09 nV/rtHz above that aim and inside the 20 nV/rtHz row (Design failures,
"Margins of the bias redesign"). The ground comparator's gates on the virtual grounds
have since added 0.08 nV/rtHz, inside the 0.1 nV/rtHz that the plan gives them, so the
noise now reads 19.17 nV/rtHz there, and the supply current 257.1 uA at tt with the
stage-2 clamp's 1 uA replica.

### Offset spread

The eight locked seeds are a small sample, so `make offset-spread` runs 200 seeds of the
offset bench at tt, on the schematic with the extracted ota_stage1. The last record
(records/offset_spread.md), run with the ground comparator and the CMFB2 clamp and the
offset bench's 500 ns step limit, reads a mean of 0.14 uV and σ = 3.15 uV, with a worst seed
of 9.01 uV, so no seed reaches the 15 uV stretch row and 60 uV lies 19 σ from the mean. The
run before the comparator read σ = 2.83 uV. The devices added to input_bias change what
each seed draws (the split below moved on every seed), so the two records are different
samples, and 200 seeds give σ to about 5%. The
static sinks of 20/80 at 5 uA took the σ down from 6.78 uV, and before the pair cascodes and
the series sinks the same bench read σ = 31 uV with 10 of 200 seeds above 60 uV. The record
also holds the split of the eight locked seeds into the static unchopped offset and the
virtual-ground shift of each device group: a 1 mV step on all four units of one sink now
moves the grounds by 13 uV. In CI the project's row offset_spread keeps the mean ± 3σ of 30
seeds inside ±60 uV.

The bias sets cmfb1_range and the supply current, so `make ota-spread` runs the ota bench
on 200 seeds at tt and 200 at ss_cold (records/ota_spread.md, records/ota_spread_cold.md).
Every seed keeps at least 40.4% of the CMFB1 range at tt and 38.7% at ss_cold (row 25%),
the open-loop gain is at least 97.5 dB, and the OTA current has σ = 3.6 uA, 1.4% of its
mean, at tt (4.2 uA at ss_cold). Before the redesign one seed in 200 at ss_cold left the
range with 20 dB of gain, and the σ at tt was 26 uA. `make loop-spread` runs the loop bench
on 200 seeds at tt (records/loop_spread.md), rerun with the CMFB2 clamp: the phase margins
are at least 86.0 degrees for the signal loop, 70.5 for CMFB1 (mean 89.8, σ 6.8) and 69.0
for CMFB2 (mean 70.8, σ 0.59).

input_bias sets the virtual-ground rows, so `make input-bias-spread` runs their benches on
200 seeds at tt too (records/input_bias_spread.md, rerun with the ground comparator and
again with slow_ramp at reltol 1e-4). The grounds sit at most 0.61 uV apart at the chopping
operating point (limit 0.2 mV), and 2 ms after a 10 ms supply ramp they are at most 0.06 mV
apart (limit 0.5 mV) and at most 13.8 mV from VCMI (limit 20 mV). That last figure falls in
two groups: on 158 of the 200 seeds the grounds end within 0.3 mV of VCMI, on 37 they end
1.6 to 13.8 mV away and on 5 in between, because a window ends once the grounds are inside
the comparator's trip, wherever in it they are; the rise detector before it left them within
0.18 mV on every seed. Which group a seed falls in moves with the solver's tolerance: with
the bench's earlier reltol of 1e-5 the same 200 seeds gave 165 within 0.3 mV and 32 at 1 to
11.8 mV (the record on e27cc7f), so the bound on the figure is
the comparator's farther trip, not any one seed. `make comparator-spread` runs the
ground_comparator bench on 200 seeds at tt and at ss_cold
(records/ground_comparator_spread.md, records/ground_comparator_spread_cold.md). The
comparator's offset, the shift of the centre of its window from VS, has σ = 1.39 mV and
reads 3.9 mV at worst at both corners, against nominal trips of 11.1 to 11.5 mV at tt and
9.4 to 9.7 mV at ss_cold. The nearer trip is at least 6.6 mV at tt and 4.9 mV at ss_cold
(row 4 mV), and the farther at most 17.0 mV (row 18 mV).
`make swing-spread` does the same for the fullscale bench (records/swing_spread.md): the
outputs stay at least 615 mV from either rail on every seed (limit 250 mV), and the gain
has σ = 0.022 V/V about 50.12. The trim bench was not run on 200 seeds: at about a minute
of CPU a seed it needs some 25 minutes on 8 cores. Its trimmed error is set by the code
step of 0.4% and by the gain spread, and the stage-1 change moves only the second, which
the fullscale record shows at 0.04% σ.

### Crossings

`make crossings` runs the shortest bench of each block once at the crossings of the
specification's ranges: ss at 1.71 V and -40 C with low passives, ff at 1.89 V and -40 C
with high passives, ss at 1.89 V and -40 C, ff at 1.71 V and -40 C, ss at 1.71 V and 85 C
with low passives, and ff_hot_lowv. The last record (records/crossings.md), run on the
redesigned bias, misses no row. Its tightest figures are noise at 19.09 nV/rtHz and
noise_lf at 71.8 nV, both at ff_hot_lowv, which is also a corner of every CI run, and
pm_cmfb1 at 69.8 degrees at ff, 1.89 V, -40 C with high passives. The crossings run without
mismatch, apart from two seeds of vg_op.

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
| tail | M3 | 8 fingers of 10/2 | two units |
| input pair | M1 (A), M2 (B) | 5 fingers of 20/0.5 | ABBA five times |
| pair cascodes | M18 (A), M19 (B) | 5 fingers of 20/0.5 | ABBAABBAAB |
| folding sources | M4 (A), M5 (B) | 3 fingers of 3/3 | ABBA three times |
| CH2 switches | M6 to M9 | 4 fingers of 4/0.35 | M6 M8 M9 M7, mirrored about the centre |
| clock inverters | M10 to M13 | one finger | two rows, GA inverter left, GB right |
| cascodes | M14 (A), M15 (B) | 2 fingers of 10/8 | two rows, ABBAABBA under BAABBAAB |
| sinks, lower row | M16, M17 top, M20, M21 second | 20/20 | M21 M16 M17 M20 |
| sinks, upper row | M22, M23 third, M24, M25 bottom | 20/20 | M24 M22 M23 M25 |

The units, their order and the track lists are parameters at the top of the script. The
pair cascodes have five units each, so their row cannot be a true common centroid, and its
two centroids are 0.2 units apart. In each sink row the two sides alternate, mirrored about
the centre, and the two rows run in opposite orders, so each side's stack of four is
centred on the block. SP2 and SN2, the only nets between the two rows, take short metal3
tracks in the gaps between the units they join.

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
| ch2_charge, at most 0.1 fC | 1.1e-9 fC | 8.8e-9 fC | 1.9e-9 fC |
| ch2_charge with the fault | 3.23 fC | 3.03 fC | 3.42 fC |
| fold_peak_mv | 9.5 mV | 5.1 mV | 12.7 mV |
| fold_settle_ns | 2.3 ns | 19.7 ns | 2.3 ns |

Every figure above comes from the extracted layout in `signoff run signoff/ota_stage1.toml`
of the whole run above, which ends in SIGNOFF PASS with zero DRC errors, LVS matched and an
area of 35,088 um2 (187.5 by 187.1 um). The second sink row made it 30.6 um taller.

## Running it

Two commands do all the set-up on a fresh machine of this kind (ngspice, xschem, Magic and
signoff are part of it). The first builds the netlists, the layout and the integration views
(see "How to simulate" below), then runs the example deck on the extracted view at tt with
plain ngspice, without signoff. The macro powers up with +10 mV across the bench bridge and
the input flips to -10 mV at 800 us. The deck prints the gain and the target prints how long
the run took (`gain = 50.1234`, about 45 s on one core):

```
make demo
```

With matplotlib installed (`python3 -m pip install matplotlib`, which the plots of the
record targets below need too; CI does not) it also draws both outputs, each with its mean
over every chopper period, in build/demo/demo.png. Without matplotlib the picture is skipped
with a message and the target still succeeds.

The picture below is the same bench bridge in the fullscale bench, from the 1 kohm run of
`make datasheet-runs`. With +10 mV applied the outputs sit about 0.25 V either side of
VDD/2 with the chopper spikes on top, and at 320 us, where the input flips to -10 mV, the
period means of VOUTP and VOUTN swap sides.

![Outputs of the fullscale bench at tt](doc/demo.png)

The second installs what the tests need, builds everything from source, runs the unit
tests, runs `signoff run` on every configuration in signoff/ and prints signoff/pending:

```
.ci/run
```

It fails when a test fails or a verdict is SIGNOFF FAIL or SIGNOFF ERROR. The three
configurations run at once, magpie with as many jobs as cores and magpie_excitation and
ota_stage1 with two each, and their logs are printed in turn. magpie_excitation holds the
excitation_late bench, its two rows and the planted fault ground_comparator_open, and the
pins bench with its six rows. The faults
check shares the jobs among the planted faults and runs the corners of one fault one after
another in its share, so while they were in magpie those six runs of about 2 minutes each
held the end of the whole run for 11 to 12 minutes on one core; beside magpie they run while
its spec check does.

The whole .ci/run of the table above, tests included, took 26.7 minutes on 8 cores, within
the 35 minutes that the integration issue names. magpie's spec check took 23.2 minutes and
its planted faults 3.1. magpie_excitation, which now holds the 14 runs of the pins bench as
well, took 12.1 minutes for its rows and 6.8 for its planted fault, and ota_stage1 about 5.
All three ended in SIGNOFF PASS.

The runs before it, each on a clean clone of main: ad45d7d took 26.9 minutes with the same
benches, 30c3791 28.5 minutes (magpie spec
24.7, faults 3.4, magpie_excitation 16.5 in all) before the pins bench, e27cc7f 44.7 minutes (spec 32.9,
faults 11.5), 09b8119 38.8 (spec 27.8, faults 10.5) and 963238e 38.7 (spec 25.9, faults
12.3), with magpie and ota_stage1 at as many jobs as cores. Since then trim and supply run
with a 500 ns step limit and slow_ramp with reltol 1e-4, each with its agreement against
the finer setting written beside it in the bench: a trim run at ss_hot takes 68 s against
132 s, and the slow_ramp runs 36% less time. Earlier, the trim bench came to reuse its 27 C run at the
corners at 27 C and 1.8 V, and offset, fullscale, startup and late_clock to run with a
500 ns step limit and excitation_late with 1 us. More jobs than cores did not help: on
13924d2, 12 jobs gave each planted fault two lanes and the faults check ended in 6.4
minutes, but the macro's benches took about twice as long a run and the spec check 28.3
minutes, 35.1 in all; 18 jobs made the same runs 1.5 to 2 times slower in all.

These targets run outside CI and write committed records:

| Target | What it runs | Record |
|---|---|---|
| `make offset-spread` | 200 seeds of the offset bench at tt, and the split bench on the 8 locked seeds | records/offset_spread.md |
| `make input-bias-spread` | 200 seeds of the vg_op and slow_ramp benches at tt | records/input_bias_spread.md |
| `make swing-spread` | 200 seeds of the fullscale bench at tt | records/swing_spread.md |
| `make pins-spread` | 200 seeds of the pins bench at tt, after a real power-up through the pins | records/pins_spread.md |
| `make ota-spread` | 200 seeds of the ota bench at tt and at ss_cold | records/ota_spread.md, records/ota_spread_cold.md |
| `make loop-spread` | 200 seeds of the loop bench at tt | records/loop_spread.md |
| `make crossings` | the shortest bench of each block at the crossings of the supply, temperature and passive ranges | records/crossings.md |
| `make noise-share` | the noise bench with the input pair's share, on the schematic | printed only |
| `make model-records` | the model bench at tt, ss_cold and ff_hot, then the model at tt for 1 s with the bridge balanced and the trim procedure on 500 draws of the capacitor mismatch | model/magpie_ccia_params.svh, records/model_records.md, doc/model_spectrum.png |
| `make trim` | the trim bench on the 8 locked seeds at tt | records/trim.md |
| `make comparator-spread` | 200 seeds of the ground_comparator bench at tt and at ss_cold | records/ground_comparator_spread.md, records/ground_comparator_spread_cold.md |
| `make slow-ramp-long` | the slow_ramp bench with a 100 ms supply ramp at every corner | records/slow_ramp_long.md |
| `make excitation-recovery` | the bridge excitation switched on late, and off and on again, at tt and ss_cold | records/events.md |
| `make datasheet-runs` | offset against clock duty cycle and edges, gain against arm resistance and trim code, input resistance, noise spectrum and start-up, at tt | records/datasheet_runs.md, doc/gain_code.png, doc/noise_spectrum.png, doc/startup.png, doc/demo.png |
| `make integration-runs` | the pins bench on 8 seeds at every corner, the short benches with IREF at 9 and 11 uA, the bridge common mode at 0.855 and 0.945 V, and a TRIM change and input overloads in operation at tt and ss_cold | records/integration_runs.md |

The split and noise-share benches read devices by name, which the extracted netlist
renumbers, so they run on the schematic from records/diagnostics.toml.

The real-number model, model/magpie_ccia.sv, runs in Icarus 13 (`iverilog -g2012`) and has
the macro's ports, with VINP, VINN, VOUTP, VOUTN, IREF, VDD and VSS as reals and CLK, CLKB
and TRIM4 to TRIM0 as logic. It never reads IREF, VDD or VSS. Its output difference is the
capacitor-ratio gain of the trim code, (Cin of the code)/Cfb times (1 - 1/(A0·β) - settle)
and averaged over the two sides, through one pole at the closed-loop bandwidth. The offset
and the noise (the chopped white floor and the 1/f noise of the devices after CH2) are added
at its input, and the chopper ripple, nine harmonics locked to the last rising edge of CLK,
at its output.

Every figure is a module parameter, and the generated parameter file
model/magpie_ccia_params.svh holds them for tt, ss_cold and ff_hot. The parameter CORNER
picks one (tt by default), an unknown corner stops the run, and any figure can be
overridden, for example EN_FLOOR and EN_FLICKER at 0.0 to turn the noise off. The model
needs no plusargs. We place it as the macro and compile with model/ on the include path:

```
magpie_ccia #(.CORNER("ff_hot")) amp (
  .VINP(vinp), .VINN(vinn), .VOUTP(voutp), .VOUTN(voutn), .CLK(clk), .CLKB(clkb),
  .IREF(iref), .TRIM4(trim[4]), .TRIM3(trim[3]), .TRIM2(trim[2]), .TRIM1(trim[1]),
  .TRIM0(trim[0]), .VDD(vdd), .VSS(vss)
);
```

`iverilog -g2012 -I model -o top.vvp model/magpie_ccia.sv top.sv` builds it. The
datasheet's "Real-number model" section lists the ports and parameters.

magpie/model.py compiles and runs the model with its testbench (model/tb_magpie_ccia.sv)
and measures its gain with the trim bench's own timing. It writes the figures of each run in
a parameter file of the same format in the run's folder, which Icarus finds ahead of the
committed one. The model bench does the same with its own run's figures, so model_gain and
the trim steps judge the circuit of that run and never the committed file.

`make model-records` runs the model bench at tt, ss_cold and ff_hot and writes the parameter
file from their model_params.txt. In the last record (records/model_records.md) the model's
gain at code 16 reads 50.130 at tt, 50.105 at ss_cold and 50.140 at ff_hot. At tt it then runs the model for 1 s for the output spectrum
and the input-referred noise from 10 Hz to 1 kHz, and runs the trim procedure on 500 draws
in which every MIM unit has its own value, with the unit's sigma from a block simulation of
300 units under the kit's mismatch. Every figure in its record is a model figure. The same
record reads 0.52 uV rms at the input from 10 Hz to 1 kHz, and a
unit sigma of 0.152%. The trim chose code 15 on 453 draws and 16 on 47, and left a residual
of -0.101% mean and 0.097% σ, the worst at -0.200% against the specification's 0.25%.
Without mismatch the model trims to code 15 at 0.14% below 50, so the residual is set by the
code step far more than by the capacitor spread. The three model bench runs take about 2
minutes on 3 jobs, the 1 s record about 2 minutes of CPU and the 500 draws, each compiled
with its own figures, about 8.

## How to simulate

The macro can be simulated with ngspice and the kit alone, from the files that `make views`
writes into build/views. It builds the netlists and the layout first, extracts ota_stage1
and needs no signoff run.

| File in build/views | Contents |
|---|---|
| magpie_ccia_schematic.spice | magpie_ccia and every cell under it, from the schematics |
| magpie_ccia_extracted.spice | the same with ota_stage1 extracted from its layout |
| corners/CORNER.spice | the kit's model files for one corner, its `.temp` and `.param vdd=` |
| .spiceinit | the ngspice settings of the run folder |
| example.sp | a copy of the example deck, doc/example.sp |

Each netlist is one file that needs only the kit's models, and its first line says that
tools/views.py generated it. The macro is
`.subckt magpie_ccia VINP VINN VOUTP VOUTN CLK CLKB IREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS`,
with the pins of the datasheet. The extraction (layout/extract.tcl in Magic) flattens the GDS
of `make layout` and keeps the wire capacitance with no threshold and no resistance. Magic
warns once for each of the 30 dummies, whose every terminal is on a supply. The target fails
when the extracted ota_stage1 does not take its pins in the order of the schematic's
`.subckt ota_stage1` line, because every instance of it would then be miswired.

The corners are those of the sign-off. The kit's combined library is
$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice, and only tt is exactly one of its
sections. Its ss and ff sections have nominal resistors and capacitors, so the other corners
include the section's files with the passives swapped.

| Corner | Section | Resistors and capacitors | VDD (V) | Temperature (C) |
|---|---|---|---|---|
| tt | tt | nominal | 1.8 | 27 |
| ss_cold | ss | high | 1.71 | -40 |
| ss_hot | ss | high | 1.71 | 85 |
| ff_cold | ff | low | 1.89 | -40 |
| ff_hot | ff | low | 1.89 | 85 |
| ff_hot_lowv | ff | low | 1.71 | 85 |

A corner file includes, from the combined folder, continuous/parameters_fet_X,
parameters_res_P and parameters_cap_P, the six continuous/models_* files, corners/X.spice,
corners/X/specialized_cells.spice, rescap/res_P__cap_P.spice and
rescap/res_P__cap_P__lin.spice, with X the process and P the passives (nom and typical when
nominal). After its first line, corners/ss_cold.spice, for example, begins:

```
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0
.param corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_ss.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_high.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_high.spice
```

and ends with `.temp -40` and `.param vdd=1.71`. Every run folder needs a .spiceinit with
`set ngbehavior=hsa`, or the kit's libraries stop with errors while they load. The one in
build/views also sets `num_threads=1`, one thread a run, and the other settings of the
sign-off runs. The views run without mismatch. A mismatch run outside signoff need not draw
the sample that signoff draws for the same seed, so its figures cannot be compared with the
locked seeds.

The example deck drives the macro through its pins only: VDD ramped from 0 in 10 us, IREF
10 uA, CLK and CLKB at 100 kHz, a bridge of four 1 kohm arms on VDD with +10 mV and then
-10 mV, trim code 16 and 2 pF on each output. It reads the gain once the power-up window is
over. From the top of the work tree:

```
make views
cd build/views
ngspice -b example.sp
```

The run prints `gain = 50.1234` after about 45 s. With `.include magpie_ccia_schematic.spice` in
place of the extracted view it prints `gain = 50.1231` after about 20 s. The deck begins:

```
* magpie_ccia example: 1 kohm bridge, +10 mV then -10 mV, trim code 16, tt
* Runs in build/views after make views, with the .spiceinit there: ngspice -b example.sp

.include corners/tt.spice
.include magpie_ccia_extracted.spice
```

## Sign-off

The project needs `signoff`, the sign-off command of this machine (`signoff help`). Only a
last line of SIGNOFF PASS is signed off. In the run above signoff/ota_stage1.toml ends in
SIGNOFF PASS, and so do signoff/magpie.toml and signoff/magpie_excitation.toml: every row is met, apart from the noise
stretch row, which is printed and gates nothing. signoff/pending, which CI prints after the
verdicts, lists what is still open: the ripple-reduction loop and the wider gain range that
the specification names for later, and the re-armed windows under supply ripple after a
pulsed bridge (ripple_rearm).
signoff does not judge them, so the PASS does not cover them.

The planted faults are patches in tests/faults/ that signoff applies to a copy. Besides the
layout fault of ota_stage1 there are six circuit faults: CH3 wired straight (caught by
function_typical), the power-up tee left floating (vg_op_diff), one unit too many in the
TRIM1 row of the capacitor network (trim_step_max), the VBPF capacitor of bias left out
(bias_ring), the static copy M10 of cmfb1 drawn as one reference unit (cmfb1_range), and
the ground comparator left unconnected from the timer (excitation_late).
The third moves the model's gain at every code with bit 1 set, so the steps around it
become 0.85% and 0%. Without CB1 the kick bench reads up to 942 mV of ringing (ff_hot) and
misses at five of the six corners, and with M10 at 10 uA CMFB1 keeps only 4.6 to 14.4% of
its range over the seeds. With the ground comparator left off the timer, the
excitation_late figure reaches 92.6% at ss_cold and misses at three of the six corners
(the faults check of the whole run).

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | Leaf cells, xschem schematics and symbols |
| layout/ | Magic scripts of the ota_stage1 layout and its extraction, and its picture |
| spice/ | `ota` and `magpie_ccia`, hand-written SPICE |
| benches/ | ngspice decks, the bench fixtures, and the Python trim, start-up, loop and bandwidth measurements |
| magpie/ | Measurement code: records, period averages, gain fit, code choice, settling, loop figures, and the model's driver |
| records/ | Runs outside CI: their configurations, generators and records |
| tests/ | pytest tests, their inputs in tests/cases/, and planted faults in tests/faults/ |
| tools/ | Generators: the capacitor network schematic, the table above and the integration views |
| signoff/ | Locked limits, the three configurations and the pending list |
| model/ | Real-number SystemVerilog model of the macro, its generated parameter file and its testbench |
| doc/ | Datasheet with its figures (doc/plots.py), the example deck, design review and design failures |
