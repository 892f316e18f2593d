# dtm_cal timing constraints

current_design dtm_cal

# clock
set period 1000.0
create_clock -name clk -period $period [get_ports CLK]

# inputs and outputs at a fifth of the period, as for the comparator's Q (about 100 ns)
set io_delay [expr {0.2 * $period}]
set_input_delay $io_delay -clock clk [all_inputs -no_clocks]
set_output_delay $io_delay -clock clk [all_outputs]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
