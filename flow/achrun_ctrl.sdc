# achrun_ctrl constraints, 40 MHz

set clk_period 25.0

# Clock
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Drivers and loads
# The analog blocks drive the inputs through small buffers, and each output sees about
# 20 fF of switch gates or readout logic.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {rst_n trig cmp}]
set_load 0.020 [all_outputs]

# Derates
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# Port budgets
# Once the tree is built, the delays count from the registers' mean clock arrival. rst_n
# asserts asynchronously, but the chip's reset synchroniser releases it on clk, so it gets a
# budget like the other inputs and its release is timed by recovery and removal checks.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set budget [expr {0.2 * $clk_period}]

set inputs [get_ports {rst_n trig cmp}]
set_input_delay {*}$outside -max $budget $inputs
set_input_delay {*}$outside -min 0.0 $inputs
set_output_delay {*}$outside -max $budget [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# Asynchronous inputs
# trig and cmp change at any time and each enters a two-stage synchroniser, so their hold
# checks are removed. The max delay leaves 2 ns after the budget outside for the wire into the
# first stage, to keep most of the period for the synchroniser to settle.
set_false_path -hold -from [get_ports {trig cmp}]
set_max_delay [expr {$budget + 2.0}] -ignore_clock_latency -from [get_ports {trig cmp}]
