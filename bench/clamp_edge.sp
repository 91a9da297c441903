* clamp edge: a read edge at the DQ pad and at the slicers' gates behind rx_clamp
{preamble}
.include {root}/cells/rx_clamp.spice

vcore vdd_core 0 {vdd}
vio vddq_io 0 {vddq}
vref ref 0 {mid}

* bench DRAM's 40 ohm against the 60 ohm termination, as its Thevenin equivalent
vdrive drive 0 pwl(0 {low} 0.5n {low} 0.6n {vddq} 1.5n {vddq} 1.6n {low})
rdrive drive pad 24

* pad metal and diodes, wire, clamp and both slicers with their clocks low
cpad pad 0 114f
xesd_up vddq_io pad 0 diodevdd_2kv
xesd_down vddq_io pad 0 diodevss_2kv
rwire_din pad wire_din 2
cwire_din wire_din 0 20f
xclamp_din wire_din din vdd_core 0 rx_clamp
xslicer_r din {taps} {selects} 0 q_r qb_r vdd_core vddq_io 0 slicer
xslicer_f din {taps} {selects} 0 q_f qb_f vdd_core vddq_io 0 slicer

.control
tran 1p 2.2n 0 5p
meas tran delay_rise trig v(pad) val={mid} rise=1 targ v(din) val={mid} rise=1
meas tran delay_fall trig v(pad) val={mid} fall=1 targ v(din) val={mid} fall=1
meas tran edge_pad trig v(pad) val={lower} rise=1 targ v(pad) val={upper} rise=1
meas tran edge_din trig v(din) val={lower} rise=1 targ v(din) val={upper} rise=1
.endc
.end
