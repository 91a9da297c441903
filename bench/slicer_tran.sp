* Vref ladder and both slicers, clocked at 600 MHz from bench buffers
{preamble}
vvddq vddq_read 0 {vddq}
vvdd vdd_core 0 {vdd}
vvss vss 0 0

* ladder enable through a standard cell for a real edge
ven_source en_source 0 {enable}
xen_buffer en en_source vdd_core vss sg13g2_buf_2

xladder en {taps} vddq_read vss vref_ladder
xslicer_r din {taps} {sel_r} clk_r q_r qb_r vdd_core vddq_read vss slicer
{slicer_f}

* clocks, falling slicer half a period behind
vclk_source_r clk_source_r 0 pulse(0 {vdd} {clock_delay} 60p 60p {clock_high} {clock_period})
vclk_source_f clk_source_f 0 pulse(0 {vdd} {clock_delay_f} 60p 60p {clock_high} {clock_period})
xclk_buffer_r clk_r clk_source_r vdd_core vss sg13g2_buf_2
xclk_buffer_f clk_f clk_source_f vdd_core vss sg13g2_buf_2
* clock wire from clkbuf, estimate
cclk_wire_r clk_r 0 10f
cclk_wire_f clk_f 0 10f

* pad driven by the DRAM's 40 ohm against 60 ohm termination
vdin din_source 0 {din_source}
rdin din_source din 24
* pad, ESD and wire to both slicers, estimate
cpad din 0 200f

* deser24 flop inputs, one inverter input each plus wire estimate
xload_qr load_qr q_r vdd_core vss sg13g2_inv_1
xload_qbr load_qbr qb_r vdd_core vss sg13g2_inv_1
xload_qf load_qf q_f vdd_core vss sg13g2_inv_1
xload_qbf load_qbf qb_f vdd_core vss sg13g2_inv_1
cq_wire_r q_r 0 5f
cqb_wire_r qb_r 0 5f
cq_wire_f q_f 0 5f
cqb_wire_f qb_f 0 5f

.options {options}
.control
{control}
.endc
.end
