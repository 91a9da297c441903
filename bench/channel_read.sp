* read pulses: bench DRAM drives at the far end, the controller's read end terminates at the near end
{preamble}
.include {channel}

.subckt bench_driver pad control supply
* conductance blends from pull-down to pull-up as control ramps 0 to 1
bdrive 0 pad i = v(control) * (v(supply) - v(pad)) / {r_up} - (1 - v(control)) * v(pad) / {r_down}
.ends

vsupply vddq 0 {vddq}
vcore vdd_core 0 {vdd}
vlow low 0 0
vpulse pulse 0 pwl(0 0 {rise_start} 0 {rise_end} 1 {fall_start} 1 {fall_end} 0)
vstrobe_t strobe_t 0 pwl({strobe_t})
vstrobe_c strobe_c 0 pwl({strobe_c})

* victim pulsed
xv v_near1 v_near2 v_near3 v_far1 v_far2 v_far3 chan3 lumped={lumped_dq}
rv1 v_near1 vddq {r_neighbour}
{end_v}
rv3 v_near3 vddq {r_neighbour}
xv1 v_far1 low vddq bench_driver
xv2 v_far2 pulse vddq bench_driver
xv3 v_far3 low vddq bench_driver

* neighbour 1 pulsed
xa a_near1 a_near2 a_near3 a_far1 a_far2 a_far3 chan3 lumped={lumped_dq}
ra1 a_near1 vddq {r_neighbour}
{end_a}
ra3 a_near3 vddq {r_neighbour}
xa1 a_far1 pulse vddq bench_driver
xa2 a_far2 low vddq bench_driver
xa3 a_far3 low vddq bench_driver

* neighbour 3 pulsed
xb b_near1 b_near2 b_near3 b_far1 b_far2 b_far3 chan3 lumped={lumped_dq}
rb1 b_near1 vddq {r_neighbour}
{end_b}
rb3 b_near3 vddq {r_neighbour}
xb1 b_far1 low vddq bench_driver
xb2 b_far2 low vddq bench_driver
xb3 b_far3 pulse vddq bench_driver

* strobe pair toggling every UI, each pad on its own line
xt t_near t_far chan1 lumped={lumped_dqs}
{end_t}
xt1 t_far strobe_t vddq bench_driver
xc c_near c_far chan1 lumped={lumped_dqs}
{end_c}
xc1 c_far strobe_c vddq bench_driver

* KLU runs this deck about 40 % faster than the default solver
.option klu

.control
tran {step_time} {stop} 0 {max_step}
wrdata {output} v(pulse) v({observe_v}) v({observe_a}) v({observe_b}) v(t_near) v(c_near)
.endc
.end
