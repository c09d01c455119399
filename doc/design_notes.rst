============================
Dahlix design notes
============================

Each note below records a design failure met while the first converter was
built, with its cause and the fix taken. Figures are from the schematic.

1. Controller
=============

1.1 vlnggen left no shared library
----------------------------------

The stock vlnggen script compiled the Verilator objects but did not link the
library for d_cosim, and a 19-bit output vector was read with no width
(Verilator declares ports of 17 to 32 bits without a size). The Makefile
links the library from vlnggen's objects, and the wrapper's output vector is
40 bits wide.

1.2 d_cosim vectors are most significant bit first
--------------------------------------------------

The first co-simulation held every output at zero, because the node lists
were written least significant bit first. The first node of a d_cosim vector
is its top bit, and the bench's node lists follow that order.

1.3 Stored result copied after a wake-up
----------------------------------------

A store decision left over from a frame cut by pd would have been copied into
code at the first gated edge after the wake-up. The store flag is now cleared
by the clock enable, which changes only just after a free clock edge.

1.4 Output vector one node short
--------------------------------

The first converter run warned that d_cosim had 38 nodes for a 40-bit
output, because the padding above valid was counted as 19 bits, not 21.
The run was stopped there. The testbench's node list
now carries 21 padding nodes.

1.5 Full-scale tracking code overran the clamp
----------------------------------------------

The first tracking code held every ladder bit on while the switch was closed,
so that isum could only sit at or above balance. At zero input that put a
16 uA excess on isum for two cycles. The comparator's clamp works only while
clk is low, and with its gate held near 0.55 V it sank far less than 16 uA,
so isum reached the rail. The staircase read 2.57 LSB at tt and code 255 for
the ten lowest levels at ss_cold (schematic runs of the staircase testbench
with the first-cut blocks). The code while tracking is now the MSB trial, so
tracking brings no larger difference than the MSB decision itself (9 uA in
the diode at full scale, 8 uA of excess at zero input). The same runs then
read 1.06 LSB at tt and no clipped code at ss_cold.

2. Bias and ladder
==================

2.1 Switched cascode gates kicked the ladder
--------------------------------------------

Steering by switching the cascode gates dumped gate charge into the cascode
line at every bit change (0.1 V, about 28 LSB at 25 ns). Steering moved to
NMOS switches below fixed-gate cascodes, with an off-return diode that keeps
the steering node near isum's level.

2.2 Master diode without a cascode
----------------------------------

The master's drain sat at another voltage than the units', which gave about
1.6 % gain error. The master is now cascoded at the same current density.

2.3 Off-return diode starved bit 7
----------------------------------

A 4/0.5 off-return diode starved bit 7 at ss_cold (16 LSB kick). It was
widened to 20/0.15.

2.4 Leakage in power-down
-------------------------

Minimum-length drivers and switches drew 1.3 uA at ff_hot in power-down.
Drivers were lengthened to 0.5 um and series switches to 1 um.

2.5 Narrow-width effect in the bias ratios
------------------------------------------

Sinks of different widths gave 20 % ratio error, and fingered boost units
tracked the master only within 3 % over corners. Every sink is now made of
equal single-finger units.

2.6 Boost kicked the reference node
-----------------------------------

Switching the boost sink on and off moved the charge of 64 units on the iref
gate and lifted it by about 34 mV. After the reset release of the staircase
testbench the ladder then ran 4 to 8 % weak for several microseconds (codes
15 to 255 for levels 8 to 248). The boost units now conduct whenever pd is
low and are steered between vgp and a dump diode, and the staircase at tt
reads 8 to 250 (0.73 LSB after endpoint correction).

2.7 Reference source copied from its own line
---------------------------------------------

A first regulated reference drew its target current from copies of the line,
loaded by a diode at the line's density, so the target moved with the line.
The loop had no restoring force and the line drifted or rang. The amplifier
now holds iref on a slowly filtered copy of the line and drives the diode's
gate, and a resistor leads to the sink line (a type-2 loop).

2.8 Narrow mirrors in the amplifier
-----------------------------------

14 to 1 mirrors of 0.5 um and 7 um wide devices came out near 3 to 1 through
the narrow-width effect. Every mirror is now made of 1 um fingers.

2.9 Second operating point
--------------------------

The amplifier's tail is a copy of the line, so a line at avss with iref at
the rail is a second stable state, and the operating point found it. Two
devices in series now lift the line whenever iref sits two thresholds above
it. A single-threshold path conducted 0.15 uA in normal operation at ff_hot.

2.10 Charge moved at the release
--------------------------------

iref moved 0.3 to 0.43 V between power-down and operation at ss_cold and
ff_hot and rang the line for microseconds, and the cascode gate pulled to
avdd in power-down left about 40 fC that landed on iref at the release. The
units are cascoded, iref is regulated to its own power-down voltage, and the
cascode gate is tied to iref in power-down. The sinks' channel charge still
kicked the line by about 73 mV, so seven dummy units cancel it (a charge
ratio of 0.30, stable over corners).

2.11 Boost steering with a gap
------------------------------

Steering that opened both boost switches at once kicked the line by about
30 %. The steering logic now makes before it breaks.

2.12 Dump diode below the gate line
-----------------------------------

The dump diode sat 160 mV below vgp, so the boost cascode left saturation at
ss_cold. It is W 64 L 2, which also cut the line's settling at ss_cold.

2.13 Smaller faults of the bias rewrite
---------------------------------------

An L 20 device of W 0.42 in the release delay stopped ngspice at ss_cold
(now W 0.5 L 16). The tail reference fought its pull-up in power-down for
0.5 uA (a series switch now opens it). Two line sinks left at the old width
gave 0.8 uA (all three are W 3 L 5).

2.14 Wake-up still over its limit
---------------------------------

With the regulated reference the bias lines settle within 0.1 % in 1.8 to
2.3 us and the ladder's full scale in 2.7 to 3.3 us (bias_wake, 31 boost
cycles), against 1.0 us. gate_line_step comes within 1 LSB in 3.3 to 3.9 us,
against 15.6 us before. The rest is the ladder's own gate line, which is
parked at avdd in power-down and must slew about 1.1 V at 12 uA with boost,
then settle with a time constant near 190 ns (480 to 500 ns without boost).
Closing it needs a ladder change, such as a larger boost ratio or a gate
line that is not parked at the rail, and the ladder is drawn and signed off
as it stands.

3. Input mirror and track switch
================================

3.1 Tracking time constant
--------------------------

With a 4 uA pedestal the tracking time constant was about 33 ns, over the
30 ns limit. The pedestal was raised to 6 uA (21.5 ns at tt, 26.2 ns at
ff_hot).

3.2 Pedestal pair moved with voltage
------------------------------------

The two pedestal sources differed by up to 1.2 LSB at ff_hot, because iin and
isum sit at different voltages. Every pedestal branch is now a self-cascode
(0.035 LSB or less).

3.3 Held cascode gate floated at ss_cold
----------------------------------------

A pass gate feeding the held cascode's gate was off at ss_cold and the gate
floated. The gate is tied to the cascode bias and the held branch is opened
at isum in power-down.

3.4 Track switch too small at ss_cold
-------------------------------------

A 1 um switch left -11.4 LSB after a 32 uA step at ss_cold. The switch is 2 um
wide (0.23 LSB).

3.5 False current in trapezoidal integration
--------------------------------------------

Block testbenches that held isum with an ideal source showed false currents of
up to 2 uA after pd release under trapezoidal integration. Those testbenches
use gear integration.

3.6 Source follower with a grounded body
----------------------------------------

The regulating follower from iin to gd needed iin near 1.6 V at ss_cold with
its body on avss. The follower, the track switch and its dummy now sit in one
p-well on gd inside a deep n-well on avdd. The switch then loses no threshold
to body effect and has 218 mV of overdrive at full scale at ss_cold.

3.7 Kit well diode stopped the transient
----------------------------------------

The kit's p-well to deep n-well diode on gd stopped every transient at 5 ns
with a time step too small. It was removed from the netlist, so the well's
capacitance on gd (estimated at a few tens of fF) is not modelled.

3.8 Input loop margin
---------------------

The first regulated loop had 35 to 44 degrees of margin, because the pole at
gd (the follower's g_m against the mirror gates and C_gh) sat near
70 Mrad/s. The follower was widened to W 80 at 25 to 28 uA, the pair cut to
192 um2 a side, and the switch narrowed to W 1 so that its resistance hides
C_gh from the loop. input_loop now reads 51.7 to 57.5 degrees at its worst
current.

3.9 Follower sink against width
-------------------------------

At L 3 the follower's sink did not grow with width (W 3.5 gave 12 uA, W 4
gave 28 uA, W 5 gave 20 uA), because the kit's model bins change there. The
sink is W 5 L 2.5, and its current was read at every corner.

3.10 Larger pedestal units slowed the wake-up
---------------------------------------------

Pedestal units of 6 by 6 um put the first sample after a pd release 2.4 to
3.6 LSB off, through the slow tail of the ib_ped line. The units went back to
4 by 4 um.

3.11 Input node in power-down
-----------------------------

Tying gd to iin in power-down dropped iin by 0.53 to 0.68 V, and an NMOS
switch from iin to the follower's drain could not pass 1.3 V at ss_cold.
In power-down the cascodes are now off and a PMOS switch and an NMOS switch
turn the follower into a diode in series with the diode-connected input
device, which keeps iin within 26 to 87 mV of its working voltage.

3.12 Held-sample noise over its budget
--------------------------------------

held_noise estimates 0.31, 0.26 and 0.33 LSB rms at tt, ss_cold and ff_hot
(estimates from .noise), against 0.2 LSB at ff_hot. The input pair's own
channel noise inside the tracking bandwidth is 43 % of the total at ff_hot and
kT/C on gh only 21 %, so C_gh alone cannot close it. A pair of 8 by 6 um
units reached 0.23 LSB but left weak inversion at ss_cold (gain error down to
-2.6 LSB over eight seeds), a 4 kohm resistor in series with the switch reached
0.27 LSB but left 0.44 LSB after a 16 LSB step at ss_cold, and a wider switch
with a larger MIM reached 0.31 LSB. None was kept, and the figure stays open.

3.13 Cascode line noise through the follower sink
-------------------------------------------------

The follower's sink copies the 1 uA ib_mcas line at about 27 times, so the
line's own noise and that of the bias block's feed reached gd 27 times
larger in current, above the loop's bandwidth, where the loop cannot
remove it. The largest contributions to the held-sample noise at full
scale were found from the per-device figures of the model's input deck
(.noise at ff_hot, 16 uA, bias block included, no mismatch, schematic).
They are given in the following table, as shares of the total power and
in LSB rms, before and after the change below.

=======================================  ===============  ===============
Source                                   Before           After
=======================================  ===============  ===============
Input pair (xmi1 to xmi4)                33 %, 0.285      39 %, 0.279
Track switch, kT/C on gh                 19 %, 0.218      24 %, 0.217
ib_mcas line through the follower sink   23 %, 0.238      8 %, 0.128
Follower                                 9 %, 0.148       10 %, 0.143
ib_ped line (bias sink, pedestal diode)  6 %, 0.124       8 %, 0.124
Follower sink's own channel              3 %, 0.091       4 %, 0.087
Input pedestal units                     2 %, 0.071       3 %, 0.070
Total                                    0.496 LSB        0.447 LSB
=======================================  ===============  ===============

The sink's gate now sits behind about 100 kohm and 0.2 pF. A larger
capacitor filters more, but the line charges it with its own 1 uA after a
pd release. With 50 kohm and 1 pF the model bench read 0.43 to 0.44 LSB and
44.81 to 45.07 dB at ff_hot (eight samples), but track_step's first sample
after a release was 92, 1112 and 286 LSB off at tt, ss_cold and ff_hot,
because the line then needed more than 1 us to recover (a probe of that
testbench at tt). Among smaller filters, 200 kohm with 0.1 pF reached
0.452 LSB and 25 kohm with 0.5 pF 0.438 LSB in the deck above, but the latter left the first sample after a release 0.23 to
0.42 LSB off. The ib_ped line, copied 6 times into each pedestal, is a
smaller share. A pedestal diode of six units fed with 6 uA from the bias
block took it out of the deck above but moved the total only from 0.447 to
0.442 LSB, because the faster line passes a wider band, so it was not kept
for its 5 uA.

The kept filter's figures are given in the following table against the
same runs before the change (schematic). Rows with three figures are at
tt, ss_cold and ff_hot, and the first three rows are from the model bench.

======================================  ======================  ======================
Figure                                  Before                  After
======================================  ======================  ======================
Held noise, ff_hot, 8 samples           0.493 to 0.503 LSB      0.441 to 0.453 LSB
sndr_db, ff_hot, 8 samples              43.87 to 44.11 dB       44.66 to 44.85 dB
Residue of a 16 LSB step, ff_hot        0.19 to 0.23 LSB        0.11 to 0.14 LSB
input_loop margin                       55.1, 57.5, 51.7 deg    57.0, 59.5, 53.6 deg
track_step 16 LSB residue               0.12, 0.05, 0.20 LSB    0.07, 0.02, 0.11 LSB
track_step full-scale fall residue      1.15, 0.33, 1.52 LSB    0.57, 0.22, 0.21 LSB
track_step error after a release        0.03, 0.02, 0.07 LSB    0.05, 0.04, 0.09 LSB
======================================  ======================  ======================

At tt the model bench reads 44.97 to 45.24 dB and 0.41 to 0.42 LSB over
eight samples. The wakeup testbench at tt reads 3.23 us with the last code
2 LSB low, as in the last CI run, the staircase at tt reads 0.80 LSB, and
the power-down current at ff_hot reads 4.90 uA.

4. Comparator
=============

4.1 Output inverters could not sense the latch
----------------------------------------------

vcm is about 0.75 V at ss_cold, above the switching point of a plain inverter
with a 1.1 V PMOS threshold. The outputs now use detectors that copy the
latch device, so their threshold follows vcm.

4.2 Latch kept its state through reset at ss_cold
-------------------------------------------------

Body effect left the switches to vcm too weak. A switch from A to B was
added and all three were widened.

4.3 Clamp ratio and stability
-----------------------------

A 0.5 to 4 mirror ratio in the clamp was wrong by about five times through the
narrow-width effect, and the clamp rang while a trial settled at ff_hot.
The clamp uses equal-width devices and acts only while clk is low and during
the equalising pulse.

4.4 Wider diode against recovery
--------------------------------

The diode at isum was widened in three ways for isum's range, and each was
run through comparator_cycle at the three corners and reverted. Diodes and
mirrors of 32 by 0.5 um moved the clamp's threshold to within 0.15 uA of
balance (channel-length modulation in the copies) and slowed the detectors
through their larger drains, so decisions failed at every corner. Diodes of
16 by 1 um decided within 6 to 18 ns but got two recovery cases wrong at every
corner. The first-cut sizes with the clamp's pull-up doubled decided every
case at tt but still one at ss_cold and one at ff_hot. The project's own device
tables give a floor of about 0.11 V for a tenfold current in the kit's PMOS at
-40 C (g_m/I_D tops out near 21), so the 0.1 V of the plan can be approached
but not met by width alone.

4.5 Stronger clamp, tried and returned
--------------------------------------

At ss_cold the comparator made no decision for two cycles after a 16 uA
excess. The clamp's gate was held near 0.55 V by a fixed diode and rose only
25 mV/ns, so the clamp could not sink 16 uA, isum sat at the rail and the
equalising pulse dragged ref up. A second cut made the clamp's gate diode a
mirror of the clamp device, widened the clamp to W 16, raised its pull-up to
1.7 I_b against four pull-down units, kept its copy node awake with a trickle
from ref, halved the vcm replica and moved the decap from ref to isum. It
decided every nominal case of comparator_cycle at the three corners (18.5 to
25.3 ns), but in the converter it read 2.0 LSB at tt (codes 2 to 3 LSB high
for the levels from 24 to 72 LSB) against 1.0 LSB for the first cut, and at
ss_cold it still mis-decided five levels after rejections (7.4 LSB). The
first-cut comparator is kept, so the tt staircase stays inside its limit,
and the recovery at ss_cold stays open. Two smaller findings of that work:
leaving the clamp on through clk high flipped a decision at tt, and the copy
node kp decayed while isum was high and took tens of ns to return.

4.6 Decisions read right without a decision
-------------------------------------------

The SR latch holds the last cmp, so a cycle that never decides could read
right in comparator_cycle. decision_ns and a log line for each slow decision
now show it.

5. Converter
============

5.1 Held output leaves saturation while tracking at ss_cold
-----------------------------------------------------------

The staircase at ss_cold reads 5 to 14 codes high from the 168 LSB level up,
and 255 at 248 LSB. A probe run of that testbench showed why. While the
switch is closed every ladder bit is off, so the comparator's diode carries
the whole input and isum falls to 0.17 V at the top level (0.40 V at the
lowest). The held output's cascode then has no headroom and the held
device's drain sits at 0.14 V. When the track switch opens and isum returns
to balance (0.42 V), that drain rises by 44 mV and moves gh by 2.7 mV
through the device's gate-drain capacitance, which is about 14 LSB at full
scale and grows with the signal. This is the coupling that the held
cascode was meant to stop, and it returns because the cascode leaves
saturation. The held_coupling testbench of make review isolates it: with
16 uA tracked, the held current moves 1.2 LSB at tt (isum swings 0.30 V)
but 24.2 LSB at ss_cold, where isum falls to 0.16 V. The MSB trial now stands
on the ladder while the switch is closed (note 1.5), the held pair is in weak
inversion, and held_coupling through a full-scale frame leaves 0.01 to
0.03 LSB once isum is back at balance (schematic, make review).

5.2 Wake-up from power-down
---------------------------

After pd is released the codes at 12 uA stay 8 to 10 LSB low for at least
3.7 us at every corner. A bias and ladder run made before the sink units'
cascode tops were shrunk showed the iref gate kicked by 42 to 68 mV when the
bias sinks reconnect. That gate carries about 100 pF of matched sink units
and recovers in a few microseconds. Shrinking the cascode tops from 32 by
1 um to 4 by 0.5 um moved the first code after release closer (from 79 to
133 at tt in a testbench that slept from the start), but not enough. The
bias and ladder alone show the same at block level (gate_line_step). With
every bit on, the ladder current is 87 LSB high 1 us after the release at tt
and 172 LSB high at ff_hot, and it takes 15.6 and 16.9 us to come within
1 LSB. This points to the master sink overshooting after the release and
recovering with the iref gate's slow time constant, though the iref gate
itself was not probed in that run. The row stays open.

5.3 Converter at ss_cold after the changes
------------------------------------------

With the regulated input and bias, the converter at ss_cold mis-decides
levels after small rejections (staircase codes 15 at 24 LSB and 31 at
56 LSB, endpoint offsets of -5 LSB). The pattern is a near-balance or
8 LSB rejection followed by a trial a few LSB the other way, which the
comparator rejects as well. comparator_cycle shows the same at ss_cold
(cycles 12 and 23), so the comparator's recovery is the cause, and it stays
open.

5.4 Operating point of mismatch samples at ss_cold
--------------------------------------------------

Three of the eight ss_cold endpoint samples needed ngspice's transient
fallback for their operating point, and sample 5 repeated it until the run's
30-minute limit. Two of those samples read gain errors of -100.6 and
-36.6 LSB. The cause is the bias amplifier's reference line_slow, which hangs
on a low-pass of four long triode NMOS devices and 3.6 pF. Newton does not
find that loop's operating point in some samples, and the fallback is a
short transient from zero, which leaves line_slow far below the line. The
loop then holds iref near 25 mV with the line at 0.84 V and vgp at 0.1 V,
and the amplifier's pair, whose common mode sits near its threshold at
-40 C, has almost no current to pull the line back, so the bias stays there
for the whole run. The same samples converge with four resistors in place of
the triode devices, and with line_slow held for the operating point alone.

The converter testbenches now hold line_slow at the line's settled voltage
(a line in vdd through the tt, ss_cold and ff_hot values) through an .ic
card, which acts on the operating point only. Every ss_cold endpoint sample
then converged without the fallback (signoff sim endpoints at ss_cold, eight
samples). The slow state is also what a power-up from zero would meet at
ss_cold, so the datasheet asks for pd to be held high after power-up, where
the diode is a plain diode and line_slow follows the line.

5.5 Supply testbenches ran twice
--------------------------------

The active and powerdown testbenches held a run command in their control
section beside the deck's own transient, so each ran twice and printed two
figures, the second with the controller model's state carried over (active
current 93.1 and 110.4 uA). The run command was removed.

5.6 Simulation time with the extracted ladder
---------------------------------------------

The ladder's extraction carries 812 devices (the ring of dummies included)
and 843 capacitors, and a staircase run at tt took 11.4 minutes against about
8.6 with the schematic. KLU, which runs those transients about 1.5 times
faster with the same codes, is now set in the testbenches' common sources.

5.7 Operating point of the bias block at ss_cold
------------------------------------------------

In the model bench, Newton, gmin stepping and source stepping all failed for
the input deck at ss_cold sample 2 and for the bias deck at samples 4 and 5,
and ngspice's transient fallback set the operating point. The state it left
is not a second operating point of the bias block. The fallback is a 10 us
transient from zero, and the bias has not finished starting by then. The
line has overshot, line_slow lags it by 0.3 V, and the amplifier, which sees
iref far below line_slow, pulls line_drive down with only 0.31 uA against
the line's capacitance. Charge is still moving at that point, Newton started
from it with line_slow set equal to the line finds no solution, and a
transient continued from it brings iref within 50 mV of its working voltage
in 5 us. Newton started near the working point converges there directly.
Both states at ss_cold sample 2 are given in the following table.

=====================  ==================  ===============
Node or figure         Fallback at 10 us   Working point
=====================  ==================  ===============
iref                   0.020 V             0.717 V
line                   0.884 V             0.703 V
line_drive             0.875 V             0.703 V
line_slow              0.576 V             0.703 V
vgp                    0.105 V             0.398 V
xrf3 current           91 nA               0.7 pA
pedestal_in            21.0 uA             5.29 uA
=====================  ==================  ===============

Newton fails because the chain that forms line_slow cuts off. The gates of
xrf0 to xrf3 sit at avdd, and with the body effect a stage's threshold is
about 0.76 V at ss_cold, so at 1.62 V the chain has about 0.16 V of
overdrive at the working line and is cut off above about 0.86 V, where
line_slow is left floating. The conductance of one stage at ss_cold, with
1 mV across it and no mismatch, is given in the following table.

==============  ============  ============
Stage voltage   xrf alone     With xrfp
==============  ============  ============
0.7 V           1.39 uS       1.39 uS
0.9 V           44 nS         44 nS
1.0 V           under 2 nS    16 nS
1.1 V           under 2 nS    110 nS
==============  ============  ============

A PMOS of 0.42 by 16 um with its gate at avss (xrfp0 to xrfp3) now sits
beside each stage, so every stage is a transmission gate. At the working
line it adds about 1e-5 of the stage's conductance at ff_hot and less at the
other corners, and it draws no current. With it, every operating point of
the model bench converges without the fallback at ss_cold samples 1 to 5
(by gmin stepping), as does the input deck's first operating point at
samples 1 to 8. An ideal 3 Mohm resistor in place of the chain converges as
well. A single PMOS across the whole chain still left sample 4 on the
fallback, and a pair of diodes across it did not help at sample 2. The
figures before and after the change are given in the following table.

=====================================  ==========================  ==========================
Figure                                 Before                      After
=====================================  ==========================  ==========================
model at ss_cold, samples 1 to 5       3 fell back                 none fell back
dnl_lsb at ss_cold, samples 1 to 5     0.11, 0.11 (1 and 3 only)   0.08 to 0.37
sndr_db at ss_cold, samples 1 to 5     45.71, 45.70 (1 and 3)      45.54 to 45.73
bias_loop margin, tt, ss_cold, ff_hot  48.29, 46.10, 45.60 deg     48.29, 46.10, 45.60 deg
model_bias line currents at tt         reference                   within 5 ppm
bias_wake settling, worst line         2.69, 3.15, 2.60 us         2.69, 3.15, 2.61 us
avdd current at ff_hot, nominal        13.8391 uA                  13.8396 uA
avdd current in power-down, ff_hot     3.33 nA                     3.40 nA
=====================================  ==========================  ==========================

The four devices take mismatch draws, so every device instantiated after
the bias block draws other numbers and each model sample becomes a
different sample. They are placed last in the block, which leaves the bias
block's own draws, and so the bias deck's line currents, as they were. The
model's SNDR at ff_hot over eight samples is given in the following table,
where the unconnected case has the four devices present with every terminal
on avdd, which gives the new draws without the circuit change.

=================================  ===================  ========  ==============
Bias block                         SNDR at ff_hot       Mean      Under 44 dB
=================================  ===================  ========  ==============
Before the change                  43.82 to 44.15 dB    44.01 dB  3 of 8
xrfp present, unconnected          43.85 to 44.13 dB    44.01 dB  4 of 8
xrfp connected                     43.87 to 44.11 dB    43.99 dB  6 of 8
=================================  ===================  ========  ==============

Between the last two rows the samples differ by at most 0.04 dB, except
sample 5 (0.13 dB), where the comparator deck's threshold search ends one
step away (offset -0.27 against -0.08 LSB) with its bias current 20 ppm
apart. The SNDR row at ff_hot is open already (note 7.3).

The change does not speed up a start from zero. A 10 us transient from zero
still ends short of the working point at ss_cold, so the converter
testbenches keep line_slow held for the operating point (note 5.4) and pd
is still held high after power-up.

6. Ladder layout
================

6.1 Contacts off the grid
-------------------------

Contact cuts came out 0.165 um wide (licon.1, ct.1), because their centres
were off the 5 nm grid. Centres are snapped before drawing.

6.2 Stacked contacts too close
------------------------------

mcons stacked on licons at a 0.34 um pitch broke the mcon spacing of
0.19 um. The pitch is 0.36 um.

6.3 Metal 1 end enclosure
-------------------------

met1 enclosed mcon by 0.03 um at the ends of gate strips and stubs (m1.5).
The ends now reach 0.145 um from the cut centre.

6.4 Gate contacts near diffusion
--------------------------------

Gate contacts at the band ends were 0.21 um from the diffusion, where the
binding rule is 0.235 um (licon.9 with psdm.5a), not the 0.19 um of licon.14.
The contacts moved out and the band gap grew from 1.07 to 1.12 um.

6.5 Array lines keyed by net alone
----------------------------------

Every column used the first column's line position, so vias had no met2
(m2.4) and LVS saw 378 devices against 45. Lines are keyed by net and
position.

6.6 Decap finger count
----------------------

The decap drawn as three fingers made the PMOS row 33 um longer than the
array. It is one finger beside the array.

7. Converter model
==================

7.1 Operating points of mismatch samples
----------------------------------------

With mismatch, every operating point of a deck that holds the bias block
failed gmin stepping and converged only by source stepping, about 7 s each
with the extracted ladder, so the first model run took 2.5 minutes a
sample. A DC sweep over the ladder's bits fell back to ngspice's transient
operating point and returned weights up to 0.16 LSB wrong, and KLU did
worse. The bias block now runs alone into diode loads, and the ladder and
comparator decks take its line currents from ideal sources. The input deck
keeps the bias block, because its noise reaches gh, and runs one operating
point for each .noise and .ac pair. A run takes about 55 s at tt. At
ss_cold, three of eight samples still reach the input deck's operating
point only by the transient fallback, which the model bench refuses, so
they give no figure. The fallback there leaves the bias still starting
(pedestal 21 uA against 5.5 uA, line_slow at 0.57 V against 0.70 V), so
refusing it is right.

A nodeset holding line_slow alone made the bias deck itself fall back in
four of five ss_cold samples, and was dropped. Nodesets of all 40 of the
bias block's nodes, taken from the bias deck's own operating point, let the
input deck's first operating point and its first .noise converge without
stepping at sample 2, but the .ac that follows still fell back, and with
every .ac run ahead of the .noise runs the .ac at 4 uA fell back instead, so
that change was not kept either. Section 5.7 gives the cause, which lies in
the bias block's line_slow chain, and its fix. The plain bias deck converges in every ss_cold
sample tried (1 to 5), and its line currents agree with a 40 us transient
from the held line_slow to six digits.

7.2 Held current follows the input during the hold
--------------------------------------------------

A held current read 250 ns after the switch opens moved with an input step
made 5 ns after the opening: 0.06 LSB for each 1 uA rise and -0.6 LSB after a
6 uA fall, measured at 390 ns. The model leaves this coupling out, so its
input deck moves the input 400 ns into a frame, after the held current is
read, and the residue is read from the step alone.

7.3 Held-sample noise limits SNDR at ff_hot
-------------------------------------------

The model's SNDR is 44.3 to 44.6 dB at tt over eight samples, 45.6 to
45.7 dB at ss_cold over five, and 43.9 dB at ff_hot without mismatch,
against 44 dB. The held-sample noise (estimate from
.noise, bias block included) is 0.50 LSB rms at full scale at ff_hot, and
0.40 LSB with ideal bias lines, against the 0.2 LSB of the plan. A larger
C_gh or a quieter input pair is needed, and the row stays open.

7.4 Model against transistors at tt
-----------------------------------

The model's staircase differs from the transistor staircase by one code at
13 of the 16 levels (0.81 LSB mean, against 0.5 LSB). The transistor codes
are one higher at the seven lowest levels, one lower from 136 to 216 LSB,
and equal at 120, 232 and 248 LSB. The model's codes lie within 0.1 to
0.4 LSB of a transition at most of these levels, so a bow of about 1 LSB in
the transistor transfer that the model does not carry is enough. At ff_hot
the transistor codes are 1 to 3 higher at every level but 120 LSB (2.13 LSB
mean). Section 7.5 gives the two causes found.

7.5 Sources of the model's difference
-------------------------------------

The staircase testbench was run at tt and ff_hot with the currents at isum
saved (held branch, pedestal copy, ladder and comparator) along with isum,
gd, gh and the bits (schematic blocks with the extracted ladder, same codes
as the agreement runs). Each frame's held current was read at the end of
its b0 trial, where isum is back near balance (0.712 to 0.720 V at tt),
and compared with the
model's held current for the same level. The differences are given in the
following table, in LSB.

============  ===================  ===================
Levels (LSB)  tt                   ff_hot
============  ===================  ===================
8 to 88       +1.60 to +2.66       +1.48 to +1.85
104           +0.78                +0.91
120 to 248    -0.33 to +0.13       -0.12 to +0.23
============  ===================  ===================

The excess below mid-scale is set at the sampling edge. While the switch is
closed the ladder stands on the tracking code (0x80), so below mid-scale
it sources more than the held output sinks. isum then swings every cycle,
from 0.63 V while the clamp acts (clk low) to 1.05 V while it does not
(8 LSB level at tt), and the ladder's current collapses near the top of
that swing. The swing moves gd and gh by 1 to 2.5 mV through the held
stack, and the switch opens at the rising edge, just as isum starts to
rise, so gh keeps part of the kick. Above mid-scale isum stays between
0.55 and 0.69 V during tracking and the held current agrees within
0.33 LSB. The model's input deck holds isum at balance while tracking and
cannot see this term.

The second cause is the comparator's decision inside the converter. With
each frame's held current from the run above and the model's ladder, the
decisive trials give the difference (held less ladder) at which a trial is
kept. At tt, the b1 trials of the levels from 40 to 88 LSB, each after a
rejected b2 trial, were rejected with the held current 0.35 to 0.87 LSB
above the ladder, and the b0 trials change
over between +0.02 and +0.18 LSB, where the model keeps every trial above
-0.45 LSB. At ff_hot trials were kept down to -2.05 LSB, or about -1.4 LSB
with the ladder's own error at those codes, against -0.58 LSB in the model.
The ladder's current at the last trial agreed with the model within -0.15
to +0.55 LSB at tt, and was 0.09 to 0.86 LSB below it at ff_hot.

The model's comparator deck, run with a first cycle at another difference
in place of the steady one, does not show this shift. Its threshold after
the previous cycle's difference is given in the following table, in LSB
(tt unless stated).

======================  ==========  ==========  ==========  ==========
isum load               after -2    after -1    after +1    after +2
======================  ==========  ==========  ==========  ==========
150 fF (deck's own)     -0.42       -0.42       -0.52       -0.52
150 fF at ff_hot        -0.36       -0.39       -0.61       -0.64
500 fF                  +0.20       -0.14       -0.98
1.5 pF                  +2.42       +0.64       -3.05
======================  ==========  ==========  ==========  ==========

The decision depends strongly on how fast isum recovers. The extracted
ladder puts only 86 to 88 fF on isum in an .ac run at tt with b7 on, so the
deck's 150 fF is a fair small-signal load, and the slower recovery in the
converter is likely to come from the large-signal events of a trial (the ladder's
steering and the held drain moving with isum), which the deck does not
carry. A deck that measures this term needs the extracted ladder (812 of
the converter's 1132 devices) in a transient. The probe run above took
about 1.8 s for each 100 ns at tt, so a bisection of that kind does not
fit the model bench's time budget.

As a check, and not as a model change, the model's ladder and comparator
were given the transistor runs' own held currents. The staircase codes
then differ by 0.69 LSB at tt and 1.19 LSB at ff_hot, against 0.81 and
2.13 LSB, so the held term alone does not meet the 0.5 LSB row, and the
comparator's term is needed as well. Neither term is in the model yet.

7.6 Clamp held on while tracking
--------------------------------

To remove the held kick of 7.5 at its source, the comparator's clamp was
held on while the switch tracks, through a copy of track delayed by two
long inverters, so that it released a few ns after the switch had opened.
A probe run of the first four frames at tt showed the clamp holding until
6 ns after the switch opened, but isum still rose by up to 80 mV in the
2.5 ns between the clock edge and the switch opening, because the
equalising pulse at the start of each reset pulls isum towards ref. gh
moved by about 0.3 mV (1 LSB) in that interval. The runs are given in the
following table (schematic blocks with the extracted ladder).

=====================  ==========================================  ===========
Run                    Codes that moved                            Figure
=====================  ==========================================  ===========
staircase, tt          8 LSB reads 8 (was 9), 40 LSB reads 43      2.85 LSB
                       (was 41)
staircase, ff_hot      40 LSB reads 43                             1.72 LSB
agreement, tt          as the staircase                            0.875 LSB
=====================  ==========================================  ===========

The lowest level lost its kick, but the other levels below mid-scale kept
theirs, and the 40 LSB level failed after a near-balance b3 trial, so the
change broke staircase_typical and was not kept. Sampling before the
equalising pulse would need the switch to open ahead of the comparator's
clock edge, which moves the decision window of every bit cycle.

7.7 Agreement after the follower sink filter
--------------------------------------------

The follower sink's gate filter of 3.13 was made for noise, but it also
moved the converter's codes. In the CI run of commit ce5989a the tt
staircase reads 8, 24, 40 and so on up to 104 exactly, where the run of
8511b0f read one code high at the seven lowest levels, and the agreement
with the model is 0.25 LSB at tt (was 0.81) and 1.44 LSB at ff_hot (was
2.13). The cascode line ib_mcas feeds both the held cascode's gate, which
isum's swing reaches through that device's gate-drain capacitance, and the
sink's gate, so the filter probably cut the kick's path to gd. No probe run
has confirmed that path. At ff_hot the transistor codes are still 1 to 3
above the model's at 14 of 16 levels, and at ss_cold they carry the
comparator's wrong decisions, so the row stays open.

7.8 DNL ramp stopped on a failing part
--------------------------------------

Once sndr was met, signoff ran the planted held-finger fault, and two of its
24 model runs (ff_hot samples 2 and 6, CI run of commit ce5989a) stopped
with "the ramp starts at code 1, above code 0". The fault copies the input
about 5 % high, so those samples read code 1 already at the ramp's first
point, 8 LSB below zero input. The bench then printed no SNDR, and a run
that gives no value is no catch. The DNL ramp now reaches 32 LSB past both
ends of the range. The noiseless DNL of a normal part is unchanged, since
the transition levels and the ramp's step are the same, and in the CI run
of commit 00e614c every fault run printed its SNDR and the fault was caught.

8. Controller layout
====================

8.1 Bit outputs late at the slow corner
---------------------------------------

The first routed controller missed setup by 0.34 ns at the slow corner on the
path from mode to bits[0], against an output budget of 4 ns after the rising
clock edge. The gated clock reaches its flops after 1.6 ns, and the clock to
output of a set flop (dfstp_1) is 1.3 ns there. The budget of track, bits and
boost is now 5 ns, which leaves isum 20 ns to settle before the comparator
regenerates. The routed controller meets it with 0.28 ns of setup slack.

8.2 Clock tree ran through power-down
-------------------------------------

The stock clock tree was built from clkbuf_16 cells, with three delay
buffers and a dummy load on the free clock to match the latency of the gated
branch. The flow's power report gave 40 uW of clock power at the slow corner
(about 20 uA), and the free branch keeps running in power-down, where dvdd
has 3.5 uA. The tree is now built from clkbuf_2 and clkbuf_4 with no delay
buffers and no dummy load, so three clkbuf_4 stay on the free clock. The
power-down testbench then draws 4.11 uA from dvdd at ff_hot.

8.3 Path ends freed by the next search
--------------------------------------

The first timing script crashed OpenROAD with signal 11, because it read a
path end after a second find_timing_paths had freed it. Each path's figures
are now read before the next search. report_worst_slack has no -corner in
this OpenROAD, so the script calls sta::worst_slack with -corner.

8.4 Codes moved with the controller's output delay
--------------------------------------------------

With the d_cosim model's output delay at the old estimate of 0.4 ns, the
staircase at tt read codes 59 and 75 at the 56 and 72 LSB levels,
2 LSB after endpoint correction, and the staircase_typical row failed in CI.
The same deck had read 1 LSB before line_slow was held for the operating
point (section 5.4), which moves the bias by a few millivolts at time zero.
With the routed controller's clock to output (1.37 ns, then 1.35 ns after
the logic changes of section 9) the same levels read 57 and 73, and the
row reads 1 LSB. The decisions at those levels therefore depend on about a
nanosecond of bit timing and a few millivolts of bias, which points at the
comparator's slow decisions after a rejection (comparator_ss_cold). The cause has not been isolated
further. Every converter testbench now takes its delays from the flow's
typical corner (benches/common/dahlix_dut.spice).

9. Controller logic
===================

The controller is checked in Icarus by a self-checking testbench around a
behavioural core, in which the held input is compared with the ladder code
as the comparator with its half-LSB sink would compare it. The testbench
converts every code and four inputs above full scale, raises pd in each of
the ten cycles of a frame, during boost and during the wait, applies 30 ns
pd pulses at eight points of a frame, raises pd with the clock stopped, and
releases pd and rst_n together. On every cycle it checks the stored code and
valid, the trial sequence, the tracking code (0x80), the boost length of 31
cycles and the wait of one cycle. The results before and after the fixes
below are given in the following table.

==============  ===================  ================  ==============
Bench           Figure               RTL before 9.1    RTL after 9.3
==============  ===================  ================  ==============
logic           failures             1524              0
logic_reset     unknown_outputs      0                 0
==============  ===================  ================  ==============

9.1 Code and valid one cycle late
---------------------------------

The result was stored in a holding register at the last decision and copied
into code one edge later, so valid was high in cycle 1 and not in cycle 0.
When pd rose in cycle 0, the copy still happened but valid was held low by
pd, so code changed with no valid. The code is now stored at the edge of the
last decision, from the trial and the last cmp. valid is cleared by the next
gated edge and reset by rst_n alone, because that edge always follows a pd
in cycle 0. The holding register, the store flag and the spoiled flag are
gone, which removes ten flops from the power-down leakage.

9.2 Boost one cycle long
------------------------

boost rose as soon as the synchroniser released, one edge before the gated
clock restarted, so it lasted 32 cycles with BOOST_CYCLES at 31 after every
release longer than a cycle. boost now also waits for the clock enable.

9.3 Short pd pulse counted a boost cycle early
----------------------------------------------

A pd pulse shorter than a cycle, or a pd with the clock stopped, releases the
frame state before the gated clock has stopped. The gated edge after it then
advanced the boost count while the synchroniser was still asleep, and boost
lasted 30 cycles. The frame state now holds while the synchroniser is
asleep.

9.4 Icarus differences
----------------------

$isunknown of a concatenation returns 1 in Icarus 13 even when every bit is
known, so the testbench tests for unknown bits with a reduction xor. Icarus
12 accepts no return from a task and no array literal, so the testbench
uses neither and runs under both versions.

10. Simulation time
===================

10.1 CI over its core-minutes
-----------------------------

The clean-clone CI run took 226 CPU-minutes on two cores (commit 44dde24)
against 180. Of a transistor run, about 70 % of the time went into loading
the matrix (1132 devices), and each accepted time point took 4 to 5 Newton
iterations. ngspice prints "Reducing trtol to 1 for xspice 'A' devices": the
co-simulated controller's XSPICE devices made the truncation-error test seven
times tighter than in the block decks, and the default step cap equals the
1 ns print step. ngspice's xtrtol variable puts trtol back to the analog
default of 7, and the co-simulated decks now cap the step at 5 ns. The
endpoints testbench at tt, sample 1, run alone by ngspice from the CI run's
deck (one thread, idle machine), gave the following.

==========================  ==========  ================  ===================
Settings                    Time        Accepted points   Kept codes (8, 232)
==========================  ==========  ================  ===================
trtol 1, step cap 1 ns      139 s       10504             8, 227
trtol 1, gear               218 s       13779             8, 227
trtol 3, step cap 1 ns      123 s       7835              8, 227
trtol 7, step cap 1 ns      102 s       6687              8, 227
trtol 7, step cap 2 ns      97 s        5073              8, 227
trtol 7, step cap 5 ns      89 s        4493              8, 227
trtol 7, step cap 10 ns     87 s        4501              8, 227
==========================  ==========  ================  ===================

The first (discarded) frame at 232 LSB read 232 with trtol 7 and a 1 ns cap,
and 231 in every other row. The staircase testbench at tt with trtol 7 and
the 5 ns cap (signoff sim, schematic blocks with the extracted ladder) gave
the same sixteen codes as the CI run of commit 9f668e1 (max_error_lsb 1.00)
in 3.1 minutes. The 5 ns cap is kept below the 10 ns one, which saved little
more. The model's input deck ran its 22 us transient with a 0.5 ns cap; a
1 ns cap halves its time (47 s to 22 s) and moves the held currents by
under 0.004 LSB and the residues by under 5 % (tt, sample 1), while a 2 ns
cap moved the residues by 18 % and was not taken.

11. Comparator reset onto a replica
===================================

The comparator's threshold depended on the trials before it, because isum was
equalised with ref and ref was lifted by every pulse after a rejection. isum
is now reset onto rep, a replica of its diode at 20 times the width on its
own 20 I_b sink, and ref carries I_b alone. The clamp loop and the equalising
switch are gone. The figures below are from ``signoff sim`` runs of the named
testbench (schematic blocks, with the drawn ladder's extraction in the
converter testbenches) unless they say otherwise.

11.1 Replica 15 mV below ref
----------------------------

The first replica took its sink through a 1 to 16 NMOS mirror of 4 and 16 um
wide devices, and rep sat 15 mV below ref at tt (comparator_cycle probe),
which started every trial about 4 LSB on the accepting side. The narrow-width
effect of the kit's NMOS made the ratio wrong. The mirror is now built from
one device size (W 8, L 2) repeated, fed by a 2 I_b copy of ref. rep then sits
0.04, 3.3 and 7.3 mV below ref at ss_cold, tt and ff_hot (DC, clock high).
What is left is the copy's channel-length modulation, since its drain sits at
the NMOS diode and not at ref's level. It is the same in every cycle, so it
acts as a shift of the threshold (offset_lsb -0.13, -0.38 and -0.50 LSB in
comparator_cycle) and not as memory.

11.2 Replica could not take back a rejection
--------------------------------------------

With isum free for the whole clk-low half, a rejection lifts isum until the
ladder's steering switches stop conducting, about 0.3 V above balance. The
replica sources freely but sinks only its own 20 I_b, so a pulse of 5 ns left
isum 10 to 60 mV above rep, and the next near-balance trial was rejected
(comparator_cycle, cycles 3 and 44 at tt). isum is now joined to rep as soon
as the latch has decided (the detectors' outputs, gate done) and stays there
until the end of the next pulse. The old trial's excess then flows into rep
for the rest of clk-low, which shifts rep by its own g_m (about 20 mV for
8 uA), and rep recovers after the bits switch. The pulse was lengthened from
about 5 to 8 ns at tt for that recovery (delay inverters from L 3.5 to 4.5),
which kept the free settling at 16 to 19 ns.

11.3 Off switches starved at ss_cold
------------------------------------

A probe of the ss_cold staircase at 24 LSB (schematic ladder) showed that
isum rose in the b4 trial, which should have been accepted by 8 LSB. The
off-return diode (W 20, L 0.15) sat at 0.68 V at ss_cold, so the off switches
had almost no overdrive and the steering node of an off bit charged up to
1.45 V. When the bit was switched on, that charge ran into isum for tens of
nanoseconds. The off return is now tied to avss through a triode device, and
the ss_cold staircase reads 0.86 LSB.

The steering nodes of off bits then sit at avss, and a bit switched on draws
its steering node's charge from isum. In the extracted ladder that outlasted
the 5.5 ns pulse (random-level probe at tt, isum 10 mV below rep at the end
of the pulse in a b4 trial, code 16 for 14 LSB), which the 8 ns pulse of
section 11.2 takes up. A weak-inversion diode of W 200 was tried in place of
the triode device. It sat at 0.60 V at ss_cold, where the off switches still
conducted, and it gave random_levels 1.57, 1.87 and 2.57 LSB at tt, ss_cold
and ff_hot against 2.51, 1.87 and 2.74 LSB with the triode device, and the
staircase 0.80, 0.00 and 1.38 LSB. But sample 1 read code 3 for 8 LSB at tt
and ss_cold with the extracted ladder (offset -5 LSB, and sample 4 at ss_cold
as well), where the same sample read 6 with the schematic ladder and 8 with
the triode device, so the offset row failed. The cause was not isolated. The
off-return node then moves with the number of off bits, which a coupling to
isum in the extraction would carry into every decision, but that was not
probed. The triode device was kept, since it meets the offset row (endpoints,
-2 to 3 LSB over the 24 samples).

11.4 Testbench faults met on the way
------------------------------------

comparator_cycle took its settled values from a DC sweep with the clock low.
With the new cell the latch then decides and the reset switch holds isum on
rep, so the sweep now holds the clock high. Its behavioural ladder source
had a second DC solution with isum at 2.67 V, because its compliance term
changed sign above the supply, which put every settling figure at 0 or
1.0 LSB. The term is clamped at zero. The ladder's excess now reaches isum
through an NMOS switch like the ladder's own, so isum rises only as far as
the ladder lets it, where the old source drove it to 0.1 V below avdd.

11.5 Changes tried and returned
-------------------------------

Detectors at full latch width against I_b/2, meant to speed the decision,
added gate load on the latch nodes and made near-balance decisions slower
(59 to 71 ns in three cycles at tt), so the first-cut detectors were kept.
A reset switch of W 3 in place of W 1 moved offset_lsb from -0.38 to
-0.75 LSB at tt through its charge at turn-off and added two wrong decisions
against the own threshold, so W 1 was kept.

11.6 Random levels on code centres
----------------------------------

The random-level testbench first drew continuous levels, which put up to
0.5 LSB of quantisation into a figure held to the staircase row's 1.5 LSB.
It now draws whole code centres off the staircase grid, so an ideal
converter reads no error, as in the staircase. With the 8 ns pulse and the
triode off return, the continuous draw read 1.89, 1.28 and 1.43 LSB at tt,
ss_cold and ff_hot (reset switch W 3), and the code centres 2.51, 1.87 and
2.74 LSB (W 1). A whole-code level puts the last trial exactly 0.5 LSB from
its threshold, where a continuous level is on average 0.25 LSB away, so the
new draw is the harder of the two.

11.7 Budget of one bit cycle
----------------------------

The table below gives the parts of one 50 ns bit cycle, measured from the
clock edges at the comparator in the first nine frames of the random-level
testbench at each corner (schematic blocks with the final comparator and
ladder, the controller co-simulated with the routed controller's typical
delays). The free settling runs from the end of the reset pulse to the latch
release. The time constant is C_isum over the diode's g_m, from the project's
device tables (sizing/size_comparator.py) with 120 fF of other load on isum.

====================================  ==============  ==============  ==============
Part                                  tt              ss_cold         ff_hot
====================================  ==============  ==============  ==============
Bits switch after the rising edge     2.3 to 2.4 ns   2.3 to 2.5 ns   2.3 to 2.4 ns
Reset pulse ends after the edge       6.7 to 8.8 ns   7.7 to 10.5 ns  6.4 to 8.4 ns
Latch released after the falling edge 0.31 to 0.34 ns 0.46 to 0.48 ns 0.23 to 0.30 ns
Free settling of the trial            16.5 to 18.6 ns 15.0 to 17.8 ns 16.8 to 18.9 ns
Diode time constant (tables)          about 11 ns     about 9 ns      about 13 ns
cmp after the falling edge            6.9 to 16.7 ns  5.3 to 12.9 ns  8.9 to 18.1 ns
====================================  ==============  ==============  ==============

The free settling is 1.5 time constants or more at tt and ss_cold, and about
1.3 at ff_hot. These runs used the weak-inversion off-return diode of section
11.3, which does not touch the comparator's timing. In comparator_cycle, whose trials come within 0.25 LSB of the
threshold, the slowest decisions are 21.8 ns at ss_cold and 23.5 ns at
ff_hot after the falling edge. The flow keeps its input delay window on cmp
at 5 to 23.5 ns after the falling edge (min lowered from 10 ns, because cmp
now moves 5.3 ns after the edge at ss_cold), so the routed controller's
rows are unchanged. A trial closer to its threshold can decide later than
23.5 ns, and the SR latch then holds the previous decision at the sampling
edge, which gives at most one code of error for that input.

11.8 Comparator term of the model after rejections and acceptances
------------------------------------------------------------------

The model's comparator deck was extended to find the threshold after a
first cycle rejected or accepted by 8 and 64 LSB, besides the one at rest,
and the model took the threshold after the previous trial's decision,
interpolated in its size. The cell was then the replica reset with a 5.5 ns
pulse and the triode off return (commit 8aaaaf3). The thresholds, in LSB of
held minus ladder (ideal -0.5), are given in the table below.

=========  =======  ============  ===========  ===========  ============
Corner     Rest     Rejected 64   Rejected 8   Accepted 8   Accepted 64
=========  =======  ============  ===========  ===========  ============
tt         -0.766   -0.359        -0.641       -0.922       -1.109
ss_cold    -0.578   -0.391        -0.484       -0.609       -0.672
ff_hot     -0.953   -0.359        -0.734       -1.016       -1.328
=========  =======  ============  ===========  ===========  ============

The model's staircase codes did not change at any corner (agreement 0.31,
0.19 and 1.38 LSB at tt, ss_cold and ff_hot), the model's DNL at tt sample 2
rose from 0.16 to 0.82 LSB through the b6 trial's threshold after a 64 LSB
rejection, and the deck's five searches took about 40 more core-minutes of
CI. The term was not kept. Probes of the transistor staircase at ff_hot
showed why the model missed there: the ladder's steering charge at each bit
switch (3 to 34 fC at turn-on with the triode off return) pulled isum down
while the 5.5 ns pulse still held it, and the diode was still 1 to 2 LSB
above its settled value at the latch release. The 8 ns pulse and the
triode off return of sections 11.2 and 11.3 came from this.

11.9 Worst gain-error samples
-----------------------------

The endpoints testbench reads gain errors of -1.1 to 5.7, -3.4 to 3.4 and
0 to 5.7 LSB at tt, ss_cold and ff_hot (signoff run at commit e27035c), so
the margin to 8 LSB is 2.3, 4.6 and 2.3 LSB. The worst samples are tt
sample 2 and ff_hot sample 4. In the model's block runs of the same samples,
sample 2's held gain is 0.64 % high and its ladder full scale 1.03 % low,
which together raise the codes by 1.7 %, or 4.3 LSB over full scale. Sample
4's terms add to only 0.3 % (held gain -0.34 %, full scale -0.66 %). The
model converts sample 2's endpoints to 11 and 238 (3.4 LSB) and sample 4's to
9 and 233 (0 LSB at ff_hot), while the transistors read 9 and 238, and 9 and
238. The rest is in the high endpoint, which the transistors read up to
5 codes above the model. A frame at 232 LSB accepts most of its trials, and
the comparator's threshold moves toward acceptance after an acceptance
(section 11.8), which the model leaves out. One code at either endpoint is
1.14 LSB of gain error, so the figures move in steps of that size.

12. Noise at isum during the trials
===================================

12.1 The term the model left out
--------------------------------

The model drew two noise terms: the held-sample noise (.noise of gh while
the switch tracks, once a sample) and the comparator's own noise
(model_comparator, with isum and ib_cmp fed by ideal sources). The noise that
the held output stack, the pedestal, the bias lines and the ladder put on
isum while each trial is weighed, after the switch has opened, was in
neither, and the plan's noise budget left it out too.

benches/model_trial_noise.sp now wires the five blocks as dahlix_core does,
with gh held by a source at its tracked value (read from the input deck of
the same run), the track switch open, the ladder at the code that balances
each of the model's five levels (0, 64, 128, 192 and 255) and the clock held
high, so that the latch is in reset and isum is free. It integrates
v(isum, ref) from 100 Hz to 10 GHz and refers it to a current at isum by the
transresistance at 100 Hz. The model draws this noise once a trial, at the
held level. The comparator's own devices are inside it, so the comparator's
separate term is printed but no longer drawn. The agreement bench, which
compares noiseless codes, leaves the deck out.

Before the changes below, nominal runs of the model bench (``signoff sim``
of signoff/dahlix.toml's model bench, no mismatch, commit a4e0092) read
0.34, 0.31 and 0.35 LSB rms of trial noise at full scale and an SNDR of
43.6, 44.6 and 43.5 dB at tt, ss_cold and ff_hot. At tt and 16 uA about
42 % of it came from the held devices xmh1 to xmh4 and about 35 % from the
bias block (xps, xd0, xd1 and xrz, through the pedestal line), from the
per-device contributions of the same .noise run.

12.2 Operating point of the trial noise deck
--------------------------------------------

The deck's operating point needed gmin stepping, about 2000 Newton
iterations and 10 to 40 s a point. The input mirror's loop is one cause:
iin has to start within a few millivolts of its answer. The input side
reaches isum only through gh, so the deck pins iin near its working voltage
through 1 mohm and holds gh from a source. The bias amplifier's loop is the
other: the deck takes nodesets on line, line_slow and line_drive from the
bias deck of the same run. iref is left out, because it carries the
amplifier's offset, which each deck draws anew. Some mismatch samples still
fall back to gmin stepping; the results are the same, only slower. Fewer
gmin steps (gminsteps=3) were tried and not kept: at ss_cold sample 2 the
0 uA level then settled on another operating point (15.6 nA of noise
against 11.0 nA). After a .noise run ngspice returns a wrong current for
@rsrc[i] (under 0.5 nA in place of 11.7 nA at tt), which the input deck uses for
the model's input-leak term; see 12.5.

12.3 Source degeneration of the mirror
--------------------------------------

Each of the four units on both sides of the mirror now stands on its own
high-resistance poly resistor (W 1, L 30, about 10 kohm at tt, 2.5 kohm a
side). The held devices' channel noise that reaches isum falls with
(gamma + g_m R) / (gamma (1 + g_m R)^2), and the held-sample noise, which is
gh's noise times the held side's effective transconductance, falls with
1 + g_m R. The input deck and held_noise now take that transconductance
from an ac run (held current over v(gh) at 10 kHz) rather than from the
devices' g_m, which is no longer the held side's.

The resistors cost headroom. At 3.1 kohm a side (L 37) the held transfer
at ss_cold compressed (fit error 0.26 LSB, square term -890 A^-1 against
-135 at tt) and the SNDR fell to 43.9 dB there. At 2.5 kohm (L 30) the
switch keeps 142 mV of overdrive at full scale at ss_cold (218 mV before)
and the held stack 175 mV of margin (mirror_dc, make review style runs).
The held device's drain keeps 25, 43 and 56 mV over saturation at ss_cold,
tt and ff_hot while the MSB trial holds isum low, and the held current now
follows isum by 2.94, 0.89 and 0.80 LSB there (held_coupling, against 2.25,
0.71 and 0.71 LSB before; listed as held_coupling_trials).

12.4 Pedestal line filter
-------------------------

About 3.2 pF from ib_ped to avdd narrows the bias block's line noise before
xpo copies it six times into isum. It removed less than the contributions
promised (0.30 to 0.28 LSB at tt with 1.9 kohm a side): the line's own
gates already hold it near 1 MHz. Both pedestals hang on this line, so a
slow line after a release moves them together. In the signoff run of
commit 82a37e5 the wake-up row reads 3.23 us at every corner, against
2.73 us at ss_cold and ff_hot before; which of the two changes moved it was
not probed.

12.5 Attempts
-------------

Nominal model runs, schematic blocks with the extracted ladder, full-scale
trial noise and held-sample noise in LSB rms, SNDR in dB, at tt, ss_cold
and ff_hot:

==========================  ==================  ==================  ==================
Design                      Trial noise         Held-sample noise   SNDR
==========================  ==================  ==================  ==================
before                      0.34, 0.31, 0.35    0.42, 0.35, 0.45    43.6, 44.6, 43.5
3.1 kohm a side             0.30, 0.26, 0.31    0.26, 0.19, 0.30    44.9, 43.9, 44.7
1.9 kohm a side             0.30, 0.27, 0.32    0.30, 0.23, 0.34    44.6, 45.3, 44.3
1.2 kohm a side             0.31, 0.28, 0.32    0.33, 0.26, 0.38    44.3, 45.2, 44.1
1.9 kohm and 1.6 pF         0.29, 0.26, 0.31    0.28, 0.22, 0.33    44.9, 45.6, 44.7
1.9 kohm and 3.2 pF         0.28, 0.26, 0.30    0.28, 0.21, 0.33    45.0, 45.7, 44.8
2.5 kohm and 3.2 pF (kept)  0.28, 0.25, 0.29    0.26, 0.19, 0.30    45.2, 45.4, 45.1
==========================  ==================  ==================  ==================

The model's input-leak term reads the source resistor's current after a
.noise run, where ngspice returns a wrong value, so the model leaves out
about 0.18 LSB of offset (11.7 nA at tt). It was found while this deck was
built and is not mended here; it is listed in signoff/pending.

13. Offset over 24 draws a corner
=================================

The offset row holds eight mismatch draws a corner in CI, and none of them
fell in the tail that a wider run showed. ``make offset_draws`` runs the
endpoints testbench (8 LSB and then 232 LSB, each converted twice, the
extracted ladder) with 24 draws at each corner, the first eight being CI's.
Its logs go to build/review. The figures below are from that target or from
probe runs of the same decks (the run folder's deck and cells rerun by hand
with the same seed and signoff's ngspice settings, schematic blocks with the
extracted ladder).

13.1 The misses
---------------

At commit 88755db the run read offsets of -5 to 1, -5 to 1 and 0 to 8 LSB at
tt, ss_cold and ff_hot. Sample 21 read code 3 for 8 LSB at tt and at
ss_cold, and ff_hot samples 15 and 18 read code 16 (sample 15 also gave a
gain error of -9.1 LSB, against 8 LSB).

13.2 Steering switch overdrive at ff_hot
----------------------------------------

At ff_hot isum sits near 1.13 V, so the NMOS on switches, gate at avdd and
source at isum, have little overdrive, and a switch whose threshold is drawn
high holds its bit short. b4's switch (W 0.42, L 0.15) was at the units'
current density with the smallest area. With b4's on switch at W 0.84 the
same draws of ff_hot samples 15 and 18 read codes 8 and 9 at 8 LSB (probe
runs). Two wider cuts were not kept:

- b4 to b7 at twice their width: b7's W 6.72 was drawn as two fingers,
  which put one more device into the extraction, and every comparator device
  after the ladder then took another mismatch draw. That run (tt, offsets -1
  to 4 LSB, gain error 8 LSB in sample 4) could not be compared with the run
  before it.
- b4 to b6 at twice their width: pd_current at ff_hot rose from 4.76 to
  5.09 uA (avdd from 0.35 to 0.67 uA; signoff run of commit 35fce86),
  against 5 uA. In power-down the off bits' on switches have their gate at
  avss and their drain at isum, near 1.6 V. With the off return's device
  cut in power-down the current was still 5.08 uA, so it does not flow
  through the off return. With b4 alone widened it is 4.76 uA again.

The off switches, whose sources sit at avss, keep their width. DRC, LVS,
extraction and ladder_dnl were rerun on the new layout (signoff run of
signoff/ladder.toml, pass), and the extraction holds 812 devices as before.

13.3 Static offset of sample 21
-------------------------------

A DC deck holds isum at ref's voltage with the clock high, the track switch
closed and 8 LSB at the input, and reads the current into isum against the
same deck without mismatch. In sample 21 it was 3.13 LSB off at tt and
3.77 LSB at ss_cold, toward low codes. Each block's share was found by
enlarging its devices in the same draw, which keeps every draw and shrinks
its effect:

=======================================  ==========  ==========
Change in the DC deck                    tt          ss_cold
=======================================  ==========  ==========
none                                     3.13        3.77
pedestal units W 4, L 8                  2.49        3.00
pedestal units W 8, L 8                  2.52
mirror units W 32 (tt), W 64 L 12 (ss)   3.15        3.09 (with pedestal L 8)
comparator sinks L 8                     3.18
comparator diode pair W 32 L 4                       1.40 (with pedestal L 8)
=======================================  ==========  ==========

The pedestal units (96 LSB on each side) are now at W 8, L 8. At W 4, L 8
they needed more gate drive, and the pedestal into iin lost headroom at
ss_cold: sndr there read 43.03 to 44.51 dB, five of eight samples under
44 dB (signoff run of commit 35fce86, held gain 1.005 to 1.024). W 8, L 8
keeps the W/L of the first units and reads 44.55 to 45.65 dB at ss_cold
(model bench, eight samples). The comparator's
diode pair carries most of what is left, but its size sets C_isum, so it was
not enlarged; the table's row for it is a decomposition, not a design.

13.4 The trial at the latch release
-----------------------------------

A probe of tt sample 21 (pedestal at L 8) held the clock high from the
rising edge of the b2 trial in the kept frame, so that this trial settled.
isum then came to 6.38 mV below ref, but at the time of the latch release it
was 1.70 mV below, and in the normal run 1.30 mV. After the reset pulse it
first rose by 2.4 mV for about 6 ns and then approached its settled value
with a time constant of about 28 ns. An .ac run of the same core with the
clock high and the bits off gives isum 191 to 200 fF and 24 uS, so isum's own pole is near
8 ns and is not the slow part. b2's cascode source (drain2) sat 24 mV lower
with the bit off, when its steering node is at avss, than with the bit on,
and when the bit switched on it was kicked 52 mV above its on-state level
and relaxed over 20 to 30 ns, feeding isum through the cascode. At ss_cold
the same trial started 1.5 mV above ref at the end of the pulse, with rep
1.7 mV above ref in that draw, and read 0.19 mV above ref at the release,
against 4.4 mV below when settled, so it was rejected. This is the memory
listed as comparator_recovery; random_levels shares it.

13.5 Attempts
-------------

Endpoints offsets in LSB over 24 draws (``make offset_draws``), or sample 21
alone where the table says probe:

==========================================  ================  ================  ================
Design                                      tt                ss_cold           ff_hot
==========================================  ================  ================  ================
before (88755db)                            -5 to 1           -5 to 1           0 to 8
on switches twice as wide, b7 in two        -1 to 4, other    not run           not run
fingers                                     draws
on switches of b4 to b6 twice as wide       -5 (probe)        -5 (probe)        0 and 1 (probes
                                                                                of 15 and 18)
and pedestal units at L 8 (35fce86)         -2 to 1           -5 to 1           0 to 1
and delay inverters at L 5 (longer pulse)   -2 (probe)        -5 (probe)        not run
and delay inverters at L 6                  -2 (probe)        -2 (probe)        not run
b4 alone twice as wide, pedestal units      -2 to 1           -5 to 1           0 to 1
W 8, L 8 (kept, ea75e77)
==========================================  ================  ================  ================

With the delay inverters at L 6, rs fell 0.6 to 1.1 ns after the rising
edge, so no pulse was made and isum was free from then on (the delay chain's
own nodes were not probed). That moved sample 21 to code 6 at tt and ss_cold, but the pulse takes
up the steering charge of the bits and the previous trial's excess
(sections 11.2 and 11.3), and its loss was run through no other testbench,
so it was not kept. Gain errors over the same run are -3.4 to 3.4, -5.7 to 1.1 and 0 to 4.6 LSB
at commit 35fce86, and -3.4 to 3.4, -3.4 to 3.4 and 0 to 4.6 LSB with the
kept design, whose ss_cold sample 21 reads codes 3 and 225. The offset over
24 draws still misses at ss_cold and is listed in signoff/pending.
