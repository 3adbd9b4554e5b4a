Design review
=============

The plan of magpie-bridge was reviewed before any circuit was drawn, by working concrete
cases through it at the worst corner: headroom, range, stability and start-up with real
loads, and the CPU time of the longest runs. Each fault that could be shown is listed here
with the case that breaks it, its severity, what the design does about it, and the bench or
run that covers it. A second reading of the plan added cases C1 to C4. The figures in the
failing cases of R1 to R10 are the estimates and checks of that review (Design review of
the plan, findings R1 to R10). Figures in the fixes name the runs that made them, and
"last run" means the whole sign-off run whose table is in the README.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - With the choppers held, the 1/f noise of the input pair counts at 100 kHz. A
       100/1 um nfet_01v8 at 14 uA gives 16.4 nV/rtHz there against 6.1 nV/rtHz thermal,
       so a small pair misses the 20 nV/rtHz row.
     - Blocks noise
     - Input pair of 1000/0.5 um per device in weak inversion at 80 uA. The planned
       800 um² at 40 uA gave 20.9 nV/rtHz at tt (noise bench with stand-ins), and a scratch
       sweep of single devices at fixed current showed that the shorter device has both
       less noise and half the gate capacitance. The last run reads 19.15 nV/rtHz at
       ff_hot_lowv and 19.00 at ff_hot.
     - noise row at every corner, and the pair's share from `make noise-share` (schematic)
   * - R2
     - With all three choppers straight in phase A the loop has positive feedback, because
       VGP to VOUTP is non-inverting through the folded cascode and the common-source stage.
     - Blocks every row
     - CH3 crosses in phase A. The fullscale bench prints a signed gain.
     - fullscale rows, pm_signal, the project's row ch3_phase, and the planted fault
       ch3_straight
   * - R3
     - The operating point is found with the choppers frozen, so offset rails the outputs
       and Cfb stores the charge. About 20 mV then sits between the virtual grounds when
       chopping starts, and stage 1 clips every half period for seconds.
     - Blocks offset, trim, fullscale, startup
     - input_bias holds a power-up mode that ties each virtual ground to VCMI through a
       few megohms for about 0.3 ms. Chopping benches start from .ic with the outputs at
       their common mode and apply the input after two periods.
     - startup row, the project's row powerup_pulse, and vg_dc_mv printed by fullscale,
       offset and trim
   * - R4
     - At power-up the virtual grounds start near 0 V, and the pseudo-resistors alone need
       about 10 ms at ss_cold to lift them.
     - Blocks startup
     - The power-up mode of R3.
     - startup row at ss_cold
   * - R5
     - Standard-Vt transmission gates at 0.9 V are nearly off at ss_cold and 1.71 V
       (12.6 kohm), which leaves charge undelivered and moves the gain by about 1.2%.
     - Blocks gain_error_corners
     - lvt devices in every chopper and trim gate.
     - the project's rows ch1_resistance and chopper_settling at every corner, and
       gain_error_corners
   * - R6
     - The pfet cascodes and nfet sinks sit after CH2 and are not chopped, so their
       mismatch is offset. Small devices miss 60 uV on a set of 8 seeds.
     - Blocks offset
     - Sinks of 20/20 um (400 um²). The cascodes turned out to dominate: 40/8 um gave up
       to 104 uV over 40 runs (the first whole sign-off run), and growing them alone moved
       each seed's offset as the square root of their area (offset bench at tt, 8 seeds).
       They went to 160/8 um (1280 um²), and the first circuit's whole run read 55.5 uV at worst. The
       cascodes acted through charge rather than conductance (Design failures, "Offset of
       the unchopped cascodes"). The pair now has nfet cascodes before CH2 and each sink is
       two 20/20 um units in series, and 200 seeds at tt read σ = 6.8 uV (make offset-spread,
       schematic with the extracted ota_stage1). The last run reads 11.7 uV at worst.
     - offset row, 8 seeds at every corner, and the split bench
   * - R7
     - The stage-1 stack does not close at ss_cold and ff_hot: folding source, sinks with
       their cascode and the stage-2 Vgs as the output CM.
     - Degrades A0 and CMFB1 margin
     - The cascode gate comes from a resistor and cascode replica, and the folding sources
       copy a Sooch reference that sees their own Vsd. Each sink is two 20/20 um units
       in series. VCMI is 0.6 VDD for the tail, the stage-1 output CM is a replica of the
       stage-2 nfet Vgs, and the CMFB1 sense pairs are lvt.
     - the project's rows folding_headroom, cascode_headroom, sink_headroom and
       tail_headroom at every corner, and pm_cmfb1
   * - R8
     - At ff_hot, junction leakage into pseudo-resistor wells at VDD lifts the virtual
       grounds and leaves their Vth mismatch between them.
     - Blocks offset at ff_hot
     - Pseudo-resistor wells tied to VCMI, matched devices of at least 25 um² each.
     - offset row at ff_hot with vg_dc_mv, and the project's row powerup_release
   * - R9
     - If the model picks its own trim code, one LSB (0.4%) apart from the transistors'
       code fails the 0.3% row.
     - Blocks model_gain
     - The model is evaluated at the code the transistors found in the same run.
     - model bench (benches/model.py): it trims the transistors at 27 C and 1.8 V with the
       trim bench's own function, then runs the model's trim measurement at that code
       only. model_gain reads 0.011% at tt (`signoff sim signoff/magpie.toml model
       --corner tt`, transistors on the schematic with the extracted ota_stage1). The
       model's gain at every code is judged separately by trim_step_max and trim_step_min
   * - R10
     - With the choppers held nothing closes the loop at DC, so the operating point of the
       noise, loop and ac benches sits at a rail.
     - Blocks noise, pm rows, bandwidth
     - Held-phase benches add a bench-only 1 Tohm noiseless path from each output to the
       virtual ground it feeds back to, and print the output CM.
     - noise, loop and ac at every corner
   * - C1
     - With a 10 ms supply ramp the RC timer expires before the bias works, so the
       virtual grounds are never tied to VCMI and the pseudo-resistors alone take tens
       of ms.
     - Degrades start-up on slow supplies
     - The window is held open while VCMI still rises. A switched-capacitor copy of VCMI
       (about 0.75 ms at 100 kHz) lags it by 85 to 105 mV on a 10 ms ramp, and a
       comparator with 21 to 44 mV of threshold clears the timer while VCMI is ahead of its
       copy. On the slow_ramp bench (input_bias alone, clocks from the start) the window
       closes 0.76 ms (ff_hot) to 1.36 ms (ss_cold) after the ramp. 2 ms after the ramp the
       virtual grounds are within 0.18 mV of VCMI and 0.001 mV of each other at all six
       corners
       (`signoff sim signoff/magpie.toml slow_ramp --corner NAME` at each corner).
     - the project's rows slow_ramp_vg_cm and slow_ramp_vg_diff at every corner
   * - C2
     - A clock that starts 1 ms after VDD leaves the loop open during the pulse, so offset
       rails the outputs and about 19 mV stays on the virtual grounds when chopping starts.
     - Blocks start-up with a late clock
     - The window starts at the first clock edges. A charge pump on CLK and CLKB holds a
       detector node low only while the clock runs. With no clock the switch stays open
       and the timer is cleared, so a clock that stops and starts again gives a new
       window. The late_clock bench leaves at most 0.0042 mV between the virtual grounds
       (ss_cold), and the noise bench, whose clock is held, reads 19.14 nV/rtHz at worst
       (ff_hot_lowv) with the switch open (`signoff sim signoff/magpie.toml late_clock
       --corner NAME` and `... noise --corner NAME` at each corner).
     - the project's row late_clock_vg, and noise at every corner
   * - C3
     - The startup row judged settling against the run's own final value, so an output
       that settles to a wrong value passes.
     - Lets a failed start-up pass
     - The startup bench takes its reference gain from the same record (+10 mV, then
       -10 mV after 1300 us), judges settling within 1% of 10 mV times that gain, and
       reports the record length, which fails the row, when more than 0.5 mV stays
       between the virtual grounds.
     - startup row at every corner
   * - C4
     - The sinks and cascodes after CH2 add their 1/f noise at baseband, which the 100 kHz
       noise figure leaves out.
     - Degrades the model's 10 Hz to 1 kHz noise
     - Not built yet. The model must add the post-CH2 devices' noise from an OTA .noise
       run over 10 Hz to 1 kHz, referred through gm1 and the noise gain, to the chopped
       floor.
     - listed as open with the model

Second round
------------

The first circuit met every locked row at the five corners on the eight locked seeds. The
second round looked one step outside those cases: 200 seeds of the offset bench at tt, the
crossings of the specification's ranges, and operating points of single seeds. An
independent reading of the revised plan and the landed circuit added R15 to R19. The
failing cases below are the figures of that round (Design review of the plan, section
"Second round"). The fixes stay inside the revised plan (Architecture, section "Revision
after the first circuit"): pair cascodes before CH2, series sinks, a true T-switch and a
clock-timed window in input_bias, and the drawn first stage. No topology beyond it was
built, so no further review was held. Figures in the fixes come from the schematic, or
from the schematic with the extracted ota_stage1 where they say so, and name their runs.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R11
     - 200 seeds of the offset bench at tt read σ = 31 uV and a worst of 93 uV, and 10 of
       them exceed 60 uV. The eight locked seeds pass by the draw.
     - Blocks offset yield
     - The mechanism was settled first (R19). nfet cascodes of 500/0.5 um now sit between
       the pair and the folding nodes, before CH2, and each sink is two 20/20 um units in
       series. On the schematic 200 seeds at tt read σ = 7.7 uV, worst 20.9 uV, none over
       60 uV (`signoff sim signoff/magpie.toml offset --corner tt --samples 200`, on
       82f7e1b). The record of `make offset-spread`, on the schematic with the extracted
       ota_stage1, reads σ = 6.78 uV, worst 23.0 uV, none over 60 uV. The last run reads
       -18.1 to 17.3 uV for the mean ± 3σ of 30 seeds.
     - the project's row offset_spread (signed offset, 30 seeds at tt, mean ± 3σ within
       ±60 uV), and the record of `make offset-spread`
   * - R12
     - The middle node of each power-up switch floats while the switch is open. At ff_hot
       the off isolation pfet has 0.4 V across it and leaks into the virtual ground, so
       seed 7 puts VGP 5.9 mV and VGN 1.9 mV below VCMI and the output carries 0.71 V of
       ripple.
     - Blocks offset at hot corners
     - A true T-switch. MS4P and MS4N tie the middle node to VCMI while the switch is
       open, so the off isolation device sees microvolts. The last run reads at most
       0.6 uV between the grounds and 0.4 uV from VCMI.
     - the project's rows vg_op_diff and vg_op_vcmi at every corner and on the eight
       seeds, and the planted fault floating_tee
   * - R13
     - At ff, 1.71 V and 85 C the same leak leaves 11 mV between the grounds on seed 7,
       1.9 V of differential ripple and 118 uV of offset.
     - Blocks offset at the crossing
     - R12, and the crossing is the project's corner ff_hot_lowv, where the locked rows
       with no corner list run too. The last run reads 10.9 uV of offset there at worst.
     - the project's row offset_lowv (8 seeds at ff_hot_lowv), and every row without a
       corner list
   * - R14
     - No row holds the outputs inside the stage-2 range while the chopped ripple rides
       on the signal.
     - Degrades swing margin
     - A row with +10 mV applied, ripple included. The last run reads 579 mV at worst
       (ff_hot_lowv).
     - the project's row output_swing (at least 250 mV from each rail), every corner,
       8 seeds
   * - R15
     - A window gated only by clock activity keeps the switch closed while the clock is
       held, as in the noise, loop and ac benches. At 85 C its 1 to 10 MOhm adds 20 to
       63 nV/rtHz at the input.
     - Blocks noise
     - The switch is open with no clock. A charge pump on CLK and CLKB holds a detector
       node low only while the clock runs, the window starts at the first edges, and a
       clock that stops clears the timer with the switch open.
     - noise at every corner, and the late_clock bench
   * - R16
     - With the switch closed at the operating point the R12 check cannot fail, and a
       window that starts at the first clock edge covers most of the offset window at
       ss_hot.
     - Degrades the R12 check
     - The chopping fixture starts with .ic on the detector and timer nodes in their
       released state, and vg_op reads the grounds only when the switch is open.
     - vg_op_diff and vg_op_vcmi, and the planted fault floating_tee
   * - R17
     - A bias-valid flag that follows the folding reference fires at 1.47 to 1.59 V on a
       10 ms ramp, and VCMI still rises by 0.07 to 0.25 V after it.
     - Blocks slow_ramp_vg_cm
     - The window is held open while VCMI runs ahead of a switched-capacitor copy of
       itself (case C1 above).
     - slow_ramp_vg_cm and slow_ramp_vg_diff at every corner
   * - R18
     - A row on folding-node settling cannot fail for a real layout slip. The slip that
       matters is 1 fF more from a CH2 clock line to one virtual ground, which carries
       1.8 fC per edge.
     - Degrades the layout check
     - The drawn ota_stage1 is judged by the charge one CH2 edge puts between VGP and VGN,
       with the grounds loaded as in the macro. The settling is printed. FP, FN, CP, CN,
       DP, DN, TAIL, GA and GB are labelled in the top cell. The last run reads 4.6e-9 fC
       at worst, and 2.63 to 2.97 fC with the fault.
     - the row ch2_charge of signoff/ota_stage1.toml (at most 0.1 fC), and the planted
       fault ch2_clock_by_vgp
   * - R19
     - The plan put the unchopped cascodes at 6 uV σ. A 1 mV gate step moves the grounds
       by 40 uV for one sink and 8.5 uV for one cascode, and the chopped loop reads 2.4
       to 4 times the static term.
     - Blocks the R11 budget
     - The split bench settled it. The cascodes acted through charge: CP and CN sit a
       ΔVth apart, so FP and FN step at every CH2 edge and the pair's gate-drain overlap
       (about 0.25 pF) carries each step onto its virtual ground. The pair cascodes hold
       the pair's drains still. On the eight seeds the chopped offset now equals the
       static term within 0.6 uV (Design failures, "Offset of the unchopped cascodes"
       and "Offset spread over 200 seeds").
     - the split bench, printed per seed in the record of `make offset-spread`

Cases found while the second round was built, and worked through against the same
questions:

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R20
     - The clock detector of input_bias sees CLK and CLKB both held high as a running
       clock, so the power-up switch could close with no chopping.
     - Degrades noise outside the pin range
     - None. CLK and CLKB are a complementary pair, and the held-phase benches hold them
       complementary as the pins allow.
     - not run
   * - R21
     - A rise of VCMI faster than about 0.03 V/ms, such as a supply step, opens the
       power-up window again for one timed length.
     - None in normal use
     - None. The window then clears whatever charge the step left on the virtual grounds,
       which is what it is for, and the chopping benches start with the window closed.
     - powerup and slow_ramp benches
   * - R22
     - The rise comparator of input_bias has about 3 mV σ of offset (estimate), and the
       slow_ramp rows first ran without mismatch.
     - Degrades start-up on slow supplies
     - The slow_ramp rows run on the eight seeds at every corner.
     - slow_ramp_vg_cm and slow_ramp_vg_diff
   * - R23
     - Under mismatch the CMFB2 copy of the loop bench settles at a wrong operating point
       (both outputs at 0.21 V, ss_cold_lowp seed 1), so no phase margin can be read over
       the seeds.
     - Leaves stability over mismatch unshown
     - Fixed in the third round (R24). The copy sat in the state of R24's seed 18, and the
       loop bench now probes all three loops in one closed copy of the macro, so every seed
       is measured at its own operating point (Design failures, "Loop bench under
       mismatch").
     - the project's rows pm_signal_seeds, pm_cmfb1_seeds and pm_cmfb2_seeds

Third round
-----------

With the specification built, the third round looked at the part in use: every die, the
events a transmitter sees, and what an integrator needs. One independent designer read the
whole landed design and worked cases with hand figures and operating-point runs, an
integration trial built the macro from the documents alone, and runs of that round applied
events that no bench applied. A second independent reading of the revised plan added R31
to R35. The failing cases are the figures of that round (Design review of the plan, section
"Third round"). This project has so far built the fixes of R24 to R27 and R29 to R31 (apart from the
ripple loop's range in R31), and of R34 and R35. The others belong to later work, as the
last column says.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R24
     - The CMFB1 tails copied the IREF diode at 0.16 to 0.18 V of Vds against its 0.7 V,
       so at ss_cold the sinks could take at most 13.6 uA against a branch of 7.5 uA with
       a σ near 2.7 uA. One die in 200 left the range and its open-loop gain fell to 20 dB.
       Stage 2 followed the stage-1 common mode, so the supply current spread by 26 uA σ.
     - Blocks yield, degrades supply
     - Confirmed first with the ota bench at ss_cold on seed 18, schematic (fold 91.6 uA, tails
       1.87 and 1.79 uA, O1 CM 1.26 V, 175 uA in each stage-2 device). CMFB1 now sets the
       folding sources through their own gate VFOLD, and the sinks after CH2 are static.
       Its sense tails copy a reference held at their own Vds, the IREF copies are one
       10/2 family, and stage 2 runs at gm/Id near 10 from a 2/2 replica (Design failures,
       "Stage-1 common mode out of the CMFB1 range under mismatch").
     - `make ota-spread` (200 seeds at tt and ss_cold), the project's rows cmfb1_range and
       supply_spread, and the planted fault cmfb1_static_unit
   * - R25
     - Bridge excitation switched on after the power-up window steps the input common
       mode by 0.9 V, and only leakage brings the virtual grounds back.
     - Blocks function in use
     - A ground comparator in input_bias re-opens the tee whenever the ground common mode
       leaves VS by more than its trip (fourth round, R39 and R43).
     - the project's rows excitation_late and supply_events at every corner, and the
       planted fault ground_comparator_open
   * - R26
     - 60 mV of supply ripple at 10 kHz re-opens the power-up window every period.
     - Blocks noise in use
     - The rise detector is gone. The timer re-arms on power-on, on clock restart and on
       the ground comparator, which watches the grounds against the filtered VS, so supply
       ripple no longer reaches it (fourth round, R39). A window that opens while ripple is
       present still repeats until one ends near the ripple's mean, which is open
       (ripple_rearm in signoff/pending).
     - the project's row supply_ripple at every corner, and events_pins through the pins
   * - R27
     - The sinks after CH2 are not chopped, so their 1/f noise reaches the signal: a 1/f
       corner near 15 Hz and 146 nV rms from 0.1 to 10 Hz in the model's parameters.
     - Degrades noise in the sensor's band
     - Each sink is four 20/20 units in series on a static gate at 5 uA instead of two at
       10 uA, so its noise power falls by about eight. The datasheet now gives the band
       figure and the corner instead of calling the low-frequency noise the chopped floor.
     - the project's row noise_lf at every corner
   * - R28
     - CH2 leaves the OTA's own offset as a square wave at the output, which an ADC that
       samples once a period reads as offset.
     - Blocks offset for a sampling ADC
     - Later work: the ripple-reduction loop.
     - not built here
   * - R29
     - An integrator could not simulate the macro from the documents alone.
     - Blocks integration
     - `make views` writes one-file netlists of the macro from the schematics and with the
       extracted ota_stage1 (its port order checked against the schematic), a kit include
       file per corner and the run folder's .spiceinit. The README's "How to simulate"
       gives the sections, the include list, ``ngbehavior=hsa`` and an example deck, which
       `make demo` runs at tt without signoff. The pins bench drives the macro through its
       pins alone from a supply ramp. The model has the macro's ports and takes its figures
       as parameters from model/magpie_ccia_params.svh, which `make model-records` writes
       for tt, ss_cold and ff_hot.
     - the project's rows pins_gain, pins_vout_cm and pins_swing at every corner and on 8
       seeds at tt; the model's tests on the committed parameter file
   * - R30
     - The datasheet lacks the input and output common-mode ranges, the supply current
       with IREF and its spread, and several system rules.
     - Degrades integration
     - The datasheet gives the input common-mode range with its runs, the output common
       mode through the pins, the IREF range over which the short benches' rows hold, the
       supply with and without IREF and its spread, a sampling rule for the ADC with the
       square-wave and spike sizes after a real power-up, the clock's load, duty and edges
       as requirements, a TRIM change and input overloads in operation, and the views
       delivered and not yet drawn. It no longer calls the part a hard macro.
     - `make integration-runs` (records/integration_runs.md) and the datasheet's tables
   * - R31
     - The reviewer predicted that a resistor on the grounds charges the OTA offset onto
       Cfb until the output clips. The runs of that round did not show it: through the
       pins at tt on four seeds the square wave and the ground difference stayed flat
       while the tee was closed, and relaxed over about 25 ms after it opened, to the
       offset bench's state within 0.2 uV. A real power-up did leave up to twice the square
       wave of a bench that starts from .ic (seed 4: 108 mV against about 55 mV).
     - Degrades swing and the ripple loop's range; growth not confirmed
     - The pins bench runs on the 8 locked seeds, and on 8 seeds at every corner in `make
       integration-runs`, and on 200 seeds at tt in `make pins-spread`. After a real
       power-up the square wave reached 76.4 mV at ff_cold over the 8 seeds, and 170.9 mV
       over the 200 seeds at tt (mean 52.3 mV, σ 38.1 mV). The outputs kept at least 732 mV
       from either rail. A ripple loop whose range covers that state is later work.
     - the project's rows pins_swing_seeds and pins_vout_cm_seeds; the ripple loop's range
       is not built here
   * - R32
     - Sensing the ripple at the stage-1 output divides the square wave by the stage-2 gain
       but not the integrator's offset.
     - Blocks the ripple loop's budget
     - Later work, with the ripple loop.
     - not built here
   * - R33
     - With the clock held, a ripple loop would wrap stage 1 as a DC servo that the
       held-phase benches then measure.
     - Blocks the held-phase rows
     - Later work, with the ripple loop.
     - not built here
   * - R34
     - Two independent 2% currents of 85 and 77.5 uA give a branch σ of 2.3 uA, so a CMFB1
       range of ±50% of the branch is only ±1.6 σ.
     - Blocks the bias plan
     - The branch no longer has to be absorbed by the sinks. CMFB1 moves the folding
       sources over ±23 uA about their centre, about ten times the σ of what it must
       absorb, and the sinks carry a defined 5 uA. The current table is in the README.
     - cmfb1_range on 8 seeds at every corner, and `make ota-spread`
   * - R35
     - Longer sinks on the CMFB1 gate would load it five to six times more and take
       pm_cmfb1 down, as a fourfold move once did.
     - Blocks pm_cmfb1 with the noise fix
     - The long sinks sit on the static VBNS, and CMFB1 drives a gate of two 3/3 units
       plus the folding sources before CH2.
     - pm_cmfb1 and pm_cmfb1_seeds at every corner, noise_lf

Review of the changed bias plan
-------------------------------

Moving CMFB1 from the sinks to the folding sources changes the architecture, so the
changed plan went to one more independent reviewer with the specification alone. It
worked the headroom, range, start-up and stability of the new loop with small decks of its
own at the corners and on 40 seeds at tt. Three faults came back. It also found that the
sinks' 1/f current falls to 0.12 of its power, that the loop settles from O1 at either
rail, and that the fold centre holds at all six corners with ideal tails.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R36
     - The plan's pfet sense pairs need about 0.77 V of Vsg at ss_cold, which leaves the
       VBPF tail copies at 0.22 to 0.31 V against a Vdsat of 0.37 V. The steer then sits
       off centre and O1 CM 27 mV below VREF1.
     - Degrades cmfb1_range
     - The first circuit showed the same (Design failures, "CMFB1 sense tails in triode
       at ss_cold"). The sense pairs are lvt nfets, and their tails copy M13, which M14
       holds at the tails' own Vds.
     - cmfb1_range at ss_cold
   * - R37
     - The fold error is about 2.5 uA σ per side, and the planned minimum range of 3.4 uA
       of sense current leaves only 1.8 σ to the 25% mark at ss_cold.
     - Degrades cmfb1_range
     - The sense tails carry 2 x 2.6 uA and M9 copies all of A, so the fold can move by
       about ±23 uA. The static copy M10 is 12.2/2 (24 um²) in the new 10/2 family.
     - cmfb1_range on 8 seeds, `make ota-spread`
   * - R38
     - The sink Vds row at 300 mV would pass a stack of four 20/20 units in triode: at
       0.30 V the stack is 5 to 10% low and its output resistance falls fifty times.
     - Degrades sink_headroom
     - The project's row sink_headroom now asks for 450 mV.
     - sink_headroom at every corner


Fourth round: the grounds in use
--------------------------------

With the bias rebuilt, one independent designer read the landed circuit and the plans for
the virtual grounds and the ripple-reduction loop, and runs of that round checked what a
bench could show (Design review of the plan, section "Fourth round"). The grounds' part of
it is built here. R41 and R42 belong to the ripple-reduction loop and stay with it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R39
     - The window ended once VCMI rose more slowly than the rise detector could see. A
       100 ms supply ramp left the grounds 423 mV below VCMI 2 ms after the ramp at tt.
     - Blocks start-up on a slow supply
     - A comparator in input_bias watches the ground common mode against VS and re-arms the
       timer while they differ by more than its trip, 9.1 to 13.5 mV over the corners
       (ground_comparator bench, input_bias schematic). The window now ends on the
       grounds' state, and the rise detector is gone. The 50 ms ramp replaces the 100 ms
       one in CI, because 100 ms of input_bias costs 5 to 7 minutes of CPU a corner.
     - the project's rows slow_ramp_50_vg_cm, slow_ramp_vg_cm and slow_ramp_vg_diff, and
       `make slow-ramp-long` (100 ms at every corner)
   * - R40
     - With the excitation switched off the tail starved, O1 rose to VDD and CMFB2 turned
       the stage-2 loads fully on: 567 uA of supply on average at tt, with peaks of 1.46 mA.
     - Blocks the supply budget in use
     - The comparator opens a window at the step, so the tee holds the grounds at VCMI
       while the tail would starve, and a clamp in cmfb2 holds VBP2 up once a replica of a load finger passes about twice its normal
       current. With O1 forced to VDD the loads carry 1.56 to 1.99 times their normal
       current over the corners, against 12.6 to 22.9 before (stage2_bound bench).
     - the project's rows supply_events and stage2_bound at every corner
   * - R41
     - A ripple loop that senses at FBP and FBN nulls the signal.
     - Blocks the ripple loop
     - Later work, with the ripple loop.
     - not built here
   * - R42
     - The ripple loop's range was sized at tt, while gm1 grows at cold.
     - Blocks the ripple loop at cold
     - Later work, with the ripple loop.
     - not built here
   * - R43
     - A servo on the far ends of the pseudo-resistors cannot move the grounds, and a
       detector on the stage-1 common mode never sees an upward step.
     - Blocks excitation_late
     - Neither was built. The comparator sees both directions at the grounds themselves,
       and the excitation bench steps both ways.
     - the project's row excitation_late, with its planted fault ground_comparator_open

The comparator was built as the plan asks, with three changes that the runs of this round
pointed to.

- The plan asks it to release the tee below about 5 mV. The trips spread by about 1.3 mV σ
  over seeds at tt, so a release threshold of 5 mV would sit about 4 σ from VS, and a die
  beyond it would hold the tee closed for good, with its megohms on the grounds. The
  comparator trips at 9.1 to 13.5 mV instead (nominal, over the corners), and it does not
  release the tee itself: it re-arms the timer, whose full window then ties the grounds to
  VCMI until they agree to well under a millivolt.
- The plan asks it to work with or without a clock. It senses without a clock, but it acts
  only through the timer, and the timer runs only with a clock. A first version also closed
  the tee directly while FAR was high. That made a loop through the tee that every operating
  point without a clock must solve, and at ss_cold it did not converge: the noise bench fell
  back on a wrong operating point and read a spectrum falling as f^-2.84, and the loop bench
  fell back on a transient operating point with the output common mode 12 mV low (Design
  failures, "Operating point with the comparator on the tee"). Without a clock the grounds
  are left to the pseudo-resistors, as the run of R40 found harmless (248 uA at tt with the
  clock 1 ms late), and the first clock edges open the timed window.
- VS is now tied to VCMI while the tee is closed. Released at the first clock edges, VS
  lagged a VCMI that was still rising, and the comparator held the window for about 2.5 ms
  (Design failures, "Power-up window held by a lagging VS"). With supply ripple during a
  window the grounds follow VCMI through the tee while a filtered VS would not, so the
  comparator re-arms the timer only once a window has run out. That keeps a window from
  lasting for ever, but not from being followed by another: through the pins with 60 mV of
  ripple, the tee was closed for 484 of 800 us after a pulsed bridge at tt (Design failures,
  "Windows re-armed by supply ripple").
