# tune_sar, times in ns
set clk_period 3968.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5 percent on every cell and net, early and late
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late 1.05 -cell_delay -net_delay

# Ports
set inputs [all_inputs -no_clocks]
set outputs [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_load 0.01 $outputs

# The reset and the comparator are asynchronous to clk. Each enters through its own
# synchroniser flop, so the path only needs a bound, and a hold check means nothing.
set_input_delay 0 -clock clk $inputs
set_max_delay -ignore_clock_latency [expr {0.1 * $clk_period}] -from $inputs
set_false_path -hold -from $inputs

# The outputs drive the DAC switches and the input switch through kit buffers, which
# settle in well under a tenth of a period.
set_output_delay [expr {0.1 * $clk_period}] -clock clk $outputs
