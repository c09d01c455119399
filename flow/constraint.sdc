# ============================================================================
# constraint.sdc  controller timing at 20 MHz
# ============================================================================

current_design dahlix_ctrl

set period 50.0

create_clock -name clk -period $period [get_ports clk]
set_input_transition 0.5 [all_inputs]

# ----------------------------------------------------------------------------
# Corner derate
# ----------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

# The comparator regenerates while clk is low and its SR latch holds cmp while
# clk is high, so cmp moves only between 5 and 23.5 ns after the falling
# edge (decision times of comparator_cycle and the converter testbenches at
# the three corners).
set_input_delay -clock clk -clock_fall -min 5.0 [get_ports cmp]
set_input_delay -clock clk -clock_fall -max 23.5 [get_ports cmp]

# rst_n is released synchronously, between 5 and 15 ns after a rising edge.
set_input_delay -clock clk -min  5.0 [get_ports rst_n]
set_input_delay -clock clk -max 15.0 [get_ports rst_n]

# pd is asynchronous and only sets the synchroniser and the frame state, which
# are released while the gated clock is stopped.
set_false_path -from [get_ports pd]

# ----------------------------------------------------------------------------
# Outputs
# ----------------------------------------------------------------------------

# track, bits and boost drive the core's bit drivers. They must settle within
# 5 ns of the rising clock edge, so that isum keeps 20 ns of the half cycle
# before the comparator regenerates.
set core_outputs [get_ports {track bits[*] boost}]
set_output_delay -clock clk -max [expr {$period - 5.0}] $core_outputs
set_output_delay -clock clk -min 0.0 $core_outputs
set_load 0.02 $core_outputs

set pin_outputs [get_ports {code[*] valid}]
set_output_delay -clock clk -max 10.0 $pin_outputs
set_output_delay -clock clk -min 0.0 $pin_outputs
set_load 0.05 $pin_outputs
