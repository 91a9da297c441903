* dqs_path: DQS pads to the clk pin of each slicer, for each anchor setting in one transient
{preamble}
.include {root}/cells/dqs_path.spice
vcore vdd_core 0 {vdd}
vddq vddq 0 {vddq}
vstrobe vdd_strobe 0 {vdd}
ven en 0 {vdd}
vreset rst_n 0 {vdd}

* bench DRAM, pseudo-open-drain through 40 ohm, strobing throughout
vdrive_t drive_t 0 pulse(0 {vddq} {first_edge} 200p 200p {width} {period})
vdrive_c drive_c 0 pulse({vddq} 0 {first_edge} 200p 200p {width} {period})
rdrive_t drive_t pad_t 40
rdrive_c drive_c pad_c 40

* termination at each pad
{termination}

{code_sources}
xpath pad_t pad_c en rst_n coarse1 coarse0 code4 code3 code2 code1 code0 clk_r clk_f div divb vdd_strobe vdd_core 0 dqs_path

* slicers and deser24 as the clock loads, deciding on a fixed level
vref vref 0 {vref}
vdin din 0 {din}
xslicer_r din {taps} {selects} clk_r q_r qb_r vdd_core 0 slicer
xslicer_f din {taps} {selects} clk_f q_f qb_f vdd_core 0 slicer
xdeser q_r q_f clk_r div q3 q2 q1 q0 clkout vdd_core 0 deser24

.options {options}
.control
set numdgt=10
{control}
.endc
.end
