* read pulses: bench DRAM drives at the far end, the controller terminates at the near end
.include {channel}

.subckt bench_driver pad control supply
* conductance blends from pull-down to pull-up as control ramps 0 to 1
bdrive 0 pad i = v(control) * (v(supply) - v(pad)) / {r_up} - (1 - v(control)) * v(pad) / {r_down}
.ends

vsupply vddq 0 {vddq}
vlow low 0 0
vpulse pulse 0 pwl(0 0 {rise_start} 0 {rise_end} 1 {fall_start} 1 {fall_end} 0)
vstep step 0 pwl(0 0 {rise_start} 0 {rise_end} 1)

* victim pulsed
xv v_near1 v_near2 v_near3 v_far1 v_far2 v_far3 chan3
rv1 v_near1 vddq {r_term}
rv2 v_near2 vddq {r_term}
rv3 v_near3 vddq {r_term}
xv1 v_far1 low vddq bench_driver
xv2 v_far2 pulse vddq bench_driver
xv3 v_far3 low vddq bench_driver

* neighbour 1 pulsed
xa a_near1 a_near2 a_near3 a_far1 a_far2 a_far3 chan3
ra1 a_near1 vddq {r_term}
ra2 a_near2 vddq {r_term}
ra3 a_near3 vddq {r_term}
xa1 a_far1 pulse vddq bench_driver
xa2 a_far2 low vddq bench_driver
xa3 a_far3 low vddq bench_driver

* neighbour 3 pulsed
xb b_near1 b_near2 b_near3 b_far1 b_far2 b_far3 chan3
rb1 b_near1 vddq {r_term}
rb2 b_near2 vddq {r_term}
rb3 b_near3 vddq {r_term}
xb1 b_far1 low vddq bench_driver
xb2 b_far2 low vddq bench_driver
xb3 b_far3 pulse vddq bench_driver

* strobe line stepped
xs s_near s_far chan1
rs s_near vddq {r_term}
xs1 s_far step vddq bench_driver

* KLU runs this linear deck about 40 % faster than the default solver
.option klu

.control
tran {step_time} {stop} 0 {max_step}
wrdata {output} v(pulse) v(v_near2) v(a_near2) v(b_near2) v(s_near)
.endc
.end
