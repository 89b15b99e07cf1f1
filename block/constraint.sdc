current_design juxtreg_block

set clk_period 5.0
create_clock -name clk -period $clk_period [get_ports clk]

set_input_delay [expr $clk_period * 0.2] -clock clk [get_ports en]
set_output_delay [expr $clk_period * 0.2] -clock clk [all_outputs]

# the reset and status inputs are asynchronous; the synchronisers take them in step with clk
set_false_path -from [get_ports arst_n*]
set_false_path -from [get_ports status*]
