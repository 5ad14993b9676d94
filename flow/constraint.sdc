current_design ladder_decoder

set clk_period 20.0
set port_budget [expr {0.3 * $clk_period}]

create_clock -name clk -period $clk_period [get_ports clk]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port budgets from the mean clock arrival at the registers
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside $port_budget [all_inputs -no_clocks]
set_output_delay {*}$outside $port_budget [all_outputs]
