# ==============================================================================
# constraint.sdc    10 MHz conversion clock
# ==============================================================================

current_design linredox_ctrl

set clk_period 100.0
set io_share   0.2

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# The trim pins are static and cmp comes from the comparator's latch, which
# settles in the half cycle after the falling edge.
set_input_delay  [expr {$clk_period * 0.5}] -clock clk [get_ports cmp]
set_input_delay  [expr {$clk_period * $io_share}] -clock clk [get_ports {trim[*] rst_n}]
set_output_delay [expr {$clk_period * $io_share}] -clock clk [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late  1.05
