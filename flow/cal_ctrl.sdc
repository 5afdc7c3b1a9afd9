# cal_ctrl constraints, 50 MHz
set clk_period 20.0

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5% derate, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# analog top: a kit buffer on every pin, 10 fF with its wire
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Outputs are taken on the next rising edge behind a kit buffer, so we leave a fifth of the
# period for that buffer, its wire and the capturing register's setup.
set_output_delay -max 4.0 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

# hold and rst_n are asynchronous. hold enters a two-flop synchroniser and rst_n only clears the
# reset synchroniser, so we keep a one-period bound on their wires and drop their hold and removal
# checks.
set async_inputs [get_ports {hold rst_n}]
set_input_delay 0.0 -clock clk $async_inputs
set_max_delay $clk_period -from $async_inputs -ignore_clock_latency
set_false_path -hold -from $async_inputs
