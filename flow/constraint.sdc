current_design sequencer

# the platform reads clk_period by name for the synthesis delay target
set clk_period 1000.0
set io_fraction 0.2

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

set inputs [all_inputs -no_clocks]
set_input_delay [expr {$clk_period * $io_fraction}] -clock clk $inputs
set_output_delay [expr {$clk_period * $io_fraction}] -clock clk [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_load 0.01 [all_outputs]
