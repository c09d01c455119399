***************************************************************************
* dahlix_dut.spice  analog core with the co-simulated controller
***************************************************************************

* The deck defines the model dahlix_controller (d_cosim) and the parameter
* vdd. The bridge delays come from the typical corner of the flow's timing
* report (build/flow/timing.rpt from flow/timing.tcl, routed controller with
* its extracted wiring, no derate): clock insertion 0.81 ns at the flops that
* sample cmp, and cmp into the first flop 0.98 ns. The same report gives the
* clock to output (1.35 ns), which is the delay of the deck's d_cosim model.
* The slow and fast corners give 1.50 and 0.51 ns of clock insertion.

* The converter decks cap their transient step at step_cap. The
* configuration sets trtol back to 7 (xtrtol), which the controller's
* XSPICE devices would otherwise cut to 1.
.param step_cap=5n

.subckt dahlix_dut avdd avss dvdd dvss iin iref clk rst_n pd valid
+ code7 code6 code5 code4 code3 code2 code1 code0

Xcore avdd avss iin iref clk pd track boost b7 b6 b5 b4 b3 b2 b1 b0 cmp dahlix_core

* ---------------------------------------------------------------------------
* Into the logic
* ---------------------------------------------------------------------------
Aclk  [clk]          [clk_d]                   bridge_clock
Ain   [rst_n pd cmp] [rst_n_d pd_d cmp_d]      bridge_in

Actrl [cmp_d pd_d rst_n_d clk_d]
+     [u39 u38 u37 u36 u35 u34 u33 u32 u31 u30 u29 u28 u27 u26 u25 u24 u23 u22 u21 u20 u19
+      valid_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d
+      boost_d b7_d b6_d b5_d b4_d b3_d b2_d b1_d b0_d track_d]
+     dahlix_controller

* ---------------------------------------------------------------------------
* Out of the logic
* ---------------------------------------------------------------------------
Aout  [track_d boost_d b7_d b6_d b5_d b4_d b3_d b2_d b1_d b0_d]
+     [track boost b7 b6 b5 b4 b3 b2 b1 b0] bridge_out
Acode [valid_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d]
+     [valid code7 code6 code5 code4 code3 code2 code1 code0] bridge_out

.model bridge_clock adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=0.81n fall_delay=0.81n
.model bridge_in    adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=0.98n fall_delay=0.98n
.model bridge_out   dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=0.2n t_fall=0.2n

.ends dahlix_dut
