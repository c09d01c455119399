=====================================================
Dahlix 8-bit current-input SAR ADC for SKY130
=====================================================

1. Description
==============

Dahlix is a successive-approximation ADC hard macro that converts a sensor
current of 0 to 16 uA into an 8-bit code at 2 MS/s from a 20 MHz clock. One
LSB is 62.5 nA. It runs from 1.62 to 1.98 V over -40 to 125 C, draws its
bias from a 1 uA reference current, and has an asynchronous power-down pin.
Offset and gain are untrimmed.

The input current enters a regulated cascode NMOS mirror. An NMOS track
switch, with a half-width dummy driven in antiphase, holds the gate of the
mirror's output device, which sinks a copy of the input from the summing
node isum. A binary PMOS current ladder sources the trial current into the
same node, and a current comparator with diode-connected PMOS inputs and a
cross-coupled NMOS latch decides the sign of the difference once a clock
cycle. A SystemVerilog controller runs the 10-cycle frame and the wake-up
sequence.

2. Block diagram
================

The signal path and the controller's connections are shown below.

::

    iin ──► mirror ──gd──► track switch ──gh──► held output ──┐
                                                             isum ──► comparator ──cmp──► controller ──► code[7:0], valid
    iref ──► bias ──► pedestals, cascode bias, master ──► ladder ─┘                              │
                                                         ▲                                      │
                                                         └──── b[7:0], boost, track ◄───────────┘

3. Pins
=======

The macro has the pins in the table below. Both supplies span 1.62 to 1.98 V.

=============  =============  ====================================================
Pin            Direction      Function
=============  =============  ====================================================
avdd, avss     supply         analog supply and ground
dvdd, dvss     supply         controller supply and ground
iin            analog input   sensor current, 0 to 16 uA, sunk into the macro
iref           analog input   1 uA reference current, sunk into the macro
clk            input          20 MHz clock
rst_n          input          asynchronous controller reset, active low
pd             input          power-down, active high, asynchronous
code[7:0]      output         last valid result, held through power-down
valid          output         high for one clock cycle when a new code is stored
=============  =============  ====================================================

4. Operation
============

4.1 Conversion frame
--------------------

A conversion takes 10 clock cycles, so the converter gives one code every
500 ns at 20 MHz. The comparator is reset while clk is high and regenerates
while clk is low, and the controller samples cmp at each rising edge. The
cycles of a frame are given in the table below.

=========  ==============  =============================  ==========================================
Cycle      Track switch    Ladder                         Action
=========  ==============  =============================  ==========================================
0, 1       closed          MSB trial (code 0x80)          gh tracks the input, the previous code is
                                                          stored and valid is high in cycle 0
2          opens           b7 set                         MSB decision
3 to 9     open            previous bit kept or cleared,  one decision each cycle
                           next bit set
=========  ==============  =============================  ==========================================

The input is sampled at the rising edge that opens the track switch, so a
code stored in cycle 0 belongs to the input at the start of the frame
before.

::

    clk    _|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_
    cycle    0   1   2   3   4   5   6   7   8   9   0   1
    track  ‾‾‾‾‾‾‾‾|_______________________________|‾‾‾‾‾‾‾‾
    b7..b0   0x80  | b7 | b6 | b5 | b4 | b3 | b2 | b1 | b0 | 0x80
    valid  ___|‾‾‾|_______________________________|‾‾‾|_____
    code   ===X=============================================X===

4.2 Input range
---------------

A current above full scale gives code 255 up to 32 uA. A current drawn out of
iin, or forced into iin during power-down, is outside the specification.

5. Power-down and wake-up
=========================

5.1 Entry
---------

pd acts at once on the analog side. Every branch fed from avdd is cut, the
reference diode stays connected to iref, and the input current keeps flowing
through the input diode to avss, so iin stays near its working voltage. In
the controller, pd sets both synchroniser stages and the frame state
asynchronously, so the frame in progress never stores a code or raises
valid, and code[7:0] keeps the last valid result. A pd in cycle 0 leaves the
code stored at the start of that cycle and its valid pulse whole. The
controller then stops its own clock behind the synchroniser, and only the two
synchroniser flops stay on the free clock. A pd that rises within the flops'
setup time of the edge that ends cycle 9 can leave code[7:0] mixed between
the old and the new result. The code should be read only with valid.

5.2 Exit
--------

At the release of pd, or of rst_n, the bias restarts at once. After the
synchroniser sees the release (two clock edges), the controller raises boost
for 31 cycles, which steers extra master current into the ladder's gate line
so that it charges several times faster, then keeps the track switch closed
for one more cycle. The next frame gives the first code. With a 20 MHz clock
the first valid code is stored about 2.25 us after the release. Reset leaves the
synchroniser asleep, so a release of rst_n runs the same sequence.

The wake-up time is the time from the release to the first code after which
every code stays within 1 LSB of the settled code, with 12 uA at the input.
Its figures are in section 6. The first codes after a release still carry
the ladder's gate line settling, which was parked at avdd in power-down.
The wakeup testbench stores its last code 3.23 us after the release, and
takes the median of the three codes before power-down as the settled code.
In the clean-clone CI run of commit ea75e77 that last code is still 2 and 5
LSB from it at ss_cold and ff_hot; at tt it is within 1 LSB, but no later
code shows that it stays there. The codes before power-down still fall as
well (200, 195 and 193 at tt in the clean-clone CI run of commit c471deb),
so the median is not a settled code either. In that run the code 2.73 us
after the release is 7 to 8 LSB above the last code before power-down at
every corner, so the figures of section 6 are lower bounds.

5.3 Power-up
------------

pd should be held high for at least 50 us after the supplies come up. The
bias amplifier's reference is a slow copy of the ladder's sink line, and a
power-up with pd low can leave it far from the line, where the bias settles
only after tens of microseconds at the slow and cold corner. In power-down
the reference diode is a plain diode and the slow copy follows the line.
The power-up sequence itself has not been simulated. The 50 us figure is
several time constants of the reference's low-pass at ss_cold. A start
of the bias from zero with pd low was seen in simulation to take tens of
microseconds at ss_cold (about 60 us from a 10 us transient's end state in
the model's block runs).

6. Electrical characteristics
=============================

6.1 Conditions
--------------

Figures are given at the three corners of the specification: tt (1.80 V,
27 C), ss_cold (slow process, 1.62 V, -40 C, high resistance and
capacitance) and ff_hot (fast process, 1.98 V, 125 C, low resistance and
capacitance). Transistor figures come from the schematic blocks with
estimated wire loads and the drawn ladder's capacitance extraction, with the
controller co-simulated from its RTL unless stated otherwise. Model figures
come from the Python model, whose parameters are block simulations at the
same corner and seed. Mismatch figures cover eight fixed seeds at each
corner, or 24 where the row says so.

6.2 Characteristics
-------------------

The table below gives the characteristics from ``signoff run`` on
signoff/dahlix.toml and signoff/ladder.toml: the ladder's rows and the converter's rows from the clean-clone CI run of commit ea75e77, except the 24-sample offset row, which is ``make offset_draws`` on the same commit. Typ is the tt figure, and min and max are taken over
the three corners and, where a row has them, the eight mismatch samples of
each corner. The source column says whether a figure comes from the
transistors (schematic blocks with the extracted ladder, "extracted" where
the drawn ladder alone is simulated), from the Python model, or from the
routed controller. Figures outside the specification's limit are marked
"missed".

==========================  ============================  =========  =========  =========  ======  ==================  ===========================
Parameter                   Conditions                    Min        Typ        Max        Unit    Limit               Source
==========================  ============================  =========  =========  =========  ======  ==================  ===========================
Resolution                                                           8                     bit
Input range                 full scale                    0                     16         uA                          design
Conversion rate             20 MHz clock                             2                     MS/s
Staircase error             16 levels, after endpoint     0.00       0.93       0.93       LSB     1.5                 transistors, staircase
                            correction
Offset                      8 samples a corner            -2         0 to 1     1          LSB     -4 to 4             transistors, endpoints
Offset, 24 samples          24 samples a corner           -5         -2 to 1    1          LSB     -4 to 4 (missed     transistors, make
                            (commit ea75e77)                                                       at ss_cold)         offset_draws
Gain error                  8 samples a corner            0          0 to 3.4   3.4        LSB     -8 to 8             transistors, endpoints
Random-level error          24 levels on code centres,    2.00       2.51       2.74       LSB     1.5 (project's      transistors, random_levels
                            after endpoint correction                                              own row, missed)
DNL                         fine ramp, 8 samples a        0.05       0.06 to    0.37       LSB     0.8                 model
                            corner                                   0.37
Ladder DNL                  drawn array, 8 samples a      0.04       0.04 to    0.37       LSB     0.8                 extracted, ladder_weights
                            corner                                   0.37
SNDR                        -1 dBFS near 49 kHz, 8        44.31      45.22 to   45.77      dB      44                  model
                            samples a corner, with every             45.62
                            noise term
Held-sample noise           full scale, estimate from     0.19       0.25 to    0.30       LSB     0.2 (plan)          model (.noise)
                            .noise                                   0.26                  rms
Noise during the trials     at isum, full scale,          0.23       0.26 to    0.30       LSB                         model (.noise)
                            estimate from .noise                     0.29                  rms
Comparator noise            estimate from .noise, part    0.077      0.083 to   0.096      LSB                         model (.noise)
                            of the noise during the                  0.093                 rms
                            trials
Input time constant         worst of 0 to 16 uA           17.4       17.4 to    25.8       ns                          model (.ac)
                                                                     18.0
Wake-up time                12 uA, to the first code      at least   at least   at least   us      2 (missed)          transistors, wakeup
                            within 1 LSB; a bound, as     3.23       3.23       3.23
                            the run ends before it
                            shows the codes settled
                            (section 5.2)
Power-down current          ff_hot, avdd 0.35 uA and                            4.76       uA      5                   transistors, routed
                            dvdd 4.41 uA                                                                               controller on dvdd
Active current              tt, avdd and dvdd                        129.0                 uA      200                 transistors, routed
                                                                                                                       controller on dvdd
Input loop phase margin     0 to 16 uA, 2 pF source       58.1       61.6       69.4       deg     45                  transistors, input_loop
Bias loop phase margin      sink gate line load           45.6       48.3       48.3       deg     45                  transistors, bias_loop
Controller setup slack      slow corner, 5 % derate       0.30                             ns      0                   routed controller, flow
Controller hold slack       fast corner, 5 % derate       0.13                             ns      0                   routed controller, flow
Staircase error at 3 MS/s   30 MHz clock (stretch)        1.52       1.52       code 255   LSB     1.5 (missed)        transistors, staircase_fast
==========================  ============================  =========  =========  =========  ======  ==================  ===========================

The noise rows are estimates from .noise, because ngspice's devices are silent in
transient and it has no periodic noise analysis.

7. Typical curves
=================

The curves below are drawn by measure/plots.py (``make datasheet``) from the
run folders of the sign-off run named in section 6.

.. figure:: staircase.png

   16-level staircase at the three corners (transistors, extracted ladder).

.. figure:: wakeup.png

   Code error after a power-down release at 12 uA (transistors, extracted
   ladder). The dashed line is the 2 us limit.

.. figure:: dnl.png

   DNL from a fine ramp at tt, the model with the mismatch of each of the
   eight tt samples.

.. figure:: spectrum.png

   Spectrum of 4096 samples of a -1 dBFS sine near 49 kHz, the model at tt
   with the mismatch of sample 1, its held-sample noise and the noise at isum
   during the trials (estimates from .noise).

.. figure:: dahlix_ladder.png

   Layout of the current ladder, 156.4 by 110.9 um.
