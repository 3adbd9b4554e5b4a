Design failures
===============

Each failure met while the first circuit was brought up at tt, with its cause and the fix
that is now in the design.

Cascode gate below ground
-------------------------

With standard pfet_01v8 cascodes of 40/8 um the bias replica put VBPC at 0.09 V at tt,
because the cascode source sits 0.4 V below its well and the body effect raises its Vth to
about 1.2 V. At ss_cold the gate would have needed a negative voltage. The cascodes and
their replica are now pfet_01v8_lvt, which puts VBPC near 0.47 V.

Output common mode 48 mV high
-----------------------------

The first CMFB2 error amplifier had a diode load on both sides, so its gain was about one
and the output CM sat 48 mV above VCM. A mirror load makes VBP2 a high-impedance output,
and the output CM now lands within 1 mV of VCM.

CMFB2 loop at 32 degrees
------------------------

With the high-gain error amplifier the CMFB2 loop crossed over at 21 MHz, where the
stage-1 poles are, and showed 32 degrees of phase margin. 3.6 pF of MIM from VBP2 to VDD
makes VBP2 the dominant pole, and the loop crosses at 1.9 MHz with 80 degrees.

Starved cascode branch
----------------------

The first stage had 46 uA folding sources against 40 uA per side of input pair, so 6 uA
was meant for the cascodes. The folding sources and the tail copy their diodes at very
different Vds, and only 2.5 uA was left. The branch now has 10 uA nominal (60 uA folding
sources against 50 uA of pair current), and the sinks are 20/20 um devices in strong
inversion.

Noise at 20.9 nV/rtHz
---------------------

The first pair, 400/2 um per device at 40 uA, gave 20.9 nV/rtHz at 100 kHz at tt, over the
specification's 20 nV/rtHz before the slow corners. The pair's gate capacitance (3.7 pF per
device) raised the noise gain to about 1.8. A sweep of single devices at 50 uA showed that
1000/0.5 um has both less input noise at 100 kHz and half the gate capacitance, so the
product of the two falls by about 18%. With that pair at 50 uA the figure is 17.1 nV/rtHz
at tt.

Latched OTA bench
-----------------

A first open-loop OTA bench closed the DC loop with one controlled source per side, which
also fed the common mode back with positive sign, and the operating point latched with
the tail at 0 V. The bench now feeds back only the differential output.
