# mudsit_cal constraints: clk_cal at 31.25 MHz, ports against the 32 ns frame
set period 32.0
create_clock -name clk_cal -period $period [get_ports clk_cal]
set_clock_uncertainty -setup 0.25 [get_clocks clk_cal]
set_clock_uncertainty -hold 0.05 [get_clocks clk_cal]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk_cal]
}

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# The decisions change 0 to 8 ns into the frame, and clk_cal rises 16 ns into it, so they settle
# 24 ns after the launching edge and hold until 16 ns after the capturing one.
set decisions [get_ports {dec[*]}]
set_input_delay -clock clk_cal -max [expr {16.0 + 8.0}] $decisions
set_input_delay -clock clk_cal -min 16.0 $decisions

# Reset and override inputs are asynchronous to clk_cal and enter two-flop synchronisers. Only a
# setup bound is kept, because a hold or removal miss there costs one clk_cal cycle at most.
set controls [get_ports {rst_n cal_ovr code_ovr[*]}]
set_input_delay -clock clk_cal -max [expr {0.25 * $period}] $controls
set_input_delay -clock clk_cal -min 0.0 $controls
set_false_path -hold -from $controls

# seq latches code and late 9 to 12 ns after the edge, and cal_done gets the same budget
set_output_delay -clock clk_cal -max [expr {$period - 9.0}] [all_outputs]
set_output_delay -clock clk_cal -min 0.0 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
