* Vref ladder and both slicers on clkbuf and deser24, deciding 1 mV either side of their trips
{preamble}
vvddq vddq_read 0 {vddq}
vvdd vdd_core 0 {vdd}
vvss vss 0 0
ven en 0 {vdd}

xladder en {taps} vddq_read vss vref_ladder
xslicer_r din {taps} {selects} clk_r q_r qb_r vdd_core vddq_read vss slicer
xslicer_f din {taps} {selects} clk_f q_f qb_f vdd_core vddq_read vss slicer

* strobe into clkbuf through a standard cell for a real edge
vstrobe strobe_source 0 pulse(0 {vdd} {strobe_delay} 60p 60p {strobe_high} {period})
xstrobe_buffer strobe strobe_source vdd_core vss sg13g2_buf_2
xclkbuf strobe clk_r clk_f vdd_core vss clkbuf
* clock wire to slicers and deserialiser, estimate
cwire_clk_r clk_r 0 15f
cwire_clk_f clk_f 0 15f

* deser24 on its divided clock
vreset rst_n 0 pwl(0 0 1n 0 1.05n {vdd})
xdiv2 clk_r rst_n div divb vdd_core vss div2
xdeser q_r q_f clk_r div q3 q2 q1 q0 clkout vdd_core vss deser24
* slicer outputs to deser24, wire estimate
cq_wire_r q_r 0 5f
cqb_wire_r qb_r 0 5f
cq_wire_f q_f 0 5f
cqb_wire_f qb_f 0 5f

* pad driven by the DRAM's 40 ohm against 60 ohm termination
vdin din_source 0 pwl(0 {anchor})
rdin din_source din 24
* pad, ESD and wire to both slicers, estimate
cpad din 0 200f

.options {options}
.control
{control}
.endc
.end
