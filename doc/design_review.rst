=====================================
Dahlix design review findings
=====================================

1. Scope
========

The plan was reviewed against the specification before any circuit was
drawn, and a second reading of the plan added five cases. The first
converter's runs then showed four faults of the plan, and a review of their
fixes four more (R11 to R18). The converter's runs after the corners added
the findings on the comparator's reset in section 8. This page keeps
every finding with its failing case, its severity, the fix, and the test or
run that covers it with its result. Every figure is from the schematic
(transistors with estimated wire loads). Figures marked "signoff run" come
from one ``signoff run signoff/dahlix.toml`` of the current netlists, and
figures marked "make review" from the logs of ``make review`` in
build/review. A finding whose run belongs to a part not built yet says so.

2. Findings of the first review
===============================

The table below lists the findings of the first review.

.. list-table::
   :header-rows: 1
   :widths: 5 24 7 28 36

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - R1
     - Comparator inputs carrying full scale cannot settle in 25 ns
     - fatal
     - The held NMOS sink and the PMOS ladder meet at isum, so the
       comparator's diode carries I_b plus the difference. An equalising
       switch joins isum to the reference diode at the start of each reset.
     - comparator_cycle (make review). isum against the reference node
       0.23 LSB at 25 ns at tt and ff_hot, 1.6 LSB at ss_cold, where one
       near-balance trial after rejections of 6 and 2 uA is decided wrong
       (listed as comparator_ss_cold). Offset over 8 seeds is -0.75 to
       +0.62 LSB at tt (sigma 0.60), -1.00 to +0.75 LSB at ss_cold
       (sigma 0.80) and -0.50 to +0.50 LSB at ff_hot (sigma 0.46). At
       ff_hot one seed takes up to 71 ns to decide, against 20 ns.
   * - R2
     - Tracking leaves part of the previous sample
     - serious
     - Pedestal raised to 6 uA, about 0.5 pF on gh, tracking time constant
       under 30 ns, endpoints converted twice with the low level first.
     - track_step (make review). Time constant at zero input 21.5, 18.9
       and 26.2 ns at tt, ss_cold and ff_hot. Residue after a full-scale
       fall 0.29, 0.19 and 0.61 LSB, after a 32 uA fall 0.38, 0.26 and
       0.90 LSB. The model takes its residue from a two-level step of the
       input deck: 0.11 to 0.14 LSB after a 16 LSB step at tt over eight
       samples (model bench, clean-clone CI run of commit 8511b0f).
   * - R3
     - A truncating transfer puts every staircase level on a tie
     - serious
     - The isum sink exceeds the reference sink by half an LSB (33 against
       32 units of I_b/32).
     - staircase at tt (signoff run). The 8.0 LSB level gives code 8 at
       tt, ss_cold and ff_hot. The model's comparator carries the same
       half-LSB sink, and its ideal converter reads the staircase levels
       as codes 8 to 248 (tests/test_model.py).
   * - R4
     - cmp sampled on the edge that resets the comparator
     - serious
     - A NAND SR latch holds cmp through reset. The bridges carry the
       routed controller's typical timing: 0.81 ns of clock insertion,
       0.98 ns on cmp and 1.35 ns from clock to output.
     - flow (signoff run): hold slack 0.134 ns at the fast corner and setup
       slack 0.302 ns at the slow corner, 5 % derate, with cmp's input
       window from the comparator bench. staircase at ff_hot with the
       flow's delays (signoff run): 2.00 LSB after endpoint correction
       (1.00 LSB with the earlier estimates), and 1.38 LSB once the
       follower sink's gate was filtered (CI run of commit ce5989a).
   * - R5
     - Supply rows leave out dvdd
     - serious
     - The supply benches must run the controller's routed netlist on
       dvdd.
     - powerdown and active run the routed controller on the kit's
       transistor netlists on dvdd (signoff run): 4.90 uA at ff_hot (avdd
       0.49, dvdd 4.42) against 5 uA, and 111.4 uA at tt (avdd 93.0, dvdd
       18.4) against 200 uA. Both rows are met, pd_current with 2 % of
       margin.
   * - R6
     - The controller sees pd late or never
     - serious
     - pd sets both synchroniser stages and the frame state at once, a
       spoiled frame stores nothing, and reset leaves the controller
       asleep.
     - wakeup_pulse (make review): after a 30 ns pd pulse the first code
       within 1 LSB of the settled code comes 1.70 us after the pulse at
       ss_cold and ff_hot. The logic bench raises pd in each of the ten
       cycles of a frame, during boost and during the wait, applies 30 ns
       pulses at eight points of a frame, stops the clock across pd and
       releases pd with rst_n: failures = 0 (logic bench, row
       logic_bench).
   * - R7
     - The ladder's gate line is too slow, slowest when hot
     - serious
     - PMOS units of 0.42 by 18 um near strong inversion, 64 master and 128
       matched boost units, boost current twice the master's.
     - ladder_dc (make review). MSB kick through the gate line 0.025,
       0.063 and 0.054 LSB at tt, ss_cold and ff_hot. Unit mismatch at
       ss_cold over 8 seeds gives weight7 sigma 0.27 LSB and full scale
       sigma 0.17 %. gate_line_step (make review), all bits on and pd
       released with the controller's boost timing: the ladder runs 87 LSB
       high 1 us after the release at tt and 172 LSB high at ff_hot
       (125 C), and comes within 1 LSB of its final current only after
       15.6 and 16.9 us. The wake-up row misses its limit at every corner.
   * - R8
     - The gain budget missed injection and the bias chain
     - serious
     - Both terms budgeted, and the chain from iref to the master is made
       of stacked long units.
     - bias_dc over 8 seeds at tt (make review): master current 3.966 to
       3.986 uA, sigma 0.17 %. track_step: injection gain -0.10 %, -0.06 %
       and -0.07 %. endpoints (signoff run): gain error -3.4 to 4.6 LSB at
       tt and -3.4 to 3.4 LSB at ff_hot, up to 21.7 LSB at ss_cold. In the
       CI run of commit ce5989a it reads -5.7 to 8.0 LSB over the three
       corners (row gain_error met, at its limit in two ff_hot samples).
   * - R9
     - The CI run does not fit 200 core-minutes
     - serious
     - Short endpoint bench, the fault aimed at the typical staircase, one
       build of the controller model.
     - The clean-clone CI run holds the model, the agreement, the flow, the
       logic benches and two more faults. It took 122.6 minutes and 226
       CPU-minutes on two cores (commit 44dde24), over the budget. With
       trtol back at 7 and a 5 ns step cap in the co-simulated testbenches
       (design notes, section 10) it took 69.3 minutes and 121 CPU-minutes
       on two cores (commit f6122b5) and 128 CPU-minutes on six (commit
       ce5989a), README section 4.
   * - R10
     - isum's swing reaches gh through the held device's gate-drain
       capacitance
     - serious
     - The held output keeps a low-voltage cascode.
     - held_coupling (make review), 16 uA tracked with isum where the
       comparator's diode holds it and then returned to balance: 1.2 LSB
       with the cascode and 35.1 LSB without at tt (0.30 V swing). At
       ss_cold isum falls to 0.16 V while tracking, the cascode leaves
       saturation, and the error is 24.2 LSB with it and 62.8 LSB without.
       This is the cause of the open ss_cold staircase and gain rows.
       Staircase runs with isum, gd and gh saved (design notes, section
       7.5) showed a kick of 1.5 to 2.7 LSB kept on gh below mid-scale from
       isum's swing at the sampling edge. With the follower sink's gate
       filtered from the cascode line (section 3.13) the tt staircase
       reads every level below mid-scale exactly (0.80 LSB, CI run of
       commit ce5989a).

3. Smaller points of the first review
=====================================

The points below were taken into the plan without a failing case of their
own.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Point
     - Where it stands
   * - The 100 Mohm shunt takes 6 to 8 nA that varies with V(iin)
     - In the testbenches and in the model's input deck, which feeds the
       mirror through the same 100 Mohm and 2 pF.
   * - boost rises only after the synchroniser and the clock restart
     - In the RTL, where boost also waits for the clock enable (design
       notes, section 9.2). The logic bench checks 31 boost cycles after
       every release: failures = 0.
   * - The held-sample noise comes from .noise of the tracking loop
     - The model bench prints it as an estimate from .noise: 0.45 LSB rms
       at full scale at tt over eight samples, bias block included
       (held_noise).
   * - Ratio errors of the comparator and mirror act on I_p and I_b
     - Offset over 8 seeds is -5 to +2 LSB at tt, one sample outside the
       limit (row offset open).
   * - A bootstrapped track drive needs a following dummy drive
     - Not built. The switch has -2 mV of overdrive at full scale at
       ss_cold (switch_bootstrap).
   * - Current drawn out of iin beyond I_p
     - The datasheet (section 4.2) states it is outside the
       specification.
   * - At 30 MHz the fixed delays do not shrink
     - staircase_fast (signoff run): 0.93 LSB at tt and ff_hot, code 255
       at ss_cold.
   * - The PMOS threshold is near 1.1 V at -40 C
     - isum at balance is 0.45 V at ss_cold (ladder_dc).

4. Cases of the second review
=============================

Five more cases came from a second reading of the plan. Each is given with
where it stands.

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 35

   * - Id
     - Case
     - Fix
     - Test or run, and result
   * - S1
     - The gain row cannot fail on a high gain, because 248 LSB clips at
       255
     - The upper point is the 232 LSB level, the error is scaled to full
       scale, and a code of 0 or 255 fails the measurement.
     - tests/test_codes.py (clipped endpoints fail, gain sign in both
       directions). endpoints (signoff run) reads +21.7 LSB at ss_cold,
       which the old points would have clipped.
   * - S2
     - PMOS steering switches leave the ladder too little headroom at
       ss_cold
     - NMOS steering switches below fixed-gate PMOS cascodes, with an
       off-return diode.
     - ladder_dc (make review): full scale 15.938 uA at ss_cold, unit
       source-drain 0.37 V and cascode 0.79 V at ss_cold.
   * - S3
     - After a rejected bit, isum recovers on I_b alone
     - Equalising switch from isum to the reference node at the start of
       each reset, and a clamp on isum.
     - comparator_cycle: the 4 uA case with the MSB rejected decides b6
       right at all three corners. A recovery case at ss_cold still fails
       (comparator_ss_cold). The model leaves the comparator's recovery
       out, one of the two terms named for its disagreement with the
       transistors (design notes, section 7.4).
   * - S4
     - Boost cannot settle the ladder's gate line within the wake-up
       budget
     - Open. The boost sink is now steered rather than switched, so boost
       no longer moves the iref node.
     - wakeup (signoff run): no corner settles within 4 us of the release,
       so the bench prints its lower bound of 3.68 us. The last codes are
       8 to 10 LSB low at every corner.
   * - S5
     - pd at the store edge can leave a mixed code
     - First fixed by registering the store decision one edge ahead of the
       copy. That put valid in cycle 1 rather than cycle 0, and a pd in
       cycle 0 changed code with no valid, so the code is now stored at
       the edge of the last decision again (design notes, section 9.1).
     - Reopened. The logic bench runs zero-delay RTL and cannot show a pd
       inside the flops' setup window of that edge. Listed as
       pd_store_edge in signoff/pending.

5. Findings after the first converter
=====================================

The table below lists the faults that the first converter's runs showed and
the review of their fixes, with the run that covers each. Block figures are
from the schematic (make review, logs in build/review). Converter figures are
from the schematic with the ladder's extraction, in one
``signoff run signoff/dahlix.toml``.

.. list-table::
   :header-rows: 1
   :widths: 5 24 7 28 36

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - R11
     - isum leaves the held stack's range while tracking at ss_cold
     - serious
     - The MSB trial stands on the ladder while the switch is closed, and
       the held pair is in weak inversion (W/L 21).
     - held_coupling through a full-scale frame: 0.01 to 0.03 LSB once isum
       is back at balance at the three corners. Held device and cascode
       stay saturated (86 and 16 mV of margin at ss_cold). While the MSB
       and b6 trials hold isum low, the held current follows isum through
       the stack's output conductance by 0.77, 2.39 and 0.79 LSB (MSB) and
       0.28, 0.58 and 0.28 LSB (b6) at tt, ss_cold and ff_hot, against
       0.5 LSB. Those trials are decided with 128 and 64 LSB of margin, so
       no decision moves, but the figure is over the plan (held_coupling).
   * - R12
     - The track switch has no overdrive at ss_cold
     - serious
     - The switch and its dummy sit in a p-well on gd inside a deep n-well.
     - track_step: overdrive at full scale 535, 218 and 893 mV at tt,
       ss_cold and ff_hot. Time constant at zero and full scale 13 and
       14 ns, 17 and 22 ns, 14 and 11 ns.
   * - R13
     - The input pair misses its matching budgets
     - serious
     - Four units of 16 by 3 um a side, drawn for common centroid.
     - mirror_dc over 8 seeds: offset mean and sigma -0.24 and 0.48 LSB at
       tt, -0.46 and 0.57 at ss_cold, -0.08 and 0.42 at ff_hot.
   * - R14
     - The bias takes about 4 us to return after release
     - serious
     - Regulated iref diode, 31 boost cycles and one wait cycle.
     - bias_wake: bias lines within 0.1 % after 1.8 to 2.3 us and the
       ladder's full scale after 2.7 to 3.3 us, against 1.0 us (missed, the
       rest is the ladder's own gate line). gate_line_step within 1 LSB
       after 3.3 to 3.9 us (15.6 us before). wakeup and the first code
       after a reset release: see section 6.
   * - R15
     - Tracking, kT/C and offset cannot all be met by a passive diode
     - serious
     - A source follower regulates the input diode, and C_gh is a 25 by
       25 um MIM (about 2.9 pF on gh with the held gates).
     - input_loop: worst phase margin 55.1, 57.5 and 51.7 degrees at tt,
       ss_cold and ff_hot over 0, 4, 8 and 16 uA. track_step: residue after
       a 16 LSB step 0.12, 0.05 and 0.21 LSB, after a full-scale fall 1.15,
       0.33 and 1.52 LSB. held_noise (estimate from .noise): 0.31, 0.26 and
       0.33 LSB rms, against 0.2 LSB at ff_hot (missed, listed as
       held_noise).
   * - R16
     - Gain sigma of 2.5 LSB overruns the 8 LSB limit
     - serious
     - The larger input pair.
     - mirror_dc over 8 seeds: gain error mean and sigma -0.52 and
       0.82 LSB at tt, -0.95 and 0.95 at ss_cold, -0.25 and 0.67 at ff_hot.
       The converter rows: see section 6.
   * - R17
     - No room under isum at ss_cold for the MSB and b6 trials
     - fatal at ss_cold
     - Weak-inversion held pair and the MSB tracking code. The comparator's
       diode is not widened (see the result).
     - held_coupling as for R11. The drop at isum for a 9 uA excess is
       0.181 V at ss_cold with the first-cut diode (comparator_cycle),
       against 0.1 V. The kit's PMOS has a floor near 0.11 V for a tenfold
       current at -40 C, and three wider diodes (down to 0.115 V) broke the
       comparator's offset or recovery, so the held stack was given the
       headroom instead (saturated down to 0.263 V at ss_cold, mirror_dc).
       comparator_cycle at ss_cold still decides a recovery case wrong
       (comparator_ss_cold).
   * - R18
     - Less gate on iref alone cannot settle in 1 us
     - serious
     - Regulated iref diode, gate area on the line cut from about 10,500 to
       3,300 um2.
     - bias_loop: phase margin 48.3, 46.1 and 45.6 degrees at tt, ss_cold
       and ff_hot (row bias_loop_stability). Diode to master 0.30 % sigma
       over 20 seeds at tt, against 0.25 %.

6. Converter rows after the changes
===================================

The figures of the converter with the comparator's replica reset are in
section 8 and in the README. The table below gives the converter's rows from
the clean-clone CI run of
commit ce5989a (``signoff run signoff/dahlix.toml``) after the changes of
section 5, the routed controller's delays, the logic fixes, the bias
block's line_slow chain fix (design notes, section 5.7) and the follower
sink's gate filter (design notes, section 3.13), with the schematic blocks
and the drawn ladder's extraction. The rows that stay open
are listed in signoff/pending with their attempts.

.. list-table::
   :header-rows: 1
   :widths: 22 14 16 16 16 16

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - State
   * - staircase
     - 1.5 LSB
     - 0.80
     - 20.2
     - 1.38
     - open at ss_cold
   * - offset, 8 samples
     - 4 LSB
     - 0 to 1
     - -7 to -1
     - 0 to 3
     - open at ss_cold
   * - gain_error, 8 samples
     - 8 LSB
     - -5.7 to 6.9
     - -4.6 to 2.3
     - 0 to 8.0
     - met
   * - wakeup
     - 2 us
     - 3.23
     - 2.73
     - 2.73
     - open
   * - first code after a reset release
     - 1 LSB
     - 5
     - 2
     - 5
     - open (reset_wake)
   * - input_loop_stability
     - 45 deg
     - 57.0
     - 59.5
     - 53.6
     - met
   * - bias_loop_stability
     - 45 deg
     - 48.3
     - 46.1
     - 45.6
     - met

At ss_cold the comparator decides a trial wrong after a near-balance or small
rejection (comparator_ss_cold), which accounts for the staircase and for the
-5 and -7 LSB offsets. Every ss_cold endpoint sample reaches its
operating point without the transient fallback, and with the sink filter
every one converts its high level. The run of commit 8511b0f, before the
filter, read 1.00 and 2.00 LSB at tt and ff_hot, and one ss_cold sample at
code 255. The earlier run of section 5's design, with estimated bridge
delays, read 1.72 LSB at ff_hot, offsets of -5 to -2 LSB at ss_cold and
wake-up times of 2.78, 2.78 and at least 3.28 us.

7. Crossings
============

Each block's shortest testbench was run once, outside CI, at the crossings of
the specification's ranges (``make crossings``, review/crossings.toml, logs
in build/review). The corners are ss at 1.62 V and 125 C (high R and C), ff
at 1.62 V and 125 C (low R and C), ss_cold with low R and C, and ff_hot with
high R and C. The table below gives the results.

.. list-table::
   :header-rows: 1
   :widths: 22 20 20 20 18

   * - Testbench
     - ss, 1.62 V, 125 C
     - ff, 1.62 V, 125 C
     - ss_cold, low R and C
     - ff_hot, high R and C
   * - bias_loop, phase margin
     - 49.4 deg
     - 45.5 deg
     - 47.9 deg
     - 48.6 deg
   * - input_loop, phase margin
     - 59.9 deg
     - 56.2 deg
     - 57.0 deg
     - 52.8 deg
   * - mirror_dc, offset and gain error
     - -0.24, -0.23 LSB
     - -0.20, -0.21 LSB
     - -0.44, -0.63 LSB
     - -0.11, -0.03 LSB
   * - track_step, 16 LSB and full-scale residue
     - 0.10, 1.71 LSB
     - 0.08, 0.17 LSB
     - 0.05, 0.45 LSB
     - 0.20, 0.88 LSB
   * - ladder_dc, full scale and largest weight error
     - 15.936 uA, 0.007 LSB
     - 15.936 uA, 0.005 LSB
     - 15.938 uA, 0.019 LSB
     - 15.936 uA, 0.005 LSB
   * - comparator_cycle, decisions wrong against the own threshold and
       slowest decision (replica reset)
     - 4 of 69, 62.4 ns
     - 2 of 69, 67.9 ns
     - 1 of 79, 21.8 ns
     - 2 of 73, 23.5 ns

Every block works at the crossings. The comparator row is from the cell with
the replica reset (commit 87c40e1), the other rows from the cell set before
it, and the ladder's triode off return was not run at the crossings. The
comparator misses the case after a 16 uA excess (cycle 62) at every
crossing. With high R and C at ff_hot it also misses the MSB decided
0.75 LSB from the threshold after tracking 128 LSB (cycle 22), at ff and
1.62 V a case after one 8 uA rejection (cycle 44), and at ss, 1.62 V and
125 C the first MSB after tracking 4 uA and two cases after rejections
(cycles 3, 44 and 49). The slowest decisions (over 60 ns) are trials within
0.25 LSB of the own threshold. They are kept as crossing_comparator in signoff/pending. The bias
loop's 45.5 degrees at ff, 1.62 V and 125 C is inside the limit with little
margin.

8. Findings of the third review
===============================

The converter's runs after the corners showed that the comparator's threshold
depended on the trials before it, which the staircase's grid of levels hid at
tt and ff_hot. The table below lists the findings on the comparator's reset
with the runs that cover them. Block figures are from the schematic
(comparator_cycle and reset_source_op through ``signoff sim`` of
review/blocks.toml and review/crossings.toml, logs in build/review). Converter
figures are from ``signoff run signoff/dahlix.toml`` at commit e27035c, with
the drawn ladder's extraction.

.. list-table::
   :header-rows: 1
   :widths: 5 24 7 28 36

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - Grid
     - The staircase's levels at 16k + 8 LSB put the b3 trial exactly at
       balance, where a bias toward accepting gives the right code, so the
       staircase hid decisions that depend on the trials before them.
     - serious
     - A testbench of 24 seeded levels on code centres off the grid, a new
       level each frame (random_levels), as a row of the project's own
       configuration at 1.5 LSB.
     - random_levels before the changes (continuous levels): 2.97, 21.7 and
       3.37 LSB at tt, ss_cold and ff_hot. After them (code centres): 2.51,
       1.87 and 2.74 LSB, missed at every corner (random_levels in
       signoff/pending). The staircase reads 1.06, 0.86 and 0.66 LSB, and
       the offsets -2 to 3 LSB over the 24 samples.
   * - R19
     - A reset source held on isum until the latch release leaves the
       decision to the source's own offset.
     - fatal
     - isum is joined to rep from the latch's decision to the end of a pulse
       that starts with clk high and ends 6.4 to 10.5 ns later, after the
       bits have switched. The trial then settles free for 15 to 19 ns
       before the release, 0.2 to 0.5 ns after the falling edge.
     - comparator_cycle: isum's distance from its settled trial value at the
       release, worst near-balance case, 2.76, 1.22 and 1.34 LSB at tt,
       ss_cold and ff_hot (the case after a 16 uA excess). Without that
       case, at most 0.86, 0.47 and 1.21 LSB, against 0.25 LSB. With the
       source offset by +1 and -1 mV the offset moves by +0.13 and 0 LSB at
       tt and the recovery cases wrong against the own threshold go from 1
       to 2 and 1. Wrong near-balance decisions against the own threshold:
       1 of 14 at each corner (after the 16 uA excess), 0 to 5 of 14 over
       eight seeds. Over all judged cycles, 1, 1 and 2 wrong at tt, ss_cold
       and ff_hot (the second at ff_hot is the MSB 0.75 LSB from the
       threshold after tracking 128 LSB). Decisions up to 23.5 ns at ff_hot for cases 0.5 LSB from
       the threshold, against 20 ns. Missed, listed as comparator_recovery.
   * - R20
     - No input pair can buffer ref at ss_cold without loading it.
     - serious
     - rep is a diode of the isum diode's density at 20 times its width, on
       20 I_b from a mirror of one device size fed by a 2 I_b copy of ref.
       ref carries I_b and static gates only.
     - reset_source_op at ss_cold and 1.62 V: 11 devices saturated, 6 in
       weak inversion (the replica diodes and the copy, by design), none in
       triode. rep against ref 0.04, -3.3 and -7.3 mV at ss_cold, tt and
       ff_hot (DC, clock high), which shifts the threshold by -0.13, -0.38
       and -0.50 LSB (comparator_cycle). Replica and sink 22 uA, cut in
       power-down (comparator 146 to 492 nA in power-down).
   * - R21
     - The model omitted isum's noise during the trials.
     - serious
     - Drawn per trial from the core's .noise; 10 kohm source resistors on
       the mirror units; 3.2 pF on ib_ped.
     - sndr 44.50 to 45.72 dB, 24 samples (signoff run, 82a37e5).
   * - R22
     - Offset beyond 4 LSB in a 24-draw run.
     - serious
     - b4's on switch twice as wide; pedestal units at W 8, L 8.
     - make offset_draws (ea75e77): -2 to 1, -5 to 1, 0 to 1 LSB; ss_cold
       sample 21 still misses (listed).
   * - R23
     - Wake-up given as a settled time though the run ends first.
     - minor
     - Given as at least 3.23 us.
     - wakeup (CI run, ea75e77): last code 0, 2 and 5 LSB from the median
       before power-down at tt, ss_cold and ff_hot.
