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
       less noise and half the gate capacitance. The last run reads 18.96 nV/rtHz at
       ff_hot.
     - noise row at every corner, with the pair's share printed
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
       They are now 160/8 um (1280 um²), and the last run reads 55.5 uV at worst.
     - offset row, 8 seeds at every corner
   * - R7
     - The stage-1 stack does not close at ss_cold and ff_hot: folding source, sinks with
       their cascode and the stage-2 Vgs as the output CM.
     - Degrades A0 and CMFB1 margin
     - The cascode gate comes from a resistor and cascode replica, and the folding sources
       copy a Sooch reference that sees their own Vsd. The sinks are single 20/20 um
       devices. VCMI is 0.6 VDD for the tail, the stage-1 output CM is a replica of the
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
     - model bench, not built yet and listed as open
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
