* read end: the IP's DQ and DQS pads in read mode, their I-V and small-signal capacitance
{preamble}
.include {root}/cells/dq_pad.spice
.include {root}/cells/dqs_odt.spice

vcore vdd_core 0 {vdd}
vio vddq_io 0 {vddq}
{code_sources}

* one bias for both pads, each through its own ammeter
vpad bias 0 dc {low} ac 1
vmeter_dq bias pad_dq 0
vmeter_dqs bias pad_dqs 0

* DQ: driver off, termination on, wire and both slicers as in the read lane
xpad 0 0 vdd_core pu_code4 pu_code3 pu_code2 pu_code1 pu_code0
+ pd_code4 pd_code3 pd_code2 pd_code1 pd_code0 pad_dq vdd_core vddq_io 0 dq_pad
vmeter_receiver pad_dq pad_wire 0
rwire_din pad_wire wire_din 2 ; est. wire, as in the read lane
cwire_din wire_din 0 20f ; est. wire, as in the read lane
xclamp_din wire_din clamp_din vdd_core 0 rx_clamp
vmeter_din clamp_din din 0
vref ref 0 {vref}
xslicer_r din {taps} {selects} 0 q_r qb_r vdd_core vddq_io 0 slicer
xslicer_f din {taps} {selects} 0 q_f qb_f vdd_core vddq_io 0 slicer

* DQS true pad: termination on, the receiver's input as load, its other input held mid-swing
xodt vdd_core vdd_core pu_code4 pu_code3 pu_code2 pu_code1 pu_code0 pad_dqs vddq_io 0 dqs_odt
vdqs_c dqs_c 0 {vref}
xclamp_t pad_dqs rx_t vdd_core 0 rx_clamp
xrx rx_t dqs_c vdd_core vdd_core strobe vdd_core 0 dqs_rx
cstrobe strobe 0 5f ; first fine stage of the delay line

.options klu
.control
dc vpad {low} {high} {step}
wrdata iv.txt i(vmeter_dq) i(vmeter_dqs)
{ac_points}
echo read_end_done = 1
.endc
.end
