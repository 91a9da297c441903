* dqs_path: bench DRAM strobe launch to the clk pin of each slicer, for each anchor setting in one transient
{preamble}
.include {root}/cells/dqs_path.spice
.include {root}/cells/dqs_odt.spice
.include {root}/bench/channel.spice
vddq vddq 0 {vddq}
ven en 0 {vdd}
vreset rst_n 0 pulse(0 {vdd} 1n 50p 50p 1 2)
vgate gate 0 pulse({vdd} {vdd} 0 50p 50p 1 2)
{supply_sources}

* bench DRAM drives the strobe pair through 40 ohm with 100 ps edges, strobing throughout
vdrive_t drive_t lead_t pulse(0 {vddq} {first_edge} 100p 100p {width} {period})
vdrive_c drive_c lead_c pulse({vddq} 0 {first_edge} 100p 100p {width} {period})

* Both lines start near the running strobe's mean level and step to the pulse
* source's rails at the first edge. From the rails the skin branches of the
* channel (about 4 ns) shorten the second pulse at the pads by about 40 ps.
vlead_t lead_t 0 pulse({lead} 0 {first_edge} 100p 100p 1 2)
vlead_c lead_c 0 pulse(-{lead} 0 {first_edge} 100p 100p 1 2)
rdrive_t drive_t dram_t 40
rdrive_c drive_c dram_c 40
xchan_t pad_t dram_t chan1 lumped=131f ; pad metal, 200 fF less dqs_odt's diodes, rx_clamp and dqs_rx
xchan_c pad_c dram_c chan1 lumped=131f ; pad metal, 200 fF less dqs_odt's diodes, rx_clamp and dqs_rx

* termination on, as in a read
xodt_t vdd_core vdd_core {pullup} pad_t vddq 0 dqs_odt
xodt_c vdd_core vdd_core {pullup} pad_c vddq 0 dqs_odt

{code_sources}
xpath pad_t pad_c en gate rst_n coarse1 coarse0 code4 code3 code2 code1 code0 clk_r clk_f div divb vdd_strobe vdd_core 0 dqs_path

* slicers and deser24 as the clock loads; for the lane the control steps din across the tap after the last anchor
vref vref 0 {vref}
vdin din 0 pwl(0 {din} 1 {din})
vvddq_slicers vddq_slicers 0 {vddq}
xslicer_r din {taps} {selects} clk_r q_r qb_r vdd_core vddq_slicers 0 slicer
xslicer_f din {taps} {selects} clk_f q_f qb_f vdd_core vddq_slicers 0 slicer
xdeser q_r q_f clk_r div q3 q2 q1 q0 clkout vdd_core 0 deser24

* est. wire, clock to slicers and deserialiser
cwire_clk_r clk_r 0 15f
cwire_clk_f clk_f 0 15f

.options {options}
.control
set numdgt=10
{control}
.endc
.end
