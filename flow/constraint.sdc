# pam4rx_ctrl at 125 MHz on the receiver's ck125
current_design pam4rx_ctrl

set period 8.0
create_clock -name ck125 -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks ck125]

# The demultiplexer changes data[15:0] on ck250's rising edges, midway between ck125's edges,
# and the word is taken on both edges of clk. The window is 2 ns each side of an edge, less the
# spread of the receiver's clock-to-data delay.
set data_ports [get_ports data*]
set_input_delay -clock ck125 -max 2.5 $data_ports
set_input_delay -clock ck125 -min 1.5 $data_ports
set_input_delay -clock ck125 -clock_fall -max 2.5 -add_delay $data_ports
set_input_delay -clock ck125 -clock_fall -min 1.5 -add_delay $data_ports

# register port and outputs, a quarter of the period
set register_ports [get_ports {reg_addr* reg_wdata* reg_we}]
set_input_delay -clock ck125 [expr {$period / 4}] $register_ports
set_output_delay -clock ck125 [expr {$period / 4}] [all_outputs]

# rst_n is asynchronous and goes through reset_sync
set_input_delay -clock ck125 0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]

set_driving_cell -lib_cell sg13g2_buf_2 [all_inputs]
set_load 0.01 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
