# magpie-bridge datasheet

magpie-bridge is a chopper-stabilised, capacitively coupled instrumentation amplifier for
the bridge sensor of a pressure transmitter, in SKY130. Only its first stage is drawn so far,
so it is delivered as netlists and a model (see Views), not yet as a hard macro. It takes the
differential output of a resistive bridge, amplifies it by 50 and drives a differential ADC
input. The gain is a ratio of MIM capacitors, trimmed once in production with a 5-bit code
in 0.4% steps. Choppers at the input and inside the first stage move the offset and 1/f
noise of the input pair and the folding sources up to 100 kHz. The input-referred noise in
the signal band is therefore the chopped floor, 16.4 nV/rtHz at tt and at most 19.1 nV/rtHz
over the corners, plus the 1/f noise of the devices after the first stage's chopper, whose
density meets the floor at 0.91 Hz at tt (0.77 to 1.10 Hz over the corners). From 0.1 Hz to 10 Hz
the noise is 62 nV rms at tt and at most 72 nV rms over the corners (extracted, .noise
estimate, noise_lf).

Every figure below says where it comes from. "Extracted" means the drawn first stage
(ota_stage1) as extracted by Magic, simulated with the schematics of the other eight cells.
"Schematic" means the xschem schematics alone, and "model" means the real-number
SystemVerilog model in Icarus. The last section lists what is not met.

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

The input chopper CH1 swaps the bridge signal at 100 kHz, the input capacitors Cin couple
it onto the virtual grounds VGP and VGN, and CH2 demodulates it at the folding nodes of the
first stage. The second stage is a Miller-compensated common source. CH3 chops the output
into the feedback capacitors Cfb, so the closed-loop gain is Cin/Cfb. One MIM unit is
3 x 3 um (19.8 fF). Cin is 235 fixed units plus a binary array of 1 to 16 units switched
by TRIM[4:0], and Cfb is 5 units, so the gain runs from 47.0 at code 0 to 53.2 at code 31,
with 50.2 at code 16 before the loop-gain and settling losses.

## Pins

| Pin | Direction | Condition |
|---|---|---|
| VINP, VINN | analog in | Bridge outputs. Common mode 0.855 to 0.945 V (a bridge on VDD sits at VDD/2), differential at most ±10 mV. Designed for a bridge of 1 kohm arms (500 ohm source per input); see the input section below |
| VOUTP, VOUTN | analog out | Common mode VDD/2, within 4.2 mV over the corners and seeds. Load at most 2 pF to VSS on each side (the ADC's sampling capacitor). ±500 mV differential at full scale |
| CLK, CLKB | digital in | Complementary 100 kHz chopper clock, CMOS levels, driven through at most 50 ohm. CLK high is phase A. See the clock requirements below |
| IREF | analog in | 10 uA bias current sunk by the macro. The pin sits near 0.67 V at tt and 0.72 V at ss_cold (schematic operating points of the ota bench), and the benches feed it from a current source returned to VDD |
| TRIM4 ... TRIM0 | digital in | Static gain-trim code, binary, TRIM4 is the MSB. Full CMOS levels, held for the life of the part |
| VDD | supply | 1.71 V to 1.89 V |
| VSS | ground | |

The SPICE subcircuit is `magpie_ccia` with the port order
`VINP VINN VOUTP VOUTN CLK CLKB IREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS`.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 1.71 | 1.8 | 1.89 | V |
| Temperature | -40 | 27 | 85 | C |
| Input common mode | 0.855 | 0.9 | 0.945 | V |
| Input differential | -10 | | 10 | mV |
| Chopper clock frequency | | 100 | | kHz |
| IREF | 9 | 10 | 11 | uA |
| Load per output | | | 2 | pF |

The supply current is the current into VDD with the clocks running: 256.1 uA at tt
(extracted, supply_current). It does not include the 10 uA that IREF sinks, which the
system's reference supplies, so the macro takes 266 uA in all. It spreads with mismatch by
σ = 3.6 uA at tt and 4.1 uA at ss_cold over 200 seeds of the OTA with its bias (`make
ota-spread`, records/ota_spread.md and records/ota_spread_cold.md), and the mean plus 3σ
over 30 seeds of the supply bench at tt is 265.3 uA (extracted, supply_spread).

Through the pins after a real power-up (pins bench), the supply reads 257.1 uA at tt and
249.5 to 262.9 uA over the corners without mismatch, and 241.8 to 265.3 uA over 8 seeds at
every corner. With IREF the macro takes 267.1 uA at tt and at most 275.3 uA at any corner
and seed (extracted, `make integration-runs`, records/integration_runs.md).

Every row of the short benches (fullscale, offset, supply, noise, ac, loop and ota) holds
with IREF at 9 uA and at 11 uA at every corner, except the supply current, because the bias
scales with IREF: 232.1 uA at 9 uA and 282.1 uA at 11 uA at tt, against 270 uA. The supply
row therefore asks for IREF within 10 uA +5%. The nearest rows at the ends are the noise at
ff_hot_lowv (19.47 nV/rtHz at 9 uA against 20) and the cascode headroom at ss_hot (237 mV at
11 uA against 200). Those runs are without mismatch (extracted, records/integration_runs.md).

The input common mode is set by the bridge. A bridge on VDD sits at VDD/2, 0.855 V to
0.945 V over the supply range, which the pins bench covers at each corner. The fullscale
bench with the bridge at 0.855 V and at 0.945 V holds function_corners at every corner
(50.098 V/V at worst, at ss_cold), and the offset of the 8 locked seeds at tt moves by at most
0.024 uV between either end and 0.9 V (extracted, records/integration_runs.md).

The output common mode is held at VDD/2 by the output CMFB. Through the pins it sits within
0.061 mV of VDD/2 without mismatch at every corner and within 4.2 mV over 8 seeds at every
corner, against the 50 mV of the pins_vout_cm rows (extracted, pins bench).

The design is verified at these conditions only. Other clock frequencies move the settling
loss of the choppers and the power-up timing and are not characterised.

### What the inputs ask of the system

Every figure in this section comes from `make datasheet-runs` (records/datasheet_runs.md)
at tt, on the schematic with the extracted ota_stage1.

**Clock duty cycle.** The chopped offset of the OTA leaves a square wave on the outputs,
and a duty cycle away from 50% leaves part of it in the mean. Over the eight mismatch seeds
the offset moves by 5.4 uV per % of duty (rms), and by 8.8 uV per % on the worst seed,
whose ripple is 42 mV peak to peak. A clock within 50 ± 0.5% keeps this term to about 2.7 uV rms over
the seeds and 4.4 uV on the worst one, against the 60 uV offset limit. CLKB must be the complement of CLK,
because each chopper takes its own phase from both.

**Clock edges.** The offset does not depend on the edge time between 1 ns and 5 ns: the
slope is 0.006 uV per ns (rms over the seeds), at the resolution of the runs.

**Clock requirements.** These follow from the runs above and from the pins bench
(extracted, records/integration_runs.md):

| Requirement | Value |
|---|---|
| Frequency | 100 kHz. Other frequencies are not characterised |
| Duty cycle (CLK high) | 50 ± 0.5%, for at most 2.7 uV rms and 4.4 uV worst of offset over the seeds |
| Edges | 1 ns to 5 ns, 2 ns nominal |
| Levels | CMOS, 0 V and VDD |
| Source resistance | at most 50 ohm |
| CLKB | the complement of CLK, crossing it at mid-supply. Skew and overlap between the two are not characterised |
| Load on each pin | 22.6 fF to 25.8 fF of charge per rising edge over VDD, at every corner and seed |
| Start | together with or after VDD and IREF. A clock that starts late starts the power-up window late |

The load is the charge that each pin takes from its 50 ohm source on a rising edge, divided by
VDD. It is the clock buffers of the choppers and the clock detector of the input bias.

**Input impedance.** The chopped input capacitors draw a mean current proportional to the
input. The differential input resistance is 903 kohm at code 16, which corresponds to
5.5 pF switched per side at 100 kHz (Cin is 5.0 pF, the rest is the bottom plates, the
switches and the wiring). It scales roughly as 1/(Cin of the code).

**Bridge arm resistance.** The input resistance forms a divider with the bridge, so the gain
depends on the arm resistance R (the differential source resistance is R). The divider
(Rin + 1 kohm)/(Rin + R) predicts the runs to within 0.01%:

| Arm resistance | Gain at code 16 (V/V) | Change from 1 kohm |
|---|---|---|
| 350 ohm | 50.157 | +0.07% |
| 1 kohm | 50.124 | |
| 3 kohm | 50.015 | -0.22% |
| 10 kohm | 49.633 | -0.98% |

Trim at the bridge of the application, because the trim then absorbs the divider. A bridge
whose arm resistance drifts with temperature moves the gain by the divider's slope, about
0.1% per kohm.

## Power-up

Nothing but gigaohm pseudo-resistors sets the DC of the virtual grounds, so the macro has a
power-up mode of its own. A charge pump on CLK and CLKB senses that the clock runs. At the
first clock edges a window opens in which each virtual ground is tied to its reference VCMI
through a few megohms. The window lasts 145 to 413 us over the corners (schematic,
powerup_pulse). When the clock stops the switch opens and the timer clears, so a clock that
starts late simply starts the window late.

A comparator watches the grounds against a filtered copy of VCMI, and whenever they are
more than 9 to 14 mV apart once a window has run out, it opens another window. The window
therefore ends on the state of the grounds, whatever the supply ramp does. After a 50 ms
ramp from 0 the grounds sit within 12.8 mV of VCMI 2 ms after the ramp at every corner
(schematic of input_bias, slow_ramp_50_vg_cm), and after a 100 ms ramp within 6.0 mV (`make
slow-ramp-long`, records/slow_ramp_long.md). The comparator needs the clock: without one
the grounds are left to the pseudo-resistors until the first edges.

The system must therefore start the clock after, or together with, VDD and IREF, and should
discard the output until the window has closed, about 0.5 ms after the first clock edge.
With VDD ramped from 0 in 10 us, clocks running and +10 mV applied, the period-averaged
output settles within 1% of its final value in 42 us or less at every corner (extracted,
startup row). The start-up curve below shows the tt case.

## Events in operation

Each event below was simulated on the schematic with the extracted ota_stage1.

**Bridge excitation switched on late, or pulsed.** A transmitter may power its bridge from
firmware after the clock runs, or pulse the bridge to save current. Each edge of the
excitation steps the input common mode by 0.9 V, which reaches the virtual grounds through
Cin. The comparator sees it at once and opens a window, so the grounds return to VCMI and
the supply current stays at its steady figure: the highest 10 us mean from 100 us after
either edge is at most 100.4% of it at every corner (supply_events), and with the
excitation off the macro draws 257.2 uA at tt. The gain 1 ms after the last edge is within
0.0031% of a part whose bridge was on from the start at every corner (excitation_late). With
+4 mV applied, the output leaves a 0.25% band for at most one chopper period (10 us at tt,
none at ss_cold), and the window closes 227 us after the edge at tt and 150 us at ss_cold
(`make excitation-recovery`, records/events.md). The tee's megohms add noise while the
window is open, so sample the output for noise-critical readings after it has closed.

**TRIM change.** The TRIM pins are meant to be static, but a code change in operation is
benign. Changing the code switches capacitor units between the input and VSS, and their
charge kicks the ground common mode: by 115 mV peak when the code steps from 16 to 15 at tt,
which every bit toggles for, and by 179 mV from 31 to 0. The first kick is brief enough that
the ground comparator does not re-open the tee, and the output is within 0.1% of its new
level one chopper period (10 us) after the change. From 31 to 0 the comparator re-opens the
tee for 225 us, and the output is within 0.1% of its new level 17.8 us after the change (extracted, in_use
bench at tt, `make integration-runs`, records/integration_runs.md). At ss_cold the kicks are 146 mV and 212 mV, the tee
re-opens for 149 us after the second, and the output settles in 10 us and 16.6 us. The gain steps by exactly the ratio of
the codes (-0.3995% from 16 to 15). Discard the samples of the first two chopper periods
after a code change.

**Input overload.** An input of 50 mV or 200 mV (5 and 20 times full scale) for 100 us drives
both outputs to the rails. When the input returns to +4 mV the output is within 0.1% of its
level 26.7 us later at tt and 26.5 us later at ss_cold, with no lasting change (under
1e-5%), and the tee stays open. When the overload ends, with the input stepping back in
100 ns, one output overshoots a rail by up to 172 mV at tt and 345 mV at ss_cold, and stays
more than 50 mV beyond it for 2.4 us and 3.3 us (extracted, in_use bench at tt and ss_cold,
`make integration-runs`, records/integration_runs.md). The ADC input must tolerate that, or
the system must keep the input from stepping back that fast. A slower release was not run.

**Slow supply ramp.** See the power-up section. A ramp of any length leaves the grounds
within the comparator's trip of VCMI.

**Supply ripple.** With 60 mV of ripple at 10 kHz on a 1.8 V supply and the grounds at
VCMI, the power-up window does not open again at any corner (supply_ripple). The
comparator compares the grounds with a copy of VCMI filtered over 0.75 ms, so ripple inside
the supply range does not reach it. A window that does open with ripple present is a
different matter. While the tee is closed the grounds follow VCMI, which carries 0.6 of the
supply ripple, so a window that ends away from the ripple's mean leaves the grounds off the
filtered copy by up to that amount, and the comparator opens the next window. The windows
repeat until one ends near the mean. Through the pins at tt, with the supply ripple above, a
late clock and a pulsed bridge, the tee was still closed for 484 of the 800 us that followed
500 us after the last edge, while the gain 1 ms after that edge was within 0.0012% of the
steady part (events_pins, records/events.md). The megohms of the closed tee raise the noise,
so with a supply that carries tens of mV of ripple, allow extra time after power-up and
after each excitation edge. This is open in the project's pending list.

## Sampling the outputs

Besides the signal, each output carries a square wave at 100 kHz from the OTA's own chopped
offset, and spikes at each clock edge. Both are largest after a real power-up, because the
window leaves up to twice the square wave of a part that starts settled (review R31), and it
relaxes over tens of milliseconds. Through the pins, from 650 us to 900 us after the supply
ramp starts, which is 165 us or more after the window closes, the figures are (extracted, pins bench, `make integration-runs`, records/integration_runs.md):

| Figure | Without mismatch, every corner | 8 seeds, every corner | 200 seeds at tt: mean, σ, worst |
|---|---|---|---|
| Square wave, output difference, peak to peak | at most 0.55 mV | 0.66 to 76.4 mV | 52.3, 38.1, 170.9 mV |
| Largest spike on either output | 10.7 to 14.3 mV | at most 47.6 mV | 38.2, 18.4, 95.3 mV |
| Settling of a sample pair to 1 mV | 50 to 79 ns | at most 88 ns | 59.7, 1.7, 66 ns |

The 200 seeds are `make pins-spread` (records/pins_spread.md), extracted.

The square wave is the mean of the last quarter of phase A less that of phase B, and a spike
is the largest distance of an output from its last-quarter level within a half period, so it
includes the square wave's own step. The square wave steps alike at the start of each
phase, with the opposite sign. So the ADC should take one sample in phase A and one in the
next phase B at the same delay after their edges, at least 100 ns after the edge, and
average the pair, or average over whole chopper periods. The pair mean settles within 1 mV
in at most 88 ns. An ADC that samples once a period at a fixed phase reads half the square
wave over the gain as offset, 0.52 mV at the input on a die of mean square wave and 1.7 mV on
the worst of the 200 seeds, against the 60 uV of the offset rows. The ripple-reduction loop that would remove the square wave is not
built yet.

## Gain trim

The gain is trimmed once, at 27 C and 1.8 V, and the code is then held in the TRIM pins
(for example from fuses or a register that is loaded before the clock starts). The
procedure is:

1. Set TRIM to 16 (mid-code) and start the clock.
2. Apply +4 mV and then -4 mV through the bridge (or an equivalent source with the bridge's
   impedance). At each level wait at least 10 chopper periods, then average each output
   over 20 whole chopper periods (200 us).
3. Fit the gain as the slope of the differential output against the input.
4. Choose the code nearest 50.00 from the measured gain G16, with the gain taken as
   proportional to 235 + code: code = 50 x (235 + 16) / G16 - 235, rounded to the nearest
   whole number (a tie goes to the lower code) and clamped to 0..31.
5. Set that code and measure the gain again as in steps 2 and 3. The residual is the
   re-measured gain against 50.

The averaging over whole periods matters because the chopped offset of the OTA leaves a
100 kHz ripple on the outputs (up to tens of mV on a die with a large offset), which a
partial period does not cancel.

`make trim` runs exactly this procedure on the transistors (benches/trim.py) for the eight
fixed mismatch seeds at tt (extracted). Its record (records/trim.md) gives codes 15 and 16, a worst
residual of 0.1995% and no seed outside 0.25%. The same code held at every corner keeps the
gain within 0.195% of 50 (extracted, gain_error_corners). The model's trim statistics over
500 draws of the capacitor mismatch are in the model section.

## Performance

<!-- datasheet rows: begin -->
Typed by tools/results_table.py from the tables of .ci/run on a clean clone of 05f0b0f (signoff 1.6c), 2026-12-26. Min and max are over the corners
and seeds that each row runs. Typ is the figure at tt without mismatch, where the row runs there.

| Row | What | Limit | Min | Typ | Max | Unit | Source | Status |
|---|---|---|---|---|---|---|---|---|
| function_typical | Full-scale gain at mid-code, chopping, 27 C typical | at least 49.2, at most 51.2 | 50.124 | 50.1238 | 50.124 | V/V | schematic, ota_stage1 extracted | met on the schematic |
| function_corners | Full-scale gain at mid-code, chopping, every corner | at least 47.7, at most 52.7 | 50.096 | 50.1238 | 50.135 | V/V | schematic, ota_stage1 extracted | met on the schematic |
| gain_error_trimmed | Gain error after trim, 27 C typical, each of 8 mismatch seeds | at most 0.25 | 0.0983 | - | 0.1995 | % | schematic, ota_stage1 extracted | met on the schematic |
| gain_error_corners | Gain error at each corner with the code found at 27 C, 1.8 V | at most 1.5 | 0.0986 | 0.1505 | 0.1954 | % | schematic, ota_stage1 extracted | met on the schematic |
| offset | Input offset over 50 chopper periods, 8 mismatch seeds at every corner | at most 60 | 0.014692 | - | 4.6218 | uV | schematic, ota_stage1 extracted | met on the schematic |
| offset_stretch | Input offset, stretch | at most 15 | 0.014692 | - | 4.6218 | uV | schematic, ota_stage1 extracted | met on the schematic (stretch) |
| noise | Input-referred noise at 100 kHz, choppers held (.noise estimate) | at most 20 | 14.353 | 16.4228 | 19.175 | nV/rtHz | schematic, ota_stage1 extracted | met on the schematic |
| noise_stretch | Input-referred noise at 100 kHz, stretch | at most 12 | 14.353 | 16.4228 | 19.175 | nV/rtHz | schematic, ota_stage1 extracted | missed on the schematic (stretch) |
| supply_current | Supply current, clocks running, 1.8 V, 27 C typical | at most 270 | 257.12 | 257.121 | 257.12 | uA | schematic, ota_stage1 extracted | met on the schematic |
| pm_signal | Phase margin of the differential signal loop | at least 50 | 85.439 | 86.8558 | 88.929 | deg | schematic, ota_stage1 extracted | met on the schematic |
| pm_cmfb1 | Phase margin of the first-stage CMFB loop | at least 50 | 83.961 | 90.2536 | 98.96 | deg | schematic, ota_stage1 extracted | met on the schematic |
| pm_cmfb2 | Phase margin of the output CMFB loop | at least 50 | 66.945 | 70.7981 | 75.716 | deg | schematic, ota_stage1 extracted | met on the schematic |
| bandwidth | Closed-loop -3 dB bandwidth, choppers held | at least 10 | 79.635 | 97.834 | 120.33 | kHz | schematic, ota_stage1 extracted | met on the schematic |
| startup | Power-up to settled output, clocks running, full-scale input | at most 1000 | 29.537 | 31.5069 | 41.891 | us | schematic, ota_stage1 extracted | met on the schematic |
| model_gain | Model trimmed gain against the transistors' trimmed gain | at most 0.3 | 0.0114 | 0.0114 | 0.0114 | % | model, against the transistors (schematic, ota_stage1 extracted) | met on the schematic |
| offset_lowv | Input offset over 50 chopper periods, 8 mismatch seeds at ff, 1.71 V, 85 C (review R13) | at most 60 | 0.34884 | - | 4.3288 | uV | schematic, ota_stage1 extracted | met on the schematic |
| offset_spread | Signed input offset, mean and 3 sigma over 30 mismatch seeds at tt (review R11) | at least -60, at most 60 | -7.9673 | - | 7.5555 | uV | schematic, ota_stage1 extracted | met on the schematic |
| output_swing | Least distance of either output from a rail with +10 mV applied, ripple included (review R14) | at least 250 | 581.36 | - | 690.46 | mV | schematic, ota_stage1 extracted | met on the schematic |
| ch1_resistance | Input chopper transmission gate at 0.9 V (review R5) | at most 300 | 25.006 | 46.4878 | 148.66 | ohm | schematic | met on the schematic |
| chopper_settling | Charge not delivered at the end of a half period, all chopped paths (review R5) | at most 0.2 | 0.10884 | 0.133312 | 0.18474 | % | schematic | met on the schematic |
| ch1_phase | CH1 straight in phase A and crossed in phase B | at least 1 | 1 | 1.0 | 1 | flag | schematic | met on the schematic |
| ch3_phase | CH3 crossed in phase A and straight in phase B (review R2) | at least 1 | 1 | 1.0 | 1 | flag | schematic | met on the schematic |
| powerup_pulse | Power-up window of input_bias after a 10 us supply ramp, clocks running (review R3, R4) | at least 100, at most 600 | 141.68 | 225.789 | 412.23 | us | schematic | met on the schematic |
| powerup_release | Virtual-ground difference after the power-up pulse releases (review R3, R8) | at most 0.5 | 0 | 0.0 | 0.001 | mV | schematic | met on the schematic |
| folding_headroom | Folding-source Vsd, its Vdsat of about 0.3 V plus 50 mV (review R7) | at least 350 | 515.58 | 591.59 | 655.65 | mV | schematic, ota_stage1 extracted | met on the schematic |
| cascode_headroom | Stage-1 cascode Vsd (review R7) | at least 200 | 296.39 | 452.493 | 613.34 | mV | schematic, ota_stage1 extracted | met on the schematic |
| sink_headroom | Stage-1 sink stack Vds: the four 20/20 units lose current and output resistance below about 0.45 V (review R7, R38) | at least 450 | 709.78 | 753.501 | 795.88 | mV | schematic, ota_stage1 extracted | met on the schematic |
| tail_headroom | Input-pair tail Vds, its Vdsat of about 0.1 V plus 50 mV (review R7) | at least 150 | 347.34 | 455.806 | 555.65 | mV | schematic, ota_stage1 extracted | met on the schematic |
| open_loop_gain | OTA open-loop gain with its bias, so that 1/(A0 beta) stays below 0.25% | at least 90 | 95.471 | 97.78961 | 100.34 | dB | schematic, ota_stage1 extracted | met on the schematic |
| cmfb1_range | Share of the CMFB1 sense current left on its less loaded side, 8 seeds (review R24) | at least 25 | 38.676 | - | 49.99 | % | schematic, ota_stage1 extracted | met on the schematic |
| supply_spread | Supply current, mean and 3 sigma over 30 mismatch seeds at tt (review R24) | at most 290 | 244.03 | - | 269.48 | uA | schematic, ota_stage1 extracted | met on the schematic |
| pm_signal_seeds | Phase margin of the signal loop on 8 mismatch seeds (review R24) | at least 50 | 84.919 | - | 89.435 | deg | schematic, ota_stage1 extracted | met on the schematic |
| pm_cmfb1_seeds | Phase margin of the CMFB1 loop on 8 mismatch seeds (review R24, R35) | at least 50 | 81.16 | - | 102.36 | deg | schematic, ota_stage1 extracted | met on the schematic |
| pm_cmfb2_seeds | Phase margin of the CMFB2 loop on 8 mismatch seeds (review R24) | at least 50 | 66.189 | - | 77.062 | deg | schematic, ota_stage1 extracted | met on the schematic |
| bias_ring | Largest swing of VBPF, VREF1, VFOLD, VBNS and both common modes 28 to 38 us after a 5% step of IREF, choppers held | at most 1 | 2.3535e-07 | 5.89488e-07 | 5.9788e-06 | mV | schematic, ota_stage1 extracted | met on the schematic |
| noise_lf | Input-referred noise from 0.1 to 10 Hz, a .noise estimate: the chopped floor plus the 1/f noise of the devices after CH2, fitted over 10 Hz to 1 kHz (review R27, R35) | at most 80 | 54.598 | 61.989 | 72.077 | nV | schematic, ota_stage1 extracted | met on the schematic |
| slow_ramp_vg_cm | Virtual-ground CM against VCMI 2 ms after a 10 ms supply ramp (case C1) | at most 20 | 0.001 | - | 5.0315 | mV | schematic | met on the schematic |
| slow_ramp_vg_diff | Virtual-ground difference 2 ms after a 10 ms supply ramp (case C1) | at most 0.5 | 0 | - | 0.056 | mV | schematic | met on the schematic |
| late_clock_vg | Virtual-ground difference with the clocks starting 1 ms after the supply (case C2) | at most 0.5 | 6.7394e-05 | 0.00350928 | 0.017347 | mV | schematic, ota_stage1 extracted | met on the schematic |
| slow_ramp_50_vg_cm | Virtual-ground CM against VCMI 2 ms after a 50 ms supply ramp (case C1) | at most 20 | 0.052 | - | 12.812 | mV | schematic | met on the schematic |
| supply_ripple | Time after 300 us that the power-up tee ties the virtual grounds to VCMI, with 60 mV of 10 kHz ripple on a 1.8 V supply (review R26) | at most 0 | 0 | 0.0 | 0 | us | schematic, ota_stage1 extracted | met on the schematic |
| ground_trip_min | Nearer trip of the ground comparator from VS, so that the grounds at VS never hold the tee closed, 8 seeds | at least 4 | 6.376 | - | 15.255 | mV | schematic | met on the schematic |
| ground_trip_max | Farther trip of the ground comparator from VS, which bounds the ground error that a slow supply ramp leaves, 8 seeds | at most 18 | 7.8776 | - | 16.614 | mV | schematic | met on the schematic |
| stage2_bound | Stage-2 load current with the stage-1 outputs pulled to VDD, over its normal value, choppers held (review R40) | at most 2.2 | 1.5628 | 1.73749 | 1.991 | A/A | schematic, ota_stage1 extracted | met on the schematic |
| vg_op_diff | Virtual-ground difference at the chopping operating point, power-up switch open, 8 seeds (review R12) | at most 0.2 | 2.4336e-10 | - | 0.00061313 | mV | schematic, ota_stage1 extracted | met on the schematic |
| vg_op_vcmi | Worse virtual ground against VCMI at the chopping operating point, switch open, 8 seeds (review R12) | at most 2 | 5.8941e-06 | - | 0.00040248 | mV | schematic, ota_stage1 extracted | met on the schematic |
| trim_step_max | Largest gain step between adjacent trim codes in the model. Above 0.5% a gain between two codes can lie more than 0.25% from both | at most 0.5 | 0.4255 | 0.4255 | 0.4255 | % | model, against the transistors (schematic, ota_stage1 extracted) | met on the schematic |
| trim_step_min | Smallest gain step between adjacent trim codes in the model, at least half the nominal 0.4% so that no code is missing | at least 0.2 | 0.3774 | 0.3774 | 0.3774 | % | model, against the transistors (schematic, ota_stage1 extracted) | met on the schematic |
| excitation_late | Largest gain change with the bridge excitation switched on 300 us late, or off at 300 us and on at 800 us, against excitation from the start, measured 1 ms after the last step (review R25) | at most 0.25 | 0.0010967 | 0.00301739 | 0.0030174 | % | schematic, ota_stage1 extracted | met on the schematic |
| supply_events | Highest one-period mean of the supply current from 100 us after each excitation step, against the supply current with excitation from the start (review R25) | at most 115 | 100.08 | 100.19 | 100.33 | % | schematic, ota_stage1 extracted | met on the schematic |
| pins_gain | Gain from +4 mV and -4 mV through a bridge on VDD, from 600 us after a 50 us supply ramp from 0 with the clocks starting at 60 us, mid-code (review R29) | at least 47.7, at most 52.7 | 50.103 | 50.1245 | 50.162 | V/V | schematic, ota_stage1 extracted | met on the schematic |
| pins_gain_seeds | Gain through the pins as pins_gain, 8 mismatch seeds | at least 47.7, at most 52.7 | 50.099 | - | 50.15 | V/V | schematic, ota_stage1 extracted | met on the schematic |
| pins_vout_cm | Output common mode against VDD/2 over ten periods at each level, through the pins (review R29) | at most 50 | 0.0022371 | 0.00223715 | 0.06074 | mV | schematic, ota_stage1 extracted | met on the schematic |
| pins_vout_cm_seeds | Output common mode against VDD/2 through the pins, 8 mismatch seeds | at most 50 | 0.1844 | - | 3.8352 | mV | schematic, ota_stage1 extracted | met on the schematic |
| pins_swing | Least distance of either output from a rail from +4 mV to the end, square wave and spikes included, through the pins (review R29, R31) | at least 250 | 749.17 | 795.211 | 843.72 | mV | schematic, ota_stage1 extracted | met on the schematic |
| pins_swing_seeds | Least distance of either output from a rail through the pins, 8 mismatch seeds | at least 250 | 779.96 | - | 794.44 | mV | schematic, ota_stage1 extracted | met on the schematic |
| ch2_charge | Differential charge that one CH2 clock edge puts on VGP and VGN, loaded as in the macro (review R18) | at most 0.1 | 2.1566e-09 | 5.60017e-09 | 1.13e-08 | fC | extracted | met |
<!-- datasheet rows: end -->

The first fifteen rows are the specification's, with its limits. The rest are the
project's own rows, kept from the design review of the plan. Noise, phase margin and
bandwidth are taken with the choppers held in phase A, and noise is a .noise estimate,
because ngspice has no periodic noise analysis and its devices are silent in transient.

## Curves

Gain against trim code at tt without mismatch, the transistors (trim measurement at each
code, `make datasheet-runs`) and the model at the same codes (parameters of `make
model-records`). The two agree within 0.020% at every code.

![Gain against trim code](gain_code.png)

Input-referred noise with the choppers held in phase A, a .noise estimate (schematic with
the extracted ota_stage1, tt, `make datasheet-runs`). With the choppers running, the 1/f
noise of the input pair and the folding sources is moved to 100 kHz, so the noise at the
signal is the floor read at 100 kHz (16.4 nV/rtHz at tt) plus the 1/f noise of the
devices after CH2, which the model carries.

![Input noise spectrum, held phase](noise_spectrum.png)

Output spectrum of the model at tt with the bridge balanced, 1 s record (`make
model-records`). At tt without mismatch the first harmonic of the chopper ripple is only 4.9 uV at the output. On a
mismatch seed it is up to tens of mV peak to peak, at 100 kHz and its odd harmonics: 0.7 to 42 mV
over the eight seeds of the offset bench at tt (records/datasheet_runs.md).

![Model output spectrum](model_spectrum.png)

Start-up with VDD ramped from 0 in 10 us, clocks and +10 mV running, then -10 mV from
1300 us (schematic with the extracted ota_stage1, tt, `make datasheet-runs`). The outputs
settle within 1% in 31.5 us.

![Start-up](startup.png)

The outputs of the fullscale bench, +10 mV and then -10 mV, with their averages over each
chopper period (schematic with the extracted ota_stage1, tt, the 1 kohm bridge run of `make
datasheet-runs`). The spikes are the chopper edges, which the ADC should sample
away from, or average over whole periods.

![Outputs at full scale](demo.png)

The drawn ota_stage1 (layout/ota_stage1.tcl, `make layout`).

![ota_stage1 layout](../layout/ota_stage1.png)

## Area

<!-- area: begin -->
Typed by tools/results_table.py. The ota_stage1 area is signoff's ota_stage1.area_um2 from .ci/run on a clean clone of 05f0b0f (signoff 1.6c), 2026-12-26.
The other cells are not drawn: their area is an estimate, gate area times 4.4 (the ratio that
the drawn ota_stage1 shows), MIM capacitors at their plate plus 1.2 um each way, and poly resistors
at their body, with no capacitor placed over active circuits.

| Cell | Area (um2) | Source |
|---|---|---|
| ota_stage1 | 35,088 | drawn, as reported |
| bias | 6,530 | estimate |
| cap_network | 9,728 | estimate |
| chop_fb | 156 | estimate |
| chop_in | 763 | estimate |
| cmfb1 | 4,618 | estimate |
| cmfb2 | 2,732 | estimate |
| input_bias | 4,456 | estimate |
| ota_stage2 | 39,154 | estimate |
| magpie_ccia | 103,224 | estimate, before wiring between cells |
<!-- area: end -->

## Views

| View | Where | State |
|---|---|---|
| Macro netlist from the schematics | build/views/magpie_ccia_schematic.spice, from `make views` | delivered |
| Macro netlist with ota_stage1 extracted | build/views/magpie_ccia_extracted.spice, from `make views` | delivered, wire capacitance only |
| Kit include file per corner, .spiceinit, example deck | build/views/corners, build/views/.spiceinit, doc/example.sp | delivered |
| Real-number model with its parameter file | model/magpie_ccia.sv, model/magpie_ccia_params.svh | delivered for tt, ss_cold and ff_hot |
| Layout of ota_stage1 | layout/ota_stage1.tcl, `make layout` | drawn, DRC clean, LVS matched |
| Layout of the other eight cells and a top cell | | not drawn |
| GDS, LEF and abstract of the macro | | not drawn |
| Liberty or timing view | | none, the macro has no logic |

The README's "How to simulate" gives the kit sections, the include list, the .spiceinit
settings and the example deck. `make demo` runs the example deck at tt on the extracted view.

## Real-number model

model/magpie_ccia.sv is a real-number SystemVerilog model of the macro for system
simulation in Icarus 13 (`iverilog -g2012`). The output difference is the capacitor-ratio
gain of the trim code times (1 - 1/(A0·β) - settle), through one pole at the closed-loop
bandwidth, with the input-referred offset and noise added at the input and the chopper
ripple added at the output. The model works in steps of STEP (10 ns). It reads the inputs
once a step and updates VOUTP and VOUTN once a step.

The model has the macro's ports, in the order of the SPICE subcircuit:

| Port | Type | Direction | In the model |
|---|---|---|---|
| VINP, VINN | real | input | Bridge inputs (V) |
| VOUTP, VOUTN | real | output | Outputs (V), VCM plus and minus half the output difference |
| CLK, CLKB | logic | input | Chopper clock. The ripple is locked to the rising edge of CLK, and a CLKB that is not the complement of CLK stops the run |
| IREF | real | input | Not used |
| TRIM4 to TRIM0 | logic | input | Gain trim code, TRIM4 the most significant bit |
| VDD, VSS | real | input | Not used |

IREF, VDD and VSS are there only so that the model drops in for the macro. The model never
reads them, so it amplifies with no bias current and with the supply off, and it does not
model the power-up window or the supply.

Its figures are module parameters. They come from the parameter file
model/magpie_ccia_params.svh, which `make model-records` generates from the model bench's
runs at tt, ss_cold and ff_hot, and whose first line names the generator and the commit it
ran on. The parameter CORNER picks the corner. A corner that is not in the file stops the
run with $fatal. Any figure can be overridden, and these are the ones a system simulation
will usually set:

| Parameter | Default | Use |
|---|---|---|
| CORNER | "tt" | tt, ss_cold or ff_hot |
| EN_FLOOR, EN_FLICKER | from the file | Set both to 0.0 to turn the noise off |
| SEED | 1 | Seed of the noise |
| STEP | 10e-9 | Time step (s) |

The file is an include fragment, found through the include path, so the compile must name
model/ with `-I` (Icarus does not look beside the file that includes it). A folder named
ahead of it with its own magpie_ccia_params.svh replaces the committed figures, which is how
the model bench runs the model on its own run's figures. CORNER takes a string but is
declared without a type, because Icarus 13 fails on comparing string parameters of
different lengths. An instance at ss_cold:

```
magpie_ccia #(.CORNER("ss_cold")) amp (
  .VINP(vinp), .VINN(vinn), .VOUTP(voutp), .VOUTN(voutn), .CLK(clk), .CLKB(clkb),
  .IREF(iref), .TRIM4(trim[4]), .TRIM3(trim[3]), .TRIM2(trim[2]), .TRIM1(trim[1]),
  .TRIM0(trim[0]), .VDD(vdd), .VSS(vss)
);
```

It is compiled with `iverilog -g2012 -I model model/magpie_ccia.sv top.sv`, and needs no
plusargs. The model's gains from the file, as records/model_records.md gives them from
`make model-records`:

| Corner | Gain at code 0 | Gain at code 16 | Gain at code 31 |
|---|---|---|---|
| tt | 46.935 | 50.130 | 53.126 |
| ss_cold | 46.911 | 50.105 | 53.099 |
| ff_hot | 46.944 | 50.140 | 53.136 |

The model bench of the sign-off (benches/model.py) reads the capacitor units from the
netlist, takes A0 and the input capacitance from an OTA run, the bandwidth and the noise
from held-phase runs, the offset and the ripple's nine harmonics from a chopping run, and the
settling loss from the switches bench. It writes them in a parameter file of its own corner
in the run folder, then trims the transistors at 27 C and 1.8 V with the trim bench's own
code and measures the model, with those figures and the noise off, at the code the
transistors chose. At tt the transistors trim to code 15 with a gain of 49.925 and the model
reads 49.930, 0.011% apart against the 0.3% of model_gain
(`signoff sim signoff/magpie.toml model --corner tt`).

`make model-records` also runs the model at tt for 1 s and over 500 draws of the capacitor
mismatch. Its record gives, as model figures:

| Figure | Value |
|---|---|
| Input-referred noise, 10 Hz to 1 kHz | 0.52 uV rms |
| MIM unit sigma, from 300 units under the kit's mismatch | 0.152% |
| Trim codes over 500 draws | 15 on 453 draws, 16 on 47 |
| Trim residual, mean and sigma | -0.101%, 0.097% |
| Worst trim residual | -0.200% |
| Draws beyond 0.25% | none |

The residual is set by the 0.4% code step far more than by the capacitor spread, because
without mismatch the gain at code 15 already sits 0.14% below 50.

The model carries no chopper spikes, so it is meant for gain, bandwidth, offset, ripple and
the noise in the signal band. It does not model the power-up window, the input resistance
or the supply.

## Not met, and limits of this data

The specification's rows that the runs judge are met, except the noise stretch row
(12 nV/rtHz), which is out of reach with an nfet_01v8 input pair: the pair's 1/f noise alone
is 12.9 nV/rtHz at tt after the noise gain. These items are open and listed in the
project's pending list:

- The ripple-reduction loop is not built. The chopped offset of the OTA leaves a square
  wave of tens of mV at the outputs on most dies, and an ADC that samples once a period at
  a fixed phase reads half of it, over the gain, as offset. Average whole chopper periods.
- The wider gain range is not built.
- Only ota_stage1 is drawn. The other cells are schematics with estimated wire loads, so
  the area of the macro is an estimate.

The noise at ff_hot_lowv (19.17 nV/rtHz) is 0.17 nV/rtHz above the 19 nV/rtHz that the
design aims for, inside the 20 nV/rtHz row. The ground comparator gave 0.08 of it.
