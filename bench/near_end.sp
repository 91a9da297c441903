* near end: the IP's pad devices that share a line end's 200 fF, small-signal capacitance
{preamble}
.include {root}/cells/rx_clamp.spice

vcore vdd_core 0 {vdd}
vio vddq_io 0 {vddq}
vref ref 0 {bias}

* one bias for the three pads, each through its own ammeter
vpad bias 0 dc {bias} ac 1
vmeter_read bias pad_read 0
vmeter_write bias pad_write 0
vmeter_dqs bias pad_dqs 0

* DQ in a read: the diodes of dq_pad, the clamp and both slicers with their clocks low
xesd_up_read vddq_io pad_read 0 diodevdd_2kv
xesd_down_read vddq_io pad_read 0 diodevss_2kv
xclamp_read pad_read din vdd_core 0 rx_clamp
xslicer_r din {taps} {selects} 0 q_r qb_r vdd_core vddq_io 0 slicer
xslicer_f din {taps} {selects} 0 q_f qb_f vdd_core vddq_io 0 slicer

* DQ in the write lane, which holds no receiver
xesd_up_write vddq_io pad_write 0 diodevdd_2kv
xesd_down_write vddq_io pad_write 0 diodevss_2kv

* DQS true pad: the diodes of dqs_odt, the clamp and dqs_rx, its other input held at the bias
xesd_up_dqs vddq_io pad_dqs 0 diodevdd_2kv
xesd_down_dqs vddq_io pad_dqs 0 diodevss_2kv
xclamp_dqs pad_dqs rx_t vdd_core 0 rx_clamp
xrx rx_t ref vdd_core vdd_core strobe vdd_core 0 dqs_rx
cstrobe strobe 0 5f ; first fine stage of the delay line

.control
ac lin 1 {frequency} {frequency}
let c_read = imag(i(vmeter_read)) / (2 * pi * {frequency})
let c_write = imag(i(vmeter_write)) / (2 * pi * {frequency})
let c_dqs = imag(i(vmeter_dqs)) / (2 * pi * {frequency})
print c_read c_write c_dqs
.endc
.end
