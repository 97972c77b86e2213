# Calibration logic timing
current_design gemsift_cal

set clock_period 4.0
set io_fraction 0.2

create_clock -name clk -period $clock_period [get_ports clk]

# DOUT and the trim bus are exchanged with the macro's own registers on the same clock
set_input_delay [expr {$clock_period * $io_fraction}] -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay [expr {$clock_period * $io_fraction}] -clock clk [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
