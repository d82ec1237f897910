current_design seq

set clk_period 100.0
set inputs [get_ports {start test w*}]

# clock
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_input_delay -clock clk -max [expr {0.2 * $clk_period}] $inputs
set_input_delay -clock clk -min 0.0 $inputs
set_output_delay -clock clk -max [expr {0.2 * $clk_period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# en is asynchronous: it clears the two-stage synchroniser directly, and the clock-hold gate
# only sees it while the clock is held, so no path from it is timed. Its input delay is there
# only so that every input is constrained.
set_input_delay -clock clk 0.0 [get_ports en]
set_false_path -from [get_ports en]
