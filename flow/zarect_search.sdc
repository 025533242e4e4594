# ----------------------------------------------------------------------------
# zarect_search.sdc    clock, port budgets and derate of the search logic
# ----------------------------------------------------------------------------

current_design zarect_search

# ---------------------------------------------------------------- clock
# clk_g is the gated 10 MHz bench clock.
set period 100.0
create_clock -name clk_g -period $period [get_ports clk_g]
set_clock_uncertainty 0.5 [get_clocks clk_g]

# ---------------------------------------------------------------- ports
set_input_delay  [expr {0.2 * $period}] -clock clk_g [get_ports {rst_n better}]
set_output_delay [expr {0.2 * $period}] -clock clk_g [all_outputs]
set_load 0.01 [all_outputs]

# ---------------------------------------------------------------- derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05
