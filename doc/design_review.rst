=====================================
Dahlix design review findings
=====================================

1. Scope
========

The plan was reviewed against the specification before any circuit was
drawn. A second reading of the plan added five cases (S1 to S5). This page
keeps each finding with its failing case, its fix, and the run that covers
it. Figures are from the schematic at the corner named, and each names the
bench or make target that produced it. A finding whose run is not made yet
says so.

2. Findings of the first review
===============================

The table below lists the findings of the first review.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - R1
     - Comparator inputs carrying full scale cannot settle in 25 ns
     - fatal
     - Held NMOS sink and PMOS ladder meet at isum, so the comparator
       diode carries I_b plus the difference only
     - RESULT_R1
   * - R2
     - Tracking leaves part of the previous sample
     - serious
     - I_p raised to 6 uA, C_gh near 0.5 pF, tracking time constant under
       30 ns, endpoints converted twice with the low level first
     - RESULT_R2
   * - R3
     - A truncating transfer puts every staircase level on a tie
     - serious
     - The isum sink exceeds the reference sink by half an LSB (33 against
       32 units of I_b/32)
     - RESULT_R3
   * - R4
     - cmp sampled on the edge that resets the comparator
     - serious
     - NAND SR latch holds cmp through reset, bridge delays set explicitly
     - RESULT_R4
   * - R5
     - Supply rows leave out dvdd
     - serious
     - Supply benches must run the controller as transistors
     - RESULT_R5
   * - R6
     - The controller sees pd late or never
     - serious
     - pd sets both synchroniser stages and the frame state at once, a
       spoiled frame stores nothing, reset leaves the controller asleep
     - RESULT_R6
   * - R7
     - The ladder's gate line is too slow, slowest when hot
     - serious
     - PMOS units near strong inversion, matched boost units with a
       proportional boost current
     - RESULT_R7
   * - R8
     - Gain budget missed injection and the bias chain
     - serious
     - Both terms budgeted, bias chain of stacked long units
     - RESULT_R8
   * - R9
     - The CI run does not fit 200 core-minutes
     - serious
     - Short endpoint bench, faults on short rows, one model build
     - RESULT_R9
   * - R10
     - isum's swing reaches gh through the held device's gate-drain
       capacitance
     - serious
     - Held output keeps a low-voltage cascode
     - RESULT_R10
