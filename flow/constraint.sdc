# Control logic constraints: the 40 kHz chopper clock and its ports
current_design channel_logic

# Define the 40 kHz clock, in ns
set clk_period 25000
create_clock -name clk -period $clk_period [get_ports clk]

# Derate every delay by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load the ports as the channel does
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Budget a fifth of the period outside the logic
# The comparator, the test port and the analog switches all count from the
# rising edge of clk.
set port_delay [expr {0.2 * $clk_period}]
set inputs [get_ports {cmp test_load test_code[*]}]
set_input_delay -clock clk -max $port_delay $inputs
set_input_delay -clock clk -min 0 $inputs
set_output_delay -clock clk -max $port_delay [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# Bound the asynchronous reset and drop its removal check
# rst_n falls and rises at any time against clk, and the synchroniser's own
# flop takes the release at the next rising edge.
set_max_delay -ignore_clock_latency -from [get_ports rst_n] $port_delay
set_false_path -hold -from [get_ports rst_n]
