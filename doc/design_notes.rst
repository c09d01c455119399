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
but 24.2 LSB at ss_cold, where isum falls to 0.16 V. A clamp that keeps isum
up while the switch is closed is the likely fix. It is not built yet, so the
row stays open.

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
