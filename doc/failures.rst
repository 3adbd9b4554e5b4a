Design failures
===============

Each failure met while the circuit was brought up, closed over corners and mismatch, and
drawn, with its cause, the fix that is now in the design (or the reason it is still open),
and the run that showed it. Figures come from the schematic, with the extracted ota_stage1
where a note says so. Runs named "scratch" were ngspice decks
written for the question at hand and not kept. A commit named below is the first one that
holds the fix, and the failing run was made on the circuit just before it.

Cascode gate below ground
-------------------------

With standard pfet_01v8 cascodes of 40/8 um the bias replica put VBPC at 0.09 V at tt,
because the replica's source sits 0.4 V below its well and its Vsg came out at 1.29 V at
6 uA. At ss_cold the gate would have needed a negative voltage. The cascodes and their
replica are now pfet_01v8_lvt, and the same run then gave VBPC = 0.47 V. Seen in a scratch
operating point of bias alone at tt. Fixed in d0bceef.

Output common mode 48 mV high
-----------------------------

The first CMFB2 error amplifier had a diode load on both sides, so its gain was about one
and the output CM sat 48 mV above VCM. A mirror load makes VBP2 a high-impedance output,
and the output CM came to 0.9004 V against 0.9 V. Seen in a scratch open-loop OTA deck at
tt. Fixed in d0bceef.

CMFB2 loop at 32 degrees
------------------------

With the high-gain error amplifier the CMFB2 loop crossed over at 21 MHz, where the
stage-1 poles are, and showed 32 degrees of phase margin. 3.6 pF of MIM from VBP2 to VDD
makes VBP2 the dominant pole, and the loop then crossed at 1.9 MHz with 80 degrees. Seen
in the loop bench at tt, run as plain ngspice with stand-ins for the four cells not yet
drawn. Fixed in f31d754.

Starved cascode branch
----------------------

The first stage had 46 uA folding sources against 40 uA per side of input pair, so 6 uA
was meant for the cascodes, and only 2.5 uA was left (a scratch operating point at tt with stand-ins for the undrawn cells).
A second try with 10 uA nominal still left 2.8 uA at tt and none at ss_cold, where the
folding nodes collapsed onto the tail and the fullscale bench gave a gain of -0.008. Two
things were wrong. The mirrors had different finger widths from their references (13 um
tail fingers against a 5 um diode), and the folding reference worked at 1.5 V of Vsd
against 0.5 V in the folding sources. Every mirror is now built from fingers of its
reference (5/1 nfet, 3/3 pfet), and the folding reference is a Sooch cascode whose lower
device sees close to the folding-node Vsd. The branch then held 8 to 10 uA at tt, ss_cold
and ff_hot. Seen in scratch operating-point decks run through `signoff sim` at tt, ss_cold
and ff_hot, and in `signoff sim ... fullscale --corner ss_cold`. Fixed in dd9525e.

Tail in triode at ss_cold
-------------------------

With VCMI at 0.55 VDD (0.94 V at 1.71 V) the tail had about 0.2 V at ss_cold and carried
85 uA instead of 130 uA. VCMI is now 0.6 VDD (12 of the 20 divider units), and the tail
now had 351 mV at ss_cold in the whole sign-off run of the first circuit (tail_headroom).
Seen in the same scratch operating-point deck at ss_cold. Fixed in dd9525e.

Noise over 20 nV/rtHz
---------------------

The first pair, 400/2 um per device at 40 uA, gave 20.9 nV/rtHz at 100 kHz at tt (noise
bench with stand-ins) before the slow corners. The pair's gate capacitance (3.7 pF per
device) raised the noise gain to about 1.8. A scratch sweep of single devices at 50 uA at
tt showed that 1000/0.5 um has both less input noise at 100 kHz and half the gate
capacitance, so the product of the two falls by about 18%. With that pair at 50 uA the
figure was 17.1 nV/rtHz at tt, but `signoff sim ... noise` gave 21.0 nV/rtHz at ff_hot,
where the pair's 1/f noise is higher. The pair now runs at 80 uA per side (fixed in
5f7529d), and the whole sign-off run of the first circuit read 18.96 nV/rtHz at ff_hot.

Supply current over the limit
-----------------------------

At 80 uA per side of pair current `signoff sim ... supply --corner tt` gave 278 uA against
270 uA. The second stage went from 25 uA to 15 uA per side, which still puts its pole near
20 MHz, and the same bench then gave 252 uA (fixed in 5f7529d). The whole sign-off run of the
first circuit read 255.8 uA.

Held-phase operating point latched at ss_cold
---------------------------------------------

The first bench-only DC path was a plain 1 Tohm resistor from each output to the virtual
ground it feeds back to. At ss_cold the pseudo-resistors are far above 1 Tohm, so that
resistor set the common mode of the virtual grounds from the outputs. The operating point
then latched with the tail in triode (94 mV) and the outputs at 0.07 V. The path now
carries only the differential output, around VCMI, and every corner finds the right
operating point. Seen in `signoff sim ... ac` and `... loop` at ss_cold. Fixed in 8963096.

Offset of the unchopped cascodes
--------------------------------

With cascodes of 40/8 um the first whole sign-off run gave up to 104 uV over 8 seeds at the
five corners, against 60 uV. In `signoff sim ... offset --corner tt` (8 seeds) doubling the
sinks' width left every seed where it was, while each doubling of the cascodes' area moved
the large seeds by about 1/sqrt(2). The cascodes went to 160/8 um and the CH2 switches to
16/0.35 um (fixed in 909a203), and the worst of the 40 runs in the whole
sign-off run of the first circuit was 55.5 uV.

The first reading of this was wrong. It held that a cascode's Vth mismatch moves its
folding node and that the pair's drain conductance turns this into a steady current. The
split bench shows that path is small: with the choppers held, a 1 mV step on one 160/8
cascode gate moves the virtual grounds by 8.5 uV, against 40 uV for one 20/20 sink
(`signoff sim signoff/magpie.toml split --corner tt` on 2935d11). What the cascodes do
instead goes through charge. CP and CN sit a ΔVth apart, and CH2 hands each folding node
from one to the other at every edge, so FP and FN step by ΔVth twice a period. The pair's
gate-drain overlap (0.245 fF/um in the kit, about 0.25 pF at W = 1000 um) puts each step
onto its virtual ground in step with the chopper, and the loop holds that like any
unchopped offset. A sink does the same, more weakly, through the cascode's Vsg. Scratch
runs of the offset deck at tt without mismatch, with a 1 mV gate step injected as a drain
current, gave 55.0 uV for one cascode against 13.3 uV from the held-phase operating points,
and 87.5 uV for one sink against 62.3 uV. With σVth of 0.30 mV per cascode and 0.17 mV per
sink this adds to 31 uV σ over the four devices, as the 200-seed run of the second review
measured. Doubling the sinks' width did nothing because a sink in strong inversion
contributes gm times σVth, which goes as 1/L alone.

Kit geometry limits
-------------------

nfet_01v8 has no model bin for L = 40 um, and the netlist stops with no valid model name
(`signoff sim ... supply --corner tt`), so the sinks are built of 20/20 um units. nfet_01v8
at exactly W = 0.42 um and L = 20 um returns NaN at Vds = 0 in the ss corners (powerup
bench while input_bias was drawn), so the power-up pull-up nfets use L = 16 um.

Offset spread over 200 seeds
----------------------------

200 seeds of the offset bench at tt gave σ = 31 uV, and 10 of them exceeded 60 uV. Both
terms of the note above were cut. nfet cascodes of 500/0.5 um (M18, M19) now sit between
the pair and the folding nodes, before CH2, so the pair's drains no longer step and their
own mismatch is chopped. Their gate VBNC comes from a replica in bias: a pair device on
VCMI as a follower copies the tail voltage, four resistors of about 27 kohm at 2.6 uA add
the pair's Vds, and a cascode replica on top gives the gate. The pair keeps 274 to 304 mV
of Vds and its cascode 298 to 631 mV over the six corners (`signoff sim
signoff/magpie.toml ac --corner C`). Each sink is now two 20/20 units in series (20/40,
since L = 40 um has no model bin), which halves its contribution. A 1 mV step then moves
the virtual grounds by 1.2 uV for one pfet cascode and by 25 uV for one sink. In the
scratch runs one cascode now gives 2.5 uV of chopped offset against 1.9 uV static, and one
sink 41.1 uV against 39.4 uV, so the charge path is gone. The chopped offset equals the
held-phase static term within 0.6 uV on each of the 8 seeds (`signoff sim
signoff/magpie.toml split --corner tt --samples 8`). The same 200 seeds read
σ = 7.7 uV, mean 0.05 uV, worst 20.9 uV (`signoff sim signoff/magpie.toml offset --corner
tt --samples 200`). Fixed in 82f7e1b.

CMFB1 margin under the series sinks
-----------------------------------

The series sinks first came with a CMFB1 diode of two 5/20 units at 2.5 uA, which keeps
the current ratio but halves the diode's gm while the sink gates on VCMFB1 double. The
VCMFB1 pole should have moved down by about four, and pm_cmfb1 fell to 47.6 degrees at tt
(`signoff sim signoff/magpie.toml loop --corner tt`). M9 now copies twice the sense
current into a diode of two 10/20 units, and the same bench reads 61.5 degrees at tt and
54.3 degrees at worst, at ff_hot_lowv. The supply bench reads 265.5 uA at tt with it
(261.2 uA before). Fixed in 82f7e1b.

Clock buses shorted in the first layout
---------------------------------------

The first drawing of ota_stage1 put the GA and GB buses of the clock inverters across
their stripes, like every other group. The inverter fingers are only 1 um and 2 um wide,
so the two buses overlapped and LVS found GA and GB as one net (`signoff extract
signoff/ota_stage1.toml`). Where a row's buses do not fit across its stripes, the script now
puts them below the row and extends the stripes down to them, and the same command then
matched. Fixed in 2de77cc.

CMFB1 ringing without stage 2
-----------------------------

The first deck of the CH2 charge row drove stage 1 with only cmfb1 on O1P and O1N. After
the first clock edge the output common mode rang up from 0.68 V to swings between 0.41 V
and 1.01 V with a period of about 0.3 us, and the virtual grounds moved by up to 17 uV with
it. Without stage 2 and its Miller capacitors the CMFB1 loop has no phase margin. The deck
now drives the whole OTA with its 2 pF loads, and the virtual grounds then step once at
each edge and stay there. Seen in `signoff sim signoff/ota_stage1.toml ch2_charge --corner
tt` on the extracted netlist, with the waveform dumped from a copy of the run folder.
Fixed in 4359653.

Folding nodes unequally coupled to GA
-------------------------------------

In the first drawn cell every bus of a row ran across the whole row, stacked in the order
the nets appear. In the switch row that put FN just under the gate buses and FP two buses
lower, and the extracted netlist gave 1.23 fF from GA to FN against 0.57 fF to FP
(`signoff extract signoff/ota_stage1.toml`). GA and GB move in opposite directions at each
edge, so such a difference kicks FP and FN apart. A bus now reaches only over its own
stripes and on towards its track, buses that do not overlap share a height, and in the
switch row FP and FN sit side by side, mirrored about the centre, nearest the gate buses.
GA and GB each have a mirrored pair of tracks, and the clock inverters sit right above the
switches. The same command then gave 0.747 fF and 0.729 fF from GA, and 0.576 fF from GB to
each. Fixed in ffca36b.

Floating middle node of the power-up switch
-------------------------------------------

While the power-up switch was open, nothing drove the node between its resistive pair
(MS1P, MS2P) and its isolation pfet MS3P. At ff_hot the junction of MS1P pulled that node
well below VCMI, so MS3P had a few hundred mV across it and leaked into the virtual ground,
and the pseudo-resistors turned the leak into DC. On seed 7 the operating point of the
chopping fixture put VGP 5.86 mV and VGN 1.86 mV below VCMI, 4.0 mV apart
(`signoff sim signoff/magpie.toml vg_op --corner ff_hot --samples 8` on the circuit before
the fix). MS4P and MS4N now tie the middle node to VCMI while the switch is open. The same
run then gives at most 0.07 uV between the grounds, and the worst over all six corners and
eight seeds is 0.37 uV. Fixed in 4c5ee5b.

Clock detector dropping out between phases
------------------------------------------

With 0.2 pF on ACT and 0.2 pF on the pump node, each phase B took only half of ACT away, and
the pull-up stack put about 0.3 V back before the next one. ACT then crossed the trip of its
inverter and the first window ended after 7.4 us at tt (`signoff sim signoff/magpie.toml
powerup --corner tt`). The pump capacitor is now twice the ACT capacitor (0.6 pF and
0.3 pF), so a phase B takes two thirds off ACT, and ACT stays below 0.15 V while the clock
runs. Fixed in 4c5ee5b.

Slow copy of VCMI left behind at ss_cold
----------------------------------------

A 0.42/1 pfet held the slow copy on VCMI while no clock ran. At ss_cold it had only the
1.0 V of VCMI as drive and charged the 1 pF copy at 85 mV/us, so the copy was still 0.6 V
low at the first clock edges. The rise detector then held the window open for longer than
the 1 ms of the powerup bench, which found no falling edge (`signoff sim
signoff/magpie.toml powerup --corner ss_cold`). The hold device is now a 2/0.5 lvt pfet,
and the window reads 155 us there. Fixed in 4c5ee5b.

Slow copy pulled down by the window itself
------------------------------------------

When the window opens, VCMI sags while it charges the virtual grounds from 0 V (by 0.5 V at
ff_hot in the powerup bench, whose VCMI divider has 240 kohm). A back-to-back pfet pair from
VCMI to the slow copy, meant as its DC path, conducted at that difference and pulled the
copy down with VCMI. The recovery of VCMI then looked like a rise, and the window lasted
494 us at ff_hot against 238 us at ff_hot_lowv (`signoff sim signoff/magpie.toml powerup
--corner ff_hot`). The pair is gone. Every device on the copy has its well on VCMI, so the
copy still has no DC path to anything else, and the window now reads 311 us at ff_hot.
Fixed in 4c5ee5b.

Offset seeds drawn afresh by the new input_bias
-----------------------------------------------

The new devices in input_bias come before bias and ota_stage1 in the netlist, so every
later device draws a different mismatch sample for the same seed. At ff_hot seed 7 now
reads 68.8 uV against the 60 uV row, where it read 51.8 uV with the old leak. The spread
is that of the old circuit, a signed σ of 34.5 uV over 30 seeds against 33.6 uV before
(`signoff sim signoff/magpie.toml offset --corner ff_hot` on both circuits), so it was
the offset spread of the unchopped devices. With the pair cascodes and series sinks in
ota_stage1 the same command reads at most 11.1 uV on the eight seeds and a signed σ of
6.4 uV over 30 seeds at ff_hot, with the extracted ota_stage1.

Loop bench under mismatch
-------------------------

The first run of the crossings with two seeds of every bench failed each sampled loop run
in the loop figures (benches/small_signal.py), which found the signal loop at -121 degrees at 100 Hz, below its
guard of -90 degrees for a loop that is not negative feedback. Without mismatch the same
point read -84.6 degrees, so the guard was met by only 5 degrees, because the dominant pole
lies below 100 Hz. The sweep now starts at 1 Hz, where the signal loop reads -61 degrees at
tt, and the margins are unchanged (`signoff sim signoff/magpie.toml loop --corner
tt,ff_hot_lowv`). The same sampled runs showed a second fault that is not fixed: copy b of
the loop bench, which opens the CMFB2 loop, settles at a wrong operating point with both
outputs at 0.21 V, after ngspice's dynamic gmin stepping fails (seed 1 at ss_cold_lowp,
rerun by hand in a copy of its run folder). Its CMFB2 return ratio is then about 1e-6, so
no phase margin over the seeds could be read from that copy. That copy was in the state of
the next note, and three copies also meant three different dies under mismatch. The bench
now has one closed copy with all three probes, each driven in turn, so every seed is
measured at its own operating point. On that bench the signal loop first read -177 degrees
at 1 Hz on four of the eight seeds at tt, because the return ratio was formed from the P
side alone and an unbalanced seed adds a common-mode part there. It is now formed from the
differences of the two sides, and the same seeds read -9.5 degrees at 10 mHz, as without
mismatch (the loop bench on 8 seeds at every corner, schematic). Fixed in 7714790.

Noise bench stopped on the extracted stage 1
--------------------------------------------

With the layout key for ota_stage1 in the macro's configuration, the noise bench voided
every run and both noise rows read "not measured". Its lines for the input pair's share
named the devices xm1 and xm2, and the extracted netlist splits the pair into 20 um fingers
numbered by Magic (`signoff sim signoff/magpie.toml noise --corner tt` with the layout
key added). The share now comes from benches/noise_share.sp, run on the schematic by `make
noise-share` from records/diagnostics.toml, and the noise bench prints only the total,
16.39 nV/rtHz at tt with the extracted stage 1 against 16.17 on the schematic. The split
bench, which reads gm by device name too, moved there as well. Fixed in 474406e.

Sampled rows judged at tt alone
-------------------------------

signoff runs a row with `samples` and no corner list at the typical corner only. The rows
output_swing, vg_op_diff and vg_op_vcmi were first written that way, so their eight seeds
ran at tt and never at the hot corners where the leak and the swing matter (`signoff sim
signoff/magpie.toml vg_op` listed tt runs only). Each now names the six corners, with the
reason, and so do the slow_ramp rows, which went onto the eight seeds for the mismatch of
the rise comparator. Fixed in 546dd05, 988f0a1 and 4f16dce.

Sub-millivolt figures read as unmeasured
----------------------------------------

Once the power-up window was fixed, slow_ramp printed 0.128 mV of common-mode error and
late_clock 0.004 mV between the grounds, and signoff took both for figures printed without
their unit prefix against limits of 20 mV and 0.5 mV, so the rows read "not measured"
(`signoff sim signoff/magpie.toml slow_ramp late_clock --corner tt`). The figures are real
and in mV, so both benches list them in `as_printed`. Fixed in 43a9e73 and dbbda0f.

Stage-1 common mode out of the CMFB1 range under mismatch
---------------------------------------------------------

The loop bench's CMFB2 copy at ss_cold_lowp seed 1 sat with both outputs at 0.21 V. The
first guess was a bench artefact of ngspice's gmin stepping, but source stepping and
nodesets at the normal operating point land in the same state, and the other two copies of
the same run are normal. That copy's stage-1 outputs sit at 0.98 V with CMFB1 at the top of
its range (1.016 V), so the sinks cannot take the folding current and stage 2 is driven hard
on. The ota bench on 200 seeds (`make ota-spread`, records/ota_spread.md and
records/ota_spread_cold.md) shows the same state on seed 18 at ss_cold: the bias mirrors give
about 10% more current than nominal (MB1 10.4 uA against 9.5 uA), the stage-1 common mode
goes to 1.34 V and the open-loop gain to 20 dB. The same seed at tt stays in range with
0.86 V and 474 uA of OTA current, and the OTA current spreads by 26 uA sigma at tt. The
eight locked seeds do not draw such a die. The bias mirrors were small units (5/1,
3/3) whose mismatch multiplied along the chain, and CMFB1 had little range above its
nominal point.

A schematic run of the ota bench at ss_cold confirmed the mechanism before anything was
changed (`signoff sim signoff/magpie.toml ota --corner ss_cold --schematic --samples 18`,
read by device in a copy of the run folder). Without mismatch the CMFB1 tails carried
1.71 uA at 0.16 V of Vds against the diode's 0.75 V, the branch was 7.46 uA, and four times
the tails gave the sinks at most 13.6 uA. On seed 18 MB1 gave 10.14 uA against 9.40 uA, the
folding sources 91.6 and 90.8 uA, the branch needed 13.7 uA, and the stage-1 common mode went
to 1.26 V with 175 uA in each stage-2 device.

CMFB1 now sets the folding sources through a gate of their own, VFOLD, and the sinks after
CH2 are static stacks on VBNS, so the branch is a defined 5 uA and CMFB1 can move the
folding current by about ±23 uA. The IREF copies are one 10/2 family, and stage 2 runs at
gm/Id near 10. Fixed in 7714790.

Model output one step early
---------------------------

The first model moved its pole before it wrote the outputs of a step, so the sample at a
level change already held the new input. The first window of the trim measurement ends
exactly at the second level step, so its trapezoidal mean took in half a step of the new
level, and with A0 at 2000 the gain factor read 0.9583972 against 0.9584 from the formula
(test_loop_gain_and_settling_lower_the_gain in `python3 -m pytest -q tests/test_model.py`).
The model now writes its outputs first and then moves the pole with the inputs of that
step, the exact form for an input held over the step, so a step reaches 1 - 1/e at one
time constant to the sample. Fixed in 175decc.

Clock edge as a bench parameter
-------------------------------

The bridge fixture was to take the clock edge time as a `.param`, with 2 ns as its default,
so that the offset bench could be swept over the edges. With `{edge}` in place of the
literal 2n, seed 2 of the offset bench at tt read -1.70507 uV against -1.70327 uV before,
while seed 1 kept its figure. ngspice's expression parser returns 2n one ulp (4e-25 s)
below the value of the literal, and that alone moved the figure in its fourth digit
(scratch decks printing @vck[pulse], and the offset deck of `signoff sim
signoff/magpie.toml offset --corner tt --samples 2` rerun by hand with each form of the
clock line). Every expression tried, 2e-9 and {2n} among them, lands on the same value or
two ulps above, so the edges stay literal in benches/bridge.spi and benches/offset_edges.sp
sets them with alter. The duty cycle and the arm resistance are parameters, and the eight
offset seeds at duty 0.5 of `make datasheet-runs` repeat the figures of `signoff sim
signoff/magpie.toml offset --corner tt` from before the change to every printed digit.
Fixed in c10f988.

Trim record generator shadowed by the trim bench
------------------------------------------------

After the model bench and make trim were merged, ten record tests failed with "module 'trim'
has no attribute 'seeds'" (`python3 -m pytest -q tests`). The model bench's tests put
benches/ on the import path and import the trim bench as `trim`, so the record tests, which
imported records/trim.py by the same name, got the bench. The record generator is now
records/trim_record.py. Fixed in 3dba7b5.

Open-loop gain read below its DC value
--------------------------------------

benches/ota.sp said that its DC return from the outputs to the inputs was a 1 Hz low-pass,
but 1 Gohm with 159 mF puts the corner near 1 nHz. The model bench, which reads A0 from the
same fixture, found the OTA's own pole near 7 Hz, so a0_db at 100 Hz (97.6 dB at tt) sits
about 20 dB below the DC gain of 118 dB (`signoff sim signoff/magpie.toml model --corner
tt`). The open_loop_gain row is therefore conservative, and it stays as it is. The comment
now says what the fixture does, and the model bench reads A0 at 0.1 Hz. Fixed in 758aa58.

CMFB1 sense tails in triode at ss_cold
--------------------------------------

The first cut of the new CMFB1 sensed O1 with lvt pfet pairs whose tails were VBPF copies.
With stage 2 at gm/Id 10, VREF1 is 0.80 V at ss_cold, the sense devices needed about 0.75 V
of Vsg, and the tails were left with 0.16 V against a Vdsat of 0.31 V. They carried 1.95 uA
instead of 2.7 uA, O1 CM sat 53 mV below VREF1 and the CMFB1 share left was 28%
(`signoff sim signoff/magpie.toml ota` at all six corners, schematic, on a scratch copy of the
netlists). The sense pairs are now lvt nfets, and their tails copy M13, which M14 holds at
VREF1 less one sense Vgs, so M13 and the tails sit within 6 mV of each other at every
corner. Fixed in 7714790.

VBPF rang at 14 MHz
-------------------

Once the folding sources took their gate from VFOLD, VBPF kept only the small replica
gates, and the cascoded diode of MB2 and MB7 oscillated at 14.4 MHz: 0.58 V peak to peak on
VBPF and 0.24 V on VREF1, and 289 uA of supply current in the chopping bench at tt against
254 uA at the operating point. The loop bench did not see it, because it opens only the
signal and the two CMFB loops. Seen in a held-phase transient with a 0.5 uA step of IREF (a
scratch deck on the noise bench's run folder, schematic). CB1, 1.8 pF of MIM from VBPF to VDD, gives
the node its dominant pole again, and the same step then settles without ringing. The kick
bench keeps this case as the project's row bias_ring at every corner, and the planted fault
vbpf_no_cap removes CB1 (531 mV at tt and 943 mV at ff_hot with the fault). Fixed in
7714790.

Reference unit tried as a stack
-------------------------------

The IREF diode MB0 (5/1, 5 um²) gave about 2% of every copied current per σ, and the supply
current spread by 6.4 uA σ over 60 seeds at tt with the new CMFB1. A first try kept the 5/1
unit and built MB0 as two series pairs of it in parallel (20 um²). The stack does not copy
like a single device: every IREF copy rose by about 9% and the supply current went from
254 to 276 uA at tt (ota bench, schematic, scratch netlists). A static copy of 11.9/2 from the 5/1
reference was worse, 45% high, and pushed CMFB1 out of range at every corner. Every IREF
copy is now built from one 10/2 unit (20 um², σVth 0.75 mV, about 1% of current), the tail
as 16 of them, and the supply current spreads by 3.3 uA σ over 60 seeds at tt. Fixed in
7714790.

Margins of the bias redesign
----------------------------

The redesign aimed at a supply current of at most 262 uA at tt, pm_cmfb1 of at least 60
degrees at every corner and noise of at most 19 nV/rtHz at every corner. The first
complete circuit met all three on the schematic: 256.5 uA in the supply bench at tt, a
worst pm_cmfb1 of 70.1 degrees at ss_hot, and 18.8 nV/rtHz at ff_hot_lowv (`signoff sim`
of supply, loop and noise at the six corners). With the extracted ota_stage1 (the whole
run on 7714790) the supply current reads 256.1 uA, pm_cmfb1 83.5 degrees at worst and
81.6 degrees over the eight seeds, but the noise reads 19.09 nV/rtHz at ff_hot_lowv, 0.09
above the aim and 0.06 below the 19.15 of the circuit before. The input pair gives about 85%
of that floor (its thermal noise and its 1/f noise at 100 kHz) and the folding sources
about 7%. The pair current is pinned by the supply, and longer folding sources would lift
their Vsg and take VFOLD, 0.26 V at ss_cold today, below what the static copy M10 needs
there. No second attempt was made, so the aim stays missed by 0.09 nV/rtHz at that corner.
Low-frequency noise read through the held bench
-----------------------------------------------

The first noise_lf figure integrated the held-phase .noise of the devices after CH2 over
0.1 to 10 Hz directly, and read 84.3 nV rms at ff_hot_lowv and 82.9 nV at ff_hot against
80 nV, while tt read 62.0 nV (the first whole run on 7714790, extracted ota_stage1). Below
about 1 Hz the referred sink noise at the hot corners fell as f^-2 in power instead of the
f^-0.84 it shows from 2 Hz to 1 kHz. With the bench's DC path raised to 1e15 ohm the held gain
was flat at 50.2 down to 0.1 Hz and ff_hot_lowv still read 83.1 nV (a copy of the run
folder), so the cause is not the gain. At 85 C the pseudo-resistors load the virtual
grounds below about 1 Hz and take the feedback factor down with frequency, which raises the
output noise of anything inside the loop. The chopped amplifier sees those grounds only at
100 kHz, where the pseudo-resistors are open. The figure now fits the spectrum of the
devices after CH2 over 10 Hz to 1 kHz and integrates the fit over the band. Every corner
then shows the same exponent, 0.84, and tt reads 61.7 nV, where the direct sum read 62.0.
Fixed in 6e72c5e.


Power-up window held by a lagging VS
------------------------------------

The first ground comparator cleared the timer whenever the grounds were away from VS, and VS
was tied to VCMI only while no clock ran. In the powerup bench VCMI was still rising when
the first clock edges released VS (0.85 V against 0.96 V at 20 us at tt), and VS then
followed with its 0.75 ms time constant. The grounds sat at VCMI through the tee, so the
comparator saw them about 200 mV above VS and held the window past the end of the 1 ms run:
powerup_pulse read -0.16 us at tt and -0.11 us at ss_cold, the sign of a window that never
closed (`signoff sim` of powerup on the schematic of input_bias). VS is now tied to VCMI
while the tee is closed as well, and the comparator re-arms the timer only once a window has
run out. The pulse then reads 145.5 to 413 us over the corners.

Stage-2 clamp stuck on, and CMFB1 disturbed through IREF
--------------------------------------------------------

The first clamp in cmfb2 used a 1/1 pfet as the replica of a load finger and a 1.6/2 nfet on
IREF as its reference sink. The narrow replica carried 0.41 of a 4/1 load finger instead of
a quarter, and the sink 0.82 of its ratio, so the clamp point fell below the normal load
current. It held the loads at 24.9 uA against the 27.9 uA that stage 2 needs, with CMFB2
pinned and 263.6 uA of supply at tt. The replica is now four 4/1 fingers in series. A second
version made the sink of six 10/2 IREF units in series. In normal operation that stack sits
in triode and carries the replica's signal current, and its 120 um² of gate coupled that
current into IREF, so pm_cmfb1 fell from 91.1 to 79.4 degrees at tt (76.8 at ss_hot). A
10 Mohm resistor in front of the stack's gates gave 90.8 degrees back, which confirmed the
path. The sink is now one 3/4.5 device, and pm_cmfb1 reads 90.3 degrees at tt. Seen in
`signoff sim` runs of the loop and stage2_bound benches on the schematic with the extracted
ota_stage1.

Operating point with the comparator on the tee
----------------------------------------------

The first ground comparator also closed the tee directly while FAR was high, so that it
worked without a clock. With the clock held, that is a loop from the grounds through the
comparator and the tee back to the grounds, and the operating point of every held-phase
bench must solve it. At ss_cold gmin and source stepping both failed: the noise bench went
on from a wrong operating point (the grounds 97 mV below VCMI with FAR high) and read a
spectrum after CH2 falling as f^-2.84, and the loop bench fell back on a transient operating
point with the output common mode at 0.843 V against 0.855 V. Nodesets on the comparator
and the grounds cured the noise bench but not the loop bench (`signoff sim` of noise, loop
and kick at ss_cold, schematic with the extracted ota_stage1). The direct path is gone, and
the comparator acts only through the timer, which needs a clock. The held benches then
converge as they did before the comparator.

Comparator trips moved by series strings
----------------------------------------

To take the VS side of the ground comparator's pairs out of the mismatch budget, one
version gave it four strings of two 1/5 units, the W/L of the ground side with four times
its area. The stacked units do not behave as one device of twice the length at these
currents: without mismatch the trips sat 2.6 mV off centre at tt and 3.6 mV at ss_hot, and
over eight seeds the farther trip reached 18.9 mV at ss_hot against the 18 mV of
ground_trip_max (`signoff sim` of ground_comparator, schematic of input_bias). The VS side is
again two 1/5 units in parallel, matched device for device to the ground side, and the trips
are centred within 0.4 mV.

Comparator gates over the noise budget
--------------------------------------

The first ground comparator used 1/6 devices on the grounds, and the noise at ff_hot_lowv
rose from 19.09 to 19.19 nV/rtHz, just over the 0.1 nV/rtHz that the plan allows it. With
1/5 devices it reads 19.17 nV/rtHz, and the trips spread by about 1.3 mV σ at tt (`signoff
sim` of noise and ground_comparator, schematic with the extracted ota_stage1). A 1/4 device
gave 19.16 nV/rtHz but took the farther trip to 17.0 mV on eight seeds at ss_hot.

Windows re-armed by supply ripple
---------------------------------

The supply_ripple bench starts with the window released and the grounds at VCMI, and the
tee stays open there. The events_pins bench drives the pins alone, with 60 mV of 10 kHz
ripple on the supply from the start, a clock from 100 us and a pulsed bridge. There the tee
was closed for 1356 us of the first 2.6 ms and for 484 of the 800 us after it, at tt. While
the tee is closed the grounds follow VCMI, which carries 0.6 of the supply ripple (about
36 mV), and VS is tied to VCMI as well. When the window ends, VS settles to the mean over
0.75 ms while the grounds keep the value of the moment, so the comparator sees up to 36 mV
against a trip of about 11 mV and opens the next window. The gain was not disturbed (0.0012%
from the steady part), but the tee's megohms raise the noise while it is closed. Not fixed:
the tee would have to tie the grounds to a copy of VCMI filtered below 10 kHz that can
also deliver their charge, or end its window at the ripple's mean. It is listed as
ripple_rearm in signoff/pending.

Trim pins at the wrong levels in the first pins bench
------------------------------------------------------

The first pins bench drove each TRIM pin from a behavioural source of the form
``v={floor(code/8)-2*floor(code/16)}*v(vdd)``, so that the code follows the supply ramp. ngspice
did not read the braces as one number there: at code 16 it set TRIM4 to 1.0 V, TRIM3 to -1.6 V
and TRIM0 to -12.8 V. The gain still read 50.124, because the switches still took code 16, but
the TRIM4 inverter sat at mid-rail and the supply read 277 uA against 257 uA. A copy of the
macro with a sense source on each cell's VDD put the 20 uA in cap_network. Each bit is now a
.param of its own and the source is ``v=v(vdd)*bit4``, and the supply reads 257.1 uA at tt
(`signoff sim` of pins).

Clock-pin charge from a sampled current
---------------------------------------

The pins bench first took the charge that CLK draws on a rising edge from ``meas ... integ`` of
the sense source's current. The current is a spike of tens of picoseconds inside the 2 ns
edge, and the transient's points miss most of it, so the load read from 38 fF to 745 fF over
the corners and from 24 fF to 709 fF over the seeds of one corner. A current-controlled source
now charges a 1 F capacitor with the pin current, so the simulator integrates the charge
itself. The load then reads 22.6 fF to 25.3 fF over the corners and moves by under 0.1 fF
over the seeds (`make integration-runs`).

Model parameters in Icarus 13
-----------------------------

Three things failed while the model's figures moved from plusargs to parameters. A typed
``parameter string CORNER`` compared with a literal of another length aborts Icarus 13 in its
expression evaluator, and the same declaration cannot take a parent's parameter ("Unable to
bind variable"). CORNER is declared without a type and takes a string. Icarus looks for an
include in the working folder and then in the ``-I`` folders, never beside the including
file, so the model bench compiles in its run folder with ``-I`` to that folder ahead of
``-I model``, and an integrator must name model/ with ``-I``. A ``$fatal`` in an initial block
of its own did not stop the other code of the same time step, so the check of an unknown
corner is the first statement of the model's main initial block.

Integration runs that stopped or judged nothing
-----------------------------------------------

Three faults of the benches and the record target cost a run each. The in_use deck wrote its
records with ``wrdata in_use_$case.txt``, and ngspice read ``case.txt`` as the variable's name,
so all four cases ran and wrote nothing; the records are now ``in_use_$case``. The first
`make integration-runs` stopped after the pins runs, because signoff judged pins_vout_cm as
not measured: without mismatch the output common mode sits 2 to 61 uV from VDD/2, which
looks like a figure printed in volts. The pins bench now lists vout_cm_err_mv in as_printed,
since CMFB2 really holds it that close. The second stopped after the IREF runs, because
``signoff sim`` exits 1 when a row misses, and supply_current does at 11 uA. That line of the
target now goes on with a message, the record types the miss, and the record's generator
still fails on any run that left no figures.
