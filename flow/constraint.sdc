# lt_cal constraints

current_design lt_cal

# Clock from the chip at 100 kHz
set period 10000.0
create_clock -name clk -period $period [get_ports clk]

# Port budgets
# The analog macro next to the block gives no timing of its own, so a fifth
# of the period is kept for it on each side.
set io_fraction 0.2
set data_inputs [get_ports {rst_n core_ok cmp}]
set data_outputs [all_outputs]
set_input_delay -clock clk -max [expr {$period * $io_fraction}] $data_inputs
set_input_delay -clock clk -min 0.0 $data_inputs
set_output_delay -clock clk -max [expr {$period * $io_fraction}] $data_outputs
set_output_delay -clock clk -min 0.0 $data_outputs

# Drive and load at the ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 $data_outputs

# Remove hold checks on the analog inputs
# core_ok and cmp change at any time and enter two-flop synchronisers, so
# only their setup bound means anything.
set_false_path -hold -from [get_ports {core_ok cmp}]

# Derate every cell and net by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05
