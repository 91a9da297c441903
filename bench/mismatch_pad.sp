* DQ pad in read mode under the sample's mismatch: I-V and capacitance at the held codes
{preamble}
.include {root}/cells/dq_pad.spice

vcore vdd_core 0 {vdd}
vio vddq_io 0 {vddq}
{code_sources}

* pad bias through an ammeter
vpad bias 0 dc {low} ac 1
vmeter bias pad 0

* driver off, four pull-up slices on, wire, clamp and both slicers as in the read lane
xpad 0 0 vdd_core pu_code4 pu_code3 pu_code2 pu_code1 pu_code0
+ pd_code4 pd_code3 pd_code2 pd_code1 pd_code0 pad vdd_core vddq_io 0 dq_pad
rwire_din pad wire_din 2
cwire_din wire_din 0 20f
xclamp_din wire_din din vdd_core 0 rx_clamp
vref ref 0 {vref}
xslicer_r din {taps} {selects} 0 q_r qb_r vdd_core vddq_io 0 slicer
xslicer_f din {taps} {selects} 0 q_f qb_f vdd_core vddq_io 0 slicer

.options klu
.control
dc vpad {low} {high} {step}
wrdata iv.txt i(vmeter)
{ac_points}
echo pad_done = 1
.endc
.end
