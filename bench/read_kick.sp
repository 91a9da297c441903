* read-end kick: both slicers behind the clamp, clocked, with the line holding the pad at a one and at a zero
{preamble}
.include {root}/cells/dq_pad.spice

vcore vdd_core 0 {vdd}
vio vddq_io 0 {vddq}
{code_sources}
vref ref 0 {tap}
* clkbuf's input from an ideal source with 50 ps edges, where dqs_delay drives it in the lane
vstrobe strobe 0 pwl({strobe})

.subckt kick_end line din clk_r clk_f vdd_core vddq_io
+ pu_code4 pu_code3 pu_code2 pu_code1 pu_code0 pd_code4 pd_code3 pd_code2 pd_code1 pd_code0 ref strobe
* the line as the pad sees it before reflections return
rline line pad 50
xpad 0 0 vdd_core pu_code4 pu_code3 pu_code2 pu_code1 pu_code0
+ pd_code4 pd_code3 pd_code2 pd_code1 pd_code0 pad vdd_core vddq_io 0 dq_pad
rwire_din pad wire_din 2 ; est. wire, as in the read lane
cwire_din wire_din 0 20f ; est. wire, as in the read lane
xclamp_din wire_din din vdd_core 0 rx_clamp
xslicer_r din {taps} {selects} clk_r q_r qb_r vdd_core vddq_io 0 slicer
xslicer_f din {taps} {selects} clk_f q_f qb_f vdd_core vddq_io 0 slicer
xclkbuf strobe clk_r clk_f vdd_core 0 clkbuf
cwire_clk_r clk_r 0 15f ; est. wire, as in the read lane
cwire_clk_f clk_f 0 15f ; est. wire, as in the read lane
.ends

vone line_one 0 {emf_one}
xone line_one din_one clk_r_one clk_f_one vdd_core vddq_io
+ pu_code4 pu_code3 pu_code2 pu_code1 pu_code0 pd_code4 pd_code3 pd_code2 pd_code1 pd_code0 ref strobe kick_end
vzero line_zero 0 {emf_zero}
xzero line_zero din_zero clk_r_zero clk_f_zero vdd_core vddq_io
+ pu_code4 pu_code3 pu_code2 pu_code1 pu_code0 pd_code4 pd_code3 pd_code2 pd_code1 pd_code0 ref strobe kick_end

.options klu
.control
tran {step} {stop} 0 {max_step}
wrdata kick.txt v(din_one) v(din_zero) v(clk_r_one) v(clk_f_one)
echo read_kick_done = 1
.endc
.end
