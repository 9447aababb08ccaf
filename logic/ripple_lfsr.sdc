# ripple_lfsr: one clock at 50 MHz, the rate of an always-on domain; rst_n is released
# synchronously to clk by its source, and q drives the next block. 5% derate, early and late.
current_design ripple_lfsr

set period 20.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Port budgets: a fifth of the period outside, each way.
set_input_delay  [expr {0.2 * $period}] -clock clk [get_ports rst_n]
set_output_delay [expr {0.2 * $period}] -clock clk [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
