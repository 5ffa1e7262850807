set clk_period 62.5
set io_delay [expr {0.2 * $clk_period}]

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

set_input_delay $io_delay -clock clk [get_ports {rst_n trim dec}]
set_output_delay $io_delay -clock clk [all_outputs]
set_input_transition 0.2 [all_inputs]
set_load 0.02 [all_outputs]

# on-chip variation on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05
