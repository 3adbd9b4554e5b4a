# magpie-bridge datasheet

magpie-bridge is a chopper-stabilised, capacitively coupled instrumentation amplifier for
the bridge sensor of a pressure transmitter, delivered as a SKY130 hard macro. It takes the
differential output of a resistive bridge, amplifies it by 50 and drives a differential ADC
input. The gain is a ratio of MIM capacitors, trimmed once in production with a 5-bit code
in 0.4% steps. Choppers at the input and inside the first stage move the amplifier's offset
and 1/f noise up to 100 kHz, so the input-referred noise at the signal is the chopped floor
of about 16 nV/rtHz.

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
| VINP, VINN | analog in | Bridge outputs. Common mode 0.9 V, differential at most ±10 mV. Designed for a bridge of 1 kohm arms (500 ohm source per input); see the input section below |
| VOUTP, VOUTN | analog out | Common mode VDD/2. Load at most 2 pF to VSS on each side (the ADC's sampling capacitor). ±500 mV differential at full scale |
| CLK, CLKB | digital in | Complementary 100 kHz chopper clock, 50% duty, 2 ns edges, driven through at most 50 ohm. CLK high is phase A |
| IREF | analog in | 10 uA bias current sunk by the macro. The pin sits near 0.70 V at tt and 0.75 V at ss_cold (schematic operating points of the ota bench), and the benches feed it from a current source returned to VDD |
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
| Input common mode | | 0.9 | | V |
| Input differential | -10 | | 10 | mV |
| Chopper clock frequency | | 100 | | kHz |
| IREF | | 10 | | uA |
| Load per output | | | 2 | pF |

The design is verified at these conditions only. Other clock frequencies move the settling
loss of the choppers and the power-up timing and are not characterised.

<!-- conditions: begin -->
<!-- conditions: end -->

## Power-up

Nothing but gigaohm pseudo-resistors sets the DC of the virtual grounds, so the macro has a
power-up mode of its own. A charge pump on CLK and CLKB senses that the clock runs. At the
first clock edges a window opens in which each virtual ground is tied to its reference VCMI
through a few megohms. The window lasts 148 to 426 us over the corners (schematic,
powerup_pulse), and longer while VCMI is still rising on a slow supply ramp. When the clock
stops the switch opens and the timer clears, so a clock that starts late simply starts the
window late.

The system must therefore start the clock after, or together with, VDD and IREF, and should
discard the output until the window has closed, about 0.5 ms after the first clock edge.
With VDD ramped from 0 in 10 us, clocks running and +10 mV applied, the period-averaged
output settles within 1% of its final value in 47 us or less at every corner (extracted,
startup row). The start-up curve below shows the tt case.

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
fixed mismatch seeds at tt. Its record (records/trim.md) gives codes 15 and 16, a worst
residual of 0.199% and no seed outside 0.25%. The same code held at every corner keeps the
gain within 0.198% of 50 (extracted, gain_error_corners). The model's trim statistics over
500 draws of the capacitor mismatch are in the model section.

## Performance

<!-- datasheet rows: begin -->
<!-- datasheet rows: end -->

The first fourteen rows are the specification's, with its limits. The rest are the
project's own rows, kept from the design review of the plan. Noise, phase margin and
bandwidth are taken with the choppers held in phase A, and noise is a .noise estimate,
because ngspice has no periodic noise analysis and its devices are silent in transient.

## Curves

<!-- curves: begin -->
<!-- curves: end -->

## Area

<!-- area: begin -->
<!-- area: end -->

## Real-number model

model/magpie_ccia.sv is a real-number SystemVerilog model of the macro for system
simulation in Icarus (`iverilog -g2012`). Its ports are those of the macro, with real
values on VINP, VINN, VOUTP and VOUTN. The output difference is the capacitor-ratio gain of
the trim code times (1 - 1/(A0·β) - settle), through one pole at the closed-loop bandwidth,
with the input-referred offset and noise added at the input and the chopper ripple added at
the output. Every parameter is passed by plusarg, and the model bench of the sign-off writes
a full set (model_params.txt) from block simulations of the circuit at the corner it runs.
magpie/model.py compiles and runs the model and measures it the way the trim bench measures
the transistors.

<!-- model: begin -->
<!-- model: end -->

## Not met, and limits of this data

<!-- open: begin -->
<!-- open: end -->
