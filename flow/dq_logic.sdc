# dq_logic timing constraints, for make sta and for the OpenROAD flow
current_design dq_logic

# clocks
create_clock -name wclk -period 6.667 [get_ports wclk]
create_clock -name tx_clk -period 3.333 [get_ports tx_clk]
create_clock -name rx_clk -period 3.333 [get_ports rx_clk]
set_clock_groups -asynchronous -group {wclk} -group {tx_clk} -group {rx_clk}

# This ORFS has no derate variable, and a derate set here reaches every stage's SDC.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Every other port is met by a flop on the same clock (the host's bus, deser24,
# the lane's switches), and a fifth of the period is left to that flop and the wire.
set io_share 0.2

set wclk_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_we tx_word[*]}]
set wclk_outputs [get_ports {reg_rdata[*] rd_word[*] rd_valid trained busy flag step[*] oe odt
                             pu_code[*] pd_code[*] zq_en zq_sel_pu zq_strobe vref_en
                             tap_on_r[*] tap_off_r[*] bank_on_r[*] bank_off_r[*]
                             tap_on_f[*] tap_off_f[*] bank_on_f[*] bank_off_f[*]
                             dqs_en coarse[*] fine[*] rx_clk_en div_rst_n marker_req}]

set_input_delay [expr {$io_share * 6.667}] -clock wclk $wclk_inputs
set_output_delay [expr {$io_share * 6.667}] -clock wclk $wclk_outputs
# tx_clk is ph270. tx_nibble must settle at txser before ph0 rises a quarter period
# after its launch edge, which opens window 0, less 0.1 ns for txser's gate and the wire,
# and must not change before the launch edge, where ph90 falls and closes window 2 and
# the d3 latch.
set tx_window [expr {0.25 * 3.333 - 0.1}]
set_output_delay -max [expr {3.333 - $tx_window}] -clock tx_clk [get_ports {tx_nibble[*]}]
set_output_delay -min 0 -clock tx_clk [get_ports {tx_nibble[*]}]
set_input_delay [expr {$io_share * 3.333}] -clock rx_clk [get_ports {rx_nibble[*]}]

# The reset is synchronised in each domain and the comparator by two flops.
set_false_path -from [get_ports {rst_n zq_cmp}]

# drive and load
set_driving_cell -lib_cell sg13g2_buf_2 [get_ports {reg_addr[*] reg_wdata[*] reg_we tx_word[*] rx_nibble[*] zq_cmp rst_n}]
set_load 0.01 [all_outputs]
