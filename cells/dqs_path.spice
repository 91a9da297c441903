* dqs_path: secondary clamps, strobe receiver, delay line, clock buffer and divider
.subckt dqs_path dqs_t dqs_c en gate rst_n coarse1 coarse0 code4 code3 code2 code1 code0 clk_r clk_f div divb vdd_strobe vdd vss
xclamp_t dqs_t rx_t vdd_strobe vss rx_clamp
xclamp_c dqs_c rx_c vdd_strobe vss rx_clamp
xrx rx_t rx_c en gate strobe vdd_strobe vss dqs_rx
xdelay strobe coarse1 coarse0 code4 code3 code2 code1 code0 delayed vdd_strobe vss dqs_delay
xclkbuf delayed clk_r clk_f vdd vss clkbuf
xdiv2 clk_r rst_n div divb vdd vss div2
.ends
