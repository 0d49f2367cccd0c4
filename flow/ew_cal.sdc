# ew_cal at 1 MHz

current_design ew_cal

set clock_period 1000.0
create_clock -name CLK -period $clock_period [get_ports CLK]
set_clock_uncertainty 0.2 [get_clocks CLK]

# Derates
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late 1.05 -cell_delay -net_delay

# Drivers and loads
set async_inputs [get_ports {POR_N CMP RESET_N PA_EN CMP2 PA_SEL[*]}]
set sampled_inputs [get_ports {CMP RESET_N PA_EN CMP2 PA_SEL[*]}]
set outputs [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports CLK]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y $async_inputs
set_load 0.01 $outputs

# Port budgets
# Every input comes from the analog blocks or the pins with no relation to CLK, so they start at zero and the max delays below bound them
set_input_delay -clock CLK 0.0 $async_inputs
set_output_delay -clock CLK -max 200.0 $outputs
set_output_delay -clock CLK -min 0.0 $outputs

# Each sampled input only reaches its first synchroniser flop: keep its wire short
set_max_delay 10.0 -ignore_clock_latency -from $sampled_inputs
# The sampled inputs are asynchronous: no hold check
set_false_path -hold -from $sampled_inputs
# POR_N release is asynchronous, and START absorbs a one-edge skew: bound the reset tree
set_max_delay 20.0 -ignore_clock_latency -from [get_ports POR_N]
# POR_N is asynchronous: no removal check
set_false_path -hold -from [get_ports POR_N]
