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
different Vds, and only 2.5 uA was left. A second try with 10 uA nominal still left
2.8 uA at tt and none at ss_cold, where the folding nodes collapsed onto the tail and the
gain fell to zero. Two things were wrong. The mirrors had different finger widths from
their references (13 um tail fingers against a 5 um diode), and the folding reference
worked at 1.5 V of Vsd against 0.5 V in the folding sources. Every mirror is now built
from fingers of its reference (5/1 nfet, 3/3 pfet), and the folding reference is a Sooch
cascode whose lower device sees the folding-node Vsd through a replica of the stage-1
cascode. The branch now holds 8 to 10 uA at every corner.

Tail in triode at ss_cold
-------------------------

With VCMI at 0.55 VDD (0.94 V at 1.71 V) the pair's Vgs at -40 C left the tail about 0.2 V,
and at 65 uA per side the tail fell into triode. VCMI is now 0.6 VDD (12 of the 20 divider
units), which gives the tail 0.35 V at ss_cold.

Noise at 20.9 nV/rtHz
---------------------

The first pair, 400/2 um per device at 40 uA, gave 20.9 nV/rtHz at 100 kHz at tt, over the
specification's 20 nV/rtHz before the slow corners. The pair's gate capacitance (3.7 pF per
device) raised the noise gain to about 1.8. A sweep of single devices at 50 uA showed that
1000/0.5 um has both less input noise at 100 kHz and half the gate capacitance, so the
product of the two falls by about 18%. With that pair at 50 uA the figure is 17.1 nV/rtHz
at tt, but ff_hot gave 21.0 nV/rtHz, where the pair's 1/f noise is higher. The pair now runs
at 80 uA per side, and the worst corner (ff_hot) reads 19.4 nV/rtHz.

Supply current over the limit
-----------------------------

At 80 uA per side of pair current the macro drew 278 uA at tt against 270 uA. The second
stage went from 25 uA to 15 uA per side, which still puts its pole near 20 MHz, and the
supply current is now 252 uA.

Held-phase operating point latched at ss_cold
---------------------------------------------

The first bench-only DC path was a plain 1 Tohm resistor from each output to the virtual
ground it feeds back to. At ss_cold the pseudo-resistors are far above 1 Tohm, so that
resistor set the common mode of the virtual grounds from the outputs. The operating point
then latched with the tail in triode and the outputs near ground. The path now carries only
the differential output, around VCMI, and every corner finds the right operating point.

Kit geometry limits
-------------------

nfet_01v8 has no model bin for L = 40 um, and the netlist stops with no valid model name,
so the sinks stay at 20/20 um. nfet_01v8 at exactly W = 0.42 um and L = 20 um returns NaN at
Vds = 0 in the ss corners, so the power-up pull-up nfets use L = 16 um.

Latched OTA bench
-----------------

A first open-loop OTA bench closed the DC loop with one controlled source per side, which
also fed the common mode back with positive sign, and the operating point latched with
the tail at 0 V. The bench now feeds back only the differential output.

Offset of the unchopped cascodes
--------------------------------

With cascodes of 40/8 um the offset bench gave up to 104 uV over 8 seeds at the five
corners, against 60 uV. Doubling the sinks' area left every seed where it was, while each
doubling of the cascodes' area moved the large seeds by about 1/sqrt(2). Their Vth mismatch
shifts the folding node, and the pair's drain conductance (16 uS at L = 0.5 um) turns that
into a steady current after CH2. The cascodes are now 160/8 um and the CH2 switches 16/0.35
um, and the worst of the 40 runs is 55.5 uV.
