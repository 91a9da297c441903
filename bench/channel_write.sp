* write pulses: the controller drives at the near end, the bench DRAM terminates at the far end
.include {channel}

.subckt bench_driver pad control supply
* conductance blends from pull-down to pull-up as control ramps 0 to 1
bdrive 0 pad i = v(control) * (v(supply) - v(pad)) / {r_up} - (1 - v(control)) * v(pad) / {r_down}
.ends

vsupply vddq 0 {vddq}
vlow low 0 0
vpulse pulse 0 pwl(0 0 {rise_start} 0 {rise_end} 1 {fall_start} 1 {fall_end} 0)

* victim pulsed
xv1 v_near1 low vddq bench_driver
xv2 v_near2 pulse vddq bench_driver
xv3 v_near3 low vddq bench_driver
xv v_near1 v_near2 v_near3 v_far1 v_far2 v_far3 chan3
rv1 v_far1 vddq {r_term}
rv2 v_far2 vddq {r_term}
rv3 v_far3 vddq {r_term}

* neighbour 1 pulsed
xa1 a_near1 pulse vddq bench_driver
xa2 a_near2 low vddq bench_driver
xa3 a_near3 low vddq bench_driver
xa a_near1 a_near2 a_near3 a_far1 a_far2 a_far3 chan3
ra1 a_far1 vddq {r_term}
ra2 a_far2 vddq {r_term}
ra3 a_far3 vddq {r_term}

* neighbour 3 pulsed
xb1 b_near1 low vddq bench_driver
xb2 b_near2 low vddq bench_driver
xb3 b_near3 pulse vddq bench_driver
xb b_near1 b_near2 b_near3 b_far1 b_far2 b_far3 chan3
rb1 b_far1 vddq {r_term}
rb2 b_far2 vddq {r_term}
rb3 b_far3 vddq {r_term}

* KLU runs this linear deck about 40 % faster than the default solver
.option klu

.control
tran {step_time} {stop} 0 {max_step}
wrdata {output} v(pulse) v(v_far2) v(a_far2) v(b_far2)
.endc
.end
