* strobe_jitter: DQS pads to both slicer clocks at one setting, with seeded noise on VDD and VDDQ
{preamble}
.include {root}/cells/dqs_path.spice
.include {root}/cells/dqs_odt.spice
ven en 0 {vdd}
vreset rst_n 0 pwl(0 0 1n 0 1.05n {vdd})

* VDD and VDDQ quiet for the first periods, then seeded noise of their own
* VDD feeds the strobe path and its loads alike, VDDQ the termination. The bench DRAM's levels stay quiet.
vddq vddq 0 pwl({supply_q})
vcore vdd_core 0 pwl({supply})
vstrobe vdd_strobe vdd_core 0

* bench DRAM at the pads through 40 ohm, strobing throughout
* The strobe lines are left out, because their slow tail would need many quiet periods to
* settle. The 200 ps edges stand in for the edges the lines deliver.
vdrive_t drive_t 0 pulse(0 {vddq} {first_edge} {edge} {edge} {width} {period})
vdrive_c drive_c 0 pulse({vddq} 0 {first_edge} {edge} {edge} {width} {period})
rdrive_t drive_t pad_t 40
rdrive_c drive_c pad_c 40

* termination on, as in a read
xodt_t vdd_core vdd_core {pullup} pad_t vddq 0 dqs_odt
xodt_c vdd_core vdd_core {pullup} pad_c vddq 0 dqs_odt

{code_sources}
xpath pad_t pad_c en en rst_n coarse1 coarse0 code4 code3 code2 code1 code0 clk_r clk_f div divb vdd_strobe vdd_core 0 dqs_path

* slicers and deser24 as the clock loads, deciding on a fixed level
vref vref 0 {vref}
vdin din 0 {din}
vvddq_slicers vddq_slicers 0 {vddq}
xslicer_r din {taps} {selects} clk_r q_r qb_r vdd_core vddq_slicers 0 slicer
xslicer_f din {taps} {selects} clk_f q_f qb_f vdd_core vddq_slicers 0 slicer
xdeser q_r q_f clk_r div q3 q2 q1 q0 clkout vdd_core 0 deser24

* est. wire, clock to slicers and deserialiser
cwire_clk_r clk_r 0 15f
cwire_clk_f clk_f 0 15f

.options {options}
.control
tran 10p {stop} 0 {max_step}
wrdata edges.txt v(clk_r) v(clk_f) v(vdd_core)
.endc
.end
