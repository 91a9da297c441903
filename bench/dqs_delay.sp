* dqs_delay: din to dout delay, both edges, every coarse and code setting in one transient
{preamble}
vdd vdd 0 {vdd}
vss vss 0 0

* The strobe runs through the whole table, as it does in use, and the
* control loop steps the code pins once the measured pulse of a setting has
* left dout. An edge still in the line then changes delay, so only a pulse
* that begins after the step is measured.
vsrc source 0 pulse(0 {vdd} {first_edge} 30p 30p 803p {period})
xdriver din source vdd vss sg13g2_buf_4

{code_sources}
xdelay din coarse1 coarse0 code4 code3 code2 code1 code0 dout vdd vss dqs_delay
xclock dout clk_r clk_f vdd vss clkbuf
* slicer clock pins, estimate until the slicer is in the library
cload_r clk_r 0 {clock_load}
cload_f clk_f 0 {clock_load}

.options {options}
.control
set numdgt=10
{control}
.endc
.end
