* read pulses into the sample's own DQ pad: bench DRAM at the far end, the pad's measured table at the near end
.include {root}/bench/channel.spice

.subckt bench_driver pad control supply
* conductance blends from pull-down to pull-up as control ramps 0 to 1
bdrive 0 pad i = v(control) * (v(supply) - v(pad)) / 40 - (1 - v(control)) * v(pad) / 40
.ends

vsupply vddq 0 {vddq}
vlow low 0 0
vpulse pulse 0 pwl({pulse})

* victim pulsed
xv v_near1 v_near2 v_near3 v_far1 v_far2 v_far3 chan3 lumped=114f ; pad metal, 200 fF less dq_pad's diodes, rx_clamp and the slicers
rv1 v_near1 vddq 60
{end_v}
rv3 v_near3 vddq 60
xv1 v_far1 low vddq bench_driver
xv2 v_far2 pulse vddq bench_driver
xv3 v_far3 low vddq bench_driver

* neighbour 1 pulsed
xa a_near1 a_near2 a_near3 a_far1 a_far2 a_far3 chan3 lumped=114f ; pad metal, 200 fF less dq_pad's diodes, rx_clamp and the slicers
ra1 a_near1 vddq 60
{end_a}
ra3 a_near3 vddq 60
xa1 a_far1 pulse vddq bench_driver
xa2 a_far2 low vddq bench_driver
xa3 a_far3 low vddq bench_driver

* neighbour 3 pulsed
xb b_near1 b_near2 b_near3 b_far1 b_far2 b_far3 chan3 lumped=114f ; pad metal, 200 fF less dq_pad's diodes, rx_clamp and the slicers
rb1 b_near1 vddq 60
{end_b}
rb3 b_near3 vddq 60
xb1 b_far1 low vddq bench_driver
xb2 b_far2 low vddq bench_driver
xb3 b_far3 pulse vddq bench_driver

.options klu
.control
tran 1p {stop} 0 {max_step}
wrdata pulses.txt v(v_near2) v(a_near2) v(b_near2)
echo read_done = 1
.endc
.end
