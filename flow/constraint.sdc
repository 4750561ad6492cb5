current_design sourdine_ctrl

set clk_period 10.0

# pin budgets against the clock at the clk pin, with the clock tree inside them
# latest input change before the edge (setup), data and rst_n release alike
set input_setup 1.0
# earliest input change after the edge (hold, and removal on rst_n)
set input_hold 0.5
# latest settling of rd, wr, a and d after the edge, which the address replica in the timing block
# must outlast together with the predecoder
set output_valid 0.8

create_clock -name clk -period $clk_period [get_ports clk]

# every pin is driven by a kit buffer, and each output sees a few gate inputs and a line
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# rst_n is asynchronous, and its recovery and removal take the same window as the data
set inputs [all_inputs -no_clocks]
set_input_delay -clock clk -max [expr {$clk_period - $input_setup}] $inputs
set_input_delay -clock clk -min $input_hold $inputs
set_output_delay -clock clk -max [expr {$clk_period - $output_valid}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay
